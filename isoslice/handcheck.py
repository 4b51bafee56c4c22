import argparse
import csv
import json
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from isoslice import wiring
from isoslice import spice
from isoslice.characterise import measure
from isoslice.characterise import setup as config
from isoslice.ngspice import NO_FALLBACK, SimulationError, read_table, run
from isoslice.spice import OPTIONS
from isoslice.study import netlist

ROOT = Path(__file__).resolve().parents[1]
VALUES = ROOT / "build" / "signoff" / "isoslice" / "spec" / "values.csv"
NETLIST = ROOT / "build" / "signoff" / "isoslice" / "netlists" / "ls_dls_inv_1.spice"
LIMITS = ROOT / "signoff" / "isoslice.limits.toml"
BENCHES = ROOT / "benches" / "ls_dls_inv_1"
WORK = ROOT / "build" / "hand" / "ls_dls_inv_1"
CELL = "ls_dls_inv_1"
CORNER = "tt_027"

# ROWS AND UNITS
ROWS = {
    "floor_ratio": ("inv_floor_ratio", "ratio"),
    "load_level": ("inv_load_high_level", "% of VDDH"),
    "valid_low": ("inv_time_to_valid_a_low", "ms"),
    "valid_high": ("inv_time_to_valid_a_high", "ms"),
    "charge_rise": ("inv_receiver_charge_rise", "pC"),
    "charge_fall": ("inv_receiver_charge_fall", "pC"),
}
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

# TOLERANCES
# Each is a factor on the ratio of the hand figure to the bench's, and lies under 2 so that a
# bench off by a factor of 2 fails.
FLOOR_FACTOR = 1.25
LOAD_FACTOR = 1.25  # on VDDH less the high level
VALID_FACTOR = 1.5
CHARGE_FACTOR = 1.5

# PSP AND SWEEPS
FLOOR_CONDUCTANCE = 1e-15  # S, the model's fixed drain-source conductance of each device
FIT_WINDOW = (0.05, 0.30)  # V of Vgs, above the floor and in weak inversion
FIT_STEP = 0.005  # V
VGS_RANGE = (-3.5, 1.0)  # V, header gate to source in the charge model
VGS_STEP = 0.01
VDS_STEP = 0.02
NODE_STEP = 0.01  # V, Y and VA in the MP table, Y and Z in the receiver tables
FINE_STEP = 0.001  # V, Y near VDDH for the level under load
FINE_SPAN = 0.3  # V
AC_FREQUENCY = 1e6
CURRENT_SCALE = 1e-18  # A, the header table is interpolated in asinh(I / CURRENT_SCALE)

# CHARGE MODEL
MAX_STEP_VOLTS = 0.005  # largest move of Y or VA in one step
FIRST_STEP = 1e-12  # s
GROWTH = 1.5
NEWTON_TOLERANCE = 1e-9  # V
NEWTON_LIMIT = 40
SETTLE_TIME = 1e4  # s, long enough for the operating point from a guess at tt 27 C
STEP_LIMIT = 200000


class HandError(Exception):
    pass


# SIGNOFF FIGURES

def read_values(path):
    """{(row, where): [(value, unit)]} from signoff's spec/values.csv. Only rows on the extracted
    netlist are kept; a missing file, another header or an unreadable line fails."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: no values file, run signoff first")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise HandError(f"{path.name}: header is not {','.join(VALUES_HEADER)}")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(VALUES_HEADER):
            raise HandError(f"{path.name}:{number}: {len(line)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, source = line
        try:
            number_value = float(value)
        except ValueError:
            raise HandError(f"{path.name}:{number}: value {value!r} is not a number") from None
        if not math.isfinite(number_value):
            raise HandError(f"{path.name}:{number}: value {value!r} is not finite")
        if source not in ("layout", "schematic"):
            raise HandError(f"{path.name}:{number}: netlist {source!r} is neither layout nor schematic")
        if source == "layout":
            found.setdefault((row, where), []).append((number_value, unit))
    return found


def bench_figure(values, key, where=CORNER):
    row, unit = ROWS[key]
    entries = values.get((row, where), [])
    if not entries:
        raise HandError(f"no figure for {row} at {where} on the extracted netlist")
    if len(entries) > 1:
        raise HandError(f"{row} has {len(entries)} figures at {where}, not one")
    value, printed_unit = entries[0]
    if printed_unit != unit:
        raise HandError(f"{row} is in {printed_unit!r}, not {unit!r}")
    return value


# CORNER AND DECKS

@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    vddh: float
    vddl: float


def read_corner(path=LIMITS, name=CORNER):
    try:
        found = config.corners(config.load(path))
    except config.SetupError as error:
        raise HandError(str(error)) from None
    if name not in found:
        raise HandError(f"{Path(path).name} has 0 corners named {name}")
    corner = found[name]
    try:
        return Corner(name, corner.process, corner.temp, corner.vdd, corner.vddl)
    except config.SetupError:
        raise HandError(f"{Path(path).name}: corner {name} lacks vddl") from None


def spice_number(text):
    try:
        return spice.number(text)
    except ValueError as error:
        raise HandError(str(error)) from None


def deck_line(text, first_word):
    """The one line of a deck whose first word is first_word, as words."""
    lines = [line.split() for line in text.splitlines()
             if line.split() and line.split()[0].lower() == first_word.lower()]
    if len(lines) != 1:
        raise HandError(f"the deck has {len(lines)} lines starting with {first_word}, not one")
    return lines[0]


def element_value(text, name):
    words = deck_line(text, name)
    if len(words) != 4:
        raise HandError(f"{name} is not a two-node element with one value")
    return spice_number(words[3])


def run_lengths(text):
    """The run lengths of a deck's 'foreach run_length' loop, shortest first."""
    words = deck_line(text, "foreach")
    if len(words) < 3 or words[1] != "run_length":
        raise HandError("the deck has no 'foreach run_length' loop")
    lengths = [spice_number(word) for word in words[2:]]
    if lengths != sorted(lengths):
        raise HandError("the run lengths do not grow")
    return lengths


def ramp_time(text):
    """End of VDDH's ramp in pwl(0 0 T {vdd})."""
    found = re.search(r"pwl\(\s*0\s+0\s+(\S+)\s+\{vdd\}\s*\)", " ".join(deck_line(text, "Vhigh")), re.IGNORECASE)
    if not found:
        raise HandError("Vhigh is not a ramp pwl(0 0 T {vdd})")
    return spice_number(found[1])


def receiver_devices(text):
    """The receiver's MOS lines (model and parameters) for the rising edge."""
    found = {}
    for name in ("XPr", "XNr"):
        words = deck_line(text, name)
        if len(words) < 6:
            raise HandError(f"{name} is not a MOS line")
        found[name] = Device(name[1:], *words[1:5], words[5], " ".join(words[6:]))
    if found["XPr"].model != "sg13_hv_pmos" or found["XNr"].model != "sg13_hv_nmos":
        raise HandError("the receiver is not an sg13_hv_pmos over an sg13_hv_nmos")
    return found["XPr"], found["XNr"]


@dataclass(frozen=True)
class Bench:
    load_capacitance: float  # F on Y in the power-up bench
    load_current: float  # A from Y to VSS in the power-up and load benches
    ramp: float  # s, VDDH from 0 to its level
    power_up_runs: list  # s, each run length of the power-up bench
    receiver_runs: list  # s, and of the receiver bench
    receiver: tuple  # its sg13_hv_pmos and sg13_hv_nmos


def read_benches(folder=BENCHES):
    folder = Path(folder)
    texts = {}
    for name in ("inv_power_up", "inv_load", "inv_receiver"):
        path = folder / f"{name}.sp"
        if not path.is_file():
            raise HandError(f"{path}: no such deck")
        texts[name] = path.read_text()
    current = element_value(texts["inv_power_up"], "Iload0")
    if element_value(texts["inv_load"], "Iload") != current:
        raise HandError("inv_load and inv_power_up state different load currents")
    return Bench(element_value(texts["inv_power_up"], "Cload0"), current, ramp_time(texts["inv_power_up"]),
                 run_lengths(texts["inv_power_up"]), run_lengths(texts["inv_receiver"]),
                 receiver_devices(texts["inv_receiver"]))


# EXTRACTED DEVICES

@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: str

    def line(self, nodes, suffix=""):
        """The device with its nets renamed by nodes, which must name all four."""
        try:
            mapped = [nodes[net] for net in (self.drain, self.gate, self.source, self.body)]
        except KeyError as error:
            raise HandError(f"{self.name}: no node given for net {error}") from None
        return f"X{self.name}{suffix} {' '.join(mapped)} {self.model} {self.parameters}".rstrip()


def read_devices(path, cell=CELL):
    """MH's fingers, MP and MN of the extracted cell, by their connections."""
    path = Path(path)
    if not path.is_file():
        raise HandError(f"{path}: no extracted netlist")
    wiring.read(path, cell)  # refuses anything but devices, wiring and floating ties
    devices = []
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0][0] in "xX" and len(words) >= 6 and words[5].startswith("sg13_"):
            devices.append(Device(words[0][1:], *words[1:5], words[5], " ".join(words[6:])))

    header = [d for d in devices if d.model == "sg13_hv_nmos" and d.gate == "Y"
              and {d.drain, d.source} == {"VDDH", "va"} and d.body == "va"]
    pmos = [d for d in devices if d.model == "sg13_hv_pmos" and d.gate == "A"
            and {d.drain, d.source} == {"Y", "va"} and d.body == "VDDH"]
    pulldown = [d for d in devices if d.model == "sg13_hv_nmos" and d.gate == "A"
                and {d.drain, d.source} == {"Y", "VSS"} and d.body == "VSS"]
    if not header or len(pmos) != 1 or len(pulldown) != 1:
        raise HandError(f"{path.name}: expected MH fingers, one MP and one MN, found {len(header)}, "
                        f"{len(pmos)} and {len(pulldown)}")
    if len(header) + 2 != len(devices):
        raise HandError(f"{path.name}: {len(devices) - len(header) - 2} devices are neither MH, MP nor MN")
    return header, pmos[0], pulldown[0]


# TABLES

def lattice(start, stop, step):
    count = round((stop - start) / step)
    if count < 1 or abs(start + count * step - stop) > step * 1e-6:
        raise HandError(f"{start:g} to {stop:g} V is not a whole number of {step:g} V steps")
    return [start + k * step for k in range(count + 1)]


def squash(current):
    return math.asinh(current / CURRENT_SCALE)


def unsquash(value):
    return math.sinh(value) * CURRENT_SCALE


class Grid:
    """A current on a uniform grid of one or two voltages, interpolated linearly in the current
    or, with log set, in asinh(I / CURRENT_SCALE), which follows decades of subthreshold current
    and keeps the sign. Outside the grid the nearest edge holds."""

    def __init__(self, axes, currents, log=False):
        self.axes = [(axis[0], (axis[-1] - axis[0]) / (len(axis) - 1), len(axis)) for axis in axes]
        expected = math.prod(count for *_, count in self.axes)
        if len(currents) != expected:
            raise HandError(f"table has {len(currents)} points, not {expected}")
        if not all(math.isfinite(value) for value in currents):
            raise HandError("table holds a value that is not a number")
        self.log = log
        self.values = [squash(value) for value in currents] if log else list(currents)

    def _place(self, axis, value):
        start, step, count = axis
        position = min(max((value - start) / step, 0.0), count - 1.0)
        index = min(int(position), count - 2)
        return index, position - index

    def __call__(self, *point):
        if len(point) != len(self.axes):
            raise HandError(f"table of {len(self.axes)} voltages called with {len(point)}")
        if len(point) == 1:
            k, share = self._place(self.axes[0], point[0])
            value = self.values[k] * (1 - share) + self.values[k + 1] * share
        else:
            (i, a), (j, b) = self._place(self.axes[0], point[0]), self._place(self.axes[1], point[1])
            width = self.axes[1][2]
            near = self.values[i * width + j] * (1 - b) + self.values[i * width + j + 1] * b
            far = self.values[(i + 1) * width + j] * (1 - b) + self.values[(i + 1) * width + j + 1] * b
            value = near * (1 - a) + far * a
        return unsquash(value) if self.log else value


def control(temp, analysis, table, vectors):
    return [".control", "set wr_singlescale", "set wr_vecnames", f"option temp={temp:g}", NO_FALLBACK, analysis,
            f"wrdata {table} {' '.join(vectors)}", ".endc"]


def device_deck(title, corner, body, analysis, vectors, table="table.txt"):
    lines = [f"* {title}", OPTIONS, *netlist.models(corner.process), *body,
             *control(corner.temp, analysis, table, vectors), ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, text, columns, table="table.txt"):
    try:
        run(folder, text)
        return read_table(Path(folder) / table, columns)
    except SimulationError as error:
        raise HandError(f"{Path(folder).name}: {error}") from None


def nested(outer, inner, table, outer_name, inner_name):
    """Checks that a nested DC table runs the inner source fastest over the expected lattices."""
    if len(table[inner_name]) != len(outer) * len(inner):
        raise HandError(f"nested sweep has {len(table[inner_name])} rows, not {len(outer) * len(inner)}")
    for k, row in enumerate(zip(table[outer_name], table[inner_name])):
        if abs(row[0] - outer[k // len(inner)]) > 1e-6 or abs(row[1] - inner[k % len(inner)]) > 1e-6:
            raise HandError(f"nested sweep row {k} is off its lattice")


def header_table(out, corner, header):
    """Current into VA from MH's fingers against (Vgs, Vds), body on source."""
    nodes = {"VDDH": "d", "Y": "g", "va": "s"}
    vgs, vds = lattice(*VGS_RANGE, VGS_STEP), lattice(0.0, round(corner.vddh + 0.1, 6), VDS_STEP)
    body = ["Vd d 0 0", "Vg g 0 0", "Vs s 0 0", *(device.line(nodes) for device in header)]
    text = device_deck("MH alone, current into its source", corner, body,
                       f"dc Vg {vgs[0]:g} {vgs[-1]:g} {VGS_STEP:g} Vd 0 {vds[-1]:g} {VDS_STEP:g}",
                       ["v(d)", "v(g)", "i(vs)"])
    table = simulate(Path(out) / "header", text, ["v(d)", "v(g)", "i(vs)"])
    nested(vds, vgs, table, "v(d)", "v(g)")
    # rows run Vgs fastest, so the grid's first axis is Vds
    return Grid([vds, vgs], table["i(vs)"], log=True)


def pmos_tables(out, corner, pmos, level, supply=None):
    """Currents into Y and into VA from MP with its gate at level and its body on VDDH, at the
    corner's VDDH or at the given supply."""
    supply = corner.vddh if supply is None else supply
    nodes = {"Y": "y", "A": "a", "va": "v", "VDDH": "h"}
    axis = lattice(0.0, corner.vddh, NODE_STEP)
    body = [f"Va a 0 {level:g}", f"Vh h 0 {supply:.6g}", "Vy y 0 0", "Vv v 0 0", pmos.line(nodes)]
    text = device_deck(f"MP alone, gate at {level:g} V, body at {supply:.6g} V", corner, body,
                       f"dc Vy 0 {corner.vddh:g} {NODE_STEP:g} Vv 0 {corner.vddh:g} {NODE_STEP:g}",
                       ["v(v)", "v(y)", "i(vy)", "i(vv)"])
    folder = f"pmos_{level:g}_body_{supply:.4g}".replace(".", "p")
    table = simulate(Path(out) / folder, text, ["v(v)", "v(y)", "i(vy)", "i(vv)"])
    nested(axis, axis, table, "v(v)", "v(y)")
    return Grid([axis, axis], table["i(vy)"]), Grid([axis, axis], table["i(vv)"])


class BodyTables:
    """MP's tables at several body (VDDH) levels, interpolated linearly between the two around a
    supply and held beyond the ends."""

    def __init__(self, tables):
        if not tables or any(b[0] <= a[0] for a, b in zip(tables, tables[1:])):
            raise HandError("MP's tables need rising body levels")
        self.tables = tables

    def __call__(self, va, y, supply):
        levels = [level for level, *_ in self.tables]
        if supply <= levels[0] or supply >= levels[-1]:
            _, into_y, into_va = self.tables[0 if supply <= levels[0] else -1]
            return into_y(va, y), into_va(va, y)
        k = next(k for k in range(len(levels) - 1) if levels[k] <= supply <= levels[k + 1])
        share = (supply - levels[k]) / (levels[k + 1] - levels[k])
        (_, low_y, low_va), (_, high_y, high_va) = self.tables[k], self.tables[k + 1]
        return (low_y(va, y) * (1 - share) + high_y(va, y) * share,
                low_va(va, y) * (1 - share) + high_va(va, y) * share)


def pulldown_table(out, corner, pulldown, level):
    """Current into Y from MN with its gate at level."""
    nodes = {"Y": "y", "A": "a", "VSS": "0"}
    axis = lattice(0.0, corner.vddh, NODE_STEP)
    body = [f"Va a 0 {level:g}", "Vy y 0 0", pulldown.line(nodes)]
    text = device_deck(f"MN alone, gate at {level:g} V", corner, body, f"dc Vy 0 {corner.vddh:g} {NODE_STEP:g}",
                       ["v(y)", "i(vy)"])
    table = simulate(Path(out) / f"pulldown_{level:g}".replace(".", "p"), text, ["v(y)", "i(vy)"])
    if len(table["i(vy)"]) != len(axis):
        raise HandError(f"MN sweep has {len(table['i(vy)'])} points, not {len(axis)}")
    return Grid([axis], table["i(vy)"])


def receiver_tables(out, corner, receiver):
    """Current into the receiver's output Z from each of its devices against (Y, Z)."""
    pmos, nmos = receiver
    axis = lattice(0.0, corner.vddh, NODE_STEP)
    grids = []
    for device, nodes in ((pmos, {pmos.drain: "z", pmos.gate: "y", pmos.source: "h", pmos.body: "h"}),
                          (nmos, {nmos.drain: "z", nmos.gate: "y", nmos.source: "0", nmos.body: "0"})):
        body = [f"Vh h 0 {corner.vddh:g}", "Vy y 0 0", "Vz z 0 0", device.line(nodes)]
        text = device_deck(f"receiver {device.model} alone", corner, body,
                           f"dc Vz 0 {corner.vddh:g} {NODE_STEP:g} Vy 0 {corner.vddh:g} {NODE_STEP:g}",
                           ["v(y)", "v(z)", "i(vz)"])
        table = simulate(Path(out) / f"receiver_{device.model}", text, ["v(y)", "v(z)", "i(vz)"])
        nested(axis, axis, table, "v(y)", "v(z)")
        grids.append(Grid([axis, axis], table["i(vz)"]))
    return grids


def capacitances(out, corner, name, devices, nodes, places, states):
    """Capacitance between circuit nodes from the devices of one kind at each circuit state (node
    voltages by name), by AC runs with each terminal driven in turn. nodes maps each of the
    devices' nets to a terminal letter and places puts each terminal on a circuit node. A MOS
    device's transcapacitances differ by direction, so each matrix is keyed (seen, moved): the
    charge that node seen takes, per volt, when node moved rises, with the sign of a plain
    capacitor. Couplings within one circuit node drop out."""
    terminals = sorted(set(nodes.values()))
    pairs = [(a, b) for a in terminals for b in terminals if a != b]
    body, lets, vectors = [], [], []
    for k, state in enumerate(states):
        for driven in terminals:
            for terminal in terminals:
                body.append(f"V{terminal}{driven}_{k} {terminal}{driven}_{k} 0 dc {state[places[terminal]]:.6g} "
                            f"ac {1 if terminal == driven else 0}")
            renamed = {net: f"{terminal}{driven}_{k}" for net, terminal in nodes.items()}
            body += [device.line(renamed, f"{driven}_{k}") for device in devices]
        for a, b in pairs:
            vectors.append(f"c_{a}{b}_{k}")
            lets.append(f"let c_{a}{b}_{k} = imag(i(v{a}{b}_{k})) / (2 * pi * {AC_FREQUENCY:g})")
    text = device_deck(f"{name} terminal capacitance", corner, body,
                       f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}\n" + "\n".join(lets), vectors)
    table = simulate(Path(out) / f"caps_{name}", text, vectors)

    found = []
    for k in range(len(states)):
        matrix = {}
        for a, b in pairs:
            seen, moved = places[a], places[b]
            if seen != moved:
                matrix[(seen, moved)] = matrix.get((seen, moved), 0.0) + table[f"c_{a}{b}_{k}"][0]
        found.append(matrix)
    return found


def header_sweep(out, corner, header, analysis, folder, swept, vds, vgs=0.0):
    """MH's fingers alone with their body on source, current into the source over one DC sweep of
    the swept node (d or g)."""
    nodes = {"VDDH": "d", "Y": "g", "va": "s"}
    body = [f"Vd d 0 {vds:g}", f"Vg g 0 {vgs:g}", "Vs s 0 0", *(device.line(nodes) for device in header)]
    columns = [f"v({swept})", "i(vs)"]
    table = simulate(Path(out) / folder, device_deck("MH alone", corner, body, analysis, columns), columns)
    return table[columns[0]], table["i(vs)"]


def compare(hand, bench, factor):
    """hand / bench, which must lie within [1/factor, factor]."""
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in (hand, bench)):
        raise HandError(f"comparison needs two numbers, got {hand!r} and {bench!r}")
    if hand <= 0 or bench <= 0:
        return {"hand": hand, "bench": bench, "ratio": None, "factor": factor, "pass": False}
    ratio = hand / bench
    return {"hand": hand, "bench": bench, "ratio": ratio, "factor": factor,
            "pass": 1 / factor <= ratio <= factor}


def fit_line(xs, ys):
    count = len(xs)
    if count < 2 or count != len(ys):
        raise HandError("a line fit needs two equal lists of two or more points")
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise HandError("a line fit needs two different x values")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


# CHARGE MODEL

class Wave:
    """A piecewise linear voltage against time, held after its last point."""

    def __init__(self, points):
        if not points or any(b[0] <= a[0] for a, b in zip(points, points[1:])):
            raise HandError("a waveform needs points at rising times")
        self.points = [(float(t), float(v)) for t, v in points]

    def __call__(self, when):
        if when <= self.points[0][0]:
            return self.points[0][1]
        for (t0, v0), (t1, v1) in zip(self.points, self.points[1:]):
            if when <= t1:
                return v0 + (v1 - v0) * (when - t0) / (t1 - t0)
        return self.points[-1][1]

    @property
    def breakpoints(self):
        return [t for t, _ in self.points]


@dataclass
class Stage:
    """The stage's device currents from the single-device tables, by A's level."""
    header: object  # into VA against (Vds, Vgs)
    pmos: dict  # level: BodyTables of (into Y, into VA) against (VA, Y)
    pulldown: dict  # level: into Y against Y
    vddl: float

    def currents(self, y, va, vddh, a, load):
        level = max(self.pmos) if a >= self.vddl / 2 else min(self.pmos)
        into_y_pmos, into_va_pmos = self.pmos[level](va, y, vddh)
        into_y = into_y_pmos + self.pulldown[level](y) - load
        into_va = self.header(vddh - va, y - va) + into_va_pmos
        return into_y, into_va


FREE = ("Y", "va")


class Coupling:
    """One directed capacitance matrix seen from Y and VA: each one's coupling to the other, and
    to the driven nodes (VDDH, A, VSS and the receiver's output, taken as held)."""

    def __init__(self, capacitance):
        self.link = {node: 0.0 for node in FREE}
        self.driven = {node: {} for node in FREE}
        for (seen, moved), value in capacitance.items():
            if seen not in FREE:
                continue
            if moved in FREE:
                self.link[seen] += value
            else:
                self.driven[seen][moved] = self.driven[seen].get(moved, 0.0) + value
        self.total = {node: self.link[node] + sum(self.driven[node].values()) for node in FREE}
        if min(self.total.values()) <= 0:
            raise HandError("Y or VA has no capacitance")


class Track:
    """Capacitance matrices taken at states along a trajectory, interpolated linearly in one
    scalar of the state (key of y, va and t) and held beyond the ends."""

    def __init__(self, keys, matrices, key):
        if len(keys) != len(matrices) or not keys or any(b <= a for a, b in zip(keys, keys[1:])):
            raise HandError("a capacitance track needs matrices at rising keys")
        self.keys, self.key = keys, key
        pairs = sorted({pair for matrix in matrices for pair in matrix})
        self.matrices = [{pair: matrix.get(pair, 0.0) for pair in pairs} for matrix in matrices]

    def __call__(self, y, va, t):
        where = self.key(y, va, t)
        if where <= self.keys[0]:
            return self.matrices[0]
        if where >= self.keys[-1]:
            return self.matrices[-1]
        k = next(k for k in range(len(self.keys) - 1) if self.keys[k] <= where <= self.keys[k + 1])
        share = (where - self.keys[k]) / (self.keys[k + 1] - self.keys[k])
        return {pair: value * (1 - share) + self.matrices[k + 1][pair] * share
                for pair, value in self.matrices[k].items()}


class ChargeModel:
    """Y and VA as two charged nodes, with device currents from the stage's tables and a
    capacitance matrix that is either fixed or follows the state (a callable of y, va and t).
    Within a step the matrix is the one at its start."""

    def __init__(self, stage, capacitance, load, vddh, a):
        self.stage, self.load, self.vddh, self.a = stage, load, vddh, a
        self.fixed = None if callable(capacitance) else Coupling(capacitance)
        self.capacitance = capacitance
        self.waves = {"VDDH": vddh, "A": a}

    def coupling(self, y, va, t):
        return self.fixed or Coupling(self.capacitance(y, va, t))

    def kick(self, coupling, node, t0, t1):
        return sum(value * (self.waves[other](t1) - self.waves[other](t0))
                   for other, value in coupling.driven[node].items() if other in self.waves)

    def residual(self, coupling, state, start, t0, t1):
        y, va = state
        into_y, into_va = self.stage.currents(y, va, self.vddh(t1), self.a(t1), self.load)
        h = t1 - t0
        link, total = coupling.link, coupling.total
        return (total["Y"] * (y - start[0]) - link["Y"] * (va - start[1]) - h * into_y
                - self.kick(coupling, "Y", t0, t1),
                total["va"] * (va - start[1]) - link["va"] * (y - start[0]) - h * into_va
                - self.kick(coupling, "va", t0, t1))

    def step(self, start, t0, t1):
        """Backward Euler from start at t0 to t1 by Newton's method, or None when it does not converge."""
        state = list(start)
        coupling = self.coupling(*start, t0)
        for _ in range(NEWTON_LIMIT):
            base = self.residual(coupling, state, start, t0, t1)
            jacobian = []
            for k in range(2):
                moved = list(state)
                moved[k] += 1e-6
                shifted = self.residual(coupling, moved, start, t0, t1)
                jacobian.append([(shifted[i] - base[i]) / 1e-6 for i in range(2)])
            (a, c), (b, d) = jacobian  # columns: d/dy, d/dva
            determinant = a * d - b * c
            if determinant == 0 or not math.isfinite(determinant):
                return None
            dy = (-base[0] * d + base[1] * b) / determinant
            dva = (-base[1] * a + base[0] * c) / determinant
            largest = max(abs(dy), abs(dva))
            if largest > 0.1:
                dy, dva = dy * 0.1 / largest, dva * 0.1 / largest
            state = [state[0] + dy, state[1] + dva]
            if largest < NEWTON_TOLERANCE:
                return tuple(state)
        return None

    def run(self, start, stop):
        """(time, Y, VA) from 0 to stop, each step at most MAX_STEP_VOLTS on either node and
        landing on every breakpoint of the waveforms."""
        breakpoints = sorted({t for wave in self.waves.values() for t in wave.breakpoints if 0 < t < stop} | {stop})
        points = [(0.0, *start)]
        t, state, h = 0.0, tuple(start), FIRST_STEP
        for _ in range(STEP_LIMIT):
            if t >= stop:
                return points
            target = next(b for b in breakpoints if b > t)
            h = min(h, target - t)
            moved = self.step(state, t, t + h)
            if moved is None or max(abs(moved[0] - state[0]), abs(moved[1] - state[1])) > MAX_STEP_VOLTS:
                h /= 2
                if h < 1e-18:
                    raise HandError(f"the charge model cannot step past {t:.4g} s")
                continue
            t, state = (target if t + h >= target * (1 - 1e-12) else t + h), moved
            points.append((t, *state))
            h *= GROWTH
        raise HandError(f"the charge model took more than {STEP_LIMIT} steps to reach {stop:g} s")


def settled_from(times, values, level):
    """Time from which values stay at or above level to the end, interpolated at the last
    crossing; times[0] when they never fall below it, None when the last value lies below."""
    if len(times) != len(values) or not times:
        raise HandError("a waveform needs equal lists of one or more points")
    valid = [value >= level for value in values]
    if not valid[-1]:
        return None
    k = len(values) - 1
    while k > 0 and valid[k - 1]:
        k -= 1
    if k == 0:
        return times[0]
    before, after = values[k - 1], values[k]
    return times[k - 1] + (level - before) / (after - before) * (times[k] - times[k - 1])


def integrate_current(times, currents):
    if len(times) != len(currents) or len(times) < 2:
        raise HandError("a charge needs equal lists of two or more points")
    return measure.integral(times, currents, times[0], times[-1])


# SHARED SET-UP

HELD_NETS = ("Y", "va", "VDDH", "VSS", "A")


def wiring_capacitance(path, cell=CELL):
    """Wiring capacitance between the cell's nets, as a directed matrix. Any other net (the VDDL
    rail, which the extraction ties to ground through 1e15 ohm, 7.5 s with its 7.5 fF) is taken
    as floating and folded into the couplings between the nets around it."""
    plain = {}
    for _, first, second, farads in wiring.read(path, cell):
        if first != second:
            pair = tuple(sorted((first, second)))
            plain[pair] = plain.get(pair, 0.0) + farads
    for net in sorted({net for pair in plain for net in pair} - set(HELD_NETS)):
        plain = fold(plain, net)
    found = {}
    for (first, second), farads in plain.items():
        found = add(found, both_ways(first, second, farads))
    return found


def fold(plain, net):
    """Capacitances between the other nets once a floating net is eliminated: each pair around it
    gains the series coupling through it, C(a, net) C(b, net) / C(net)."""
    around = {other: farads for pair, farads in plain.items() if net in pair
              for other in pair if other != net}
    total = sum(around.values())
    kept = {pair: farads for pair, farads in plain.items() if net not in pair}
    if total <= 0:
        return kept
    others = sorted(around)
    for i, first in enumerate(others):
        for second in others[i + 1:]:
            kept[(first, second)] = kept.get((first, second), 0.0) + around[first] * around[second] / total
    return kept


def add(*parts):
    total = {}
    for part in parts:
        for pair, value in part.items():
            total[pair] = total.get(pair, 0.0) + value
    return total


def both_ways(first, second, farads):
    """A plain capacitor in a directed matrix."""
    return {(first, second): farads, (second, first): farads}


@dataclass
class Setup:
    corner: Corner
    bench: Bench
    header: list
    pmos: Device
    pulldown: Device
    wiring: dict
    out: Path
    cache: dict = field(default_factory=dict)

    def once(self, name, make):
        if name not in self.cache:
            self.cache[name] = make()
        return self.cache[name]

    def stage(self):
        # MP's body rides on VDDH, so with A low, which the power-up holds, its tables are also
        # taken at RAMP_STATES levels of the ramp.
        def make():
            supply, vddl = self.corner.vddh, self.corner.vddl
            ramp = [(k + 1) / RAMP_STATES * supply for k in range(RAMP_STATES)]
            pmos = {0.0: BodyTables([(level, *pmos_tables(self.out, self.corner, self.pmos, 0.0, level))
                                     for level in ramp]),
                    vddl: BodyTables([(supply, *pmos_tables(self.out, self.corner, self.pmos, vddl))])}
            levels = (0.0, vddl)
            return Stage(header_table(self.out, self.corner, self.header), pmos,
                         {level: pulldown_table(self.out, self.corner, self.pulldown, level) for level in levels},
                         self.corner.vddl)
        return self.once("stage", make)

    def capacitance(self, states):
        """Wiring plus MH, MP and MN at each circuit state, a matrix each."""
        def make():
            header = capacitances(self.out, self.corner, "mh", self.header, {"VDDH": "d", "Y": "g", "va": "s"},
                                  {"d": "VDDH", "g": "Y", "s": "va"}, states)
            pmos = capacitances(self.out, self.corner, "mp", [self.pmos],
                                {"Y": "d", "A": "g", "va": "s", "VDDH": "b"},
                                {"d": "Y", "g": "A", "s": "va", "b": "VDDH"}, states)
            pulldown = capacitances(self.out, self.corner, "mn", [self.pulldown], {"Y": "d", "A": "g", "VSS": "s"},
                                    {"d": "Y", "g": "A", "s": "VSS"}, states)
            return [add(self.wiring, *parts) for parts in zip(header, pmos, pulldown)]
        return self.once(("capacitance", state_key(states)), make)

    def receiver_capacitance(self, states):
        """The receiver's two devices at each circuit state, Z included, a matrix each."""
        def make():
            found = []
            for device, held in ((self.bench.receiver[0], "VDDH"), (self.bench.receiver[1], "VSS")):
                nodes = {device.drain: "d", device.gate: "g", device.source: "s", device.body: "s"}
                found.append(capacitances(self.out, self.corner, f"receiver_{device.model}", [device], nodes,
                                          {"d": "Z", "g": "Y", "s": held}, states))
            return [add(*parts) for parts in zip(*found)]
        return self.once(("receiver_capacitance", state_key(states)), make)


def state_key(states):
    return tuple(tuple(sorted((node, round(value, 9)) for node, value in state.items())) for state in states)


def prepare(values_path=VALUES, netlist_path=NETLIST, limits=LIMITS, benches=BENCHES, out=WORK):
    """Everything the checks share, read before any simulation so that a missing input fails first."""
    values = read_values(values_path)
    corner = read_corner(limits)
    bench = read_benches(benches)
    header, pmos, pulldown = read_devices(netlist_path)
    return values, Setup(corner, bench, header, pmos, pulldown, wiring_capacitance(netlist_path), Path(out))


# HAND CHECKS

def floor_check(setup, values):
    """The bench's floor ratio against the subthreshold law of MH's fingers fitted above Vgs = 0
    and extrapolated to it, plus the model's floor conductance of each finger."""
    corner = setup.corner
    vds = corner.vddh / 2
    low, high = FIT_WINDOW
    vgs, current = header_sweep(setup.out, corner, setup.header, f"dc Vg 0 {high:g} {FIT_STEP:g}", "floor_fit",
                                "g", vds)
    points = [(v, math.log(i)) for v, i in zip(vgs, current) if low - 1e-9 <= v <= high + 1e-9 and i > 0]
    if len(points) < 10:
        raise HandError(f"only {len(points)} positive points in the fit window")
    slope, intercept = fit_line(*zip(*points))
    fingers = len(setup.header)
    law = math.exp(intercept)
    floor = FLOOR_CONDUCTANCE * vds * fingers
    hand = (law + floor) / (FLOOR_CONDUCTANCE * corner.vddh)
    bench = bench_figure(values, "floor_ratio")
    one_finger = (law / fingers + floor) / (FLOOR_CONDUCTANCE * corner.vddh)
    return {"unit": "", "hand_ratio": hand, "fitted_current_a": law, "floor_current_a": floor, "fingers": fingers,
            "slope_per_v": slope, "comparison": compare(hand, bench, FLOOR_FACTOR),
            "controls": {"one_finger": compare(one_finger, bench, FLOOR_FACTOR)},
            "method": f"ln Id of MH's {fingers} extracted fingers fitted over Vgs {low:g} to {high:g} V at "
                      f"Vds = {vds:g} V, taken at Vgs = 0, plus {FLOOR_CONDUCTANCE:g} S x Vds a finger"}


def level_under_load(drain_volts, header, supply, ys, pmos, pulldown, load):
    """Y where the header at Vgs = 0 and Vds = VDDH - Y, with MP's and MN's own currents into Y,
    supplies the load. ys is the sweep of Y on which pmos and pulldown were taken."""
    def net(y):
        drop = supply - y
        into = (interpolate(drain_volts, header, drop) + interpolate(ys, pmos, y) + interpolate(ys, pulldown, y))
        return into - load

    low, high = ys[0], ys[-1]
    if net(low) <= 0 or net(high) >= 0:
        raise HandError("the load current is not met between the ends of the sweep")
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if net(middle) > 0 else (low, middle)
    return (low + high) / 2


def interpolate(xs, values, x):
    if not xs[0] <= x <= xs[-1]:
        raise HandError(f"{x:g} V lies outside the sweep ({xs[0]:g} to {xs[-1]:g} V)")
    return measure.interpolate(xs, values, x)


def load_check(setup, values):
    """VDDH less the bench's high level under load against the level where MH's Vgs = 0 current,
    taken from its own sweep of Vds near 0, meets the load and MN's and MP's own currents."""
    corner = setup.corner
    supply = corner.vddh
    drains, header = header_sweep(setup.out, corner, setup.header, f"dc Vd 0 {FINE_SPAN:g} {FINE_STEP:g}",
                                  "load_header", "d", 0.0)
    start = round(supply - FINE_SPAN, 6)
    sweep = f"dc Vy {start:g} {supply:g} {FINE_STEP:g}"
    body = [f"Va a 0 0", f"Vh h 0 {supply:g}", "Vy y 0 0",
            setup.pmos.line({"Y": "y", "va": "y", "A": "a", "VDDH": "h"})]
    columns = ["v(y)", "i(vy)"]
    table = simulate(setup.out / "load_pmos", device_deck("MP alone, drain and source on Y", corner, body, sweep,
                                                            columns), columns)
    ys, pmos = table["v(y)"], table["i(vy)"]
    body = [f"Va a 0 0", "Vy y 0 0", setup.pulldown.line({"Y": "y", "A": "a", "VSS": "0"})]
    table = simulate(setup.out / "load_pulldown", device_deck("MN alone, gate at 0 V", corner, body, sweep,
                                                                columns), columns)
    if table["v(y)"] != ys:
        raise HandError("the MP and MN sweeps of Y differ")
    pulldown = table["i(vy)"]

    load = setup.bench.load_current
    level = level_under_load(drains, header, supply, ys, pmos, pulldown, load)
    doubled = level_under_load(drains, header, supply, ys, pmos, pulldown, 2 * load)
    bench_level = bench_figure(values, "load_level") / 100 * supply
    return {"unit": "V under VDDH", "hand_level_v": level, "bench_level_v": bench_level, "load_a": load,
            "comparison": compare(supply - level, supply - bench_level, LOAD_FACTOR),
            "controls": {"load_doubled": compare(supply - doubled, supply - bench_level, LOAD_FACTOR)},
            "method": "VDDH - Y compared, Y solved from MH's fingers at Vgs = 0 against Vds, MP with drain and "
                      "source on Y (VA sits on Y through the fully on MP), MN at Vgs = 0 and the load current"}


def window_of(model, start, lengths, good):
    """The bench's run: the first run length at whose end Y is valid high, with its points."""
    points = []
    for length in lengths:
        points = model.run(start, length)
        if points[-1][1] >= good:
            return length, points
    return lengths[-1], points


def state_at(points, when):
    """(Y, VA) at a time, interpolated between the points around it."""
    for before, after in zip(points, points[1:]):
        if before[0] <= when <= after[0]:
            share = (when - before[0]) / (after[0] - before[0]) if after[0] > before[0] else 0.0
            return tuple(b + share * (a - b) for b, a in zip(before[1:], after[1:]))
    raise HandError(f"{when:g} s lies outside the run")


def rise_states(points, count, begin):
    """(Y, VA) where Y first reaches each of count levels spread evenly over its rise after begin."""
    later = [p for p in points if p[0] >= begin]
    if len(later) < 2:
        raise HandError(f"the run has no points after {begin:g} s")
    first, top = later[0][1], max(p[1] for p in later)
    if top - first < 1e-3:
        raise HandError("Y does not rise after the start")
    states = []
    for k in range(count):
        level = first + (k + 0.5) / count * (top - first)
        for before, after in zip(later, later[1:]):
            if before[1] < level <= after[1]:
                share = (level - before[1]) / (after[1] - before[1])
                states.append((level, before[2] + share * (after[2] - before[2])))
                break
        else:
            raise HandError(f"Y never reaches {level:.3g} V")
    return states


RAMP_STATES = 6  # capacitance taken at this many states during VDDH's ramp
RISE_STATES = 12  # and along Y's rise
REFINEMENTS = 2  # passes with the capacitance taken along the previous pass's trajectory


def valid_check(setup, values):
    """Time-to-valid with A low against the charge model of Y and VA from every node at 0 V."""
    corner, bench = setup.corner, setup.bench
    supply, good = corner.vddh, 0.9 * corner.vddh
    stage = setup.stage()
    ramp = Wave([(0.0, 0.0), (bench.ramp, supply)])
    load = both_ways("Y", "VSS", bench.load_capacitance)
    held = {"VSS": 0.0, "A": 0.0, "VDDH": supply}

    def model(capacitance):
        return ChargeModel(stage, capacitance, bench.load_current, ramp, Wave([(0.0, 0.0)]))

    def valid_ms(length, points):
        settled = settled_from([p[0] for p in points], [p[1] for p in points], good)
        return length * 1e3 if settled is None else max(settled - 0.9 * bench.ramp, 0.0) * 1e3

    # MH's gate capacitance moves by about 30 % between the ramp and mid-rise, and the share of
    # VDDH that the ramp couples onto Y and VA sets where the slow rise starts, so each pass
    # takes the capacitance along the trajectory of the one before.
    middle = add(setup.capacitance([held | {"Y": supply / 2, "va": supply / 2}])[0], load)
    length, points = window_of(model(middle), (0.0, 0.0), bench.power_up_runs, good)
    passes = [valid_ms(length, points)]
    for _ in range(REFINEMENTS):
        ramp_keys = [(k + 0.5) / RAMP_STATES * supply for k in range(RAMP_STATES)]
        states = []
        for key in ramp_keys:
            y, va = state_at(points, key / supply * bench.ramp)
            states.append(held | {"VDDH": key, "Y": y, "va": va})
        levels = rise_states(points, RISE_STATES, bench.ramp)
        states += [held | {"Y": y, "va": va} for y, va in levels]
        keys = ramp_keys + [supply + y for y, _ in levels]
        matrices = [add(matrix, load) for matrix in setup.capacitance(states)]
        track = Track(keys, matrices, lambda y, va, t: ramp(t) if t < bench.ramp else supply + y)
        length, points = window_of(model(track), (0.0, 0.0), bench.power_up_runs, good)
        passes.append(valid_ms(length, points))

    hand_ms = passes[-1]
    kicked = state_at(points, bench.ramp)
    return {"unit": "ms", "hand_ms": hand_ms, "passes_ms": passes, "run_length_s": length,
            "steps": len(points) - 1, "after_ramp_v": {"Y": kicked[0], "VA": kicked[1]},
            "comparison": compare(hand_ms, bench_figure(values, "valid_low"), VALID_FACTOR),
            "controls": {"a_held_high": compare(hand_ms, bench_figure(values, "valid_high"), VALID_FACTOR)},
            "method": "backward Euler on the charges of Y and VA, with MH, MP and MN currents from their own DC "
                      "tables and capacitance from signoff's extracted wiring plus each device's AC runs at "
                      f"{RAMP_STATES} states of the ramp and {RISE_STATES} of the rise; VDDH ramps as in the bench "
                      "and the time counts from 90 % of it"}


def receiver_balance(setup):
    """(Z, supply current) of the receiver against Y, where its devices' currents into Z balance."""
    pmos, nmos = receiver_tables(setup.out, setup.corner, setup.bench.receiver)
    supply = setup.corner.vddh

    def balance(y):
        low, high = 0.0, supply
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if pmos(y, middle) + nmos(y, middle) > 0 else (low, middle)
        z = (low + high) / 2
        return z, pmos(y, z)
    return balance


def charge_check(setup, values):
    """Receiver charge on the rising Y against the charge model's Y(t) from the A-high operating
    point, with the receiver's crossover current at each Y from its own devices' tables."""
    corner, bench = setup.corner, setup.bench
    supply, half, good = corner.vddh, corner.vddh / 2, 0.9 * corner.vddh
    stage = setup.stage()
    balance = receiver_balance(setup)
    flat = Wave([(0.0, supply)])

    def matrices(states):
        return [add(a, b) for a, b in zip(setup.capacitance(states), setup.receiver_capacitance(states))]

    middle = matrices([{"Y": half, "va": half, "VDDH": supply, "A": 0.0, "VSS": 0.0, "Z": half}])[0]
    settled = ChargeModel(stage, middle, 0.0, flat, Wave([(0.0, corner.vddl)])).run((0.0, half), SETTLE_TIME)
    start = settled[-1][1:]
    if max(abs(a - b) for a, b in zip(settled[-2][1:], start)) > 1e-6:
        raise HandError("the operating point with A high did not settle")

    def charge_pc(length, points):
        times = [p[0] for p in points]
        drawn = [balance(p[1])[1] for p in points]
        return (integrate_current(times, drawn) - drawn[-1] * length) * 1e12, drawn[-1]

    edge = Wave([(0.0, corner.vddl), (1e-9, corner.vddl), (1.1e-9, 0.0)])
    length, points = window_of(ChargeModel(stage, middle, 0.0, flat, edge), start, bench.receiver_runs, good)
    passes = [charge_pc(length, points)[0]]
    for _ in range(REFINEMENTS):
        levels = rise_states(points, RISE_STATES, 0.0)
        states = [{"Y": y, "va": va, "VDDH": supply, "A": 0.0, "VSS": 0.0, "Z": balance(y)[0]} for y, va in levels]
        track = Track([y for y, _ in levels], matrices(states), lambda y, va, t: y)
        length, points = window_of(ChargeModel(stage, track, 0.0, flat, edge), start, bench.receiver_runs, good)
        passes.append(charge_pc(length, points)[0])

    hand_pc, leakage = charge_pc(length, points)
    return {"unit": "pC", "hand_pc": hand_pc, "passes_pc": passes, "run_length_s": length, "start_y_v": start[0],
            "start_va_v": start[1], "leakage_a": leakage, "steps": len(points) - 1,
            "comparison": compare(hand_pc, bench_figure(values, "charge_rise"), CHARGE_FACTOR),
            "controls": {"falling_edge": compare(hand_pc, bench_figure(values, "charge_fall"), CHARGE_FACTOR)},
            "method": "Y(t) from the charge model after A falls from the settled A-high state, with the "
                      "receiver's gate capacitance added; the receiver's current at each Y where its "
                      "devices' DC currents into Z balance, integrated over the bench's window less the "
                      "settled leakage over it"}


CHECKS = {"floor_ratio": floor_check, "load_level": load_check, "time_to_valid": valid_check,
          "receiver_charge": charge_check}

# Checks that miss and are listed, with the reason
LISTED_MISSES = {}


def verdict(result):
    """pass when the comparison passes and every control fails, else miss."""
    if not result["comparison"]["pass"]:
        return "miss"
    if any(control["pass"] for control in result["controls"].values()):
        return "miss: a control passed the comparison"
    return "pass"


def attempt(check, setup, values, judge=verdict):
    """check(setup, values) with its verdict from judge; an error is a failed verdict, never a pass."""
    started = time.monotonic()
    try:
        result = check(setup, values)
        result["status"] = judge(result)
    except Exception as error:  # any error is a verdict of its own, never a pass
        result = {"status": f"fail: {type(error).__name__}: {error}"}
    result["runtime_s"] = round(time.monotonic() - started, 2)
    return result


def summary(name, result):
    if "comparison" not in result:
        return f"{name}: {result['status']}"
    comparison = result["comparison"]
    ratio = "n/a" if comparison["ratio"] is None else f"{comparison['ratio']:.3f}"
    listed = " (listed)" if name in LISTED_MISSES and result["status"] != "pass" else ""
    unit = f" {result['unit']}" if result.get("unit") else ""
    return (f"{name}: hand {comparison['hand']:.4g} against bench {comparison['bench']:.4g}{unit}, ratio {ratio} "
            f"(within {comparison['factor']:g}); {result['status']}{listed}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isoslice.handcheck",
                                     description=f"Hand checks of the {CELL} benches at {CORNER}")
    parser.add_argument("--values", type=Path, default=VALUES, help="signoff's spec/values.csv")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="signoff's extracted netlist of the cell")
    parser.add_argument("--work", type=Path, default=WORK, help="folder for the single-device runs")
    parser.add_argument("--out", type=Path, help="JSON file for the figures and verdicts")
    options = parser.parse_args(argv)

    try:
        values, setup = prepare(options.values, options.netlist, out=options.work)
    except (HandError, wiring.WiringError, OSError) as error:
        print(f"handcheck: {error}", file=sys.stderr)
        return 1
    results = {name: attempt(check, setup, values) for name, check in CHECKS.items()}
    out = options.out or options.work / "handcheck.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(results, indent=1) + "\n")
    for name, result in results.items():
        print(summary(name, result))
    failed = [name for name, result in results.items() if result["status"] != "pass" and name not in LISTED_MISSES]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
