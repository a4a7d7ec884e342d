* included by pair_cells.spice from the same folder
.subckt mirror in out vss
XM1 in in vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1 m=1
XM2 out in vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4 nf=1 m=1
.ends mirror
