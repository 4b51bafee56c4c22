import json
import re
from pathlib import Path

import pytest

from isoslice import frame
from isoslice.frame import FrameError

CASES = Path(__file__).resolve().parent / "cases"
LAYERS = ["Metal2", "Metal3"]
PIN_WIDTH = 0.50
KEEP_AWAY = 2.00
WIDTH = 80.0


def small_spans():
    return frame.kit_edge_pins(frame.read_lef(CASES / "pads_small.lef"), LAYERS, WIDTH)


def small_kit(monkeypatch, tmp_path, **changes):
    """A frame file on the small LEF, with PDK_ROOT set so that kit 'cases' is tests/cases."""
    monkeypatch.setenv("PDK_ROOT", str(CASES.parent))
    data = json.loads((CASES / "frame_small.json").read_text())
    pins = changes.pop("pins", {})
    data.update(changes)
    data["pins"].update(pins)
    path = tmp_path / "frame.json"
    path.write_text(json.dumps(data))
    return path


# KIT LEF

def test_kit_frame_resolves():
    resolved = frame.resolve()
    assert resolved["width"] == pytest.approx(80.0)
    assert resolved["pins"]["slots"] == [66.0, 68.0, 70.0, 72.0]
    assert set(resolved["slot_clearance"]) == {"66.0", "68.0", "70.0", "72.0"}
    assert min(resolved["slot_clearance"].values()) >= KEEP_AWAY
    low, high = resolved["kit_pin_span"]
    assert 0.0 < low < high < 66.0 - PIN_WIDTH / 2


def test_kit_slots_pass_check():
    resolved = frame.resolve()
    macros = frame.read_lef(frame.kit_root(resolved["kit"]) / resolved["pad_lef"])
    spans = frame.kit_edge_pins(macros, LAYERS, resolved["width"])
    frame.check_slots([66.0, 68.0, 70.0, 72.0], PIN_WIDTH, KEEP_AWAY, spans, resolved["width"])


# SMALL LEF

def test_small_lef_edge_spans():
    spans = small_spans()
    assert [label for _, _, label in spans] == [
        "pad_in/p2c Metal2 R0", "pad_in/p2c Metal2 MY",
        "pad_out/c2p Metal3 R0", "pad_out/c2p Metal3 MY"]
    assert [(x1, x2) for x1, x2, _ in spans] == [
        pytest.approx((63.60, 63.85)), pytest.approx((16.15, 16.40)),
        pytest.approx((39.75, 40.25)), pytest.approx((39.75, 40.25))]


def test_spacer_width_is_not_the_frame():
    macros = frame.read_lef(CASES / "pads_small.lef")
    assert macros["filler"].width == pytest.approx(10.0)
    assert frame.frame_width(macros, "pad_in") == pytest.approx(WIDTH)


def test_pin_crossing_core_edge_counts(tmp_path):
    lef = tmp_path / "pads_crossing.lef"
    lef.write_text((CASES / "pads_small.lef").read_text().replace(
        "RECT 63.600 19.000 63.850 20.000 ;", "RECT 63.600 19.000 63.850 20.500 ;"))
    spans = frame.kit_edge_pins(frame.read_lef(lef), LAYERS, WIDTH)
    assert "pad_in/p2c Metal2 R0" in [label for _, _, label in spans]


def test_polygon_pin_kept_as_bounding_box():
    spans = frame.kit_edge_pins(frame.read_lef(CASES / "pads_polygon.lef"), LAYERS, WIDTH)
    assert spans[0][:2] == pytest.approx((60.0, 63.85))
    with pytest.raises(FrameError, match="slot 66 is 1.900 um"):
        frame.check_slots([66.0], PIN_WIDTH, KEEP_AWAY, spans, WIDTH)


def test_no_edge_pin_fails():
    macros = frame.read_lef(CASES / "pads_small.lef")
    with pytest.raises(FrameError, match="no kit pin"):
        frame.kit_edge_pins(macros, ["Metal4"], WIDTH)


# KEEP-AWAY LIMIT

def test_r0_pin_under_keep_away_fails():
    with pytest.raises(FrameError, match=r"slot 66 is 1\.900 um from pad_in/p2c Metal2 R0"):
        frame.check_slots([66.0], PIN_WIDTH, KEEP_AWAY, small_spans(), WIDTH)


def test_r0_pin_past_keep_away_passes():
    frame.check_slots([66.2], PIN_WIDTH, KEEP_AWAY, small_spans(), WIDTH)
    assert frame.slot_clearance(66.2, PIN_WIDTH, small_spans())[0] == pytest.approx(2.1)


def test_my_image_under_keep_away_fails():
    with pytest.raises(FrameError, match=r"slot 14 is 1\.900 um from pad_in/p2c Metal2 MY"):
        frame.check_slots([14.0], PIN_WIDTH, KEEP_AWAY, small_spans(), WIDTH)


def test_my_image_past_keep_away_passes():
    frame.check_slots([13.8], PIN_WIDTH, KEEP_AWAY, small_spans(), WIDTH)
    assert frame.slot_clearance(13.8, PIN_WIDTH, small_spans())[0] == pytest.approx(2.1)


def test_keep_away_edge_to_edge_given_spans():
    span = [(70.0, 71.0, "given")]
    with pytest.raises(FrameError, match="given"):
        frame.check_slots([67.85], PIN_WIDTH, KEEP_AWAY, span, WIDTH)
    frame.check_slots([67.65], PIN_WIDTH, KEEP_AWAY, span, WIDTH)
    frame.check_slots([67.75], PIN_WIDTH, KEEP_AWAY, span, WIDTH)


def test_every_slot_is_checked():
    with pytest.raises(FrameError) as caught:
        frame.check_slots([13.8, 14.0, 66.0, 66.2], PIN_WIDTH, KEEP_AWAY, small_spans(), WIDTH)
    assert "slot 14 " in str(caught.value) and "slot 66 " in str(caught.value)
    assert "slot 13.8 " not in str(caught.value) and "slot 66.2 " not in str(caught.value)


def test_slot_outside_frame_fails():
    with pytest.raises(FrameError, match="outside the frame"):
        frame.check_slots([79.9], PIN_WIDTH, KEEP_AWAY, [(0.0, 1.0, "far")], WIDTH)
    with pytest.raises(FrameError, match="outside the frame"):
        frame.check_slots([0.1], PIN_WIDTH, KEEP_AWAY, [(70.0, 71.0, "far")], WIDTH)


# NEAREST SPAN

@pytest.mark.parametrize("spans", [
    [(60.0, 61.0, "far"), (69.0, 70.0, "near")],
    [(69.0, 70.0, "near"), (60.0, 61.0, "far")],
])
def test_slot_clearance_picks_nearest(spans):
    gap, label = frame.slot_clearance(66.0, PIN_WIDTH, spans)
    assert label == "near"
    assert gap == pytest.approx(2.75)


@pytest.mark.parametrize("spans", [
    [(62.75, 63.75, "passing"), (67.5, 68.0, "failing")],
    [(67.5, 68.0, "failing"), (62.75, 63.75, "passing")],
])
def test_check_slots_reports_nearest(spans):
    with pytest.raises(FrameError, match=r"1\.250 um from failing"):
        frame.check_slots([66.0], PIN_WIDTH, KEEP_AWAY, spans, WIDTH)


def test_overlapping_span_has_zero_clearance():
    assert frame.slot_clearance(66.0, PIN_WIDTH, [(65.9, 66.1, "over")]) == (0.0, "over")


# GARBLED OR MISSING LEF

def test_missing_lef_fails(tmp_path):
    with pytest.raises(FrameError, match="no such LEF file"):
        frame.read_lef(tmp_path / "pads_absent.lef")


def test_empty_lef_fails(tmp_path):
    empty = tmp_path / "pads_empty.lef"
    empty.write_text("")
    with pytest.raises(FrameError, match="no MACRO"):
        frame.read_lef(empty)


@pytest.mark.parametrize("name, message", [
    ("pads_no_macro.lef", "no MACRO found"),
    ("pads_garbled_size.lef", r"pads_garbled_size\.lef:13: garbled SIZE"),
    ("pads_garbled_rect.lef", r"pads_garbled_rect\.lef:21: garbled RECT"),
    ("pads_garbled_polygon.lef", r"pads_garbled_polygon\.lef:9: garbled POLYGON"),
    ("pads_unknown_statement.lef", r"pads_unknown_statement\.lef:15: unexpected statement 'ORIENT'"),
    ("pads_unclosed.lef", "MACRO filler is not closed"),
    ("pads_stray_end.lef", r"pads_stray_end\.lef:23: END c2p closes neither"),
    ("pads_rect_no_layer.lef", r"pads_rect_no_layer\.lef:20: RECT before any LAYER"),
])
def test_bad_lef_fails(name, message):
    with pytest.raises(FrameError, match=message):
        frame.read_lef(CASES / name)


def test_macro_without_size_fails(tmp_path):
    lef = tmp_path / "pads_no_size.lef"
    lef.write_text((CASES / "pads_small.lef").read_text().replace("    SIZE 10.000 BY 20.000 ;\n", ""))
    with pytest.raises(FrameError, match="MACRO filler has no SIZE"):
        frame.read_lef(lef)


# FRAME WIDTH

@pytest.mark.parametrize("width_cell, wrong", [("pad_in", "pad_out (75)"), ("pad_out", "pad_in (80)")])
def test_pad_cells_disagree_fail(width_cell, wrong):
    macros = frame.read_lef(CASES / "pads_disagree.lef")
    with pytest.raises(FrameError, match=rf"disagree with {width_cell} .*: {re.escape(wrong)}$"):
        frame.frame_width(macros, width_cell)


def test_width_cell_missing_fails():
    with pytest.raises(FrameError, match="not in the pad LEF"):
        frame.frame_width(frame.read_lef(CASES / "pads_small.lef"), "pad_absent")


# KIT ROOT

def test_unknown_kit_fails():
    with pytest.raises(FrameError, match="'nokit' is not installed"):
        frame.kit_root("nokit")


@pytest.mark.parametrize("kit", ["..", ".", "cases/../cases", ""])
def test_kit_name_outside_pdk_root_fails(monkeypatch, kit):
    monkeypatch.setenv("PDK_ROOT", str(CASES.parent))
    with pytest.raises(FrameError, match="is not installed"):
        frame.kit_root(kit)


def test_kit_that_is_a_file_fails(monkeypatch, tmp_path):
    (tmp_path / "nokit").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(FrameError, match="is not installed"):
        frame.kit_root("nokit")


def test_pdk_root_unset_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(FrameError, match="PDK_ROOT is not set"):
        frame.kit_root("ihp-sg13g2")
    with pytest.raises(FrameError, match="PDK_ROOT is not set"):
        frame.resolve()


# RESOLVE

def test_small_kit_resolves(monkeypatch, tmp_path):
    resolved = frame.resolve(frame_file=small_kit(monkeypatch, tmp_path))
    assert resolved["width"] == pytest.approx(WIDTH)
    assert resolved["kit_pin_span"] == pytest.approx([16.15, 63.85])
    assert resolved["slot_clearance"] == pytest.approx({"13.8": 2.1, "66.2": 2.1})


@pytest.mark.parametrize("slot", [14.0, 66.0])
def test_small_kit_slot_under_keep_away_fails(monkeypatch, tmp_path, slot):
    with pytest.raises(FrameError, match=f"slot {slot:g} is 1.900 um"):
        frame.resolve(frame_file=small_kit(monkeypatch, tmp_path, pins={"slots": [slot]}))


def test_small_kit_off_pitch_fails(monkeypatch, tmp_path):
    with pytest.raises(FrameError, match="not the 75 um pitch"):
        frame.resolve(frame_file=small_kit(monkeypatch, tmp_path, pad_width_class=75.0))


def missing_lef_frame(tmp_path):
    data = json.loads(frame.FRAME_FILE.read_text())
    data["pad_lef"] = str(Path(data["pad_lef"]).with_name("sg13g2_io_absent.lef"))
    path = tmp_path / "frame_missing_lef.json"
    path.write_text(json.dumps(data))
    return path


def test_resolve_missing_pad_lef_fails(tmp_path):
    with pytest.raises(FrameError, match="sg13g2_io_absent.lef: no such LEF file"):
        frame.resolve(frame_file=missing_lef_frame(tmp_path))


# MAIN

def test_main_writes_frame(tmp_path):
    out = tmp_path / "build" / "frame.json"
    assert frame.main(["frame", str(out)]) == 0
    assert json.loads(out.read_text())["width"] == pytest.approx(80.0)


def test_main_fails_without_writing_on_missing_lef(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(frame, "FRAME_FILE", missing_lef_frame(tmp_path))
    out = tmp_path / "build" / "frame.json"
    assert frame.main(["frame", str(out)]) != 0
    assert not out.parent.exists()
    assert "no such LEF file" in capsys.readouterr().err


def test_main_fails_without_writing_on_missing_frame_file(monkeypatch, tmp_path):
    monkeypatch.setattr(frame, "FRAME_FILE", tmp_path / "frame_absent.json")
    out = tmp_path / "build" / "frame.json"
    assert frame.main(["frame", str(out)]) != 0
    assert not out.parent.exists()


def test_main_fails_without_writing_on_unset_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    out = tmp_path / "build" / "frame.json"
    assert frame.main(["frame", str(out)]) != 0
    assert not out.parent.exists()
