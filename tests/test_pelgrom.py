import copy
import json
import math
from pathlib import Path

import pytest

from lacon.checks import pelgrom
from lacon.kit import points

CASES = Path(__file__).parent / "cases" / "pelgrom"
GOOD = json.loads((CASES / "report.json").read_text())


def report(cc, ic, verdict="PASS"):
    data = copy.deepcopy(GOOD)
    data["verdict"] = verdict
    data["figures"]["spec.offset_sigma_cc"] = cc
    data["figures"]["spec.offset_sigma_ic"] = ic
    return data


def write(tmp_path, data):
    path = tmp_path / "report.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return str(path)


def run(capsys, path):
    code = pelgrom.main([str(path)])
    out = capsys.readouterr()
    return code, out.out, out.err


# ---------------------------------------------------------------- the estimate

def test_estimate_of_the_test_pair():
    # 5.456 mV um of the combined models, two sides of 4 x 5 x 2 um2
    assert pelgrom.pair_sigma_mv("nfet_01v8_lvt", 5, 2, 4) == pytest.approx(1.220, abs=0.001)
    assert pelgrom.pair_sigma_mv("nfet_01v8_lvt", 5, 2, 4) == pytest.approx(
        points.avt_sim_mv_um("nfet_01v8_lvt") * math.sqrt(2 / 40))


def test_estimate_of_the_pmos_pair():
    assert pelgrom.pair_sigma_mv("pfet_01v8_lvt", 3, 1, 4) == pytest.approx(10.89 * math.sqrt(2 / 12))
    per_bin = points.avt_bin_mv_um("pfet_01v8_lvt", 3, 1)
    assert pelgrom.pair_sigma_mv("pfet_01v8_lvt", 3, 1, 4, per_bin) == pytest.approx(13.89 * math.sqrt(2 / 12))


def test_estimate_scales_with_area():
    # halving W and L doubles the sigma
    assert pelgrom.pair_sigma_mv("nfet_01v8_lvt", 2.5, 1, 4) == pytest.approx(
        2 * pelgrom.pair_sigma_mv("nfet_01v8_lvt", 5, 2, 4))


def test_unknown_model_fails():
    with pytest.raises(KeyError):
        pelgrom.pair_sigma_mv("nokit_nfet", 5, 2, 4)


@pytest.mark.parametrize("ratio, ok", [(1.39, True), (1.41, False), (1 / 1.39, True), (1 / 1.41, False)])
def test_factor_edges(ratio, ok):
    assert pelgrom.agrees(ratio * 1.221, 1.221) is ok


def test_factor_of_two_is_caught_either_way():
    assert not pelgrom.agrees(2.44, 1.22)
    assert not pelgrom.agrees(0.61, 1.22)


@pytest.mark.parametrize("estimate, ok", [(1.30, True), (0.80, False)])
def test_sampled_against_estimate(estimate, ok):
    assert pelgrom.agrees(1.61, estimate) is ok


# ---------------------------------------------------------------- reports

def test_good_report_passes(capsys):
    code, out, _ = run(capsys, CASES / "report.json")
    assert code == 0
    assert "offset_sigma_cc (lacon_pair_cc): sampled 1.170 mV, Pelgrom 1.220 mV" in out
    assert "per-bin coefficient gives 1.220 mV" in out
    assert "offset_sigma_pmos (lacon_pair_pmos): not in the report" in out


@pytest.mark.parametrize("cc, ic", [(1.22, 2.5), (2.5, 1.22)])
def test_one_bad_row_fails_in_either_order(tmp_path, cc, ic):
    assert pelgrom.main([write(tmp_path, report(cc, ic))]) == 1


def test_open_verdict_is_compared(tmp_path):
    assert pelgrom.main([write(tmp_path, report(1.17, 1.08, "OPEN"))]) == 0
    assert pelgrom.main([write(tmp_path, report(1.17, 2.5, "OPEN"))]) == 1


@pytest.mark.parametrize("verdict", ["FAIL", "PARTIAL", "ERROR", "pass", "", None, 1, True])
def test_other_verdict_fails(tmp_path, capsys, verdict):
    code, _, err = run(capsys, write(tmp_path, report(1.17, 1.08, verdict)))
    assert code == 1 and "verdict" in err


def test_failed_run_case_fails(capsys):
    code, out, err = run(capsys, CASES / "verdict_fail.json")
    assert code == 1 and "report verdict is 'FAIL'" in err and out == ""


def test_missing_verdict_fails(tmp_path, capsys):
    data = report(1.17, 1.08)
    del data["verdict"]
    code, _, err = run(capsys, write(tmp_path, data))
    assert code == 1 and "verdict is None" in err


@pytest.mark.parametrize("name, key", [("figure_string.json", "offset_sigma_cc"), ("figure_true.json", "offset_sigma_ic")])
def test_figure_that_is_no_number_fails(capsys, name, key):
    code, out, _ = run(capsys, CASES / name)
    assert code == 1 and f"{key} (lacon_pair_" in out and "is not a number" in out


@pytest.mark.parametrize("value", ["1.17", True, False, None, [1.17], {"value": 1.17}])
def test_only_a_json_number_is_a_figure(tmp_path, value):
    assert pelgrom.main([write(tmp_path, report(value, 1.08))]) == 1
    assert pelgrom.main([write(tmp_path, report(1.17, value))]) == 1


@pytest.mark.parametrize("text", ["NaN", "Infinity", "-Infinity"])
def test_non_finite_figure_fails(tmp_path, text):
    data = json.dumps(report(1.17, 1.08)).replace("1.17,", f"{text},", 1)
    assert text in data
    assert pelgrom.main([write(tmp_path, data)]) == 1


def test_integer_figure_is_a_number(tmp_path):
    assert pelgrom.main([write(tmp_path, report(1, 1.08))]) == 0


def test_unknown_row_fails(capsys):
    code, out, _ = run(capsys, CASES / "unknown_row.json")
    assert code == 1 and "offset_sigma_small: FAIL, not compared: no pair is known for this row" in out
    assert "offset_sigma_cc (lacon_pair_cc): sampled 1.170 mV" in out


def test_unknown_row_named_by_spec_items_only_fails(tmp_path, capsys):
    data = report(1.17, 1.08)
    data["checks"]["spec"]["items"].append({"name": "offset_sigma_small", "status": "fail", "text": ""})
    code, out, _ = run(capsys, write(tmp_path, data))
    assert code == 1 and "offset_sigma_small: FAIL, not compared" in out


def test_unknown_row_named_by_figure_only_fails(tmp_path, capsys):
    data = report(1.17, 1.08)
    data["figures"]["spec.offset_sigma_nokit"] = 1.2
    code, out, _ = run(capsys, write(tmp_path, data))
    assert code == 1 and "offset_sigma_nokit: FAIL, not compared" in out


def test_known_row_missing_passes(tmp_path, capsys):
    data = report(1.17, 1.08)
    del data["figures"]["spec.offset_sigma_ic"]
    data["checks"]["spec"]["items"] = [item for item in data["checks"]["spec"]["items"]
                                       if item["name"] != "offset_sigma_ic"]
    code, out, _ = run(capsys, write(tmp_path, data))
    assert code == 0 and "offset_sigma_ic (lacon_pair_ic): not in the report" in out


def test_row_without_its_figure_fails(tmp_path, capsys):
    data = report(1.17, 1.08)
    del data["figures"]["spec.offset_sigma_ic"]
    code, out, _ = run(capsys, write(tmp_path, data))
    assert code == 1 and "offset_sigma_ic (lacon_pair_ic): FAIL, no figure" in out


def test_pmos_row_is_compared_with_the_simulation_estimate(capsys):
    # 3.95 mV is 0.89 of the 4.45 mV from 10.89 mV um, and 0.70 of the 5.67 mV from the per-bin 13.89
    code, out, _ = run(capsys, CASES / "pmos_row.json")
    assert code == 0
    assert ("offset_sigma_pmos (lacon_pair_pmos): sampled 3.950 mV, Pelgrom 4.446 mV, ratio 0.89, ok "
            "(per-bin coefficient gives 5.671 mV)") in out
    assert not pelgrom.agrees(3.95, 5.671)


def test_pmos_row_outside_the_factor_fails(tmp_path):
    data = json.loads((CASES / "pmos_row.json").read_text())
    data["figures"]["spec.offset_sigma_pmos"] = 4.446 * 1.41
    assert pelgrom.main([write(tmp_path, data)]) == 1
    data["figures"]["spec.offset_sigma_pmos"] = 4.446 * 1.39
    assert pelgrom.main([write(tmp_path, data)]) == 0


def test_every_row_of_the_mapping_builds():
    for row, (cell, pair) in pelgrom.rows().items():
        assert row.startswith(pelgrom.ROW_PREFIX) and cell.startswith("lacon_pair_")
        assert points.is_binned(pair.model, pair.w, pair.l)


def test_report_without_offset_rows_fails(tmp_path, capsys):
    data = report(1.17, 1.08)
    data["figures"] = {"spec.gm_cc": 83.9}
    data["checks"]["spec"]["items"] = [{"name": "gm_cc", "status": "pass", "text": ""}]
    code, _, err = run(capsys, write(tmp_path, data))
    assert code == 1 and "no offset-sigma row" in err


@pytest.mark.parametrize("name, kind", [("top_list.json", "an array"), ("top_null.json", "null")])
def test_top_level_that_is_no_object_fails(capsys, name, kind):
    code, out, err = run(capsys, CASES / name)
    assert code == 1 and f"report is {kind}, not an object" in err and "Traceback" not in err + out


@pytest.mark.parametrize("text", ['"report"', "3", "true"])
def test_other_top_level_values_fail(tmp_path, capsys, text):
    code, _, err = run(capsys, write(tmp_path, text))
    assert code == 1 and "not an object" in err


@pytest.mark.parametrize("change", [
    lambda data: data.pop("figures"),
    lambda data: data.update(figures=[1.17]),
    lambda data: data.pop("checks"),
    lambda data: data["checks"].pop("spec"),
    lambda data: data["checks"]["spec"].pop("items"),
    lambda data: data["checks"]["spec"].update(items={"name": "offset_sigma_cc"}),
    lambda data: data["checks"]["spec"]["items"].append("offset_sigma_cc"),
    lambda data: data["checks"]["spec"]["items"].append({"status": "pass"}),
])
def test_missing_or_garbled_section_fails(tmp_path, capsys, change):
    data = report(1.17, 1.08)
    change(data)
    code, _, err = run(capsys, write(tmp_path, data))
    assert code == 1 and err.startswith("lacon check pelgrom: report")


@pytest.mark.parametrize("text", ["", "{not json", '{"figures": 3}', "\xff\xfe"])
def test_garbled_report_fails(tmp_path, text):
    assert pelgrom.main([write(tmp_path, text)]) == 1


def test_zero_sigma_fails(tmp_path):
    assert pelgrom.main([write(tmp_path, report(0, 1.2))]) == 1
    assert pelgrom.main([write(tmp_path, report(-1.2, 1.2))]) == 1


def test_missing_report_fails(tmp_path):
    assert pelgrom.main([str(tmp_path / "none.json")]) == 1


def test_missing_kit_fails_with_a_message(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, _, err = run(capsys, CASES / "report.json")
    assert code == 1 and "PDK_ROOT" in err
