import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"
PATCHES = ["pair_gate_gap", "ring_deleted", "opamp_ring_deleted", "finger_off_bin", "cc_quarter", "rz_open"]


def dry_run(patch, tree):
    """Exit code and output of a dry run of `patch` on `tree`."""
    assert shutil.which("patch"), "GNU patch is not on PATH"
    # Exact context only and no questions, so a stale or already applied patch fails.
    result = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "--fuzz=0",
                             "-i", str(patch)], cwd=tree, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def first_line(patch):
    lines = Path(patch).read_text().splitlines()
    return lines[0] if lines else ""


# EVERY PLANTED BUG
@pytest.mark.parametrize("name", PATCHES)
def test_applies_to_the_tree(name):
    code, output = dry_run(FAULTS / f"{name}.patch", ROOT)
    assert code == 0, output


@pytest.mark.parametrize("name", PATCHES)
def test_says_it_is_deliberate(name):
    assert "deliberate test bug" in first_line(FAULTS / f"{name}.patch").lower()


def test_every_patch_is_listed():
    assert sorted(p.stem for p in FAULTS.glob("*.patch")) == sorted(PATCHES)


# THE TEST ITSELF
def test_stale_patch_is_caught(tmp_path):
    text = (FAULTS / "pair_gate_gap.patch").read_text()
    stale = text.replace('     placement: str = "cc"', '     placement: str = "ic"', 1)
    assert stale != text
    (tmp_path / "stale.patch").write_text(stale)
    code, _ = dry_run(tmp_path / "stale.patch", ROOT)
    assert code != 0


def test_applied_patch_is_caught(tmp_path):
    shutil.copytree(ROOT / "lacon", tmp_path / "lacon", ignore=shutil.ignore_patterns("__pycache__"))
    patch = FAULTS / "ring_deleted.patch"
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tmp_path,
                   check=True, capture_output=True, timeout=60)
    code, _ = dry_run(patch, tmp_path)
    assert code != 0


def test_missing_or_garbled_patch_fails(tmp_path):
    (tmp_path / "garbled.patch").write_text("Deliberate test bug\n@@ nothing here\n")
    assert dry_run(tmp_path / "garbled.patch", ROOT)[0] != 0
    assert dry_run(tmp_path / "missing.patch", ROOT)[0] != 0


def test_header_without_the_words_is_caught(tmp_path):
    path = tmp_path / "quiet.patch"
    path.write_text("The pair's gate gap, 5 nm tight.\nDeliberate test bug on the second line.\n")
    assert "deliberate test bug" not in first_line(path).lower()
    (tmp_path / "empty.patch").write_text("")
    assert first_line(tmp_path / "empty.patch") == ""
