* miller_ota: open-loop gain, UGBW, phase margin, supply current and offset
* written by benches/write_decks.py from designs/miller_ota/design.toml, so edit the template there and rerun it
xdut inp inn out ib vdd 0 miller_ota

* supply, reference current and load
* The reference is drawn from the same supply, so idd_ua includes it.
vsupply vdd 0 {vdd}
iref vdd ib 1u
cl out 0 {cload}

* The 1 GH choke closes the loop at DC and the 1 F capacitor opens it for AC.
lloop out inn 1G
cloop inn 0 1
vin inp 0 dc {vcm} ac 1

.control
op
let offset_mv = (v(out) - v(inp)) * 1000
let idd_ua = -i(vsupply) * 1e6
print offset_mv idd_ua
show m : id vgs vds vdsat vth gm gds > oppoint.txt

* Out follows inp, so the phase starts near 0 and the margin is 180 plus the phase.
ac dec 40 0.1 1g
let gain = db(v(out))
let margin = 180 + cph(v(out)) * 180 / pi
let mhz = real(frequency) / 1e6
meas ac gain_db find gain at=1
meas ac ugbw_mhz find mhz when gain=0 fall=1
meas ac pm_deg find margin when gain=0 fall=1
wrdata bode.txt gain margin
.endc
.end
