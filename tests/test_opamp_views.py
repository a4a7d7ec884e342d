import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

import pytest

from lacon.draw import xschem
from lacon.sizing import design, netlist

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "miller_ota" / "design.toml"
WRITER = ROOT / "benches" / "write_decks.py"
DECKS = ("ac", "noise", "cmrr", "psrr")


def devices(text):
    """Multiset of (model, nets, sizes) of every element of the op-amp's subcircuit.

    Transistors keep their terminal order; a resistor's two ends and a capacitor's
    plates are compared as they are, since both writers take the kit's pin order."""
    found = Counter()
    inside = False
    for line in text.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith("*"):
            continue
        word = tokens[0].lower()
        if word == ".subckt":
            inside = tokens[1] == netlist.NAME
            continue
        if word == ".ends":
            inside = False
            continue
        if not inside or not word.startswith("x"):
            continue
        words = [t for t in tokens[1:] if "=" not in t]
        params = dict(t.lower().split("=", 1) for t in tokens[1:] if "=" in t)
        sizes = tuple(sorted((key, float(value)) for key, value in params.items() if key in ("w", "l")))
        found[(words[-1], tuple(words[:-1]), sizes)] += 1
    return found


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    folder = tmp_path_factory.mktemp("views")
    record = design.load(RECORD)
    sch = xschem.write(netlist.circuit(record), folder)
    drawn = xschem.netlist(sch, folder / "miller_ota.spice").read_text()
    return netlist.subcircuit(record), drawn


# SCHEMATIC AGAINST DIRECT NETLIST
def test_xschem_and_direct_netlists_hold_the_same_devices(both):
    direct, drawn = both
    assert devices(direct) == devices(drawn)
    assert sum(devices(direct).values()) > 40


def test_one_finger_moved_is_seen(both):
    direct, drawn = both
    line = next(l for l in drawn.splitlines() if l.startswith("XM4_1 "))
    moved = drawn.replace(line, re.sub(r"W=\S+", "W=3", line))
    assert moved != drawn
    assert devices(direct) != devices(moved)


def test_one_finger_missing_is_seen(both):
    direct, drawn = both
    line = next(l for l in drawn.splitlines() if l.startswith("XM7_1 "))
    assert devices(direct) != devices(drawn.replace(line + "\n", ""))


def test_one_net_swapped_is_seen(both):
    direct, drawn = both
    line = next(l for l in drawn.splitlines() if l.startswith("XCC1 "))
    assert devices(direct) != devices(drawn.replace(line, line.replace("mid out", "out mid")))


def test_committed_views_are_the_records(both, tmp_path):
    record = design.load(RECORD)
    xschem.write(netlist.circuit(record), tmp_path)
    for suffix in ("sch", "sym"):
        assert (tmp_path / f"miller_ota.{suffix}").read_text() == (ROOT / "xschem" / f"miller_ota.{suffix}").read_text()


# DECKS FROM THE RECORD
def write_decks(record, folder):
    return subprocess.run([sys.executable, str(WRITER), str(record), "--out", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_committed_decks_are_the_records(tmp_path):
    assert write_decks(RECORD, tmp_path).returncode == 0
    for name in DECKS:
        assert (tmp_path / f"{name}.sp").read_text() == (ROOT / "benches" / f"{name}.sp").read_text(), name


def test_every_deck_follows_the_reference_current(tmp_path):
    record = tmp_path / "record.toml"
    text = RECORD.read_text()
    assert re.search(r"(?m)^ib_ua = 1$", text)
    record.write_text(re.sub(r"(?m)^ib_ua = 1$", "ib_ua = 1.5", text))
    assert write_decks(RECORD, tmp_path / "first").returncode == 0
    assert write_decks(record, tmp_path / "second").returncode == 0
    for name in DECKS:
        first = (tmp_path / "first" / f"{name}.sp").read_text()
        second = (tmp_path / "second" / f"{name}.sp").read_text()
        assert "iref vdd ib 1u" in first and "iref vdd ib 1.5u" in second, name


def test_decks_of_a_garbled_record_are_not_written(tmp_path):
    record = tmp_path / "record.toml"
    record.write_text(RECORD.read_text().replace("ib_ua = 1", "ib_ua = one"))
    assert write_decks(record, tmp_path / "out").returncode != 0
    assert not (tmp_path / "out").exists() or not any((tmp_path / "out").iterdir())
