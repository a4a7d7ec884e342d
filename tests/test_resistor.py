import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lacon.kit import paths
from lacon.kit.paths import KitError
from lacon.primitives import resistor
from lacon.primitives.resistor import EXTRACTED_GROWTH, HEAD_LENGTH, ResistorStrip
from lacon.sizing import design, netlist

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"


def boxes(cell, layer):
    return [box for name, box in cell.paints if name == layer]


@pytest.fixture
def fresh_kit_reads():
    resistor.xhigh_model.cache_clear()
    resistor.res_corner.cache_clear()
    yield
    resistor.xhigh_model.cache_clear()
    resistor.res_corner.cache_clear()


# DRAWN LENGTH
def test_body_is_drawn_short_by_what_magic_adds():
    strip = ResistorStrip(1.41, 9.5, 1)
    assert strip.segment_l == 13.395
    assert strip.drawn_length == pytest.approx(13.235, abs=1e-9)
    (body,) = boxes(strip.layout(), resistor.BODY_LAYER)
    assert body.height == pytest.approx(13.235, abs=1e-9)
    assert body.width == pytest.approx(1.41, abs=1e-9)


def test_every_kit_width_extracts_with_the_same_growth():
    tech = paths.path("libs.tech", "magic", f"{paths.NAME}.tech").read_text()
    found = re.findall(r"device\s+rsubcircuit\s+sky130_fd_pr__res_xhigh_po_(\w+)\s+uhrpoly\s*\\?\s*"
                       r"xpc\s.*?l=l\+([0-9.]+)", tech)
    assert len(found) == 5
    assert {float(growth) for _, growth in found} == {EXTRACTED_GROWTH}


def test_extracted_length_equals_the_record():
    text = (FIXTURES / "lacon_res_rz.extracted.spice").read_text()
    lengths = [float(value) for value in re.findall(r"res_xhigh_po_1p41 l=([0-9.]+)", text)]
    assert lengths == [ResistorStrip(1.41, 9.5, 1).segment_l]


def test_segments_keep_their_own_length():
    strip = ResistorStrip(0.35, 30, 3)
    assert strip.segment_l == 3.5
    bodies = boxes(strip.layout(), resistor.BODY_LAYER)
    assert [round(body.height, 6) for body in bodies] == [3.34] * 3
    assert all(body.width == pytest.approx(0.35) for body in bodies)


def test_heads_reach_past_the_body_by_the_contact_and_its_li():
    strip = ResistorStrip(0.69, 20, 1)
    heads = boxes(strip.layout(), resistor.HEAD_LAYER)
    assert [round(head.height, 6) for head in heads] == [HEAD_LENGTH, HEAD_LENGTH] == [2.16, 2.16]


# SEGMENTS AND PORTS
@pytest.mark.parametrize("segments, b_on_top", [(1, True), (2, False), (3, True), (4, False)])
def test_ports_sit_on_the_boundary(segments, b_on_top):
    cell = ResistorStrip(0.69, 8 * segments, segments).layout()
    outline = cell.bbox()
    (a_layer, a_box), = cell.edges["a"]
    (b_layer, b_box), = cell.edges["b"]
    assert a_layer == b_layer == "metal1"
    assert a_box.y0 == outline.y0 and a_box.x0 == outline.x0
    assert (b_box.y1 == outline.y1) if b_on_top else (b_box.y0 == outline.y0)
    assert b_box.x1 == pytest.approx(outline.x1)


def test_joins_alternate_top_and_bottom():
    strip = ResistorStrip(0.35, 40, 4)
    joins = [box for box in boxes(strip.layout(), "metal1") if box.width > strip.w + 0.1]
    ends = [strip.heads(index) for index in range(3)]
    assert [join.y0 for join in joins] == [ends[0][1].y0, ends[1][0].y0, ends[2][1].y0]
    assert all(join.x1 - join.x0 == pytest.approx(2 * strip.w + resistor.SEGMENT_GAP) for join in joins)


def test_devices_between_two_nets():
    strip = ResistorStrip(1.41, 9.5, 3)
    devices = strip.devices("out1", "mid", "vss", prefix="RZ")
    assert [d.spice() for d in devices] == [
        "XRZ1 out1 rz1 vss sky130_fd_pr__res_xhigh_po_1p41 L=4.465 mult=1",
        "XRZ2 rz1 rz2 vss sky130_fd_pr__res_xhigh_po_1p41 L=4.465 mult=1",
        "XRZ3 rz2 mid vss sky130_fd_pr__res_xhigh_po_1p41 L=4.465 mult=1"]


def test_segment_length_stays_on_the_grid():
    # 9.5 x 1.41 / 2 = 6.6975 um, which can't be drawn
    strip = ResistorStrip(1.41, 9.5, 2)
    assert round(strip.segment_l / 0.005, 6) == round(strip.segment_l / 0.005)
    assert abs(2 * strip.segment_l - 13.395) <= 0.005 + 1e-9
    assert round(strip.drawn_length + EXTRACTED_GROWTH, 6) == strip.segment_l


def test_one_segment_matches_the_opamp_netlist():
    (device,) = ResistorStrip(1.41, 9.5, 1).devices("out1", "mid", prefix="RZ")
    assert device.spice() == "XRZ1 out1 mid vss sky130_fd_pr__res_xhigh_po_1p41 L=13.395 mult=1"


def test_plain_is_the_same_strip():
    strip = ResistorStrip(0.69, 30, 3)
    assert strip.plain().paints == strip.layout().paints
    assert strip.plain().name != strip.layout().name


@pytest.mark.parametrize("size", [(1.40, 9.5, 1), (1.42, 9.5, 1), (1.41, 0, 1), (1.41, 9.5, 0),
                                  (1.41, 9.5, 1.0), (1.41, 9.5, True), (0.35, 0.4, 1)])
def test_bad_sizes_are_refused(size):
    with pytest.raises(ValueError):
        ResistorStrip(*size)


# HAND FIGURE
def test_hand_figure_from_the_kit_equations():
    # 2000 x (13.395 - 0.0592) / (1.41 - 0.056) + 2 x 188.2 / (1.354 + 1.41), at 25 C
    strip = ResistorStrip(1.41, 9.5, 1)
    assert strip.hand_ohms(temp=25) == pytest.approx(19698.38 + 136.18, abs=0.05)
    assert strip.hand_ohms(temp=25) != pytest.approx(2000 * 9.5, rel=0.04)


def test_narrow_strip_takes_the_crowding_term():
    # weff = 0.35 - 0.056 - 0.0672 x 0.34 = 0.271152
    strip = ResistorStrip(0.35, 10, 1)
    body = 2000 * (3.5 - 0.0592) / 0.271152
    heads = 2 * 188.2 / (0.271152 + 1.41)
    assert strip.hand_ohms(temp=25) == pytest.approx(body + heads, rel=1e-6)


def test_res_corners_from_the_kit():
    assert resistor.res_corner("typical") == (2000.0, 1.0)
    assert resistor.res_corner("low") == pytest.approx((1700.0, 0.875))
    assert resistor.res_corner("high") == pytest.approx((2300.0, 1.125))
    with pytest.raises(ValueError):
        resistor.res_corner("slow")


def test_body_temperature_coefficient_is_left_to_the_kit_flag():
    strip = ResistorStrip(1.41, 9.5, 1)
    plain = strip.hand_ohms(temp=125)
    stated = strip.hand_ohms(temp=125, body_tempco=True)
    assert plain == pytest.approx(19811.0, abs=0.5)
    assert stated == pytest.approx(15477.4, abs=0.5)


def kit_run(tmp_path, section, temp):
    deck = tmp_path / f"{section}.sp"
    library = paths.path("libs.tech", "combined", "sky130.lib.spice")
    deck.write_text(f"* one kit strip\n.lib {library} {section}\n.temp {temp}\n"
                    "x1 a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=13.395 mult=1\ni1 0 a 10u\n"
                    ".control\nop\nprint v(a)\n.endc\n.end\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=60,
                         cwd=tmp_path)
    found = re.search(r"v\(a\)\s*=\s*(\S+)", run.stdout)
    assert found, run.stdout + run.stderr
    return float(found[1]) / 10e-6


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")
@pytest.mark.parametrize("section, res, temp", [("tt", "typical", 27), ("ll", "low", 27), ("tt", "typical", 125)])
def test_hand_figure_against_the_kit_in_ngspice(tmp_path, section, res, temp):
    hand = ResistorStrip(1.41, 9.5, 1).hand_ohms(res, temp)
    assert kit_run(tmp_path, section, temp) == pytest.approx(hand, rel=5e-4)


def test_garbled_kit_model_fails(tmp_path, monkeypatch, fresh_kit_reads):
    kit = tmp_path / paths.NAME
    shutil.copytree(paths.root() / "libs.tech" / "combined", kit / "libs.tech" / "combined")
    model = kit / "libs.tech" / "combined" / "continuous" / "models_resistors.spice"
    model.write_text(model.read_text().replace("leff = {l-0.0592}", "leff = {l*0.99}"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="leff"):
        resistor.xhigh_model()


def test_missing_res_parameters_fail(tmp_path, monkeypatch, fresh_kit_reads):
    kit = tmp_path / paths.NAME
    shutil.copytree(paths.root() / "libs.tech" / "combined", kit / "libs.tech" / "combined")
    (kit / "libs.tech" / "combined" / "continuous" / "parameters_res_low.spice").unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="parameters_res_low"):
        resistor.res_corner("low")


# BINS ON THE EXTRACTED CELL
def check_bins(netlist):
    return subprocess.run([sys.executable, "-m", "lacon", "check", "bins", "--least-l", "0.35", str(netlist)],
                          capture_output=True, text=True, timeout=120, cwd=ROOT)


def test_bins_pass_the_extracted_cell():
    result = check_bins(FIXTURES / "lacon_res_rz.extracted.spice")
    assert result.returncode == 0, result.stdout + result.stderr


def test_bins_fail_a_strip_drawn_off_the_kit_widths():
    # Magic extracts a strip drawn 10 nm wide as the generic device, and LVS passes it
    # within its 1 % on W
    result = check_bins(FIXTURES / "lacon_res_wide.extracted.spice")
    assert result.returncode != 0
    assert "W=1.42 is not a kit width" in result.stdout + result.stderr


# BODY TEMPERATURE COEFFICIENT FOR THE SEARCH
def test_body_tempco_is_one_at_the_models_tnom_and_falls_when_hot():
    strip = ResistorStrip(1.41, 9.5, 1)
    tnom = resistor.xhigh_model().tnom
    assert strip.body_tempco("typical", tnom) == pytest.approx(1.0)
    hot, cold = strip.body_tempco("typical", 125), strip.body_tempco("typical", -40)
    assert 0.7 < hot < 0.85 and 1.1 < cold < 1.25


def test_scaled_body_goes_into_the_searchs_netlist_only():
    record = design.load(ROOT / "designs" / "miller_ota" / "design.toml")
    plain = [line for line in netlist.subcircuit(record).splitlines() if line.startswith("XRZ")]
    hot = [line for line in netlist.subcircuit(record, ("low", 125)).splitlines() if line.startswith("XRZ")]
    schematic = [line for line in netlist.circuit(record).spice().splitlines() if line.startswith("XRZ")]
    assert plain == schematic and hot != plain
    length = float(hot[0].split("L=")[1].split()[0])
    dl = resistor.xhigh_model().dl
    factor = netlist.rz_strip(record).body_tempco("low", 125)
    assert length - dl == pytest.approx((netlist.rz_strip(record).segment_l - dl) * factor, abs=1e-4)
