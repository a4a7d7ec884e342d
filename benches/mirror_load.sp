* lacon_mirror_load: output currents of the load mirror M3 : M4 against their ratios times the reference
* written by benches/write_mirror_decks.py from designs/miller_ota/design.toml and designs/miller_ota/oppoint.toml, so edit the template there and rerun it
xdut x1 out1 vdd lacon_mirror_load

* reference current, and each output held at its voltage in the op-amp at tt
vsupply vdd 0 {vdd}
iref x1 0 0.933084u
vhold_out1 vdd out1 0.5190

.control
op
let diode_v = v(vdd) - v(x1)
let out1_ratio = -i(vhold_out1) / 0.933084u
let out1_error_pct = 100 * (out1_ratio / 1 - 1)
print diode_v out1_ratio out1_error_pct
.endc
.end
