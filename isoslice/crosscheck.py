import argparse
import copy
import json
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from isoslice import handcheck
from isoslice.characterise import measure, periodic, rawfile, runs, setup
from isoslice.ngspice import SimulationError, check_log, measures, read_table
from isoslice.study import tran
from isoslice.study.points import CORNERS, Sizes

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "build" / "signoff" / "isoslice" / "spec"
VALUES = SPEC / "values.csv"
WORK = ROOT / "build" / "hand" / "crosscheck"
CORNER = "tt_027"
BUFFER = "ls_dls_buf_1"
INVERTER = "ls_dls_inv_1"

# SIGNOFF ROWS AND LOG FIGURES
ROWS = {
    "glitch_level": ("buf_glitch_level", "% of VDDH", BUFFER),
    "share_cliff": ("buf_share_liberty_cliff", "fF", BUFFER),
    "inv_rise": ("inv_load_rise_time", "ms", INVERTER),
    "buf_rise": ("buf_load_rise_time", "ms", BUFFER),
}
GLITCH_FIGURES = ["glitch_least_pct", "held_high_pct", "y1_peak_v"]
WELL_LANDING = ("landing_well_5ff_pct", 5e-15)
BARE_LANDING = ("landing_bare_1ff_pct", 1e-15)
BARE_SWEEP = re.compile(r"^landing_bare_(\d+)ff_pct\s+=", re.MULTILINE)
SAME_RUN = 1e-4  # relative gap allowed between a row and the same figure in its bench's log

# BENCH CONDITIONS
GLITCH_WIDTH = 20e-9  # s, between the 50 % points of A
GLITCH_LOAD = 5e-15
RISE_LOAD = 20e-15  # max_capacitance
RISE_CURRENT = 10e-15  # the stated DC load from Y to VSS
RISE_SLEW = 0.06e-9  # 20 to 80 % of the benches' 100 ps edge
RISE_WINDOW = 20.0  # s, the benches' long run
RISE_ATTEMPTS = 3  # windows of 20, 80 and 320 s
STUDY_SIZES = Sizes(20, 10.0)  # only names the study's runs, since the extraction stands in for the stages
RAIL_MARGIN = runs.RAIL_MARGIN  # V, a probe further past a rail at the operating point is a false state

# TOLERANCES
# Each is a factor on the ratio of the second figure to the bench's. Both simulations run on the same
# extraction, so the factors lie far under 2, and each check also runs wrong cases (controls), every
# one of which must fail it. The landing with VA's junction moves by only 6 % when the load halves
# from 5 fF (the study's landing bench at tt_027), because the junction's own capacitance carries
# most of the share, so that factor is the tightest.
DIP_FACTOR = 1.05
PEAK_FACTOR = 1.05
LANDING_FACTOR = 1.03
RISE_FACTOR = 1.05


class CrossError(Exception):
    pass


@dataclass
class Inputs:
    values: dict  # {(row, where): [(value, unit, values file)]}
    logs: Path  # signoff's spec folder
    corner: object


# SIGNOFF FIGURES

def read_values(paths):
    """{(row, where): [(value, unit, path)]} from one or more of signoff's spec/values.csv, layout
    rows only. A missing or garbled file fails, and a row in two files counts twice."""
    if not paths:
        raise CrossError("no values file given")
    found = {}
    for path in paths:
        try:
            rows = handcheck.read_values(path)
        except handcheck.HandError as error:
            raise CrossError(str(error)) from None
        for key, entries in rows.items():
            found.setdefault(key, []).extend((value, unit, Path(path)) for value, unit in entries)
    return found


def row_figure(values, key, where=CORNER):
    """A row's one figure at a corner and the values file that holds it."""
    row, unit, _ = ROWS[key]
    entries = values.get((row, where), [])
    if not entries:
        raise CrossError(f"no figure for {row} at {where} on the layout netlist")
    if len(entries) > 1:
        raise CrossError(f"{row} has {len(entries)} figures at {where}, not one")
    value, printed, path = entries[0]
    if printed != unit:
        raise CrossError(f"{row} is in {printed!r}, not {unit!r}")
    return value, path


def log_text(logs, bench, where=CORNER):
    path = Path(logs) / bench / where / "run.log"
    if not path.is_file():
        raise CrossError(f"{path}: no run log of {bench}")
    text = path.read_text(errors="replace")
    try:
        check_log(text)
    except SimulationError as error:
        raise CrossError(f"{path}: {error}") from None
    return text


def log_figures(logs, bench, names, where=CORNER):
    """Figures that a bench printed as 'name = number' in its run log. A missing, repeated or
    unparsed figure fails, and so does a log with an error line."""
    try:
        return measures(log_text(logs, bench, where), names)
    except SimulationError as error:
        raise CrossError(f"{bench} at {where}: {error}") from None


def logged_sweep(logs, where=CORNER):
    """The loads in fF at which buf_share printed a landing without VA's junction, smallest first."""
    loads = sorted({int(load) for load in BARE_SWEEP.findall(log_text(logs, "buf_share", where))})
    if not loads:
        raise CrossError("buf_share printed no landing without VA's junction")
    log_figures(logs, "buf_share", [f"landing_bare_{load}ff_pct" for load in loads], where)
    return loads


def same_run(name, row, logged):
    """A row and the log's own figure, which must agree to the printed digits."""
    if abs(row - logged) > SAME_RUN * max(abs(row), abs(logged)):
        raise CrossError(f"the row gives {row:g} for {name} and the log {logged:g}, so they come from different runs")


def same_netlist(folder, cell):
    """signoff's netlist in folder against the extraction that the second simulations read, comment
    lines aside."""
    theirs, ours = Path(folder) / f"{cell}.spice", runs.netlist(cell)
    if not theirs.is_file():
        raise CrossError(f"{theirs}: no netlist of signoff's run")

    def body(path):
        return [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    if body(theirs) != body(ours):
        raise CrossError(f"{theirs} differs from {ours}, so the second simulation would run on another netlist")


def read_corner(config, name=CORNER):
    """signoff's corner, which must match the study's corner of the same process at its temperature."""
    try:
        corner = setup.corners(config)[name]
        vddl = corner.vddl
    except KeyError:
        raise CrossError(f"the configuration has no corner {name}") from None
    except setup.SetupError as error:
        raise CrossError(str(error)) from None
    study = CORNERS.get(corner.process)
    if study is None or (study.vddh, study.vddl) != (corner.vdd, vddl) or corner.temp != round(corner.temp):
        raise CrossError(f"corner {name} ({corner.process}, {corner.vdd:g} V, {vddl:g} V, {corner.temp:g} C) has no "
                         f"match among the study's corners")
    return corner


# COMPARISON

def compare(second, bench, factor, unit=""):
    """The hand check's comparison, with the second simulation in place of the hand figure."""
    try:
        found = handcheck.compare(second, bench, factor)
    except handcheck.HandError as error:
        raise CrossError(str(error)) from None
    return {"second": found.pop("hand"), **found, "unit": unit}


def same_load(second, bench):
    """Two cliff loads, which must be the same load of the sweep; None is no cliff."""
    found = second is not None and second == bench
    return {"second": second, "bench": bench, "unit": "fF", "ratio": second / bench if found else None,
            "factor": 1.0, "pass": found}


def first_under(loads, landing, half=50.0):
    """The first load of the sweep (fF, smallest first) at which landing(farads) lies under half,
    or None. Loads past it are not run."""
    if list(loads) != sorted(loads):
        raise CrossError("the load sweep does not grow")
    for load in loads:
        if landing(load / 1e15) < half:
            return load
    return None


def verdict(result):
    """pass when every pair passes and every control fails at least one of its comparisons."""
    if not all(pair["pass"] for pair in result["pairs"].values()):
        return "miss"
    passed = [name for name, pairs in result["controls"].items() if all(pair["pass"] for pair in pairs.values())]
    if passed:
        return f"miss: control {', '.join(passed)} passed"
    return "pass"


# SECOND SIMULATIONS

@dataclass(frozen=True)
class Pulse:
    before_v: float  # Y at the start of the pulse
    least_v: float  # Y's least from then on
    y1_peak_v: float  # stage 1's output, greatest from then on


def pulse_source(width, rest, level):
    start, edge = tran.EDGE_START, tran.EDGE
    return tran.pwl([(0, rest), (start, rest), (start + edge, level), (start + width, level),
                     (start + width + edge, rest)])


def pulse_deck(bench, initial, stop, width, rest, level):
    """The study's glitch deck with any width and sense of pulse."""
    title = f"{tran.CELLS[bench.cell]} {width * 1e9:g} ns pulse on A from {rest:g} to {level:g} V"
    return tran.deck(bench, title, f"{bench.vddh:g}", pulse_source(width, rest, level), initial, stop,
                     tran.SHORT_STEP)


def peak(table, node, after):
    values = [value for t, value in zip(table["time"], table[f"v({node})"]) if t >= after]
    if not values:
        raise CrossError(f"no sample of {node} after {after:g} s")
    return max(values)


class Simulations:
    """The second simulations at one corner, each run once."""

    def __init__(self, corner, config, work):
        self.corner, self.config, self.work = corner, config, Path(work)
        self.kept = {}

    def once(self, key, make):
        if key not in self.kept:
            self.kept[key] = make()
        return self.kept[key]

    def study_bench(self, load):
        header, mp = self.once("wells", lambda: periodic.stage_wells(BUFFER))
        return tran.Bench("buf", self.corner.process, round(self.corner.temp), STUDY_SIZES, "va", "vddh", header, mp,
                          tran.capacitive(load), True, None, extracted=str(runs.netlist(BUFFER)))

    def glitch(self):
        """The study's glitch bench, with Y1's peak read from its two tables."""
        def make():
            if tran.PULSE != GLITCH_WIDTH:
                raise CrossError(f"the study's pulse is {tran.PULSE * 1e9:g} ns, not the bench's "
                                 f"{GLITCH_WIDTH * 1e9:g} ns")
            bench, out = self.study_bench(GLITCH_LOAD), self.work / "study"
            row = tran.glitch(bench, out, moves=True)
            if row["status"] != "ok":
                raise CrossError(f"the study's glitch bench gave {row['status']}")
            folder = tran.folder_of(out, bench, "glitch", tran.NORMAL)
            node = bench.stages[0][2]
            tables = [read_table(folder / run / tran.TABLE, ["time", f"v({node})"]) for run in ("short", "long")]
            return Pulse(row["y_before_v"], row["y_min_v"], max(peak(table, node, tran.EDGE_START) for table in tables))
        return self.once("glitch", make)

    def pulse(self, width, rest, level):
        """A pulse of any width and sense from the operating point, on the study's bench and short run."""
        def make():
            bench = self.study_bench(GLITCH_LOAD)
            folder = self.work / "pulses" / f"w{width * 1e9:g}ns_from{rest:g}_to{level:g}".replace(".", "p")
            count = tran.Counter()
            state, _ = tran.operating_point(bench, folder, rest, tran.NORMAL, count)
            stop = tran.EDGE_START + width + tran.EDGE + tran.SHORT_STEPS * tran.SHORT_STEP
            text = pulse_deck(bench, tran.forced(state), stop, width, rest, level)
            table = count(bench, folder / "short", text, stop)
            return Pulse(tran.value_at(table["time"], table["v(y)"], tran.EDGE_START),
                         tran.minimum_after(table["time"], table["v(y)"], tran.EDGE_START),
                         peak(table, bench.stages[0][2], tran.EDGE_START))
        return self.once(("pulse", width, rest, level), make)

    def well_landing(self, load):
        """Y 1 us after A rises from the operating point, with VA's junction, in % of VDDH (study)."""
        def make():
            row = tran.landing(self.study_bench(load), self.work / "study", start="op")
            if row["status"] != "ok" or not isinstance(row.get("y_1us_v"), float):
                raise CrossError(f"the study's landing at {load * 1e15:g} fF gave {row['status']}")
            return 100 * row["y_1us_v"] / self.corner.vdd
        return self.once(("well", round(load * 1e15, 6)), make)

    def bare_landing(self, load):
        """The same without VA's junction, in % of VDDH (characteriser)."""
        def make():
            folder = self.work / "share" / f"c{load * 1e15:g}ff".replace(".", "p")
            found = runs.landing(BUFFER, self.corner, self.config, folder, load)
            for key, value in found.items():
                if key.endswith("_start_v") and not -RAIL_MARGIN <= value <= self.corner.vdd + RAIL_MARGIN:
                    raise CrossError(f"the share run at {load * 1e15:g} fF starts with "
                                     f"{key.removesuffix('_start_v')} at {value:.3g} V")
            return 100 * found["y_v"] / self.corner.vdd
        return self.once(("bare", round(load * 1e15, 6)), make)

    def load_rise(self, cell, current):
        """50 % rise in ms after the input edge from the operating point into RISE_LOAD and current,
        on the characteriser's arc deck without the island junctions, as the bench runs, with the
        current source among the fixture lines."""
        def make():
            corner = self.corner
            point = runs.Point(cell, corner, "rise", RISE_SLEW, RISE_LOAD, "bare")
            config = with_load(self.config, cell, current)
            folder = self.work / "rise" / f"{cell}_{current * 1e15:g}fa".replace(".", "p")
            plot, start, _, _ = runs.settled(folder, lambda window: runs.arc_deck(point, config, window), "arc.raw",
                                             corner.vdd / 2, True, RISE_WINDOW, f"{cell} rise", RISE_ATTEMPTS)
            times = rawfile.vector(plot, "time")
            starts = {"Y": (rawfile.vector(plot, "v(y)")[0], "low")}
            starts |= {node: (rawfile.vector(plot, f"v({node})")[0], "high") for node in runs.inner_outputs(cell)}
            for node, (level, wanted) in starts.items():
                if (level > 0.1 * corner.vdd) if wanted == "low" else (level < 0.9 * corner.vdd):
                    raise CrossError(f"{cell} rise starts with {node} at {level:.3g} V, not {wanted}")
            edge = measure.edge_times(times, rawfile.vector(plot, "v(a)"), 0.0, corner.vddl, point.input_rises, [0.5],
                                      after=start)[0]
            output = measure.crossing(times, rawfile.vector(plot, "v(y)"), corner.vdd / 2, True, after=start)
            return (output - edge) * 1e3
        return self.once(("rise", cell, current), make)


def with_load(config, cell, current):
    """A copy of the configuration whose fixture of cell also draws current from Y to VSS."""
    entries = [entry for entry in config.get("cell", []) if entry.get("name") == cell]
    if len(entries) != 1:
        raise CrossError(f"the configuration has {len(entries)} entries for {cell}, not one")
    changed = copy.deepcopy(config)
    if current:
        entry = next(entry for entry in changed["cell"] if entry.get("name") == cell)
        entry["fixture"] = entry.get("fixture", "") + f"\nIload Y VSS {current:g}\n"
    return changed


# CHECKS

def glitch_check(inputs, sims):
    """The dip of Y below its held level, and Y1's peak, against the study's glitch bench."""
    least, values_path = row_figure(inputs.values, "glitch_level")
    logged = log_figures(inputs.logs, "buf_glitch", GLITCH_FIGURES)
    same_run("glitch_least_pct", least, logged["glitch_least_pct"])
    same_netlist(values_path.parent.parent / "netlists", BUFFER)
    same_netlist(Path(inputs.logs).parent / "netlists", BUFFER)
    supply, vddl = inputs.corner.vdd, inputs.corner.vddl

    # The dip is A's falling edge coupled onto Y within a nanosecond, and it stays the same from 10
    # to 80 ns pulses (the study's glitch bench at tt_027). The peak of Y1 grows with the width, so
    # it is compared as well.
    def pairs(pulse):
        return {"dip": compare(100 * (pulse.before_v - pulse.least_v) / supply, logged["held_high_pct"] - least,
                               DIP_FACTOR, "% of VDDH"),
                "y1_peak": compare(pulse.y1_peak_v, logged["y1_peak_v"], PEAK_FACTOR, "V")}

    return {"pairs": pairs(sims.glitch()),
            "controls": {"twice_the_width": pairs(sims.pulse(2 * GLITCH_WIDTH, vddl, 0.0)),
                         "high_pulse": pairs(sims.pulse(GLITCH_WIDTH, 0.0, vddl))},
            "method": "the study's glitch bench (tran.glitch) on the extraction with each stage's isolbox and MP "
                      "NWell diode, from the operating point with A high"}


def landing_check(name, farads, simulate, method, factor=LANDING_FACTOR):
    def check(inputs, sims):
        bench = log_figures(inputs.logs, "buf_share", [name])[name]
        same_netlist(Path(inputs.logs).parent / "netlists", BUFFER)
        landing = getattr(sims, simulate)

        def pair(load):
            return {"landing": compare(landing(load), bench, factor, "% of VDDH")}
        return {"pairs": pair(farads), "controls": {"load_halved": pair(farads / 2), "load_doubled": pair(farads * 2)},
                "method": method}
    return check


def cliff_check(inputs, sims):
    """The least load of the bench's sweep at which the share without VA's junction lands Y under
    VDDH/2; with the junction it must come out elsewhere."""
    cliff, values_path = row_figure(inputs.values, "share_cliff")
    same_run("cliff_bare_ff", cliff, log_figures(inputs.logs, "buf_share", ["cliff_bare_ff"])["cliff_bare_ff"])
    loads = logged_sweep(inputs.logs)
    same_netlist(values_path.parent.parent / "netlists", BUFFER)
    same_netlist(Path(inputs.logs).parent / "netlists", BUFFER)
    return {"pairs": {"cliff": same_load(first_under(loads, sims.bare_landing), cliff)},
            "controls": {"with_va_junction": {"cliff": same_load(first_under(loads, sims.well_landing), cliff)}},
            "sweep_ff": loads,
            "method": "the characteriser's share run at each load of the bench's sweep, smallest first"}


def rise_check(key, cell):
    def check(inputs, sims):
        bench, values_path = row_figure(inputs.values, key)
        same_netlist(values_path.parent.parent / "netlists", cell)

        def pair(current):
            return {"rise": compare(sims.load_rise(cell, current), bench, RISE_FACTOR, "ms")}
        return {"pairs": pair(RISE_CURRENT), "controls": {"no_load_current": pair(0.0)},
                "method": f"the characteriser's arc deck ({runs.TRAN_OPTIONS.removeprefix('.option ')}, "
                          f"{runs.STEPS} steps a window) with {RISE_CURRENT * 1e15:g} fA from Y to VSS among the "
                          f"fixture lines without the island junctions, into {RISE_LOAD * 1e15:g} fF"}
    return check


CHECKS = {
    "glitch_level": glitch_check,
    "landing_with_va_junction": landing_check(*WELL_LANDING, "well_landing", "the study's landing bench "
                                              "(tran.landing) with each stage's isolbox and MP NWell diode"),
    "landing_without_va_junction": landing_check(*BARE_LANDING, "bare_landing", "the characteriser's share run "
                                                 "(runs.landing) on the fixture without the island junctions"),
    "share_cliff": cliff_check,
    "inv_load_rise": rise_check("inv_rise", INVERTER),
    "buf_load_rise": rise_check("buf_rise", BUFFER),
}

# Checks that miss and are listed, with the reason
LISTED_MISSES = {}


def attempt(check, inputs, sims):
    return handcheck.attempt(check, inputs, sims, verdict)


def show(pair):
    ratio = "n/a" if pair["ratio"] is None else f"{pair['ratio']:.4f}"
    second = "none" if pair["second"] is None else f"{pair['second']:.6g}"
    where = "within" if pair["pass"] else "outside"
    return (f"second {second} against bench {pair['bench']:.6g} {pair['unit']}, ratio {ratio}, "
            f"{where} {pair['factor']:g}")


def summary(name, result):
    listed = " (listed)" if name in LISTED_MISSES and result["status"] != "pass" else ""
    lines = [f"crosscheck: {name}: {result['status']}{listed}"]
    for pair, found in result.get("pairs", {}).items():
        lines.append(f"  {pair}: {show(found)}")
    for control, pairs in result.get("controls", {}).items():
        caught = "passes, so the check misses" if all(pair["pass"] for pair in pairs.values()) else "fails, as it must"
        for pair, found in pairs.items():
            lines.append(f"  control {control}, {pair}: {show(found)}")
        lines.append(f"  control {control} {caught}")
    return "\n".join(lines)


def main(argv=None, simulations=None):
    parser = argparse.ArgumentParser(prog="python -m isoslice.crosscheck",
                                     description=f"Second simulations of bench figures at {CORNER}")
    parser.add_argument("--values", type=Path, action="append",
                        help=f"signoff's spec/values.csv, given once for each file (default {VALUES})")
    parser.add_argument("--logs", type=Path, default=SPEC, help="signoff's spec folder with each bench's run logs")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the second simulations")
    parser.add_argument("--out", type=Path, help="JSON file for the figures and verdicts")
    options = parser.parse_args(argv)

    try:
        values = read_values(options.values or [VALUES])
        config = setup.load()
        corner = read_corner(config)
    except (CrossError, setup.SetupError, OSError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    inputs = Inputs(values, options.logs, corner)
    sims = simulations or Simulations(corner, config, options.work)
    results = {name: attempt(check, inputs, sims) for name, check in CHECKS.items()}

    out = options.out or options.work / "crosscheck.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    sources = {"values": [str(path) for path in options.values or [VALUES]], "logs": str(options.logs)}
    out.write_text(json.dumps({"inputs": sources, "checks": results}, indent=1) + "\n")
    for name, result in results.items():
        print(summary(name, result))
    failed = [name for name, result in results.items() if result["status"] != "pass" and name not in LISTED_MISSES]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
