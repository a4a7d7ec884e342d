import math
import re
import shutil
import subprocess
from functools import lru_cache
from pathlib import Path

from lacon.draw.circuit import Circuit
from lacon.kit import paths

HEADER = "v {xschem version=3.4.7 file_version=1.2\n* written by lacon.xschem\n}\n"

# Brackets, colons and commas are bus syntax in xschem, and a leading # marks its own
# unnamed nets, so only plain names are passed through.
NAME = re.compile(r"[A-Za-z0-9_.$]+")

LOAD_ERROR = re.compile(r"skip record|skipping|missing fields|malformed|^error\b",
                        re.IGNORECASE | re.MULTILINE)

PIN_PITCH = 20
PIN_X = 100
BOX_X = 80
DEVICE_COLUMNS = 4
DEVICE_ORIGIN = (240, 0)
DEVICE_PITCH = (240, 160)
PORT_PITCH = 40


class XschemError(RuntimeError):
    pass


def _check_name(name, what):
    if not NAME.fullmatch(name):
        raise ValueError(f"{what} {name!r} is not a plain xschem name")


def _kit_dir():
    try:
        return paths.path("libs.tech", "xschem")
    except paths.KitError as error:
        raise XschemError(f"no xschem library: {error}") from error


@lru_cache(maxsize=None)
def _read_kit_pins(path):
    pins = {}
    for line in Path(path).read_text().splitlines():
        match = re.match(r"B 5 (\S+) (\S+) (\S+) (\S+) \{.*\bname=(\w+)", line)
        if match:
            x1, y1, x2, y2 = (float(v) for v in match.group(1, 2, 3, 4))
            pins[match.group(5).lower()] = ((x1 + x2) / 2, (y1 + y2) / 2)
    return pins


def _kit_pins(model, expected=("d", "g", "s", "b")):
    # Pin positions are taken from the kit symbol because the pfet symbols put D and S
    # on the opposite corners from the nfet ones.
    path = _kit_dir() / "sky130_fd_pr" / f"{model}.sym"
    if not path.is_file():
        raise XschemError(f"kit has no xschem symbol for {model}")
    pins = _read_kit_pins(str(path))
    if set(pins) != set(expected):
        raise XschemError(f"{path} does not have exactly the pins {' '.join(expected).upper()}")
    return pins


def _num(value):
    return f"{value + 0.0:.4f}".rstrip("0").rstrip(".")


# SUBCIRCUIT SYMBOL

def _symbol_pins(ports):
    left = math.ceil(len(ports) / 2)
    placed = []
    for index, port in enumerate(ports):
        if index < left:
            placed.append((port, -PIN_X, index * PIN_PITCH))
        else:
            placed.append((port, PIN_X, (index - left) * PIN_PITCH))
    return placed


def _symbol_box(ports):
    rows = max(math.ceil(len(ports) / 2), 1)
    return -BOX_X, -PIN_PITCH, BOX_X, rows * PIN_PITCH


def symbol(circuit: Circuit, netlisted=True) -> str:
    _check_name(circuit.name, "cell")
    for port in circuit.ports:
        _check_name(port, "port")
    if len(set(circuit.ports)) != len(circuit.ports):
        raise ValueError(f"{circuit.name} repeats a port")

    lines = [HEADER.rstrip("\n"), "G {}",
             "K {type=subcircuit"]
    if not netlisted:
        lines.append("spice_ignore=true")
    lines += [
             f'format="@name @pinlist {circuit.name}"',
             'template="name=X1"',
             "}", "V {}", "S {}", "E {}"]

    # outline
    x1, y1, x2, y2 = _symbol_box(circuit.ports)
    lines += [f"L 4 {x1} {y1} {x2} {y1} {{}}", f"L 4 {x2} {y1} {x2} {y2} {{}}",
              f"L 4 {x2} {y2} {x1} {y2} {{}}", f"L 4 {x1} {y2} {x1} {y1} {{}}"]

    # pins, in port order so that @pinlist follows the .subckt line
    for port, x, y in _symbol_pins(circuit.ports):
        edge = BOX_X if x > 0 else -BOX_X
        lines.append(f"L 4 {x} {y} {edge} {y} {{}}")
        lines.append(f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir=inout}}")
        inside = edge - 5 if x > 0 else edge + 5
        lines.append(f"T {{{port}}} {inside} {y - 6} 0 {1 if x > 0 else 0} 0.2 0.2 {{}}")

    # names
    lines.append(f"T {{@name}} {x1} {y1 - 25} 0 0 0.25 0.25 {{}}")
    lines.append(f"T {{@symname}} {x1} {y2 + 5} 0 0 0.25 0.25 {{}}")
    return "\n".join(lines) + "\n"


# SCHEMATIC

def _label(name, net, x, y, right):
    return f"C {{lab_pin.sym}} {_num(x)} {_num(y)} 0 {1 if right else 0} {{name={name} lab={net}}}"


def schematic(circuit: Circuit) -> str:
    _check_name(circuit.name, "cell")
    lines = [HEADER.rstrip("\n"), "G {}", "K {}", "V {}", "S {}", "E {}"]
    used = set()

    def claim(name):
        _check_name(name, "instance")
        # xschem renames a repeated instance name on load, which would go unnoticed in LVS
        if name.lower() in used:
            raise ValueError(f"{circuit.name} repeats the instance name {name}")
        used.add(name.lower())
        return name

    # ports
    for index, port in enumerate(circuit.ports):
        _check_name(port, "port")
        lines.append(f"C {{iopin.sym}} 0 {index * PORT_PITCH} 0 0 "
                     f"{{name={claim(f'pin_{port}')} lab={port}}}")

    # devices, one kit symbol per finger
    labels = 0
    for index, mos in enumerate(circuit.devices):
        pins = _kit_pins(mos.model)
        row, column = divmod(index, DEVICE_COLUMNS)
        x = DEVICE_ORIGIN[0] + column * DEVICE_PITCH[0]
        y = DEVICE_ORIGIN[1] + row * DEVICE_PITCH[1]
        lines.append(f"C {{sky130_fd_pr/{mos.model}.sym}} {x} {y} 0 0 "
                     f"{{name={claim(mos.name)} W={mos.w:g} L={mos.l:g} nf=1 mult=1 "
                     f"model={mos.model} spiceprefix=X}}")
        for terminal in "dgsb":
            net = getattr(mos, terminal)
            _check_name(net, "net")
            px, py = pins[terminal]
            labels += 1
            lines.append(_label(claim(f"lab{labels}"), net, x + px, y + py, px > 0))

    # kit passives, one symbol a unit, after the transistors
    for offset, passive in enumerate(circuit.passives):
        pins = _kit_pins(passive.model, tuple(pin.lower() for pin, _ in passive.pins))
        row, column = divmod(len(circuit.devices) + offset, DEVICE_COLUMNS)
        x = DEVICE_ORIGIN[0] + column * DEVICE_PITCH[0]
        y = DEVICE_ORIGIN[1] + row * DEVICE_PITCH[1]
        values = " ".join(f"{key}={value:g}" for key, value in passive.params)
        lines.append(f"C {{sky130_fd_pr/{passive.model}.sym}} {x} {y} 0 0 "
                     f"{{name={claim(passive.name)} {values} model={passive.model} spiceprefix=X}}")
        for pin, net in passive.pins:
            _check_name(net, "net")
            px, py = pins[pin.lower()]
            labels += 1
            lines.append(_label(claim(f"lab{labels}"), net, x + px, y + py, px > 0))

    # sub-circuit instances, one row below the devices
    rows = math.ceil((len(circuit.devices) + len(circuit.passives)) / DEVICE_COLUMNS)
    x = DEVICE_ORIGIN[0]
    for instance in circuit.instances:
        ports = instance.cell.ports
        missing = [port for port in ports if port not in instance.nets]
        if missing:
            raise ValueError(f"{instance.name} leaves {' '.join(missing)} unconnected")
        x1, y1, x2, y2 = _symbol_box(ports)
        x -= x1
        y = DEVICE_ORIGIN[1] + rows * DEVICE_PITCH[1] - y1 + 40
        lines.append(f"C {{{instance.cell.name}.sym}} {x} {y} 0 0 {{name={claim(instance.name)}}}")
        for port, px, py in _symbol_pins(ports):
            net = instance.nets[port]
            _check_name(net, "net")
            labels += 1
            lines.append(_label(claim(f"lab{labels}"), net, x + px, y + py, px > 0))
        x += x2 + DEVICE_PITCH[0]

    return "\n".join(lines) + "\n"


def _cells(circuit, found):
    known = found.get(circuit.name)
    if known is not None:
        if known != circuit:
            raise ValueError(f"two different cells are named {circuit.name}")
        return
    found[circuit.name] = circuit
    for instance in circuit.instances:
        _cells(instance.cell, found)


def write(circuit: Circuit, folder) -> Path:
    """Write <name>.sym and <name>.sch for the cell and every cell below it, and
    return the top schematic."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = {}
    _cells(circuit, cells)
    for cell in cells.values():
        (folder / f"{cell.name}.sym").write_text(symbol(cell))
        (folder / f"{cell.name}.sch").write_text(schematic(cell))
    return folder / f"{circuit.name}.sch"


def write_symbol(circuit: Circuit, folder, netlisted=True) -> Path:
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{circuit.name}.sym"
    path.write_text(symbol(circuit, netlisted))
    return path


# NETLIST

def check_netlist(text, path="netlist"):
    if not text.strip():
        raise XschemError(f"xschem wrote an empty netlist {path}")
    missing = [line for line in text.splitlines() if "IS MISSING" in line]
    if missing:
        raise XschemError(f"xschem could not find symbols: {'; '.join(missing)}")

    # every .subckt must hold at least one element, because xschem turns an unreadable
    # schematic into an empty .subckt and still exits 0
    blocks, current = [], None
    for line in text.splitlines():
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            current = [line.split()[1], 0]
            blocks.append(current)
        elif word == ".ends":
            current = None
        elif current is not None and word and word[0] not in "*.+":
            current[1] += 1
    if not blocks:
        raise XschemError(f"no .subckt in {path}")
    empty = [name for name, count in blocks if count == 0]
    if empty:
        raise XschemError(f"no elements in .subckt {' '.join(empty)} of {path}")


def netlist(sch_path, out_spice) -> Path:
    """Netlist a schematic with the kit xschemrc in LVS format (top cell as .subckt)."""
    sch_path = Path(sch_path).resolve()
    out_spice = Path(out_spice).resolve()
    out_spice.unlink(missing_ok=True)
    program = shutil.which("xschem")
    if program is None:
        raise XschemError("xschem is not on PATH")
    if not sch_path.is_file():
        raise XschemError(f"no schematic {sch_path}")
    rcfile = _kit_dir() / "xschemrc"
    if not rcfile.is_file():
        raise XschemError(f"no xschemrc in {rcfile.parent}")

    (Path.home() / ".xschem").mkdir(exist_ok=True)
    out_spice.parent.mkdir(parents=True, exist_ok=True)

    # Runs started within the same second clash on the undo files unless undo is kept in
    # memory. The kit xschemrc opens a listening TCP port (bespice) on every start, which
    # is switched off here. The schematic folder is added to the library path so that
    # generated symbols are found.
    tcl = ("set undo_type memory; set bespice_listen_port {}; set lvs_netlist 1; set spiceprefix 1; "
           f"append XSCHEM_LIBRARY_PATH : {{{sch_path.parent}}}")
    command = [program, "-n", "-s", "-q", "-x", "-r", "--rcfile", str(rcfile), "--tcl", tcl,
               "-o", str(out_spice.parent), "-N", out_spice.name, str(sch_path)]
    run = subprocess.run(command, cwd=sch_path.parent, stdin=subprocess.DEVNULL,
                         capture_output=True, text=True)
    output = (run.stdout + run.stderr).strip()
    if run.returncode != 0:
        raise XschemError(f"xschem exited {run.returncode} on {sch_path}: {output}")

    # A record xschem cannot read is dropped with a message and exit code 0, which would
    # leave a device out of the netlist.
    complaint = LOAD_ERROR.search(output)
    if complaint:
        raise XschemError(f"xschem could not read all of {sch_path} ({complaint.group(0)}): {output}")
    if not out_spice.is_file():
        raise XschemError(f"xschem wrote no netlist for {sch_path}: {output}")
    check_netlist(out_spice.read_text(), out_spice)
    return out_spice
