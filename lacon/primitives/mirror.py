"""Ratioed current mirror: a diode-connected reference and its outputs in one row of unit fingers."""
from dataclasses import dataclass, field
from functools import lru_cache
from itertools import product

from lacon.draw import rules
from lacon.draw.circuit import Circuit, Mos
from lacon.draw.magic import Box, Layout
from lacon.draw.row import draw_row, riser_gap, strap_row
from lacon.draw.rules import snap
from lacon.kit import points as kit
from lacon.primitives.ring import enclose

RAIL = {"nfet_01v8_lvt": "vss", "pfet_01v8_lvt": "vdd"}
RING = {"vss": "p", "vdd": "n"}
MOST_CENTRE_DUMMIES = 2
LIMIT_PITCHES = 0.5             # centroid error of any device
STUB_HEIGHT = 0.4               # body stubs at the row ends
EDGE_LENGTH = 0.4               # bus or riser end registered as a port edge
TOLERANCE = 1e-9


@dataclass(frozen=True)
class Device:
    name: str           # instance prefix, e.g. "M7"
    net: str            # drain net; the reference's is also the gate net
    count: int          # unit fingers


@dataclass(frozen=True)
class Row:
    """Gate owners along the row (None for a dummy), end dummies included, and the
    diffusion nets between and around them."""
    owners: tuple
    diffusion: tuple

    @property
    def centre(self):
        return (len(self.owners) - 1) / 2

    def positions(self, name):
        return [index for index, owner in enumerate(self.owners) if owner == name]

    def centroid_error(self, name):
        """Offset of a device's centroid from the row's centre, in finger pitches."""
        places = self.positions(name)
        return sum(places) / len(places) - self.centre

    def dummies(self):
        """(position, left net, right net) of every dummy."""
        return [(index, self.diffusion[index], self.diffusion[index + 1])
                for index, owner in enumerate(self.owners) if owner is None]


@dataclass
class Mirror:
    model: str
    w: float
    l: float
    reference: Device
    outputs: tuple
    rail: str = ""                  # source and body; vss for NMOS, vdd for PMOS by default
    name: str = ""
    most_centre_dummies: int = MOST_CENTRE_DUMMIES
    row: Row = field(init=False, repr=False)

    def __post_init__(self):
        if self.model not in RAIL:
            raise ValueError(f"no mirror of {self.model}, expected one of {', '.join(RAIL)}")
        if not kit.is_binned(self.model, self.w, self.l):
            raise ValueError(f"{self.model} W {self.w:g} L {self.l:g} is not a characterised point")
        self.rail = self.rail or RAIL[self.model]
        self.outputs = tuple(self.outputs)
        if not self.outputs:
            raise ValueError("a mirror needs at least one output")
        for device in self.devices:
            if isinstance(device.count, bool) or not isinstance(device.count, int) or device.count < 1:
                raise ValueError(f"{device.name} has {device.count!r} fingers, expected a whole number of at least 1")
        names = [device.name for device in self.devices]
        nets = [device.net for device in self.devices]
        if len(set(names)) != len(names):
            raise ValueError(f"device names repeat: {' '.join(names)}")
        if len(set(nets)) != len(nets) or self.rail in nets:
            raise ValueError(f"each device needs a drain net of its own, apart from {self.rail}: {' '.join(nets)}")
        self.name = self.name or f"lacon_mirror_{self.model[0]}_{self.size}"
        self.row = arrange(self.devices, self.rail, self.most_centre_dummies)

    @property
    def devices(self):
        return (self.reference,) + self.outputs

    @property
    def gate(self):
        return self.reference.net

    @property
    def size(self):
        """Finger W and L and the counts as a name part, e.g. w1_l2_1_2_7."""
        parts = [f"w{self.w:g}", f"l{self.l:g}"] + [str(device.count) for device in self.devices]
        return "_".join(parts).replace(".", "p")

    @property
    def ports(self):
        return [device.net for device in self.devices] + [self.rail]

    @property
    def ring(self):
        return RING[RAIL[self.model]]

    def centroid_errors(self):
        return {device.name: self.row.centroid_error(device.name) for device in self.devices}

    def report(self):
        """One line a device: its fingers, places along the row and centroid error."""
        lines = []
        for device in self.devices:
            places = " ".join(str(place) for place in self.row.positions(device.name))
            fingers = "finger" if device.count == 1 else "fingers"
            lines.append(f"{self.name} {device.name}: {device.count} {fingers} at {places}, "
                         f"centroid error {self.row.centroid_error(device.name):+.3f} pitch")
        return lines

    # SCHEMATIC
    def circuit(self):
        """Every finger, and every dummy that shares a diffusion with a device. A dummy with
        all four terminals on the rail is left out, because LVS drops it as shorted."""
        drain_of = {device.name: device.net for device in self.devices}
        counters = {}
        mos = []
        for index, owner in enumerate(self.row.owners):
            left, right = self.row.diffusion[index], self.row.diffusion[index + 1]
            if owner is None:
                if left == right == self.rail:
                    continue
                prefix = f"{self.reference.name}D"
                drain, source = (left, right) if right == self.rail else (right, left)
                gate = self.rail
            else:
                prefix = owner
                drain, source, gate = drain_of[owner], self.rail, self.gate
            counters[prefix] = counters.get(prefix, 0) + 1
            mos.append(Mos(f"{prefix}_{counters[prefix]}", self.model, drain, gate, source, self.rail,
                           self.w, self.l))
        return Circuit(self.name, self.ports, mos)

    # LAYOUT
    def gate_nets(self, row=None):
        return [self.rail if owner is None else self.gate for owner in (row or self.row).owners]

    def layout(self):
        """The bare row. Signal buses run on metal2 across the whole cell, on the side away
        from the rail. Sources and dummy gates join a metal2 rail bus, and every source riser
        and a metal1 stub at each row end reach the boundary for the ring."""
        return self._draw(self.name, self.row)

    def _draw(self, name, row):
        cell = Layout(name)
        columns, gates, length = draw_row(cell, self.model, self.w, self.l, self.gate_nets(row),
                                          list(row.diffusion), riser_gap(self.l))
        signals = [device.net for device in self.devices]
        rail_below = RAIL[self.model] == "vss"
        top, bottom = (signals, [self.rail]) if rail_below else ([self.rail], signals)
        buses = strap_row(cell, self.model, self.w, columns, gates, top, bottom, 0, length)
        for net in signals:
            bus = buses[net]
            cell.edge(net, "metal2", Box(bus.x0, bus.y0, snap(bus.x0 + EDGE_LENGTH), bus.y1))
            cell.edge(net, "metal2", Box(snap(bus.x1 - EDGE_LENGTH), bus.y0, bus.x1, bus.y1))

        # rail bus kept inside the row, so that no metal2 of the rail meets the boundary
        rail = buses[self.rail]
        cell.paints.remove(("metal2", rail))
        sources = [column for column in columns if column.net == self.rail]
        half = rules.MAGIC_VIA1_SIZE / 2
        cell.paint("metal2", Box(snap(sources[0].x - half), rail.y0, snap(sources[-1].x + half), rail.y1))

        # source risers end on the rail's boundary, where the ring takes them
        for column in sources:
            if rail_below:
                edge = Box(snap(column.x - half), rail.y0, snap(column.x + half), snap(rail.y0 + EDGE_LENGTH))
            else:
                edge = Box(snap(column.x - half), snap(rail.y1 - EDGE_LENGTH), snap(column.x + half), rail.y1)
            cell.edge(self.rail, "metal1", edge)

        # body stubs at mid-height, where a row end is on the rail
        y0, y1 = snap(self.w / 2 - STUB_HEIGHT / 2), snap(self.w / 2 + STUB_HEIGHT / 2)
        for column, x0, x1 in ((columns[0], 0, snap(columns[0].x + half)),
                               (columns[-1], snap(columns[-1].x - half), length)):
            if column.net == self.rail:
                cell.edge(self.rail, "metal1", cell.paint("metal1", Box(x0, y0, x1, y1)))
        return cell

    def ringed(self, name=None):
        """The row in a guard ring of its body's kind, every port carried to the ring's outer edge."""
        return enclose(name or f"{self.name}_ringed", self.layout(), self.ring)

    def plain(self, name=None):
        """The same devices one after another in one row, with no dummies and no
        interleaving, in the same ring: the reference for the area report."""
        row = plain_row(self.devices, self.rail)
        return enclose(name or f"{self.name}_plain", self._draw(f"{self.name}_plain_row", row), self.ring)


# PLACEMENT
# Sources sit on the rail and are shared freely. A drain between two fingers is shared by
# both, so those fingers belong to one device. Fingers therefore come in drain-sharing pairs,
# and a single finger must put its drain against a dummy: an end dummy or a centre dummy.
# The search asks for the same counts many times, and a large row takes a second to arrange.
@lru_cache(maxsize=4096)
def arrange(devices, rail, most_centre_dummies=MOST_CENTRE_DUMMIES):
    """The row with the fewest centre dummies whose worst centroid error is at most half a
    pitch. Among those the least worst error wins, then the least total error, then the
    fewest dummies between two drains, then the most interdigitated."""
    best = None
    for dummies in range(most_centre_dummies + 1):
        for row in candidates(devices, rail, dummies):
            score = _score(row, devices, rail)
            if best is None or score < best[0]:
                best = (score, row)
        if best is not None and best[0][0] <= LIMIT_PITCHES + TOLERANCE:
            return best[1]
    worst = f", the best row misses by {best[0][0]:.3f} pitch" if best else ""
    counts = " : ".join(str(device.count) for device in devices)
    raise ValueError(f"no row of {counts} with up to {most_centre_dummies} centre dummies keeps every "
                     f"centroid within {LIMIT_PITCHES} pitch{worst}")


def _score(row, devices, rail):
    errors = [abs(row.centroid_error(device.name)) for device in devices]
    between_drains = sum(1 for _, left, right in row.dummies() if rail not in (left, right))
    fingers = [owner for owner in row.owners if owner is not None]
    changes = sum(1 for a, b in zip(fingers, fingers[1:]) if a != b)
    return (round(max(errors), 9), round(sum(errors), 9), between_drains, -changes)


def candidates(devices, rail, centre_dummies):
    """Every row of drain-sharing pairs and single fingers with the given count of centre
    dummies, each segment between dummies holding at least one finger."""
    spots = 2 * (centre_dummies + 1)
    drains = {device.name: device.net for device in devices}
    for singles in _single_counts(devices, spots):
        pairs = [device.name for device, count in zip(devices, singles)
                 for _ in range((device.count - count) // 2)]
        lone = [device.name for device, count in zip(devices, singles) for _ in range(count)]
        for order in _distinct(pairs):
            for split in _compositions(len(order), centre_dummies + 1):
                for placed in _placements(lone, spots):
                    row = _build(order, split, placed, drains, rail)
                    if row is not None:
                        yield row


def _single_counts(devices, spots):
    ranges = [range(device.count % 2, min(device.count, spots) + 1, 2) for device in devices]
    for counts in product(*ranges):
        if sum(counts) <= spots:
            yield counts


def _distinct(items):
    """Distinct orders of a multiset, in a fixed order."""
    kinds = list(dict.fromkeys(items))
    left = {kind: items.count(kind) for kind in kinds}

    def extend(prefix):
        if len(prefix) == len(items):
            yield tuple(prefix)
            return
        for kind in kinds:
            if left[kind]:
                left[kind] -= 1
                prefix.append(kind)
                yield from extend(prefix)
                prefix.pop()
                left[kind] += 1

    yield from extend([])


def _compositions(total, parts):
    if parts == 1:
        yield (total,)
        return
    for first in range(total + 1):
        for rest in _compositions(total - first, parts - 1):
            yield (first,) + rest


def _placements(lone, spots):
    """Each way of putting the single fingers on the spots, None for an empty spot."""
    filled = lone + [None] * (spots - len(lone))
    yield from _distinct(filled)


def plain_row(devices, rail):
    """Each device's fingers together, in drain-sharing pairs. A device with an odd count
    has its lone finger at a row end, where its drain ends the diffusion, so at most two
    devices may have one."""
    odd = [device for device in devices if device.count % 2]
    if len(odd) > 2:
        raise ValueError(f"a plain row has two ends for the odd counts, and {len(odd)} devices have one")
    order = odd[:1] + [device for device in devices if not device.count % 2] + odd[1:]
    owners, diffusion = [], [rail]
    for index, device in enumerate(order):
        lone = device.count % 2
        if lone and index == 0:
            diffusion[0] = device.net
            owners.append(device.name)
            diffusion.append(rail)
        for _ in range(device.count // 2):
            owners += [device.name, device.name]
            diffusion += [device.net, rail]
        if lone and index > 0:
            owners.append(device.name)
            diffusion.append(device.net)
    return Row(tuple(owners), tuple(diffusion))


def _build(order, split, placed, drains, rail):
    owners, diffusion = [None], [rail]
    start = 0
    for segment, pairs in enumerate(split):
        lead, trail = placed[2 * segment], placed[2 * segment + 1]
        inner = order[start:start + pairs]
        start += pairs
        if lead is None and trail is None and not inner:
            return None
        if segment:
            owners.append(None)
        if lead is not None:
            diffusion.append(drains[lead])
            owners.append(lead)
        diffusion.append(rail)
        for name in inner:
            owners += [name, name]
            diffusion += [drains[name], rail]
        if trail is not None:
            owners.append(trail)
            diffusion.append(drains[trail])
    owners.append(None)
    diffusion.append(rail)
    return Row(tuple(owners), tuple(diffusion))
