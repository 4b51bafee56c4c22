import bisect
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from isoslice.ngspice import (NO_FALLBACK, SimulationError, error_lines, limited_transient, measures, point_limit,
                              read_table, run, temperatures, transient_limits)
from isoslice.spice import OPTIONS
from isoslice.study import netlist
from isoslice.study.points import CORNERS, Sizes, stretch

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "study" / "tran"

# Whole wiring capacitance of Y and VA in the relaid ls_dls_inv_1, from the README wiring table
# (signoff extract at commit 7ee75e0). The frame load puts each to VSS on every stage and nothing
# on the output.
FRAME_Y_WIRING = 3.52e-15  # F
FRAME_VA_WIRING = 3.32e-15  # F

EDGE = 100e-12  # s, 0 to 100 % of every input edge
EDGE_START = 1e-9  # s
SHORT_STEP = 0.5e-9  # s, maximum step of the short run
SHORT_STEPS = 20000
LONG_STEPS = 4000  # the long run's step is capped at tstop / LONG_STEPS
HOLD_STEPS = 1000  # the history's step is capped at hold / HOLD_STEPS
PRIOR_CYCLES = 3
POWER_RAMP = 1e-6  # s, VDDH from 0 to its value
PULSE = 20e-9  # s, glitch width between the 50 % points of A
LANDING_TIME = 1e-6  # s after the edge
SETTLED_TIME = 1e-3  # s after the glitch
CHECK_TOLERANCE = 2.0  # percent change with the step halved or the tighter reltol
RAIL_MARGIN = 0.05  # V, a node outside the rails by more is a false operating point
VA_HINT = 1.5  # V

HOLDS = (1e-3, 1.0)  # s
SHARE_LOADS = (5e-15, 10e-15, 15e-15, 20e-15, 30e-15)  # F
RESERVOIRS = (0.0, 10e-15, 30e-15, 100e-15)  # F
NOT_REACHED = "not reached by tstop"
EVERY = "every temperature run"  # the share lands under VDDH/2 at all of them
PAST = "past the level before the edge"
TABLE = "wave.txt"

# Long-run stop time after the edge, by temperature, so every long run has the same step count
TSTOP = {150: 5e-3, 125: 20e-3, 85: 0.2, 27: 5.0, 0: 30.0, -40: 60.0}

# At ngspice's default reltol (1e-3) a long run lands the share on the buffer's output 0.13 V low
# and leaves Y and VA2 millivolts apart through an open MP for seconds, which shortens t90 by 10 to
# 26 %. Halving the step does not show it, so the checked case is also run at CHECK_RELTOL.
RELTOL = 1e-4
CHECK_RELTOL = 1e-5

# The operating point is solved at the default reltol and then held by .ic, because at 1e-4 the
# solver accepts false states where every current is femtoamperes (Y1 at 3.05 V instead of 1.95 V,
# buffer at tt -40 C) or falls back to a pseudo-transient. A settle run with A held checks it.
OP_TOLERANCE = ".option reltol=1e-3"
OP_DRIFT = 0.02  # V, largest move of any node while A is held for the long tstop
FALLBACK = "Transient op started"

CELLS = {"inv": "ls_dls_inv_1", "buf": "ls_dls_buf_1"}
STARTS = ("op", "periodic")


class TranError(Exception):
    pass


@dataclass(frozen=True)
class Accuracy:
    step: float = 1.0  # scale on every maximum step
    reltol: float = RELTOL

    @property
    def tag(self):
        return ("" if self.step == 1 else f"_step{self.step:g}") + ("" if self.reltol == RELTOL else
                                                                     f"_reltol{self.reltol:g}")


NORMAL = Accuracy()
HALF_STEP = Accuracy(step=0.5)
TIGHT = Accuracy(reltol=CHECK_RELTOL)


# BENCH DESCRIPTION

@dataclass(frozen=True)
class Load:
    output: float = 0.0  # F on the cell output
    wiring: bool = False  # frame wiring on every stage's Y and VA

    @property
    def name(self):
        parts = ([f"{self.output * 1e15:g}fF"] if self.output else []) + (["frame"] if self.wiring else [])
        return "+".join(parts) or "none"

    @property
    def tag(self):
        return self.name.replace("+", "_").replace(".", "p")


FRAME = Load(wiring=True)


def capacitive(farads):
    return Load(output=farads)


@dataclass(frozen=True)
class Reservoir:
    target: float  # F
    w: float  # um
    l: float  # um
    simulated: float  # F at VA = 2 V, tt 27 C


@dataclass(frozen=True, eq=False)
class Bench:
    cell: str
    corner: str
    temp: int
    sizes: Sizes
    header_body: str
    mp_body: str
    header_well: dict
    mp_well: dict
    load: Load
    junctions: bool = True
    reservoir: Reservoir = None
    extracted: str = ""  # signoff's extracted cell in place of the schematic stages
    second: Sizes = None  # the buffer's second stage, else equal to the first

    def __post_init__(self):
        if self.cell not in CELLS:
            raise TranError(f"cell must be one of {', '.join(CELLS)}, not {self.cell!r}")
        if self.extracted and (self.load.wiring or self.reservoir):
            raise TranError("an extracted netlist carries its own wiring, and nothing is added to it")
        if self.extracted:
            other = [name for key, name in CELLS.items() if key != self.cell and name in Path(self.extracted).name]
            if other:
                raise TranError(f"the extracted netlist {Path(self.extracted).name} is of {other[0]}, "
                                f"not {CELLS[self.cell]}")
        if self.corner not in CORNERS:
            raise TranError(f"unknown corner {self.corner!r}")
        if self.second is not None:
            if self.cell != "buf":
                raise TranError("only the buffer has a second stage")
            # both stages take the one header well the bench carries
            if self.second.r != self.sizes.r:
                raise TranError(f"a second stage at r = {self.second.r:g} needs a header well of its own")

    @property
    def vddh(self):
        return CORNERS[self.corner].vddh

    @property
    def vddl(self):
        return CORNERS[self.corner].vddl

    @property
    def stages(self):
        if self.extracted and self.cell == "inv":
            return [("1", "a", "y", "xs1.va")]
        if self.extracted:
            return [("1", "a", "xs1.y1", "xs1.va1"), ("2", "xs1.y1", "y", "xs1.va2")]
        if self.cell == "inv":
            return [("1", "a", "y", "va")]
        return [("1", "a", "y1", "va1"), ("2", "y1", "y", "va2")]

    @property
    def stage_sizes(self):
        return [self.second if index == "2" and self.second is not None else self.sizes
                for index, *_ in self.stages]

    @property
    def unequal(self):
        return self.second is not None and self.second != self.sizes

    @property
    def nodes(self):
        return [node for _, _, y, va in self.stages for node in (y, va)]

    @property
    def va_nodes(self):
        return [va for *_, va in self.stages]

    @property
    def name(self):
        temp = f"m{-self.temp}" if self.temp < 0 else f"{self.temp}"
        sizes = self.sizes.tag + (f"_s2{self.second.tag}" if self.unequal else "")
        name = (f"{self.cell}_{self.corner}_{temp}_h{self.header_body}_p{self.mp_body}_{sizes}"
                f"_{self.load.tag}_{'well' if self.junctions else 'bare'}")
        if self.reservoir:
            name += f"_cap{self.reservoir.target * 1e15:g}f"
        return name + ("_extracted" if self.extracted else "")

    def row(self, kind):
        if self.header_body == "va":
            wells = "isolbox + MP NWell diode" if self.junctions else "none"
        else:
            wells = "MP NWell diode" if self.junctions else "none"
        row = {
            "kind": kind, "cell": CELLS[self.cell], "netlist": "extracted" if self.extracted else "schematic",
            "junctions": wells,
            "corner": self.corner, "temp_c": self.temp, "stretch": stretch(self.temp),
            "vddh_v": self.vddh, "vddl_v": self.vddl, "r": self.sizes.r, "l_mn": self.sizes.l_mn,
            "w_mh": self.sizes.w_mh, "header_body": self.header_body, "mp_body": self.mp_body,
            "load": self.load.name, "reservoir_ff": self.reservoir.target * 1e15 if self.reservoir else 0.0,
        }
        if self.second is not None:
            row |= {"r2": self.second.r, "l_mn2": self.second.l_mn, "w_mh2": self.second.w_mh,
                    "w_mn2": self.second.w_mn, "w_mp2": self.second.w_mp, "l_mp2": self.second.l_mp}
        return row


def long_stop(temp):
    if temp not in TSTOP:
        raise TranError(f"no long-run tstop for {temp} C")
    return TSTOP[temp]


# NETLIST

def circuit(bench):
    if bench.extracted:
        lines = [*netlist.models(bench.corner), f".include {bench.extracted}", ""]
    else:
        lines = [*netlist.models(bench.corner), *netlist.stage_subckt(bench.header_body, bench.mp_body), ""]
    if bench.extracted:
        # the cell has no VA port, so the well models reach each VA by its flattened name
        lines.append(f"XS1 a y vddh 0 {CELLS[bench.cell]}")
    for (index, a, y, va), sizes in zip(bench.stages, bench.stage_sizes):
        if not bench.extracted:
            lines.append(netlist.stage_instance(f"S{index}", (a, y, va, "vddh", "0"), sizes,
                                                bench.header_body, bench.mp_body))
        if bench.junctions:
            lines += netlist.junctions(f"J{index}", va, "vddh", "0", bench.header_body, bench.mp_body,
                                       bench.header_well, bench.mp_well)
        if bench.reservoir:
            lines.append(f"XR{index} 0 {va} 0 0 sg13_hv_nmos w={bench.reservoir.w:g}u"
                         f" l={bench.reservoir.l:g}u ng=1")
        if bench.load.wiring:
            lines += [f"CWY{index} {y} 0 {FRAME_Y_WIRING:g}", f"CWA{index} {va} 0 {FRAME_VA_WIRING:g}"]
    if bench.load.output:
        lines.append(f"CL y 0 {bench.load.output:g}")
    return lines


def pwl(points):
    return "pwl(" + " ".join(f"{t:.12g} {v:.12g}" for t, v in points) + ")"


def vectors(bench):
    return ["v(a)", "v(vddh)", *(f"v({node})" for node in bench.nodes)]


def deck(bench, title, supply, source, initial, stop, step, uic=False, reltol=RELTOL):
    lines = [f"* {title}", OPTIONS, f".option reltol={reltol:g}", *circuit(bench), f"Vdd vddh 0 {supply}",
             f"Vin a 0 {source}", *initial]
    # wrdata keeps 9 digits by default, which merges nanosecond steps late in a run of seconds
    control = [".control", *transient_limits(point_limit(stop, step)), "set wr_singlescale", "set wr_vecnames",
               "set numdgt=15", f"option temp={bench.temp}",
               *limited_transient(f"tran {step:.6g} {stop:.12g} 0 {step:.6g}" + (" uic" if uic else "")),
               f"wrdata {TABLE} " + " ".join(vectors(bench)), ".endc"]
    return "\n".join([*lines, *control, ".end"]) + "\n"


def hints(bench, level=None):
    """VA_HINT on every VA, or with level given, each VA near where its stage's logic state puts it:
    an input at VDDL or VDDH leaves VA about a threshold above it, a low input lets VA follow Y up."""
    if level is None:
        guesses = [VA_HINT] * len(bench.stages)
    else:
        guesses, high = [], level > bench.vddl / 2
        for index in range(len(bench.stages)):
            swing = bench.vddl if index == 0 else bench.vddh
            guesses.append(min(swing + 0.5, bench.vddh - 0.5) if high else bench.vddh - 0.2)
            high = not high
    return [".nodeset " + " ".join(f"v({va})={guess:g}" for va, guess in zip(bench.va_nodes, guesses))]


def op_deck(bench, level, by_logic=False, extra=()):
    lines = [f"* {CELLS[bench.cell]} operating point, A at {level:g} V", OPTIONS, OP_TOLERANCE, *circuit(bench),
             f"Vdd vddh 0 {bench.vddh:g}", f"Vin a 0 {level:g}", *hints(bench, level if by_logic else None)]
    control = [".control", NO_FALLBACK, "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
               f"option temp={bench.temp}", "op", f"wrdata {TABLE} " + " ".join([*vectors(bench), *extra]),
               ".endc"]
    return "\n".join([*lines, *control, ".end"]) + "\n"


def held_deck(bench, level, initial, stop, step, reltol=RELTOL):
    return deck(bench, f"{CELLS[bench.cell]} A held at {level:g} V", f"{bench.vddh:g}", f"{level:g}", initial,
                stop, step, reltol=reltol)


def forced(state):
    return [".ic " + " ".join(f"v({node})={value:.9g}" for node, value in state.items())]


def input_levels(bench, edge):
    """A's level before and after the edge that moves Y in the named direction."""
    if edge not in ("rise", "fall"):
        raise TranError(f"edge must be rise or fall, not {edge!r}")
    a_falls = (edge == "rise") == (bench.cell == "inv")
    return (bench.vddl, 0.0) if a_falls else (0.0, bench.vddl)


def edge_deck(bench, edge, initial, stop, step, reltol=RELTOL):
    before, after = input_levels(bench, edge)
    source = pwl([(0, before), (EDGE_START, before), (EDGE_START + EDGE, after)])
    return deck(bench, f"{CELLS[bench.cell]} {edge} edge", f"{bench.vddh:g}", source, initial, stop, step,
                reltol=reltol)


def history_deck(bench, edge, hold, initial, step, through=0.0, reltol=RELTOL):
    """PRIOR_CYCLES full input cycles from the operating point, stopping where the measured edge
    begins, or running on through that edge for the given time when through is set."""
    before, after = input_levels(bench, edge)
    points, level = [(0, before)], before
    for k in range(2 * PRIOR_CYCLES):
        start = EDGE_START + k * (EDGE + hold)
        level = after if level == before else before
        points += [(start, points[-1][1]), (start + EDGE, level)]
    edge_start = EDGE_START + 2 * PRIOR_CYCLES * (EDGE + hold)
    if through:
        points += [(edge_start, before), (edge_start + EDGE, after)]
    stop = edge_start + through
    return deck(bench, f"{CELLS[bench.cell]} input history, {hold:g} s holds", f"{bench.vddh:g}",
                pwl(points), initial, stop, step, reltol=reltol), edge_start, stop


def powerup_deck(bench, a_level, stop, step, reltol=RELTOL):
    # Every node that no source drives starts at 0 V, the device-internal ones included under uic.
    supply = pwl([(0, 0), (POWER_RAMP, bench.vddh)])
    initial = [".ic " + " ".join(f"v({node})=0" for node in bench.nodes)]
    return deck(bench, f"{CELLS[bench.cell]} power-up, A at {a_level:g} V", supply, f"{a_level:g}",
                initial, stop, step, uic=True, reltol=reltol)


def glitch_deck(bench, initial, stop, step, reltol=RELTOL):
    high = bench.vddl
    source = pwl([(0, high), (EDGE_START, high), (EDGE_START + EDGE, 0),
                  (EDGE_START + PULSE, 0), (EDGE_START + PULSE + EDGE, high)])
    return deck(bench, f"{CELLS[bench.cell]} {PULSE * 1e9:g} ns low pulse on A", f"{bench.vddh:g}", source,
                initial, stop, step, reltol=reltol)


# WAVEFORMS

class WaveError(Exception):
    pass


def check_wave(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise WaveError(f"a waveform needs two or more points, got {len(times)} and {len(values)}")
    if not all(math.isfinite(value) for value in [*times, *values]):
        raise WaveError("waveform holds a value that is not a number")
    if any(b < a for a, b in zip(times, times[1:])):
        raise WaveError("waveform time goes backwards")


def crossing(times, values, level, direction, after=None):
    """First time, not before after, at which values pass level going up ('rise') or down ('fall'),
    interpolated. None when they do not pass it within the table."""
    check_wave(times, values)
    if direction not in ("rise", "fall"):
        raise WaveError(f"direction must be rise or fall, not {direction!r}")
    start = times[0] if after is None else after
    for k in range(len(times) - 1):
        if times[k + 1] < start or times[k + 1] == times[k]:
            continue
        before, next_value = values[k], values[k + 1]
        passed = before < level <= next_value if direction == "rise" else before > level >= next_value
        if passed:
            point = times[k] + (level - before) / (next_value - before) * (times[k + 1] - times[k])
            if point >= start:
                return point
    return None


def value_at(times, values, when):
    check_wave(times, values)
    if not times[0] <= when <= times[-1]:
        raise WaveError(f"{when:g} s lies outside the table ({times[0]:g} to {times[-1]:g} s)")
    k = bisect.bisect_right(times, when) - 1
    if k >= len(times) - 1 or times[k + 1] == times[k]:
        return values[k]
    return values[k] + (when - times[k]) / (times[k + 1] - times[k]) * (values[k + 1] - values[k])


def settle(times, values, low, high, after):
    """Time from which values stay within low..high to the end of the table, and not earlier than
    after. None when the last value lies outside."""
    check_wave(times, values)
    if not low <= values[-1] <= high:
        return None
    k = len(values) - 1
    while k > 0 and low <= values[k - 1] <= high:
        k -= 1
    if k == 0:
        return max(times[0], after)
    outside = values[k - 1]
    level = low if outside < low else high
    span = times[k] - times[k - 1]
    point = times[k - 1] + ((level - outside) / (values[k] - outside) * span if span else 0.0)
    return max(point, after)


def minimum_after(times, values, after):
    check_wave(times, values)
    chosen = [value for t, value in zip(times, values) if t >= after]
    if not chosen:
        raise WaveError(f"no sample after {after:g} s")
    return min(chosen)


def figure(value):
    return NOT_REACHED if value is None else value


# RUNS

def run_deck(folder, text):
    """ngspice's log of one run. A failed run names its first error line, and a log that still shows
    the pseudo-transient fallback, which every deck here switches off, fails."""
    try:
        log = run(folder, text)
    except SimulationError as error:
        written = Path(folder) / "ngspice.log"
        lines = error_lines(written.read_text()) if written.is_file() else []
        raise SimulationError(f"{error}: {lines[0]}" if lines else str(error)) from None
    if FALLBACK in log:
        raise SimulationError("the operating point came only from ngspice's transient fallback")
    return log


def simulate(bench, folder, text, stop):
    """One ngspice run and its table. Any error line, another temperature or a table that ends
    short of the stop time fails the run."""
    log = run_deck(folder, text)
    ran = temperatures(log)
    if ran != [float(bench.temp)]:
        raise SimulationError(f"ran at {ran} C, not {bench.temp} C")
    return load_table(folder / TABLE, ["time", *vectors(bench)], stop)


def load_table(path, columns, stop):
    table = read_table(path, columns)
    end = table["time"][-1]
    if abs(end - stop) > 1e-6 * stop:
        raise SimulationError(f"{Path(path).name} ends at {end:.6g} s, not {stop:.6g} s")
    return table


def solve(bench, folder, level, by_logic=False):
    """Node voltages of the DC operating point with A at level."""
    log = run_deck(folder, op_deck(bench, level, by_logic))
    if temperatures(log) != [float(bench.temp)]:
        raise SimulationError(f"operating point not solved at {bench.temp} C")
    table = read_table(Path(folder) / TABLE, vectors(bench))
    if len(table["v(a)"]) != 1:
        raise SimulationError(f"operating point table has {len(table['v(a)'])} rows, not one")
    return {node: table[f"v({node})"][0] for node in bench.nodes}


def outside_rails(bench, state):
    """The first node of a state that lies outside the rails, as text, or None."""
    for node, value in state.items():
        if not -RAIL_MARGIN <= value <= bench.vddh + RAIL_MARGIN:
            return f"{node} at {value:.3g} V"
    return None


def operating_point(bench, folder, level, accuracy, count):
    """Node voltages at the DC operating point with A at level, and the largest move of any node
    when A is then held there for the long tstop. A move above OP_DRIFT fails the start."""
    # A hint of 1.5 V can land VA1 at -1.2 V (buffer, fs 125 C, A high), so a state outside the
    # rails is solved again from hints that follow the logic state.
    state, how = solve(bench, folder / "op", level), f"{VA_HINT:g} V on every VA"
    first = outside_rails(bench, state)
    if first:
        state, how = solve(bench, folder / "op_by_logic", level, by_logic=True), "by logic state"
        second = outside_rails(bench, state)
        if second:
            raise TranError(f"operating point outside the rails: {first}, and {second} from hints by logic state")
    span = long_stop(bench.temp)
    held = count(bench, folder / "settle", held_deck(bench, level, forced(state), span,
                                                     span / LONG_STEPS * accuracy.step, accuracy.reltol), span)
    drift, node = max((max(abs(value - state[node]) for value in held[f"v({node})"]), node) for node in bench.nodes)
    if drift > OP_DRIFT:
        raise TranError(f"operating point is no DC state: {node} moves {drift:.3g} V in {span:g} s with A held")
    return state, {"op_hints": how, "op_drift_v": drift}


class Counter:
    def __init__(self):
        self.runs, self.points, self.started = 0, 0, time.monotonic()

    def __call__(self, bench, folder, text, stop):
        table = simulate(bench, folder, text, stop)
        self.runs += 1
        self.points += len(table["time"])
        return table

    def figures(self):
        return {"runs": self.runs, "points": self.points, "seconds": round(time.monotonic() - self.started, 2)}


def start_state(bench, folder, edge, start, hold, accuracy, count):
    """Initial lines of the measured runs, the operating point's drift and, for the periodic start,
    the last VA's level before each edge of that direction in the history."""
    if start not in STARTS:
        raise TranError(f"start must be one of {', '.join(STARTS)}, not {start!r}")
    if start == "periodic" and (not hold or hold <= 0):
        raise TranError("a periodic start needs a positive hold")
    before, _ = input_levels(bench, edge)
    state, checked = operating_point(bench, folder, before, accuracy, count)
    if start == "op":
        return forced(state), checked

    text, _, stop = history_deck(bench, edge, hold, forced(state), hold / HOLD_STEPS * accuracy.step,
                                 reltol=accuracy.reltol)
    table = count(bench, folder / "history", text, stop)
    times, last_va = table["time"], table[f"v({bench.va_nodes[-1]})"]
    cycles = [value_at(times, last_va, EDGE_START + 2 * k * (EDGE + hold)) for k in range(PRIOR_CYCLES)]
    state = {node: table[f"v({node})"][-1] for node in bench.nodes}
    return forced(state), checked | {"va_cycles_v": " ".join(f"{value:.4g}" for value in [*cycles, last_va[-1]])}


def edge_figures(bench, folder, edge, start, hold, accuracy, long_run, count):
    initial, extra = start_state(bench, folder, edge, start, hold, accuracy, count)
    short_stop = EDGE_START + EDGE + SHORT_STEPS * SHORT_STEP
    short = count(bench, folder / "short", edge_deck(bench, edge, initial, short_stop, SHORT_STEP * accuracy.step,
                                                     accuracy.reltol), short_stop)

    before, after = input_levels(bench, edge)
    a_edge = crossing(short["time"], short["v(a)"], bench.vddl / 2, "fall" if after < before else "rise")
    if a_edge is None:
        raise TranError("A does not cross VDDL/2 in the short run")
    targets = {"t50": bench.vddh / 2, "t90": 0.9 * bench.vddh if edge == "rise" else 0.1 * bench.vddh}

    values = {"edge": edge, "start": start, "hold_s": hold if start == "periodic" else None, **extra}
    for node in ("y", *bench.va_nodes):
        values[f"{node}_before_v"] = value_at(short["time"], short[f"v({node})"], EDGE_START)
    values["y_1us_v"] = value_at(short["time"], short["v(y)"], a_edge + LANDING_TIME)
    y_edge = value_at(short["time"], short["v(y)"], a_edge)
    missing = []
    for name, level in targets.items():
        if (y_edge >= level) if edge == "rise" else (y_edge <= level):
            values[f"{name}_s"], values[f"{name}_run"] = PAST, "short"
            continue
        found = crossing(short["time"], short["v(y)"], level, edge, a_edge)
        values[f"{name}_s"], values[f"{name}_run"] = figure(None if found is None else found - a_edge), "short"
        if found is None:
            missing.append(name)
    if not long_run:
        return values | {"tstop_s": short_stop - EDGE_START}

    if missing:
        span = long_stop(bench.temp)
        long_stop_time = EDGE_START + span
        table = count(bench, folder / "long",
                      edge_deck(bench, edge, initial, long_stop_time, span / LONG_STEPS * accuracy.step,
                                accuracy.reltol), long_stop_time)
        long_edge = crossing(table["time"], table["v(a)"], bench.vddl / 2, "fall" if after < before else "rise")
        if long_edge is None:
            raise TranError("A does not cross VDDL/2 in the long run")
        for name in missing:
            found = crossing(table["time"], table["v(y)"], targets[name], edge, long_edge)
            values[f"{name}_s"] = figure(None if found is None else found - long_edge)
            values[f"{name}_run"] = "long"
        values["y_end_v"] = table["v(y)"][-1]
        values["tstop_s"] = span
    return values


# BENCHES

def folder_of(out, bench, run_name, accuracy):
    return Path(out) / bench.name / (run_name + accuracy.tag)


def labels(bench, run_name, accuracy):
    return {"run": f"{bench.name}/{run_name}", "step_scale": accuracy.step, "reltol": accuracy.reltol}


def guarded(bench, kind, work):
    row = bench.row(kind)
    count = Counter()
    try:
        row.update(work(count))
        row["status"] = "ok"
    except (SimulationError, TranError, WaveError, OSError) as error:
        row["status"] = f"fail: {error}"
    row.update(count.figures())
    return row


def delay(bench, out, edge, start, hold=None, accuracy=NORMAL):
    """Rise or fall delay, 50 % and 90 %, timed from A crossing VDDL/2."""
    run_name = f"delay_{edge}_{start}" + (f"_hold{hold:g}" if start == "periodic" and hold else "")
    folder = folder_of(out, bench, run_name, accuracy)
    row = guarded(bench, "delay", lambda count: edge_figures(bench, folder, edge, start, hold, accuracy, True,
                                                               count))
    return row | labels(bench, run_name, accuracy)


def landing(bench, out, start, hold=None, accuracy=NORMAL):
    """Where the share lands the output, Y at LANDING_TIME after a rising output edge."""
    run_name = f"landing_{start}" + (f"_hold{hold:g}" if start == "periodic" and hold else "")
    folder = folder_of(out, bench, run_name, accuracy)
    row = guarded(bench, "landing", lambda count: edge_figures(bench, folder, "rise", start, hold, accuracy, False,
                                                                 count))
    if row["status"] == "ok":
        row["below_half"] = row["y_1us_v"] < bench.vddh / 2
    return row | labels(bench, run_name, accuracy)


def powerup(bench, out, a_level, accuracy=NORMAL):
    """Time-to-valid after VDDH ramps up with every node at 0 V and A held."""
    run_name = f"powerup_a{a_level:g}".replace(".", "p")
    folder = folder_of(out, bench, run_name, accuracy)

    def work(count):
        span = long_stop(bench.temp)
        table = count(bench, folder, powerup_deck(bench, a_level, span, span / LONG_STEPS * accuracy.step,
                                                  accuracy.reltol), span)
        good = crossing(table["time"], table["v(vddh)"], 0.9 * bench.vddh, "rise")
        if good is None:
            raise TranError("VDDH does not reach 90 %")
        y_high = (a_level < bench.vddl / 2) == (bench.cell == "inv")
        low, high = (0.9 * bench.vddh, math.inf) if y_high else (-math.inf, 0.1 * bench.vddh)
        valid = settle(table["time"], table["v(y)"], low, high, good)
        values = {"start": "power-up", "edge": f"VDDH ramp {POWER_RAMP * 1e6:g} us", "a_v": a_level,
                  "final": "high" if y_high else "low",
                  "valid_s": figure(None if valid is None else valid - good), "tstop_s": span,
                  "y_end_v": table["v(y)"][-1]}
        for va in bench.va_nodes:
            values[f"{va}_end_v"] = table[f"v({va})"][-1]
        return values

    row = guarded(bench, "power-up", work)
    return row | labels(bench, run_name, accuracy)


def excursion(tables, start):
    """Y before start in the first table, and Y's largest move from it from start on in any table."""
    before = value_at(tables[0]["time"], tables[0]["v(y)"], start)
    moves = [abs(value - before) for table in tables for t, value in zip(table["time"], table["v(y)"]) if t >= start]
    if not moves:
        raise WaveError(f"no sample after {start:g} s")
    return before, max(moves)


def glitch(bench, out, accuracy=NORMAL, moves=False):
    """A held high pulses low for PULSE; Y's dip, its level afterwards and its recovery above 90 %.
    With moves set, also Y's level before the pulse and its largest move from it in either run."""
    run_name = "glitch"
    folder = folder_of(out, bench, run_name, accuracy)

    def work(count):
        state, checked = operating_point(bench, folder, bench.vddl, accuracy, count)
        initial = forced(state)
        short_stop = EDGE_START + PULSE + EDGE + SHORT_STEPS * SHORT_STEP
        short = count(bench, folder / "short", glitch_deck(bench, initial, short_stop, SHORT_STEP * accuracy.step,
                                                           accuracy.reltol), short_stop)
        span = long_stop(bench.temp)
        if span <= SETTLED_TIME:
            raise TranError(f"long run of {span:g} s ends before Y is read at {SETTLED_TIME:g} s")
        long_stop_time = EDGE_START + span
        table = count(bench, folder / "long", glitch_deck(bench, initial, long_stop_time,
                                                          span / LONG_STEPS * accuracy.step, accuracy.reltol),
                      long_stop_time)

        ends = []
        for wave in (short, table):
            end = crossing(wave["time"], wave["v(a)"], bench.vddl / 2, "rise")
            if end is None:
                raise TranError("A does not return above VDDL/2")
            ends.append(end)
        high = (0.9 * bench.vddh, math.inf)
        quick = settle(short["time"], short["v(y)"], *high, ends[0])
        slow = settle(table["time"], table["v(y)"], *high, ends[1])
        if slow is None:
            recovery = None
        elif quick is not None and slow <= short_stop:
            recovery = quick - ends[0]
        else:
            recovery = slow - ends[1]
        values = checked | {"start": "op", "edge": f"{PULSE * 1e9:g} ns low pulse",
                            "y_min_v": minimum_after(short["time"], short["v(y)"], EDGE_START),
                            "y_1us_v": value_at(short["time"], short["v(y)"], ends[0] + LANDING_TIME),
                            "y_1ms_v": value_at(table["time"], table["v(y)"], ends[1] + SETTLED_TIME),
                            "recovery_s": figure(recovery), "tstop_s": span}
        if moves:
            before, largest = excursion([short, table], EDGE_START)
            values |= {"y_before_v": before, "y_move_v": largest}
        return values

    row = guarded(bench, "glitch", work)
    return row | labels(bench, run_name, accuracy)


# RESTART CHECK

RESTART_TOLERANCE = 1e-3  # V
RESTART_TIMES = (0.0, 1e-7, 1e-6, 1e-5, 1e-4)  # s after the edge starts, and every hold up to two


def largest_difference(first, second, nodes, offsets, times):
    """Largest difference of any node between two tables, each read at its own offset plus every
    time. Returns (volts, node, time)."""
    worst = None
    for node in nodes:
        for when in times:
            a = value_at(first["time"], first[f"v({node})"], offsets[0] + when)
            b = value_at(second["time"], second[f"v({node})"], offsets[1] + when)
            if worst is None or abs(a - b) > worst[0]:
                worst = (abs(a - b), node, when)
    if worst is None:
        raise TranError("no node or time to compare")
    return worst


def restart_check(bench, out, edge, hold):
    """The periodic start restarts from the node voltages at the end of the history. This runs the
    history on through the measured edge and compares it with the restarted run at the same step."""
    folder = Path(out) / bench.name / f"restart_{edge}_hold{hold:g}"
    step = hold / HOLD_STEPS

    def work(count):
        before, _ = input_levels(bench, edge)
        state, _ = operating_point(bench, folder, before, NORMAL, count)
        text, edge_start, stop = history_deck(bench, edge, hold, forced(state), step, through=2 * hold)
        whole = count(bench, folder / "whole", text, stop)
        text, _, stop = history_deck(bench, edge, hold, forced(state), step)
        history = count(bench, folder / "history", text, stop)
        initial = forced({node: history[f"v({node})"][-1] for node in bench.nodes})
        restart_stop = EDGE_START + 2 * hold
        again = count(bench, folder / "restart", edge_deck(bench, edge, initial, restart_stop, step), restart_stop)
        times = [*RESTART_TIMES, hold, 2 * hold]
        volts, node, when = largest_difference(whole, again, bench.nodes, (edge_start, EDGE_START), times)
        if volts > RESTART_TOLERANCE:
            raise TranError(f"{node} differs by {volts:.3g} V at {when:g} s after the restart")
        return {"edge": edge, "start": "periodic", "hold_s": hold, "difference_v": volts, "worst_node": node,
                "worst_time_s": when}

    row = guarded(bench, "restart", work)
    return row | labels(bench, f"restart_{edge}_hold{hold:g}", NORMAL)


# STEP AND TOLERANCE CHECK

TIME_FIGURES = ("t50_s", "t90_s", "valid_s", "recovery_s")
LEVEL_FIGURES = ("y_1us_v", "y_1ms_v", "y_min_v")


def compare(row, other, vddh, suffix, change):
    """Change of each figure in the other run, in percent of the figure for times and of VDDH for
    levels. A change above CHECK_TOLERANCE, or a figure that is a number in one run only, is flagged."""
    check = f"{suffix}_check"
    if row["status"] != "ok" or other["status"] != "ok":
        return {check: f"fail: {row['status'] if row['status'] != 'ok' else other['status']}"}
    result, flags = {}, []
    for name in (*TIME_FIGURES, *LEVEL_FIGURES):
        if name not in row:
            continue
        first, second = row[name], other.get(name)
        result[f"{name}_{suffix}"] = second
        if isinstance(first, str) and first == second:
            continue
        if not all(isinstance(value, (int, float)) for value in (first, second)):
            flags.append(f"{name} is {first} against {second} {change}")
            continue
        scale = vddh if name in LEVEL_FIGURES else abs(first)
        moved = 100 * (second - first) / scale if scale else (0.0 if second == first else math.inf)
        result[f"{name}_{suffix}_change_pct"] = moved
        if abs(moved) > CHECK_TOLERANCE:
            flags.append(f"{name} moved {moved:+.2f} % {change}")
    result[check] = "; ".join(flags) if flags else "ok"
    return result


def with_checks(function, bench, *args):
    """The row at normal accuracy, with every figure compared against a run at half the step and
    one at CHECK_RELTOL."""
    row = function(bench, *args)
    checked = dict(row)
    for other, suffix, change in ((HALF_STEP, "halved", "with the step halved"),
                                  (TIGHT, "tight", f"at reltol {CHECK_RELTOL:g}")):
        again = function(bench, *args, accuracy=other)
        checked |= compare(row, again, bench.vddh, suffix, change)
        checked |= {f"{name}_{suffix}": again[name] for name in ("runs", "points", "seconds")}
    return checked


# SHARE FLOOR

def share_floor(rows):
    """For each corner, the highest temperature at which the share lands Y under VDDH/2, the
    temperature below which the share gives nothing. None when Y lands above it at every
    temperature run. Every row of a corner must be a landing row of one load, start and hold."""
    cases, levels = {}, {}
    for row in rows:
        corner, temp = row.get("corner"), row.get("temp_c")
        if row.get("kind") != "landing":
            raise TranError(f"row {row.get('run')} is not a landing row")
        if row.get("status") != "ok":
            raise TranError(f"landing row {row.get('run')} did not run: {row.get('status')}")
        level, vddh = row.get("y_1us_v"), row.get("vddh_v")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (level, vddh, temp)):
            raise TranError(f"landing row {row.get('run')} has no number for its level, VDDH or temperature")
        case = (row.get("load"), row.get("start"), row.get("hold_s"), row.get("reservoir_ff"))
        if cases.setdefault(corner, case) != case:
            raise TranError(f"corner {corner} mixes landing cases {cases[corner]} and {case}")
        if temp in levels.setdefault(corner, {}):
            raise TranError(f"corner {corner} has two landing rows at {temp} C")
        levels[corner][temp] = level < vddh / 2
    return {corner: EVERY if all(found.values()) else max((temp for temp, under in found.items() if under),
                                                            default=None)
            for corner, found in levels.items()}


# VA RESERVOIR

CAP_FREQUENCY = 1e6  # Hz
CAP_BIAS = 2.0  # V on the gate
CAP_REFERENCES = (2.0, 8.0)  # um, sides of the square devices the fit uses
GRID = 0.005  # um


def capacitance_deck(sides, bias=CAP_BIAS):
    """Square sg13_hv_nmos capacitors, gate on its own source at bias, the rest on VSS, tt 27 C."""
    lines = ["* gate capacitance of square sg13_hv_nmos devices", OPTIONS, *netlist.models("tt")]
    for k, (w, l) in enumerate(sides):
        lines += [f"VG{k} g{k} 0 dc {bias:g} ac 1", f"XC{k} 0 g{k} 0 0 sg13_hv_nmos w={w:g}u l={l:g}u ng=1"]
    control = [".control", NO_FALLBACK, "option temp=27", f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}"]
    for k in range(len(sides)):
        control += [f"let cap{k} = -imag(i(vg{k}))/(2*pi*{CAP_FREQUENCY:g})", f"print cap{k}"]
    control.append("op")
    for k in range(len(sides)):
        control += [f"let leak{k} = -i(vg{k})", f"print leak{k}"]
    return "\n".join([*lines, *control, ".endc", ".end"]) + "\n"


def gate_capacitances(folder, sides, bias=CAP_BIAS):
    """Gate capacitance and DC gate current of each device at bias."""
    return parse_capacitances(run(folder, capacitance_deck(sides, bias)), len(sides))


def parse_capacitances(log, count):
    found = measures(log, [f"cap{k}" for k in range(count)] + [f"leak{k}" for k in range(count)])
    capacitances = [found[f"cap{k}"] for k in range(count)]
    if not all(value > 0 for value in capacitances):
        raise SimulationError(f"gate capacitance not positive: {capacitances}")
    return capacitances, [found[f"leak{k}"] for k in range(count)]


def snap(value):
    return round(round(value / GRID) * GRID, 4)


def size_reservoirs(out, targets=RESERVOIRS):
    """W = L of an sg13_hv_nmos whose simulated gate capacitance at VA = 2 V meets each target, from
    a fit C = a s^2 + b s over two reference devices, then checked by a run at the chosen sizes."""
    folder = Path(out) / "reservoir"
    found, _ = gate_capacitances(folder / "fit", [(side, side) for side in CAP_REFERENCES])
    (s1, s2), (c1, c2) = CAP_REFERENCES, found
    a = (c2 / s2 - c1 / s1) / (s2 - s1)
    b = c1 / s1 - a * s1
    if a <= 0:
        raise TranError(f"gate capacitance does not grow with area ({c1:g} F, {c2:g} F)")

    drawn = [target for target in targets if target]
    sides = [snap((-b + math.sqrt(b * b + 4 * a * target)) / (2 * a)) for target in drawn]
    checked = {}
    for bias in (1.0, CAP_BIAS, 3.0):
        if drawn:
            checked[bias] = gate_capacitances(folder / f"check_{bias:g}v", [(s, s) for s in sides], bias)

    reservoirs, rows = {}, []
    for target in targets:
        if not target:
            reservoirs[target] = None
            rows.append({"kind": "reservoir", "target_ff": 0.0, "status": "ok"})
            continue
        k = drawn.index(target)
        simulated = checked[CAP_BIAS][0][k]
        reservoirs[target] = Reservoir(target, sides[k], sides[k], simulated)
        rows.append({"kind": "reservoir", "target_ff": target * 1e15, "w_um": sides[k], "l_um": sides[k],
                     "c_2v_ff": simulated * 1e15, "error_pct": 100 * (simulated - target) / target,
                     "c_1v_ff": checked[1.0][0][k] * 1e15, "c_3v_ff": checked[3.0][0][k] * 1e15,
                     "gate_current_2v_a": checked[CAP_BIAS][1][k], "status": "ok"})
    return reservoirs, rows


# SMOKE RUN

WORKERS = 3
SMOKE_SIZES = Sizes(20, 2.0)

# The isolated PWell and MP's NWell of the relaid ls_dls_inv_1, measured on its built GDS
SMOKE_HEADER_WELL = {"length_um": 9.84, "width_um": 8.08, "island_area_um2": 33.8, "island_perimeter_um": 23.52,
                     "buried_area_um2": 61.32, "buried_perimeter_um": 31.52}
SMOKE_MP_WELL = {"length_um": 4.92, "width_um": 4.28, "area_um2": 21.0576, "perimeter_um": 18.4}


def smoke_bench(cell, load, junctions=True, reservoir=None):
    return Bench(cell, "tt", 27, SMOKE_SIZES, "va", "vddh", SMOKE_HEADER_WELL, SMOKE_MP_WELL, load,
                 junctions, reservoir)


def smoke_jobs(reservoirs):
    five = capacitive(5e-15)
    with_cap = smoke_bench("buf", five, reservoir=reservoirs[30e-15])
    return [
        (with_checks, delay, smoke_bench("inv", five), "rise", "op"),
        (delay, smoke_bench("inv", five, junctions=False), "rise", "op"),
        (with_checks, delay, smoke_bench("buf", FRAME), "rise", "periodic", 1e-3),
        (with_checks, powerup, smoke_bench("inv", five), 0.0),
        (powerup, smoke_bench("inv", five), 1.2),
        (with_checks, landing, smoke_bench("buf", capacitive(15e-15)), "op"),
        (with_checks, glitch, smoke_bench("buf", five)),
        (delay, with_cap, "rise", "op"),
        (landing, with_cap, "periodic", 1e-3),
        (restart_check, smoke_bench("buf", five), "rise", 1e-3),
    ]


def smoke_job(job, out):
    first, *rest = job
    if first is with_checks:
        function, bench, *arguments = rest
        return with_checks(function, bench, out, *arguments)
    bench, *arguments = rest
    return first(bench, out, *arguments)


def show(row):
    shown = []
    for key, value in row.items():
        if isinstance(value, float):
            value = f"{value:.4g}"
        shown.append(f"{key}={value}")
    return "  ".join(shown)


def smoke(out=OUT):
    started = time.monotonic()
    reservoirs, rows = size_reservoirs(out)
    sized = time.monotonic() - started
    jobs = smoke_jobs(reservoirs)
    with ProcessPoolExecutor(max_workers=WORKERS) as pool:
        rows += list(pool.map(smoke_job, jobs, [out] * len(jobs)))
    for row in rows:
        print(show(row))

    print(f"reservoir sizing: {sized:.2f} s")
    for row in rows:
        if "seconds" in row:
            checks = ""
            if "seconds_halved" in row:
                checks = f", {row['seconds_halved']:.2f} s with the step halved, {row['seconds_tight']:.2f} s tight"
            print(f"{row['kind']} {row['run']}: {row['seconds']:.2f} s, {row['runs']} run(s)" + checks)
    print(f"wall time with {WORKERS} workers: {time.monotonic() - started:.1f} s")
    failed = [row for row in rows if row["status"] != "ok"
              or any(str(row.get(check, "ok")).startswith("fail") for check in ("halved_check", "tight_check"))]
    return 1 if failed else 0


def main(argv):
    if argv[1:] != ["--smoke"]:
        print("usage: python -m isoslice.study.tran --smoke", file=sys.stderr)
        return 2
    try:
        return smoke()
    except (SimulationError, TranError, OSError) as error:
        print(f"tran: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
