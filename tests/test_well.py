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
