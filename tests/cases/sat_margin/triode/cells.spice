* a switch in triode beside a sink in saturation
.subckt switch a b en bias vss
XMS a en b vss sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=1
XMK b bias vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=1
.ends switch
