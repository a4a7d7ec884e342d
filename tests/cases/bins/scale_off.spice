* a scale other than the kit's: W 5, L 2 would be simulated as 6 x 2.4 um
.option scale=1.2u
.subckt pair d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 m=1
.ends pair
