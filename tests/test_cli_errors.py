"""Bad inputs of every command end in one message that names the file or argument."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lacon import arguments, cli
from lacon.blocks import build
from lacon.checks import pelgrom
from lacon.sizing import corners, hand, measure, netlist, search, tables

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "cli"
RECORD = ROOT / "tests" / "cases" / "design" / "first_cut.toml"
NFET = "nfet_01v8_lvt"


def scouting_tables():
    return [tables.table_path(corner, temp, "") for corner, temp in
            dict.fromkeys((c.corner, c.temp) for c in hand.SCOUTING)]


def table_file(path, corner, temp, points, garbled=False):
    """A table file of the real layout on a three-value VGS axis, every figure 1, and with
    `garbled` every point cut to one VGS value."""
    vgs, vds, vsb = np.array([0.0, 0.6, 1.2]), np.array(tables.VDS_VALUES), np.array(tables.VSB_VALUES)
    content = {"format": np.array(tables.FORMAT), "corner": np.array(corner), "temp": np.array(float(temp)),
               "models": np.array([p[0] for p in points]), "w": np.array([p[1] for p in points], dtype=float),
               "l": np.array([p[2] for p in points], dtype=float), "quantities": np.array(tables.QUANTITIES),
               "rejected_models": np.array([], dtype=str), "rejected_w": np.array([], dtype=float),
               "rejected_l": np.array([], dtype=float), "rejected_reasons": np.array([], dtype=str),
               "vgs": vgs, "vds": vds, "vsb": vsb}
    for index in range(len(points)):
        shape = (len(tables.QUANTITIES), len(vsb), len(vds), 1 if garbled else len(vgs))
        content[f"point_{index}"] = np.ones(shape)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "wb") as handle:
        np.savez_compressed(handle, **content)
    return path


def one_line(text):
    lines = text.strip().splitlines()
    assert lines and "Traceback" not in text, text
    return lines[-1]


@pytest.fixture
def few_candidates(monkeypatch):
    """The hand pass over one option of each choice, so that even a pass that skips every
    candidate ends in a moment."""
    pair, load, cs_lengths, bias = hand.choices()
    monkeypatch.setattr(hand, "choices", lambda: (pair[:1], load[:1], cs_lengths[:1], bias[:1]))
    monkeypatch.chdir(ROOT)


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """An ngspice that leaves a mark and fails, so that a started table run is seen at once."""
    folder = tmp_path / "bin"
    folder.mkdir()
    mark = tmp_path / "ngspice_ran"
    (folder / "ngspice").write_text(f"#!/bin/sh\ntouch '{mark}'\nexit 3\n")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ.get('PATH', '/usr/bin:/bin')}")
    return mark


# HAND PASS ON MISSING, EMPTY OR CORRUPT TABLES
def test_hand_without_tables_names_the_missing_file(tmp_path, capsys, few_candidates):
    folder = tmp_path / "tables"
    folder.mkdir()
    assert hand.main(["--tables", str(folder), "--out", str(tmp_path / "hand.toml")]) == 1
    assert str(folder / "tt_27.npz") in one_line(capsys.readouterr().err)
    assert not (tmp_path / "hand.toml").exists()


def test_hand_without_a_table_folder_names_it(tmp_path, capsys, few_candidates):
    assert hand.main(["--tables", str(tmp_path / "none"), "--out", str(tmp_path / "hand.toml")]) == 1
    assert f"no table folder {tmp_path / 'none'}" in one_line(capsys.readouterr().err)


@pytest.mark.parametrize("case, words", [("empty.npz", "file is empty"), ("not_a_table.npz", "garbled")])
def test_hand_on_unreadable_tables_names_the_file(tmp_path, capsys, few_candidates, case, words):
    for name in scouting_tables():
        shutil.copy(CASES / case, tmp_path / name)
    assert hand.main(["--tables", str(tmp_path), "--out", str(tmp_path / "hand.toml")]) == 1
    line = one_line(capsys.readouterr().err)
    assert str(tmp_path / "tt_27.npz") in line and words in line


def test_hand_on_tables_of_a_few_points_names_the_file(tmp_path, capsys, few_candidates):
    for name in scouting_tables():
        corner, temp = name.stem.split("_")
        table_file(tmp_path / name, corner, float(temp.replace("m", "-")), [(NFET, 5.0, 4.0)])
    assert hand.main(["--tables", str(tmp_path), "--out", str(tmp_path / "hand.toml")]) == 1
    line = one_line(capsys.readouterr().err)
    assert str(tmp_path / "tt_27.npz") in line and "lacks" in line


def test_hand_stops_at_a_garbled_point_instead_of_skipping_it(tmp_path, few_candidates):
    points = tables.all_points()
    for name in scouting_tables():
        corner, temp = name.stem.split("_")
        table_file(tmp_path / name, corner, float(temp.replace("m", "-")), points, garbled=True)
    with pytest.raises(tables.TableFileError, match="garbled"):
        hand.hand_pass(tmp_path, log=lambda line: None)


@pytest.mark.parametrize("value", ["0", "-1", "nan", "inf", "one"])
def test_reference_current_is_refused_at_the_argument(tmp_path, capsys, few_candidates, value):
    with pytest.raises(SystemExit) as exit:
        hand.main(["--tables", str(tmp_path), "--out", str(tmp_path / "hand.toml"), "--ib-ua", value])
    assert exit.value.code == 2
    assert "--ib-ua" in one_line(capsys.readouterr().err)


# NOTHING COMMITTED OR EXPENSIVE OVERWRITTEN
def test_search_record_at_another_budget_leaves_the_committed_record(monkeypatch, capsys):
    calls = []
    monkeypatch.setattr(search, "record", lambda *args, **options: calls.append(options))
    with pytest.raises(SystemExit) as exit:
        search.main(["--budget", "5", "--record"])
    assert exit.value.code == 2 and calls == []
    assert "--record-out" in one_line(capsys.readouterr().err)


def test_search_record_at_its_own_budget_writes_the_committed_record(monkeypatch):
    calls = []
    monkeypatch.setattr(search, "record", lambda *args, **options: calls.append(options))
    monkeypatch.setattr(arguments, "probe_file", lambda path: None)
    assert search.main(["--budget", str(search.RECORD_BUDGET), "--record"]) == 0
    assert calls[0]["path"] == search.RECORD


def test_search_record_goes_to_an_explicit_file(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(search, "record", lambda *args, **options: calls.append(options))
    assert search.main(["--budget", "5", "--record", "--record-out", str(tmp_path / "record.rst")]) == 0
    assert Path(calls[0]["path"]) == tmp_path / "record.rst"
    assert not (tmp_path / "record.rst").exists()


@pytest.mark.parametrize("where", ["folder", "below a file"])
def test_bad_record_out_is_refused_before_the_first_search(tmp_path, monkeypatch, capsys, where):
    (tmp_path / "file").write_text("")
    path = tmp_path if where == "folder" else tmp_path / "file" / "record.rst"
    monkeypatch.setattr(search, "run", lambda *args, **options: pytest.fail("a search was started"))
    with pytest.raises(SystemExit) as exit:
        search.main(["--budget", "5", "--record", "--record-out", str(path)])
    assert exit.value.code == 2 and "--record-out" in one_line(capsys.readouterr().err)


def test_record_that_can_not_be_written_keeps_the_old_one(tmp_path, monkeypatch):
    old = tmp_path / "record.rst"
    text = search.merged(None, "Old", "Old\n---\n\nold record\n")
    old.write_text(text)
    (tmp_path / "record.rst.partial").mkdir()
    monkeypatch.setattr(search, "pool", lambda workers: _Pool())
    monkeypatch.setattr(search, "run", lambda *args, **options: _Finished())
    with pytest.raises(search.SearchError, match="cannot write the record"):
        search.record(5, 1, seeds=1, path=old, log=lambda line: None)
    assert old.read_text() == text


def test_record_over_a_file_that_is_not_a_record_fails_before_the_first_search(tmp_path, monkeypatch):
    old = tmp_path / "record.rst"
    old.write_text("old record\n")
    monkeypatch.setattr(search, "run", lambda *args, **options: pytest.fail("a search was started"))
    with pytest.raises(search.SearchError, match="not a search record"):
        search.record(5, 1, seeds=1, path=old, log=lambda line: None)
    assert old.read_text() == "old record\n"


class _Pool:
    def __enter__(self):
        return self

    def __exit__(self, *exc):
        return False


class _Finished:
    first_feasible, best_area, verification, chosen = 3, 4000.0, None, None

    class budget:
        used = 5


def full_table(folder):
    return table_file(tables.table_path("tt", 27, folder), "tt", 27, tables.all_points())


@pytest.mark.parametrize("narrower", [["--points", f"{NFET}:5:4"], ["--vds-values", "0.1,0.3"]])
def test_table_run_never_replaces_a_wider_table(tmp_path, capsys, fake_ngspice, narrower):
    before = full_table(tmp_path).read_bytes()
    code = tables.main(["--out", str(tmp_path), "--corners", "tt", "--temps", "27", "--workers", "1"] + narrower)
    assert code == 1 and not fake_ngspice.exists()
    assert tables.table_path("tt", 27, tmp_path).read_bytes() == before
    line = one_line(capsys.readouterr().err)
    assert str(tables.table_path("tt", 27, tmp_path)) in line and "kept" in line


def test_table_run_may_replace_a_table_that_it_covers(tmp_path, fake_ngspice):
    table_file(tables.table_path("tt", 27, tmp_path), "tt", 27, [(NFET, 5.0, 4.0)])
    tables.main(["--out", str(tmp_path), "--corners", "tt", "--temps", "27", "--workers", "1",
                 "--points", f"{NFET}:5:4,{NFET}:3:4"])
    assert fake_ngspice.exists()


def test_build_reads_the_record_before_clearing_a_view(tmp_path, monkeypatch, capsys):
    stale = tmp_path / "xschem" / "kept.sch"
    stale.parent.mkdir()
    stale.write_text("v {xschem version=3.4.5}\n")
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(build, "RECORD", CASES / "not_utf8.toml")
    monkeypatch.setattr(build, "build_layout", lambda *args: None)
    monkeypatch.setattr(build, "build_netlist", lambda *args: None)
    assert build.main(["--out", str(tmp_path)]) == 1
    assert stale.is_file()
    assert "not_utf8.toml" in one_line(capsys.readouterr().err)


# MESSAGES, NOT TRACEBACKS
def record_commands(record, tmp_path):
    return {
        "netlist": lambda: netlist.main([str(record)]),
        "measure": lambda: measure.main([str(record), "--at", "tt,27,1.2", "--run-dir", str(tmp_path / "run")]),
        "corners": lambda: corners.main([str(record), "--workers", "1"]),
        "search": lambda: search.main(["--budget", "1", "--start", str(record), "--cache",
                                       str(tmp_path / "cache.sqlite"), "--out", str(tmp_path / "out.toml")]),
    }


@pytest.mark.parametrize("command", ["netlist", "measure", "corners", "search"])
@pytest.mark.parametrize("case, words", [("not_utf8.toml", "not UTF-8"), ("empty.toml", "record is empty")])
def test_unreadable_design_record_is_named(tmp_path, monkeypatch, capsys, command, case, words):
    monkeypatch.chdir(ROOT)
    assert record_commands(CASES / case, tmp_path)[command]() == 1
    line = one_line(capsys.readouterr().err)
    assert str(CASES / case) in line and words in line


@pytest.mark.parametrize("argv, option", [
    (["netlist", str(RECORD), "-o", "{tmp}"], "--output"),
    (["netlist", str(RECORD), "-o", "{tmp}/file/out.spice"], "--output"),
    (["hand", "--tables", "{tmp}", "--out", "{tmp}"], "--out"),
    (["search", "--budget", "1", "--out", "{tmp}", "--cache", "{tmp}/cache.sqlite"], "--out"),
    (["search", "--budget", "1", "--out", "{tmp}/out.toml", "--cache", "{tmp}/file/cache.sqlite"], "--cache"),
    (["tables", "--out", "{tmp}/file", "--points", f"{NFET}:5:4"], "--out"),
    (["build", "--out", "{tmp}/file"], "--out"),
    (["measure", str(RECORD), "--at", "tt,27,1.2", "--run-dir", "{tmp}/file"], "--run-dir"),
])
def test_odd_output_path_is_refused_at_the_argument(tmp_path, monkeypatch, capsys, few_candidates, argv, option):
    (tmp_path / "file").write_text("")
    monkeypatch.setattr(search, "run", lambda *args, **options: pytest.fail("a search was started"))
    with pytest.raises(SystemExit) as exit:
        cli.main([arg.replace("{tmp}", str(tmp_path)) for arg in argv])
    assert exit.value.code == 2
    assert option in one_line(capsys.readouterr().err)


def test_folder_that_can_not_be_written_is_refused(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(arguments.os, "access", lambda path, mode: False)
    with pytest.raises(SystemExit):
        netlist.main([str(RECORD), "-o", str(tmp_path / "new" / "out.spice")])
    assert f"{tmp_path} is not writable" in one_line(capsys.readouterr().err)


def test_failed_write_is_named(tmp_path, monkeypatch, capsys):
    def refuse(self, *args, **options):
        raise PermissionError(13, "Permission denied", str(self))

    monkeypatch.setattr(Path, "write_text", refuse)
    assert netlist.main([str(RECORD), "-o", str(tmp_path / "out.spice")]) == 1
    line = one_line(capsys.readouterr().err)
    assert line == f"lacon netlist: cannot write {tmp_path / 'out.spice'}: Permission denied"


@pytest.mark.parametrize("argv", [
    ["tables", "--workers", "0", "--points", f"{NFET}:5:4", "--corners", "tt", "--temps", "27"],
    ["corners", str(RECORD), "--workers", "0"],
    ["search", "--budget", "1", "--workers", "0"],
])
def test_no_workers_is_refused_at_the_argument(tmp_path, monkeypatch, capsys, fake_ngspice, argv):
    monkeypatch.chdir(ROOT)
    with pytest.raises(SystemExit) as exit:
        cli.main(argv + (["--out", str(tmp_path / "tables")] if argv[0] == "tables" else []))
    assert exit.value.code == 2 and "--workers" in one_line(capsys.readouterr().err)
    assert not fake_ngspice.exists()


@pytest.mark.parametrize("case, words", [("empty.json", "report is empty"), ("garbled.json", "not JSON"),
                                         ("not_utf8.toml", "not UTF-8")])
def test_pelgrom_names_an_unreadable_report(capsys, case, words):
    assert pelgrom.main([str(CASES / case)]) == 1
    line = one_line(capsys.readouterr().err)
    assert str(CASES / case) in line and words in line


def test_empty_limits_say_so(tmp_path):
    with pytest.raises(hand.HandError, match="file is empty"):
        hand.limits(CASES / "empty.toml")
    with pytest.raises(corners.CornerError, match="file is empty"):
        corners.conditions(CASES / "empty.toml")


@pytest.mark.parametrize("at, words", [("tt,-55,1.2", "-40 to 125 C"), ("tt,150,1.2", "-40 to 125 C"),
                                       ("ff,27,2.5", "1.95 V"), ("ss,-40,1.96", "1.95 V")])
def test_measure_refuses_conditions_outside_the_models(monkeypatch, capsys, at, words):
    monkeypatch.setattr(measure, "measure", lambda *args, **options: pytest.fail("a run was started"))
    with pytest.raises(SystemExit) as exit:
        measure.main([str(RECORD), "--at", at])
    assert exit.value.code == 2 and words in one_line(capsys.readouterr().err)


def test_measure_accepts_the_ends_of_the_range():
    assert measure.parse_at("ss,-40,1.95")[1:3] == (-40.0, 1.95)
    assert measure.parse_at("ff,125,0.5")[1:3] == (125.0, 0.5)


def test_measure_function_refuses_a_temperature_outside_the_models(tmp_path):
    with pytest.raises(measure.MeasureError, match="-40 to 125 C"):
        measure.measure(RECORD, "tt", 150, 1.2, run_dir=tmp_path)


# MISSING KIT OR TOOLS, IN A CHANGED ENVIRONMENT
def lacon(argv, env):
    return subprocess.run([sys.executable, "-m", "lacon"] + argv, cwd=ROOT, env=env, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL, timeout=120)


@pytest.mark.parametrize("argv", [
    ["netlist", str(RECORD)],
    ["hand", "--tables", "{tmp}", "--out", "{tmp}/hand.toml"],
    ["build", "--out", "{tmp}/build"],
    ["measure", str(RECORD), "--at", "tt,27,1.2", "--run-dir", "{tmp}/run"],
    ["tables", "--out", "{tmp}/tables", "--points", f"{NFET}:5:4"],
    ["corners", str(RECORD)],
    ["search", "--budget", "1", "--cache", "{tmp}/cache.sqlite", "--out", "{tmp}/out.toml"],
    ["check", "pelgrom", str(ROOT / "tests" / "cases" / "pelgrom" / "report.json")],
], ids=lambda argv: argv[0] if argv[0] != "check" else "pelgrom")
def test_missing_pdk_root_gives_one_line(tmp_path, argv):
    env = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    done = lacon([arg.replace("{tmp}", str(tmp_path)) for arg in argv], env)
    assert done.returncode in (1, 2)
    assert done.stderr.strip().splitlines() == [done.stderr.strip()], done.stderr
    assert "PDK_ROOT" in done.stderr
    assert not (tmp_path / "build").exists()


def test_missing_magic_gives_one_line(tmp_path):
    stale = tmp_path / "build" / "xschem" / "kept.sch"
    stale.parent.mkdir(parents=True)
    stale.write_text("v {xschem version=3.4.5}\n")
    empty = tmp_path / "bin"
    empty.mkdir()
    done = lacon(["build", "--out", str(tmp_path / "build")], dict(os.environ, PATH=str(empty)))
    assert done.returncode == 1
    assert done.stderr.strip() == "lacon build: magic is not on PATH"
    assert stale.is_file()


# INPUT FILES
@pytest.mark.parametrize("content, words", [(None, "cannot read limits file"), (b"\xff\xfe[x]\n", "not UTF-8"),
                                            (b" \n", "limits file is empty")])
def test_unreadable_input_is_named_with_its_kind(tmp_path, content, words):
    path = tmp_path / "limits.toml"
    if content is not None:
        path.write_bytes(content)
    with pytest.raises(hand.HandError, match=words) as raised:
        arguments.read_input(path, "limits file", hand.HandError)
    assert str(path) in str(raised.value)


def test_readable_input_comes_back_whole(tmp_path):
    path = tmp_path / "record.toml"
    path.write_text("ib_ua = 1.0\n")
    assert arguments.read_input(path, "design record") == "ib_ua = 1.0\n"
