* lacon_cap_cc: capacitance between the plates of the MIM capacitor
xdut top bottom lacon_cap_cc

* The bottom plate is held at AC ground through an ammeter, so that only charge that
* crosses between the plates is counted and each plate's capacitance to the substrate is not.
vdrive top 0 dc {vdd} ac 1
vsense bottom 0 0

.control
ac lin 1 100k 100k
let cc_ff = mag(i(vsense)) / (2 * pi * 100e3) * 1e15
print cc_ff
.endc
.end
