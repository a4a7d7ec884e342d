"""Drawing helpers for the cases of `lacon check rings`, with klayout.db.

Coordinates are in um; the layouts use a 1 nm database unit, as Magic's GDS
does.  Nothing here follows the DRC rules beyond what the check reads: a
pair is a row of fingers on one diffusion with its nets wired through licon,
li1, mcon, met1, via and met2, and a ring is drawn as lacon/primitives/ring.py
draws it (tap, its implant, licon along each side, li1, mcon, a met1 ring)."""

import klayout.db as kdb

DIFF, TAP, NWELL, DNWELL = (65, 20), (65, 44), (64, 20), (64, 18)
POLY, LICON, LI1, MCON = (66, 20), (66, 44), (67, 20), (67, 44)
MET1, VIA, MET2 = (68, 20), (68, 44), (69, 20)
NSDM, PSDM = (93, 44), (94, 20)
POLY_RES, URPM, NPC = (66, 13), (79, 20), (95, 20)

CUT = 0.17              # licon and mcon
PITCH = 0.34
END = 0.285             # outer diffusion of a row: enclosure, contact, licon.11
GAP = 0.28              # contacted gap between two gates


def box(x1, y1, x2, y2):
    return kdb.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def paint(layout, cell, spec, shape):
    cell.shapes(layout.layer(*spec)).insert(shape)


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def place(parent, child, x=0.0, y=0.0, rot=0, mirror=False):
    t = kdb.Trans(rot, mirror, round(x * 1000), round(y * 1000))
    parent.insert(kdb.CellInstArray(child.cell_index(), t))


def write(layout, path):
    layout.write(str(path))
    return str(path)


def flattened(layout):
    """The layout with its one top cell flattened (every cell below it removed)."""
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)
    return layout


def cuts(layout, cell, spec, x1, y1, x2, y2):
    """Square cuts along the centre line of the strip x1, y1, x2, y2."""
    horizontal = (x2 - x1) >= (y2 - y1)
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = max(1, int((length - CUT) / PITCH) + 1)
    start = (length - CUT - (count - 1) * PITCH) / 2
    cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
    for n in range(count):
        a = start + n * PITCH
        if horizontal:
            paint(layout, cell, spec, box(x1 + a, cy - CUT / 2, x1 + a + CUT, cy + CUT / 2))
        else:
            paint(layout, cell, spec, box(cx - CUT / 2, y1 + a, cx + CUT / 2, y1 + a + CUT))


# RINGS

def sides(hole, tap_width, width):
    """The four strips of `width`, centred on the centre line of a tap ring of
    `tap_width` around hole (x1, y1, x2, y2), as lacon/primitives/ring.py lays them."""
    x1, y1, x2, y2 = hole
    t, h = tap_width / 2, width / 2
    cx1, cy1, cx2, cy2 = x1 - t, y1 - t, x2 + t, y2 + t
    return {"bottom": (cx1 - h, cy1 - h, cx2 + h, cy1 + h),
            "top": (cx1 - h, cy2 - h, cx2 + h, cy2 + h),
            "left": (cx1 - h, cy1 - h, cx1 + h, cy2 + h),
            "right": (cx2 - h, cy1 - h, cx2 + h, cy2 + h)}


def strap(layout, cell, hole, tap_width, li_width=None, m1_width=None, missing=(), contacts=True,
          li=True, metal=True, m1_missing=(), cut_missing=()):
    """licon along each side of the tap, li1 over it, mcon on the li1 and a met1 ring.

    missing: sides left without any of these; m1_missing: sides left without
    met1; cut_missing: sides left without licon and mcon."""
    li_width = li_width or min(tap_width, CUT + 0.16)
    m1_width = m1_width or min(tap_width, CUT + 0.12)
    licon_line = sides(hole, tap_width, CUT)
    for name, (x1, y1, x2, y2) in licon_line.items():
        if name in missing or name in cut_missing:
            continue
        # cuts stop short of the corners, where the crossing side has its own
        if name in ("bottom", "top"):
            x1, x2 = x1 + PITCH, x2 - PITCH
        if contacts:
            cuts(layout, cell, LICON, x1, y1, x2, y2)
            cuts(layout, cell, MCON, x1, y1, x2, y2)
    for name, shape in sides(hole, tap_width, li_width).items():
        if li and name not in missing:
            paint(layout, cell, LI1, box(*shape))
    for name, shape in sides(hole, tap_width, m1_width).items():
        if metal and name not in missing and name not in m1_missing:
            paint(layout, cell, MET1, box(*shape))


def ring(layout, cell, hole, kind="p", width=0.41, well="full", missing=(), pieces=None,
         strapped=True, **strap_options):
    """A guard ring around hole (x1, y1, x2, y2): tap sides of `width`, their
    implant (psdm for kind p, nsdm for kind n) and, when strapped, its strap.

    well: for kind n, "full" (n-well under the ring and all it holds), "band"
    (n-well under the ring only) or "none".  pieces: tap boxes drawn instead of
    the four sides (the implant and strap still follow the sides)."""
    implant = PSDM if kind == "p" else NSDM
    tap_sides = sides(hole, width, width)
    for name, shape in (pieces.items() if pieces is not None else tap_sides.items()):
        if name in missing:
            continue
        paint(layout, cell, TAP, box(*shape))
    for name, shape in tap_sides.items():
        if name not in missing:
            paint(layout, cell, implant, box(*shape).enlarged(125, 125))
    x1, y1, x2, y2 = hole
    outer = box(x1 - width - 0.2, y1 - width - 0.2, x2 + width + 0.2, y2 + width + 0.2)
    if kind == "n" and well == "full":
        paint(layout, cell, NWELL, outer)
    elif kind == "n" and well == "band":
        band = kdb.Region(outer) - kdb.Region(box(x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2))
        for poly in band.each():
            paint(layout, cell, NWELL, poly)
    if strapped:
        strap(layout, cell, hole, width, missing=missing, **strap_options)


def bar(layout, cell, hole, y, kind="p", width=0.41):
    """A strapped tap bar of `width` across hole at height y (its lower edge),
    joined to the left and right sides of a ring of that width round hole."""
    x1, _, x2, _ = hole
    implant = PSDM if kind == "p" else NSDM
    tap = box(x1 - width, y, x2 + width, y + width)
    paint(layout, cell, TAP, tap)
    paint(layout, cell, implant, tap.enlarged(125, 125))
    cy = y + width / 2
    left, right = x1 - width / 2, x2 + width / 2
    cuts(layout, cell, LICON, left + PITCH, cy - CUT / 2, right - PITCH, cy + CUT / 2)
    cuts(layout, cell, MCON, left + PITCH, cy - CUT / 2, right - PITCH, cy + CUT / 2)
    li_half, m1_half = min(width, CUT + 0.16) / 2, min(width, CUT + 0.12) / 2
    paint(layout, cell, LI1, box(left - li_half, cy - li_half, right + li_half, cy + li_half))
    paint(layout, cell, MET1, box(left - m1_half, cy - m1_half, right + m1_half, cy + m1_half))


def corner_pieces(hole, width, overlap):
    """Four tap sides of a ring around hole that meet as usual at three corners
    and, at the bottom left one, overlap in an `overlap` x `overlap` square
    only (0: they touch at a point)."""
    x1, y1, x2, y2 = hole
    w = width
    return {"bottom": (x1 - overlap, y1 - w, x2 + w, y1),
            "top": (x1 - w, y2, x2 + w, y2 + w),
            "left": (x1 - w, y1 - overlap, x1, y2 + w),
            "right": (x2, y1 - w, x2 + w, y2 + w)}


# PAIRS

def row(owners, dummies=True):
    """Gate and diffusion nets of a row, as lacon/primitives/pair.py orders them.

    owners: gate owners in two-finger units that share a drain, e.g. "AABB"."""
    drain = {"A": "outp", "B": "outn"}
    gates = list(owners)
    diffusion = ["tail"]
    for index in range(0, len(owners), 2):
        diffusion += [drain[owners[index]], "tail"]
    if dummies:
        gates = ["D"] + gates + ["D"]
        diffusion = ["bulk"] + diffusion + ["bulk"]
    return gates, diffusion


def pair(layout, cell, x=0.0, y=0.0, kind="n", w=1.0, l=0.5, owners="AABB", dummies=True,
         mirror=False, nwell=None, b_pad=False, a_pad=False):
    """A differential pair drawn into cell with its diffusion's lower left at (x, y).

    mirror: both sides' gates on one strap, so a current mirror, not a pair.
    nwell: n-well over the diffusion (default: for kind p), grown by 0.2 um.
    b_pad, a_pad: the B (A) gates' strap runs out past the row's left end to
    a met1 pad.
    Returns a Drawn."""
    gates, diffusion = row(owners, dummies)
    drawn = kdb.Region()

    def put(spec, x1, y1, x2, y2):
        shape = box(x + x1, y + y1, x + x2, y + y2)
        paint(layout, cell, spec, shape)
        drawn.insert(shape)

    # the row
    strips, fingers, at = [], [], 0.0
    for index, net in enumerate(diffusion):
        width = END if index in (0, len(diffusion) - 1) else GAP
        strips.append((net, at, at + width))
        at += width
        if index < len(gates):
            fingers.append((gates[index], at, at + l))
            at += l
    put(DIFF, 0, 0, at, w)
    put(NSDM if kind == "n" else PSDM, -0.125, -0.125, at + 0.125, w + 0.125)
    if nwell or (nwell is None and kind == "p"):
        put(NWELL, -0.2, -0.2, at + 0.2, w + 0.2)

    # contacts and met1 columns on every strip; tail up to a met1 bar, outp
    # down to a met1 bar, outn down through via to a met2 bar
    tail_bar, outp_bar, outn_bar = (w + 0.9, w + 1.2), (-1.2, -0.9), (-1.8, -1.5)
    columns = {}
    for net, x1, x2 in strips:
        cx = (x1 + x2) / 2
        cuts(layout, cell, LICON, x + cx - CUT / 2, y + 0.06, x + cx + CUT / 2, y + w - 0.06)
        put(LI1, cx - CUT / 2, 0, cx + CUT / 2, w)
        put(MCON, cx - CUT / 2, w / 2 - CUT / 2, cx + CUT / 2, w / 2 + CUT / 2)
        y1, y2 = 0, w
        if net == "tail":
            y2 = tail_bar[1]
        elif net == "outp":
            y1 = outp_bar[0]
        put(MET1, cx - 0.13, y1, cx + 0.13, y2)
        if net == "outn":
            put(VIA, cx - 0.075, w / 2 - 0.075, cx + 0.075, w / 2 + 0.075)
            put(MET2, cx - 0.13, outn_bar[0], cx + 0.13, w / 2 + 0.13)
        columns.setdefault(net, []).append(cx)
    for net, bar, spec in (("tail", tail_bar, MET1), ("outp", outp_bar, MET1), ("outn", outn_bar, MET2)):
        xs = columns.get(net, [])
        if xs:
            put(spec, min(xs) - 0.13, bar[0], max(xs) + 0.13, bar[1])

    # gates: A up to a poly strap above the row, B down to one below it (both
    # up for a mirror), dummies down to a poly contact tied to their outer strip
    top_strap, bottom_strap = (w + 0.35, w + 0.5), (-0.65, -0.5)
    reach = {"A": "up", "B": "up" if mirror else "down"}
    for index, (net, x1, x2) in enumerate(fingers):
        if net == "D":
            put(POLY, x1, -0.35, x2, w + 0.13)
            cx = (x1 + x2) / 2
            put(LICON, cx - CUT / 2, -0.32, cx + CUT / 2, -0.15)
            outer = strips[0] if index == 0 else strips[-1]
            ox = (outer[1] + outer[2]) / 2
            put(LI1, min(ox, cx) - CUT / 2, -0.32, max(ox, cx) + CUT / 2, -0.15)
            put(LI1, ox - CUT / 2, -0.32, ox + CUT / 2, w)
        elif reach[net] == "up":
            put(POLY, x1, -0.13, x2, top_strap[1])
        else:
            put(POLY, x1, bottom_strap[0], x2, w + 0.13)
    for side, strap_y in (("up", top_strap), ("down", bottom_strap)):
        xs = [(x1, x2) for net, x1, x2 in fingers if net != "D" and reach[net] == side]
        if xs:
            put(POLY, xs[0][0], strap_y[0], xs[-1][1], strap_y[1])

    # gate straps out past the row's left end, each to a met1 pad there
    pads = {}
    for net, wanted, strap_y in (("B", b_pad, bottom_strap), ("A", a_pad, top_strap)):
        if not wanted:
            continue
        start = [x1 for name, x1, x2 in fingers if name == net][0]
        put(POLY, -0.8, strap_y[0], start, strap_y[1])
        cx, cy = -0.55, (strap_y[0] + strap_y[1]) / 2
        put(LICON, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
        put(LI1, cx - 0.165, cy - 0.165, cx + 0.165, cy + 0.165)
        put(MCON, cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2)
        put(MET1, cx - 0.145, cy - 0.145, cx + 0.145, cy + 0.145)
        pads[net] = (x + cx - 0.145, y + cy - 0.145, x + cx + 0.145, y + cy + 0.145)

    outline = drawn.bbox()
    um = 0.001
    return Drawn((x, y, x + at, y + w),
                 (outline.left * um, outline.bottom * um, outline.right * um, outline.top * um), pads)


class Drawn:
    def __init__(self, diff, extent, pads):
        self.diff = diff            # the diffusion, (x1, y1, x2, y2)
        self.extent = extent        # everything the pair drew
        self.pads = pads            # {gate: (x1, y1, x2, y2) of its met1 pad}

    @property
    def b_pad(self):
        """(right edge x, y1, y2) of the B gates' met1 pad, or None."""
        if "B" not in self.pads:
            return None
        x1, y1, x2, y2 = self.pads["B"]
        return x2, y1, y2


def xhigh_po(layout, cell, x1, y1, x2, y2, head=0.5):
    """A vertical sky130_fd_pr__res_xhigh_po as Magic writes it: poly over the
    whole strip, poly.res (66/13) over the body between the two contact heads,
    urpm, psdm and npc round it, a licon and li1 on each head.
    Returns the li1 of the two heads, bottom first."""
    paint(layout, cell, POLY, box(x1, y1, x2, y2))
    paint(layout, cell, POLY_RES, box(x1, y1 + head, x2, y2 - head))
    for spec in (URPM, PSDM, NPC):
        paint(layout, cell, spec, box(x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2))
    heads = []
    for h1, h2 in ((y1, y1 + head), (y2 - head, y2)):
        cx, cy = (x1 + x2) / 2, (h1 + h2) / 2
        paint(layout, cell, LICON, box(cx - CUT / 2, cy - CUT / 2, cx + CUT / 2, cy + CUT / 2))
        heads.append((x1, h1, x2, h2))
        paint(layout, cell, LI1, box(*heads[-1]))
    return heads


def jumper(layout, cell, x1, y1, x2, y2, vias):
    """A met2 strip with a via at each (x, y) of vias, down to the met1 there."""
    paint(layout, cell, MET2, box(x1, y1, x2, y2))
    for vx, vy in vias:
        paint(layout, cell, VIA, box(vx - 0.075, vy - 0.075, vx + 0.075, vy + 0.075))


def grown(extent, d):
    x1, y1, x2, y2 = extent
    return (x1 - d, y1 - d, x2 + d, y2 + d)


def ringed_pair(layout, cell, x=0.0, y=0.0, kind="n", clearance=0.6, width=0.41, ring_options=None,
                tie_b_to_ring=False, **pair_options):
    """A pair with its ring round everything it draws, clearance away.

    tie_b_to_ring: the B gates are wired on met1 to the ring, so to the body.
    Returns (Drawn, the ring's hole)."""
    drawn = pair(layout, cell, x, y, kind=kind, b_pad=tie_b_to_ring, **pair_options)
    hole = grown(drawn.extent, clearance)
    ring(layout, cell, hole, kind="p" if kind == "n" else "n", width=width, **(ring_options or {}))
    if tie_b_to_ring:
        right, y1, y2 = drawn.b_pad
        paint(layout, cell, MET1, box(hole[0] - width / 2, y1, right, y2))
    return drawn, hole
