"""lacon.kit.points and `lacon check bins`.  Needs the sky130A kit under $PDK_ROOT."""
import re
import shutil
from pathlib import Path

import pytest

from lacon import cli
from lacon.checks import bins
from lacon.kit import paths, points

CASES = Path(__file__).parent / "cases" / "bins"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def check(tmp_path, text):
    path = tmp_path / "t.spice"
    path.write_text(text)
    return bins.check_netlist(path)


def device(params, model=NFET):
    return f".subckt t d g s b\nXM1 d g s b {model} {params}\n.ends t\n"


# ---------------------------------------------------------------- the kit points

def test_point_counts():
    nfet, pfet = points.points("nfet_01v8_lvt"), points.points("pfet_01v8_lvt")
    assert (len(nfet), len(pfet), len(nfet) + len(pfet)) == (17, 40, 57)


def test_nfet_points_exactly():
    want = {(w, l) for w in (1.0, 3.0, 5.0, 7.0) for l in (0.5, 1.0, 2.0)}
    want |= {(1.0, 4.0), (3.0, 4.0), (5.0, 4.0), (0.42, 1.0), (7.0, 8.0)}
    assert points.points("nfet_01v8_lvt") == sorted(want)


def test_kit_points_keep_the_short_channels():
    nfet, pfet = points.kit_points("nfet_01v8_lvt"), points.kit_points("pfet_01v8_lvt")
    assert (len(nfet), len(pfet)) == (38, 40)
    assert (1.0, 0.15) in nfet and (3.01, 0.15) in nfet and min(l for _, l in pfet) == 0.35
    assert [p for p in nfet if p[1] >= 0.35] == points.points("nfet_01v8_lvt")


def test_points_are_sorted_and_not_short():
    for model in points.MODELS:
        pts = points.points(model)
        assert pts == sorted(pts)
        assert all(l >= 0.35 for _, l in pts)


def test_tt_extra_lines_are_not_points():
    # listed after the last tt bin, reusing bin 002, with no parameter block
    assert not points.is_binned("nfet_01v8_lvt", 2.04, 6.0)
    assert (2.04, 6.0) not in points.points("nfet_01v8_lvt")


@pytest.mark.parametrize("model, w, l, want", [
    ("nfet_01v8_lvt", 1, 4, True),
    ("nfet_01v8_lvt", 4.99, 2, False),      # 10 nm narrow
    ("nfet_01v8_lvt", 5.01, 2, False),      # 10 nm wide
    ("nfet_01v8_lvt", 5, 1.99, False),
    ("nfet_01v8_lvt", 4.999, 2, True),      # within 1 nm
    ("nfet_01v8_lvt", 5, 2.001, True),
    ("nfet_01v8_lvt", 1, 0.15, False),      # a kit bin, but shorter than 0.35
    ("nfet_01v8_lvt", 3, 1.5, False),       # a pfet point only
    ("pfet_01v8_lvt", 3, 1.5, True),
    ("pfet_01v8_lvt", 0.42, 0.35, True),
])
def test_is_binned(model, w, l, want):
    assert points.is_binned(model, w, l) is want


def test_unknown_model_has_no_points():
    with pytest.raises(ValueError):
        points.points("nfet_01v8")


# ---------------------------------------------------------------- broken kits

KIT_FILES = [
    "libs.tech/combined/sky130.lib.spice",
    "libs.tech/combined/continuous/models_global.spice",
    "libs.tech/combined/continuous/models_fet.spice",
    "libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice",
    "libs.tech/magic/sky130A.tcl",
]


def kit_copy(tmp_path):
    """The kit files that lacon.kit.points reads, copied into tmp_path/sky130A."""
    root = tmp_path / "sky130A"
    spice = root / "libs.ref" / "sky130_fd_pr" / "spice"
    spice.mkdir(parents=True)
    for model in points.MODELS:
        for src in [points.kit_file(model, corner) for corner in points.CORNERS] + [
                points.model_file(model), points.mismatch_file(model)]:
            shutil.copy(src, spice / src.name)
    for name in KIT_FILES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(paths.root() / name, root / name)
    return root


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def block(lines, header):
    """Index range of a bin's header and the lines up to the next bin header."""
    start = next(i for i, s in enumerate(lines) if header in s)
    end = start + 1
    while "Bin " not in lines[end]:
        end += 1
    return start, end


def test_kit_copy_reads_like_the_kit(tmp_path):
    root = kit_copy(tmp_path)
    for model in points.MODELS:
        assert points.points(model, root) == points.points(model)
        assert points.characterised(model, root) == points.characterised(model)
    assert points.resistor_tags(root) == points.resistor_tags()
    assert points.capacitor_range(root) == points.capacitor_range()
    assert points.kit_scale(root) == points.kit_scale()


@pytest.mark.parametrize("count", [37, 39])
def test_wrong_bin_count_raises(tmp_path, count):
    root = kit_copy(tmp_path)
    path = points.kit_file("nfet_01v8_lvt", "ss", root)
    edit(path, "Number of bins: 38", f"Number of bins: {count}")
    with pytest.raises(paths.KitError, match="Number of bins"):
        points.points("nfet_01v8_lvt", root)


def test_missing_bin_count_raises(tmp_path):
    root = kit_copy(tmp_path)
    path = points.kit_file("pfet_01v8_lvt", "ff", root)
    edit(path, "* Number of bins: 40\n", "")
    with pytest.raises(paths.KitError, match="Number of bins"):
        points.points("pfet_01v8_lvt", root)


@pytest.mark.parametrize("new_header, message", [
    ("Bin 005, W = 9.0, L = 9.0", "repeated bin number 005"),
    ("Bin 099, W = 1.0, L = 0.25", "repeated bin W = 1, L = 0.25"),
])
def test_repeated_bin_raises(tmp_path, new_header, message):
    # a second parameterised copy of bin 005 (W 1, L 0.25), the count kept right
    root = kit_copy(tmp_path)
    path = points.kit_file("nfet_01v8_lvt", "ff", root)
    lines = path.read_text().splitlines(keepends=True)
    start, end = block(lines, "Bin 005, W = 1.0, L = 0.25")
    copy = [s.replace("Bin 005, W = 1.0, L = 0.25", new_header) for s in lines[start:end]]
    path.write_text("".join(lines[:end] + copy + lines[end:]).replace(
        "Number of bins: 38", "Number of bins: 39"))
    with pytest.raises(paths.KitError, match=message):
        points.points("nfet_01v8_lvt", root)


@pytest.mark.parametrize("corner", ["tt", "fs"])
def test_point_must_be_in_every_corner(tmp_path, corner):
    # drop the parameters of W 5, L 1 from one corner (first or last read)
    root = kit_copy(tmp_path)
    path = points.kit_file("nfet_01v8_lvt", corner, root)
    lines = path.read_text().splitlines(keepends=True)
    start, end = block(lines, "Bin 014, W = 5.0, L = 1.0")
    lines[start + 1:end] = [s for s in lines[start + 1:end] if not s.startswith("+")]
    path.write_text("".join(lines).replace("Number of bins: 38", "Number of bins: 37"))
    pts = points.points("nfet_01v8_lvt", root)
    assert len(pts) == 16 and (5.0, 1.0) not in pts
    assert not points.is_binned("nfet_01v8_lvt", 5, 1, root)


def test_missing_kit_file_raises(tmp_path):
    root = kit_copy(tmp_path)
    points.kit_file("pfet_01v8_lvt", "sf", root).unlink()
    with pytest.raises(paths.KitError, match="cannot read"):
        points.points("pfet_01v8_lvt", root)


def test_missing_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(paths.KitError, match="PDK_ROOT"):
        points.points("nfet_01v8_lvt")


def test_cli_fails_on_broken_kit(tmp_path, monkeypatch, capsys):
    root = kit_copy(tmp_path)
    edit(points.kit_file("nfet_01v8_lvt", "sf", root), "Number of bins: 38", "Number of bins: 36")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cli.main(["check", "bins", str(CASES / "schematic.spice")]) == 1
    assert "Number of bins" in capsys.readouterr().out


# ---------------------------------------------------------------- VT mismatch

def direct_slope(model, w, l):
    """The per-bin slope of (w, l) in mV um, read here straight from the two kit files."""
    text = points.model_file(model).read_text()
    found = []
    for block in re.split(r"(?m)^\.model ", text)[1:]:
        bounds = re.search(r"lmin = (\S+) lmax = (\S+) wmin = (\S+) wmax = (\S+)", block)
        lmin, lmax, wmin, wmax = (float(x) * 1e6 for x in bounds.groups())
        if lmin <= l + 1e-9 and l + 1e-9 < lmax and wmin <= w + 1e-9 and w + 1e-9 < wmax:
            found.append(re.search(rf"\+ vth0 = .*?__(vth0_slope\d*)/", block)[1])
    assert len(found) == 1, found
    mismatch = points.mismatch_file(model).read_text()
    return found[0], 1e3 * float(re.search(rf"__{found[0]}=(\S+)", mismatch)[1])


@pytest.mark.parametrize("model, w, l, slope", [
    ("pfet_01v8_lvt", 3, 1, "vth0_slope"),        # the PMOS pair
    ("pfet_01v8_lvt", 0.42, 0.35, "vth0_slope1"),
    ("pfet_01v8_lvt", 0.42, 0.5, "vth0_slope2"),
    ("nfet_01v8_lvt", 5, 2, "vth0_slope"),        # the NMOS pairs
])
def test_bin_coefficient_is_the_model_files(model, w, l, slope):
    point = points.point(model, w, l)
    assert direct_slope(model, w, l) == (slope, pytest.approx(point.avt_bin_mv_um))
    assert point.slope == slope
    assert points.avt_bin_mv_um(model, w, l) == point.avt_bin_mv_um


def test_two_bins_have_different_coefficients():
    assert points.avt_bin_mv_um("pfet_01v8_lvt", 3, 1) == pytest.approx(13.89)
    assert points.avt_bin_mv_um("pfet_01v8_lvt", 0.42, 0.35) == pytest.approx(9.789)


@pytest.mark.parametrize("model, figure", [("nfet_01v8_lvt", 5.456), ("pfet_01v8_lvt", 10.89)])
def test_simulation_coefficient_is_the_combined_models(model, figure):
    text = (paths.root() / "libs.tech/combined/continuous/models_global.spice").read_text()
    direct = 1e3 * float(re.search(rf"sw_mm_vth0_sky130_fd_pr__{model} = (\S+)", text)[1])
    assert points.avt_sim_mv_um(model) == pytest.approx(direct) == pytest.approx(figure)


@pytest.mark.parametrize("w, l, larger", [(3, 1, "bin"), (0.42, 0.35, "sim")])
def test_design_coefficient_is_the_larger(w, l, larger):
    point = points.point("pfet_01v8_lvt", w, l)
    want = point.avt_bin_mv_um if larger == "bin" else point.avt_sim_mv_um
    assert point.avt_bin_mv_um != point.avt_sim_mv_um
    assert points.avt_design_mv_um("pfet_01v8_lvt", w, l) == want == point.avt_design_mv_um


def test_every_point_has_both_coefficients():
    for model in points.MODELS:
        found = points.characterised(model)
        assert [(p.w, p.l) for p in found] == points.points(model)
        assert all(p.avt_bin_mv_um > 0 and p.avt_sim_mv_um > 0 for p in found)


@pytest.mark.parametrize("model, w, l", [("pfet_01v8_lvt", 3.01, 1), ("nfet_01v8_lvt", 3, 1.5)])
def test_off_bin_has_no_coefficient(model, w, l):
    with pytest.raises(ValueError, match="not a characterised point"):
        points.avt_bin_mv_um(model, w, l)
    with pytest.raises(ValueError):
        points.avt_design_mv_um(model, w, l)


def test_unknown_model_has_no_coefficient():
    with pytest.raises(ValueError):
        points.avt_sim_mv_um("nokit_nfet")


@pytest.mark.parametrize("w, l, inside", [
    (3, 1, True), (4.999, 1.499, True),           # lower edges belong to the block
    (5, 1, False), (3, 1.5, False),                # upper edges do not
    (2.999, 1, False), (3, 0.999, False),
])
def test_block_edges(w, l, inside):
    block = points.Block("b", lmin=1, lmax=1.5, wmin=3, wmax=5, slope="vth0_slope")
    assert block.holds(w, l) is inside


def test_point_in_no_block_raises(tmp_path):
    # block 21 (W 3 to 5, L 1 to 1.5) holds the PMOS pair point W 3, L 1
    root = kit_copy(tmp_path)
    path = points.model_file("pfet_01v8_lvt", root)
    edit(path, "lmin = 1e-06 lmax = 1.5e-06 wmin = 3.0e-06", "lmin = 1.1e-06 lmax = 1.5e-06 wmin = 3.0e-06")
    with pytest.raises(paths.KitError, match="falls in 0 model blocks"):
        points.characterised("pfet_01v8_lvt", root)


def test_point_in_two_blocks_raises(tmp_path):
    root = kit_copy(tmp_path)
    path = points.model_file("pfet_01v8_lvt", root)
    edit(path, "lmin = 5e-07 lmax = 1e-06 wmin = 3.0e-06", "lmin = 5e-07 lmax = 1.01e-06 wmin = 3.0e-06")
    with pytest.raises(paths.KitError, match="falls in 2 model blocks"):
        points.characterised("pfet_01v8_lvt", root)


def test_vth0_without_slope_raises(tmp_path):
    root = kit_copy(tmp_path)
    path = points.model_file("nfet_01v8_lvt", root)
    text = path.read_text()
    block = text.index(".model sky130_fd_pr__nfet_01v8_lvt__model.18 ")     # W 5, L 2
    start = text.index("+ vth0 = ", block)
    end = text.index("\n", start)
    path.write_text(text[:start] + "+ vth0 = 0.41" + text[end:])
    with pytest.raises(paths.KitError, match="model.18 names no vth0_slope"):
        points.characterised("nfet_01v8_lvt", root)


def test_missing_slope_parameter_raises(tmp_path):
    root = kit_copy(tmp_path)
    edit(points.mismatch_file("pfet_01v8_lvt", root),
         ".param sky130_fd_pr__pfet_01v8_lvt__vth0_slope2=1.089e-02\n", "")
    with pytest.raises(paths.KitError, match="no vth0_slope2"):
        points.characterised("pfet_01v8_lvt", root)


def test_missing_simulation_coefficient_raises(tmp_path):
    root = kit_copy(tmp_path)
    edit(root / "libs.tech/combined/continuous/models_global.spice",
         "+ sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = 5.456e-03", "+ sw_mm_vth0_nokit = 5.456e-03")
    with pytest.raises(paths.KitError, match="expected one sw_mm_vth0"):
        points.avt_sim_mv_um("nfet_01v8_lvt", root)


def test_other_mismatch_draw_raises(tmp_path):
    root = kit_copy(tmp_path)
    edit(root / "libs.tech/combined/continuous/models_fet.spice",
         "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)",
         "sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w)")
    with pytest.raises(paths.KitError, match="does not draw its VT mismatch"):
        points.avt_sim_mv_um("pfet_01v8_lvt", root)


def test_mismatch_factor_is_applied(tmp_path):
    root = kit_copy(tmp_path)
    path = root / "libs.tech/combined/sky130.lib.spice"
    text = path.read_text()
    start = text.index(".lib tt_mm")
    section = text[start:text.index(".endl tt_mm")]
    path.write_text(text.replace(section, section.replace(".param mismatch_factor=1", ".param mismatch_factor=2")))
    assert points.avt_sim_mv_um("nfet_01v8_lvt", root) == pytest.approx(2 * 5.456)


# ---------------------------------------------------------------- resistors, MIM and scale

def test_resistor_widths_from_the_kit():
    assert points.resistor_widths() == (0.35, 0.69, 1.41, 2.85, 5.73)
    assert points.resistor_tags()["1p41"] == 1.41


def test_resistor_width_dropped_from_the_kit(tmp_path):
    root = kit_copy(tmp_path)
    path = root / "libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"
    edit(path, ".subckt sky130_fd_pr__res_xhigh_po_2p85 ", ".subckt nokit_res_xhigh_po_2p85 ")
    assert points.resistor_widths(root) == (0.35, 0.69, 1.41, 5.73)
    netlist = tmp_path / "t.spice"
    netlist.write_text("XR1 a b vss sky130_fd_pr__res_xhigh_po_2p85 L=4\n"
                       "XR2 a b vss sky130_fd_pr__res_xhigh_po W=2.85 L=4\n")
    problems = bins.check_netlist(netlist, root)
    assert len(problems) == 2 and "unknown model" in problems[0] and "not a kit width" in problems[1], problems


def test_resistor_name_and_width_must_agree(tmp_path):
    root = kit_copy(tmp_path)
    path = root / "libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice"
    edit(path, "sky130_fd_pr__res_xhigh_po l=l w=0.69 ", "sky130_fd_pr__res_xhigh_po l=l w=0.7 ")
    with pytest.raises(paths.KitError, match="res_xhigh_po_0p69 is drawn at W 0.7"):
        points.resistor_tags(root)


def test_capacitor_range_from_the_kit():
    assert points.capacitor_range() == (2.0, 30.0, 2.0, 30.0)


def test_capacitor_range_missing_raises(tmp_path):
    root = kit_copy(tmp_path)
    edit(root / "libs.tech/magic/sky130A.tcl", "proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults",
         "proc sky130::nokit_defaults")
    with pytest.raises(paths.KitError, match="no defaults"):
        points.capacitor_range(root)


def test_kit_scale():
    assert points.kit_scale() == pytest.approx(1e-6)


def test_kit_scale_missing_raises(tmp_path):
    root = kit_copy(tmp_path)
    edit(root / "libs.tech/combined/continuous/models_global.spice", ".option scale=1.0u\n", "")
    with pytest.raises(paths.KitError, match="option scale"):
        points.kit_scale(root)


# ---------------------------------------------------------------- netlists

@pytest.mark.parametrize("name", ["schematic.spice", "extracted.spice", "passives.spice", "comments.spice"])
def test_case_netlists_pass(name):
    assert bins.check_netlist(CASES / name) == []


@pytest.mark.parametrize("params", [
    "W=1 L=4",
    "W=5 L=2 nf=1 mult=1 m=1",
    "w=5 l=2 NF=1 M=1",
    "W = 5 L = 2",
    "ad=1.45 pd=10.58 as=0.8 ps=5.2 w=5 l=2",
    "W=5 L=2 m=1.0",
    "W=5 L=2 mf=1",
    "W=5 L=2 $ an inline comment",
    "W=5 L=2;a comment glued on",
    "W=5 L=2 ; a comment",
    "W=5 L=2// a comment",
    "W=5 L=2 // a comment",
    "W=4.999 L=2.001",
    "W=1 L=0.15",                            # a kit point, refused only by least_l
    "W=3.01 L=0.15",
])
def test_device_passes(tmp_path, params):
    assert check(tmp_path, device(params)) == []


@pytest.mark.parametrize("params, message", [
    ("W=2.04 L=6.0", "not a characterised point"),
    ("W=4.99 L=2", "not a characterised point"),
    ("W=5 L=2.01", "not a characterised point"),
    ("w=4.99u l=2u", "not a characterised point"),
    ("w=4.99e-06 l=2e-06", "not a characterised point"),
    # under the kit's scale of 1 um these are picometre devices, as ngspice reads them
    ("w=5u l=2u", "W=5e-06 L=2e-06 is not a characterised point"),
    ("w=5U l=2um", "not a characterised point"),
    ("w=5e-06 l=2e-06", "not a characterised point"),
    ("w=5000n l=2000n", "not a characterised point"),
    ("W=4.99 L=2;W=5", "W=4.99 L=2 is not a characterised point"),
    ("W=4.99 L=2 // W=5", "W=4.99 L=2 is not a characterised point"),
    ("W=5 L=2$glued", "cannot read length"),         # ngspice rejects it too
    ("W=5 L=2 mf=2", "mf=2, must be 1"),
    ("W=2 L=0.15", "not a characterised point"),
    ("W=3 L=1.5", "not a characterised point"),
    ("W=5 L=2 m=2", "m=2, must be 1"),
    ("W=5 L=2 M=2", "m=2, must be 1"),
    ("W=5 L=2 mult=2", "mult=2, must be 1"),
    ("W=10 L=2 nf=2", "nf=2, must be 1"),
    ("W=10 L=2 NF=2", "nf=2, must be 1"),
    ("W=5 L=2 m=0.5", "m=0.5, must be 1"),
    ("W=5 L=2 m='2'", "must be 1"),
    ("L=2", "no W given"),
    ("W=5", "no L given"),
    ("W=five L=2", "cannot read length"),
    ("W={wn} L=2", "cannot read length"),
])
def test_device_fails(tmp_path, params, message):
    problems = check(tmp_path, device(params))
    assert len(problems) == 1 and message in problems[0], problems


def test_pfet_point_passes_for_pfet(tmp_path):
    assert check(tmp_path, device("W=3 L=1.5", PFET)) == []


@pytest.mark.parametrize("line", [
    "XM1 d g s b nokit W=5 L=2",
    "M1 d g s b nokit W=5 L=2",
    "XM1 d g s b sky130_fd_pr__nfet_01v8 W=5 L=2",
    "XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2",
    "XM1 d g s b nfet_01v8_lvt W=5 L=2",
    "XM1 d g s b NOKIT",
    "XR1 a b vss sky130_fd_pr__res_high_po_0p35 L=3",
    "XR1 a b vss sky130_fd_pr__res_xhigh_po_0p50 L=3",
    "XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35x L=3",
    "XC1 a b sky130_fd_pr__cap_mim_m3_2 W=10 L=10",
    "R1 a b sky130_fd_pr__res_high_po w=0.35 l=3",
    "R1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
    "C1 a b sky130_fd_pr__res_xhigh_po w=0.35 l=3",
    "R1 a b sky130_fd_pr__nfet_01v8_lvt W=5 L=2",
    "M1 a b vss vss sky130_fd_pr__res_xhigh_po W=0.35 L=3",
    "R1 a b 1k nokit l=3",
    "D1 a b sky130_fd_pr__diode_pw2nd_05v5 area=1",
    "Q1 a b vss sky130_fd_pr__pnp_05v5_W0p68L0p68",
])
def test_unknown_model_fails(tmp_path, line):
    problems = check(tmp_path, f".subckt t d g s b a\n{line}\n.ends t\n")
    assert len(problems) == 1 and "unknown model" in problems[0], problems


def test_local_subckt_instance_passes(tmp_path):
    text = (".subckt leaf d g s b\n" + f"XM1 d g s b {NFET} W=1 L=4\n" + ".ends\n"
            ".subckt top d g s b\nXA d g s b leaf\nXB d g s b LEAF\n.ends\n")
    assert check(tmp_path, text) == []


def test_local_subckt_named_like_a_fet_is_followed(tmp_path):
    text = ".subckt my_fet d g s b\n" + f"XM1 d g s b {NFET} W=1 L=4\n" + ".ends\nXA d g s b my_fet\n"
    assert check(tmp_path, text) == []
    problems = check(tmp_path, text.replace("W=1 L=4", "W=1 L=4.01"))
    assert len(problems) == 1 and problems[0].endswith(":2: XM1: nfet_01v8_lvt W=1 L=4.01 "
                                                       "is not a characterised point"), problems


@pytest.mark.parametrize("name", ["my_fet", f"{NFET}_AB12CD"])
def test_local_subckt_named_like_a_fet_without_a_device_fails(tmp_path, name):
    text = f".subckt {name} d g s b\nR1 d s 1k\n.ends\nXA d g s b {name}\n"
    problems = check(tmp_path, text)
    assert len(problems) == 1 and f"unknown model {name}, a subcircuit of the deck that holds no device" \
        in problems[0], problems


def test_local_subckt_instance_with_m_fails(tmp_path):
    text = ".subckt leaf d g s b\n" + f"XM1 d g s b {NFET} W=1 L=4\n" + ".ends\nXA d g s b leaf m=2\n"
    problems = check(tmp_path, text)
    assert len(problems) == 1 and "m=2, must be 1" in problems[0], problems


def test_continuation_line_is_read(tmp_path):
    assert check(tmp_path, f"XM1 d g s b {NFET}\n* a comment\n+ W=5\n+ L=2\n") == []
    problems = check(tmp_path, f"XM1 d g s b {NFET}\n+ W=4.99\n+ L=2\n")
    assert problems == [f"{tmp_path / 't.spice'}:1: XM1: nfet_01v8_lvt W=4.99 L=2 "
                        "is not a characterised point"]


@pytest.mark.parametrize("first, second", [("W=5 L=2", "W=4.99 L=2"), ("W=4.99 L=2", "W=5 L=2")])
def test_every_device_is_checked(tmp_path, first, second):
    problems = check(tmp_path, f"XM1 d g s b {NFET} {first}\nXM2 d g s b {NFET} {second}\n")
    bad = "XM2" if "4.99" in second else "XM1"
    line = 2 if bad == "XM2" else 1
    assert len(problems) == 1 and problems[0].endswith(
        f":{line}: {bad}: nfet_01v8_lvt W=4.99 L=2 is not a characterised point"), problems


def test_control_block_is_skipped(tmp_path):
    text = f"XM1 d g s b {NFET} W=1 L=4\n.control\ntran 1n 1u\nplot v(d)\n.endc\n"
    assert check(tmp_path, text) == []


@pytest.mark.parametrize("text", [
    f"XM1 d g s b {NFET} W=5 L=2\n%%% garbage ###\n",
    f"XM1 d g s b {NFET} W=5 L=2 junk\n",
    f"XM1 d g s b {NFET} W=5 W=5 L=2\n",
    f"XM1 d g s b {NFET} W=5 L=2 'nf=2'\n",
    f"M1 d g s {NFET} W=5 L=2\n",
    f"+ W=5 L=2\nXM1 d g s b {NFET} W=5 L=2\n",
    f"XM1 d g s b {NFET} W=5 L=2\nR1 a\n",
    f"XM1 d g s b {NFET} W=5 L=2\n.ends\n",
    f".subckt t d g s b\nXM1 d g s b {NFET} W=5 L=2\n",
    f".subckt\nXM1 d g s b {NFET} W=5 L=2\n.ends\n",
    f"XM1 d g s b {NFET} W=5 L=2\n.control\nrun\n",
    "XM1 W=5 L=2\n",
    f"XM1 d g s b {NFET} W=5 L=2\nR1 a b\n",
    f"XM1 d g s b {NFET} W=5 L=2\nC1 a b 1p 2p\n",
    f"XM1 d g s b {NFET} W=5 L=2\nR1 a b 1k m1 m2\n",
    f"M1 d g s b\nXM1 d g s b {NFET} W=5 L=2\n",                # a first line named like a device
    f"\npair bench\nXM1 d g s b {NFET} W=5 L=2\n",             # a title only on the first line
    f"XM1 d g s b {NFET} W=5 L=2\n.include\n",
    f"XM1 d g s b {NFET} W=5 L=2\n.include a.spice b.spice\n",
    f"XM1 d g s b {NFET} W=5 L=2\n.lib tt\n",
    f"XM1 d g s b {NFET} W=5 L=2\n.option scale=one\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    problems = check(tmp_path, text)
    assert len(problems) == 1 and "cannot parse" in problems[0], problems


@pytest.mark.parametrize("line, message", [
    (f"XM1 d g s {NFET} W=5 L=2", "3 terminals, nfet_01v8_lvt has 4"),
    ("XR1 a b sky130_fd_pr__res_xhigh_po_0p35 L=3", "2 terminals, res_xhigh_po_0p35 has 3"),
    ("XR1 a b sky130_fd_pr__res_xhigh_po W=0.35 L=3", "2 terminals, res_xhigh_po has 3"),
    ("XC1 a b vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10", "3 terminals, cap_mim_m3_1 has 2"),
])
def test_terminal_count(tmp_path, line, message):
    problems = check(tmp_path, line + "\n")
    assert len(problems) == 1 and message in problems[0], problems


@pytest.mark.parametrize("text", ["* only a comment\n\n", ".subckt t a b\nR1 a b 1k\n.ends\n",
                                  "Miller OTA testbench\n", "pair bench\n.end\n"])
def test_netlist_without_devices_fails(tmp_path, text):
    problems = check(tmp_path, text)
    assert len(problems) == 1 and "no devices" in problems[0], problems


@pytest.mark.parametrize("text", ["", "\n \n\t\n", "\ufeff"])
def test_empty_netlist_says_so(tmp_path, text):
    assert check(tmp_path, text) == [f"{tmp_path / 't.spice'}: the netlist is empty"]


def test_empty_case_says_so():
    assert bins.check_netlist(CASES / "empty.spice") == [f"{CASES / 'empty.spice'}: the netlist is empty"]


def test_empty_included_file_is_noted(tmp_path):
    (tmp_path / "cells.spice").write_text("")
    (tmp_path / "t.spice").write_text(f".include cells.spice\nXM1 d g s b {NFET} W=5 L=2\n")
    problems, notes = bins._check(tmp_path / "t.spice")
    assert problems == [] and notes == [f"{tmp_path / 't.spice'}:1: note: the included file "
                                        f"{tmp_path / 'cells.spice'} is empty"]


def test_missing_netlist_fails(tmp_path):
    problems = bins.check_netlist(tmp_path / "absent.spice")
    assert len(problems) == 1 and "cannot read" in problems[0]


def test_unreadable_netlist_fails(tmp_path):
    (tmp_path / "binary.spice").write_bytes(b"XM1 \xff\xfe\x00 garbage\n")
    for path in (tmp_path, tmp_path / "binary.spice"):
        problems = bins.check_netlist(path)
        assert len(problems) == 1 and "cannot read" in problems[0], problems


# ---------------------------------------------------------------- short channels, fingers and device cells

def test_short_kit_points_pass_without_least_l():
    assert bins.check_netlist(CASES / "short_channel.spice") == []


def test_short_kit_points_fail_with_least_l():
    path = CASES / "short_channel.spice"
    below = "is a characterised point, but its L is below the least L of 0.35 um that --least-l sets"
    assert bins.check_netlist(path, least_l=0.35) == [f"{path}:3: XM1: nfet_01v8_lvt W=1 L=0.15 {below}",
                                                      f"{path}:4: XM2: nfet_01v8_lvt W=0.42 L=0.18 {below}"]


@pytest.mark.parametrize("line, least_l, message", [
    (f"XM1 d g s b {PFET} W=0.42 L=0.35", 0.35, None),
    (f"XM1 d g s b {PFET} W=0.42 L=0.3495", 0.35, None),        # within 1 nm
    (f"XM1 d g s b {NFET} W=1 L=0.25", 0.25, None),
    (f"XM1 d g s b {NFET} W=1 L=0.25", 0.3, "W=1 L=0.25 is a characterised point, but its L is below "
                                             "the least L of 0.3 um"),
    (f"XM1 d g s b {NFET} W=2 L=0.15", 0.35, "W=2 L=0.15 is not a characterised point"),
    (f"XM1 d g s b {NFET} W=2 L=0.15", None, "W=2 L=0.15 is not a characterised point"),
    (f"XM1 d g s b {NFET} W=2 L=0.15 nf=2", 0.35, "finger W=1 L=0.15 (W=2 over nf=2) is a characterised point"),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po_0p35 L=0.2", 0.35, None),     # MOS only
])
def test_least_l(tmp_path, line, least_l, message):
    path = tmp_path / "t.spice"
    path.write_text(line + "\n")
    problems = [p for p in bins.check_netlist(path, least_l=least_l) if "nf=2, must be 1" not in p]
    if message is None:
        assert problems == []
    else:
        assert len(problems) == 1 and message in problems[0], problems


def test_finger_width_is_quoted():
    path = CASES / "fingers.spice"
    assert bins.check_netlist(path) == [
        f"{path}:3: XM1: nf=2, must be 1",
        f"{path}:4: XM2: nf=2, must be 1",
        f"{path}:4: XM2: nfet_01v8_lvt finger W=2.5 L=2 (W=5 over nf=2) is not a characterised point"]


def test_magic_device_cells_are_followed():
    path = CASES / "magic_hierarchy.spice"
    assert bins.check_netlist(path) == [] and bins.check_netlist(path, least_l=0.35) == []


def test_device_inside_a_magic_cell_is_judged(tmp_path):
    path = tmp_path / "magic_hierarchy.spice"
    shutil.copy(CASES / path.name, path)
    edit(path, "ps=2.58 w=1 l=4", "ps=2.58 w=1 l=0.15")
    assert bins.check_netlist(path) == []
    assert bins.check_netlist(path, least_l=0.35) == [
        f"{path}:10: X0: nfet_01v8_lvt W=1 L=0.15 is a characterised point, but its L is below "
        "the least L of 0.35 um that --least-l sets"]
    edit(path, "w=1 l=0.15", "w=1.5 l=0.15")
    assert bins.check_netlist(path) == [f"{path}:10: X0: nfet_01v8_lvt W=1.5 L=0.15 is not a characterised point"]


def test_unknown_model_inside_a_device_cell_fails(tmp_path):
    path = tmp_path / "magic_hierarchy.spice"
    shutil.copy(CASES / path.name, path)
    edit(path, "sky130_fd_pr__nfet_01v8_lvt ad=0.29", "sky130_fd_pr__nfet_01v8 ad=0.29")
    problems = bins.check_netlist(path)
    assert len(problems) == 1 and problems[0].startswith(f"{path}:10: X0: unknown model sky130_fd_pr__nfet_01v8 "), \
        problems


def test_parameters_pass_down():
    path = CASES / "magic_parameters.spice"
    assert bins.check_netlist(path) == [] and bins.check_netlist(path, least_l=0.35) == []


def test_off_bin_instance_is_named(tmp_path):
    path = tmp_path / "magic_parameters.spice"
    shutil.copy(CASES / path.name, path)
    edit(path, "_1 d2 g2 tail vss sky130_fd_pr__nfet_01v8_lvt_AB12CD w=5 l=2",
         "_1 d2 g2 tail vss sky130_fd_pr__nfet_01v8_lvt_AB12CD w=5.01 l=2")
    assert bins.check_netlist(path) == [f"{path}:4: X0: nfet_01v8_lvt W=5.01 L=2 is not a characterised point "
                                        "(in instance Xsky130_fd_pr__nfet_01v8_lvt_AB12CD_1)"]


def test_defaults_of_a_cell_that_is_not_placed(tmp_path):
    problems = check(tmp_path, f".subckt cell d g s b w=1 l=0.15\nX0 d g s b {NFET} w={{w}} l={{l}}\n.ends\n")
    assert problems == []
    problems = bins.check_netlist(tmp_path / "t.spice", least_l=0.35)
    assert len(problems) == 1 and problems[0].endswith("(with the defaults of cell)"), problems


@pytest.mark.parametrize("inner, outer, ok", [
    ("w={w} l={l}", "w=5 l=2", True),
    ("w={w} l={l}", "w=5.01 l=2", False),
    ("w='w/2' l={l}", "w=10 l=2", True),
    ("w={2*(w+1)} l={ l }", "w=1.5 l=2", True),
    ("w={w} l={l}", "w={wn} l=2", True),               # wn of the .param line
    ("w={w} l={l}", "w='wn+1' l=2", False),
    ("w={w} l={l}", "l=2", False),                      # the default w of 2
    ("w={w} l={l}", "w=1 l=2", True),
    ("w={w} l={lx}", "w=5 l=2", False),                 # no parameter lx
    ("w={w} l={l/0}", "w=5 l=2", False),
    ("w={w} l={l}", "w=5 l={max(2,1)}", False),         # functions are not read
])
def test_parameter_values(tmp_path, inner, outer, ok):
    text = (f".param wn=5\n.subckt cell d g s b w=2 l=1\nX0 d g s b {NFET} {inner}\n.ends\n"
            f".subckt top d g s b\nXA d g s b cell {outer}\n.ends\n")
    problems = check(tmp_path, text)
    assert (problems == []) is ok, problems
    if not ok:
        assert len(problems) == 1 and problems[0].endswith("(in instance XA)"), problems


def test_parameters_pass_through_two_levels(tmp_path):
    text = (f".subckt leaf d g s b w=1 l=1\nX0 d g s b {NFET} w={{w}} l={{l}}\n.ends\n"
            ".subckt mid d g s b wm=1\nXL d g s b leaf w={wm} l=4\n.ends\n"
            ".subckt top d g s b\nXM d g s b mid wm=3\nXN d g s b mid wm=3.5\n.ends\n")
    problems = check(tmp_path, text)
    assert len(problems) == 1 and problems[0].endswith(
        ":2: X0: nfet_01v8_lvt W=3.5 L=4 is not a characterised point (in instance XN.XL)"), problems


def test_cell_that_places_itself_fails(tmp_path):
    text = f".subckt a d\nXM1 d d d d {NFET} W=5 L=2\nXB d b\n.ends\n.subckt b d\nXA d a\n.ends\n"
    problems = check(tmp_path, text)
    assert len(problems) == 1 and problems[0].endswith(":6: XA: a places itself"), problems


def test_deep_hierarchy_fails(tmp_path):
    depth = bins.HIERARCHY_DEPTH + 2
    cells = [f".subckt c{n} d\nX{n} d c{n + 1}\n.ends\n" for n in range(depth)]
    problems = check(tmp_path, "".join(cells) + f".subckt c{depth} d\nXM1 d d d d {NFET} W=5 L=2\n.ends\n")
    assert len(problems) == 1 and "nest deeper than 64 levels" in problems[0], problems


def test_cell_placed_many_times_is_walked_once_a_parameter_set(tmp_path):
    # 20 levels of 4 instances each would be 4**20 walks without it
    cells = [f".subckt c{n} d\n" + "".join(f"X{k} d c{n + 1}\n" for k in range(4)) + ".ends\n" for n in range(20)]
    text = "".join(cells) + f".subckt c20 d\nXM1 d d d d {NFET} W=4.99 L=2\n.ends\n"
    problems = check(tmp_path, text)
    assert len(problems) == 1 and "W=4.99 L=2 is not a characterised point" in problems[0], problems


# ---------------------------------------------------------------- includes and libraries

def test_off_bin_device_in_an_included_file_fails():
    problems = bins.check_netlist(CASES / "include_off_bin.spice")
    assert problems == [f"{CASES / 'included' / 'pair_cells.spice'}:5: XM2: nfet_01v8_lvt W=5.01 L=2 "
                        "is not a characterised point"]


def test_nested_include_is_read_relative_to_its_file(tmp_path):
    # the same cells, copied so that only the included mirror is off its bin
    shutil.copytree(CASES / "included", tmp_path / "included")
    shutil.copy(CASES / "include_off_bin.spice", tmp_path)
    edit(tmp_path / "included" / "pair_cells.spice", "W=5.01", "W=5")
    assert bins.check_netlist(tmp_path / "include_off_bin.spice") == []
    edit(tmp_path / "included" / "mirror.spice", "XM2 out in vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4",
         "XM2 out in vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=4.01")
    problems = bins.check_netlist(tmp_path / "include_off_bin.spice")
    assert len(problems) == 1 and problems[0].startswith(f"{tmp_path / 'included' / 'mirror.spice'}:4: XM2")


def test_include_of_a_missing_file_fails():
    problems = bins.check_netlist(CASES / "include_missing.spice")
    assert len(problems) == 1 and "cannot read included file" in problems[0] \
        and "absent_cells.spice" in problems[0], problems


def test_local_subckt_from_an_include_is_known(tmp_path):
    (tmp_path / "cells.spice").write_text(f".subckt leaf d g s b\nXM1 d g s b {NFET} W=1 L=4\n.ends\n")
    assert check(tmp_path, '.include "cells.spice"\nXA d g s b leaf\n') == []


@pytest.mark.parametrize("line", [".inc cells.spice", ".INCLUDE 'cells.spice'", ".include cells.spice $ comment"])
def test_include_spellings(tmp_path, line):
    (tmp_path / "cells.spice").write_text(f"XM1 d g s b {NFET} W=4.99 L=2\n")
    problems = check(tmp_path, f"XM0 d g s b {NFET} W=5 L=2\n{line}\n")
    assert len(problems) == 1 and "W=4.99 L=2 is not a characterised point" in problems[0], problems


def test_include_of_itself_fails(tmp_path):
    problems = check(tmp_path, f"XM1 d g s b {NFET} W=5 L=2\n.include t.spice\n")
    assert len(problems) == 1 and "includes itself" in problems[0], problems


def test_include_loop_fails(tmp_path):
    (tmp_path / "a.spice").write_text(".include b.spice\n")
    (tmp_path / "b.spice").write_text(f"XM1 d g s b {NFET} W=5 L=2\n.include a.spice\n")
    problems = check(tmp_path, ".include a.spice\n")
    assert len(problems) == 1 and "a.spice includes itself" in problems[0], problems


def test_file_included_twice_is_read_once(tmp_path):
    (tmp_path / "cells.spice").write_text(f"XM1 d g s b {NFET} W=4.99 L=2\n")
    problems = check(tmp_path, ".include cells.spice\n.include cells.spice\n")
    assert len(problems) == 1, problems


@pytest.mark.parametrize("depth, ok", [(bins.INCLUDE_DEPTH - 1, True), (bins.INCLUDE_DEPTH, False)])
def test_include_depth(tmp_path, depth, ok):
    for level in range(depth):
        (tmp_path / f"n{level}.spice").write_text(f".include n{level + 1}.spice\n")
    (tmp_path / f"n{depth}.spice").write_text(f"XM1 d g s b {NFET} W=5 L=2\n")
    problems = bins.check_netlist(tmp_path / "n0.spice")
    assert (problems == []) is ok, problems
    if not ok:
        assert len(problems) == 1 and "nest deeper" in problems[0]


def test_included_first_line_is_no_title(tmp_path):
    (tmp_path / "cells.spice").write_text(f"pair bench\nXM1 d g s b {NFET} W=5 L=2\n")
    problems = check(tmp_path, f"XM0 d g s b {NFET} W=5 L=2\n.include cells.spice\n")
    assert len(problems) == 1 and "cells.spice:1: cannot parse" in problems[0], problems


def test_include_of_a_kit_file_fails(tmp_path):
    path = paths.root() / "libs.tech/combined/continuous/models_fet.spice"
    problems = check(tmp_path, f"XM1 d g s b {NFET} W=5 L=2\n.include {path}\n")
    assert len(problems) == 1 and "includes the kit file" in problems[0], problems


def test_kit_model_library_is_skipped_with_a_note(capsys):
    problems, notes = bins._check(CASES / "lib_kit.spice")
    assert problems == [] and len(notes) == 1 and "the kit's model library (tt_mm) is not read" in notes[0]
    assert cli.main(["check", "bins", str(CASES / "lib_kit.spice")]) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 2 and "note:" in out[0] and out[1].endswith("ok, every device on a characterised point")


def test_kit_model_library_does_not_hide_a_device(tmp_path):
    library = points.model_library()
    problems = check(tmp_path, f".lib {library} tt\nXM1 d g s b {NFET} W=4.99 L=2\n")
    assert len(problems) == 1 and "not a characterised point" in problems[0], problems


def test_other_library_fails():
    problems = bins.check_netlist(CASES / "lib_other.spice")
    assert len(problems) == 1 and "is not followed" in problems[0] and "models.lib" in problems[0], problems


def test_kit_library_copy_is_not_the_kit_library(tmp_path):
    shutil.copy(points.model_library(), tmp_path / "sky130.lib.spice")
    problems = check(tmp_path, f".lib sky130.lib.spice tt\nXM1 d g s b {NFET} W=5 L=2\n")
    assert len(problems) == 1 and "is not followed" in problems[0], problems


def test_unknown_section_of_the_kit_library_fails(tmp_path):
    problems = check(tmp_path, f".lib {points.model_library()} nokit\nXM1 d g s b {NFET} W=5 L=2\n")
    assert len(problems) == 1 and "has no section nokit" in problems[0], problems


# ---------------------------------------------------------------- resistors and MIM units

def test_passive_faults_each_reported():
    problems = bins.check_netlist(CASES / "passives_bad.spice")
    want = [(3, "XR1: mult=2, must be 1"),
            (4, "XR2: res_xhigh_po W=0.7 is not a kit width (0.35, 0.69, 1.41, 2.85, 5.73 um)"),
            (5, "R3: unknown model sky130_fd_pr__res_xhigh_po_0p50"),
            (6, "XR4: no L given"),
            (7, "XC1: mf=2, must be 1"),
            (8, "C2: cap_mim_m3_1 W=1.9 L=10 is outside the kit's range (W 2 to 30 um, L 2 to 30 um)"),
            (9, "XC3: unknown model sky130_fd_pr__cap_mim_m3_2"),
            (10, "R4: unknown model sky130_fd_pr__res_high_po_0p35")]
    assert len(problems) == len(want), problems
    for found, (line, message) in zip(problems, want):
        assert found.startswith(f"{CASES / 'passives_bad.spice'}:{line}: {message}"), found


@pytest.mark.parametrize("order", [0, 1])
def test_every_passive_is_checked(tmp_path, order):
    lines = ["XR1 a b vss sky130_fd_pr__res_xhigh_po W=0.69 L=3", "XR2 a b vss sky130_fd_pr__res_xhigh_po W=0.7 L=3",
             "XC1 a b sky130_fd_pr__cap_mim_m3_1 W=30 L=30", "XC2 a b sky130_fd_pr__cap_mim_m3_1 W=30.01 L=30"]
    if order:
        lines.reverse()
    problems = check(tmp_path, "\n".join(lines) + "\n")
    assert len(problems) == 2 and {p.split(": ")[1] for p in problems} == {"XR2", "XC2"}, problems


@pytest.mark.parametrize("line, ok", [
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po W=0.35 L=3", True),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po W=0.3505 L=3", True),        # within 1 nm
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po W=0.34 L=3", False),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po W=0.36 L=3", False),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po W=5.72 L=3", False),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po W=5.74 L=3", False),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po L=3", False),                # no W
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po W=0.35", False),             # no L
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po W=0.35 L=0", False),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po_2p85 L=3 W=2.85", True),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po_2p85 L=3 W=2.86", False),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po_2p85 L=3 m=2", False),
    ("XR1 a b vss sky130_fd_pr__res_xhigh_po_2p85 L=3 mult=1 m=1", True),
    ("R1 a b sky130_fd_pr__res_xhigh_po_0p69 l=3 m=2", False),
    ("R1 a b 1k sky130_fd_pr__res_xhigh_po_0p69 l=3", True),
    ("R1 a b sky130_fd_pr__res_xhigh_po w=1.41 l=2", True),
    ("R1 a b sky130_fd_pr__res_xhigh_po w=1.42 l=2", False),
])
def test_resistor(tmp_path, line, ok):
    problems = check(tmp_path, line + "\n")
    assert (problems == []) is ok, problems


@pytest.mark.parametrize("size, ok", [
    ("W=2 L=2", True), ("W=30 L=30", True), ("W=2 L=30", True), ("W=30 L=2", True),
    ("W=1.99 L=10", False), ("W=30.01 L=10", False),
    ("W=10 L=1.99", False), ("W=10 L=30.01", False),
    ("W=10", False), ("L=10", False),
    ("W=10 L=10 MF=1 m=1", True), ("W=10 L=10 MF=2", False), ("W=10 L=10 m=2", False),
])
def test_mim_unit(tmp_path, size, ok):
    for line in (f"XC1 top bottom sky130_fd_pr__cap_mim_m3_1 {size}", f"C1 top bottom sky130_fd_pr__cap_mim_m3_1 {size}"):
        problems = check(tmp_path, line + "\n")
        assert (problems == []) is ok, (line, problems)


@pytest.mark.parametrize("line", ["R1 a b 1k", "R1 a b r=1k", "C0 a b 2.13f", "C0 a b {cload}", "Rw0 a b 0.03175"])
def test_plain_passives_are_no_devices(tmp_path, line):
    assert check(tmp_path, f"XM1 d g s b {NFET} W=5 L=2\n{line}\n") == []
    problems = check(tmp_path, f"{line}\n")
    assert len(problems) == 1 and "no devices" in problems[0], problems


# ---------------------------------------------------------------- scale

@pytest.mark.parametrize("option, ok", [
    (".option scale=1e-6", True), (".options scale=1u", True), (".opt scale = 1.0u", True),
    (".option scale=1.2u", False), (".option scale=1.001u", False), (".option scale=0.999u", False),
    (".option scale=1", False), (".option reltol=1e-4 scale=1u", True), (".options parser scale=1.2u", False),
])
def test_scale(tmp_path, option, ok):
    problems = check(tmp_path, f"{option}\nXM1 d g s b {NFET} W=5 L=2\n")
    assert (problems == []) is ok, problems
    if not ok:
        assert len(problems) == 1 and "is not the kit's scale" in problems[0], problems


@pytest.mark.parametrize("order", [0, 1])
def test_any_wrong_scale_fails(tmp_path, order):
    options = [".option scale=1u", ".option scale=1.2u"]
    if order:
        options.reverse()
    problems = check(tmp_path, "\n".join(options) + f"\nXM1 d g s b {NFET} W=5 L=2\n")
    assert len(problems) == 1 and ".option scale=1.2u" in problems[0], problems


def test_scale_case_fails():
    problems = bins.check_netlist(CASES / "scale_off.spice")
    assert len(problems) == 1 and problems[0].startswith(f"{CASES / 'scale_off.spice'}:2: .option scale=1.2u")


def test_scale_in_an_included_file_fails(tmp_path):
    (tmp_path / "options.spice").write_text(".option scale=1.2u\n")
    problems = check(tmp_path, f".include options.spice\nXM1 d g s b {NFET} W=5 L=2\n")
    assert len(problems) == 1 and "options.spice:1: .option scale=1.2u" in problems[0], problems


def test_metre_units_fail():
    problems = bins.check_netlist(CASES / "metre_units.spice")
    assert len(problems) == 3 and all("is not a characterised point" in p for p in problems), problems


# ---------------------------------------------------------------- titles, comments and encodings

@pytest.mark.parametrize("title", ["pair bench", "Miller OTA testbench", "Resistor ladder", "Bench f\u00fcr pair",
                                   "2 stage amplifier", "% pair bench"])
def test_title_line_is_skipped(tmp_path, title):
    assert check(tmp_path, f"{title}\nXM1 d g s b {NFET} W=5 L=2\n") == []


@pytest.mark.parametrize("first", [
    f"XM1 d g s b {NFET} W=4.99 L=2",
    f"M1 d g s b {NFET} W=4.99 L=2",
    f"xpair d g s b {NFET} W=4.99 L=2",
    f"XM1 d g s b {NFET} W=4.99 L=2 junk",
])
def test_first_line_device_is_never_a_title(tmp_path, first):
    problems = check(tmp_path, f"{first}\nXM2 d g s b {NFET} W=5 L=2\n")
    assert len(problems) == 1 and problems[0].split(":")[1] == "1", problems


@pytest.mark.parametrize("title, message", [
    ("Cap bank test deck", "unknown model deck"),         # a C line with a model
    ("X ray bench", "unknown model bench"),                # an X line of a cell 'bench'
])
def test_title_that_reads_as_a_device_is_read_as_one(tmp_path, title, message):
    problems = check(tmp_path, f"{title}\nXM1 d g s b {NFET} W=5 L=2\n")
    assert len(problems) == 1 and message in problems[0], problems


def test_byte_order_mark_is_read(tmp_path):
    path = tmp_path / "bom.spice"
    path.write_bytes(b"\xef\xbb\xbf" + f"XM1 d g s b {NFET} W=4.99 L=2\n".encode())
    problems = bins.check_netlist(path)
    assert len(problems) == 1 and "W=4.99 L=2 is not a characterised point" in problems[0], problems
    path.write_bytes(b"\xef\xbb\xbf" + f"XM1 d g s b {NFET} W=5 L=2\n".encode())
    assert bins.check_netlist(path) == []


@pytest.mark.parametrize("comment", [b"* caf\xe9\n", b"* \xff\xfe\n", b"XM0 d g s b d_fet W=5 L=2 ; caf\xe9\n"])
def test_latin1_in_a_comment_is_read(tmp_path, comment):
    path = tmp_path / "latin.spice"
    path.write_bytes(comment.replace(b"d_fet", NFET.encode()) + f"XM1 d g s b {NFET} W=5 L=2\n".encode())
    assert bins.check_netlist(path) == []


def test_latin1_outside_a_comment_fails(tmp_path):
    path = tmp_path / "latin.spice"
    path.write_bytes(f"XM1 d g s b {NFET} W=5 L=2\n".encode() + b"XM2 d g s caf\xe9 " + NFET.encode() + b" W=5 L=2\n")
    problems = bins.check_netlist(path)
    assert len(problems) == 1 and ":2: cannot read" in problems[0], problems


# ---------------------------------------------------------------- the command

def test_cli_passes(capsys):
    argv = ["check", "bins", str(CASES / "schematic.spice"), str(CASES / "extracted.spice")]
    assert cli.main(argv) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 2 and all(line.endswith("ok, every device on a characterised point") for line in out)


@pytest.mark.parametrize("order", [0, 1])
def test_cli_fails_on_any_bad_netlist(tmp_path, capsys, order):
    bad = tmp_path / "bad.spice"
    bad.write_text(f"XM1 d g s b {NFET} W=2.04 L=6.0\nXM2 d g s b {NFET} W=10 L=2 nf=2\n")
    netlists = [str(CASES / "schematic.spice"), str(bad)]
    if order:
        netlists.reverse()
    assert cli.main(["check", "bins", *netlists]) == 1
    out = capsys.readouterr().out.splitlines()
    problems = [line for line in out if line.startswith(str(bad))]
    assert len(problems) == 2 and len(out) == 3
    assert not any("ok" in line for line in problems)


def test_cli_fails_on_missing_netlist(tmp_path):
    assert cli.main(["check", "bins", str(tmp_path / "absent.spice")]) != 0


def test_cli_fails_on_no_netlist():
    assert cli.main(["check", "bins"]) != 0


def test_cli_least_l(capsys):
    path = str(CASES / "short_channel.spice")
    assert cli.main(["check", "bins", path]) == 0
    capsys.readouterr()
    for argv in (["--least-l", "0.35", path], [path, "--least-l=0.35"]):
        assert cli.main(["check", "bins", *argv]) == 1
        out = capsys.readouterr().out.splitlines()
        assert len(out) == 2 and all("below the least L of 0.35 um that --least-l sets" in line for line in out)
    assert cli.main(["check", "bins", "--least-l", "0.35", str(CASES / "schematic.spice")]) == 0
    assert capsys.readouterr().out.endswith("ok, every device on a characterised point with L of at least 0.35 um\n")


@pytest.mark.parametrize("argv", [["--least-l", "abc"], ["--least-l", "0"], ["--least-l", "-0.35"],
                                  ["--least-l", "nan"], ["--least-l", "inf"], ["--least-l="], ["--least-l"]])
def test_cli_refuses_a_bad_least_l(capsys, argv):
    assert cli.main(["check", "bins", str(CASES / "schematic.spice"), *argv]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.splitlines()[-1].startswith("lacon check bins: --least-l takes")


@pytest.mark.parametrize("argv, names", [([], "no netlist given"), (["--least"], "unknown option --least"),
                                         (["-x", "a.spice"], "unknown option -x")])
def test_cli_refuses_bad_arguments(capsys, argv, names):
    assert cli.main(["check", "bins", *argv]) == 2
    captured = capsys.readouterr()
    assert captured.out == "" and captured.err.splitlines()[-1] == f"lacon check bins: {names}"


def test_cli_empty_netlist(capsys):
    assert cli.main(["check", "bins", str(CASES / "empty.spice")]) == 1
    assert capsys.readouterr().out.splitlines() == [f"{CASES / 'empty.spice'}: the netlist is empty"]


@pytest.mark.parametrize("text", [
    "", "\x00", f"XM1 d g s b {NFET} W={{1/0}} L=2\n", f"XM1 d g s b {NFET} W={{{'(' * 300}1{')' * 300}}} L=2\n",
    f"XM1 d g s b {NFET} W={{{'1+' * 90}1}} L=2\n", f"XM1 d g s b {NFET} W='1e999*1e999' L=2\n",
    ".subckt a d w=\n.ends\nXA d a w={w\n", ".param\n.param =\nXA d a\n", ".subckt\n",
    "XA d a\n.subckt a d\nXA d a\n.ends\n",
    f"XM1 d g s b {NFET} W=5 L=2 nf={{0}}\n", f"XM1 d g s b {NFET} W=5 L=2 nf=-1\n", "X\n", "+\n", ".ends\n",
])
def test_cli_ends_bad_input_with_a_line_naming_the_file(tmp_path, capsys, text):
    path = tmp_path / "bad.spice"
    path.write_bytes(text.encode())
    assert cli.main(["check", "bins", str(path)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out and out[-1].startswith(f"{path}:"), out
