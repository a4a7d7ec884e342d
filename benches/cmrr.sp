* miller_ota: common-mode rejection at 1 Hz
* written by benches/write_decks.py from designs/miller_ota/design.toml, so edit the template there and rerun it
xdut inp inn out ib vdd 0 miller_ota

* supply, reference current and load
* The reference is drawn from the same supply, so every figure sees it.
vsupply vdd 0 dc {vdd} ac 0
iref vdd ib 1u
cl out 0 {cload}

* The 1 GH choke closes the loop at DC and the 1 F capacitor opens it for AC.
lloop out inn 1G
cloop inn cm 1
vcm cm 0 dc 0 ac 0
vin inp 0 dc {vcm} ac 1

.control
op
ac lin 1 1 1
let differential = mag(v(out))
alter @vcm[acmag] = 1
ac lin 1 1 1
let common = mag(v(out))
let cmrr_db = db(ac1.differential / common)
print cmrr_db
.endc
.end
