from dataclasses import replace
from pathlib import Path

import pytest

from lacon.sizing import corners, measure
from lacon.sizing import design as records

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "miller_ota" / "design.toml"
CONFIG = "signoff/miller_ota.toml"

# figure: (tolerance, relative)
TOLERANCE = {"gain_db": (0.1, False), "ugbw_mhz": (0.01, True), "pm_deg": (0.5, False),
             "idd_ua": (0.01, True), "offset_mv": (0.05, False)}


def signoff_figures(corner, temp, vdd):
    assert (ROOT / "build" / "spice" / "miller_ota.spice").is_file(), "run `python3 -m lacon build` first"
    return corners.signoff_sim(CONFIG, corner, temp, vdd, ROOT)


def agree(ours, theirs):
    missed = []
    for name, (tolerance, relative) in TOLERANCE.items():
        gap = abs(ours[name] - theirs[name])
        if gap > (tolerance * abs(theirs[name]) if relative else tolerance):
            missed.append((name, ours[name], theirs[name]))
    return missed


@pytest.mark.parametrize("corner, temp, vdd", [("tt", 27, 1.2), ("fs", 125, 1.1)])
def test_lacon_measure_agrees_with_signoff(corner, temp, vdd, tmp_path):
    # The schematic never holds the record's wiring capacitance, so it is left out here.
    bare = replace(records.load(RECORD), parasitics=())
    ours = measure.measure(bare, corner, temp, vdd, run_dir=tmp_path / "run")
    assert agree(ours, signoff_figures(corner, temp, vdd)) == []


def test_agreement_catches_each_figure_just_past_its_tolerance():
    base = {"gain_db": 70.0, "ugbw_mhz": 1.5, "pm_deg": 65.0, "idd_ua": 11.0, "offset_mv": 0.1}
    assert agree(base, dict(base)) == []
    for name, (tolerance, relative) in TOLERANCE.items():
        step = tolerance * abs(base[name]) if relative else tolerance
        for sign in (1, -1):
            inside = dict(base, **{name: base[name] + sign * 0.9 * step})
            outside = dict(base, **{name: base[name] + sign * 1.1 * step})
            assert agree(inside, base) == [], (name, sign)
            assert [m[0] for m in agree(outside, base)] == [name], (name, sign)


def test_signoff_sim_of_a_missing_configuration_fails():
    with pytest.raises(corners.CornerError):
        corners.signoff_sim("signoff/nokit.toml", "tt", 27, 1.2, ROOT)
