* multi-finger devices, which the kit bins by the width of one finger
.subckt pair d1 d2 g1 g2 s vss
XM1 d1 g1 s vss sky130_fd_pr__nfet_01v8_lvt W=10 L=2 nf=2
XM2 d2 g2 s vss sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=2
.ends pair
