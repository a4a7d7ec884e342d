"""Guard ring: a closed, contacted tap ring strapped on metal1."""
from dataclasses import dataclass

from lacon.draw import rules
from lacon.draw.magic import Box, Layout
from lacon.draw.rules import snap

TAP_WIDTH = snap(2 * rules.LICON_7_TAP_ENCLOSURE_ONE_DIR + rules.LICON_1_SIZE)
CLEARANCE = 0.6             # placed group to the ring's inner edge
WELL_ENCLOSURE = 0.2        # n-well past the n+ ring (nwell enclosure of ntap is 0.18)


@dataclass
class GuardRing:
    name: str
    inner: Box                      # the placed group to enclose, in the ring cell's own coordinates
    kind: str = "p"                 # "p": p+ tap in the substrate, "n": n+ tap in an n-well
    clearance: float = CLEARANCE

    @property
    def net(self):
        return "vss" if self.kind == "p" else "vdd"

    def sides(self, width):
        """Four strips of the given width, centred on the ring's centre line."""
        hole = self.inner.grown(self.clearance)
        t = TAP_WIDTH
        cx0, cy0, cx1, cy1 = hole.x0 - t / 2, hole.y0 - t / 2, hole.x1 + t / 2, hole.y1 + t / 2
        h = width / 2
        return [Box(*map(snap, (cx0 - h, cy0 - h, cx1 + h, cy0 + h))),
                Box(*map(snap, (cx0 - h, cy1 - h, cx1 + h, cy1 + h))),
                Box(*map(snap, (cx0 - h, cy0 - h, cx0 + h, cy1 + h))),
                Box(*map(snap, (cx1 - h, cy0 - h, cx1 + h, cy1 + h)))]

    def layout(self):
        if self.kind not in ("p", "n"):
            raise ValueError(f"unknown ring kind {self.kind}")
        cell = Layout(self.name)
        tap, contact = ("psd", "psc") if self.kind == "p" else ("nsd", "nsc")
        if self.kind == "n":
            cell.paint("nwell", self.inner.grown(self.clearance + TAP_WIDTH + WELL_ENCLOSURE))
        for side in self.sides(TAP_WIDTH):
            cell.paint(tap, side)
        for side in self.sides(rules.LICON_1_SIZE):
            cell.paint(contact, side)
        li_width = snap(rules.LICON_1_SIZE + 2 * rules.LI_5_LICON_ENCLOSURE_ONE_DIR)
        for side in self.sides(li_width):
            cell.paint("locali", side)
        for side in self.sides(rules.CT_1_SIZE):
            cell.paint("viali", side)
        m1_width = snap(rules.CT_1_SIZE + 2 * rules.M1_5_MCON_ENCLOSURE_ONE_DIR)
        for side in self.sides(m1_width):
            cell.paint("metal1", side)
        cell.ports[self.net] = ("metal1", self.sides(m1_width)[0])
        return cell

    def hole(self):
        """Inner edge of the metal1 ring."""
        m1_half = (rules.CT_1_SIZE + 2 * rules.M1_5_MCON_ENCLOSURE_ONE_DIR) / 2
        centre = self.inner.grown(self.clearance + TAP_WIDTH / 2)
        return centre.grown(-m1_half)


# ENCLOSED GROUP
def enclose(name, inner, kind="p", clearance=CLEARANCE, ring_name=None):
    """`inner` placed in a ring of its own. The ring's net is joined to every edge of
    `inner` on that net, and every other edge is carried across the ring on its layer to the
    outer boundary, so that a block reaches each port without entering the ring."""
    ring = GuardRing(ring_name or f"{name}_ring", inner.bbox(), kind=kind, clearance=clearance)
    cell = Layout(name)
    cell.place(inner, "xinner")
    ring_cell = ring.layout()
    cell.place(ring_cell, "xring")
    inside, hole, outer = inner.bbox(), ring.hole(), ring_cell.bbox()
    overlap = 0.1                       # into the ring's metal1
    for net, pieces in inner.edges.items():
        for layer, box in pieces:
            sides = sides_touched(box, inside)
            if not sides:
                raise ValueError(f"{inner.name}: edge {net} at {box} is not on the cell's boundary")
            for side in sides:
                if net == ring.net:
                    if layer != "metal1":
                        raise ValueError(f"{inner.name}: the ring joins {net} on metal1 only, not {layer}")
                    reach = _reach(box, side, hole.grown(overlap), inside)
                    cell.paint(layer, reach)
                    continue
                if layer in ("metal1", "locali"):
                    raise ValueError(f"{inner.name}: {net} on {layer} can't cross the ring")
                reach = _reach(box, side, outer, inside)
                cell.paint(layer, reach)
                cell.edge(net, layer, reach)
    for side in ring.sides(snap(rules.CT_1_SIZE + 2 * rules.M1_5_MCON_ENCLOSURE_ONE_DIR)):
        cell.edge(ring.net, "metal1", side)
    return cell


def sides_touched(box, bound, tolerance=1e-6):
    sides = []
    if box.x0 <= bound.x0 + tolerance:
        sides.append("left")
    if box.x1 >= bound.x1 - tolerance:
        sides.append("right")
    if box.y0 <= bound.y0 + tolerance:
        sides.append("bottom")
    if box.y1 >= bound.y1 - tolerance:
        sides.append("top")
    # A bus that ends on a side and also bounds the cell above or below leaves by its ends.
    if {"left", "right"} & set(sides):
        sides = [side for side in sides if side in ("left", "right")]
    return sides


def _reach(box, side, target, inside):
    """The strip that carries `box` from the inner boundary out to `target`'s edge."""
    if side == "left":
        return Box(snap(target.x0), box.y0, snap(box.x0 + 0.01), box.y1)
    if side == "right":
        return Box(snap(box.x1 - 0.01), box.y0, snap(target.x1), box.y1)
    if side == "bottom":
        return Box(box.x0, snap(target.y0), box.x1, snap(box.y0 + 0.01))
    return Box(box.x0, snap(box.y1 - 0.01), box.x1, snap(target.y1))
