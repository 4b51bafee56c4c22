import json
import re
from pathlib import Path

import klayout.db as db
import pytest

from isoslice import frame, kit
from isoslice.frame import FrameError

CASES = Path(__file__).resolve().parent / "cases"
LAYERS = ["Metal2", "Metal3"]
PIN_WIDTH = 0.50
KEEP_AWAY = 2.00
WIDTH = 80.0
HEIGHT = 15.12
KIT_FRAME = json.loads(frame.FRAME_FILE.read_text())
KIT_TABLE = frame.kit_file(KIT_FRAME, "layer_table")
NUMBERS = kit.read_layers(KIT_TABLE)
SMALL_WIDENING = 0.5 + 0.25 + 0.123  # Mn_f, Mn_a and Mn_b of rules_small.json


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
    assert resolved["channel"] == [15.275, 64.725]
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
    written = json.loads(out.read_text())
    assert written["width"] == pytest.approx(80.0)
    assert written["channel"] == [17.215, 62.785]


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


# CHANNEL FROM THE KIT LEF

def test_kit_channel():
    assert frame.resolve()["channel"] == [17.215, 62.785]
    assert frame.kit_channel(KIT_FRAME) == [17.215, 62.785]


def test_kit_widening_is_sum_of_named_rules():
    rules = json.loads(frame.kit_file(KIT_FRAME, "rule_table").read_text())["drc_rules"]
    assert KIT_FRAME["channel_rules"] == ["Mn_f", "Mn_a", "Mn_b"]
    widening = sum(rules[name] for name in KIT_FRAME["channel_rules"])
    resolved = frame.resolve()
    low, high = resolved["kit_pin_span"]
    assert resolved["channel"] == pytest.approx([low - widening, high + widening], abs=1e-9)


def test_r13_offset_pad_conflicts(tmp_path):
    band = frame.kit_channel(KIT_FRAME, [("sg13g2_IOPadInOut4mA", 10.0, "R0")])
    assert band == [27.215, 71.235]
    gds = slice_gds(tmp_path, *[("Metal2.pin", slot - 0.25, HEIGHT - 1.0, slot + 0.25, HEIGHT)
                                for slot in KIT_FRAME["pins"]["slots"]])
    with pytest.raises(FrameError) as caught:
        frame.check_channel(gds, band, HEIGHT, KIT_TABLE)
    message = str(caught.value)
    assert "feed-through channel x 27.215 to 71.235 um" in message
    for slot in (66, 68, 70):
        assert f"Metal2.pin box ({slot - 0.25:.3f}, 14.120) to ({slot + 0.25:.3f}, 15.120) um" in message
    assert "71.750" not in message
    frame.check_channel(gds, frame.kit_channel(KIT_FRAME), HEIGHT, KIT_TABLE)


# CHANNEL FROM PLACEMENTS

def small_frame(monkeypatch, **changes):
    monkeypatch.setenv("PDK_ROOT", str(CASES.parent))
    return json.loads((CASES / "frame_small.json").read_text()) | changes


def macros_of(name):
    return frame.read_lef(CASES / name)


@pytest.mark.parametrize("lef, left, right", [
    ("pads_small.lef", "pad_in MY/p2c Metal2", "pad_in R0/p2c Metal2"),
    ("pads_channel.lef", "pad_io R0/c2p Metal2", "pad_io MY/c2p Metal2"),
])
def test_band_edges_come_from_both_orientations(lef, left, right):
    macros = macros_of(lef)
    spans = frame.placement_spans(macros, frame.default_placements(macros), LAYERS)
    assert min(spans)[2] == left
    assert max(spans, key=lambda span: span[1])[2] == right


def test_default_placements_are_every_pad_in_both_orientations():
    assert frame.default_placements(macros_of("pads_channel.lef")) == [
        ("pad_bare", 0.0, "R0"), ("pad_bare", 0.0, "MY"), ("pad_io", 0.0, "R0"), ("pad_io", 0.0, "MY")]


def test_placement_offset_moves_spans():
    macros = macros_of("pads_channel.lef")
    assert frame.placement_spans(macros, [("pad_io", 10.0, "MY")], LAYERS) == [
        (pytest.approx(69.5), pytest.approx(70.0), "pad_io MY at +10 um/c2p Metal2"),
        (pytest.approx(39.0), pytest.approx(40.0), "pad_io MY at +10 um/p2c Metal3")]


@pytest.mark.parametrize("placements, message", [
    ([("pad_absent", 0.0, "R0")], "pad_absent: not a pad cell"),
    ([("filler", 0.0, "R0")], "filler: not a pad cell"),
    ([("pad_io", 0.0, "R90")], "orientation 'R90' is not R0 or MY"),
    ([("pad_io", "10", "R0")], "offset '10' is not a number"),
    ([("pad_bare", 0.0, "R0"), ("pad_bare", 0.0, "MY")], "no placed pad has pin metal"),
    ([], "no placed pad has pin metal"),
])
def test_bad_placement_fails(placements, message):
    with pytest.raises(FrameError, match=message):
        frame.placement_spans(macros_of("pads_channel.lef"), placements, LAYERS)


@pytest.mark.parametrize("lef, band", [
    ("pads_small.lef", [15.275, 64.725]),
    ("pads_channel.lef", [19.125, 60.875]),
])
def test_small_channel_widened_and_snapped_outwards(monkeypatch, lef, band):
    assert frame.kit_channel(small_frame(monkeypatch, pad_lef=lef)) == band


def test_small_widening_is_sum_of_named_rules(monkeypatch):
    rules = kit.read_rules(CASES / "rules_small.json")
    assert frame.channel_widening(rules, ["Mn_f", "Mn_a", "Mn_b"]) == pytest.approx(SMALL_WIDENING)
    assert frame.channel_widening(rules, ["Mn_b"]) == pytest.approx(0.123)
    data = small_frame(monkeypatch, grid=0.001)
    assert frame.kit_channel(data) == pytest.approx([16.15 - SMALL_WIDENING, 63.85 + SMALL_WIDENING])


@pytest.mark.parametrize("names, message", [
    (["Mn_f", "Mn_zz", "Mn_b"], "has no rule Mn_zz"),
    (["Mn_text"], "rule Mn_text in rules_small.json is 'wide', not a number"),
    ([], "no rules are named"),
])
def test_bad_rule_name_fails(monkeypatch, tmp_path, names, message):
    with pytest.raises(FrameError, match=message):
        frame.resolve(frame_file=small_kit(monkeypatch, tmp_path, channel_rules=names))


@pytest.mark.parametrize("content, message", [
    (None, "no such rule table"),
    ("{\"drc_rules\": {\"Mn_a\": 0.2,", "unreadable rule table"),
    ("{\"rules\": {}}", "unreadable rule table"),
    ("{\"drc_rules\": [0.2]}", "drc_rules is not a table"),
])
def test_bad_rule_table_fails(monkeypatch, tmp_path, content, message):
    table = CASES / "rules_absent.json"
    if content is not None:
        table = tmp_path / "rules_bad.json"
        table.write_text(content)
    with pytest.raises(FrameError, match=message):
        frame.kit_channel(small_frame(monkeypatch, rule_table=str(table)))


def test_frame_without_rule_table_fails(monkeypatch):
    data = small_frame(monkeypatch)
    del data["rule_table"]
    with pytest.raises(FrameError, match="names no rule_table"):
        frame.kit_channel(data)


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_channel_band_picks_outermost_spans(order):
    spans = [(30.0, 31.0, "inner"), (20.0, 21.0, "left"), (58.0, 59.0, "right"), (40.0, 50.0, "wide")]
    if order == "reverse":
        spans.reverse()
    assert frame.channel_band(spans, 1.0, 0.005) == [19.0, 60.0]


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_placement_order_does_not_move_channel(monkeypatch, order):
    placements = [("pad_in", 0.0, "R0"), ("pad_out", 5.0, "MY"), ("pad_in", -3.0, "MY")]
    if order == "reverse":
        placements.reverse()
    assert frame.kit_channel(small_frame(monkeypatch), placements) == [12.275, 64.725]


@pytest.mark.parametrize("low, high, band", [
    (10.001, 20.001, [10.0, 20.005]),
    (10.0, 20.0, [10.0, 20.0]),
    (10.004, 19.996, [10.0, 20.0]),
])
def test_channel_band_snaps_outwards(low, high, band):
    assert frame.channel_band([(low, high, "span")], 0.0, 0.005) == band


def test_channel_band_needs_a_grid():
    with pytest.raises(FrameError, match="grid 0 is not a positive number"):
        frame.channel_band([(10.0, 20.0, "span")], 0.0, 0)


# CHANNEL CHECK ON A SLICE GDS

def slice_gds(tmp_path, *boxes, name="ls_test", child=None):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*NUMBERS["prBoundary.drawing"])).insert(db.DBox(0, 0, WIDTH, HEIGHT))
    target = cell
    if child:
        target = layout.create_cell(child)
        cell.insert(db.DCellInstArray(target.cell_index(), db.DTrans(1.0, 0.0)))
    for layer, x1, y1, x2, y2 in boxes:
        shift = 1.0 if child else 0.0
        target.shapes(layout.layer(*NUMBERS[layer])).insert(db.DBox(x1 - shift, y1, x2 - shift, y2))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


EDGE_CASES = [
    ("pads_small.lef", "left", 15.275),
    ("pads_small.lef", "right", 64.725),
    ("pads_channel.lef", "left", 19.125),
    ("pads_channel.lef", "right", 60.875),
]


def edge_box(side, edge, depth):
    """A Metal2 wire reaching depth um past the band edge into the band (negative: short of it)."""
    if side == "left":
        return ("Metal2.drawing", edge - 2.0, 4.0, edge + depth, 6.0)
    return ("Metal2.drawing", edge - depth, 4.0, edge + 2.0, 6.0)


@pytest.mark.parametrize("lef, side, edge", EDGE_CASES)
def test_metal2_just_inside_band_fails(monkeypatch, tmp_path, lef, side, edge):
    band = frame.kit_channel(small_frame(monkeypatch, pad_lef=lef))
    gds = slice_gds(tmp_path, edge_box(side, edge, 0.01))
    with pytest.raises(FrameError) as caught:
        frame.check_channel(gds, band, HEIGHT, KIT_TABLE)
    box = edge_box(side, edge, 0.01)
    assert f"Metal2.drawing box ({box[1]:.3f}, 4.000) to ({box[3]:.3f}, 6.000) um" in str(caught.value)
    assert f"channel x {band[0]:.3f} to {band[1]:.3f} um" in str(caught.value)


@pytest.mark.parametrize("lef, side, edge", EDGE_CASES)
def test_metal2_just_outside_band_passes(monkeypatch, tmp_path, lef, side, edge):
    band = frame.kit_channel(small_frame(monkeypatch, pad_lef=lef))
    frame.check_channel(slice_gds(tmp_path, edge_box(side, edge, -0.01)), band, HEIGHT, KIT_TABLE)


def test_metal2_touching_band_edges_passes(tmp_path):
    gds = slice_gds(tmp_path, ("Metal2.drawing", 18.0, 1.0, 20.0, 2.0), ("Metal2.pin", 60.0, 1.0, 61.0, 2.0))
    frame.check_channel(gds, [20.0, 60.0], HEIGHT, KIT_TABLE)


@pytest.mark.parametrize("box, found", [
    (("Metal2.pin", 40.0, 14.12, 40.5, HEIGHT), "Metal2.pin box (40.000, 14.120)"),
    (("Metal2.drawing", 40.0, 0.0, 40.5, 1.0), "Metal2.drawing box (40.000, 0.000)"),
    (("Metal2.drawing", 10.0, 7.0, 70.0, 7.3), "Metal2.drawing box (10.000, 7.000)"),
])
def test_metal2_in_band_fails(tmp_path, box, found):
    with pytest.raises(FrameError, match=re.escape(found)):
        frame.check_channel(slice_gds(tmp_path, box), [20.0, 60.0], HEIGHT, KIT_TABLE)


def test_metal2_in_child_cell_fails(tmp_path):
    gds = slice_gds(tmp_path, ("Metal2.drawing", 30.0, 5.0, 31.0, 6.0), child="ls_core")
    with pytest.raises(FrameError, match=re.escape("Metal2.drawing box (30.000, 5.000) to (31.000, 6.000) um")):
        frame.check_channel(gds, [20.0, 60.0], HEIGHT, KIT_TABLE)


def test_other_layers_in_band_pass(tmp_path):
    gds = slice_gds(tmp_path, ("Metal1.drawing", 30.0, 5.0, 31.0, 6.0), ("Metal3.drawing", 0.0, 1.0, 80.0, 3.0),
                    ("Activ.drawing", 25.0, 4.0, 50.0, 10.0), ("Metal2.drawing", 30.0, HEIGHT, 31.0, HEIGHT + 1.0))
    frame.check_channel(gds, [20.0, 60.0], HEIGHT, KIT_TABLE)


@pytest.mark.parametrize("order", ["forward", "reverse"])
def test_every_conflict_is_named_in_order(tmp_path, order):
    boxes = [("Metal2.drawing", 50.0, 5.0, 51.0, 6.0), ("Metal2.drawing", 30.0, 5.0, 31.0, 6.0)]
    if order == "reverse":
        boxes.reverse()
    with pytest.raises(FrameError) as caught:
        frame.check_channel(slice_gds(tmp_path, *boxes), [20.0, 60.0], HEIGHT, KIT_TABLE)
    message = str(caught.value)
    assert message.index("(30.000, 5.000)") < message.index("(50.000, 5.000)")


def test_long_conflict_list_is_cut(tmp_path):
    boxes = [("Metal2.drawing", 21.0 + 2 * number, 5.0, 22.0 + 2 * number, 6.0) for number in range(13)]
    with pytest.raises(FrameError, match=r"\(39\.000, 5\.000\) to \(40\.000, 6\.000\) um; 3 more$"):
        frame.check_channel(slice_gds(tmp_path, *boxes), [20.0, 60.0], HEIGHT, KIT_TABLE)


def test_named_cell_is_checked(tmp_path):
    gds = slice_gds(tmp_path, ("Metal2.drawing", 30.0, 5.0, 31.0, 6.0))
    with pytest.raises(FrameError, match="ls_test: Metal2 in the feed-through channel"):
        frame.check_channel(gds, [20.0, 60.0], HEIGHT, KIT_TABLE, cell_name="ls_test")


@pytest.mark.parametrize("content, message", [
    (None, "no such GDS file"),
    (b"", "unreadable GDS"),
    (b"not a stream file\n", "unreadable GDS"),
    ("truncated", "unreadable GDS"),
])
def test_missing_or_garbled_gds_fails(tmp_path, content, message):
    gds = tmp_path / "ls_test.gds"
    if content == "truncated":
        data = slice_gds(tmp_path, ("Metal2.drawing", 10.0, 5.0, 11.0, 6.0), name="ls_whole").read_bytes()
        gds.write_bytes(data[:len(data) // 2])
    elif content is not None:
        gds.write_bytes(content)
    with pytest.raises(FrameError, match=message):
        frame.check_channel(gds, [20.0, 60.0], HEIGHT, KIT_TABLE)


def test_gds_without_the_cell_fails(tmp_path):
    gds = slice_gds(tmp_path, ("Metal2.drawing", 10.0, 5.0, 11.0, 6.0), name="ls_other")
    with pytest.raises(FrameError, match="no cell ls_test"):
        frame.check_channel(gds, [20.0, 60.0], HEIGHT, KIT_TABLE, cell_name="ls_test")


def test_gds_with_two_top_cells_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("ls_one")
    layout.create_cell("ls_two")
    gds = tmp_path / "ls_two.gds"
    layout.write(str(gds))
    with pytest.raises(FrameError, match="exactly one top cell, found 2"):
        frame.check_channel(gds, [20.0, 60.0], HEIGHT, KIT_TABLE)


def test_channel_check_without_layer_table_fails(tmp_path):
    gds = slice_gds(tmp_path, ("Metal2.drawing", 10.0, 5.0, 11.0, 6.0))
    with pytest.raises(FrameError, match="no such layer table"):
        frame.check_channel(gds, [20.0, 60.0], HEIGHT, tmp_path / "absent.lyp")


def test_empty_band_fails(tmp_path):
    gds = slice_gds(tmp_path, ("Metal2.drawing", 10.0, 5.0, 11.0, 6.0))
    with pytest.raises(FrameError, match="is empty"):
        frame.check_channel(gds, [60.0, 20.0], HEIGHT, KIT_TABLE)
