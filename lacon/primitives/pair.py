"""Differential pair with dummies: interdigitated (ABAB) or common-centroid (ABBA)."""
from dataclasses import dataclass

from lacon.draw import rules
from lacon.draw.circuit import Circuit, Mos
from lacon.draw.magic import Box, Layout
from lacon.draw.row import column_m1, draw_row
from lacon.draw.rules import snap
from lacon.kit import points as kit

SIGNALS = ["inp", "inn", "outp", "outn", "tail"]

# VERTICAL PLAN, from the diffusion edges outward
STRAP_GAP = 0.7             # diffusion edge to gate strap
STRAP_HEIGHT = 0.35
PAD = 0.4                   # metal pads of the gate contacts
ROW_HEIGHT = 0.4            # metal2 straps
ROW_PITCH = 0.8
PAD_SIDE = 1.6              # gate pads left of the row


@dataclass
class DiffPair:
    model: str = "nfet_01v8_lvt"
    w: float = 5.0
    l: float = 2.0
    fingers: int = 4                # a side
    placement: str = "cc"           # "cc" (ABBA) or "ic" (ABAB)
    gate_gap: float = rules.contacted_gate_gap()

    def __post_init__(self):
        if not kit.is_binned(self.model, self.w, self.l):
            raise ValueError(f"{self.model} W {self.w} L {self.l} is not a characterised point")
        if self.fingers < 2 or self.fingers % 2:
            raise ValueError("fingers a side must be even, because fingers pair up on a shared drain")
        if self.placement == "cc" and self.fingers % 4:
            raise ValueError("a common-centroid pair needs a multiple of 4 fingers a side")
        if self.placement not in ("cc", "ic"):
            raise ValueError(f"unknown placement {self.placement}")

    @property
    def size(self):
        """Finger W, L and count a side as a name part, e.g. w5_l2_f4 or w0p42_l1_f8."""
        return "_".join(f"{key}{value:g}".replace(".", "p")
                        for key, value in (("w", self.w), ("l", self.l), ("f", self.fingers)))

    @property
    def name(self):
        return f"lacon_diffpair_{self.placement}_{self.size}"

    @property
    def bulk(self):
        return "vss" if self.model.startswith("nfet") else "vdd"

    @property
    def ports(self):
        return SIGNALS + [self.bulk]

    # PLACEMENT
    def sequence(self):
        """Gate owners, A or B, in two-finger units that share a drain."""
        units = self.fingers // 2
        if self.placement == "ic":
            order = ["A", "B"] * units
        else:
            order = ["A", "B", "B", "A"] * (units // 2)
        return [owner for unit in order for owner in (unit, unit)]

    def nets(self):
        """Gate and diffusion nets along the row, dummies included."""
        drain = {"A": "outp", "B": "outn"}
        gate = {"A": "inp", "B": "inn"}
        owners = self.sequence()
        gate_nets = [self.bulk] + [gate[o] for o in owners] + [self.bulk]
        diffusion = [self.bulk, "tail"]
        for index in range(0, len(owners), 2):
            diffusion += [drain[owners[index]], "tail"]
        diffusion.append(self.bulk)
        return owners, gate_nets, diffusion

    # SCHEMATIC
    def circuit(self):
        owners, gate_nets, diffusion = self.nets()
        devices = []
        count = {"A": 0, "B": 0, "D": 0}
        for index, gate in enumerate(gate_nets):
            owner = owners[index - 1] if 0 < index <= len(owners) else "D"
            count[owner] += 1
            left, right = diffusion[index], diffusion[index + 1]
            if owner == "D":
                drain, source = "tail", self.bulk
            else:
                drain, source = (left, right) if right == "tail" else (right, left)
            devices.append(Mos(f"M{owner}{count[owner]}", self.model, drain, gate, source,
                               self.bulk, self.w, self.l))
        return Circuit(self.name, self.ports, devices)

    # LAYOUT
    def layout(self, gap=None):
        gap = self.gate_gap if gap is None else gap
        cell = Layout(self.name)
        owners, gate_nets, diffusion = self.nets()
        w = self.w
        columns, gates, length = draw_row(cell, self.model, w, self.l, gate_nets, diffusion, gap)

        top_strap = Box(-PAD_SIDE, w + STRAP_GAP, length, w + STRAP_GAP + STRAP_HEIGHT)
        bottom_strap = Box(-PAD_SIDE, -STRAP_GAP - STRAP_HEIGHT, length, -STRAP_GAP)
        strap_for = {"inp": top_strap, "inn": bottom_strap}

        # gates to their straps, dummies down to a poly contact
        endcap = rules.POLY_8_ENDCAP
        tie_y1 = -rules.poly_contact_diff_gap(self.model)
        tie_y0 = tie_y1 - rules.LICON_1_SIZE
        for gate in gates:
            if gate.net == "inp":
                cell.paint("poly", Box(gate.x0, w, gate.x1, top_strap.y0))
                cell.paint("poly", Box(gate.x0, -endcap, gate.x1, 0))
            elif gate.net == "inn":
                cell.paint("poly", Box(gate.x0, w, gate.x1, w + endcap))
                cell.paint("poly", Box(gate.x0, bottom_strap.y1, gate.x1, 0))
            else:
                cell.paint("poly", Box(gate.x0, w, gate.x1, w + endcap))
                cell.paint("poly", Box(gate.x0, snap(tie_y0 - rules.LICON_8A_POLY_ENCLOSURE_ONE_DIR), gate.x1, 0))
                mid = snap((gate.x0 + gate.x1) / 2)
                contact = Box(snap(mid - rules.LICON_1_SIZE / 2), snap(tie_y0),
                              snap(mid + rules.LICON_1_SIZE / 2), snap(tie_y1))
                cell.paint("pc", contact)
                outer = columns[0] if gate is gates[0] else columns[-1]
                reach = rules.LI_5_LICON_ENCLOSURE_ONE_DIR
                cell.paint("locali", Box(snap(min(outer.contact.x0, contact.x0 - reach)), contact.y0,
                                         snap(max(outer.contact.x1, contact.x1 + reach)), contact.y1))
                cell.paint("locali", Box(outer.contact.x0, contact.y0, outer.contact.x1, outer.contact.y0))

        # straps span the gates they join
        for net, strap in strap_for.items():
            xs = [g for g in gates if g.net == net]
            cell.paint("poly", Box(strap.x0, strap.y0, xs[-1].x1, strap.y1))

        # gate contacts left of the row
        for net, strap in strap_for.items():
            yc = snap((strap.y0 + strap.y1) / 2)
            half = rules.LICON_1_SIZE / 2
            x0 = strap.x0 + rules.LICON_8A_POLY_ENCLOSURE_ONE_DIR + 0.02
            pc = Box(snap(x0), snap(yc - half), snap(x0 + rules.LICON_1_SIZE), snap(yc + half))
            cell.paint("pc", pc)
            mcon_x0 = snap(pc.x1 + 0.4)
            mcon = Box(mcon_x0, pc.y0, snap(mcon_x0 + rules.CT_1_SIZE), pc.y1)
            cell.paint("locali", Box(snap(pc.x0 - rules.LI_5_LICON_ENCLOSURE_ONE_DIR), pc.y0,
                                     snap(mcon.x1 + rules.LI_5_LICON_ENCLOSURE_ONE_DIR), pc.y1))
            cell.paint("viali", mcon)
            mx = snap((mcon.x0 + mcon.x1) / 2)
            pad = Box(snap(mx - PAD / 2), snap(yc - PAD / 2), snap(mx + PAD / 2), snap(yc + PAD / 2))
            cell.paint("metal1", pad)
            cell.paint("via1", _centred(pad, rules.MAGIC_VIA1_SIZE))
            cell.paint("metal2", pad)
            cell.ports[net] = ("metal2", pad)

        # drains and tail on metal2 rows
        y_top = top_strap.y1 + 0.6
        y_bottom = bottom_strap.y0 - 0.6
        rows = {"outp": (y_top, +1), "tail": (snap(y_top + ROW_PITCH), +1), "outn": (y_bottom, -1)}
        for net, (edge, direction) in rows.items():
            members = [c for c in columns if c.net == net]
            if direction > 0:
                row = Box(members[0].x - 0.3, edge, members[-1].x + 0.3, edge + ROW_HEIGHT)
            else:
                row = Box(members[0].x - 0.3, edge - ROW_HEIGHT, members[-1].x + 0.3, edge)
            row = Box(*(snap(v) for v in (row.x0, row.y0, row.x1, row.y1)))
            cell.paint("metal2", row)
            for column in members:
                if direction > 0:
                    m1 = column_m1(column, column.contact.y1, row.y1)
                else:
                    m1 = column_m1(column, row.y0, column.contact.y0)
                cell.paint("metal1", m1)
                via = _centred(Box(m1.x0, row.y0, m1.x1, row.y1), rules.MAGIC_VIA1_SIZE)
                cell.paint("via1", via)
            cell.ports[net] = ("metal2", row)

        # bulk stubs at both ends, reached at mid height
        yc = snap(w / 2)
        for column, x_edge in ((columns[0], -PAD_SIDE), (columns[-1], length + 0.4)):
            stub = Box(min(x_edge, column.x), yc - 0.2, max(x_edge, column.x), yc + 0.2)
            cell.paint("metal1", Box(*(snap(v) for v in (stub.x0, stub.y0, stub.x1, stub.y1))))
        cell.ports[self.bulk] = ("metal1", Box(-PAD_SIDE, snap(yc - 0.2), snap(-PAD_SIDE + 0.4), snap(yc + 0.2)))
        return cell


def _centred(box, size):
    cx, cy = (box.x0 + box.x1) / 2, (box.y0 + box.y1) / 2
    return Box(snap(cx - size / 2), snap(cy - size / 2), snap(cx + size / 2), snap(cy + size / 2))
