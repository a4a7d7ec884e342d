"""Characterised devices of the kit, their VT mismatch, and `lacon check bins`.

The kit characterised each transistor at a set of (W, L) points per finger.  They
are read at run time from the kit's discrete corner files, and nothing is copied
into the project.  A point counts only when it has a parameter block in every
corner file.  The tt files list extra `Bin` lines after their last bin that
reuse bin numbers and carry no parameters, and those are not points.  Our
designs use only the points with L of at least 0.35 um (`points`), while
`lacon check bins` accepts every kit point unless `--least-l` is given.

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
import ast
import math
import operator
import os
import re
import sys
from dataclasses import dataclass, field
from functools import cached_property, lru_cache
from pathlib import Path

from lacon import kit
from lacon.kit import KitError

MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
KIT_PREFIX = "sky130_fd_pr__"
RESISTOR = "res_xhigh_po"
CAPACITOR = "cap_mim_m3_1"
MISMATCH_SECTION = "tt_mm"
L_MIN_UM = 0.35      # least L of our designs
TOL_UM = 0.001       # 1 nm
INCLUDE_DEPTH = 16
HIERARCHY_DEPTH = 64
EXPRESSION_LENGTH = 200
MULTIPLIERS = ("m", "mult", "mf", "nf")

# terminals of each kind of kit device on an X line, and the element letters it may take
TERMINALS = {"mos": 4, "resistor": 3, "resistor_w": 3, "capacitor": 2}
LETTERS = {"mos": "xm", "resistor": "xr", "resistor_w": "xr", "capacitor": "xc"}

_BIN_RE = re.compile(r"^\*.*\bBin\s+(\d+)\s*,\s*W\s*=\s*(\S+?)\s*,\s*L\s*=\s*(\S+?)\s*$")
_COUNT_RE = re.compile(r"^\*\s*Number of bins\s*:\s*(\d+)\s*$", re.IGNORECASE)
_NUM_RE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.IGNORECASE)
_SCALES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
           ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
_TOKEN_RE = re.compile(r"""[^\s=]+=(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S*)|\S+""")
_UNDECODED_RE = re.compile("[\udc80-\udcff]")
_EXPRESSION_RE = re.compile(r"\s*(?:((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?[a-z]*)|([a-z_]\w*)|([-+*/()]))",
                            re.IGNORECASE)
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


# KIT FILES

def _kit_root(kit_root):
    return Path(kit_root) if kit_root is not None else kit.root()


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
    path = _kit_root(kit_root) / "libs.tech" / "magic" / f"{kit.NAME}.tcl"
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


# NETLIST TEXT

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


def _is_plain(text):
    try:
        _number(text)
        return True
    except ValueError:
        return False


def _value(text, scope):
    """A number, or an expression of numbers and parameters in braces or quotes
    ({w}, 'w/nf', {2*l}) with + - * / and parentheses; raises ValueError."""
    if _is_plain(text):
        return _number(text)
    if len(text) < 2 or len(text) > EXPRESSION_LENGTH or text[0] + text[-1] not in ("{}", "''", '""'):
        raise ValueError(text)
    body, position, python = text[1:-1].strip(), 0, []
    while position < len(body):
        token = _EXPRESSION_RE.match(body, position)
        if not token:
            raise ValueError(text)
        number, name, sign = token.groups()
        if number:
            python.append(repr(_number(number)))
        elif name:
            if scope.get(name.lower()) is None:
                raise ValueError(text)
            python.append(repr(scope[name.lower()]))
        else:
            python.append(sign)
        position = token.end()
    try:
        return _arithmetic(ast.parse(" ".join(python), mode="eval").body)
    except (SyntaxError, ZeroDivisionError, RecursionError):
        raise ValueError(text) from None


def _arithmetic(node):
    if isinstance(node, ast.Constant) and isinstance(node.value, float):
        return node.value
    if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
        value = _arithmetic(node.operand)
        return -value if isinstance(node.op, ast.USub) else value
    if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
        return _OPERATORS[type(node.op)](_arithmetic(node.left), _arithmetic(node.right))
    raise SyntaxError("not arithmetic")


def _strip_comment(line):
    """ngspice ends a statement at ';' or '//' anywhere, and at '$' after a blank.
    On an .include or .lib line, $NAME is an environment variable instead."""
    cut = len(line)
    for mark in (";", "//"):
        if mark in line:
            cut = min(cut, line.index(mark))
    names_a_file = re.match(r"(?i)\.(inc|include|lib)\s", line)
    dollar = re.search(r"(?:^|\s)\$(?![A-Za-z_{])" if names_a_file else r"(?:^|\s)\$", line)
    if dollar:
        cut = min(cut, dollar.start())
    return line[:cut].strip()


def _split(line):
    """(name, positional tokens, params) of an element line; raises ValueError."""
    tokens = _TOKEN_RE.findall(re.sub(r"\s*=\s*", "=", line))
    positional, params = [], {}
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            if not re.fullmatch(r"[a-z_]\w*", key, re.IGNORECASE) or not value \
                    or key.lower() in params:
                raise ValueError(f"bad parameter {token!r}")
            params[key.lower()] = value
        elif params:
            raise ValueError(f"{token!r} after the parameters")
        else:
            positional.append(token)
    if "=" in tokens[0] or not positional:
        raise ValueError("no model or subcircuit name")
    return tokens[0], positional, params


def _parse_instance(line):
    """(name, nodes, cell, params) of an X or M line; raises ValueError."""
    name, positional, params = _split(line)
    if name[0] in "mM" and len(positional) != 5:
        raise ValueError("an M line needs 4 terminals and a model")
    return name, positional[:-1], positional[-1], params


def _is_value(token):
    if token[0] in "{'\"":
        return True
    try:
        _number(token)
        return True
    except ValueError:
        return False


def _parse_two_terminal(line):
    """(name, nodes, model or None, params) of an R or C line; raises ValueError.

    After the two nodes come a value, a model name, or both (R1 a b 1k, or
    R1 a b sky130_fd_pr__res_xhigh_po w=1.41 l=10).
    """
    name, positional, params = _split(line)
    if len(positional) < 2:
        raise ValueError("an R or C line needs two nodes")
    nodes, rest = positional[:2], positional[2:]
    models = [token for token in rest if not _is_value(token)]
    if len(rest) > 2 or len(models) > 1 or len(rest) - len(models) > 1:
        raise ValueError("more than a value and a model after the nodes")
    if not rest and name[0].lower() not in params:
        raise ValueError("no value or model")
    return name, nodes, models[0] if models else None, params


def _reads_as_device(line):
    letter = line[0].lower()
    try:
        if letter in "xm":
            _parse_instance(line)
        elif letter in "rc":
            _parse_two_terminal(line)
        else:
            return len(line.split()) >= 3
    except ValueError:
        return False
    return True


def _is_title(line):
    """A first line that reads as no device or command is the deck's title, as in SPICE.
    A line with a parameter, a kit model or a name like M1 is never taken as one."""
    first = line.split()[0]
    if line[0] in ".+" or "=" in line or KIT_PREFIX in line.lower():
        return False
    if not first[0].isalpha():
        return True
    return not first[-1].isdigit() and not _reads_as_device(line)


def _statements(path, text, top):
    """(number, text) of each statement of one file, and the problems met.

    Comments are dropped and `+` lines joined.  Text outside comments must be UTF-8.
    """
    out, problems = [], []
    for number, raw in enumerate(text.splitlines(), 1):
        stripped = raw.strip()
        if stripped.startswith("*"):
            continue
        line = _strip_comment(stripped)
        if not line:
            continue
        if top and number == 1 and _is_title(line):
            continue
        if _UNDECODED_RE.search(line):
            problems.append(f"{path}:{number}: cannot read: a byte that is not UTF-8 outside a comment")
            continue
        if line.startswith("+"):
            if not out:
                problems.append(f"{path}:{number}: cannot parse: a continuation line with nothing to continue")
            else:
                out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
            continue
        out.append((number, line))
    return out, problems


def _file_argument(line):
    """The path of an .include or .lib line and what follows it; quotes removed, $VARS expanded."""
    rest = line.split(None, 1)[1].strip() if len(line.split()) > 1 else ""
    quoted = re.match(r"""^(['"])(.*?)\1(.*)$""", rest)
    if quoted:
        target, after = quoted[2], quoted[3].split()
    else:
        target, after = (rest.split()[0], rest.split()[1:]) if rest else ("", [])
    return os.path.expandvars(target), after


def _inside(path, folder):
    try:
        path.resolve().relative_to(folder.resolve())
        return True
    except ValueError:
        return False


class _Deck:
    """Statements of a netlist and the files it includes, with problems and notes."""

    def __init__(self, kit_root):
        self.kit_root = kit_root
        self.statements, self.problems, self.notes = [], [], []
        self.read, self.finished = set(), False

    def add_file(self, path, text, stack, top=False):
        lines, problems = _statements(path, text, top)
        self.problems += problems
        in_control = False
        for number, line in lines:
            where = f"{path}:{number}"
            word = line.split()[0].lower()
            if in_control:
                in_control = word != ".endc"
            elif word == ".control":
                in_control = True
            elif word in (".include", ".inc"):
                self.include(path, where, line, stack)
            elif word == ".lib":
                self.library(path, where, line)
            else:
                self.statements.append((path, number, line))
        if in_control:
            self.problems.append(f"{path}:{lines[-1][0]}: cannot parse: .control without .endc")

    def include(self, path, where, line, stack):
        target, after = _file_argument(line)
        if not target or after:
            self.problems.append(f"{where}: cannot parse: {line[:60]}")
            return
        file = Path(target) if Path(target).is_absolute() else Path(path).parent / target
        if _inside(file, _kit_root(self.kit_root)):
            self.problems.append(f"{where}: includes the kit file {file}; "
                                 f"name the kit's model library with .lib instead")
            return
        key = file.resolve()
        if key in stack:
            self.problems.append(f"{where}: {file} includes itself")
            return
        if len(stack) >= INCLUDE_DEPTH:
            self.problems.append(f"{where}: includes nest deeper than {INCLUDE_DEPTH} files")
            return
        if key in self.read:
            return                       # read once already, its devices checked there
        try:
            text = _decode(file.read_bytes())
        except (OSError, ValueError) as exc:
            self.problems.append(f"{where}: cannot read included file {file}: {exc}")
            return
        self.read.add(key)
        if not text.strip():
            self.notes.append(f"{where}: note: the included file {file} is empty")
        self.add_file(file, text, stack | {key})

    def library(self, path, where, line):
        target, after = _file_argument(line)
        if not target or len(after) != 1:
            self.problems.append(f"{where}: cannot parse: .lib needs a file and a section: {line[:60]}")
            return
        file = Path(target) if Path(target).is_absolute() else Path(path).parent / target
        library = model_library(self.kit_root)
        if file.resolve() != library.resolve():
            self.problems.append(f"{where}: .lib {file} is not followed; only the kit's model "
                                 f"library {library} may be named with .lib")
        elif after[0].lower() not in {s.lower() for s in library_sections(self.kit_root)}:
            self.problems.append(f"{where}: the kit's model library has no section {after[0]}")
        else:
            self.notes.append(f"{where}: note: the kit's model library ({after[0]}) is not read")


def _decode(data):
    if b"\x00" in data:
        raise ValueError("it holds a NUL byte, so it is not a text file")
    return data.decode("utf-8-sig", errors="surrogateescape")


def read_deck(path, kit_root=None):
    """A netlist with its includes followed: statements as (file, line number, text),
    problems and notes."""
    deck = _Deck(kit_root)
    try:
        text = _decode(Path(path).read_bytes())
    except (OSError, ValueError) as exc:
        deck.problems.append(f"{path}: cannot read netlist: {exc}")
        deck.finished = True
        return deck
    if not text.strip():
        deck.problems.append(f"{path}: the netlist is empty")
        deck.finished = True
        return deck
    deck.read.add(Path(path).resolve())
    deck.add_file(path, text, frozenset({Path(path).resolve()}), top=True)
    return deck


# DEVICE CHECKS

class _Kit:
    """What the device checks need from the kit, read when first needed and once a netlist."""

    def __init__(self, kit_root):
        self.kit_root = kit_root
        self._points = {}

    @cached_property
    def scale(self):
        return kit_scale(self.kit_root)

    @cached_property
    def resistors(self):
        return resistor_tags(self.kit_root)

    @cached_property
    def capacitor_range(self):
        return capacitor_range(self.kit_root)

    def points(self, model):
        if model not in self._points:
            self._points[model] = kit_points(model, self.kit_root)
        return self._points[model]


def _kind(cell, kit_data):
    """(kind, model) of a kit device name, kind None when the name is no known device."""
    cell = cell.lower()
    if not cell.startswith(KIT_PREFIX):
        return None, cell
    model = cell[len(KIT_PREFIX):]
    if model in MODELS:
        return "mos", model
    if model == RESISTOR:
        return "resistor", model
    if model == CAPACITOR:
        return "capacitor", model
    if model.startswith(RESISTOR + "_") and model[len(RESISTOR) + 1:] in kit_data.resistors:
        return "resistor_w", model
    return None, model


def _known(kit_data):
    fixed = [f"{RESISTOR}_{tag}" for tag in kit_data.resistors]
    return "known: " + ", ".join(KIT_PREFIX + m for m in (*MODELS, RESISTOR, *fixed, CAPACITOR))


def _named_like_a_device(name):
    return name.startswith(KIT_PREFIX) or "fet" in name


@dataclass
class _Subckt:
    name: str
    defaults: list           # (name, expression) of the .subckt line
    params: list = field(default_factory=list)      # .param lines inside
    body: list = field(default_factory=list)        # indices of its element lines


def _assignments(line):
    """The name=value pairs of a .param or .subckt line, in order."""
    found = []
    for token in _TOKEN_RE.findall(re.sub(r"\s*=\s*", "=", line))[1:]:
        key, _, value = token.partition("=")
        if value and re.fullmatch(r"[a-z_]\w*", key, re.IGNORECASE):
            found.append((key.lower(), value))
    return found


def _scope(assignments, base=None, caller=None):
    """Parameter values: `base` and the assignments, each read in `caller` or else in
    the values so far, and None where a value cannot be read."""
    scope = dict(base or {})
    for key, text in assignments:
        try:
            scope[key] = _value(text, scope if caller is None else caller)
        except ValueError:
            scope[key] = None
    return scope


def check_netlist(path, kit_root=None, least_l=None):
    """Problems of one SPICE netlist and the files it includes, one string each; [] when it passes.

    Every X or M line names a kit device or a subcircuit defined in the deck, and
    every R or C line that names a model names a kit device.  A placed subcircuit
    is judged by the devices inside it, with the parameters of the instance.  A MOS
    must sit on a characterised point of the kit, judged per finger (W/nf), and
    with `least_l` (um) its L must be at least that.  An xhigh_po resistor must be
    on a kit width and a MIM unit inside the kit's range, with m, mult, mf and nf
    of 1 when given.  W and L are in units of the kit's scale, which is the only
    scale a netlist may set.  Kit errors raise KitError.
    """
    return _check(path, kit_root, least_l)[0]


def _check(path, kit_root=None, least_l=None):
    """(problems, notes) of one netlist."""
    deck = read_deck(path, kit_root)
    problems = list(deck.problems)
    if deck.finished:
        return problems, deck.notes
    kit_data = _Kit(kit_root)

    def problem(source, number, message):
        problems.append(f"{source}:{number}: {message}")

    # pass 1: subcircuits, parameters and options
    subckts, elements, top, globals_, opened, last = {}, [], [], [], [], None
    for source, number, line in deck.statements:
        words = line.split()
        word, last = words[0].lower(), (source, number)
        inside = next((s for s in reversed(opened) if s is not None), None)
        if word == ".subckt":
            if len(words) < 2:
                problem(source, number, "cannot parse: .subckt without a name")
                opened.append(None)
            else:
                opened.append(_Subckt(words[1], _assignments(line)))
                subckts.setdefault(words[1].lower(), []).append(opened[-1])
        elif word == ".ends":
            if not opened:
                problem(source, number, "cannot parse: .ends without .subckt")
            else:
                opened.pop()
        elif word == ".param":
            (inside.params if inside else globals_).extend(_assignments(line))
        elif word in (".option", ".options", ".opt"):
            for token in _TOKEN_RE.findall(re.sub(r"\s*=\s*", "=", line)):
                if token.lower().startswith("scale="):
                    message = _scale_problem(token.split("=", 1)[1], kit_data.scale)
                    if message:
                        problem(source, number, message)
        elif not word.startswith("."):
            (inside.body if inside else top).append(len(elements))
            elements.append((source, number, line))
    if opened:
        problem(*last, "cannot parse: .subckt without .ends")

    # pass 2: element lines, from the top level down through the subcircuits
    walk = _Walk(elements, subckts, kit_data, least_l, _scope(globals_))
    walk.run(top)
    problems += [message for _, message in sorted(walk.found, key=lambda item: item[0])]
    if not walk.devices and not problems:
        problems.append(f"{path}: no devices found")
    return problems, deck.notes


class _Walk:
    """Checks every element line, once for each set of parameters it is placed with.

    The top level is walked first, then every subcircuit that no line places, with
    its own defaults.  A problem found twice is reported once.
    """

    def __init__(self, elements, subckts, kit_data, least_l, globals_):
        self.elements, self.subckts, self.kit = elements, subckts, kit_data
        self.least_l, self.globals = least_l, globals_
        self.found, self.devices, self.walked, self.entered = {}, set(), set(), set()
        self.cells = [self._cell(line) for _, _, line in elements]

    @staticmethod
    def _cell(line):
        try:
            if line[0].lower() in "xm":
                return _parse_instance(line)[2].lower()
            if line[0].lower() in "rc":
                return (_parse_two_terminal(line)[2] or "").lower() or None
        except ValueError:
            pass
        return None

    def _follows(self, cell):
        return cell in self.subckts and _kind(cell, self.kit)[0] is None

    def run(self, top):
        self.walk(top, self.globals, None, (), ())
        placed = {cell for (_, _, line), cell in zip(self.elements, self.cells)
                  if line[0].lower() == "x" and cell and self._follows(cell)}
        for name in [*(n for n in self.subckts if n not in placed), *self.subckts]:
            if name not in self.walked:
                for definition in self.subckts[name]:
                    scope = _scope(definition.params, _scope(definition.defaults, self.globals))
                    self.enter(definition, scope, (), (name,))

    def enter(self, definition, scope, path, stack):
        self.walked.add(definition.name.lower())
        key = (id(definition), tuple(sorted(scope.items(), key=lambda item: item[0])))
        if key in self.entered:
            return
        self.entered.add(key)
        self.walk(definition.body, scope, definition, path, stack)

    def walk(self, body, scope, owner, path, stack):
        for index in body:
            self.element(index, scope, owner, path, stack)

    def holds_device(self, name, seen=()):
        """True when a subcircuit, or one it places, has a line that names a device model."""
        if len(seen) >= HIERARCHY_DEPTH:
            return False
        for definition in self.subckts.get(name, []):
            for index in definition.body:
                cell = self.cells[index]
                if cell and not self._follows(cell):
                    return True
                if cell and cell not in seen and cell != name and self.holds_device(cell, (*seen, name)):
                    return True
        return False

    def element(self, index, scope, owner, path, stack):
        source, number, line = self.elements[index]
        kit_data = self.kit

        def problem(message):
            self.found.setdefault((index, f"{source}:{number}: {message}"))

        def context(texts):
            # a value read through a parameter names the instance or defaults it came from
            if all(_is_plain(text) for text in texts):
                return ""
            if path:
                return f" (in instance {'.'.join(path)})"
            return f" (with the defaults of {owner.name})" if owner else ""

        letter = line[0].lower()
        if not letter.isalpha():
            problem(f"cannot parse: {line[:60]}")
            return
        if letter not in "xmrc":
            if len(line.split()) < 3:
                problem(f"cannot parse: {line[:60]}")
            elif KIT_PREFIX in line.lower():
                self.devices.add(index)
                problem(f"{line.split()[0]}: unknown model for element letter {letter.upper()} "
                        f"({_known(kit_data)})")
            return
        try:
            if letter in "rc":
                name, nodes, cell, params = _parse_two_terminal(line)
            else:
                name, nodes, cell, params = _parse_instance(line)
        except ValueError as exc:
            problem(f"cannot parse: {exc}: {line[:60]}")
            return
        if cell is None:
            return                          # a resistor or capacitor without a model
        for key in MULTIPLIERS:
            if key in params:
                try:
                    ok = abs(_value(params[key], scope) - 1) < 1e-9
                except ValueError:
                    ok = False
                if not ok:
                    problem(f"{name}: {key}={params[key]}, must be 1{context([params[key]])}")
        kind, model = _kind(cell, kit_data)

        # a subcircuit of the deck, judged by what it holds
        local = cell.lower()
        if kind is None and letter == "x" and local in self.subckts:
            if _named_like_a_device(local) and not self.holds_device(local):
                self.devices.add(index)
                problem(f"{name}: unknown model {cell}, a subcircuit of the deck that holds no device "
                        f"({_known(kit_data)})")
            elif local in stack:
                problem(f"{name}: {cell} places itself")
            elif len(stack) >= HIERARCHY_DEPTH:
                problem(f"{name}: subcircuits nest deeper than {HIERARCHY_DEPTH} levels")
            else:
                overrides = list(params.items())
                for definition in self.subckts[local]:
                    inner = _scope(definition.defaults, self.globals)
                    inner = _scope(overrides, inner, caller=scope)
                    inner = _scope(definition.params, inner)
                    self.enter(definition, inner, (*path, name), (*stack, local))
            return

        self.devices.add(index)
        if kind is None or letter not in LETTERS[kind]:
            problem(f"{name}: unknown model {cell} for element letter {letter.upper()} "
                    f"({_known(kit_data)})")
            return
        terminals = TERMINALS[kind] if letter == "x" else len(nodes)
        if len(nodes) != terminals:
            problem(f"{name}: {len(nodes)} terminals, {model} has {terminals}")
        try:
            sizes = {key: _value(params[key], scope) * kit_data.scale * 1e6
                     for key in ("w", "l") if key in params}
        except ValueError as exc:
            problem(f"{name}: cannot read length {exc}{context([str(exc)])}")
            return
        fingers = 1
        if kind == "mos" and "nf" in params:
            try:
                fingers = _value(params["nf"], scope)
            except ValueError:
                return                      # nf is reported above
            if not fingers >= 1:
                return
        message = _size_problem(kind, model, sizes, kit_data, fingers, self.least_l)
        if message:
            problem(f"{name}: {message}{context([params[k] for k in ('w', 'l', 'nf') if k in params])}")


def _scale_problem(value, kit):
    try:
        scale = _number(value)
    except ValueError:
        return f"cannot parse: scale={value}"
    if abs(scale / kit - 1) > 1e-9:
        return (f".option scale={value} is not the kit's scale {kit:g}, so the simulated "
                f"W and L would not be the ones written here")
    return None


def _size_problem(kind, model, sizes, kit_data, fingers=1, least_l=None):
    """What is wrong with the W and L of one kit device, or None."""
    needed = "l" if kind == "resistor_w" else "wl"
    for key in needed:
        if key not in sizes:
            return f"no {key.upper()} given"
    w, l = sizes.get("w"), sizes["l"]
    if kind == "mos":
        size = f"W={w:g} L={l:g}"
        if abs(fingers - 1) > 1e-9:
            # the kit bins a multi-finger device by the width of one finger
            w = w / fingers
            size = f"finger W={w:g} L={l:g} (W={sizes['w']:g} over nf={fingers:g})"
        if not _near(w, l, kit_data.points(model)):
            return f"{model} {size} is not a characterised point"
        if least_l is not None and l < least_l - TOL_UM - 1e-9:
            return (f"{model} {size} is a characterised point, but its L is below "
                    f"the least L of {least_l:g} um that --least-l sets")
        return None
    if l <= 0 or (w is not None and w <= 0):
        return f"{model} W and L must be positive"
    if kind == "resistor_w":
        width = kit_data.resistors[model[len(RESISTOR) + 1:]]
        if w is not None and abs(w - width) > TOL_UM + 1e-9:
            return f"{model} is drawn at W {width:g}, not W={w:g}"
        return None
    if kind == "resistor":
        widths = sorted(kit_data.resistors.values())
        if not any(abs(w - width) <= TOL_UM + 1e-9 for width in widths):
            return f"{model} W={w:g} is not a kit width (" + ", ".join(f"{x:g}" for x in widths) + " um)"
        return None
    wmin, wmax, lmin, lmax = kit_data.capacitor_range
    if not (wmin - 1e-9 <= w <= wmax + 1e-9 and lmin - 1e-9 <= l <= lmax + 1e-9):
        return (f"{model} W={w:g} L={l:g} is outside the kit's range "
                f"(W {wmin:g} to {wmax:g} um, L {lmin:g} to {lmax:g} um)")
    return None


# COMMAND

USAGE = "usage: lacon check bins [--least-l UM] NETLIST..."


def _least_l(text):
    """The value of --least-l in um, or None when it is not a positive length."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        return None
    return value if math.isfinite(value) and value > 0 else None


def main(argv):
    argv, paths, least_l, options = list(argv), [], None, True
    while argv:
        arg = argv.pop(0)
        if options and arg == "--":
            options = False
        elif options and (arg == "--least-l" or arg.startswith("--least-l=")):
            text = arg.partition("=")[2] if "=" in arg else (argv.pop(0) if argv else None)
            least_l = _least_l(text)
            if least_l is None:
                shown = "nothing" if text is None else repr(text)
                print(f"lacon check bins: --least-l takes a length in um above 0, not {shown}", file=sys.stderr)
                return 2
        elif options and arg.startswith("-") and arg != "-":
            print(USAGE, file=sys.stderr)
            print(f"lacon check bins: unknown option {arg}", file=sys.stderr)
            return 2
        else:
            paths.append(arg)
    if not paths:
        print(USAGE, file=sys.stderr)
        print("lacon check bins: no netlist given", file=sys.stderr)
        return 2

    failed = False
    for path in paths:
        try:
            problems, notes = _check(path, least_l=least_l)
        except KitError as exc:
            print(f"kit: {exc}")
            return 1
        for line in problems + notes:
            print(line)
        if not problems:
            shortest = f" with L of at least {least_l:g} um" if least_l else ""
            print(f"{path}: ok, every device on a characterised point{shortest}")
        failed = failed or bool(problems)
    return 1 if failed else 0
