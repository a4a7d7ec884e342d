import argparse
import struct
import sys
import zlib
from dataclasses import dataclass
from pathlib import Path

import klayout.lay as lay

from lacon import arguments
from lacon.blocks import build, miller_ota
from lacon.checks.pelgrom import read_report
from lacon.draw import rules
from lacon.draw.magic import Layout
from lacon.draw.rules import snap
from lacon.kit import paths
from lacon.primitives.capacitor import MimCapacitor
from lacon.sizing import design as records
from lacon.sizing import hand, netlist

COMMAND = "python3 -m lacon area"
RECORD = Path("designs/miller_ota/design.toml")
HAND_RECORD = "designs/miller_ota/hand.toml"
SEARCH_RECORD = "doc/search_record.rst"
OLD_ESTIMATE = 2390             # um2, the search record's figure for the chosen record

# Layers that Magic generates in the GDS past a primitive's drawn outline: the p+ implant
# around a p+ tap (psd.5a) and the resistor mark around an xhigh_po strip (rpm.3). An n-well
# is drawn past its own implant, and a MIM cell's outline is its keep-out.
RING_GROWTH = rules.PSDM_5A_DIFF_ENCLOSURE
STRIP_GROWTH = 0.2

# PICTURES
PICTURE_GAP = 3.0               # ringed cell to plain cell, um
PIXELS_PER_UM = 12
MOST_PIXELS = 900               # the longer side of a picture


class AreaError(RuntimeError):
    pass


@dataclass
class Primitive:
    key: str
    title: str
    devices: str
    ringed: Layout              # as the floorplan draws it, ringed alone
    plain: Layout               # one plain row of the same devices in the same ring
    growth: float = RING_GROWTH  # generated layers past the outline, at most
    test_cell: str = ""         # the primitives sign-off's cell that places the same ringed cell


def area_um2(cell):
    box = cell.bbox()
    return box.width * box.height


def size_um(cell):
    box = cell.bbox()
    return f"{box.width:.2f} x {box.height:.2f}"


def _group(group):
    return f"{group.model} W {group.w:g} L {group.l:g}"


# PRIMITIVES
def primitives(design):
    """Every primitive of the op-amp, ringed as the floorplan places it, beside its plain row.
    The load mirror and M6 share one ring in the op-amp, so each is given ringed alone here."""
    parts = miller_ota.cells(design)
    load, cs, bias = netlist.load_mirror(design), netlist.cs_array(design), netlist.bias_mirror(design)
    pair, rz = netlist.pair_of(design), netlist.rz_strip(design)
    cc = MimCapacitor(design.cc.unit_um, design.cc.units)
    return [
        Primitive("load", "Load mirror", f"M3 : M4, {design.load.fingers} : {design.load.fingers} fingers, "
                  f"{_group(design.load)}", load.ringed(), load.plain(), test_cell="lacon_mirror_load"),
        Primitive("m6", "M6", f"{design.cs.fingers} fingers, {_group(design.cs)}",
                  cs.ringed(), cs.plain(), test_cell="lacon_array_m6"),
        Primitive("pair", "Input pair", f"M1, M2, {design.pair.fingers} fingers a side, {_group(design.pair)}",
                  parts.pair, pair.plain()),
        Primitive("bias", "Bias mirror", f"M8 : M5 : M7, {design.bias.fingers} : {design.tail.fingers} : "
                  f"{design.sink.fingers} fingers, {_group(design.bias)}", parts.bias, bias.plain(),
                  test_cell="lacon_mirror_bias"),
        Primitive("rz", "Rz", f"{rz.segments} xhigh_po segment{'s' if rz.segments > 1 else ''}, "
                  f"W {rz.w:g}, {design.rz.squares:g} squares", parts.rz, rz.plain(), STRIP_GROWTH),
        Primitive("cc", "Cc", f"{cc.units} MIM units of {cc.unit:g} um", parts.cc, cc.plain(), 0.0,
                  test_cell="lacon_cap_cc"),
    ]


@dataclass
class Figures:
    opamp: float                # drawn bounding box
    group: float                # load mirror and M6 in their one ring
    group_apart: float          # the same two, each ringed alone
    placed: float               # primitives as placed, the group once
    plain: float                # every plain row
    limit: float                # the area row
    estimate: float             # the search's estimate of the record


def figures(design, found, limit):
    by_key = {primitive.key: primitive for primitive in found}
    group = area_um2(miller_ota.cells(design).pmos)
    apart = area_um2(by_key["load"].ringed) + area_um2(by_key["m6"].ringed)
    rest = sum(area_um2(primitive.ringed) for primitive in found if primitive.key not in ("load", "m6"))
    return Figures(opamp=area_um2(miller_ota.layout(design)), group=group, group_apart=apart,
                   placed=group + rest, plain=sum(area_um2(primitive.plain) for primitive in found),
                   limit=limit, estimate=hand.area_estimate_um2(design))


# SIGN-OFF
def grown_um2(cell, growth):
    box = cell.bbox()
    return (box.width + 2 * growth) * (box.height + 2 * growth)


def agrees(cell, growth, signed, tolerance=1e-3):
    """True when the sign-off's figure lies between the drawn box and that box grown on
    every side by the generated layers."""
    return area_um2(cell) - tolerance <= signed <= grown_um2(cell, growth) + tolerance


def signed_area(report, path, cell):
    """CELL.area_um2 of a sign-off report, which must be a positive number."""
    if not isinstance(report, dict) or not isinstance(report.get("figures"), dict):
        raise AreaError(f"{path}: the report has no figures")
    value = report["figures"].get(f"{cell}.area_um2")
    if value is None:
        raise AreaError(f"{path}: the report has no {cell}.area_um2, so its LVS was not run")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0:
        raise AreaError(f"{path}: {cell}.area_um2 is {value!r}, not a positive number")
    return float(value)


def read_signed(folder, found):
    """{cell: sign-off area} of the op-amp and of each primitive's test cell."""
    wanted = {"miller_ota": [netlist.NAME], "primitives": [p.test_cell for p in found if p.test_cell]}
    out = {}
    for config, cells in wanted.items():
        path = Path(folder) / config / "report.json"
        try:
            report = read_report(path)
        except ValueError as error:
            raise AreaError(str(error)) from None
        for cell in cells:
            out[cell] = signed_area(report, path, cell)
    return out


# PICTURES
def beside(name, first, second, gap=PICTURE_GAP):
    """Both cells in one, `first` above `second` when the larger of them is wider than tall,
    and to its left otherwise."""
    a, b = first.bbox(), second.bbox()
    wide = max(a.width, b.width) >= max(a.height, b.height)
    top = Layout(name)
    if wide:
        top.place(first, "xringed", -a.x0, snap(b.height + gap - a.y0))
        top.place(second, "xplain", -b.x0, -b.y0)
    else:
        top.place(first, "xringed", -a.x0, -a.y0)
        top.place(second, "xplain", snap(a.width + gap - b.x0), -b.y0)
    return top


def render(gds, png, note):
    """A PNG of the GDS with the kit's colours, no larger than MOST_PIXELS a side."""
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(paths.path("libs.tech", "klayout", "tech", f"{paths.NAME}.lyp")))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    scale = min(PIXELS_PER_UM, MOST_PIXELS / max(box.width(), box.height()))
    view.save_image(str(png), int(box.width() * scale) + 20, int(box.height() * scale) + 20)
    _add_text(png, "Comment", note)


def _add_text(png, key, text):
    """A tEXt chunk after the header, so that the picture says what wrote it."""
    data = Path(png).read_bytes()
    if data[12:16] != b"IHDR":
        raise AreaError(f"{png}: KLayout wrote no PNG header")
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header = 8 + 25                 # signature and IHDR chunk
    Path(png).write_bytes(data[:header] + chunk + data[header:])


def draw(found, out, doc):
    """GDS of each primitive beside its plain row, drawn with Magic below out, and its
    picture in doc. Returns {key: picture file name}."""
    pictures = {}
    for primitive in found:
        name = f"lacon_area_{primitive.key}"
        gds = build.build_layout(name, beside(name, primitive.ringed, primitive.plain), Path(out))
        png = Path(doc) / f"area_{primitive.key}.png"
        render(gds, png, f"written by {COMMAND}")
        pictures[primitive.key] = png.name
    return pictures


# REPORT
def _table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def _percent(part, whole):
    return f"{100 * part / whole:.0f}%"


def write(design, record, signoff, found, result, signed, pictures):
    by_key = {primitive.key: primitive for primitive in found}
    placement = "common centroid" if netlist.pair_of(design).placement == "cc" else "interdigitated"
    lines = [f".. written by `{COMMAND}` from {record} and the sign-off reports in {signoff}", "",
             "Area against plain rows", "=======================", "",
             f"The op-amp is drawn from six primitives: the input pair ({placement}), the load and bias "
             "mirrors interleaved about their centres, M6, Rz and Cc. Every transistor row has a dummy "
             "at each end, and every transistor group lies in a guard ring (the load mirror and M6 share "
             "one). We set each primitive beside a plain row of the same devices, drawn by the same "
             "code: one row, each device's fingers together, no dummies, in the same kind of ring. The "
             "difference is what matching costs in area.", "",
             "Every figure is a drawn bounding box, as the floorplan sees it, in um and um2. Rz and Cc "
             "carry no ring in the op-amp. Rz's plain row is the strip itself, and Cc's is its units "
             "in one row on one plate.", "",
             "Primitives", "----------", ""]
    rows = []
    for primitive in found:
        ringed, plain = area_um2(primitive.ringed), area_um2(primitive.plain)
        rows.append([primitive.title, primitive.devices, size_um(primitive.ringed), f"{ringed:.1f}",
                     size_um(primitive.plain), f"{plain:.1f}", f"{plain / ringed:.2f}"])
    lines += _table(["Primitive", "Devices", "Drawn (um)", "Area (um2)", "Plain row (um)", "Area (um2)",
                     "Plain / drawn"], rows, [12, 30, 14, 9, 14, 9, 9])

    saved = result.group_apart - result.group
    rows_cc, columns_cc = MimCapacitor(design.cc.unit_um, design.cc.units).shape
    empty = rows_cc * columns_cc - design.cc.units
    if empty:
        lines += [f"Cc is drawn as {rows_cc} rows of {columns_cc} units, which leaves "
                  f"{empty} place{'s' if empty > 1 else ''} empty. Its plain row has none.", ""]
    lines += ["The load mirror and M6 share one n-well and one n+ ring in the op-amp. The table gives "
              "each of them ringed alone. Placed together they measure "
              f"{size_um(miller_ota.cells(design).pmos)} um ({result.group:.1f} um2), which is "
              f"{saved:.1f} um2 less than the two ringed apart, because the rows sit "
              f"{miller_ota.GROUP_GAP:g} um apart inside one ring. The sums below count the group once, "
              "as placed.", "",
              "Op-amp", "------", ""]
    lines += _table(["Figure", "Area (um2)", "Of the op-amp"], [
        ["Op-amp, drawn bounding box", f"{result.opamp:.1f}", "100%"],
        ["Primitives as placed", f"{result.placed:.1f}", _percent(result.placed, result.opamp)],
        ["Plain rows", f"{result.plain:.1f}", _percent(result.plain, result.opamp)],
        ["Area row (max)", f"{result.limit:.0f}", _percent(result.limit, result.opamp)],
    ], [40, 15, 15])
    lines += [f"The op-amp takes {_percent(result.opamp, result.limit)} of the area row. "
              f"Its primitives fill {_percent(result.placed, result.opamp)} of its box, and the rest "
              "is the metal3 tracks at both sides, the gaps between the three bands, the bands' "
              "unequal widths and the space beside Rz and under Cc. Plain rows, with the load mirror "
              "and M6 in a ring each, would save "
              f"{result.placed - result.plain:.0f} um2 of primitive area "
              f"({_percent(result.placed - result.plain, result.placed)}), before the floorplan "
              "takes its share.", "",
              "Sign-off", "--------", "",
              "The sign-off's ``CELL.area_um2`` is the bounding box of the cell's GDS, which also holds "
              "the layers that Magic generates. Two of them reach past the drawn outline: the p+ "
              f"implant by {RING_GROWTH:g} um around a p+ tap (psd.5a) and the resistor mark by "
              f"{STRIP_GROWTH:g} um around an xhigh_po strip (rpm.3). An n-well is drawn past its own "
              "implant. Our figure must therefore lie at or below the sign-off's, and the sign-off's at "
              "or below our box grown on every side by the larger of the two that the cell holds "
              "(the bound below). The primitives' test cells place the same ringed cell and label its "
              "ports inside the outline.", ""]
    rows = []
    cells = [(netlist.NAME, "op-amp", miller_ota.layout(design), max(p.growth for p in found))]
    cells += [(p.test_cell, p.title, p.ringed, p.growth) for p in found if p.test_cell]
    for cell, title, drawn, growth in cells:
        ours, theirs = area_um2(drawn), signed[cell]
        rows.append([f"``{cell}`` ({title})", f"{ours:.2f}", f"{theirs:.2f}", f"{round(theirs - ours, 2) + 0.0:+.2f}",
                     f"{grown_um2(drawn, growth) - ours:.2f}", "yes" if agrees(drawn, growth, theirs) else "**no**"])
    lines += _table(["Cell", "Ours (um2)", "Sign-off (um2)", "Difference", "Bound", "Within"],
                    rows, [30, 12, 12, 12, 12, 8])

    error = result.estimate / result.opamp - 1
    lines += ["Area estimate", "-------------", "",
              "The hand pass and the search rank their candidates by ``hand.area_estimate_um2``, which "
              f"gives {result.estimate:.0f} um2 for this record, {100 * abs(error):.1f}% "
              f"{'under' if error < 0 else 'over'} the drawn box. The estimate builds the floorplan's "
              "box from the record: each band's width from its gate count and pitch, its height from "
              "the finger width, and Rz and Cc beside the bands.", "",
              f"``{HAND_RECORD}`` and the first section of ``{SEARCH_RECORD}`` (from the hand pass) "
              f"were written with the earlier estimate (gate area over a fill of 0.2, plus 1.3 times the "
              f"MIM area), which gave {OLD_ESTIMATE} um2 for this record, "
              f"{100 * (1 - OLD_ESTIMATE / result.opamp):.1f}% under the drawn box. Neither was run again "
              "with the new estimate. The second section of the search record (from this record) was "
              "written with it.", "",
              "Pictures", "--------", "",
              "Each picture shows the primitive as drawn (top or left) and its plain row "
              "(below or right), drawn by Magic into ``build/area/`` and rendered by KLayout.", ""]
    for primitive in found:
        lines += [f".. figure:: {pictures[primitive.key]}", f"   :alt: {primitive.title}, drawn and plain", "",
                  f"   {primitive.title}: {size_um(by_key[primitive.key].ringed)} um drawn, "
                  f"{size_um(by_key[primitive.key].plain)} um plain.", ""]
    return "\n".join(lines).rstrip() + "\n"


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="lacon area")
    parser.add_argument("--record", default=str(RECORD), help="design record of the op-amp")
    parser.add_argument("--signoff", default="build/signoff",
                        help="folder of the sign-off runs of miller_ota and primitives")
    parser.add_argument("--limits", default=str(hand.LIMITS), help="locked limits with the area row")
    parser.add_argument("--out", type=arguments.output_folder, default="build/area",
                        help="folder of the GDS files drawn for the pictures")
    parser.add_argument("--doc", type=arguments.output_folder, default="doc")
    args = parser.parse_args(argv)
    try:
        design = records.load(args.record)
        rows = hand.limits(args.limits)
        if "area" not in rows or not isinstance(rows["area"].get("max"), (int, float)):
            raise AreaError(f"{args.limits}: no area row with a max")
        found = primitives(design)
        signed = read_signed(args.signoff, found)
        result = figures(design, found, float(rows["area"]["max"]))
        Path(args.doc).mkdir(parents=True, exist_ok=True)
        pictures = draw(found, args.out, args.doc)
        report = Path(args.doc) / "area_report.rst"
        report.write_text(write(design, args.record, args.signoff, found, result, signed, pictures))
    except (AreaError, records.DesignError, hand.HandError, build.BuildError, miller_ota.FloorplanError,
            paths.KitError) as error:
        print(f"lacon area: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"lacon area: {error}", file=sys.stderr)
        return 1
    print(f"wrote {report} and {len(pictures)} pictures")
    return 0
