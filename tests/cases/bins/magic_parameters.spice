* device cells that take W and L from their instances, a parameterised form
* of the cells of a hierarchical extraction
.subckt sky130_fd_pr__nfet_01v8_lvt_AB12CD d g s b w=1 l=0.15
X0 d g s b sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w={w} l={l}
.ends

.subckt pair d1 d2 g1 g2 tail nbias vss
Xsky130_fd_pr__nfet_01v8_lvt_AB12CD_0 d1 g1 tail vss sky130_fd_pr__nfet_01v8_lvt_AB12CD w=5 l=2
Xsky130_fd_pr__nfet_01v8_lvt_AB12CD_1 d2 g2 tail vss sky130_fd_pr__nfet_01v8_lvt_AB12CD w=5 l=2
Xsky130_fd_pr__nfet_01v8_lvt_AB12CD_2 tail nbias vss vss sky130_fd_pr__nfet_01v8_lvt_AB12CD w=1 l=4
.ends
