import math
import random
import sqlite3
import threading
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import replace
from pathlib import Path

import pytest

from lacon.sizing import design as records
from lacon.sizing import hand, measure, search
from lacon.sizing.cache import CacheError

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "miller_ota" / "hand.toml"
SCOUTS = len(search.SCOUTING)            # runs of one candidate
CASES = ROOT / "tests" / "cases" / "search"

try:
    import distributed
except ImportError:
    distributed = None

GOOD = {"gain_db": 70.0, "ugbw_mhz": 1.5, "pm_deg": 65.0, "idd_ua": 10.0, "offset_mv": 0.0,
        "sat_margin_mv": 100.0, "gm1_us": 20.0, "gm3_us": 10.0, "gm6_us": 80.0}
SS_COLD = search.condition("ss", -40, 1.2)


class Fake:
    """A bench stand-in: good figures everywhere unless `figures` says otherwise, every call counted."""

    def __init__(self, figures=None, fail=None):
        self.figures = figures or (lambda design, run: {})
        self.fail = fail or (lambda design, run: False)
        self.calls = []
        self.lock = threading.Lock()

    def __call__(self, design, run, run_dir, deck, post):
        with self.lock:
            self.calls.append((design, run))
        if self.fail(design, run):
            raise measure.MeasureError(f"ngspice failed in {run_dir} (exit 1)")
        found = dict(GOOD)
        if run[4] is not None:
            found["offset_mv"] = 1.0 if run[4] % 2 else -1.0
        found.update(self.figures(design, run))
        return found


@pytest.fixture
def threads():
    with ThreadPoolExecutor(max_workers=2) as executor:
        yield executor


@pytest.fixture(scope="module")
def finished(tmp_path_factory):
    """A whole search on the fake bench, to its verified end, with its cache file."""
    folder = tmp_path_factory.mktemp("finished")
    fake = Fake()
    with ThreadPoolExecutor(max_workers=2) as executor:
        found = fake_search(folder, executor, fake, 2000, cache=search.bench_cache(folder / "cache.sqlite"))
    return found, fake, folder


def fake_search(tmp_path, executor, fake, budget, seed=1, cache=None, method="local", log=None):
    lines = [] if log is None else log
    return search.run(budget, seed, method, RECORD, executor, cache, log=lines.append,
                      simulate=fake, run_root=tmp_path / "runs")


def scouted(figures=None):
    """Results at every scouting condition, good unless `figures` maps a run to changes."""
    figures = figures or {}
    return {run: {**GOOD, **figures.get(run, {})} for run in search.SCOUTING}


def start():
    return records.load(RECORD)


# SPACE
def test_record_maps_to_a_vector_and_back():
    space = search.Space()
    vector = space.vector_of(start())
    assert space.design(vector) == start()
    assert vector.rz_halves == 19 and vector.cc_units == 9


def test_every_step_and_draw_stays_on_the_grid():
    space = search.Space()
    vector = space.vector_of(start())
    moved = 0
    for name, direction in space.moves():
        step = space.step(vector, name, direction)
        design = space.design(step) if step else None
        if design is not None:
            assert records.check(design) == []
            moved += 1
    assert moved >= 20
    rng = random.Random(5)
    drawn = [space.design(space.draw(rng)) for _ in range(100)]
    drawn = [design for design in drawn if design is not None]
    assert len(drawn) > 50
    for design in drawn:
        assert records.check(design) == []


def test_points_step_to_the_next_characterised_point():
    space = search.Space()
    vector = space.vector_of(start())
    assert space.step(vector, "pair_w", 1).pair_w == 5.0
    assert space.step(vector, "pair_l", -1).pair_l == 2.0
    assert space.step(vector, "pair_l", 1) is None          # no nfet point of W 3 at L 8
    assert space.step(vector, "ib_ua", -1) is None
    assert space.step(vector, "ib_ua", 1).ib_ua == 1.25
    assert space.step(vector, "rz_halves", 1).rz_halves == 20


def test_m6_keeps_the_load_current_per_square():
    space = search.Space()
    vector = space.vector_of(start())
    assert space.design(vector).cs.fingers == 16
    assert space.design(vector._replace(load_fingers=8)).cs.fingers == 32
    assert space.design(vector._replace(sink_fingers=4)).cs.fingers == 8
    assert space.design(vector._replace(tail_fingers=4)).cs.fingers == 8
    assert space.design(vector._replace(cs_l=4.0)).cs.fingers == 32
    assert space.design(vector._replace(load_fingers=16, sink_fingers=16)) is None     # past 64 fingers


@pytest.mark.parametrize("change", [
    lambda d: d.with_group("cs", w=3),
    lambda d: d.with_group("sink", l=2),
    lambda d: d.with_group("cs", fingers=15),
    lambda d: replace(d, rz=records.Resistor(1.41, 9.25, 1)),
    lambda d: replace(d, rz=records.Resistor(0.69, 9.5, 1))])
def test_record_outside_the_space_is_refused(change):
    with pytest.raises(search.SearchError, match="outside the space"):
        search.Space().vector_of(change(start()))


# JUDGEMENT
def test_good_figures_are_feasible():
    candidate = search.judge(None, start(), scouted(), {})
    assert candidate.feasible and candidate.cost == 0


@pytest.mark.parametrize("run, figure, at_limit, at_target", [
    (search.TYPICAL, "gain_db", 60.0, 63.0),
    (search.condition("ff", 125, 1.1), "gain_db", 60.0, 60.5),
    (search.condition("ss", -40, 1.1), "ugbw_mhz", 1.0, 1.3),
    (search.TYPICAL, "pm_deg", 55.0, 60.0),
    (search.condition("fs", 125, 1.1, "low"), "pm_deg", 55.0, 57.0),
    (search.condition("sf", -40, 1.1), "idd_ua", 20.0, 14.0)])
def test_a_row_at_its_limit_but_inside_the_margin_is_infeasible(run, figure, at_limit, at_target):
    assert not search.judge(None, start(), scouted({run: {figure: at_limit}}), {}).feasible
    assert search.judge(None, start(), scouted({run: {figure: at_target}}), {}).feasible
    past = at_target * (1 - 1e-6) if figure != "idd_ua" else at_target * (1 + 1e-6)
    assert not search.judge(None, start(), scouted({run: {figure: past}}), {}).feasible


def test_offset_and_area_rows_hold_their_targets():
    design = start()
    ratio = lambda sigma: {search.TYPICAL: {"gm1_us": 10.0, "gm3_us": 10.0 * sigma}}
    found = {ratio_value: search.pelgrom_mv(design, {**GOOD, "gm1_us": 10.0, "gm3_us": 10.0 * ratio_value})
             for ratio_value in (0.5, 1.5)}
    assert found[0.5] < hand.TARGETS["offset_mv"] < found[1.5] < 2.5 * 1.5
    assert search.judge(None, design, scouted(ratio(0.5)), {}).feasible
    assert "offset" in search.judge(None, design, scouted(ratio(1.5)), {}).missed

    # the estimate is the floorplan's box, where 40 units of Cc would also pass the area row
    big = replace(design, cc=records.Capacitor(10, 20))
    assert 5000 < hand.area_estimate_um2(big) < 10000
    assert "area" in search.judge(None, big, scouted(), {}).missed


def test_offset_row_needs_the_tt_run():
    results = scouted()
    del results[search.TYPICAL]
    with pytest.raises(search.SearchError, match="tt 27 C 1.2 V"):
        search.judge(None, start(), results, {})


@pytest.mark.parametrize("first, second", [(61.0, 64.0), (64.0, 61.0)])
def test_worst_run_decides_a_row_in_either_order(first, second):
    cold, typical = search.condition("ss", -40, 1.1), search.TYPICAL
    results = scouted({cold: {"gain_db": first, "idd_ua": first / 5}, typical: {"gain_db": second,
                                                                                  "idd_ua": second / 5}})
    candidate = search.judge(None, start(), results, {})
    assert candidate.missed["gain"] == pytest.approx((63 - 61) / 63)
    assert candidate.current == pytest.approx(64 / 5)


def test_zero_below_half_the_ugbw_is_a_miss():
    design = replace(start(), rz=records.Resistor(1.41, 20, 1))
    cold = search.condition("sf", -40, 1.1)
    assert search.judge(None, design, scouted({cold: {"ugbw_mhz": 1.5}}), {}).feasible
    # a 13 MHz crossing passes the UGBW row, but the zero now sits below half of it
    assert search.judge(None, design, scouted({cold: {"ugbw_mhz": 13.0}}), {}).missed == {"zero": 1.0}


def test_failed_run_makes_a_failed_candidate():
    results = scouted()
    run = search.condition("ff", 125, 1.1)
    del results[run]
    candidate = search.judge(None, start(), results, {run: "ngspice failed"})
    assert candidate.failed and not candidate.feasible
    assert candidate.cost == math.inf


def feasible(area, current, ib=1.0):
    """A feasible candidate of a given area (MIM units) and supply current."""
    design = replace(start(), ib_ua=ib, cc=records.Capacitor(10, area))
    return search.judge(None, design, scouted({run: {"idd_ua": current} for run in search.SCOUTING}), {})


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_smaller_area_ranks_first_in_either_order(order):
    pair = [feasible(8, 12.0), feasible(9, 9.0)]
    assert search.ranked([pair[i] for i in order])[0].design.cc.units == 8


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_equal_area_ranks_less_current_first_in_either_order(order):
    pair = [feasible(9, 12.0), feasible(9, 9.0)]
    assert search.ranked([pair[i] for i in order])[0].current == 9.0


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_feasible_ranks_above_a_smaller_infeasible_one_in_either_order(order):
    small = replace(start(), cc=records.Capacitor(10, 2))
    pair = [search.judge(None, small, scouted({search.TYPICAL: {"gain_db": 62.9}}), {}), feasible(9, 10.0)]
    assert search.ranked([pair[i] for i in order])[0].feasible


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_infeasible_rank_by_cost_in_either_order(order):
    pair = [search.judge(None, start(), scouted({search.TYPICAL: {"gain_db": gain}}), {}) for gain in (50.0, 62.0)]
    assert search.ranked([pair[i] for i in order])[0].missed["gain"] == pytest.approx(1 / 63)


# VERIFICATION
def limits():
    return search.hand.limits(search.LIMITS)


def all_conditions():
    return [search.condition(*c) for c in search.corners.conditions(search.LIMITS)]


def samples(spread=1.0, count=40):
    return {search.condition("tt", 27, 1.2, seed=k): {**GOOD, "offset_mv": spread * (1 if k % 2 else -1)}
            for k in range(1, count + 1)}


def test_thirty_conditions_and_forty_samples():
    assert len(all_conditions()) == 30
    assert limits()["offset_sigma"]["samples"] == 40


@pytest.mark.parametrize("gain, idd, held", [(60.0, 20.0, True), (59.99, 20.0, False), (60.0, 20.01, False)])
def test_verdict_holds_exactly_at_the_limits(gain, idd, held):
    conditions = all_conditions()
    results = {run: dict(GOOD) for run in conditions}
    results[conditions[3]].update(gain_db=gain, idd_ua=idd)
    results.update(samples())
    found = search.verdict(results, {}, conditions, list(samples()), limits())
    assert found.held is held
    assert found.worst["dc_gain"] == (gain, conditions[3])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_verdict_picks_the_worst_in_either_order(order):
    conditions = all_conditions()
    results = {run: dict(GOOD) for run in conditions}
    picked = [conditions[2], conditions[20]]
    values = [(61.0, 1.2, 56.0, 13.0), (62.0, 1.1, 57.0, 15.0)]
    for run, (gain, ugbw, pm, idd) in zip([picked[i] for i in order], values):
        results[run].update(gain_db=gain, ugbw_mhz=ugbw, pm_deg=pm, idd_ua=idd)
    results.update(samples())
    found = search.verdict(results, {}, conditions, list(samples()), limits())
    first = picked[order[0]]
    second = picked[order[1]]
    assert found.worst["dc_gain"] == (61.0, first) and found.worst["ugbw"] == (1.1, second)
    assert found.worst["phase_margin"] == (56.0, first) and found.worst["supply_current"] == (15.0, second)


def test_verdict_judges_the_sample_sigma():
    conditions = all_conditions()
    results = {run: dict(GOOD) for run in conditions}
    held = search.verdict({**results, **samples(2.4)}, {}, conditions, list(samples()), limits())
    missed = search.verdict({**results, **samples(2.6)}, {}, conditions, list(samples()), limits())
    assert held.held and held.sigma_mv == pytest.approx(2.4 * math.sqrt(40 / 39))
    assert missed.misses == [("offset_sigma", None)]


def test_verdict_fails_on_a_failed_or_missing_sample_and_misses_a_failed_condition():
    conditions = all_conditions()
    results = {run: dict(GOOD) for run in conditions}
    sample = list(samples())
    with pytest.raises(search.SearchError, match="seed 7 failed"):
        search.verdict({**results, **samples()}, {sample[6]: "ngspice failed"}, conditions, sample, limits())
    partial = {**results, **samples()}
    del partial[sample[0]]
    with pytest.raises(search.SearchError, match="seed 1"):
        search.verdict(partial, {}, conditions, sample, limits())
    del results[conditions[5]]
    found = search.verdict({**results, **samples()}, {conditions[5]: "ngspice failed"}, conditions, sample, limits())
    assert found.misses == [("failed", conditions[5])]


# SEARCH WITH A FAKE BENCH
@pytest.mark.parametrize("budget", [1, 8, 21, 37])
def test_budget_stops_the_search_at_exactly_n(tmp_path, threads, budget):
    fake = Fake(figures=lambda design, run: {"gain_db": 62.0 + design.cc.units / 10})
    found = fake_search(tmp_path, threads, fake, budget)
    assert len(fake.calls) == budget == found.budget.used
    assert found.stopped == "the budget ran out"


def test_budget_stops_the_random_search_at_exactly_n(tmp_path, threads):
    fake = Fake()
    found = fake_search(tmp_path, threads, fake, 29, method="random")
    assert len(fake.calls) == 29 == found.budget.used


def test_random_search_verifies_its_best_while_the_budget_allows(tmp_path, threads):
    lines = []
    found = fake_search(tmp_path, threads, Fake(), 200, method="random", log=lines)
    assert found.chosen is not None and found.chosen is found.best and found.verification.held
    assert found.budget.used <= 200
    assert any(line.startswith("verifying a candidate") for line in lines)


@pytest.mark.parametrize("budget", [0, -3, 2.5, True])
def test_bad_budget_is_refused(tmp_path, threads, budget):
    with pytest.raises(search.SearchError, match="budget"):
        fake_search(tmp_path, threads, Fake(), budget)


def test_progress_names_simulations_cost_and_area(tmp_path, threads):
    lines = []
    fake_search(tmp_path, threads, Fake(), 16, log=lines)
    area = hand.area_estimate_um2(start())
    assert lines[0].startswith(f"{SCOUTS}/16 simulations, best cost 0.000, best area {area:.0f} um2")
    assert lines[-1].startswith("stopped after 16 of 16 simulations")


def test_failed_runs_give_no_pass(tmp_path, threads):
    fake = Fake(fail=lambda design, run: run[0] == "ff")
    lines = []
    found = fake_search(tmp_path, threads, fake, 60, log=lines)
    assert found.best is None and found.chosen is None and found.first_feasible is None
    assert found.least is None
    assert any("failed: ngspice failed" in line for line in lines)


def test_a_failed_run_is_not_cached(tmp_path, threads):
    cache = search.bench_cache(tmp_path / "cache.sqlite")
    failing = Fake(fail=lambda design, run: run[0] == "ff")
    fake_search(tmp_path, threads, failing, SCOUTS, cache=cache)
    again = Fake()
    found = fake_search(tmp_path, threads, again, SCOUTS, cache=cache)
    ff = sum(1 for run in search.SCOUTING if run[0] == "ff")
    assert [(design, run[0]) for design, run in again.calls[:ff]] == [(start(), "ff")] * ff
    assert found.first_feasible == ff and found.candidates > 1


def test_garbled_result_stops_the_search(tmp_path, threads):
    def short(design, run, run_dir, deck, post):
        return {name: 1.0 for name in measure.FIGURES}

    with pytest.raises(search.SearchError, match="no full set of figures"):
        search.run(8, 1, "local", RECORD, threads, None, log=lambda line: None, simulate=short,
                   run_root=tmp_path)


def test_search_verifies_and_stops_when_the_best_holds(finished):
    found = finished[0]
    assert found.chosen is not None and found.chosen is found.best
    assert found.chosen.area < hand.area_estimate_um2(start())
    assert found.verification.held
    assert found.stopped.startswith("the best candidate held")
    assert found.budget.used < 2000


def test_a_missed_condition_joins_the_scouting_set(tmp_path, threads):
    # every design at ib 1 uA misses the gain row at ss, -40 C, 1.2 V only
    fake = Fake(figures=lambda design, run: {"gain_db": 59.0} if run == SS_COLD and design.ib_ua == 1 else {})
    lines = []
    found = fake_search(tmp_path, threads, fake, 3000, log=lines)
    assert SS_COLD in found.scouting and SS_COLD not in search.SCOUTING
    assert any("missed: dc_gain at ss -40 C 1.2 V" in line for line in lines)
    assert found.chosen is not None and found.chosen.design.ib_ua > 1
    assert SS_COLD in found.chosen.results


def test_a_missed_sample_sigma_tightens_the_offset_target(tmp_path, threads):
    # the samples spread 1.5 times as wide as the Pelgrom estimate
    def figures(design, run):
        if run[4] is None:
            return {}
        spread = 1.5 * search.pelgrom_mv(design, GOOD)
        return {"offset_mv": spread if run[4] % 2 else -spread}

    lines = []
    found = fake_search(tmp_path, threads, Fake(figures=figures), 3000, log=lines)
    assert any("missed: offset_sigma" in line for line in lines)
    assert found.offset_target < hand.TARGETS["offset_mv"]
    assert found.chosen is not None and found.verification.held
    assert search.pelgrom_mv(found.chosen.design, GOOD) <= found.offset_target


def test_random_search_follows_its_seed(tmp_path, threads):
    runs = {}
    for seed in (4, 4, 5):
        fake = Fake(figures=lambda design, run: {"gain_db": 50.0})
        fake_search(tmp_path, threads, fake, 40, seed=seed, method="random")
        runs.setdefault(seed, []).append([design for design, _ in fake.calls])
    assert runs[4][0] == runs[4][1]
    assert runs[4][0] != runs[5][0]


def test_local_search_order_follows_its_seed(tmp_path, threads):
    order = {}
    for seed in (2, 2, 3):
        fake = Fake(figures=lambda design, run: {"gain_db": 62.0 + design.cc.units / 10})
        fake_search(tmp_path, threads, fake, 48, seed=seed)
        order.setdefault(seed, []).append([design for design, _ in fake.calls])
    assert order[2][0] == order[2][1] and order[2][0] != order[3][0]


# CACHE
def test_a_repeated_design_runs_nothing(finished, threads):
    one, first, folder = finished
    second = Fake()
    two = fake_search(folder, threads, second, 2000, cache=search.bench_cache(folder / "cache.sqlite"))
    assert one.chosen is not None and len(first.calls) == one.budget.used > 100
    assert second.calls == [] and two.budget.used == 0
    assert two.chosen.design == one.chosen.design and two.chosen.results == one.chosen.results


def test_a_changed_bench_text_misses_the_cache(tmp_path, threads):
    deck = tmp_path / "ac.sp"
    deck.write_text(measure.DECK.read_text())
    post = tmp_path / "post.py"
    post.write_text((ROOT / "benches" / "sat_margin.py").read_text())
    path = tmp_path / "cache.sqlite"

    def again():
        fake = Fake()
        search.run(SCOUTS, 1, "local", RECORD, threads, search.bench_cache(path, deck, ("python3", post)),
                   log=lambda line: None, simulate=fake, run_root=tmp_path, deck=deck, post=("python3", post))
        return sum(1 for design, _ in fake.calls if design == start())

    assert again() == SCOUTS
    assert again() == 0
    deck.write_text(deck.read_text().replace("* supply, reference current and load", "* supply and load"))
    assert again() == SCOUTS
    post.write_text(post.read_text() + "\n")
    assert again() == SCOUTS


def test_a_corrupt_cache_fails_with_a_message(tmp_path, capsys):
    path = tmp_path / "cache.sqlite"
    path.write_bytes(b"this is no database\n" * 200)
    with pytest.raises(CacheError, match="not a readable run cache"):
        search.bench_cache(path)
    assert search.main(["--budget", "8", "--cache", str(path), "--out", str(tmp_path / "out.toml")]) == 1
    captured = capsys.readouterr()
    assert "not a readable run cache" in captured.err and "simulations" not in captured.out
    assert not (tmp_path / "out.toml").exists()


def test_a_garbled_cache_entry_fails_with_a_message(tmp_path, threads):
    path = tmp_path / "cache.sqlite"
    fake_search(tmp_path, threads, Fake(), 8, cache=search.bench_cache(path))
    with sqlite3.connect(path) as db:
        db.execute("UPDATE runs SET figures = '{\"gain_db\": 70}'")
    with pytest.raises(CacheError, match="garbled entry"):
        fake_search(tmp_path, threads, Fake(), 8, cache=search.bench_cache(path))


# ONE RUN
def test_transconductances_sum_each_group(tmp_path):
    design = start().with_group("pair", fingers=2).with_group("load", fingers=2).with_group("cs", fingers=1)
    (tmp_path / "oppoint.txt").write_text((CASES / "oppoint.txt").read_text())
    found = measure.transconductances(tmp_path, design)
    assert found == {"gm1_us": pytest.approx(22.0), "gm3_us": pytest.approx(30.0), "gm6_us": pytest.approx(80.0)}
    with pytest.raises(measure.MeasureError, match="expected 4"):
        measure.transconductances(tmp_path, design.with_group("load", fingers=4))
    (tmp_path / "oppoint.txt").write_text((CASES / "oppoint.txt").read_text().replace("1.50000e-05", "1.5.0"))
    with pytest.raises(measure.MeasureError, match="garbled gm row"):
        measure.transconductances(tmp_path, design)
    (tmp_path / "oppoint.txt").unlink()
    with pytest.raises(measure.MeasureError, match="cannot read gm"):
        measure.transconductances(tmp_path, design)


def test_search_with_the_real_bench(tmp_path):
    cache = search.bench_cache(tmp_path / "cache.sqlite")
    with ProcessPoolExecutor(max_workers=4) as executor:
        found = search.run(SCOUTS + 2, 1, "local", RECORD, executor, cache, log=lambda line: None,
                           run_root=tmp_path / "runs", timeout=120)
    assert found.budget.used == SCOUTS + 2 and found.first_feasible == SCOUTS
    assert found.best is not None and found.best.design == start()
    typical = found.best.results[search.TYPICAL]
    # the search's own bench scales Rz's body to the kit's value at the temperature
    direct = measure.measure(RECORD, "tt", 27, 1.2, run_dir=tmp_path / "direct", rz_tempco=True)
    assert {name: typical[name] for name in measure.FIGURES} == direct
    assert 0.3 < typical["gm3_us"] / typical["gm1_us"] < 2
    assert search.pelgrom_mv(start(), typical) < hand.TARGETS["offset_mv"]


@pytest.mark.xfail(distributed is None, reason="distributed is not installed", raises=ImportError, strict=True)
def test_dask_executor_gives_the_same_figures(tmp_path):
    from distributed import Client, LocalCluster

    with LocalCluster(n_workers=2, threads_per_worker=1, processes=True, host="127.0.0.1",
                      dashboard_address=None) as cluster, Client(cluster, timeout=60) as client:
        assert client.scheduler_info()["address"].startswith("tcp://127.0.0.1:")
        found = search.run(SCOUTS, 1, "local", RECORD, client.get_executor(), None, log=lambda line: None,
                           run_root=tmp_path / "dask", timeout=120)
        workers = len(client.scheduler_info()["workers"])
    assert workers == 2
    with ProcessPoolExecutor(max_workers=2) as executor:
        local = search.run(SCOUTS, 1, "local", RECORD, executor, None, log=lambda line: None,
                           run_root=tmp_path / "local", timeout=120)
    assert found.budget.used == SCOUTS and found.best is not None
    assert found.best.results == local.best.results
    assert len(list((tmp_path / "dask").iterdir())) == 2


# RECORD AND COMMAND
def outcome(method, seed, first, area=3000.0, held=True):
    return search.Outcome(method, seed, first, area, 100, held)


def test_median_puts_not_met_above_every_number():
    assert search.median([3, 1, 2]) == 2
    assert search.median([4, 1, 3, 2]) == 2.5
    assert search.median([None, 1, None, 2, None]) is None
    assert search.median([None, 1, 2, 3, 4, None]) == 3.5
    assert search.median([None, 1, 2, None]) is None


def test_record_gives_medians_and_their_ratio():
    outcomes = [outcome("local", k, 8) for k in range(1, 11)] + \
               [outcome("random", k, 40 + k) for k in range(1, 11)]
    text = " ".join(search.record_text(outcomes, 400, "python3 -m lacon search --record --budget 400", "today").split())
    assert "is 8 for the search and 45.5 for the random baseline, and their ratio is 5.7." in text
    assert "times fewer than the baseline is met." in text
    close = [outcome("local", k, 10) for k in range(1, 11)] + [outcome("random", k, 49) for k in range(1, 11)]
    close = " ".join(search.record_text(close, 400, "cmd", "today").split())
    assert "their ratio is 4.9. " in close and "times fewer than the baseline is not met." in close
    assert "``python3 -m lacon search --record --budget 400`` on today" in text
    assert text.count("* - ") == 11
    assert "reached a feasible candidate in 10 of its 10 runs, with a median best area of 3000 um2." in text


def test_record_says_when_the_baseline_is_not_met():
    outcomes = [outcome("local", k, 8) for k in range(1, 11)] + \
               [outcome("random", k, None if k > 3 else 200, None if k > 3 else 2000.0, None if k > 3 else False)
                for k in range(1, 11)]
    text = " ".join(search.record_text(outcomes, 400, "cmd", "today").split())
    assert "not met within the budget for the random baseline" in text
    assert "ratio is at least 50.0, because the random median is not met within the budget of 400" in text
    assert "The random baseline reached a feasible candidate in 3 of its 10 runs." in text
    assert "none feasible" in text and "not run" in text


def section(title, body):
    return f"{title}\n{'-' * len(title)}\n\n{body}\n"


def test_record_keeps_the_sections_of_other_starts_and_replaces_its_own():
    first = search.merged(None, "From a, 8 scouting conditions", section("From a, 8 scouting conditions", "alpha"))
    both = search.merged(first, "From b, 10 scouting conditions", section("From b, 10 scouting conditions", "two"))
    assert list(search.sections(both)) == ["From a, 8 scouting conditions", "From b, 10 scouting conditions"]
    again = search.merged(both, "From a, 8 scouting conditions", section("From a, 8 scouting conditions", "gamma"))
    found = search.sections(again)
    assert list(found) == ["From a, 8 scouting conditions", "From b, 10 scouting conditions"]
    assert "gamma" in found["From a, 8 scouting conditions"] and "alpha" not in again
    assert "two" in found["From b, 10 scouting conditions"]


@pytest.mark.parametrize("text, why", [
    ("", "not a search record"),
    ("Search record\n=============\n\nno section here\n", "no record section"),
    ("Search record\n=============\n\nA\n-\n\none\nA\n-\n\ntwo\n", "twice"),
    ("Search\nrecord\n\nA\n-\n", "not a search record"),
])
def test_record_file_out_of_form_fails(text, why):
    with pytest.raises(search.SearchError, match=why):
        search.sections(text)


def test_record_section_names_its_start_and_scouting_set():
    assert search.section_title(search.START) == \
        f"From designs/miller_ota/hand.toml, {len(search.SCOUTING)} scouting conditions"
    text = search.record_text([outcome("local", 1, 8), outcome("random", 1, None, None, None)], 400, "cmd",
                              "today", title="From x, 3 scouting conditions")
    assert text.startswith("From x, 3 scouting conditions\n-----------------------------\n")


def test_committed_record_is_in_the_record_form():
    assert "From designs/miller_ota/hand.toml, 8 scouting conditions" in search.sections(search.RECORD.read_text())


def test_command_refuses_bad_arguments(tmp_path):
    for argv in (["--budget", "0"], ["--seed", "1"], ["--budget", "8", "--workers", "0"]):
        with pytest.raises(SystemExit) as exit:
            search.main(argv)
        assert exit.value.code == 2


def test_command_fails_on_a_missing_start_record(tmp_path, capsys):
    code = search.main(["--budget", "8", "--start", str(tmp_path / "none.toml"), "--cache",
                        str(tmp_path / "cache.sqlite"), "--out", str(tmp_path / "out.toml")])
    assert code == 1 and "cannot read design record" in capsys.readouterr().err
    assert not (tmp_path / "out.toml").exists()


def test_default_output_leaves_the_committed_record_alone():
    assert search.OUT != search.START and "build" in search.OUT.parts


def test_chosen_record_names_the_search(tmp_path, finished):
    found = finished[0]
    search.write_chosen(found, tmp_path / "chosen.toml", "python3 -m lacon search --budget 2000 --seed 1")
    first = (tmp_path / "chosen.toml").read_text().splitlines()[0]
    assert first.startswith("# written by `python3 -m lacon search --budget 2000 --seed 1` after ")
    assert records.load(tmp_path / "chosen.toml") == found.chosen.design
