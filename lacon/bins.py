"""Characterised (W, L) bins of the kit's transistors, and `lacon check bins`.

The kit characterised each device at a set of (W, L) points per finger.  They
are read at run time from the kit's discrete corner files; nothing is copied
into the project.  A point counts only when it has a parameter block in every
corner file.  The tt files list extra `Bin` lines after their last bin that
reuse bin numbers and carry no parameters; those are not points.
"""
import re
import sys
from pathlib import Path

from lacon import kit
from lacon.kit import KitError

MODELS = ("nfet_01v8_lvt", "pfet_01v8_lvt")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
KIT_PREFIX = "sky130_fd_pr__"
L_MIN_UM = 0.35      # the project draws no shorter channel
TOL_UM = 0.001       # 1 nm

_BIN_RE = re.compile(r"^\*.*\bBin\s+(\d+)\s*,\s*W\s*=\s*(\S+?)\s*,\s*L\s*=\s*(\S+?)\s*$")
_COUNT_RE = re.compile(r"^\*\s*Number of bins\s*:\s*(\d+)\s*$", re.IGNORECASE)
_NUM_RE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([a-z]*)$", re.IGNORECASE)
_SCALES = (("meg", 1e6), ("t", 1e12), ("g", 1e9), ("k", 1e3), ("m", 1e-3),
           ("u", 1e-6), ("n", 1e-9), ("p", 1e-12), ("f", 1e-15))
_TOKEN_RE = re.compile(r"""[^\s=]+=(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S*)|\S+""")


# ---------------------------------------------------------------- the kit

def _kit_root(kit_root):
    return Path(kit_root) if kit_root is not None else kit.root()


def kit_file(model, corner, kit_root=None):
    return (_kit_root(kit_root) / "libs.ref" / "sky130_fd_pr" / "spice"
            / f"{KIT_PREFIX}{model}__{corner}_discrete.corner.spice")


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


def points(model, kit_root=None):
    """Sorted (w_um, l_um) points of `model` with L >= 0.35 um, present in all corners."""
    if model not in MODELS:
        raise ValueError(f"model {model!r} is not one of {MODELS}")
    common = None
    for corner in CORNERS:
        found = read_corner_file(kit_file(model, corner, kit_root))
        common = found if common is None else common & found
    return sorted(p for p in common if p[1] >= L_MIN_UM - 1e-9)


def _near(w, l, pts):
    return any(abs(w - pw) <= TOL_UM + 1e-9 and abs(l - pl) <= TOL_UM + 1e-9 for pw, pl in pts)


def is_binned(model, w, l, kit_root=None):
    """True when finger (w, l) in um is within 1 nm of a characterised point."""
    return _near(w, l, points(model, kit_root))


# ---------------------------------------------------------------- netlists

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


def _length_um(text):
    """A length in um.  A scale letter means metres (5u = 5 um); a plain
    number is um unless it is below 0.001, when it is metres (5e-06 = 5 um)."""
    value = _number(text)
    if _NUM_RE.match(text)[2] or abs(value) < 1e-3:
        return value * 1e6
    return value


def _logical_lines(text):
    """(line number, text) of each statement: comments dropped, `+` lines joined."""
    out = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = re.sub(r"(^|\s)[$;].*$", "", raw).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                out.append((number, line))     # reported as unparseable below
            else:
                out[-1] = (out[-1][0], out[-1][1] + " " + line[1:].strip())
            continue
        out.append((number, line))
    return out


def _parse_instance(line):
    """(name, nodes, cell, params) of an X or M line; raises ValueError."""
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
    if tokens[0][0] in "mM" and len(positional) != 5:
        raise ValueError("an M line needs 4 terminals and a model")
    return tokens[0], positional[:-1], positional[-1], params


def check_netlist(path, kit_root=None):
    """Problems of one SPICE netlist, one string each; [] when it passes.

    Every X or M line is a device unless it instantiates a subcircuit
    defined in the same file whose name does not contain `fet`.  A device
    must use one of MODELS (as sky130_fd_pr__<model>), have W and L on a
    characterised point, and have m, mult and nf of 1 when given.  Kit
    errors raise KitError.
    """
    try:
        text = Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as exc:
        return [f"{path}: cannot read netlist: {exc}"]
    lines = _logical_lines(text)
    problems = []

    def problem(number, message):
        problems.append(f"{path}:{number}: {message}")

    # pass 1: subcircuits defined here, and lines outside .control blocks
    subckts, statements, depth, in_control = set(), [], 0, False
    for number, line in lines:
        word = line.split()[0].lower()
        if in_control:
            in_control = word != ".endc"
        elif word == ".control":
            in_control = True
        elif word == ".subckt":
            if len(line.split()) < 2:
                problem(number, "cannot parse: .subckt without a name")
            else:
                subckts.add(line.split()[1].lower())
            depth += 1
        elif word == ".ends":
            if depth == 0:
                problem(number, "cannot parse: .ends without .subckt")
            depth = max(depth - 1, 0)
        elif not word.startswith("."):
            statements.append((number, line))
    if in_control:
        problem(lines[-1][0], "cannot parse: .control without .endc")
    if depth:
        problem(lines[-1][0], "cannot parse: .subckt without .ends")

    # pass 2: element lines
    devices, points_of = 0, {}
    for number, line in statements:
        letter = line[0].lower()
        if not letter.isalpha():
            problem(number, f"cannot parse: {line[:60]}")
            continue
        if letter not in "xm":
            if len(line.split()) < 3:
                problem(number, f"cannot parse: {line[:60]}")
            continue
        try:
            name, nodes, cell, params = _parse_instance(line)
        except ValueError as exc:
            problem(number, f"cannot parse: {exc}: {line[:60]}")
            continue
        for key in ("m", "mult", "nf"):
            if key in params:
                try:
                    ok = abs(_number(params[key]) - 1) < 1e-9
                except ValueError:
                    ok = False
                if not ok:
                    problem(number, f"{name}: {key}={params[key]}, must be 1")
        cell_lc = cell.lower()
        model = cell_lc[len(KIT_PREFIX):] if cell_lc.startswith(KIT_PREFIX) else None
        if model not in MODELS and "fet" not in cell_lc and cell_lc in subckts:
            continue                       # an instance of a cell defined here
        devices += 1
        if model not in MODELS:
            problem(number, f"{name}: unknown model {cell} (known: "
                            + ", ".join(KIT_PREFIX + m for m in MODELS) + ")")
            continue
        if len(nodes) != 4:
            problem(number, f"{name}: {len(nodes)} terminals, a transistor has 4")
        try:
            w, l = _length_um(params["w"]), _length_um(params["l"])
        except KeyError as exc:
            problem(number, f"{name}: no {exc.args[0].upper()} given")
            continue
        except ValueError as exc:
            problem(number, f"{name}: cannot read length {exc}")
            continue
        if model not in points_of:
            points_of[model] = points(model, kit_root)
        if not _near(w, l, points_of[model]):
            problem(number, f"{name}: {model} W={w:g} L={l:g} is not a characterised point")
    if not devices and not problems:
        problems.append(f"{path}: no devices found")
    return problems


def main(argv):
    if not argv:
        print("usage: lacon check bins NETLIST...", file=sys.stderr)
        return 2
    failed = False
    for path in argv:
        try:
            problems = check_netlist(path)
        except KitError as exc:
            print(f"kit: {exc}")
            return 1
        for line in problems:
            print(line)
        if not problems:
            print(f"{path}: ok, every device on a characterised point")
        failed = failed or bool(problems)
    return 1 if failed else 0
