import shutil
import subprocess
from dataclasses import replace
from pathlib import Path

import pytest

from lacon.sizing import design, netlist, parasitics

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "parasitics"
RECORD = ROOT / "designs" / "miller_ota" / "design.toml"
CONFIG = ROOT / "signoff" / "miller_ota.toml"


# READER
def test_small_extraction_sums_each_net():
    totals = parasitics.read(CASES / "small.spice")
    assert totals == pytest.approx({"out1": 4.5, "x1": 1.5, "tail": 3.0, "out": 3.5, "mid": 0.5, "ib": 1.0})


def test_a_net_named_with_a_suffix_is_another_net():
    assert parasitics.net_of("out1__a_1_2", design.PARASITIC_NETS) == "out1"
    assert parasitics.net_of("out__label0xt1", design.PARASITIC_NETS) == "out"
    assert parasitics.net_of("out1", ("out",)) is None
    assert parasitics.net_of("x1_n", design.PARASITIC_NETS) is None


def test_missing_net_fails():
    with pytest.raises(parasitics.ParasiticsError, match="no capacitor on net ib"):
        parasitics.read(CASES / "missing.spice")


def test_garbled_line_fails_with_its_number():
    with pytest.raises(parasitics.ParasiticsError, match=r"garbled.spice:8: cannot read capacitor line"):
        parasitics.read(CASES / "garbled.spice")


@pytest.mark.parametrize("line", ["Cw9 out vss", "Cw9 out vss -1e-15", "Cw9 out vss 1e-15x", "Cw9 out vss nan"])
def test_capacitor_without_a_plain_value_fails(tmp_path, line):
    path = tmp_path / "bad.spice"
    path.write_text((CASES / "small.spice").read_text().replace("Rw0 ", f"{line}\nRw0 "))
    with pytest.raises(parasitics.ParasiticsError, match="cannot read capacitor line"):
        parasitics.read(path)


def test_missing_file_and_cell_fail(tmp_path):
    with pytest.raises(parasitics.ParasiticsError, match="cannot read"):
        parasitics.read(tmp_path / "none.spice")
    with pytest.raises(parasitics.ParasiticsError, match="no subcircuit lacon_cap_cc"):
        parasitics.read(CASES / "small.spice", cell="lacon_cap_cc")


@pytest.mark.parametrize("text, farads", [("2e-15", 2e-15), ("2f", 2e-15), ("2fF", 2e-15), ("0.5p", 5e-13),
                                          ("1meg", 1e6), ("3", 3.0)])
def test_spice_values(text, farads):
    assert parasitics.value(text) == pytest.approx(farads)


def test_record_is_rounded_up():
    written = parasitics.rounded_up({"out": 25.6994, "x1": 28.84})
    assert written == {"out": 25.70, "x1": 28.84}
    assert all(written[net] >= total for net, total in {"out": 25.6994, "x1": 28.84}.items())


# RECORD
def test_record_keeps_its_parasitics(tmp_path):
    record = parasitics.with_parasitics(design.load(RECORD), {"out1": 39.21, "mid": 21.6})
    record.save(tmp_path / "record.toml")
    text = (tmp_path / "record.toml").read_text()
    assert design.PARASITICS_HEADER in text
    again = design.load(tmp_path / "record.toml")
    assert again == record and again.parasitics == (("out1", 39.21), ("mid", 21.6))


@pytest.mark.parametrize("table, words", [("inp = 3", "unknown nets"), ("out = -1", "at least 0 fF"),
                                          ('out = "big"', "at least 0 fF")])
def test_bad_parasitics_table_is_refused(tmp_path, table, words):
    path = tmp_path / "record.toml"
    path.write_text(RECORD.read_text().split("\n[parasitics]")[0] + f"\n[parasitics]\n{table}\n")
    with pytest.raises(design.DesignError, match=words):
        design.load(path)


def test_wiring_goes_into_the_direct_netlist_only():
    record = design.load(RECORD)
    direct = netlist.subcircuit(record)
    schematic = netlist.circuit(record).spice()
    assert "CPAR_" not in schematic
    added = [line for line in direct.splitlines() if line.startswith("CPAR_")]
    assert len(added) == len(record.parasitics) == len(design.PARASITIC_NETS)
    assert "\n".join(line for line in direct.splitlines() if not line.startswith("CPAR_")) + "\n" == schematic
    assert direct.rstrip().endswith(".ends miller_ota")
    assert netlist.subcircuit(replace(record, parasitics=())) == schematic


# COMMAND
def test_command_writes_only_the_parasitics(tmp_path, capsys):
    path = tmp_path / "record.toml"
    shutil.copy(RECORD, path)
    before = replace(design.load(path), parasitics=())
    assert parasitics.main([str(CASES / "small.spice"), "--design", str(path)]) == 0
    after = design.load(path)
    assert replace(after, parasitics=()) == before and after.note == before.note
    assert dict(after.parasitics)["out"] == 3.5


def test_failed_read_leaves_the_record(tmp_path, capsys):
    path = tmp_path / "record.toml"
    shutil.copy(RECORD, path)
    assert parasitics.main([str(CASES / "garbled.spice"), "--design", str(path)]) == 1
    assert "garbled.spice:8" in capsys.readouterr().err
    assert path.read_text() == RECORD.read_text()


# COMMITTED RECORD AGAINST A FRESH EXTRACTION
def test_record_holds_at_least_the_layouts_wiring(tmp_path):
    assert shutil.which("signoff"), "signoff is not on PATH"
    for built in ("build/gds/miller_ota.gds", "build/spice/miller_ota.spice"):
        assert (ROOT / built).is_file(), f"{built} is not built"
    result = subprocess.run(["signoff", "extract", str(CONFIG), "miller_ota", "--out", str(tmp_path / "log"),
                             "--to", str(tmp_path / "extracted")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-800:] + result.stderr[-800:]
    fresh = parasitics.read(tmp_path / "extracted" / "miller_ota.spice")
    record = dict(design.load(RECORD).parasitics)
    assert set(record) == set(design.PARASITIC_NETS)
    for net, total in fresh.items():
        assert record[net] >= total, f"{net}: record {record[net]} fF, layout {total:.3f} fF"
