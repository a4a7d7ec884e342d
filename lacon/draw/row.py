"""A row of MOS fingers that share diffusion, painted with Magic's own layers."""
from dataclasses import dataclass

from lacon.draw import rules
from lacon.draw.magic import Box, Layout
from lacon.draw.rules import snap

FET_LAYER = {"nfet_01v8_lvt": "nfetlvt", "pfet_01v8_lvt": "pfetlvt"}
DIFF_LAYER = {"nfet_01v8_lvt": "ndiff", "pfet_01v8_lvt": "pdiff"}
CONTACT_LAYER = {"nfet_01v8_lvt": "ndc", "pfet_01v8_lvt": "pdc"}

# end diffusion: outer enclosure, contact, then licon.11 to the gate
END_WIDTH = snap(rules.LICON_5C_DIFF_ENCLOSURE_ONE_DIR + rules.LICON_1_SIZE + rules.LICON_11_GATE_SPACING)
M1_COLUMN_WIDTH = rules.MAGIC_VIA1_SIZE


@dataclass
class Column:
    net: str
    x: float                # centre
    contact: Box


@dataclass
class Gate:
    net: str
    x0: float
    x1: float


def draw_row(layout: Layout, model, w, l, gate_nets, diffusion_nets, gap):
    """Paint len(gate_nets) fingers with the diffusion nets between and around them.

    The row starts at x = 0 with its diffusion from y = 0 to y = w. Returns the contact
    columns and the gates; the caller routes them.
    """
    if len(diffusion_nets) != len(gate_nets) + 1:
        raise ValueError("a row of n gates needs n + 1 diffusion nets")
    if gap < rules.contacted_gate_gap() - 1e-9:
        raise ValueError(f"gate gap {gap} um is below {rules.contacted_gate_gap()} um (licon.11)")

    columns, gates = [], []
    x = 0.0
    for index, net in enumerate(diffusion_nets):
        end = index in (0, len(diffusion_nets) - 1)
        width = END_WIDTH if end else gap
        if index == 0:
            cx = rules.LICON_5C_DIFF_ENCLOSURE_ONE_DIR + rules.LICON_1_SIZE / 2
        elif end:
            cx = x + rules.LICON_11_GATE_SPACING + rules.LICON_1_SIZE / 2
        else:
            cx = x + width / 2
        cx = snap(cx)
        half = rules.LICON_1_SIZE / 2
        contact = Box(snap(cx - half), rules.LICON_5C_DIFF_ENCLOSURE_ONE_DIR,
                      snap(cx + half), snap(w - rules.LICON_5C_DIFF_ENCLOSURE_ONE_DIR))
        columns.append(Column(net, cx, contact))
        x = snap(x + width)
        if index < len(gate_nets):
            gates.append(Gate(gate_nets[index], x, snap(x + l)))
            x = snap(x + l)

    layout.paint(DIFF_LAYER[model], Box(0, 0, x, w))
    for gate in gates:
        layout.paint(FET_LAYER[model], Box(gate.x0, 0, gate.x1, w))
    for column in columns:
        c = column.contact
        layout.paint(CONTACT_LAYER[model], c)
        layout.paint("locali", Box(c.x0, c.y0 - rules.LI_5_LICON_ENCLOSURE_ONE_DIR,
                                   c.x1, c.y1 + rules.LI_5_LICON_ENCLOSURE_ONE_DIR))
        layout.paint("viali", c)
        layout.paint("metal1", column_m1(column, c.y0 - rules.M1_5_MCON_ENCLOSURE_ONE_DIR,
                                         c.y1 + rules.M1_5_MCON_ENCLOSURE_ONE_DIR))
    return columns, gates, x


def column_m1(column, y0, y1):
    half = M1_COLUMN_WIDTH / 2
    return Box(snap(column.x - half), snap(y0), snap(column.x + half), snap(y1))


# STRAPS
# Every source, drain and gate that has a bus gets a metal1 riser and a via to a metal2
# bus above or below the row, so that each finger sees the same short strap.
RISER_WIDTH = rules.MAGIC_VIA1_SIZE
BUS_HEIGHT = 0.36
BUS_SPACE = 0.2
GATE_CONTACT_GAP = 0.2          # diffusion edge to a gate contact, past licon.14 for metal1 spacing


def riser_gap(l):
    """Least gate gap that leaves met1.2 between a gate riser and a column riser."""
    return snap(max(rules.contacted_gate_gap(), 2 * (RISER_WIDTH + rules.M1_2_SPACING) - l))


def gate_contact_gap(model):
    return snap(max(rules.poly_contact_diff_gap(model), GATE_CONTACT_GAP))


def gate_contact(layout, model, w, gate, side, mcon=True):
    """A poly head with a contact beyond the diffusion, above (side +1) or below (-1).
    Returns the contact, with li1 on it and an mcon stacked on that when asked."""
    gap = gate_contact_gap(model)
    centre = (gate.x0 + gate.x1) / 2
    half = rules.LICON_1_SIZE / 2
    if side > 0:
        contact = Box(snap(centre - half), snap(w + gap), snap(centre + half), snap(w + gap + rules.LICON_1_SIZE))
        layout.paint("poly", Box(gate.x0, w, gate.x1, snap(contact.y1 + rules.LICON_8_POLY_ENCLOSURE)))
    else:
        contact = Box(snap(centre - half), snap(-gap - rules.LICON_1_SIZE), snap(centre + half), snap(-gap))
        layout.paint("poly", Box(gate.x0, snap(contact.y0 - rules.LICON_8_POLY_ENCLOSURE), gate.x1, 0))
    layout.paint("pc", contact)
    layout.paint("locali", Box(contact.x0, snap(contact.y0 - rules.LI_5_LICON_ENCLOSURE_ONE_DIR),
                               contact.x1, snap(contact.y1 + rules.LI_5_LICON_ENCLOSURE_ONE_DIR)))
    if mcon:
        layout.paint("viali", contact)
    return contact


def end_cap(layout, w, gate, side):
    """Bare poly past the diffusion edge where a gate has no contact."""
    if side > 0:
        layout.paint("poly", Box(gate.x0, w, gate.x1, snap(w + rules.POLY_8_ENDCAP)))
    else:
        layout.paint("poly", Box(gate.x0, snap(-rules.POLY_8_ENDCAP), gate.x1, 0))


def first_bus_offset(model):
    """Diffusion edge to the nearest bus: the gate contact and its metal1."""
    return snap(gate_contact_gap(model) + rules.LICON_1_SIZE + rules.M1_5_MCON_ENCLOSURE_ONE_DIR + 0.1)


def bus_boxes(model, w, top, bottom, x0, x1):
    """Metal2 buses, nets in order outward from the row."""
    first = first_bus_offset(model)
    pitch = BUS_HEIGHT + BUS_SPACE
    buses = {}
    for index, net in enumerate(top):
        y0 = w + first + index * pitch
        buses[net] = Box(snap(x0), snap(y0), snap(x1), snap(y0 + BUS_HEIGHT))
    for index, net in enumerate(bottom):
        y1 = -first - index * pitch
        buses[net] = Box(snap(x0), snap(y1 - BUS_HEIGHT), snap(x1), snap(y1))
    return buses


def strap_row(layout, model, w, columns, gates, top, bottom, x0, x1):
    """Paint the buses from x0 to x1 and join every column and gate of a bussed net to its
    bus. A gate with no bus gets bare end caps; the caller ties it. Returns net -> bus."""
    if set(top) & set(bottom):
        raise ValueError(f"nets {sorted(set(top) & set(bottom))} have a bus on both sides")
    side_of = {net: +1 for net in top}
    side_of.update({net: -1 for net in bottom})
    buses = bus_boxes(model, w, top, bottom, x0, x1)
    for bus in buses.values():
        layout.paint("metal2", bus)

    def rise(x, y_from, net):
        bus = buses[net]
        half = RISER_WIDTH / 2
        if side_of[net] > 0:
            layout.paint("metal1", Box(snap(x - half), snap(y_from), snap(x + half), bus.y1))
        else:
            layout.paint("metal1", Box(snap(x - half), bus.y0, snap(x + half), snap(y_from)))
        middle = (bus.y0 + bus.y1) / 2
        layout.paint("via1", Box(snap(x - half), snap(middle - half), snap(x + half), snap(middle + half)))

    for column in columns:
        if column.net in side_of:
            contact = column.contact
            rise(column.x, contact.y1 if side_of[column.net] > 0 else contact.y0, column.net)
    for gate in gates:
        side = side_of.get(gate.net)
        if side is None:
            continue
        contact = gate_contact(layout, model, w, gate, side)
        end_cap(layout, w, gate, -side)
        enclosure = rules.M1_5_MCON_ENCLOSURE_ONE_DIR
        rise((gate.x0 + gate.x1) / 2, contact.y0 - enclosure if side > 0 else contact.y1 + enclosure, gate.net)
    return buses


def tie_gate(layout, model, w, gate, column, side=-1):
    """Tie a dummy gate to a neighbouring column on li1, through a gate contact."""
    contact = gate_contact(layout, model, w, gate, side, mcon=False)
    end_cap(layout, w, gate, -side)
    reach = rules.LI_5_LICON_ENCLOSURE_ONE_DIR
    near = column.contact
    layout.paint("locali", Box(snap(min(near.x0, contact.x0 - reach)), contact.y0,
                               snap(max(near.x1, contact.x1 + reach)), contact.y1))
    if side > 0:
        layout.paint("locali", Box(near.x0, near.y1, near.x1, contact.y1))
    else:
        layout.paint("locali", Box(near.x0, contact.y0, near.x1, near.y0))
    return contact
