from dataclasses import dataclass
from pathlib import Path

from isoslice.characterise import cells, islands, measure, rawfile
from isoslice.characterise.setup import ROOT, fixture, header, is_island_line, without_island
from isoslice.ngspice import (NO_FALLBACK, SimulationError, limited_transient, measures, point_limit, run,
                              transient_limits)

NETLIST = ROOT / "build" / "extracted" / "{cell}.spice"

# Transient settings of our own runs. Gear, because the trapezoidal rule rings on the supply
# current at every step and the energy is integrated from it; reltol 1e-4, because 1e-3 moved the
# study's share landing by 0.13 V.
TRAN_OPTIONS = ".option method=gear reltol=1e-4"
STEPS = 4000             # at least this many steps over the window after the edge
ATTEMPTS = 7             # window growths by GROWTH before a point is given up
GROWTH = 4.0
SETTLED = 0.99           # share of the swing the output must reach before half the window
LEAD = 0.02              # share of the window before the input edge
SPAN = 1.25              # the energy window ends this many settling times after the edge
RAMP_SEGMENTS = 40

# Share landing runs
SHARE_EDGE = 100e-12     # s, full swing of A
SHARE_SETTLE = 1e-6      # s after the edge at which Y is read
SHARE_LEAD = 10e-9       # s of the operating point before the edge
SHARE_STILL = 0.01       # V, the most Y may move over the last tenth of SHARE_SETTLE

# Netlists of every point: signoff's extraction with the cell's fixture and each stage's island
# junction on its VA, which is the cell as built; and the same without the island junctions, where
# VA holds no more charge than its wiring and devices give it. The second stands for a VA that has
# drained, as it does in toggling, which the operating point does not show.
NETLISTS = ("island", "bare")
RAIL_MARGIN = 0.05       # V, a probe further past a rail shows a false operating point


class ShareError(Exception):
    pass


@dataclass(frozen=True)
class Point:
    cell: str
    corner: object
    edge: str             # "rise" or "fall", of the output Y
    slew: float           # input transition, 20 to 80 percent, s
    load: float           # F
    netlist: str = "island"

    @property
    def input_rises(self):
        return (self.edge == "rise") != cells.inverting(self.cell)

    @property
    def name(self):
        return f"{self.netlist}_{self.edge}_s{self.slew * 1e9:g}ns_c{self.load * 1e15:g}ff".replace(".", "p")


def netlist(cell):
    path = Path(str(NETLIST).format(cell=cell))
    if not path.is_file():
        raise SimulationError(f"no extracted netlist {path}; run signoff extract first")
    return path


def ramp(slew, lower=0.2, upper=0.8):
    """Full-swing time of a straight ramp whose lower to upper threshold time is the slew."""
    if slew <= 0:
        raise ValueError(f"slew {slew} is not positive")
    return slew / (upper - lower)


def ramp_points(start, full, before, after):
    """A straight ramp cut into RAMP_SEGMENTS pieces. Each corner is a breakpoint, so the edge
    gets enough time points for the supply and input charge to be integrated to 0.1%."""
    points = []
    for index in range(RAMP_SEGMENTS + 1):
        share = index / RAMP_SEGMENTS
        points.append(f"{start + share * full:.12g} {before + share * (after - before):.6g}")
    return " ".join(points)


def cell_lines(cell, corner, config, kind="island"):
    """The extracted cell with its fixture and supplies, as every deck here carries it: with kind
    island each stage's island junction at its drawn size (isoslice/characterise/islands.py), with
    kind bare none. A fixture that carries island lines itself must carry exactly those."""
    if kind not in NETLISTS:
        raise SimulationError(f"netlist must be one of {', '.join(NETLISTS)}, not {kind!r}")
    lines = fixture(config, cell)
    given = [line for line in lines if is_island_line(line)]
    drawn = islands.lines(cell) if kind == "island" or given else ()
    if given and sorted(normal(line) for line in given) != sorted(normal(line) for line in drawn):
        raise SimulationError(f"the fixture of {cell} carries island lines {given} that are not the drawn "
                              f"island's {list(drawn)}")
    return [f".include {netlist(cell)}", f"xdut a y vddh vss {cell}", *without_island(lines),
            *(drawn if kind == "island" else ()), f"vvddh vddh 0 {corner.vdd:g}", "vvss vss 0 0"]


def normal(line):
    return " ".join(line.lower().split())


def probe_nodes(cell):
    return [f"v({node})" for node in cells.setting(cell)["probes"].values()]


def check_rails(cell, corner, values, what):
    """Every probe of a state must lie within RAIL_MARGIN of the rails. values is {probe: V}."""
    for probe, value in values.items():
        if not -RAIL_MARGIN <= value <= corner.vdd + RAIL_MARGIN:
            raise SimulationError(f"{cell} at {corner.name}, {what}: {probe.upper()} at {value:.4g} V, a false "
                                  "operating point")


def arc_deck(point, config, window):
    corner = point.corner
    vddl = corner.vddl
    start = LEAD * window
    full = ramp(point.slew)
    before, after = (0.0, vddl) if point.input_rises else (vddl, 0.0)
    stop = start + full + window
    step = window / STEPS
    lines = [f"* {point.cell} {point.name} at {corner.name}", *header(corner, config),
             *cell_lines(point.cell, corner, config, point.netlist),
             f"vin a 0 pwl(0 {before:g} {ramp_points(start, full, before, after)})",
             f"cload y 0 {point.load:.6g}",
             TRAN_OPTIONS,
             ".control",
             *transient_limits(point_limit(stop, step)),
             "set filetype=binary",
             *limited_transient(f"tran {step:.6g} {stop:.12g} 0 {step:.6g}"),
             f"write arc.raw v(a) v(y) {' '.join(f'v({node})' for node in inner_outputs(point.cell))} "
             f"{' '.join(probe_nodes(point.cell))} i(vvddh) i(vin)",
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n", start, stop


def inner_outputs(cell):
    """Outputs of the stages before the last, which swing rail to rail after Y does."""
    first = cells.setting(cell)["first_stage"]
    return [first] if first else []


def settled(folder, build, raw, level, rising, window, label, attempts=ATTEMPTS, inner=()):
    """Runs the deck that build(window) writes, growing the window until Y crosses level within
    the first half of it after its start. Each (node, level, rising) of inner must cross too, and
    the latest crossing counts. Returns the plot, the start, the stop and that crossing."""
    for _ in range(attempts):
        text, start, stop = build(window)
        run(folder, text)
        plot = single_plot(Path(folder) / raw)
        time = rawfile.vector(plot, "time")
        try:
            crossings = [measure.crossing(time, rawfile.vector(plot, "v(y)"), level, rising, after=start)]
            crossings += [measure.crossing(time, rawfile.vector(plot, f"v({node})"), node_level, node_rising,
                                           after=start) for node, node_level, node_rising in inner]
            settle = max(crossings)
        except measure.MeasureError:
            settle = None
        if settle is not None and settle - start <= 0.5 * (stop - start):
            return plot, start, stop, settle
        window *= GROWTH
    raise SimulationError(f"{label} did not settle within {attempts} windows")


def arc(point, config, folder, window, thresholds, attempts=ATTEMPTS):
    """One edge, with its window grown until the output settles in the first half of it.

    The energy window runs until every stage output has settled, because in the buffer Y1 ends
    its swing long after Y has crossed: at tt_027 Y falls by 0.8 s while Y1 reaches VDDH only
    after about 2 s, and that part of its charge is a third of the edge's energy."""
    vdd = point.corner.vdd
    rising = point.edge == "rise"
    level = SETTLED * vdd if rising else (1 - SETTLED) * vdd
    inner_level = (1 - SETTLED) * vdd if rising else SETTLED * vdd
    inner = [(node, inner_level, not rising) for node in inner_outputs(point.cell)]
    plot, start, _, settle = settled(folder, lambda span: arc_deck(point, config, span), "arc.raw", level, rising,
                                     window, f"{point.name} at {point.corner.name}", attempts, inner)
    end = start + SPAN * (settle - start)
    log = run(Path(folder) / "measure", measure_deck(Path(folder) / "arc.raw", start, end))
    return result(point, plot, log, start, end, settle, thresholds)


def measure_deck(raw, start, end):
    """ngspice's own integrals of the supply and input current over the edge, on the saved run."""
    lines = ["* charge measures on a saved run", ".option gmin=1e-18", ".control", NO_FALLBACK,
             f"load {Path(raw).resolve()}",
             f"meas tran q_supply integ i(vvddh) from={start:.12g} to={end:.12g}",
             f"meas tran q_input integ i(vin) from={start:.12g} to={end:.12g}",
             "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def single_plot(path):
    plots = rawfile.read(path)
    if len(plots) != 1:
        raise SimulationError(f"{path.name} holds {len(plots)} plots, not one")
    return plots[0]


def result(point, plot, log, start, end, settle, thresholds):
    corner = point.corner
    time = rawfile.vector(plot, "time")
    rising = point.edge == "rise"
    check_rails(point.cell, corner, {name: rawfile.vector(plot, f"v({node})")[0]
                                     for name, node in cells.setting(point.cell)["probes"].items()},
                f"{point.name} at its start")
    input_times = measure.edge_times(time, rawfile.vector(plot, "v(a)"), 0.0, corner.vddl, point.input_rises,
                                     [thresholds["input"]], after=start)
    output_times = measure.edge_times(time, rawfile.vector(plot, "v(y)"), 0.0, corner.vdd, rising,
                                      [thresholds["output"], thresholds["lower"], thresholds["upper"]],
                                      after=start)
    found = measures(log, ["q_supply", "q_input"])
    supply = rawfile.vector(plot, "i(vvddh)")
    own_supply = measure.integral(time, supply, start, end)
    own_input = measure.integral(time, rawfile.vector(plot, "i(vin)"), start, end)
    return {
        "delay": output_times[0] - input_times[0],
        "transition": output_times[2] - output_times[1],
        "settle": settle - start,
        "window": end - start,
        "supply_charge": -found["q_supply"],
        "supply_charge_own": -own_supply,
        "input_charge": abs(found["q_input"]),
        "input_charge_own": abs(own_input),
    }


def hold_deck(cell, corner, config, level, hold, kind="island"):
    probes = cells.setting(cell)["probes"]
    step = hold / STEPS
    lines = [f"* {cell} hold with A at {level:g} V at {corner.name}, {kind} netlist", *header(corner, config),
             *cell_lines(cell, corner, config, kind),
             f"vin a 0 {level:g}",
             TRAN_OPTIONS,
             ".control",
             *transient_limits(point_limit(hold, step)),
             "set filetype=binary",
             "op",
             "print i(vvddh) v(y)",
             *limited_transient(f"tran {step:.6g} {hold:.12g} 0 {step:.6g}"),
             f"meas tran i_average avg i(vvddh) from={hold / 2:.12g} to={hold:.12g}",
             f"meas tran y_end find v(y) at={hold:.12g}",
             *(f"meas tran {name}_end find v({node}) at={hold:.12g}" for name, node in probes.items()),
             "write hold.raw v(y) i(vvddh)",
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def leakage(cell, corner, config, folder, level, hold, kind="island"):
    """Supply current of one static input state over the second half of a hold that starts
    from the operating point, with Y's level and each probe's at its end."""
    probes = cells.setting(cell)["probes"]
    log = run(folder, hold_deck(cell, corner, config, level, hold, kind))
    found = measures(log, ["i_average", "y_end", *(f"{name}_end" for name in probes)])
    check_rails(cell, corner, {name: found[f"{name}_end"] for name in probes},
                f"A held at {level:g} V on the {kind} netlist")
    plot = single_plot(folder / "hold.raw")
    time = rawfile.vector(plot, "time")
    own = measure.integral(time, rawfile.vector(plot, "i(vvddh)"), hold / 2, hold) / (hold / 2)
    return {"power": -found["i_average"] * corner.vdd, "power_own": -own * corner.vdd, "y": found["y_end"],
            **{name: found[f"{name}_end"] for name in probes}}


def share_deck(cell, corner, config, load, nodes):
    """One rise of Y from the operating point with Y low, read SHARE_SETTLE after a fast input
    edge, on the netlist without the island junctions, whose rise Liberty's delay tables take.
    Only the share from the VA nodes moves Y that soon, because the header's own current takes
    milliseconds."""
    low, high = (corner.vddl, 0.0) if cells.inverting(cell) else (0.0, corner.vddl)
    stop = SHARE_LEAD + SHARE_EDGE + SHARE_SETTLE
    step = SHARE_SETTLE / STEPS
    lines = [f"* {cell} share landing into {load * 1e15:g} fF at {corner.name}", *header(corner, config),
             *cell_lines(cell, corner, config, "bare"),
             f"vin a 0 pwl(0 {low:g} {SHARE_LEAD:.6g} {low:g} {SHARE_LEAD + SHARE_EDGE:.6g} {high:g})",
             f"cload y 0 {load:.6g}",
             TRAN_OPTIONS,
             ".control",
             *transient_limits(point_limit(stop, step)),
             "set filetype=binary",
             *limited_transient(f"tran {step:.6g} {stop:.12g} 0 {step:.6g}"),
             "write share.raw v(a) v(y) " + " ".join(f"v({node})" for node in nodes),
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n", stop


def landing(cell, corner, config, folder, load):
    """Y's level after the share, each probe's level at the operating point and, for a cell of two
    stages, the first stage's output when Y is read, which must have fallen."""
    probes = cells.setting(cell)["probes"]
    first = cells.setting(cell)["first_stage"]
    text, stop = share_deck(cell, corner, config, load, [*probes.values(), *([first] if first else [])])
    run(folder, text)
    plot = single_plot(Path(folder) / "share.raw")
    time = rawfile.vector(plot, "time")
    output = rawfile.vector(plot, "v(y)")
    found = {"corner": corner.name, "load_f": load, "y_v": measure.interpolate(time, output, stop)}
    moved = found["y_v"] - measure.interpolate(time, output, stop - SHARE_SETTLE / 10)
    if abs(moved) > SHARE_STILL:
        raise ShareError(f"{cell} at {corner.name}, {load * 1e15:g} fF: Y still moves by {moved * 1e3:.3g} mV "
                         f"over the last {SHARE_SETTLE / 10 * 1e9:g} ns")
    if first:
        found["first_stage_v"] = measure.interpolate(time, rawfile.vector(plot, f"v({first})"), stop)
        if not found["first_stage_v"] < 0.1 * corner.vdd:
            raise ShareError(f"{cell} at {corner.name}, {load * 1e15:g} fF: {first} is still at "
                             f"{found['first_stage_v']:.3g} V when Y is read")
    for probe, node in probes.items():
        found[f"{probe}_start_v"] = rawfile.vector(plot, f"v({node})")[0]
    return found
