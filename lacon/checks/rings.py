"""lacon check rings GDS...: every differential pair must sit inside a closed tap ring.

Pairs are found by their devices.  The top cell is flattened and extracted
with klayout.db LayoutToNetlist: MOS fingers are poly over diff (65/20), nets
run through diff, poly, licon, li1, mcon, met1, via and up to met5, tap and
the wells.  As in the kit's LVS, poly and metal under their resistor marker
(66/13 for poly, 67/13 to 72/13 for li1 to met5) and diff under 65/13 are
resistor bodies and conduct nothing, so an xhigh_po or generic poly resistor
never joins its two ends.  A finger whose gate is on its own source or
drain, or on its body net (the well or substrate it sits in, as its taps tie
it), is a dummy.  The others are grouped into transistors by gate net,
source/drain nets and L, wherever their diffusions lie, and two transistors
are a pair when they are of one model (implant, or the well without one, and
the lvtn, hvtp and hvi markers) and size (L and total W), with different
gates and exactly one diffusion net in common, their source.  A pair drawn
as two devices, or as unit fingers on separate diffusions joined on metal,
is found as well as one on a shared source diffusion.  A current mirror (one
gate net) is no pair, so mirrors and their dummies need no ring.  Every
placement of a cell named `lacon_diffpair*` is also a pair, judged on all its
diff.  A layout with no pair fails: there was nothing to check.

A pair is NMOS when its diff carries nsdm (93/44), PMOS when psdm (94/20);
without implant (hand-drawn layouts) nwell decides, and the well must agree.

A ring is tap (65/44) that ties the pair's body: p+ tap (psdm, outside nwell)
in the pair's substrate region (outside dnwell 64/18, or in the pair's own
dnwell), or n+ tap (nsdm, in nwell) on the pair's n-well or one joined to it
by dnwell.  Tap pieces join only across at least DIFFTAP_1_WIDTH: the tap is
eroded by just under half of it (at twice the scale, so by a half dbu too)
before holes are looked for, so pieces touching at a corner stay open.  A
ring may have several holes (a tap bar between two rows of devices); the
pair passes when all its diff lies in the holes of one such ring, clear of
the tap, and the ring is strapped as lacon/primitives/ring.py draws it:
licon on the tap, li1, mcon, a met1 loop round the pair, and no point of the
ring farther than STRAP_REACH from a licon and an mcon of that strap.
Otherwise the first that applies is reported: ring not strapped, ring not
tying the body, ring of the wrong kind, pair split over separate rings, pair
crossing a ring, pair not inside any closed tap ring.
"""

import gzip
import os
import sys

import klayout.db as kdb

from lacon.draw import rules

PAIR_PREFIX = "lacon_diffpair"

# sky130 GDS layer/datatype, as in the kit's klayout layers_def.py and
# magic's sky130A.tech cifoutput style gdsii.
DIFF = (65, 20)
TAP = (65, 44)
NWELL = (64, 20)
DNWELL = (64, 18)
NSDM = (93, 44)
PSDM = (94, 20)
POLY = (66, 20)
LICON, LI1, MCON, MET1 = (66, 44), (67, 20), (67, 44), (68, 20)
LVTN, HVTP, HVI = (125, 44), (78, 44), (75, 20)
DIFF_RES = (65, 13)
# conductors from poly up, each followed by the cut above it
STACK = [("poly", (66, 20)), ("licon", (66, 44)), ("li1", (67, 20)), ("mcon", (67, 44)),
         ("met1", (68, 20)), ("via", (68, 44)), ("met2", (69, 20)), ("via2", (69, 44)),
         ("met3", (70, 20)), ("via3", (70, 44)), ("met4", (71, 20)), ("via4", (71, 44)),
         ("met5", (72, 20))]
# resistor bodies: poly_res, li_res and metN_res of the kit's LVS
RESISTORS = {"poly": (66, 13), "li1": (67, 13), "met1": (68, 13), "met2": (69, 13),
             "met3": (70, 13), "met4": (71, 13), "met5": (72, 13)}
LABELS = {"poly": (66, 5), "li1": (67, 5), "met1": (68, 5), "met2": (69, 5),
          "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# A ring is strapped along its length when no point of its tap is farther
# than this from a licon and from an mcon of its strap (contacts at most
# about 2 um apart); lacon/primitives/ring.py draws contacts all along each side.
STRAP_REACH = 1.0
# The strap's met1 loop is looked for within this of the ring's bounding box.
STRAP_NEIGHBOURHOOD = 10.0

USAGE = "usage: lacon check rings [--top NAME] GDS..."

X2 = kdb.ICplxTrans(2.0)        # ring geometry is judged at twice the scale,
HALF = kdb.ICplxTrans(0.5)      # so that half a database unit can be eroded


def _pick_top(layout, top_name):
    if top_name is not None:
        cell = layout.cell(top_name)
        if cell is None:
            return None, f"no cell named {top_name!r}"
        return cell, None
    tops = layout.top_cells()
    if not tops:
        return None, "layout holds no cells"
    if len(tops) > 1:
        names = ", ".join(sorted(c.name for c in tops))
        return None, f"several top cells ({names}); pick one with --top NAME"
    return tops[0], None


class _Flat:
    """The top cell's layers, flattened and merged, in database units."""

    def __init__(self, layout, top):
        self.layout, self.top, self.dbu = layout, top, layout.dbu
        self.regions = {}

    def index(self, spec):
        return self.layout.find_layer(*spec)

    def __getitem__(self, spec):
        if spec not in self.regions:
            index = self.index(spec)
            region = kdb.Region() if index is None else kdb.Region(self.top.begin_shapes_rec(index))
            region.merge()
            self.regions[spec] = region
        return self.regions[spec]

    def near(self, spec, box):
        """The shapes of a layer that overlap box, merged (whole, not clipped)."""
        index = self.index(spec)
        if index is None:
            return kdb.Region()
        region = kdb.Region(self.top.begin_shapes_rec_overlapping(index, box))
        region.merge()
        return region

    def texts(self, spec):
        index = self.index(spec)
        return kdb.Texts() if index is None else kdb.Texts(self.top.begin_shapes_rec(index))

    def um(self, value):
        return value * self.dbu


# PAIRS BY NAME

def _named_pairs(layout, top):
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


# PAIRS BY DEVICES

def _inside_point(region):
    """A point (x, y in dbu) inside the first polygon of region, or None."""
    for poly in region.each():
        for piece in poly.decompose_trapezoids():
            points = list(piece.each_point())
            x = sum(p.x for p in points) / len(points)
            y = sum(p.y for p in points) / len(points)
            return x, y
    return None


def _extract(flat):
    """LayoutToNetlist of the flat top cell: MOS fingers on diff, nets through
    the metal stack, tap and wells.  Returns (l2n, circuit, wells, gate, sd)."""
    # copies, because a region registered with one LayoutToNetlist is bound to it
    diff, poly, tap = flat[DIFF].dup(), flat[POLY].dup(), flat[TAP].dup()
    nwell, dnwell, nsdm, psdm = flat[NWELL].dup(), flat[DNWELL].dup(), flat[NSDM], flat[PSDM]
    outline = (diff + tap + nwell + dnwell + poly).bbox().enlarged(1000, 1000)
    wells = {
        "nwell": nwell,
        "pwell": dnwell - nwell,                       # p-wells isolated by deep n-well
        "psub": kdb.Region(outline) - nwell - dnwell,  # the substrate
    }
    l2n = kdb.LayoutToNetlist(flat.top.name, flat.dbu)
    sd, gate = diff - poly - flat[DIFF_RES], (diff & poly) - flat[RESISTORS["poly"]]
    # taps tie their well: n+ tap the n-well, p+ tap the substrate or a p-well;
    # a tap of the wrong implant for its well ties nothing but its contacts
    ntap = (tap & nwell) - psdm
    ptap = (tap - nwell) - nsdm
    taps = {"ntap": ntap, "ptap": ptap, "tap": tap - ntap - ptap}
    conductors = {name: flat[spec] - flat[RESISTORS[name]] if name in RESISTORS else flat[spec].dup()
                  for name, spec in STACK}
    layers = dict(conductors, sd=sd, gate=gate, dnwell=dnwell, **taps, **wells)
    for name, region in layers.items():
        l2n.register(region, name)
    l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"), {"SD": sd, "G": gate, "P": conductors["poly"]})
    for name, region in layers.items():
        if name != "gate":
            l2n.connect(region)
    names = [name for name, _ in STACK]
    for lower, upper in zip(names, names[1:]):
        l2n.connect(conductors[lower], conductors[upper])
    for region in [sd] + list(taps.values()):
        l2n.connect(region, conductors["licon"])
    l2n.connect(ntap, nwell)
    l2n.connect(ptap, wells["psub"])
    l2n.connect(ptap, wells["pwell"])
    l2n.connect(nwell, dnwell)
    for name, spec in LABELS.items():
        texts = flat.texts(spec)
        if not texts.is_empty():
            l2n.register(texts, f"{name}.label")
            l2n.connect(conductors[name], texts)
    l2n.extract_netlist()
    return l2n, l2n.netlist().top_circuit(), wells, gate, sd


class _Grid:
    """Polygons of a region in buckets, to find those near a box quickly."""

    def __init__(self, region, pitch):
        self.polygons = list(region.each())
        self.pitch = pitch
        self.cells = {}
        for index, poly in enumerate(self.polygons):
            for key in self._keys(poly.bbox()):
                self.cells.setdefault(key, []).append(index)

    def _keys(self, box):
        p = self.pitch
        for i in range(box.left // p, box.right // p + 1):
            for j in range(box.bottom // p, box.top // p + 1):
                yield i, j

    def near(self, box):
        """Indices of the polygons whose bounding box touches box."""
        found = set()
        for key in self._keys(box):
            found.update(i for i in self.cells.get(key, ()) if self.polygons[i].bbox().touches(box))
        return found


class _Finger:
    """One MOS finger: its nets, W and L in dbu, gate polygon, model and body net."""

    def __init__(self, device, flat):
        # ids and names only: the nets go with the LayoutToNetlist that made them
        g, s, d = (device.net_for_terminal(t) for t in ("G", "S", "D"))
        self.g, self.s, self.d = g.cluster_id, s.cluster_id, d.cluster_id
        self.gate_name = g.expanded_name()
        self.w = round(device.parameter("W") / flat.dbu)
        self.l = round(device.parameter("L") / flat.dbu)
        self.nets = frozenset((self.s, self.d))
        self.gate = None
        self.model = None
        self.body = None

    @property
    def dummy(self):
        return self.g in (self.s, self.d, self.body)


def _fingers(flat):
    """Every MOS finger of the flat top cell, with its model and body net."""
    l2n, circuit, wells, gate, _ = _extract(flat)
    if circuit is None:
        return []
    gates = _Grid(gate, round(5.0 / flat.dbu))
    keys = lambda region: {str(p) for p in region.each()}
    implant = {kind: keys(gate.interacting(flat[spec])) for kind, spec in (("n", NSDM), ("p", PSDM))}
    markers = {spec: keys(gate.interacting(flat[spec])) for spec in (LVTN, HVTP, HVI)}
    in_well = {name: keys(gate.interacting(wells[name])) for name in ("nwell", "pwell", "psub")}
    fingers = []
    for device in circuit.each_device():
        if any(device.net_for_terminal(t) is None for t in ("G", "S", "D")):
            continue
        finger = _Finger(device, flat)
        at = device.trans.disp
        point = kdb.Point(round(at.x / flat.dbu), round(at.y / flat.dbu))
        near = [gates.polygons[i] for i in gates.near(kdb.Box(point, point))]
        inside = [poly for poly in near if poly.inside(point)] or near
        if not inside:
            continue
        finger.gate = inside[0]
        key = str(finger.gate)
        kinds = [kind for kind in ("n", "p") if key in implant[kind]]
        if not kinds:
            kinds = ["p" if key in in_well["nwell"] else "n"]     # hand-drawn, no implant
        finger.model = (kinds[0] if len(kinds) == 1 else "?",
                        tuple(spec for spec in (LVTN, HVTP, HVI) if key in markers[spec]))
        for name in ("nwell", "pwell", "psub"):
            if key in in_well[name]:
                x, y = _inside_point(kdb.Region(finger.gate))
                net = l2n.probe_net(wells[name], kdb.DPoint(flat.um(x), flat.um(y)))
                finger.body = None if net is None else net.cluster_id
                break
        fingers.append(finger)
    return fingers


class _Transistor:
    """Fingers of one model with one gate net, one pair of diffusion nets and one L."""

    def __init__(self, finger):
        self.gate_net, self.gate_name = finger.g, finger.gate_name
        self.nets = finger.nets
        self.l = finger.l
        self.model = finger.model
        self.fingers = []

    @property
    def w(self):
        return sum(f.w for f in self.fingers)


def _matched(a, b):
    """True when transistors a and b form a pair: one model and size, sources
    on one net, gates and drains on different nets."""
    if a.model != b.model or a.l != b.l or a.w != b.w or a.gate_net == b.gate_net:
        return False
    return len(a.nets) == 2 and len(b.nets) == 2 and len(a.nets & b.nets) == 1


def _device_pairs(flat):
    """Yield (gate Region, gate net names) for each pair found by its devices."""
    transistors = {}
    for finger in _fingers(flat):
        if finger.dummy:
            continue
        key = (finger.g, finger.nets, finger.l, finger.model)
        transistors.setdefault(key, _Transistor(finger)).fingers.append(finger)

    # a pair shares exactly one net, so it meets in exactly one of these groups
    by_net = {}
    for transistor in transistors.values():
        for net in transistor.nets:
            by_net.setdefault((transistor.model, transistor.l, transistor.w, net), []).append(transistor)
    for group in by_net.values():
        for i, a in enumerate(group):
            for b in group[i + 1:]:
                if not _matched(a, b):
                    continue
                gates = kdb.Region()
                for finger in a.fingers + b.fingers:
                    gates.insert(finger.gate)
                gates.merge()
                yield gates, sorted((a.gate_name, b.gate_name))


def _placement_of(flat, gates):
    """(cell, ICplxTrans) of the deepest placement that holds all the diff
    under gates, or (top, None)."""
    index = flat.index(DIFF)
    common = None
    for poly in gates.each():
        it = flat.top.begin_shapes_rec_overlapping(index, poly.bbox())
        while not it.at_end():
            trans, path = kdb.ICplxTrans(), []
            for element in it.path():
                trans = trans * element.specific_cplx_trans()
                path.append((element.inst().cell_index, str(trans), kdb.ICplxTrans(trans)))
            if common is None:
                common = path
            else:
                n = 0
                while n < min(len(common), len(path)) and common[n][:2] == path[n][:2]:
                    n += 1
                common = common[:n]
            it.next()
    if not common:
        return flat.top, None
    cell_index, _, trans = common[-1]
    return flat.layout.cell(cell_index), trans


# RINGS

def _rings_around(region, diff, width, cache, key):
    """(closed, crossed, split) for diff and the tap of region, pieces joined
    only where at least `width` (dbu) wide.  closed lists each ring (its tap
    Region, in dbu) whose holes hold all of diff clear of its tap; crossed is
    True when some ring's holes hold only part of diff; split counts the
    rings when every piece of diff lies wholly in one ring or another but no
    ring holds all of it (0 otherwise)."""
    if key not in cache:
        big = region.transformed(X2)
        cache[key] = (big, big.sized(-(width - 1)))
    big, eroded = cache[key]
    diff2 = diff.transformed(X2)
    box = diff2.bbox()
    closed, crossed, held, holders = [], False, kdb.Region(), 0
    for poly in eroded.each_merged():
        if not poly.holes() or not poly.bbox().overlaps(box):
            continue
        holes = kdb.Region()
        for n in range(poly.holes()):
            hole = kdb.Polygon(list(poly.each_point_hole(n)))
            if hole.bbox().overlaps(box):
                holes.insert(hole)
        if (diff2 & holes).is_empty():
            continue
        ring = big.interacting(kdb.Region(poly))
        if (diff2 - holes).is_empty() and (diff2 & ring).is_empty():
            closed.append(ring.transformed(HALF))
            continue
        crossed = True
        pieces = diff2.inside(holes).not_overlapping(ring)
        if not pieces.is_empty():
            held += pieces
            holders += 1
    split = holders if holders > 1 and (diff2 - held).is_empty() else 0
    return closed, crossed, split


def _strap_problem(flat, ring, diff):
    """None when ring is contacted and strapped on met1 along its length."""
    # the strap is looked for near the ring only, which keeps this quick
    box = ring.bbox().enlarged(round(STRAP_NEIGHBOURHOOD / flat.dbu))
    licon = flat.near(LICON, box) & ring
    li = flat.near(LI1, box).interacting(licon)
    mcon = flat.near(MCON, box) & li
    met1 = flat.near(MET1, box).interacting(mcon)
    for region, missing in ((licon, "no licon on its tap"), (li, "no li1 over its licon"),
                            (mcon, "no mcon on that li1"), (met1, "no met1 over those mcon")):
        if region.is_empty():
            return f"{missing}; a floating ring ties nothing"
    width = round(rules.M1_1_WIDTH / flat.dbu)
    diff2 = diff.transformed(X2)
    loops = kdb.Region()
    for poly in met1.transformed(X2).sized(-(width - 1)).each():
        if poly.holes() and (diff2 - kdb.Region(kdb.Polygon(list(poly.each_point_hull())))).is_empty():
            loops.insert(poly)
    if loops.is_empty():
        return "its contacts are not joined by a met1 loop round the pair"
    met1 = met1.interacting(loops.transformed(HALF))
    mcon = mcon & met1
    li = li.interacting(mcon)
    licon = licon & li
    reach = round(STRAP_REACH / flat.dbu)
    for cut, name in ((licon, "licon"), (mcon, "mcon")):
        bare = ring - cut.sized(reach)
        if not bare.is_empty():
            x, y = _inside_point(bare)
            return (f"no {name} of its strap within {STRAP_REACH:g} um of "
                    f"({flat.um(x):.3f}, {flat.um(y):.3f})")
    return None


# JUDGING ONE PAIR

def _judge(flat, where, diff, cache):
    """Problems (strings) of one pair, given its diff in top coordinates."""
    tap, nwell, dnwell = flat[TAP], flat[NWELL], flat[DNWELL]
    nsdm, psdm = flat[NSDM], flat[PSDM]
    ptap = (tap & psdm) - nwell
    ntap = tap & nsdm & nwell
    problems = []
    has_n = not (diff & nsdm).is_empty()
    has_p = not (diff & psdm).is_empty()
    in_well = not (diff & nwell).is_empty()
    out_well = not (diff - nwell).is_empty()
    if has_n and has_p:
        return [f"{where}: pair diffusion carries both nsdm and psdm, so neither NMOS nor PMOS"]
    if has_n or (not has_p and not in_well):
        kind, want = "NMOS", "p+ tap (tap with psdm, outside nwell)"
        if not (diff & dnwell).is_empty():
            if not (diff - dnwell).is_empty():
                problems.append(f"{where}: NMOS pair is partly inside dnwell")
            body = dnwell.interacting(diff)
            tied, away = ptap & body, "the pair is in a deep n-well and the ring is not in its p-well"
        else:
            tied, away = ptap - dnwell, "the pair is in the substrate and the ring is in a deep n-well"
        kind_ok = ptap
    elif has_p or not out_well:
        kind, want = "PMOS", "n+ tap (tap with nsdm, inside nwell)"
        own = nwell.interacting(diff)
        if own.count() > 1:
            problems.append(f"{where}: PMOS pair spans {own.count()} separate n-wells")
        deep = dnwell.interacting(own)
        body = own + deep + nwell.interacting(deep)
        tied, away = ntap & body, "the ring is on another n-well than the pair"
        kind_ok = ntap
    else:
        return [f"{where}: pair diffusion is partly inside nwell, so neither NMOS nor PMOS"]
    if kind == "NMOS" and in_well:
        problems.append(f"{where}: NMOS pair (nsdm) has diffusion inside nwell")
    if kind == "PMOS" and out_well:
        problems.append(f"{where}: PMOS pair (psdm) has diffusion outside nwell")

    width = round(rules.DIFFTAP_1_WIDTH / flat.dbu)
    tied_key = (kind, tuple(sorted(str(p) for p in tied.each())))
    closed = _rings_around(tied, diff, width, cache, tied_key)[0]
    if closed:
        strap = [_strap_problem(flat, ring, diff) for ring in closed]
        if None not in strap:
            problems.append(f"{where}: {kind} pair is inside a closed {want} ring that is not "
                            f"contacted and strapped on metal along its length ({strap[0]})")
        return problems
    if _rings_around(kind_ok, diff, width, cache, kind)[0]:
        problems.append(f"{where}: {kind} pair is inside a closed {want} ring that does not tie "
                        f"its body: {away}")
        return problems
    closed, crossed, split = _rings_around(tap, diff, width, cache, "tap")
    if closed:
        problems.append(f"{where}: {kind} pair is inside a closed tap ring of the wrong kind; it needs {want}")
    elif split:
        problems.append(f"{where}: {kind} pair has its devices in {split} separate tap rings; "
                        f"both of its sides must be inside one ring")
    elif crossed:
        problems.append(f"{where}: {kind} pair crosses its tap ring; not all of its diffusion is inside the ring's holes")
    else:
        problems.append(f"{where}: {kind} pair is not inside any closed tap ring (no ring, or the ring is open)")
    return problems


def check_layout(layout, top):
    """Return a list of problems (strings) for one layout's top cell."""
    flat = _Flat(layout, top)
    um = layout.dbu
    diff_index = flat.index(DIFF)

    pairs = []                      # (where, diff)
    for cell, trans in _named_pairs(layout, top):
        where = f"{cell.name} at ({trans.disp.x * um:.3f}, {trans.disp.y * um:.3f})"
        diff = kdb.Region() if diff_index is None else kdb.Region(cell.begin_shapes_rec(diff_index))
        diff.transform(trans)
        diff.merge()
        pairs.append((where, diff))
    for gates, nets in _device_pairs(flat):
        if any(not diff.is_empty() and (gates - diff).is_empty() for _, diff in pairs):
            continue                # a named pair holds it
        cell, trans = _placement_of(flat, gates)
        diff = flat[DIFF].interacting(gates)
        if trans is None:
            at = diff.bbox().p1
            where = f"{cell.name} at ({at.x * um:.3f}, {at.y * um:.3f})"
        else:
            where = f"{cell.name} at ({trans.disp.x * um:.3f}, {trans.disp.y * um:.3f})"
        pairs.append((f"{where} (transistors gated by {nets[0]} and {nets[1]})", diff))

    if not pairs:
        return [f"no {PAIR_PREFIX}* cell and no differential pair of transistors under top cell "
                f"{top.name}; nothing to check"]
    problems = []
    cache = {}
    for where, diff in pairs:
        if diff.is_empty():
            problems.append(f"{where}: pair has no diffusion (65/20)")
            continue
        problems += _judge(flat, where, diff, cache)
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
        except (OSError, EOFError):
            return False
    return head == b"\x00\x06\x00\x02"


def _first_line(exc):
    text = str(exc).strip()
    return text.splitlines()[0] if text else type(exc).__name__


def check_file(path, top_name=None):
    """Return a list of problems for one GDS file (empty means pass)."""
    if not os.path.exists(path):
        return ["no such file"]
    if os.path.isdir(path):
        return ["is a directory, not a GDS file"]
    if not os.path.isfile(path):
        return ["is not a regular file"]
    try:
        if os.path.getsize(path) == 0:
            return ["file is empty"]
        if not _is_gds(path):
            return ["cannot read layout: not a GDS stream"]
    except OSError as exc:
        return [f"cannot read file: {exc.strerror or _first_line(exc)}"]
    layout = kdb.Layout()
    try:
        layout.read(path)
    except Exception as exc:        # klayout raises RuntimeError on garbled streams
        return [f"cannot read layout: {_first_line(exc)}"]
    top, error = _pick_top(layout, top_name)
    if error:
        return [error]
    try:
        return check_layout(layout, top)
    except RuntimeError as exc:
        return [f"cannot extract layout: {_first_line(exc)}"]


def _usage_error(reason):
    print(f"lacon check rings: {reason}; {USAGE}", file=sys.stderr)
    return 2


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    top_name = None
    paths = []
    while argv:
        arg = argv.pop(0)
        if arg == "--":
            paths += argv
            break
        if arg == "--top" or arg.startswith("--top="):
            top_name = arg[len("--top="):] if "=" in arg else (argv.pop(0) if argv else "")
            if not top_name:
                return _usage_error("--top needs a cell name")
        elif arg.startswith("-"):
            return _usage_error(f"unknown option {arg}")
        else:
            paths.append(arg)
    if not paths:
        return _usage_error("no GDS file given")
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
