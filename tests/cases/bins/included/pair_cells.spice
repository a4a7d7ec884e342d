* included by include_off_bin.spice, and including a file beside itself
.include mirror.spice
.subckt pair d1 d2 g1 g2 s vss
XM1 d1 g1 s vss sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 m=1
XM2 d2 g2 s vss sky130_fd_pr__nfet_01v8_lvt W=5.01 L=2 nf=1 m=1
Xtail s s vss mirror
.ends pair
