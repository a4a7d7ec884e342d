* lacon_mirror_bias: output currents of the bias mirror M8 : M5 : M7 against their ratios times the reference
* written by benches/write_mirror_decks.py from designs/miller_ota/design.toml and designs/miller_ota/oppoint.toml, so edit the template there and rerun it
xdut ib tail out 0 lacon_mirror_bias

* reference current, and each output held at its voltage in the op-amp at tt
vsupply vdd 0 {vdd}
iref vdd ib 1u
vhold_tail tail 0 0.2073
vhold_out out 0 0.7000

.control
op
let diode_v = v(ib)
let tail_ratio = -i(vhold_tail) / 1u
let tail_error_pct = 100 * (tail_ratio / 2 - 1)
let out_ratio = -i(vhold_out) / 1u
let out_error_pct = 100 * (out_ratio / 7 - 1)
print diode_v tail_ratio tail_error_pct out_ratio out_error_pct
.endc
.end
