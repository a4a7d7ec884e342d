"""Characterised devices of the kit, their VT mismatch, the passives' sizes and the kit's scale.

The kit characterised each transistor at a set of (W, L) points per finger.  They
are read at run time from the kit's discrete corner files, and nothing is copied
into the project.  A point counts only when it has a parameter block in every
corner file.  The tt files list extra `Bin` lines after their last bin that
reuse bin numbers and carry no parameters, and those are not points.  Our
designs use only the points with L of at least 0.35 um (`points`), while
`kit_points` holds every point of the kit.

Every point carries two VT mismatch coefficients, both read from the kit.

- The per-bin coefficient is the `vth0_slope`, `vth0_slope1` or `vth0_slope2`
  that the vth0 line of the point's model block names in the discrete tt model
  file, with its value from the mismatch corner file.
- The simulation coefficient is `sw_mm_vth0_sky130_fd_pr__<model>` of the
  combined models, times `mismatch_factor` of the `tt_mm` section.  The combined
  models are the ones that `signoff` simulates, and their device subcircuits
  draw one VT mismatch per model, divided by sqrt(l w mult).

We ran 300 independent devices of one point in ngspice for each row below
(tt_mm, 27 C, gate and drain 0.6 V from the source, `.option seed` fixed), and
read the spread of the devices' VT and the spread of log(I) over gm/ID from a
5 mV gate step, in mV um.  A sigma of 300 samples scatters by about 4 %.

  ==================  =======  ==========  =======  ======
  point               per-bin  simulation  VT      log(I)
  ==================  =======  ==========  =======  ======
  pfet W 5, L 2       13.89    10.89       11.15    9.49
  pfet W 3, L 1       13.89    10.89       11.02    9.67
  pfet W 0.42, L 0.35 9.79     10.89       10.08    7.33
  same, another seed  9.79     10.89       10.96    7.98
  nfet W 5, L 2       5.456    5.456       5.67     5.76
  nfet W 3, L 1       5.456    5.456       5.60     5.64
  ==================  =======  ==========  =======  ======

The VT spread follows the simulation coefficient, and lies 20 % below the
per-bin 13.89 where that applies.  The log(I) spread of the PMOS is lower
still, because its current moves by only 0.85 (W 5, L 2) and 0.73 (W 0.42,
L 0.35) of gm/ID for each volt of VT shift.  An offset bench measures the
current, so its sigma can sit below the estimate from either coefficient.
The sizing uses the larger of the two, so that a design holds under either
model set.
"""
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from lacon.kit import paths
from lacon.kit.paths import KitError

MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
KIT_PREFIX = "sky130_fd_pr__"
RESISTOR = "res_xhigh_po"
CAPACITOR = "cap_mim_m3_1"
MISMATCH_SECTION = "tt_mm"
L_MIN_UM = 0.35      # least L of our designs
TOL_UM = 0.001       # 1 nm
MULTIPLIERS = ("m", "mult", "mf", "nf")

# terminals of each kind of kit device on an X line, and the element letters it may take
TERMINALS = {"mos": 4, "resistor": 3, "resistor_w": 3, "capacitor": 2}
LETTERS = {"mos": "xm", "resistor": "xr", "resistor_w": "xr", "capacitor": "xc"}

_BIN_RE = re.compile(r"^\*.*\bBin\s+(\d+)\s*,\s*W\s*=\s*(\S+?)\s*,\s*L\s*=\s*(\S+?)\s*$")
_COUNT_RE = re.compile(r"^\*\s*Number of bins\s*:\s*(\d+)\s*$", re.IGNORECASE)
_NUM_RE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.IGNORECASE)
_SCALES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
           ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))


# KIT FILES

def _kit_root(kit_root):
    return Path(kit_root) if kit_root is not None else paths.root()


def _spice_dir(kit_root):
    return _kit_root(kit_root) / "libs.ref" / "sky130_fd_pr" / "spice"


def _combined(kit_root, *parts):
    return _kit_root(kit_root).joinpath("libs.tech", "combined", *parts)


def kit_file(model, corner, kit_root=None):
    return _spice_dir(kit_root) / f"{KIT_PREFIX}{model}__{corner}_discrete.corner.spice"


def model_file(model, kit_root=None):
    """Discrete tt model file, whose model blocks name the per-bin VT slope."""
    return _spice_dir(kit_root) / f"{KIT_PREFIX}{model}__tt.pm3.spice"


def mismatch_file(model, kit_root=None):
    return _spice_dir(kit_root) / f"{KIT_PREFIX}{model}__mismatch.corner.spice"


def model_library(kit_root=None):
    """The kit's model library, which the benches name with `.lib`."""
    return _combined(kit_root, "sky130.lib.spice")


def _read(path):
    path = Path(path)
    try:
        stat = path.stat()
        return _read_cached(str(path), stat.st_mtime_ns, stat.st_size)
    except (OSError, UnicodeDecodeError) as exc:
        raise KitError(f"{path}: cannot read kit file: {exc}") from None


@lru_cache(maxsize=32)
def _read_cached(path, mtime_ns, size):
    return Path(path).read_text(encoding="utf-8")


# KIT POINTS

def read_corner_file(path):
    """Set of (w_um, l_um) with a parameter block in one corner file.

    Raises KitError on a missing file, a missing or wrong `Number of bins`
    header, or a repeated bin (bin number or W,L) among the parameterised bins.
    """
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except (OSError, UnicodeDecodeError) as exc:
        raise KitError(f"{path}: cannot read kit file: {exc}") from None
    counts, bins = [], []      # bins: [number, w, l, has_parameters]
    for line in lines:
        line = line.strip()
        if _COUNT_RE.match(line):
            counts.append(int(_COUNT_RE.match(line)[1]))
        elif _BIN_RE.match(line):
            number, w, l = _BIN_RE.match(line).groups()
            try:
                bins.append([int(number), round(float(w), 6), round(float(l), 6), False])
            except ValueError:
                raise KitError(f"{path}: cannot read bin line: {line}") from None
        elif line.startswith("+") and bins:
            bins[-1][3] = True
    if len(counts) != 1:
        raise KitError(f"{path}: expected one 'Number of bins' line, found {len(counts)}")
    numbers, points = set(), set()
    for number, w, l, has_parameters in bins:
        if not has_parameters:
            continue
        if number in numbers:
            raise KitError(f"{path}: repeated bin number {number:03d}")
        if (w, l) in points:
            raise KitError(f"{path}: repeated bin W = {w:g}, L = {l:g}")
        numbers.add(number)
        points.add((w, l))
    if len(points) != counts[0]:
        raise KitError(f"{path}: 'Number of bins: {counts[0]}' but {len(points)} bins have parameters")
    return points


def _check_model(model):
    if model not in MODELS:
        raise ValueError(f"model {model!r} is not one of {MODELS}")


def kit_points(model, kit_root=None):
    """Sorted (w_um, l_um) points of `model` with a parameter block in all corners."""
    _check_model(model)
    common = None
    for corner in CORNERS:
        found = read_corner_file(kit_file(model, corner, kit_root))
        common = found if common is None else common & found
    return sorted(common)


def points(model, kit_root=None):
    """The kit points of `model` with L >= 0.35 um, the design points that sizing uses."""
    return [p for p in kit_points(model, kit_root) if p[1] >= L_MIN_UM - 1e-9]


def _near(w, l, pts):
    return any(abs(w - pw) <= TOL_UM + 1e-9 and abs(l - pl) <= TOL_UM + 1e-9 for pw, pl in pts)


def is_binned(model, w, l, kit_root=None):
    """True when finger (w, l) in um is within 1 nm of a design point."""
    return _near(w, l, points(model, kit_root))


# VT MISMATCH

@dataclass(frozen=True)
class Block:
    name: str
    lmin: float          # um, from the block's metres
    lmax: float
    wmin: float
    wmax: float
    slope: str | None    # parameter named on the vth0 line

    def holds(self, w, l):
        """Lower edge in, upper edge out, the rule ngspice bins by."""
        return self.lmin <= l < self.lmax and self.wmin <= w < self.wmax


@dataclass(frozen=True)
class Point:
    model: str
    w: float
    l: float
    block: str
    slope: str
    avt_bin_mv_um: float
    avt_sim_mv_um: float

    @property
    def avt_design_mv_um(self):
        return max(self.avt_bin_mv_um, self.avt_sim_mv_um)


def _metres_to_um(text, where):
    try:
        return round(float(text) * 1e6, 6)
    except ValueError:
        raise KitError(f"{where}: cannot read {text!r} as metres") from None


def read_model_blocks(path, model):
    """Model blocks of a discrete model file, in file order."""
    text = _read(path)
    starts = list(re.finditer(rf"(?im)^\.model\s+({KIT_PREFIX}{model}__model\.\d+)\s", text))
    if not starts:
        raise KitError(f"{path}: no model block of {model}")
    blocks = []
    for index, start in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        body = text[start.end():end]
        name = start[1]
        bounds = {}
        for key in ("lmin", "lmax", "wmin", "wmax"):
            found = re.findall(rf"(?<![\w]){key}\s*=\s*([^\s{{}}]+)", body, re.IGNORECASE)
            if len(found) != 1:
                raise KitError(f"{path}: block {name} has {len(found)} {key} values")
            bounds[key] = _metres_to_um(found[0], f"{path}: block {name}")
        vth0 = re.findall(r"(?<![\w])vth0\s*=\s*(\{[^}]*\}|\S+)", body, re.IGNORECASE)
        slopes = set(re.findall(rf"{KIT_PREFIX}{model}__(vth0_slope\d*)\b", vth0[0])) if len(vth0) == 1 else set()
        blocks.append(Block(name, slope=slopes.pop() if len(slopes) == 1 else None, **bounds))
    return blocks


def read_mismatch_slopes(path, model):
    """The VT slopes of a mismatch corner file, in mV um."""
    found = re.findall(rf"(?im)^\.param\s+{KIT_PREFIX}{model}__(vth0_slope\d*)\s*=\s*(\S+)\s*$", _read(path))
    slopes = {}
    for name, value in found:
        if name in slopes:
            raise KitError(f"{path}: {name} is set twice")
        try:
            slopes[name] = float(value) * 1e3
        except ValueError:
            raise KitError(f"{path}: cannot read {name} = {value}") from None
    return slopes


def avt_sim_mv_um(model, kit_root=None):
    """VT mismatch of one device in the combined models that the simulations use, in mV um."""
    _check_model(model)
    name = f"sw_mm_vth0_{KIT_PREFIX}{model}"

    # the device subcircuit must draw it as name * mismatch_factor / sqrt(l w mult)
    fets = _combined(kit_root, "continuous", "models_fet.spice")
    body = re.search(rf"(?ims)^\.subckt\s+{KIT_PREFIX}{model}\s.*?^\.ends", _read(fets))
    draw = f"{name}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if not body or draw.lower() not in re.sub(r"\s+", "", body[0]).lower():
        raise KitError(f"{fets}: the subcircuit of {model} does not draw its VT mismatch as {draw}")

    glob = _combined(kit_root, "continuous", "models_global.spice")
    values = re.findall(rf"(?im)^\+?\s*{name}\s*=\s*(\S+)", _read(glob))
    factors = re.findall(r"(?im)^\.param\s+mismatch_factor\s*=\s*(\S+)\s*$", _section(MISMATCH_SECTION, kit_root))
    if len(values) != 1 or len(factors) != 1:
        raise KitError(f"{glob}: expected one {name} and one mismatch_factor in {MISMATCH_SECTION}, "
                       f"found {len(values)} and {len(factors)}")
    try:
        return float(values[0]) * float(factors[0]) * 1e3
    except ValueError:
        raise KitError(f"{glob}: cannot read {name} = {values[0]} or mismatch_factor = {factors[0]}") from None


def _section(section, kit_root=None):
    library = model_library(kit_root)
    found = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl\b", _read(library))
    if not found:
        raise KitError(f"{library}: no section {section}")
    return found[1]


def library_sections(kit_root=None):
    return set(re.findall(r"(?im)^\.lib\s+(\S+)\s*$", _read(model_library(kit_root))))


def characterised(model, kit_root=None):
    """Every characterised point of `model` with its model block and both VT coefficients."""
    _check_model(model)
    files = [kit_file(model, corner, kit_root) for corner in CORNERS] + [
        model_file(model, kit_root), mismatch_file(model, kit_root), model_library(kit_root),
        _combined(kit_root, "continuous", "models_fet.spice"),
        _combined(kit_root, "continuous", "models_global.spice")]
    stamps = []
    for path in files:
        try:
            stat = path.stat()
        except OSError as exc:
            raise KitError(f"{path}: cannot read kit file: {exc}") from None
        stamps.append((str(path), stat.st_mtime_ns, stat.st_size))
    return list(_characterised(model, None if kit_root is None else str(kit_root), tuple(stamps)))


@lru_cache(maxsize=16)
def _characterised(model, kit_root, stamps):
    sim = avt_sim_mv_um(model, kit_root)
    blocks = read_model_blocks(model_file(model, kit_root), model)
    slopes = read_mismatch_slopes(mismatch_file(model, kit_root), model)
    out = []
    for w, l in points(model, kit_root):
        holding = [b for b in blocks if b.holds(w, l)]
        if len(holding) != 1:
            names = ", ".join(b.name for b in holding) or "none"
            raise KitError(f"{model_file(model, kit_root)}: W {w:g} L {l:g} falls in "
                           f"{len(holding)} model blocks ({names}), not one")
        block = holding[0]
        if block.slope is None:
            raise KitError(f"{model_file(model, kit_root)}: vth0 of {block.name} names no vth0_slope")
        if block.slope not in slopes:
            raise KitError(f"{mismatch_file(model, kit_root)}: no {block.slope} of {model}")
        out.append(Point(model, w, l, block.name, block.slope, slopes[block.slope], sim))
    return tuple(out)


def point(model, w, l, kit_root=None):
    """The characterised point within 1 nm of finger (w, l); ValueError when there is none."""
    for found in characterised(model, kit_root):
        if _near(w, l, [(found.w, found.l)]):
            return found
    raise ValueError(f"{model} W {w:g} L {l:g} is not a characterised point")


def avt_bin_mv_um(model, w, l, kit_root=None):
    """Per-bin VT mismatch of the discrete model files, in mV um."""
    return point(model, w, l, kit_root).avt_bin_mv_um


def avt_design_mv_um(model, w, l, kit_root=None):
    """The larger of the per-bin and the simulation coefficient, which sizing uses."""
    return point(model, w, l, kit_root).avt_design_mv_um


# RESISTORS, CAPACITORS AND SCALE

def resistor_tags(kit_root=None):
    """{name suffix: width in um} of the kit's fixed-width res_xhigh_po subcircuits
    (0p35: 0.35), from the combined models."""
    path = _combined(kit_root, "rescap", "sky130_fd_pr__model__res.model.spice")
    found = re.findall(rf"(?im)^\.subckt\s+{KIT_PREFIX}{RESISTOR}_(\w+)\s[^\n]*\n"
                       rf"\s*x\S*\s[^\n]*?{KIT_PREFIX}{RESISTOR}\s[^\n]*?\bw\s*=\s*([0-9.]+)", _read(path))
    tags = {}
    for tag, width in found:
        value = round(float(width), 6)
        if tag.lower() != f"{value:g}".replace(".", "p") or tag.lower() in tags:
            raise KitError(f"{path}: {RESISTOR}_{tag} is drawn at W {width}")
        tags[tag.lower()] = value
    if not tags:
        raise KitError(f"{path}: no fixed-width {RESISTOR} subcircuit")
    return tags


def resistor_widths(kit_root=None):
    """Sorted widths in um of the kit's fixed-width res_xhigh_po subcircuits."""
    return tuple(sorted(resistor_tags(kit_root).values()))


def capacitor_range(kit_root=None):
    """(wmin, wmax, lmin, lmax) in um of the MIM unit, from the kit's Magic device generator.

    The SPICE models of the MIM capacitor carry no size range, so the range is the one
    that the kit's own layout generator allows.
    """
    path = _kit_root(kit_root) / "libs.tech" / "magic" / f"{paths.NAME}.tcl"
    body = re.search(rf"(?s)proc\s+sky130::{KIT_PREFIX}{CAPACITOR}_defaults\s*\{{\}}\s*\{{(.*?)\n\}}", _read(path))
    if not body:
        raise KitError(f"{path}: no defaults of {CAPACITOR}")
    limits = {}
    for key in ("wmin", "wmax", "lmin", "lmax"):
        found = re.findall(rf"\b{key}\s+([0-9.]+)", body[1])
        if len(found) != 1:
            raise KitError(f"{path}: {CAPACITOR} has {len(found)} values of {key}")
        limits[key] = float(found[0])
    if not (0 < limits["wmin"] <= limits["wmax"] and 0 < limits["lmin"] <= limits["lmax"]):
        raise KitError(f"{path}: {CAPACITOR} range {limits} is not a range")
    return limits["wmin"], limits["wmax"], limits["lmin"], limits["lmax"]


def kit_scale(kit_root=None):
    """The `.option scale` of the kit's models, in metres per unit of W and L."""
    path = _combined(kit_root, "continuous", "models_global.spice")
    found = set(re.findall(r"(?im)^\.option\s+scale\s*=\s*(\S+)\s*$", _read(path)))
    if len(found) != 1:
        raise KitError(f"{path}: expected one '.option scale', found {sorted(found) or 'none'}")
    try:
        return _number(found.pop())
    except ValueError as exc:
        raise KitError(f"{path}: cannot read scale {exc}") from None


# NUMBERS

def _number(text):
    """A SPICE number: plain, with exponent, or with a scale letter (5u, 2meg)."""
    match = _NUM_RE.match(text)
    if not match:
        raise ValueError(text)
    value, unit = float(match[1]), match[2].lower()
    if not unit:
        return value
    for prefix, scale in _SCALES:
        if unit.startswith(prefix):
            return value * scale
    raise ValueError(text)

