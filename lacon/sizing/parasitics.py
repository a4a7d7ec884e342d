"""The wiring capacitance of the op-amp's signal nets, read from its extracted netlist into the design record."""
import argparse
import math
import re
import sys
from dataclasses import replace
from pathlib import Path

from lacon import arguments
from lacon.sizing import design as records

EXTRACTED = Path("build/extracted/miller_ota.spice")
RECORD = Path("designs/miller_ota/design.toml")
CELL = "miller_ota"
STEP_FF = 0.01                  # the record rounds up to this

NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)$", re.IGNORECASE)
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}


class ParasiticsError(RuntimeError):
    pass


# READER
def value(text):
    """A SPICE number with an optional scale letter, such as 2.5e-15 or 2.5f."""
    hit = NUMBER.match(text)
    if not hit:
        return None
    number, letters = float(hit.group(1)), hit.group(2).lower()
    if not letters:
        return number
    for prefix in ("meg", *SCALE):
        if letters.startswith(prefix) and letters[len(prefix):] in ("", "f"):
            return number * SCALE[prefix]
    return None


def net_of(node, nets):
    """The signal net that a node belongs to, or None. Resistance extraction splits a net
    NET into pieces NET__..., so out1__a_12_3 is out1 and never out."""
    for net in nets:
        if node == net or node.startswith(net + "__"):
            return net
    return None


def logical_lines(text):
    """(line number, line) with continuations joined and comments left out."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def read(path, nets=records.PARASITIC_NETS, cell=CELL):
    """Total capacitance in fF on each of `nets` in the subcircuit `cell`. A capacitor between
    two of them counts on both, one to any other net or to ground on its own net, and one
    between two pieces of one net on none."""
    text = arguments.read_input(path, "extracted netlist", ParasiticsError)

    totals = {net: 0.0 for net in nets}
    counts = {net: 0 for net in nets}
    inside, found = False, False
    for number, line in logical_lines(text):
        tokens = line.split()
        word = tokens[0].lower()
        if word == ".subckt":
            inside = len(tokens) > 1 and tokens[1] == cell
            found |= inside
            continue
        if word == ".ends":
            inside = False
            continue
        if not inside or word[0] != "c":
            continue
        farads = value(tokens[3]) if len(tokens) > 3 else None
        if farads is None or not math.isfinite(farads) or farads < 0:
            raise ParasiticsError(f"{path}:{number}: cannot read capacitor line: {line}")
        ends = {net_of(node, nets) for node in tokens[1:3]}
        if len(ends) == 1:
            continue
        for net in ends - {None}:
            totals[net] += farads * 1e15
            counts[net] += 1
    if not found:
        raise ParasiticsError(f"{path} has no subcircuit {cell}")
    missing = [net for net in nets if not counts[net]]
    if missing:
        raise ParasiticsError(f"{path}: no capacitor on net {', '.join(missing)}")
    return totals


def rounded_up(totals, step=STEP_FF):
    """Each total rounded up to `step`, so that the record never holds less than the layout."""
    return {net: round(math.ceil(total / step - 1e-9) * step, 6) for net, total in totals.items()}


def with_parasitics(design, totals):
    return replace(design, parasitics=tuple((net, totals[net]) for net in records.PARASITIC_NETS if net in totals))


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="lacon parasitics")
    parser.add_argument("netlist", nargs="?", default=str(EXTRACTED),
                        help=f"extracted netlist from `signoff extract` (default {EXTRACTED})")
    parser.add_argument("--design", default=str(RECORD), help=f"design record to write (default {RECORD})")
    args = parser.parse_args(argv)
    try:
        totals = read(args.netlist)
        design = records.load(args.design)
        written = rounded_up(totals)
        with_parasitics(design, written).save(args.design)
    except (ParasiticsError, records.DesignError) as error:
        print(f"lacon parasitics: {error}", file=sys.stderr)
        return 1
    print(f"{'net':<6} {'extracted fF':>13} {'record fF':>10}")
    for net, total in totals.items():
        print(f"{net:<6} {total:13.3f} {written[net]:10.2f}")
    print(f"* [parasitics] written into {args.design}")
    return 0
