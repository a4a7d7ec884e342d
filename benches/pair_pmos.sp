* lacon_pair_pmos: input-referred offset and gm at a 10 uA tail
.param vcm=0.5 itail=10u
xdut inp inn outp outn tail vdd lacon_pair_pmos

* supply, ideal tail and drain bias belong to the bench
vsupply vdd 0 {vdd}
itail vdd tail {itail}
vdrain drain 0 0.2
vsensep outp drain 0
vsensen outn drain 0

* differential input about vcm
vcm cm 0 {vcm}
vdiff diff 0 0
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5

.control
dc vdiff -40m 40m 0.1m
let delta = i(vsensep) - i(vsensen)
let slope = deriv(delta)
meas dc vos when delta=0
meas dc gm find slope when delta=0
let offset_mv = vos * 1000
let gm_us = abs(gm) * 1e6
print offset_mv gm_us
.endc
.end
