* miller_ota operating point with node voltages and vdsat of one finger a group
xdut inp inn out ib vdd 0 miller_ota
vsupply vdd 0 {vdd}
iref vdd ib 1u
cl out 0 {cload}
lloop out inn 1G
cloop inn 0 1
vin inp 0 dc {vcm}

.control
op
show m : vds vdsat > oppoint.txt
print v(vdd) v(ib) v(out) v(xdut.x1) v(xdut.out1) v(xdut.tail)
print @m.xdut.xpma1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print @m.xdut.xpmb1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print @m.xdut.xpmd1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print @m.xdut.xm3_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xdut.xm4_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xdut.xm5_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print @m.xdut.xm6_1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
print @m.xdut.xm7_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
print @m.xdut.xm8_1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.endc
.end
