"""The op-amp's design record: the one source of sizes and of the reference current."""
import math
import tomllib
from dataclasses import MISSING, dataclass, field, fields, replace
from pathlib import Path

from lacon import arguments
from lacon.kit import points as kit

GROUPS = ("pair", "load", "tail", "bias", "cs", "sink")
MODEL_OF = {"pair": "nfet_01v8_lvt", "load": "pfet_01v8_lvt", "tail": "nfet_01v8_lvt",
            "bias": "nfet_01v8_lvt", "cs": "pfet_01v8_lvt", "sink": "nfet_01v8_lvt"}

MIM_DENSITY_FF_UM2 = 2.0        # nominal, the kit's sw_cap_mim_ca
MIM_GROWTH_UM = 0.15            # the kit's sw_cap_mim_dw, added to W and L
XHIGH_SHEET_OHM = 2000.0        # nominal, the kit's sw_sky130_fd_pr__res_xhigh_po_rs

# signal nets whose wiring capacitance the record may carry; mid joins Rz and Cc
PARASITIC_NETS = ("out1", "x1", "tail", "out", "mid", "ib")
PARASITICS_HEADER = "# wiring capacitance to ground in fF, from the extracted layout by `python3 -m lacon parasitics`"


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Group:
    model: str
    w: float            # finger width, um
    l: float
    fingers: int        # a side for the pair and the load

    @property
    def gate_area(self):
        return self.w * self.l * self.fingers


@dataclass(frozen=True)
class Capacitor:
    unit_um: float      # side of one square MIM unit
    units: int

    @property
    def unit_ff(self):
        side = self.unit_um + MIM_GROWTH_UM
        return MIM_DENSITY_FF_UM2 * side * side

    @property
    def pf(self):
        return self.units * self.unit_ff / 1000

    @property
    def area(self):
        return self.units * self.unit_um ** 2


@dataclass(frozen=True)
class Resistor:
    w_um: float         # a kit width of res_xhigh_po
    squares: float      # in all, split evenly over the segments
    segments: int = 1

    @property
    def segment_l(self):
        return round(self.squares * self.w_um / self.segments, 3)

    @property
    def ohms(self):
        """Body resistance at the nominal sheet value, heads left out."""
        return XHIGH_SHEET_OHM * self.squares


@dataclass(frozen=True)
class Design:
    ib_ua: float
    pair: Group
    load: Group
    tail: Group
    bias: Group
    cs: Group
    sink: Group
    cc: Capacitor
    rz: Resistor
    parasitics: tuple = ()      # (net, fF) in PARASITIC_NETS order
    note: str = field(default="", compare=False)

    def groups(self):
        return {name: getattr(self, name) for name in GROUPS}

    @property
    def gate_area(self):
        sides = {"pair": 2, "load": 2}
        return sum(group.gate_area * sides.get(name, 1) for name, group in self.groups().items())

    def with_group(self, name, **changes):
        return replace(self, **{name: replace(getattr(self, name), **changes)})

    # STORAGE
    def toml(self):
        lines = [f"# {self.note}" if self.note else "# design record of miller_ota", ""]
        lines.append(f"ib_ua = {self.ib_ua:g}")
        for name, group in self.groups().items():
            lines += ["", f"[{name}]", f'model = "{group.model}"', f"w = {group.w:g}",
                      f"l = {group.l:g}", f"fingers = {group.fingers}"]
        lines += ["", "[cc]", f"unit_um = {self.cc.unit_um:g}", f"units = {self.cc.units}"]
        lines += ["", "[rz]", f"w_um = {self.rz.w_um:g}", f"squares = {self.rz.squares:g}",
                  f"segments = {self.rz.segments}"]
        if self.parasitics:
            lines += ["", PARASITICS_HEADER, "[parasitics]"]
            lines += [f"{net} = {value:g}" for net, value in self.parasitics]
        return "\n".join(lines) + "\n"

    def save(self, path):
        try:
            Path(path).parent.mkdir(parents=True, exist_ok=True)
            Path(path).write_text(self.toml())
        except OSError as error:
            raise DesignError(f"cannot write design record {path}: {error.strerror or error}") from None


def _table(data, name, kind):
    if name not in data or not isinstance(data[name], dict):
        raise DesignError(f"no [{name}] table")
    table = data[name]
    wanted = {f.name for f in fields(kind)}
    unknown = set(table) - wanted
    if unknown:
        raise DesignError(f"[{name}] has unknown keys {sorted(unknown)}")
    missing = {f.name for f in fields(kind)
               if f.default is MISSING and f.default_factory is MISSING} - set(table)
    if missing:
        raise DesignError(f"[{name}] lacks {sorted(missing)}")
    for key, value in table.items():
        if key != "model" and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise DesignError(f"[{name}] {key} is not a number")
    return kind(**table)


def _parasitics(data):
    table = data.get("parasitics", {})
    if not isinstance(table, dict):
        raise DesignError("[parasitics] must be a table")
    unknown = set(table) - set(PARASITIC_NETS)
    if unknown:
        raise DesignError(f"[parasitics] has unknown nets {sorted(unknown)}")
    for net, value in table.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (math.isfinite(value) and value >= 0):
            raise DesignError(f"[parasitics] {net} must be a capacitance of at least 0 fF")
    return tuple((net, float(table[net])) for net in PARASITIC_NETS if net in table)


def check(design):
    """Problems of a record, one string each: every finger on a characterised point,
    whole counts, and a kit width for Rz."""
    problems = []
    for name, group in design.groups().items():
        if group.model != MODEL_OF[name]:
            problems.append(f"[{name}] model {group.model}, expected {MODEL_OF[name]}")
        elif not kit.is_binned(group.model, group.w, group.l):
            problems.append(f"[{name}] {group.model} W {group.w:g} L {group.l:g} is not a characterised point")
        if not isinstance(group.fingers, int) or group.fingers < 1:
            problems.append(f"[{name}] fingers must be a whole number of at least 1")
    if design.pair.fingers % 2:
        problems.append("[pair] fingers a side must be even")
    if not isinstance(design.cc.units, int) or design.cc.units < 1 or design.cc.unit_um <= 0:
        problems.append("[cc] needs a positive unit side and a whole unit count")
    if not any(abs(design.rz.w_um - w) < 1e-6 for w in kit.resistor_widths()):
        problems.append(f"[rz] width {design.rz.w_um:g} um is not a kit width of res_xhigh_po")
    if design.rz.squares <= 0 or not isinstance(design.rz.segments, int) or design.rz.segments < 1:
        problems.append("[rz] needs positive squares and a whole segment count")
    if not (design.ib_ua > 0 and math.isfinite(design.ib_ua)):
        problems.append("ib_ua must be positive")
    return problems


def load(path):
    text = arguments.read_input(path, "design record", DesignError)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: {error}") from None
    unknown = set(data) - set(GROUPS) - {"ib_ua", "cc", "rz", "parasitics"}
    if unknown:
        raise DesignError(f"{path}: unknown keys {sorted(unknown)}")
    if "ib_ua" not in data or isinstance(data["ib_ua"], bool) or not isinstance(data["ib_ua"], (int, float)):
        raise DesignError(f"{path}: ib_ua must be a number")
    first = text.splitlines()[0].lstrip("# ").strip() if text.strip() else ""
    design = Design(ib_ua=float(data["ib_ua"]),
                    **{name: _table(data, name, Group) for name in GROUPS},
                    cc=_table(data, "cc", Capacitor), rz=_table(data, "rz", Resistor),
                    parasitics=_parasitics(data), note=first)
    problems = check(design)
    if problems:
        raise DesignError(f"{path}: " + "; ".join(problems))
    return design
