import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from isoslice.characterise import cell, cells, measure, runs, setup
from isoslice.characterise.rawfile import RawError
from isoslice.characterise.runs import ShareError
from isoslice.ngspice import SimulationError

OUT = setup.ROOT / "build" / "characterise" / "share"
CORNERS = ("tt_027", "ss_125")
LOADS = (1e-15, 2e-15, 5e-15, 10e-15, 20e-15)


# JUDGEMENT
def cliff(rows, half):
    """The least load at which Y lands under half at any corner, or None if it lands at or above
    half at every load. Past that load Y must land under half at every larger load of the same
    corner, or the axis crosses the cliff more than once and no single bound covers it."""
    if not rows:
        raise ShareError("no landing to judge")
    corners = {}
    for row in rows:
        corners.setdefault(row["corner"], []).append(row)
    least = None
    for corner, found in corners.items():
        found = sorted(found, key=lambda row: row["load_f"])
        loads = [row["load_f"] for row in found]
        if len(set(loads)) != len(loads):
            raise ShareError(f"{corner} has a load twice")
        under = [row["y_v"] < half[corner] for row in found]
        if True not in under:
            continue
        first = under.index(True)
        if not all(under[first:]):
            raise ShareError(f"at {corner} Y lands under VDDH/2 at {loads[first] * 1e15:g} fF and above it "
                             f"at a larger load")
        if least is None or loads[first] < least:
            least = loads[first]
    return least


def bound(rows, half, max_capacitance):
    """Whether the cell's max_capacitance keeps its tables on one side of the cliff. The share
    lands under half at or past the cliff load, so max_capacitance must lie below it, or the
    share must land under half at the smallest load too."""
    least = cliff(rows, half)
    smallest = min(row["load_f"] for row in rows)
    largest = max(row["load_f"] for row in rows)
    if least is None and max_capacitance <= largest:
        return True, f"Y lands at or above VDDH/2 at every load up to {largest * 1e15:g} fF"
    if least is None:
        return False, (f"max_capacitance {max_capacitance * 1e15:g} fF lies past the largest load measured "
                       f"({largest * 1e15:g} fF)")
    if least == smallest:
        return True, f"Y lands under VDDH/2 already at {smallest * 1e15:g} fF, so no table meets the share"
    if max_capacitance < least:
        return True, (f"max_capacitance {max_capacitance * 1e15:g} fF lies under the first load that lands "
                      f"under VDDH/2 ({least * 1e15:g} fF)")
    return False, (f"max_capacitance {max_capacitance * 1e15:g} fF reaches the first load that lands under "
                   f"VDDH/2 ({least * 1e15:g} fF)")


def landings(name, corners, config, folder, pool):
    cases = [(corner, load) for corner in corners for load in LOADS]
    return list(pool.map(lambda case: runs.landing(name, case[0], config, Path(folder) / name / case_name(*case),
                                                   case[1]), cases))


def case_name(corner, load):
    return f"{corner.name}_c{load * 1e15:g}ff".replace(".", "p")


def judge(name, corners, rows):
    half = {corner.name: corner.vdd / 2 for corner in corners}
    return bound(rows, half, cells.setting(name)["max_capacitance"])


def describe(name, row):
    starts = ", ".join(f"{key[:-len('_start_v')]} {value:.4g} V" for key, value in row.items() if key.endswith("_start_v"))
    return (f"{name} at {row['corner']}, {row['load_f'] * 1e15:g} fF: Y {row['y_v']:.4g} V {runs.SHARE_SETTLE * 1e6:g} us "
            f"after the edge; at the operating point {starts}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isoslice.characterise.share")
    parser.add_argument("cells", nargs="*", default=list(cells.CELLS))
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(argv)
    passed = True
    try:
        config = setup.load()
        found = setup.corners(config)
        with ThreadPoolExecutor(cell.workers()) as pool:
            for name in arguments.cells:
                cells.setting(name)
                missing = [corner for corner in CORNERS if corner not in found]
                if missing:
                    raise ShareError(f"the configuration has no corner {', '.join(missing)}")
                corners = [found[corner] for corner in CORNERS]
                rows = landings(name, corners, config, arguments.out, pool)
                for row in rows:
                    print(f"share: {describe(name, row)}")
                good, message = judge(name, corners, rows)
                passed &= good
                print(f"share: {name}: {message}")
    except (ShareError, SimulationError, measure.MeasureError, RawError, setup.SetupError) as error:
        print(f"share: {error}", file=sys.stderr)
        return 1
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
