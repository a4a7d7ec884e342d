"""MIM compensation capacitor: square units in a grid over one continuous metal3 plate."""
import math
import re
from dataclasses import dataclass, replace

from lacon.draw import rules
from lacon.draw.circuit import Circuit, Passive
from lacon.draw.magic import Box, Layout
from lacon.draw.rules import snap
from lacon.kit import paths
from lacon.kit import points as kit
from lacon.kit.paths import KitError

PORTS = ["top", "bottom"]           # top plate first, as the kit's c0 c1
MODEL = kit.CAPACITOR
STRAP = 1.0                         # metal4 over the top plates
TAB = 2.0                           # metal3 of the bottom plate's port

# every unit to the cell's boundary, so that a block's metal3, via2 and via3 may abut it
KEEP_OUT = max(rules.CAPM_11_M3_SPACING, rules.CAPM_5_VIA3_SPACING, rules.CAPM_8_VIA2_SPACING,
               rules.CAPM_3_M3_ENCLOSURE + rules.M3_3D_WIDE_SPACING)
CAP_CORNERS = ("nom", "low", "high")

# metal4 over metal3 in Magic's sky130A extraction: defaultoverlap and defaultsideoverlap
M4_OVER_M3_AF_UM2 = 84.03
M4_EDGE_OVER_M3_AF_UM = 70.52


# KIT MODEL

MODEL_TEXT = ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc*")


def model_values(corner="nom"):
    """(ca in F/um2, dw in um) of the kit's MIM model at a cap corner, with corner_factor 1."""
    if corner not in CAP_CORNERS:
        raise ValueError(f"unknown cap corner {corner!r}, expected one of {', '.join(CAP_CORNERS)}")
    continuous = ("libs.tech", "combined", "continuous")

    # the model must still widen both sides by dw and scale by ca alone
    models = paths.path(*continuous, "models_capacitors.spice")
    body = re.search(rf"(?ims)^\.subckt\s+{kit.KIT_PREFIX}{MODEL}\s.*?^\.ends", models.read_text())
    flat = re.sub(r"\s+", "", body[0]).lower() if body else ""
    if not all(part in flat for part in MODEL_TEXT):
        raise KitError(f"{models}: {MODEL} is no longer ca (w + dw) (l + dw)")

    parameters = paths.path(*continuous, f"parameters_cap_{corner}.spice")
    text = parameters.read_text()
    values = []
    number = r"([-+0-9.e]+)"
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        found = re.findall(rf"(?im)^\.param\s+{name}\s*=\s*\{{\s*{number}\s*\+\s*corner_factor\s*\*\s*{number}\s*\}}",
                           text)
        if len(found) != 1:
            raise KitError(f"{parameters}: expected one {name}, found {len(found)}")
        try:
            values.append(float(found[0][0]) + float(found[0][1]))
        except ValueError:
            raise KitError(f"{parameters}: cannot read {name}") from None
    ca, dw = values
    return ca, dw * 1e6


# PRIMITIVE

@dataclass(frozen=True)
class MimCapacitor:
    unit_um: float = 10.0           # side of one square unit
    units: int = 7
    columns: int = 0                # 0 takes the squarest grid with no empty row

    def __post_init__(self):
        if not isinstance(self.units, int) or self.units < 1:
            raise ValueError(f"a MIM capacitor needs a whole count of units, not {self.units!r}")
        wmin, wmax, lmin, lmax = kit.capacitor_range()
        if not (max(wmin, lmin) - 1e-9 <= self.unit <= min(wmax, lmax) + 1e-9):
            raise ValueError(f"MIM unit side {self.unit:g} um is outside the kit's range "
                             f"({max(wmin, lmin):g} to {min(wmax, lmax):g} um)")
        if not isinstance(self.columns, int) or not 0 <= self.columns <= self.units:
            raise ValueError(f"{self.columns!r} columns can't hold {self.units} units")

    @property
    def name(self):
        return f"lacon_mim_u{self.unit:g}_n{self.units}_c{self.shape[1]}".replace(".", "p")

    @property
    def unit(self):
        return snap(self.unit_um)

    @property
    def shape(self):
        """(rows, columns). The last row holds what is left over."""
        columns = self.columns or math.ceil(self.units / math.isqrt(self.units))
        return math.ceil(self.units / columns), columns

    def positions(self):
        rows, columns = self.shape
        return [divmod(index, columns) for index in range(self.units)]

    # HAND FIGURE
    def unit_ff(self, corner="nom"):
        """One unit: area times ca plus perimeter times ca dw / 2, plus the corner term
        ca dw^2, which together are the model's ca (W + dw) (L + dw)."""
        ca, dw = model_values(corner)
        side = self.unit
        return 1e15 * (ca * side * side + ca * dw / 2 * 4 * side + ca * dw * dw)

    def hand_ff(self, corner="nom"):
        return self.units * self.unit_ff(corner)

    # SCHEMATIC
    def circuit(self):
        side = self.unit
        units = [Passive(f"C{index}", MODEL, (("c0", "top"), ("c1", "bottom")),
                         (("W", side), ("L", side), ("MF", 1)))
                 for index in range(1, self.units + 1)]
        return Circuit(self.name, PORTS, passives=units)

    # LAYOUT
    def mims(self):
        pitch = self.unit + rules.CAPM_2A_SPACING
        return [Box(snap(KEEP_OUT + column * pitch), snap(KEEP_OUT + row * pitch),
                    snap(KEEP_OUT + column * pitch + self.unit), snap(KEEP_OUT + row * pitch + self.unit))
                for row, column in self.positions()]

    def boundary(self):
        rows, columns = self.shape
        width = columns * self.unit + (columns - 1) * rules.CAPM_2A_SPACING
        height = rows * self.unit + (rows - 1) * rules.CAPM_2A_SPACING
        return Box(0, 0, snap(width + 2 * KEEP_OUT), snap(height + 2 * KEEP_OUT))

    def plate(self):
        return self.boundary().grown(-snap(KEEP_OUT - rules.CAPM_3_M3_ENCLOSURE))

    def strap_y(self, row):
        """Centre line of a row's metal4 strap, halfway up its units."""
        pitch = self.unit + rules.CAPM_2A_SPACING
        return snap(KEEP_OUT + row * pitch + self.unit / 2)

    def layout(self):
        boundary = self.boundary()
        cell = Bounded(self.name, boundary=boundary)
        plate = cell.paint("metal3", self.plate())
        half = STRAP / 2
        contact_half = snap(half - rules.MAGIC_MIMCC_M4_ENCLOSURE)
        inset = snap(rules.MAGIC_MIMCC_INSET)
        ends = {}
        for (row, column), mim in zip(self.positions(), self.mims()):
            cell.paint("mimcap", mim)
            middle = self.strap_y(row)
            cell.paint("mimcc", Box(mim.x0 + inset, middle - contact_half, mim.x1 - inset, middle + contact_half))
            ends[row] = snap(mim.x1 - inset + rules.MAGIC_MIMCC_M4_ENCLOSURE)

        # Metal4 runs only as one strap a row, because Magic counts metal4 over the plate as
        # wiring capacitance even inside a unit, where the top plate shields it.
        rows = sorted(ends)
        for row in rows:
            middle = self.strap_y(row)
            cell.paint("metal4", Box(boundary.x0, snap(middle - half), ends[row], snap(middle + half)))
        spine = cell.paint("metal4", Box(boundary.x0, snap(self.strap_y(rows[0]) - half),
                                         snap(boundary.x0 + STRAP), snap(self.strap_y(rows[-1]) + half)))

        # ports: the top plate on the left side, the bottom plate on the right
        middle = self.strap_y(0)
        bottom = cell.paint("metal3", Box(plate.x1, snap(middle - TAB / 2), boundary.x1, snap(middle + TAB / 2)))
        cell.edge("top", "metal4", spine)
        cell.edge("bottom", "metal3", bottom)
        return cell

    def wiring_ff(self):
        """Metal4 strap over the plate, as Magic extracts it: area and both edges."""
        plate = self.plate()
        inset = rules.MAGIC_MIMCC_INSET - rules.MAGIC_MIMCC_M4_ENCLOSURE
        length = sum(mim.x1 - inset - plate.x0 for mim in self.row_ends())
        return (length * STRAP * M4_OVER_M3_AF_UM2 + 2 * length * M4_EDGE_OVER_M3_AF_UM) / 1000

    def row_ends(self):
        """The last unit of every row."""
        last = {}
        for (row, _), mim in zip(self.positions(), self.mims()):
            last[row] = mim
        return list(last.values())

    def plain(self):
        """The same units in one row on one plate, for the area report."""
        return replace(self, columns=self.units).layout()


@dataclass
class Bounded(Layout):
    """A cell whose bounding box is a fixed boundary, so that its keep-out counts as its own."""
    boundary: Box = None

    def bbox(self):
        return self.boundary

    def tcl(self):
        lines = super().tcl().splitlines()
        at = lines.index("select clear")
        corners = " ".join(f"{snap(value):g}um" for value in
                           (self.boundary.x0, self.boundary.y0, self.boundary.x1, self.boundary.y1))
        # Read on the lambda grid, the box would be scaled once more when the cell is saved.
        lines[at:at] = [f"box {corners}", "snap internal", "property FIXED_BBOX [box values]", "snap lambda"]
        return "\n".join(lines) + "\n"
