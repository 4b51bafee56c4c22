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


def probe(cell, corner, config, folder, edge):
    """Settling time of the smallest load at the largest slew, found by growing the window."""
    found = runs.arc(runs.Point(cell, corner, edge, SLEWS[-1], setting(cell)["loads"][0]), config,
                     folder / f"probe_{edge}", PROBE_WINDOW, liberty.THRESHOLDS, attempts=PROBE_ATTEMPTS)
    return found["settle"]


def first_window(settle, load, smallest):
    return 2.5 * settle * (load + INTRINSIC) / (smallest + INTRINSIC)


def characterise(cell, corner, config, folder, area, pool=None):
    folder = Path(folder)
    pins = setting(cell)
    limits = input_limits(ROOT / pins["limits"])
    loads = pins["loads"]
    if REFERENCE[1] not in loads:
        raise SimulationError(f"{cell}: reference load {REFERENCE[1] * 1e15:g} fF is not on its load axis")
    settles = {edge: probe(cell, corner, config, folder, edge) for edge in ("rise", "fall")}
    points = [runs.Point(cell, corner, edge, slew, load)
              for edge in ("rise", "fall") for slew in SLEWS + FAST_SLEWS for load in loads]

    def one(point):
        window = first_window(settles[point.edge], point.load, loads[0])
        return point, runs.arc(point, config, folder / point.name, window, liberty.THRESHOLDS)

    def hold(level):
        return runs.leakage(cell, corner, config, folder / f"hold_{level:g}", level, leakage_hold(settles))

    own_pool = pool is None
    pool = pool or ThreadPoolExecutor(workers())
    try:
        arcs = {(point.edge, point.slew, point.load): found for point, found in pool.map(one, points)}
        held = dict(zip(states(cell), pool.map(hold, (0.0, corner.vddl))))
    finally:
        if own_pool:
            pool.shutdown()
    return summarise(cell, corner, arcs, held, area, limits)


def leakage_hold(settles):
    return 20 * max(settles.values())


def summarise(cell, corner, arcs, held, area, limits):
    pins = setting(cell)
    loads = pins["loads"]
    for when, state in held.items():
        measure.agree(state["power"], state["power_own"], AGREEMENT)
    check_states(cell, corner, held)
    leakage = {when: state["power"] for when, state in held.items()}
    leakage_own = {when: state["power_own"] for when, state in held.items()}
    final = {edge: leakage[state_ending(cell, edge)] for edge in ("rise", "fall")}

    rows = []
    tables = {kind: [] for kind in ("cell_rise", "rise_transition", "rise_power",
                                    "cell_fall", "fall_transition", "fall_power")}
    for edge in ("rise", "fall"):
        for slew in SLEWS + FAST_SLEWS:
            line = {kind: [] for kind in ("cell", "transition", "power")}
            for load in loads:
                found = arcs[(edge, slew, load)]
                energy = internal_energy(found, "supply_charge", corner, edge, load, final[edge])
                energy_own = internal_energy(found, "supply_charge_own", corner, edge, load, final[edge])
                measure.agree(energy, energy_own, AGREEMENT)
                rows.append({"corner": corner.name, "edge": edge, "slew_s": slew, "load_f": load,
                             "delay_s": found["delay"], "transition_s": found["transition"],
                             "energy_j": energy, "energy_own_j": energy_own,
                             "window_s": found["window"], "settle_s": found["settle"],
                             "input_charge_c": found["input_charge"],
                             "input_charge_own_c": found["input_charge_own"]})
                line["cell"].append(found["delay"])
                line["transition"].append(found["transition"])
                line["power"].append(energy)
            if slew in SLEWS:
                tables[f"cell_{edge}"].append(line["cell"])
                tables[f"{edge}_transition"].append(line["transition"])
                tables[f"{edge}_power"].append(line["power"])

    reference = {edge: arcs[(edge, *REFERENCE)] for edge in ("rise", "fall")}
    for found in reference.values():
        measure.agree(found["input_charge"], found["input_charge_own"], AGREEMENT)
    rising_input = "fall" if inverting(cell) else "rise"
    falling_input = "rise" if inverting(cell) else "fall"
    rise_capacitance = reference[rising_input]["input_charge"] / corner.vddl
    fall_capacitance = reference[falling_input]["input_charge"] / corner.vddl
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
        "levels": {when: {"y": state["y"], **{name: state[name] for name in pins["probes"]}}
                   for when, state in held.items()},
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
