import json
import sys
from pathlib import Path

import klayout.db as db

from isoslice.frame import kit_root
from isoslice.kit import KitError, layer_numbers, read_cell

ROOT = Path(__file__).resolve().parent.parent


class WellError(Exception):
    pass


# LAYERS

def merged_layers(gds_path, cell_name, layer_table, names):
    """Each named layer of a cell as one merged region, and the layout's database unit."""
    try:
        layout, cell = read_cell(gds_path, cell_name)
        numbers = layer_numbers(layer_table, names)
    except KitError as error:
        raise WellError(str(error)) from None
    found = {}
    for name, (layer, datatype) in numbers.items():
        index = layout.find_layer(layer, datatype)
        found[name] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    return found, layout.dbu


def regions(gds_path, cell_name, layer_table):
    found, dbu = merged_layers(gds_path, cell_name, layer_table, ["NWell.drawing", "nBuLay.drawing"])
    return found["NWell.drawing"], found["nBuLay.drawing"], dbu


# ISOLATED PWELL

def measured_wells(gds_path, cell_name, layer_table):
    """Each isolated PWell of a cell, left to right, as (NWell ring outline, sizes)."""
    nwell, buried, dbu = regions(gds_path, cell_name, layer_table)
    wells = []
    for ring in nwell.each():
        if ring.holes() == 0:
            continue
        if ring.holes() > 1:
            raise WellError(f"NWell at {ring.bbox()} has {ring.holes()} holes")
        hole = db.Polygon(list(ring.each_point_hole(0)))
        under = buried & db.Region(ring.bbox())
        if under.count() != 1:
            raise WellError(f"NWell ring at {ring.bbox()} has {under.count()} nBuLay shapes under it, not one")
        buried_shape = next(under.each())
        if not (db.Region(hole) - db.Region(buried_shape)).is_empty():
            raise WellError(f"nBuLay does not cover the island at {hole.bbox()}")
        outline = ring.bbox()
        wells.append((outline, {
            "length_um": round(outline.width() * dbu, 4),
            "width_um": round(outline.height() * dbu, 4),
            "island_area_um2": round(hole.area() * dbu * dbu, 4),
            "island_perimeter_um": round(hole.perimeter() * dbu, 4),
            "buried_area_um2": round(buried_shape.area() * dbu * dbu, 4),
            "buried_perimeter_um": round(buried_shape.perimeter() * dbu, 4),
        }))
    loose = buried - db.Region([db.Polygon(ring.bbox()) for ring in nwell.each() if ring.holes()])
    if not loose.is_empty():
        raise WellError(f"nBuLay at {loose.bbox()} lies under no NWell ring")
    return sorted(wells, key=lambda well: (well[0].left, well[0].bottom))


def isolated_wells(gds_path, cell_name, layer_table):
    """Each isolated PWell of a cell, left to right: the NWell ring's outer size, the island (the
    ring's hole) and the nBuLay under it, as the kit's isolbox model takes them (um, um2)."""
    return [sizes for _, sizes in measured_wells(gds_path, cell_name, layer_table)]


def one_well(gds_path, cell_name, layer_table):
    wells = isolated_wells(gds_path, cell_name, layer_table)
    if len(wells) != 1:
        raise WellError(f"{cell_name} has {len(wells)} isolated wells, not one")
    return wells[0]


# MP WELL

def measured_mp_wells(gds_path, cell_name, layer_table):
    """Every NWell shape of a cell without a hole, left to right, as (outline, sizes)."""
    found, dbu = merged_layers(gds_path, cell_name, layer_table, ["NWell.drawing"])
    wells = []
    for shape in found["NWell.drawing"].each():
        if shape.holes() == 0:
            wells.append((shape.bbox(), {
                "area_um2": round(shape.area() * dbu * dbu, 4), "perimeter_um": round(shape.perimeter() * dbu, 4),
                "length_um": round(shape.bbox().width() * dbu, 4), "width_um": round(shape.bbox().height() * dbu, 4)}))
    return sorted(wells, key=lambda well: (well[0].left, well[0].bottom))


def mp_well(gds_path, cell_name, layer_table):
    """MP's own NWell, the one NWell shape of the cell without a hole (um, um2)."""
    plain = measured_mp_wells(gds_path, cell_name, layer_table)
    if len(plain) != 1:
        raise WellError(f"{cell_name} has {len(plain)} NWell shapes without a hole, not one")
    return plain[0][1]


# STAGES

def gap(first, second):
    """Distance between two boxes, zero where they touch or overlap (database units)."""
    across = max(first.left - second.right, second.left - first.right, 0)
    along = max(first.bottom - second.top, second.bottom - first.top, 0)
    return (across * across + along * along) ** 0.5


def stage_wells(gds_path, cell_name, layer_table, stages):
    """The isolated PWell and MP's NWell of each stage of a cell, stage 1 leftmost. Each MP NWell
    must lie nearer its own stage's ring than any other, so a well of one stage drawn on the far
    side of another stage is refused rather than paired wrongly."""
    headers = measured_wells(gds_path, cell_name, layer_table)
    mps = measured_mp_wells(gds_path, cell_name, layer_table)
    if len(headers) != stages:
        raise WellError(f"{cell_name} has {len(headers)} isolated wells, not {stages}")
    if len(mps) != stages:
        raise WellError(f"{cell_name} has {len(mps)} NWell shapes without a hole, not {stages}")
    for number, (outline, _) in enumerate(mps):
        distances = [gap(outline, ring) for ring, _ in headers]
        if any(distance <= distances[number] for other, distance in enumerate(distances) if other != number):
            raise WellError(f"the NWell without a hole at {outline} does not lie nearest stage {number + 1}'s ring")
    return [(header, mp) for (_, header), (_, mp) in zip(headers, mps)]


def main(argv):
    if len(argv) != 3:
        print("usage: python -m isoslice.well GDS CELL", file=sys.stderr)
        return 2
    frame = json.loads((ROOT / "tech" / "frame.json").read_text())
    table = kit_root(frame["kit"]) / frame["layer_table"]
    try:
        wells = isolated_wells(argv[1], argv[2], table)
        mps = [sizes for _, sizes in measured_mp_wells(argv[1], argv[2], table)]
    except (WellError, OSError) as error:
        print(f"well: {error}", file=sys.stderr)
        return 1
    for number, well in enumerate(wells):
        print(f"well {number}: " + " ".join(f"{key}={value:g}" for key, value in well.items()))
    for number, well in enumerate(mps):
        print(f"mp well {number}: " + " ".join(f"{key}={value:g}" for key, value in well.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
