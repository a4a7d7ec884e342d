import argparse
import fnmatch
import math
import shlex
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np

from lacon import arguments
from lacon.kit import paths

# sky130 GDS layer/datatype of the ring's strap
LI1, MCON, MET1 = (67, 20), (67, 44), (68, 20)

# Magic's resistance extraction of a tap gives a path across the ring far below the
# tap's own sheet resistance, which hides the strap's resistance. Only the strap is
# extracted, so the tap, its licon row, the implants and the well are left out of the
# copy that Magic reads.
STRAP = (LI1, MCON, MET1)

FACTOR = 1.25           # measured against hand, either way
PORT = "port"
SIDES = ("bottom", "top", "left", "right")
MAGIC_TIMEOUT = 300     # seconds
LARGEST_NETWORK = 6000  # nodes after the zero-ohm joins, for the dense solve


class RingError(RuntimeError):
    pass


# KIT VALUES
@dataclass(frozen=True)
class Sheet:
    metal1: float       # ohm/sq
    li1: float          # ohm/sq
    mcon: float         # ohm a cut


def _default_style(lines):
    """The statements of the extract section's first style that apply to its plain variant."""
    inside, style_seen, active, out = False, False, True, []
    for number, raw in enumerate(lines, 1):
        line = raw.split("#", 1)[0].strip()
        if not line:
            continue
        words = line.split()
        if not inside:
            inside = words == ["extract"]
            continue
        if words == ["end"]:
            break
        if words[0] == "style":
            if style_seen:
                break
            style_seen = True
            continue
        if words[0] == "variants":
            listed = "".join(words[1:]).split(",")
            active = "*" in listed or "()" in listed
            continue
        if style_seen and active:
            out.append((number, words))
    return out


def sheet_values(tech=None):
    """Sheet and contact resistances of the kit's Magic tech file, in ohm."""
    tech = Path(tech) if tech else paths.path("libs.tech", "magic", f"{paths.NAME}.tech")
    try:
        lines = tech.read_text(errors="replace").splitlines()
    except OSError as error:
        raise RingError(f"cannot read the tech file {tech}: {error.strerror}") from None
    statements = _default_style(lines)
    if not statements:
        raise RingError(f"{tech}: no extract style found")

    def one(keyword, name, wanted):
        found = []
        for number, words in statements:
            if words[0] != keyword or len(words) < 3:
                continue
            types, _, plane = words[1].partition("/")
            if wanted(types.strip("()").split(","), plane):
                found.append((number, words[2]))
        if len(found) != 1:
            raise RingError(f"{tech}: expected one {keyword} line for {name}, found {len(found)}")
        number, text = found[0]
        try:
            value = float(text)
        except ValueError:
            raise RingError(f"{tech}:{number}: cannot read {text!r} as milliohms") from None
        if not (math.isfinite(value) and value > 0):
            raise RingError(f"{tech}:{number}: {keyword} value {text} is not above 0")
        return value / 1000

    return Sheet(metal1=one("resist", "metal1", lambda types, plane: plane == "metal1" and "allm1" in types),
                 li1=one("resist", "locali", lambda types, plane: plane == "locali" and "allli" in types),
                 mcon=one("contact", "mcon", lambda types, plane: "mcon" in types))


# RING GEOMETRY
@dataclass(frozen=True)
class Loop:
    perimeter: float    # centre line, um
    width: float        # um
    box: tuple          # outer x0, y0, x1, y1 in um


@dataclass(frozen=True)
class Strap:
    cell: str
    metal1: Loop
    li1: Loop
    cuts: int           # mcon cuts on the strap


def pick_cell(layout, pattern):
    matched = sorted(cell.name for cell in layout.each_cell() if fnmatch.fnmatchcase(cell.name, pattern))
    if len(matched) != 1:
        names = ", ".join(sorted(cell.name for cell in layout.each_cell())) or "none"
        raise RingError(f"{len(matched)} cells match {pattern!r}, expected one (cells: {names})")
    return layout.cell(matched[0])


def _region(layout, cell, spec):
    index = layout.find_layer(*spec)
    region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def _loop(region, name, dbu):
    polygons = list(region.each())
    if len(polygons) != 1 or polygons[0].holes() != 1:
        holes = sum(polygon.holes() for polygon in polygons)
        raise RingError(f"{name} is not one closed loop ({len(polygons)} pieces, {holes} holes)")
    polygon = polygons[0]
    perimeter = polygon.perimeter() * dbu / 2
    box = polygon.bbox()
    return Loop(perimeter, polygon.area() * dbu * dbu / perimeter,
                (box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu))


def read_strap(layout, cell):
    dbu = layout.dbu
    metal1 = _loop(_region(layout, cell, MET1), f"metal1 of {cell.name}", dbu)
    li1 = _loop(_region(layout, cell, LI1), f"li1 of {cell.name}", dbu)
    strap = _region(layout, cell, MET1) & _region(layout, cell, LI1)
    cuts = (_region(layout, cell, MCON) & strap).count()
    if cuts == 0:
        raise RingError(f"{cell.name} has no mcon between its li1 and metal1")
    return Strap(cell.name, metal1, li1, cuts)


def _on_grid(value, grid=0.005):
    return round(round(value / grid) * grid, 3)


def port_box(loop, side):
    """A label box across the metal1 loop at the middle of one side, in um."""
    x0, y0, x1, y1 = loop.box
    w, half = loop.width, 0.1
    if side in ("bottom", "top"):
        middle = _on_grid((x0 + x1) / 2)
        y = y0 if side == "bottom" else y1 - w
        return (middle - half, y, middle + half, y + w)
    middle = _on_grid((y0 + y1) / 2)
    x = x0 if side == "left" else x1 - w
    return (x, middle - half, x + w, middle + half)


# HAND FIGURE
@dataclass(frozen=True)
class Hand:
    loop: float
    contact: float

    @property
    def total(self):
        return self.loop + self.contact


def hand_figure(strap, sheet):
    """The farthest point lies half-way round, so the metal1 loop's two halves stand in
    parallel. The point itself is an li1 node on one mcon, with the li1 strap and its
    neighbouring cuts as an endless ladder on both sides."""
    metal1 = strap.metal1
    loop = sheet.metal1 * (metal1.perimeter / 2) / metal1.width / 2
    pitch = strap.li1.perimeter / strap.cuts
    series = sheet.li1 * pitch / strap.li1.width
    shunt = sheet.mcon
    one_side = (series + math.sqrt(series * series + 4 * series * shunt)) / 2
    contact = 1 / (1 / shunt + 2 / one_side)
    return Hand(loop, contact)


# RESISTOR NETWORK
@dataclass
class Network:
    nodes: dict         # name -> (x, y) in um
    resistors: list     # (name, name, ohm)
    source: str


def _number(text, where, kind=float):
    try:
        value = kind(text)
    except ValueError:
        raise RingError(f"{where}: cannot read {text!r} as a number") from None
    if kind is float and not math.isfinite(value):
        raise RingError(f"{where}: {text} is not a finite number")
    return value


def read_network(path):
    """The resistor network of a Magic .res.ext file. Any line it does not know fails."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise RingError(f"no extraction {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise RingError(f"cannot read the extraction {path}: {error}") from None

    scale, nodes, resistors = None, {}, []
    for number, line in enumerate(text.splitlines(), 1):
        where = f"{path}:{number}"
        if not line.strip():
            continue
        try:
            words = shlex.split(line)
        except ValueError:
            raise RingError(f"{where}: cannot parse {line.strip()!r}") from None
        keyword = words[0]
        if keyword == "scale" and len(words) == 4 and scale is None and not nodes and not resistors:
            rscale, _, lscale = (_number(word, where, int) for word in (words[1], words[2], words[3]))
            if rscale <= 0 or lscale <= 0:
                raise RingError(f"{where}: scale must be above 0")
            scale = (rscale, lscale)
        elif keyword == "rnode" and len(words) == 7 and scale is not None:
            x, y = (_number(word, where, int) for word in words[4:6])
            if words[1] in nodes:
                raise RingError(f"{where}: node {words[1]} given twice")
            # Coordinates are in units of lscale / 1e8 um, as Magic writes them.
            nodes[words[1]] = (x * scale[1] / 1e8, y * scale[1] / 1e8)
        elif keyword == "resist" and len(words) == 4 and scale is not None:
            value = _number(words[3], where) * scale[0] / 1000
            if value < 0:
                raise RingError(f"{where}: negative resistance {words[3]}")
            resistors.append((words[1], words[2], value, where))
        else:
            raise RingError(f"{where}: cannot parse {line.strip()!r}")
    if scale is None:
        raise RingError(f"{path}: no scale line")
    if not resistors:
        raise RingError(f"{path}: no resistor, so the ring was not extracted")
    for a, b, _, where in resistors:
        for name in (a, b):
            if name not in nodes:
                raise RingError(f"{where}: resistor to {name}, which no rnode line gives")
    return Network(nodes, [(a, b, value) for a, b, value, _ in resistors], str(path))


def farthest(network, port):
    """The node with the largest resistance to `port` and that resistance, from the
    diagonal of the inverse of the nodal matrix with the port grounded."""
    if port not in network.nodes:
        raise RingError(f"{network.source}: no node {port}")

    # zero-ohm joins
    parent = {name: name for name in network.nodes}

    def root(name):
        while parent[name] != name:
            parent[name] = parent[parent[name]]
            name = parent[name]
        return name

    for a, b, value in network.resistors:
        if value == 0:
            parent[root(a)] = root(b)
    groups = sorted({root(name) for name in network.nodes}, key=lambda name: (name != root(port), name))
    index = {name: number for number, name in enumerate(groups)}

    # connection to the port
    neighbours = {name: set() for name in groups}
    for a, b, value in network.resistors:
        neighbours[root(a)].add(root(b))
        neighbours[root(b)].add(root(a))
    seen, queue = {root(port)}, [root(port)]
    while queue:
        for other in neighbours[queue.pop()] - seen:
            seen.add(other)
            queue.append(other)
    apart = sorted(name for name in network.nodes if root(name) not in seen)
    if apart:
        shown = ", ".join(apart[:5]) + (", ..." if len(apart) > 5 else "")
        raise RingError(f"{network.source}: {len(apart)} nodes are not connected to {port} ({shown})")
    if len(groups) == 1:
        raise RingError(f"{network.source}: every node is joined to {port} through 0 ohm")
    if len(groups) > LARGEST_NETWORK:
        raise RingError(f"{network.source}: {len(groups)} nodes, above the {LARGEST_NETWORK} this check solves")

    # port grounded: group 0 is dropped
    size = len(groups)
    matrix = np.zeros((size, size))
    for a, b, value in network.resistors:
        i, j = index[root(a)], index[root(b)]
        if value == 0 or i == j:
            continue
        g = 1 / value
        matrix[i, i] += g
        matrix[j, j] += g
        matrix[i, j] -= g
        matrix[j, i] -= g
    resistance = np.diag(np.linalg.inv(matrix[1:, 1:]))
    by_group = dict(zip(groups[1:], resistance))

    best = max(groups[1:], key=lambda name: (by_group[name], name))
    members = sorted(name for name in network.nodes if root(name) == best)
    return members[0], float(by_group[best])


# EXTRACTION
def _magic_script(cell, box):
    x0, y0, x1, y1 = (f"{value:.3f}um" for value in box)
    return "\n".join([
        "drc off",
        "gds read strap.gds",
        f"load {cell}",
        f"box {x0} {y0} {x1} {y1}",
        f"label {PORT} FreeSans 0.1um 0 0 0 c metal1",
        "port make 1",
        "select top cell",
        "extract style ngspice()",
        "extract do resistance",
        "extract all",
        "ext2sim labels on",
        "ext2sim",
        "extresist all",
        "quit -noprompt",
    ]) + "\n"


def extract(layout, cell, box, folder):
    """Magic's resistance extraction of the strap of `cell`, with a port label on `box`.
    Returns the .res.ext file."""
    if shutil.which("magic") is None:
        raise RingError("magic is not on PATH")
    rcfile = paths.path("libs.tech", "magic", f"{paths.NAME}.magicrc")
    folder.mkdir(parents=True, exist_ok=True)
    name = "ring_strap"
    for old in [*folder.glob(f"{name}.*"), folder / "strap.gds", folder / "extract.tcl", folder / "magic.log"]:
        old.unlink(missing_ok=True)

    copy = kdb.Layout()
    copy.dbu = layout.dbu
    flat = copy.create_cell(name)
    for spec in STRAP:
        flat.shapes(copy.layer(*spec)).insert(_region(layout, cell, spec))
    copy.write(str(folder / "strap.gds"))

    script = folder / "extract.tcl"
    script.write_text(_magic_script(name, box))
    log = folder / "magic.log"
    try:
        with open(log, "w") as handle:
            done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                                  cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=MAGIC_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise RingError(f"magic still running after {MAGIC_TIMEOUT} s (see {log})") from None
    text = log.read_text(errors="replace")
    bad = [line.strip() for line in text.splitlines()
           if line.startswith(("Error", "can't", "invalid command")) or "Segmentation" in line]
    if done.returncode != 0 or bad:
        raise RingError(f"magic failed with code {done.returncode}: {'; '.join(bad[:3])} (see {log})")
    return folder / f"{name}.res.ext"


# COMPARISON
@dataclass
class Result:
    cell: str
    node: str
    where: tuple
    measured: float
    hand: Hand
    port: tuple

    @property
    def ratio(self):
        return self.measured / self.hand.total


def judge(measured, hand, factor=FACTOR):
    """None when `measured` lies within `factor` of `hand` either way, else the reason."""
    ratio = measured / hand
    if ratio > factor:
        return f"{ratio:.2f} times the hand figure, above the limit of {factor:g}"
    if ratio < 1 / factor:
        return f"{ratio:.2f} times the hand figure, below the limit of 1/{factor:g}"
    return None


def measure(gds, pattern, side, folder, tech=None):
    gds = Path(gds)
    if not gds.is_file():
        raise RingError(f"no layout {gds}")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise RingError(f"cannot read {gds}: {error}") from None
    cell = pick_cell(layout, pattern)
    strap = read_strap(layout, cell)
    hand = hand_figure(strap, sheet_values(tech))
    box = port_box(strap.metal1, side)

    network = read_network(extract(layout, cell, box, folder))
    if PORT not in network.nodes:
        raise RingError(f"{network.source}: the port {PORT} is not in the extraction")
    # Magic puts the port's node at the label's lower left corner, which checks the scale.
    x, y = network.nodes[PORT]
    if abs(x - box[0]) > 0.01 or abs(y - box[1]) > 0.01:
        raise RingError(f"{network.source}: the port reads at ({x:.3f}, {y:.3f}) um, "
                        f"not at ({box[0]:.3f}, {box[1]:.3f}) um where it was placed")
    node, ohms = farthest(network, PORT)
    return Result(strap.cell, node, network.nodes[node], ohms, hand, box[:2])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lacon check ring-resistance")
    parser.add_argument("layouts", nargs="+", metavar="GDS")
    parser.add_argument("--cell", default="*_ring", metavar="PATTERN", help="the ring's cell, a name or pattern (default: *_ring)")
    parser.add_argument("--port", choices=SIDES, default="bottom",
                        help="side of the metal1 loop whose middle is the port (default: bottom)")
    parser.add_argument("--factor", type=arguments.positive_number, default=FACTOR,
                        help=f"limit on measured / hand either way (default: {FACTOR})")
    parser.add_argument("--out", type=arguments.output_folder, default="build/ring_resistance",
                        help="run folders of the extraction")
    args = parser.parse_args(argv)
    if args.factor <= 1:
        parser.error("--factor must be above 1")

    failed = False
    for gds in args.layouts:
        folder = Path(args.out) / Path(gds).stem
        try:
            result = measure(gds, args.cell, args.port, folder)
        except (RingError, paths.KitError, OSError) as error:
            print(f"{gds}: FAIL, {error}")
            failed = True
            continue
        problem = judge(result.measured, result.hand.total, args.factor)
        x, y = result.where
        print(f"{gds}: {result.cell}: {result.measured:.2f} ohm from the port at "
              f"({result.port[0]:.2f}, {result.port[1]:.2f}) um to the farthest point {result.node} at "
              f"({x:.2f}, {y:.2f}) um, hand {result.hand.total:.2f} ohm (metal1 loop {result.hand.loop:.2f}, "
              f"mcon and li1 {result.hand.contact:.2f}), ratio {result.ratio:.2f}, "
              + ("ok" if problem is None else f"FAIL, {problem}"))
        failed |= problem is not None
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
