#!/usr/bin/env python3
import argparse
import hashlib
import importlib.util
import math
import re
import sys
import tempfile
import tomllib
from dataclasses import replace
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from lacon.kit.paths import KitError  # noqa: E402
from lacon.sizing import design as records  # noqa: E402
from lacon.sizing import measure  # noqa: E402

RECORD = ROOT / "designs" / "miller_ota" / "design.toml"
OPPOINT = ROOT / "designs" / "miller_ota" / "oppoint.toml"
CORNER, TEMP, VDD = "tt", 27, 1.2

# node of the op-amp and its name in the bench
NODES = {"ib": "v(ib)", "x1": "v(xdut.x1)", "out1": "v(xdut.out1)", "tail": "v(xdut.tail)", "out": "v(out)"}

# device of the op-amp and its group in the record
DEVICES = {"M3": "load", "M4": "load", "M5": "tail", "M6": "cs", "M7": "sink", "M8": "bias"}
SHOWN = ("id", "vgs", "vds", "gm", "gds")
FIELDS = {"id_ua": ("id", 1e6), "gm_us": ("gm", 1e6), "gds_us": ("gds", 1e6), "vgs": ("vgs", 1), "vds": ("vds", 1)}
SPREAD = 1e-3                   # fingers of one device agree to this fraction


class OppointError(RuntimeError):
    pass


def fingerprint(design):
    """Hash of the record's sizes and reference current. The comment line and the wiring
    capacitance are left out, because neither moves the operating point."""
    return hashlib.sha256(replace(design, note="", parasitics=()).toml().encode()).hexdigest()[:16]


# RUN
def deck(source=measure.DECK):
    """The ac bench's circuit with an operating point in place of its analyses."""
    text = Path(source).read_text()
    head = re.split(r"(?im)^\.control\s*$", text)[0]
    names = " ".join(f"v_{node}" for node in NODES)
    lets = "\n".join(f"let v_{node} = {probe}" for node, probe in NODES.items())
    return (f"{head}.control\nop\n{lets}\nprint {names}\n"
            f"show m : {' '.join(SHOWN)} > oppoint.txt\n.endc\n.end\n")


def run(design, run_dir):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    source = run_dir / "oppoint_deck.sp"
    source.write_text(deck())
    measure.write_run(design, CORNER, TEMP, VDD, None, run_dir, deck=source)
    log = measure.run_ngspice(run_dir)
    return log, (run_dir / "oppoint.txt").read_text(errors="replace")


# TABLE
def table(design, log, shown):
    """Node voltages and one finger of each device, from the run's log and `show` table."""
    try:
        found = measure.figures(log, [f"v_{node}" for node in NODES])
    except measure.MeasureError as error:
        raise OppointError(str(error)) from None
    nodes = {node: found[f"v_{node}"] for node in NODES}

    points = read_show(shown)
    devices = {}
    for name, group in DEVICES.items():
        prefix = f"m.xdut.x{name.lower()}_"
        fingers = [point for device, point in points.items() if device.startswith(prefix)]
        wanted = getattr(design, group).fingers
        if len(fingers) != wanted:
            raise OppointError(f"{len(fingers)} fingers of {name} in the operating point, expected {wanted}")
        values = {}
        for field, (key, scale) in FIELDS.items():
            each = [abs(point[key]) * scale for point in fingers]
            if max(each) - min(each) > SPREAD * max(abs(max(each)), 1e-12):
                raise OppointError(f"the fingers of {name} differ in {key}: {min(each):g} to {max(each):g}")
            values[field] = sum(each) / len(each)
        devices[name] = values
    return nodes, devices


def read_show(text):
    spec = importlib.util.spec_from_file_location("sat_margin", ROOT / "benches" / "sat_margin.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    try:
        return module.read_show(text, keys=SHOWN)
    except module.MarginError as error:
        raise OppointError(f"cannot read the operating point: {error}") from None


def toml(design, nodes, devices, command):
    lines = [f"# written by `{command}` from the ac bench at {CORNER}, {TEMP} C, {VDD} V; "
             "rerun it after the record changes",
             f'record = "{fingerprint(design)}"', "", "[nodes]              # V"]
    lines += [f"{node} = {value:.6f}" for node, value in nodes.items()]
    for name, values in devices.items():
        lines += ["", f"[{name}]                 # one finger, magnitudes"]
        lines += [f"{field} = {value:.6g}" for field, value in values.items()]
    return "\n".join(lines) + "\n"


# READER
def read(path, design):
    """Node voltages and devices of a written operating point. A missing, garbled or stale
    file is an error, and so is a node outside the supply."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise OppointError(f"cannot read the operating point {path}: {error.strerror or error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise OppointError(f"{path}: {error}") from None
    if data.get("record") != fingerprint(design):
        raise OppointError(f"{path} was written for another design record; rerun benches/write_oppoint.py")
    nodes = data.get("nodes")
    if not isinstance(nodes, dict):
        raise OppointError(f"{path} has no [nodes] table")
    for node in NODES:
        value = nodes.get(node)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise OppointError(f"{path}: node {node} is not a number")
        if not 0 < value < VDD:
            raise OppointError(f"{path}: node {node} at {value:g} V lies outside the {VDD} V supply")
    devices = {}
    for name in DEVICES:
        table = data.get(name)
        if not isinstance(table, dict):
            raise OppointError(f"{path} has no [{name}] table")
        for field in FIELDS:
            value = table.get(field)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
                raise OppointError(f"{path}: [{name}] {field} is not a number of at least 0")
        if not table["id_ua"] > 0:
            raise OppointError(f"{path}: [{name}] carries no current")
        devices[name] = {field: float(table[field]) for field in FIELDS}
    return {node: float(nodes[node]) for node in NODES}, devices


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/write_oppoint.py")
    parser.add_argument("design", nargs="?", default=str(RECORD.relative_to(ROOT)),
                        help="design record (default: designs/miller_ota/design.toml)")
    parser.add_argument("--out", default=str(OPPOINT.relative_to(ROOT)),
                        help="file to write (default: designs/miller_ota/oppoint.toml)")
    args = parser.parse_args(argv)
    try:
        design = records.load(args.design)
        (ROOT / "build").mkdir(exist_ok=True)
        with tempfile.TemporaryDirectory(prefix="oppoint_", dir=ROOT / "build") as folder:
            log, shown = run(design, folder)
        nodes, devices = table(design, log, shown)
    except (records.DesignError, measure.MeasureError, OppointError, KitError, OSError) as error:
        print(f"write_oppoint: {error}", file=sys.stderr)
        return 1
    command = f"python3 benches/write_oppoint.py {args.design}"
    Path(args.out).write_text(toml(design, nodes, devices, command))
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
