import math
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from lacon.draw import rules
from lacon.kit import points as kit
from lacon.kit.paths import KitError
from lacon.primitives import capacitor
from lacon.primitives.capacitor import KEEP_OUT, MimCapacitor
from lacon.sizing import design

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cap_cc.sp"
CONFIG = ROOT / "signoff" / "primitives.toml"
PATCH = ROOT / "tests" / "faults" / "cc_quarter.patch"
RECORD = ROOT / "designs" / "miller_ota" / "design.toml"


def painted(cell, layer):
    return [box for name, box in cell.paints if name == layer]


def inside(inner, outer, margin=0.0):
    return (inner.x0 - outer.x0 >= margin - 1e-9 and inner.y0 - outer.y0 >= margin - 1e-9
            and outer.x1 - inner.x1 >= margin - 1e-9 and outer.y1 - inner.y1 >= margin - 1e-9)


def touch(a, b):
    return a.x0 <= b.x1 + 1e-9 and b.x0 <= a.x1 + 1e-9 and a.y0 <= b.y1 + 1e-9 and b.y0 <= a.y1 + 1e-9


# HAND FIGURE
def test_kit_values_at_the_three_corners():
    assert capacitor.model_values("nom") == pytest.approx((2.0e-15, 0.15))
    assert capacitor.model_values("low") == pytest.approx((1.78e-15, 0.055))
    assert capacitor.model_values("high") == pytest.approx((2.23e-15, 0.245))


def test_hand_figure_of_the_records_capacitor():
    # 7 units of 2 fF/um2 x (10 + 0.15) um squared
    cc = MimCapacitor(10, 7)
    assert cc.unit_ff() == pytest.approx(206.045, rel=1e-4)
    assert cc.hand_ff() == pytest.approx(1442.3, rel=1e-4)
    assert MimCapacitor(9.5, 7).hand_ff() < 0.95 * cc.hand_ff()


def test_wiring_of_the_straps():
    # rows of 42.585 and 31.745 um over the plate, 1 um wide: 84.03 aF/um2 and 70.52 aF/um an edge
    assert MimCapacitor(10, 7).wiring_ff() == pytest.approx(16.73, abs=0.01)


def test_unknown_cap_corner_is_refused():
    with pytest.raises(ValueError, match="unknown cap corner"):
        capacitor.model_values("typical")


def fake_kit(tmp_path, monkeypatch, parameters, model=None):
    folder = tmp_path / "sky130A" / "libs.tech" / "combined" / "continuous"
    folder.mkdir(parents=True)
    real = Path(kit.paths.root()) / "libs.tech" / "combined" / "continuous"
    (folder / "models_capacitors.spice").write_text(model or (real / "models_capacitors.spice").read_text())
    (folder / "parameters_cap_nom.spice").write_text(parameters)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_garbled_kit_parameter_fails(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, ".param sw_cap_mim_ca = {2e-15+corner_factor*0.0}\n"
                                    ".param sw_cap_mim_dw = 0.15u\n")
    with pytest.raises(KitError, match="sw_cap_mim_dw"):
        capacitor.model_values("nom")


def test_changed_kit_model_fails(tmp_path, monkeypatch):
    real = Path(kit.paths.root()) / "libs.tech" / "combined" / "continuous" / "parameters_cap_nom.spice"
    fake_kit(tmp_path, monkeypatch, real.read_text(),
             model=".subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1\nc1 c0 c1 1p\n.ends\n")
    with pytest.raises(KitError, match="no longer"):
        capacitor.model_values("nom")


# GRID
@pytest.mark.parametrize("units, columns, shape", [(7, 0, (2, 4)), (7, 3, (3, 3)), (12, 0, (3, 4)),
                                                   (1, 0, (1, 1)), (5, 5, (1, 5))])
def test_grid_shape(units, columns, shape):
    cc = MimCapacitor(10, units, columns)
    assert cc.shape == shape
    assert len(cc.mims()) == len(cc.circuit().passives) == units
    rows = [row for row, _ in cc.positions()]
    assert rows == sorted(rows) and max(rows) == shape[0] - 1


def test_plain_is_one_row_of_the_same_units():
    cc = MimCapacitor(10, 7)
    plain = cc.plain()
    mims = painted(plain, "mimcap")
    assert len(mims) == 7 and len({box.y0 for box in mims}) == 1
    assert len(painted(plain, "metal3")) == 2


@pytest.mark.parametrize("units, columns", [(0, 0), (2.5, 0), (7, 8), (7, -1), (7, 2.0)])
def test_grid_refused(units, columns):
    with pytest.raises(ValueError):
        MimCapacitor(10, units, columns)


def test_side_outside_the_kits_range_is_refused():
    wmin, wmax, lmin, lmax = kit.capacitor_range()
    least, most = max(wmin, lmin), min(wmax, lmax)
    MimCapacitor(least, 1)
    MimCapacitor(most, 1)
    for side in (least - 0.01, most + 0.01):
        with pytest.raises(ValueError, match="outside the kit's range"):
            MimCapacitor(side, 1)


# LAYOUT
@pytest.mark.parametrize("units, columns", [(7, 0), (7, 3), (3, 0)])
def test_one_plate_under_every_unit(units, columns):
    cell = MimCapacitor(10, units, columns).layout()
    plate, tab = painted(cell, "metal3")
    assert touch(plate, tab)
    for mim in painted(cell, "mimcap"):
        assert inside(mim, plate, rules.CAPM_3_M3_ENCLOSURE)


def test_units_keep_their_spacing_and_keep_out():
    cell = MimCapacitor(10, 7).layout()
    mims = painted(cell, "mimcap")
    for index, mim in enumerate(mims):
        assert inside(mim, cell.bbox(), KEEP_OUT)
        for other in mims[index + 1:]:
            gap = max(other.x0 - mim.x1, mim.x0 - other.x1, other.y0 - mim.y1, mim.y0 - other.y1)
            assert gap >= rules.CAPM_2A_SPACING - 1e-9


def test_every_contact_is_on_the_metal4_spine():
    cell = MimCapacitor(10, 7).layout()
    metal4 = painted(cell, "metal4")
    spine = cell.ports["top"][1]
    contacts = painted(cell, "mimcc")
    assert len(contacts) == 7
    for contact in contacts:
        strap = next(box for box in metal4 if inside(contact, box, rules.MAGIC_MIMCC_M4_ENCLOSURE))
        assert touch(strap, spine)
        mim = next(box for box in painted(cell, "mimcap") if inside(contact, box))
        assert inside(contact, mim, rules.MAGIC_MIMCC_INSET)


def test_ports_reach_the_boundary():
    cell = MimCapacitor(10, 7).layout()
    bound = cell.bbox()
    (top_layer, top), = cell.edges["top"]
    (bottom_layer, bottom), = cell.edges["bottom"]
    assert (top_layer, top.x0) == ("metal4", bound.x0)
    assert (bottom_layer, bottom.x1) == ("metal3", bound.x1)


def test_top_plate_comes_first():
    unit = MimCapacitor(10, 7).circuit().passives[0]
    assert unit.pins == (("c0", "top"), ("c1", "bottom"))
    assert unit.spice().startswith("XC1 top bottom sky130_fd_pr__cap_mim_m3_1 W=10 L=10")


# ROWS AGAINST THE HAND FIGURES
def test_rows_follow_the_hand_figures():
    record = design.load(RECORD).cc
    cc = MimCapacitor(record.unit_um, record.units)
    rows = {row["name"]: row for row in tomllib.loads(CONFIG.read_text())["spec"]}
    for name, corner in (("cap_nom", "nom"), ("cap_low", "low"), ("cap_high", "high")):
        assert rows[name]["min"] == math.floor(0.99 * cc.hand_ff(corner)), name
        assert rows[name]["max"] == math.ceil(1.01 * (cc.hand_ff(corner) + cc.wiring_ff())), name


# BENCH
def run_bench(tmp_path, cell):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = BENCH.read_text().splitlines()
    deck = [lines[0], ".param vdd=1.2", cell] + lines[1:]
    (tmp_path / "deck.sp").write_text("\n".join(deck) + "\n")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    found = re.findall(r"(?m)^cc_ff\s*=\s*(\S+)", run.stdout)
    return run.returncode, [float(value) for value in found]


def test_bench_counts_only_the_charge_between_the_plates(tmp_path):
    cell = (".subckt lacon_cap_cc top bottom\nc1 top bottom 1442f\nc2 top 0 20f\nc3 bottom 0 30f\n"
            ".ends")
    code, values = run_bench(tmp_path, cell)
    assert code == 0 and values == [pytest.approx(1442, rel=1e-4)]


def test_bench_without_its_cell_fails(tmp_path):
    code, values = run_bench(tmp_path, "")
    assert code != 0 or not values


# FAULT
def test_planted_fault_quarters_the_plate(tmp_path):
    shutil.copytree(ROOT / "lacon", tmp_path / "lacon", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "-p1", "--batch", "--forward", "--fuzz=0", "-i", str(PATCH)], cwd=tmp_path,
                   check=True, capture_output=True, timeout=60)
    for units in (7, 9):
        probe = f"from lacon.primitives.capacitor import MimCapacitor as C; print(C(10, {units}).hand_ff())"
        run = subprocess.run([sys.executable, "-c", probe], cwd=tmp_path, capture_output=True, text=True,
                             timeout=60, check=True)
        ratio = float(run.stdout) / MimCapacitor(10, units).hand_ff()
        assert ratio == pytest.approx(0.26, abs=0.01)
