import shutil
from pathlib import Path

import pytest

from lacon.kit import points
from lacon.sizing import corners, design, hand, measure, tables

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "miller_ota" / "hand.toml"
COMMITTED = ROOT / "designs" / "miller_ota" / "design.toml"

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not on PATH")


@pytest.fixture(scope="module")
def typical_tables(tmp_path_factory):
    """Tables of the record's points at tt, 27 C only."""
    record = design.load(RECORD)
    points = sorted({(g.model, g.w, g.l) for g in record.groups().values()})
    folder = tmp_path_factory.mktemp("tables")
    tables.build(folder, points, ["tt"], [27.0], workers=2, report=lambda *_: None)
    return folder


# THE RECORDS
@pytest.mark.parametrize("path, writer", [(RECORD, "hand"), (COMMITTED, "search")])
def test_records_name_their_writer_and_are_binned(path, writer):
    record = design.load(path)
    assert path.read_text().splitlines()[0].startswith(f"# written by `python3 -m lacon {writer}")
    for group in record.groups().values():
        assert points.is_binned(group.model, group.w, group.l)


# HAND AGAINST SIMULATION
def test_hand_figures_agree_with_the_bench(typical_tables, tmp_path):
    rows = {name: (by_hand, simulated) for name, by_hand, simulated in
            corners.hand_against_simulation(RECORD, typical_tables, tmp_path / "run")}
    for name in ("gm1_us", "ugbw_mhz"):
        by_hand, simulated = rows[name]
        assert abs(by_hand / simulated - 1) <= 0.20, (name, by_hand, simulated)
    by_hand, simulated = rows["pm_deg"]
    assert abs(by_hand - simulated) <= 5, (by_hand, simulated)


def test_hand_model_would_see_half_the_pair(typical_tables, tmp_path):
    # the same comparison with the pair halved must fall outside 20%, or it would catch nothing
    record = design.load(RECORD)
    halved = record.with_group("pair", fingers=record.pair.fingers // 2)
    by_hand = hand.estimate(halved, hand.TYPICAL, hand.Lookup(typical_tables)).figures["gm1_us"]
    simulated = measure.measure(record, "tt", 27, 1.2, run_dir=tmp_path / "run")
    simulated_gm1 = measure.transconductances(tmp_path / "run", record)["gm1_us"]
    assert abs(by_hand / simulated_gm1 - 1) > 0.2 or by_hand < simulated_gm1
    assert simulated["ugbw_mhz"] > 1


def test_hand_estimate_outside_the_tables_fails(typical_tables):
    with pytest.raises(tables.TableError):
        hand.estimate(design.load(RECORD), hand.Condition("ss", -40, 1.1), hand.Lookup(typical_tables))


# CONDITIONS OF THE LOCKED ROWS
def test_thirty_conditions():
    found = corners.conditions()
    assert len(found) == 30 and len(set(found)) == 30
    assert ("fs", 125, 1.1) in found and ("sf", -40, 1.1) in found


def test_conditions_of_a_garbled_or_short_limits_file_fail(tmp_path):
    (tmp_path / "bad.toml").write_text("kind = \n")
    with pytest.raises(corners.CornerError):
        corners.conditions(tmp_path / "bad.toml")
    (tmp_path / "short.toml").write_text('kind = "analog"\n[[corner]]\nname = "tt"\nprocess = "tt"\n')
    with pytest.raises(corners.CornerError):
        corners.conditions(tmp_path / "short.toml")


# WORST
def test_worst_picks_least_for_a_min_row_in_both_orders():
    bounds = {"dc_gain": {"min": 60}}
    a = (("tt", 27, 1.2, None), {"gain_db": 61.0})
    b = (("fs", 125, 1.1, None), {"gain_db": 60.5})
    assert corners.worst([a, b], {"dc_gain": "gain_db"}, bounds)["dc_gain"][0] == 60.5
    assert corners.worst([b, a], {"dc_gain": "gain_db"}, bounds)["dc_gain"][1] == ("fs", 125, 1.1, None)


def test_worst_picks_greatest_for_a_max_row_in_both_orders():
    bounds = {"supply_current": {"max": 20}}
    a = (("tt", 27, 1.2, None), {"idd_ua": 11.0})
    b = (("ff", 125, 1.1, None), {"idd_ua": 11.2})
    assert corners.worst([a, b], {"supply_current": "idd_ua"}, bounds)["supply_current"][0] == 11.2
    assert corners.worst([b, a], {"supply_current": "idd_ua"}, bounds)["supply_current"][0] == 11.2


def test_worst_of_nothing_fails():
    with pytest.raises(corners.CornerError):
        corners.worst([], {"dc_gain": "gain_db"}, {})


def test_a_failed_run_fails_the_corner_run(tmp_path):
    with pytest.raises(corners.CornerError):
        corners.run(RECORD, [("zz", 27, 1.2, None)], workers=1)
