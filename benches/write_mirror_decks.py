#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import write_oppoint  # noqa: E402
from lacon.sizing import netlist  # noqa: E402
from lacon.kit.paths import KitError  # noqa: E402
from lacon.sizing import design as records  # noqa: E402

# bench, test cell, mirror, what it is
BENCHES = [("mirror_bias", "lacon_mirror_bias", netlist.bias_mirror, "the bias mirror M8 : M5 : M7"),
           ("mirror_load", "lacon_mirror_load", netlist.load_mirror, "the load mirror M3 : M4")]


def reference_ua(mirror, design, devices):
    """The reference current of the mirror in the op-amp: ib into the bias diode, and the
    load diode's share of the tail current."""
    if mirror.reference.name == "M8":
        return design.ib_ua
    return devices[mirror.reference.name]["id_ua"] * mirror.reference.count


def deck(cell, mirror, what, design, nodes, devices, sources):
    rail = "0" if mirror.rail == "vss" else "vdd"
    pins = " ".join(rail if port == mirror.rail else port for port in mirror.ports)
    iref = reference_ua(mirror, design, devices)
    gate = mirror.gate
    lines = [f"* {cell}: output currents of {what} against their ratios times the reference",
             f"* written by benches/write_mirror_decks.py from {sources}, so edit the template there and rerun it",
             f"xdut {pins} {cell}", "",
             "* reference current, and each output held at its voltage in the op-amp at tt",
             "vsupply vdd 0 {vdd}"]
    if mirror.rail == "vss":
        lines.append(f"iref vdd {gate} {iref:.6g}u")
    else:
        lines.append(f"iref {gate} 0 {iref:.6g}u")
    for output in mirror.outputs:
        level = nodes[output.net]
        if mirror.rail == "vss":
            lines.append(f"vhold_{output.net} {output.net} 0 {level:.4f}")
        else:
            lines.append(f"vhold_{output.net} vdd {output.net} {write_oppoint.VDD - level:.4f}")

    # Each hold source sinks or sources exactly its output's current, which flows out of
    # its positive node, so the current is -i().
    lines += ["", ".control", "op"]
    if mirror.rail == "vss":
        lines.append(f"let diode_v = v({gate})")
    else:
        lines.append(f"let diode_v = v(vdd) - v({gate})")
    printed = ["diode_v"]
    for output in mirror.outputs:
        ratio = output.count / mirror.reference.count
        lines.append(f"let {output.net}_ratio = -i(vhold_{output.net}) / {iref:.6g}u")
        lines.append(f"let {output.net}_error_pct = 100 * ({output.net}_ratio / {ratio:.6g} - 1)")
        printed += [f"{output.net}_ratio", f"{output.net}_error_pct"]
    lines += [f"print {' '.join(printed)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def decks(design, nodes, devices, sources):
    return {bench: deck(cell, build(design), what, design, nodes, devices, sources)
            for bench, cell, build, what in BENCHES}


def relative(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/write_mirror_decks.py")
    parser.add_argument("design", help="design record, designs/miller_ota/design.toml")
    parser.add_argument("--oppoint", default=str(write_oppoint.OPPOINT),
                        help="the op-amp's operating point (default: designs/miller_ota/oppoint.toml)")
    parser.add_argument("--out", default=str(ROOT / "benches"), help="folder of the decks (default: benches/)")
    args = parser.parse_args(argv)
    try:
        design = records.load(args.design)
        nodes, devices = write_oppoint.read(args.oppoint, design)
        sources = f"{relative(args.design)} and {relative(args.oppoint)}"
        texts = decks(design, nodes, devices, sources)
    except (records.DesignError, write_oppoint.OppointError, KitError, ValueError) as error:
        print(f"write_mirror_decks: {error}", file=sys.stderr)
        return 1
    folder = Path(args.out)
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in texts.items():
        (folder / f"{name}.sp").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
