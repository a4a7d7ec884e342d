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
