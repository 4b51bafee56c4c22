import os
import re
from pathlib import Path

import pytest

from isoslice import array, padcdl
from isoslice.padcdl import CdlError

CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "pads_small.cdl"


def converted(tmp_path, cells=("demo_pad",), source=SMALL):
    return padcdl.convert(source, tmp_path / "out.cdl", list(cells)).read_text()


def with_line(tmp_path, line, after="DD1 a b dpantenna m=1 w=1u l=2u a=2p p=6u"):
    """The small case with one line added after another; returns (path, number of the added line)."""
    lines = SMALL.read_text().splitlines()
    at = lines.index(after) + 1
    lines.insert(at, line)
    path = tmp_path / "case.cdl"
    path.write_text("\n".join(lines) + "\n")
    return path, at + 1


# KNOWN FORMS

def test_callees_come_first_and_others_are_left_out(tmp_path):
    text = converted(tmp_path)
    names = re.findall(r"^\.SUBCKT (\S+)", text, re.M)
    assert names == ["demo_clamp", "demo_guard", "demo_pad"]
    assert text.count(".ENDS") == 3


def test_mos_and_continuation(tmp_path):
    text = converted(tmp_path)
    assert "MN0<1> pad gate tie sub! sg13_hv_nmos m=1 w=2.2u l=500.0n ng=1" in text
    assert "MN0<2> pad gate tie sub! sg13_hv_nmos m=1 w=2.2u l=500.0n ng=1" in text
    assert "MP0 net1 core vdd vdd sg13_hv_pmos m=1 w=4u l=450.00n ng=2" in text


def test_diode_and_tie(tmp_path):
    text = converted(tmp_path)
    assert "DD0 sub! gate dantenna m=1 w=600n l=600n a=360f p=2.4u" in text
    assert "XR0 tie sub! ptap1 r=12.5 A=40p Perim=25u w=6u l=6u" in text


def test_resistor_becomes_rppd_with_its_substrate(tmp_path):
    text = converted(tmp_path)
    assert "XRR3 pin1 mid sub! rppd m=1 l=5u w=1u ps=180n trise=0.0 b=0" in text
    assert "XRR4 mid pin2 pin2 rppd m=1 l=3u w=500n ps=180n trise=0.0 b=0" in text
    assert "$" not in text.split("\n", 1)[1]


def test_resistor_tag_before_substrate(tmp_path):
    path, _ = with_line(tmp_path, "RR9 a b 10 $[res_rppd] $SUB=sub! w=1u l=2u")
    assert "XRR9 a b sub! rppd w=1u l=2u" in converted(tmp_path, ["demo_spare"], path)


def test_instance_loses_slash(tmp_path):
    text = converted(tmp_path)
    assert "XI0 net1 pad vss demo_clamp" in text
    assert "/" not in text.split("\n", 1)[1]


def test_subcircuit_without_ports(tmp_path):
    assert ".SUBCKT demo_gallery\n" in converted(tmp_path, ["demo_gallery"])


# UNKNOWN OR GARBLED FORMS

GARBLED = [
    ("C1 a b 1p", "unknown element"),
    ("L1 a b 1n", "unknown element"),
    ("Q1 a b c npn13G2", "unknown element"),
    ("RR9 a b 10 $SUB=sub! $[res_rhigh] w=1u l=2u", "unknown resistor device"),
    ("RR9 a b 10 $[res_rppd] w=1u l=2u", "one $SUB="),
    ("RR9 a b 10 $SUB=sub! w=1u l=2u", "one $SUB="),
    ("RR9 a b 10 $SUB=sub! $[res_rppd] $X=1 w=1u l=2u", "one $SUB="),
    ("RR9 a b $SUB=sub! $[res_rppd] w=1u l=2u", "two nodes and a value"),
    ("RR9 a b 10 $SUB=sub! $[res_rppd] w=1u", "no w or l"),
    ("MN9 a b c sg13_hv_nmos w=1u l=1u", "four nodes"),
    ("MN9 a b c d nfet w=1u l=1u", "sg13 MOS model"),
    ("MN9 a b c d sg13_hv_nmos w=1u", "no w or l"),
    ("MN9 a b c d sg13_hv_nmos w=1u l=1u foo=2", "unexpected parameter"),
    ("MN9 a b c d sg13_hv_nmos w=wide l=1u", "is not a number"),
    ("MN9 a b c d sg13_hv_nmos w=1u w=2u l=1u", "given twice"),
    ("DD9 a b zener m=1", "dantenna or dpantenna"),
    ("DD9 a$ b dantenna m=1", "garbled node"),
    ("XI9 a b demo_clamp", "needs '/'"),
    ("XI9 a b /", "names no cell"),
    ("XI9 a b / demo_guard m=2", "unexpected parameters"),
    ("XR9 a / ptap1 r=1", "exactly two nodes"),
    (".GLOBAL sub!", "unknown card"),
    (".INCLUDE other.cdl", "unknown card"),
    (".SUBCKT inner a", ".SUBCKT inside"),
    ("9X a b c", "garbled element name"),
]


@pytest.mark.parametrize("line, message", GARBLED, ids=[line.split()[0] for line, _ in GARBLED])
def test_garbled_line_fails_with_its_place(tmp_path, line, message):
    path, number = with_line(tmp_path, line)
    with pytest.raises(CdlError) as error:
        padcdl.read_cdl(path)
    assert message in str(error.value)
    assert f"case.cdl:{number}:" in str(error.value)


def test_param_with_values_fails(tmp_path):
    path, number = with_line(tmp_path, ".PARAM scale=2", after=".PARAM")
    with pytest.raises(CdlError, match=f"case.cdl:{number}: .PARAM with values"):
        padcdl.read_cdl(path)


def test_continuation_after_comment_fails(tmp_path):
    path, number = with_line(tmp_path, "+ w=1u", after="*.PININFO pin1:B pin2:B")
    with pytest.raises(CdlError, match=f"case.cdl:{number}: continuation"):
        padcdl.read_cdl(path)


def test_continuation_at_start_fails(tmp_path):
    path = tmp_path / "case.cdl"
    path.write_text("+ m=1\n" + SMALL.read_text())
    with pytest.raises(CdlError, match="case.cdl:1: continuation"):
        padcdl.read_cdl(path)


def test_element_outside_subcircuit_fails(tmp_path):
    path = tmp_path / "case.cdl"
    path.write_text(SMALL.read_text() + "MN9 a b c d sg13_hv_nmos w=1u l=1u\n")
    with pytest.raises(CdlError, match="outside any subcircuit"):
        padcdl.read_cdl(path)


def test_stray_ends_fails(tmp_path):
    path = tmp_path / "case.cdl"
    path.write_text(SMALL.read_text() + ".ENDS\n")
    with pytest.raises(CdlError, match=".ENDS outside"):
        padcdl.read_cdl(path)


def test_ends_with_other_name_fails(tmp_path):
    path = tmp_path / "case.cdl"
    path.write_text(SMALL.read_text().replace(".ENDS demo_pad", ".ENDS demo_spare"))
    with pytest.raises(CdlError, match="does not close demo_pad"):
        padcdl.read_cdl(path)


def test_unclosed_subcircuit_fails(tmp_path):
    path = tmp_path / "case.cdl"
    path.write_text(SMALL.read_text().rsplit(".ENDS", 1)[0])
    with pytest.raises(CdlError, match="demo_gallery .* has no .ENDS"):
        padcdl.read_cdl(path)


def test_subcircuit_defined_twice_fails(tmp_path):
    path = tmp_path / "case.cdl"
    path.write_text(SMALL.read_text() + ".SUBCKT demo_spare a b\n.ENDS\n")
    with pytest.raises(CdlError, match="demo_spare is defined twice"):
        padcdl.read_cdl(path)


def test_undefined_callee_fails(tmp_path):
    path, number = with_line(tmp_path, "XI9 a b / demo_missing")
    with pytest.raises(CdlError, match=f"case.cdl:{number}: demo_missing is not defined"):
        padcdl.convert(path, tmp_path / "out.cdl", ["demo_spare"])


def test_wrong_node_count_fails(tmp_path):
    path, number = with_line(tmp_path, "XI9 a b c / demo_guard")
    with pytest.raises(CdlError, match=f"case.cdl:{number}: 3 nodes for demo_guard, which has 2 ports"):
        padcdl.convert(path, tmp_path / "out.cdl", ["demo_spare"])


def test_self_call_fails(tmp_path):
    path, _ = with_line(tmp_path, "XI9 a b / demo_spare")
    with pytest.raises(CdlError, match="calls itself"):
        padcdl.convert(path, tmp_path / "out.cdl", ["demo_spare"])


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(CdlError, match="demo_absent is not in the CDL file"):
        padcdl.convert(SMALL, tmp_path / "out.cdl", ["demo_absent"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(CdlError, match="no such CDL file"):
        padcdl.read_cdl(tmp_path / "absent.cdl")
    assert padcdl.main(["padcdl", str(tmp_path / "absent.cdl"), str(tmp_path / "out.cdl"), "demo_pad"]) == 1
    assert not (tmp_path / "out.cdl").exists()


def test_empty_and_binary_files_fail(tmp_path):
    empty = tmp_path / "empty.cdl"
    empty.write_text("* nothing here\n")
    with pytest.raises(CdlError, match="no subcircuit"):
        padcdl.read_cdl(empty)
    binary = tmp_path / "binary.cdl"
    binary.write_bytes(b"\xff\xfe\x00.SUBCKT")
    with pytest.raises(CdlError, match="not a text file"):
        padcdl.read_cdl(binary)


# KIT FILE

def test_kit_cdl_converts_for_the_array(tmp_path):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / array.KIT_CDL
    cells = [*array.PADS, array.FILLER]
    text = padcdl.convert(kit, tmp_path / "pads.cdl", cells).read_text()
    names = re.findall(r"^\.SUBCKT (\S+)", text, re.M)
    assert set(cells) <= set(names)
    assert re.search(r"^XRR0 pad core sub! rppd ", text, re.M)
    assert not re.search(r"^R", text, re.M)
