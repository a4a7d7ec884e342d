"""Build every view of the test cells: Magic layout and GDS, xschem views, netlists."""
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from lacon import arguments
from lacon.blocks import miller_ota
from lacon.blocks.cells import DECK_WRITERS, PRIMITIVE_SYMBOLS, TEST_CELLS
from lacon.draw import xschem
from lacon.draw.magic import script
from lacon.kit import paths
from lacon.sizing import design, netlist

RECORD = Path("designs/miller_ota/design.toml")
DECK_WRITER = Path("benches/write_decks.py")


class BuildError(RuntimeError):
    pass


def magicrc():
    return paths.path("libs.tech", "magic", f"{paths.NAME}.magicrc")


def run_magic(tcl_path, log_path):
    if shutil.which("magic") is None:
        raise BuildError("magic is not on PATH")
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), str(tcl_path)],
                                    stdout=log, stderr=subprocess.STDOUT, timeout=600)
    except subprocess.TimeoutExpired:
        raise BuildError(f"magic still running on {tcl_path} after 600 s (see {log_path})") from None
    text = Path(log_path).read_text(errors="replace")
    # Magic exits 0 after most Tcl errors, so its log is read too.
    bad = [line for line in text.splitlines()
           if line.startswith(("Error", "can't", "invalid command")) or "Can't place" in line]
    if result.returncode != 0 or bad:
        raise BuildError(f"magic failed on {tcl_path}: {'; '.join(bad[:5])} (see {log_path})")


def build_layout(name, top, out):
    mag = out / "mag" / name
    if mag.exists():
        shutil.rmtree(mag)
    mag.mkdir(parents=True)
    (out / "gds").mkdir(parents=True, exist_ok=True)
    gds = (out / "gds" / f"{name}.gds").resolve()
    tcl = mag / f"{name}.tcl"
    tcl.write_text(script(top, gds, mag.resolve()))
    run_magic(tcl, mag / f"{name}.log")
    if not gds.is_file() or gds.stat().st_size == 0:
        raise BuildError(f"magic wrote no GDS for {name}")
    return gds


def build_netlist(name, schematic, out):
    """xschem views of the cell and everything below it, netlisted by xschem for LVS."""
    sch = xschem.write(schematic, out / "xschem")
    return xschem.netlist(sch, out / "spice" / f"{name}.spice")


def build_symbols(out):
    for circuit, netlisted in PRIMITIVE_SYMBOLS:
        xschem.write_symbol(circuit, out / "xschem", netlisted)


def build_opamp(out, record=None):
    """The op-amp's layout, xschem views, netlist and benches, all from the design record."""
    record = record or design.load(RECORD)
    build_layout(netlist.NAME, miller_ota.layout(record), out)
    build_netlist(netlist.NAME, netlist.circuit(record), out)
    try:
        result = subprocess.run([sys.executable, str(DECK_WRITER), str(RECORD), "--out", str(out / "benches")],
                                capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        raise BuildError(f"{DECK_WRITER} still running after 120 s") from None
    if result.returncode != 0:
        raise BuildError(f"{DECK_WRITER} failed: {result.stderr.strip()}")


def write_decks(names, out):
    """The benches of the built test cells that are written from the design record."""
    for writer in dict.fromkeys(DECK_WRITERS[name] for name in names if name in DECK_WRITERS):
        try:
            result = subprocess.run([sys.executable, writer, str(RECORD), "--out", str(out / "benches")],
                                    capture_output=True, text=True, timeout=120)
        except subprocess.TimeoutExpired:
            raise BuildError(f"{writer} still running after 120 s") from None
        if result.returncode != 0:
            raise BuildError(f"{writer} failed: {result.stderr.strip()}")


def ready(names):
    """Check the design record and the tools before any view is touched, and return the
    record, or None when the op-amp is not built."""
    record = design.load(RECORD) if netlist.NAME in names else None
    if record is not None or any(name in TEST_CELLS for name in names):
        if shutil.which("magic") is None:
            raise BuildError("magic is not on PATH")
        magicrc()
    if shutil.which("xschem") is None:
        raise BuildError("xschem is not on PATH")
    paths.path("libs.tech", "xschem", "xschemrc")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lacon build")
    parser.add_argument("cells", nargs="*", help="test cells (default: all)")
    parser.add_argument("--out", type=arguments.output_folder, default="build")
    args = parser.parse_args(argv)
    out = Path(args.out)
    names = args.cells or list(TEST_CELLS) + [netlist.NAME]
    unknown = [name for name in names if name != netlist.NAME and name not in TEST_CELLS]
    if unknown:
        parser.error(f"unknown cell {', '.join(unknown)}, expected {', '.join([*TEST_CELLS, netlist.NAME])}")

    try:
        record = ready(names)

        # a view left from an earlier build would pass the comparison with a stale committed one
        if not args.cells:
            shutil.rmtree(out / "xschem", ignore_errors=True)
        for name in names:
            if name == netlist.NAME:
                build_opamp(out, record)
                print(f"built {name}")
                continue
            top, schematic = TEST_CELLS[name]()
            build_layout(name, top, out)
            build_netlist(name, schematic, out)
            print(f"built {name}")
        write_decks(names, out)
        build_symbols(out)
    except (BuildError, xschem.XschemError, design.DesignError, paths.KitError, miller_ota.FloorplanError) as error:
        print(f"lacon build: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"lacon build: cannot write below {out}: {error}", file=sys.stderr)
        return 1
    return 0
