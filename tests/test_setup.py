import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
EXTERNALLY_MANAGED = Path("/usr/lib/python3.13/EXTERNALLY-MANAGED")
MANAGED_PYTHON = "/usr/bin/python3.13"


def _clone(tmp_path):
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)

    # the working tree as it is, committed or not, with moved and deleted files gone
    listed = subprocess.run(["git", "ls-files", "-c", "-o", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    present = {path for path in listed if (ROOT / path).is_file()}
    for path in subprocess.run(["git", "ls-files"], cwd=clone, capture_output=True, text=True,
                               check=True).stdout.split():
        if path not in present:
            (clone / path).unlink()
    for path in present:
        target = clone / path
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / path, target)
    return clone


def _environment(tmp_path, python_dir):
    home = tmp_path / "home"
    home.mkdir()
    env = {key: value for key, value in os.environ.items()
           if not key.startswith(("VIRTUAL_ENV", "PYTHON", "PIP_"))}
    env["HOME"] = str(home)
    env["PATH"] = f"{python_dir}:{env['PATH']}"
    return env


# SET-UP ON A PEP 668 PYTHON
# The system's Python refuses pip outside a virtual environment. The two commands of the
# README must still set the project up: `make build` here stands for `make` without its
# sign-off, which CI runs whole in its own clone.
@pytest.mark.setup
@pytest.mark.skipif(not (EXTERNALLY_MANAGED.is_file() and Path(MANAGED_PYTHON).is_file()),
                    reason="this machine has no externally managed Python 3.13")
def test_two_commands_on_an_externally_managed_python(tmp_path):
    refused = subprocess.run([MANAGED_PYTHON, "-m", "pip", "install", "--dry-run", "six"],
                             capture_output=True, text=True)
    assert refused.returncode != 0 and "externally-managed-environment" in refused.stderr

    clone = _clone(tmp_path)
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "python3").symlink_to(MANAGED_PYTHON)
    env = _environment(tmp_path, bin_dir)

    # make test first: it must make the environment and build the missing build/
    tested = subprocess.run(["make", "test", "PYTEST_ARGS=-m 'not setup' tests/test_bins.py"], cwd=clone, env=env,
                            capture_output=True, text=True, timeout=1200)
    assert tested.returncode == 0, tested.stdout[-3000:] + tested.stderr[-3000:]
    assert " passed" in tested.stdout
    assert (clone / "build/spice/miller_ota.spice").is_file()

    built = subprocess.run(["make", "build"], cwd=clone, env=env, capture_output=True, text=True, timeout=1200)
    assert built.returncode == 0, built.stdout[-3000:] + built.stderr[-3000:]
    version = subprocess.run([str(clone / ".venv/bin/python"), "-c", "import sys; print(sys.version_info[:2])"],
                             capture_output=True, text=True, check=True).stdout
    assert version.strip() == "(3, 13)"

    inside = subprocess.run([str(clone / ".venv/bin/python"), "-m", "lacon"], cwd=clone, env=env,
                            capture_output=True, text=True)
    assert inside.returncode == 2 and "usage: lacon" in inside.stderr


def test_readme_set_up_is_the_two_commands():
    text = (ROOT / "README.md").read_text()
    section = text[text.index("## Building and testing"):]
    block = section.split("```")[1]
    assert block.split() == ["make", "make", "test"]
    assert "pip install" not in text
