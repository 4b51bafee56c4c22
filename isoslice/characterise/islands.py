import json
from functools import lru_cache

from isoslice import frame
from isoslice.characterise import cells
from isoslice.characterise.setup import ROOT
from isoslice.frame import FrameError
from isoslice.ngspice import SimulationError
from isoslice.well import WellError, isolated_wells, merged_layers

GDS = ROOT / "build" / "gds" / "{cell}.gds"

# Without a hint the operating point with the island's diode can land with VA under VSS and the
# diode in breakdown, as in the leakage bench.
VA_HINT = 1.5


class IslandError(SimulationError):
    pass


def stage_wells(cell, gds=None):
    """The header's isolated well and MP's NWell of the cell's built slice, measured on every
    stage. The stages must be alike, because one island line size serves them all."""
    gds = gds or str(GDS).format(cell=cell)
    try:
        table = frame.kit_file(json.loads(frame.FRAME_FILE.read_text()), "layer_table")
    except ValueError as error:
        raise IslandError(f"{frame.FRAME_FILE.name} is no JSON: {error}") from None
    headers = isolated_wells(gds, cell, table)
    found, dbu = merged_layers(gds, cell, table, ["NWell.drawing"])
    mps = [{"area_um2": round(shape.area() * dbu * dbu, 4), "perimeter_um": round(shape.perimeter() * dbu, 4),
            "length_um": round(shape.bbox().width() * dbu, 4), "width_um": round(shape.bbox().height() * dbu, 4)}
           for shape in found["NWell.drawing"].each() if shape.holes() == 0]
    stages = len(cells.setting(cell)["probes"])
    if len(headers) != stages or len(mps) != stages:
        raise IslandError(f"{cell} has {len(headers)} isolated wells and {len(mps)} MP wells, not {stages} of each")
    if any(well != headers[0] for well in headers) or any(well != mps[0] for well in mps):
        raise IslandError(f"the stages of {cell} have wells of different sizes")
    return headers[0], mps[0]


def island_line(header, node="xdut.va", name="XISLAND"):
    """The isolbox's inner diode from one VA to its NWell ring at the drawn island."""
    return (f"{name} {node} vddh dpwdnw l={header['length_um']:g}u w={header['width_um']:g}u"
            f" aw={header['island_area_um2']:g}p pw={header['island_perimeter_um']:g}u")


def island_lines(cell, header):
    """One inner diode on every VA of the cell, and the hint that keeps each VA's operating point
    off the diode's breakdown. Every stage has the same island."""
    nodes = list(cells.setting(cell)["probes"].values())
    if len(nodes) == 1:
        diodes = [island_line(header, nodes[0])]
    else:
        diodes = [island_line(header, node, f"XISLAND{index}") for index, node in enumerate(nodes, 1)]
    return [*diodes, ".nodeset " + " ".join(f"v({node})={VA_HINT:g}" for node in nodes)]


@lru_cache(maxsize=None)
def lines(cell):
    """The island lines of a cell at the sizes drawn in its built slice."""
    try:
        header, _ = stage_wells(cell)
    except (WellError, FrameError, OSError) as error:
        raise IslandError(f"{cell}: {error}") from None
    return tuple(island_lines(cell, header))
