"""Post script of the island_arcs benches: Liberty's delay, transition and internal energy of each
arc at 20 ns and 5 fF against the same figures of the cell with each stage's island junction,
which the bench's deck printed into run.log, and against the netlist without them (names that
start with bare_). Prints Liberty's figure of each; Liberty / cell for the times (under 1: Liberty
is the faster) and cell / Liberty for the energies (over 1: Liberty is the cheaper); and for the
times Liberty over the slower of the two netlists, which the characteriser's tables take."""
import math
import os
import sys
from pathlib import Path

from isoslice.characterise import liberty, verilog
from isoslice.ngspice import SimulationError, measures

ROOT = Path(__file__).resolve().parent.parent
LIBRARY = "lib/isoslice_{corner}.lib"
LOG = "run.log"
SLEW_NS = 20.0
LOAD_FF = 5.0
EDGES = ("rise", "fall")
# figure of the deck: (Liberty group, table)
TABLES = {"delay": ("timing", "cell_{edge}"), "transition": ("timing", "{edge}_transition"),
          "energy": ("internal_power", "{edge}_power")}
UNITS = {"delay": "ns", "transition": "ns", "energy": "fj"}
BARE = "bare_"    # prefix of the figures of the netlist without the island junctions


class AgainstError(Exception):
    pass


def liberty_figures(path, cell):
    """{edge_kind: value} at the bench's slew and load, in ns and fJ as the library states them."""
    path = Path(path)
    if not path.is_file():
        raise AgainstError(f"no Liberty file {path}")
    library = liberty.read(path)
    found = {}
    for kind, (group, name) in TABLES.items():
        for edge in EDGES:
            table = name.format(edge=edge)
            try:
                found[f"{edge}_{kind}"] = verilog.table_entry(library, cell, table, SLEW_NS, LOAD_FF, group)
            except liberty.LibertyError as error:
                raise liberty.LibertyError(f"{path.name}: {cell} {table}: {error}") from None
    return found


def ratio(numerator, denominator, what):
    """Two positive, finite figures divided. A figure of zero or less is an edge that did not
    happen, or a table entry that cannot be."""
    for value in (numerator, denominator):
        if not (math.isfinite(value) and value > 0):
            raise AgainstError(f"{what}: {value!r} is no positive figure")
    return numerator / denominator


def figures(folder, library, cell):
    log = Path(folder) / LOG
    if not log.is_file():
        raise AgainstError(f"no {LOG} with the deck's own figures in {folder}")
    names = [f"{edge}_{kind}_{UNITS[kind]}" for edge in EDGES for kind in TABLES]
    cell_figures = measures(log.read_text(errors="replace"), names + [f"{BARE}{name}" for name in names])
    stated = liberty_figures(library, cell)
    lines = {}
    for edge in EDGES:
        for kind in TABLES:
            key = f"{edge}_{kind}"
            simulated = cell_figures[f"{key}_{UNITS[kind]}"]
            lines[f"liberty_{key}_{UNITS[kind]}"] = stated[key]
            if kind == "energy":
                lines[f"{key}_cell_over_liberty"] = ratio(simulated, stated[key], key)
            else:
                lines[f"{key}_liberty_over_cell"] = ratio(stated[key], simulated, key)
                bare = cell_figures[f"{BARE}{key}_{UNITS[kind]}"]
                ratio(bare, stated[key], f"{BARE}{key}")
                lines[f"{key}_liberty_over_slower"] = ratio(stated[key], max(simulated, bare), key)
    return lines


def printed_names():
    """Every figure name the script prints."""
    names = []
    for edge in EDGES:
        for kind in TABLES:
            key = f"{edge}_{kind}"
            names.append(f"liberty_{key}_{UNITS[kind]}")
            names += [f"{key}_cell_over_liberty"] if kind == "energy" else [f"{key}_liberty_over_cell",
                                                                           f"{key}_liberty_over_slower"]
    return names


def main(argv, environment):
    if len(argv) != 2:
        print("usage: liberty_against_island.py CELL", file=sys.stderr)
        return 2
    try:
        folder = environment["SIGNOFF_DIR"]
        corner = environment["SIGNOFF_CORNER"]
    except KeyError as error:
        print(f"liberty_against_island: {error.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        lines = figures(folder, ROOT / LIBRARY.format(corner=corner), argv[1])
    except (AgainstError, SimulationError, liberty.LibertyError, OSError) as error:
        print(f"liberty_against_island: {error}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv, os.environ))
