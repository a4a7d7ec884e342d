import math
import shutil
import subprocess
from pathlib import Path

import pytest

from lacon.sizing import corners, crossings, hand
from lacon.sizing.crossings import Condition, CrossingError, Job

ROOT = Path(__file__).resolve().parents[1]
BOUNDS = hand.limits(ROOT / corners.LIMITS)
ROWS = corners.ROWS | corners.STRETCH


def figures(gain=70.0, ugbw=2.0, pm=60.0, idd=10.0, sat=80.0):
    return {"gain_db": gain, "ugbw_mhz": ugbw, "pm_deg": pm, "idd_ua": idd, "sat_margin_mv": sat}


HOT_LOW = Condition("fs", "low", 125.0, 1.2)
COLD = Condition("ss", None, -40.0, 1.1)
HOT_HIGH = Condition("sf", "high", 125.0, 1.1)
RESULTS = [(COLD, figures(gain=72.0, pm=71.0, idd=9.8, sat=51.0)),
           (HOT_LOW, figures(gain=61.1, ugbw=1.7, pm=55.2, idd=10.0, sat=75.0)),
           (HOT_HIGH, figures(gain=65.0, ugbw=1.5, pm=70.0, idd=10.1, sat=130.0))]
EXPECTED = {"dc_gain": (61.1, HOT_LOW), "ugbw": (1.5, HOT_HIGH), "phase_margin": (55.2, HOT_LOW),
            "supply_current": (10.1, HOT_HIGH), "saturation_margin": (51.0, COLD)}


# WORST
@pytest.mark.parametrize("order", [RESULTS, RESULTS[::-1]])
def test_worst_in_both_orders(order):
    assert crossings.worst(order, ROWS, BOUNDS) == EXPECTED


def test_tie_goes_to_the_same_condition_in_both_orders():
    same = [(HOT_HIGH, figures(gain=61.1)), (HOT_LOW, figures(gain=61.1))]
    first = crossings.worst(same, {"dc_gain": "gain_db"}, BOUNDS)
    assert first == crossings.worst(same[::-1], {"dc_gain": "gain_db"}, BOUNDS)
    assert first["dc_gain"][1] == HOT_HIGH


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, "55.2", True])
def test_missing_or_garbled_figure_fails(bad):
    broken = figures()
    if bad is None:
        del broken["pm_deg"]
    else:
        broken["pm_deg"] = bad
    with pytest.raises(CrossingError, match="no finite pm_deg at fs, 125 C"):
        crossings.worst(RESULTS[:1] + [(HOT_LOW, broken)], ROWS, BOUNDS)


def test_no_results_fail():
    with pytest.raises(CrossingError):
        crossings.worst([], ROWS, BOUNDS)


def test_met_against_the_locked_bounds():
    assert crossings.met(55.0, BOUNDS["phase_margin"]) and not crossings.met(54.99, BOUNDS["phase_margin"])
    assert crossings.met(20.0, BOUNDS["supply_current"]) and not crossings.met(20.01, BOUNDS["supply_current"])


# SIGN-OFF LINES
JOB = Job("fs_low", "fs", "low", runs=6)
LINE = ("ac fs_low cload=2e-12 temp=125 vcm=0.7 vdd=1.2: offset_mv=0.40389, idd_ua=10.005, gain_db=62.429, "
        "ugbw_mhz=1.7224, pm_deg=55.155, sat_margin_mv=74.971")


def test_result_line_is_read():
    [(condition, found, params)] = crossings.read_lines(f"{LINE}\nrow dc_gain, met: 61.1 dB\n", JOB)
    assert condition == HOT_LOW
    assert found["pm_deg"] == 55.155 and found["sat_margin_mv"] == 74.971
    assert crossings.run_folder("out", JOB, params) == Path(
        "out/fs_low/spec/ac/fs_low_cload_2e-12_temp_125_vcm_0.7_vdd_1.2")


@pytest.mark.parametrize("line, words", [
    ("ac fs_low temp=125.0 vdd=1.2: ngspice: ERROR: fatal error in ngspice, exit(1); see run.log", "ERROR"),
    (LINE.replace("pm_deg=55.155", "pm_deg=fifty"), "pm_deg=fifty"),
    (LINE.replace(", pm_deg=55.155", ""), "no finite pm_deg"),
    (LINE.replace("pm_deg=55.155", "pm_deg=nan"), "no finite pm_deg"),
    (LINE.replace(" temp=125", ""), "no temperature"),
])
def test_failed_or_garbled_run_fails(line, words):
    with pytest.raises(CrossingError, match=words):
        crossings.read_lines(line, JOB)


# CONFIGURATION
def test_committed_configuration_gives_sixty_two_runs():
    jobs = crossings.jobs()
    assert sum(job.runs for job in jobs) == 62
    assert len({(job.process, job.res_cap) for job in jobs if job.res_cap}) == 10
    assert {(job.process, dict(job.at)["temp"], dict(job.at)["vdd"]) for job in jobs if job.at} == {
        ("ss", -40.0, 1.1), ("ff", 125.0, 1.1)}
    assert len({job.folder for job in jobs}) == len(jobs)


def test_configuration_is_outside_the_makefiles_set():
    assert crossings.CONFIG.parent != Path("signoff")
    assert (ROOT / crossings.CONFIG).is_file()


def test_configuration_is_valid():
    assert shutil.which("signoff"), "signoff is not on PATH"
    result = subprocess.run(["signoff", "validate", str(crossings.CONFIG)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_configuration_without_a_passive_corner_fails(tmp_path, monkeypatch):
    text = (ROOT / crossings.CONFIG).read_text()
    cut = text.replace('name = "sf_high"\nprocess = "sf"', 'name = "sf_high"\nprocess = "tt"')
    assert cut != text
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / corners.LIMITS, tmp_path / corners.LIMITS)
    (tmp_path / "crossings.toml").write_text(cut)
    with pytest.raises(CrossingError, match="one corner of"):
        crossings.jobs("crossings.toml")


# RZ OVER TEMPERATURE
def test_body_factor_follows_the_kit():
    assert crossings.body_factor(125, None) == pytest.approx(0.780, abs=1e-3)
    assert crossings.body_factor(125, "low") == pytest.approx(0.795, abs=1e-3)
    assert crossings.body_factor(25, "high") == 1


def test_body_is_scaled_and_heads_kept():
    text = "X43 mid out1 vss sky130_fd_pr__res_xhigh_po_1p41 l=13.395\nX1 a b c d sky130_fd_pr__pfet_01v8_lvt l=4\n"
    scaled = crossings.scaled_rz(text, 0.5)
    assert "l=6.7271" in scaled and "pfet_01v8_lvt l=4" in scaled
    with pytest.raises(CrossingError):
        crossings.scaled_rz("X1 a b c d sky130_fd_pr__pfet_01v8_lvt l=4\n", 0.5)
