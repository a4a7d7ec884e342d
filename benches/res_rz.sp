* lacon_res_rz: resistance of the strip at 10 uA, far end and body at vss
xdut a 0 0 lacon_res_rz

* the forcing source belongs to the bench
iforce 0 a 10u

.control
op
let r_kohm = v(a) / 10u / 1000
print r_kohm
.endc
.end
