import json
from dataclasses import replace
from pathlib import Path

import klayout.db as db
import pytest

from isoslice import array, frame
from isoslice.array import ArrayError, Placed

CASES = Path(__file__).resolve().parent / "cases"
SLICE_GDS = array.BUILD / "gds" / f"{array.SLICE}.gds"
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
    if not SLICE_GDS.is_file():
        pytest.fail(f"{SLICE_GDS} is missing: run make first")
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


def slice_at(x, turn, resolved):
    return Placed(array.SLICE, x, CORE_EDGE, turn, resolved["width"], resolved["height"])


def pad_at(name, x, macros):
    return Placed(name, x, 0.0, "R0", macros[name].width, macros[name].height)


# PLACEMENT

def test_pads_abut_at_the_pitch(built, kit):
    resolved, macros = kit
    row, _ = array.placed_from_layout(top_of(built), macros, resolved["width"], resolved["height"])
    assert [placed.cell for placed in row] == [*array.PADS, array.FILLER]
    assert [placed.x for placed in row] == pytest.approx([PITCH * number for number in range(len(row))])
    assert all(placed.turn == "R0" and placed.y == 0.0 for placed in row)


def test_slices_sit_on_pad_origins(built, kit):
    resolved, macros = kit
    row, slices = array.placed_from_layout(top_of(built), macros, resolved["width"], resolved["height"])
    pad_origins = [placed.x for placed in row if placed.cell in array.PADS]
    assert [placed.x for placed in slices] == pytest.approx(pad_origins)
    assert all(placed.y == pytest.approx(CORE_EDGE) for placed in slices)
    array.check_placement(row, slices, macros, resolved["width"])


def test_every_orientation_pair_occurs(built, kit):
    resolved, macros = kit
    _, slices = array.placed_from_layout(top_of(built), macros, resolved["width"], resolved["height"])
    assert array.neighbour_pairs(slices) == array.PAIRS


def test_no_slice_over_the_filler(built, kit):
    resolved, macros = kit
    row, slices = array.placed_from_layout(top_of(built), macros, resolved["width"], resolved["height"])
    filler = next(placed for placed in row if placed.cell == array.FILLER)
    assert all(placed.x + placed.width <= filler.x + 1e-6 for placed in slices)


def test_mirrored_slice_covers_its_own_pad(built, kit):
    resolved, _ = kit
    mirrored = [instance for instance in top_of(built).each_inst()
                if instance.cell.name == array.SLICE and instance.dcplx_trans.is_mirror()]
    assert mirrored
    for instance in mirrored:
        box = instance.dbbox()
        assert box.right - box.left == pytest.approx(resolved["width"])
        assert box.left % PITCH == pytest.approx(0.0)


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
    slices.append(replace(slices[0], turn="MY"))
    with pytest.raises(ArrayError, match="slices 0 and 5 share sg13g2_IOPadIn"):
        array.check_placement(row, slices, macros, resolved["width"])


def test_gap_in_the_pad_row_is_refused(kit):
    resolved, macros = kit
    row, slices = array.plan(macros, resolved["height"])
    row[3] = replace(row[3], x=row[3].x + 0.005)
    with pytest.raises(ArrayError, match="sg13g2_IOPadInOut4mA at \\(240.005, 0\\) R0 does not abut"):
        array.check_placement(row, slices, macros, resolved["width"])


def test_missing_orientation_pairs_are_named(kit):
    resolved, macros = kit
    _, slices = array.plan(macros, resolved["height"], turns=["R0", "MY", "R0", "MY", "R0"])
    with pytest.raises(ArrayError, match="no neighbours in MY\\|MY, R0\\|R0"):
        array.check_pairs(slices)
    _, slices = array.plan(macros, resolved["height"], turns=["MY", "MY", "R0", "R0", "MY"])
    array.check_pairs(slices)
    _, slices = array.plan(macros, resolved["height"], turns=["MY", "R0", "R0", "R0", "R0"])
    with pytest.raises(ArrayError, match="no neighbours in MY\\|MY, R0\\|MY$"):
        array.check_pairs(slices)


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


def test_short_wire_fails(built, kit):
    resolved, macros = kit
    layout, cell = copy_top(built)
    metal = layout.find_layer(*array.layer_of("Metal2"))
    victim = next(shape for shape in cell.shapes(metal).each() if shape.dbbox().left == pytest.approx(57.46 + 320))
    box = victim.dbbox()
    cell.shapes(metal).replace(victim, db.DBox(box.left, box.bottom, box.right, box.top - 0.005))
    with pytest.raises(ArrayError, match="pad4_padres has no Metal2"):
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
        assert f"slice{number}_A" in names and f"slice{number}_Y" in names
        assert f"pad{number}_pad" in names


def test_labels_lie_on_metal(built):
    array.check_labels(top_of(built), built[4])


def test_label_off_metal_fails(built):
    moved = [replace(label, y=label.y + 20.0) if label.text == "VDDH" else label for label in built[4]]
    with pytest.raises(ArrayError, match="label VDDH at \\(40, 213.12\\) is on no Metal3"):
        array.check_labels(top_of(built), moved)


# INPUTS

def test_missing_slice_gds_fails(kit, tmp_path):
    with pytest.raises(ArrayError, match="no such GDS file"):
        array.build(tmp_path / "array.gds", slice_gds=tmp_path / "absent.gds", netlist=tmp_path / "pads.cdl")


def test_unknown_pad_fails(kit):
    resolved, macros = kit
    with pytest.raises(ArrayError, match="nokit_IOPadIn is not in the pad LEF"):
        array.plan(macros, resolved["height"], pads=["nokit_IOPadIn"], turns=["R0"])


def test_pad_netlist_is_written(built):
    text = (built[5] / "pads.cdl").read_text()
    for name in [*array.PADS, array.FILLER]:
        assert f".SUBCKT {name} " in text


def test_pad_row_alone_keeps_its_wires(kit, tmp_path):
    resolved, macros = kit
    out, row, slices, wires, _ = array.build(tmp_path / "pad_row.gds", netlist=tmp_path / "pads.cdl", with_slices=False, top_name="pad_row")
    layout = db.Layout()
    layout.read(str(out))
    cell = layout.cell("pad_row")
    assert slices == [] and all(instance.cell.name != array.SLICE for instance in cell.each_inst())
    assert all(wire.y2 == pytest.approx(CORE_EDGE + resolved["height"]) for wire in wires)
    array.check_wires(cell, row, macros, CORE_EDGE + resolved["height"])
