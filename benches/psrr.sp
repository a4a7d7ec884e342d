* miller_ota: rejection of the supply at 1 kHz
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
ac lin 1 1k 1k
let differential = mag(v(out))
alter @vin[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 1k 1k
let supply = mag(v(out))
let psrr_1k_db = db(ac1.differential / supply)
print psrr_1k_db
.endc
.end
