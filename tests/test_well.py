import json
from pathlib import Path

import klayout.db as db
import pytest

from isoslice import well
from isoslice.frame import kit_root
from isoslice.well import WellError

ROOT = Path(__file__).resolve().parent.parent
FRAME = json.loads((ROOT / "tech" / "frame.json").read_text())
NWELL, NBULAY = (31, 0), (32, 0)


@pytest.fixture(scope="module")
def table():
    return kit_root(FRAME["kit"]) / FRAME["layer_table"]


def drawn(tmp_path, rings, buried, name="cell"):
    """A cell with NWell rings (outer box, hole box) and nBuLay boxes, in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    nwell, nbulay = layout.layer(*NWELL), layout.layer(*NBULAY)
    for outer, hole in rings:
        ring = db.Region(db.DBox(*outer).to_itype(layout.dbu)) - db.Region(db.DBox(*hole).to_itype(layout.dbu))
        cell.shapes(nwell).insert(ring)
    for box in buried:
        cell.shapes(nbulay).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_layer_numbers_are_the_kit_ones(table):
    from isoslice.kit import layer_numbers
    assert layer_numbers(table, ["NWell.drawing", "nBuLay.drawing"]) == {"NWell.drawing": NWELL, "nBuLay.drawing": NBULAY}


def test_one_well(tmp_path, table):
    path = drawn(tmp_path, [((0, 0, 10, 8), (1.6, 1.6, 8.4, 6.4))], [(0.6, 0.6, 9.4, 7.4)])
    found = well.one_well(path, "cell", table)
    assert found == {"length_um": 10.0, "width_um": 8.0, "island_area_um2": pytest.approx(6.8 * 4.8),
                     "island_perimeter_um": pytest.approx(23.2), "buried_area_um2": pytest.approx(8.8 * 6.8),
                     "buried_perimeter_um": pytest.approx(31.2)}


def test_two_wells_in_either_order(tmp_path, table):
    small = ((0, 0, 10, 8), (1.6, 1.6, 8.4, 6.4)), (0.6, 0.6, 9.4, 7.4)
    large = ((20, 0, 32, 8), (21.6, 1.6, 30.4, 6.4)), (20.6, 0.6, 31.4, 7.4)
    for order, name in [((small, large), "ab"), ((large, small), "ba")]:
        path = drawn(tmp_path, [ring for ring, _ in order], [box for _, box in order], name)
        areas = sorted(found["island_area_um2"] for found in well.isolated_wells(path, name, table))
        assert areas == pytest.approx([6.8 * 4.8, 8.8 * 4.8])
        with pytest.raises(WellError, match="2 isolated wells, not one"):
            well.one_well(path, name, table)


def test_no_well(tmp_path, table):
    path = drawn(tmp_path, [], [])
    with pytest.raises(WellError, match="0 isolated wells"):
        well.one_well(path, "cell", table)


def test_island_not_covered_fails(tmp_path, table):
    path = drawn(tmp_path, [((0, 0, 10, 8), (1.6, 1.6, 8.4, 6.4))], [(2.0, 0.6, 9.4, 7.4)])
    with pytest.raises(WellError, match="does not cover the island"):
        well.isolated_wells(path, "cell", table)


def test_loose_nbulay_fails(tmp_path, table):
    path = drawn(tmp_path, [((0, 0, 10, 8), (1.6, 1.6, 8.4, 6.4))], [(0.6, 0.6, 9.4, 7.4), (20, 0, 22, 2)])
    with pytest.raises(WellError, match="under no NWell ring"):
        well.isolated_wells(path, "cell", table)


def test_missing_inputs_fail(tmp_path, table):
    path = drawn(tmp_path, [], [])
    with pytest.raises(WellError, match="no such GDS"):
        well.isolated_wells(tmp_path / "none.gds", "cell", table)
    with pytest.raises(WellError, match="no cell other"):
        well.isolated_wells(path, "other", table)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(WellError, match="unreadable GDS"):
        well.isolated_wells(garbled, "cell", table)
    lacking = tmp_path / "layers.lyp"
    lacking.write_text("<layer-properties><properties><name>NWell.drawing</name><source>31/0@1</source>"
                       "</properties></layer-properties>")
    with pytest.raises(WellError, match="no nBuLay.drawing"):
        well.isolated_wells(path, "cell", lacking)


# MP WELL

def nwell_boxes(tmp_path, boxes, holes=(), name="cell"):
    """A cell with NWell boxes, less the hole boxes, in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    nwell = db.Region([db.DBox(*box).to_itype(layout.dbu) for box in boxes])
    nwell -= db.Region([db.DBox(*box).to_itype(layout.dbu) for box in holes])
    cell.shapes(layout.layer(*NWELL)).insert(nwell)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def test_mp_well_beside_a_ring(tmp_path, table):
    path = nwell_boxes(tmp_path, [(0, 3, 4, 7), (10, 3, 20, 12)], [(12, 5, 18, 10)])
    assert well.mp_well(path, "cell", table) == {"area_um2": 16.0, "perimeter_um": 16.0, "length_um": 4.0,
                                                 "width_um": 4.0}


def test_mp_well_needs_no_nbulay_layer(tmp_path):
    path = nwell_boxes(tmp_path, [(0, 3, 4, 7)])
    only_nwell = tmp_path / "layers.lyp"
    only_nwell.write_text("<layer-properties><properties><name>NWell.drawing</name><source>31/0@1</source>"
                          "</properties></layer-properties>")
    assert well.mp_well(path, "cell", only_nwell)["area_um2"] == 16.0


def test_mp_well_faults(tmp_path, table):
    with pytest.raises(WellError, match="no such GDS file"):
        well.mp_well(tmp_path / "none.gds", "cell", table)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    with pytest.raises(WellError, match="unreadable GDS"):
        well.mp_well(garbled, "cell", table)
    ring_only = nwell_boxes(tmp_path, [(10, 3, 20, 12)], [(12, 5, 18, 10)], "ring")
    with pytest.raises(WellError, match="0 NWell shapes without a hole"):
        well.mp_well(ring_only, "ring", table)
    two = nwell_boxes(tmp_path, [(0, 3, 4, 7), (6, 3, 9, 7)], name="two")
    with pytest.raises(WellError, match="2 NWell shapes without a hole"):
        well.mp_well(two, "two", table)
    with pytest.raises(WellError, match="no cell other"):
        well.mp_well(two, "other", table)
    no_nwell = tmp_path / "layers.lyp"
    no_nwell.write_text("<layer-properties><properties><name>nBuLay.drawing</name><source>32/0@1</source>"
                        "</properties></layer-properties>")
    with pytest.raises(WellError, match="no NWell.drawing"):
        well.mp_well(two, "two", no_nwell)


# STAGES
# Stage 1 is drawn mirrored, with MP's NWell right of its ring, and stage 2 as drawn, as in the
# buffer. Stage 2's ring is 1 um longer so that a swapped pairing shows.

RING_1 = ((2.835, 3.21, 11.675, 12.12), (4.435, 4.81, 10.075, 10.52)), (3.375, 3.75, 11.135, 11.58)
MP_1 = (12.295, 7.84, 17.215, 12.12)
MP_2 = (61.785, 7.84, 66.705, 12.12)
RING_2 = ((67.325, 3.21, 77.165, 12.12), (68.925, 4.81, 75.565, 10.52)), (67.865, 3.75, 76.625, 11.58)


def stage_cell(tmp_path, rings, mps, name="cell"):
    """A cell with NWell rings (outer box, hole box) over nBuLay boxes, and MP NWell boxes, in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    nwell = db.Region()
    for (outer, hole), _ in rings:
        nwell += db.Region(db.DBox(*outer).to_itype(layout.dbu)) - db.Region(db.DBox(*hole).to_itype(layout.dbu))
    for box in mps:
        nwell += db.Region(db.DBox(*box).to_itype(layout.dbu))
    cell.shapes(layout.layer(*NWELL)).insert(nwell)
    for _, box in rings:
        cell.shapes(layout.layer(*NBULAY)).insert(db.DBox(*box))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


@pytest.mark.parametrize("rings, mps", [([RING_1, RING_2], [MP_1, MP_2]), ([RING_2, RING_1], [MP_2, MP_1])],
                         ids=["left_first", "right_first"])
def test_two_stages_left_to_right(tmp_path, table, rings, mps):
    found = well.stage_wells(stage_cell(tmp_path, rings, mps), "cell", table, 2)
    assert [header["length_um"] for header, _ in found] == [8.84, 9.84]
    assert [mp["length_um"] for _, mp in found] == [4.92, 4.92]
    assert [header["buried_area_um2"] for header, _ in found] == pytest.approx([7.76 * 7.83, 8.76 * 7.83])
    assert found[0][1] == {"area_um2": pytest.approx(4.92 * 4.28), "perimeter_um": pytest.approx(18.4),
                           "length_um": 4.92, "width_um": 4.28}


def test_one_stage_of_the_inverter_shape(tmp_path, table):
    found = well.stage_wells(stage_cell(tmp_path, [RING_2], [MP_2]), "cell", table, 1)
    assert len(found) == 1 and found[0][0]["length_um"] == 9.84


@pytest.mark.parametrize("rings, mps, message", [
    ([RING_1], [MP_1, MP_2], "1 isolated wells, not 2"),
    ([RING_2], [MP_1, MP_2], "1 isolated wells, not 2"),
    ([RING_1, RING_2], [MP_2], "1 NWell shapes without a hole, not 2"),
    ([RING_1, RING_2], [], "0 NWell shapes without a hole, not 2"),
    ([], [MP_1, MP_2], "0 isolated wells, not 2"),
], ids=["first_well_missing", "second_well_missing", "first_mp_missing", "no_mp", "no_well"])
def test_stage_missing_a_well_fails(tmp_path, table, rings, mps, message):
    with pytest.raises(WellError, match=message):
        well.stage_wells(stage_cell(tmp_path, rings, mps), "cell", table, 2)


def test_three_stages_where_two_are_asked_fail(tmp_path, table):
    third = ((90.0, 3.21, 98.84, 12.12), (91.6, 4.81, 97.24, 10.52)), (90.54, 3.75, 98.3, 11.58)
    path = stage_cell(tmp_path, [RING_1, RING_2, third], [MP_1, MP_2, (99.5, 7.84, 104.42, 12.12)])
    with pytest.raises(WellError, match="3 isolated wells, not 2"):
        well.stage_wells(path, "cell", table, 2)


def test_mp_well_beside_the_other_stage_fails(tmp_path, table):
    # Both MP wells left of both rings: the second pairs with stage 2's ring by order, but lies
    # nearer stage 1's.
    path = stage_cell(tmp_path, [RING_1, RING_2], [(-3.0, 7.84, 1.92, 12.12), (12.295, 7.84, 17.215, 12.12)])
    with pytest.raises(WellError, match="does not lie nearest stage 2"):
        well.stage_wells(path, "cell", table, 2)


def test_one_grid_step_shows_in_the_sizes(tmp_path, table):
    as_drawn = well.stage_wells(stage_cell(tmp_path, [RING_1, RING_2], [MP_1, MP_2], "drawn"), "drawn", table, 2)
    wider = ((RING_2[0][0][:2] + (77.17, 12.12), RING_2[0][1]), RING_2[1])
    found = well.stage_wells(stage_cell(tmp_path, [RING_1, wider], [MP_1, MP_2], "wider"), "wider", table, 2)
    assert found[1][0]["length_um"] == 9.845
    assert {key: value for key, value in found[1][0].items() if key != "length_um"} == \
        {key: value for key, value in as_drawn[1][0].items() if key != "length_um"}
    assert found[0] == as_drawn[0]


def test_built_buffer_has_two_stages(table):
    gds = ROOT / "build" / "gds" / "ls_dls_buf_1.gds"
    assert gds.is_file(), f"{gds} is missing; run make all"
    found = well.stage_wells(gds, "ls_dls_buf_1", table, 2)
    assert len(found) == 2
    with pytest.raises(WellError, match="2 isolated wells, not one"):
        well.one_well(gds, "ls_dls_buf_1", table)
    with pytest.raises(WellError, match="2 NWell shapes without a hole, not one"):
        well.mp_well(gds, "ls_dls_buf_1", table)


def test_stage_wells_of_a_missing_layout_fail(tmp_path, table):
    with pytest.raises(WellError, match="no such GDS"):
        well.stage_wells(tmp_path / "none.gds", "cell", table, 2)
