* an include of a file that is not there
.include "absent_cells.spice"
.subckt top d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt W=5 L=2
.ends top
