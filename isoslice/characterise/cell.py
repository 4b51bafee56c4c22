import json
import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from isoslice import spice
from isoslice.characterise import liberty, measure, runs
from isoslice.characterise.cells import CELLS, inverting, setting, state_ending, states
from isoslice.characterise.setup import ROOT
from isoslice.junctions import DeckError, parameters
from isoslice.ngspice import SimulationError

# Liberty axes. A core cell drives A with an edge of a nanosecond or less, so the slew axis starts
# at 1 ns. The 0.1 ns runs are reported beside the table.
SLEWS = (1e-9, 5e-9, 20e-9, 100e-9, 500e-9, 2000e-9)
FAST_SLEWS = (0.1e-9,)
REFERENCE = (20e-9, 5e-15)   # slew and load of the pin capacitance and the Verilog delays
AGREEMENT = 0.01             # energy and leakage, ngspice measure against our own integral
INTRINSIC = 10e-15           # rough own capacitance of Y, for the first window of each point
PROBE_WINDOW = 1e-6
PROBE_ATTEMPTS = 12

def input_limits(path):
    """vil and vih in V from the .param line of the bench that holds Y at each of them."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no input limit bench {path}")
    try:
        params = parameters(path.read_text())
    except DeckError as error:
        raise SimulationError(f"{path.name}: {error}") from None
    missing = [name for name in ("vil", "vih") if name not in params]
    if missing:
        raise SimulationError(f"{path.name} sets no {' or '.join(missing)}")
    found = {}
    for name in ("vil", "vih"):
        try:
            found[name] = spice.number(params[name])
        except ValueError:
            raise SimulationError(f"{path.name}: {name} = {params[name]!r} is not a number") from None
    if not 0 <= found["vil"] < found["vih"]:
        raise SimulationError(f"{path.name}: vil {found['vil']:g} V and vih {found['vih']:g} V are out of order")
    return found["vil"], found["vih"]


def workers():
    return max(1, int(os.environ.get("ISOSLICE_WORKERS", os.cpu_count() or 1)))


def probe(cell, corner, config, folder, edge, kind):
    """Settling time of the smallest load at the largest slew, found by growing the window."""
    found = runs.arc(runs.Point(cell, corner, edge, SLEWS[-1], setting(cell)["loads"][0], kind), config,
                     folder / f"probe_{kind}_{edge}", PROBE_WINDOW, liberty.THRESHOLDS, attempts=PROBE_ATTEMPTS)
    return found["settle"]


def first_window(settle, load, smallest):
    return 2.5 * settle * (load + INTRINSIC) / (smallest + INTRINSIC)


def characterise(cell, corner, config, folder, area, pool=None):
    """Every point of the tables on both netlists of runs.NETLISTS, and each input state held on
    both. summarise takes the slower and costlier figure of the two at every point."""
    folder = Path(folder)
    pins = setting(cell)
    limits = input_limits(ROOT / pins["limits"])
    loads = pins["loads"]
    if REFERENCE[1] not in loads:
        raise SimulationError(f"{cell}: reference load {REFERENCE[1] * 1e15:g} fF is not on its load axis")
    cases = [(kind, edge) for kind in runs.NETLISTS for edge in ("rise", "fall")]
    own_pool = pool is None
    pool = pool or ThreadPoolExecutor(workers())
    try:
        settles = dict(zip(cases, pool.map(lambda case: probe(cell, corner, config, folder, case[1], case[0]),
                                           cases)))
        points = [runs.Point(cell, corner, edge, slew, load, kind)
                  for kind in runs.NETLISTS for edge in ("rise", "fall")
                  for slew in SLEWS + FAST_SLEWS for load in loads]

        def one(point):
            window = first_window(settles[(point.netlist, point.edge)], point.load, loads[0])
            return point, runs.arc(point, config, folder / point.name, window, liberty.THRESHOLDS)

        def hold(state):
            kind, level = state
            hold_time = leakage_hold([settles[(kind, edge)] for edge in ("rise", "fall")])
            return runs.leakage(cell, corner, config, folder / f"hold_{kind}_{level:g}", level, hold_time, kind)

        arcs = {(point.netlist, point.edge, point.slew, point.load): found for point, found in pool.map(one, points)}
        states_held = [(kind, level) for kind in runs.NETLISTS for level in (0.0, corner.vddl)]
        found_held = list(pool.map(hold, states_held))
    finally:
        if own_pool:
            pool.shutdown()
    held = {kind: {} for kind in runs.NETLISTS}
    for (kind, level), state in zip(states_held, found_held):
        held[kind][states(cell)[0 if level == 0.0 else 1]] = state
    return summarise(cell, corner, arcs, held, area, limits)


def leakage_hold(settles):
    return 20 * max(settles)


def slower(figures):
    """The netlist whose figure is the greatest, from {netlist: figure}; a tie goes to the first
    netlist of runs.NETLISTS. Every figure must be a positive number."""
    for kind, value in figures.items():
        if not value > 0:
            raise SimulationError(f"{kind} netlist gives {value!r}, no positive figure")
    return max(runs.NETLISTS, key=lambda kind: (figures[kind], -runs.NETLISTS.index(kind)))


def summarise(cell, corner, arcs, held, area, limits):
    """Liberty's figures from the runs of both netlists. arcs is {(netlist, edge, slew, load):
    found} and held {netlist: {when: state}}. Each delay, transition, energy and leakage is the
    greatest of the two netlists', so no table is faster or cheaper than either."""
    pins = setting(cell)
    loads = pins["loads"]
    leakage, leakage_own = {}, {}
    for kind in runs.NETLISTS:
        for when, state in held[kind].items():
            measure.agree(state["power"], state["power_own"], AGREEMENT)
        check_states(cell, corner, held[kind])
    for when in states(cell):
        kind = slower({kind: held[kind][when]["power"] for kind in runs.NETLISTS})
        leakage[when] = held[kind][when]["power"]
        leakage_own[when] = held[kind][when]["power_own"]
    levels = {kind: {when: {"y": state["y"], **{name: state[name] for name in pins["probes"]}}
                     for when, state in held[kind].items()} for kind in runs.NETLISTS}

    rows = []
    tables = {kind: [] for kind in ("cell_rise", "rise_transition", "rise_power",
                                    "cell_fall", "fall_transition", "fall_power")}
    for edge in ("rise", "fall"):
        for slew in SLEWS + FAST_SLEWS:
            line = {kind: [] for kind in ("cell", "transition", "power")}
            for load in loads:
                each = {}
                for kind in runs.NETLISTS:
                    found = arcs[(kind, edge, slew, load)]
                    final = held[kind][state_ending(cell, edge)]["power"]
                    energy = internal_energy(found, "supply_charge", corner, edge, load, final)
                    energy_own = internal_energy(found, "supply_charge_own", corner, edge, load, final)
                    measure.agree(energy, energy_own, AGREEMENT)
                    each[kind] = {"delay_s": found["delay"], "transition_s": found["transition"],
                                  "energy_j": energy, "energy_own_j": energy_own,
                                  "window_s": found["window"], "settle_s": found["settle"],
                                  "input_charge_c": found["input_charge"],
                                  "input_charge_own_c": found["input_charge_own"]}
                taken = {figure: slower({kind: each[kind][figure] for kind in runs.NETLISTS})
                         for figure in ("delay_s", "transition_s", "energy_j")}
                row = {"corner": corner.name, "edge": edge, "slew_s": slew, "load_f": load,
                       **{figure: each[kind][figure] for figure, kind in taken.items()},
                       "energy_own_j": each[taken["energy_j"]]["energy_own_j"],
                       "taken_from": taken,
                       **{f"{kind}_{figure}": value for kind in runs.NETLISTS for figure, value in each[kind].items()}}
                rows.append(row)
                line["cell"].append(row["delay_s"])
                line["transition"].append(row["transition_s"])
                line["power"].append(row["energy_j"])
            if slew in SLEWS:
                tables[f"cell_{edge}"].append(line["cell"])
                tables[f"{edge}_transition"].append(line["transition"])
                tables[f"{edge}_power"].append(line["power"])

    reference = {edge: [arcs[(kind, edge, *REFERENCE)] for kind in runs.NETLISTS] for edge in ("rise", "fall")}
    for founds in reference.values():
        for found in founds:
            measure.agree(found["input_charge"], found["input_charge_own"], AGREEMENT)
    rising_input = "fall" if inverting(cell) else "rise"
    falling_input = "rise" if inverting(cell) else "fall"
    rise_capacitance = max(found["input_charge"] for found in reference[rising_input]) / corner.vddl
    fall_capacitance = max(found["input_charge"] for found in reference[falling_input]) / corner.vddl
    vil, vih = limits
    return {
        "name": cell, "area": area, "function": pins["function"], "vdd": corner.vdd, "vddl": corner.vddl,
        "input": pins["input"], "output": pins["output"], "vil": vil, "vih": vih,
        "vddl_range": (round(0.9 * corner.vddl, 4), round(1.1 * corner.vddl, 4)),
        "vddh_range": (round(0.9 * corner.vdd, 4), round(1.1 * corner.vdd, 4)),
        "capacitance": max(rise_capacitance, fall_capacitance),
        "rise_capacitance": rise_capacitance, "fall_capacitance": fall_capacitance,
        "loads": loads, "max_capacitance": pins["max_capacitance"],
        "leakage": leakage, "leakage_own": leakage_own,
        "levels": levels,
        "worst_state": measure.worst_state(leakage),
        "tables": tables, "rows": rows,
    }


def check_states(cell, corner, held):
    """A hold must end in the state its input sets, or the leakage belongs to another state."""
    high, low = state_ending(cell, "rise"), state_ending(cell, "fall")
    if held[high]["y"] < 0.9 * corner.vdd:
        raise SimulationError(f"{cell} with {high} ends with Y at {held[high]['y']:.4g} V, not high, at {corner.name}")
    if held[low]["y"] > 0.1 * corner.vdd:
        raise SimulationError(f"{cell} with {low} ends with Y at {held[low]['y']:.4g} V, not low, at {corner.name}")


def internal_energy(found, key, corner, edge, load, leakage):
    """Energy drawn from VDDH over the edge's window, less the leakage of the state it ends in
    and, for a rising output, the load's C V^2."""
    energy = found[key] * corner.vdd - leakage * found["window"]
    if edge == "rise":
        energy -= load * corner.vdd ** 2
    return energy


def worst_disagreement(summaries):
    """Largest relative difference between the two energy or leakage figures of any point."""
    pairs = []
    for found in summaries:
        pairs += [(row["energy_j"], row["energy_own_j"]) for row in found["rows"]]
        pairs += [(found["leakage"][when], found["leakage_own"][when]) for when in found["leakage"]]
    if not pairs:
        raise SimulationError("no energy or leakage figure to compare")
    return max(abs(first - second) / max(abs(first), abs(second)) for first, second in pairs)


def write_report(path, summaries):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(summaries, indent=1, default=str) + "\n")


def relative(path):
    return Path(path).resolve().relative_to(ROOT)
