import shutil
import subprocess
from pathlib import Path

import klayout.db as kdb
import pytest

from lacon.checks import ring_resistance as ring

CASES = Path(__file__).resolve().parent / "cases" / "ring_resistance"
SHEET = ring.Sheet(metal1=0.125, li1=12.8, mcon=9.3)


def loop_text(segments, reverse=False):
    """A .res.ext of one loop of resistors through the port, its lines in order or reversed."""
    count = len(segments)
    names = ["port"] + [f"port.n{index}" for index in range(1, count)]
    nodes = [f'rnode "{name}" 0 0 {index * 100} 0 0' for index, name in enumerate(names)]
    resistors = [f'resist "{names[index]}" "{names[(index + 1) % count]}" {value}'
                 for index, value in enumerate(segments)]
    if reverse:
        nodes, resistors = nodes[::-1], resistors[::-1]
    return "\n".join(["scale 1000 1 500000", *nodes, *resistors]) + "\n"


def written(tmp_path, text):
    path = tmp_path / "ring.res.ext"
    path.write_text(text)
    return path


def network(tmp_path, text):
    return ring.read_network(written(tmp_path, text))


# HAND-WRITTEN NETWORKS
def test_loop_with_a_spur_gives_its_known_answer():
    found = ring.read_network(CASES / "loop_with_spur.res.ext")
    node, ohms = ring.farthest(found, "port")
    assert node == "port.n5"
    assert ohms == pytest.approx(2.0)           # 3 || 3 round the loop, then 0.5 on the spur
    assert found.nodes[node] == pytest.approx((1.5, 1.0))


@pytest.mark.parametrize("reverse", [False, True])
def test_loop_of_equal_sides_is_farthest_half_way_round(tmp_path, reverse):
    node, ohms = ring.farthest(network(tmp_path, loop_text([1.0] * 8, reverse)), "port")
    assert node == "port.n4"
    assert ohms == pytest.approx(2.0)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("changed, node, ohms", [
    (0.5, "port.n4", 3.5 * 4 / 7.5),            # one side shorter: smaller figure
    (2.5, "port.n3", 4.5 * 5 / 9.5),            # one side longer: larger figure
])
def test_ring_one_side_shorter_or_longer(tmp_path, reverse, changed, node, ohms):
    segments = [1.0] * 8
    segments[1] = changed
    found_node, found = ring.farthest(network(tmp_path, loop_text(segments, reverse)), "port")
    assert found_node == node
    assert found == pytest.approx(ohms)
    assert (found < 2.0) == (changed < 1.0)


@pytest.mark.parametrize("first", ["short", "long"])
def test_longer_of_two_spurs_is_picked_whichever_comes_first(tmp_path, first):
    spurs = {"short": ('rnode "port.n1" 0 0 100 0 0', 'resist "port" "port.n1" 3'),
             "long": ('rnode "port.n2" 0 0 0 100 0', 'resist "port" "port.n2" 5')}
    order = [first, "long" if first == "short" else "short"]
    lines = ["scale 1000 1 500000", 'rnode "port" 0 0 0 0 0']
    lines += [spurs[key][0] for key in order] + [spurs[key][1] for key in order]
    node, ohms = ring.farthest(network(tmp_path, "\n".join(lines) + "\n"), "port")
    assert (node, ohms) == ("port.n2", pytest.approx(5.0))


# BAD EXTRACTIONS
def test_missing_extraction_fails(tmp_path):
    with pytest.raises(ring.RingError, match="no extraction"):
        ring.read_network(tmp_path / "none.res.ext")


def test_garbled_line_fails():
    with pytest.raises(ring.RingError, match=r"garbled.res.ext:6: cannot parse"):
        ring.read_network(CASES / "garbled.res.ext")


@pytest.mark.parametrize("line", ['resist "port" "port.n1" 1e', 'resist "port" "port.n1" -1',
                                  'resist "port" "port.n1" nan', 'resist "port" "port.n9" 1',
                                  'rnode "port.n1" 0 0 1.5 0 0', 'resist "port "port.n1" 1', 'device x'])
def test_bad_value_or_node_fails(tmp_path, line):
    text = "\n".join(["scale 1000 1 500000", 'rnode "port" 0 0 0 0 0', 'rnode "port.n1" 0 0 100 0 0',
                      'resist "port" "port.n1" 2', line]) + "\n"
    with pytest.raises(ring.RingError):
        ring.read_network(written(tmp_path, text))


def test_disconnected_network_fails():
    found = ring.read_network(CASES / "disconnected.res.ext")
    with pytest.raises(ring.RingError, match="2 nodes are not connected to port"):
        ring.farthest(found, "port")


def test_extraction_of_the_port_alone_fails():
    with pytest.raises(ring.RingError, match="no resistor"):
        ring.read_network(CASES / "port_only.res.ext")


def test_network_without_the_port_fails(tmp_path):
    with pytest.raises(ring.RingError, match="no node vss"):
        ring.farthest(network(tmp_path, loop_text([1.0] * 4)), "vss")


def test_network_shorted_to_the_port_fails(tmp_path):
    with pytest.raises(ring.RingError, match="through 0 ohm"):
        ring.farthest(network(tmp_path, loop_text([0.0] * 4)), "port")


# LIMIT
@pytest.mark.parametrize("ratio, passes", [(1.24, True), (1.26, False), (1 / 1.24, True), (1 / 1.26, False)])
def test_limit_either_way(ratio, passes):
    assert (ring.judge(10.0 * ratio, 10.0) is None) == passes


# KIT VALUES AND GEOMETRY
def test_plain_variant_of_the_first_style_is_read():
    sheet = ring.sheet_values(CASES / "variants.tech")
    assert (sheet.metal1, sheet.li1, sheet.mcon) == pytest.approx((0.125, 12.8, 9.3))


def test_tech_file_without_a_value_fails(tmp_path):
    text = (CASES / "variants.tech").read_text().replace(" contact mcon             9300\n", "")
    (tmp_path / "short.tech").write_text(text)
    with pytest.raises(ring.RingError, match="expected one contact line for mcon, found 0"):
        ring.sheet_values(tmp_path / "short.tech")


def test_kit_values_are_read():
    sheet = ring.sheet_values()
    assert 0 < sheet.metal1 < sheet.li1
    assert sheet.mcon > 0


def square_ring(side=10.0, width=0.29, cuts=True, gap=False):
    """A square metal1 and li1 loop with mcon cuts along its centre line, in um."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("ring")
    outer = kdb.DBox(0, 0, side, side)
    loop = kdb.Region(outer.to_itype(layout.dbu)) - kdb.Region(outer.enlarged(-width, -width).to_itype(layout.dbu))
    if gap:
        loop -= kdb.Region(kdb.DBox(side / 2, 0, side / 2 + 0.2, width).to_itype(layout.dbu))
    cell.shapes(layout.layer(68, 20)).insert(loop)
    cell.shapes(layout.layer(67, 20)).insert(loop)
    if cuts:
        half = width / 2
        for index in range(20):
            x = 1.0 + index * 0.4
            cell.shapes(layout.layer(67, 44)).insert(kdb.DBox(x, half - 0.085, x + 0.17, half + 0.085))
    return layout, cell


def test_loop_geometry_and_hand_figure():
    layout, cell = square_ring()
    strap = ring.read_strap(layout, cell)
    assert strap.metal1.perimeter == pytest.approx(4 * (10 - 0.29))
    assert strap.metal1.width == pytest.approx(0.29)
    assert strap.cuts == 20
    hand = ring.hand_figure(strap, SHEET)
    assert hand.loop == pytest.approx(0.125 * 4 * 9.71 / (4 * 0.29))
    assert 0 < hand.contact < SHEET.mcon


def test_open_metal1_loop_fails():
    layout, cell = square_ring(gap=True)
    with pytest.raises(ring.RingError, match="metal1 of ring is not one closed loop"):
        ring.read_strap(layout, cell)


def test_strap_without_cuts_fails():
    layout, cell = square_ring(cuts=False)
    with pytest.raises(ring.RingError, match="no mcon"):
        ring.read_strap(layout, cell)


# COMMAND
def test_missing_layout_fails(tmp_path, capsys):
    assert ring.main([str(tmp_path / "none.gds"), "--out", str(tmp_path / "out")]) == 1
    assert "FAIL, no layout" in capsys.readouterr().out


def test_garbled_extraction_fails_the_command(tmp_path, monkeypatch, capsys, built_rings):
    monkeypatch.setattr(ring, "extract", lambda *args: CASES / "garbled.res.ext")
    assert ring.main([str(built_rings["base"]), "--cell", "lacon_ring_base", "--out", str(tmp_path)]) == 1
    assert "cannot parse" in capsys.readouterr().out


def test_missing_magic_fails_the_command(tmp_path, monkeypatch, capsys, built_rings):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert ring.main([str(built_rings["base"]), "--cell", "lacon_ring_base", "--out", str(tmp_path)]) == 1
    assert "magic is not on PATH" in capsys.readouterr().out


def test_crashed_magic_fails_the_command(tmp_path, monkeypatch, capsys, built_rings):
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "magic").write_text("#!/bin/sh\nexit 139\n")
    (folder / "magic").chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))
    assert ring.main([str(built_rings["base"]), "--cell", "lacon_ring_base", "--out", str(tmp_path / "out")]) == 1
    assert "magic failed with code 139" in capsys.readouterr().out


# MAGIC
def draw(top, folder):
    """The GDS of `top`, drawn by Magic from the Tcl that the library writes."""
    from lacon.draw.magic import script
    from lacon.kit import paths
    folder.mkdir(parents=True, exist_ok=True)
    gds = (folder / f"{top.name}.gds").resolve()
    tcl = folder / f"{top.name}.tcl"
    tcl.write_text(script(top, gds, folder.resolve()))
    rcfile = paths.path("libs.tech", "magic", f"{paths.NAME}.magicrc")
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl)],
                   check=True, capture_output=True, timeout=120)
    assert gds.is_file()
    return gds


@pytest.fixture(scope="module")
def built_rings(tmp_path_factory):
    """Rings drawn by the primitive round a 4 x 2 um box, one side shorter and one longer."""
    from lacon.draw.magic import Box
    from lacon.primitives.ring import GuardRing
    assert shutil.which("magic"), "magic is not on PATH"
    out = tmp_path_factory.mktemp("rings")
    boxes = {"base": Box(0, 0, 4, 2), "shorter": Box(0, 0, 2, 2), "longer": Box(0, 0, 8, 2)}
    rings = {key: GuardRing(f"lacon_ring_{key}", box).layout() for key, box in boxes.items()}

    # the longer ring again, its top metal1 side and mcon row opened by 1 um at the middle
    opened = GuardRing("lacon_ring_open", boxes["longer"]).layout()
    for layer in ("viali", "metal1"):
        top = max((box for name, box in opened.paints if name == layer), key=lambda box: (box.y0, box.width))
        middle = (top.x0 + top.x1) / 2
        opened.paints.remove((layer, top))
        opened.paint(layer, Box(top.x0, top.y0, middle - 0.5, top.y1))
        opened.paint(layer, Box(middle + 0.5, top.y0, top.x1, top.y1))
    rings["open"] = opened
    return {key: draw(layout, out / key) for key, layout in rings.items()}


def test_magic_extraction_of_a_ring_meets_its_hand_figure_from_either_side(built_rings, tmp_path):
    results = [ring.measure(built_rings["base"], "lacon_ring_base", side, tmp_path / side)
               for side in ("bottom", "left")]
    for result in results:
        assert ring.judge(result.measured, result.hand.total) is None, result
        assert 0.9 < result.ratio < 1.1
    assert results[0].measured == pytest.approx(results[1].measured, rel=0.02)


def test_magic_figure_follows_the_ring_length(built_rings, tmp_path):
    figures = {key: ring.measure(built_rings[key], f"lacon_ring_{key}", "bottom", tmp_path / key).measured
               for key in ("shorter", "base", "longer")}
    assert figures["shorter"] < figures["base"] < figures["longer"]


def test_opened_ring_fails_the_command(built_rings, tmp_path, capsys):
    assert ring.main([str(built_rings["open"]), "--cell", "lacon_ring_open", "--out", str(tmp_path)]) == 1
    assert "metal1 of lacon_ring_open is not one closed loop" in capsys.readouterr().out


def test_built_ring_passes_the_command(built_rings, tmp_path, capsys):
    assert ring.main([str(built_rings["base"]), "--cell", "lacon_ring_base", "--out", str(tmp_path)]) == 0
    assert capsys.readouterr().out.strip().endswith("ok")
