import importlib.util
import json
import tomllib
from pathlib import Path

import pytest

pytest.importorskip("matplotlib")

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("write_datasheet", ROOT / "doc" / "write_datasheet.py")
writer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(writer)

HEADER = "row,where,value,unit,netlist\n"
HOT = "fs cload=2e-12 temp=125 vcm=0.7 vdd=1.1"
COLD = "tt cload=2e-12 temp=-40 vcm=0.7 vdd=1.2"
TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| DC open-loop gain | at least 60 | 61.1 | dB | fs cload=2e-12 temp=125 vcm=0.7 vdd=1.1 | 61.1 | 73.4 | met |
"""


def run_folder(folder, values=None, table=TABLE, report=None):
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps(report or {"verdict": "PASS", "checks": {}}))
    (folder / "spec" / "table.md").write_text(table)
    (folder / "spec" / "values.csv").write_text(
        HEADER + (values if values is not None else f"dc_gain,{COLD},73.4,dB,layout\ndc_gain,{HOT},61.1,dB,layout\n"))
    return folder


def rows_of(*lines):
    return [{"row": name, "where": where, "value": value} for name, where, value in lines]


# A MISSING OR GARBLED RUN
def test_a_missing_run_names_the_command(tmp_path):
    with pytest.raises(writer.DatasheetError, match="run `signoff run signoff/miller_ota.toml` first"):
        writer.read_run(tmp_path / "miller_ota")


def test_a_run_without_values_names_the_file(tmp_path):
    folder = run_folder(tmp_path / "miller_ota")
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(writer.DatasheetError, match="values.csv"):
        writer.read_run(folder)


def test_main_ends_in_one_line_for_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(writer, "RUN", tmp_path / "miller_ota")
    out = tmp_path / "doc"
    assert writer.main(["--out", str(out / "a.rst"), "--bode", str(out / "b.png"),
                        "--layout", str(out / "c.png")]) == 1
    error = capsys.readouterr().err.strip()
    assert error.startswith("write_datasheet: no ") and "Traceback" not in error
    assert len(error.splitlines()) == 1
    assert not out.exists()


def test_main_ends_in_one_line_for_garbled_values(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(writer, "RUN", run_folder(tmp_path / "miller_ota", values=f"dc_gain,{HOT},,dB,layout\n"))
    assert writer.main(["--out", str(tmp_path / "a.rst")]) == 1
    error = capsys.readouterr().err.strip()
    assert error == f"write_datasheet: {tmp_path}/miller_ota/spec/values.csv, line 2: '' is not a number"
    assert not (tmp_path / "a.rst").exists()


@pytest.mark.parametrize("values, says", [
    (f"dc_gain,{HOT},sixty,dB,layout\n", "line 2: 'sixty' is not a number"),
    (f"dc_gain,{HOT},nan,dB,layout\n", "line 2: nan is not a figure"),
    (f"dc_gain,{HOT},61.1,dB\n", "line 2: 4 fields, expected 5"),
    (f"dc_gain,{HOT},61.1,dB,schematic\n", "line 2: a run on the schematic, expected the layout"),
    ("", "holds no figures"),
])
def test_garbled_values_fail_with_the_line(tmp_path, values, says):
    folder = run_folder(tmp_path / "miller_ota", values=values)
    with pytest.raises(writer.DatasheetError, match=says):
        writer.read_run(folder)


def test_a_wrong_header_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(f"row,where,value\ndc_gain,{HOT},61.1\n")
    with pytest.raises(writer.DatasheetError, match="the header is"):
        writer.read_values(path, "layout")


def test_an_unreadable_report_fails(tmp_path):
    folder = run_folder(tmp_path / "miller_ota")
    (folder / "report.json").write_text("{")
    with pytest.raises(writer.DatasheetError, match="report.json"):
        writer.read_run(folder)


def test_a_table_without_rows_fails(tmp_path):
    folder = run_folder(tmp_path / "miller_ota", table="no table\n")
    with pytest.raises(writer.DatasheetError, match="table.md"):
        writer.read_run(folder)


def test_a_good_run_reads(tmp_path):
    run = writer.read_run(run_folder(tmp_path / "miller_ota"))
    assert run["report"]["verdict"] == "PASS"
    assert [row["value"] for row in run["values"]] == [73.4, 61.1]
    assert run["table"]["DC open-loop gain"]["status"] == "met"


# THE WORST CONDITION
@pytest.mark.parametrize("order", [1, -1])
def test_an_at_least_row_is_worst_at_its_least(order):
    values = rows_of(("dc_gain", COLD, 73.4), ("dc_gain", HOT, 61.1), ("ugbw", HOT, 0.1))[::order]
    assert writer.worst(values, "dc_gain", "min") == (61.1, HOT)


@pytest.mark.parametrize("order", [1, -1])
def test_an_at_most_row_is_worst_at_its_greatest(order):
    values = rows_of(("supply_current", COLD, 9.9), ("supply_current", HOT, 10.1), ("dc_gain", COLD, 99))[::order]
    assert writer.worst(values, "supply_current", "max") == (10.1, HOT)


def test_a_row_without_figures_fails():
    with pytest.raises(writer.DatasheetError, match="no figure of row ugbw"):
        writer.worst(rows_of(("dc_gain", HOT, 61.1)), "ugbw", "min")


def test_the_schematic_must_hold_the_condition():
    with pytest.raises(writer.DatasheetError, match="0 figures of row dc_gain"):
        writer.value_at(rows_of(("dc_gain", COLD, 73.4)), "dc_gain", HOT)


def test_every_row_of_the_limits_has_a_worse_side():
    rows = {row["name"]: row["worse"] for row in writer.read_rows()}
    assert rows["dc_gain"] == "min" and rows["supply_current"] == "max"
    assert rows["input_noise"] == "max" and rows["cmrr"] == "min" and rows["psrr"] == "min"


def test_a_new_row_without_a_limit_needs_a_side(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[spec]]\nname = "slew"\nabout = "Slew rate"\nfigure = "tran.slew"\n'
                    'unit = "V/us"\nstretch = true\n')
    with pytest.raises(writer.DatasheetError, match="row slew has no limit and no worse side"):
        writer.read_rows(path)


# TEXT
def test_conditions_read_short():
    assert writer.condition(HOT) == "fs, 125 C, 1.1 V"
    assert writer.condition("tt cload=2e-12 vcm=0.7, sigma of 40 samples") == "tt, sigma of 40 samples"
    assert writer.condition("the bounding box of miller_ota") == "the bounding box of miller_ota"


def test_a_condition_printed_with_a_float_is_the_same():
    assert writer.settled("tt cload=2e-12 temp=27.0 vcm=0.7 vdd=1.2") == writer.settled(writer.TYPICAL)


def test_reflow_keeps_literals_and_units_whole():
    text = "Title\n=====\n\n" + "word " * 12 + "``signoff sim a b c d`` at 27 C and " + "more " * 20
    out = writer.reflow(text, width=40)
    assert out.startswith("Title\n=====\n\n")
    assert "``signoff sim a b c d``" in out and "27 C" in out
    assert all(len(line) <= 40 for line in out.splitlines() if "``" not in line)


def test_the_copy_without_the_shunt_drops_only_the_spice_table(tmp_path):
    out = tmp_path / "no_rshunt.toml"
    writer.without_shunt(out=out)
    copy = tomllib.loads(out.read_text())
    config = tomllib.loads((ROOT / writer.CONFIG).read_text())
    assert "spice" in config and "spice" not in copy
    assert copy["name"] == "miller_ota_no_rshunt"
    assert {key: value for key, value in config.items() if key != "spice"} == \
        {key: value for key, value in copy.items() if key != "name"}
