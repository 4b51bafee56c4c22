import math
import os
import sys
from pathlib import Path

from isoslice.characterise import measure, rawfile
from isoslice.ngspice import SimulationError, measures

RAW = "buf_energy.raw"
LOG = "run.log"

# Supply current of each switching buffer and of the held buffer in the state that its edge ends in
EDGES = {"rise": ("i(vsup_rise)", "i(vsup_high)"), "fall": ("i(vsup_fall)", "i(vsup_low)")}


class EnergyError(Exception):
    pass


def own_energies(plot, supply):
    """Energy in J that each switching buffer draws over the whole run, less its held twin's."""
    time = rawfile.vector(plot, "time")
    if len(time) < 2:
        raise EnergyError(f"{RAW} holds {len(time)} time point(s)")
    found = {}
    for edge, (switching, held) in EDGES.items():
        drawn = measure.integral(time, rawfile.vector(plot, switching), time[0], time[-1])
        leaked = measure.integral(time, rawfile.vector(plot, held), time[0], time[-1])
        found[edge] = supply * (leaked - drawn)
    return found


def disagreement_pct(first, second):
    """Two figures of one edge's energy, which must both be positive: an edge that draws nothing
    from VDDH did not switch, and two zeros would agree."""
    for value in (first, second):
        if not (math.isfinite(value) and value > 0):
            raise EnergyError(f"energy {value!r} is no positive number, so the edge did not switch")
    return 100 * abs(first - second) / max(first, second)


def figures(folder, supply):
    plots = rawfile.read(Path(folder) / RAW)
    if len(plots) != 1:
        raise EnergyError(f"{RAW} holds {len(plots)} plots, not one")
    own = own_energies(plots[0], supply)

    log = Path(folder) / LOG
    if not log.is_file():
        raise EnergyError(f"no {LOG} with the deck's own figures in {folder}")
    deck = measures(log.read_text(errors="replace"), [f"energy_{edge}_fj" for edge in EDGES])

    lines, worst = {}, 0.0
    for edge in EDGES:
        own_fj = 1e15 * own[edge]
        apart = disagreement_pct(deck[f"energy_{edge}_fj"], own_fj)
        lines[f"energy_{edge}_own_fj"] = own_fj
        lines[f"energy_{edge}_disagreement_pct"] = apart
        worst = max(worst, apart)
    lines["energy_disagreement_pct"] = worst
    return lines


def main(environment):
    try:
        folder = environment["SIGNOFF_DIR"]
        supply = float(environment["SIGNOFF_VDD"])
    except KeyError as error:
        print(f"energy: {error.args[0]} is not set", file=sys.stderr)
        return 1
    except ValueError:
        print(f"energy: SIGNOFF_VDD is no number: {environment['SIGNOFF_VDD']!r}", file=sys.stderr)
        return 1
    if not math.isfinite(supply) or supply <= 0:
        print(f"energy: SIGNOFF_VDD of {supply} V is no supply", file=sys.stderr)
        return 1

    try:
        lines = figures(folder, supply)
    except (rawfile.RawError, measure.MeasureError, SimulationError, EnergyError, OSError) as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    for name, value in lines.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ))
