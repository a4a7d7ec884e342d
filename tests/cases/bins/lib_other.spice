* a .lib of a library other than the kit's
.lib "models.lib" tt
XM1 d g 0 0 sky130_fd_pr__nfet_01v8_lvt W=5 L=2
.end
