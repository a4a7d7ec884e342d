* W and L with unit letters or in metres, which the kit's scale of 1 um turns into picometres
.subckt pair d1 d2 g1 g2 s VSUB
X1 d2 g2 s VSUB sky130_fd_pr__nfet_01v8_lvt ad=1.45p pd=10.58u as=0.8p ps=5.2u w=5u l=2u
X2 s s VSUB VSUB sky130_fd_pr__nfet_01v8_lvt ad=0.29p pd=2.58u as=0.29p ps=2.58u w=1e-06 l=4e-06
M3 d1 d1 d2 VSUB sky130_fd_pr__nfet_01v8_lvt W=0.42U L=1U
.ends
