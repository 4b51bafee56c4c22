import json
from pathlib import Path

from isoslice.study import pick as picking
from isoslice.study import plots, report
from isoslice.study.dc import Point
from isoslice.study.ramp import lag
from isoslice.study.sweep import DC_COLUMNS, dc_points, run_dc, write_csv
from isoslice.study.tables import read_rows
from isoslice.study.points import RATIOS, Sizes

ROOT = Path(__file__).resolve().parents[2]
TABLES = ROOT / "doc" / "study_tables.rst"


def wells(out):
    from isoslice.study.__main__ import wells_for
    return wells_for(RATIOS)


def dc_stage(out, well_sizes, workers):
    rows = run_dc(dc_points(), out / "dc", well_sizes, workers)
    write_csv(rows, out / "dc.csv", DC_COLUMNS)
    return read_rows(out / "dc.csv", DC_COLUMNS)


def screen_stage(rows, well_sizes, out):
    fits = {float(r): well["fits_slice"] for r, well in well_sizes["header"].items()}
    screened = picking.mp_body_rule(picking.screen(rows, fits), rows)
    (out / "screen.json").write_text(json.dumps(
        {variant.label: result for variant, result in sorted(screened.items(), key=lambda item: str(item[0]))},
        indent=1) + "\n")
    return screened


def candidates(screened, count=6):
    """The surviving variants with the best worst-corner margins, for the transient benches."""
    alive = [(result["margin_v"], variant) for variant, result in screened.items() if not result["dropped"]]
    alive.sort(key=lambda item: (-item[0], item[1].r, item[1].l_mn))
    return [variant for _, variant in alive[:count]]


def ramp_stage(rows, variant, well_sizes, out):
    dc = {(row["junctions"]): row for row in rows if row["corner"] == "tt" and row["temp_c"] == 27
          and row["r"] == variant.r and row["l_mn"] == variant.l_mn and row["header_body"] == variant.header_body
          and row["mp_body"] == variant.mp_body}["isolbox"]
    return lag(out / "ramp", "tt", 27, Sizes(variant.r, variant.l_mn), well_sizes["header"][f"{variant.r:g}"],
               well_sizes["mp_well"], dc["vtrip_rise_v"], dc["vtrip_fall_v"])


def main(out, workers):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    well_sizes = wells(out)
    rows = dc_stage(out, well_sizes, workers)
    screened = screen_stage(rows, well_sizes, out)
    chosen = candidates(screened)
    print("study: candidates " + "; ".join(variant.label for variant in chosen))
    return 0
