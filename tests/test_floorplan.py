import json
import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from lacon.blocks import build, miller_ota
from lacon.draw.magic import Box
from lacon.sizing import design, netlist

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "miller_ota" / "design.toml"
WIDE = ROOT / "tests" / "cases" / "floorplan" / "wide.toml"
WIDE_DRC = "tests/cases/floorplan/wide_drc.toml"
KEEP_OUT = 1.34                 # capm.11, unrelated metal3 to a MIM unit


@pytest.fixture(scope="module")
def chosen():
    return miller_ota.floorplan(design.load(RECORD))


def flat(cell, dx=0.0, dy=0.0):
    """Every painted (layer, box) of a cell and its children, in the top cell's frame."""
    for layer, box in cell.paints:
        yield layer, box.moved(dx, dy)
    for use in cell.uses:
        yield from flat(use.cell, dx + use.x, dy + use.y)


def gap(a, b):
    dx = max(a.x0 - b.x1, b.x0 - a.x1, 0)
    dy = max(a.y0 - b.y1, b.y0 - a.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


# PORTS
EXPECTED_SIDE = {"inp": "left", "inn": "left", "ib": "left", "out": "right", "vdd": "top", "vss": "bottom"}


def test_every_port_is_labelled_on_its_side_of_the_boundary(chosen):
    top, _ = chosen
    outline = top.bbox()
    labels = {net: (layer, box) for net, layer, box in top.labels}
    assert set(labels) == set(EXPECTED_SIDE)
    for net, side in EXPECTED_SIDE.items():
        layer, box = labels[net]
        assert layer.startswith("metal"), net
        assert {"left": box.x0 <= outline.x0 + 1e-6, "right": box.x1 >= outline.x1 - 1e-6,
                "top": box.y1 >= outline.y1 - 1e-6, "bottom": box.y0 <= outline.y0 + 1e-6}[side], (net, box, outline)


def test_inputs_run_the_same_length(chosen):
    _, router = chosen
    lengths = {net: sum(box.width for wire_net, layer, box in router.wires if wire_net == net and layer == "metal2")
               for net in ("inp", "inn")}
    assert lengths["inp"] == pytest.approx(lengths["inn"], abs=1e-6)


# CAPACITOR KEEP-OUT
def _units(top):
    return [box for layer, box in flat(top) if layer == "mimcap"]


def test_no_unrelated_metal3_near_the_capacitor(chosen):
    top, router = chosen
    units = _units(top)
    assert len(units) == design.load(RECORD).cc.units
    metal3 = [(net, box) for net, layer, box in router.wires if layer == "metal3"]
    assert metal3
    for net, box in metal3:
        if net == "out":            # the bottom plate's own net
            continue
        assert min(gap(box, unit) for unit in units) >= KEEP_OUT - 1e-6, (net, box)


def test_keep_out_check_sees_a_track_moved_next_to_a_unit(chosen):
    top, router = chosen
    unit = _units(top)[0]
    near = Box(unit.x0 - 1.0, unit.y0, unit.x0 - 0.6, unit.y1)
    assert min(gap(near, other) for other in _units(top)) < KEEP_OUT


# GROWTH
def test_more_fingers_give_wider_bands():
    small = miller_ota.cells(design.load(RECORD))
    wide = miller_ota.cells(design.load(WIDE))
    for name in ("pmos", "pair"):
        assert getattr(wide, name).bbox().width > getattr(small, name).bbox().width + 1.0, name


def test_wider_record_passes_drc(tmp_path):
    out = ROOT / "build" / "floorplan_wide"
    shutil.rmtree(out, ignore_errors=True)
    record = design.load(WIDE)
    build.build_layout(miller_ota.NAME, miller_ota.layout(record), out)
    build.build_netlist(miller_ota.NAME, netlist.circuit(record), out)
    result = subprocess.run(["signoff", "run", WIDE_DRC, "--only", "drc,lvs"], cwd=ROOT,
                            capture_output=True, text=True, timeout=900)
    assert "PASS  drc" in result.stdout, result.stdout[-3000:]
    assert "PASS  lvs" in result.stdout, result.stdout[-3000:]
    report = json.loads((ROOT / "build" / "signoff" / "floorplan_wide" / "report.json").read_text())
    area = report["figures"]["miller_ota.area_um2"]
    outline = miller_ota.layout(record).bbox()
    # our outline against the sign-off's bounding box of the same GDS
    assert outline.width * outline.height == pytest.approx(area, rel=0.02)


# REFUSED RECORDS
def test_record_without_a_group_is_refused(tmp_path):
    text = RECORD.read_text()
    start = text.index("[cs]")
    end = text.index("[sink]")
    broken = tmp_path / "design.toml"
    broken.write_text(text[:start] + text[end:])
    with pytest.raises(design.DesignError, match="cs"):
        miller_ota.layout(design.load(broken))


def test_bias_mirror_of_two_unit_sizes_is_refused():
    record = design.load(RECORD)
    record = replace(record, sink=replace(record.sink, l=4))
    with pytest.raises(design.DesignError, match="one unit finger"):
        miller_ota.cells(record)


def test_capacitor_taller_than_the_bands_raises_the_top():
    record = design.load(RECORD)
    top, _ = miller_ota.floorplan(replace(record, cc=replace(record.cc, units=20)))
    outline = top.bbox()
    vdd = next(box for net, layer, box in top.labels if net == "vdd")
    assert outline.height > miller_ota.layout(record).bbox().height + 10
    assert vdd.y1 >= outline.y1 - 1e-6


def test_strip_too_long_for_the_top_plate_is_refused():
    record = design.load(RECORD)
    record = replace(record, rz=replace(record.rz, squares=40))
    with pytest.raises(miller_ota.FloorplanError, match="Rz reaches below"):
        miller_ota.layout(record)
