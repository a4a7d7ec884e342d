"""gm/ID hand pass of the Miller op-amp: design equations on the tables, at characterised sizes."""
import argparse
import math
import sys
import tomllib
from dataclasses import dataclass, field, replace
from itertools import product
from pathlib import Path

from lacon import arguments
from lacon.draw.row import riser_gap
from lacon.kit import points as kit
from lacon.kit.paths import KitError
from lacon.primitives.capacitor import MimCapacitor
from lacon.primitives.resistor import ResistorStrip
from lacon.sizing import tables
from lacon.sizing.design import Capacitor, Design, DesignError, Group, Resistor

LIMITS = Path("signoff/miller_ota.limits.toml")
RECORD = Path("designs/miller_ota/hand.toml")

BOLTZMANN_OVER_Q = 8.617333e-5
VCM = 0.7
CLOAD = 2e-12

# the plan's design targets, and the order in which they give way when they conflict
TARGETS = {"gain_db_hot": 60.5, "gain_db": 63.0, "ugbw_mhz": 1.3, "pm_deg": 60.0, "pm_deg_low": 57.0,
           "idd_ua": 14.0, "offset_mv": 1.9, "area_um2": 5000.0}
GIVE_WAY = ["gain", "current", "area", "ugbw", "offset", "phase_margin"]

# corner spreads of the passives, and the temperature coefficients of the xhigh_po body
RES_LOW, CAP_LOW, CAP_HIGH = 0.85, 0.89, 1.11
RES_TC1, RES_TC2 = -1.47e-3 - 5e-7 * 2000.0, 2.7e-6      # the kit's resbody model, tnom 25 C

WINDOW_MARGIN = 0.05            # above 4 UT for M1, above VDSAT for M5 and M4
SECOND_POLE_RATIO = 1.5         # p2 over the UGBW, without the zero
TABLE_VDS_MAX = 0.6             # gds is read here when a device sits higher, which understates gain


@dataclass(frozen=True)
class Condition:
    corner: str
    temp: float
    vdd: float
    res_cap: str = ""           # "low" for res and cap both low

    @property
    def name(self):
        return f"{self.corner} {self.temp:g} C {self.vdd:g} V" + (f" {self.res_cap}" if self.res_cap else "")

    @property
    def ut(self):
        return BOLTZMANN_OVER_Q * (self.temp + 273.15)

    @property
    def hot(self):
        return self.temp >= 100


SCOUTING = [Condition("tt", 27, 1.2), Condition("sf", -40, 1.1), Condition("fs", -40, 1.1),
            Condition("ss", -40, 1.1), Condition("fs", 125, 1.1), Condition("ff", 125, 1.1),
            Condition("fs", 125, 1.1, "low"), Condition("ff", 125, 1.1, "low"),
            Condition("fs", 125, 1.2, "low"), Condition("ff", 125, 1.2, "low")]
TYPICAL = SCOUTING[0]


class HandError(RuntimeError):
    pass


# DESIGN EQUATIONS

def first_stage_window(vdd, vsg3, vcm, vgs1, ut):
    """Margin of M1's VDS over 4 UT + 50 mV; negative means M1 leaves saturation."""
    return vdd - vsg3 - (vcm - vgs1) - (4 * ut + WINDOW_MARGIN)


def tail_headroom(vcm, vgs1, vdsat5):
    """Margin of the tail's VDS over VDSAT5 + 50 mV."""
    return vcm - vgs1 - (vdsat5 + WINDOW_MARGIN)


def load_headroom(vsg6, vdsat4):
    """Margin of M4's VSD (equal to VSG6) over VDSAT4 + 50 mV."""
    return vsg6 - (vdsat4 + WINDOW_MARGIN)


def second_pole_hz(gm6, cc, c1, cl):
    return gm6 * cc / (2 * math.pi * (c1 * cl + cc * (c1 + cl)))


def zero_hz(rz, gm6, cc):
    """Zero of Rz and Cc: positive in the left half plane, negative in the right, inf when cancelled."""
    excess = rz - 1 / gm6
    return math.inf if excess == 0 else 1 / (2 * math.pi * cc * excess)


def rz_holds(rz_hot_low, gm6_hot):
    """Rz, taken hot and at res low, at or above 1/gm6."""
    return rz_hot_low * gm6_hot >= 1


def zero_holds(zero, ugbw):
    """The left-half-plane zero must not fall below half the UGBW."""
    return zero < 0 or zero >= ugbw / 2


def mirror_pole_hz(gm3, c_mirror):
    return gm3 / (2 * math.pi * c_mirror)


def phase_margin_deg(ugbw, p2, zero, mirror, p3=math.inf):
    """Miller phase margin with the second pole, the Rz zero, the mirror pole-zero doublet
    and the pole of Rz with the capacitance on out1."""
    pm = 90 - math.degrees(math.atan(ugbw / p2)) - math.degrees(math.atan(ugbw / p3))
    if math.isfinite(zero):
        pm += math.degrees(math.atan(ugbw / zero))
    pm -= math.degrees(math.atan(ugbw / mirror)) - math.degrees(math.atan(ugbw / (2 * mirror)))
    return pm


def offset_sigma_mv(pair_avt, pair_area, load_avt, load_area, gm3_over_gm1):
    """Input-referred offset sigma of the pair and the load, both sides counted."""
    pair = pair_avt / math.sqrt(pair_area)
    load = load_avt / math.sqrt(load_area)
    return math.sqrt(2) * math.sqrt(pair ** 2 + (gm3_over_gm1 * load) ** 2)


def resistor_factor(temp, res_cap=""):
    dt = temp - 25
    return (1 + RES_TC1 * dt + RES_TC2 * dt * dt) * (RES_LOW if res_cap == "low" else 1.0)


def capacitor_factor(res_cap=""):
    return CAP_LOW if res_cap == "low" else 1.0


# OPERATING POINT

class Lookup:
    """Tables of every point in use, loaded once, and their lookups remembered, because
    the hand pass asks the same device at the same bias for many designs."""

    def __init__(self, folder):
        self.folder = folder
        self.loaded = {}

    def table(self, group, condition):
        key = (group.model, group.w, group.l, condition.corner, condition.temp)
        if key not in self.loaded:
            self.loaded[key] = _Remembered(tables.load(group.model, group.w, group.l, condition.corner,
                                                       condition.temp, folder=self.folder))
        return self.loaded[key]


class _Remembered:
    def __init__(self, table):
        self.table = table
        self.known = {}

    def _ask(self, method, *args):
        key = (method,) + tuple(round(a, 12) for a in args)
        if key not in self.known:
            try:
                self.known[key] = getattr(self.table, method)(*args)
            except tables.TableError as error:
                self.known[key] = error
        found = self.known[key]
        if isinstance(found, Exception):
            raise found
        return found

    def at(self, vgs, vds, vsb=0.0):
        return self._ask("at", vgs, vds, vsb)

    def at_current(self, current, vds, vsb=0.0):
        return self._ask("at_current", current, vds, vsb)


def _clamp(vds):
    return min(max(vds, 0.05), TABLE_VDS_MAX)


def operating_point(design, condition, lookup):
    """Levels and small-signal figures of every group, from the tables."""
    ib = design.ib_ua * 1e-6
    i5 = ib * design.tail.fingers / design.bias.fingers
    i7 = ib * design.sink.fingers / design.bias.fingers
    i1 = i5 / 2
    vdd = condition.vdd
    table = {name: lookup.table(group, condition) for name, group in design.groups().items()}

    bias = table["bias"].at_current(ib / design.bias.fingers, _clamp(0.45))
    bias = table["bias"].at_current(ib / design.bias.fingers, _clamp(bias["vgs"]))
    m6 = table["cs"].at_current(i7 / design.cs.fingers, _clamp(vdd - VCM))
    m3 = table["load"].at_current(i1 / design.load.fingers, 0.5)
    m3 = table["load"].at_current(i1 / design.load.fingers, _clamp(m3["vgs"]))

    # the pair's source sits at vcm - VGS1 above the substrate
    vgs1, vds1 = 0.5, 0.3
    for _ in range(4):
        vsb = min(max(VCM - vgs1, 0.0), 0.3)
        m1 = table["pair"].at_current(i1 / design.pair.fingers, _clamp(vds1), vsb)
        vgs1 = m1["vgs"]
        vds1 = vdd - m3["vgs"] - (VCM - vgs1)
    tail_v = VCM - vgs1
    vds2 = vdd - m6["vgs"] - tail_v
    m2 = table["pair"].at(vgs1, _clamp(vds2), min(max(tail_v, 0.0), 0.3))
    m4 = table["load"].at(m3["vgs"], _clamp(m6["vgs"]))
    m5 = table["tail"].at(bias["vgs"], _clamp(tail_v))
    m7 = table["sink"].at(bias["vgs"], _clamp(VCM))
    return dict(i1=i1, i5=i5, i7=i7, vgs1=vgs1, vds1=vds1, vds2=vds2, tail=tail_v,
                vsg3=m3["vgs"], vsg6=m6["vgs"], m1=m1, m2=m2, m3=m3, m4=m4, m5=m5, m6=m6, m7=m7,
                bias=bias)


@dataclass
class Estimate:
    condition: Condition
    figures: dict
    margins: dict = field(default_factory=dict)     # constraint -> margin, negative when broken


def estimate(design, condition, lookup):
    op = operating_point(design, condition, lookup)
    n = {name: group.fingers for name, group in design.groups().items()}
    gm1 = op["m2"]["gm"] * n["pair"]
    gds2 = op["m2"]["gds"] * n["pair"]
    gds4 = op["m4"]["gds"] * n["load"]
    gm3 = op["m3"]["gm"] * n["load"]
    gm6 = op["m6"]["gm"] * n["cs"]
    gds6 = op["m6"]["gds"] * n["cs"]
    gds7 = op["m7"]["gds"] * n["sink"]
    gain = (gm1 / (gds2 + gds4)) * (gm6 / (gds6 + gds7))

    cc = design.cc.pf * 1e-12 * capacitor_factor(condition.res_cap)
    rz = design.rz.ohms * resistor_factor(condition.temp, condition.res_cap)
    c1 = (op["m6"]["cgs"] * n["cs"] + (op["m2"]["cdb"] + op["m2"]["cgd"]) * n["pair"]
          + (op["m4"]["cdb"] + op["m4"]["cgd"]) * n["load"])
    cl = CLOAD + op["m6"]["cdb"] * n["cs"] + op["m7"]["cdb"] * n["sink"]
    c_mirror = (2 * op["m3"]["cgs"] + op["m3"]["cdb"]) * n["load"] + op["m1"]["cdb"] * n["pair"]
    ugbw = gm1 / (2 * math.pi * cc)
    p2 = second_pole_hz(gm6, cc, c1, cl)
    zero = zero_hz(rz, gm6, cc)
    mirror = mirror_pole_hz(gm3, c_mirror)
    p3 = 1 / (2 * math.pi * rz * c1)
    pm = phase_margin_deg(ugbw, p2, zero, mirror, p3)
    idd = design.ib_ua + (op["i5"] + op["i7"]) * 1e6

    figures = dict(gain_db=20 * math.log10(gain), ugbw_mhz=ugbw / 1e6, pm_deg=pm, idd_ua=idd,
                   gm1_us=gm1 * 1e6, gm6_us=gm6 * 1e6, p2_mhz=p2 / 1e6, zero_mhz=zero / 1e6,
                   mirror_mhz=mirror / 1e6, p3_mhz=p3 / 1e6, c1_pf=c1 * 1e12, vds1=op["vds1"], vds2=op["vds2"],
                   tail=op["tail"], vsg6=op["vsg6"], gm3_over_gm1=gm3 / gm1)
    result = Estimate(condition, figures)
    m = result.margins
    if condition.corner == "sf" and condition.temp < 0:
        m["first_stage_window"] = first_stage_window(condition.vdd, op["vsg3"], VCM, op["vgs1"], condition.ut)
        m["zero_above_half_ugbw"] = 1.0 if zero_holds(zero, ugbw) else -1.0
    if condition.corner == "fs" and condition.temp < 0:
        m["tail_headroom"] = tail_headroom(VCM, op["vgs1"], op["m5"]["vdsat"])
    if condition.hot:
        m["load_headroom"] = load_headroom(op["vsg6"], op["m4"]["vdsat"])
        m["second_pole"] = p2 / (SECOND_POLE_RATIO * ugbw) - 1
        if condition.res_cap == "low" and condition.corner == "fs":
            m["rz_over_1_gm6"] = rz * gm6 - 1
    return result


# SCORING

def offset_of(design, typical):
    gm3_over_gm1 = typical.figures["gm3_over_gm1"]
    pair, load = design.pair, design.load
    return offset_sigma_mv(kit.avt_design_mv_um(pair.model, pair.w, pair.l), pair.gate_area,
                           kit.avt_design_mv_um(load.model, load.w, load.l), load.gate_area, gm3_over_gm1)


def floors(rows):
    """The specification's own bound of each row that a target stands above."""
    return {"gain": rows["dc_gain"]["min"], "ugbw": rows["ugbw"]["min"],
            "phase_margin": rows["phase_margin"]["min"], "current": rows["supply_current"]["max"],
            "offset": rows["offset_sigma"]["max"], "area": rows["area"]["max"]}


def violations(design, estimates, given_way=(), floor=None):
    """Normalised shortfall against each target and limit rule; empty when the design holds.
    A target that gave way falls back to the specification's limit."""
    floor = floor or floors(limits())
    out = {}

    def short(name, value, bound, larger=True):
        gap = (bound - value) / abs(bound) if larger else (value - bound) / abs(bound)
        if gap > 0:
            out[name] = max(out.get(name, 0), gap)

    for result in estimates:
        f, c = result.figures, result.condition
        hot_fast = c.hot and c.corner in ("fs", "ff")
        gain_target = floor["gain"] if "gain" in given_way else TARGETS["gain_db_hot" if hot_fast else "gain_db"]
        short("gain", f["gain_db"], gain_target)
        short("ugbw", f["ugbw_mhz"], floor["ugbw"] if "ugbw" in given_way else TARGETS["ugbw_mhz"])
        pm_target = TARGETS["pm_deg_low"] if c.res_cap == "low" else TARGETS["pm_deg"]
        short("phase_margin", f["pm_deg"], floor["phase_margin"] if "phase_margin" in given_way else pm_target)
        short("current", f["idd_ua"], floor["current"] if "current" in given_way else TARGETS["idd_ua"],
              larger=False)
        for rule, margin in result.margins.items():
            if margin < 0:
                out[rule] = max(out.get(rule, 0), -margin if rule != "zero_above_half_ugbw" else 1.0)
    offset = offset_of(design, estimates[0])
    short("offset", offset, floor["offset"] if "offset" in given_way else TARGETS["offset_mv"], larger=False)
    short("area", area_estimate_um2(design), floor["area"] if "area" in given_way else TARGETS["area_um2"],
          larger=False)
    return out


# AREA ESTIMATE
# The floorplan stacks three ringed bands (bias, pair, PMOS) and puts Rz and Cc to their right.
# A band is its gates at their pitch plus ends and ring across, and its finger width plus buses
# and ring up. The constants are measured on the drawn cells.
ROW_ENDS = 2.3                  # end diffusion, clearance and ring, both sides
PMOS_ROW_ENDS = 5.0             # two rows in one ring, with the gap between them
BAND_OVER_W = {"pair": 5.48, "pmos": 4.85, "bias": 4.92}
PAIR_DUMMIES = {"cc": 4, "ic": 2}
BIAS_DUMMIES = 3                # two at the ends and, on average, one at the centre
SIDES_UM = 9.0                  # tracks at both sides, and the gaps to Rz and Cc
BAND_GAPS_UM = 3.0


def _pitch(group):
    return group.l + riser_gap(group.l)


def area_estimate_um2(design):
    """The op-amp's bounding box as the floorplan draws it, from its bands' sizes and the
    passives beside them."""
    pair, load, cs, bias = design.pair, design.load, design.cs, design.bias
    placement = "cc" if pair.fingers % 4 == 0 else "ic"
    bands = [
        ((2 * pair.fingers + PAIR_DUMMIES[placement]) * _pitch(pair) + ROW_ENDS, pair.w + BAND_OVER_W["pair"]),
        ((2 * load.fingers + 2) * _pitch(load) + (cs.fingers + 2) * _pitch(cs) + PMOS_ROW_ENDS,
         max(load.w, cs.w) + BAND_OVER_W["pmos"]),
        ((bias.fingers + design.tail.fingers + design.sink.fingers + BIAS_DUMMIES) * _pitch(bias) + ROW_ENDS,
         bias.w + BAND_OVER_W["bias"]),
    ]
    cc = MimCapacitor(design.cc.unit_um, design.cc.units).boundary()
    rz = ResistorStrip(design.rz.w_um, design.rz.squares, design.rz.segments).layout().bbox()
    width = max(band[0] for band in bands) + rz.width + cc.width + SIDES_UM

    # A Cc taller than the bands is refused by the floorplan today, so this height is a floor.
    height = max(sum(band[1] for band in bands) + BAND_GAPS_UM, cc.height)
    return width * height


# SEARCH OF THE HAND MODEL

def choices():
    """The discrete options that the hand pass weighs, all on characterised points."""
    nfet = [p for p in kit.points("nfet_01v8_lvt") if p[1] >= 2]
    pfet = [p for p in kit.points("pfet_01v8_lvt") if p[1] >= 2 and p[0] >= 3]
    pair = [(p, f) for p in nfet for f in (2, 4, 8) if 30 <= p[0] * p[1] * f <= 70]
    load = [(p, f) for p in pfet if p[1] <= 8 for f in range(2, 17, 2) if 60 <= p[0] * p[1] * f <= 200]
    cs_lengths = sorted({p[1] for p in pfet if p[1] <= 4})
    bias = [p for p in nfet if p[1] >= 4 and p[0] >= 3]
    return pair, load, cs_lengths, bias


def cs_fingers(load_point, load_fingers, cs_point, ratio):
    """M6 fingers at the load's current per W/L, for I7 = ratio * I4."""
    per_square = load_fingers * load_point[0] / load_point[1]
    return max(1, round(ratio * per_square * cs_point[1] / cs_point[0]))


def assemble(ib_ua, pair, load, cs_point, bias, k5, k7, cc_units, rz_squares):
    (pw, pl), pf = pair
    (lw, ll), lf = load
    f6 = cs_fingers((lw, ll), lf, cs_point, k7 / (k5 / 2))
    return Design(ib_ua=ib_ua,
                  pair=Group("nfet_01v8_lvt", pw, pl, pf), load=Group("pfet_01v8_lvt", lw, ll, lf),
                  tail=Group("nfet_01v8_lvt", bias[0], bias[1], k5),
                  bias=Group("nfet_01v8_lvt", bias[0], bias[1], 1),
                  cs=Group("pfet_01v8_lvt", cs_point[0], cs_point[1], f6),
                  sink=Group("nfet_01v8_lvt", bias[0], bias[1], k7),
                  cc=Capacitor(10, cc_units), rz=Resistor(1.41, rz_squares, 1))


def passives_for(design, lookup):
    """Cc from the UGBW target at cap high, then the least Rz that holds 1/gm6 hot at res low."""
    hot = [c for c in SCOUTING if c.hot and c.res_cap == "low"]
    op_hot = [operating_point(design, c, lookup) for c in hot]
    gm1_least = min(estimate_gm1(design, c, lookup) for c in SCOUTING)
    cc_most = gm1_least / (2 * math.pi * TARGETS["ugbw_mhz"] * 1e6 * CAP_HIGH)
    units = max(1, math.floor(cc_most * 1e15 / Capacitor(10, 1).unit_ff))
    gm6_hot = min(op["m6"]["gm"] * design.cs.fingers for op in op_hot)
    rz_least = 1 / (gm6_hot * resistor_factor(125, "low"))
    squares = math.ceil(rz_least * 1.1 / 2000.0 * 2) / 2
    return units, squares


def estimate_gm1(design, condition, lookup):
    return operating_point(design, condition, lookup)["m2"]["gm"] * design.pair.fingers


def check_tables(folder):
    """Fail at once, naming the file, on a table that the hand pass reads and that is missing,
    can't be read or was run over fewer than every characterised point. Without this every
    candidate would fail its lookup and be skipped, one by one."""
    if not Path(folder).is_dir():
        raise HandError(f"no table folder {folder}, run `python3 -m lacon tables`")
    points = tables.all_points()
    for corner, temp in dict.fromkeys((c.corner, c.temp) for c in SCOUTING):
        path, missing = tables.missing_points(points, corner, temp, folder)
        if missing:
            model, w, l = missing[0]
            raise HandError(f"{path} lacks {len(missing)} of the {len(points)} characterised points "
                            f"({model} W {w:g} L {l:g} first), run `python3 -m lacon tables` over every point")


def hand_pass(folder="build/tables", ib_ua=1.0, log=print, rows=None):
    if not (math.isfinite(ib_ua) and ib_ua > 0):
        raise HandError(f"the reference current must be a finite number of uA above 0, not {ib_ua}")
    floor = floors(rows or limits())
    check_tables(folder)
    lookup = Lookup(folder)
    pair_options, load_options, cs_lengths, bias_options = choices()
    best = None
    evaluated = 0
    for given in range(len(GIVE_WAY) + 1):
        given_way = GIVE_WAY[:given]
        for pair, load, cs_l, bias, k5, k7 in product(pair_options, load_options, cs_lengths,
                                                      bias_options, (2, 3, 4), (4, 6, 8, 10)):
            if 1 + k5 + k7 > (floor["current"] if "current" in given_way else TARGETS["idd_ua"]) / ib_ua:
                continue
            cs_point = (load[0][0], cs_l)
            if not kit.is_binned("pfet_01v8_lvt", *cs_point):
                continue
            try:
                draft = assemble(ib_ua, pair, load, cs_point, bias, k5, k7, 10, 5)
                units, squares = passives_for(draft, lookup)
                design = assemble(ib_ua, pair, load, cs_point, bias, k5, k7, units, squares)
                estimates = [estimate(design, c, lookup) for c in SCOUTING]
            except tables.TableFileError:
                raise
            except tables.TableError:
                continue
            evaluated += 1
            missed = violations(design, estimates, given_way, floor)
            key = (len(missed) > 0, sum(missed.values()), area_estimate_um2(design), estimates[0].figures["idd_ua"])
            if best is None or key < best[0]:
                best = (key, design, estimates, missed, given_way)
        if best is not None and not best[3]:
            break
    if best is None:
        raise HandError("no design of the hand pass could be evaluated on the tables")
    log(f"hand pass: {evaluated} designs weighed on the tables, no simulation")
    return best[1], best[2], best[3], best[4]


# REPORT

def limits(path=LIMITS):
    text = arguments.read_input(path, "limits file", HandError)
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise HandError(f"{path}: {error}") from None
    rows = data.get("spec", [])
    if not isinstance(rows, list) or not all(isinstance(row, dict) and "name" in row for row in rows):
        raise HandError(f"{path}: every [[spec]] row needs a name")
    return {row["name"]: row for row in rows}


def report(design, estimates, missed, given_way, log=print):
    log(f"{'condition':<22} {'gain dB':>8} {'UGBW MHz':>9} {'PM deg':>7} {'Idd uA':>7} "
        f"{'p2 MHz':>7} {'zero MHz':>9} {'mirror MHz':>11} {'VDS1':>6} {'VSG6':>6}")
    for result in estimates:
        f = result.figures
        log(f"{result.condition.name:<22} {f['gain_db']:8.1f} {f['ugbw_mhz']:9.2f} {f['pm_deg']:7.1f} "
            f"{f['idd_ua']:7.1f} {f['p2_mhz']:7.2f} {f['zero_mhz']:9.2f} {f['mirror_mhz']:11.2f} "
            f"{f['vds1']:6.3f} {f['vsg6']:6.3f}")
    log(f"offset sigma (Pelgrom, design coefficients): {offset_of(design, estimates[0]):.2f} mV")
    log(f"gate area {design.gate_area:.0f} um2, MIM {design.cc.area:.0f} um2, "
        f"estimated cell {area_estimate_um2(design):.0f} um2")
    log("targets that gave way: " + (", ".join(given_way) if given_way else "none"))
    if missed:
        log("still missed: " + ", ".join(f"{k} by {v:.1%}" for k, v in sorted(missed.items())))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lacon hand")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", type=arguments.output_file, default=str(RECORD))
    parser.add_argument("--ib-ua", type=arguments.positive_number, default=1.0)
    args = parser.parse_args(argv)
    try:
        rows = limits()
        try:
            floors(rows)
        except KeyError as error:
            raise HandError(f"{LIMITS} has no {error} row") from None
        design, estimates, missed, given_way = hand_pass(args.tables, args.ib_ua, rows=rows)
        report(design, estimates, missed, given_way)
        design = replace(design, note="written by `python3 -m lacon hand` from the gm/ID tables; "
                                      "the start of the search, whose choice is design.toml")
        design.save(args.out)
    except (HandError, tables.TableError, DesignError, KitError) as error:
        print(f"lacon hand: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0
