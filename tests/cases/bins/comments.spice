pair bench
* café au lait, a latin-1 byte in a comment
.subckt pair d g s b ; the ports
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt W=5 L=2;glued comment
XM2 d g s b sky130_fd_pr__nfet_01v8_lvt W=5 L=2 // slashes
XM3 d g s b sky130_fd_pr__nfet_01v8_lvt W=5 L=2 nf=1 $ dollar é
.ends pair
