#!/usr/bin/env python3
"""Writes doc/miller_ota.rst and its Bode plot from the last sign-off run of the op-amp."""
import argparse
import csv
import datetime
import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lacon.sizing import corners  # noqa: E402
from lacon.sizing import design as records  # noqa: E402

RUN = ROOT / "build" / "signoff" / "miller_ota"
CONFIG = "signoff/miller_ota.toml"
NO_SHUNT = ROOT / "build" / "rshunt" / "no_rshunt.toml"
RECORD = ROOT / "designs" / "miller_ota" / "design.toml"
TYPICAL = "tt cload=2e-12 temp=27 vcm=0.7 vdd=1.2"
FIGURES = ("gain_db", "ugbw_mhz", "pm_deg", "idd_ua", "offset_mv")


class DatasheetError(RuntimeError):
    pass


def folder_of(where):
    return re.sub(r"[ =]", "_", where)


def read_run(run=RUN):
    report = run / "report.json"
    table = run / "spec" / "table.md"
    values = run / "spec" / "values.csv"
    for path in (report, table, values):
        if not path.is_file():
            raise DatasheetError(f"no {path.relative_to(ROOT)}: run `signoff run {CONFIG}` first")
    verdict = json.loads(report.read_text()).get("verdict")
    with values.open() as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise DatasheetError(f"{values} holds no figures")
    return verdict, table.read_text(), rows


def bode(where, run=RUN):
    path = run / "spec" / "ac" / folder_of(where) / "bode.txt"
    if not path.is_file():
        raise DatasheetError(f"no {path.relative_to(ROOT)}")
    frequency, gain, phase = [], [], []
    for line in path.read_text().splitlines():
        columns = [float(v) for v in line.split()]
        if len(columns) != 4:
            raise DatasheetError(f"cannot read {path}: {line}")
        frequency.append(columns[0])
        gain.append(columns[1])
        phase.append(columns[3] - 180)
    return frequency, gain, phase


def plot(curves, path):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7, 5.5))
    for label, (frequency, gain, phase) in curves.items():
        top.semilogx(frequency, gain, label=label)
        bottom.semilogx(frequency, phase, label=label)
    top.axhline(0, color="grey", linewidth=0.5)
    bottom.axhline(-180 + 55, color="grey", linewidth=0.5, linestyle="--")
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=8)
    top.grid(True, which="both", linewidth=0.3)
    bottom.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def without_shunt():
    text = (ROOT / CONFIG).read_text()
    start, end = text.index("[spice]"), text.index("# BENCHES")
    NO_SHUNT.parent.mkdir(parents=True, exist_ok=True)
    head = text[:start].replace('include = "signoff/miller_ota.limits.toml"',
                                'include = "signoff/miller_ota.limits.toml"\nname = "miller_ota_no_rshunt"')
    NO_SHUNT.write_text(head + text[end:])
    return str(NO_SHUNT.relative_to(ROOT))


def table_rows(table):
    lines = [line for line in table.splitlines() if line.startswith("|")][2:]
    return [[cell.strip() for cell in line.strip("|").split("|")] for line in lines]


def list_table(header, rows, indent="   "):
    out = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for row in [header] + rows:
        out.append(f"{indent}* - {row[0]}")
        out += [f"{indent}  - {cell}" for cell in row[1:]]
    return "\n".join(out)


def write(out_rst, out_png, date):
    verdict, table, values = read_run()
    record = records.load(RECORD)

    pm = [row for row in values if row["row"] == "phase_margin"]
    worst_pm = min(pm, key=lambda row: float(row["value"]))["where"]
    worst_label = " ".join(p for p in worst_pm.split() if not p.startswith(("cload", "vcm")))
    plot({"tt temp=27 vdd=1.2": bode(TYPICAL), f"least phase margin, {worst_label}": bode(worst_pm)}, out_png)

    shunt, bare = (corners.signoff_sim(config, "tt", 27, 1.2, ROOT) for config in (CONFIG, without_shunt()))

    spec_rows = [[r[0], f"{r[1]} {r[3]}" if r[1] != "no limit" else r[1],
                  f"{r[2]} {r[3]}" if r[2] else "none", r[4] or "none",
                  f"{r[5]} to {r[6]}" if r[5] else "none", r[7]] for r in table_rows(table)]
    groups = [[name, g.model, f"{g.w:g} x {g.l:g}", str(g.fingers)] for name, g in record.groups().items()]
    ports = [["``inp``", "input", "non-inverting input"], ["``inn``", "input", "inverting input"],
             ["``out``", "output", "output, 2 pF load"],
             ["``ib``", "input", f"reference current, {record.ib_ua:g} uA into the drain of M8"],
             ["``vdd``", "supply", "1.2 V nominal, 1.1 V least"], ["``vss``", "supply", "ground and substrate"]]
    shunt_rows = [[name, f"{shunt[name]:.5g}", f"{bare[name]:.5g}"] for name in FIGURES]

    text = f"""Miller op-amp
=============

``miller_ota`` is a two-stage Miller op-amp on nfet_01v8_lvt and pfet_01v8_lvt
at a 1.2 V supply. An NMOS pair (M1, M2) drives a PMOS mirror load (M3, M4),
and a PMOS common-source stage (M6) with an NMOS sink (M7) forms the output.
The tail (M5) and the sink mirror the diode M8, which takes the reference
current at ``ib``. Rz (xhigh_po) and Cc (MIM units) run from ``out1`` to
``out``. The sizes come from ``designs/miller_ota/design.toml``, which the
discrete search wrote, starting from the hand pass's design (see the sizing
notes and the search record). The layout is not built yet, so every figure
below is of the schematic.

Ports
-----

{list_table(["Port", "Direction", "Description"], ports)}

Devices
-------

Each finger is one instance. The pair's two dummies share its tail and are in
the schematic.

{list_table(["Group", "Model", "W x L (um)", "Fingers"], groups)}

Cc is {record.cc.units} MIM units of {record.cc.unit_um:g} um ({record.cc.pf:.2f} pF nominal), and
Rz is {record.rz.squares:g} squares of the {record.rz.w_um:g} um xhigh_po strip.

Specification
-------------

The table is the one that ``signoff run {CONFIG}`` wrote on {date}
(verdict {verdict}; every binding row stays open until the layout exists). It
covers five corners, -40, 27 and 125 C, 1.1 and 1.2 V, 2 pF and vcm 0.7 V, and
40 mismatch samples for the offset. A stretch row has no limit, and signoff
names its first condition as the worst; its range is the one to read.

{list_table(["Row", "Limit", "Worst", "Where", "Range", "Status"], spec_rows)}

.. image:: miller_ota_bode.png

The Bode plot shows the same run's ``ac`` bench at tt, 27 C, 1.2 V and at the
condition of the least phase margin.

The shunt resistors
-------------------

The configuration puts 1 TOhm from every node to ground, so that a run with the
Rz strip open stays solvable. ``signoff sim`` at tt, 27 C, 1.2 V on {date}
gave these with and without it.

{list_table(["Figure", "With rshunt", "Without"], shunt_rows)}
"""
    Path(out_rst).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/write_datasheet.py")
    parser.add_argument("--out", default=str(ROOT / "doc" / "miller_ota.rst"))
    parser.add_argument("--plot", default=str(ROOT / "doc" / "miller_ota_bode.png"))
    parser.add_argument("--date", default=datetime.date.today().isoformat())
    args = parser.parse_args(argv)
    try:
        write(args.out, args.plot, args.date)
    except (DatasheetError, corners.CornerError, records.DesignError, OSError, ValueError) as error:
        print(f"write_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
