import csv
import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from isoslice.frame import FrameError, kit_root  # noqa: E402
from isoslice.spice import has_gmin  # noqa: E402
from isoslice.ngspice import SimulationError, check_log, measures  # noqa: E402
from isoslice.ngspice import spiceinit as kit_spiceinit  # noqa: E402
from isoslice.well import WellError, one_well  # noqa: E402

KIT = "ihp-sg13g2"
BENCH = ROOT / "benches" / "review" / "isowell_delay.sp"
CELL = ROOT / "cells" / "ls_dls_inv_1.cdl"
LAYOUT = ROOT / "build" / "gds" / "ls_dls_inv_1.gds"
OUT = ROOT / "build" / "review"
WORKERS = 4
TIMEOUT = 900  # seconds; a run that hits it has failed

TIMEPOINTS = re.compile(r"^Accepted timepoints\s*=\s*(\d+)\s*$", re.MULTILINE)
TEMPERATURE = re.compile(r"^Operating temperature\s*=\s*(\S+)\s*$", re.MULTILINE)
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
COLUMN_OF = {"t50": "t50_s", "t90": "t90_s", "y_1us": "y_1us_v", "y_end": "y_end_v", "va_start": "va_start_v"}
COLUMNS = ["run", "case", "corner", "temp_c", "vddh_v", "vddl_v", "well", "tstop_s",
           "t50_s", "t90_s", "y_1us_v", "y_end_v", "va_start_v", "timepoints", "status"]


class ReviewError(Exception):
    pass


@dataclass(frozen=True)
class Run:
    case: int
    corner: str
    temp: int
    vddh: float
    vddl: float
    well: bool
    tstop: float
    t90: bool

    @property
    def name(self):
        return f"c{self.case}_{self.corner}_{self.temp:03d}_{'well' if self.well else 'bare'}"

    @property
    def measures(self):
        common = ("va_start", "y_1us", "t50", "y_end")
        return common + ("t90",) if self.t90 else common


def cases():
    runs = []
    for temp, tstop in [(27, 2.0), (125, 10e-3), (0, 10.0)]:
        for well in (False, True):
            runs.append(Run(3, "tt", temp, 3.3, 1.2, well, tstop, True))

    # The ss rows stop at t50 because Y settles below 90 % of VDDH at 0 C.
    for temp, tstop in [(125, 20e-3), (85, 0.5), (27, 10.0), (0, 30.0)]:
        for well in (False, True):
            runs.append(Run(4, "ss", temp, 3.0, 1.08, well, tstop, False))
    return runs


# NETLIST PREPARATION

def cell_netlist(text):
    """The CDL cell as ngspice input, with M lines turned into X lines for the kit's MOS subcircuits."""
    lines, open_subckt = [], False
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        word = line.split()[0].lower() if line else ""
        if not line or line.startswith("*"):
            lines.append(raw)
        elif word == ".subckt" and not open_subckt:
            open_subckt = True
            lines.append(line)
        elif word == ".ends" and open_subckt:
            open_subckt = False
            lines.append(line)
        elif open_subckt and word[0] == "m" and len(line.split()) >= 6:
            lines.append("X" + line)
        else:
            raise ReviewError(f"cell line {number}: cannot convert {line!r}")
    if open_subckt or not any(line.lower().startswith(".ends") for line in lines):
        raise ReviewError("cell netlist has no closed .SUBCKT")
    return "\n".join(lines) + "\n"


def drawn_well():
    frame = json.loads((ROOT / "tech" / "frame.json").read_text())
    try:
        return one_well(LAYOUT, "ls_dls_inv_1", kit_root(frame["kit"]) / frame["layer_table"])
    except (WellError, FrameError) as error:
        raise ReviewError(f"drawn well: {error}") from None


def settings(run, well):
    # The isolbox model is the same in every diode section, so dio_tt serves every MOS corner.
    return "\n".join([
        "* run settings",
        f".lib cornerMOShv.lib mos_{run.corner}",
        ".lib cornerDIO.lib dio_tt",
        f".temp {run.temp}",
        f".param vddh={run.vddh} vddl={run.vddl} tstop={run.tstop:g}",
        f".param isowell={int(run.well)} measure_t90={int(run.t90)}",
        f".param well_length={well['length_um']:g}u well_width={well['width_um']:g}u",
        f".param island_area={well['island_area_um2']:g}p island_perimeter={well['island_perimeter_um']:g}u",
        f".param buried_area={well['buried_area_um2']:g}p buried_perimeter={well['buried_perimeter_um']:g}u",
    ]) + "\n"


def spiceinit():
    try:
        return kit_spiceinit()
    except SimulationError as error:
        raise ReviewError(str(error)) from None


# OUTPUT PARSING

def parse_output(text, wanted):
    """Measures named in wanted, the accepted timepoints and the temperature from an ngspice log."""
    try:
        check_log(text)
        found = measures(text, wanted)
    except SimulationError as error:
        raise ReviewError(str(error)) from None

    for label, pattern in [("timepoints", TIMEPOINTS), ("temperature", TEMPERATURE)]:
        values = pattern.findall(text)
        if len(values) != 1 or not NUMBER.fullmatch(values[0]):
            raise ReviewError(f"no single {label} line in the ngspice output")
        found[label] = float(values[0])
    return found


def check_start(va_start, vddh):
    """VA before the edge must lie between the rails, else the operating point is a false one."""
    if not 0.0 < va_start < vddh:
        raise ReviewError(f"VA starts at {va_start:.3g} V, outside 0..{vddh:g} V")


# RUNS

def simulate(run):
    folder = OUT / run.name
    row = {"run": run.name, "case": run.case, "corner": run.corner, "temp_c": run.temp,
           "vddh_v": run.vddh, "vddl_v": run.vddl, "well": "isolbox" if run.well else "none",
           "tstop_s": f"{run.tstop:g}"}
    try:
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        bench = BENCH.read_text()
        if not has_gmin(bench):
            raise ReviewError(f"{BENCH.name} does not set gmin=1e-18")
        (folder / BENCH.name).write_text(bench)
        (folder / "run.inc").write_text(settings(run, drawn_well()))
        (folder / "ls_dls_inv_1.spi").write_text(cell_netlist(CELL.read_text()))
        (folder / ".spiceinit").write_text(spiceinit())

        environment = os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"}
        try:
            done = subprocess.run(["ngspice", "-b", BENCH.name], cwd=folder, env=environment,
                                  capture_output=True, text=True, timeout=TIMEOUT)
        except FileNotFoundError:
            raise ReviewError("ngspice is not on PATH")
        except subprocess.TimeoutExpired:
            raise ReviewError(f"ngspice ran past {TIMEOUT} s")
        log = done.stdout + done.stderr
        (folder / "ngspice.log").write_text(log)
        if done.returncode != 0:
            raise ReviewError(f"ngspice exit code {done.returncode}")

        values = parse_output(log, run.measures)
        if values["temperature"] != run.temp:
            raise ReviewError(f"ran at {values['temperature']:g} C, not {run.temp} C")
        check_start(values["va_start"], run.vddh)
        for measure in run.measures:
            row[COLUMN_OF[measure]] = f"{values[measure]:.4g}"
        row.update({"timepoints": int(values["timepoints"]), "status": "ok"})
    except (ReviewError, OSError) as error:
        row["status"] = f"fail: {error}"
    return row


def ratios(rows):
    table = {(row["case"], row["temp_c"], row["well"]): row for row in rows if row["status"] == "ok"}
    lines = []
    for (case, temp, well), row in sorted(table.items()):
        bare = table.get((case, temp, "none"))
        if well != "isolbox" or bare is None:
            continue
        for column in ("t50_s", "t90_s"):
            if row.get(column) and bare.get(column):
                lines.append(f"case {case} {row['corner']} {temp:3d} C {column[:3]} isolbox/none = "
                             f"{float(row[column]) / float(bare[column]):.3g}")
    return lines


def temperature_scale(rows):
    lines = []
    for well in ("none", "isolbox"):
        chosen = {row["temp_c"]: float(row["t50_s"]) for row in rows
                  if row["case"] == 4 and row["well"] == well and row["status"] == "ok"}
        if 125 in chosen:
            lines += [f"case 4 ss {temp:3d} C t50 / 125 C t50 = {chosen[temp] / chosen[125]:.3g} (well {well})"
                      for temp in sorted(chosen, reverse=True) if temp != 125]
    return lines


def main(argv):
    runs = cases()
    names = {run.name for run in runs}
    unknown = [name for name in argv[1:] if name not in names]
    if unknown:
        print(f"run_cases: unknown run(s) {', '.join(unknown)}; known: {', '.join(sorted(names))}",
              file=sys.stderr)
        return 2
    if argv[1:]:
        runs = [run for run in runs if run.name in argv[1:]]

    OUT.mkdir(parents=True, exist_ok=True)
    with ProcessPoolExecutor(max_workers=min(WORKERS, len(runs))) as pool:
        rows = list(pool.map(simulate, runs))

    with (OUT / "cases.csv").open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, restval="")
        writer.writeheader()
        writer.writerows(rows)

    shown = ["run", "temp_c", "vddh_v", "t50_s", "t90_s", "y_1us_v", "y_end_v", "va_start_v",
             "timepoints", "status"]
    widths = {column: max(len(column), *(len(str(row.get(column, ""))) for row in rows)) for column in shown}
    print("  ".join(column.ljust(widths[column]) for column in shown))
    for row in rows:
        print("  ".join(str(row.get(column, "")).ljust(widths[column]) for column in shown))
    for line in ratios(rows) + temperature_scale(rows):
        print(line)
    print(f"run_cases: wrote {(OUT / 'cases.csv').relative_to(ROOT)}")
    return 0 if all(row["status"] == "ok" for row in rows) else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
