import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from isoslice.build import slices
from isoslice.characterise import cells, liberty, measure, rawfile, runs, setup, verilog
from isoslice.characterise.islands import stage_wells
from isoslice.characterise.liberty import THRESHOLDS
from isoslice.characterise.rawfile import RawError
from isoslice.frame import FrameError
from isoslice.junctions import DeckError
from isoslice.ngspice import SimulationError, limited_transient, point_limit, transient_limits
from isoslice.study import tran
from isoslice.study.points import Sizes
from isoslice.well import WellError

ROOT = setup.ROOT
BUILD = ROOT / "build"
LIBRARY = BUILD / "lib" / "isoslice_{corner}.lib"
PENDING = ROOT / "signoff" / "pending"
OUT = BUILD / "periodic"
CHECKED = ("ls_dls_inv_1", "ls_dls_buf_1")
CORNER = "tt_027"

KEY = "library:liberty:periodic_rise"
LOAD = 5e-15
HOLD = 1e-3       # s, each input level before the measured edge
CYCLES = 3        # full input cycles from the operating point before the measured edge
WINDOW = 4.0      # first window after the measured edge, in Liberty rise delays
AGREEMENT = 1.05  # factor between this bench and the study's at the same edge
STUDY_SLEW = 0.06e-9  # 20 to 80 % of the study's 100 ps edge
RAIL_MARGIN = runs.RAIL_MARGIN  # V, a start state with VA further past a rail is a false operating point

# The netlists are the characteriser's: signoff's extraction with the cell's fixture and each
# stage's island junction (the isolbox's inner diode) on its VA, and the same without the island
# junctions. Liberty's rise delay is the slower of the two from the operating point, which is the
# one without them.
NETLISTS = runs.NETLISTS
STUDY_CELLS = {name: key for key, name in tran.CELLS.items()}


class PeriodicError(Exception):
    pass


@dataclass(frozen=True)
class Case:
    cell: str
    corner: object
    netlist: str
    slew: float
    load: float
    hold: float = HOLD
    cycles: int = CYCLES

    @property
    def name(self):
        return (f"{self.cell}_{self.corner.name}_{self.netlist}_hold{self.hold:g}_c{self.cycles}"
                f"_s{self.slew * 1e9:g}ns").replace(".", "p")


# INPUT HISTORY
def history(case):
    """A's waveform: held from the operating point at the level that sets Y low, then CYCLES
    edges that raise Y and lower it again with a hold after each, then the measured edge that
    raises Y. Returns the PWL text and the measured edge's start."""
    vddl = case.corner.vddl
    low, high = (vddl, 0.0) if cells.inverting(case.cell) else (0.0, vddl)
    full = runs.ramp(case.slew)
    points, start = [], case.hold
    for _ in range(case.cycles):
        points.append(runs.ramp_points(start, full, low, high))
        start += full + case.hold
        points.append(runs.ramp_points(start, full, high, low))
        start += full + case.hold
    points.append(runs.ramp_points(start, full, low, high))
    return f"pwl(0 {low:g} " + " ".join(points) + ")", start


def deck(case, config, window):
    if case.netlist not in NETLISTS:
        raise PeriodicError(f"netlist must be one of {', '.join(NETLISTS)}, not {case.netlist!r}")
    corner = case.corner
    probes = cells.setting(case.cell)["probes"].values()
    source, edge = history(case)
    stop = edge + runs.ramp(case.slew) + window
    step = window / runs.STEPS
    lines = [f"* {case.cell} rise after {case.cycles} cycles of {case.hold:g} s holds at {corner.name}",
             *setup.header(corner, config),
             *runs.cell_lines(case.cell, corner, config, case.netlist),
             f"vin a 0 {source}",
             f"cload y 0 {case.load:.6g}",
             runs.TRAN_OPTIONS,
             ".control",
             *transient_limits(point_limit(stop, step)),
             "set filetype=binary",
             *limited_transient(f"tran {step:.6g} {stop:.12g} 0 {step:.6g}"),
             "write periodic.raw v(a) v(y) " + " ".join(f"v({node})" for node in probes),
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n", edge, stop


def rise(case, config, folder, first_window):
    """The 50 % rise delay of the edge after the history, with the window grown until Y settles."""
    plot, edge, _, _ = runs.settled(folder, lambda window: deck(case, config, window), "periodic.raw",
                                    runs.SETTLED * case.corner.vdd, True, first_window, case.name)
    return figures(case, plot, edge)


def figures(case, plot, edge):
    time = rawfile.vector(plot, "time")
    vddl, vdd = case.corner.vddl, case.corner.vdd
    probes = cells.setting(case.cell)["probes"]
    for name, node in probes.items():
        start = rawfile.vector(plot, f"v({node})")[0]
        if not -RAIL_MARGIN <= start <= vdd + RAIL_MARGIN:
            raise PeriodicError(f"{case.name}: the operating point has {name.upper()} at {start:.3g} V")
    a_time = measure.edge_times(time, rawfile.vector(plot, "v(a)"), 0.0, vddl, not cells.inverting(case.cell),
                                [THRESHOLDS["input"]], after=edge)[0]
    y_time = measure.edge_times(time, rawfile.vector(plot, "v(y)"), 0.0, vdd, True, [THRESHOLDS["output"]],
                                after=edge)[0]
    found = {"delay_s": y_time - a_time, "y_before_v": measure.interpolate(time, rawfile.vector(plot, "v(y)"), edge)}
    for name, node in probes.items():
        found[f"{name}_before_v"] = measure.interpolate(time, rawfile.vector(plot, f"v({node})"), edge)
    return found


# COMPARISON
def shorter(liberty_rise, periodic_rise):
    """Which of the two rise figures is the shorter; equal figures count as no gap."""
    for value in (liberty_rise, periodic_rise):
        if not value > 0:
            raise PeriodicError(f"rise {value!r} is no positive time")
    return "liberty" if liberty_rise < periodic_rise else "periodic"


def worst(points):
    """The point whose Liberty rise falls furthest short of its periodic rise, from
    [(slew, liberty, periodic)], by the ratio of the two."""
    if not points:
        raise PeriodicError("no point to compare")
    for slew, liberty_rise, periodic_rise in points:
        shorter(liberty_rise, periodic_rise)
    return min(points, key=lambda point: point[1] / point[2])


def pending_keys(path=PENDING):
    path = Path(path)
    if not path.is_file():
        raise PeriodicError(f"no pending list {path}")
    keys = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(maxsplit=1)
        if len(words) < 2:
            raise PeriodicError(f"{path.name}:{number}: row {words[0]} has no reason")
        keys.append(words[0])
    return keys


def judge(key, points, keys):
    """A gap where Liberty's rise is the shorter at any slew must stand in the pending list under
    key, and a listed gap that no longer exists must leave it."""
    slew, liberty_rise, periodic_rise = worst(points)
    gap = shorter(liberty_rise, periodic_rise) == "liberty"
    listed = key in keys
    figures = (f"at {slew * 1e9:g} ns Liberty {liberty_rise * 1e3:.4g} ms against periodic "
               f"{periodic_rise * 1e3:.4g} ms")
    if gap and listed:
        return True, f"listed miss {key}: Liberty's rise is the shorter, most so {figures}"
    if gap:
        return False, f"Liberty's rise is the shorter, most so {figures}, and {key} is not in signoff/pending"
    if listed:
        return False, f"{key} stands in signoff/pending, but Liberty's rise is nowhere the shorter (closest {figures})"
    return True, f"Liberty's rise is nowhere the shorter (closest {figures})"


def liberty_rises(path, cell, load):
    """{slew: rise} of Liberty's cell_rise at one load of the axis, in s."""
    path = Path(path)
    if not path.is_file():
        raise PeriodicError(f"no Liberty file {path}; run make characterise first")
    library = liberty.read(path)
    try:
        slews, _ = liberty.axes(library, verilog.timing_table(library, cell, "cell_rise"))
    except liberty.LibertyError as error:
        raise liberty.LibertyError(f"{path.name}: {error}") from None
    return {slew * 1e-9: verilog.reference_delay(library, cell, "cell_rise", slew, load * 1e15) * 1e-9
            for slew in slews}


# SECOND SIMULATION
def agrees(first, second, factor=AGREEMENT):
    for value in (first, second):
        if not value > 0:
            raise PeriodicError(f"rise {value!r} is no positive time")
    return max(first, second) / min(first, second) <= factor


def study_rise(cell, corner, header, mp, load, netlist, out=OUT):
    """The study's own periodic bench on the same extraction: three cycles held by .ic across runs,
    100 ps input edges, the whole isolbox and MP's NWell diode on every VA, or no junction at all."""
    # the sizes only name the run, because the extraction stands in for the stages
    params = slices()[cell]["params"]
    suffixes = [""] if len(cells.setting(cell)["probes"]) == 1 else ["1", "2"]
    sizes = [Sizes(round(params[f"w_mh{suffix}"] / params[f"w_mn{suffix}"], 4), params[f"l_mn{suffix}"])
             for suffix in suffixes]
    second = sizes[1] if len(sizes) > 1 and sizes[1] != sizes[0] else None
    bench = tran.Bench(STUDY_CELLS[cell], corner.process, round(corner.temp), sizes[0], "va", "vddh", header, mp,
                       tran.capacitive(load), netlist == "island", None, extracted=str(runs.netlist(cell)),
                       second=second)
    row = tran.delay(bench, out / "study", "rise", "periodic", HOLD)
    if row["status"] != "ok" or not isinstance(row.get("t50_s"), float):
        raise PeriodicError(f"the study's periodic bench gave {row['status']}, t50 {row.get('t50_s')!r}")
    return row["t50_s"]


def levels(found, cell):
    return ", ".join(f"{name.upper()} at {found[f'{name}_before_v']:.3g} V" for name in cells.setting(cell)["probes"])


def check_cell(cell, corner, config, keys, out, cycles, results):
    """Liberty's rise against the periodic rise on both netlists, and our edge against the study's."""
    passed = True
    table = liberty_rises(str(LIBRARY).format(corner=CORNER), cell, LOAD)
    header, mp = stage_wells(cell)
    for netlist in NETLISTS:
        points = []
        for slew, rise_table in table.items():
            case = Case(cell, corner, netlist, slew, LOAD, cycles=cycles)
            found = rise(case, config, out / case.name, WINDOW * rise_table)
            points.append((slew, rise_table, found["delay_s"]))
            results.append({"case": case.name, "slew_s": slew, "liberty_s": rise_table, **found})
            print(f"periodic: {case.name}: Liberty {rise_table * 1e3:.4g} ms, periodic "
                  f"{found['delay_s'] * 1e3:.4g} ms, {levels(found, cell)} before the edge")
        good, message = judge(f"{KEY}_{cell}_{netlist}", points, keys)
        passed &= good
        print(f"periodic: {cell} on the {netlist} netlist at {corner.name}, {LOAD * 1e15:g} fF: {message}")

        # the same edge as the study's bench, for the second simulation
        case = Case(cell, corner, netlist, STUDY_SLEW, LOAD)
        ours = rise(case, config, out / f"{case.name}_study_edge", WINDOW * table[min(table)])
        theirs = study_rise(cell, corner, header, mp, LOAD, netlist, out)
        same = agrees(ours["delay_s"], theirs)
        passed &= same
        print(f"periodic: {cell}, second simulation on the {netlist} netlist, 100 ps edges: "
              f"{ours['delay_s'] * 1e3:.4g} ms here, {theirs * 1e3:.4g} ms in the study's bench, "
              f"{'within' if same else 'not within'} a factor of {AGREEMENT:g}")
        results.append({"case": f"{case.name}_study_edge", "delay_s": ours["delay_s"], "study_s": theirs,
                        "agrees": same})
    return passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isoslice.characterise.periodic")
    parser.add_argument("cells", nargs="*", default=list(CHECKED))
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--cycles", type=int, default=CYCLES, help="input cycles before the measured edge")
    arguments = parser.parse_args(argv)
    if arguments.cycles < CYCLES:
        parser.error(f"--cycles must be {CYCLES} or more")
    unknown = [cell for cell in arguments.cells if cell not in CHECKED]
    if unknown:
        parser.error(f"no periodic check is set up for {', '.join(unknown)}")

    results, passed = [], True
    try:
        config = setup.load()
        corner = setup.corners(config)[CORNER]
        keys = pending_keys(arguments.pending)
        for cell in arguments.cells:
            passed &= check_cell(cell, corner, config, keys, arguments.out, arguments.cycles, results)
    except (PeriodicError, SimulationError, measure.MeasureError, RawError, liberty.LibertyError,
            setup.SetupError, DeckError, WellError, FrameError, OSError) as error:
        print(f"periodic: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "summary.json").write_text(json.dumps(results, indent=1) + "\n")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
