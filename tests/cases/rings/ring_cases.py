"""The layouts on which `lacon check rings` once printed "ok" wrongly, by the
issue's class numbers, and the near cases that must keep passing.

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


def split_source():
    """A ringed pair and, beside it with no ring, a pair whose two sides sit
    on two diffusions with their sources joined on met1 only.  (A listed miss:
    the check asks for one shared source diffusion, so it does not see the
    second pair.)"""
    layout = draw.new_layout()
    top = layout.create_cell("top")
    draw.ringed_pair(layout, top, -20, 0)
    a = draw.pair(layout, top, owners="AA")
    b = draw.pair(layout, top, a.diff[2] + 1.0, 0, owners="BB")
    w = a.diff[3]
    draw.paint(layout, top, draw.MET1, draw.box(a.diff[2] - 1.0, w + 0.9, b.diff[0] + 1.0, w + 1.2))
    return layout
