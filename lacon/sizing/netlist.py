"""The op-amp's SPICE subcircuit, one instance a finger, typed out from the design record."""
import argparse
from contextlib import contextmanager
import sys
from pathlib import Path

from lacon import arguments
from lacon.draw.circuit import Circuit, Mos, Passive
from lacon.kit.paths import KitError
from lacon.primitives.array import Device as Unit, UnitArray
from lacon.primitives.capacitor import MimCapacitor
from lacon.primitives.mirror import Device, Mirror
from lacon.primitives.resistor import ResistorStrip
from lacon.primitives.pair import DiffPair
from lacon.sizing import design as records

NAME = "miller_ota"
PORTS = ["inp", "inn", "out", "ib", "vdd", "vss"]

# pair ports to op-amp nets: inp drives out1, so that out follows inp through M6
PAIR_NETS = {"inp": "inp", "inn": "inn", "outp": "out1", "outn": "x1", "tail": "tail", "vss": "vss"}

# the bottom plate on out, whose source is strong, keeps its substrate capacitance off mid
CC_NETS = {"top": "mid", "bottom": "out"}

@contextmanager
def _drawn(groups):
    """A size that a primitive refuses is a design the layout can't draw."""
    try:
        yield
    except ValueError as error:
        raise records.DesignError(f"[{groups}]: {error}") from None


def pair_of(design):
    group = design.pair
    with _drawn("pair"):
        return DiffPair(model=group.model, w=group.w, l=group.l, fingers=group.fingers,
                        placement="cc" if group.fingers % 4 == 0 else "ic")


def load_mirror(design):
    """M3 : M4, the diode on x1."""
    load = design.load
    with _drawn("load"):
        return Mirror(load.model, load.w, load.l, Device("M3", "x1", load.fingers), (Device("M4", "out1", load.fingers),))


def bias_mirror(design):
    """M8 : M5 : M7 in one row, so the three groups must share one unit finger."""
    groups = {"bias": design.bias, "tail": design.tail, "sink": design.sink}
    if len({(group.model, group.w, group.l) for group in groups.values()}) != 1:
        found = ", ".join(f"[{name}] {g.model} W {g.w:g} L {g.l:g}" for name, g in groups.items())
        raise records.DesignError(f"the bias mirror needs one unit finger for bias, tail and sink, found {found}")
    bias = design.bias
    with _drawn("bias, tail and sink"):
        return Mirror(bias.model, bias.w, bias.l, Device("M8", "ib", bias.fingers),
                      (Device("M5", "tail", design.tail.fingers), Device("M7", "out", design.sink.fingers)))


def cs_array(design):
    """M6 in one row: drain out, gate out1, source and body vdd."""
    cs = design.cs
    with _drawn("cs"):
        return UnitArray(cs.model, cs.w, cs.l, 1, cs.fingers, (Unit("M6", cs.fingers, "out", "out1"),))


def rz_strip(design):
    rz = design.rz
    try:
        return ResistorStrip(rz.w_um, rz.squares, rz.segments)
    except ValueError as error:
        raise records.DesignError(f"[rz]: {error}") from None


def devices(design):
    """Every transistor finger of the op-amp, taken from the primitives that draw it, with
    every dummy that shares a diffusion."""
    out = []
    for mos in pair_of(design).circuit().devices:
        out.append(Mos(f"P{mos.name}", mos.model, PAIR_NETS[mos.d], PAIR_NETS[mos.g],
                       PAIR_NETS[mos.s], PAIR_NETS[mos.b], mos.w, mos.l))
    for primitive in (load_mirror(design), cs_array(design), bias_mirror(design)):
        out.extend(primitive.circuit().devices)
    return out


def passives(design, rz_factor=1.0):
    """Each Rz segment and Cc unit. Rz runs from out1 to mid, and Cc from mid (top plate)
    to out, so that the bottom plate sits on the low-impedance node."""
    out = list(rz_strip(design).devices("out1", "mid", "vss", prefix="RZ", body_factor=rz_factor))
    try:
        cc = MimCapacitor(design.cc.unit_um, design.cc.units)
    except ValueError as error:
        raise records.DesignError(f"[cc]: {error}") from None
    for unit in cc.circuit().passives:
        pins = tuple((pin, CC_NETS[net]) for pin, net in unit.pins)
        out.append(Passive(f"C{unit.name}", unit.model, pins, unit.params))
    return out


def circuit(design, rz_factor=1.0):
    return Circuit(NAME, PORTS, devices(design), passives=passives(design, rz_factor))


def parasitic_lines(design):
    """The record's wiring capacitance, each net's total as one capacitor to vss."""
    return [f"CPAR_{net} {net} vss {value:g}f" for net, value in design.parasitics]


def subcircuit(design, rz_tempco=None):
    """The netlist that the benches simulate. The wiring capacitors are added here and never
    to circuit(), because the schematic that LVS compares must hold only drawn devices.

    ngspice leaves out the temperature coefficients of Rz's body, so at 125 C it simulates Rz
    about 22% above the kit's model. rz_tempco = (res corner, temperature) scales the body
    to the kit's value there, for the search's own runs."""
    factor = 1.0 if rz_tempco is None else rz_strip(design).body_tempco(*rz_tempco)
    lines = circuit(design, factor).spice().splitlines()
    return "\n".join(lines[:-1] + parasitic_lines(design) + lines[-1:]) + "\n"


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
