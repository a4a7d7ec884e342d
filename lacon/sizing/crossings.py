"""The ac bench on the extracted op-amp at the crossings of passives, transistors, temperature and supply."""
import argparse
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from lacon import arguments
from lacon.sizing import corners, hand, measure
from lacon.sizing import design as records

ROOT = measure.ROOT
CONFIG = Path("doc/crossings.toml")
REPORT = Path("doc/crossings.rst")
OUT = Path("build/signoff/miller_ota_crossings")
RECORD = Path("designs/miller_ota/design.toml")
WORKERS = 4
FIGURES = ("gain_db", "ugbw_mhz", "pm_deg", "idd_ua", "sat_margin_mv")
EXTREMES = (("ss", -40.0, 1.1), ("ff", 125.0, 1.1))      # slow and cold, fast and hot, at the low supply
LINE = re.compile(r"^ac (\S+)((?: \w+=\S+)*): (.*)$")

# The kit's xhigh_po body (models_resistors.spice): leff = l - 0.0592, and the temperature
# coefficients of its resbody model, which ngspice drops because the body is a behavioural source.
BODY_CUT_UM = 0.0592
BODY_TNOM = 25.0
BODY_TC2 = 2.7e-6
SHEET_OHM = {None: 2000.0, "low": 1700.0, "high": 2300.0}
XHIGH = re.compile(r"(?im)^(x\S*\s.*\bsky130_fd_pr__res_xhigh_po\w*\b.*\bl=)(\S+)")
CAVEAT_AT = (("fs", 125.0, "low"), ("ff", 125.0, "low"), ("ff", 125.0, None))


class CrossingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Condition:
    process: str
    res_cap: str | None
    temp: float
    vdd: float

    @property
    def key(self):
        return (measure.PROCESSES.index(self.process), self.res_cap or "", self.temp, self.vdd)

    @property
    def label(self):
        passives = f"res and cap {self.res_cap}" if self.res_cap else "typical passives"
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V, {passives}"


@dataclass(frozen=True)
class Job:
    corner: str                 # name in the configuration
    process: str
    res_cap: str | None
    at: tuple = ()              # (name, value) given to --at
    runs: int = 1

    @property
    def folder(self):
        return self.corner + "".join(f"_{name}_{value:g}" for name, value in self.at)


# CONFIGURATION
def corner_table(config=CONFIG):
    """(process, res and cap) of every corner of the configuration and of what it includes."""
    table, seen, queue = {}, set(), [Path(config)]
    while queue:
        path = queue.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads((ROOT / path).read_text(encoding="utf-8"))
        except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
            raise CrossingError(f"cannot read {path}: {error}") from None
        includes = data.get("include", [])
        queue += [Path(p) for p in ([includes] if isinstance(includes, str) else includes)]
        for corner in data.get("corner", []):
            res, cap = corner.get("res"), corner.get("cap")
            if res != cap or res not in (None, *measure.RES_CAP):
                raise CrossingError(f"{path}: corner {corner.get('name')} needs res and cap both low or high")
            if corner.get("process") not in measure.PROCESSES:
                raise CrossingError(f"{path}: corner {corner.get('name')} has no known process")
            table[corner["name"]] = (corner["process"], res)
    return table


def jobs(config=CONFIG, limits=corners.LIMITS):
    """Every transistor corner with res and cap low and with them high, over each temperature
    and supply of the locked rows, and the two extremes at their one condition."""
    table = corner_table(config)
    try:
        conditions = corners.conditions(ROOT / limits)
    except corners.CornerError as error:
        raise CrossingError(str(error)) from None
    sweep = len({(temp, vdd) for _, temp, vdd in conditions})
    out = []
    for process in measure.PROCESSES:
        for res_cap in measure.RES_CAP:
            names = [name for name, corner in table.items() if corner == (process, res_cap)]
            if len(names) != 1:
                raise CrossingError(f"{config} needs one corner of {process} with res and cap {res_cap}, "
                                    f"found {len(names)}")
            out.append(Job(names[0], process, res_cap, runs=sweep))
    for process, temp, vdd in EXTREMES:
        names = [name for name, corner in table.items() if corner == (process, None)]
        if len(names) != 1:
            raise CrossingError(f"{config} needs one corner of {process} with typical passives, found {len(names)}")
        out.append(Job(names[0], process, None, (("temp", temp), ("vdd", vdd))))
    return out


# RUNS
def read_lines(text, job):
    """(condition, figures, parameters) of each result line that `signoff sim` printed for `job`.
    A line of the job's corner without every figure, or with a garbled one, is an error."""
    found = []
    for line in text.splitlines():
        hit = LINE.match(line.strip())
        if not hit or hit.group(1) != job.corner:
            if line.startswith(f"ac {job.corner} "):
                raise CrossingError(f"cannot read the result line: {line.strip()}")
            continue
        params = dict(word.split("=", 1) for word in hit.group(2).split())
        figures = {}
        for item in hit.group(3).split(","):
            name, _, value = item.strip().partition("=")
            try:
                figures[name] = float(value)
            except ValueError:
                raise CrossingError(f"{job.corner} {hit.group(2).strip()}: {item.strip()}") from None
        try:
            condition = Condition(job.process, job.res_cap, float(params["temp"]), float(params["vdd"]))
        except (KeyError, ValueError):
            raise CrossingError(f"no temperature or supply in: {line.strip()}") from None
        for name in FIGURES:
            if name not in figures or not math.isfinite(figures[name]):
                raise CrossingError(f"no finite {name} at {condition.label}")
        found.append((condition, figures, hit.group(2).split()))
    return found


def run_folder(out, job, params):
    """The folder that `signoff sim` gives one run, such as fs_low_cload_2e-12_temp_125_vcm_0.7_vdd_1.2."""
    name = "_".join([job.corner] + [part.replace("=", "_") for part in params])
    return Path(out) / job.folder / "spec" / "ac" / name


def run_job(job, config=CONFIG, out=OUT):
    """The job's runs, one core and fixed seeds. A run that failed or was not printed is an error."""
    folder = Path(out) / job.folder
    command = ["signoff", "sim", str(config), "ac", "--corner", job.corner, "--samples", "0", "-j", "1",
               "--out", str(folder)]
    for name, value in job.at:
        command += ["--at", f"{name}={value:g}"]
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL, env=env)
    except FileNotFoundError:
        raise CrossingError("signoff is not on PATH") from None
    (ROOT / folder).mkdir(parents=True, exist_ok=True)
    (ROOT / folder / "sim.log").write_text(result.stdout + result.stderr)
    found = read_lines(result.stdout, job)
    if len(found) != job.runs:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-6:])
        raise CrossingError(f"{' '.join(command)} gave {len(found)} of {job.runs} runs:\n{tail}")
    extracted = ROOT / folder / "netlists" / "miller_ota.spice"
    if not extracted.is_file():
        raise CrossingError(f"no extracted netlist in {folder}")
    digest = hashlib.sha256(extracted.read_bytes()).hexdigest()[:16]
    return [(condition, figures, params, digest) for condition, figures, params in found]


def run_all(job_list, workers=WORKERS, config=CONFIG, out=OUT):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_job, job, config, out) for job in job_list]
        errors, runs = [], []
        for job, future in zip(job_list, futures):
            try:
                runs += [(job, *run) for run in future.result()]
            except CrossingError as error:
                errors.append(f"{job.folder}: {error}")
    if errors:
        raise CrossingError("\n".join(errors))
    digests = {run[-1] for run in runs}
    if len(digests) != 1:
        raise CrossingError("the runs simulated different extractions; the layout changed during the run")
    return runs


# WORST
def worst(results, rows, bounds):
    """(value, condition) of each row: the greatest figure for a row with a max and the least
    otherwise. Ties go to the first condition in corner order, so the order of the runs never
    changes the pick. A missing or non-finite figure is an error."""
    if not results:
        raise CrossingError("no results to pick from")
    picks = {}
    for row, figure in rows.items():
        values = []
        for condition, figures in results:
            value = figures.get(figure)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CrossingError(f"no finite {figure} at {condition.label}")
            values.append((value, condition))
        sign = -1 if "max" in bounds.get(row, {}) else 1
        picks[row] = min(values, key=lambda item: (sign * item[0], item[1].key))
    return picks


def met(value, bound):
    if "min" in bound and value < bound["min"]:
        return False
    return not ("max" in bound and value > bound["max"])


def limit_text(bound):
    parts = []
    if "min" in bound:
        parts.append(f"at least {bound['min']:g}")
    if "max" in bound:
        parts.append(f"at most {bound['max']:g}")
    return " and ".join(parts) or "none"


# RZ TEMPERATURE
def body_factor(temp, res_cap):
    """The kit's body resistance of xhigh_po at `temp` over its value at 25 C."""
    tc1 = -1.47e-3 - 5e-7 * SHEET_OHM[res_cap]
    step = temp - BODY_TNOM
    return 1 + tc1 * step + BODY_TC2 * step * step


def scaled_rz(text, factor):
    """A netlist with each xhigh_po body length scaled by `factor`, the heads left as drawn."""
    def scale(hit):
        length = float(hit.group(2))
        return f"{hit.group(1)}{BODY_CUT_UM + factor * (length - BODY_CUT_UM):.4f}"
    text, count = XHIGH.subn(scale, text)
    if count < 1:
        raise CrossingError("no xhigh_po resistor in the extracted netlist")
    return text


def rerun(source, target, factor):
    """The ac deck of a finished run again, with Rz scaled, in a folder of its own."""
    if not (source / "run.sp").is_file() or not (source / "cells.spice").is_file():
        raise CrossingError(f"no run.sp and cells.spice in {source}")
    shutil.rmtree(target, ignore_errors=True)
    target.mkdir(parents=True)
    shutil.copy(source / "run.sp", target / "run.sp")
    (target / "cells.spice").write_text(scaled_rz((source / "cells.spice").read_text(), factor))
    (target / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    try:
        text = measure.run_ngspice(target)
        return measure.figures(text, ("pm_deg", "ugbw_mhz"))
    except measure.MeasureError as error:
        raise CrossingError(str(error)) from None


def rz_caveat(runs, out=OUT):
    """(condition, factor, phase margin as run, phase margin with the kit's body) of each hot run
    named in CAVEAT_AT. A rerun with the body as drawn must give the sign-off's figure back."""
    rows = []
    for job, condition, figures, params, _ in runs:
        if (condition.process, condition.temp, condition.res_cap) not in CAVEAT_AT:
            continue
        source = ROOT / run_folder(out, job, params)
        factor = body_factor(condition.temp, condition.res_cap)
        same = rerun(source, ROOT / out / "rz_temperature" / f"{source.name}_as_run", 1.0)
        kit = rerun(source, ROOT / out / "rz_temperature" / f"{source.name}_kit", factor)
        if abs(same["pm_deg"] - figures["pm_deg"]) > 0.01:
            raise CrossingError(f"the rerun of {source} gives {same['pm_deg']:.3f} deg, "
                                f"the sign-off {figures['pm_deg']:.3f} deg")
        rows.append((condition, factor, figures["pm_deg"], kit["pm_deg"]))
    found = {(c.process, c.temp, c.res_cap) for c, *_ in rows}
    if found != set(CAVEAT_AT):
        raise CrossingError(f"no run for the Rz caveat at {sorted(set(CAVEAT_AT) - found, key=str)}")
    return sorted(rows, key=lambda row: row[0].key)


# REPORT
def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


ROW_WORDS = {"dc_gain": ("DC gain", "dB", "{:.2f}"), "ugbw": ("UGBW", "MHz", "{:.3f}"),
             "phase_margin": ("Phase margin", "deg", "{:.2f}"), "supply_current": ("Supply current", "uA", "{:.2f}"),
             "saturation_margin": ("Saturation margin (stretch)", "mV", "{:.1f}")}


def report(results, picks, bounds, caveat, direct, digest):
    """The note doc/crossings.rst. `direct` is the phase margin of the direct netlist at the
    thinnest crossing, without and with the record's wiring capacitance."""
    missed = [row for row, (value, _) in picks.items() if not met(value, bounds.get(row, {}))
              and not bounds.get(row, {}).get("stretch")]
    pm_value, pm_where = picks["phase_margin"]
    pm_bound = bounds.get("phase_margin", {})
    least = min(caveat, key=lambda row: row[3])
    lines = ["Crossings after extraction", "==========================", "",
             "The op-amp's binding rows are signed off at five transistor corners with typical",
             "passives. Here we run the ``ac`` bench on the extracted netlist (Magic, wire R and C)",
             "where the passive corners cross the transistor corners, temperature and supply:", "",
             "- every transistor corner with res and cap low and with res and cap high, at -40, 27",
             "  and 125 C and at 1.1 and 1.2 V,",
             "- slow and cold (ss, -40 C) and fast and hot (ff, 125 C), both at 1.1 V with typical passives.", "",
             f"That is {len(results)} runs beside the 30 of the sign-off. They are configured in",
             "``doc/crossings.toml``, which ``make`` does not run, and ``python3 -m lacon crossings`` runs",
             "them (four at a time, one core and fixed seeds each) and writes this note. Every run",
             f"simulated the same extraction (netlist hash ``{digest}``).", "",
             "Worst of each row", "-----------------", ""]
    rows = []
    for row, (value, condition) in picks.items():
        words, unit, form = ROW_WORDS[row]
        bound = bounds.get(row, {})
        rows.append((words, f"{limit_text(bound)} {unit}", f"{form.format(value)} {unit}", condition.label,
                     "met" if met(value, bound) else "missed"))
    lines += table(("Row", "Limit", "Worst", "Where", "Status"), rows)
    lines += [""]
    if missed:
        lines += [f"The rows {', '.join(missed)} miss at a crossing, as listed above."]
    else:
        lines += ["Every binding row is met at every crossing as simulated."]
    lines += ["The passives do not move the operating point, so the DC gain, the supply current and",
              "the saturation margin agree with res and cap low and high, and their worst may be",
              "given at either. The saturation margin is a stretch row and gates nothing.", ""]

    lines += ["By corner", "---------", "", "The worst of each figure over the runs of one corner.", ""]
    groups = {}
    for condition, figures in results:
        groups.setdefault((condition.process, condition.res_cap), []).append((condition, figures))
    rows = []
    for (process, res_cap), members in sorted(groups.items(), key=lambda item: item[1][0][0].key):
        picked = worst(members, corners.ROWS | corners.STRETCH, bounds)
        where = (f"{members[0][0].temp:g} C, {members[0][0].vdd:g} V" if len(members) == 1
                 else f"all {len(members)}")
        rows.append((process, res_cap or "typical", where,
                     *(ROW_WORDS[row][2].format(picked[row][0]) for row in ROW_WORDS)))
    lines += table(("Process", "Res, cap", "Conditions", "Gain dB", "UGBW MHz", "PM deg", "Idd uA", "Sat mV"), rows)

    bare, carried = direct
    lines += ["", "Wiring capacitance in the direct netlist", "----------------------------------------", "",
              "The design record carries the extracted capacitance of each signal net in",
              "``[parasitics]``, and the direct netlist of ``lacon measure``, ``lacon corners`` and the",
              "search adds it to ground. At the thinnest phase margin the three netlists give:", ""]
    lines += table(("Netlist", f"PM at {pm_where.label}"),
                   [("direct, without [parasitics]", f"{bare:.2f} deg"),
                    ("direct, with [parasitics]", f"{carried:.2f} deg"),
                    ("extracted", f"{pm_value:.2f} deg")])

    lines += ["", "Caveat: Rz over temperature", "---------------------------", "",
              "ngspice turns the body of the kit's xhigh_po into a behavioural source and drops the",
              "temperature coefficients of its ``resbody`` model, so Rz keeps its 25 C value at every",
              "temperature. The kit's model has the body fall by 22% at 125 C with the nominal sheet",
              "resistance and by 20.5% with res low. A lower Rz moves the compensation zero up, which",
              "costs phase margin. We rerun the hot runs below with the body length of Rz scaled by",
              "the kit's factor for their sheet resistance, the heads left as drawn.", ""]
    rows = [(c.label, f"{factor:.3f}", f"{as_run:.2f}", f"{kit:.2f}", f"{kit - as_run:+.2f}")
            for c, factor, as_run, kit in caveat]
    lines += table(("Condition", "Body factor", "PM as run deg", "PM with kit's Rz deg", "Change deg"), rows)
    lines += ["", f"With the kit's Rz the least phase margin here is {least[3]:.2f} deg ({least[0].label}),"]
    floor = pm_bound.get("min", math.nan)
    if met(least[3], pm_bound):
        lines += [f"which still meets the row's {floor:g} deg.", ""]
    else:
        lines += [f"under the row's {floor:g} deg. The phase margin is therefore not closed at the hot",
                  "crossings with res and cap low, and ``unbuilt:sizing:crossings`` stays in",
                  "``signoff/pending`` with these figures until the design gains that margin.", ""]
    return "\n".join(lines)


# COMMAND
def main(argv=None):
    parser = argparse.ArgumentParser(prog="lacon crossings")
    parser.add_argument("--config", default=str(CONFIG), help=f"sign-off configuration (default {CONFIG})")
    parser.add_argument("--workers", type=arguments.positive_int, default=WORKERS,
                        help=f"sign-off runs at once, at most {WORKERS} (default {WORKERS})")
    parser.add_argument("--report", type=arguments.output_file, default=str(REPORT),
                        help=f"note to write (default {REPORT})")
    args = parser.parse_args(argv)
    try:
        bounds = hand.limits(ROOT / corners.LIMITS)
        design = records.load(ROOT / RECORD)
        job_list = jobs(args.config)
        runs = run_all(job_list, min(args.workers, WORKERS), args.config)
        results = [(condition, figures) for _, condition, figures, _, _ in runs]
        picks = worst(results, corners.ROWS | corners.STRETCH, bounds)
        caveat = rz_caveat(runs)

        # the direct netlist at the thinnest phase margin, without and with the wiring
        at = picks["phase_margin"][1]
        direct = tuple(measure.measure(record, at.process, at.temp, at.vdd, at.res_cap)["pm_deg"]
                       for record in (replace(design, parasitics=()), design))
    except (CrossingError, hand.HandError, records.DesignError, measure.MeasureError) as error:
        print(f"lacon crossings: {error}", file=sys.stderr)
        return 1

    for condition, figures in sorted(results, key=lambda item: item[0].key):
        print(f"{condition.label:<44} " + " ".join(f"{name}={figures[name]:.4g}" for name in FIGURES))
    failed = False
    for row, (value, condition) in picks.items():
        bound = bounds.get(row, {})
        ok = met(value, bound)
        print(f"worst {row}: {value:.4g} at {condition.label}, limit {limit_text(bound)}, "
              f"{'met' if ok else 'MISSED'}{' (stretch)' if bound.get('stretch') else ''}")
        failed |= not ok and not bound.get("stretch")
    for condition, factor, as_run, kit in caveat:
        print(f"Rz caveat at {condition.label}: body x{factor:.3f}, phase margin {as_run:.2f} -> {kit:.2f} deg")
    print(f"direct netlist at {picks['phase_margin'][1].label}: phase margin {direct[0]:.2f} deg without "
          f"[parasitics], {direct[1]:.2f} deg with them")
    try:
        Path(args.report).write_text(report(results, picks, bounds, caveat, direct, runs[0][-1]))
    except OSError as error:
        print(f"lacon crossings: cannot write {args.report}: {error.strerror or error}", file=sys.stderr)
        return 1
    print(f"{len(results)} runs; wrote {args.report}")
    return 1 if failed else 0
