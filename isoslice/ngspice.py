import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from isoslice.frame import FrameError, kit_root
from isoslice.spice import has_gmin

KIT = "ihp-sg13g2"
TIMEOUT = 1800  # seconds; decks with the run limits below end by count, so it catches only the others

# RUN LIMITS
# ngspice falls back on a transient with no step limit when an operating point fails, and a
# transient has no step limit of its own, so a broken netlist can keep a run going without end.
# NO_FALLBACK ahead of a deck's first analysis switches the fallback off, and transient_limits
# stops each transient at POINT_FACTOR times the points its step cap asks for. A stopped transient
# keeps its points, so limited_transient follows it with an error line that check_log refuses.
NO_FALLBACK = "optran 1 1 1 0 0 0"
POINT_FACTOR = 10

# Failed gmin or source stepping is not listed, because ngspice goes on to the next method
# and reports an error line of its own when the last one fails.
ERROR_LINE = re.compile(r"^\s*(?:error|fatal)\b|\bfailed!|timestep too small|simulation\(s\) aborted"
                        r"|singular matrix", re.IGNORECASE | re.MULTILINE)
MEASURE_LINE = re.compile(r"^(\w+)\s+=\s+(\S+)((?:\s+\w+=\s*\S+)*)\s*$", re.MULTILINE)
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+) and TNOM", re.MULTILINE)


class SimulationError(Exception):
    pass


def point_limit(stop, step):
    """POINT_FACTOR times the points of a transient from 0 to stop at a step cap of step."""
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0
               for value in (stop, step)):
        raise ValueError(f"no point limit for a transient to {stop!r} s at a step of {step!r} s")
    return POINT_FACTOR * math.ceil(round(stop / step, 6))


def transient_limits(points):
    """Control lines ahead of a deck's first analysis, for a deck that runs transients."""
    if isinstance(points, bool) or not isinstance(points, int) or points < 1:
        raise ValueError(f"point limit {points!r} is not a positive count")
    return [NO_FALLBACK, f"set point_limit = {points}", "stop after $point_limit"]


def limited_transient(command):
    """A control-block transient and the check that voids it when the point limit stopped it."""
    if command.split()[:1] != ["tran"]:
        raise ValueError(f"{command!r} is not a transient")
    return [command, "if length(time) ge $point_limit",
            '  echo "Error: the transient stopped at the $point_limit point limit"', "end"]


def spiceinit():
    try:
        path = kit_root(KIT) / "libs.tech" / "ngspice" / ".spiceinit"
    except FrameError as error:
        raise SimulationError(str(error)) from None
    if not path.is_file():
        raise SimulationError(f"kit {KIT} has no ngspice .spiceinit")
    return path.read_text() + "\nset num_threads=1\n"


def run(folder, deck, files=None, timeout=TIMEOUT, check=True):
    """Runs one deck in a fresh folder and returns the log. A crash or an empty log raises, and
    so does any error line unless check is off and the caller accounts for each analysis."""
    folder = Path(folder)
    if not has_gmin(deck):
        raise SimulationError(f"deck in {folder} does not set gmin=1e-18")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.sp").write_text(deck)
    (folder / ".spiceinit").write_text(spiceinit())
    for name, text in (files or {}).items():
        (folder / name).write_text(text)

    environment = os.environ | {"PDK": KIT, "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice in {folder} ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (folder / "ngspice.log").write_text(log)
    if done.returncode != 0:
        raise SimulationError(f"ngspice in {folder} exited with code {done.returncode}")
    if check:
        check_log(log)
    elif not log.strip():
        raise SimulationError("empty ngspice output")
    return log


def check_log(text):
    if not text.strip():
        raise SimulationError("empty ngspice output")
    errors = error_lines(text)
    if errors:
        raise SimulationError("ngspice error: " + " | ".join(errors[:3]))


def error_lines(text):
    return [line.strip() for line in text.splitlines() if ERROR_LINE.search(line)]


def measures(text, wanted):
    """Named .meas or meas results; a missing, repeated or non-numeric one raises."""
    found = {}
    for name, value, _ in MEASURE_LINE.findall(text):
        if name in wanted:
            if name in found:
                raise SimulationError(f"measure {name} appears twice")
            if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
                raise SimulationError(f"measure {name} has no number: {value!r}")
            found[name] = float(value)
    missing = [name for name in wanted if name not in found]
    if missing:
        raise SimulationError(f"missing measure(s): {', '.join(missing)}")
    return found


def temperatures(text):
    values = TEMPERATURE.findall(text)
    if not all(NUMBER.fullmatch(value) for value in values):
        raise SimulationError("unparsed analysis temperature line")
    return [float(value) for value in values]


def read_table(path, columns):
    """A wrdata file written with wr_singlescale and wr_vecnames: a header of vector names, then
    rows of numbers. Returns {name: [values]} for the wanted columns."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no table {path.name}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise SimulationError(f"table {path.name} has no rows")
    header = lines[0]
    missing = [name for name in columns if name not in header]
    if missing:
        raise SimulationError(f"table {path.name} lacks {', '.join(missing)}")
    table = {name: [] for name in columns}
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(header) or not all(NUMBER.fullmatch(value) for value in row):
            raise SimulationError(f"table {path.name} line {number} is garbled")
        for name in columns:
            value = float(row[header.index(name)])
            if not math.isfinite(value):
                raise SimulationError(f"table {path.name} line {number} has {value} for {name}")
            table[name].append(value)
    return table
