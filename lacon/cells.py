"""Test cells of the primitives configuration."""
from lacon.circuit import Circuit, Instance
from lacon.magic import Box, Layout
from lacon.pair import PORTS, DiffPair
from lacon.ring import GuardRing
from lacon.rules import snap


def pair_cell(name, placement, gap=None, **size):
    """A pair in its ring, every port labelled on metal in the top cell."""
    pair = DiffPair(placement=placement, **size)
    inner = pair.layout(gap)
    ring = GuardRing(f"lacon_ring_{placement}_{pair.size}", inner.bbox(), kind="p").layout()

    top = Layout(name)
    top.place(inner, "xpair")
    top.place(ring, "xring")

    # bulk stubs out to the ring
    hole = GuardRing("", inner.bbox()).hole()
    bbox = inner.bbox()
    layer, stub = inner.ports[pair.bulk]
    for x0, x1 in ((hole.x0 - 0.1, stub.x1), (bbox.x1 - 0.4, hole.x1 + 0.1)):
        top.paint("metal1", Box(snap(x0), stub.y0, snap(x1), stub.y1))

    for net in PORTS:
        layer, box = inner.ports[net] if net != pair.bulk else ("metal1", Box(snap(hole.x0 - 0.1), stub.y0, stub.x1, stub.y1))
        label = _label_box(box)
        top.paint(layer, label)
        top.label(net, layer, label)

    schematic = Circuit(name, list(PORTS), instances=[Instance("xpair", pair.circuit(), {p: p for p in PORTS})])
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
}
