"""The layouts on which `lacon check rings` once printed "ok" wrongly or gave
a false reason, by the issue's class numbers, and the near cases that must
keep their verdict.

Each function returns a klayout.db Layout with one top cell named "top"."""

import klayout.db as kdb

import ring_draw as draw

# CLASS 1: a closed ring with no contact, li1 or metal on it ties nothing.


def ringed(kind="n", width=0.41, **ring_options):
    """A pair in a ring of its kind, the ring's tap `width` wide; ring_options
    go to draw.ring (and from there to draw.strap)."""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    draw.ringed_pair(layout, top, kind=kind, width=width, ring_options=ring_options)
    return layout


def floating_ring():
    return ringed(strapped=False)


# CLASS 2: tap pieces that meet only at a corner, or across less than 0.15 um.


def corner_overlap(overlap):
    """A ring whose bottom and left tap sides overlap in an `overlap` square
    only; its implant, li1 and met1 still run full round."""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    drawn = draw.pair(layout, top)
    hole = draw.grown(drawn.extent, 0.6)
    draw.ring(layout, top, hole, kind="p", pieces=draw.corner_pieces(hole, 0.41, overlap))
    return layout


# CLASS 3: a ring that does not tie the body of the pair.


def pmos_in_own_well(ring_well="band", deep=False):
    """A PMOS pair in an n-well island of its own (0.2 um round its diffusion),
    in an n+ ring; ring_well: the ring's n-well, "band" (a separate n-well
    under the ring only) or "full" (one n-well under ring and pair).
    deep: a deep n-well under both, which joins the two n-wells."""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    drawn = draw.pair(layout, top, kind="p", nwell=True)
    hole = draw.grown(drawn.extent, 0.6)
    draw.ring(layout, top, hole, kind="n", well=ring_well)
    if deep:
        draw.paint(layout, top, draw.DNWELL, draw.box(*draw.grown(hole, 0.6)))
    return layout


def nmos_in_dnwell(ring_inside):
    """An NMOS pair in a deep n-well, with its p+ ring inside the same deep
    n-well (ring_inside) or round it outside."""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    drawn = draw.pair(layout, top, kind="n")
    hole = draw.grown(drawn.extent, 0.6)
    if ring_inside:
        well = draw.grown(hole, 0.41 + 0.5)
    else:
        well = draw.grown(drawn.extent, 0.2)
    draw.paint(layout, top, draw.DNWELL, draw.box(*well))
    draw.ring(layout, top, hole, kind="p")
    return layout


def nmos_ring_in_dnwell():
    """An NMOS pair in the substrate whose p+ ring sits on a deep n-well band:
    the ring ties an isolated p-well, not the pair's substrate."""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    drawn = draw.pair(layout, top, kind="n")
    hole = draw.grown(drawn.extent, 0.6)
    draw.ring(layout, top, hole, kind="p")
    outer = draw.box(*draw.grown(hole, 0.41 + 0.3))
    inner = draw.box(*draw.grown(hole, -0.1))
    band = kdb.Region(outer) - kdb.Region(inner)
    for poly in band.each():
        draw.paint(layout, top, draw.DNWELL, poly)
    return layout


# CLASS 4: pairs found by their devices, whatever their cells are named.


def named_and_unnamed(unnamed_ringed=False, flat=False):
    """A ringed pair in cell lacon_diffpair_n and, 30 um right, a pair in a
    cell named input_stage, ringed or not."""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    named = layout.create_cell("lacon_diffpair_n")
    drawn = draw.pair(layout, named)
    draw.ring(layout, top, draw.grown(drawn.extent, 0.6), kind="p")
    draw.place(top, named)
    other = layout.create_cell("input_stage")
    if unnamed_ringed:
        draw.ringed_pair(layout, other)
    else:
        draw.pair(layout, other)
    draw.place(top, other, 30, 0)
    return draw.flattened(layout) if flat else layout


def hierarchy(ringed_pair=True, flat=False):
    """A clean layout: an amplifier cell holding a block that holds the pair,
    the ring painted in the top cell."""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    amp = layout.create_cell("amp")
    block = layout.create_cell("input_pair")
    drawn = draw.pair(layout, block, owners="AABBBBAA")
    draw.place(amp, block, 2, 3)
    draw.place(top, amp, 10, 20)
    if ringed_pair:
        x1, y1, x2, y2 = draw.grown(drawn.extent, 0.6)
        draw.ring(layout, top, (x1 + 12, y1 + 23, x2 + 12, y2 + 23), kind="p")
    return draw.flattened(layout) if flat else layout


def mirror_beside_pair(with_pair=True):
    """A current mirror with dummies, with no ring, beside a ringed pair (or alone)."""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    if with_pair:
        draw.ringed_pair(layout, top)
    draw.pair(layout, top, 20, 0, mirror=True, owners="AABBBBAA")
    draw.pair(layout, top, 40, 0, kind="p", mirror=True)
    return layout


def dummy_on_body():
    """One side's gates are wired to the ring, so those fingers are dummies
    and what is left is no pair."""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    draw.ringed_pair(layout, top, tie_b_to_ring=True)
    return layout


def lone_transistor():
    """One transistor in a ring: nothing to judge."""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    drawn = draw.pair(layout, top, owners="AA", dummies=False)
    draw.ring(layout, top, draw.grown(drawn.extent, 0.6), kind="p")
    return layout


# CLASS 5: pairs drawn as separate devices or unit fingers joined on metal.


def split_source():
    """A ringed pair and, beside it with no ring, a pair whose two sides sit
    on two diffusions with their sources joined on met1 only."""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    draw.ringed_pair(layout, top, -20, 0)
    a = draw.pair(layout, top, owners="AA")
    b = draw.pair(layout, top, a.diff[2] + 1.0, 0, owners="BB")
    w = a.diff[3]
    draw.paint(layout, top, draw.MET1, draw.box(a.diff[2] - 1.0, w + 0.9, b.diff[0] + 1.0, w + 1.2))
    return layout


def separate_devices(rings="one"):
    """The two sides of a pair drawn as two devices, cells m1 and m2 side by
    side, their sources joined on met2 over the top.  rings: "one" round
    both, "each" round each device on its own."""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    cells = [layout.create_cell("m1"), layout.create_cell("m2")]
    a = draw.pair(layout, cells[0], owners="AA")
    draw.pair(layout, cells[1], owners="BB")
    length, w = a.diff[2], a.diff[3]
    step = length + (1.0 if rings == "one" else 4.0)
    for n, cell in enumerate(cells):
        draw.place(top, cell, n * step, 0)
    tail = (length / 2, w + 1.05)
    draw.jumper(layout, top, tail[0] - 0.13, w + 0.9, tail[0] + step + 0.13, w + 1.2,
                [tail, (tail[0] + step, tail[1])])
    x1, y1, x2, y2 = a.extent
    if rings == "one":
        draw.ring(layout, top, draw.grown((x1, y1, x2 + step, y2), 0.6), kind="p")
    else:
        for n in range(2):
            draw.ring(layout, top, draw.grown((x1 + n * step, y1, x2 + n * step, y2), 0.6), kind="p")
    return layout


def unit_array(ringed=False):
    """A pair drawn as four two-finger units on diffusions of their own,
    A B B A, their sources, drains and gates joined on metal and poly bars
    along the row; ringed, or unringed beside a ringed pair 20 um left."""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    if not ringed:
        draw.ringed_pair(layout, top, -20, 0)
    units, x = [], 0.0
    for owner in "ABBA":
        units.append((owner, draw.pair(layout, top, x, 0, owners=owner * 2, dummies=False)))
        x = units[-1][1].diff[2] + 0.6
    w = units[0][1].diff[3]

    def span(owner):
        diffs = [drawn.diff for name, drawn in units if owner in (None, name)]
        return diffs[0][0], diffs[-1][2]

    left, right = span(None)
    draw.paint(layout, top, draw.MET1, draw.box(left, w + 0.9, right, w + 1.2))      # tail
    left, right = span("A")
    draw.paint(layout, top, draw.MET1, draw.box(left, -1.2, right, -0.9))            # outp
    draw.paint(layout, top, draw.POLY, draw.box(left, w + 0.35, right, w + 0.5))     # A gates
    left, right = span("B")
    draw.paint(layout, top, draw.MET2, draw.box(left, -1.8, right, -1.5))            # outn
    draw.paint(layout, top, draw.POLY, draw.box(left, -0.65, right, -0.5))           # B gates
    if ringed:
        extents = [drawn.extent for _, drawn in units]
        outline = (extents[0][0], min(e[1] for e in extents), extents[-1][2], max(e[3] for e in extents))
        draw.ring(layout, top, draw.grown(outline, 0.6), kind="p")
    return layout


# CLASS 6: a poly resistor is no wire.


def gate_resistor(ringed=False, beside=True):
    """A pair whose A and B gates are joined through an xhigh_po resistor on
    its left (an input termination), ringed with it or not; beside: a ringed
    pair 20 um right as well."""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    if beside:
        draw.ringed_pair(layout, top, 20, 0)
    drawn = draw.pair(layout, top, a_pad=True, b_pad=True)
    a, b = drawn.pads["A"], drawn.pads["B"]
    resistor = (-2.0, b[1] - 0.1, -1.65, a[3] + 0.1)
    draw.xhigh_po(layout, top, *resistor)
    for pad in (a, b):
        cy = (pad[1] + pad[3]) / 2
        draw.paint(layout, top, draw.LI1, draw.box(resistor[0], cy - 0.085, pad[2], cy + 0.085))
    if ringed:
        x1, y1, x2, y2 = drawn.extent
        outline = (resistor[0] - 0.2, min(y1, resistor[1] - 0.2), x2, max(y2, resistor[3] + 0.2))
        draw.ring(layout, top, draw.grown(outline, 0.6), kind="p")
    return layout


# CLASS 7: a ring with a tap bar between two rows.


def two_rows(ring="bar"):
    """A pair in two rows, AABB over BBAA (the lower row flipped), the rows'
    nets joined on met2 jumpers at the row ends.  ring: "bar" (a ring round
    both rows with a strapped tap bar between them, two holes), "plain"
    (the same ring without its bar) or "top" (a ring round the upper row
    only, its lower side where the bar would be)."""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    rows = [layout.create_cell("row_top"), layout.create_cell("row_bottom")]
    drawn = draw.pair(layout, rows[0], owners="AABB", a_pad=True, b_pad=True)
    draw.pair(layout, rows[1], owners="BBAA", a_pad=True, b_pad=True)
    low = -5.5
    draw.place(top, rows[0])
    draw.place(top, rows[1], 0, low, mirror=True)       # y goes to low - y

    length, w = drawn.diff[2], drawn.diff[3]
    a, b = drawn.pads["A"], drawn.pads["B"]
    tail, outp, outn = w + 1.05, -1.05, -1.65           # bar centre lines, as draw.pair puts them
    flip = lambda y: low - y

    # tail on the left, round the outside of the rows
    for y in (tail, flip(tail)):
        draw.paint(layout, top, draw.MET1, draw.box(-1.2, y - 0.15, 0.8, y + 0.15))
    draw.jumper(layout, top, -1.2, flip(tail) - 0.15, -0.94, tail + 0.15, [(-1.07, tail), (-1.07, flip(tail))])

    # gates from their pads
    cy = (b[1] + b[3]) / 2
    draw.jumper(layout, top, -0.68, flip(b[3]), -0.42, b[3], [(-0.55, cy), (-0.55, flip(cy))])
    cy = (a[1] + a[3]) / 2
    for y1, y2 in ((a[1], a[3]), (flip(a[3]), flip(a[1]))):
        draw.paint(layout, top, draw.MET1, draw.box(-1.83, y1, a[2], y2))
    draw.jumper(layout, top, -1.83, flip(a[3]), -1.57, a[3], [(-1.7, cy), (-1.7, flip(cy))])

    # drains on the right
    for y in (outp, flip(outp)):
        draw.paint(layout, top, draw.MET1, draw.box(1.575, y - 0.15, length + 1.2, y + 0.15))
    draw.jumper(layout, top, length + 0.94, flip(outp) - 0.15, length + 1.2, outp + 0.15,
                [(length + 1.07, outp), (length + 1.07, flip(outp))])
    for y in (outn, flip(outn)):
        draw.paint(layout, top, draw.MET2, draw.box(1.575, y - 0.15, length + 0.6, y + 0.15))
    draw.paint(layout, top, draw.MET2, draw.box(length + 0.34, flip(outn) - 0.15, length + 0.6, outn + 0.15))

    outline = top.dbbox()
    x1, y1, x2, y2 = draw.grown((outline.left, outline.bottom, outline.right, outline.top), 0.6)
    between = (drawn.extent[1] + flip(drawn.extent[1])) / 2 - 0.205   # the bar's lower edge
    if ring == "top":
        draw.ring(layout, top, (x1, between + 0.41, x2, y2), kind="p")
    else:
        draw.ring(layout, top, (x1, y1, x2, y2), kind="p")
    if ring == "bar":
        draw.bar(layout, top, (x1, y1, x2, y2), between, kind="p")
    return layout
