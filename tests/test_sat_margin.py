import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lacon.sizing import design as records
from lacon.sizing import measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sat_margin"
RECORD = ROOT / "tests" / "cases" / "design" / "first_cut.toml"
FIGURE = re.compile(r"^sat_margin_mv = (\S+)$", re.MULTILINE)


def run(folder, env=None):
    """Exit code, output and errors of the post script, started as signoff starts it."""
    environment = dict(os.environ, SIGNOFF_DIR=str(folder)) if env is None else env
    result = subprocess.run([sys.executable, "benches/sat_margin.py"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def margin(folder):
    code, out, err = run(folder)
    assert code == 0, err
    hits = FIGURE.findall(out)
    assert len(hits) == 1, out
    return float(hits[0]), out


def fails(folder):
    code, out, _ = run(folder)
    assert code != 0
    assert not FIGURE.search(out)


def copy(tmp_path, case):
    target = tmp_path / case
    shutil.copytree(CASES / case, target)
    return target


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# CASES
def test_pmos_margin_uses_positive_vds_and_vdsat():
    value, out = margin(CASES / "pmos")
    assert value == pytest.approx(500 - 110)
    assert "least at xdut.xmp with drain out and source vdd" in out


def test_pmos_with_negative_signs_reads_the_same(tmp_path):
    folder = copy(tmp_path, "pmos")
    edit(folder / "oppoint.txt", "0.500000              0.700000", "-0.500000              0.700000")
    edit(folder / "oppoint.txt", "0.110000              0.084000", "-0.110000              0.084000")
    assert margin(folder)[0] == pytest.approx(390)


def test_dummy_on_one_net_is_skipped_and_counted():
    value, out = margin(CASES / "dummy")
    # X0 would give -36 mV; X2 gives 404 mV, X1 344 mV
    assert value == pytest.approx(344)
    assert "least at xdut.x1 with drain outp and source tail" in out
    assert "* 3 transistors, 1 skipped" in out


def test_dummy_through_nested_ports_is_skipped():
    value, out = margin(CASES / "nested")
    assert value == pytest.approx(430)
    assert "least at xdut.xa.xm" in out
    assert "* 2 transistors, 1 skipped" in out


def test_pieces_of_different_nets_are_not_a_dummy(tmp_path):
    folder = copy(tmp_path, "dummy")
    edit(folder / "cells.spice", "X0 tail__1 vss tail__2", "X0 tail__1 inp outp__2")
    value, out = margin(folder)
    assert value == pytest.approx(1e-3 - 37)
    assert "* 3 transistors, 0 skipped" in out


def test_dummy_held_off_between_two_nets_is_skipped(tmp_path):
    folder = copy(tmp_path, "dummy")
    edit(folder / "cells.spice", "X0 tail__1 vss tail__2", "X0 tail__1 vss outp__2")
    value, out = margin(folder)
    assert value == pytest.approx(344)
    assert "* 3 transistors, 1 skipped" in out


def test_device_with_its_gate_off_the_body_is_judged(tmp_path):
    folder = copy(tmp_path, "dummy")
    edit(folder / "cells.spice", "X0 tail__1 vss tail__2 vss", "X0 tail__1 vss outp__2 tail")
    value, out = margin(folder)
    assert value == pytest.approx(1e-3 - 37)
    assert "* 3 transistors, 0 skipped" in out


def test_triode_gives_a_negative_margin():
    value, out = margin(CASES / "triode")
    assert value == pytest.approx(30 - 120)
    assert "least at xdut.xms" in out


@pytest.mark.parametrize("swap", [False, True])
def test_least_wins_in_either_order(tmp_path, swap):
    folder = copy(tmp_path, "two")
    if swap:
        edit(folder / "oppoint.txt", "0.300000              0.250000", "0.250000              0.300000")
    value, out = margin(folder)
    assert value == pytest.approx(150)
    assert f"least at xdut.{'xma' if swap else 'xmb'} " in out


def test_ground_inside_a_cell_is_the_global_ground(tmp_path):
    folder = copy(tmp_path, "two")
    edit(folder / "cells.spice", "XMB b bias vss vss", "XMB 0 bias gnd vss")
    value, out = margin(folder)
    assert value == pytest.approx(200)
    assert "* 2 transistors, 1 skipped" in out


# FAILURES
@pytest.mark.parametrize("name", ["oppoint.txt", "run.sp", "cells.spice"])
def test_missing_file_fails(tmp_path, name):
    folder = copy(tmp_path, "two")
    (folder / name).unlink()
    fails(folder)


def test_unset_folder_fails():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    code, out, err = run(None, env=environment)
    assert code != 0 and not FIGURE.search(out)
    assert "SIGNOFF_DIR" in err


@pytest.mark.parametrize("old, new", [
    ("0.300000              0.250000", "0.300000              0.25x000"),
    ("0.300000              0.250000", "0.300000              nan"),
    ("0.300000              0.250000", "0.300000"),
    ("      vdsat              0.100000              0.100000\n", ""),
])
def test_garbled_or_missing_point_fails(tmp_path, old, new):
    folder = copy(tmp_path, "two")
    edit(folder / "oppoint.txt", old, new)
    fails(folder)


@pytest.mark.parametrize("old, new", [(".ends sinks\n", ""), ("XMA a bias vss vss", "XMA sky130_fd_pr__nfet_01v8_lvt"),
                                      (".subckt sinks a b bias vss\n", "")])
def test_garbled_netlist_fails(tmp_path, old, new):
    folder = copy(tmp_path, "two")
    edit(folder / "cells.spice", old, new)
    fails(folder)


def test_log_without_show_fails(tmp_path):
    folder = copy(tmp_path, "two")
    (folder / "oppoint.txt").write_text("Note: Simulation executed from .control section\n")
    fails(folder)


def test_shown_device_missing_from_netlist_fails(tmp_path):
    folder = copy(tmp_path, "two")
    edit(folder / "cells.spice", "XMB b bias vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=4 nf=1\n", "")
    fails(folder)


def test_netlist_device_missing_from_show_fails(tmp_path):
    folder = copy(tmp_path, "two")
    edit(folder / "cells.spice", ".ends sinks", "XMC a bias vss vss sky130_fd_pr__nfet_01v8_lvt W=5 L=4\n.ends sinks")
    fails(folder)


def test_name_cut_inside_the_instance_fails(tmp_path):
    # ngspice keeps 21 characters, so this instance's own name is cut short
    folder = copy(tmp_path, "two")
    edit(folder / "cells.spice", "XMB b", "XMB_ninth_finger b")
    edit(folder / "oppoint.txt", "m.xdut.xmb.msky130_fd", "m.xdut.xmb_ninth_fing")
    fails(folder)


def test_device_shown_twice_fails(tmp_path):
    folder = copy(tmp_path, "two")
    text = (folder / "oppoint.txt").read_text()
    (folder / "oppoint.txt").write_text(text + text)
    fails(folder)


# ONE POINT BY HAND
def test_margin_matches_node_voltages_and_vdsat(tmp_path):
    """Every group's margin from node voltages and @m[vdsat] at tt, 27 C, 1.2 V,
    against the script's reading of `show` on the same run."""
    design = records.load(RECORD)
    folder = measure.write_run(design, "tt", 27, 1.2, None, tmp_path / "run", deck=CASES / "op_hand.sp")
    log = measure.run_ngspice(folder)
    printed = {name: float(value) for name, value in re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE)}
    volts = {net: printed[f"v({net})"] for net in ("vdd", "ib", "out", "xdut.x1", "xdut.out1", "xdut.tail")}
    volts["0"] = 0.0
    fingers = {"xpma1": ("xdut.out1", "xdut.tail", "nfet"), "xpmb1": ("xdut.x1", "xdut.tail", "nfet"),
               "xm3_1": ("vdd", "xdut.x1", "pfet"),
               "xm4_1": ("vdd", "xdut.out1", "pfet"), "xm5_1": ("xdut.tail", "0", "nfet"),
               "xm6_1": ("vdd", "out", "pfet"), "xm7_1": ("out", "0", "nfet"), "xm8_1": ("ib", "0", "nfet")}
    hand = {}
    for finger, (drain, source, kind) in fingers.items():
        vdsat = printed[f"@m.xdut.{finger}.msky130_fd_pr__{kind}_01v8_lvt[vdsat]"]
        hand[finger] = (abs(volts[drain] - volts[source]) - vdsat) * 1000
    least = min(hand, key=hand.get)

    value, out = margin(folder)
    assert value == pytest.approx(hand[least], abs=0.1)
    assert f"least at xdut.{least} " in out
    # the pair's four dummies and the bias mirror's two held off
    assert "* 82 transistors, 6 skipped" in out


# ONE POINT ON THE EXTRACTED NETLIST
SIGNED_OFF = ROOT / "build" / "signoff" / "miller_ota" / "spec" / "ac" / "tt_cload_2e-12_temp_27_vcm_0.7_vdd_1.2"


def test_extracted_margin_matches_node_voltages_and_vdsat(tmp_path):
    """The least device that the script finds in the sign-off's tt run of the extracted
    op-amp, against its own node voltages and @m[vdsat] from a second ngspice run."""
    assert (SIGNED_OFF / "oppoint.txt").is_file(), "run `make` first: no sign-off run of the extracted op-amp"
    value, out = margin(SIGNED_OFF)
    device = re.search(r"least at xdut\.(\S+) with", out).group(1)

    line = next(line for line in (SIGNED_OFF / "cells.spice").read_text().splitlines()
                if line.lower().startswith(f"{device} "))
    drain, gate, source, body, model = line.split()[1:6]
    assert "fet" in model

    shutil.copy(SIGNED_OFF / "cells.spice", tmp_path)
    deck = (SIGNED_OFF / "run.sp").read_text()
    head = deck[:deck.index(".control")]
    probe = f"@m.xdut.{device}.m{model}[vdsat]"
    (tmp_path / "hand.sp").write_text(head + f""".control
op
print v(xdut.{drain}) v(xdut.{source}) {probe}
.endc
.end
""")
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    printed = {name.lower(): float(number) for name, number in
               re.findall(r"^(\S+) = ([-+0-9.e]+)$", result.stdout, re.MULTILINE)}
    vds = printed[f"v(xdut.{drain})".lower()] - printed[f"v(xdut.{source})".lower()]
    vdsat = printed[probe.lower()]
    # The model's own drain and source resistances take about 0.15 mV of the terminal voltage.
    assert value == pytest.approx((abs(vds) - abs(vdsat)) * 1000, abs=0.5)
