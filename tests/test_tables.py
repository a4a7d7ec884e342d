"""lacon.sizing.tables and `lacon tables`. Needs the sky130A kit under $PDK_ROOT and ngspice."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lacon.kit import paths, points
from lacon.sizing import tables
from lacon.sizing.tables import TableError

PROJECT = Path(__file__).resolve().parents[1]
NFET, PFET = "nfet_01v8_lvt", "pfet_01v8_lvt"
POINTS = f"{NFET}:5:4,{NFET}:3:4,{PFET}:3:4"
REJECTED = f"{PFET}:0.55:8,{PFET}:3:4"    # the first fails ngspice's model check at ff
SMALL = ["--corners", "tt", "--temps", "27", "--points", POINTS, "--vgs-step", "0.05",
         "--vds-values", "0.1,0.3", "--vsb-values", "0,0.2", "--workers", "1"]

# Direct operating points in the real polarity, with the table's drain geometry
# (one finger, 0.29 um of diffusion) so that capbd compares too.
DIRECT = """* direct operating points
.lib {library} tt
.temp 27
vgn gn 0 0.55
vdn dn 0 0.3
x1 dn gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
vsb sb 0 0.2
vgb gb 0 0.75
vdb db 0 0.5
x2 db gb sb 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
vdd vdd 0 1.2
vgp gp 0 0.6
vdp dp 0 0.9
x3 dp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=4 ad=0.87 as=0.87 pd=6.58 ps=6.58
vgo go 0 0.57
x4 dn go 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=4
.control
set num_threads=1
op
{prints}
.endc
.end
"""
CASES = {"x1": (NFET, 0.55, 0.3, 0.0), "x2": (NFET, 0.55, 0.3, 0.2), "x3": (PFET, 0.6, 0.3, 0.0)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The small table, a separate `op`, a run at an unknown corner and one at ff, side by side."""
    root = tmp_path_factory.mktemp("tables")
    models = {"x1": NFET, "x2": NFET, "x3": PFET, "x4": NFET}
    prints = "\n".join(f"print @m.{x}.msky130_fd_pr__{m}[{p}]" for x, m in models.items()
                       for p in ("id", "gm", "cgg", "cgs", "cgd", "capbd"))
    library = paths.root() / "libs.tech" / "combined" / "sky130.lib.spice"
    (root / "direct.sp").write_text(DIRECT.format(library=library, prints=prints))
    op = subprocess.Popen(["ngspice", "-b", "direct.sp"], cwd=root, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    unknown = [arg if arg != "tt" else "zz" for arg in SMALL]
    wrong = subprocess.Popen([sys.executable, "-m", "lacon", "tables", "--out", str(root / "zz")] + unknown,
                             cwd=PROJECT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True)
    fast = [arg if arg != "tt" else "ff" for arg in SMALL]
    fast[fast.index(POINTS)] = REJECTED
    rejected = subprocess.Popen([sys.executable, "-m", "lacon", "tables", "--out", str(root / "ff")] + fast,
                                cwd=PROJECT, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                                stderr=subprocess.PIPE, text=True)
    try:
        assert tables.main(["--out", str(root / "small")] + SMALL) == 0
        op_output, _ = op.communicate(timeout=600)
        wrong_output, wrong_errors = wrong.communicate(timeout=600)
        rejected_output, rejected_errors = rejected.communicate(timeout=600)
    finally:
        for process in (op, wrong, rejected):
            if process.poll() is None:
                process.kill()
    return {"folder": root / "small", "op": (op.returncode, op_output),
            "zz": (wrong.returncode, wrong_output + wrong_errors, root / "zz"),
            "ff": (rejected.returncode, rejected_output + rejected_errors, root / "ff")}


@pytest.fixture(scope="module")
def folder(runs):
    return runs["folder"]


@pytest.fixture(scope="module")
def direct(runs):
    """Probe values of the separate `op`, {instance: {probe: value}}."""
    returncode, output = runs["op"]
    assert returncode == 0, output
    values = {}
    for match in re.finditer(r"@m\.(x\d)\.\S+\[(\w+)\] = (\S+)", output):
        values.setdefault(match[1], {})[match[2]] = float(match[3])
    assert sum(len(v) for v in values.values()) == 24, output
    return values


def close(a, b, within=0.01):
    return abs(a - b) <= within * abs(b)


# ---------------------------------------------------------------- AGAINST ngspice

@pytest.mark.parametrize("instance", sorted(CASES))
def test_entry_matches_direct_op(folder, direct, instance):
    model, vgs, vds, vsb = CASES[instance]
    w = 5 if model == NFET else 3
    entry = tables.load(model, w, 4, "tt", 27, folder).at(vgs, vds, vsb)
    probe = direct[instance]
    assert close(entry["id"], abs(probe["id"]))
    assert close(entry["gm"], abs(probe["gm"]))
    # capacitances read from the DC sweep must be those of an op
    assert close(entry["cgg"], probe["cgg"])
    assert close(entry["cgs"], -probe["cgs"])
    assert close(entry["cgd"], -probe["cgd"])
    assert close(entry["cdb"], probe["capbd"])


def test_current_between_grid_lines(folder, direct):
    # 20 mV above a grid line of the 50 mV test table
    entry = tables.load(NFET, 5, 4, "tt", 27, folder).at(0.57, 0.3)
    assert close(entry["id"], direct["x4"]["id"])


def test_current_round_trip(folder):
    table = tables.load(NFET, 5, 4, "tt", 27, folder)
    for vgs, vds, vsb in ((0.55, 0.3, 0.0), (0.42, 0.17, 0.13), (1.2, 0.1, 0.2), (0.0, 0.3, 0.0)):
        current = table.at(vgs, vds, vsb)["id"]
        assert abs(table.vgs_for_current(current, vds, vsb) - vgs) < 1e-6
    found = table.at_current(table.at(0.6, 0.2)["id"], 0.2)
    assert abs(found["vgs"] - 0.6) < 1e-6 and set(found) == set(tables.QUANTITIES) | {"vgs"}


def test_body_effect_raises_vgs(folder):
    table = tables.load(NFET, 5, 4, "tt", 27, folder)
    assert table.vgs_for_current(1.5e-6, 0.3, 0.2) > table.vgs_for_current(1.5e-6, 0.3, 0.0) + 0.02
    assert table.at(0.55, 0.3, 0.2)["vt"] > table.at(0.55, 0.3, 0.0)["vt"]


def test_pmos_is_in_magnitudes(folder):
    entry = tables.load(PFET, 3, 4, "tt", 27, folder).at(0.6, 0.3)
    assert all(entry[q] > 0 for q in ("id", "gm", "gds", "vt", "vdsat", "cgg", "cgs", "cdb"))


# ---------------------------------------------------------------- LIMITS

@pytest.mark.parametrize("vgs, vds, vsb", [
    (-1e-6, 0.3, 0), (1.2 + 1e-6, 0.3, 0),
    (0.6, 0.1 - 1e-6, 0), (0.6, 0.3 + 1e-6, 0),
    (0.6, 0.3, -1e-6), (0.6, 0.3, 0.2 + 1e-6),
    (math.nan, 0.3, 0),
])
def test_lookup_just_outside_fails(folder, vgs, vds, vsb):
    with pytest.raises(TableError, match="outside the table"):
        tables.load(NFET, 5, 4, "tt", 27, folder).at(vgs, vds, vsb)


def test_lookup_at_the_edges_passes(folder):
    table = tables.load(NFET, 5, 4, "tt", 27, folder)
    for vgs, vds, vsb in ((0, 0.1, 0), (1.2, 0.3, 0.2)):
        assert table.at(vgs, vds, vsb)["id"] > 0


def test_current_just_outside_fails(folder):
    table = tables.load(NFET, 5, 4, "tt", 27, folder)
    low, high = table.at(0, 0.3)["id"], table.at(1.2, 0.3)["id"]
    assert abs(table.vgs_for_current(low, 0.3)) < 1e-9
    assert abs(table.vgs_for_current(high, 0.3) - 1.2) < 1e-9
    for current in (low * (1 - 1e-6), high * (1 + 1e-6), -1e-6, math.nan):
        with pytest.raises(TableError, match="outside"):
            table.vgs_for_current(current, 0.3)
    with pytest.raises(TableError, match="outside"):
        table.at_current(high * (1 + 1e-6), 0.3)


def test_gmid_on_the_falling_branch(folder):
    table = tables.load(NFET, 5, 4, "tt", 27, folder)
    last = None
    for gmid in (25, 20, 15, 10, 5):
        vgs = table.vgs_for_gmid(gmid, 0.3, 0.1)
        entry = table.at(vgs, 0.3, 0.1)
        assert abs(entry["gm"] / entry["id"] - gmid) < 1e-6 * gmid
        assert last is None or vgs > last
        last = vgs


def test_gmid_outside_fails(folder):
    table = tables.load(NFET, 5, 4, "tt", 27, folder)
    top = table.at(0, 0.3)["gm"] / table.at(0, 0.3)["id"]
    bottom = table.at(1.2, 0.3)["gm"] / table.at(1.2, 0.3)["id"]
    for gmid in (top * (1 + 1e-6), bottom * (1 - 1e-6), math.nan):
        with pytest.raises(TableError, match="outside"):
            table.vgs_for_gmid(gmid, 0.3)


def synthetic(ratios):
    """A table whose gm/ID follows `ratios` on a 0.1 V VGS grid."""
    vgs = np.round(np.arange(len(ratios)) * 0.1, 9)
    ratios = np.asarray(ratios, dtype=float)
    log_id = np.concatenate([[math.log(1e-9)], math.log(1e-9) + np.cumsum(0.05 * (ratios[1:] + ratios[:-1]))])
    data = np.ones((len(tables.QUANTITIES), 1, 1, len(vgs)))
    data[0, 0, 0], data[1, 0, 0] = np.exp(log_id), ratios * np.exp(log_id)
    arrays = (data, np.log(data[0]), data[1] / data[0])
    return tables.Table(NFET, 5, 4, "tt", 27, vgs, np.array([0.3]), np.array([0.0]), arrays, None)


@pytest.mark.parametrize("ratios, want", [
    ([10, 20, 30, 25, 20, 15, 10, 8, 6, 5], 0.5),     # peak inside: the rising side is skipped
    ([30, 25, 20, 15, 10, 8, 6, 5, 4, 3], 0.3),       # peak at the bottom
])
def test_gmid_branch_follows_the_peak(ratios, want):
    assert abs(synthetic(ratios).vgs_for_gmid(15, 0.3) - want) < 0.02


def test_gmid_on_rising_side_only_fails():
    # 11 /V is crossed below the peak only
    with pytest.raises(TableError, match="outside"):
        synthetic([10, 20, 30, 25, 20, 15, 12]).vgs_for_gmid(11, 0.3)


# ---------------------------------------------------------------- POINTS, FILES, RUNS

def test_never_between_points(folder):
    for w, l in ((4, 4), (5.002, 4), (5, 3.998)):
        with pytest.raises(TableError, match="no nfet_01v8_lvt point"):
            tables.load(NFET, w, l, "tt", 27, folder)
    assert tables.load(NFET, 5.0009, 4, "tt", 27, folder).w == 5
    with pytest.raises(TableError, match="no pfet_01v8_lvt point"):
        tables.load(PFET, 5, 4, "tt", 27, folder)


@pytest.mark.parametrize("corner, temp", [("ss", 27), ("tt", 125), ("tt", 27.5)])
def test_missing_corner_or_temperature_fails(folder, corner, temp):
    with pytest.raises(TableError, match="no table"):
        tables.load(NFET, 5, 4, corner, temp, folder)


def test_garbled_files_fail(folder, tmp_path):
    good = (folder / "tt_27.npz").read_bytes()
    target = tmp_path / "tt_27.npz"
    for content in (good[:len(good) // 2], b"not a table\n", b""):
        target.write_bytes(content)
        with pytest.raises(TableError, match="garbled"):
            tables.load(NFET, 5, 4, "tt", 27, tmp_path)
    with np.load(folder / "tt_27.npz") as archive:
        parts = {name: archive[name] for name in archive.files}
    for name, value in (("point_0", parts["point_0"][:, :, :1]), ("vgs", parts["vgs"][::-1]),
                        ("w", parts["w"][:2])):
        broken = dict(parts, **{name: value})
        with open(target, "wb") as handle:
            np.savez_compressed(handle, **broken)
        with pytest.raises(TableError, match="garbled"):
            tables.load(NFET, 5, 4, "tt", 27, tmp_path)


def test_file_holding_another_corner_fails(folder, tmp_path):
    shutil.copy(folder / "tt_27.npz", tmp_path / "ss_27.npz")
    with pytest.raises(TableError, match="holds tt 27 C"):
        tables.load(NFET, 5, 4, "ss", 27, tmp_path)


def test_unknown_corner_fails_the_run(runs):
    returncode, output, out = runs["zz"]
    assert returncode == 1
    assert "section definition zz not found" in output
    assert not list(out.glob("*.npz"))


def test_point_the_kit_rejects(runs):
    returncode, output, out = runs["ff"]
    assert returncode == 0, output
    assert re.search(r"pfet_01v8_lvt W 0.55 L 8 left out, .* \(Pclm = -[0-9.]+ is not positive", output)
    with pytest.raises(TableError, match="fails ngspice's parameter check"):
        tables.load(PFET, 0.55, 8, "ff", 27, out)
    assert tables.load(PFET, 3, 4, "ff", 27, out).at(0.6, 0.3)["id"] > 0


def test_rejection_log_reading():
    log = ("Fatal: Pclm = -0.007 is not positive.\n"
           "Fatal error: detected during BSIM4v5.5.0 parameter checking for \n"
           "    model x12:plowvt_model.37 of device instance m.x12.msky130_fd_pr__pfet_01v8_lvt\n")
    assert tables._rejected(log) == {12: "Pclm = -0.007 is not positive."}
    assert tables._rejected(log.replace("m.x12.", "m.xq.")) == {}
    assert tables._rejected(log.split("\n", 1)[1]) == {}


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(TableError, match="ngspice is not on PATH"):
        tables.build(tmp_path, tables.parse_points(f"{NFET}:5:4"), ["tt"], [27], 1)


@pytest.mark.parametrize("script, message", [
    ("exit 0", "cannot read"),                                   # no raw file
    ("echo 'Error: no such vector' ; exit 0", "ngspice failed"),
    ("exit 3", "exit code 3"),
])
def test_broken_ngspice_run_fails(tmp_path, monkeypatch, script, message):
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text(f"#!/bin/sh\n{script}\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    with pytest.raises(TableError, match=message):
        tables.build(tmp_path / "out", tables.parse_points(f"{NFET}:5:4"), ["tt"], [27], 1)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(TableError, match="kit"):
        tables.build(tmp_path, [(NFET, 5, 4)], ["tt"], [27], 1)


def raw_plot(names, rows):
    header = ("Title: t\nPlotname: DC transfer characteristic\nFlags: real\n"
              f"No. Variables: {len(names)}\nNo. Points: {len(rows)}\nVariables:\n"
              + "".join(f"\t{i}\t{name}\tvoltage\n" for i, name in enumerate(names)) + "Binary:\n")
    return header.encode() + np.asarray(rows, dtype="<f8").tobytes()


def test_raw_reader(tmp_path):
    path = tmp_path / "sweep.raw"
    one = raw_plot(["v(v-sweep)", "v(g)", "i(@m.x0.m[id])"], [[0, 0, 1], [0.5, 0.5, 2]])
    path.write_bytes(one + one)
    plots = tables.read_raw(path)
    assert len(plots) == 2 and list(plots[1]["@m.x0.m[id]"]) == [1, 2] and list(plots[0]["g"]) == [0, 0.5]
    for broken in (one[:-8], one.replace(b"Flags: real", b"Flags: complex"),
                   one.replace(b"No. Points: 2", b"No. Points: x"), one[:40]):
        path.write_bytes(broken)
        with pytest.raises(TableError):
            tables.read_raw(path)


@pytest.mark.parametrize("text", [f"{NFET}:4:4", f"{NFET}:5", "nokit:5:4", f"{NFET}:5:x", f"{PFET}:3:0.3"])
def test_points_option_takes_characterised_points_only(text):
    with pytest.raises(TableError):
        tables.parse_points(text)


@pytest.mark.parametrize("args", [["--vgs-step", "0.07"], ["--vgs-step", "0"], ["--vds-values", "0.3,0.1"],
                                  ["--vds-values", "0,0.1"], ["--vsb-values", "-0.1,0"],
                                  ["--corners", "tt;rm"], ["--temps", "27,hot"]])
def test_bad_options_fail(tmp_path, args):
    assert tables.main(["--out", str(tmp_path), "--points", f"{NFET}:5:4"] + args) == 1
    assert not list(tmp_path.glob("*.npz"))


# ---------------------------------------------------------------- MISMATCH

def test_avt_comes_from_the_kit(folder, monkeypatch):
    monkeypatch.setattr(points, "avt_design_mv_um", lambda model, w, l: 5.5 if (model, w, l) == (NFET, 5, 4) else 0,
                        raising=False)
    assert tables.load(NFET, 5, 4, "tt", 27, folder).avt_mv_um == 5.5


def test_avt_missing_fails(folder, monkeypatch):
    monkeypatch.delattr(points, "avt_design_mv_um", raising=False)
    with pytest.raises(TableError, match="avt_design_mv_um"):
        tables.load(NFET, 5, 4, "tt", 27, folder).avt_mv_um
