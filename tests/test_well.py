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
