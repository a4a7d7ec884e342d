"""Straight wires between placed primitives: metal2 stubs out of their edges, metal3 tracks."""
from dataclasses import dataclass

from lacon.draw import rules
from lacon.draw.magic import Box, Layout
from lacon.draw.rules import snap
from lacon.primitives.ring import sides_touched

TRACK_WIDTH = 0.4               # metal3
TRACK_PITCH = 1.0
STUB_PAST_VIA = 0.05            # metal2 past a via2's edge, over via2.4a


@dataclass
class Placed:
    cell: Layout
    name: str
    x: float
    y: float

    def bbox(self):
        return self.cell.bbox().moved(self.x, self.y)

    def pieces(self, net, side=None):
        """The cell's edges on `net`, moved into the parent, as (layer, box, side)."""
        bound = self.bbox()
        out = []
        for layer, box in self.cell.edges.get(net, []):
            moved = box.moved(self.x, self.y)
            for touched in sides_touched(moved, bound):
                if side is None or touched == side:
                    out.append((layer, moved, touched))
        return out


def centred(x, y, size):
    half = size / 2
    return Box(snap(x - half), snap(y - half), snap(x + half), snap(y + half))


class Router:
    def __init__(self, top):
        self.top = top
        self.wires = []             # (net, layer, box), for the tests' own look at the routing

    def paint(self, net, layer, box):
        self.top.paint(layer, box)
        self.wires.append((net, layer, box))
        return box

    def place(self, cell, name, x, y):
        """Place `cell` with its bounding box's lower left corner at (x, y)."""
        bound = cell.bbox()
        dx, dy = snap(x - bound.x0), snap(y - bound.y0)
        self.top.place(cell, name, dx, dy)
        return Placed(cell, name, dx, dy)

    def stub(self, net, piece, x):
        """Carry a side edge on metal2 out to x. Returns the stub."""
        layer, box, side = piece
        if layer != "metal2":
            raise ValueError(f"{net}: a stub leaves a metal2 edge, not {layer}")
        reach = rules.MAGIC_VIA2_SIZE / 2 + STUB_PAST_VIA
        if side == "left":
            wire = Box(snap(min(x - reach, box.x0)), box.y0, snap(max(x + reach, box.x0 + 0.01)), box.y1)
        elif side == "right":
            wire = Box(snap(min(x - reach, box.x1 - 0.01)), box.y0, snap(max(x + reach, box.x1)), box.y1)
        else:
            raise ValueError(f"{net}: a stub leaves a left or right edge, not a {side} one")
        return self.paint(net, "metal2", wire)

    def track(self, net, x, pieces):
        """Join side edges by metal2 stubs to one metal3 track at x."""
        if len(pieces) < 2:
            raise ValueError(f"{net}: a track joins two edges or more, {len(pieces)} given")
        heights = []
        for piece in pieces:
            wire = self.stub(net, piece, x)
            middle = (wire.y0 + wire.y1) / 2
            self.paint(net, "via2", centred(x, middle, rules.MAGIC_VIA2_SIZE))
            heights.append(middle)
        half = TRACK_WIDTH / 2
        return self.paint(net, "metal3", Box(snap(x - half), snap(min(heights) - half),
                                             snap(x + half), snap(max(heights) + half)))

    def port(self, net, layer, box):
        """Label a port on metal in the top cell."""
        self.top.paint(layer, box)
        self.top.label(net, layer, box)
