* a bench deck that names the kit's model library, which is not read
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
XM1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 m=1
vd d 0 0.6
vg g 0 0.6
.end
