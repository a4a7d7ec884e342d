import json

import pytest

from lacon import pelgrom


def report(cc, ic):
    return {"figures": {"spec.offset_sigma_cc": cc, "spec.offset_sigma_ic": ic}}


def write(tmp_path, data):
    path = tmp_path / "report.json"
    path.write_text(data if isinstance(data, str) else json.dumps(data))
    return str(path)


def test_estimate_of_the_test_pair():
    assert pelgrom.pair_sigma_mv("nfet_01v8_lvt", 5, 2, 4) == pytest.approx(1.221, abs=0.001)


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


@pytest.mark.parametrize("cc, ic", [(1.22, 2.5), (2.5, 1.22)])
def test_one_bad_row_fails_in_either_order(tmp_path, cc, ic):
    assert pelgrom.main([write(tmp_path, report(cc, ic))]) == 1


def test_good_report_passes(tmp_path, capsys):
    assert pelgrom.main([write(tmp_path, report(1.17, 1.08))]) == 0
    assert "Pelgrom 1.221 mV" in capsys.readouterr().out


def test_missing_row_fails(tmp_path):
    assert pelgrom.main([write(tmp_path, {"figures": {"spec.offset_sigma_cc": 1.2}})]) == 1


@pytest.mark.parametrize("text", ["", "{not json", '{"figures": 3}', '{"figures": {"spec.offset_sigma_cc": "x", "spec.offset_sigma_ic": 1}}'])
def test_garbled_report_fails(tmp_path, text):
    assert pelgrom.main([write(tmp_path, text)]) == 1


def test_zero_sigma_fails(tmp_path):
    assert pelgrom.main([write(tmp_path, report(0, 1.2))]) == 1


def test_missing_report_fails(tmp_path):
    assert pelgrom.main([str(tmp_path / "none.json")]) == 1
