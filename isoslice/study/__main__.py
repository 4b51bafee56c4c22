import argparse
from concurrent.futures import ProcessPoolExecutor
import os
import sys
import time
from pathlib import Path

from isoslice.study import expected as expected_rows
from isoslice.study import run as study_run
from isoslice.study import tran
from isoslice.study.sweep import DC_COLUMNS, dc_points, run_dc, write_csv
from isoslice.study.tables import TableError, read_rows
from isoslice.study.extracted import ExtractError
from isoslice.study.pick import PickError
from isoslice.study.points import Sizes
from isoslice.study.wells import StudyError, wells_for

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "study"
CI_EXPECTED = ROOT / "tests" / "cases" / "study_ci_expected.csv"
CI_TRAN_EXPECTED = ROOT / "tests" / "cases" / "study_ci_tran_expected.csv"

# CI SUBSET
# The two signoff corners at their own temperatures and 27 C, the smallest header and the
# drawn one, at the first slice's L(MN) and the chosen one, with and without the well junctions.
CI_POINTS = dict(corners=("tt", "ss"), header_bodies=("va",), mp_bodies=("vddh",), lengths=(2.0, 10.0),
                 ratios=(1, 20), temps=(27, 125))
CI_TRAN = [("inv", "tt", 125, "rise", "op"), ("inv", "ss", 125, "rise", "op"), ("buf", "tt", 125, "rise", "op"),
           ("inv", "tt", 125, "fall", "op")]
CI_TRAN_SIZES = (20, 10.0)
TRAN_COLUMNS = ["run", "status", "t50_s", "t90_s"]


def ci_tran(wells, workers):
    r, l_mn = CI_TRAN_SIZES
    jobs = []
    for cell, corner, temp, edge, start in CI_TRAN:
        bench = tran.Bench(cell, corner, temp, Sizes(r, l_mn), "va", "vddh", wells["header"][f"{r:g}"],
                           wells["mp_well"], tran.capacitive(5e-15))
        jobs.append((bench, edge, start))
    with ProcessPoolExecutor(max_workers=min(workers, len(jobs))) as pool:
        rows = list(pool.map(_tran_job, jobs))
    return [{column: row.get(column) for column in TRAN_COLUMNS} for row in rows]


def _tran_job(job):
    bench, edge, start = job
    return tran.delay(bench, OUT / "ci_tran", edge, start)


def ci(workers, write_expected):
    points = dc_points(**CI_POINTS)
    wells = wells_for(CI_POINTS["ratios"], "ci_wells.json")
    rows = run_dc(points, OUT / "ci", wells, workers)
    write_csv(rows, OUT / "ci.csv", DC_COLUMNS)
    tran_rows = ci_tran(wells, workers)
    write_csv(tran_rows, OUT / "ci_tran.csv", TRAN_COLUMNS)
    if write_expected:
        write_csv(rows, CI_EXPECTED, DC_COLUMNS)
        write_csv(tran_rows, CI_TRAN_EXPECTED, TRAN_COLUMNS)
        print(f"study: wrote {CI_EXPECTED.relative_to(ROOT)} and {CI_TRAN_EXPECTED.relative_to(ROOT)}")
        return 0
    problems = expected_rows.compare(read_rows(OUT / "ci.csv", DC_COLUMNS), read_rows(CI_EXPECTED, DC_COLUMNS))
    problems += expected_rows.compare_tran(read_rows(OUT / "ci_tran.csv", TRAN_COLUMNS),
                                           read_rows(CI_TRAN_EXPECTED, TRAN_COLUMNS))
    for line in problems:
        print(f"study: {line}")
    print(f"study: {len(rows)} DC and {len(tran_rows)} transient CI rows against tests/cases, "
          f"{len(problems)} differences")
    return 1 if problems else 0


def full(workers):
    return study_run.main(OUT, workers)


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m isoslice.study")
    parser.add_argument("--ci", action="store_true", help="run the fixed CI subset against its expected rows")
    parser.add_argument("--write-expected", action="store_true", help="with --ci, rewrite the expected rows")
    parser.add_argument("--report", action="store_true", help="rewrite the tables and plots from the last run")
    parser.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv[1:])
    started = time.time()
    try:
        if args.report:
            status = study_run.report_only(OUT)
        else:
            status = ci(args.workers, args.write_expected) if args.ci else full(args.workers)
    except (StudyError, TableError, ExtractError, PickError, KeyError, OSError, RuntimeError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    print(f"study: {time.time() - started:.0f} s with {args.workers} workers")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
