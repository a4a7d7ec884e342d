"""Test cells of the primitives configuration."""
from lacon.circuit import Circuit, Instance
from lacon.magic import Box, Layout
from lacon.pair import PORTS, DiffPair
from lacon.ring import GuardRing
from lacon.rules import snap


def pair_cell(placement, gap=None):
    """A pair in its ring, every port labelled on metal in the top cell."""
    pair = DiffPair(placement=placement)
    name = f"lacon_pair_{placement}"
    inner = pair.layout(gap)
    ring = GuardRing(f"lacon_ring_{placement}", inner.bbox(), kind="p").layout()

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


# Symbols of the primitives themselves. A ring holds no device, so its symbol is left out
# of netlists.
PRIMITIVE_SYMBOLS = [(DiffPair(placement="cc").circuit(), True), (DiffPair(placement="ic").circuit(), True),
                     (Circuit("lacon_guard_ring", ["tap"]), False)]

TEST_CELLS = {"lacon_pair_cc": lambda: pair_cell("cc"), "lacon_pair_ic": lambda: pair_cell("ic")}
