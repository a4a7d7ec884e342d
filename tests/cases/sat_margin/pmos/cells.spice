* an NMOS sink and a PMOS source on one output
.subckt stage in out bias vdd vss
XMN out bias vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=1
XMP out in vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3 L=4 nf=1
.ends stage
