"""The op-amp's SPICE subcircuit, one instance a finger, typed out from the design record."""
import argparse
import sys
from pathlib import Path

from lacon import arguments
from lacon.draw.circuit import Circuit, Mos, Passive
from lacon.kit.paths import KitError
from lacon.primitives.pair import DiffPair
from lacon.sizing import design as records

NAME = "miller_ota"
PORTS = ["inp", "inn", "out", "ib", "vdd", "vss"]

# pair ports to op-amp nets: inp drives out1, so that out follows inp through M6
PAIR_NETS = {"inp": "inp", "inn": "inn", "outp": "out1", "outn": "x1", "tail": "tail", "vss": "vss"}

# group, device name, drain, gate, source, bulk
GROUP_NETS = [
    ("load", "M3", "x1", "x1", "vdd", "vdd"),
    ("load", "M4", "out1", "x1", "vdd", "vdd"),
    ("tail", "M5", "tail", "ib", "vss", "vss"),
    ("cs", "M6", "out", "out1", "vdd", "vdd"),
    ("sink", "M7", "out", "ib", "vss", "vss"),
    ("bias", "M8", "ib", "ib", "vss", "vss"),
]


def pair_of(design):
    group = design.pair
    return DiffPair(model=group.model, w=group.w, l=group.l, fingers=group.fingers,
                    placement="cc" if group.fingers % 4 == 0 else "ic")


def devices(design):
    """Every transistor finger of the op-amp, the pair's dummies included."""
    out = []
    for mos in pair_of(design).circuit().devices:
        out.append(Mos(f"P{mos.name}", mos.model, PAIR_NETS[mos.d], PAIR_NETS[mos.g],
                       PAIR_NETS[mos.s], PAIR_NETS[mos.b], mos.w, mos.l))
    for group_name, name, d, g, s, b in GROUP_NETS:
        group = getattr(design, group_name)
        for index in range(1, group.fingers + 1):
            out.append(Mos(f"{name}_{index}", group.model, d, g, s, b, group.w, group.l))
    return out


def passives(design):
    """Each Rz segment and Cc unit. Rz runs from out1 to mid, and Cc from mid (top plate)
    to out, so that the bottom plate sits on the low-impedance node."""
    out = []
    rz = design.rz
    model = "res_xhigh_po_" + f"{rz.w_um:.2f}".replace(".", "p")
    for index in range(1, rz.segments + 1):
        left = "out1" if index == 1 else f"rz{index - 1}"
        right = "mid" if index == rz.segments else f"rz{index}"
        out.append(Passive(f"RZ{index}", model, (("M", left), ("P", right), ("B", "vss")),
                           (("L", rz.segment_l), ("mult", 1))))
    side = design.cc.unit_um
    for index in range(1, design.cc.units + 1):
        out.append(Passive(f"CC{index}", "cap_mim_m3_1", (("c0", "mid"), ("c1", "out")),
                           (("W", side), ("L", side), ("MF", 1))))
    return out


def circuit(design):
    return Circuit(NAME, PORTS, devices(design), passives=passives(design))


def subcircuit(design):
    return circuit(design).spice()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lacon netlist")
    parser.add_argument("design", help="design record, designs/miller_ota/design.toml")
    parser.add_argument("-o", "--output", type=arguments.output_file, help="file to write (default: standard output)")
    args = parser.parse_args(argv)
    try:
        text = subcircuit(records.load(args.design))
    except (records.DesignError, KitError) as error:
        print(f"lacon netlist: {error}", file=sys.stderr)
        return 1
    if args.output:
        try:
            Path(args.output).parent.mkdir(parents=True, exist_ok=True)
            Path(args.output).write_text(text)
        except OSError as error:
            print(f"lacon netlist: cannot write {args.output}: {error.strerror or error}", file=sys.stderr)
            return 1
    else:
        sys.stdout.write(text)
    return 0
