"""Differential pair with dummies: interdigitated (ABAB) or common-centroid (ABBA BAAB)."""
from dataclasses import dataclass

from lacon.draw import rules
from lacon.draw.circuit import Circuit, Mos
from lacon.draw.magic import Box, Layout
from lacon.draw.row import column_m1, draw_row, riser_gap, strap_row, tie_gate
from lacon.draw.rules import snap
from lacon.kit import points as kit
from lacon.primitives.ring import enclose

SIGNALS = ["inp", "inn", "outp", "outn", "tail"]
GATE = {"A": "inp", "B": "inn"}
DRAIN = {"A": "outp", "B": "outn"}
SWAP = {"A": "B", "B": "A"}

# Metal2 buses, outward from the row. Both drains go up to the load, and the tail goes
# down to its mirror, so that no drain bus runs beside the tail bus.
TOP_BUSES = ["inp", "outp", "outn"]
BOTTOM_BUSES = ["inn", "tail"]

EDGE_LENGTH = 0.4           # bus end registered as a port edge
STUB_HEIGHT = 0.4           # body stubs at the row ends


@dataclass
class DiffPair:
    model: str = "nfet_01v8_lvt"
    w: float = 5.0
    l: float = 2.0
    fingers: int = 4                # a side
    placement: str = "cc"           # "cc" (ABBA BAAB) or "ic" (ABAB)
    gate_gap: float | None = None   # default: the least gap that the metal1 risers allow

    def __post_init__(self):
        if not kit.is_binned(self.model, self.w, self.l):
            raise ValueError(f"{self.model} W {self.w} L {self.l} is not a characterised point")
        if self.placement not in ("cc", "ic"):
            raise ValueError(f"unknown placement {self.placement}")
        if self.fingers < 2 or self.fingers % 2:
            raise ValueError("fingers a side must be even, because fingers pair up on a shared drain")
        if self.placement == "cc" and self.fingers % 4:
            raise ValueError("a common-centroid pair needs a multiple of 4 fingers a side (ABBA in each half)")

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

    @property
    def ring_kind(self):
        return "p" if self.bulk == "vss" else "n"

    @property
    def gap(self):
        """Gate gap of the row: the risers' least gap, or a larger one that was asked for."""
        least = riser_gap(self.l)
        if self.gate_gap is None:
            return least
        if self.gate_gap < rules.contacted_gate_gap() - 1e-9:
            raise ValueError(f"gate gap {self.gate_gap} um is below {rules.contacted_gate_gap()} um (licon.11)")
        if self.gate_gap < least - 1e-9:
            raise ValueError(f"gate gap {self.gate_gap} um is below {least} um at L {self.l} um "
                             "(met1.2 between a gate riser and a column riser)")
        return self.gate_gap

    # PLACEMENT
    def sequence(self):
        """Owner of every gate along the row: A, B or D for a dummy.

        The common-centroid row is two halves, ABBA repeated and then the same with A and B
        swapped, so that each side's centroid is the row's centre and the row starts on A and
        ends on B. Each half ends on a drain, so two dummies on a bulk diffusion part them.
        """
        if self.placement == "ic":
            active = [owner for unit in "AB" * (self.fingers // 2) for owner in (unit, unit)]
            return ["D", *active, "D"]
        half = list("ABBA" * (self.fingers // 4))
        return ["D", *half, "D", "D", *[SWAP[owner] for owner in half], "D"]

    def nets(self):
        """Gate nets and diffusion nets along the row, dummies included."""
        owners = self.sequence()
        gate_nets = [GATE.get(owner, self.bulk) for owner in owners]
        diffusion = [self.bulk] * (len(owners) + 1)
        start = None
        for index, owner in enumerate(owners + ["D"]):
            if owner != "D" and start is None:
                start = index
            elif owner == "D" and start is not None:
                diffusion[start:index + 1] = _run_diffusion(owners[start:index])
                start = None
        return gate_nets, diffusion

    # SCHEMATIC
    def circuit(self):
        """Every finger in row order. A dummy on a shared diffusion is a real device to LVS,
        so it is listed with its drain on that diffusion."""
        owners = self.sequence()
        gate_nets, diffusion = self.nets()
        devices = []
        count = {"A": 0, "B": 0, "D": 0}
        for index, owner in enumerate(owners):
            count[owner] += 1
            sides = (diffusion[index], diffusion[index + 1])
            if owner == "D":
                drain = next((net for net in sides if net != self.bulk), self.bulk)
                source = self.bulk
            else:
                drain = next(net for net in sides if net != "tail")
                source = "tail"
            devices.append(Mos(f"M{owner}{count[owner]}", self.model, drain, gate_nets[index], source,
                               self.bulk, self.w, self.l))
        return Circuit(self.name, self.ports, devices)

    # LAYOUT
    def layout(self):
        """The bare row with its buses. Every bus runs the full width, so each port, the
        tail included, can be reached from both sides."""
        return self._row(self.name, *self.nets())

    def _row(self, name, gate_nets, diffusion):
        cell = Layout(name)
        w = self.w
        columns, gates, length = draw_row(cell, self.model, w, self.l, gate_nets, diffusion, self.gap)
        buses = strap_row(cell, self.model, w, columns, gates, TOP_BUSES, BOTTOM_BUSES, 0, length)
        bottom = min(bus.y0 for bus in buses.values())

        # dummy gates tied on li1 to their bulk diffusion
        for index, gate in enumerate(gates):
            if gate.net == self.bulk:
                left, right = columns[index], columns[index + 1]
                tie_gate(cell, self.model, w, gate, left if left.net == self.bulk else right)

        # body at both row ends, and a bulk column inside the row down to the bottom edge
        half = rules.MAGIC_VIA1_SIZE / 2
        for column, x_edge in ((columns[0], 0), (columns[-1], length)):
            if column.net != self.bulk:
                continue
            stub = Box(snap(min(x_edge, column.x - half)), snap(w / 2 - STUB_HEIGHT / 2),
                       snap(max(x_edge, column.x + half)), snap(w / 2 + STUB_HEIGHT / 2))
            cell.paint("metal1", stub)
            cell.edge(self.bulk, "metal1", stub)
        for column in columns[1:-1]:
            if column.net == self.bulk:
                drop = cell.paint("metal1", column_m1(column, bottom, column.contact.y0))
                cell.edge(self.bulk, "metal1", Box(drop.x0, drop.y0, drop.x1, snap(drop.y0 + EDGE_LENGTH)))

        for net, bus in buses.items():
            cell.edge(net, "metal2", Box(bus.x0, bus.y0, snap(bus.x0 + EDGE_LENGTH), bus.y1))
            cell.edge(net, "metal2", Box(snap(bus.x1 - EDGE_LENGTH), bus.y0, bus.x1, bus.y1))
        return cell

    def ringed(self):
        """The pair in its own guard ring, every port carried out to the ring's outer edge.
        This is the cell that a block places. Neither it nor its ring may be named like the
        bare pair, because `lacon check rings` takes every lacon_diffpair* cell for one."""
        return enclose(f"lacon_pair_{self.placement}_{self.size}", self.layout(), kind=self.ring_kind,
                       ring_name=f"lacon_ring_{self.placement}_{self.size}")

    def plain(self):
        """The same fingers in one row, all of A and then all of B, with no dummies, in the
        same ring: the reference for the area report. The body is tied by the ring alone."""
        gate_nets = [GATE[side] for side in "AB" for _ in range(self.fingers)]
        diffusion = ["tail"]
        for side in "AB":
            diffusion += [DRAIN[side], "tail"] * (self.fingers // 2)
        row = self._row(f"lacon_diffpair_plain_{self.size}", gate_nets, diffusion)
        return enclose(f"lacon_pair_plain_{self.size}", row, kind=self.ring_kind,
                       ring_name=f"lacon_ring_plain_{self.size}")


def _run_diffusion(owners):
    """Diffusion nets around a run of active fingers that share every diffusion. Tail and
    drain alternate, and a drain may only sit between fingers of one side, so the run
    starts on the tail where it can and on a drain otherwise."""
    for first_drain in (False, True):
        nets = []
        for index in range(len(owners) + 1):
            if (index % 2 == 0) != first_drain:
                nets.append("tail")
                continue
            sides = {owners[i] for i in (index - 1, index) if 0 <= i < len(owners)}
            if len(sides) != 1:
                break
            nets.append(DRAIN[sides.pop()])
        else:
            return nets
    raise ValueError(f"fingers {''.join(owners)} can't share their diffusion")
