* lacon_pair_cc: input-referred offset and gm at a 10 uA tail
.param vcm=0.7 itail=10u
xdut inp inn outp outn tail 0 lacon_pair_cc

* ideal tail and drain bias belong to the bench
itail tail 0 {itail}
vdrain drain 0 {{vdd}-0.3}
vsensep drain outp 0
vsensen drain outn 0

* differential input about vcm
vcm cm 0 {vcm}
vdiff diff 0 0
ep inp cm diff 0 0.5
en inn cm diff 0 -0.5

.control
dc vdiff -20m 20m 0.1m
let delta = i(vsensep) - i(vsensen)
let slope = deriv(delta)
meas dc vos when delta=0
meas dc gm find slope when delta=0
let offset_mv = vos * 1000
let offset_uv = vos * 1e6
let gm_us = gm * 1e6
print offset_mv offset_uv gm_us
.endc
.end
