import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import pytest

from lacon.blocks import cells
from lacon.draw.magic import Layout
from lacon.draw.row import draw_row, riser_gap
from lacon.primitives.array import Device, UnitArray
from lacon.sizing import design, netlist

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "miller_ota" / "design.toml"
WRITER = ROOT / "benches" / "write_array.py"
DECK = ROOT / "benches" / "array.sp"
sys.path.insert(0, str(ROOT / "benches"))

import write_array  # noqa: E402


def unit_array(rows, columns, *units):
    devices = tuple(Device(name, count, f"d{name.lower()}", "g") for name, count in zip("AB", units))
    return UnitArray("pfet_01v8_lvt", 5, 1.5, rows, columns, devices)


def fingers(array, name):
    return [(finger, row) for row, owners in enumerate(array.owners())
            for finger, owner in enumerate(owners) if owner == name]


def drawn_row(array, row):
    gate_nets, diffusion = array.row_nets(row)
    columns, gates, _ = draw_row(Layout("row"), array.model, array.w, array.l, gate_nets, diffusion,
                                 riser_gap(array.l))
    return columns, gates


# COMMON CENTROID
# Centres: (8 - 1) / 2 = 3.5 pitches along one row of 8, and (4 - 1) / 2 = 1.5 along and
# (2 - 1) / 2 = 0.5 across two rows of 4.
def test_one_device_in_one_row_sits_on_the_centre():
    array = unit_array(1, 8, 8)
    assert array.owners() == [["A"] * 8]
    assert array.centroid_errors() == {"A": (0, 0)}


def test_one_device_in_two_rows_sits_on_the_centre():
    array = unit_array(2, 4, 8)
    assert array.centroid_errors() == {"A": (0, 0)}


def test_four_and_four_in_one_row():
    array = unit_array(1, 8, 4, 4)
    assert fingers(array, "A") == [(0, 0), (1, 0), (6, 0), (7, 0)]
    assert array.centroid_errors()["A"] == pytest.approx(((0 + 1 + 6 + 7) / 4 - 3.5, 0))
    assert array.centroid_errors()["B"] == pytest.approx(((2 + 3 + 4 + 5) / 4 - 3.5, 0))
    assert array.centroid_errors() == {"A": (0, 0), "B": (0, 0)}


def test_two_and_six_in_one_row():
    array = unit_array(1, 8, 2, 6)
    assert fingers(array, "A") == [(2, 0), (3, 0)]
    errors = array.centroid_errors()
    assert errors["A"] == pytest.approx(((2 + 3) / 2 - 3.5, 0))                    # -1
    assert errors["B"] == pytest.approx(((0 + 1 + 4 + 5 + 6 + 7) / 6 - 3.5, 0))    # +1/3


def test_four_and_four_in_two_rows():
    array = unit_array(2, 4, 4, 4)
    assert array.owners() == [["A", "A", "B", "B"], ["B", "B", "A", "A"]]
    errors = array.centroid_errors()
    assert errors["A"] == pytest.approx(((0 + 1 + 2 + 3) / 4 - 1.5, (0 + 0 + 1 + 1) / 4 - 0.5))
    assert errors == {"A": (0, 0), "B": (0, 0)}


def test_two_and_six_in_two_rows():
    array = unit_array(2, 4, 2, 6)
    assert fingers(array, "A") == [(0, 0), (1, 0)]
    errors = array.centroid_errors()
    assert errors["A"] == pytest.approx(((0 + 1) / 2 - 1.5, 0 - 0.5))                                # -1, -1/2
    assert errors["B"] == pytest.approx(((2 + 3 + 0 + 1 + 2 + 3) / 6 - 1.5, (0 + 0 + 1 + 1 + 1 + 1) / 6 - 0.5))


def test_one_and_seven_put_the_lone_unit_at_an_end():
    array = unit_array(1, 8, 1, 7)
    assert fingers(array, "A") == [(0, 0)]
    errors = array.centroid_errors()
    assert errors["A"] == pytest.approx((0 - 3.5, 0))
    assert errors["B"] == pytest.approx(((1 + 2 + 3 + 4 + 5 + 6 + 7) / 7 - 3.5, 0))   # +1/2


def test_odd_row_takes_its_lone_finger_at_the_left_end():
    array = unit_array(1, 7, 3, 4)
    assert array.owners() == [["A", "B", "B", "A", "A", "B", "B"]]
    assert array.centroid_errors()["A"] == pytest.approx(((0 + 3 + 4) / 3 - 3, 0))


def test_three_devices_in_two_rows_share_the_centre():
    devices = (Device("A", 4, "da", "g"), Device("B", 4, "db", "g"), Device("C", 8, "dc", "g"))
    array = UnitArray("pfet_01v8_lvt", 5, 1.5, 2, 8, devices)
    assert array.centroid_errors() == {"A": (0, 0), "B": (0, 0), "C": (0, 0)}


# The spare ends of a row go to the device with the larger need, whichever is listed first.
@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_spare_ends_go_to_the_larger_need(order):
    units = {"A": 1, "B": 7}
    devices = tuple(Device(name, units[name], f"d{name.lower()}", "g") for name in order)
    array = UnitArray("pfet_01v8_lvt", 5, 1.5, 2, 4, devices)
    lone = [slot for slot in array.slots if slot.size == 1]
    assert len(lone) == 4
    assert sorted(array.slots[slot] for slot in lone) == ["A", "B", "B", "B"]


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_whole_pairs_go_to_the_device_furthest_behind(order):
    units = {"A": 4, "B": 12}
    devices = tuple(Device(name, units[name], f"d{name.lower()}", "g") for name in order)
    array = UnitArray("pfet_01v8_lvt", 5, 1.5, 1, 16, devices)
    assert len(fingers(array, "A")) == 4
    assert array.centroid_errors() == {"A": (0, 0), "B": (0, 0)}


# DRAINS AND DUMMIES
@pytest.mark.parametrize("rows, columns, units", [(1, 8, (8,)), (1, 8, (1, 7)), (2, 4, (1, 7)),
                                                  (2, 4, (2, 6)), (1, 7, (3, 4))])
def test_schematic_matches_every_drawn_finger(rows, columns, units):
    array = unit_array(rows, columns, *units)
    devices = list(array.circuit().devices)
    for row in range(rows):
        columns_drawn, gates = drawn_row(array, row)
        for index, gate in enumerate(gates):
            left, right = columns_drawn[index].net, columns_drawn[index + 1].net
            if index in (0, len(gates) - 1) and {left, right, gate.net} == {array.bulk}:
                continue                        # a shorted dummy, which LVS drops
            mos = devices.pop(0)
            assert {mos.d, mos.s} == {left, right}, mos
            assert (mos.g, mos.b) == (gate.net, array.bulk), mos
    assert devices == []


def test_every_dummy_is_on_the_rail_or_in_the_schematic():
    array = unit_array(1, 8, 1, 7)
    dummies = [mos for mos in array.circuit().devices if mos.name.startswith("MDUMMY")]
    assert [(mos.d, mos.g, mos.s) for mos in dummies] == [("da", "vdd", "vdd"), ("db", "vdd", "vdd")]
    assert not any(mos.name.startswith("MDUMMY") for mos in unit_array(1, 8, 4, 4).circuit().devices)


@pytest.mark.parametrize("rows, columns, units", [(1, 8, (2, 6)), (2, 4, (1, 7)), (1, 7, (3, 4))])
def test_a_shared_drain_belongs_to_one_device(rows, columns, units):
    array = unit_array(rows, columns, *units)
    drain_of = {device.name: device.drain for device in array.devices}
    for row in range(rows):
        owners = [None] + array.owners()[row] + [None]
        _, diffusion = array.row_nets(row)
        for index, net in enumerate(diffusion[1:-1], 1):
            if net == array.bulk:
                continue
            sides = [owner for owner in owners[index - 1:index + 1] if owner is not None]
            assert sides and all(drain_of[owner] == net for owner in sides), (row, index, net)


# LAYOUT
def test_ports_reach_the_sides_on_their_layers():
    array = unit_array(2, 4, 1, 7)
    cell = array.layout()
    outline = cell.bbox()
    assert set(cell.edges) == set(array.ports)
    for net, pieces in cell.edges.items():
        for layer, box in pieces:
            assert layer == ("metal1" if net == array.bulk else "metal2")
            assert box.x0 <= outline.x0 + 1e-9 or box.x1 >= outline.x1 - 1e-9
            assert outline.y0 < box.y0 and box.y1 < outline.y1


def test_layout_draws_every_finger_and_dummy():
    array = unit_array(2, 4, 1, 7)
    gates = [box for layer, box in array.layout().paints if layer == "pfetlvt"]
    assert len(gates) == 2 * (4 + 2)


def test_plain_row_has_no_dummies_and_the_same_ring():
    array = unit_array(1, 8, 1, 7)
    plain = array.plain()
    assert [use.name for use in plain.uses] == ["xinner", "xring"]
    row = plain.uses[0].cell
    assert len([box for layer, box in row.paints if layer == "pfetlvt"]) == 8
    assert plain.uses[1].cell.name.endswith("_ring")
    assert "nwell" in [layer for layer, _ in plain.uses[1].cell.paints]


# REFUSALS
@pytest.mark.parametrize("size, message", [
    (dict(w=4.9), "not a characterised point"),
    (dict(devices=(Device("A", 0, "da", "g"), Device("B", 8, "db", "g"))), "units"),
    (dict(devices=(Device("A", 4, "da", "g"),)), "do not fill"),
    (dict(devices=(Device("A", 9, "da", "g"),)), "do not fill"),
    (dict(rows=0), "rows"),
    (dict(devices=(Device("A", 8, "vdd", "g"),)), "rail"),
    (dict(devices=(Device("A", 4, "da", "g"), Device("A", 4, "db", "g"))), "repeat"),
    (dict(devices=(Device("A", 1, "da", "g"), Device("B", 1, "db", "g"), Device("C", 1, "dc", "g"),
                   Device("D", 5, "dd", "g"))), "odd count do not fit"),
    (dict(columns=7, devices=(Device("A", 1, "da", "g"), Device("B", 1, "db", "g"), Device("C", 5, "dc", "g"))),
     "odd count do not fit"),
    (dict(model="nfet_03v3_nvt"), "no array"),
])
def test_refused_sizes(size, message):
    with pytest.raises(ValueError, match=message):
        UnitArray(**size)


def test_three_odd_counts_have_no_plain_row():
    devices = (Device("A", 1, "da", "g"), Device("B", 1, "db", "g"), Device("C", 1, "dc", "g"),
               Device("D", 5, "dd", "g"))
    array = UnitArray("pfet_01v8_lvt", 5, 1.5, 2, 4, devices)
    with pytest.raises(ValueError, match="two ends"):
        array.plain()


# TEST CELLS FROM THE RECORD
def test_test_cells_follow_the_record():
    record = design.load(RECORD)
    wider = replace(record, cs=replace(record.cs, w=3, l=1, fingers=6))
    for build in (netlist.cs_array, cells.unit_array):
        array = build(wider)
        assert (array.w, array.l, array.rows * array.columns) == (3, 1, 6)
    m6 = netlist.cs_array(record)
    assert (m6.model, m6.w, m6.l, m6.columns) == (record.cs.model, record.cs.w, record.cs.l, record.cs.fingers)
    assert m6.ports == ["out", "out1", "vdd"]
    assert [device.units for device in cells.unit_array(record).devices] == [1, record.cs.fingers - 1]


# BENCH DECK
def test_committed_deck_is_the_writers():
    assert DECK.read_text() == write_array.deck(design.load(RECORD))


def test_deck_takes_the_current_and_count_from_the_record():
    record = design.load(RECORD)
    text = write_array.deck(replace(record, ib_ua=2, sink=replace(record.sink, fingers=6),
                                    cs=replace(record.cs, fingers=10)))
    assert "when total=12u" in text
    assert "sum_ratio = 12e-6 / (10 * unit_at)" in text


@pytest.mark.parametrize("text", [None, "", "ib_ua = [\n", "ib_ua = 1\n[cs]\nmodel = 3\n"])
def test_writer_fails_on_a_missing_or_garbled_record(tmp_path, text):
    record = tmp_path / "design.toml"
    if text is not None:
        record.write_text(text)
    out = tmp_path / "array.sp"
    result = subprocess.run([sys.executable, str(WRITER), str(record), "--out", str(out)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "write_array:" in result.stderr
    assert not out.exists()
