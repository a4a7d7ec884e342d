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
