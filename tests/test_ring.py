import json
import re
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
  sg13g2_IOPadOut4mA pad0 (.pad(pad0_pad), .c2p(drive1));
  sg13g2_IOPadOut4mA pad1 (.pad(pad1_pad), .c2p(drive2));
  sg13g2_IOPadAnalog pad2 (.pad(pad2_pad), .padres(high1));
  sg13g2_IOPadAnalog pad3 (.pad(pad3_pad), .padres(high2));
  ls_dls_inv_1 slice1 (.A(drive1), .Y(high1));
  ls_dls_buf_1 slice2 (.A(drive2), .Y(high2));
endmodule
"""
SMALL_DEF = [("pad0", "sg13g2_IOPadOut4mA", 0, 0, "N"), ("pad1", "sg13g2_IOPadOut4mA", 80000, 0, "N"),
             ("pad2", "sg13g2_IOPadAnalog", 160000, 0, "N"), ("pad3", "sg13g2_IOPadAnalog", 240000, 0, "N"),
             ("slice1", "ls_dls_inv_1", 0, 180000, "N"), ("slice2", "ls_dls_buf_1", 80000, 180000, "FN"),
             ("driver1", "sg13g2_buf_1", 20160, 204120, "N")]


# NETLIST
def test_committed_ring_places_every_slice():
    placed = ring.check_netlist(VERILOG, SLICES)
    masters = {master for master, _, _ in placed}
    assert set(SLICES) <= masters


def test_committed_schematic_places_every_slice():
    cells = {line.split()[-1] for line in SCHEMATIC.splitlines() if line.startswith("X")}
    assert set(SLICES) <= cells


def test_committed_schematic_agrees_with_the_netlist():
    rows = [line.split() for line in SCHEMATIC.splitlines() if line.startswith("X")]
    schematic = {words[0][1:]: (words[-1], words[1:3]) for words in rows if words[0].startswith("Xslice")}
    netlist = {name: (master, [pins["A"], pins["Y"]]) for master, name, pins in ring.instances(VERILOG) if name.startswith("slice")}
    assert schematic == netlist


def test_bench_expects_each_slice_at_its_own_level():
    """Pads on a low Y in each operating point, from the drivers' and slices' own functions."""
    bench = (ROOT / "benches" / "pad_ring" / "ring_paths.sp").read_text()
    first, second = bench.split("alter vpad0 dc = 0")
    netlist = ring.instances(VERILOG)
    inverting = {"sg13g2_buf_1": False, "sg13g2_inv_1": True, "ls_dls_inv_1": True, "ls_dls_buf_1": False}
    drivers = {pins.get("X") or pins.get("Y"): master for master, _, pins in netlist if master.startswith("sg13g2_") and "IOPad" not in master}
    analog = {pins["padres"]: name for master, name, pins in netlist if master == "sg13g2_IOPadAnalog"}
    for block, high in ((first, True), (second, False)):
        low = set()
        for master, _, pins in netlist:
            if master in SLICES:
                level = high ^ inverting[drivers[pins["A"]]] ^ inverting[master]
                if not level:
                    low.add(analog[pins["Y"]])
        lines = block.splitlines()
        listed = {re.search(r"v\((pad\d+)_pad\)", lines[index - 1]).group(1) for index, line in enumerate(lines)
                  if line.startswith('echo "slice_low_v')}
        assert listed == low
    assert {"pad12", "pad11"} <= set(analog.values())


def script_placement():
    """Pad count and {slice number: turn} from the OpenROAD script's placement loops."""
    script = (ROOT / "ring" / "pad_ring.tcl").read_text()
    pads = int(re.search(r"\$number < (\d+)", script).group(1))
    words = re.search(r"foreach \{number turn\} \{([^}]*)\}", script).group(1).split()
    return pads, dict(zip(words[::2], words[1::2]))


def test_committed_ring_places_each_slice_in_both_turns():
    _, turns = script_placement()
    masters = {name: master for master, name, _ in ring.instances(VERILOG)}
    for cell in SLICES:
        assert {turn for number, turn in turns.items() if masters[f"slice{number}"] == cell} == {"R0", "MY"}


def test_committed_ring_sits_each_slice_on_its_output_pad():
    pads, turns = script_placement()
    netlist = ring.instances(VERILOG)
    masters = {name: master for master, name, _ in netlist}
    placed = [(f"pad{number}", masters[f"pad{number}"], 80000 * number, 0, "N") for number in range(pads)]
    placed += [(f"slice{number}", masters[f"slice{number}"], 80000 * int(number), 180000, "FN" if turn == "MY" else "N")
               for number, turn in turns.items()]
    assert len(turns) == len([name for name in masters if name.startswith("slice")])
    ring.check_slice_pads(placed, netlist, MACROS, SLICES, 80.0, 15.12)


def test_small_ring_passes():
    assert [name for _, name, _ in ring.check_netlist(SMALL, SLICES)] == ["pad0", "pad1", "pad2", "pad3", "slice1", "slice2"]


@pytest.mark.parametrize("pin", ["c2p", "c2p_en"])
def test_slice_output_on_core_pin_fails(pin):
    text = SMALL.replace(".c2p(drive1)", f".{pin}(high1)")
    with pytest.raises(RingError, match=rf"slice1.Y \(VDDH\) drives pad0.{pin}"):
        ring.check_netlist(text, SLICES)


def test_buffer_output_on_core_pin_fails():
    text = SMALL.replace(".c2p(drive1)", ".c2p(high2)")
    with pytest.raises(RingError, match=r"slice2.Y \(VDDH\) drives pad0.c2p, which takes 1.2 V$"):
        ring.check_netlist(text, SLICES)


@pytest.mark.parametrize("change, output", [(".padres(high2)", "slice2.Y"), (".padres(high1)", "slice1.Y")])
def test_slice_output_off_every_padres_fails(change, output):
    text = SMALL.replace(change, ".padres(spare)")
    with pytest.raises(RingError, match=rf"^{output} reaches no padres pin$"):
        ring.check_netlist(text, SLICES)


def test_slice_output_on_a_bond_pad_alone_fails():
    text = SMALL.replace(".pad(pad3_pad), .padres(high2)", ".pad(high2)")
    with pytest.raises(RingError, match=r"^slice2.Y reaches no padres pin$"):
        ring.check_netlist(text, SLICES)


def test_unconnected_slice_output_fails():
    text = SMALL.replace(".A(drive2), .Y(high2)", ".A(drive2)")
    with pytest.raises(RingError, match=r"slice2.Y reaches no padres pin"):
        ring.check_netlist(text, SLICES)


def test_slice_input_on_core_pin_passes():
    ring.check_netlist(SMALL, SLICES)  # A shares its net with c2p, which is the 1.2 V side


def test_missing_slice_fails():
    slices = dict(SLICES, ls_other_1={"pins": {"A": "INPUT SIGNAL", "Y": "OUTPUT SIGNAL"}})
    with pytest.raises(RingError, match="places no ls_other_1"):
        ring.check_netlist(SMALL, slices)


def test_missing_buffer_fails():
    text = SMALL.replace("ls_dls_buf_1 slice2", "ls_dls_inv_1 slice2")
    with pytest.raises(RingError, match="^the ring places no ls_dls_buf_1$"):
        ring.check_netlist(text, SLICES)


def test_garbled_connections_fail():
    with pytest.raises(RingError, match="connections not understood"):
        ring.check_netlist(SMALL.replace(".A(drive1), .Y(high1)", "drive1, high1"), SLICES)


# SLICES ON THEIR PADS
def test_small_placement_passes():
    ring.check_slice_pads(SMALL_DEF, ring.instances(SMALL), MACROS, SLICES, 80.0, 15.12)


@pytest.mark.parametrize("move, message", [
    (("slice2", "ls_dls_buf_1", 90000, 180000, "FN"), "placement: slice 1 at x 90 is on no pad cell's origin"),
    (("slice2", "ls_dls_buf_1", 80000, 180005, "FN"), "placement: slice 1 at y 180.005 is off the core edge"),
    (("slice2", "ls_dls_buf_1", 80000, 180000, "S"), "placement: slice 1 is in S, not R0 or MY"),
    (("slice2", "ls_dls_buf_1", 0, 180000, "FN"), "placement: slices 0 and 1 share sg13g2_IOPadOut4mA at x 0"),
])
def test_slice_off_its_pad_fails(move, message):
    placed = [move if entry[0] == move[0] else entry for entry in SMALL_DEF]
    with pytest.raises(RingError, match=re.escape(message)):
        ring.check_slice_pads(placed, ring.instances(SMALL), MACROS, SLICES, 80.0, 15.12)


def test_slice_on_an_analog_pad_fails():
    placed = [("slice2", "ls_dls_buf_1", 160000, 180000, "FN") if entry[0] == "slice2" else entry for entry in SMALL_DEF]
    with pytest.raises(RingError, match="^slice2 sits on pad2, which has no c2p net$"):
        ring.check_slice_pads(placed, ring.instances(SMALL), MACROS, SLICES, 80.0, 15.12)


def test_slice_beside_the_pad_it_reads_fails():
    text = SMALL.replace(".A(drive2), .Y(high2)", ".A(drive1), .Y(high2)")
    with pytest.raises(RingError, match=r"^slice2 sits on pad1, whose c2p \(drive2\) is on none of its inputs$"):
        ring.check_slice_pads(SMALL_DEF, ring.instances(text), MACROS, SLICES, 80.0, 15.12)


def test_gap_in_the_ring_pads_fails():
    placed = [("pad3", "sg13g2_IOPadAnalog", 250000, 0, "N") if entry[0] == "pad3" else entry for entry in SMALL_DEF]
    with pytest.raises(RingError, match=r"sg13g2_IOPadAnalog at \(250, 0\) R0 does not abut"):
        ring.check_slice_pads(placed, ring.instances(SMALL), MACROS, SLICES, 80.0, 15.12)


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
