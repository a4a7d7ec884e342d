"""`lacon check bins`: every kit device of a netlist must sit on a characterised point."""
import ast
import math
import operator
import os
import re
import sys
from dataclasses import dataclass, field
from functools import cached_property
from pathlib import Path

from lacon.kit.paths import KitError
from lacon.kit.points import (CAPACITOR, KIT_PREFIX, LETTERS, MODELS, MULTIPLIERS, RESISTOR, TERMINALS, TOL_UM,
                              _kit_root, _near, _number, capacitor_range, kit_points, kit_scale,
                              library_sections, model_library, resistor_tags)

INCLUDE_DEPTH = 16
HIERARCHY_DEPTH = 64
EXPRESSION_LENGTH = 200

_TOKEN_RE = re.compile(r"""[^\s=]+=(?:'[^']*'|"[^"]*"|\{[^}]*\}|\S*)|\S+""")
_UNDECODED_RE = re.compile("[\udc80-\udcff]")
_EXPRESSION_RE = re.compile(r"\s*(?:((?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?[a-z]*)|([a-z_]\w*)|([-+*/()]))",
                            re.IGNORECASE)
_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


# NETLIST TEXT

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
