#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lacon.sizing import design as records  # noqa: E402

AC = Template("""\
* miller_ota: open-loop gain, UGBW, phase margin, supply current and offset
* written by benches/write_decks.py from $record, so edit the template there and rerun it
xdut inp inn out ib vdd 0 miller_ota

* supply, reference current and load
* The reference is drawn from the same supply, so idd_ua includes it.
vsupply vdd 0 {vdd}
iref vdd ib ${ib}u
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
""")


COMMON = """\
xdut inp inn out ib vdd 0 miller_ota

* supply, reference current and load
* The reference is drawn from the same supply, so every figure sees it.
vsupply vdd 0 dc {vdd} ac 0
iref vdd ib ${ib}u
cl out 0 {cload}

* The 1 GH choke closes the loop at DC and the 1 F capacitor opens it for AC.
lloop out inn 1G
cloop inn cm 1
vcm cm 0 dc 0 ac 0
vin inp 0 dc {vcm} ac 1
"""

NOISE = Template("""\
* miller_ota: input-referred noise density at 1 kHz
* written by benches/write_decks.py from $record, so edit the template there and rerun it
""" + COMMON + """
.control
op
noise v(out) vin lin 1 1k 1k
setplot noise1
let vn_1k_nv = inoise_spectrum * 1e9
print vn_1k_nv
.endc
.end
""")

# The common-mode source sits under the 1 F capacitor, so inn follows it and both inputs move.
CMRR = Template("""\
* miller_ota: common-mode rejection at 1 Hz
* written by benches/write_decks.py from $record, so edit the template there and rerun it
""" + COMMON + """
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
""")

PSRR = Template("""\
* miller_ota: rejection of the supply at 1 kHz
* written by benches/write_decks.py from $record, so edit the template there and rerun it
""" + COMMON + """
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
""")

DECKS = {"ac": AC, "noise": NOISE, "cmrr": CMRR, "psrr": PSRR}


def record_name(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def decks(design, record):
    return {name: template.substitute(record=record, ib=f"{design.ib_ua:g}")
            for name, template in DECKS.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/write_decks.py")
    parser.add_argument("design", help="design record, designs/miller_ota/design.toml")
    parser.add_argument("--out", default=str(ROOT / "benches"), help="folder of the decks (default: benches/)")
    args = parser.parse_args(argv)
    try:
        design = records.load(args.design)
    except records.DesignError as error:
        print(f"write_decks: {error}", file=sys.stderr)
        return 1
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in decks(design, record_name(args.design)).items():
        (folder / f"{name}.sp").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
