import csv
import os
from concurrent.futures import ProcessPoolExecutor
from functools import partial
from pathlib import Path

from isoslice.study.dc import Point, simulate
from isoslice.study.points import CORNERS, HEADER_BODIES, MN_LENGTHS, MP_BODIES, RATIOS, TEMPERATURES

DC_COLUMNS = [
    "corner", "temp_c", "header_body", "mp_body", "r", "l_mn", "w_mh", "junctions", "vddh_v", "vddl_v",
    "vtrip_rise_v", "vtrip_fall_v", "hysteresis_v", "switches", "high_v", "low_v",
    "va_low_state_v", "va_high_state_v", "leak_a_low_a", "leak_a_high_a",
    "leak_a_low_resolved", "leak_a_high_resolved", "header_floor_a", "floor_ratio", "floor_resolved",
    "op_low_y_v", "op_high_y_v", "op_agrees", "stretch", "run", "status",
]


def dc_points(corners=tuple(CORNERS), header_bodies=HEADER_BODIES, mp_bodies=MP_BODIES,
              lengths=MN_LENGTHS, ratios=RATIOS, temps=TEMPERATURES):
    return [Point(corner, header_body, mp_body, l_mn, r, junctions, tuple(temps))
            for corner in corners for header_body in header_bodies for mp_body in mp_bodies
            for l_mn in lengths for r in ratios for junctions in (True, False)]


def _one(point, out, wells):
    return simulate(point, out, wells["header"][f"{point.r:g}"], wells["mp_well"])


def run_dc(points, out, wells, workers=None):
    """Every point in its own folder under out, at most one ngspice per worker."""
    out = Path(out)
    missing = sorted({f"{point.r:g}" for point in points} - set(wells["header"]))
    if missing:
        raise KeyError(f"no drawn well for r = {', '.join(missing)}")
    workers = workers or os.cpu_count() or 1
    with ProcessPoolExecutor(max_workers=min(workers, len(points))) as pool:
        batches = pool.map(partial(_one, out=out, wells=wells), points, chunksize=4)
        return [row for batch in batches for row in batch]


def write_csv(rows, path, columns):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=columns, restval="", extrasaction="raise")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: format_value(value) for key, value in row.items()})


def format_value(value):
    if value is None:
        return ""
    if isinstance(value, float):
        return f"{value:.6g}"
    return value
