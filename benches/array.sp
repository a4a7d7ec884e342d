* lacon_array_unit: sum current against 8 units, and one unit's current, at M6's current
* written by benches/write_array.py from designs/miller_ota/design.toml, so edit the template there and rerun it
.param vout=0.7
xdut du dr g vdd lacon_array_unit

* supply, gate drive and drain bias belong to the bench
vsupply vdd 0 {vdd}
vgate vdd g 0
vdrain out 0 {vout}
vsenseu du out 0
vsenser dr out 0

.control
dc vgate 0.2 0.9 1m
let unit = i(vsenseu)
let total = i(vsenseu) + i(vsenser)
meas dc unit_at find unit when total=7u
let sum_ratio = 7e-6 / (8 * unit_at)
let i_unit_ua = unit_at * 1e6
print sum_ratio i_unit_ua
.endc
.end
