* cells that schematic.spice includes
.subckt mirror in out vss
XM1 in in vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 mult=1 m=1
XM2 out in vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=1 nf=1 mult=1 m=1
.ends mirror
