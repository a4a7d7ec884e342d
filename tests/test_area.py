import json
from dataclasses import replace
from pathlib import Path

import pytest

from lacon import cli
from lacon.blocks import area, miller_ota
from lacon.draw.magic import Box, Layout
from lacon.primitives.mirror import Device, Mirror, plain_row
from lacon.sizing import design, hand, netlist

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "miller_ota" / "design.toml"
WIDE = ROOT / "tests" / "cases" / "floorplan" / "wide.toml"
PRIMITIVES_REPORT = ROOT / "build" / "signoff" / "primitives" / "report.json"
LIMITS = ROOT / "signoff" / "miller_ota.limits.toml"
TESTED_CELL = "lacon_mirror_bias"


@pytest.fixture(scope="module")
def record():
    return design.load(RECORD)


@pytest.fixture(scope="module")
def found(record):
    return area.primitives(record)


def by_key(found, key):
    return next(primitive for primitive in found if primitive.key == key)


def box_cell(name, width, height):
    cell = Layout(name)
    cell.paint("metal1", Box(0, 0, width, height))
    return cell


# AGAINST THE SIGN-OFF
def test_bias_mirror_lies_within_the_implant_bound_of_the_signoff(found):
    assert PRIMITIVES_REPORT.is_file(), "run `make` first: no sign-off report of the primitives"
    signed = area.read_signed(ROOT / "build" / "signoff", found)[TESTED_CELL]
    bias = by_key(found, "bias")
    assert bias.test_cell == TESTED_CELL

    # Its p+ ring reaches every side, so the implant grows the box on all four.
    assert area.agrees(bias.ringed, bias.growth, signed)
    assert signed == pytest.approx(area.grown_um2(bias.ringed, bias.growth), abs=1e-3)
    assert signed > area.area_um2(bias.ringed) + 1.0


def test_agreement_fails_just_outside_either_end_of_the_bound():
    cell = box_cell("square", 10.0, 10.0)
    low, high = area.area_um2(cell), area.grown_um2(cell, 0.125)
    assert high == pytest.approx(10.25 ** 2)
    for inside in (low, (low + high) / 2, high):
        assert area.agrees(cell, 0.125, inside)
    for outside in (low - 0.01, high + 0.01):
        assert not area.agrees(cell, 0.125, outside)
    assert not area.agrees(cell, 0.0, low + 0.01)


# THE REPORT'S OWN FIGURES
def test_every_plain_row_is_no_larger_than_its_primitive(found):
    assert [primitive.key for primitive in found] == ["load", "m6", "pair", "bias", "rz", "cc"]
    # A plain row of MIM units is one long row, which is larger than a full grid, so only
    # the transistor rows, which lose their dummies and interleaving, must shrink.
    for primitive in found:
        if primitive.key in ("rz", "cc"):
            continue
        ringed, plain = primitive.ringed.bbox(), primitive.plain.bbox()
        assert plain.width <= ringed.width + 1e-6, primitive.key
        assert area.area_um2(primitive.plain) <= area.area_um2(primitive.ringed) + 1e-6, primitive.key
    assert area.area_um2(by_key(found, "rz").plain) == pytest.approx(area.area_um2(by_key(found, "rz").ringed))


def test_the_shared_ring_is_counted_once(record, found):
    result = area.figures(record, found, 10000.0)
    parts = miller_ota.cells(record)
    assert result.group == pytest.approx(area.area_um2(parts.pmos))
    assert result.group < result.group_apart
    others = sum(area.area_um2(getattr(parts, name)) for name in ("pair", "bias", "rz", "cc"))
    assert result.placed == pytest.approx(result.group + others)
    assert result.placed < result.opamp < result.limit
    assert result.plain < result.placed


def test_plain_pair_has_every_finger_and_no_dummy(record):
    pair = netlist.pair_of(record)
    plain = pair.plain()
    row = plain.uses[0].cell
    gates = [box for layer, box in row.paints if layer == "nfetlvt"]
    assert len(gates) == 2 * pair.fingers
    assert plain.name != row.name and not plain.name.startswith("lacon_diffpair")
    assert plain.bbox().height == pytest.approx(pair.ringed().bbox().height)


def test_plain_mirror_row_keeps_each_device_together():
    mirror = Mirror("nfet_01v8_lvt", 1, 2, Device("M8", "ib", 1),
                    (Device("M5", "tail", 2), Device("M7", "out", 7)))
    row = plain_row(mirror.devices, mirror.rail)
    assert None not in row.owners
    assert row.owners == ("M8",) + ("M5",) * 2 + ("M7",) * 7
    assert row.diffusion[0] == "ib" and row.diffusion[-1] == "out"
    for index, owner in enumerate(row.owners):
        drain = {device.name: device.net for device in mirror.devices}[owner]
        assert drain in row.diffusion[index:index + 2] and "vss" in row.diffusion[index:index + 2]


def test_plain_mirror_row_refuses_a_third_odd_count():
    devices = (Device("M1", "a", 1), Device("M2", "b", 3), Device("M3", "c", 5))
    with pytest.raises(ValueError, match="two ends"):
        plain_row(devices, "vss")


# PICTURES
@pytest.mark.parametrize("sizes, stacked", [
    (((40, 8), (20, 6)), True),         # the wide one first
    (((20, 6), (40, 8)), True),         # the wide one second
    (((2, 18), (3, 10)), False),        # tall ones, the taller first
    (((3, 10), (2, 18)), False),        # and second
])
def test_pair_of_cells_is_stacked_across_the_longer_side(sizes, stacked):
    first, second = (box_cell(name, *size) for name, size in zip(("a", "b"), sizes))
    top = area.beside("both", first, second)
    placed = {use.cell.name: use.cell.bbox().moved(use.x, use.y) for use in top.uses}
    a, b = placed["a"], placed["b"]
    if stacked:
        assert a.y0 >= b.y1 + area.PICTURE_GAP - 1e-6 and a.x0 == b.x0 == 0
    else:
        assert a.x1 + area.PICTURE_GAP - 1e-6 <= b.x0 and a.y0 == b.y0 == 0


# AREA ESTIMATE
@pytest.mark.parametrize("path", [RECORD, WIDE])
def test_estimate_lies_within_a_tenth_of_the_drawn_box(path):
    record = design.load(path)
    drawn = area.area_um2(miller_ota.layout(record))
    assert abs(hand.area_estimate_um2(record) / drawn - 1) <= 0.10


def test_estimate_follows_the_widest_band(record):
    # the pair's band is the widest, so more pair fingers widen the box and more bias ones don't
    wider = replace(record, pair=replace(record.pair, fingers=2 * record.pair.fingers))
    assert hand.area_estimate_um2(wider) > hand.area_estimate_um2(record) * 1.2
    longer_bias = replace(record, sink=replace(record.sink, fingers=record.sink.fingers + 1))
    assert hand.area_estimate_um2(longer_bias) == pytest.approx(hand.area_estimate_um2(record))


# MISSING OR GARBLED INPUTS
def signoff_folder(tmp_path, found, drop=None, value=None):
    """Sign-off reports that give every cell its drawn area, with one figure dropped or replaced."""
    folder = tmp_path / "signoff"
    opamp = area.area_um2(miller_ota.layout(design.load(RECORD)))
    figures = {"miller_ota": {f"{netlist.NAME}.area_um2": opamp},
               "primitives": {f"{p.test_cell}.area_um2": area.area_um2(p.ringed) for p in found if p.test_cell}}
    for config, values in figures.items():
        if drop in values:
            del values[drop]
        if value is not None and TESTED_CELL + ".area_um2" in values:
            values[TESTED_CELL + ".area_um2"] = value
        (folder / config).mkdir(parents=True)
        (folder / config / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": values}))
    return folder


def test_whole_command_writes_the_report_and_its_pictures(tmp_path, found, monkeypatch):
    monkeypatch.chdir(ROOT)
    folder = signoff_folder(tmp_path, found)
    doc = tmp_path / "doc"
    argv = ["--signoff", str(folder), "--out", str(tmp_path / "area"), "--doc", str(doc)]
    assert area.main(argv) == 0
    text = (doc / "area_report.rst").read_text()
    assert text.startswith(f".. written by `{area.COMMAND}`")
    for primitive in found:
        picture = doc / f"area_{primitive.key}.png"
        assert f".. figure:: {picture.name}" in text
        assert f"written by {area.COMMAND}".encode() in picture.read_bytes()[:200]
        assert (tmp_path / "area" / "gds" / f"lacon_area_{primitive.key}.gds").is_file()
    assert "**no**" not in text


@pytest.mark.parametrize("case, words", [
    ("missing", "cannot read report"),
    ("empty", "the report is empty"),
    ("garbled", "not JSON"),
    ("no_figures", "has no figures"),
    ("no_cell", f"no {TESTED_CELL}.area_um2"),
    ("text", "not a positive number"),
    ("negative", "not a positive number"),
])
def test_unreadable_signoff_report_is_named_and_nothing_is_written(tmp_path, found, capsys, case, words):
    folder = signoff_folder(tmp_path, found, drop=TESTED_CELL + ".area_um2" if case == "no_cell" else None,
                            value={"text": "198.7", "negative": -1.0}.get(case))
    report = folder / "primitives" / "report.json"
    if case == "missing":
        report.unlink()
    elif case == "empty":
        report.write_text("")
    elif case == "garbled":
        report.write_text('{"figures": {')
    elif case == "no_figures":
        report.write_text(json.dumps({"verdict": "PASS"}))
    doc = tmp_path / "doc"
    assert area.main(["--record", str(RECORD), "--limits", str(LIMITS), "--signoff", str(folder),
                      "--out", str(tmp_path / "area"), "--doc", str(doc)]) == 1
    line = capsys.readouterr().err.strip().splitlines()[-1]
    assert line.startswith("lacon area: ") and str(report) in line and words in line
    assert not doc.exists()


@pytest.mark.parametrize("text, words", [(None, "cannot read"), ("", "is empty"), ("[pair\n", "design.toml")])
def test_missing_or_garbled_record_is_named(tmp_path, capsys, text, words):
    path = tmp_path / "design.toml"
    if text is not None:
        path.write_text(text)
    assert area.main(["--record", str(path), "--limits", str(LIMITS), "--doc", str(tmp_path / "doc")]) == 1
    line = capsys.readouterr().err.strip().splitlines()[-1]
    assert str(path) in line and words in line
    assert not (tmp_path / "doc").exists()


def test_limits_without_an_area_row_are_refused(tmp_path, capsys):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace('name = "area"', 'name = "footprint"'))
    assert area.main(["--record", str(RECORD), "--limits", str(limits), "--doc", str(tmp_path / "doc")]) == 1
    assert "no area row" in capsys.readouterr().err


def test_command_is_in_the_table():
    assert cli.COMMANDS["area"] == "lacon.blocks.area"
