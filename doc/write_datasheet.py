#!/usr/bin/env python3
"""Writes doc/miller_ota.rst, its Bode plot and its layout picture from the last sign-off run
of the op-amp, with the schematic beside it."""
import argparse
import csv
import datetime
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lacon.blocks.miller_ota import LEFT_TRACKS, RIGHT_TRACKS  # noqa: E402
from lacon.sizing import design as records  # noqa: E402

CONFIG = "signoff/miller_ota.toml"
LIMITS = ROOT / "signoff" / "miller_ota.limits.toml"
RECORD = ROOT / "designs" / "miller_ota" / "design.toml"
RUN = ROOT / "build" / "signoff" / "miller_ota"
GDS = "build/gds/miller_ota.gds"
SCHEMATIC = "build/spice/miller_ota.spice"
OWN = ROOT / "build" / "datasheet"              # the writer's own schematic runs
BENCHES = ("ac", "noise", "cmrr", "psrr")
TYPICAL = "tt cload=2e-12 temp=27 vcm=0.7 vdd=1.2"
SHUNT_FIGURES = {"gain_db": "DC gain (dB)", "ugbw_mhz": "UGBW (MHz)", "pm_deg": "Phase margin (deg)",
                 "idd_ua": "Supply current (uA)", "offset_mv": "Offset without mismatch (mV)"}
NOTED_CHECKS = ("drc", "lvs", "pex", "spec")
WRITER = "doc/write_datasheet.py"
COLUMNS = ["row", "where", "value", "unit", "netlist"]

# A stretch row with no limit has no worse side in the limits, so it is set here.
WORSE_WITHOUT_LIMIT = {"input_noise": "max", "cmrr": "min", "psrr": "min"}

# devices of each group of the record, and the primitive instance that draws them
GROUP_PLACES = {"pair": ("M1, M2", "xpair"), "load": ("M3, M4", "xpmos"), "tail": ("M5", "xbias"),
                "bias": ("M8", "xbias"), "cs": ("M6", "xpmos"), "sink": ("M7", "xbias")}
INSTANCE_HOLDS = {"xbias": "M8, M5, M7 in one row", "xpair": "M1, M2, common centroid",
                  "xpmos": "M3, M4 and M6 in one n-well", "xrz": "Rz", "xcc": "Cc"}


class DatasheetError(RuntimeError):
    pass


def shown(path):
    path = Path(path)
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


# READING A RUN
def read_values(path, netlist):
    """values.csv of a run, every value a number and every row of the given netlist."""
    if not Path(path).is_file():
        raise DatasheetError(f"no {shown(path)}")
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            reader = csv.reader(handle)
            header = next(reader, None)
            if header != COLUMNS:
                raise DatasheetError(f"{shown(path)}: the header is {header}, expected {','.join(COLUMNS)}")
            rows = []
            for line, fields in enumerate(reader, start=2):
                if len(fields) != len(COLUMNS):
                    raise DatasheetError(f"{shown(path)}, line {line}: {len(fields)} fields, expected {len(COLUMNS)}")
                row = dict(zip(COLUMNS, fields))
                try:
                    row["value"] = float(row["value"])
                except ValueError:
                    raise DatasheetError(f"{shown(path)}, line {line}: '{fields[2]}' is not a number") from None
                if not math.isfinite(row["value"]):
                    raise DatasheetError(f"{shown(path)}, line {line}: {fields[2]} is not a figure")
                if row["netlist"] != netlist:
                    raise DatasheetError(f"{shown(path)}, line {line}: a run on the {row['netlist']}, "
                                         f"expected the {netlist}")
                rows.append(row)
    except (UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"{shown(path)}: {error}") from None
    if not rows:
        raise DatasheetError(f"{shown(path)} holds no figures")
    return rows


def read_table(path):
    """Rows of signoff's table.md by their description."""
    if not Path(path).is_file():
        raise DatasheetError(f"no {shown(path)}")
    lines = [line for line in Path(path).read_text(encoding="utf-8").splitlines() if line.startswith("|")]
    if not lines or not lines[0].startswith("| Row |"):
        raise DatasheetError(f"{shown(path)}: no table with a Row column")
    table = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{shown(path)}: cannot read '{line}'")
        table[cells[0]] = dict(zip(["limit", "worst", "unit", "where", "least", "greatest", "status"], cells[1:]))
    if not table:
        raise DatasheetError(f"{shown(path)} holds no rows")
    return table


def read_rows(path=None):
    """The specification's rows in order, each with the side on which it is worse."""
    path = path or LIMITS
    try:
        data = tomllib.loads(Path(path).read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {shown(path)}: {error}") from None
    rows = []
    for spec in data.get("spec", []):
        lacking = [key for key in ("name", "about", "figure", "unit") if key not in spec]
        if lacking:
            raise DatasheetError(f"{shown(path)}: a [[spec]] row lacks {', '.join(lacking)}")
        if "min" in spec and "max" in spec:
            raise DatasheetError(f"{shown(path)}: row {spec['name']} has both a min and a max")
        if "min" in spec or "max" in spec:
            side = "min" if "min" in spec else "max"
        elif spec["name"] in WORSE_WITHOUT_LIMIT:
            side = WORSE_WITHOUT_LIMIT[spec["name"]]
        else:
            raise DatasheetError(f"{shown(path)}: row {spec['name']} has no limit and no worse side "
                                 "in WORSE_WITHOUT_LIMIT")
        rows.append({**spec, "worse": side, "limit": spec.get(side)})
    if not rows:
        raise DatasheetError(f"{shown(path)} has no [[spec]] row")
    return rows


def worst(values, name, side):
    """(value, where) of a row at its worst condition: the least for a min side, else the greatest."""
    found = [(row["value"], row["where"]) for row in values if row["row"] == name]
    if not found:
        raise DatasheetError(f"the run has no figure of row {name}")
    pick = min if side == "min" else max
    return pick(found, key=lambda item: item[0])


def value_at(values, name, where):
    found = [row["value"] for row in values if row["row"] == name and row["where"] == where]
    if len(found) != 1:
        raise DatasheetError(f"the schematic run has {len(found)} figures of row {name} at {where}, expected one")
    return found[0]


def read_run(run=None):
    run = Path(run or RUN)
    report = run / "report.json"
    for path in (report, run / "spec" / "table.md", run / "spec" / "values.csv"):
        if not path.is_file():
            raise DatasheetError(f"no {shown(path)}: run `signoff run {CONFIG}` first")
    try:
        data = json.loads(report.read_text(encoding="utf-8"))
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{shown(report)}: {error}") from None
    if "verdict" not in data or "checks" not in data:
        raise DatasheetError(f"{shown(report)} has no verdict or no checks")
    stamp = datetime.datetime.fromtimestamp(report.stat().st_mtime, datetime.timezone.utc)
    return {"report": data, "date": stamp.date().isoformat(),
            "table": read_table(run / "spec" / "table.md"),
            "values": read_values(run / "spec" / "values.csv", "layout")}


def same_inputs(report, root=ROOT):
    """Fails when the GDS or the schematic changed after the run, so that the picture and the
    schematic figures are of what the run judged."""
    inputs = report.get("inputs", {})
    for path in (GDS, SCHEMATIC):
        if path not in inputs:
            raise DatasheetError(f"the run's report lists no {path}")
        if not (root / path).is_file():
            raise DatasheetError(f"no {path}: build the op-amp first")
        if hashlib.sha256((root / path).read_bytes()).hexdigest() != inputs[path]:
            raise DatasheetError(f"{path} changed after the sign-off run: run `signoff run {CONFIG}` again")


def bode(folder, where):
    path = Path(folder) / "spec" / "ac" / re.sub(r"[ =]", "_", where) / "bode.txt"
    if not path.is_file():
        raise DatasheetError(f"no {shown(path)}")
    frequency, gain, phase = [], [], []
    for line in path.read_text(encoding="utf-8").splitlines():
        try:
            columns = [float(v) for v in line.split()]
        except ValueError:
            columns = []
        if len(columns) != 4:
            raise DatasheetError(f"cannot read {shown(path)}: '{line}'")
        frequency.append(columns[0])
        gain.append(columns[1])
        phase.append(columns[3] - 180)
    return frequency, gain, phase


# SCHEMATIC RUNS
def signoff_sim(arguments, config=CONFIG):
    """Runs `signoff sim` from the root and returns its command line and the bench lines
    it printed, by bench and condition."""
    command = ["signoff", "sim", config, *arguments]
    environment = dict(os.environ, PATH=f"{Path(sys.executable).parent}{os.pathsep}{os.environ.get('PATH', '')}")
    try:
        run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=environment)
    except FileNotFoundError:
        raise DatasheetError("signoff is not on PATH") from None
    if run.returncode != 0:
        raise DatasheetError(f"`{' '.join(command)}` exited with {run.returncode}: {(run.stderr or run.stdout)[-600:]}")
    printed = {}
    for line in run.stdout.splitlines():
        match = re.match(r"(\w+) ([^:]+): (.*)$", line)
        if match and match.group(1) in BENCHES and "mismatch" not in match.group(2):
            figures = dict(re.findall(r"(\w+)=([-+0-9.eE]+)", match.group(3)))
            printed[(match.group(1), settled(match.group(2)))] = {key: float(value) for key, value in figures.items()}
    return " ".join(command), printed


def settled(where):
    """A condition as a key, so that temp=27 and temp=27.0 are one."""
    words = where.split()
    settings = []
    for word in words[1:]:
        name, _, value = word.partition("=")
        try:
            settings.append((name, float(value)))
        except ValueError:
            settings.append((name, value))
    return (words[0] if words else "", tuple(sorted(settings)))


def without_shunt(config=CONFIG, out=OWN / "no_rshunt.toml"):
    """A copy of the configuration without its [spice] table, under another name."""
    lines = (ROOT / config).read_text(encoding="utf-8").splitlines()
    if "[spice]" not in lines:
        raise DatasheetError(f"{config} has no [spice] table to leave out")
    table = lines.index("[spice]")
    end = next((index for index in range(table + 1, len(lines)) if lines[index].startswith(("[", "#"))), len(lines))
    start = table
    while start > 0 and lines[start - 1].startswith("#"):
        start -= 1
    kept = lines[:start] + lines[end:]
    include = next((index for index, line in enumerate(kept) if line.startswith("include")), None)
    if include is None:
        raise DatasheetError(f"{config} includes no limits file")
    kept.insert(include + 1, 'name = "miller_ota_no_rshunt"')
    text = "\n".join(kept) + "\n"
    if "spice" in tomllib.loads(text):
        raise DatasheetError(f"{config}: the [spice] table could not be cut out")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text, encoding="utf-8")
    return shown(out)


def schematic_runs():
    folder = OWN / "schematic"
    command, printed = signoff_sim([*BENCHES, "--schematic", "--out", shown(folder)])
    values = read_values(folder / "spec" / "values.csv", "schematic")
    corner, rest = TYPICAL.split(" ", 1)
    temp = re.search(r"temp=(\S+)", rest).group(1)
    vdd = re.search(r"vdd=(\S+)", rest).group(1)
    bare_command, bare = signoff_sim(["ac", "--schematic", "--corner", corner, "--at", f"temp={temp}",
                                      "--at", f"vdd={vdd}", "--samples", "0",
                                      "--out", shown(OWN / "no_rshunt")], config=without_shunt())
    for found, name in ((printed, command), (bare, bare_command)):
        if ("ac", settled(TYPICAL)) not in found:
            raise DatasheetError(f"`{name}` printed no ac figures at {TYPICAL}")
    return {"command": command, "folder": folder, "values": values,
            "shunt": printed[("ac", settled(TYPICAL))], "bare": bare[("ac", settled(TYPICAL))],
            "bare_command": bare_command}


# TEXT
def condition(where):
    """fs cload=2e-12 temp=125 vcm=0.7 vdd=1.1 as fs, 125 C, 1.1 V; the load and the common
    mode are the same at every condition and stated once."""
    head, _, tail = where.partition(",")
    words = head.split()
    if not words or "=" in words[0]:
        return where
    settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(settings) != len(words) - 1:
        return where
    parts = [words[0]]
    if "temp" in settings:
        parts.append(f"{settings['temp']} C")
    if "vdd" in settings:
        parts.append(f"{settings['vdd']} V")
    return ", ".join(parts) + ("," + tail if tail else "")


def number(value):
    return f"{value:.5g}"


def spread(entry):
    least, greatest = number(entry["least"]), number(entry["greatest"])
    return least if least == greatest else f"{least} to {greatest}"


def list_table(header, rows, indent="   "):
    out = [".. list-table::", f"{indent}:header-rows: 1", ""]
    for row in [header] + rows:
        out.append(f"{indent}* - {row[0]}")
        out += [f"{indent}  - {cell}" for cell in row[1:]]
    return "\n".join(out)


def tracks(nets):
    return ", ".join(f"``{net}``" for net in nets)


def bullets(items):
    return "\n".join(f"- {item}" for item in items)


def sentence(note):
    note = note.strip()
    return note[:1].upper() + note[1:] + ("" if note.endswith(".") else ".")


def fill(text, width, **options):
    """textwrap.fill that breaks neither an inline literal nor a figure from its unit."""
    held = re.sub(r"``[^`]+``", lambda match: match.group(0).replace(" ", "\0"), " ".join(text.split()))
    held = re.sub(r"(\d) (C|V|mV|dB|deg|um2|um|uA|MHz|pF|%)(?=[\s,.)]|$)", "\\1\0\\2", held)
    return textwrap.fill(held, width, break_long_words=False, break_on_hyphens=False, **options).replace("\0", " ")


def reflow(text, width=80):
    """Fills the plain paragraphs and bullets of the text; headings, tables and directives
    stay as they are."""
    blocks = []
    for block in text.split("\n\n"):
        lines = block.split("\n")
        heading = len(lines) == 2 and set(lines[1]) <= set("=-") and lines[1]
        listed = lines[0].startswith("- ") and all(line.startswith(("- ", "  ")) for line in lines)
        if listed:
            items = re.split(r"\n(?=- )", block)
            blocks.append("\n".join(fill(item[2:], width, initial_indent="- ", subsequent_indent="  ")
                                     for item in items))
        elif heading or any(line.startswith((" ", "..", "*")) or not line for line in lines):
            blocks.append(block)
        else:
            blocks.append(fill(block, width))
    return "\n\n".join(blocks)


def figures(rows, run, schematic):
    """Each row at the extracted run's worst condition, with the schematic at that condition
    and at its own worst."""
    out = []
    for row in rows:
        value, where = worst(run["values"], row["name"], row["worse"])
        entry = {"row": row, "value": value, "where": where, "table": run["table"].get(row["about"])}
        if entry["table"] is None:
            raise DatasheetError(f"the run's table.md has no row '{row['about']}'")
        entry["least"] = min(r["value"] for r in run["values"] if r["row"] == row["name"])
        entry["greatest"] = max(r["value"] for r in run["values"] if r["row"] == row["name"])
        if row["figure"].split(".")[0] in BENCHES:
            entry["schematic"] = value_at(schematic["values"], row["name"], where)
            entry["schematic_worst"] = worst(schematic["values"], row["name"], row["worse"])
        out.append(entry)
    return out


def plot(curves, path, footer):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(7.5, 6.2))
    for label, (frequency, gain, phase), style in curves:
        top.semilogx(frequency, gain, style, label=label)
        bottom.semilogx(frequency, phase, style, label=label)
    top.axhline(0, color="grey", linewidth=0.5)
    bottom.axhline(-180 + 55, color="grey", linewidth=0.5, linestyle=":")
    bottom.text(0.02, -180 + 55 + 5, "55 deg margin", transform=bottom.get_yaxis_transform(), fontsize=7, color="grey")
    top.set_ylabel("gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.legend(fontsize=8)
    top.grid(True, which="both", linewidth=0.3)
    bottom.grid(True, which="both", linewidth=0.3)
    figure.text(0.01, 0.01, footer, fontsize=6, color="dimgrey")
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(path, dpi=100)
    plt.close(figure)


def write(out_rst, out_bode, out_layout, date):
    run = read_run()
    same_inputs(run["report"])
    rows = read_rows()
    record = records.load(RECORD)
    schematic = schematic_runs()
    entries = figures(rows, run, schematic)
    report = run["report"]
    checks = report["checks"]
    run_command = f"signoff run {CONFIG}"
    sim_command = schematic["command"]
    writer = WRITER

    # layout picture
    sys.path.insert(0, str(ROOT / "doc"))
    import draw_miller_ota
    try:
        box, placed = draw_miller_ota.draw(ROOT / GDS, out_layout,
                                           footer=f"{GDS}, judged by `{run_command}` on {run['date']}; "
                                                  f"drawn by `{writer}` on {date}")
    except draw_miller_ota.DrawingError as error:
        raise DatasheetError(str(error)) from None
    names = {name for name, _, _ in placed}
    missing = sorted({place for _, place in GROUP_PLACES.values()} - names)
    if missing:
        raise DatasheetError(f"{GDS} has no instance {', '.join(missing)} in miller_ota")

    # Bode plot
    pm = next(entry for entry in entries if entry["row"]["name"] == "phase_margin")
    plot([("extracted, tt, 27 C, 1.2 V", bode(RUN, TYPICAL), "-"),
          (f"extracted, least phase margin, {condition(pm['where'])}", bode(RUN, pm["where"]), "-"),
          (f"schematic, {condition(pm['where'])}", bode(schematic["folder"], pm["where"]), "--")],
         out_bode, f"extracted: `{run_command}` on {run['date']}\nschematic: `{sim_command}` on {date}")

    # tables
    ports = [["``inp``", "input", "non-inverting input"], ["``inn``", "input", "inverting input"],
             ["``out``", "output", "output, 2 pF load"],
             ["``ib``", "input", f"reference current, {record.ib_ua:g} uA into the drain of M8"],
             ["``vdd``", "supply", "1.2 V nominal, 1.1 V least"], ["``vss``", "supply", "ground and substrate"]]
    groups = [[name, GROUP_PLACES[name][0], f"``{GROUP_PLACES[name][1]}``", group.model,
               f"{group.w:g} x {group.l:g}", str(group.fingers)] for name, group in record.groups().items()]
    rank = {name: index for index, name in enumerate(INSTANCE_HOLDS)}
    instances = [[f"``{name}``", f"``{cell}``", INSTANCE_HOLDS.get(name, ""),
                  f"{outline.width():.2f} x {outline.height():.2f}", f"{outline.width() * outline.height():.1f}"]
                 for name, cell, outline in sorted(placed, key=lambda item: (rank.get(item[0], len(rank)), item[0]))]

    def limit(entry):
        row = entry["row"]
        if row["limit"] is None:
            return "no limit"
        return f"{'at least' if row['worse'] == 'min' else 'at most'} {row['limit']:g} {row['unit']}"

    spec_rows = [[e["row"]["about"], limit(e), f"{number(e['value'])} {e['row']['unit']}", condition(e["where"]),
                  spread(e), e["table"]["status"]] for e in entries]
    side_rows = [[e["row"]["about"], condition(e["where"]), f"{number(e['schematic'])} {e['row']['unit']}",
                  f"{number(e['value'])} {e['row']['unit']}", f"{e['value'] - e['schematic']:+.3g} {e['row']['unit']}"]
                 for e in entries if "schematic" in e]
    moved = [f"{e['row']['about'].lower()} (schematic {number(e['schematic_worst'][0])} {e['row']['unit']} at "
             f"{condition(e['schematic_worst'][1])})" for e in entries
             if "schematic_worst" in e and e["schematic_worst"][1] != e["where"]]
    shunt_rows = [[label, number(schematic["shunt"][name]), number(schematic["bare"][name])]
                  for name, label in SHUNT_FIGURES.items()]

    # run facts
    area = next(e for e in entries if e["row"]["name"] == "area")
    drc = "; ".join(item["text"] for item in checks.get("drc", {}).get("items", [])) or "nothing"
    lvs = "; ".join(item["text"] for item in checks.get("lvs", {}).get("items", [])) or "nothing"
    wiring = report.get("figures", {}).get("miller_ota.wiring_fF")
    faults = checks.get("faults", {}).get("items", [])
    caught = sum(item["status"] == "pass" for item in faults)
    corner_names = next((item["text"] for item in checks.get("spec", {}).get("items", [])
                         if item["name"] == "corners"), "")
    cc_box = next(outline for name, _, outline in placed if name == "xcc")
    missed = [e for e in entries if e["table"]["status"].startswith("missed")]
    notes = [sentence(note) for name in NOTED_CHECKS for note in checks.get(name, {}).get("notes", [])
             if not note.startswith("stretch row")]

    offset = next(e for e in entries if e["row"]["name"] == "offset_sigma")
    offset_change = 100 * (offset["value"] - offset["schematic"]) / offset["schematic"]
    missed_text = ""
    for e in missed:
        unit = e["row"]["unit"]
        missed_text += (f"\nThe stretch row *{e['row']['about']}* is missed on the extracted netlist, with "
                        f"{number(e['value'])} {unit} at {condition(e['where'])} against a bar of {limit(e)}. "
                        f"The schematic gives {number(e['schematic'])} {unit} at that condition. "
                        "A stretch row does not enter the verdict.\n")
    moved_text = ("At every row the schematic's own worst condition is the extracted one."
                  if not moved else "The schematic's own worst lies elsewhere for " + ", ".join(moved) + ".")

    text = f"""Miller op-amp
=============

``miller_ota`` is a two-stage Miller op-amp on nfet_01v8_lvt and pfet_01v8_lvt
at a 1.2 V supply. An NMOS pair (M1, M2) drives a PMOS mirror load (M3, M4),
and a PMOS common-source stage (M6) with an NMOS sink (M7) forms the output.
The tail (M5) and the sink mirror the diode M8, which takes the reference
current at ``ib``. Rz (xhigh_po) and Cc (MIM units) run from ``out1`` to
``out``. The sizes come from ``designs/miller_ota/design.toml``, which the
discrete search wrote (see the sizing notes and the search record), and the
layout is placed from the primitives by ``lacon/blocks/miller_ota.py``.

Every figure below is of the extracted layout, with wire R and C, unless it is
marked as the schematic's. ``{run_command}`` ended on {run['date']} in
SIGNOFF {report['verdict']}. DRC reported {drc}, LVS reported that {lvs},
extraction gave {wiring:.1f} fF of wiring, and {caught} of {len(faults)} planted
faults were caught.

Ports
-----

{list_table(["Port", "Direction", "Description"], ports)}

Devices
-------

Each finger is one instance, and the dummy fingers at the ends of each row
are in the schematic too.

{list_table(["Group", "Devices", "Instance", "Model", "W x L (um)", "Fingers"], groups)}

Cc is {record.cc.units} MIM units of {record.cc.unit_um:g} um ({record.cc.pf:.2f} pF nominal), and
Rz is {record.rz.squares:g} squares of the {record.rz.w_um:g} um xhigh_po strip.

Layout
------

.. figure:: {Path(out_layout).name}

   ``{GDS}``, the GDS that ``{run_command}`` judged on
   {run['date']}, drawn by ``{writer}`` (``make datasheet``) with ``doc/draw_miller_ota.py`` on {date}.
   Each primitive's instance is outlined and named with its cell.

The floorplan has three bands of ringed primitives. The bias mirror row is at
the bottom, the common-centroid pair in its p+ ring is in the middle, and the
load mirror and the M6 array share one n-well and n+ ring on top. Metal3
tracks join the bands at the left ({tracks(LEFT_TRACKS)}) and at the right
({tracks(RIGHT_TRACKS)}), and Rz and Cc are placed to the right of them.

{list_table(["Instance", "Cell", "Holds", "W x H (um)", "Area (um2)"], instances)}

The bounding box is {box.width():.2f} x {box.height():.2f} um, {area['value']:.1f} um2,
which is {100 * area['value'] / area['row']['limit']:.0f} % of the {area['row']['limit']:,.0f} um2 row. Cc alone takes
{100 * cc_box.width() * cc_box.height() / area['value']:.0f} % of it.

Specification
-------------

The table is the one that ``{run_command}`` wrote on {run['date']}. It covers the
corners {corner_names} at -40, 27 and 125 C and 1.1 and 1.2 V, with 2 pF and vcm
0.7 V, which makes 30 conditions a row. The offset is the sigma of 40
mismatch samples at tt, 27 C, 1.2 V. Where a stretch row has no limit, the worst column
gives the greatest noise and the least rejection over the 30 conditions
(signoff's own table names the first condition there).

{list_table(["Row", "Limit", "Worst", "Where", "Range", "Status"], spec_rows)}
{missed_text}
Schematic and extracted
-----------------------

The schematic figures come from ``{sim_command}``, which
``{writer}`` (``make datasheet``) ran on {date} on the same schematic netlist that the sign-off
compared with the layout. Each row is shown at the condition where the
extracted run is worst. {moved_text}

{list_table(["Row", "Condition", "Schematic", "Extracted", "Change"], side_rows)}

The offset samples use the same seeds on both netlists, but the extracted
netlist numbers its devices differently, so each sample draws other
mismatches and the two sigmas come from different draws. A sigma from 40
samples has a standard error of about 11 %, and the two differ by
{offset_change:.0f} %.

.. figure:: {Path(out_bode).name}

   The ``ac`` bench of ``{run_command}`` on {run['date']} at tt, 27 C, 1.2 V and
   at the least phase margin, with the schematic at that condition from
   ``{sim_command}`` on {date}.

The shunt resistors
-------------------

The configuration puts 1 TOhm from every node to ground, so that a run with
the Rz strip open stays solvable. ``{schematic['bare_command']}``
on {date} ran the schematic without it at tt, 27 C, 1.2 V.

{list_table(["Figure", "With rshunt", "Without"], shunt_rows)}

What the sign-off does not judge
--------------------------------

- Slew rate, settling, output swing and the input common-mode range are not
  benched. Every bench holds vcm at 0.7 V and the
  load at 2 pF.
- Mismatch is sampled at tt, 27 C, 1.2 V only, with 40 samples.
- Stretch rows are measured and printed but do not enter the verdict.
- The ``ib`` reference is an ideal current source in every bench.

The run's report adds these notes.

{bullets(notes)}
"""
    Path(out_rst).write_text(reflow(text), encoding="utf-8")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="doc/write_datasheet.py")
    parser.add_argument("--out", default=str(ROOT / "doc" / "miller_ota.rst"))
    parser.add_argument("--bode", default=str(ROOT / "doc" / "miller_ota_bode.png"))
    parser.add_argument("--layout", default=str(ROOT / "doc" / "miller_ota_layout.png"))
    parser.add_argument("--date", default=datetime.date.today().isoformat(), help="date of the schematic runs")
    args = parser.parse_args(argv)
    try:
        write(args.out, args.bode, args.layout, args.date)
    except (DatasheetError, records.DesignError, OSError) as error:
        print(f"write_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
