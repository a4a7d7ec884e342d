* two sinks on different nets
.subckt sinks a b bias vss
XMA a bias vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=1
XMB b bias vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=1
.ends sinks
