#!/usr/bin/env python3
import math
import os
import re
import sys
from pathlib import Path

SHOW_WIDTH = 21         # ngspice cuts device names in `show` to this many characters
KIT_MOS = re.compile(r"^sky130_fd_pr__\w*fet\w*$")
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)(e[-+]?\d+)?$", re.IGNORECASE)


class MarginError(RuntimeError):
    pass


# NETLIST
def logical_lines(text):
    """Lines of a SPICE file in lower case, continuations joined, comments and
    control blocks left out."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        line = re.sub(r"\s\$\s.*$", "", line).lower()
        if line.startswith(".control"):
            control = True
            continue
        if line.startswith(".endc"):
            control = False
            continue
        if control:
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def net(name):
    """Pieces NET__1, NET__2 of a net split by resistance extraction are the net NET."""
    base = name.split("__")[0]
    name = base if base else name
    return "0" if name == "gnd" else name


def read_netlist(paths):
    """Top-level instances and subcircuits of the files in `paths`.

    An instance is (nodes, cell) for an X line and (nodes, None) for an M line."""
    top, cells, current = {}, {}, None
    for path in paths:
        for line in logical_lines(path.read_text()):
            tokens = line.split()
            if tokens[0] == ".subckt":
                if len(tokens) < 2 or current:
                    raise MarginError(f"cannot read subcircuit line: {line}")
                ports = [t for t in tokens[2:] if "=" not in t and t != "params:"]
                current = (tokens[1], {"ports": [net(p) for p in ports], "instances": {}})
                continue
            if tokens[0] == ".ends":
                if not current:
                    raise MarginError(".ends without .subckt")
                name, body = current
                if name in cells and cells[name] != body:
                    raise MarginError(f"subcircuit {name} is defined twice, differently")
                cells[name] = body
                current = None
                continue
            if tokens[0][0] not in "xm":
                continue
            words = [t for t in tokens[1:] if "=" not in t]
            if tokens[0][0] == "x":
                if len(words) < 2:
                    raise MarginError(f"cannot read instance line: {line}")
                instance = ([net(n) for n in words[:-1]], words[-1])
            else:
                if len(words) < 5:
                    raise MarginError(f"cannot read transistor line: {line}")
                instance = ([net(n) for n in words[:4]], None)
            scope = current[1]["instances"] if current else top
            scope[tokens[0]] = instance
    if current:
        raise MarginError(f"subcircuit {current[0]} has no .ends")
    return top, cells


def transistors(top, cells):
    """Every transistor below the top level: (ngspice name prefix, exact, drain, source, gate, body).

    A kit transistor is a subcircuit whose own M element ngspice names after the
    instance path, so only the path up to the element is known. A bare M line
    has its whole name."""
    found = []

    def walk(instances, path, outer):
        for name, (nodes, cell) in instances.items():
            here = f"{path}.{name}" if path else name
            nets = [outer.get(n, f"{path}.{n}" if path and n != "0" else n) for n in nodes]
            if cell is None:
                found.append((f"m.{here}" if path else here, True, nets[0], nets[2], nets[1], nets[3]))
            elif cell in cells:
                inner = cells[cell]
                if len(inner["ports"]) != len(nets):
                    raise MarginError(f"{here} has {len(nets)} nodes, {cell} has {len(inner['ports'])} ports")
                walk(inner["instances"], here, dict(zip(inner["ports"], nets)))
            elif KIT_MOS.match(cell):
                if len(nets) != 4:
                    raise MarginError(f"{here} is a {cell} with {len(nets)} nodes, not 4")
                found.append((f"m.{here}.", False, nets[0], nets[2], nets[1], nets[3]))

    walk(top, "", {})
    return found


def match(shown, devices):
    """The one netlist transistor behind each shown name, both ways one to one."""
    kit = {d[0]: d for d in devices if not d[1]}
    exact = {d[0]: d for d in devices if d[1]}
    owner = {}
    for name in shown:
        hits = [kit[name[:i + 1]] for i, char in enumerate(name) if char == "." and name[:i + 1] in kit]
        if name in exact:
            hits.append(exact[name])
        elif len(name) >= SHOW_WIDTH:
            hits += [d for key, d in exact.items() if key.startswith(name)]
        if len(hits) != 1:
            why = "no" if not hits else f"{len(hits)}"
            raise MarginError(f"{name} matches {why} transistors of the netlist")
        if hits[0][0] in owner:
            raise MarginError(f"{name} and {owner[hits[0][0]]} are the same transistor")
        owner[hits[0][0]] = name
    unshown = [d[0].rstrip(".") for d in devices if d[0] not in owner]
    if unshown:
        raise MarginError(f"no operating point for {len(unshown)} transistors, first {unshown[0]}")
    return {owner[d[0]]: d for d in devices}


# OPERATING POINT
def read_show(text, keys=("vds", "vdsat")):
    """The `keys` rows of every MOS in the `show` tables of a log."""
    points, names, rows = {}, None, {}

    def close():
        for name in names or []:
            if name in points:
                raise MarginError(f"{name} is shown twice")
            point = {}
            for key in keys:
                if key not in rows:
                    raise MarginError(f"no {key} for {name}")
                point[key] = rows[key][names.index(name)]
            points[name] = point

    for line in text.splitlines() + [""]:
        tokens = line.split()
        if tokens[:1] == ["device"]:
            close()
            names, rows = tokens[1:], {}
        elif names is not None and not tokens:
            close()
            names = None
        elif names is not None and tokens[0] in keys:
            if len(tokens) != len(names) + 1 or not all(NUMBER.match(t) for t in tokens[1:]):
                raise MarginError(f"garbled {tokens[0]} row: {line.strip()}")
            values = [float(t) for t in tokens[1:]]
            if not all(math.isfinite(v) for v in values):
                raise MarginError(f"non-finite {tokens[0]} row: {line.strip()}")
            rows[tokens[0]] = values
    if not points:
        raise MarginError("no MOS operating point in the log")
    return points


# MARGIN
def margin(folder):
    """(least margin in mV, device, its point and nets, transistor count, dummies skipped)."""
    folder = Path(folder)
    files = {name: folder / name for name in ("oppoint.txt", "run.sp", "cells.spice")}
    for name, path in files.items():
        if not path.is_file():
            raise MarginError(f"no {name} in {folder}")
    points = read_show(files["oppoint.txt"].read_text(errors="replace"))
    top, cells = read_netlist([files["run.sp"], files["cells.spice"]])
    devices = match(points, transistors(top, cells))

    # A dummy between two nets, such as a centre dummy of a mirror, is held off with its
    # gate on its body, so it has no saturation to lose.
    least, dummies = None, 0
    for name, (key, _, drain, source, gate, body) in devices.items():
        if drain == source or gate == body:
            dummies += 1
            continue
        point = points[name]
        value = (abs(point["vds"]) - abs(point["vdsat"])) * 1000
        if least is None or value < least[0]:
            least = (value, key.removeprefix("m.").rstrip("."), point, drain, source)
    if least is None:
        raise MarginError("every transistor is a dummy")
    return least, len(devices), dummies


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sat_margin: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        (value, name, point, drain, source), count, dummies = margin(folder)
    except (MarginError, OSError) as error:
        print(f"sat_margin: {error}", file=sys.stderr)
        return 1

    # Notes start with a star so that signoff reads only the figure.
    print(f"sat_margin_mv = {value:.3f}")
    print(f"* least at {name} with drain {drain} and source {source}, "
          f"vds {point['vds']:.4f} V and vdsat {point['vdsat']:.4f} V")
    print(f"* {count} transistors, {dummies} skipped as dummies (drain and source on one net, or gate on the body)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
