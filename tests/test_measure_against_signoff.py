import re
import shutil
import subprocess
from pathlib import Path

import pytest

from lacon import measure

ROOT = Path(__file__).resolve().parents[1]
RECORD = ROOT / "designs" / "miller_ota" / "design.toml"
CONFIG = "signoff/miller_ota.toml"

# figure: (tolerance, relative)
TOLERANCE = {"gain_db": (0.1, False), "ugbw_mhz": (0.01, True), "pm_deg": (0.5, False),
             "idd_ua": (0.01, True), "offset_mv": (0.05, False)}


def signoff_figures(corner, temp, vdd):
    """The ac bench's figures as `signoff sim` prints them for the schematic at one condition."""
    assert shutil.which("signoff"), "signoff is not on PATH"
    assert (ROOT / "build" / "spice" / "miller_ota.spice").is_file(), "run `python3 -m lacon build` first"
    run = subprocess.run(["signoff", "sim", CONFIG, "ac", "--schematic", "--corner", corner,
                          "--at", f"temp={temp}", "--at", f"vdd={vdd}", "--samples", "0"],
                         cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    lines = [l for l in run.stdout.splitlines() if l.startswith(f"ac {corner} ")]
    assert len(lines) == 1, run.stdout
    return {key: float(value) for key, value in re.findall(r"(\w+)=([-+0-9.eE]+)", lines[0].split(":", 1)[1])}


def agree(ours, theirs):
    missed = []
    for name, (tolerance, relative) in TOLERANCE.items():
        gap = abs(ours[name] - theirs[name])
        if gap > (tolerance * abs(theirs[name]) if relative else tolerance):
            missed.append((name, ours[name], theirs[name]))
    return missed


@pytest.mark.parametrize("corner, temp, vdd", [("tt", 27, 1.2), ("fs", 125, 1.1)])
def test_lacon_measure_agrees_with_signoff(corner, temp, vdd, tmp_path):
    ours = measure.measure(RECORD, corner, temp, vdd, run_dir=tmp_path / "run")
    assert agree(ours, signoff_figures(corner, temp, vdd)) == []


def test_agreement_catches_each_figure_just_past_its_tolerance():
    base = {"gain_db": 70.0, "ugbw_mhz": 1.5, "pm_deg": 65.0, "idd_ua": 11.0, "offset_mv": 0.1}
    assert agree(base, dict(base)) == []
    for name, (tolerance, relative) in TOLERANCE.items():
        step = tolerance * abs(base[name]) if relative else tolerance
        for sign in (1, -1):
            inside = dict(base, **{name: base[name] + sign * 0.9 * step})
            outside = dict(base, **{name: base[name] + sign * 1.1 * step})
            assert agree(inside, base) == [], (name, sign)
            assert [m[0] for m in agree(outside, base)] == [name], (name, sign)
