#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lacon.sizing import design as records  # noqa: E402

RECORD = "designs/miller_ota/design.toml"

# The sink sets M6's current in the op-amp, so the bench forces the same sum through the
# array and reads the split-off unit at that point.
ARRAY = Template("""\
* lacon_array_unit: sum current against $units units, and one unit's current, at M6's current
* written by benches/write_array.py from $record, so edit the template there and rerun it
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
meas dc unit_at find unit when total=${isum}u
let sum_ratio = ${isum}e-6 / ($units * unit_at)
let i_unit_ua = unit_at * 1e6
print sum_ratio i_unit_ua
.endc
.end
""")


def record_name(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def m6_current_ua(design):
    """M6 carries the sink's current, the reference times the sink's fingers over the bias's."""
    return design.ib_ua * design.sink.fingers / design.bias.fingers


def deck(design, record=RECORD):
    return ARRAY.substitute(record=record, units=design.cs.fingers, isum=f"{m6_current_ua(design):g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/write_array.py")
    parser.add_argument("design", nargs="?", default=str(ROOT / RECORD), help=f"design record (default: {RECORD})")
    parser.add_argument("--out", default=str(ROOT / "benches"), help="folder of the deck (default: benches)")
    args = parser.parse_args(argv)
    try:
        design = records.load(args.design)
    except records.DesignError as error:
        print(f"write_array: {error}", file=sys.stderr)
        return 1
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "array.sp").write_text(deck(design, record_name(args.design)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
