* one device cell used twice; the second copy has drain and source on tail through its ports
.subckt half d g s vss
XM d g s vss sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=1
.ends half
.subckt amp inp out tail vss
xa out inp tail vss half
xd tail vss tail vss half
.ends amp
