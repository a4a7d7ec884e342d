"""Resistor strip: straight xhigh_po segments between contact heads, joined on metal1."""
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from lacon.draw import rules
from lacon.draw.circuit import Circuit, Passive
from lacon.draw.magic import Box, Layout
from lacon.draw.rules import snap
from lacon.kit import paths
from lacon.kit import points as kit
from lacon.kit.paths import KitError

BODY_LAYER = "xpolyres"
HEAD_LAYER = "xpc"
PORTS = ["a", "b", "vss"]

# The head carries the 2 um contact with li around it, the length that Magic's
# "extend xpc/a" rule asks of a head.
HEAD_LENGTH = snap(rules.LICON_1C_RESISTOR_CONTACT_LENGTH + 2 * rules.LI_5_LICON_ENCLOSURE_ONE_DIR)
HEAD_MIN_WIDTH = snap(rules.LICON_1B_RESISTOR_CONTACT_WIDTH + 2 * rules.LI_5_LICON_ENCLOSURE_ONE_DIR)
SEGMENT_GAP = rules.POLY_9_RESISTOR_SPACING

# Magic's extraction counts the body from contact cut to contact cut, 0.08 um into each
# head, so it reports l = drawn + 0.16 (the kit tech file's "l=l+0.16"). The body is
# drawn that much shorter than the length it must extract to.
EXTRACTED_GROWTH = 0.16

RES_SECTIONS = {"typical": "tt", "low": "ll", "high": "hh"}


@dataclass
class ResistorStrip:
    w: float = 1.41                 # a kit width of res_xhigh_po
    squares: float = 9.5            # in all, split evenly over the segments
    segments: int = 1

    def __post_init__(self):
        if self.tag is None:
            widths = ", ".join(f"{w:g}" for w in kit.resistor_widths())
            raise ValueError(f"W {self.w:g} um is not a kit width of res_xhigh_po ({widths})")
        if self.w < HEAD_MIN_WIDTH - 1e-9:
            raise ValueError(f"W {self.w:g} um is below the head's {HEAD_MIN_WIDTH} um (licon.1b, li.5)")
        if isinstance(self.segments, bool) or not isinstance(self.segments, int) or self.segments < 1:
            raise ValueError("segments must be a whole number of at least 1")
        if not self.squares > 0:
            raise ValueError("squares must be positive")
        if self.drawn_length <= 0:
            raise ValueError(f"a segment of {self.segment_l:g} um is too short to draw")

    @property
    def tag(self):
        """The kit's name suffix of the width (1p41), or None off the kit's widths."""
        for tag, width in kit.resistor_tags().items():
            if abs(width - self.w) < 1e-6:
                return tag
        return None

    @property
    def model(self):
        return f"res_xhigh_po_{self.tag}"

    @property
    def segment_l(self):
        """Length of one segment as the netlists write it and as it must extract, on the
        5 nm grid so that it can be drawn."""
        return snap(self.squares * self.w / self.segments)

    @property
    def drawn_length(self):
        return snap(self.segment_l - EXTRACTED_GROWTH)

    @property
    def name(self):
        parts = (("w", self.w), ("sq", self.squares), ("s", self.segments))
        return "lacon_res_" + "_".join(f"{key}{value:g}".replace(".", "p") for key, value in parts)

    @property
    def ports(self):
        return list(PORTS)

    # SCHEMATIC
    def devices(self, a, b, body="vss", prefix="R", body_factor=1.0):
        """The kit devices from net a to net b, one a segment, with the inner nets named
        after the prefix (RZ gives RZ1, RZ2 joined at rz1). A body_factor other than 1 scales
        each body's effective length, and so its resistance, for a simulation only."""
        length = self.segment_l
        if body_factor != 1.0:
            dl = xhigh_model().dl
            length = round((length - dl) * body_factor + dl, 4)
        out = []
        for index in range(1, self.segments + 1):
            left = a if index == 1 else f"{prefix.lower()}{index - 1}"
            right = b if index == self.segments else f"{prefix.lower()}{index}"
            out.append(Passive(f"{prefix}{index}", self.model, (("M", left), ("P", right), ("B", body)),
                               (("L", length), ("mult", 1))))
        return out

    def body_tempco(self, res="typical", temp=27.0):
        """The body's resistance at temp by the kit's model over what ngspice simulates,
        which leaves the body's temperature coefficients out (see hand_ohms)."""
        model = xhigh_model()
        sheet, _ = res_corner(res)
        rise = temp - model.tnom
        return 1 + (model.body_tc1 + model.body_tc1_per_sheet * sheet) * rise + model.body_tc2 * rise ** 2

    def circuit(self):
        return Circuit(self.name, self.ports, passives=self.devices("a", "b", "vss"))

    # LAYOUT
    def heads(self, index):
        """Bottom and top head of one segment."""
        x0 = snap(index * (self.w + SEGMENT_GAP))
        x1 = snap(x0 + self.w)
        top = snap(HEAD_LENGTH + self.drawn_length)
        return Box(x0, 0, x1, HEAD_LENGTH), Box(x0, top, x1, snap(top + HEAD_LENGTH))

    def layout(self, name=None):
        cell = Layout(name or self.name)
        inset = rules.M1_5_MCON_ENCLOSURE_ONE_DIR
        for index in range(self.segments):
            bottom, top = self.heads(index)
            cell.paint(BODY_LAYER, Box(bottom.x0, bottom.y1, bottom.x1, top.y0))
            for head in (bottom, top):
                cell.paint(HEAD_LAYER, head)
                cell.paint("viali", head.grown(-inset))
                cell.paint("metal1", head)

        # joins alternate top and bottom, so the segments run as a meander
        for index in range(self.segments - 1):
            end = 1 if index % 2 == 0 else 0
            left, right = self.heads(index)[end], self.heads(index + 1)[end]
            cell.paint("metal1", Box(left.x0, left.y0, right.x1, left.y1))

        cell.edge("a", "metal1", self.heads(0)[0])
        cell.edge("b", "metal1", self.heads(self.segments - 1)[self.segments % 2])
        return cell

    def plain(self):
        """The same strip, which is already a plain row of its segments."""
        return self.layout(f"{self.name}_plain")

    # HAND FIGURE
    def hand_ohms(self, res="typical", temp=27.0, body_tempco=False):
        """Resistance from a to b by the kit's own equations at a res corner and temperature.

        ngspice drops the temperature coefficients of the body's model, because the body's
        value depends on its own voltage and ngspice turns such a resistor into a
        behavioural source. body_tempco=False gives what the simulator computes, True what
        the kit's model states.
        """
        model = xhigh_model()
        sheet, head_factor = res_corner(res)
        crowding = model.crowding * max(model.crowding_w - self.w, 0.0)
        weff = self.w - model.dw - crowding
        leff = self.segment_l - model.dl
        body = sheet * leff / weff
        head = model.head_ohm_um / (weff + model.head_w) * head_factor
        rise = temp - model.tnom
        if body_tempco:
            tc1 = model.body_tc1 + model.body_tc1_per_sheet * sheet
            body *= 1 + tc1 * rise + model.body_tc2 * rise ** 2
        head *= 1 + model.head_tc1 * rise + model.head_tc2 * rise ** 2
        return self.segments * (body + 2 * head)


# KIT MODEL

@dataclass(frozen=True)
class XhighModel:
    dw: float                   # weff = w - dw
    dl: float                   # leff = l - dl
    head_ohm_um: float          # rhead = head_ohm_um / (weff + head_w)
    head_w: float
    crowding: float             # weff loses crowding * (crowding_w - w) below crowding_w
    crowding_w: float
    body_tc1: float             # tc1 = body_tc1 + body_tc1_per_sheet * sheet
    body_tc1_per_sheet: float
    body_tc2: float
    head_tc1: float
    head_tc2: float
    tnom: float


NUMBER = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)"
SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"


def _combined(*parts):
    return paths.path("libs.tech", "combined", *parts)


def _text(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"{path}: cannot read kit file: {error}") from None


def _find(pattern, text, where, what):
    found = re.findall(pattern, text, re.IGNORECASE)
    if len(found) != 1:
        raise KitError(f"{where}: expected one {what}, found {len(found)}")
    return found[0]


@lru_cache(maxsize=4)
def xhigh_model():
    """The constants of the kit's res_xhigh_po subcircuit that the hand figure uses."""
    path = _combined("continuous", "models_resistors.spice")
    body = re.search(rf"(?ims)^\.subckt\s+{kit.KIT_PREFIX}{kit.RESISTOR}\s.*?^\.ends", _text(path))
    if not body:
        raise KitError(f"{path}: no subcircuit {kit.KIT_PREFIX}{kit.RESISTOR}")
    text = re.sub(r"\s+", "", body[0])
    where = f"{path}: {kit.RESISTOR}"
    dl = _find(rf"leff={{l-{NUMBER}}}", text, where, "leff = {l-DL}")
    dw = _find(rf"weff={{w-{NUMBER}\+2\*sw_polycd}}", text, where, "weff = {w-DW+2*sw_polycd}")
    head = _find(rf"rhead0={{{NUMBER}/\(weff-{NUMBER}\*max\({NUMBER}-w,0\)\+{NUMBER}\)}}", text, where,
                 "rhead0 = {R/(weff-C*max(W-w,0)+H)}")
    _find(rf"rbody0={{{SHEET}\*leff/\(weff-{re.escape(head[1])}\*max\({re.escape(head[2])}-w,0\)\)}}",
          text, where, "rbody0 with the head's crowding term")
    body_tc = _find(rf"\.modelresbodyrtc1={{{NUMBER}-{NUMBER}\*{SHEET}}}tc2={NUMBER}tnom={NUMBER}", text,
                    where, "model resbody")
    head_tc = _find(rf"\.modelresheadrtc1={NUMBER}tc2={NUMBER}tnom={NUMBER}", text, where, "model reshead")
    if float(body_tc[3]) != float(head_tc[2]):
        raise KitError(f"{where}: body and head have different tnom")
    return XhighModel(dw=float(dw), dl=float(dl), head_ohm_um=float(head[0]), head_w=float(head[3]),
                      crowding=float(head[1]), crowding_w=float(head[2]),
                      body_tc1=float(body_tc[0]), body_tc1_per_sheet=-float(body_tc[1]),
                      body_tc2=float(body_tc[2]), head_tc1=float(head_tc[0]), head_tc2=float(head_tc[1]),
                      tnom=float(body_tc[3]))


@lru_cache(maxsize=8)
def res_corner(res="typical"):
    """(sheet resistance in ohm, head factor) of res_xhigh_po in the library section that a
    res corner selects: tt, ll or hh."""
    if res not in RES_SECTIONS:
        raise ValueError(f"res corner {res!r} is not one of {', '.join(RES_SECTIONS)}")
    section = RES_SECTIONS[res]
    library = _combined("sky130.lib.spice")
    found = re.search(rf"(?ims)^\.lib\s+{section}\s*$(.*?)^\.endl\b", _text(library))
    if not found:
        raise KitError(f"{library}: no section {section}")
    where = f"{library}: section {section}"
    factor = float(_find(rf"(?m)^\.param\s+corner_factor\s*=\s*{NUMBER}\s*$", found[1], where, "corner_factor"))
    include = _find(r"(?m)^\.include\s+(continuous/parameters_res_\w+\.spice)\s*$", found[1], where,
                    "resistor parameter file")
    path = library.parent / include
    text = _text(path)
    values = []
    for name in (SHEET, "sw_poly_head_res"):
        base, step = _find(rf"(?m)^\.param\s+{name}\s*=\s*{{{NUMBER}\+corner_factor\*{NUMBER}}}", text,
                           path, name)
        values.append(float(base) + factor * float(step))
    return tuple(values)
