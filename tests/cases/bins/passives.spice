* resistors and MIM units in the forms xschem, the project and Magic write
.subckt passives a b top bottom vss
XR1 a b vss sky130_fd_pr__res_xhigh_po_1p41 L=10.1 mult=1 m=1
XR2 a b vss sky130_fd_pr__res_xhigh_po_5p73 L=3.5 W=5.73
XR3 a b vss sky130_fd_pr__res_xhigh_po W=0.69 L=20
R4 a b sky130_fd_pr__res_xhigh_po_0p35 l=3
R5 a b sky130_fd_pr__res_xhigh_po w=2.85 l=12
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
C2 top bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=30
C3 top vss 2.13f
R6 a vss 12.5
.ends passives
