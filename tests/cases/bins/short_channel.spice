* a bias cell with two kit points shorter than the 0.35 um of our designs
.subckt bias nbias ncas vss
XM1 nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 nf=1 m=1
XM2 ncas ncas nbias vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.18 nf=1 m=1
XM3 ncas nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 m=1
.ends bias
