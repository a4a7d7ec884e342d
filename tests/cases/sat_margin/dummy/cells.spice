* flat and extracted: the dummy's drain and source are two pieces of tail
.subckt pair inp inn outp outn tail vss
X0 tail__1 vss tail__2 vss sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=4
X1 outp__label2xt0 inp__label0xt1 tail__label4xt5 vss__label5xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.28 as=0.7 ps=5.28 w=5 l=4
X2 outn inn tail__3 vss sky130_fd_pr__nfet_01v8_lvt w=5 l=4
Rw0 tail tail__1 3.36
Rw1 tail tail__2 3.36
Rw2 tail tail__3 3.36
Rw3 tail tail__label4xt5 3.36
.ends pair
