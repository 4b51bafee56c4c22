import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from isoslice.build import slices
from isoslice.characterise import liberty, measure, rawfile, runs, setup, verilog
from isoslice.characterise.liberty import THRESHOLDS
from isoslice.characterise.rawfile import RawError
from isoslice.frame import FrameError
from isoslice.junctions import DeckError, drawn
from isoslice.ngspice import SimulationError, limited_transient, point_limit, transient_limits
from isoslice.study import tran
from isoslice.study.points import Sizes
from isoslice.well import WellError

ROOT = setup.ROOT
BUILD = ROOT / "build"
LIBRARY = BUILD / "lib" / "isoslice_{corner}.lib"
PENDING = ROOT / "signoff" / "pending"
OUT = BUILD / "periodic"
CELL = "ls_dls_inv_1"
CORNER = "tt_027"

KEY = "library:liberty:periodic_rise"
LOAD = 5e-15
HOLD = 1e-3       # s, each input level before the measured edge
CYCLES = 3        # full input cycles from the operating point before the measured edge
WINDOW = 4.0      # first window after the measured edge, in Liberty rise delays
AGREEMENT = 1.05  # factor between this bench and the study's at the same edge
STUDY_SLEW = 0.06e-9  # 20 to 80 % of the study's 100 ps edge
RAIL_MARGIN = 0.05  # V, a start state with VA further past a rail is a false operating point

# Without a hint the operating point with the island's diode can land with VA under VSS and the
# diode in breakdown, as in the leakage bench.
VA_HINT = 1.5

# Liberty's netlist is signoff's extraction with the fixture. The second adds the junction between
# VA and the NWell ring (the isolbox's inner diode), which carries the share that Liberty leaves out.
NETLISTS = ("liberty", "island")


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
    """A's waveform: held at VDDL from the operating point, then CYCLES falls and rises with a
    hold after each, then the measured fall. Returns the PWL text and the measured edge's start."""
    vddl = case.corner.vddl
    full = runs.ramp(case.slew)
    points, start = [], case.hold
    for _ in range(case.cycles):
        points.append(runs.ramp_points(start, full, vddl, 0.0))
        start += full + case.hold
        points.append(runs.ramp_points(start, full, 0.0, vddl))
        start += full + case.hold
    points.append(runs.ramp_points(start, full, vddl, 0.0))
    return f"pwl(0 {vddl:g} " + " ".join(points) + ")", start


def island_line(header):
    """The isolbox's inner diode from VA to the NWell ring at the drawn island."""
    return (f"XISLAND xdut.va vddh dpwdnw l={header['length_um']:g}u w={header['width_um']:g}u"
            f" aw={header['island_area_um2']:g}p pw={header['island_perimeter_um']:g}u")


def deck(case, config, window, island=None):
    if case.netlist not in NETLISTS:
        raise PeriodicError(f"netlist must be one of {', '.join(NETLISTS)}, not {case.netlist!r}")
    if (case.netlist == "island") != (island is not None):
        raise PeriodicError("the island's diode goes with the island netlist only")
    corner = case.corner
    source, edge = history(case)
    stop = edge + runs.ramp(case.slew) + window
    step = window / runs.STEPS
    lines = [f"* {case.cell} rise after {case.cycles} cycles of {case.hold:g} s holds at {corner.name}",
             *setup.header(corner, config),
             f".include {runs.netlist(case.cell)}",
             f"xdut a y vddh vss {case.cell}",
             *setup.fixture(config, case.cell),
             *([island, f".nodeset v(xdut.va)={VA_HINT:g}"] if island else []),
             f"vvddh vddh 0 {corner.vdd:g}",
             "vvss vss 0 0",
             f"vin a 0 {source}",
             f"cload y 0 {case.load:.6g}",
             runs.TRAN_OPTIONS,
             ".control",
             *transient_limits(point_limit(stop, step)),
             "set filetype=binary",
             *limited_transient(f"tran {step:.6g} {stop:.12g} 0 {step:.6g}"),
             "write periodic.raw v(a) v(y) v(xdut.va)",
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n", edge, stop


def rise(case, config, folder, first_window, island=None):
    """The 50 % rise delay of the edge after the history, with the window grown until Y settles."""
    plot, edge, _, _ = runs.settled(folder, lambda window: deck(case, config, window, island), "periodic.raw",
                                    runs.SETTLED * case.corner.vdd, True, first_window, case.name)
    return figures(case, plot, edge)


def figures(case, plot, edge):
    time = rawfile.vector(plot, "time")
    vddl, vdd = case.corner.vddl, case.corner.vdd
    va_start = rawfile.vector(plot, "v(xdut.va)")[0]
    if not -RAIL_MARGIN <= va_start <= vdd + RAIL_MARGIN:
        raise PeriodicError(f"{case.name}: the operating point has VA at {va_start:.3g} V")
    a_time = measure.edge_times(time, rawfile.vector(plot, "v(a)"), 0.0, vddl, False, [THRESHOLDS["input"]],
                                after=edge)[0]
    y_time = measure.edge_times(time, rawfile.vector(plot, "v(y)"), 0.0, vdd, True, [THRESHOLDS["output"]],
                                after=edge)[0]
    return {"delay_s": y_time - a_time,
            "y_before_v": measure.interpolate(time, rawfile.vector(plot, "v(y)"), edge),
            "va_before_v": measure.interpolate(time, rawfile.vector(plot, "v(xdut.va)"), edge)}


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
    slews = liberty.index(library, "delay_template", "index_1")
    return {slew * 1e-9: verilog.reference_delay(library, cell, "cell_rise", slew, load * 1e15) * 1e-9
            for slew in slews}


# SECOND SIMULATION
def agrees(first, second, factor=AGREEMENT):
    for value in (first, second):
        if not value > 0:
            raise PeriodicError(f"rise {value!r} is no positive time")
    return max(first, second) / min(first, second) <= factor


def study_rise(corner, header, mp, load, netlist):
    """The study's own periodic bench on the same extraction: three cycles held by .ic across runs,
    100 ps input edges, the whole isolbox and MP's NWell diode, or no junction at all."""
    # the sizes only name the run, because the extraction stands in for the stage
    drawn_sizes = slices()[CELL]["params"]
    sizes = Sizes(round(drawn_sizes["w_mh"] / drawn_sizes["w_mn"], 4), drawn_sizes["l_mn"])
    bench = tran.Bench("inv", corner.process, round(corner.temp), sizes, "va", "vddh", header, mp,
                       tran.capacitive(load), netlist == "island", None, str(runs.netlist(CELL)))
    row = tran.delay(bench, OUT / "study", "rise", "periodic", HOLD)
    if row["status"] != "ok" or not isinstance(row.get("t50_s"), float):
        raise PeriodicError(f"the study's periodic bench gave {row['status']}, t50 {row.get('t50_s')!r}")
    return row["t50_s"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isoslice.characterise.periodic")
    parser.add_argument("--pending", type=Path, default=PENDING)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--cycles", type=int, default=CYCLES, help="input cycles before the measured edge")
    arguments = parser.parse_args(argv)
    if arguments.cycles < CYCLES:
        parser.error(f"--cycles must be {CYCLES} or more")

    results, passed = [], True
    try:
        config = setup.load()
        corner = setup.corners(config)[CORNER]
        table = liberty_rises(str(LIBRARY).format(corner=CORNER), CELL, LOAD)
        keys = pending_keys(arguments.pending)
        header, mp = drawn()
        for netlist in NETLISTS:
            island = island_line(header) if netlist == "island" else None
            points = []
            for slew, rise_table in table.items():
                case = Case(CELL, corner, netlist, slew, LOAD, cycles=arguments.cycles)
                found = rise(case, config, arguments.out / case.name, WINDOW * rise_table, island)
                points.append((slew, rise_table, found["delay_s"]))
                results.append({"case": case.name, "slew_s": slew, "liberty_s": rise_table, **found})
                print(f"periodic: {case.name}: Liberty {rise_table * 1e3:.4g} ms, periodic "
                      f"{found['delay_s'] * 1e3:.4g} ms, VA at {found['va_before_v']:.3g} V before the edge")
            good, message = judge(f"{KEY}_{CELL}_{netlist}", points, keys)
            passed &= good
            print(f"periodic: {CELL} on the {netlist} netlist at {corner.name}, {LOAD * 1e15:g} fF: {message}")

            # the same edge as the study's bench, for the second simulation
            case = Case(CELL, corner, netlist, STUDY_SLEW, LOAD)
            ours = rise(case, config, arguments.out / f"{case.name}_study_edge", WINDOW * table[min(table)], island)
            theirs = study_rise(corner, header, mp, LOAD, netlist)
            same = agrees(ours["delay_s"], theirs)
            passed &= same
            print(f"periodic: second simulation on the {netlist} netlist, 100 ps edges: {ours['delay_s'] * 1e3:.4g} ms "
                  f"here, {theirs * 1e3:.4g} ms in the study's bench, "
                  f"{'within' if same else 'not within'} a factor of {AGREEMENT:g}")
            results.append({"case": f"{case.name}_study_edge", "delay_s": ours["delay_s"], "study_s": theirs,
                            "agrees": same})
    except (PeriodicError, SimulationError, measure.MeasureError, RawError, liberty.LibertyError,
            setup.SetupError, DeckError, WellError, FrameError, OSError) as error:
        print(f"periodic: {error}", file=sys.stderr)
        return 1
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "summary.json").write_text(json.dumps(results, indent=1) + "\n")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
