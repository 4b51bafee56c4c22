import json
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from isoslice import array, frame
from isoslice.array import BUFFER, INVERTER, ArrayError, Placed

CASES = Path(__file__).resolve().parent / "cases"
NAMES = array.slice_names()
SLICE_GDS = {name: array.BUILD / "gds" / f"{name}.gds" for name in NAMES}
PITCH = 80.0
CORE_EDGE = 180.0


@pytest.fixture(scope="module")
def kit():
    resolved = frame.resolve()
    macros = frame.read_lef(frame.kit_root(resolved["kit"]) / resolved["pad_lef"])
    return resolved, macros


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The array as make builds it, from whatever slice GDS build/ holds."""
    missing = [str(path) for path in SLICE_GDS.values() if not path.is_file()]
    if missing:
        pytest.fail(f"{', '.join(missing)} missing: run make first")
    folder = tmp_path_factory.mktemp("array")
    out, row, slices, wires, labels = array.build(folder / "tiling_array.gds", netlist=folder / "pads.cdl")
    layout = db.Layout()
    layout.read(str(out))
    return layout, row, slices, wires, labels, folder


def top_of(built):
    return built[0].cell(array.TOP)


def copy_top(built):
    """A fresh layout of the built array, to spoil in one test."""
    layout = db.Layout()
    layout.read(str(built[5] / "tiling_array.gds"))
    return layout, layout.cell(array.TOP)


def layout_placement(built, kit):
    resolved, macros = kit
    return array.placed_from_layout(top_of(built), macros, resolved["width"], resolved["height"], NAMES)


def slice_at(x, turn, resolved, cell=INVERTER):
    return Placed(cell, x, CORE_EDGE, turn, resolved["width"], resolved["height"])


def pad_at(name, x, macros):
    return Placed(name, x, 0.0, "R0", macros[name].width, macros[name].height)


# PLACEMENT

def test_pads_abut_at_the_pitch(built, kit):
    row, _ = layout_placement(built, kit)
    assert [placed.cell for placed in row] == [*array.PADS, array.FILLER]
    assert [placed.x for placed in row] == pytest.approx([PITCH * number for number in range(len(row))])
    assert all(placed.turn == "R0" and placed.y == 0.0 for placed in row)


def test_pad_kinds_follow_in_turn(kit):
    assert array.PADS[:len(array.PAD_KINDS)] == array.PAD_KINDS
    assert all(array.PADS[number] == array.PADS[number - len(array.PAD_KINDS)]
               for number in range(len(array.PAD_KINDS), len(array.PADS)))


def test_slices_sit_on_pad_origins(built, kit):
    resolved, macros = kit
    row, slices = layout_placement(built, kit)
    pad_origins = [placed.x for placed in row if placed.cell in array.PAD_KINDS]
    assert [placed.x for placed in slices] == pytest.approx(pad_origins)
    assert all(placed.y == pytest.approx(CORE_EDGE) for placed in slices)
    assert [(placed.cell, placed.turn) for placed in slices] == array.ORDER
    array.check_placement(row, slices, macros, resolved["width"])


def test_every_listed_slice_is_placed(built, kit):
    _, slices = layout_placement(built, kit)
    assert set(NAMES) == {INVERTER, BUFFER}
    assert {placed.cell for placed in slices} == set(NAMES)


def test_every_orientation_pair_occurs(built, kit):
    _, slices = layout_placement(built, kit)
    pairs = array.neighbour_pairs(slices)
    assert pairs == array.wanted_pairs(NAMES)
    assert len(pairs) == 16 and len(slices) == 17  # each pair once
    for left, right in ((BUFFER, BUFFER), (INVERTER, BUFFER), (BUFFER, INVERTER)):
        assert {(left_turn, right_turn) for a, left_turn, b, right_turn in pairs if (a, b) == (left, right)} == \
            {("R0", "R0"), ("R0", "MY"), ("MY", "R0"), ("MY", "MY")}


def test_no_pad_kind_meets_a_slice_twice_in_one_orientation():
    seen = list(zip(array.PADS, array.ORDER))
    assert len(set(seen)) == len(seen)


def test_no_slice_over_the_filler(built, kit):
    row, slices = layout_placement(built, kit)
    filler = next(placed for placed in row if placed.cell == array.FILLER)
    assert all(placed.x + placed.width <= filler.x + 1e-6 for placed in slices)


def test_mirrored_slice_covers_its_own_pad(built, kit):
    resolved, _ = kit
    mirrored = [instance for instance in top_of(built).each_inst()
                if instance.cell.name in NAMES and instance.dcplx_trans.is_mirror()]
    assert {instance.cell.name for instance in mirrored} == set(NAMES)
    for instance in mirrored:
        box = instance.dbbox()
        assert box.right - box.left == pytest.approx(resolved["width"])
        assert box.left % PITCH == pytest.approx(0.0)


def test_mirrored_buffer_pins_and_rails(built, kit):
    """A buffer in MY keeps its pins on its own pad, mirrored about the slice's centre line."""
    resolved, _ = kit
    labels = {label.text: label for label in built[4]}
    for number, (cell, turn) in enumerate(array.ORDER):
        if cell != BUFFER:
            continue
        left = PITCH * number
        a, y = labels[f"slice{number}_A"], labels[f"slice{number}_Y"]
        if turn == "MY":
            assert (a.x, y.x) == (pytest.approx(left + resolved["width"] - 66.0), pytest.approx(left + resolved["width"] - 68.0))
        else:
            assert (a.x, y.x) == (pytest.approx(left + 66.0), pytest.approx(left + 68.0))
        assert a.y == pytest.approx(CORE_EDGE + 14.62) and (a.layer, y.layer) == ("Metal2", "Metal2")
    mirrored = [number for number, (cell, turn) in enumerate(array.ORDER) if (cell, turn) == (BUFFER, "MY")]
    assert mirrored
    array.check_labels(top_of(built), [label for label in built[4]
                                       if label.text in {f"slice{number}_{pin}" for number in mirrored for pin in "AY"}])


def test_mirrored_buffer_keeps_the_channel_free_of_metal2(built, kit):
    """Only the straight pad wires cross the channel on Metal2 over a buffer in MY."""
    resolved, macros = kit
    number = array.ORDER.index((BUFFER, "MY"))
    left = PITCH * number
    low, high = resolved["channel"]
    band = db.Region(db.Box(array.um(left + low), array.um(CORE_EDGE), array.um(left + high), array.um(CORE_EDGE + resolved["height"])))
    metal = array.metal_region(top_of(built), "Metal2") & band
    wires = db.Region()
    for wire in built[3]:
        if left <= wire.x1 < left + PITCH:
            wires.insert(db.Box(array.um(wire.x1), array.um(wire.y1), array.um(wire.x2), array.um(wire.y2)))
    assert not wires.is_empty()
    assert (metal - wires).is_empty()


# PLACEMENT CHECK, NEGATIVE CASES

def test_offset_slice_over_filler_is_refused(kit):
    """The arrangement of R13: a second slice 10 um off the next pad, over a filler."""
    resolved, macros = kit
    case = json.loads((CASES / "array_offset.json").read_text())
    row = [pad_at(name, x, macros) for name, x in case["row"]]
    slices = [slice_at(x, turn, resolved) for x, turn in case["slices"]]
    with pytest.raises(ArrayError, match="slice 1 at x 80 is over sg13g2_Filler2000"):
        array.check_placement(row, slices, macros, resolved["width"])


def test_slice_shifted_past_the_grid_is_refused(kit):
    resolved, macros = kit
    row, slices = array.plan(macros, resolved["height"])
    slices[2] = replace(slices[2], x=slices[2].x + 0.005)
    with pytest.raises(ArrayError, match="slice 2 at x 160.005 is on no pad cell's origin"):
        array.check_placement(row, slices, macros, resolved["width"])


def test_buffer_shifted_past_the_grid_is_refused(kit):
    resolved, macros = kit
    row, slices = array.plan(macros, resolved["height"])
    number = array.ORDER.index((BUFFER, "MY"))
    slices[number] = replace(slices[number], x=slices[number].x - 0.005)
    with pytest.raises(ArrayError, match=f"slice {number} at x {PITCH * number - 0.005:g} is on no pad cell's origin"):
        array.check_placement(row, slices, macros, resolved["width"])


def test_slice_off_the_core_edge_is_refused(kit):
    resolved, macros = kit
    row, slices = array.plan(macros, resolved["height"])
    slices[0] = replace(slices[0], y=CORE_EDGE + 0.005)
    with pytest.raises(ArrayError, match="off the core edge"):
        array.check_placement(row, slices, macros, resolved["width"])


def test_turned_slice_is_refused(kit):
    resolved, macros = kit
    row, slices = array.plan(macros, resolved["height"])
    slices[1] = replace(slices[1], turn="R180")
    with pytest.raises(ArrayError, match="slice 1 is in R180"):
        array.check_placement(row, slices, macros, resolved["width"])


def test_two_slices_on_one_pad_are_refused(kit):
    resolved, macros = kit
    row, slices = array.plan(macros, resolved["height"])
    slices.append(replace(slices[0], cell=BUFFER, turn="MY"))
    with pytest.raises(ArrayError, match=f"slices 0 and {len(array.ORDER)} share sg13g2_IOPadIn"):
        array.check_placement(row, slices, macros, resolved["width"])


def test_gap_in_the_pad_row_is_refused(kit):
    resolved, macros = kit
    row, slices = array.plan(macros, resolved["height"])
    row[3] = replace(row[3], x=row[3].x + 0.005)
    with pytest.raises(ArrayError, match="sg13g2_IOPadInOut4mA at \\(240.005, 0\\) R0 does not abut"):
        array.check_placement(row, slices, macros, resolved["width"])


# ORIENTATION PAIRS

def test_missing_buffer_pairs_are_named(kit):
    """Slice 15 turned to MY loses buffer MY|buffer R0 and buffer R0|inverter R0, each met only there."""
    resolved, macros = kit
    order = list(array.ORDER)
    assert order[14:17] == [(BUFFER, "MY"), (BUFFER, "R0"), (INVERTER, "R0")]
    order[15] = (BUFFER, "MY")
    _, slices = array.plan(macros, resolved["height"], order=order)
    with pytest.raises(ArrayError, match="no neighbours in ls_dls_buf_1 MY\\|ls_dls_buf_1 R0, ls_dls_buf_1 R0\\|ls_dls_inv_1 R0$"):
        array.check_pairs(slices, NAMES)


def test_array_of_one_slice_kind_misses_every_mixed_pair(kit):
    resolved, macros = kit
    order = [(INVERTER, turn) for turn in ["R0", "R0", "MY", "MY", "R0"]]
    _, slices = array.plan(macros, resolved["height"], pads=array.PAD_KINDS, order=order)
    array.check_pairs(slices, [INVERTER])
    with pytest.raises(ArrayError) as caught:
        array.check_pairs(slices, NAMES)
    assert str(caught.value).count("ls_dls_buf_1") == 8 + 2 * 4  # 8 mixed pairs name it once, its own 4 twice


def test_inverter_pairs_alone_are_checked(kit):
    resolved, macros = kit
    order = [(INVERTER, turn) for turn in ["R0", "MY", "R0", "MY", "R0"]]
    _, slices = array.plan(macros, resolved["height"], pads=array.PAD_KINDS, order=order)
    with pytest.raises(ArrayError, match="no neighbours in ls_dls_inv_1 MY\\|ls_dls_inv_1 MY, ls_dls_inv_1 R0\\|ls_dls_inv_1 R0$"):
        array.check_pairs(slices, [INVERTER])


# SLICE LIST

def test_slice_list_is_read():
    assert array.slice_names() == list(json.loads(array.SLICE_LIST.read_text()))


def test_slice_left_out_is_refused():
    with pytest.raises(ArrayError, match="the array places no ls_other_1"):
        array.check_slice_list(array.ORDER, [*NAMES, "ls_other_1"])


def test_unlisted_slice_is_refused():
    with pytest.raises(ArrayError, match="ls_dls_buf_1 is not in slices.json"):
        array.check_slice_list(array.ORDER, [INVERTER])


def test_build_refuses_a_slice_it_does_not_place(kit, tmp_path):
    with pytest.raises(ArrayError, match="the array places no ls_other_1"):
        array.build(tmp_path / "array.gds", netlist=tmp_path / "pads.cdl", names=[*NAMES, "ls_other_1"])
    assert not (tmp_path / "array.gds").exists()


@pytest.mark.parametrize("text, message", [("{", "slices.json: Expecting"), ("{}", "lists no slice")])
def test_garbled_slice_list_fails(tmp_path, text, message):
    path = tmp_path / "slices.json"
    path.write_text(text)
    with pytest.raises(ArrayError, match=message):
        array.slice_names(path)


def test_missing_slice_list_fails(tmp_path):
    with pytest.raises(ArrayError, match="No such file"):
        array.slice_names(tmp_path / "slices.json")


def test_build_refuses_the_offset_arrangement(kit, tmp_path):
    resolved, macros = kit
    case = json.loads((CASES / "array_offset.json").read_text())
    row = [pad_at(name, x, macros) for name, x in case["row"]]
    slices = [slice_at(x, turn, resolved) for x, turn in case["slices"]]
    out = tmp_path / "offset.gds"
    with pytest.raises(ArrayError, match="over sg13g2_Filler2000"):
        array.build(out, netlist=tmp_path / "pads.cdl", row_and_slices=(row, slices))
    assert not out.exists()


# WIRES AND LABELS

def test_every_core_edge_pin_has_a_wire(built, kit):
    resolved, macros = kit
    pins = [(number, pin) for number, name in enumerate(array.PADS) for pin, _, _ in array.edge_pins(macros[name])]
    assert sorted(f"pad{number}_{pin}" for number, pin in pins) == sorted(wire.port for wire in built[3])
    assert {pin for _, pin in pins} == {"c2p", "c2p_en", "p2c", "pad", "padres"}
    array.check_wires(top_of(built), built[1], macros, CORE_EDGE + resolved["height"])


def test_wires_are_as_wide_as_their_pins(built, kit):
    _, macros = kit
    for wire in built[3]:
        number, pin = wire.port.split("_", 1)
        pad = built[1][int(number[3:])]
        spans = [(x1, x2) for name, x1, x2 in array.edge_pins(macros[pad.cell]) if name == pin]
        assert (wire.x1 - pad.x, wire.x2 - pad.x) in [pytest.approx(span) for span in spans]


def test_missing_wire_fails(built, kit):
    resolved, macros = kit
    layout, cell = copy_top(built)
    metal = layout.find_layer(*array.layer_of("Metal2"))
    victim = next(shape for shape in cell.shapes(metal).each() if shape.dbbox().left == pytest.approx(240 + 59.83))
    cell.shapes(metal).erase(victim)
    with pytest.raises(ArrayError, match="pad3_p2c has no Metal2 up to y 195.12"):
        array.check_wires(cell, built[1], macros, CORE_EDGE + resolved["height"])


def test_short_wire_under_a_mirrored_buffer_fails(built, kit):
    """pad14 is an analog pad under a buffer in MY."""
    resolved, macros = kit
    assert (array.PADS[14], array.ORDER[14]) == ("sg13g2_IOPadAnalog", (BUFFER, "MY"))
    layout, cell = copy_top(built)
    metal = layout.find_layer(*array.layer_of("Metal2"))
    victim = next(shape for shape in cell.shapes(metal).each() if shape.dbbox().left == pytest.approx(57.46 + 14 * PITCH))
    box = victim.dbbox()
    cell.shapes(metal).replace(victim, db.DBox(box.left, box.bottom, box.right, box.top - 0.005))
    with pytest.raises(ArrayError, match="pad14_padres has no Metal2"):
        array.check_wires(cell, built[1], macros, CORE_EDGE + resolved["height"])


def test_wire_without_its_label_fails(built, kit):
    resolved, macros = kit
    layout, cell = copy_top(built)
    text = layout.find_layer(*array.layer_of("Metal2", "text"))
    victim = next(shape for shape in cell.shapes(text).each(db.Shapes.STexts) if shape.text_string == "pad1_c2p")
    cell.shapes(text).erase(victim)
    with pytest.raises(ArrayError, match="pad1_c2p has no label on its wire"):
        array.check_wires(cell, built[1], macros, CORE_EDGE + resolved["height"])


def test_supply_and_slice_labels(built):
    labels = built[4]
    names = [label.text for label in labels]
    row_cells = len(array.PADS) + 1
    assert [names.count(supply) for supply in array.SUPPLIES] == [row_cells, row_cells + len(array.PADS), row_cells, row_cells]
    assert names.count("VDDH") == len(array.PADS)
    assert "VSS" not in names
    for number in range(len(array.PADS)):
        assert names.count(f"slice{number}_A") == 1 and names.count(f"slice{number}_Y") == 1
        assert f"pad{number}_pad" in names


def test_labels_lie_on_metal(built):
    array.check_labels(top_of(built), built[4])


def test_label_off_metal_fails(built):
    moved = [replace(label, y=label.y + 20.0) if label.text == "VDDH" else label for label in built[4]]
    with pytest.raises(ArrayError, match="label VDDH at \\(40, 213.12\\) is on no Metal3"):
        array.check_labels(top_of(built), moved)


# INPUTS

def test_missing_slice_gds_fails(kit, tmp_path):
    absent = dict(SLICE_GDS, **{BUFFER: tmp_path / "absent.gds"})
    with pytest.raises(ArrayError, match="absent.gds: no such GDS file"):
        array.build(tmp_path / "array.gds", slice_gds=absent, netlist=tmp_path / "pads.cdl")


def test_slice_gds_without_its_cell_fails(kit, tmp_path):
    wrong = dict(SLICE_GDS, **{BUFFER: SLICE_GDS[INVERTER]})
    with pytest.raises(ArrayError, match="ls_dls_inv_1.gds has no cell ls_dls_buf_1"):
        array.build(tmp_path / "array.gds", slice_gds=wrong, netlist=tmp_path / "pads.cdl")


def test_slice_gds_with_a_cell_already_read_fails(kit, tmp_path):
    """A buffer GDS that also holds a cell named as the inverter would merge into it."""
    layout = db.Layout()
    layout.read(str(SLICE_GDS[BUFFER]))
    layout.create_cell(INVERTER)
    layout.write(str(tmp_path / "buffer.gds"))
    with pytest.raises(ArrayError, match="buffer.gds: ls_dls_inv_1 already in the inputs"):
        array.build(tmp_path / "array.gds", slice_gds=dict(SLICE_GDS, **{BUFFER: tmp_path / "buffer.gds"}),
                    netlist=tmp_path / "pads.cdl")


def test_unknown_cell_in_the_layout_fails(built, kit):
    resolved, macros = kit
    with pytest.raises(ArrayError, match="places ls_dls_buf_1, which is neither a pad cell nor a slice"):
        array.placed_from_layout(top_of(built), macros, resolved["width"], resolved["height"], [INVERTER])


def test_unknown_pad_fails(kit):
    resolved, macros = kit
    with pytest.raises(ArrayError, match="nokit_IOPadIn is not in the pad LEF"):
        array.plan(macros, resolved["height"], pads=["nokit_IOPadIn"], order=[(INVERTER, "R0")])


def test_pad_netlist_is_written(built):
    text = (built[5] / "pads.cdl").read_text()
    for name in [*array.PAD_KINDS, array.FILLER]:
        assert f".SUBCKT {name} " in text


def test_pad_row_alone_keeps_its_wires(kit, tmp_path):
    resolved, macros = kit
    out, row, slices, wires, _ = array.build(tmp_path / "pad_row.gds", netlist=tmp_path / "pads.cdl", with_slices=False, top_name="pad_row")
    layout = db.Layout()
    layout.read(str(out))
    cell = layout.cell("pad_row")
    assert slices == [] and all(instance.cell.name not in NAMES for instance in cell.each_inst())
    assert all(wire.y2 == pytest.approx(CORE_EDGE + resolved["height"]) for wire in wires)
    array.check_wires(cell, row, macros, CORE_EDGE + resolved["height"])


# SCHEMATIC AND BENCH

def test_schematic_places_each_slice_on_its_pad():
    text = (array.ROOT / "cells" / "tiling_array.cdl").read_text()
    placed = {line.split()[0]: line.split()[-1] for line in text.splitlines() if line.startswith("X")}
    assert [placed[f"Xpad{number}"] for number in range(len(array.PADS))] == array.PADS
    assert [placed[f"Xslice{number}"] for number in range(len(array.ORDER))] == [cell for cell, _ in array.ORDER]


def test_bench_expects_each_slice_at_its_own_level():
    """Inverters are low with A high and buffers with A low; the other state is high."""
    text = (array.ROOT / "benches" / "tiling_array" / "pad_paths.sp").read_text()
    first, second = text.split("alter vslices dc = 0")
    assert "Vslices slice_a 0 {vddl}" in first
    for number, (cell, _) in enumerate(array.ORDER):
        low, high = f"let error = abs(v(y{number}))", f"let error = abs(v(VDDH) - v(y{number}))"
        assert (low in first, high in first) == ((True, False) if cell == INVERTER else (False, True))
        assert (low in second, high in second) == ((False, True) if cell == INVERTER else (True, False))
