"""Unit-device array: rows of one unit finger, shared out among devices about a common centroid."""
from dataclasses import dataclass, field

from lacon.draw import rules
from lacon.draw.circuit import Circuit, Mos
from lacon.draw.magic import Box, Layout
from lacon.draw.row import RISER_WIDTH, bus_boxes, draw_row, riser_gap, strap_row
from lacon.draw.rules import snap
from lacon.kit import points as kit
from lacon.primitives.ring import enclose

RAIL = {"nfet_01v8_lvt": "vss", "pfet_01v8_lvt": "vdd"}
RING = {"vss": "p", "vdd": "n"}

ROW_SPACE = 0.4             # last bus of one row to the first bus of the next
SIDE = 0.5                  # outer column or last joiner to the cell's side
STUB_HEIGHT = 0.4           # body stubs at mid-height
JOINER_SPACE = 0.2
JOINER_PITCH = snap(RISER_WIDTH + JOINER_SPACE)

# A port edge is the bus inset by one grid step top and bottom, so that the ring carries
# the outermost bus out sideways only and not across its top or bottom side as well.
EDGE_INSET = rules.GRID


@dataclass(frozen=True)
class Device:
    name: str           # instance prefix, e.g. "M6"
    units: int
    drain: str
    gate: str


@dataclass(frozen=True)
class Slot:
    """Fingers of one device in a row: two on a shared drain, or one at a row end whose
    drain the end dummy shares."""
    row: int
    first: int
    size: int

    @property
    def x(self):
        return self.first + (self.size - 1) / 2

    @property
    def fingers(self):
        return range(self.first, self.first + self.size)


@dataclass
class UnitArray:
    model: str = "pfet_01v8_lvt"
    w: float = 5.0
    l: float = 1.5
    rows: int = 1
    columns: int = 8
    devices: tuple = (Device("M1", 8, "d", "g"),)
    name: str = ""
    slots: dict = field(init=False, repr=False)     # Slot -> device name

    def __post_init__(self):
        if self.model not in RAIL:
            raise ValueError(f"no array of {self.model}, expected one of {', '.join(RAIL)}")
        if not kit.is_binned(self.model, self.w, self.l):
            raise ValueError(f"{self.model} W {self.w:g} L {self.l:g} is not a characterised point")
        for what, value in (("rows", self.rows), ("columns", self.columns)):
            if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                raise ValueError(f"{what} is {value!r}, expected a whole number of at least 1")
        self.devices = tuple(self.devices)
        if not self.devices:
            raise ValueError("an array needs at least one device")
        for device in self.devices:
            if isinstance(device.units, bool) or not isinstance(device.units, int) or device.units < 1:
                raise ValueError(f"{device.name} has {device.units!r} units, expected a whole number of at least 1")
            if self.bulk in (device.drain, device.gate):
                raise ValueError(f"{device.name} has its drain or gate on the rail {self.bulk}")
        names = [device.name for device in self.devices]
        if len(set(names)) != len(names):
            raise ValueError(f"device names repeat: {' '.join(names)}")
        units = sum(device.units for device in self.devices)
        if units != self.rows * self.columns:
            raise ValueError(f"{units} units do not fill {self.rows} x {self.columns}")
        self.name = self.name or f"lacon_array_{self.model[0]}_{self.size}"
        self.slots = assign(self.rows, self.columns, self.devices)

    @property
    def size(self):
        """Finger W and L, rows x columns and the counts as a name part, e.g. w5_l1p5_1x8_8."""
        parts = [f"w{self.w:g}", f"l{self.l:g}", f"{self.rows}x{self.columns}"]
        return "_".join(parts + [str(device.units) for device in self.devices]).replace(".", "p")

    @property
    def bulk(self):
        return RAIL[self.model]

    @property
    def ring(self):
        return RING[self.bulk]

    @property
    def drains(self):
        return list(dict.fromkeys(device.drain for device in self.devices))

    @property
    def gates(self):
        return [net for net in dict.fromkeys(device.gate for device in self.devices) if net not in self.drains]

    @property
    def ports(self):
        return self.drains + self.gates + [self.bulk]

    # PLACEMENT
    def owners(self):
        """Device name of every finger, a list a row."""
        grid = [[None] * self.columns for _ in range(self.rows)]
        for slot, name in self.slots.items():
            for finger in slot.fingers:
                grid[slot.row][finger] = name
        return grid

    def centroid_errors(self):
        """Each device's centroid less the array's centre, in finger pitches along the row
        and in rows across."""
        centre = ((self.columns - 1) / 2, (self.rows - 1) / 2)
        errors = {}
        for device in self.devices:
            places = [(finger, row) for row, owners in enumerate(self.owners())
                      for finger, owner in enumerate(owners) if owner == device.name]
            errors[device.name] = (sum(x for x, _ in places) / len(places) - centre[0],
                                   sum(y for _, y in places) / len(places) - centre[1])
        return errors

    def report(self):
        lines = []
        for row, owners in enumerate(self.owners()):
            lines.append(f"{self.name} row {row}: {' '.join(owners)}")
        for name, (x, y) in self.centroid_errors().items():
            lines.append(f"{self.name} {name}: centroid error {x:+.3f} pitch along, {y:+.3f} row across")
        return lines

    def row_nets(self, row):
        """Gate nets of the row's fingers with a dummy at each end, and the diffusion nets
        between and around them."""
        drain_of = {device.name: device.drain for device in self.devices}
        gate_of = {device.name: device.gate for device in self.devices}
        owners = self.owners()[row]
        diffusion = [self.bulk] * (self.columns + 3)
        for slot, name in self.slots.items():
            if slot.row != row:
                continue
            if slot.size == 2:
                diffusion[slot.first + 2] = drain_of[name]
            elif slot.first == 0:
                diffusion[1] = drain_of[name]
            else:
                diffusion[self.columns + 1] = drain_of[name]
        return [self.bulk] + [gate_of[name] for name in owners] + [self.bulk], diffusion

    # SCHEMATIC
    def circuit(self):
        """Every finger, and every end dummy that shares a drain with a lone finger. A dummy
        with all four terminals on the rail is left out, because LVS drops it as shorted."""
        drain_of = {device.name: device.drain for device in self.devices}
        counters = {}
        mos = []

        def add(prefix, drain, gate):
            counters[prefix] = counters.get(prefix, 0) + 1
            mos.append(Mos(f"{prefix}_{counters[prefix]}", self.model, drain, gate, self.bulk, self.bulk,
                           self.w, self.l))

        for row in range(self.rows):
            gate_nets, diffusion = self.row_nets(row)
            owners = [None] + self.owners()[row] + [None]
            for index, owner in enumerate(owners):
                left, right = diffusion[index], diffusion[index + 1]
                if owner is None:
                    if left == right == self.bulk:
                        continue
                    add("MDUMMY", right if left == self.bulk else left, self.bulk)
                else:
                    if drain_of[owner] not in (left, right):
                        raise AssertionError(f"{owner} finger {index} in row {row} has no drain")
                    add(owner, drain_of[owner], gate_nets[index])
        return Circuit(self.name, self.ports, mos)

    # LAYOUT
    def layout(self):
        """The bare array. Drains run on metal2 buses above each row, gates and the rail on
        buses below, all across the cell. Rows after the first join their buses to the
        first row's with metal1 joiners beyond the right end. Metal1 stubs at mid-height
        take the outer columns to the left side (and the right one, for one row)."""
        cell = Layout(self.name)
        top, bottom = self.drains, self.gates + [self.bulk]
        joined = self.drains + self.gates if self.rows > 1 else []
        gap = riser_gap(self.l)
        band = bus_boxes(self.model, self.w, top, bottom, 0, 1).values()
        pitch = snap(max(bus.y1 for bus in band) - min(bus.y0 for bus in band) + ROW_SPACE)
        x0 = -SIDE

        placed = {net: [] for net in top + bottom}
        for row in range(self.rows):
            scratch = Layout(f"{self.name}_row{row}")
            gate_nets, diffusion = self.row_nets(row)
            columns, gates, length = draw_row(scratch, self.model, self.w, self.l, gate_nets, diffusion, gap)
            x1 = snap(length + SIDE + len(joined) * JOINER_PITCH)
            buses = strap_row(scratch, self.model, self.w, columns, gates, top, bottom, x0, x1)
            middle = self.w / 2
            stubs = [Box(x0, snap(middle - STUB_HEIGHT / 2), columns[0].x, snap(middle + STUB_HEIGHT / 2))]
            if not joined:
                stubs.append(Box(columns[-1].x, stubs[0].y0, x1, stubs[0].y1))
            for stub in stubs:
                scratch.paint("metal1", stub)

            shift = row * pitch
            for layer, box in scratch.paints:
                cell.paint(layer, _moved(box, shift))
            for stub in stubs:
                cell.edge(self.bulk, "metal1", _moved(stub, shift))
            for net, bus in buses.items():
                placed[net].append(_moved(bus, shift))
                if net != self.bulk:
                    cell.edge(net, "metal2", Box(bus.x0, snap(bus.y0 + shift + EDGE_INSET),
                                                 bus.x1, snap(bus.y1 + shift - EDGE_INSET)))

        # joiners, one a signal net, from its lowest bus to its highest
        half = rules.MAGIC_VIA1_SIZE / 2
        for index, net in enumerate(joined):
            x = snap(length + SIDE + index * JOINER_PITCH)
            buses = placed[net]
            cell.paint("metal1", Box(x, buses[0].y0, snap(x + RISER_WIDTH), buses[-1].y1))
            for bus in buses:
                middle = (bus.y0 + bus.y1) / 2
                cell.paint("via1", Box(x, snap(middle - half), snap(x + RISER_WIDTH), snap(middle + half)))
        return cell

    def ringed(self, name=None):
        """The array in a guard ring of the rail's kind, every port carried to its outer edge."""
        return enclose(name or f"{self.name}_ringed", self.layout(), self.ring)

    def plain(self, name=None):
        """The same devices one after another in one row, with no dummies and no
        interleaving, in the same ring: the reference for the area report."""
        odd = [device for device in self.devices if device.units % 2]
        if len(odd) > 2:
            raise ValueError(f"a plain row has two ends for the odd counts, and {len(odd)} devices have one")
        even = [device for device in self.devices if not device.units % 2]
        order = odd[:1] + even + odd[1:]
        fingers = [device for device in order for _ in range(device.units)]
        diffusion = [self.bulk] * (len(fingers) + 1)
        start = 0
        for device in order:
            lone_left = device.units % 2 and start == 0
            first = start + 1 if lone_left else start
            if lone_left:
                diffusion[0] = device.drain
            for finger in range(first, start + device.units - 1, 2):
                diffusion[finger + 1] = device.drain
            if device.units % 2 and not lone_left:
                diffusion[-1] = device.drain
            start += device.units

        bare = Layout(f"{self.name}_plain_row")
        top, bottom = self.drains, self.gates + [self.bulk]
        gap = riser_gap(self.l)
        columns, gates, length = draw_row(bare, self.model, self.w, self.l,
                                          [device.gate for device in fingers], diffusion, gap)
        x0, x1 = -SIDE, snap(length + SIDE)
        buses = strap_row(bare, self.model, self.w, columns, gates, top, bottom, x0, x1)
        for net, bus in buses.items():
            if net != self.bulk:
                bare.edge(net, "metal2", Box(bus.x0, snap(bus.y0 + EDGE_INSET), bus.x1, snap(bus.y1 - EDGE_INSET)))

        # The end columns may be drains here, so the rail reaches the ring from its bus.
        rail = buses[self.bulk]
        half = rules.MAGIC_VIA1_SIZE / 2
        middle = (rail.y0 + rail.y1) / 2
        for start, end in ((x0, snap(x0 + 2 * SIDE)), (snap(x1 - 2 * SIDE), x1)):
            bare.edge(self.bulk, "metal1", bare.paint("metal1", Box(start, rail.y0, end, rail.y1)))
            centre = (start + end) / 2
            bare.paint("via1", Box(snap(centre - half), snap(middle - half), snap(centre + half), snap(middle + half)))
        return enclose(name or f"{self.name}_plain", bare, self.ring)


def _moved(box, dy):
    return Box(box.x0, snap(box.y0 + dy), box.x1, snap(box.y1 + dy))


# ASSIGNMENT
# Sources sit on the rail and are shared freely, but a drain between two fingers belongs to
# both, so fingers come in drain-sharing pairs. A device with an odd count puts one finger at
# a row end, where its drain is shared with the end dummy, which the schematic then lists.
def assign(rows, columns, devices):
    """Slot -> device name. Slots are paired with their mirror image through the array's
    centre. Devices with an odd count of slots take the slot on the centre, if there is
    one, and share the innermost mirror pairs. The other mirror pairs go out in row order,
    each to the device furthest behind its share, so that every device spreads across
    the array."""
    odd = [device.name for device in devices if device.units % 2]
    ends = lone_ends(rows, columns, len(odd))
    lone = [Slot(row, 0 if side == "left" else columns - 1, 1) for row, side in ends]
    paired = []
    for row in range(rows):
        first = 1 if (row, "left") in ends else 0
        last = columns - 1 if (row, "right") in ends else columns
        paired += [Slot(row, finger, 2) for finger in range(first, last, 2)]

    # odd counts first, then spare row ends as whole mirror pairs to the largest need
    order = [device.name for device in devices]
    units = {device.name: device.units for device in devices}
    need = {name: units[name] % 2 for name in order}
    for _ in range((len(lone) - len(odd)) // 2):
        name = max(order, key=lambda name: units[name] - need[name])
        need[name] += 2
    owner = _fill(lone, need, order)
    owner.update(_fill(paired, {name: (units[name] - need[name]) // 2 for name in order}, order))
    return owner


def lone_ends(rows, columns, odd):
    """(row, side) of every row end that holds a lone finger. An odd row has one, at
    alternate ends from row to row. An even row has both or neither, and such rows are
    taken about the centre row outward until the odd counts have an end each."""
    if columns % 2:
        if odd > rows:
            raise ValueError(f"{odd} devices with an odd count do not fit the {rows} lone ends of "
                             f"{rows} rows of {columns}")
        return [(row, "left" if row % 2 == 0 else "right") for row in range(rows)]
    chosen = []
    low, high = (rows - 1) // 2, rows // 2
    while 2 * len(chosen) < odd and low >= 0:
        chosen += sorted({low, high})
        low, high = low - 1, high + 1
    if 2 * len(chosen) < odd:
        raise ValueError(f"{odd} devices with an odd count do not fit the {2 * rows} row ends of "
                         f"{rows} rows of {columns}")
    return [(row, side) for row in sorted(chosen) for side in ("left", "right")]


def _fill(slots, need, order):
    slots = sorted(slots, key=lambda slot: (slot.row, slot.x))
    if sum(need.values()) != len(slots):
        raise AssertionError(f"{sum(need.values())} slots asked for, {len(slots)} drawn")
    count = len(slots)
    mirrors = [(slots[k], slots[count - 1 - k]) for k in range(count // 2)]
    owner = {}

    # odd shares: the centre slot, then the innermost mirror pairs split two ways
    odd = [name for name in order if need[name] % 2]
    if count % 2:
        owner[slots[count // 2]] = odd.pop(0)
    inner = sorted(mirrors, key=lambda pair: abs(pair[0].x - pair[1].x) + abs(pair[0].row - pair[1].row))
    for first, second in zip(odd[::2], odd[1::2]):
        pair = inner.pop(0)
        mirrors.remove(pair)
        owner[pair[0]], owner[pair[1]] = first, second

    # whole mirror pairs in turn, each to the device furthest behind its share
    whole = {name: need[name] // 2 for name in order}
    given = dict.fromkeys(order, 0)
    for step, pair in enumerate(mirrors, 1):
        name = max((name for name in order if given[name] < whole[name]),
                   key=lambda name: whole[name] * step / len(mirrors) - given[name])
        given[name] += 1
        for slot in pair:
            owner[slot] = name
    return owner
