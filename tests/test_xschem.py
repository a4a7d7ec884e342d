"""lacon.draw.xschem against the installed xschem and the sky130A kit under $PDK_ROOT."""
import re
from collections import Counter

import pytest

from lacon.draw import xschem
from lacon.draw.circuit import Circuit, Instance, Mos

PORTS = ["inp", "inn", "outp", "outn", "tail", "vss"]


def nfet(name, d, g, s, b="vss"):
    return Mos(name, "nfet_01v8_lvt", d, g, s, b, 5, 2)


def pair_cells():
    pair = Circuit("lacon_pair", ["g1", "g2", "d1", "d2", "s", "b"], [
        nfet("MA1", "d2", "g1", "s", "b"), nfet("MA2", "d2", "g1", "s", "b"),
        nfet("MB1", "d1", "g2", "s", "b"), nfet("MB2", "d1", "g2", "s", "b"),
        nfet("MD1", "s", "b", "s", "b"),
    ])
    nets = dict(zip(pair.ports, ["inp", "inn", "outp", "outn", "tail", "vss"]))
    top = Circuit("lacon_pair_cc", PORTS, [nfet("MD2", "vss", "vss", "vss")],
                  [Instance("XPAIR", pair, nets)])
    return pair, top


# NETLIST PARSER

def parse(text):
    """Return {subckt: (ports, Counter of devices and instances)}; fail on any line not understood."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)

    cells, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            assert current is None, line
            current = words[1]
            cells[current] = (words[2:], Counter())
        elif keyword == ".ends":
            assert current is not None, line
            current = None
        elif keyword == ".end":
            assert current is None, line
        elif keyword.startswith("x") and current is not None:
            nodes = [w for w in words[1:] if "=" not in w]
            params = dict(w.split("=", 1) for w in words[1:] if "=" in w)
            master = nodes.pop()
            if master.startswith("sky130_fd_pr__"):
                assert len(nodes) == 4, line
                assert params.get("nf") == "1", line
                assert params.get("m", "1") == "1", line
                assert params.get("mult", "1") == "1", line
                key = ("mos", master, tuple(nodes), float(params["W"]), float(params["L"]))
            else:
                assert not params, line
                key = ("cell", master, tuple(nodes))
            cells[current][1][key] += 1
        else:
            raise AssertionError(f"unparsed line: {line}")
    assert current is None, "unterminated .subckt"
    return cells


def expected(*circuits):
    cells = {}
    for circuit in circuits:
        cells.update(parse(circuit.spice()))
    return cells


def netlisted(tmp_path, top):
    sch = xschem.write(top, tmp_path / "xschem")
    out = xschem.netlist(sch, tmp_path / "out" / f"{top.name}.spice")
    return out.read_text()


# NETLIST AGAINST Circuit.spice()

def test_pair_netlist_matches_circuit(tmp_path):
    pair, top = pair_cells()
    got = parse(netlisted(tmp_path, top))
    want = expected(top, pair)
    assert got == want
    assert sum(want["lacon_pair"][1].values()) == 5


def test_lvs_device_line(tmp_path):
    pair, top = pair_cells()
    text = netlisted(tmp_path, top)
    assert "XMA1 d2 g1 s b sky130_fd_pr__nfet_01v8_lvt L=2 W=5 nf=1 m=1" in text
    assert re.search(r"^\.subckt lacon_pair_cc inp inn outp outn tail vss$", text, re.M)


def test_pfet_drain_and_source_follow_kit_symbol(tmp_path):
    cell = Circuit("lacon_pload", ["out", "in", "vdd"], [
        Mos("MP1", "pfet_01v8_lvt", "out", "in", "vdd", "vdd", 3, 1),
        Mos("MP2", "nfet_01v8_lvt", "out", "in", "vdd", "vdd", 3, 1),
    ])
    assert parse(netlisted(tmp_path, cell)) == expected(cell)


def test_cell_reused_twice_is_written_once(tmp_path):
    pair, _ = pair_cells()
    nets = dict(zip(pair.ports, ["a", "b", "c", "d", "e", "vss"]))
    other = dict(zip(pair.ports, ["b", "a", "d", "c", "e", "vss"]))
    top = Circuit("lacon_two", ["a", "b", "c", "d", "e", "vss"], [],
                  [Instance("X1", pair, nets), Instance("X2", pair, other)])
    got = parse(netlisted(tmp_path, top))
    assert got == expected(top, pair)
    assert sorted(p.name for p in (tmp_path / "xschem").iterdir()) == [
        "lacon_pair.sch", "lacon_pair.sym", "lacon_two.sch", "lacon_two.sym"]


# GENERATED FILES

def test_files_name_generator(tmp_path):
    _, top = pair_cells()
    xschem.write(top, tmp_path)
    for path in tmp_path.iterdir():
        first = path.read_text().split("}\n", 1)[0]
        assert first.startswith("v {xschem version=")
        assert "* written by lacon.xschem" in first


def test_schematic_has_one_kit_symbol_and_four_labels_per_finger():
    pair, _ = pair_cells()
    text = xschem.schematic(pair)
    devices = re.findall(r"^C \{sky130_fd_pr/nfet_01v8_lvt\.sym\} .*\{(.*)\}$", text, re.M)
    assert len(devices) == 5
    for props in devices:
        assert " W=5 L=2 nf=1 mult=1 " in f" {props} "
    assert text.count("C {lab_pin.sym}") == 20
    assert text.count("C {iopin.sym}") == 6


def test_instances_do_not_overlap():
    pair, top = pair_cells()
    for text in (xschem.schematic(pair), xschem.schematic(top)):
        places = re.findall(r"^C \{\S+\} (\S+) (\S+) ", text, re.M)
        assert len(places) == len(set(places))


def test_symbol_pins_follow_ports():
    pair, _ = pair_cells()
    text = xschem.symbol(pair)
    assert re.findall(r"^B 5 .*\{name=(\w+) ", text, re.M) == pair.ports
    assert "type=subcircuit" in text
    assert 'format="@name @pinlist lacon_pair"' in text


# REFUSED INPUTS

@pytest.mark.parametrize("net", ["a[1]", "a:b", "a,b", "#net1", "a b", "a}"])
def test_bus_or_special_net_name_is_refused(net):
    cell = Circuit("lacon_bad", ["x"], [nfet("M1", net, "x", "x", "x")])
    with pytest.raises(ValueError):
        xschem.schematic(cell)


def test_repeated_instance_name_is_refused():
    cell = Circuit("lacon_bad", ["x"], [nfet("M1", "x", "x", "x", "x"), nfet("m1", "x", "x", "x", "x")])
    with pytest.raises(ValueError):
        xschem.schematic(cell)


def test_unconnected_instance_port_is_refused():
    pair, _ = pair_cells()
    top = Circuit("lacon_bad", ["a"], [], [Instance("X1", pair, {"g1": "a"})])
    with pytest.raises(ValueError):
        xschem.schematic(top)


def test_two_cells_with_one_name_are_refused(tmp_path):
    pair, _ = pair_cells()
    clash = Circuit("lacon_pair", pair.ports, pair.devices[:1])
    top = Circuit("lacon_top", pair.ports, [], [
        Instance("X1", pair, {p: p for p in pair.ports}),
        Instance("X2", clash, {p: p for p in pair.ports})])
    with pytest.raises(ValueError):
        xschem.write(top, tmp_path)


def test_model_without_kit_symbol_is_refused():
    cell = Circuit("lacon_bad", ["x"], [Mos("M1", "nokit", "x", "x", "x", "x", 1, 1)])
    with pytest.raises(xschem.XschemError):
        xschem.schematic(cell)


# NETLIST FAILURES

def test_missing_xschem_raises(tmp_path, monkeypatch):
    _, top = pair_cells()
    sch = xschem.write(top, tmp_path)
    empty = tmp_path / "bin"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    with pytest.raises(xschem.XschemError, match="not on PATH"):
        xschem.netlist(sch, tmp_path / "out.spice")


def test_wrong_kit_raises(tmp_path, monkeypatch):
    _, top = pair_cells()
    sch = xschem.write(top, tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(xschem.XschemError):
        xschem.netlist(sch, tmp_path / "out.spice")


def test_missing_schematic_raises(tmp_path):
    with pytest.raises(xschem.XschemError):
        xschem.netlist(tmp_path / "absent.sch", tmp_path / "out.spice")


GARBLED = {
    "text": "this is { not a schematic\nC {lab_pin.sym\n",
    "record": None,         # a device record with an unknown record letter
}


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_schematic_raises(tmp_path, kind):
    pair, _ = pair_cells()
    text = GARBLED[kind] or xschem.schematic(pair).replace("C {sky130_fd_pr/", "X {sky130_fd_pr/", 1)
    sch = tmp_path / "lacon_pair.sch"
    sch.write_text(text)
    with pytest.raises(xschem.XschemError):
        xschem.netlist(sch, tmp_path / "out.spice")


def test_missing_sub_symbol_raises(tmp_path):
    _, top = pair_cells()
    sch = xschem.write(top, tmp_path)
    (tmp_path / "lacon_pair.sym").unlink()
    with pytest.raises(xschem.XschemError, match="could not find"):
        xschem.netlist(sch, tmp_path / "out.spice")


def test_stale_netlist_is_not_reused(tmp_path):
    _, top = pair_cells()
    out = tmp_path / "out.spice"
    out.write_text(top.spice())
    with pytest.raises(xschem.XschemError):
        xschem.netlist(tmp_path / "absent.sch", out)
    assert not out.exists()


# NETLIST CHECK LIMITS

def test_check_accepts_one_element():
    xschem.check_netlist(".subckt a x\nXM1 x x x x sky130_fd_pr__nfet_01v8_lvt L=1 W=1 nf=1 m=1\n.ends\n")


@pytest.mark.parametrize("text", [
    "",
    "** only a comment\n",
    ".subckt a x\n*.PININFO x:B\n.ends\n",
    ".subckt a x\nX1 x b\n.ends\n.subckt b x\n\n.ends\n",
    ".subckt a x\n*  X1 -  b  IS MISSING !!!!\n.ends\n",
])
def test_check_refuses_empty_or_missing(text):
    with pytest.raises(xschem.XschemError):
        xschem.check_netlist(text)
