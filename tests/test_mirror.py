import importlib.util
import os
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from lacon.blocks import cells
from lacon.primitives.mirror import Device, Mirror, Row
from lacon.primitives.ring import sides_touched
from lacon.sizing import design as records
from lacon.sizing import netlist

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "miller_ota" / "design.toml"
OPPOINT = ROOT / "designs" / "miller_ota" / "oppoint.toml"


def mirror(*counts, model="nfet_01v8_lvt", w=1, l=2, **options):
    devices = [Device(f"M{index}", f"d{index}", count) for index, count in enumerate(counts)]
    return Mirror(model, w, l, devices[0], devices[1:], **options)


def script(name):
    sys.path.insert(0, str(ROOT / "benches"))
    try:
        spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(module)
    finally:
        sys.path.remove(str(ROOT / "benches"))
    return module


# CENTROIDS, BY HAND
def test_one_to_one():
    # dummy A B dummy: the row's centre lies between A and B, half a pitch from each
    row = mirror(1, 1).row
    assert row.owners == (None, "M0", "M1", None)
    assert row.diffusion == ("vss", "d0", "vss", "d1", "vss")
    assert mirror(1, 1).centroid_errors() == {"M0": pytest.approx(-0.5), "M1": pytest.approx(0.5)}


def test_three_to_three():
    # B AA BB A between the end dummies, centre 3.5: A at (2 + 3 + 6) / 3, B at (1 + 4 + 5) / 3
    row = mirror(3, 3).row
    assert row.owners == (None, "M1", "M0", "M0", "M1", "M1", "M0", None)
    assert row.diffusion == ("vss", "d1", "vss", "d0", "vss", "d1", "vss", "d0", "vss")
    errors = mirror(3, 3).centroid_errors()
    assert errors["M0"] == pytest.approx(11 / 3 - 3.5)
    assert errors["M1"] == pytest.approx(10 / 3 - 3.5)


def test_one_two_seven_takes_a_centre_dummy():
    # 13 places, centre 6: the reference alone at 6 with its drain on the centre dummy at 5,
    # the 2 at 1 and 11, the 7 at 2 3 4 7 8 9 10, which sum to 43
    m = mirror(1, 2, 7)
    row = m.row
    assert row.positions("M0") == [6]
    assert row.positions("M1") == [1, 11]
    assert row.positions("M2") == [2, 3, 4, 7, 8, 9, 10]
    assert [index for index, _, _ in row.dummies()] == [0, 5, 12]
    errors = m.centroid_errors()
    assert errors["M0"] == pytest.approx(0)
    assert errors["M1"] == pytest.approx(0)
    assert errors["M2"] == pytest.approx(43 / 7 - 6)


def test_one_two_seven_misses_without_a_centre_dummy():
    # the lone reference finger needs a dummy against its drain, so it goes to a row end
    with pytest.raises(ValueError, match="centroid"):
        mirror(1, 2, 7, most_centre_dummies=0)


@pytest.mark.parametrize("counts", [(1, 1), (3, 3), (1, 2, 7), (2, 2), (1, 7), (5, 5), (2, 4, 6), (1, 3, 3)])
def test_every_centroid_within_half_a_pitch(counts):
    assert max(abs(error) for error in mirror(*counts).centroid_errors().values()) <= 0.5 + 1e-9


def test_errors_are_signed_and_measured_from_the_centre():
    row = Row((None, "A", "A", "B", None), ("vss", "a", "vss", "vss", "b", "vss"))
    assert row.centroid_error("A") == pytest.approx(-0.5)
    assert row.centroid_error("B") == pytest.approx(1.0)


# DRAINS AND DUMMIES
@pytest.mark.parametrize("counts", [(1, 1), (3, 3), (1, 2, 7), (5, 5), (1, 3, 3)])
def test_a_drain_is_shared_only_within_its_device(counts):
    m = mirror(*counts)
    drain_of = {device.name: device.net for device in m.devices}
    for index, owner in enumerate(m.row.owners):
        if owner is None:
            continue
        sides = {m.row.diffusion[index], m.row.diffusion[index + 1]}
        assert sides == {drain_of[owner], "vss"}, (index, owner)


@pytest.mark.parametrize("counts", [(3, 3), (1, 2, 7), (4, 4)])
def test_every_dummy_is_on_the_rail_or_in_the_schematic(counts):
    m = mirror(*counts)
    listed = {mos.name: mos for mos in m.circuit().devices if "D_" in mos.name}
    drawn = [(left, right) for _, left, right in m.row.dummies()]
    shared = [sides for sides in drawn if sides != ("vss", "vss")]
    assert len(listed) == len(shared)
    for mos, sides in zip(listed.values(), shared):
        assert {mos.d, mos.s} == set(sides)
        assert (mos.g, mos.b) == ("vss", "vss")


def test_schematic_holds_every_finger_and_names_it_after_its_device():
    devices = mirror(1, 2, 7).circuit().devices
    names = [mos.name for mos in devices]
    assert sorted(name for name in names if "D_" not in name) == sorted(
        ["M0_1", "M1_1", "M1_2"] + [f"M2_{index}" for index in range(1, 8)])
    for mos in devices:
        if "D_" not in mos.name:
            assert (mos.g, mos.s, mos.b) == ("d0", "vss", "vss")
    assert {mos.d for mos in devices if mos.name.startswith("M0_")} == {"d0"}


# REFUSED SIZES
@pytest.mark.parametrize("w, l", [(2, 2), (1, 0.3), (1.01, 2)])
def test_off_bin_unit_is_refused(w, l):
    with pytest.raises(ValueError, match="characterised"):
        mirror(1, 2, w=w, l=l)


@pytest.mark.parametrize("count", [0, -1, 2.0, True])
def test_count_that_is_not_a_whole_positive_number_is_refused(count):
    with pytest.raises(ValueError, match="whole number"):
        mirror(1, count)


def test_mirror_without_outputs_is_refused():
    with pytest.raises(ValueError, match="output"):
        Mirror("nfet_01v8_lvt", 1, 2, Device("M8", "ib", 1), ())


def test_shared_drain_net_is_refused():
    with pytest.raises(ValueError, match="drain net"):
        Mirror("nfet_01v8_lvt", 1, 2, Device("M8", "ib", 1), (Device("M5", "ib", 2),))


# LAYOUT
@pytest.mark.parametrize("model, w, l", [("nfet_01v8_lvt", 1, 2), ("pfet_01v8_lvt", 5, 4)])
def test_ports_reach_the_boundary(model, w, l):
    m = mirror(1, 2, model=model, w=w, l=l)
    cell = m.layout()
    bound = cell.bbox()
    for net in m.ports:
        pieces = cell.edges[net]
        assert pieces, net
        for layer, box in pieces:
            assert sides_touched(box, bound), (net, box)
            assert layer == ("metal1" if net == m.rail else "metal2")
    for net in ("d0", "d1"):
        sides = {side for _, box in cell.edges[net] for side in sides_touched(box, bound)}
        assert {"left", "right"} <= sides
    ringed = m.ringed()
    assert set(ringed.edges) == set(m.ports)


# TEST CELLS FROM THE RECORD
def test_bias_mirror_takes_the_record_counts():
    m = netlist.bias_mirror(records.load(RECORD))
    record = records.load(RECORD)
    assert [device.count for device in m.devices] == [record.bias.fingers, record.tail.fingers, record.sink.fingers]
    assert m.ports == ["ib", "tail", "out", "vss"]


@pytest.mark.parametrize("group, change", [("tail", {"w": 3}), ("sink", {"l": 4, "w": 1}), ("bias", {"l": 1})])
def test_bias_mirror_refuses_groups_of_different_units(group, change):
    record = records.load(RECORD).with_group(group, **change)
    with pytest.raises(ValueError, match="one unit finger"):
        netlist.bias_mirror(record)


def test_load_mirror_is_one_to_one_in_pmos():
    m = netlist.load_mirror(records.load(RECORD))
    assert m.model == "pfet_01v8_lvt" and m.rail == "vdd" and m.ring == "n"
    assert m.reference.count == m.outputs[0].count == records.load(RECORD).load.fingers


# OPERATING POINT AND DECKS
def write_decks(tmp_path, oppoint):
    return subprocess.run([sys.executable, "benches/write_mirror_decks.py", str(RECORD), "--oppoint",
                           str(oppoint), "--out", str(tmp_path / "decks")],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


def test_decks_hold_the_outputs_at_the_op_amp_voltages(tmp_path):
    result = write_decks(tmp_path, OPPOINT)
    assert result.returncode == 0, result.stderr
    oppoint = script("write_oppoint")
    nodes, devices = oppoint.read(OPPOINT, records.load(RECORD))
    bias = (tmp_path / "decks" / "mirror_bias.sp").read_text()
    load = (tmp_path / "decks" / "mirror_load.sp").read_text()
    assert f"vhold_tail tail 0 {nodes['tail']:.4f}" in bias
    assert f"vhold_out out 0 {nodes['out']:.4f}" in bias
    assert f"vhold_out1 vdd out1 {1.2 - nodes['out1']:.4f}" in load
    assert f"iref x1 0 {3 * devices['M3']['id_ua']:.6g}u" in load


@pytest.mark.parametrize("damage", ["missing", "garbled", "stale", "no_node", "node_outside", "no_device"])
def test_missing_or_garbled_operating_point_fails(tmp_path, damage):
    text = OPPOINT.read_text()
    path = tmp_path / "oppoint.toml"
    if damage == "garbled":
        text = text.replace("tail = ", "tail = = ")
    elif damage == "stale":
        text = text.replace('record = "', 'record = "0')
    elif damage == "no_node":
        text = "\n".join(line for line in text.splitlines() if not line.startswith("out1 ="))
    elif damage == "node_outside":
        text = text.replace("\nout = ", "\nout = 1")
    elif damage == "no_device":
        text = text.replace("[M3]", "[M9]")
    if damage != "missing":
        path.write_text(text)
    result = write_decks(tmp_path, path)
    assert result.returncode != 0
    assert "write_mirror_decks:" in result.stderr
    assert not (tmp_path / "decks").exists() or not list((tmp_path / "decks").iterdir())


def test_oppoint_table_refuses_a_missing_finger():
    oppoint = script("write_oppoint")
    design = records.load(RECORD)
    log = "\n".join(f"v_{node} = 0.5" for node in oppoint.NODES)
    names = [f"m.xdut.xm{n}_{i}" for n, group in (("3", "load"), ("4", "load"), ("5", "tail"), ("6", "cs"),
                                                  ("7", "sink"), ("8", "bias"))
             for i in range(1, getattr(design, group).fingers + 1)]
    shown = "\n".join([" device " + " ".join(names)] + [f" {key} " + " ".join(["1e-6"] * len(names))
                                                       for key in oppoint.SHOWN]) + "\n"
    nodes, devices = oppoint.table(design, log, shown)
    assert devices["M7"]["id_ua"] == pytest.approx(1)
    short = shown.replace(" m.xdut.xm7_7", "").replace(" 1e-6\n", "\n")
    with pytest.raises(oppoint.OppointError, match="M7"):
        oppoint.table(design, log, short)


def test_oppoint_is_stale_after_a_size_change():
    oppoint = script("write_oppoint")
    design = records.load(RECORD)
    assert oppoint.fingerprint(design) == oppoint.fingerprint(replace(design, note="another comment"))
    assert oppoint.fingerprint(design) != oppoint.fingerprint(design.with_group("sink", fingers=6))


def test_written_oppoint_reads_back(tmp_path):
    oppoint = script("write_oppoint")
    design = records.load(RECORD)
    nodes, devices = oppoint.read(OPPOINT, design)
    path = tmp_path / "oppoint.toml"
    path.write_text(oppoint.toml(design, nodes, devices, "python3 benches/write_oppoint.py"))
    again = oppoint.read(path, design)
    assert again[0] == pytest.approx(nodes) and again[1]["M3"] == pytest.approx(devices["M3"])


# WORST OUTPUT
@pytest.mark.parametrize("first, second, output", [(-6.7, 1.7, "tail"), (1.7, -6.7, "out")])
def test_worst_output_in_both_orders(first, second, output):
    worst = script("mirror_worst")
    found = worst.errors(f"tail_error_pct = {first}\nout_error_pct = {second}\n")
    assert worst.worst(found) == (output, -6.7)


@pytest.mark.parametrize("text", ["", "tail_ratio = 1.9\n", "tail_error_pct = nan\n", "tail_error_pct = x1\n",
                                  "tail_error_pct = 1\ntail_error_pct = 2\n"])
def test_worst_refuses_a_missing_or_garbled_log(text):
    worst = script("mirror_worst")
    with pytest.raises(worst.WorstError):
        worst.errors(text)


def test_worst_post_script_fails_without_a_log(tmp_path):
    result = subprocess.run([sys.executable, "benches/mirror_worst.py"], cwd=ROOT, capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), timeout=60)
    assert result.returncode != 0 and "worst_error_pct" not in result.stdout

