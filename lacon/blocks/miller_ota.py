"""The op-amp's floorplan, generated from its design record out of primitive instances."""
from dataclasses import dataclass

from lacon.blocks.route import Router, centred, TRACK_PITCH, TRACK_WIDTH
from lacon.draw import rules
from lacon.draw.magic import Box, Layout
from lacon.draw.rules import snap
from lacon.primitives.capacitor import MimCapacitor
from lacon.primitives.ring import enclose
from lacon.sizing import netlist

NAME = netlist.NAME

# PLAN, in um
PORT_MARGIN = 0.6               # left edge to the first track
BAND_GAP = 1.5                  # ring to ring between bands
GROUP_GAP = 1.2                 # load to M6 inside the n-well
PASSIVE_GAP = 1.0               # track, Rz and Cc side by side
LABEL_SIDE = 0.4
ROUTE_HEIGHT = 0.36             # metal2 from the out1 track to the foot of Rz

LEFT_TRACKS = ["x1", "tail"]
RIGHT_TRACKS = ["tail", "out", "out1"]

PAIR_NETS = netlist.PAIR_NETS


class FloorplanError(ValueError):
    pass


@dataclass
class Cells:
    pmos: Layout        # load mirror and M6 in one n-well and n+ ring
    pair: Layout
    bias: Layout
    rz: Layout
    cc: Layout


# PRIMITIVES
def _renamed(cell, nets):
    """The same cell with its edges under the op-amp's net names."""
    cell.edges = {nets.get(net, net): pieces for net, pieces in cell.edges.items()}
    cell.ports = {nets.get(net, net): port for net, port in cell.ports.items()}
    return cell


def pmos_group(design):
    """The load mirror and M6 side by side, out1 joined between them, in one ring."""
    load = netlist.load_mirror(design).layout()
    cs = netlist.cs_array(design).layout()
    inner = Layout(f"{NAME}_pmos")
    router = Router(inner)
    left = router.place(load, "xload", 0, 0)
    right = router.place(cs, "xcs", snap(left.bbox().x1 + GROUP_GAP), left.bbox().y0)
    if abs(left.bbox().y1 - right.bbox().y1) > 1e-6 or abs(left.bbox().y0 - right.bbox().y0) > 1e-6:
        raise FloorplanError("the load mirror and M6 must be drawn at one height to share a ring")

    # out1 from M4's drain to M6's gates, on a track in the gap
    gap_x = snap((left.bbox().x1 + right.bbox().x0) / 2)
    router.track("out1", gap_x, left.pieces("out1", "right") + right.pieces("out1", "left"))

    # body stubs meet across the gap
    for (_, a, _), (_, b, _) in zip(left.pieces("vdd", "right"), right.pieces("vdd", "left")):
        inner.paint("metal1", Box(a.x0, max(a.y0, b.y0), b.x1, min(a.y1, b.y1)))

    bound = inner.bbox()
    for placed in (left, right):
        for net, pieces in placed.cell.edges.items():
            for layer, box in pieces:
                moved = box.moved(placed.x, placed.y)
                if moved.x0 <= bound.x0 + 1e-6 or moved.x1 >= bound.x1 - 1e-6 or \
                        (net == "vdd" and moved.y1 >= bound.y1 - 1e-6):
                    inner.edge(net, layer, moved)
    return enclose(f"{NAME}_pmos_ringed", inner, kind="n")


def cells(design):
    pair = netlist.pair_of(design)
    return Cells(pmos=pmos_group(design),
                 pair=_renamed(pair.ringed(), PAIR_NETS),
                 bias=netlist.bias_mirror(design).ringed(f"{NAME}_bias_ringed"),
                 rz=netlist.rz_strip(design).layout(f"{NAME}_rz"),
                 cc=MimCapacitor(design.cc.unit_um, design.cc.units).layout())


# FLOORPLAN
def floorplan(design):
    """The top cell: three bands of ringed primitives with metal3 tracks at both sides, and
    Rz and Cc to the right."""
    parts = cells(design)
    top = Layout(NAME)
    router = Router(top)

    width = max(parts.pmos.bbox().width, parts.pair.bbox().width, parts.bias.bbox().width)
    band_x = snap(PORT_MARGIN + len(LEFT_TRACKS) * TRACK_PITCH + 0.5)
    centre = band_x + width / 2

    def centred_x(cell):
        return snap(centre - cell.bbox().width / 2)

    bias = router.place(parts.bias, "xbias", centred_x(parts.bias), 0)
    pair = router.place(parts.pair, "xpair", centred_x(parts.pair), snap(bias.bbox().y1 + BAND_GAP))
    pmos = router.place(parts.pmos, "xpmos", centred_x(parts.pmos), snap(pair.bbox().y1 + BAND_GAP))
    bands = (bias, pair, pmos)

    # tracks
    left_x = {net: snap(PORT_MARGIN + index * TRACK_PITCH + TRACK_WIDTH / 2) for index, net in enumerate(LEFT_TRACKS)}
    right_edge = max(band.bbox().x1 for band in bands)
    right_x = {net: snap(right_edge + (index + 1) * TRACK_PITCH) for index, net in enumerate(RIGHT_TRACKS)}

    # Cc top-aligned with the PMOS band beside Rz, whose head is level with the top plate.
    # Both stay above the bias band's out stub, which runs on under them to Cc's far side.
    out_low = _one(bias.pieces("out", "right"), "out on the bias band's right")[1]
    floor = snap(out_low.y1 + PASSIVE_GAP)
    top_y = pmos.bbox().y1
    rz_x = snap(right_x[RIGHT_TRACKS[-1]] + TRACK_WIDTH / 2 + PASSIVE_GAP)
    cc_x = snap(rz_x + parts.rz.bbox().width + PASSIVE_GAP)
    cc = router.place(parts.cc, "xcc", cc_x, max(floor, snap(top_y - parts.cc.bbox().height)))
    plate = _one(cc.pieces("top", "left"), "Cc's top plate")[1]
    head_offset = (parts.rz.edges["b"][0][1].y0 + parts.rz.edges["b"][0][1].y1) / 2 - parts.rz.bbox().y0
    head_y = min(max(cc.bbox().y0 + head_offset, plate.y0 + 0.5, floor + head_offset), plate.y1 - 0.5)
    rz = router.place(parts.rz, "xrz", rz_x, snap(head_y - head_offset))
    if rz.bbox().y0 < floor - 1e-6:
        raise FloorplanError("Rz reaches below the out route, because Cc's top plate is too low for its head")

    # left side
    router.track("x1", left_x["x1"], pair.pieces("x1", "left") + pmos.pieces("x1", "left"))
    router.track("tail", left_x["tail"], pair.pieces("tail", "left") + bias.pieces("tail", "left"))

    # right side
    router.track("tail", right_x["tail"], pair.pieces("tail", "right") + bias.pieces("tail", "right"))
    router.track("out", right_x["out"], pmos.pieces("out", "right") + bias.pieces("out", "right"))
    out1_track = router.track("out1", right_x["out1"], pair.pieces("out1", "right") + pmos.pieces("out1", "right"))

    # out1 down to the foot of Rz
    foot = _one(rz.pieces("a", "left"), "Rz's foot")[1]
    _drop(router, "out1", out1_track, foot, right_x["out1"])

    # mid from the head of Rz up to metal4 and into the top plate
    head = _one(rz.pieces("b", "left"), "Rz's head")[1]
    _rise_to_plate(router, head, plate)

    # out under Cc to the bottom plate, which is the port on the right
    bottom = _one(cc.pieces("bottom", "right"), "Cc's bottom plate")[1]
    _out_under_cc(router, out_low, bottom, cc.bbox())

    # ports on the left
    edge = 0.0
    for net, band in (("inp", pair), ("inn", pair), ("ib", bias)):
        layer, box, _ = _one(band.pieces(net, "left"), f"{net} on the left")
        wire = router.paint(net, "metal2", Box(edge, box.y0, snap(box.x0 + 0.01), box.y1))
        router.port(net, "metal2", Box(edge, wire.y0, snap(edge + LABEL_SIDE), wire.y1))

    # rails: pair and bias rings joined, vdd on top, vss at the bottom
    _join_rings(router, pair, bias)
    ring_top = _ring_side(pmos, "vdd", "top")
    outline = top.bbox()
    router.port("vdd", "metal1", Box(ring_top.x0, ring_top.y0, snap(ring_top.x0 + LABEL_SIDE), outline.y1))
    ring_bottom = _ring_side(bias, "vss", "bottom")
    router.port("vss", "metal1", Box(ring_bottom.x0, outline.y0, snap(ring_bottom.x0 + LABEL_SIDE), ring_bottom.y1))
    return top, router


def _ring_side(placed, net, side):
    """The metal1 side of a placed cell's ring, in the parent."""
    sides = [box.moved(placed.x, placed.y) for layer, box in placed.cell.edges.get(net, [])
             if layer == "metal1" and box.width > box.height]
    if not sides:
        raise FloorplanError(f"{placed.name} has no ring on {net}")
    return max(sides, key=lambda b: b.y1) if side == "top" else min(sides, key=lambda b: b.y0)


def _one(pieces, what):
    if len(pieces) != 1:
        raise FloorplanError(f"expected one edge for {what}, found {len(pieces)}")
    return pieces[0]


def _drop(router, net, track, foot, x):
    """Extend a track down to a metal1 head and join it through via1, metal2 and via2."""
    middle = snap((foot.y0 + foot.y1) / 2)
    half = TRACK_WIDTH / 2
    router.paint(net, "metal3", Box(snap(x - half), snap(middle - half), snap(x + half), track.y1))
    router.paint(net, "via2", centred(x, middle, rules.MAGIC_VIA2_SIZE))
    cx = snap((foot.x0 + foot.x1) / 2)
    router.paint(net, "metal2", Box(snap(x - half), snap(middle - ROUTE_HEIGHT / 2),
                                    snap(cx + rules.MAGIC_VIA1_SIZE / 2 + 0.06), snap(middle + ROUTE_HEIGHT / 2)))
    router.paint(net, "via1", centred(cx, middle, rules.MAGIC_VIA1_SIZE))


def _rise_to_plate(router, head, plate):
    """Rz's head up a via stack to metal4, then across into the top plate."""
    cx, cy = snap((head.x0 + head.x1) / 2), snap((head.y0 + head.y1) / 2)
    if not plate.y0 + 0.2 <= cy <= plate.y1 - 0.2:
        raise FloorplanError("Rz's head is not level with Cc's top plate")
    pad = 0.5
    router.paint("mid", "via1", centred(cx, cy, rules.MAGIC_VIA1_SIZE))
    router.paint("mid", "metal2", centred(cx, cy, pad))
    router.paint("mid", "via2", centred(cx, cy, rules.MAGIC_VIA2_SIZE))
    router.paint("mid", "metal3", centred(cx, cy, pad))
    router.paint("mid", "via3", centred(cx, cy, rules.MAGIC_VIA3_SIZE))
    router.paint("mid", "metal4", Box(snap(cx - pad / 2), snap(cy - pad / 2), snap(plate.x0 + 0.5), snap(cy + pad / 2)))


def _out_under_cc(router, stub, bottom, cc_box):
    """The bias band's out stub carries on under Rz and Cc on metal2 and climbs Cc's far side
    on metal3 into the bottom plate, where the port is labelled."""
    y = snap((stub.y0 + stub.y1) / 2)
    half = TRACK_WIDTH / 2
    riser_x = snap(cc_box.x1 + 0.5)
    router.paint("out", "metal2", Box(snap(stub.x1 - 0.01), stub.y0, snap(riser_x + half), stub.y1))
    router.paint("out", "via2", centred(riser_x, y, rules.MAGIC_VIA2_SIZE))
    router.paint("out", "metal3", Box(snap(riser_x - half), snap(y - half), snap(riser_x + half), bottom.y1))
    router.paint("out", "metal3", Box(snap(bottom.x1 - 0.2), bottom.y0, snap(riser_x + half), bottom.y1))
    router.port("out", "metal3", Box(snap(riser_x + half - LABEL_SIDE), bottom.y0, snap(riser_x + half), bottom.y1))


def _join_rings(router, upper, lower):
    """vss straps on metal1 from the bottom side of one p+ ring to the top side of the other."""
    top_side = _ring_side(lower, "vss", "top")
    bottom_side = _ring_side(upper, "vss", "bottom")
    x0 = max(top_side.x0, bottom_side.x0) + 1.0
    x1 = min(top_side.x1, bottom_side.x1) - 1.0
    count = 4
    for index in range(count):
        x = snap(x0 + (x1 - x0) * index / (count - 1))
        router.paint("vss", "metal1", Box(snap(x - 0.5), top_side.y0, snap(x + 0.5), bottom_side.y1))


def layout(design):
    top, _ = floorplan(design)
    return top
