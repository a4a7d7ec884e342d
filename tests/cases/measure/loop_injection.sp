* miller_ota loop gain by voltage injection in a unity-gain follower
xdut inp inn out ib vdd 0 miller_ota
vsupply vdd 0 {vdd}
iref vdd ib 1u
cl out 0 {cload}
vin inp 0 dc {vcm}

* The source sits between the output and the gate of M1, whose impedance is far
* higher than the output's, so -v(out)/v(inn) is the loop gain.
vinj inn out dc 0 ac 1

.control
op
print v(out) v(inp) i(vsupply)
ac dec 40 0.1 1g
let loop = -v(out) / v(inn)
set wr_singlescale
set wr_vecnames
wrdata loop.txt loop
.endc
.end
