"""Test cells of the primitives configuration."""
from lacon.draw.circuit import Circuit, Instance
from lacon.draw.magic import Box, Layout
from lacon.draw.rules import snap
from lacon.primitives.pair import DiffPair
from lacon.primitives.ring import GuardRing


def pair_cell(name, placement, gap=None, **size):
    """A pair in its ring, every port labelled on metal in the top cell."""
    pair = DiffPair(placement=placement, **size)
    inner = pair.layout(gap)
    ring = GuardRing(f"lacon_ring_{placement}_{pair.size}", inner.bbox(), kind="p" if pair.bulk == "vss" else "n")
    hole = ring.hole()

    top = Layout(name)
    top.place(inner, "xpair")
    top.place(ring.layout(), "xring")

    # bulk stubs out to the ring, the left one labelled
    _, stub = inner.ports[pair.bulk]
    left = Box(snap(hole.x0 - 0.1), stub.y0, stub.x1, stub.y1)
    top.paint("metal1", left)
    top.paint("metal1", Box(snap(inner.bbox().x1 - 0.4), stub.y0, snap(hole.x1 + 0.1), stub.y1))
    reach = dict(inner.ports, **{pair.bulk: ("metal1", left)})

    for net in pair.ports:
        layer, box = reach[net]
        label = _label_box(box)
        top.paint(layer, label)
        top.label(net, layer, label)

    schematic = Circuit(name, pair.ports, instances=[Instance("xpair", pair.circuit(), {p: p for p in pair.ports})])
    return top, schematic


def _label_box(box):
    side = min(0.4, box.width, box.height)
    return Box(box.x0, box.y0, snap(box.x0 + side), snap(box.y0 + side))


# Each pair size gets its symbol with its test cell. A ring holds no device, so its symbol
# is left out of netlists.
PRIMITIVE_SYMBOLS = [(Circuit("lacon_guard_ring", ["tap"]), False)]

# the offset test cells, and one small size for the drawing rules only
TEST_CELLS = {
    "lacon_pair_cc": lambda: pair_cell("lacon_pair_cc", "cc"),
    "lacon_pair_ic": lambda: pair_cell("lacon_pair_ic", "ic"),
    "lacon_pair_cc_small": lambda: pair_cell("lacon_pair_cc_small", "cc", w=1, l=0.5, fingers=8),
    "lacon_pair_pmos": lambda: pair_cell("lacon_pair_pmos", "ic", model="pfet_01v8_lvt", w=3, l=1, fingers=4),
}
