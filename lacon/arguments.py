import argparse
import math
import os
from pathlib import Path


def read_input(path, what, error=ValueError):
    """The UTF-8 text of an input file. `error` names the file when it can't be read, is not
    UTF-8 or is empty."""
    try:
        text = Path(path).read_text(encoding="utf-8")
    except UnicodeDecodeError:
        raise error(f"{path}: the {what} is not UTF-8 text") from None
    except OSError as problem:
        raise error(f"cannot read {what} {path}: {problem.strerror or problem}") from None
    if not text.strip():
        raise error(f"{path}: the {what} is empty")
    return text


def positive_int(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"must be at least 1, not {value}")
    return value


def positive_number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"must be a finite number above 0, not {text}")
    return value


def _nearest_existing(path):
    for folder in (path, *path.parents):
        if folder.exists():
            return folder
    return Path(".")


def _check_output(text, want_folder):
    path = Path(text)
    if not text.strip():
        raise argparse.ArgumentTypeError("an empty path")
    if path.exists():
        if path.is_dir() != want_folder:
            raise argparse.ArgumentTypeError(f"{text} is a {'file' if want_folder else 'folder'}")
        if not os.access(path, os.W_OK):
            raise argparse.ArgumentTypeError(f"{text} is not writable")
        return text
    above = _nearest_existing(path.parent)
    if not above.is_dir():
        raise argparse.ArgumentTypeError(f"{text} lies below {above}, which is a file")
    if not os.access(above, os.W_OK | os.X_OK):
        raise argparse.ArgumentTypeError(f"{above} is not writable")
    return text


def output_file(text):
    """A file that can be written: no folder, and no file in the way of its folders."""
    return _check_output(text, want_folder=False)


def output_folder(text):
    return _check_output(text, want_folder=True)


def probe_file(path):
    """Make the folders of `path` and open it for writing without changing it, so that an
    expensive run fails at its start rather than when it writes. Raises OSError."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    if path.exists():
        with open(path, "ab"):
            pass
        return
    with open(path, "xb"):
        pass
    path.unlink()
