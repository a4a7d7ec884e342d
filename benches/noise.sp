* miller_ota: input-referred noise density at 1 kHz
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
noise v(out) vin lin 1 1k 1k
setplot noise1
let vn_1k_nv = inoise_spectrum * 1e9
print vn_1k_nv
.endc
.end
