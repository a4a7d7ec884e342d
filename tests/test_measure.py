import math
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from lacon.sizing import design as records
from lacon.sizing import measure

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "tests" / "cases" / "design" / "first_cut.toml"
CASES = ROOT / "tests" / "cases" / "measure"
WRITER = ROOT / "benches" / "write_decks.py"


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    folder = tmp_path_factory.mktemp("typical")
    return measure.measure(RECORD, "tt", 27, 1.2, run_dir=folder), folder


def deck_copy(tmp_path, old, new):
    text = measure.DECK.read_text()
    assert old in text
    path = tmp_path / "ac.sp"
    path.write_text(text.replace(old, new))
    return path


# DECK WRITER
def write(record, output):
    """Write every deck of the record beside `output`, and move the ac deck to `output`."""
    folder = Path(output).parent / f"{Path(output).stem}_decks"
    result = subprocess.run([sys.executable, str(WRITER), str(record), "--out", str(folder)],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    if result.returncode == 0:
        (folder / "ac.sp").rename(output)
    return result


def test_committed_deck_is_current(tmp_path):
    line = measure.DECK.read_text().splitlines()[1]
    named = re.match(r"\* written by benches/write_decks.py from (\S+),", line)
    assert named, line
    result = write(ROOT / named.group(1), tmp_path / "ac.sp")
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "ac.sp").read_text() == measure.DECK.read_text()


def test_reference_current_follows_the_record(tmp_path):
    record = tmp_path / "record.toml"
    record.write_text(RECORD.read_text().replace("ib_ua = 1\n", "ib_ua = 2.5\n"))
    assert write(RECORD, tmp_path / "first.sp").returncode == 0
    assert write(record, tmp_path / "second.sp").returncode == 0
    first = (tmp_path / "first.sp").read_text().splitlines()
    second = (tmp_path / "second.sp").read_text().splitlines()
    changed = [(a, b) for a, b in zip(first, second) if a != b]
    assert len(first) == len(second)
    assert [b for a, b in changed if a.startswith("iref")] == ["iref vdd ib 2.5u"]
    assert [a for a, b in changed if a.startswith("iref")] == ["iref vdd ib 1u"]
    assert len(changed) == 2 and str(record) in second[1]


def test_writer_refuses_a_garbled_record(tmp_path):
    record = tmp_path / "record.toml"
    record.write_text(RECORD.read_text().replace("ib_ua = 1\n", "ib_ua = \"one\"\n"))
    result = write(record, tmp_path / "ac.sp")
    assert result.returncode != 0
    assert not (tmp_path / "ac.sp").exists()


# MODELS
def includes(corner, res_cap=None):
    return [line.split()[1] for line in measure.models(corner, res_cap) if line.startswith(".include")]


def test_nominal_models_are_the_kit_section():
    names = [Path(p).name for p in includes("ss")]
    assert names[:3] == ["parameters_fet_ss.spice", "parameters_res_nom.spice", "parameters_cap_nom.spice"]
    assert names[-2:] == ["res_typical__cap_typical.spice", "res_typical__cap_typical__lin.spice"]
    assert all(Path(p).is_absolute() and Path(p).is_file() for p in includes("ss"))


@pytest.mark.parametrize("res_cap", ["low", "high"])
def test_res_cap_changes_the_models(res_cap):
    nominal, changed = includes("fs"), includes("fs", res_cap)
    names = [Path(p).name for p in changed]
    assert f"parameters_res_{res_cap}.spice" in names and f"parameters_cap_{res_cap}.spice" in names
    assert f"res_{res_cap}__cap_{res_cap}.spice" in names and f"res_{res_cap}__cap_{res_cap}__lin.spice" in names
    assert not any("_nom" in name or "typical" in name for name in names)
    assert "parameters_fet_fs.spice" in names
    assert len([a for a, b in zip(nominal, changed) if a != b]) == 4


def test_res_cap_reaches_the_run_deck(tmp_path):
    folder = measure.write_run(records.load(RECORD), "tt", 125, 1.1, "high", tmp_path)
    text = (folder / "run.sp").read_text()
    assert "parameters_res_high.spice" in text and "res_high__cap_high__lin.spice" in text
    assert "_nom.spice" not in text and "typical" not in text
    assert ".temp 125\n.param vdd=1.1 cload=2e-12 vcm=0.7\n" in text


@pytest.mark.parametrize("corner, res_cap", [("zz", None), ("nokit", None), ("tt", "typical"), ("ll", None)])
def test_unknown_corner_raises(corner, res_cap):
    with pytest.raises(measure.MeasureError):
        measure.models(corner, res_cap)


def test_unknown_corner_raises_before_a_run(tmp_path):
    with pytest.raises(measure.MeasureError, match="zz"):
        measure.measure(RECORD, "zz", 27, 1.2, run_dir=tmp_path)
    assert not (tmp_path / "run.log").exists()


# DECK LINES
def test_run_deck_takes_the_reference_from_the_record():
    design = records.load(RECORD)
    lines = measure.deck_lines(replace(design, ib_ua=1.5))
    assert [line for line in lines if line.startswith("iref")] == ["iref vdd ib 1.5u"]
    assert not any(line.startswith("* miller_ota:") for line in lines)


def test_deck_without_reference_raises(tmp_path):
    with pytest.raises(measure.MeasureError, match="iref"):
        measure.deck_lines(records.load(RECORD), deck_copy(tmp_path, "iref vdd ib", "* iref vdd ib"))


# FIGURES
def test_figures_of_a_log():
    text = "gain_db             =  7.797661e+01\nidd_ua = 1.2e+01\n Reference value :  0.0\n"
    assert measure.figures(text, ["gain_db", "idd_ua"]) == {"gain_db": 77.97661, "idd_ua": 12.0}


@pytest.mark.parametrize("text", ["gain_db = 78\n", "gain_db = 78\nidd_ua = nan\n",
                                  "gain_db = 78\nidd_ua = 12\nidd_ua = 12\n", "gain_db = 78\nidd_ua = 1.2.3\n"])
def test_missing_or_bad_figure_raises(text):
    with pytest.raises(measure.MeasureError):
        measure.figures(text, ["gain_db", "idd_ua"])


@pytest.mark.parametrize("line", ["Error: measure  pm_deg  find(AT) : out of interval",
                                  " meas ac pm_deg find margin when gain=0 fall=1 failed!",
                                  "    Simulation interrupted due to error!"])
def test_ngspice_errors_are_seen(line):
    assert measure.ERROR.search(f"Note: fine\n{line}\nNote: fine\n")


# RUNS
def test_typical_figures_are_sane(typical):
    found, folder = typical
    assert list(found) == list(measure.FIGURES)
    assert 60 < found["gain_db"] < 100
    assert 0.5 < found["ugbw_mhz"] < 10
    assert 45 < found["pm_deg"] < 90
    assert abs(found["offset_mv"]) < 5
    assert 20 < found["sat_margin_mv"] < 400
    # M8 carries ib, and the 3-finger tail and the 8-finger sink mirror it
    assert found["idd_ua"] == pytest.approx((1 + 3 + 8) * records.load(RECORD).ib_ua, rel=0.03)
    assert measure.ERROR.search((folder / "run.log").read_text()) is None


def test_ac_figures_match_a_follower_loop(typical, tmp_path):
    """The same op-amp as a unity-gain follower with a voltage source injected
    between out and inn; gain, crossing and phase are read from its vectors here."""
    found, _ = typical
    folder = measure.write_run(records.load(RECORD), "tt", 27, 1.2, None, tmp_path,
                               deck=CASES / "loop_injection.sp")
    log = measure.run_ngspice(folder)
    printed = dict(re.findall(r"^(\S+) = (\S+)$", log, re.MULTILINE))

    data = np.loadtxt(folder / "loop.txt", skiprows=1)
    frequency, loop = data[:, 0], data[:, 1] + 1j * data[:, 2]
    decades, gain = np.log10(frequency), 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    below = np.nonzero((gain[:-1] >= 0) & (gain[1:] < 0))[0]
    assert len(below) == 1
    k = below[0]
    crossing = decades[k] + gain[k] * (decades[k + 1] - decades[k]) / (gain[k] - gain[k + 1])

    assert found["gain_db"] == pytest.approx(np.interp(0, decades, gain), abs=0.5)
    assert found["ugbw_mhz"] == pytest.approx(10 ** crossing / 1e6, rel=0.08)
    assert found["pm_deg"] == pytest.approx(180 + np.interp(crossing, decades[k:k + 2], phase[k:k + 2]), abs=3)
    assert found["offset_mv"] == pytest.approx((float(printed["v(out)"]) - float(printed["v(inp)"])) * 1000, abs=0.01)
    assert found["idd_ua"] == pytest.approx(-float(printed["i(vsupply)"]) * 1e6, rel=1e-4)


def test_garbled_deck_raises(tmp_path):
    deck = deck_copy(tmp_path, "cl out 0 {cload}", "cl out 0 {cload}\nqgarble out inn 0 nokit_npn")
    with pytest.raises(measure.MeasureError, match="ngspice failed"):
        measure.measure(RECORD, "tt", 27, 1.2, run_dir=tmp_path / "run", deck=deck)


def test_missing_figure_raises(tmp_path):
    deck = deck_copy(tmp_path, "meas ac pm_deg find margin when gain=0 fall=1\n", "")
    with pytest.raises(measure.MeasureError, match="no figure pm_deg"):
        measure.measure(RECORD, "tt", 27, 1.2, run_dir=tmp_path / "run", deck=deck)


def test_failing_post_script_raises(typical, tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(typical[1], folder)
    with pytest.raises(measure.MeasureError, match="exit 3"):
        measure.run_post(folder, "tt", 27, 1.2, post=(sys.executable, "-c", "import sys; sys.exit(3)"))
    (folder / "oppoint.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no oppoint.txt"):
        measure.run_post(folder, "tt", 27, 1.2)


def test_post_script_reads_the_run_folder(typical):
    out = measure.run_post(typical[1], "tt", 27, 1.2)
    assert measure.figures(out, ["sat_margin_mv"]) == {"sat_margin_mv": typical[0]["sat_margin_mv"]}


@pytest.mark.parametrize("temp, vdd", [(math.nan, 1.2), (27, 0), ("27", 1.2), (27, True)])
def test_bad_conditions_raise(tmp_path, temp, vdd):
    with pytest.raises(measure.MeasureError):
        measure.measure(RECORD, "tt", temp, vdd, run_dir=tmp_path)


# COMMAND
@pytest.mark.parametrize("at", ["tt,27", "zz,27,1.2", "tt,27,1.2,typical", "tt,warm,1.2", "tt,27,-1.2",
                                "tt,27,1.2,low,extra"])
def test_bad_at_is_refused(at):
    with pytest.raises(SystemExit) as exit:
        measure.main([str(RECORD), "--at", at])
    assert exit.value.code == 2


def test_at_with_res_cap():
    assert measure.parse_at("ss,-40,1.1,low") == ("ss", -40.0, 1.1, "low")
    assert measure.parse_at("fs,125,1.1") == ("fs", 125.0, 1.1, None)


def test_command_prints_every_figure(monkeypatch, tmp_path, capsys):
    calls = []

    def fake(design, corner, temp, vdd, res_cap, run_dir):
        calls.append((corner, temp, vdd, res_cap))
        return {name: float(index) for index, name in enumerate(measure.FIGURES)}

    monkeypatch.setattr(measure, "measure", fake)
    assert measure.main([str(RECORD), "--at", "sf,-40,1.1,high", "--run-dir", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert calls == [("sf", -40.0, 1.1, "high")]
    assert re.findall(r"^(\w+) = (\S+)$", out, re.MULTILINE) == [
        (name, f"{index:g}") for index, name in enumerate(measure.FIGURES)]


def test_command_fails_on_a_missing_record(tmp_path, capsys):
    assert measure.main([str(tmp_path / "none.toml"), "--at", "tt,27,1.2", "--run-dir", str(tmp_path)]) == 1
    assert " = " not in capsys.readouterr().out


def test_command_notes_a_deck_written_for_another_reference(monkeypatch, tmp_path, capsys):
    written = measure.REFERENCE.search(measure.DECK.read_text()).group(2)
    other = float(written.rstrip("u")) + 1
    record = tmp_path / "record.toml"
    record.write_text(RECORD.read_text().replace("ib_ua = 1\n", f"ib_ua = {other:g}\n"))
    monkeypatch.setattr(measure, "measure", lambda *args: {name: 1.0 for name in measure.FIGURES})
    assert measure.main([str(record), "--at", "tt,27,1.2", "--run-dir", str(tmp_path)]) == 0
    note = f"* benches/ac.sp has iref {written}, this run took the record's {other:g}u"
    assert note in capsys.readouterr().out


# MISMATCH SAMPLES
def test_seed_draws_one_mismatch_sample(typical, tmp_path):
    design = records.load(RECORD)
    nominal = (measure.write_run(design, "tt", 27, 1.2, None, tmp_path / "nominal") / "run.sp").read_text()
    sampled = (measure.write_run(design, "tt", 27, 1.2, None, tmp_path / "sampled", seed=7) / "run.sp").read_text()
    assert ".param MC_MM_SWITCH=0\n" in nominal and ".option seed=1\n" in nominal
    assert ".param MC_MM_SWITCH=1\n" in sampled and ".option seed=7\n" in sampled
    assert "MC_MM_SWITCH=0" not in sampled
    assert [a for a, b in zip(nominal.splitlines(), sampled.splitlines()) if a != b][1:] == [
        ".param MC_MM_SWITCH=0", ".option seed=1"]

    for seed in (0, -1, True, "3", 2.0):
        with pytest.raises(measure.MeasureError, match="seed"):
            measure.measure(RECORD, "tt", 27, 1.2, run_dir=tmp_path / "bad", seed=seed)

    first = measure.measure(RECORD, "tt", 27, 1.2, run_dir=tmp_path / "one", seed=3)
    again = measure.measure(RECORD, "tt", 27, 1.2, run_dir=tmp_path / "two", seed=3)
    other = measure.measure(RECORD, "tt", 27, 1.2, run_dir=tmp_path / "three", seed=4)
    assert first == again
    assert first["offset_mv"] != other["offset_mv"]
    assert first["offset_mv"] != typical[0]["offset_mv"]
