"""lacon check rings GDS...: every differential pair must sit inside a closed tap ring.

A pair is each placement of a cell whose name starts with `lacon_diffpair` in
the top cell's hierarchy (the top cell itself counts if its name matches).
Its diffusion is all diff (65/20) under that placement, in top coordinates.
Tap, nwell and implants are taken from the whole flattened top cell, since the
ring is usually a sibling cell or painted in the top.

A ring is a merged tap polygon with a hole; the pair passes when one hole of
one such polygon holds all of its diffusion and the polygon is of the right
kind.  How kinds are told apart:
  - a pair is NMOS when its diff carries nsdm (93/44), PMOS when it carries
    psdm (94/20): Magic always writes the implant over diff, derived from
    ndiff/pdiff, so this is what the pair really is.  A pair whose diff has
    no implant at all (hand-drawn layouts) is told by nwell (64/20) alone:
    NMOS when none of its diff is in nwell, PMOS when all of it is.
    The well must then agree: NMOS diff wholly outside nwell, PMOS diff
    wholly inside; a disagreement is a problem of its own.  Nwell alone is
    not enough on Magic's GDS: an NMOS pair wrongly put in an n+ ring drawn
    with a solid nwell would read as a PMOS pair in the right ring.
  - p+ tap is tap covered by psdm and outside nwell;
    n+ tap is tap covered by nsdm and inside nwell.  Magic derives the tap's
    implant from ptap/ntap (grown by 0.125 um), so it is reliable there.
  The ring is taken from the merged p+ tap (NMOS pair) or n+ tap (PMOS pair)
  only, so a ring with a stretch of the wrong implant or well is open as far
  as the check is concerned, and is reported as a ring of the wrong kind.
"""

import gzip
import os
import sys

import klayout.db as kdb

PAIR_PREFIX = "lacon_diffpair"

# sky130 GDS layer/datatype, as in the kit's klayout layers_def.py and
# magic's sky130A.tech cifoutput style gdsii.
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
NSDM = (93, 44)
PSDM = (94, 20)

USAGE = "usage: lacon check rings [--top NAME] GDS..."


def _flat(layout, top, spec):
    index = layout.find_layer(*spec)
    if index is None:
        return kdb.Region()
    region = kdb.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def _pick_top(layout, top_name):
    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            return None, f"no cell named {top_name!r}"
        return cell, None
    tops = layout.top_cells()
    if not tops:
        return None, "no cells"
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        return None, f"several top cells ({names}); pick one with --top NAME"
    return tops[0], None


def _pairs(layout, top):
    """Yield (cell, ICplxTrans into top) for every placement of a pair cell."""
    if top.name.startswith(PAIR_PREFIX):
        yield top, kdb.ICplxTrans()
    targets = [c.cell_index() for c in layout.each_cell()
               if c.name.startswith(PAIR_PREFIX)]
    if not targets:
        return
    it = top.begin_instances_rec()
    it.targets = targets
    while not it.at_end():
        yield it.inst_cell(), it.trans() * it.inst_trans()
        it.next()


def _holes(region):
    """Yield (hole Region, bounding box) for each hole of each merged polygon."""
    for poly in region.each_merged():
        for n in range(poly.holes()):
            hole = kdb.Polygon(list(poly.each_point_hole(n)))
            yield kdb.Region(hole), hole.bbox()


def _ring_around(region, diff):
    """'closed' if one hole of region holds all of diff, 'crossed' if a hole
    holds only part of it, else None."""
    box = diff.bbox()
    crossed = False
    for hole, hbox in _holes(region):
        if not hbox.overlaps(box):
            continue
        if hbox.contains(box.p1) and hbox.contains(box.p2) and (diff - hole).is_empty():
            return "closed"
        if not (diff & hole).is_empty():
            crossed = True
    return "crossed" if crossed else None


def check_layout(layout, top):
    """Return a list of problems (strings) for one layout's top cell."""
    layers = {spec: _flat(layout, top, spec) for spec in (TAP, NWELL, NSDM, PSDM)}
    tap, nwell = layers[TAP], layers[NWELL]
    ptap = (tap & layers[PSDM]) - nwell
    ntap = tap & layers[NSDM] & nwell
    diff_index = layout.find_layer(*DIFF)
    um = layout.dbu

    problems = []
    count = 0
    for cell, trans in _pairs(layout, top):
        count += 1
        where = f"{cell.name} at ({trans.disp.x * um:.3f}, {trans.disp.y * um:.3f})"
        diff = kdb.Region() if diff_index is None else kdb.Region(cell.begin_shapes_rec(diff_index))
        diff.transform(trans)
        diff.merge()
        if diff.is_empty():
            problems.append(f"{where}: pair has no diffusion (65/20)")
            continue
        has_n = not (diff & layers[NSDM]).is_empty()
        has_p = not (diff & layers[PSDM]).is_empty()
        in_well = not (diff & nwell).is_empty()
        out_well = not (diff - nwell).is_empty()
        if has_n and has_p:
            problems.append(f"{where}: pair diffusion carries both nsdm and psdm, so neither NMOS nor PMOS")
            continue
        if has_n or (not has_p and not in_well):
            kind, want, ring = "NMOS", "p+ tap (tap with psdm, outside nwell)", ptap
        elif has_p or not out_well:
            kind, want, ring = "PMOS", "n+ tap (tap with nsdm, inside nwell)", ntap
        else:
            problems.append(f"{where}: pair diffusion is partly inside nwell, so neither NMOS nor PMOS")
            continue
        if kind == "NMOS" and in_well:
            problems.append(f"{where}: NMOS pair (nsdm) has diffusion inside nwell")
        if kind == "PMOS" and out_well:
            problems.append(f"{where}: PMOS pair (psdm) has diffusion outside nwell")
        if _ring_around(ring, diff) == "closed":
            continue
        found = _ring_around(tap, diff)
        if found == "closed":
            problems.append(f"{where}: {kind} pair is inside a closed tap ring of the wrong kind; it needs {want}")
        elif found == "crossed":
            problems.append(f"{where}: {kind} pair crosses its tap ring; not all of its diffusion is inside the ring's hole")
        else:
            problems.append(f"{where}: {kind} pair is not inside any closed tap ring (no ring, or the ring is open)")
    if count == 0:
        problems.append(f"no {PAIR_PREFIX}* cell under top cell {top.name}; nothing to check")
    return problems


def _is_gds(path):
    """True when the file starts with a GDSII HEADER record (plain or gzipped).

    KLayout also reads OASIS, CIF, DXF and Magic .mag files, whose layers do
    not follow the GDS numbers above, so anything else is refused here."""
    with open(path, "rb") as f:
        head = f.read(4)
    if head[:2] == b"\x1f\x8b":
        try:
            with gzip.open(path, "rb") as f:
                head = f.read(4)
        except OSError:
            return False
    return head == b"\x00\x06\x00\x02"


def check_file(path, top_name=None):
    """Return a list of problems for one GDS file (empty means pass)."""
    if not os.path.isfile(path):
        return ["no such file"]
    if not _is_gds(path):
        return ["cannot read layout: not a GDS stream"]
    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as exc:  # klayout raises RuntimeError on garbled streams
        return [f"cannot read layout: {str(exc).splitlines()[0] if str(exc) else type(exc).__name__}"]
    top, error = _pick_top(layout, top_name)
    if error:
        return [error]
    return check_layout(layout, top)


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    top_name = None
    paths = []
    while argv:
        arg = argv.pop(0)
        if arg == "--top":
            if not argv:
                print(USAGE, file=sys.stderr)
                return 2
            top_name = argv.pop(0)
        elif arg.startswith("--top="):
            top_name = arg[len("--top="):]
        elif arg.startswith("-"):
            print(USAGE, file=sys.stderr)
            return 2
        else:
            paths.append(arg)
    if not paths:
        print(USAGE, file=sys.stderr)
        return 2
    failed = False
    for path in paths:
        problems = check_file(path, top_name)
        for problem in problems:
            print(f"{path}: {problem}")
        if problems:
            failed = True
        else:
            print(f"{path}: ok, every pair is inside a closed tap ring of the right kind")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
