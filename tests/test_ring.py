import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from isoslice import frame, ring  # noqa: E402
from isoslice.ring import RingError  # noqa: E402

SLICES = json.loads((ROOT / "tech" / "slices.json").read_text())
VERILOG = (ROOT / "ring" / "pad_ring.v").read_text()
SCHEMATIC = (ROOT / "cells" / "pad_ring.cdl").read_text()
MACROS = frame.read_lef(frame.kit_root("ihp-sg13g2") / "libs.ref/sg13g2_io/lef/sg13g2_io.lef")

SMALL = """
module pad_ring ();
  sg13g2_IOPadOut4mA pad1 (.pad(pad1_pad), .c2p(drive));
  sg13g2_IOPadAnalog pad2 (.pad(pad2_pad), .padres(high));
  ls_dls_inv_1 slice1 (.A(drive), .Y(high));
endmodule
"""


# NETLIST
def test_committed_ring_places_every_slice():
    placed = ring.check_netlist(VERILOG, SLICES)
    masters = {master for master, _, _ in placed}
    assert set(SLICES) <= masters


def test_committed_schematic_places_every_slice():
    cells = {line.split()[-1] for line in SCHEMATIC.splitlines() if line.startswith("X")}
    assert set(SLICES) <= cells


def test_small_ring_passes():
    assert [name for _, name, _ in ring.check_netlist(SMALL, SLICES)] == ["pad1", "pad2", "slice1"]


@pytest.mark.parametrize("pin", ["c2p", "c2p_en"])
def test_slice_output_on_core_pin_fails(pin):
    text = SMALL.replace(".c2p(drive)", f".{pin}(high)")
    with pytest.raises(RingError, match=rf"slice1.Y \(VDDH\) drives pad1.{pin}"):
        ring.check_netlist(text, SLICES)


def test_slice_input_on_core_pin_passes():
    ring.check_netlist(SMALL, SLICES)  # A shares its net with c2p, which is the 1.2 V side


def test_missing_slice_fails():
    slices = dict(SLICES, ls_other_1={"pins": {"A": "INPUT SIGNAL", "Y": "OUTPUT SIGNAL"}})
    with pytest.raises(RingError, match="places no ls_other_1"):
        ring.check_netlist(SMALL, slices)


def test_garbled_connections_fail():
    with pytest.raises(RingError, match="connections not understood"):
        ring.check_netlist(SMALL.replace(".A(drive), .Y(high)", "drive, high"), SLICES)


# ROUTER REPORT
def test_empty_route_report_passes(tmp_path):
    (tmp_path / "route_drc.rpt").write_text("")
    ring.check_route_report(tmp_path / "route_drc.rpt")


def test_route_report_with_violation_fails(tmp_path):
    (tmp_path / "route_drc.rpt").write_text("violation type: Short\n  srcs: net1 net2\n")
    with pytest.raises(RingError, match=r"reports violations \(1\)"):
        ring.check_route_report(tmp_path / "route_drc.rpt")


def test_garbled_route_report_fails(tmp_path):
    (tmp_path / "route_drc.rpt").write_text("\x00\x01 something\n")
    with pytest.raises(RingError, match="unparsed"):
        ring.check_route_report(tmp_path / "route_drc.rpt")


def test_missing_route_report_fails(tmp_path):
    with pytest.raises(RingError, match="no report"):
        ring.check_route_report(tmp_path / "route_drc.rpt")


# DEF COMPONENTS
DEF = """COMPONENTS 2 ;
    - pad1 sg13g2_IOPadOut4mA + FIXED ( 80000 0 ) N ;
    - slice1 ls_dls_inv_1 + FIXED ( 160000 180000 ) FN ;
    - FILLER_0_0 sg13g2_fill_8 + SOURCE DIST + PLACED ( 20160 204120 ) FS ;
END COMPONENTS
"""


def test_components_are_read(tmp_path):
    (tmp_path / "ring.def").write_text(DEF)
    assert ring.components(tmp_path / "ring.def") == [
        ("pad1", "sg13g2_IOPadOut4mA", 80000, 0, "N"),
        ("slice1", "ls_dls_inv_1", 160000, 180000, "FN"),
        ("FILLER_0_0", "sg13g2_fill_8", 20160, 204120, "FS")]


def test_unplaced_component_fails(tmp_path):
    (tmp_path / "ring.def").write_text(DEF.replace("+ FIXED ( 80000 0 ) N ;", "+ UNPLACED ;"))
    with pytest.raises(RingError, match="not understood: - pad1"):
        ring.components(tmp_path / "ring.def")


def test_def_without_components_fails(tmp_path):
    (tmp_path / "ring.def").write_text("DESIGN pad_ring ;\nEND DESIGN\n")
    with pytest.raises(RingError, match="no placed components"):
        ring.components(tmp_path / "ring.def")


# LABELS
TEXTS = {"ls_dls_inv_1": [("VDDH", "Metal3", 40.0, 13.12), ("VSS", "Metal3", 40.0, 2.0), ("A", "Metal2", 66.0, 14.62)]}


def test_labels_of_pads_and_slice_rails():
    placed = [("pad1", "sg13g2_IOPadOut4mA", 80000, 0, "N"), ("slice1", "ls_dls_inv_1", 80000, 180000, "FN")]
    found = ring.labels(placed, MACROS, TEXTS, 80.0)
    assert sorted(label.text for label in found) == sorted(["vdd", "vss", "iovdd", "iovss", "pad1_pad", "VDDH"])
    vddh = next(label for label in found if label.text == "VDDH")
    assert (vddh.layer, vddh.x, vddh.y) == ("Metal3", pytest.approx(80.0 + 80.0 - 40.0), pytest.approx(193.12))


def test_slice_label_mirrored_in_fn():
    texts = {"ls_dls_inv_1": [("VDDH", "Metal3", 10.0, 13.12)]}
    for turn, x in (("N", 90.0), ("FN", 150.0)):
        placed = [("pad1", "sg13g2_IOPadOut4mA", 80000, 0, "N"), ("slice1", "ls_dls_inv_1", 80000, 180000, turn)]
        vddh = [label for label in ring.labels(placed, MACROS, texts, 80.0) if label.text == "VDDH"]
        assert [(label.x, label.y) for label in vddh] == [(pytest.approx(x), pytest.approx(193.12))]


def test_turned_pad_fails():
    with pytest.raises(RingError, match="placed S"):
        ring.labels([("pad1", "sg13g2_IOPadOut4mA", 80000, 0, "S")], MACROS, TEXTS, 80.0)


def test_ring_without_pad_fails():
    with pytest.raises(RingError, match="no pad"):
        ring.labels([("slice1", "ls_dls_inv_1", 80000, 180000, "N")], MACROS, TEXTS, 80.0)


def test_pad_without_supply_pin_fails():
    macro = MACROS["sg13g2_IOPadOut4mA"]
    broken = dict(MACROS)
    broken["sg13g2_IOPadOut4mA"] = frame.Macro(**{**macro.__dict__, "pins": {name: rects for name, rects in macro.pins.items()
                                                                            if name != "iovss"}})
    with pytest.raises(RingError, match="no iovss pin"):
        ring.labels([("pad1", "sg13g2_IOPadOut4mA", 80000, 0, "N")], broken, TEXTS, 80.0)


# LAYER MAP
def test_map_names_kit_numbers():
    text = ring.map_text(ring.layer_table())
    assert "Metal3 NET,SPNET,VIA 30 0" in text.splitlines()
    assert "TopVia2 NET,SPNET,VIA 133 0" in text.splitlines()
    assert len(text.splitlines()) == len(ring.METALS) + len(ring.CUTS) + 1
