"""Tests for `lacon check rings GDS`, on small layouts made here with klayout.db."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from lacon import cli
from lacon.checks import rings
from lacon.draw import rules

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases" / "rings"))
import ring_cases as cases  # noqa: E402  (tests/cases/rings/ring_cases.py)
import ring_draw as draw  # noqa: E402

DIFF, TAP, NWELL, POLY, NSDM, PSDM = (65, 20), (65, 44), (64, 20), (66, 20), (93, 44), (94, 20)

# Ring hole, in um, around a pair placed at the origin; the ring is 0.3 um wide.
HOLE = (-1.0, -1.0, 3.5, 1.65)
WIDTH = 0.3


def box(x1, y1, x2, y2):
    return kdb.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000))


def paint(layout, cell, spec, shape):
    cell.shapes(layout.layer(*spec)).insert(shape)


def pair_cell(layout, name="lacon_diffpair", nwell=False, implant=None):
    """Two fingers side by side: diff rectangles crossed by poly.

    implant: None, or NSDM / PSDM painted over the diff as Magic writes it."""
    cell = layout.create_cell(name)
    for x in (0.0, 1.5):
        paint(layout, cell, DIFF, box(x, 0, x + 1.0, 0.65))
        if implant:
            paint(layout, cell, implant, box(x - 0.125, -0.125, x + 1.125, 0.775))
        paint(layout, cell, POLY, box(x + 0.35, -0.2, x + 0.5, 0.85))
        paint(layout, cell, POLY, box(x + 0.6, -0.2, x + 0.75, 0.85))
    if nwell:
        paint(layout, cell, NWELL, box(-0.3, -0.3, 2.8, 0.95))
    return cell


def ring_sides():
    x1, y1, x2, y2 = HOLE
    w = WIDTH
    return {
        "bottom": box(x1 - w, y1 - w, x2 + w, y1),
        "top": box(x1 - w, y2, x2 + w, y2 + w),
        "left": box(x1 - w, y1 - w, x1, y2 + w),
        "right": box(x2, y1 - w, x2 + w, y2 + w),
    }


def ring_shapes(layout, cell, kind="p", well="none", missing=(), implant_margin=0.125):
    """Four tap rectangles with their implant (psdm for kind p, nsdm for n),
    contacted and strapped on met1 along each side as lacon/primitives/ring.py does.

    well: "none", "full" (nwell over the ring and everything in it) or
    "band" (nwell only under the ring itself).  implant_margin: how far the
    implant reaches past the tap, in um."""
    implant = PSDM if kind == "p" else NSDM
    margin = round(implant_margin * 1000)
    for side, shape in ring_sides().items():
        if side in missing:
            continue
        paint(layout, cell, TAP, shape)
        paint(layout, cell, implant, shape.enlarged(margin, margin))
    x1, y1, x2, y2 = HOLE
    outer = box(x1 - WIDTH - 0.2, y1 - WIDTH - 0.2, x2 + WIDTH + 0.2, y2 + WIDTH + 0.2)
    if well == "full":
        paint(layout, cell, NWELL, outer)
    elif well == "band":
        band = kdb.Region(outer) - kdb.Region(box(x1 + 0.2, y1 + 0.2, x2 - 0.2, y2 - 0.2))
        for poly in band.each():
            paint(layout, cell, NWELL, poly)
    draw.strap(layout, cell, HOLE, WIDTH, li_width=0.25, m1_width=0.25, missing=missing)


def ring_cell(layout, name="lacon_ring", **kw):
    cell = layout.create_cell(name)
    ring_shapes(layout, cell, **kw)
    return cell


def place(parent, child, x=0.0, y=0.0, rot=0, mirror=False):
    t = kdb.Trans(rot, mirror, round(x * 1000), round(y * 1000))
    parent.insert(kdb.CellInstArray(child.cell_index(), t))


def new_layout():
    layout = kdb.Layout()
    layout.dbu = 0.001
    return layout


def write(layout, path):
    layout.write(str(path))
    return str(path)


def ringed(tmp_path, name="t.gds", pair_at=(0, 0), pair_nwell=False, implant=None, **ring):
    """Top cell holding one pair and one ring cell, both at the origin unless told."""
    layout = new_layout()
    top = layout.create_cell("top")
    place(top, pair_cell(layout, nwell=pair_nwell, implant=implant), *pair_at)
    place(top, ring_cell(layout, **ring))
    return write(layout, tmp_path / name)


def run(capsys, *argv):
    code = rings.main(list(argv))
    return code, capsys.readouterr().out


# --- passes ---------------------------------------------------------------

def test_closed_p_ring_around_nmos_pair_passes(tmp_path, capsys):
    code, out = run(capsys, ringed(tmp_path))
    assert code == 0, out
    assert "ok" in out


def test_closed_n_ring_in_nwell_around_pmos_pair_passes(tmp_path, capsys):
    code, out = run(capsys, ringed(tmp_path, kind="n", well="full"))
    assert code == 0, out


def test_ring_painted_in_top_cell_passes(tmp_path, capsys):
    layout = new_layout()
    top = layout.create_cell("top")
    place(top, pair_cell(layout))
    ring_shapes(layout, top)
    code, out = run(capsys, write(layout, tmp_path / "t.gds"))
    assert code == 0, out


def test_pair_deep_in_hierarchy_is_transformed_into_top(tmp_path, capsys):
    # The pair sits rotated and mirrored inside a block; the ring, in the top,
    # is drawn where the pair lands, so only a correct transform passes.
    layout = new_layout()
    top = layout.create_cell("top")
    block = layout.create_cell("block")
    place(block, pair_cell(layout), 5, 7, rot=1, mirror=True)
    place(top, block, 10, 20)
    ring = ring_cell(layout)
    # kdb.Trans(1, True, ...) is mirror at x then rotate 90: (x, y) -> (y, x).
    place(top, ring, 15, 27, rot=1, mirror=True)
    code, out = run(capsys, write(layout, tmp_path / "t.gds"))
    assert code == 0, out
    # The same pair with the ring left unturned must fail.
    layout2 = new_layout()
    top2 = layout2.create_cell("top")
    block2 = layout2.create_cell("block")
    place(block2, pair_cell(layout2), 5, 7, rot=1, mirror=True)
    place(top2, block2, 10, 20)
    place(top2, ring_cell(layout2), 15, 27)
    code, out = run(capsys, write(layout2, tmp_path / "t2.gds"))
    assert code != 0, out


def test_each_member_of_an_array_is_a_pair(tmp_path, capsys):
    layout = new_layout()
    top = layout.create_cell("top")
    pair, ring = pair_cell(layout), ring_cell(layout)
    top.insert(kdb.CellInstArray(pair.cell_index(), kdb.Trans(),
                                 kdb.Vector(20000, 0), kdb.Vector(0, 10000), 2, 1))
    place(top, ring, 0, 0)
    code, out = run(capsys, write(layout, tmp_path / "t.gds"))
    assert code != 0 and "at (20.000, 0.000)" in out
    place(top, ring, 20, 0)
    code, out = run(capsys, write(layout, tmp_path / "t.gds"))
    assert code == 0, out


def test_two_pairs_both_ringed_pass(tmp_path, capsys):
    layout = new_layout()
    top = layout.create_cell("top")
    pair, ring = pair_cell(layout), ring_cell(layout)
    for x in (0, 20):
        place(top, pair, x, 0)
        place(top, ring, x, 0)
    code, out = run(capsys, write(layout, tmp_path / "t.gds"))
    assert code == 0, out


# --- unreadable or empty input ----------------------------------------------

def test_missing_file_fails(tmp_path, capsys):
    code, out = run(capsys, str(tmp_path / "absent.gds"))
    assert code != 0
    assert "no such file" in out


def test_text_file_named_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_text("this is not a layout\n")
    code, out = run(capsys, str(path))
    assert code != 0
    assert "cannot read" in out


def test_truncated_gds_fails(tmp_path, capsys):
    good = ringed(tmp_path)
    data = open(good, "rb").read()
    path = tmp_path / "cut.gds"
    path.write_bytes(data[: len(data) // 2])
    code, out = run(capsys, str(path))
    assert code != 0, out


def test_other_layout_format_fails(tmp_path, capsys):
    # KLayout would read OASIS, but the layer numbers checked are GDS ones.
    layout = kdb.Layout()
    layout.read(ringed(tmp_path))
    oas = tmp_path / "t.oas"
    layout.write(str(oas))
    disguised = tmp_path / "disguised.gds"
    disguised.write_bytes(oas.read_bytes())
    code, out = run(capsys, str(disguised))
    assert code != 0 and "not a GDS" in out


def test_gzipped_gds_is_read(tmp_path, capsys):
    import gzip
    data = open(ringed(tmp_path), "rb").read()
    path = tmp_path / "t.gds.gz"
    path.write_bytes(gzip.compress(data))
    code, out = run(capsys, str(path))
    assert code == 0, out


def test_layout_without_pair_cell_fails(tmp_path, capsys):
    layout = new_layout()
    top = layout.create_cell("top")
    place(top, ring_cell(layout))
    code, out = run(capsys, write(layout, tmp_path / "t.gds"))
    assert code != 0
    assert "no lacon_diffpair" in out


def test_no_arguments_is_usage_error(capsys):
    assert rings.main([]) == 2


def test_directory_fails_as_a_directory(tmp_path, capsys):
    code, out = run(capsys, str(tmp_path))
    assert code == 1
    assert out == f"{tmp_path}: is a directory, not a GDS file\n"


def test_empty_file_fails_as_empty(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    code, out = run(capsys, str(path))
    assert code == 1
    assert out == f"{path}: file is empty\n"


def test_fifo_fails_as_not_a_regular_file(tmp_path, capsys):
    path = tmp_path / "pipe.gds"
    os.mkfifo(path)
    code, out = run(capsys, str(path))
    assert code == 1 and "is not a regular file" in out


@pytest.mark.parametrize("content", [b"\x00\x06\x00\x02\x02\x58", b"\x1f\x8b\x08"],
                         ids=["header_only", "cut_gzip"])
def test_stub_stream_fails_in_one_line(tmp_path, capsys, content):
    path = tmp_path / "stub.gds"
    path.write_bytes(content)
    code, out = run(capsys, str(path))
    assert code == 1
    assert out.count("\n") == 1 and out.startswith(f"{path}: cannot read layout")


def test_layout_with_no_cells_fails(tmp_path, capsys):
    code, out = run(capsys, write(new_layout(), tmp_path / "t.gds"))
    assert code == 1 and "no cells" in out


@pytest.mark.parametrize("argv, named", [
    ([], "no GDS file given"),
    (["--top"], "--top needs a cell name"),
    (["--top=", "t.gds"], "--top needs a cell name"),
    (["--bogus", "t.gds"], "unknown option --bogus"),
])
def test_bad_arguments_end_in_one_line_naming_them(capsys, argv, named):
    code = rings.main(argv)
    captured = capsys.readouterr()
    assert code == 2
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1 and named in lines[0] and "usage:" in lines[0]


def test_path_after_double_dash_is_a_file(capsys):
    code, out = run(capsys, "--", "-odd.gds")
    assert code == 1 and out == "-odd.gds: no such file\n"


def test_bad_inputs_from_the_command_line_give_no_traceback(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    paths = [str(tmp_path), str(empty), str(tmp_path / "absent.gds")]
    result = subprocess.run([sys.executable, "-m", "lacon", "check", "rings", *paths],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1, result.stderr
    assert "Traceback" not in result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(": ")[0] for line in lines] == paths


# --- ring faults ---------------------------------------------------------------

def test_pair_without_ring_fails(tmp_path, capsys):
    layout = new_layout()
    top = layout.create_cell("top")
    place(top, pair_cell(layout))
    code, out = run(capsys, write(layout, tmp_path / "t.gds"))
    assert code != 0
    assert "not inside any closed tap ring" in out


@pytest.mark.parametrize("side", ["bottom", "top", "left", "right"])
def test_ring_with_one_side_missing_fails(tmp_path, capsys, side):
    code, out = run(capsys, ringed(tmp_path, missing=(side,)))
    assert code != 0
    assert "not inside any closed tap ring" in out


@pytest.mark.parametrize("at", [(2.5, 0), (0, 1.2), (-1.2, 0)])
def test_pair_crossing_the_ring_fails(tmp_path, capsys, at):
    code, out = run(capsys, ringed(tmp_path, pair_at=at))
    assert code != 0
    assert "crosses" in out


def test_pair_wholly_outside_a_ring_fails(tmp_path, capsys):
    code, out = run(capsys, ringed(tmp_path, pair_at=(10, 0)))
    assert code != 0
    assert "not inside any closed tap ring" in out


@pytest.mark.parametrize("ring, pair_nwell, what", [
    (dict(kind="n", well="band"), False, "NMOS"),   # NMOS pair in an n+ tap ring in nwell
    (dict(kind="n", well="none"), False, "NMOS"),   # NMOS pair, tap with nsdm but no nwell
    (dict(kind="p", well="band"), False, "NMOS"),   # NMOS pair, psdm tap sitting in nwell
    (dict(kind="p", well="none"), True, "PMOS"),    # PMOS pair in a p+ tap ring
    (dict(kind="p", well="full"), False, "PMOS"),   # PMOS pair, psdm tap in nwell
])
def test_ring_of_wrong_kind_fails(tmp_path, capsys, ring, pair_nwell, what):
    code, out = run(capsys, ringed(tmp_path, pair_nwell=pair_nwell, **ring))
    assert code != 0, out
    assert "wrong kind" in out and what in out


@pytest.mark.parametrize("implant, ring", [(NSDM, dict(kind="p")),
                                           (PSDM, dict(kind="n", well="full"))])
def test_implanted_pair_in_right_ring_passes(tmp_path, capsys, implant, ring):
    code, out = run(capsys, ringed(tmp_path, implant=implant, **ring))
    assert code == 0, out


@pytest.mark.parametrize("implant, ring, what", [
    # An nsdm pair under the solid nwell of an n+ ring would read as PMOS by
    # the well alone; the implant says it is NMOS.
    (NSDM, dict(kind="n", well="full"), "NMOS"),
    (PSDM, dict(kind="p"), "PMOS"),
])
def test_implanted_pair_in_wrong_ring_fails(tmp_path, capsys, implant, ring, what):
    code, out = run(capsys, ringed(tmp_path, implant=implant, **ring))
    assert code != 0
    assert "wrong kind" in out and what in out
    assert "nwell" in out.splitlines()[0]   # the well disagreeing is reported too


def test_pair_with_both_implants_fails(tmp_path, capsys):
    layout = new_layout()
    top = layout.create_cell("top")
    pair = pair_cell(layout, implant=NSDM)
    paint(layout, pair, PSDM, box(1.4, -0.1, 2.6, 0.75))
    place(top, pair)
    place(top, ring_cell(layout))
    code, out = run(capsys, write(layout, tmp_path / "t.gds"))
    assert code != 0 and "both nsdm and psdm" in out


def test_ring_with_one_side_of_wrong_implant_fails(tmp_path, capsys):
    layout = new_layout()
    top = layout.create_cell("top")
    place(top, pair_cell(layout))
    place(top, ring_cell(layout, missing=("left",)))
    left = ring_sides()["left"]
    paint(layout, top, TAP, left)
    paint(layout, top, NSDM, left.enlarged(125, 125))
    code, out = run(capsys, write(layout, tmp_path / "t.gds"))
    assert code != 0
    assert "wrong kind" in out


def test_pair_partly_in_nwell_fails(tmp_path, capsys):
    layout = new_layout()
    top = layout.create_cell("top")
    place(top, pair_cell(layout))
    place(top, ring_cell(layout))
    paint(layout, top, NWELL, box(1.2, -0.5, 3.0, 1.0))  # over the second finger only
    code, out = run(capsys, write(layout, tmp_path / "t.gds"))
    assert code != 0
    assert "partly inside nwell" in out


@pytest.mark.parametrize("bad", [0, 1])
def test_two_pairs_one_unringed_fails_whichever_is_bad(tmp_path, capsys, bad):
    layout = new_layout()
    top = layout.create_cell("top")
    pairs = [pair_cell(layout, "lacon_diffpair_a"), pair_cell(layout, "lacon_diffpair_b")]
    ring = ring_cell(layout)
    for n, x in enumerate((0, 20)):
        place(top, pairs[n], x, 0)
        if n != bad:
            place(top, ring, x, 0)
    code, out = run(capsys, write(layout, tmp_path / "t.gds"))
    assert code != 0
    problems = [line for line in out.splitlines() if "tap ring" in line]
    assert len(problems) == 1, out
    assert pairs[bad].name + " at" in problems[0]


@pytest.mark.parametrize("bad", [0, 1])
def test_two_placements_of_one_pair_cell_fail_whichever_is_bad(tmp_path, capsys, bad):
    layout = new_layout()
    top = layout.create_cell("top")
    pair, ring = pair_cell(layout), ring_cell(layout)
    for n, x in enumerate((0, 20)):
        place(top, pair, x, 0)
        if n != bad:
            place(top, ring, x, 0)
    code, out = run(capsys, write(layout, tmp_path / "t.gds"))
    assert code != 0
    assert f"at ({20.0 * bad:.3f}, 0.000)" in out


def test_one_bad_file_among_several_fails(tmp_path, capsys):
    good = ringed(tmp_path, "good.gds")
    bad = ringed(tmp_path, "bad.gds", missing=("top",))
    for paths in ([good, bad], [bad, good]):
        code, out = run(capsys, *paths)
        assert code != 0
        assert "bad.gds:" in out and "good.gds: ok" in out
    assert run(capsys, good, good)[0] == 0


# --- top cell choice -----------------------------------------------------------

def several_tops(tmp_path):
    layout = new_layout()
    top = layout.create_cell("top")
    place(top, pair_cell(layout))
    place(top, ring_cell(layout))
    other = layout.create_cell("stray")
    place(other, pair_cell(layout, "lacon_diffpair_stray"))
    return write(layout, tmp_path / "t.gds")


def test_several_top_cells_fail_with_a_clear_message(tmp_path, capsys):
    code, out = run(capsys, several_tops(tmp_path))
    assert code != 0
    assert "several top cells" in out and "--top" in out


def test_top_option_picks_the_top_cell(tmp_path, capsys):
    path = several_tops(tmp_path)
    code, out = run(capsys, "--top", "top", path)
    assert code == 0, out
    code, out = run(capsys, "--top", "stray", path)   # its pair has no ring
    assert code != 0
    code, out = run(capsys, "--top=nosuch", path)
    assert code != 0 and "nosuch" in out


def test_cli_dispatches_to_rings(tmp_path, capsys):
    assert cli.main(["check", "rings", ringed(tmp_path)]) == 0
    assert cli.main(["check", "rings", ringed(tmp_path, "b.gds", missing=("left",))]) != 0


# --- real GDS written by Magic -------------------------------------------------

MAGICRC = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/magic/sky130A.magicrc")

MAGIC_SCRIPT = """
proc pair {name d f} {
  load $name -silent
  foreach x {0 1.5} {
    box ${x}um 0um [expr {$x+1}]um 0.65um; paint $d
    box [expr {$x+0.4}]um -0.2um [expr {$x+0.55}]um 0.85um; paint poly
  }
  save $name
}
proc um {args} { return [join [lmap v $args {format %.3fum $v}]] }
proc ring {name type contact well skip} {
  load $name -silent
  if {$well} { box -1.6um -1.6um 4.1um 2.25um; paint nwell }
  set sides {{-1.3 -1.3 3.8 -1} {-1.3 1.65 3.8 1.95} {-1.3 -1.3 -1 1.95} {3.5 -1.3 3.8 1.95}}
  foreach s [lreplace $sides $skip $skip] {
    lassign $s x1 y1 x2 y2
    box {*}[um $x1 $y1 $x2 $y2]; paint $type
    # contacts, li1, mcon and met1 on the side's centre line, as lacon/primitives/ring.py paints them
    set cx [expr {($x1 + $x2) / 2.0}]; set cy [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
      set strip [list [expr {$x1 + 0.065}] [expr {$cy - 0.085}] [expr {$x2 - 0.065}] [expr {$cy + 0.085}]]
    } else {
      set strip [list [expr {$cx - 0.085}] [expr {$y1 + 0.065}] [expr {$cx + 0.085}] [expr {$y2 - 0.065}]]
    }
    lassign $strip a b c d
    box {*}[um $a $b $c $d]; paint $contact; paint viali
    box {*}[um [expr {$a - 0.06}] [expr {$b - 0.06}] [expr {$c + 0.06}] [expr {$d + 0.06}]]; paint metal1
  }
  save $name
}
proc top {name p r} {
  load $name -silent
  getcell $p child 0 0 parent 0 0
  getcell $r child 0 0 parent 0 0
  save $name
  gds write $name.gds
}
pair lacon_diffpair_n ndiff nfet
pair lacon_diffpair_p pdiff pfet
ring ring_p psubdiff psc 0 9
ring ring_n nsubdiff nsc 1 9
ring ring_p_open psubdiff psc 0 3
top nmos_ok lacon_diffpair_n ring_p
top pmos_ok lacon_diffpair_p ring_n
top nmos_in_n_ring lacon_diffpair_n ring_n
top pmos_in_p_ring lacon_diffpair_p ring_p
top nmos_open_ring lacon_diffpair_n ring_p_open
quit -noprompt
"""


def test_gds_written_by_magic(tmp_path, capsys):
    # a missing Magic or kit fails here rather than skipping, because CI must have both
    assert shutil.which("magic"), "magic is not on PATH"
    assert os.path.isfile(MAGICRC), f"no Magic setup at {MAGICRC}"
    (tmp_path / "make.tcl").write_text(MAGIC_SCRIPT)
    subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", MAGICRC, "make.tcl"],
                   cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, timeout=120)
    expect = {"nmos_ok": 0, "pmos_ok": 0, "nmos_in_n_ring": 1, "pmos_in_p_ring": 1,
              "nmos_open_ring": 1}
    for name, want in expect.items():
        path = tmp_path / f"{name}.gds"
        assert path.is_file(), f"magic did not write {path.name}"
        code, out = run(capsys, str(path))
        assert code == want, out


# --- the classes, on cases drawn by tests/cases/rings/ring_cases.py ----------

def check(layout, capsys, tmp_path, name="case.gds"):
    return run(capsys, write(layout, tmp_path / name))


# CLASS 1: a ring must be contacted and strapped on metal along its length.

def test_floating_ring_fails(tmp_path, capsys):
    code, out = check(cases.floating_ring(), capsys, tmp_path)
    assert code != 0, out
    assert "not contacted and strapped on metal along its length" in out
    assert "floating ring ties nothing" in out


@pytest.mark.parametrize("strap, why", [
    (dict(contacts=False), "no licon"),                 # li1 and met1, but nothing ties them down
    (dict(li=False), "no li1"),
    (dict(metal=False), "no met1"),
    (dict(m1_missing=("top",)), "met1 loop"),           # met1 open on one side
    (dict(cut_missing=("bottom",)), "within 1 um"),     # one side with no contact
    (dict(cut_missing=("left", "right")), "within 1 um"),
])
def test_ring_not_strapped_along_its_length_fails(tmp_path, capsys, strap, why):
    code, out = check(cases.ringed(**strap), capsys, tmp_path)
    assert code != 0, out
    assert "not contacted and strapped on metal along its length" in out and why in out


@pytest.mark.parametrize("kind", ["n", "p"])
def test_strapped_ring_passes(tmp_path, capsys, kind):
    code, out = check(cases.ringed(kind=kind), capsys, tmp_path)
    assert code == 0, out


def test_uncontacted_ring_in_the_old_helpers_fails(tmp_path, capsys):
    # the hand-drawn ring of the tests above, with its strap taken off again
    layout = new_layout()
    top = layout.create_cell("top")
    place(top, pair_cell(layout))
    place(top, ring_cell(layout))
    for spec in ((66, 44), (67, 20), (67, 44), (68, 20)):
        layout.clear_layer(layout.layer(*spec))
    code, out = run(capsys, write(layout, tmp_path / "t.gds"))
    assert code != 0 and "floating ring" in out


# CLASS 2: tap pieces join only where they overlap by the minimum width.

def test_ring_pieces_touching_at_a_corner_fail(tmp_path, capsys):
    code, out = check(cases.corner_overlap(0), capsys, tmp_path)
    assert code != 0, out
    assert "not inside any closed tap ring" in out


def test_ring_pieces_overlapping_by_the_minimum_width_pass(tmp_path, capsys):
    code, out = check(cases.corner_overlap(rules.DIFFTAP_1_WIDTH), capsys, tmp_path)   # 0.15 um
    assert code == 0, out


@pytest.mark.parametrize("short", [0.001, 0.05, rules.DIFFTAP_1_WIDTH - 0.001])
def test_ring_pieces_overlapping_below_the_minimum_width_fail(tmp_path, capsys, short):
    code, out = check(cases.corner_overlap(round(rules.DIFFTAP_1_WIDTH - short, 3)), capsys, tmp_path)
    assert code != 0, out
    assert "not inside any closed tap ring" in out


def test_ring_of_the_minimum_width_passes(tmp_path, capsys):
    code, out = check(cases.ringed(width=rules.DIFFTAP_1_WIDTH), capsys, tmp_path)
    assert code == 0, out


def test_ring_just_narrower_than_the_minimum_width_fails(tmp_path, capsys):
    code, out = check(cases.ringed(width=rules.DIFFTAP_1_WIDTH - 0.001), capsys, tmp_path)
    assert code != 0, out
    assert "not inside any closed tap ring" in out


# the pair near the ring's edges (the named pair of the helpers above: its
# diffusion spans x 0 to 2.5 um; the ring's tap spans x 3.5 to 3.8 um on the
# right).  The ring's psdm stops at its tap here, so that it does not reach the
# pair's diffusion and make it read as PMOS.

def test_pair_just_inside_the_ring_passes(tmp_path, capsys):
    code, out = run(capsys, ringed(tmp_path, pair_at=(0.999, 0), implant_margin=0))  # 1 nm clear of the tap
    assert code == 0, out


def test_pair_just_over_the_rings_inner_edge_fails(tmp_path, capsys):
    code, out = run(capsys, ringed(tmp_path, pair_at=(1.001, 0), implant_margin=0))  # 1 nm over the tap
    assert code != 0, out
    assert "crosses" in out


def test_pair_just_outside_the_ring_fails(tmp_path, capsys):
    code, out = run(capsys, ringed(tmp_path, pair_at=(3.801, 0), implant_margin=0))  # 1 nm past its outer edge
    assert code != 0, out
    assert "not inside any closed tap ring" in out


# CLASS 3: the ring must tie the body of the pair.

def test_pmos_ring_on_a_separate_nwell_fails(tmp_path, capsys):
    code, out = check(cases.pmos_in_own_well("band"), capsys, tmp_path)
    assert code != 0, out
    assert "PMOS pair" in out and "does not tie its body" in out


@pytest.mark.parametrize("well, deep", [("full", False), ("band", True)])
def test_pmos_ring_on_the_pairs_nwell_passes(tmp_path, capsys, well, deep):
    # one n-well under ring and pair, or two n-wells joined by a deep n-well
    code, out = check(cases.pmos_in_own_well(well, deep), capsys, tmp_path)
    assert code == 0, out


def test_nmos_pair_in_dnwell_with_ring_outside_fails(tmp_path, capsys):
    code, out = check(cases.nmos_in_dnwell(ring_inside=False), capsys, tmp_path)
    assert code != 0, out
    assert "NMOS pair" in out and "does not tie its body" in out and "deep n-well" in out


def test_nmos_pair_in_dnwell_with_ring_in_the_same_dnwell_passes(tmp_path, capsys):
    code, out = check(cases.nmos_in_dnwell(ring_inside=True), capsys, tmp_path)
    assert code == 0, out


def test_nmos_pair_in_substrate_with_ring_on_dnwell_fails(tmp_path, capsys):
    code, out = check(cases.nmos_ring_in_dnwell(), capsys, tmp_path)
    assert code != 0, out
    assert "does not tie its body" in out


# CLASS 4: pairs are found by their devices, whatever their cells are named.

@pytest.mark.parametrize("flat", [False, True])
def test_unnamed_unringed_pair_beside_a_ringed_one_fails(tmp_path, capsys, flat):
    code, out = check(cases.named_and_unnamed(flat=flat), capsys, tmp_path)
    assert code != 0, out
    problems = [line for line in out.splitlines() if "tap ring" in line]
    assert len(problems) == 1, out
    assert "is not inside any closed tap ring" in problems[0]
    assert ("top" if flat else "input_stage") + " at (30.000, 0.000)" in problems[0]


@pytest.mark.parametrize("flat", [False, True])
def test_unnamed_ringed_pair_beside_a_ringed_one_passes(tmp_path, capsys, flat):
    code, out = check(cases.named_and_unnamed(unnamed_ringed=True, flat=flat), capsys, tmp_path)
    assert code == 0, out


@pytest.mark.parametrize("flat", [False, True])
def test_flattened_or_renamed_clean_layout_passes(tmp_path, capsys, flat):
    code, out = check(cases.hierarchy(flat=flat), capsys, tmp_path)
    assert code == 0, out


def test_renamed_pair_without_ring_is_found_in_its_cell(tmp_path, capsys):
    code, out = check(cases.hierarchy(ringed_pair=False), capsys, tmp_path)
    assert code != 0, out
    assert "input_pair at (12.000, 23.000)" in out and "is not inside any closed tap ring" in out


def test_mirrors_with_dummies_beside_a_ringed_pair_need_no_ring(tmp_path, capsys):
    code, out = check(cases.mirror_beside_pair(), capsys, tmp_path)
    assert code == 0, out


@pytest.mark.parametrize("case", [lambda: cases.mirror_beside_pair(with_pair=False),
                                  cases.dummy_on_body, cases.lone_transistor],
                         ids=["mirrors", "dummy_gated_by_the_body", "one_transistor"])
def test_layout_with_no_pair_is_nothing_to_check(tmp_path, capsys, case):
    code, out = check(case(), capsys, tmp_path)
    assert code != 0, out
    assert "nothing to check" in out


# CLASS 5: pairs are found by their connectivity, whatever their diffusions.

def test_pair_on_two_diffusions_is_found(tmp_path, capsys):
    code, out = check(cases.split_source(), capsys, tmp_path)
    assert code != 0, out
    assert "top at (0.000, 0.000)" in out and "is not inside any closed tap ring" in out


def test_pair_of_two_separate_devices_in_one_ring_passes(tmp_path, capsys):
    code, out = check(cases.separate_devices("one"), capsys, tmp_path)
    assert code == 0, out


def test_pair_of_two_devices_each_in_its_own_ring_fails(tmp_path, capsys):
    code, out = check(cases.separate_devices("each"), capsys, tmp_path)
    assert code != 0, out
    assert "NMOS pair has its devices in 2 separate tap rings" in out


def test_unit_finger_array_without_ring_is_found(tmp_path, capsys):
    code, out = check(cases.unit_array(), capsys, tmp_path)
    assert code != 0, out
    problems = [line for line in out.splitlines() if "tap ring" in line]
    assert len(problems) == 1, out
    assert "top at (0.000, 0.000)" in problems[0] and "is not inside any closed tap ring" in problems[0]


def test_unit_finger_array_in_ring_passes(tmp_path, capsys):
    code, out = check(cases.unit_array(ringed=True), capsys, tmp_path)
    assert code == 0, out


# CLASS 6: poly under the resistor marker (66/13) is no wire.

def test_pair_with_gates_joined_by_a_poly_resistor_is_found(tmp_path, capsys):
    code, out = check(cases.gate_resistor(), capsys, tmp_path)
    assert code != 0, out
    assert "top at (0.000, 0.000)" in out and "is not inside any closed tap ring" in out


def test_ringed_pair_with_gates_joined_by_a_poly_resistor_passes(tmp_path, capsys):
    code, out = check(cases.gate_resistor(ringed=True, beside=False), capsys, tmp_path)
    assert code == 0, out


# CLASS 7: a ring may hold its pair in several holes.

def test_pair_in_two_rows_split_by_a_tap_bar_passes(tmp_path, capsys):
    code, out = check(cases.two_rows("bar"), capsys, tmp_path)
    assert code == 0, out


def test_pair_in_two_rows_of_a_plain_ring_passes(tmp_path, capsys):
    code, out = check(cases.two_rows("plain"), capsys, tmp_path)
    assert code == 0, out


def test_pair_with_one_row_outside_its_ring_fails(tmp_path, capsys):
    code, out = check(cases.two_rows("top"), capsys, tmp_path)
    assert code != 0, out
    assert "crosses its tap ring" in out


# the built test cells, drawn by Magic from lacon/blocks/cells.py

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    from lacon.blocks import build, cells
    assert shutil.which("magic"), "magic is not on PATH"
    out = tmp_path_factory.mktemp("built")
    return {name: build.build_layout(name, cells.TEST_CELLS[name]()[0], out)
            for name in ("lacon_pair_cc_small", "lacon_pair_pmos")}


def reread(path, flat=False, rename=False, drop_ring=False):
    layout = kdb.Layout()
    layout.read(str(path))
    if drop_ring:
        for cell in list(layout.each_cell()):
            if cell.name.startswith("lacon_ring"):
                layout.delete_cell(cell.cell_index())
    if flat:
        draw.flattened(layout)
    if rename:
        for cell in layout.each_cell():
            cell.name = cell.name.replace("lacon_diffpair", "block").replace("lacon_pair", "amp")
    return layout


@pytest.mark.parametrize("name", ["lacon_pair_cc_small", "lacon_pair_pmos"])
@pytest.mark.parametrize("flat, rename", [(False, False), (True, False), (False, True), (True, True)])
def test_built_cell_passes_flattened_or_renamed(built, tmp_path, capsys, name, flat, rename):
    code, out = check(reread(built[name], flat, rename), capsys, tmp_path)
    assert code == 0, out


@pytest.mark.parametrize("name", ["lacon_pair_cc_small", "lacon_pair_pmos"])
@pytest.mark.parametrize("flat, rename", [(False, False), (True, True)])
def test_built_cell_without_its_ring_fails(built, tmp_path, capsys, name, flat, rename):
    code, out = check(reread(built[name], flat, rename, drop_ring=True), capsys, tmp_path)
    assert code != 0, out
    assert "is not inside any closed tap ring" in out
