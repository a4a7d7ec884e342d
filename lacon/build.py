"""Build every view of the test cells: Magic layout and GDS, xschem views, netlists."""
import argparse
import shutil
import subprocess
import sys
from pathlib import Path

from lacon import design, kit, netlist, xschem
from lacon.cells import PRIMITIVE_SYMBOLS, TEST_CELLS
from lacon.magic import script

RECORD = Path("designs/miller_ota/design.toml")
DECK_WRITER = Path("benches/write_decks.py")


def run_magic(tcl_path, log_path):
    if shutil.which("magic") is None:
        raise RuntimeError("magic is not on PATH")
    with open(log_path, "w") as log:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(kit.path("libs.tech", "magic", f"{kit.NAME}.magicrc")), str(tcl_path)],
                                stdout=log, stderr=subprocess.STDOUT, timeout=600)
    text = Path(log_path).read_text()
    # Magic exits 0 after most Tcl errors, so its log is read too.
    bad = [line for line in text.splitlines()
           if line.startswith(("Error", "can't", "invalid command")) or "Can't place" in line]
    if result.returncode != 0 or bad:
        raise RuntimeError(f"magic failed on {tcl_path}: {'; '.join(bad[:5])} (see {log_path})")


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
        raise RuntimeError(f"magic wrote no GDS for {name}")
    return gds


def build_netlist(name, schematic, out):
    """xschem views of the cell and everything below it, netlisted by xschem for LVS."""
    sch = xschem.write(schematic, out / "xschem")
    return xschem.netlist(sch, out / "spice" / f"{name}.spice")


def build_symbols(out):
    for circuit, netlisted in PRIMITIVE_SYMBOLS:
        xschem.write_symbol(circuit, out / "xschem", netlisted)


def build_opamp(out):
    """The op-amp's xschem views and netlist, and its benches, all from the design record."""
    record = design.load(RECORD)
    build_netlist(netlist.NAME, netlist.circuit(record), out)
    result = subprocess.run([sys.executable, str(DECK_WRITER), str(RECORD), "--out", str(out / "benches")],
                            capture_output=True, text=True, timeout=120)
    if result.returncode != 0:
        raise RuntimeError(f"{DECK_WRITER} failed: {result.stderr.strip()}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lacon build")
    parser.add_argument("cells", nargs="*", help="test cells (default: all)")
    parser.add_argument("--out", default="build")
    args = parser.parse_args(argv)
    out = Path(args.out)
    names = args.cells or list(TEST_CELLS) + [netlist.NAME]

    # a view left from an earlier build would pass the comparison with a stale committed one
    if not args.cells:
        shutil.rmtree(out / "xschem", ignore_errors=True)
    for name in names:
        if name == netlist.NAME:
            build_opamp(out)
            print(f"built {name} (schematic and benches; no layout yet)")
            continue
        if name not in TEST_CELLS:
            print(f"unknown cell {name}", file=sys.stderr)
            return 2
        top, schematic = TEST_CELLS[name]()
        build_layout(name, top, out)
        build_netlist(name, schematic, out)
        print(f"built {name}")
    build_symbols(out)
    return 0
