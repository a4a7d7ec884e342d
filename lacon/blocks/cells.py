"""Test cells of the primitives configuration."""
from lacon.draw.circuit import Circuit, Instance
from lacon.draw.magic import Box, Layout
from lacon.draw.rules import snap
from lacon.primitives.pair import DiffPair
from lacon.primitives.resistor import ResistorStrip
from lacon.primitives.ring import GuardRing
from lacon.primitives import capacitor
from lacon.primitives import array
from lacon.sizing import design, netlist

LABEL_SIDE = 0.4
FEED_WIDTH = 0.4            # metal2 of the tail feed
FEED_CLEARANCE = 0.6        # feed to the ringed pair

# side of the cell where each port is labelled: inputs from the left, one drain each side
LABEL_AT = {"inp": "left", "inn": "left", "outp": "left", "outn": "right"}


def pair_cell(name, placement, **size):
    """A ringed pair as a block wires it: every port labelled on metal at the ring's outer
    edge, and the tail fed from both ends through one metal2 loop under the ring, labelled
    at its middle so that both ends see the same resistance."""
    pair = DiffPair(placement=placement, **size)
    ringed = pair.ringed()
    outline = ringed.bbox()
    top = Layout(name)
    top.place(ringed, "xpair")

    def end(net, side):
        pieces = [box for layer, box in ringed.edges[net] if layer == "metal2"]
        if side == "left":
            return min((box for box in pieces if box.x0 <= outline.x0 + 1e-6), key=lambda box: box.y0)
        return min((box for box in pieces if box.x1 >= outline.x1 - 1e-6), key=lambda box: box.y0)

    # tail loop: down from each end, joined under the ring
    left, right = end("tail", "left"), end("tail", "right")
    x0 = snap(outline.x0 - FEED_CLEARANCE - FEED_WIDTH)
    x1 = snap(outline.x1 + FEED_CLEARANCE + FEED_WIDTH)
    y0 = snap(outline.y0 - FEED_CLEARANCE - FEED_WIDTH)
    top.paint("metal2", Box(x0, left.y0, left.x0 + 0.01, left.y1))
    top.paint("metal2", Box(right.x1 - 0.01, right.y0, x1, right.y1))
    top.paint("metal2", Box(x0, y0, snap(x0 + FEED_WIDTH), left.y1))
    top.paint("metal2", Box(snap(x1 - FEED_WIDTH), y0, x1, right.y1))
    top.paint("metal2", Box(x0, y0, x1, snap(y0 + FEED_WIDTH)))
    middle = snap((x0 + x1) / 2)
    reach = {"tail": ("metal2", Box(snap(middle - LABEL_SIDE / 2), y0, snap(middle + LABEL_SIDE / 2),
                                    snap(y0 + FEED_WIDTH)))}

    for net, side in LABEL_AT.items():
        box = end(net, side)
        x = box.x0 if side == "left" else snap(box.x1 - LABEL_SIDE)
        reach[net] = ("metal2", Box(x, box.y0, snap(x + LABEL_SIDE), box.y1))
    ring = max((box for layer, box in ringed.edges[pair.bulk] if layer == "metal1"), key=lambda box: box.width)
    reach[pair.bulk] = ("metal1", Box(ring.x0, ring.y0, snap(ring.x0 + LABEL_SIDE), ring.y1))

    for net in pair.ports:
        layer, box = reach[net]
        top.paint(layer, box)
        top.label(net, layer, box)

    schematic = Circuit(name, pair.ports, instances=[Instance("xpair", pair.circuit(), {p: p for p in pair.ports})])
    return top, schematic



# COMPENSATION CAPACITOR
OPAMP_RECORD = "designs/miller_ota/design.toml"


def record_capacitor():
    """The op-amp's Cc as its design record sizes it."""
    cc = design.load(OPAMP_RECORD).cc
    return capacitor.MimCapacitor(cc.unit_um, cc.units)


def capacitor_cell(name, mim):
    """A MIM capacitor with both plates labelled on their port tabs."""
    inner = mim.layout()
    top = Layout(name)
    top.place(inner, "xcap")
    for net in capacitor.PORTS:
        layer, box = inner.ports[net]
        top.paint(layer, box)
        top.label(net, layer, box)
    nets = {port: port for port in capacitor.PORTS}
    return top, Circuit(name, capacitor.PORTS, instances=[Instance("xcap", mim.circuit(), nets)])


# CURRENT MIRRORS

def labelled_cell(name, primitive, rail, instance):
    """A ringed primitive from the op-amp's record, each signal labelled where its bus leaves
    the ring on the left, and the rail on the ring."""
    for line in primitive.report():
        print(line)
    ringed = primitive.ringed()
    outline = ringed.bbox()
    top = Layout(name)
    top.place(ringed, instance)
    for net in primitive.ports:
        if net == rail:
            ring = max((box for layer, box in ringed.edges[net] if layer == "metal1"), key=lambda box: box.width)
            layer, box = "metal1", Box(ring.x0, ring.y0, snap(ring.x0 + LABEL_SIDE), ring.y1)
        else:
            piece = min((box for layer, box in ringed.edges[net] if box.x0 <= outline.x0 + 1e-6),
                        key=lambda box: box.y0)
            layer, box = "metal2", Box(piece.x0, piece.y0, snap(piece.x0 + LABEL_SIDE), piece.y1)
        top.paint(layer, box)
        top.label(net, layer, box)
    nets = {port: port for port in primitive.ports}
    return top, Circuit(name, primitive.ports, instances=[Instance(instance, primitive.circuit(), nets)])


def mirror_cell(name, build):
    mirror = build(design.load(OPAMP_RECORD))
    return labelled_cell(name, mirror, mirror.rail, "xmirror")


# RESISTOR STRIP

def rz_strip():
    """The op-amp's Rz as its design record sizes it."""
    return netlist.rz_strip(design.load(OPAMP_RECORD))


def resistor_cell(name, strip):
    """A strip in a p+ ring that ties the substrate under it, both ends labelled on their
    heads and vss on the ring."""
    inner = strip.layout()
    ring = GuardRing(f"lacon_ring_{name[len('lacon_'):]}", inner.bbox(), kind="p")
    ring_cell = ring.layout()
    top = Layout(name)
    top.place(inner, "xres")
    top.place(ring_cell, "xring")
    reach = {net: inner.edges[net][0] for net in ("a", "b")}
    _, side = ring_cell.ports["vss"]
    reach["vss"] = ("metal1", Box(side.x0, side.y0, snap(side.x0 + LABEL_SIDE), side.y1))
    for net in strip.ports:
        layer, box = reach[net]
        top.paint(layer, box)
        top.label(net, layer, box)
    nets = {port: port for port in strip.ports}
    return top, Circuit(name, strip.ports, instances=[Instance("xres", strip.circuit(), nets)])


# Each pair size gets its symbol with its test cell. A ring holds no device, so its symbol
# is left out of netlists.
PRIMITIVE_SYMBOLS = [(Circuit("lacon_guard_ring", ["tap"]), False)]

# the offset test cells, and one small size for the drawing rules only
TEST_CELLS = {
    "lacon_pair_cc": lambda: pair_cell("lacon_pair_cc", "cc"),
    "lacon_pair_ic": lambda: pair_cell("lacon_pair_ic", "ic"),
    "lacon_pair_cc_small": lambda: pair_cell("lacon_pair_cc_small", "cc", w=1, l=0.5, fingers=8),
    "lacon_pair_pmos": lambda: pair_cell("lacon_pair_pmos", "ic", model="pfet_01v8_lvt", w=3, l=1, fingers=4),
    "lacon_cap_cc": lambda: capacitor_cell("lacon_cap_cc", record_capacitor()),
    "lacon_cap_small": lambda: capacitor_cell("lacon_cap_small", capacitor.MimCapacitor(2, 3, columns=2)),
    "lacon_mirror_bias": lambda: mirror_cell("lacon_mirror_bias", netlist.bias_mirror),
    "lacon_mirror_load": lambda: mirror_cell("lacon_mirror_load", netlist.load_mirror),
    "lacon_res_rz": lambda: resistor_cell("lacon_res_rz", rz_strip()),
    "lacon_res_segments": lambda: resistor_cell("lacon_res_segments", ResistorStrip(0.35, 30, 3)),
}

# benches written from the design record by a script, run after their cells are built
DECK_WRITERS = {
    "lacon_mirror_bias": "benches/write_mirror_decks.py",
    "lacon_mirror_load": "benches/write_mirror_decks.py",
    "lacon_array_unit": "benches/write_array.py",
}


# UNIT-DEVICE ARRAY

def unit_array(record):
    """M6's row with one unit split off on a drain of its own, so that a bench can read one
    unit's current beside the sum."""
    cs = record.cs
    return array.UnitArray(cs.model, cs.w, cs.l, 1, cs.fingers,
                           (array.Device("MU", 1, "du", "g"), array.Device("MR", cs.fingers - 1, "dr", "g")))


def unit_array_two_rows(record):
    """The same split in two rows, which puts lone fingers at both ends of both rows and
    joins the rows' buses."""
    cs = record.cs
    return array.UnitArray(cs.model, cs.w, cs.l, 2, cs.fingers // 2,
                           (array.Device("MU", 1, "du", "g"), array.Device("MR", cs.fingers - 1, "dr", "g")))


def array_cell(name, build):
    unit = build(design.load(OPAMP_RECORD))
    return labelled_cell(name, unit, unit.bulk, "xarray")


TEST_CELLS["lacon_array_m6"] = lambda: array_cell("lacon_array_m6", netlist.cs_array)
TEST_CELLS["lacon_array_unit"] = lambda: array_cell("lacon_array_unit", unit_array)
TEST_CELLS["lacon_array_two_rows"] = lambda: array_cell("lacon_array_two_rows", unit_array_two_rows)
