"""gm/ID tables of the characterised points, `lacon tables`, and their lookup.

One ngspice deck is run for each corner and temperature. It holds every point
at once, each as its own instance on shared swept sources, and sweeps VGS with
a DC analysis for every VDS and VSB grid line. ngspice evaluates the BSIM4
charge model during a DC sweep (MODEDCTRANCURVE), so the capacitance probes
(@m...[cgg] and so on) are read from the same sweep as the currents, and
tests/test_tables.py holds them against a separate `op`.

PMOS points sit on mirrored nodes (gate at -VSG, drain at -VSD, bulk at +VSB,
source at ground) and every PMOS figure is stored as a magnitude, so both
models are read the same way. Capacitances are stored as positive values.
cgs and cgd are the negated BSIM4 cgsb and cgdb, and cdb is the drain-bulk
junction capacitance (BSIM4 capbd) of a single unshared finger drawn with
DIFFUSION_UM of diffusion beyond the gate. The intrinsic cdbb term is not
included. VT is the BSIM4 vth at the bias.

Along VGS, ln ID is interpolated by a cubic Hermite that takes gm/ID as its
slope, gm, gds and gmb linearly in ln, and the rest linearly. Between VDS and
VSB grid lines every quantity is linear. A lookup never mixes two points.

Some points fail ngspice's model parameter check at some corners (at ff,
pfet_01v8_lvt W 0.55 with L 1, 2, 4 and 8 have a negative Pclm). Such a point
is left out of that table, the reason is stored, and a lookup of it fails.
"""
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import zipfile
from concurrent.futures import ProcessPoolExecutor
from functools import lru_cache
from pathlib import Path

import numpy as np

from lacon import arguments
from lacon.kit import paths
from lacon.kit import points as kit
from lacon.kit.paths import KitError

FORMAT = 1
VGS_MAX = 1.2
VGS_STEP = 0.01
VDS_VALUES = tuple(round(0.05 * k, 3) for k in range(1, 13))     # 0.05 to 0.6 V
VSB_VALUES = (0.0, 0.1, 0.2, 0.3)
TEMPS = (-40.0, 27.0, 125.0)
DIFFUSION_UM = 0.29          # drain and source length of one finger, as in the kit's xschem symbols
WORKERS = 4
LIBRARY = ("libs.tech", "combined", "sky130.lib.spice")

QUANTITIES = ("id", "gm", "gds", "gmb", "vt", "vdsat", "cgg", "cgs", "cgd", "cdb")
PROBES = {"id": "id", "gm": "gm", "gds": "gds", "gmb": "gmbs", "vt": "vth", "vdsat": "vdsat",
          "cgg": "cgg", "cgs": "cgs", "cgd": "cgd", "cdb": "capbd"}
NEGATED = ("cgs", "cgd")
MAGNITUDES = ("id", "gm", "gds", "gmb", "vt", "vdsat")      # for PMOS
LOGARITHMIC = ("gm", "gds", "gmb")                          # interpolated in ln along VGS

GRID_TOL_V = 1e-9
ROUNDING = 1e-9              # relative, at the ends of a current or gm/ID range
BISECTIONS = 60
RUN_GUARD_S = 1800           # a hung ngspice fails the deck

_CORNER_RE = re.compile(r"^[a-z][a-z0-9_]*$")


class TableError(RuntimeError):
    """A table is missing, garbled, or does not hold what was asked for."""


class TableFileError(TableError):
    """A table file is missing, empty, garbled or of another format, so no lookup in it can succeed."""


# ---------------------------------------------------------------- NAMES

def temp_tag(temp):
    value = float(temp)
    return ("m" if value < 0 else "") + f"{abs(value):g}"


def table_path(corner, temp, folder="build/tables"):
    return Path(folder) / f"{corner}_{temp_tag(temp)}.npz"


def _probe(model, index, name):
    return f"@m.x{index}.m{kit.KIT_PREFIX}{model}[{name}]"


# ---------------------------------------------------------------- DECK

def vgs_axis(step=VGS_STEP):
    count = VGS_MAX / step if step > 0 else 0.5
    if abs(count - round(count)) > 1e-6:
        raise TableError(f"VGS step {step} V does not divide {VGS_MAX} V")
    return np.round(np.arange(round(count) + 1) * step, 9)


def deck(points, corner, temp, vgs_step=VGS_STEP, vds_values=VDS_VALUES,
         vsb_values=VSB_VALUES, library=None, skip=()):
    """ngspice deck that sweeps every point at one corner and temperature.

    Instance x<n> is points[n]; the indices in `skip` are left out.
    """
    library = library or paths.root().joinpath(*LIBRARY)
    lines = [f"* lacon gm/ID sweep, {corner}, {float(temp):g} C",
             f".lib {library} {corner}",
             f".temp {float(temp):g}",
             "",
             "* swept sources, mirrored for PMOS",
             "vg g 0 0",
             f"vd d 0 {vds_values[0]:g}",
             "vb b 0 0",
             "eg gp 0 g 0 -1",
             "ed dp 0 d 0 -1",
             "eb bp 0 b 0 -1",
             "",
             "* one finger a point"]
    active = [(index, point) for index, point in enumerate(points) if index not in skip]
    for index, (model, w, l) in active:
        nodes = "d g 0 b" if model.startswith("nfet") else "dp gp 0 bp"
        area = round(DIFFUSION_UM * w, 6)
        perimeter = round(2 * (w + DIFFUSION_UM), 6)
        lines.append(f"x{index} {nodes} {kit.KIT_PREFIX}{model} w={w:g} l={l:g} nf=1 "
                     f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    lines += ["", ".control", "set num_threads=1", "set filetype=binary", "set appendwrite",
              "save v(g) v(d) v(b)"]
    for index, (model, w, l) in active:
        lines.append("save " + " ".join(_probe(model, index, PROBES[q]) for q in QUANTITIES))
    lines += [f"foreach vsb {' '.join(f'{v:g}' for v in vsb_values)}",
              "  let vbulk = -$vsb",
              "  alter vb dc = $&vbulk",
              f"  foreach vds {' '.join(f'{v:g}' for v in vds_values)}",
              "    alter vd dc = $vds",
              f"    dc vg 0 {VGS_MAX:g} {vgs_step:g}",
              "    write sweep.raw",
              "    destroy all",
              "  end",
              "end",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- RAW FILES

def read_raw(path):
    """Plots of an ngspice binary raw file, as a list of {name: array}."""
    try:
        data = Path(path).read_bytes()
    except OSError as exc:
        raise TableError(f"{path}: cannot read: {exc}") from None
    plots, position = [], 0
    while position < len(data):
        header = {}
        names = []
        in_variables = False
        while True:
            end = data.find(b"\n", position)
            if end < 0:
                raise TableError(f"{path}: raw file ends inside a header")
            line = data[position:end].decode("ascii", "replace")
            position = end + 1
            if line.startswith("Binary:"):
                break
            if in_variables and line.startswith("\t"):
                fields = line.split("\t")
                if len(fields) < 3:
                    raise TableError(f"{path}: cannot read variable line {line!r}")
                names.append(fields[2])
                continue
            in_variables = False
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
            if key.strip() == "Variables":
                in_variables = True
        try:
            count, length = int(header["No. Variables"]), int(header["No. Points"])
        except (KeyError, ValueError):
            raise TableError(f"{path}: raw header without variable or point count") from None
        if header.get("Flags", "") != "real" or count != len(names):
            raise TableError(f"{path}: raw plot is not {count} real variables")
        size = 8 * count * length
        if position + size > len(data):
            raise TableError(f"{path}: raw file is cut short")
        values = np.frombuffer(data, dtype="<f8", count=count * length, offset=position)
        position += size
        values = values.reshape(length, count)
        plot = {}
        for column, name in enumerate(names):
            match = re.fullmatch(r"[vi]\((.*)\)", name)
            plot[match[1] if match else name] = values[:, column].copy()
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r"):
            position += 1
    return plots


# ---------------------------------------------------------------- ONE DECK

def _ngspice(run, name):
    """Run deck.sp in its folder; (exit code, log, CPU seconds)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        with open(run / "ngspice.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, stdin=subprocess.DEVNULL,
                                    stdout=log, stderr=subprocess.STDOUT, timeout=RUN_GUARD_S)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TableError(f"{name}: ngspice still running after {RUN_GUARD_S} s, see {run}/ngspice.log") from None
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    return result.returncode, (run / "ngspice.log").read_text(errors="replace"), seconds


def _rejected(log_text):
    """{point index: reason} of instances that failed the model parameter check."""
    found, reasons = {}, []
    for line in log_text.splitlines():
        fatal = re.match(r"\s*Fatal:\s*(.*\S)", line)
        if fatal:
            reasons.append(fatal[1])
        instance = re.search(r"of device instance m\.x(\d+)\.", line)
        if instance and reasons:
            found.setdefault(int(instance[1]), "; ".join(dict.fromkeys(reasons)))
            reasons = []
    return found


def _run_deck(job):
    """Run one corner and temperature; (npz path, ngspice CPU seconds, rejected points)."""
    points, corner, temp = job["points"], job["corner"], job["temp"]
    vgs, vds, vsb = np.asarray(job["vgs"]), np.asarray(job["vds"]), np.asarray(job["vsb"])
    name = f"{corner}_{temp_tag(temp)}"
    run = Path(job["out"]) / "runs" / name
    if run.exists():
        shutil.rmtree(run)
    run.mkdir(parents=True)

    # A point whose kit model fails ngspice's parameter check at this corner aborts
    # every sweep, so it is dropped, recorded with the reason and the deck run again.
    rejected, cpu = {}, 0.0
    for _ in range(len(points)):
        (run / "deck.sp").write_text(deck(points, corner, temp, job["vgs_step"], job["vds"], job["vsb"],
                                          job["library"], skip=rejected))
        (run / "sweep.raw").unlink(missing_ok=True)
        returncode, log_text, seconds = _ngspice(run, name)
        cpu += seconds
        found = _rejected(log_text)
        if not found or set(found) & set(rejected) or not set(found) <= set(range(len(points))):
            break
        rejected.update(found)
    errors = [line.strip() for line in log_text.splitlines()
              if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "aborted" in line]
    if returncode != 0 or errors:
        detail = "; ".join(errors[:3]) or f"exit code {returncode}"
        raise TableError(f"{name}: ngspice failed: {detail} (see {run}/ngspice.log)")
    if len(rejected) == len(points):
        raise TableError(f"{name}: the kit rejects every point")

    plots = read_raw(run / "sweep.raw")
    if len(plots) != len(vsb) * len(vds):
        raise TableError(f"{name}: {len(plots)} sweeps in the raw file, expected {len(vsb) * len(vds)}")
    kept = [index for index in range(len(points)) if index not in rejected]
    arrays = np.empty((len(kept), len(QUANTITIES), len(vsb), len(vds), len(vgs)))
    for number, plot in enumerate(plots):
        i_sb, i_ds = divmod(number, len(vds))
        try:
            gate, drain, bulk = plot["g"], plot["d"], plot["b"]
            if len(gate) != len(vgs) or np.abs(gate - vgs).max() > 1e-6 \
                    or np.abs(drain - vds[i_ds]).max() > 1e-6 or np.abs(bulk + vsb[i_sb]).max() > 1e-6:
                raise TableError(f"{name}: sweep {number} is not at VSB {vsb[i_sb]:g} V, "
                                 f"VDS {vds[i_ds]:g} V over the VGS axis")
            for row, index in enumerate(kept):
                model = points[index][0]
                for q_index, quantity in enumerate(QUANTITIES):
                    values = plot[_probe(model, index, PROBES[quantity])]
                    if quantity in NEGATED:
                        values = -values
                    elif model.startswith("pfet") and quantity in MAGNITUDES:
                        values = np.abs(values)
                    arrays[row, q_index, i_sb, i_ds] = values
        except KeyError as exc:
            raise TableError(f"{name}: no vector {exc.args[0]} in sweep {number}") from None
    if not np.isfinite(arrays).all():
        raise TableError(f"{name}: the sweep holds values that are not finite")
    if (arrays[:, QUANTITIES.index("id")] <= 0).any():
        raise TableError(f"{name}: a drain current at or below zero")

    target = Path(job["out"]) / f"{name}.npz"
    partial = target.with_suffix(".npz.partial")
    dropped = [points[index] + (rejected[index],) for index in sorted(rejected)]
    content = {"format": np.array(FORMAT),
               "generator": np.array("python3 -m lacon tables"),
               "library": np.array(str(job["library"])),
               "corner": np.array(corner), "temp": np.array(float(temp)),
               "models": np.array([points[index][0] for index in kept]),
               "w": np.array([points[index][1] for index in kept], dtype=float),
               "l": np.array([points[index][2] for index in kept], dtype=float),
               "rejected_models": np.array([p[0] for p in dropped], dtype=str),
               "rejected_w": np.array([p[1] for p in dropped], dtype=float),
               "rejected_l": np.array([p[2] for p in dropped], dtype=float),
               "rejected_reasons": np.array([p[3] for p in dropped], dtype=str),
               "quantities": np.array(QUANTITIES),
               "vgs": vgs, "vds": vds, "vsb": vsb,
               "diffusion_um": np.array(DIFFUSION_UM)}
    for row in range(len(kept)):
        content[f"point_{row}"] = arrays[row]
    with open(partial, "wb") as handle:
        np.savez_compressed(handle, **content)
    os.replace(partial, target)
    (run / "sweep.raw").unlink()
    return str(target), cpu, dropped


# ---------------------------------------------------------------- BUILD

def all_points():
    return [(model, w, l) for model in kit.MODELS for w, l in kit.points(model)]


def parse_points(text):
    """`model:w:l,...` into points; each must be a characterised point."""
    points = []
    for item in text.split(","):
        fields = item.strip().split(":")
        try:
            model, w, l = fields[0], float(fields[1]), float(fields[2])
        except (IndexError, ValueError):
            raise TableError(f"cannot read point {item!r}, expected model:w:l") from None
        if len(fields) != 3 or model not in kit.MODELS:
            raise TableError(f"cannot read point {item!r}, expected model:w:l with a model of {kit.MODELS}")
        try:
            binned = kit.is_binned(model, w, l)
        except KitError as exc:
            raise TableError(f"kit: {exc}") from None
        if not binned:
            raise TableError(f"{model} W {w:g} L {l:g} is not a characterised point")
        points.append((model, w, l))
    return points


def _values(text, what):
    try:
        values = tuple(float(v) for v in text.split(","))
    except ValueError:
        raise TableError(f"cannot read {what} {text!r}") from None
    if any(b <= a for a, b in zip(values, values[1:])):
        raise TableError(f"{what} must rise: {text}")
    return values


def _keep_wider(corner, temp, out, points, vgs, vds_values, vsb_values):
    """Refuse to replace a table file that was run over a point or a grid value that this run
    leaves out. A file that can't be read is no table, so it may be replaced."""
    try:
        target, _, header = _checked(corner, temp, out)
    except TableFileError:
        return
    left_out = [p for p in swept_points(header) if not any(_same_point(p, q) for q in points)]
    axes = [(name, [v for v in header[name] if not np.isclose(given, v, rtol=0, atol=GRID_TOL_V).any()])
            for name, given in (("vgs", np.asarray(vgs)), ("vds", np.asarray(vds_values, dtype=float)),
                                ("vsb", np.asarray(vsb_values, dtype=float)))]
    lost = [f"{len(left_out)} of its {len(swept_points(header))} points"] if left_out else []
    lost += [f"{len(values)} of its {name.upper()} values" for name, values in axes if values]
    if lost:
        raise TableError(f"{target} was run over {' and '.join(lost)} that this run leaves out, so it is kept; "
                         f"remove it or give another --out")


def build(out="build/tables", points=None, corners=kit.CORNERS, temps=TEMPS, workers=WORKERS,
          vgs_step=VGS_STEP, vds_values=VDS_VALUES, vsb_values=VSB_VALUES, report=None):
    """Write one table file per corner and temperature; returns the paths.

    Raises TableError after every deck has finished when any of them failed.
    """
    try:
        points = all_points() if points is None else list(points)
        library = paths.path(*LIBRARY)
    except KitError as exc:
        raise TableError(f"kit: {exc}") from None
    vgs = vgs_axis(vgs_step)
    if not points:
        raise TableError("no points to sweep")
    if min(vds_values) <= 0 or min(vsb_values) < 0:
        raise TableError("VDS values must be above 0 V and VSB values at or above 0 V")
    for corner in corners:
        if not _CORNER_RE.match(corner):
            raise TableError(f"cannot use corner name {corner!r}")
    for corner in corners:
        for temp in temps:
            _keep_wider(corner, temp, out, points, vgs, vds_values, vsb_values)
    try:
        Path(out).mkdir(parents=True, exist_ok=True)
    except OSError as exc:
        raise TableError(f"cannot make the table folder {out}: {exc.strerror or exc}") from None
    jobs = [{"points": points, "corner": corner, "temp": float(temp), "out": str(out),
             "vgs": vgs, "vgs_step": vgs_step, "vds": tuple(vds_values), "vsb": tuple(vsb_values),
             "library": str(library)} for corner in corners for temp in temps]

    written, failures = [], []
    with ProcessPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        futures = [pool.submit(_run_deck, job) for job in jobs]
        for job, future in zip(jobs, futures):
            try:
                path, cpu, dropped = future.result()
            except (TableError, OSError) as exc:
                failures.append(str(exc))
                continue
            written.append(path)
            if report:
                report(f"{path}: {len(points) - len(dropped)} points, {job['corner']} {job['temp']:g} C, "
                       f"ngspice {cpu:.1f} CPU s")
                for model, w, l, reason in dropped:
                    report(f"{path}: {model} W {w:g} L {l:g} left out, the kit's model fails "
                           f"ngspice's parameter check ({reason})")
    if failures:
        raise TableError("; ".join(failures))
    return written


def main(argv):
    parser = argparse.ArgumentParser(prog="lacon tables",
                                     description="gm/ID tables of the characterised points")
    parser.add_argument("--out", type=arguments.output_folder, default="build/tables")
    parser.add_argument("--workers", type=arguments.positive_int, default=WORKERS)
    parser.add_argument("--corners", default=",".join(kit.CORNERS))
    parser.add_argument("--temps", default=",".join(f"{t:g}" for t in TEMPS))
    parser.add_argument("--points", help="model:w:l,... (default: every characterised point)")
    parser.add_argument("--vgs-step", type=float, default=VGS_STEP)
    parser.add_argument("--vds-values", default=",".join(f"{v:g}" for v in VDS_VALUES))
    parser.add_argument("--vsb-values", default=",".join(f"{v:g}" for v in VSB_VALUES))
    # glue list values to their option, so that `--temps -40,27` is not read as an option
    listed = ("--temps", "--vds-values", "--vsb-values")
    argv = list(argv)
    for index in range(len(argv) - 2, -1, -1):
        if argv[index] in listed:
            argv[index:index + 2] = [f"{argv[index]}={argv[index + 1]}"]
    args = parser.parse_args(argv)

    start_wall = time.monotonic()
    start_self = resource.getrusage(resource.RUSAGE_SELF)
    start_children = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        points = parse_points(args.points) if args.points else all_points()
        decks = build(args.out, points, [c.strip() for c in args.corners.split(",")],
                      _values(args.temps, "temperatures"), args.workers, args.vgs_step,
                      _values(args.vds_values, "VDS values"), _values(args.vsb_values, "VSB values"),
                      report=print)
    except (TableError, KitError) as exc:
        print(f"lacon tables: {exc}", file=sys.stderr)
        return 1
    wall = time.monotonic() - start_wall
    cpu = 0.0
    for who, start in ((resource.RUSAGE_SELF, start_self), (resource.RUSAGE_CHILDREN, start_children)):
        now = resource.getrusage(who)
        cpu += (now.ru_utime - start.ru_utime) + (now.ru_stime - start.ru_stime)
    print(f"tables: {len(decks)} decks, {len(points)} points, {args.workers} workers, "
          f"wall {wall:.1f} s, CPU {cpu:.1f} s")
    return 0


# ---------------------------------------------------------------- LOOKUP

def _file_key(path):
    try:
        stat = path.stat()
    except OSError:
        raise TableFileError(f"no table {path}, run `python3 -m lacon tables`") from None
    if not path.is_file():
        raise TableFileError(f"{path} is not a table file")
    return str(path.resolve()), stat.st_mtime_ns, stat.st_size


def _garbled(path, what):
    return TableFileError(f"{path}: garbled table file: {what}")


@lru_cache(maxsize=64)
def _header(key):
    """Metadata of one table file; the key holds its size and time, so a rewrite is read anew."""
    path = Path(key[0])
    if key[2] == 0:
        raise _garbled(path, "the file is empty")
    names = ("format", "corner", "temp", "models", "w", "l", "quantities", "vgs", "vds", "vsb",
             "rejected_models", "rejected_w", "rejected_l", "rejected_reasons")
    try:
        with np.load(path, allow_pickle=False) as archive:
            header = {name: archive[name] for name in names}
            keys = set(archive.files)
        fmt, quantities = int(header["format"]), tuple(str(q) for q in header["quantities"])
        header["corner"], header["temp"] = str(header["corner"]), float(header["temp"])
        header["models"] = [str(m) for m in header["models"]]
        header["rejected"] = [(str(m), float(w), float(l), str(r)) for m, w, l, r in
                              zip(header["rejected_models"], header["rejected_w"], header["rejected_l"],
                                  header["rejected_reasons"], strict=True)]
        for name in ("w", "l", "vgs", "vds", "vsb"):
            header[name] = np.asarray(header[name], dtype=float)
    except (OSError, ValueError, TypeError, KeyError, EOFError, zipfile.BadZipFile) as exc:
        raise _garbled(path, exc) from None
    if fmt != FORMAT or quantities != QUANTITIES:
        raise TableFileError(f"{path}: table format {fmt} or its quantities are not what this "
                             f"LACON reads, run `python3 -m lacon tables`")
    count = len(header["models"])
    if header["w"].shape != (count,) or header["l"].shape != (count,) \
            or any(f"point_{index}" not in keys for index in range(count)):
        raise _garbled(path, "the point list and the data differ")
    for axis in ("vgs", "vds", "vsb"):
        values = header[axis]
        if values.ndim != 1 or not len(values) or not np.isfinite(values).all() \
                or (np.diff(values) <= 0).any():
            raise _garbled(path, f"bad {axis} axis")
    if len(header["vgs"]) < 2:
        raise _garbled(path, "the VGS axis has one value")
    return header


@lru_cache(maxsize=256)
def _point_data(key, index):
    """(data, ln ID, gm/ID) of one point of one file."""
    path, header = Path(key[0]), _header(key)
    try:
        with np.load(path, allow_pickle=False) as archive:
            data = np.asarray(archive[f"point_{index}"], dtype=float)
    except (OSError, ValueError, TypeError, KeyError, EOFError, zipfile.BadZipFile) as exc:
        raise _garbled(path, exc) from None
    shape = (len(QUANTITIES), len(header["vsb"]), len(header["vds"]), len(header["vgs"]))
    current = data[QUANTITIES.index("id")] if data.shape == shape else None
    if current is None or not np.isfinite(data).all() or (current <= 0).any():
        raise _garbled(path, f"data of point {index}")
    arrays = (data, np.log(current), data[QUANTITIES.index("gm")] / current)
    for array in arrays:
        array.setflags(write=False)        # shared by every Table of this point
    return arrays


def _checked(corner, temp, folder):
    """(path, key, header) of the table file of one corner and temperature."""
    path = table_path(corner, temp, folder)
    key = _file_key(path)
    header = _header(key)
    if header["corner"] != corner or abs(header["temp"] - float(temp)) > 1e-6:
        raise TableFileError(f"{path}: holds {header['corner']} {header['temp']:g} C, "
                             f"not {corner} {float(temp):g} C")
    return path, key, header


def _same_point(a, b):
    tolerance = kit.TOL_UM + 1e-9
    return a[0] == b[0] and abs(a[1] - b[1]) <= tolerance and abs(a[2] - b[2]) <= tolerance


def swept_points(header):
    """Every point that a table file was run over: those it holds and those the kit rejected."""
    return [(m, float(w), float(l)) for m, w, l in zip(header["models"], header["w"], header["l"])] \
        + [(m, w, l) for m, w, l, _ in header["rejected"]]


def missing_points(points, corner, temp, folder="build/tables"):
    """(path, points) of the points that the table file of one corner and temperature was not run
    over. TableFileError when the file is missing or can't be read."""
    path, _, header = _checked(corner, temp, folder)
    swept = swept_points(header)
    return path, [p for p in points if not any(_same_point(p, q) for q in swept)]


def load(model, w, l, corner, temp, folder="build/tables"):
    """The table of one characterised point at one corner and temperature."""
    path, key, header = _checked(corner, temp, folder)
    tolerance = kit.TOL_UM + 1e-9
    for index, (held_model, held_w, held_l) in enumerate(zip(header["models"], header["w"], header["l"])):
        if held_model == model and abs(held_w - w) <= tolerance and abs(held_l - l) <= tolerance:
            return Table(model, float(held_w), float(held_l), corner, float(temp),
                         header["vgs"], header["vds"], header["vsb"], _point_data(key, index), path)
    for held_model, held_w, held_l, reason in header["rejected"]:
        if held_model == model and abs(held_w - w) <= tolerance and abs(held_l - l) <= tolerance:
            raise TableError(f"{path}: {model} W {w:g} L {l:g} is not in the {corner} {float(temp):g} C "
                             f"table because the kit's model fails ngspice's parameter check ({reason})")
    raise TableError(f"{path}: no {model} point at W {w:g} L {l:g}; tables hold characterised "
                     f"points only and are never interpolated between points")


def _bracket(axis, value, what):
    """(lower index, upper index, fraction) of value on axis; TableError outside."""
    if not math.isfinite(value) or value < axis[0] - GRID_TOL_V or value > axis[-1] + GRID_TOL_V:
        raise TableError(f"{what} {value:g} V is outside the table ({axis[0]:g} to {axis[-1]:g} V)")
    if len(axis) == 1:
        return 0, 0, 0.0
    upper = int(np.clip(np.searchsorted(axis, value), 1, len(axis) - 1))
    fraction = (value - axis[upper - 1]) / (axis[upper] - axis[upper - 1])
    return upper - 1, upper, float(np.clip(fraction, 0.0, 1.0))


class Table:
    """One point at one corner and temperature, per finger, in SI units."""

    def __init__(self, model, w, l, corner, temp, vgs, vds, vsb, arrays, path):
        self.model, self.w, self.l, self.corner, self.temp = model, w, l, corner, temp
        self.vgs_grid, self.vds_grid, self.vsb_grid = vgs, vds, vsb
        self.path = path
        self._data, self._log_id, self._slope = arrays

    def __repr__(self):
        return f"Table({self.model} W {self.w:g} L {self.l:g}, {self.corner} {self.temp:g} C)"

    @property
    def avt_mv_um(self):
        try:
            design = kit.avt_design_mv_um
        except AttributeError:
            raise TableError("lacon.kit.points has no avt_design_mv_um, so the VT mismatch "
                             "coefficient is not known") from None
        try:
            return design(self.model, self.w, self.l)
        except (KitError, ValueError) as exc:
            raise TableError(f"VT mismatch coefficient of {self.model} W {self.w:g} L {self.l:g}: {exc}") from None

    # ---------------------------------------------------------- CELLS

    def _lines(self, vds, vsb):
        """The (VSB, VDS) grid lines around a bias and their weights."""
        sb0, sb1, sb_t = _bracket(self.vsb_grid, vsb, "VSB")
        ds0, ds1, ds_t = _bracket(self.vds_grid, vds, "VDS")
        lines = []
        for i_sb, w_sb in ((sb0, 1 - sb_t), (sb1, sb_t)):
            for i_ds, w_ds in ((ds0, 1 - ds_t), (ds1, ds_t)):
                if w_sb * w_ds > 0:
                    lines.append((i_sb, i_ds, w_sb * w_ds))
        return lines

    def _id_cell(self, lines, lower, upper):
        """Cubic in t of ln ID over one VGS cell, for each grid line.

        The cubic is the Hermite one with gm/ID as its slope, limited (Fritsch
        and Carlson) so that the current keeps rising inside the cell, which
        the current search relies on.
        """
        step = float(self.vgs_grid[upper] - self.vgs_grid[lower])
        parts = []
        for i_sb, i_ds, weight in lines:
            y0, y1 = float(self._log_id[i_sb, i_ds, lower]), float(self._log_id[i_sb, i_ds, upper])
            m0 = max(float(self._slope[i_sb, i_ds, lower]), 0.0) * step
            m1 = max(float(self._slope[i_sb, i_ds, upper]), 0.0) * step
            rise = y1 - y0
            if rise <= 0:
                m0 = m1 = 0.0
            elif math.hypot(m0, m1) > 3 * rise:
                scale = 3 * rise / math.hypot(m0, m1)
                m0, m1 = m0 * scale, m1 * scale
            parts.append((weight, y0, m0, 3 * rise - 2 * m0 - m1, m0 + m1 - 2 * rise))
        return parts

    def _line_cell(self, quantity, lines, lower, upper):
        """Each line's ends of one quantity over a VGS cell; gm, gds and gmb go in ln."""
        values = self._data[QUANTITIES.index(quantity)]
        parts = []
        for i_sb, i_ds, weight in lines:
            a, b = float(values[i_sb, i_ds, lower]), float(values[i_sb, i_ds, upper])
            logarithmic = quantity in LOGARITHMIC and a > 0 and b > 0
            if logarithmic:
                a, b = math.log(a), math.log(b)
            parts.append((weight, a, b, logarithmic))
        return parts

    @staticmethod
    def _id_value(parts, t):
        return sum(weight * math.exp(c0 + t * (c1 + t * (c2 + t * c3))) for weight, c0, c1, c2, c3 in parts)

    @staticmethod
    def _line_value(parts, t):
        total = 0.0
        for weight, a, b, logarithmic in parts:
            value = a + t * (b - a)
            total += weight * (math.exp(value) if logarithmic else value)
        return total

    def _grid(self, quantity, lines):
        """A quantity on the VGS grid at the bias of `lines`."""
        values = self._data[QUANTITIES.index(quantity)]
        return sum(weight * values[i_sb, i_ds] for i_sb, i_ds, weight in lines)

    def _solve(self, function, target, lower, rising):
        """Bisection in t for function(t) = target over the cell above grid index `lower`."""
        low, high = 0.0, 1.0
        for _ in range(BISECTIONS):
            middle = 0.5 * (low + high)
            if (function(middle) > target) == rising:
                high = middle
            else:
                low = middle
        step = self.vgs_grid[lower + 1] - self.vgs_grid[lower]
        return float(self.vgs_grid[lower] + 0.5 * (low + high) * step)

    # ---------------------------------------------------------- LOOKUPS

    def at(self, vgs, vds, vsb=0.0):
        """Every quantity at one bias, per finger: id, gm, gds, gmb, vt, vdsat, cgg, cgs, cgd, cdb."""
        lines = self._lines(vds, vsb)
        lower, upper, t = _bracket(self.vgs_grid, vgs, "VGS")
        result = {"id": self._id_value(self._id_cell(lines, lower, upper), t)}
        for quantity in QUANTITIES[1:]:
            result[quantity] = self._line_value(self._line_cell(quantity, lines, lower, upper), t)
        return result

    def vgs_for_current(self, id_per_finger, vds, vsb=0.0):
        """VGS at which one finger carries id_per_finger (A, a magnitude for PMOS)."""
        lines = self._lines(vds, vsb)
        current = self._grid("id", lines)
        if (np.diff(current) <= 0).any():
            raise TableError(f"{self}: drain current does not rise along VGS at VDS {vds:g} V, VSB {vsb:g} V")
        if not math.isfinite(id_per_finger) \
                or not current[0] * (1 - ROUNDING) <= id_per_finger <= current[-1] * (1 + ROUNDING):
            raise TableError(f"{self}: {id_per_finger:.4g} A is outside the table's "
                             f"{current[0]:.4g} to {current[-1]:.4g} A at VDS {vds:g} V, VSB {vsb:g} V")
        id_per_finger = min(max(id_per_finger, current[0]), current[-1])
        lower = int(np.clip(np.searchsorted(current, id_per_finger), 1, len(current) - 1)) - 1
        parts = self._id_cell(lines, lower, lower + 1)
        return self._solve(lambda t: self._id_value(parts, t), id_per_finger, lower, rising=True)

    def at_current(self, id_per_finger, vds, vsb=0.0):
        vgs = self.vgs_for_current(id_per_finger, vds, vsb)
        result = self.at(vgs, vds, vsb)
        result["vgs"] = vgs
        return result

    def vgs_for_gmid(self, gmid, vds, vsb=0.0):
        """VGS at which gm/ID is `gmid` (1/V), on the falling branch.

        The branch runs from the largest gm/ID on the VGS grid (at the bottom of
        the table in every corner swept so far) up to 1.2 V. When gm/ID is not
        monotonic on it, the crossing nearest the peak is taken.
        """
        lines = self._lines(vds, vsb)
        ratio = self._grid("gm", lines) / self._grid("id", lines)
        peak = int(np.argmax(ratio))
        if not math.isfinite(gmid) or peak == len(ratio) - 1 \
                or not ratio[-1] * (1 - ROUNDING) <= gmid <= ratio[peak] * (1 + ROUNDING):
            raise TableError(f"{self}: gm/ID {gmid:g} /V is outside the table's {ratio[-1]:.3g} to "
                             f"{ratio[peak]:.3g} /V at VDS {vds:g} V, VSB {vsb:g} V")
        gmid = min(max(gmid, ratio[-1]), ratio[peak])
        lower = next(k for k in range(peak, len(ratio) - 1) if ratio[k] >= gmid >= ratio[k + 1])
        id_parts = self._id_cell(lines, lower, lower + 1)
        gm_parts = self._line_cell("gm", lines, lower, lower + 1)
        return self._solve(lambda t: self._line_value(gm_parts, t) / self._id_value(id_parts, t),
                           gmid, lower, rising=False)
