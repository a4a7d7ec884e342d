"""The ac bench of a design record over every condition of the locked rows, and the hand figures beside it."""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from itertools import product
from pathlib import Path

from lacon import arguments
from lacon.kit.paths import KitError
from lacon.sizing import hand, measure
from lacon.sizing import design as records

LIMITS = Path("signoff/miller_ota.limits.toml")
ROWS = {"dc_gain": "gain_db", "ugbw": "ugbw_mhz", "phase_margin": "pm_deg", "supply_current": "idd_ua"}
STRETCH = {"saturation_margin": "sat_margin_mv"}
WORKERS = max(1, min(8, os.cpu_count() or 1))


class CornerError(RuntimeError):
    pass


def conditions(path=LIMITS):
    """(corner, temp, vdd) of every condition that the ac rows of the limits name."""
    text = arguments.read_input(path, "limits file", CornerError)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None
    corners = [c["process"] for c in data.get("corner", [])]
    rows = [r for r in data.get("spec", []) if r.get("name") in ROWS]
    if not corners or len(rows) != len(ROWS):
        raise CornerError(f"{path} lacks the corners or the rows {', '.join(ROWS)}")
    spans = {(tuple(r["at"]["temp"]), tuple(r["at"]["vdd"])) for r in rows}
    if len(spans) != 1:
        raise CornerError(f"the rows of {path} name different conditions")
    temps, vdds = spans.pop()
    return [(corner, temp, vdd) for corner, temp, vdd in product(corners, temps, vdds)]


def _one(job):
    record, corner, temp, vdd, res_cap = job
    try:
        return job, measure.measure(record, corner, temp, vdd, res_cap)
    except measure.MeasureError as error:
        return job, error


def run(record, jobs, workers=WORKERS):
    """Figures at each (corner, temp, vdd, res_cap); a failed run raises."""
    design = records.load(record) if not isinstance(record, records.Design) else record
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(_one, [(design, *job) for job in jobs]))
    failed = [(job[1:], result) for job, result in results if isinstance(result, Exception)]
    if failed:
        raise CornerError("; ".join(f"{job}: {error}" for job, error in failed))
    return [(job[1:], result) for job, result in results]


def worst(results, rows, bounds):
    """Worst figure of each row with its condition: greatest for a max row, least otherwise."""
    out = {}
    for row, figure in rows.items():
        pick = max if "max" in bounds.get(row, {}) else min
        values = [(result[figure], job) for job, result in results]
        if not values:
            raise CornerError("no results")
        out[row] = pick(values, key=lambda item: item[0])
    return out


def hand_against_simulation(record, folder="build/tables", run_dir=None):
    """(figure, hand, simulated) at tt, 27 C, 1.2 V for gm1, the UGBW and the phase margin."""
    design = records.load(record) if not isinstance(record, records.Design) else record
    estimate = hand.estimate(design, hand.TYPICAL, hand.Lookup(folder)).figures
    condition = hand.TYPICAL
    run_dir = run_dir or measure.new_run_dir(condition.corner, condition.temp, condition.vdd)
    simulated = measure.measure(design, condition.corner, condition.temp, condition.vdd, run_dir=run_dir)
    return [("gm1_us", estimate["gm1_us"], measure.transconductances(run_dir, design)["gm1_us"]),
            ("ugbw_mhz", estimate["ugbw_mhz"], simulated["ugbw_mhz"]),
            ("pm_deg", estimate["pm_deg"], simulated["pm_deg"])]


def signoff_sim(config, corner, temp, vdd, root=measure.ROOT):
    """The ac bench's figures on the schematic at one condition, as `signoff sim` prints them."""
    if shutil.which("signoff") is None:
        raise CornerError("signoff is not on PATH")
    run = subprocess.run(["signoff", "sim", config, "ac", "--schematic", "--corner", corner,
                          "--at", f"temp={temp}", "--at", f"vdd={vdd}", "--samples", "0"],
                         cwd=root, capture_output=True, text=True, timeout=600)
    lines = [line for line in run.stdout.splitlines() if line.startswith(f"ac {corner} ")]
    if run.returncode != 0 or len(lines) != 1:
        raise CornerError(f"signoff sim {config} at {corner} {temp} C {vdd} V failed: "
                          f"{run.stdout[-400:]} {run.stderr[-400:]}")
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", lines[0].split(":", 1)[1])}


def label(job):
    corner, temp, vdd, res_cap = job
    return f"{corner} {temp:g} C {vdd:g} V" + (f" res/cap {res_cap}" if res_cap else "")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lacon corners")
    parser.add_argument("design", help="design record")
    parser.add_argument("--workers", type=arguments.positive_int, default=WORKERS)
    parser.add_argument("--tables", default="build/tables", help="gm/ID tables for the hand figures")
    parser.add_argument("--passives", action="store_true",
                        help="also every condition with res and cap low and high")
    args = parser.parse_args(argv)
    try:
        bounds = hand.limits(LIMITS)
        jobs = [(*c, None) for c in conditions()]
        if args.passives:
            jobs += [(*c, rc) for c in conditions() for rc in measure.RES_CAP]
        design = records.load(args.design)

        # the hand figures come last, so their tables are read before the runs
        lookup = hand.Lookup(args.tables)
        for group in design.groups().values():
            lookup.table(group, hand.TYPICAL)
        results = run(design, jobs, args.workers)
    except (CornerError, records.DesignError, hand.HandError, hand.tables.TableError, KitError) as error:
        print(f"lacon corners: {error}", file=sys.stderr)
        return 1

    print(f"{'condition':<28} {'gain dB':>8} {'UGBW MHz':>9} {'PM deg':>7} {'Idd uA':>7} {'off mV':>7} {'sat mV':>7}")
    for job, f in results:
        print(f"{label(job):<28} {f['gain_db']:8.2f} {f['ugbw_mhz']:9.3f} {f['pm_deg']:7.2f} "
              f"{f['idd_ua']:7.2f} {f['offset_mv']:7.3f} {f['sat_margin_mv']:7.1f}")
    print()
    failed = False
    for row, (value, job) in worst(results, {**ROWS, **STRETCH}, bounds).items():
        limit = bounds.get(row, {})
        bound = ("at least", limit["min"]) if "min" in limit else ("at most", limit.get("max"))
        met = bound[1] is None or (value >= bound[1] if bound[0] == "at least" else value <= bound[1])
        stretch = " (stretch)" if limit.get("stretch") else ""
        print(f"worst {row}{stretch}: {value:.3f} at {label(job)}, limit {bound[0]} {bound[1]}, "
              f"{'met' if met else 'MISSED'}")
        failed |= not met and not limit.get("stretch")
    print(f"{len(results)} runs")
    try:
        print("\nhand against simulation at tt 27 C 1.2 V")
        for name, by_hand, simulated in hand_against_simulation(design, args.tables):
            print(f"{name:<10} hand {by_hand:9.3f}  simulated {simulated:9.3f}")
    except (CornerError, hand.tables.TableError, measure.MeasureError) as error:
        print(f"lacon corners: no hand figures: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0
