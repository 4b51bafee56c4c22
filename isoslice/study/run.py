import json
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from isoslice.study import extracted, hand, plots, report, tran
from isoslice.study import pick as picking
from isoslice.study.points import CORNERS, MODEL_RANGE_C, RATIOS, TEMPERATURES, Sizes
from isoslice.study.ramp import lag
from isoslice.study.sweep import DC_COLUMNS, dc_points, run_dc, write_csv
from isoslice.study.tables import read_rows
from isoslice.study.wells import wells_for

ROOT = Path(__file__).resolve().parents[2]
DOC = ROOT / "doc"
CANDIDATES = 6
FIVE = tran.capacitive(5e-15)
HOLD_PICK = 1.0  # s, hold of the periodic rise that the pick compares


# WELLS AND DC

def wells():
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


def candidates(screened, count=CANDIDATES):
    """The surviving variants with the best worst-corner margins, for the transient benches."""
    alive = [(result["margin_v"], variant) for variant, result in screened.items() if not result["dropped"]]
    alive.sort(key=lambda item: (-item[0], -item[1].r, item[1].l_mn))
    return [variant for _, variant in alive[:count]]


# TRANSIENT JOBS

def bench(variant, well_sizes, cell, corner, temp, load=FIVE, junctions=True, reservoir=None):
    return tran.Bench(cell, corner, temp, Sizes(variant.r, variant.l_mn), variant.header_body, variant.mp_body,
                      well_sizes["header"][f"{variant.r:g}"], well_sizes["mp_well"], load, junctions, reservoir)


def junctions_at(temp):
    """The kit's diode models stop ngspice's transient at its first step above about 130 C, so the
    150 C stretch runs go without the well junctions and say so."""
    return temp <= MODEL_RANGE_C[1]


def run_jobs(jobs, out, workers):
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        return list(pool.map(_job, jobs, [out] * len(jobs), chunksize=1))


def _job(job, out):
    tag, function, target, *arguments = job
    if function == "checked":
        inner, target, *arguments = target, *arguments
        row = tran.with_checks(getattr(tran, inner), target, out, *arguments)
    else:
        row = getattr(tran, function)(target, out, *arguments)
    return {"job": tag, **row}


def pick_jobs(chosen, well_sizes):
    return [("pick", "delay", bench(variant, well_sizes, "buf", "tt", 27), "rise", "periodic", HOLD_PICK)
            for variant in chosen]


def rise_jobs(variant, well_sizes):
    jobs = []
    for r in RATIOS:
        sized = picking.Variant(variant.header_body, variant.mp_body, float(r), variant.l_mn)
        for corner in CORNERS:
            for temp in TEMPERATURES:
                target = bench(sized, well_sizes, "inv", corner, temp, junctions=junctions_at(temp))
                jobs.append(("rise_r", "delay", target, "rise", "op"))
    return jobs


def chosen_jobs(variant, well_sizes, reservoirs):
    jobs = []
    for corner in CORNERS:
        for temp in TEMPERATURES:
            well = junctions_at(temp)
            for cell in ("inv", "buf"):
                target = bench(variant, well_sizes, cell, corner, temp, junctions=well)
                jobs += [("chosen", "delay", target, "rise", "op"), ("chosen", "delay", target, "fall", "op"),
                         ("chosen", "powerup", target, 0.0), ("chosen", "powerup", target, CORNERS[corner].vddl)]
                for hold in tran.HOLDS:
                    jobs.append(("chosen", "delay", target, "rise", "periodic", hold))
            if well:
                jobs.append(("bare", "delay", bench(variant, well_sizes, "inv", corner, temp, junctions=False),
                             "rise", "op"))
            for load in tran.SHARE_LOADS:
                target = bench(variant, well_sizes, "buf", corner, temp, tran.capacitive(load), junctions=well)
                jobs += [("share", "landing", target, "op"), ("share", "landing", target, "periodic", 1e-3)]
            if temp == 27 or corner == "tt":
                jobs.append(("glitch", "glitch", bench(variant, well_sizes, "buf", corner, temp, junctions=well)))

    for corner, temp in (("tt", 27), ("ss", 125)):
        for cell in ("inv", "buf"):
            target = bench(variant, well_sizes, cell, corner, temp, tran.FRAME)
            jobs += [("frame", "delay", target, "rise", "op"), ("frame", "delay", target, "rise", "periodic", 1.0)]
        for size, reservoir in reservoirs.items():
            if reservoir is None:
                continue
            target = bench(variant, well_sizes, "buf", corner, temp, reservoir=reservoir)
            jobs += [("reservoir", "delay", target, "rise", "op"),
                     ("reservoir", "delay", target, "rise", "periodic", 1e-3),
                     ("reservoir", "landing", bench(variant, well_sizes, "buf", corner, temp, tran.capacitive(15e-15),
                                                    reservoir=reservoir), "periodic", 1e-3),
                     ("reservoir", "glitch", target)]

    # step and tolerance checks, one case of each kind
    tt = bench(variant, well_sizes, "inv", "tt", 27)
    buffer = bench(variant, well_sizes, "buf", "tt", 27)
    jobs += [("check", "checked", "delay", tt, "rise", "op"),
             ("check", "checked", "delay", buffer, "rise", "op"),
             ("check", "checked", "delay", buffer, "rise", "periodic", 1e-3),
             ("check", "checked", "powerup", tt, 0.0),
             ("check", "checked", "landing", bench(variant, well_sizes, "buf", "tt", 27, tran.capacitive(15e-15)),
              "op"),
             ("check", "checked", "glitch", buffer),
             ("check", "restart_check", buffer, "rise", 1e-3)]
    return jobs


# PICK

def leakage_at_125(rows, variant):
    values = [max(row["leak_a_low_a"], row["leak_a_high_a"]) for row in rows
              if picking.variant_of(row) == variant and row["temp_c"] == 125 and row["junctions"] == "isolbox"
              and row["status"] == "ok"]
    return max(values) if values else None


def pick_stage(screened, rows, pick_rows, well_sizes):
    rise = {}
    for row in pick_rows:
        variant = picking.Variant(row["header_body"], row["mp_body"], float(row["r"]), float(row["l_mn"]))
        rise[variant] = row["t50_s"] if row["status"] == "ok" and isinstance(row["t50_s"], float) else None
    alive = {variant for variant, result in screened.items() if not result["dropped"]}
    leakage = {variant: leakage_at_125(rows, variant) for variant in alive}
    area = {float(r): well["buried_area_um2"] for r, well in well_sizes["header"].items()}
    considered = {variant: screened[variant] for variant in rise}
    return picking.pick(considered, rise, leakage, area)


def main(out, workers):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    timing = {}

    well_sizes = wells()
    rows = dc_stage(out, well_sizes, workers)
    timing["dc"] = time.monotonic() - started
    screened = screen_stage(rows, well_sizes, out)
    shortlist = candidates(screened)
    print("study: candidates " + "; ".join(variant.label for variant in shortlist))

    tran_out = out / "tran"
    pick_rows = run_jobs(pick_jobs(shortlist, well_sizes), tran_out, workers)
    chosen, steps = pick_stage(screened, rows, pick_rows, well_sizes)
    print(f"study: chosen {chosen.label}")

    extracted_rows, drawn, netlist = extracted_stage(out, chosen, well_sizes)
    reservoirs, reservoir_rows = tran.size_reservoirs(tran_out)
    jobs = rise_jobs(chosen, well_sizes) + chosen_jobs(chosen, well_sizes, reservoirs)
    if netlist:
        jobs += extracted_jobs(chosen, well_sizes, netlist)
    tran_rows = pick_rows + run_jobs(jobs, tran_out, workers)
    timing["tran"] = time.monotonic() - started - timing["dc"]
    (out / "tran.json").write_text(json.dumps(tran_rows + reservoir_rows, indent=1, default=str) + "\n")

    ramp = ramp_stage(rows, chosen, well_sizes, out)
    checks = hand_stage(out, well_sizes, tran_rows, chosen)
    summary = {"chosen": chosen.label, "variant": chosen.__dict__, "steps": [(name, [v.label for v in kept])
                                                                             for name, kept in steps],
               "timing_s": timing, "ramp": ramp, "hand": checks}
    (out / "pick.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")

    write_report(out, rows, tran_rows, reservoir_rows, screened, chosen, steps, ramp, checks, extracted_rows, drawn)
    failed = [row for row in tran_rows if row["status"] != "ok"]
    print(f"study: {len(rows)} DC rows, {len(tran_rows)} transient rows, {len(failed)} transient rows failed")
    return 0


def write_report(out, rows, tran_rows, reservoir_rows, screened, chosen, steps, ramp, checks, extracted_rows, drawn):
    made = plots.dc_plots(rows, out / "dc", chosen, out / "plots")
    report.write(DOC / "study_tables.rst", rows, tran_rows, reservoir_rows, screened, chosen, steps, ramp, checks,
                 share_floors(tran_rows), extracted_rows, drawn)
    print(f"study: wrote {len(made)} plots under {(out / 'plots').relative_to(ROOT)} and "
          f"{(DOC / 'study_tables.rst').relative_to(ROOT)}")


def report_only(out):
    """The tables and plots again from the files of the last whole run, with no simulation."""
    out = Path(out)
    well_sizes = json.loads((out / "wells.json").read_text())
    rows = read_rows(out / "dc.csv", DC_COLUMNS)
    screened = screen_stage(rows, well_sizes, out)
    saved = json.loads((out / "tran.json").read_text())
    tran_rows = [row for row in saved if row.get("kind") != "reservoir"]
    reservoir_rows = [row for row in saved if row.get("kind") == "reservoir"]
    chosen, steps = pick_stage(screened, rows, [row for row in tran_rows if row.get("job") == "pick"], well_sizes)
    summary = json.loads((out / "pick.json").read_text())
    if summary["chosen"] != chosen.label:
        raise picking.PickError(f"the saved pick is {summary['chosen']}, the files give {chosen.label}")
    drawn = json.loads((ROOT / "tech" / "slices.json").read_text())["ls_dls_inv_1"]["params"]
    extracted_rows = (read_rows(out / "extracted.csv", DC_COLUMNS + ["netlist"])
                      if (out / "extracted.csv").is_file() else None)
    write_report(out, rows, tran_rows, reservoir_rows, screened, chosen, steps, summary["ramp"], summary["hand"],
                 extracted_rows, drawn)
    return 0


def extracted_stage(out, variant, well_sizes):
    """The chosen point's DC rows again on signoff's extraction of the built slice. The slice must be
    drawn at the chosen sizes, else the rows would belong to another point."""
    drawn = json.loads((ROOT / "tech" / "slices.json").read_text())["ls_dls_inv_1"]["params"]
    if (drawn["w_mh"], drawn["l_mn"]) != (Sizes(variant.r, variant.l_mn).w_mh, variant.l_mn):
        print(f"study: the slice is drawn at W(MH) = {drawn['w_mh']} um, L(MN) = {drawn['l_mn']} um, not at the "
              f"chosen {variant.label}; the extracted rows are not run")
        return None, drawn, None
    netlist = extracted.extract()
    rows = extracted.dc_rows(variant, netlist, out / "extracted", well_sizes["header"][f"{variant.r:g}"],
                             well_sizes["mp_well"])
    write_csv(rows, out / "extracted.csv", DC_COLUMNS + ["netlist"])
    return rows, drawn, str(netlist)


def extracted_jobs(variant, well_sizes, netlist):
    """The chosen point's single-stage benches again on signoff's extracted slice, at 27 and 125 C."""
    jobs = []
    for corner in CORNERS:
        for temp in (27, 125):
            for junctions in (True, False):
                target = tran.Bench("inv", corner, temp, Sizes(variant.r, variant.l_mn), variant.header_body,
                                    variant.mp_body, well_sizes["header"][f"{variant.r:g}"], well_sizes["mp_well"],
                                    FIVE, junctions, None, netlist)
                jobs += [("extracted", "delay", target, "rise", "op"), ("extracted", "delay", target, "fall", "op")]
                if junctions:
                    jobs += [("extracted", "delay", target, "rise", "periodic", 1.0),
                             ("extracted", "powerup", target, 0.0),
                             ("extracted", "powerup", target, CORNERS[corner].vddl)]
    return jobs


def share_floors(tran_rows):
    """The temperature below which the share gives nothing, per corner, load and start. The 150 C
    rows run without the junctions, so VA holds no charge to share there, and they are left out."""
    floors = {}
    cases = {(row["load"], row["start"]) for row in tran_rows if row.get("job") == "share"}
    for load, start in sorted(cases):
        for corner in CORNERS:
            chosen = [row for row in tran_rows if row.get("job") == "share" and row["load"] == load
                      and row["start"] == start and row["corner"] == corner and row["status"] == "ok"
                      and row["junctions"] != "none"]
            try:
                floors[(f"{load} {start}", corner)] = tran.share_floor(chosen).get(corner)
            except tran.TranError as error:
                print(f"study: share floor {load} {start} {corner}: {error}")
    return floors


def ramp_stage(rows, variant, well_sizes, out):
    dc = {row["junctions"]: row for row in rows if row["corner"] == "tt" and row["temp_c"] == 27
          and picking.variant_of(row) == variant}["isolbox"]
    return lag(out / "ramp", "tt", 27, Sizes(variant.r, variant.l_mn), well_sizes["header"][f"{variant.r:g}"],
               well_sizes["mp_well"], dc["vtrip_rise_v"], dc["vtrip_fall_v"])


def hand_stage(out, well_sizes, tran_rows, variant):
    """The hand checks, the rise one fed with the study's own bare t50 at tt 125 C when the chosen
    sizes are those the check estimates for."""
    header_well = well_sizes["header"][f"{hand.STAGE.r:g}"]
    simulated = None
    if (variant.r, variant.l_mn) == (hand.STAGE.r, hand.STAGE.l_mn):
        for row in tran_rows:
            if (row["job"] == "bare" and row["corner"] == hand.RISE_CORNER and row["temp_c"] == hand.RISE_TEMP
                    and row["cell"] == "ls_dls_inv_1" and row.get("edge") == "rise" and row["status"] == "ok"
                    and isinstance(row.get("t50_s"), float)):
                simulated = row["t50_s"]
    results = {
        "trip": hand.attempt(hand.trip_check, out / "hand" / "trip", header_well, well_sizes["mp_well"]),
        "leakage": hand.attempt(hand.leakage_check, out / "hand" / "leakage", header_well, well_sizes["mp_well"]),
        "rise": hand.attempt(hand.rise_check, out / "hand" / "rise", simulated),
    }
    results["verdicts"] = hand.statuses(results)
    results["listed_misses"] = {name: hand.LISTED_MISSES[name] for name, status in results["verdicts"].items()
                                if status == "miss" and name in hand.LISTED_MISSES}
    for line in hand.summary_lines(results):
        print(f"study: hand {line}")
    return results
