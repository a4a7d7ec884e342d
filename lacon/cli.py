import argparse
import importlib
import math
import os
import sys
from pathlib import Path

USAGE = ("usage: lacon check bins [--least-l UM] NETLIST... | lacon check rings GDS | lacon check pelgrom REPORT\n"
         "       lacon build [CELL...] | lacon tables | lacon hand | lacon netlist DESIGN\n"
         "       lacon measure DESIGN --at CORNER,TEMP,VDD[,RES_CAP] | lacon corners DESIGN\n"
         "       lacon search --budget N --seed S [--random]")

# each names the module of lacon that runs it
CHECKS = ("bins", "rings", "pelgrom")
COMMANDS = ("build", "tables", "hand", "netlist", "measure", "corners", "search")


# ARGUMENT TYPES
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


# COMMAND
def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    if argv[:1] == ["check"] and len(argv) > 1 and argv[1] in CHECKS:
        name, rest = f"check {argv[1]}", argv[2:]
        module = f"lacon.{argv[1]}"
    elif argv and argv[0] in COMMANDS:
        name, rest, module = argv[0], argv[1:], f"lacon.{argv[0]}"
    else:
        print(USAGE, file=sys.stderr)
        return 2

    # A last resort only: every command names its own files in its own messages.
    from lacon.kit import KitError
    try:
        return importlib.import_module(module).main(rest)
    except KitError as error:
        print(f"lacon {name}: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"lacon {name}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
