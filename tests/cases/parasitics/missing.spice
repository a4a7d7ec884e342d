* miller_ota, a small extraction with nothing on ib
.subckt miller_ota inp inn out ib vdd vss
X0 out1__a_1_2 inp tail__a_3_4 vss sky130_fd_pr__nfet_01v8_lvt w=3 l=4
Cw0 out__a_5_6 vss 2e-15
Cw1 x1__a_7_8 out__label0xt1 1.5f
Cw2 out1__a_1_2 vss 4e-15
Cw3 out1 out1__a_1_2 9e-15
Cw4 tail__a_3_4 vss
+ 3e-15
Cw5 mid__a_9_9 out1__a_1_2 0.5e-15
Rw0 out1 out1__a_1_2 12.5
.ends miller_ota

.subckt other a vss
Cw0 ib vss 1e-12
.ends other
