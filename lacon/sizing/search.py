"""Discrete search of the op-amp over characterised points, measured by the ac bench, and its random baseline."""
import argparse
import datetime
import math
import os
import random
import statistics
import sys
import textwrap
import threading
import time
from concurrent.futures import ProcessPoolExecutor
from concurrent.futures import TimeoutError as FutureTimeout
from dataclasses import dataclass, field, replace
from pathlib import Path
from typing import NamedTuple

from lacon import arguments
from lacon.kit import paths
from lacon.kit import points as kit
from lacon.sizing import corners, hand, measure, netlist
from lacon.sizing import design as records
from lacon.sizing.cache import Cache, CacheError, digest

ROOT = measure.ROOT
START = ROOT / "designs" / "miller_ota" / "hand.toml"
OUT = ROOT / "build" / "search" / "chosen.toml"
CACHE = ROOT / "build" / "search" / "cache.sqlite"
RUNS = ROOT / "build" / "search" / "runs"
RECORD = ROOT / "doc" / "search_record.rst"
LIMITS = ROOT / corners.LIMITS
WORKERS = max(1, min(4, os.cpu_count() or 1))
RECORD_SEEDS = 10
RECORD_BUDGET = 400         # the committed record's, as `make search-record` runs it
GOAL_SIMULATIONS = 50       # the search's median to meet every row, and its ratio to the baseline
GOAL_RATIO = 5

NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
IB_GRID = (1.0, 1.25, 1.5, 1.75, 2.0)
CC_UNIT_UM = 10.0
RZ_WIDTH_UM = 1.41
COUNTS = {"pair_fingers": range(2, 17, 2), "load_fingers": range(1, 17), "tail_fingers": range(1, 9),
          "bias_fingers": range(1, 5), "sink_fingers": range(1, 17), "cc_units": range(1, 41),
          "rz_halves": range(1, 41)}
CS_FINGERS_MAX = 64
RUN_FIGURES = measure.FIGURES + tuple(measure.GM)
MISMATCH_AT = ("tt", 27.0, 1.2)
WAVE = 4                    # scouting runs in the first wave once a feasible best is in hand
VERIFY_ROUNDS = 50          # verifications of one search, a guard against endless re-ranking
DRAWS_PER_RUN = 200         # random draws allowed per simulation of the budget

# limit rows of the locked table and the figure each reads
ROWS = {"dc_gain": "gain_db", "ugbw": "ugbw_mhz", "phase_margin": "pm_deg", "supply_current": "idd_ua"}


class SearchError(RuntimeError):
    pass


def condition(corner, temp, vdd, res_cap=None, seed=None):
    """A run's condition as the cache keys it: (corner, temp, vdd, res_cap, seed)."""
    return (corner, float(temp), float(vdd), res_cap or None, seed)


SCOUTING = tuple(condition(c.corner, c.temp, c.vdd, c.res_cap) for c in hand.SCOUTING)
TYPICAL = SCOUTING[0]


def label(run):
    corner, temp, vdd, res_cap, seed = run
    text = f"{corner} {temp:g} C {vdd:g} V"
    if res_cap:
        text += f" res/cap {res_cap}"
    if seed is not None:
        text += f" seed {seed}"
    return text


# SPACE
class Vector(NamedTuple):
    ib_ua: float
    pair_w: float
    pair_l: float
    pair_fingers: int
    load_w: float
    load_l: float
    load_fingers: int
    cs_l: float
    mirror_w: float
    mirror_l: float
    tail_fingers: int
    bias_fingers: int
    sink_fingers: int
    cc_units: int
    rz_halves: int


PARTNER = {"pair_w": ("pair_l", NFET), "pair_l": ("pair_w", NFET), "load_w": ("load_l", PFET),
           "load_l": ("load_w", PFET), "mirror_w": ("mirror_l", NFET), "mirror_l": ("mirror_w", NFET)}


class Space:
    """Every coordinate on its grid. M6's finger count is not a coordinate: it follows the load
    and the ratio of the sink to the tail, so that M6 runs at M4's current per W/L. Tail, bias
    and sink share one point, because they mirror M8."""

    def __init__(self):
        self.points = {model: [(round(w, 6), round(l, 6)) for w, l in kit.points(model)]
                       for model in (NFET, PFET)}
        self.known = {model: set(points) for model, points in self.points.items()}
        self.admitted = set()
        self.drawable = {}              # finger counts of every group -> the primitives draw them
        self.parasitics = ()            # the start record's wiring, carried by every candidate

    def values(self, vector, name):
        if name == "ib_ua":
            return list(IB_GRID)
        if name in COUNTS:
            return list(COUNTS[name])
        if name == "cs_l":
            return sorted(l for w, l in self.points[PFET] if w == vector.load_w)
        partner, model = PARTNER[name]
        other = getattr(vector, partner)
        if name.endswith("_w"):
            return sorted(w for w, l in self.points[model] if l == other)
        return sorted(l for w, l in self.points[model] if w == other)

    def step(self, vector, name, direction):
        """The next value of one coordinate up or down its grid, or None at the end of it."""
        values = self.values(vector, name)
        now = getattr(vector, name)
        if now not in values:
            return None
        index = values.index(now) + direction
        if not 0 <= index < len(values):
            return None
        return vector._replace(**{name: values[index]})

    def moves(self):
        return [(name, direction) for name in Vector._fields for direction in (1, -1)]

    def cs_fingers(self, vector):
        ratio = 2 * vector.sink_fingers / vector.tail_fingers
        return hand.cs_fingers((vector.load_w, vector.load_l), vector.load_fingers,
                               (vector.load_w, vector.cs_l), ratio)

    def design(self, vector):
        """The design record of a vector, or None when the vector leaves the grid."""
        if (vector.pair_w, vector.pair_l) not in self.known[NFET] \
                or (vector.mirror_w, vector.mirror_l) not in self.known[NFET] \
                or (vector.load_w, vector.load_l) not in self.known[PFET] \
                or (vector.load_w, vector.cs_l) not in self.known[PFET]:
            return None
        if vector.ib_ua not in IB_GRID or any(getattr(vector, n) not in r for n, r in COUNTS.items()):
            return None
        cs = self.cs_fingers(vector)
        if cs > CS_FINGERS_MAX:
            return None
        mirror = (vector.mirror_w, vector.mirror_l)
        candidate = records.Design(
            ib_ua=vector.ib_ua,
            pair=records.Group(NFET, vector.pair_w, vector.pair_l, vector.pair_fingers),
            load=records.Group(PFET, vector.load_w, vector.load_l, vector.load_fingers),
            tail=records.Group(NFET, *mirror, vector.tail_fingers),
            bias=records.Group(NFET, *mirror, vector.bias_fingers),
            cs=records.Group(PFET, vector.load_w, vector.cs_l, cs),
            sink=records.Group(NFET, *mirror, vector.sink_fingers),
            cc=records.Capacitor(CC_UNIT_UM, vector.cc_units),
            rz=records.Resistor(RZ_WIDTH_UM, vector.rz_halves / 2, 1),
            parasitics=self.parasitics)

        # the primitives must be able to draw it, for example every mirror within half a pitch
        counts = tuple(getattr(candidate, group).fingers for group in records.GROUPS)
        if counts not in self.drawable:
            try:
                netlist.devices(candidate)
                self.drawable[counts] = True
            except records.DesignError:
                self.drawable[counts] = False
        return candidate if self.drawable[counts] else None

    def admit(self, design):
        """Raise unless the record passes the design check. Every simulated candidate comes here."""
        if design not in self.admitted:
            problems = records.check(design)
            if problems:
                raise SearchError(f"the space made an off-grid design: {'; '.join(problems)}")
            self.admitted.add(design)

    def vector_of(self, design):
        """The vector of a record that the space can hold; SearchError says why it can't."""
        mirror = {(g.w, g.l) for g in (design.tail, design.bias, design.sink)}
        problems = []
        if len(mirror) != 1:
            problems.append("tail, bias and sink must share one point")
        if design.cs.w != design.load.w:
            problems.append("M6 must take the load's finger width")
        if design.cc.unit_um != CC_UNIT_UM or design.rz.w_um != RZ_WIDTH_UM or design.rz.segments != 1:
            problems.append(f"Cc must be {CC_UNIT_UM:g} um units and Rz one strip {RZ_WIDTH_UM} um wide")
        if problems:
            raise SearchError("the start record is outside the space: " + "; ".join(problems))
        mirror_w, mirror_l = mirror.pop()
        vector = Vector(float(design.ib_ua), float(design.pair.w), float(design.pair.l), design.pair.fingers,
                        float(design.load.w), float(design.load.l), design.load.fingers, float(design.cs.l),
                        float(mirror_w), float(mirror_l), design.tail.fingers, design.bias.fingers,
                        design.sink.fingers, design.cc.units, round(design.rz.squares * 2))
        made = self.design(vector)
        if made is None or made != design:
            raise SearchError("the start record is outside the space: its grid values, half squares of Rz "
                              "or M6 fingers at the load's current per W/L do not match")
        return vector

    def draw(self, rng):
        """One vector drawn evenly from every coordinate's grid, each W and L as a point."""
        load = rng.choice(self.points[PFET])
        lengths = sorted(l for w, l in self.points[PFET] if w == load[0])
        return Vector(rng.choice(IB_GRID), *rng.choice(self.points[NFET]),
                      rng.choice(COUNTS["pair_fingers"]), *load, rng.choice(COUNTS["load_fingers"]),
                      rng.choice(lengths), *rng.choice(self.points[NFET]),
                      rng.choice(COUNTS["tail_fingers"]), rng.choice(COUNTS["bias_fingers"]),
                      rng.choice(COUNTS["sink_fingers"]), rng.choice(COUNTS["cc_units"]),
                      rng.choice(COUNTS["rz_halves"]))


# ONE RUN
def bench(design, run, run_dir, deck, post):
    """Figures of one run of the ac bench, with gm1, gm3 and gm6 beside them."""
    corner, temp, vdd, res_cap, seed = run
    found = measure.measure(design, corner, temp, vdd, res_cap, run_dir=run_dir, deck=deck, post=post, seed=seed,
                            rz_tempco=True)
    found.update(measure.transconductances(run_dir, design))
    return found


def _run(job):
    """One simulation in a worker. Each worker process and thread has its own run folder."""
    simulate, design, run, run_root, deck, post = job
    folder = Path(run_root) / f"worker_{os.getpid()}_{threading.get_ident()}"
    try:
        return simulate(design, run, folder, deck, post)
    except (measure.MeasureError, paths.KitError) as error:
        return {"error": str(error) or type(error).__name__}


# JUDGEMENT
def gain_target(run):
    corner, temp = run[0], run[1]
    return hand.TARGETS["gain_db_hot" if temp >= 100 and corner in ("fs", "ff") else "gain_db"]


def pm_target(run):
    return hand.TARGETS["pm_deg_low" if run[3] == "low" else "pm_deg"]


def pelgrom_mv(design, typical):
    """Offset sigma from the device areas and design coefficients, gm3/gm1 from the tt run."""
    pair, load = design.pair, design.load
    return hand.offset_sigma_mv(kit.avt_design_mv_um(pair.model, pair.w, pair.l), pair.gate_area,
                                kit.avt_design_mv_um(load.model, load.w, load.l), load.gate_area,
                                typical["gm3_us"] / typical["gm1_us"])


def zero_broken(design, run, figures):
    """True when the Rz zero falls below half the UGBW. The bench then reads a wide UGBW
    that passes its row while the second pole goes unprotected."""
    corner, temp, vdd, res_cap, seed = run
    rz = design.rz.ohms * hand.resistor_factor(temp, res_cap or "")
    cc = design.cc.pf * 1e-12 * hand.capacitor_factor(res_cap or "")
    zero = hand.zero_hz(rz, figures["gm6_us"] * 1e-6, cc)
    return not hand.zero_holds(zero, figures["ugbw_mhz"] * 1e6)


def run_misses(design, run, figures):
    """Normalised shortfall of each row at one run against its design target."""
    out = {}

    def short(row, value, target, larger=True):
        gap = (target - value) / abs(target) if larger else (value - target) / abs(target)
        if gap > 0:
            out[row] = gap

    short("gain", figures["gain_db"], gain_target(run))
    short("ugbw", figures["ugbw_mhz"], hand.TARGETS["ugbw_mhz"])
    short("phase_margin", figures["pm_deg"], pm_target(run))
    short("current", figures["idd_ua"], hand.TARGETS["idd_ua"], larger=False)
    if run[0] == "sf" and run[1] < 0 and zero_broken(design, run, figures):
        out["zero"] = 1.0
    return out


def violations(design, results, offset_target=hand.TARGETS["offset_mv"], offset=True):
    """Normalised shortfall of each row against its design target, the worst over the runs;
    empty when every row holds with its margin. The offset row needs the tt run."""
    out = {}
    for run, figures in results.items():
        for row, gap in run_misses(design, run, figures).items():
            out[row] = max(out.get(row, 0.0), gap)
    if offset:
        if TYPICAL not in results:
            raise SearchError(f"no run at {label(TYPICAL)}, which the offset row needs")
        gap = (pelgrom_mv(design, results[TYPICAL]) - offset_target) / offset_target
        if gap > 0:
            out["offset"] = gap
    gap = (hand.area_estimate_um2(design) - hand.TARGETS["area_um2"]) / hand.TARGETS["area_um2"]
    if gap > 0:
        out["area"] = gap
    return out


def nominal_current_ua(design):
    """ib and its two mirrored currents, from the finger ratios alone."""
    return design.ib_ua * (design.bias.fingers + design.tail.fingers + design.sink.fingers) / design.bias.fingers


@dataclass
class Candidate:
    vector: Vector
    design: records.Design
    results: dict
    errors: dict = field(default_factory=dict)
    complete: bool = True       # False when the budget stopped its runs
    partial: bool = False       # True when it was turned away after its first wave
    missed: dict = field(default_factory=dict)

    @property
    def area(self):
        return hand.area_estimate_um2(self.design)

    @property
    def failed(self):
        return bool(self.errors)

    @property
    def cost(self):
        if self.failed or not self.complete or self.partial:
            return math.inf
        return sum(self.missed.values())

    @property
    def feasible(self):
        return self.complete and not self.partial and not self.failed and not self.missed

    @property
    def current(self):
        """Greatest supply current over the runs."""
        return max((f["idd_ua"] for f in self.results.values()), default=math.inf)


def judge(vector, design, results, errors, complete=True, partial=False, offset_target=hand.TARGETS["offset_mv"]):
    candidate = Candidate(vector, design, dict(results), dict(errors), complete, partial)
    if complete and not errors:
        candidate.missed = violations(design, results, offset_target, offset=TYPICAL in results or not partial)
    return candidate


def rank_key(candidate):
    """Feasible first, by area and then current; the rest by cost."""
    if candidate.feasible:
        return (0, 0.0, round(candidate.area, 6), candidate.current)
    return (1, candidate.cost, round(candidate.area, 6), candidate.current)


def ranked(candidates):
    return sorted(candidates, key=rank_key)


@dataclass
class Verification:
    worst: dict                 # row -> (value, run)
    sigma_mv: float
    misses: list                # (row, run), run None for the sample sigma

    @property
    def held(self):
        return not self.misses


def verdict(results, errors, conditions, samples, limits):
    """Worst of each limit row over the conditions and the sample sigma of the offset. A failed
    condition is a miss, and a failed sample raises, because the sigma can't be judged without it."""
    worst, misses = {}, []
    for row, figure in ROWS.items():
        bound = limits.get(row, {})
        if "min" not in bound and "max" not in bound:
            raise SearchError(f"the limits give no bound for the {row} row")
        pick = max if "max" in bound else min
        values = [(results[run][figure], run) for run in conditions if run in results]
        if not values:
            raise SearchError(f"no finished run for the {row} row")
        worst[row] = pick(values, key=lambda item: item[0])
        value = worst[row][0]
        if ("min" in bound and value < bound["min"]) or ("max" in bound and value > bound["max"]):
            misses.append((row, worst[row][1]))
    misses += [("failed", run) for run in conditions if run in errors]
    failed = [run for run in samples if run in errors]
    if failed:
        raise SearchError(f"mismatch sample {label(failed[0])} failed: {errors[failed[0]]}")
    missing = [run for run in samples if run not in results]
    if missing:
        raise SearchError(f"no result for mismatch sample {label(missing[0])}")
    sigma = statistics.stdev(results[run]["offset_mv"] for run in samples)
    if sigma > limits["offset_sigma"]["max"]:
        misses.append(("offset_sigma", None))
    return Verification(worst, sigma, misses)


# SEARCH
def bench_cache(path, deck=measure.DECK, post=measure.POST):
    """A run cache keyed on the deck and on the post script, which runs from the project's root."""
    return Cache(path, deck, ROOT / post[-1], RUN_FIGURES)


class Budget:
    def __init__(self, total):
        if isinstance(total, bool) or not isinstance(total, int) or total < 1:
            raise SearchError(f"the budget must be a whole number of simulations, at least 1, not {total!r}")
        self.total, self.used = total, 0

    @property
    def left(self):
        return self.total - self.used

    def take(self, wanted):
        granted = min(wanted, self.left)
        self.used += granted
        return granted


class Search:
    """One search, local or random, over one budget. The executor may be any
    concurrent.futures executor, a local process pool or a Dask client's."""

    def __init__(self, budget, seed, executor, cache=None, simulate=bench, space=None, run_root=RUNS,
                 deck=measure.DECK, post=measure.POST, limits_path=LIMITS, log=print, timeout=None):
        self.budget = Budget(budget)
        self.timeout = timeout          # seconds to wait for one run, None to wait for ever
        self.seed = seed
        self.rng = random.Random(seed)
        self.executor, self.simulate = executor, simulate
        self.cache = cache if cache is not None else bench_cache(None, deck, post)
        self.space = space or Space()
        self.run_root, self.deck, self.post = Path(run_root), deck, post
        self.log = log
        self.scouting = list(SCOUTING)
        self.offset_target = hand.TARGETS["offset_mv"]
        self.conditions = [condition(*c) for c in corners.conditions(limits_path)]
        self.limits = hand.limits(limits_path)
        samples = self.limits.get("offset_sigma", {}).get("samples")
        if isinstance(samples, bool) or not isinstance(samples, int) or samples < 2:
            raise SearchError(f"{limits_path} gives no sample count of at least 2 for offset_sigma")
        self.samples = [condition(*MISMATCH_AT, seed=k) for k in range(1, samples + 1)]
        self.tokens, self.failures, self.deciding = {}, {}, {}
        self.best = None                # best feasible under the present scouting set
        self.least = None               # least cost of every fully judged candidate
        self.first_feasible = None      # simulations used when the first feasible candidate was judged
        self.best_area = None           # least feasible area of the whole search
        self.chosen, self.verification = None, None
        self.stopped = ""
        self.candidates = 0

    # RUNS
    def token(self, design):
        if design not in self.tokens:
            self.tokens[design] = digest(replace(design, note="").toml(), netlist.subcircuit(design))
        return self.tokens[design]

    def measure_all(self, design, runs):
        """(results, errors, complete) of the runs, from the cache where it can. A failed run is
        remembered for this search only, and never stored."""
        token = self.token(design)
        results, errors, missing = {}, {}, []
        for run in runs:
            if (token, run) in self.failures:
                errors[run] = self.failures[token, run]
                continue
            hit = self.cache.get(token, run)
            if hit is None:
                missing.append(run)
            else:
                results[run] = hit
        granted = self.budget.take(len(missing))
        futures = [(run, self.executor.submit(_run, (self.simulate, design, run, str(self.run_root),
                                                     self.deck, self.post)))
                   for run in missing[:granted]]
        for run, future in futures:
            try:
                found = future.result(timeout=self.timeout)
            except FutureTimeout:
                raise SearchError(f"the run at {label(run)} did not finish within {self.timeout} s") from None
            if "error" in found:
                errors[run] = found["error"]
                self.failures[token, run] = found["error"]
                continue
            try:
                found = {name: float(found[name]) for name in RUN_FIGURES}
            except (KeyError, TypeError, ValueError):
                raise SearchError(f"the run at {label(run)} returned no full set of figures") from None
            if not all(math.isfinite(value) for value in found.values()):
                raise SearchError(f"the run at {label(run)} returned a figure that is not finite")
            self.cache.put(token, run, found)
            results[run] = found
        return results, errors, granted == len(missing)

    def verify_need(self, candidate):
        token = self.token(candidate.design)
        return sum(1 for run in self.samples + self.conditions
                   if (token, run) not in self.failures and self.cache.get(token, run) is None)

    # CANDIDATES
    def waves(self):
        """The scouting runs in the order to run them. With a feasible best in hand, a candidate
        is run in two waves, the runs that turned most candidates away first, and one that
        misses in the first wave is turned away without the second."""
        if self.best is None:
            return [list(self.scouting)]
        order = sorted(self.scouting, key=lambda run: (-self.deciding.get(run, 0), self.scouting.index(run)))
        return [order[:WAVE], order[WAVE:]]

    def evaluate(self, vector, design):
        self.space.admit(design)
        used = self.budget.used
        results, errors, complete, partial = {}, {}, True, False
        waves = [wave for wave in self.waves() if wave]
        for index, wave in enumerate(waves):
            found, failed, complete = self.measure_all(design, wave)
            results.update(found)
            errors.update(failed)
            if not complete or errors:
                break
            if index < len(waves) - 1 and violations(design, results, self.offset_target, TYPICAL in results):
                partial = True
                break
        for run, figures in results.items():
            if run_misses(design, run, figures):
                self.deciding[run] = self.deciding.get(run, 0) + 1

        candidate = judge(vector, design, results, errors, complete, partial, self.offset_target)
        self.candidates += 1
        if candidate.feasible:
            if self.first_feasible is None:
                self.first_feasible = self.budget.used
            if self.best_area is None or candidate.area < self.best_area:
                self.best_area = candidate.area
            if self.best is None or rank_key(candidate) < rank_key(self.best):
                self.best = candidate
        if candidate.cost < math.inf and (self.least is None or rank_key(candidate) < rank_key(self.least)):
            self.least = candidate
        if self.budget.used > used:
            self.progress(candidate)
        return candidate

    def progress(self, candidate):
        if candidate.feasible:
            what = "feasible"
        elif candidate.failed:
            what = "failed: " + next(iter(candidate.errors.values())).splitlines()[0]
        elif not candidate.complete:
            what = "unfinished"
        else:
            what = ("turned away, " if candidate.partial else "") + "misses " + ", ".join(sorted(candidate.missed))
        best = f"best area {self.best.area:.0f} um2" if self.best else "none feasible"
        cost = 0.0 if self.best else self.least.cost if self.least else math.inf
        self.log(f"{self.budget.used}/{self.budget.total} simulations, best cost {cost:.3f}, {best} "
                 f"(candidate {self.candidates}: {candidate.area:.0f} um2, {what})")

    def pruned(self, design):
        """True for a candidate that can't be feasible by its area, or can't outrank the best
        feasible by its area and nominal current."""
        area = hand.area_estimate_um2(design)
        if area > hand.TARGETS["area_um2"]:
            return True
        if self.best is None:
            return False
        best = self.best.area
        return area > best + 1e-6 or (area > best - 1e-6 and
                                      nominal_current_ua(design) >= nominal_current_ua(self.best.design) - 1e-9)

    # VERIFICATION
    def verify(self, candidate):
        results, errors, complete = self.measure_all(candidate.design, self.conditions + self.samples)
        if not complete:
            self.stopped = "the budget ran out while the best candidate was run at every condition"
            return None
        found = verdict(results, errors, self.conditions, self.samples, self.limits)
        for row, (value, run) in found.worst.items():
            self.log(f"  worst {row}: {value:.3f} at {label(run)}")
        self.log(f"  offset sigma of {len(self.samples)} samples: {found.sigma_mv:.3f} mV")
        return found

    def after_miss(self, candidate, found):
        """Add every missed condition to the scouting set, and when the samples missed, scale the
        offset target by the ratio of the Pelgrom estimate to the sample sigma."""
        added = []
        for row, run in found.misses:
            if run is not None and run not in self.scouting:
                self.scouting.append(run)
                added.append(run)
        if any(row == "offset_sigma" for row, _ in found.misses):
            estimate = pelgrom_mv(candidate.design, candidate.results[TYPICAL])
            self.offset_target = min(self.offset_target, self.offset_target * estimate / found.sigma_mv)
            self.log(f"  offset target now {self.offset_target:.3f} mV")
        if added:
            self.log("  scouting now also at " + ", ".join(label(run) for run in added))
        self.best, self.least = None, None

    def settle(self, candidate):
        """Verify a local best; True when the search may stop."""
        need = self.verify_need(candidate)
        if need > self.budget.left:
            self.stopped = (f"{self.budget.left} simulations left, too few to run the best candidate "
                            f"at every condition and sample ({need})")
            return True
        self.log(f"verifying a candidate of {candidate.area:.0f} um2 at {len(self.conditions)} conditions "
                 f"and {len(self.samples)} mismatch samples")
        found = self.verify(candidate)
        if found is None:
            return True
        self.verification = found
        if found.held:
            self.chosen = candidate
            self.stopped = "the best candidate held every row at every condition and over the samples"
            return True
        self.log("  missed: " + ", ".join(row + (f" at {label(run)}" if run else "") for row, run in found.misses))
        self.after_miss(candidate, found)
        return False

    # METHODS
    def local(self, start):
        """First-improvement descent, one coordinate a step, in an order drawn from the seed."""
        design = self.space.design(start)
        if design is None:
            raise SearchError("the start vector leaves the grid")
        current = self.evaluate(start, design)
        rounds = 0
        while True:
            if not current.complete:
                self.stopped = "the budget ran out"
                return
            moves = self.space.moves()
            self.rng.shuffle(moves)
            improved = False
            for name, direction in moves:
                vector = self.space.step(current.vector, name, direction)
                design = self.space.design(vector) if vector is not None else None
                if design is None or self.pruned(design):
                    continue
                candidate = self.evaluate(vector, design)
                if not candidate.complete:
                    self.stopped = "the budget ran out"
                    return
                if rank_key(candidate) < rank_key(current):
                    current, improved = candidate, True
                    break
            if improved:
                continue
            if not current.feasible:
                self.stopped = "no single step lowers the cost of an infeasible candidate"
                return
            rounds += 1
            if rounds > VERIFY_ROUNDS:
                self.stopped = f"{VERIFY_ROUNDS} verifications without a design that held"
                return
            if self.settle(current):
                return
            current = self.evaluate(current.vector, current.design)

    def random(self):
        """Candidates drawn from the whole space with the same budget, cost and cache rules.
        Drawing stops while the budget can still verify the best."""
        draws, rounds, reserved = 0, 0, (None, 0)
        while self.budget.left > 0 and draws < DRAWS_PER_RUN * self.budget.total:
            if self.best is not None:
                if reserved[0] is not self.best:
                    reserved = (self.best, self.verify_need(self.best))
                need = reserved[1]
                if need <= self.budget.left < need + len(self.scouting):
                    rounds += 1
                    if rounds > VERIFY_ROUNDS:
                        self.stopped = f"{VERIFY_ROUNDS} verifications without a design that held"
                        return
                    if self.settle(self.best):
                        return
                    continue
            draws += 1
            vector = self.space.draw(self.rng)
            design = self.space.design(vector)
            if design is None or self.pruned(design):
                continue
            candidate = self.evaluate(vector, design)
            if not candidate.complete:
                break
        self.stopped = "the budget ran out" if self.budget.left == 0 else f"{draws} draws"


# RUNNING
def pool(workers):
    return ProcessPoolExecutor(max_workers=workers)


def run(budget, seed, method="local", start=START, executor=None, cache=None, workers=WORKERS, log=print,
        **options):
    """One search. Without an executor a local process pool of `workers` is made and shut down."""
    space = options.pop("space", None) or Space()
    first = records.load(start)
    space.parasitics = first.parasitics
    vector = space.vector_of(first) if method == "local" else None
    if method not in ("local", "random"):
        raise SearchError(f"unknown method {method}")
    own = executor is None
    executor = executor or pool(workers)
    try:
        search = Search(budget, seed, executor, cache, space=space, log=log, **options)
        if method == "local":
            search.local(vector)
        else:
            search.random()
    finally:
        if own:
            executor.shutdown()
    log(f"stopped after {search.budget.used} of {search.budget.total} simulations: {search.stopped}")
    return search


def write_chosen(search, path, command):
    note = (f"written by `{command}` after {search.budget.used} simulations; it held every row "
            f"at the {len(search.conditions)} conditions and over {len(search.samples)} mismatch samples")
    replace(search.chosen.design, note=note).save(path)
    records.load(path)


def report(search, log=print):
    chosen = search.chosen or search.best
    if chosen is None:
        log("no candidate met every row with its margin at the scouting conditions")
        return
    d = chosen.design
    log(f"{'chosen' if search.chosen else 'best at the scouting conditions, not verified'}: "
        f"estimated area {chosen.area:.0f} um2, gate area {d.gate_area:.0f} um2, MIM {d.cc.area:.0f} um2, "
        f"Pelgrom offset {pelgrom_mv(d, chosen.results[TYPICAL]):.2f} mV")
    for name, group in d.groups().items():
        log(f"  {name:<5} {group.model} W {group.w:g} L {group.l:g} x {group.fingers}")
    log(f"  cc {d.cc.units} units of {d.cc.unit_um:g} um ({d.cc.pf:.2f} pF), rz {d.rz.squares:g} squares, "
        f"ib {d.ib_ua:g} uA")


# RECORD
@dataclass
class Outcome:
    method: str
    seed: int
    first_feasible: int | None
    best_area: float | None
    used: int
    held: bool | None           # None when nothing was verified


def median(values):
    """Median with None (not met) above every number; None when a middle value is None."""
    order = sorted(values, key=lambda v: (v is None, v if v is not None else 0))
    if not order:
        return None
    middle = len(order) // 2
    picks = order[middle - 1:middle + 1] if len(order) % 2 == 0 else [order[middle]]
    if any(v is None for v in picks):
        return None
    return sum(picks) / len(picks)


RECORD_HEAD = ["Search record", "=============", "",
               "This file is written by ``python3 -m lacon search --record``. Each section is one "
               "record: the discrete search and its random baseline over seeds 1 to 10, from one start "
               "record with one set of scouting conditions. A new record replaces the section of the "
               "same start and scouting set and leaves the others.", ""]


def start_name(start):
    try:
        return str(Path(start).resolve().relative_to(ROOT))
    except ValueError:
        return Path(start).name


def section_title(start, scouting=SCOUTING):
    return f"From {start_name(start)}, {len(scouting)} scouting conditions"


def record_text(outcomes, budget, command, date, minutes=None, workers=None, title=None):
    """One record's section, headed by `title` (the start record and the scouting set)."""
    title = title or section_title(START)
    local = sorted((o for o in outcomes if o.method == "local"), key=lambda o: o.seed)
    baseline = {o.seed: o for o in outcomes if o.method == "random"}
    local_median = median([o.first_feasible for o in local])
    random_median = median([o.first_feasible for o in baseline.values()])
    if local_median is None:
        ratio, met = "undefined, because the search's median is not met within the budget", False
    elif random_median is None:
        ratio = (f"at least {budget / local_median:.1f}, because the random median is not met within "
                 f"the budget of {budget}")
        met = local_median <= GOAL_SIMULATIONS and budget / local_median >= GOAL_RATIO
    else:
        ratio = f"{random_median / local_median:.1f}"
        met = local_median <= GOAL_SIMULATIONS and random_median / local_median >= GOAL_RATIO
    areas = {method: median([o.best_area for o in outcomes if o.method == method]) for method in ("local", "random")}
    found = {method: sum(1 for o in outcomes if o.method == method and o.best_area is not None)
             for method in ("local", "random")}

    def needed(value):
        return "not met within the budget" if value is None else f"{value:g}"

    def area(value):
        return "none feasible" if value is None else f"{value:.0f}"

    def held(outcome):
        return "not run" if outcome.held is None else "yes" if outcome.held else "no"

    took = f", which took {minutes:.1f} minutes on {workers} workers" if minutes is not None else ""
    lines = [title, "-" * len(title), "",
             f"The discrete search and its random baseline were run for seeds 1 to {len(local)} by "
             f"``{command}`` on {date}{took}. Each run had a budget of {budget} simulations and a cache "
             f"of its own in memory, so that no run of one seed was free for the next.", "",
             "The search starts from the start record and moves one coordinate a step. The random "
             "baseline draws every coordinate evenly from its grid, each W and L as a characterised point. "
             "Both use the same cost and ranking, and neither simulates a candidate whose estimated area "
             "breaks the area target or can't outrank the best feasible candidate by its area and nominal "
             "current.", "",
             "For each run the table gives the simulations used until a candidate held every row with its "
             "margin at the scouting conditions, the least estimated area of such a candidate, the "
             "simulations used in all, and whether the chosen design then held every row of the "
             "specification at the 30 conditions and over the mismatch samples.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Seed", "     - Search, to feasible", "     - Search, best area (um2)",
             "     - Search, used", "     - Search, held", "     - Random, to feasible",
             "     - Random, best area (um2)", "     - Random, used", "     - Random, held"]
    for o in local:
        r = baseline.get(o.seed)
        lines += [f"   * - {o.seed}", f"     - {needed(o.first_feasible)}", f"     - {area(o.best_area)}",
                  f"     - {o.used}", f"     - {held(o)}"]
        lines += ([f"     - {needed(r.first_feasible)}", f"     - {area(r.best_area)}", f"     - {r.used}",
                   f"     - {held(r)}"] if r else ["     - not run", "     -", "     -", "     -"])
    lines += ["", "The median of the simulations needed to meet every row is "
              f"{needed(local_median)} for the search and {needed(random_median)} for the random "
              f"baseline, and their ratio is {ratio}. The goal of a median of at most {GOAL_SIMULATIONS} "
              f"for the search and at least {GOAL_RATIO} times fewer than the baseline is "
              f"{'met' if met else 'not met'}.", "",
              "Where the start record already holds every row with its margin, the search meets the rows "
              "at its first candidate, after one run at each scouting condition, and that figure measures "
              "the start record, not the search. The two methods then differ in the best area that each "
              "reaches within the budget. "
              + " ".join(f"The {name} reached a feasible candidate in {found[method]} of its "
                         f"{sum(1 for o in outcomes if o.method == method)} runs"
                         + (f", with a median best area of {areas[method]:.0f} um2." if areas[method] is not None
                            else ".")
                         for method, name in (("local", "search"), ("random", "random baseline"))), ""]
    text = [line if line.startswith(" ") else textwrap.fill(line, 78, break_long_words=False,
                                                            break_on_hyphens=False) for line in lines]
    return "\n".join(text)


def sections(text, path="record"):
    """The record file's sections as {title: text}, in order; a file not in the record's form fails."""
    lines = text.splitlines()
    if lines[:2] != RECORD_HEAD[:2]:
        raise SearchError(f"{path} is not a search record: it does not begin with the heading "
                          f"'{RECORD_HEAD[0]}'")
    starts = [k for k in range(2, len(lines) - 1)
              if lines[k].strip() and set(lines[k + 1]) == {"-"} and len(lines[k + 1]) == len(lines[k])]
    if not starts:
        raise SearchError(f"{path} holds no record section (a title underlined with '-')")
    found = {}
    for k, begin in enumerate(starts):
        end = starts[k + 1] if k + 1 < len(starts) else len(lines)
        if lines[begin] in found:
            raise SearchError(f"{path} holds the section '{lines[begin]}' twice")
        found[lines[begin]] = "\n".join(lines[begin:end]).rstrip("\n") + "\n"
    return found


def merged(old, title, section, path="record"):
    """The record file with `section` in place of the one titled `title`, or after the others."""
    kept = sections(old, path) if old is not None else {}
    kept[title] = section.rstrip("\n") + "\n"
    head = [line if not line else textwrap.fill(line, 78, break_long_words=False, break_on_hyphens=False)
            for line in RECORD_HEAD]
    return "\n".join(head) + "\n" + "\n".join(kept.values())


def record(budget, workers, seeds=RECORD_SEEDS, start=START, path=RECORD, log=print, **options):
    command = f"python3 -m lacon search --record --budget {budget} --workers {workers}"
    if Path(start).resolve() != Path(START).resolve():
        command += f" --start {start_name(start)}"
    title = section_title(start)
    path = Path(path)
    old = path.read_text() if path.is_file() else None
    if old is not None:
        sections(old, path)         # a file that is not a record fails before the first search
    outcomes = []
    began = time.monotonic()
    with pool(workers) as executor:
        for seed in range(1, seeds + 1):
            for method in ("local", "random"):
                log(f"record: {method} search, seed {seed}")
                cache = bench_cache(None, options.get("deck", measure.DECK), options.get("post", measure.POST))
                search = run(budget, seed, method, start, executor, cache, log=log, **options)
                cache.close()
                held = None if search.verification is None else search.chosen is not None
                outcomes.append(Outcome(method, seed, search.first_feasible, search.best_area,
                                        search.budget.used, held))
    minutes = (time.monotonic() - began) / 60
    text = merged(old, title, record_text(outcomes, budget, command, datetime.date.today().isoformat(),
                                          minutes, workers, title), path)

    # written beside and then moved, so that a failed write leaves the old record whole
    partial = path.with_name(path.name + ".partial")
    try:
        partial.write_text(text)
        os.replace(partial, path)
    except OSError as error:
        if partial.is_file():
            partial.unlink()
        raise SearchError(f"cannot write the record {path}: {error.strerror or error}") from None
    log(f"wrote {path}")
    return outcomes


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="lacon search")
    parser.add_argument("--budget", type=int, required=True, help="simulations allowed, cache hits not counted")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--random", action="store_true", help="draw candidates at random from the whole space")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--start", default=str(START), help="design record to start from")
    parser.add_argument("--out", type=arguments.output_file, default=str(OUT), help="where the chosen design is written")
    parser.add_argument("--cache", type=arguments.output_file, default=str(CACHE), help="SQLite file of finished runs")
    parser.add_argument("--record", action="store_true",
                        help=f"run both methods over {RECORD_SEEDS} seeds and write {RECORD.relative_to(ROOT)}")
    parser.add_argument("--record-out", type=arguments.output_file,
                        help=f"where the record is written (default {RECORD.relative_to(ROOT)}, "
                             f"at --budget {RECORD_BUDGET} only)")
    args = parser.parse_args(argv)
    if args.budget < 1:
        parser.error("--budget must be at least 1")
    if not 1 <= args.workers <= (os.cpu_count() or 1):
        parser.error(f"--workers must be from 1 to {os.cpu_count()}")
    if args.record and args.record_out is None and args.budget != RECORD_BUDGET:
        parser.error(f"--record at --budget {args.budget} would replace {RECORD.relative_to(ROOT)}, the record "
                     f"of --budget {RECORD_BUDGET} over {RECORD_SEEDS} seeds; give --record-out FILE")
    written = ("--record-out", args.record_out or RECORD) if args.record else ("--out", args.out)
    try:
        arguments.probe_file(written[1])
    except OSError as error:
        parser.error(f"argument {written[0]}: cannot write {written[1]}: {error.strerror or error}")

    try:
        if args.record:
            record(args.budget, args.workers, start=args.start, path=args.record_out or RECORD)
            return 0
        command = f"python3 -m lacon search --budget {args.budget} --seed {args.seed}" + \
                  (" --random" if args.random else "") + \
                  (f" --start {args.start}" if Path(args.start) != Path(START) else "")
        cache = bench_cache(args.cache)
        try:
            search = run(args.budget, args.seed, "random" if args.random else "local", args.start,
                         cache=cache, workers=args.workers)
        finally:
            cache.close()
        report(search)
        if search.chosen is None:
            print("lacon search: no design held every row at every condition within the budget, "
                  "nothing written", file=sys.stderr)
            return 1
        write_chosen(search, args.out, command)
    except (SearchError, CacheError, records.DesignError, corners.CornerError, hand.HandError,
            paths.KitError) as error:
        print(f"lacon search: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0
