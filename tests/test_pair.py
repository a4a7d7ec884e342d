import csv
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lacon.draw import rules
from lacon.draw.magic import Layout
from lacon.draw.row import draw_row, riser_gap
from lacon.primitives import ring
from lacon.primitives.pair import DiffPair

ROOT = Path(__file__).resolve().parents[1]
GAP_PATCH = ROOT / "tests" / "faults" / "pair_gate_gap.patch"
SPEC_RUNS = ROOT / "build" / "signoff" / "primitives" / "spec"
PLACEMENTS = ["cc", "ic"]
PAIRS = [DiffPair(placement="cc"), DiffPair(placement="ic"), DiffPair(placement="cc", w=1, l=0.5, fingers=8),
         DiffPair(placement="ic", model="pfet_01v8_lvt", w=3, l=1, fingers=4)]


def row(pair):
    """Contact columns and gates of the pair's row, as the layout draws them."""
    gate_nets, diffusion = pair.nets()
    columns, gates, _ = draw_row(Layout("row"), pair.model, pair.w, pair.l, gate_nets, diffusion, pair.gap)
    return columns, gates


def centre(gate):
    return (gate.x0 + gate.x1) / 2


def centroid(xs):
    return sum(xs) / len(xs)


# SEQUENCES
@pytest.mark.parametrize("fingers, owners", [(4, "D ABBA DD BAAB D"), (8, "D ABBAABBA DD BAABBAAB D")])
def test_common_centroid_sequence(fingers, owners):
    assert "".join(DiffPair(placement="cc", fingers=fingers).sequence()) == owners.replace(" ", "")


@pytest.mark.parametrize("fingers", [4, 8])
def test_common_centroid_is_centred_on_the_row(fingers):
    pair = DiffPair(placement="cc", fingers=fingers)
    columns, gates = row(pair)
    middle = (columns[0].x + columns[-1].x) / 2
    for net in ("inp", "inn"):
        centres = [centre(gate) for gate in gates if gate.net == net]
        assert len(centres) == fingers
        assert centroid(centres) == pytest.approx(middle, abs=1e-6), net


@pytest.mark.parametrize("fingers", [4, 8])
def test_common_centroid_puts_a_and_b_each_at_one_row_end(fingers):
    active = [owner for owner in DiffPair(placement="cc", fingers=fingers).sequence() if owner != "D"]
    assert (active[0], active[-1]) == ("A", "B")


@pytest.mark.parametrize("fingers, units", [(4, "ABAB"), (8, "ABABABAB")])
def test_interdigitated_sequence(fingers, units):
    sequence = DiffPair(placement="ic", fingers=fingers).sequence()
    assert sequence[0] == sequence[-1] == "D"
    active = sequence[1:-1]
    assert active[::2] == active[1::2] == list(units)


def test_interdigitated_is_not_centred():
    _, gates = row(DiffPair(placement="ic"))
    a = centroid([centre(g) for g in gates if g.net == "inp"])
    b = centroid([centre(g) for g in gates if g.net == "inn"])
    assert abs(a - b) > 0.1


def test_every_tail_contact_of_the_common_centroid_row_serves_one_a_and_one_b():
    pair = DiffPair(placement="cc", fingers=8)
    owners = pair.sequence()
    _, diffusion = pair.nets()
    for index, net in enumerate(diffusion):
        if net == "tail":
            assert sorted(owners[index - 1:index + 1]) == ["A", "B"], index


# SCHEMATIC AGAINST THE DRAWN ROW
@pytest.mark.parametrize("pair", PAIRS, ids=lambda pair: pair.name)
def test_schematic_has_every_drawn_finger(pair):
    _, gates = row(pair)
    devices = pair.circuit().devices
    dummies = 4 if pair.placement == "cc" else 2
    assert len(devices) == len(gates) == 2 * pair.fingers + dummies


@pytest.mark.parametrize("pair", PAIRS, ids=lambda pair: pair.name)
def test_every_device_has_its_drawn_drain_and_source(pair):
    columns, gates = row(pair)
    for index, mos in enumerate(pair.circuit().devices):
        assert {mos.d, mos.s} == {columns[index].net, columns[index + 1].net}, mos
        assert (mos.g, mos.b) == (gates[index].net, pair.bulk), mos
        if mos.name.startswith("MD"):
            assert mos.g == mos.s == pair.bulk, mos
        else:
            side = mos.name[1]
            assert mos.s == "tail", mos
            assert (mos.g, mos.d) == {"A": ("inp", "outp"), "B": ("inn", "outn")}[side], mos


@pytest.mark.parametrize("placement", PLACEMENTS)
def test_dummies_sit_at_the_row_ends_and_between_the_halves(placement):
    devices = DiffPair(placement=placement).circuit().devices
    dummies = [index for index, mos in enumerate(devices) if mos.name.startswith("MD")]
    middle = len(devices) // 2
    expected = [0, middle - 1, middle, len(devices) - 1] if placement == "cc" else [0, len(devices) - 1]
    assert dummies == expected


@pytest.mark.parametrize("pair", PAIRS, ids=lambda pair: pair.name)
def test_each_dummy_is_on_one_rail_or_listed_with_its_diffusion(pair):
    columns, gates = row(pair)
    listed = {mos.name: mos for mos in pair.circuit().devices}
    for index, gate in enumerate(gates):
        if gate.net != pair.bulk:
            continue
        nets = {columns[index].net, columns[index + 1].net, gate.net}
        if nets == {pair.bulk}:
            continue
        matches = [mos for mos in listed.values()
                   if {mos.d, mos.s} == {columns[index].net, columns[index + 1].net} and mos.g == pair.bulk]
        assert matches, f"dummy gate {index} on {sorted(nets)} is not in the schematic"


# LAYOUT
def paints(layout, layer):
    return [box for name, box in layout.paints if name == layer]


@pytest.mark.parametrize("pair", PAIRS, ids=lambda pair: pair.name)
def test_every_gate_has_its_own_contact(pair):
    layout = pair.layout()
    gates = paints(layout, "nfetlvt" if pair.model.startswith("nfet") else "pfetlvt")
    contacts = paints(layout, "pc")
    assert len(gates) == len(pair.sequence())
    for gate in gates:
        inside = [c for c in contacts if c.x0 >= gate.x0 - 1e-9 and c.x1 <= gate.x1 + 1e-9]
        assert len(inside) == 1, gate


@pytest.mark.parametrize("pair", PAIRS, ids=lambda pair: pair.name)
def test_active_gates_rise_to_their_bus_at_every_finger(pair):
    layout = pair.layout()
    vias = paints(layout, "via1")
    _, gates = row(pair)
    for gate in gates:
        if gate.net == pair.bulk:
            continue
        assert any(v.x0 < centre(gate) < v.x1 for v in vias), gate


def on_side(box, outline, side):
    return {"left": box.x0 <= outline.x0 + 1e-6, "right": box.x1 >= outline.x1 - 1e-6,
            "bottom": box.y0 <= outline.y0 + 1e-6, "top": box.y1 >= outline.y1 - 1e-6}[side]


@pytest.mark.parametrize("pair", PAIRS, ids=lambda pair: pair.name)
def test_every_signal_reaches_both_sides_of_the_ringed_cell_on_metal2(pair):
    ringed = pair.ringed()
    outline = ringed.bbox()
    for net in ("inp", "inn", "outp", "outn", "tail"):
        pieces = [box for layer, box in ringed.edges[net] if layer == "metal2"]
        for side in ("left", "right"):
            assert any(on_side(box, outline, side) for box in pieces), (net, side)


@pytest.mark.parametrize("pair", PAIRS, ids=lambda pair: pair.name)
def test_the_body_is_the_ring_on_the_boundary(pair):
    ringed = pair.ringed()
    # the ring's metal1 runs along the middle of its tap, which the n-well of a PMOS ring encloses
    inset = (ring.TAP_WIDTH - rules.CT_1_SIZE) / 2 - rules.M1_5_MCON_ENCLOSURE_ONE_DIR
    if pair.bulk == "vdd":
        inset += ring.WELL_ENCLOSURE
    outline = ringed.bbox().grown(-inset)
    pieces = [box for layer, box in ringed.edges[pair.bulk] if layer == "metal1"]
    for side in ("left", "right", "bottom", "top"):
        assert any(on_side(box, outline, side) for box in pieces), side


@pytest.mark.parametrize("pair", PAIRS, ids=lambda pair: pair.name)
def test_every_bus_of_the_bare_pair_ends_on_both_sides(pair):
    layout = pair.layout()
    outline = layout.bbox()
    for net in ("inp", "inn", "outp", "outn", "tail"):
        pieces = [box for layer, box in layout.edges[net]]
        assert all(layer == "metal2" for layer, _ in layout.edges[net])
        assert any(on_side(box, outline, "left") for box in pieces), net
        assert any(on_side(box, outline, "right") for box in pieces), net


# PLANTED GAP
def planted_gap():
    found = re.findall(r"^\+\s*gate_gap: float = ([0-9.]+)\s*$", GAP_PATCH.read_text(), re.MULTILINE)
    assert len(found) == 1, "the gap patch must set gate_gap to one number"
    return float(found[0])


def test_contacted_gap_is_built_from_its_rules():
    parts = 2 * rules.LICON_11_GATE_SPACING + rules.LICON_1_SIZE
    assert rules.contacted_gate_gap() == pytest.approx(parts, abs=1e-9)
    assert rules.contacted_gate_gap() == pytest.approx(0.28, abs=1e-9)


def test_licon_11_governs_the_gap_of_the_offset_cells():
    assert DiffPair().gap == pytest.approx(rules.contacted_gate_gap(), abs=1e-9)
    assert riser_gap(DiffPair().l) == pytest.approx(rules.contacted_gate_gap(), abs=1e-9)


def test_planted_gap_is_5_nm_below_the_rule():
    assert planted_gap() == pytest.approx(rules.contacted_gate_gap() - 0.005, abs=1e-9)


def test_planted_gap_comment_quotes_the_rules():
    text = GAP_PATCH.read_text()
    comment = re.search(r"^\+\s*# (licon.*)$", text, re.MULTILINE)
    assert comment, "the gap patch must derive its value in a comment"
    numbers = [float(n) for n in re.findall(r"\d+\.\d+", comment[1])]
    assert numbers == pytest.approx([rules.LICON_11_GATE_SPACING, rules.LICON_1_SIZE,
                                     rules.LICON_11_GATE_SPACING, rules.contacted_gate_gap()])


def test_planted_gap_is_drawn(tmp_path):
    assert shutil.which("patch"), "GNU patch is not on PATH"
    shutil.copytree(ROOT / "lacon", tmp_path / "lacon", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(GAP_PATCH)], cwd=tmp_path,
                   check=True, capture_output=True, timeout=60)
    probe = ("import lacon.primitives.pair\n"
             "from lacon.primitives.pair import DiffPair\n"
             "assert lacon.primitives.pair.__file__.startswith(r'%s'), lacon.primitives.pair.__file__\n"
             "paints = DiffPair().layout().paints\n"
             "gates = sorted((b.x0, b.x1) for layer, b in paints if layer == 'nfetlvt')\n"
             "print(' '.join(f'{right[0] - left[1]:.6f}' for left, right in zip(gates, gates[1:])))\n"
             % tmp_path)
    result = subprocess.run([sys.executable, "-c", probe], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    gaps = [float(g) for g in result.stdout.split()]
    assert gaps == [pytest.approx(planted_gap(), abs=1e-9)] * (len(DiffPair().sequence()) - 1)


# REFUSALS
def test_gap_at_the_rule_is_drawn():
    DiffPair(gate_gap=rules.contacted_gate_gap()).layout()


def test_gap_below_the_rule_is_refused():
    with pytest.raises(ValueError, match="licon.11"):
        DiffPair(gate_gap=rules.contacted_gate_gap() - 0.005).layout()


def test_gap_below_the_risers_is_refused():
    with pytest.raises(ValueError, match="met1.2"):
        DiffPair(w=1, l=0.5, fingers=8, gate_gap=rules.contacted_gate_gap()).layout()


def test_larger_gap_is_drawn():
    columns, _ = row(DiffPair(gate_gap=0.5))
    assert columns[2].x - columns[1].x == pytest.approx(0.5 + DiffPair().l, abs=1e-9)


@pytest.mark.parametrize("w", [4.99, 5.01])
def test_finger_off_its_bin_is_refused(w):
    with pytest.raises(ValueError, match="not a characterised point"):
        DiffPair(w=w)


def test_finger_on_its_bin_is_taken():
    assert DiffPair(w=5.0, l=2.0).circuit().devices[1].w == 5.0


@pytest.mark.parametrize("fingers", [3, 5])
def test_common_centroid_with_an_odd_count_is_refused(fingers):
    with pytest.raises(ValueError, match="even"):
        DiffPair(placement="cc", fingers=fingers)


def test_common_centroid_with_6_fingers_is_refused():
    with pytest.raises(ValueError, match="multiple of 4"):
        DiffPair(placement="cc", fingers=6)


def test_interdigitated_with_6_fingers_is_taken():
    assert DiffPair(placement="ic", fingers=6).sequence()[1:-1][::2] == list("ABABAB")


def test_cell_names_carry_the_size():
    assert DiffPair(placement="cc").name == "lacon_diffpair_cc_w5_l2_f4"
    assert DiffPair(placement="ic", w=0.42, l=1, fingers=8).name == "lacon_diffpair_ic_w0p42_l1_f8"
    assert DiffPair(placement="cc").ringed().name == "lacon_pair_cc_w5_l2_f4"


def test_poly_contact_gap_follows_the_diffusion_type():
    assert rules.poly_contact_diff_gap("nfet_01v8_lvt") == rules.LICON_14_POLY_CONTACT_DIFF_SPACING
    assert rules.poly_contact_diff_gap("pfet_01v8_lvt") == pytest.approx(
        rules.LICON_9_POLY_CONTACT_PSDM_SPACING + rules.PSDM_5A_DIFF_ENCLOSURE)


def test_pmos_pair_has_its_bulk_on_vdd():
    pair = DiffPair(model="pfet_01v8_lvt", w=3, l=1, placement="ic")
    circuit = pair.circuit()
    assert circuit.ports == ["inp", "inn", "outp", "outn", "tail", "vdd"]
    assert {mos.b for mos in circuit.devices} == {"vdd"}


# SYSTEMATIC OFFSET
# The sign-off's own tt deck of pair_cc is run again on the extracted cell with a known
# imbalance planted, and the offset figure must move by the hand figure.
DRAIN_GAIN = 121            # gm over the differential drain conductance at tt, from the datasheet


def run_deck(folder, text):
    folder.mkdir()
    shutil.copy(SPEC_RUNS / "pair_cc" / "tt" / "cells.spice", folder)
    (folder / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    found = re.findall(r"^offset_uv\s*=\s*(\S+)", result.stdout, re.MULTILINE)
    assert result.returncode == 0 and len(found) == 1, result.stdout[-2000:] + result.stderr[-2000:]
    return float(found[0])


def plant(text, old, new):
    assert text.count(old) == 1, old
    return text.replace(old, new)


@pytest.fixture(scope="module")
def tt_deck():
    deck = SPEC_RUNS / "pair_cc" / "tt" / "run.sp"
    if not deck.is_file():
        pytest.fail(f"{deck} is missing: run `make` (the sign-off of signoff/primitives.toml) first")
    return deck.read_text()


def signed_off(row, where):
    with open(SPEC_RUNS / "values.csv", newline="") as handle:
        values = [float(r["value"]) for r in csv.DictReader(handle) if r["row"] == row and r["where"] == where]
    assert len(values) == 1, (row, where)
    return values[0]


def test_nominal_offset_row_is_the_decks_figure(tt_deck, tmp_path):
    assert run_deck(tmp_path / "again", tt_deck) == pytest.approx(signed_off("offset_nominal_cc", "tt"), abs=1e-3)


def test_planted_input_offset_moves_the_figure_by_its_value(tt_deck, tmp_path):
    nominal = run_deck(tmp_path / "nominal", tt_deck)
    planted = plant(tt_deck, "ep inp cm diff 0 0.5", "ep inp_source cm diff 0 0.5\nvplant inp inp_source 50u")
    assert run_deck(tmp_path / "planted", planted) - nominal == pytest.approx(-50, abs=0.5)


def test_drain_step_moves_the_figure_by_the_hand_figure(tt_deck, tmp_path):
    nominal = run_deck(tmp_path / "nominal", tt_deck)
    planted = plant(tt_deck, "vsensep drain outp 0", "vsensep drain_a outp 0\nvstep drain_a drain 10m")
    assert run_deck(tmp_path / "planted", planted) - nominal == pytest.approx(-10e3 / DRAIN_GAIN, rel=0.1)
