"""The op-amp's ac bench on the direct netlist of a design record, run as signoff runs it."""
import argparse
import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

from lacon import arguments
from lacon.kit import paths
from lacon.sizing import netlist
from lacon.sizing import design as records

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "ac.sp"
POST = (sys.executable, "benches/sat_margin.py")
FIGURES = ("gain_db", "ugbw_mhz", "pm_deg", "idd_ua", "offset_mv", "sat_margin_mv")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
RES_CAP = ("low", "high")
CLOAD = 2e-12
VCM = 0.7
SEED = 1

# The kit states no temperature range for its models. We take -40 to 125 C, the span of
# the op-amp's limits and of the gm/ID tables, and a supply up to 1.95 V, the usual
# ceiling of the sky130 1.8 V devices.
TEMP_RANGE = (-40.0, 125.0)
VDD_RANGE = (0.0, 1.95)         # above the first, up to the second

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR = re.compile(r"^\s*error\b|simulation interrupted|\bfailed!", re.IGNORECASE | re.MULTILINE)
REFERENCE = re.compile(r"(?im)^(iref\s+vdd\s+ib\s+)(\S+)")
SWITCH = re.compile(r"(?i)^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$")
NOMINAL = {"parameters_res_nom": "parameters_res_{}", "parameters_cap_nom": "parameters_cap_{}",
           "res_typical__cap_typical": "res_{0}__cap_{0}"}


class MeasureError(RuntimeError):
    pass


# MODELS
def models(corner, res_cap=None):
    """The corner's section of the kit's sky130.lib.spice as absolute includes, with
    the res and cap files of `res_cap` in place of the nominal ones."""
    if corner not in PROCESSES:
        raise MeasureError(f"unknown corner {corner}, expected one of {', '.join(PROCESSES)}")
    if res_cap not in (None,) + RES_CAP:
        raise MeasureError(f"unknown res and cap corner {res_cap}, expected low or high")
    try:
        library = paths.path("libs.tech", "combined", "sky130.lib.spice")
    except paths.KitError as error:
        raise MeasureError(str(error)) from None
    section = re.search(rf"(?ims)^\.lib\s+{corner}\s*$(.*?)^\.endl\s+{corner}\s*$", library.read_text())
    if not section:
        raise MeasureError(f"no .lib {corner} section in {library}")

    lines, swapped = [], set()
    for line in section.group(1).splitlines():
        line = line.strip()
        if line.lower().startswith(".param"):
            lines.append(line)
        elif line.lower().startswith(".include"):
            name = line.split(None, 1)[1].strip("\"'")
            if res_cap:
                for nominal, pattern in NOMINAL.items():
                    if nominal in name:
                        name = name.replace(nominal, pattern.format(res_cap))
                        swapped.add(nominal)
            path = library.parent / name
            if not path.is_file():
                raise MeasureError(f"no kit file {path}")
            lines.append(f".include {path}")
    if res_cap and swapped != set(NOMINAL):
        missing = ", ".join(sorted(set(NOMINAL) - swapped))
        raise MeasureError(f"the {corner} section has no {missing} file to replace")
    return lines


# RUN FOLDER
def deck_lines(design, deck=DECK):
    """The deck without its title line, the reference current taken from the record."""
    try:
        text = Path(deck).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read deck {deck}: {error}") from None
    text, count = REFERENCE.subn(lambda m: f"{m.group(1)}{design.ib_ua:g}u", text)
    if count != 1:
        raise MeasureError(f"{deck} needs exactly one 'iref vdd ib' line, found {count}")
    return text.splitlines()[1:]


def mismatch_models(lines, seed):
    """The section's lines with the mismatch switch on, as the sign-off draws one sample a seed."""
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 1:
        raise MeasureError(f"a mismatch seed must be a whole number of at least 1, not {seed!r}")
    switch = [index for index, line in enumerate(lines) if SWITCH.match(line)]
    if len(switch) != 1:
        raise MeasureError(f"the model section needs exactly one MC_MM_SWITCH=0 line, found {len(switch)}")
    lines = list(lines)
    lines[switch[0]] = ".param MC_MM_SWITCH=1"
    return lines


def write_run(design, corner, temp, vdd, res_cap, run_dir, deck=DECK, seed=None, rz_tempco=False):
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in ("run.sp", "run.log", "cells.spice", "post.log", "oppoint.txt"):
        (run_dir / stale).unlink(missing_ok=True)
    title = f"* run at {corner}, {vdd:g} V, {temp:g} C" + (f", res and cap {res_cap}" if res_cap else "")
    section = models(corner, res_cap)
    if seed is not None:
        section = mismatch_models(section, seed)
        title += f", mismatch seed {seed}"
    lines = [title, *section, f".option seed={SEED if seed is None else seed}", f".temp {temp:g}",
             f".param vdd={vdd:g} cload={CLOAD:g} vcm={VCM:g}", ".include cells.spice",
             *deck_lines(design, deck)]
    tempco = (res_cap or "typical", temp) if rz_tempco else None
    (run_dir / "cells.spice").write_text("* The cells of bench ac\n" + netlist.subcircuit(design, tempco))
    (run_dir / "run.sp").write_text("\n".join(lines) + "\n")

    # Compatibility mode as under signoff, and one thread.
    (run_dir / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    return run_dir


def run_ngspice(run_dir):
    run_dir = Path(run_dir)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        with open(run_dir / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run_dir, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH") from None
    text = (run_dir / "run.log").read_text(errors="replace")
    error = ERROR.search(text)
    if result.returncode != 0 or error:
        tail = "\n".join(text.splitlines()[-12:])
        why = f"exit {result.returncode}" if result.returncode else f"'{error.group(0).strip()}'"
        raise MeasureError(f"ngspice failed in {run_dir} ({why}):\n{tail}")
    return text


def run_post(run_dir, corner, temp, vdd, post=POST):
    """The post script as signoff starts it: in the project's root, with SIGNOFF_DIR."""
    env = dict(os.environ, SIGNOFF_DIR=str(Path(run_dir).resolve()), SIGNOFF_CORNER=corner,
               SIGNOFF_PROCESS=corner, SIGNOFF_VDD=f"{vdd:g}", SIGNOFF_TEMP=f"{temp:g}",
               SIGNOFF_SEED=str(SEED), SIGNOFF_CLOAD=f"{CLOAD:g}", SIGNOFF_VCM=f"{VCM:g}")
    try:
        result = subprocess.run(list(post), cwd=ROOT, env=env, capture_output=True, text=True,
                                stdin=subprocess.DEVNULL)
    except OSError as error:
        raise MeasureError(f"cannot start {' '.join(post)}: {error}") from None
    (Path(run_dir) / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(post)} failed (exit {result.returncode}): {result.stderr.strip()}")
    return result.stdout


# FIGURES
def figures(text, wanted=()):
    """Every `name = number` line of a log. A wanted name that is missing, printed
    twice or not a finite number is an error."""
    found = {}
    for line in text.splitlines():
        hit = FIGURE.match(line)
        if not hit:
            continue
        name, value = hit.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        found[name] = number
    require(found, wanted)
    return found


def require(found, wanted, where=""):
    for name in wanted:
        if name not in found:
            raise MeasureError(f"no figure {name}{where}")
        if not math.isfinite(found[name]):
            raise MeasureError(f"{name} is not a finite number{where}")


def outside_models(temp, vdd):
    """What lies outside the range of the kit's models, or an empty string."""
    low, high = TEMP_RANGE
    if not low <= temp <= high:
        return f"temperature {temp:g} C is outside the kit's models, {low:g} to {high:g} C"
    low, high = VDD_RANGE
    if not low < vdd <= high:
        return f"supply {vdd:g} V is outside the kit's 1.8 V devices, above {low:g} and up to {high:g} V"
    return ""


def new_run_dir(corner, temp, vdd, res_cap=None):
    parent = ROOT / "build" / "measure"
    parent.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{corner}_{temp:g}_{vdd:g}_{res_cap or 'nom'}_", dir=parent))


def measure(design, corner, temp, vdd, res_cap=None, run_dir=None, deck=DECK, post=POST, seed=None,
            rz_tempco=False):
    """Figures of `design` (a record or its path) at one corner, temperature and supply,
    and with a seed one mismatch sample of that section."""
    if not isinstance(design, records.Design):
        try:
            design = records.load(design)
        except records.DesignError as error:
            raise MeasureError(str(error)) from None
    for name, value in (("temperature", temp), ("vdd", vdd)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise MeasureError(f"{name} must be a number, not {value!r}")
    if not vdd > 0:
        raise MeasureError(f"vdd must be positive, not {vdd:g}")
    problem = outside_models(temp, vdd)
    if problem:
        raise MeasureError(problem)
    if run_dir is None:
        run_dir = new_run_dir(corner, temp, vdd, res_cap)

    try:
        write_run(design, corner, temp, vdd, res_cap, run_dir, deck, seed, rz_tempco)
    except (OSError, paths.KitError) as error:
        raise MeasureError(f"cannot write the run folder {run_dir}: {error}") from None
    found = figures(run_ngspice(run_dir))
    for name, value in figures(run_post(run_dir, corner, temp, vdd, post)).items():
        if name in found:
            raise MeasureError(f"{name} is printed by both the deck and the post script")
        found[name] = value
    require(found, FIGURES, f" in {run_dir}")
    return {name: found[name] for name in FIGURES}


# OPERATING POINT
GM = {"gm1_us": ("m.xdut.xpma", "pair"), "gm3_us": ("m.xdut.xm3_", "load"), "gm6_us": ("m.xdut.xm6_", "cs")}
_post_module = None


def _sat_margin():
    global _post_module
    if _post_module is None:
        spec = importlib.util.spec_from_file_location("sat_margin", ROOT / "benches" / "sat_margin.py")
        _post_module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(_post_module)
    return _post_module


def transconductances(run_dir, design):
    """gm1 (the inp side of the pair), gm3 and gm6 in uS from the bench's operating point,
    each summed over its fingers."""
    module = _sat_margin()
    try:
        text = (Path(run_dir) / "oppoint.txt").read_text(errors="replace")
        points = module.read_show(text, keys=("gm",))
    except (OSError, module.MarginError) as error:
        raise MeasureError(f"cannot read gm in {run_dir}: {error}") from None
    out = {}
    for name, (prefix, group) in GM.items():
        values = [point["gm"] for device, point in points.items() if device.startswith(prefix)]
        wanted = getattr(design, group).fingers
        if len(values) != wanted:
            raise MeasureError(f"{len(values)} devices {prefix}* in {run_dir}/oppoint.txt, "
                               f"expected {wanted}")
        total = sum(values) * 1e6
        if not total > 0:
            raise MeasureError(f"{name} is {total:g} in {run_dir}/oppoint.txt")
        out[name] = total
    return out


# COMMAND
def parse_at(text):
    parts = text.split(",")
    if len(parts) not in (3, 4):
        raise ValueError("expected CORNER,TEMP,VDD[,RES_CAP]")
    corner, temp, vdd = parts[0].strip(), float(parts[1]), float(parts[2])
    res_cap = parts[3].strip() if len(parts) == 4 else None
    if corner not in PROCESSES:
        raise ValueError(f"corner {corner} is not one of {', '.join(PROCESSES)}")
    if res_cap is not None and res_cap not in RES_CAP:
        raise ValueError(f"RES_CAP {res_cap} is not low or high")
    if not (math.isfinite(temp) and math.isfinite(vdd) and vdd > 0):
        raise ValueError("TEMP and VDD must be finite and VDD positive")
    problem = outside_models(temp, vdd)
    if problem:
        raise ValueError(problem)
    return corner, temp, vdd, res_cap


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lacon measure")
    parser.add_argument("design", help="design record, designs/miller_ota/design.toml")
    parser.add_argument("--at", required=True, metavar="CORNER,TEMP,VDD[,RES_CAP]",
                        help="process corner, temperature in C, supply in V, and res and cap low or high")
    parser.add_argument("--run-dir", type=arguments.output_folder,
                        help="run folder (default: a new one under build/measure)")
    args = parser.parse_args(argv)
    try:
        corner, temp, vdd, res_cap = parse_at(args.at)
    except ValueError as error:
        parser.error(f"--at {args.at}: {error}")
    try:
        design = records.load(args.design)
        run_dir = Path(args.run_dir) if args.run_dir else new_run_dir(corner, temp, vdd, res_cap)
    except (records.DesignError, paths.KitError) as error:
        print(f"lacon measure: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"lacon measure: cannot make a run folder under {ROOT / 'build' / 'measure'}: "
              f"{error.strerror or error}", file=sys.stderr)
        return 1
    print(f"* run folder {run_dir}")
    try:
        found = measure(design, corner, temp, vdd, res_cap, run_dir)
    except (MeasureError, paths.KitError) as error:
        print(f"lacon measure: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    written = REFERENCE.search(DECK.read_text())
    record = design.ib_ua
    if written and written.group(2) != f"{record:g}u":
        print(f"* {DECK.relative_to(ROOT)} has iref {written.group(2)}, this run took the record's {record:g}u")
    return 0
