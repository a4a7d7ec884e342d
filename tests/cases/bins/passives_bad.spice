* one fault a line, each of which must be reported
.subckt passives a b top bottom vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=10.1 mult=2
XR2 a b vss sky130_fd_pr__res_xhigh_po W=0.7 L=20
R3 a b sky130_fd_pr__res_xhigh_po_0p50 l=3
XR4 a b vss sky130_fd_pr__res_xhigh_po_0p35
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=1
C2 top bottom sky130_fd_pr__cap_mim_m3_1 w=1.9 l=10
XC3 top bottom sky130_fd_pr__cap_mim_m3_2 W=10 L=10
R4 a b sky130_fd_pr__res_high_po_0p35 l=3
.ends passives
