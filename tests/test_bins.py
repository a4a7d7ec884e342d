"""lacon.bins and `lacon check bins`.  Needs the sky130A kit under $PDK_ROOT."""
import shutil
from pathlib import Path

import pytest

from lacon import bins, cli

CASES = Path(__file__).parent / "cases" / "bins"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"


def check(tmp_path, text):
    path = tmp_path / "t.spice"
    path.write_text(text)
    return bins.check_netlist(path)


def device(params, model=NFET):
    return f".subckt t d g s b\nXM1 d g s b {model} {params}\n.ends t\n"


# ---------------------------------------------------------------- the kit points

def test_point_counts():
    nfet, pfet = bins.points("nfet_01v8_lvt"), bins.points("pfet_01v8_lvt")
    assert (len(nfet), len(pfet), len(nfet) + len(pfet)) == (17, 40, 57)


def test_nfet_points_exactly():
    want = {(w, l) for w in (1.0, 3.0, 5.0, 7.0) for l in (0.5, 1.0, 2.0)}
    want |= {(1.0, 4.0), (3.0, 4.0), (5.0, 4.0), (0.42, 1.0), (7.0, 8.0)}
    assert bins.points("nfet_01v8_lvt") == sorted(want)


def test_points_are_sorted_and_not_short():
    for model in bins.MODELS:
        pts = bins.points(model)
        assert pts == sorted(pts)
        assert all(l >= 0.35 for _, l in pts)


def test_tt_extra_lines_are_not_points():
    # listed after the last tt bin, reusing bin 002, with no parameter block
    assert not bins.is_binned("nfet_01v8_lvt", 2.04, 6.0)
    assert (2.04, 6.0) not in bins.points("nfet_01v8_lvt")


@pytest.mark.parametrize("model, w, l, want", [
    ("nfet_01v8_lvt", 1, 4, True),
    ("nfet_01v8_lvt", 4.99, 2, False),      # 10 nm narrow
    ("nfet_01v8_lvt", 5.01, 2, False),      # 10 nm wide
    ("nfet_01v8_lvt", 5, 1.99, False),
    ("nfet_01v8_lvt", 4.999, 2, True),      # within 1 nm
    ("nfet_01v8_lvt", 5, 2.001, True),
    ("nfet_01v8_lvt", 1, 0.15, False),      # a kit bin, but shorter than 0.35
    ("nfet_01v8_lvt", 3, 1.5, False),       # a pfet point only
    ("pfet_01v8_lvt", 3, 1.5, True),
    ("pfet_01v8_lvt", 0.42, 0.35, True),
])
def test_is_binned(model, w, l, want):
    assert bins.is_binned(model, w, l) is want


def test_unknown_model_has_no_points():
    with pytest.raises(ValueError):
        bins.points("nfet_01v8")


# ---------------------------------------------------------------- broken kits

def kit_copy(tmp_path):
    root = tmp_path / "sky130A"
    spice = root / "libs.ref" / "sky130_fd_pr" / "spice"
    spice.mkdir(parents=True)
    for model in bins.MODELS:
        for corner in bins.CORNERS:
            src = bins.kit_file(model, corner)
            shutil.copy(src, spice / src.name)
    return root


def edit(path, old, new):
    text = path.read_text()
    assert text.count(old) == 1, old
    path.write_text(text.replace(old, new))


def block(lines, header):
    """Index range of a bin's header and the lines up to the next bin header."""
    start = next(i for i, s in enumerate(lines) if header in s)
    end = start + 1
    while "Bin " not in lines[end]:
        end += 1
    return start, end


def test_kit_copy_reads_like_the_kit(tmp_path):
    root = kit_copy(tmp_path)
    for model in bins.MODELS:
        assert bins.points(model, root) == bins.points(model)


@pytest.mark.parametrize("count", [37, 39])
def test_wrong_bin_count_raises(tmp_path, count):
    root = kit_copy(tmp_path)
    path = bins.kit_file("nfet_01v8_lvt", "ss", root)
    edit(path, "Number of bins: 38", f"Number of bins: {count}")
    with pytest.raises(bins.KitError, match="Number of bins"):
        bins.points("nfet_01v8_lvt", root)


def test_missing_bin_count_raises(tmp_path):
    root = kit_copy(tmp_path)
    path = bins.kit_file("pfet_01v8_lvt", "ff", root)
    edit(path, "* Number of bins: 40\n", "")
    with pytest.raises(bins.KitError, match="Number of bins"):
        bins.points("pfet_01v8_lvt", root)


@pytest.mark.parametrize("new_header, message", [
    ("Bin 005, W = 9.0, L = 9.0", "repeated bin number 005"),
    ("Bin 099, W = 1.0, L = 0.25", "repeated bin W = 1, L = 0.25"),
])
def test_repeated_bin_raises(tmp_path, new_header, message):
    # a second parameterised copy of bin 005 (W 1, L 0.25), the count kept right
    root = kit_copy(tmp_path)
    path = bins.kit_file("nfet_01v8_lvt", "ff", root)
    lines = path.read_text().splitlines(keepends=True)
    start, end = block(lines, "Bin 005, W = 1.0, L = 0.25")
    copy = [s.replace("Bin 005, W = 1.0, L = 0.25", new_header) for s in lines[start:end]]
    path.write_text("".join(lines[:end] + copy + lines[end:]).replace(
        "Number of bins: 38", "Number of bins: 39"))
    with pytest.raises(bins.KitError, match=message):
        bins.points("nfet_01v8_lvt", root)


@pytest.mark.parametrize("corner", ["tt", "fs"])
def test_point_must_be_in_every_corner(tmp_path, corner):
    # drop the parameters of W 5, L 1 from one corner (first or last read)
    root = kit_copy(tmp_path)
    path = bins.kit_file("nfet_01v8_lvt", corner, root)
    lines = path.read_text().splitlines(keepends=True)
    start, end = block(lines, "Bin 014, W = 5.0, L = 1.0")
    lines[start + 1:end] = [s for s in lines[start + 1:end] if not s.startswith("+")]
    path.write_text("".join(lines).replace("Number of bins: 38", "Number of bins: 37"))
    pts = bins.points("nfet_01v8_lvt", root)
    assert len(pts) == 16 and (5.0, 1.0) not in pts
    assert not bins.is_binned("nfet_01v8_lvt", 5, 1, root)


def test_missing_kit_file_raises(tmp_path):
    root = kit_copy(tmp_path)
    bins.kit_file("pfet_01v8_lvt", "sf", root).unlink()
    with pytest.raises(bins.KitError, match="cannot read"):
        bins.points("pfet_01v8_lvt", root)


def test_missing_pdk_root_raises(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(bins.KitError, match="PDK_ROOT"):
        bins.points("nfet_01v8_lvt")


def test_cli_fails_on_broken_kit(tmp_path, monkeypatch, capsys):
    root = kit_copy(tmp_path)
    edit(bins.kit_file("nfet_01v8_lvt", "sf", root), "Number of bins: 38", "Number of bins: 36")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert cli.main(["check", "bins", str(CASES / "schematic.spice")]) == 1
    assert "Number of bins" in capsys.readouterr().out


# ---------------------------------------------------------------- netlists

def test_case_netlists_pass():
    assert bins.check_netlist(CASES / "schematic.spice") == []
    assert bins.check_netlist(CASES / "extracted.spice") == []


@pytest.mark.parametrize("params", [
    "W=1 L=4",
    "W=5 L=2 nf=1 mult=1 m=1",
    "w=5 l=2 NF=1 M=1",
    "W = 5 L = 2",
    "ad=1.45 pd=10.58 as=0.8 ps=5.2 w=5 l=2",
    "w=5u l=2u",
    "w=5U l=2um",
    "w=5e-06 l=2e-06",
    "w=5000n l=2000n",
    "W=5 L=2 m=1.0",
    "W=5 L=2 $ an inline comment",
])
def test_device_passes(tmp_path, params):
    assert check(tmp_path, device(params)) == []


@pytest.mark.parametrize("params, message", [
    ("W=2.04 L=6.0", "not a characterised point"),
    ("W=4.99 L=2", "not a characterised point"),
    ("W=5 L=2.01", "not a characterised point"),
    ("w=4.99u l=2u", "not a characterised point"),
    ("w=4.99e-06 l=2e-06", "not a characterised point"),
    ("W=1 L=0.15", "not a characterised point"),
    ("W=3 L=1.5", "not a characterised point"),
    ("W=5 L=2 m=2", "m=2, must be 1"),
    ("W=5 L=2 M=2", "m=2, must be 1"),
    ("W=5 L=2 mult=2", "mult=2, must be 1"),
    ("W=5 L=2 nf=2", "nf=2, must be 1"),
    ("W=5 L=2 NF=2", "nf=2, must be 1"),
    ("W=5 L=2 m=0.5", "m=0.5, must be 1"),
    ("W=5 L=2 m='2'", "must be 1"),
    ("L=2", "no W given"),
    ("W=5", "no L given"),
    ("W=five L=2", "cannot read length"),
    ("W={wn} L=2", "cannot read length"),
])
def test_device_fails(tmp_path, params, message):
    problems = check(tmp_path, device(params))
    assert len(problems) == 1 and message in problems[0], problems


def test_pfet_point_passes_for_pfet(tmp_path):
    assert check(tmp_path, device("W=3 L=1.5", PFET)) == []


@pytest.mark.parametrize("line", [
    "XM1 d g s b nokit W=5 L=2",
    "M1 d g s b nokit W=5 L=2",
    "XM1 d g s b sky130_fd_pr__nfet_01v8 W=5 L=2",
    "XM1 d g s b sky130_fd_pr__nfet_g5v0d10v5 W=5 L=2",
    "XM1 d g s b nfet_01v8_lvt W=5 L=2",
    "XM1 d g s b NOKIT",
    "XR1 a b sky130_fd_pr__res_xhigh_po_0p35 L=3",
])
def test_unknown_model_fails(tmp_path, line):
    problems = check(tmp_path, f".subckt t d g s b a\n{line}\n.ends t\n")
    assert len(problems) == 1 and "unknown model" in problems[0], problems


def test_local_subckt_instance_passes(tmp_path):
    text = (".subckt leaf d g s b\n" + f"XM1 d g s b {NFET} W=1 L=4\n" + ".ends\n"
            ".subckt top d g s b\nXA d g s b leaf\nXB d g s b LEAF\n.ends\n")
    assert check(tmp_path, text) == []


def test_local_subckt_named_like_a_fet_fails(tmp_path):
    text = (".subckt my_fet d g s b\n" + f"XM1 d g s b {NFET} W=1 L=4\n" + ".ends\n"
            "XA d g s b my_fet\n")
    problems = check(tmp_path, text)
    assert len(problems) == 1 and "unknown model my_fet" in problems[0], problems


def test_local_subckt_instance_with_m_fails(tmp_path):
    text = ".subckt leaf d g s b\n" + f"XM1 d g s b {NFET} W=1 L=4\n" + ".ends\nXA d g s b leaf m=2\n"
    problems = check(tmp_path, text)
    assert len(problems) == 1 and "m=2, must be 1" in problems[0], problems


def test_continuation_line_is_read(tmp_path):
    assert check(tmp_path, f"XM1 d g s b {NFET}\n* a comment\n+ W=5\n+ L=2\n") == []
    problems = check(tmp_path, f"XM1 d g s b {NFET}\n+ W=4.99\n+ L=2\n")
    assert problems == [f"{tmp_path / 't.spice'}:1: XM1: nfet_01v8_lvt W=4.99 L=2 "
                        "is not a characterised point"]


@pytest.mark.parametrize("first, second", [("W=5 L=2", "W=4.99 L=2"), ("W=4.99 L=2", "W=5 L=2")])
def test_every_device_is_checked(tmp_path, first, second):
    problems = check(tmp_path, f"XM1 d g s b {NFET} {first}\nXM2 d g s b {NFET} {second}\n")
    bad = "XM2" if "4.99" in second else "XM1"
    line = 2 if bad == "XM2" else 1
    assert len(problems) == 1 and problems[0].endswith(
        f":{line}: {bad}: nfet_01v8_lvt W=4.99 L=2 is not a characterised point"), problems


def test_control_block_is_skipped(tmp_path):
    text = f"XM1 d g s b {NFET} W=1 L=4\n.control\ntran 1n 1u\nplot v(d)\n.endc\n"
    assert check(tmp_path, text) == []


@pytest.mark.parametrize("text", [
    f"XM1 d g s b {NFET} W=5 L=2\n%%% garbage ###\n",
    f"XM1 d g s b {NFET} W=5 L=2 junk\n",
    f"XM1 d g s b {NFET} W=5 W=5 L=2\n",
    f"XM1 d g s b {NFET} W=5 L=2 'nf=2'\n",
    f"M1 d g s {NFET} W=5 L=2\n",
    f"+ W=5 L=2\nXM1 d g s b {NFET} W=5 L=2\n",
    f"XM1 d g s b {NFET} W=5 L=2\nR1 a\n",
    f"XM1 d g s b {NFET} W=5 L=2\n.ends\n",
    f".subckt t d g s b\nXM1 d g s b {NFET} W=5 L=2\n",
    f".subckt\nXM1 d g s b {NFET} W=5 L=2\n.ends\n",
    f"XM1 d g s b {NFET} W=5 L=2\n.control\nrun\n",
    "Miller OTA testbench\n",
    "XM1 W=5 L=2\n",
])
def test_garbled_netlist_fails(tmp_path, text):
    problems = check(tmp_path, text)
    assert len(problems) == 1 and "cannot parse" in problems[0], problems


def test_transistor_needs_four_terminals(tmp_path):
    problems = check(tmp_path, f"XM1 d g s {NFET} W=5 L=2\n")
    assert len(problems) == 1 and "3 terminals" in problems[0], problems


@pytest.mark.parametrize("text", ["", "* only a comment\n\n", ".subckt t a b\nR1 a b 1k\n.ends\n"])
def test_netlist_without_devices_fails(tmp_path, text):
    problems = check(tmp_path, text)
    assert len(problems) == 1 and "no devices" in problems[0], problems


def test_missing_netlist_fails(tmp_path):
    problems = bins.check_netlist(tmp_path / "absent.spice")
    assert len(problems) == 1 and "cannot read" in problems[0]


def test_unreadable_netlist_fails(tmp_path):
    (tmp_path / "binary.spice").write_bytes(b"XM1 \xff\xfe\x00 garbage\n")
    for path in (tmp_path, tmp_path / "binary.spice"):
        problems = bins.check_netlist(path)
        assert len(problems) == 1 and "cannot read" in problems[0], problems


# ---------------------------------------------------------------- the command

def test_cli_passes(capsys):
    argv = ["check", "bins", str(CASES / "schematic.spice"), str(CASES / "extracted.spice")]
    assert cli.main(argv) == 0
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 2 and all(line.endswith("ok, every device on a characterised point") for line in out)


@pytest.mark.parametrize("order", [0, 1])
def test_cli_fails_on_any_bad_netlist(tmp_path, capsys, order):
    bad = tmp_path / "bad.spice"
    bad.write_text(f"XM1 d g s b {NFET} W=2.04 L=6.0\nXM2 d g s b {NFET} W=5 L=2 nf=2\n")
    paths = [str(CASES / "schematic.spice"), str(bad)]
    if order:
        paths.reverse()
    assert cli.main(["check", "bins", *paths]) == 1
    out = capsys.readouterr().out.splitlines()
    problems = [line for line in out if line.startswith(str(bad))]
    assert len(problems) == 2 and len(out) == 3
    assert not any("ok" in line for line in problems)


def test_cli_fails_on_missing_netlist(tmp_path):
    assert cli.main(["check", "bins", str(tmp_path / "absent.spice")]) != 0


def test_cli_fails_on_no_netlist():
    assert cli.main(["check", "bins"]) != 0
