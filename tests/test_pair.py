import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lacon.draw import rules
from lacon.draw.magic import Layout
from lacon.draw.row import draw_row
from lacon.primitives.pair import DiffPair

ROOT = Path(__file__).resolve().parents[1]
GAP_PATCH = ROOT / "tests" / "faults" / "pair_gate_gap.patch"
PLACEMENTS = ["cc", "ic"]


def row(pair):
    """Contact columns and gates of the pair's row, as the layout draws them."""
    owners, gate_nets, diffusion = pair.nets()
    columns, gates, _ = draw_row(Layout("row"), pair.model, pair.w, pair.l, gate_nets, diffusion,
                                 pair.gate_gap)
    return columns, gates


def centroid(xs):
    return sum(xs) / len(xs)


# DUMMIES
@pytest.mark.parametrize("placement", PLACEMENTS)
def test_schematic_has_every_drawn_finger(placement):
    pair = DiffPair(placement=placement)
    columns, gates = row(pair)
    devices = pair.circuit().devices
    assert len(devices) == len(gates) == 2 * pair.fingers + 2


@pytest.mark.parametrize("placement", PLACEMENTS)
def test_dummies_sit_at_the_row_ends(placement):
    devices = DiffPair(placement=placement).circuit().devices
    dummies = [index for index, mos in enumerate(devices) if mos.name.startswith("MD")]
    assert dummies == [0, len(devices) - 1]


@pytest.mark.parametrize("placement", PLACEMENTS)
def test_dummies_match_their_extraction(placement):
    pair = DiffPair(placement=placement)
    columns, gates = row(pair)
    devices = pair.circuit().devices

    # the layout ties each dummy gate to its outer column
    assert columns[0].net == columns[-1].net == pair.bulk
    for index in (0, len(devices) - 1):
        mos = devices[index]
        terminals = (mos.d, mos.g, mos.s, mos.b)
        if all(net == "vss" for net in terminals):
            continue
        extracted = ({columns[index].net, columns[index + 1].net}, gates[index].net, pair.bulk)
        assert ({mos.d, mos.s}, mos.g, mos.b) == extracted, mos
        assert mos.g == pair.bulk


@pytest.mark.parametrize("placement", PLACEMENTS)
def test_active_fingers_match_their_extraction(placement):
    pair = DiffPair(placement=placement)
    columns, gates = row(pair)
    for index, mos in enumerate(pair.circuit().devices[1:-1], 1):
        assert {mos.d, mos.s} == {columns[index].net, columns[index + 1].net}, mos
        assert (mos.g, mos.b, mos.s) == (gates[index].net, pair.bulk, "tail"), mos


# SEQUENCES
@pytest.mark.parametrize("fingers, units", [(4, "ABAB"), (8, "ABABABAB")])
def test_interdigitated_sequence(fingers, units):
    sequence = DiffPair(placement="ic", fingers=fingers).sequence()
    assert sequence[::2] == sequence[1::2] == list(units)


@pytest.mark.parametrize("fingers, units", [(4, "ABBA"), (8, "ABBAABBA")])
def test_common_centroid_sequence(fingers, units):
    sequence = DiffPair(placement="cc", fingers=fingers).sequence()
    assert sequence[::2] == sequence[1::2] == list(units)


@pytest.mark.parametrize("fingers", [4, 8])
def test_common_centroid_is_centred(fingers):
    pair = DiffPair(placement="cc", fingers=fingers)
    _, gates = row(pair)
    centres = {net: [(g.x0 + g.x1) / 2 for g in gates if g.net == net] for net in ("inp", "inn")}
    assert len(centres["inp"]) == len(centres["inn"]) == fingers
    assert centroid(centres["inp"]) == pytest.approx(centroid(centres["inn"]), abs=1e-6)


def test_interdigitated_is_not_centred():
    _, gates = row(DiffPair(placement="ic"))
    a = centroid([(g.x0 + g.x1) / 2 for g in gates if g.net == "inp"])
    b = centroid([(g.x0 + g.x1) / 2 for g in gates if g.net == "inn"])
    assert abs(a - b) > 0.1


# PLANTED GAP
def planted_gap():
    found = re.findall(r"^\+\s*gate_gap: float = ([0-9.]+)\s*$", GAP_PATCH.read_text(), re.MULTILINE)
    assert len(found) == 1, "the gap patch must set gate_gap to one number"
    return float(found[0])


def test_contacted_gap_is_built_from_its_rules():
    parts = 2 * rules.LICON_11_GATE_SPACING + rules.LICON_1_SIZE
    assert rules.contacted_gate_gap() == pytest.approx(parts, abs=1e-9)
    assert rules.contacted_gate_gap() == pytest.approx(0.28, abs=1e-9)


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
    assert gaps == [pytest.approx(planted_gap(), abs=1e-9)] * (2 * DiffPair().fingers + 1)


# REFUSALS
def test_gap_at_the_rule_is_drawn():
    DiffPair(gate_gap=rules.contacted_gate_gap()).layout()


def test_gap_below_the_rule_is_refused():
    tight = rules.contacted_gate_gap() - 0.005
    with pytest.raises(ValueError, match="licon.11"):
        DiffPair(gate_gap=tight).layout()
    with pytest.raises(ValueError, match="licon.11"):
        DiffPair().layout(gap=tight)


@pytest.mark.parametrize("w", [4.99, 5.01])
def test_finger_off_its_bin_is_refused(w):
    with pytest.raises(ValueError, match="not a characterised point"):
        DiffPair(w=w)


def test_finger_on_its_bin_is_taken():
    assert DiffPair(w=5.0, l=2.0).circuit().devices[1].w == 5.0


def test_common_centroid_with_6_fingers_is_refused():
    with pytest.raises(ValueError, match="multiple of 4"):
        DiffPair(placement="cc", fingers=6)


def test_interdigitated_with_6_fingers_is_taken():
    assert DiffPair(placement="ic", fingers=6).sequence()[::2] == list("ABABAB")


def test_cell_name_carries_the_size():
    assert DiffPair(placement="cc").name == "lacon_diffpair_cc_w5_l2_f4"
    assert DiffPair(placement="ic", w=0.42, l=1, fingers=8).name == "lacon_diffpair_ic_w0p42_l1_f8"


def test_poly_contact_gap_follows_the_diffusion_type():
    assert rules.poly_contact_diff_gap("nfet_01v8_lvt") == rules.LICON_14_POLY_CONTACT_DIFF_SPACING
    assert rules.poly_contact_diff_gap("pfet_01v8_lvt") == pytest.approx(
        rules.LICON_9_POLY_CONTACT_PSDM_SPACING + rules.PSDM_5A_DIFF_ENCLOSURE)


def test_pmos_pair_has_its_bulk_on_vdd():
    pair = DiffPair(model="pfet_01v8_lvt", w=3, l=1, placement="ic")
    circuit = pair.circuit()
    assert circuit.ports == ["inp", "inn", "outp", "outn", "tail", "vdd"]
    assert {mos.b for mos in circuit.devices} == {"vdd"}
