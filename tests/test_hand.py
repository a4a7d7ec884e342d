import math

import pytest

from lacon.sizing import hand

UT_COLD = hand.Condition("sf", -40, 1.1).ut


# FIRST-STAGE WINDOW AT SF, -40 C, 1.1 V
def test_window_holds_with_room():
    # VSG3 0.78 V, VGS1 0.525 V: M1 keeps 0.145 V against 4 UT + 50 mV = 0.130 V
    assert hand.first_stage_window(1.1, 0.78, 0.7, 0.525, UT_COLD) > 0


def test_window_breaks_at_the_review_case():
    # the 48 dB case: a load at VSG3 0.84 V leaves M1 0.06 V
    assert hand.first_stage_window(1.1, 0.84, 0.7, 0.5, UT_COLD) < 0


def test_window_edge_is_four_ut_and_fifty_millivolts():
    edge = 4 * UT_COLD + 0.05
    vsg3 = 1.1 - (0.7 - 0.5) - edge
    assert hand.first_stage_window(1.1, vsg3 - 0.001, 0.7, 0.5, UT_COLD) > 0
    assert hand.first_stage_window(1.1, vsg3 + 0.001, 0.7, 0.5, UT_COLD) < 0


# TAIL AND LOAD HEADROOM
def test_tail_headroom_each_side():
    assert hand.tail_headroom(0.7, 0.52, 0.129) > 0
    assert hand.tail_headroom(0.7, 0.52, 0.131) < 0


def test_load_headroom_each_side():
    # VSD4 equals VSG6, which must stand 50 mV above VDSAT4 when hot
    assert hand.load_headroom(0.226, 0.175) > 0
    assert hand.load_headroom(0.226, 0.177) < 0


# SECOND POLE, ZERO AND RZ
def test_second_pole_falls_with_c1():
    small = hand.second_pole_hz(79e-6, 2.6e-12, 0.2e-12, 2e-12)
    large = hand.second_pole_hz(79e-6, 2.6e-12, 0.9e-12, 2e-12)
    assert large < small
    assert small == pytest.approx(79e-6 * 2.6e-12 / (2 * math.pi * (0.4e-24 + 2.6e-12 * 2.2e-12)))


def test_second_pole_without_c1_is_gm6_over_cl():
    assert hand.second_pole_hz(50e-6, 1e-9, 0.0, 2e-12) == pytest.approx(50e-6 / (2 * math.pi * 2e-12))


def test_rz_rule_each_side():
    assert hand.rz_holds(20.1e3, 1 / 20e3)
    assert not hand.rz_holds(19.9e3, 1 / 20e3)


def test_zero_sign_follows_rz():
    assert hand.zero_hz(30e3, 1 / 10e3, 2e-12) > 0
    assert hand.zero_hz(5e3, 1 / 10e3, 2e-12) < 0
    assert math.isinf(hand.zero_hz(10e3, 1 / 10e3, 2e-12))


def test_zero_below_half_the_ugbw_is_refused():
    assert hand.zero_holds(0.51e6, 1e6)
    assert not hand.zero_holds(0.49e6, 1e6)
    assert hand.zero_holds(-3e6, 1e6)        # a right-half-plane zero is the phase margin's business


# PHASE MARGIN
def test_phase_margin_of_one_pole_pair():
    assert hand.phase_margin_deg(1e6, 2e6, math.inf, 1e12) == pytest.approx(90 - math.degrees(math.atan(0.5)), abs=1e-3)


def test_mirror_doublet_costs_phase():
    without = hand.phase_margin_deg(1.3e6, 3e6, math.inf, 1e12)
    with_mirror = hand.phase_margin_deg(1.3e6, 3e6, math.inf, 3e6)
    assert with_mirror < without - 5


def test_lhp_zero_adds_and_rhp_zero_takes_phase():
    plain = hand.phase_margin_deg(1e6, 2e6, math.inf, 1e12)
    assert hand.phase_margin_deg(1e6, 2e6, 4e6, 1e12) > plain
    assert hand.phase_margin_deg(1e6, 2e6, -4e6, 1e12) < plain


# OFFSET
def test_offset_of_the_plan_budget():
    # 40 um2 pair devices at 5.46 mV um and 120 um2 loads at 9.79 mV um with gm3/gm1 0.7
    sigma = hand.offset_sigma_mv(5.46, 40, 9.79, 120, 0.7)
    assert sigma == pytest.approx(math.sqrt(2) * math.hypot(5.46 / math.sqrt(40), 0.7 * 9.79 / math.sqrt(120)))
    assert 1.5 < sigma < 1.8


def test_offset_grows_with_the_load_share():
    assert hand.offset_sigma_mv(5.46, 40, 13.89, 120, 0.7) > hand.offset_sigma_mv(5.46, 40, 9.79, 120, 0.7)
    assert hand.offset_sigma_mv(5.46, 40, 9.79, 120, 0.9) > hand.offset_sigma_mv(5.46, 40, 9.79, 120, 0.7)


# PASSIVES
def test_resistor_is_low_when_hot_and_at_res_low():
    assert hand.resistor_factor(25) == pytest.approx(1.0)
    assert hand.resistor_factor(125) < 0.8
    assert hand.resistor_factor(-40) > 1.1
    assert hand.resistor_factor(125, "low") == pytest.approx(0.85 * hand.resistor_factor(125))


def test_capacitor_corner():
    assert hand.capacitor_factor("low") == pytest.approx(0.89)
    assert hand.capacitor_factor() == 1.0


# SCORING
def test_scouting_conditions_are_the_plan_set():
    names = {c.name for c in hand.SCOUTING}
    assert "sf -40 C 1.1 V" in names and "fs -40 C 1.1 V" in names and "ff 125 C 1.1 V low" in names
    assert hand.TYPICAL.name == "tt 27 C 1.2 V"


def test_limits_are_read_from_the_lock(tmp_path):
    rows = hand.limits()
    assert rows["dc_gain"]["min"] == 60 and rows["supply_current"]["max"] == 20
    (tmp_path / "bad.toml").write_text("[[spec]\nname = ")
    with pytest.raises(Exception):
        hand.limits(tmp_path / "bad.toml")


def test_floors_are_the_locked_limits():
    floor = hand.floors(hand.limits())
    assert floor == {"gain": 60, "ugbw": 1, "phase_margin": 55, "current": 20, "offset": 2.5, "area": 10000}


def test_floors_of_a_limits_file_without_a_row_fail(tmp_path):
    text = hand.LIMITS.read_text().replace('name = "ugbw"', 'name = "bandwidth"')
    (tmp_path / "short.toml").write_text(text)
    with pytest.raises(KeyError):
        hand.floors(hand.limits(tmp_path / "short.toml"))
