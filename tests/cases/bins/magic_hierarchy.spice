* extracted with hierarchy in the form Magic 8.3 writes: each device drawn by
* the kit's device generator is a cell of its own, placed by the pair

.subckt sky130_fd_pr__nfet_01v8_lvt_UKEML9 a_n29_n500# a_n429_n588# a_29_n588# a_n487_n500# a_429_n500# a_n589_n674#
X0 a_n29_n500# a_n429_n588# a_n487_n500# a_n589_n674# sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=2
X1 a_429_n500# a_29_n588# a_n29_n500# a_n589_n674# sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=0.725 ps=5.29 w=5 l=2
.ends

.subckt sky130_fd_pr__nfet_01v8_lvt_4HRU9R a_15_n100# a_n33_n188# a_n73_n100# a_n175_n274#
X0 a_15_n100# a_n33_n188# a_n73_n100# a_n175_n274# sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=4
.ends

.subckt pair d1 d2 g1 g2 tail nbias VSUBS
Xsky130_fd_pr__nfet_01v8_lvt_UKEML9_0 tail g1 g2 d1 d2 VSUBS sky130_fd_pr__nfet_01v8_lvt_UKEML9
Xsky130_fd_pr__nfet_01v8_lvt_4HRU9R_0 tail nbias VSUBS VSUBS sky130_fd_pr__nfet_01v8_lvt_4HRU9R
.ends
