import argparse
import json
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from isoslice.ngspice import SimulationError, read_table, temperatures
from isoslice.study import tran
from isoslice.study.dc import Point
from isoslice.study.points import CORNERS, Sizes
from isoslice.study.sweep import DC_COLUMNS, run_dc, write_csv
from isoslice.study.tables import TableError, engineering, read_rows, rst_table
from isoslice.study.wells import SLICE_GDS, StudyError, header_wells, slice_mp_well

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "study" / "second"

RATIO = 20  # both stages, W(MH) = 6 um
FIRST = Sizes(RATIO, 10.0)  # the study's pick for a 1.2 V input
LENGTHS = (0.45, 1.0, 2.0, 5.0, 10.0)  # um, L(MN2)
TEMPS = (-40, 0, 27, 85, 125)
WORKERS = 3
LOAD = tran.capacitive(5e-15)
# With 1 ms holds at tt 27 C the output never reaches VDDH/2 before A turns (its periodic rise
# takes about 80 ms), so that fall has no t50. The pick takes the fall with the study's own 1 s holds.
HOLDS = {("tt", 27): (1e-3, 1.0), ("ss", 125): (1e-3,)}  # s
DELAY_POINTS = tuple(HOLDS)
PICK_HOLD = 1.0  # s
CHECKED = ((5.0, "tt", 27), (5.0, "tt", 125), (10.0, "tt", 27), (10.0, "tt", 125))  # glitch runs repeated
CHECK_TOLERANCE = 0.02  # of VDDH, move of the glitch figure with the step halved or at the tighter reltol
GLITCH_POINTS = (("tt", 27), ("tt", 125), ("ss", 125))
FALL_POINT = ("tt", 27)
LEAK_POINT = ("tt", 125)

GLITCH_SHARE = 0.05  # of VDDH, largest move of Y after the pulse
FALL_BAND = 0.10  # relative to the fastest periodic fall
LEAK_BAND = 0.10  # relative to the least leakage
SECOND_COLUMNS = DC_COLUMNS + ["stage", "input_high"]


class PickError(Exception):
    pass


def second_sizes(length):
    return Sizes(RATIO, length)


# POINTS AND BENCHES

def dc_points(lengths=LENGTHS, temps=TEMPS):
    first = [Point(corner, "va", "vddh", FIRST.l_mn, FIRST.r, True, tuple(temps)) for corner in CORNERS]
    second = [Point(corner, "va", "vddh", length, RATIO, True, tuple(temps), input_high="vddh")
              for corner in CORNERS for length in lengths]
    return first, second


def bench(wells, length, corner, temp):
    return tran.Bench("buf", corner, temp, FIRST, "va", "vddh", wells["header"][f"{RATIO:g}"], wells["mp_well"],
                      LOAD, second=second_sizes(length))


def tran_jobs(wells, lengths=LENGTHS):
    jobs = []
    for length in lengths:
        for corner, temp in DELAY_POINTS:
            target = bench(wells, length, corner, temp)
            for edge in ("rise", "fall"):
                jobs.append(("delay", target, (edge, "op")))
                jobs += [("delay", target, (edge, "periodic", hold)) for hold in HOLDS[(corner, temp)]]
        for corner, temp in GLITCH_POINTS:
            jobs.append(("glitch", bench(wells, length, corner, temp), ()))
            if (length, corner, temp) in CHECKED:
                jobs += [("glitch", bench(wells, length, corner, temp), (accuracy,))
                         for accuracy in (tran.HALF_STEP, tran.TIGHT)]
        corner, temp = LEAK_POINT
        for level in (0.0, CORNERS[corner].vddl):
            jobs.append(("leakage", bench(wells, length, corner, temp), (level,)))
    return jobs


def _job(job, out):
    kind, target, arguments = job
    if kind == "glitch":
        return tran.glitch(target, out, *arguments, moves=True)
    if kind == "leakage":
        return leakage(target, out, *arguments)
    return tran.delay(target, out, *arguments)


# LEAKAGE

def leakage_run(bench, folder, level, by_logic):
    log = tran.run_deck(folder, tran.op_deck(bench, level, by_logic, extra=("i(vdd)",)))
    if temperatures(log) != [float(bench.temp)]:
        raise SimulationError(f"operating point not solved at {bench.temp} C")
    table = read_table(Path(folder) / tran.TABLE, [*tran.vectors(bench), "i(vdd)"])
    if len(table["i(vdd)"]) != 1:
        raise SimulationError(f"operating point table has {len(table['i(vdd)'])} rows, not one")
    return {name: values[0] for name, values in table.items()}


def leakage(bench, out, level):
    """VDDH's current at the DC operating point with A at level, the junctions included."""
    run_name = f"leakage_a{level:g}".replace(".", "p")
    folder = Path(out) / bench.name / run_name
    row = bench.row("leakage") | {"run": f"{bench.name}/{run_name}", "a_v": level}
    try:
        # the same retry from hints by logic state as the transient benches' operating point
        state = leakage_run(bench, folder / "op", level, False)
        outside = tran.outside_rails(bench, {node: state[f"v({node})"] for node in bench.nodes})
        if outside:
            state = leakage_run(bench, folder / "op_by_logic", level, True)
            again = tran.outside_rails(bench, {node: state[f"v({node})"] for node in bench.nodes})
            if again:
                raise tran.TranError(f"operating point outside the rails: {outside}, and {again} by logic state")
        first_output = bench.stages[0][2]
        row |= {"leak_a": -state["i(vdd)"], "y1_v": state[f"v({first_output})"], "y_v": state["v(y)"],
                "status": "ok"}
    except (SimulationError, tran.TranError, OSError) as error:
        row["status"] = f"fail: {error}"
    return row


# PICK

def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def switching(length, first_rows, second_rows):
    """Reasons why stage 2 at this L(MN2) does not switch between stage 1's own low and high levels,
    at every resolved point of its DC rows."""
    levels = {(row["corner"], row["temp_c"]): row for row in first_rows}
    mine = [row for row in second_rows if row["l_mn"] == length]
    if not mine:
        raise PickError(f"no stage 2 DC rows for L(MN2) = {length:g} um")
    reasons = []
    for row in mine:
        place = f"{row['corner']} {row['temp_c']:g} C"
        if row.get("status") != "ok" or not isinstance(row.get("floor_resolved"), bool):
            raise PickError(f"stage 2 DC row at {place}, L(MN2) = {length:g} um, did not run: {row.get('status')}")
        if not row["floor_resolved"]:
            continue
        first = levels.get((row["corner"], row["temp_c"]))
        if first is None or first.get("status") != "ok" or not all(number(first.get(key))
                                                                   for key in ("high_v", "low_v")):
            raise PickError(f"no stage 1 levels at {place}")
        rising, falling = row.get("vtrip_rise_v"), row.get("vtrip_fall_v")
        if rising is None or rising >= first["high_v"]:
            reasons.append(f"no rising trip under stage 1's high level ({first['high_v']:.3g} V) at {place}")
        if falling is None or falling <= first["low_v"]:
            reasons.append(f"no falling trip above stage 1's low level ({first['low_v']:.3g} V) at {place}")
    return reasons


def glitch_moves(length, glitch_rows, points=GLITCH_POINTS):
    reasons = []
    for corner, temp in points:
        found = [row for row in glitch_rows if row["l_mn2"] == length and (row["corner"], row["temp_c"]) == (corner, temp)]
        if len(found) != 1:
            raise PickError(f"{len(found)} glitch rows for L(MN2) = {length:g} um at {corner} {temp:g} C, not one")
        row = found[0]
        if row.get("status") != "ok" or not number(row.get("y_move_v")) or not number(row.get("vddh_v")):
            raise PickError(f"glitch at {corner} {temp:g} C, L(MN2) = {length:g} um, has no move: {row.get('status')}")
        if row["y_move_v"] > GLITCH_SHARE * row["vddh_v"]:
            reasons.append(f"Y moves {row['y_move_v']:.3g} V after the glitch at {corner} {temp:g} C")
    return reasons


def fall_time(length, fall_rows):
    found = [row for row in fall_rows if row["l_mn2"] == length]
    if len(found) != 1:
        raise PickError(f"{len(found)} periodic fall rows for L(MN2) = {length:g} um, not one")
    row = found[0]
    if row.get("status") != "ok":
        raise PickError(f"periodic fall for L(MN2) = {length:g} um did not run: {row.get('status')}")
    value = row.get("t50_s")
    if value == tran.NOT_REACHED:
        return math.inf  # slower than its run, so never within the band
    if not number(value) or value <= 0:
        raise PickError(f"periodic fall for L(MN2) = {length:g} um has no t50 ({value!r})")
    return value


def worst_leakage(length, leakage_rows):
    found = [row for row in leakage_rows if row["l_mn2"] == length]
    states = {row.get("a_v") for row in found}
    if len(found) != 2 or len(states) != 2:
        raise PickError(f"L(MN2) = {length:g} um needs one leakage row per input state, has {len(found)}")
    for row in found:
        if row.get("status") != "ok" or not number(row.get("leak_a")):
            raise PickError(f"leakage for L(MN2) = {length:g} um with A at {row.get('a_v')} V did not run: "
                            f"{row.get('status')}")
    return max(row["leak_a"] for row in found)


def within(values, band):
    best = min(values.values())
    if not math.isfinite(best):
        raise PickError("no candidate has a finite figure")
    return [key for key, value in values.items() if value <= (1 + band) * best]


def pick(lengths, first_rows, second_rows, glitch_rows, fall_rows, leakage_rows):
    """L(MN2) in the order of the rule, with every step's kept lengths and each dropped length's
    reasons. A figure that a length still in play needs and lacks stops the pick."""
    if not lengths:
        raise PickError("no candidates")
    steps, kept = [], sorted(lengths)

    dropped = {length: switching(length, first_rows, second_rows) for length in kept}
    kept = [length for length in kept if not dropped[length]]
    steps.append(("switches between stage 1's levels", kept, {k: v for k, v in dropped.items() if v}))
    if not kept:
        raise PickError("no candidate switches between stage 1's levels at every resolved point")

    dropped = {length: glitch_moves(length, glitch_rows) for length in kept}
    kept = [length for length in kept if not dropped[length]]
    steps.append(("output holds after the glitch", kept, {k: v for k, v in dropped.items() if v}))
    if not kept:
        raise PickError("every candidate moves more than the limit after the glitch")

    falls = {length: fall_time(length, fall_rows) for length in kept}
    kept = within(falls, FALL_BAND)
    steps.append(("periodic fall t50", kept, {k: [f"t50 {v:.4g} s"] for k, v in falls.items() if k not in kept}))

    leaks = {length: worst_leakage(length, leakage_rows) for length in kept}
    kept = within(leaks, LEAK_BAND)
    steps.append(("leakage at 125 C", kept, {k: [f"{v:.4g} A"] for k, v in leaks.items() if k not in kept}))

    chosen = min(kept)
    steps.append(("shortest L(MN2)", [chosen], {}))
    return chosen, steps


# REPORT

def figure(value, unit):
    if isinstance(value, str):
        return value
    return engineering(value, unit)


def volts(value, resolved=True):
    if not resolved:
        return "n.r."
    return "none" if value is None else f"{value * 1e3:.1f} mV" if abs(value) < 1 else f"{value:.3f} V"


def trip_table(length, first_rows, second_rows):
    levels = {(row["corner"], row["temp_c"]): row for row in first_rows}
    lines = []
    for row in sorted((row for row in second_rows if row["l_mn"] == length),
                      key=lambda row: (list(CORNERS).index(row["corner"]), row["temp_c"])):
        shown = row["status"] == "ok" and row["floor_resolved"]
        first = levels.get((row["corner"], row["temp_c"]), {})
        lines.append([row["corner"], f"{row['temp_c']:g}", f"{row['vddh_v']:g}", volts(row["vtrip_rise_v"], shown),
                      volts(row["vtrip_fall_v"], shown), volts(row["hysteresis_v"], shown), volts(row["high_v"], shown),
                      figure(row["low_v"], "V") if shown else "n.r.", f"{row['floor_ratio']:.3g}",
                      volts(first.get("high_v"), shown and first.get("status") == "ok")])
    return rst_table(["corner", "C", "VDDH", "rising", "falling", "hysteresis", "high", "low", "floor ratio",
                      "Y1 high"], lines)


def switching_table(lengths, first_rows, second_rows, steps):
    dropped = steps[0][2]
    lines = []
    for length in lengths:
        mine = [row for row in second_rows if row["l_mn"] == length and row["status"] == "ok"
                and row["floor_resolved"]]
        rising = [row["vtrip_rise_v"] for row in mine if row["vtrip_rise_v"] is not None]
        falling = [row["vtrip_fall_v"] for row in mine if row["vtrip_fall_v"] is not None]
        lost = len([row for row in mine if row["vtrip_fall_v"] is None])
        lines.append([f"{length:g}", volts(min(rising, default=None)), volts(max(rising, default=None)),
                      volts(min(falling, default=None)), str(lost),
                      "kept" if length not in dropped else f"dropped, {len(dropped[length])} reasons"])
    return rst_table(["L(MN2) um", "rising min", "rising max", "falling min", "no falling trip", "rule (a)"], lines)


def delay_table(lengths, tran_rows):
    lines = []
    for length in lengths:
        for corner, temp in DELAY_POINTS:
            for start, hold in [("op", None)] + [("periodic", hold) for hold in HOLDS[(corner, temp)]]:
                cells = [f"{length:g}", f"{corner} {temp}", held(hold)]
                for edge in ("rise", "fall"):
                    row = find(tran_rows, "delay", length, corner, temp, edge=edge, start=start, hold_s=hold)
                    cells.append(f"{figure(row.get('t50_s'), 's')} / {figure(row.get('t90_s'), 's')}"
                                 if row and row["status"] == "ok" else "failed")
                lines.append(cells)
    return rst_table(["L(MN2) um", "corner", "start", "rise t50 / t90", "fall t50 / t90"], lines)


def held(hold):
    if hold is None:
        return "operating point"
    return f"{hold * 1e3:g} ms holds" if hold < 1 else f"{hold:g} s holds"


def glitch_table(lengths, tran_rows):
    lines = []
    for length in lengths:
        for corner, temp in GLITCH_POINTS:
            row = find(tran_rows, "glitch", length, corner, temp)
            if not row or row["status"] != "ok":
                lines.append([f"{length:g}", f"{corner} {temp}", "failed", "", "", ""])
                continue
            lines.append([f"{length:g}", f"{corner} {temp}", volts(row["y_before_v"]), volts(row["y_move_v"]),
                          volts(row["y_min_v"]), volts(row["y_1ms_v"])])
    return rst_table(["L(MN2) um", "corner", "Y before", "largest move", "Y least", "Y 1 ms after"], lines)


def leakage_table(lengths, leakage_rows):
    lines = []
    for length in lengths:
        cells = [f"{length:g}"]
        for row in sorted((row for row in leakage_rows if row["l_mn2"] == length), key=lambda row: row["a_v"]):
            cells.append(figure(row.get("leak_a"), "A") if row["status"] == "ok" else "failed")
        lines.append(cells)
    return rst_table(["L(MN2) um", "A low", "A high"], lines)


def steps_table(steps):
    lines = []
    for name, kept, dropped in steps:
        lines.append([name, ", ".join(f"{length:g}" for length in kept),
                      "; ".join(f"{length:g}: {reasons[0]}" + (f" (+{len(reasons) - 1})" if len(reasons) > 1 else "")
                                for length, reasons in dropped.items()) or "-"])
    return rst_table(["step", "kept", "dropped, first reason"], lines)


def find(rows, kind, length, corner, temp, **match):
    found = [row for row in rows if row.get("kind") == kind and row.get("l_mn2") == length
             and row.get("corner") == corner and row.get("temp_c") == temp
             and all(row.get(key) == value for key, value in match.items())]
    return found[0] if len(found) == 1 else None


def tables(chosen, steps, first_rows, second_rows, tran_rows, leakage_rows, lengths=LENGTHS):
    parts = [("Rule", steps_table(steps)),
             (f"Stage 2 transfer at L(MN2) = {chosen:g} um", trip_table(chosen, first_rows, second_rows)),
             ("Stage 2 switching, every candidate", switching_table(lengths, first_rows, second_rows, steps)),
             ("Buffer delay into 5 fF", delay_table(lengths, tran_rows)),
             ("20 ns low pulse on A", glitch_table(lengths, tran_rows)),
             ("Buffer leakage at tt 125 C", leakage_table(lengths, leakage_rows))]
    parts += [(f"Stage 2 transfer at L(MN2) = {length:g} um", trip_table(length, first_rows, second_rows))
              for length in lengths if length != chosen]
    return "\n\n".join(f"{title}\n\n{table}" for title, table in parts) + "\n"


# RUN

def dc_rows(first, second, out, wells, workers):
    rows = run_dc(first + second, out / "dc", wells, workers)
    tagged = []
    for row in rows:
        stage = "2" if row["run"].endswith("_in_vddh") else "1"
        tagged.append(row | {"stage": stage, "input_high": "vddh" if stage == "2" else "vddl"})
    write_csv(tagged, out / "dc.csv", SECOND_COLUMNS)
    rows = read_rows(out / "dc.csv", SECOND_COLUMNS)
    return [row for row in rows if row["stage"] == 1], [row for row in rows if row["stage"] == 2]


def study_wells(out):
    """The header well for r = 20 drawn and measured as the study does, and MP's well of the built
    slice, kept under out so the study's own well files stay as they are."""
    wells = {"header": header_wells([RATIO], out / "wells"), "mp_well": slice_mp_well(SLICE_GDS)}
    (out / "wells.json").write_text(json.dumps(wells, indent=1) + "\n")
    return wells


def normal(row):
    """A row at the benches' own step and reltol; the leakage rows carry neither."""
    return (row.get("step_scale", tran.NORMAL.step) == tran.NORMAL.step
            and row.get("reltol", tran.NORMAL.reltol) == tran.NORMAL.reltol)


def check_rows(tran_rows):
    """Each repeated glitch run against the normal one: the move of Y's largest move in volts, and
    whether it stays within CHECK_TOLERANCE of VDDH."""
    rows = []
    for length, corner, temp in CHECKED:
        runs = [row for row in tran_rows if row.get("kind") == "glitch" and row.get("l_mn2") == length
                and (row.get("corner"), row.get("temp_c")) == (corner, temp)]
        base = [row for row in runs if normal(row)]
        for row in runs:
            if normal(row):
                continue
            result = {"l_mn2": length, "corner": corner, "temp_c": temp, "step_scale": row.get("step_scale"),
                      "reltol": row.get("reltol")}
            if len(base) != 1 or base[0]["status"] != "ok" or row["status"] != "ok":
                rows.append(result | {"check": "fail: a run is missing or failed"})
                continue
            change = row["y_move_v"] - base[0]["y_move_v"]
            limit = CHECK_TOLERANCE * row["vddh_v"]
            rows.append(result | {"y_move_v": row["y_move_v"], "normal_v": base[0]["y_move_v"], "change_v": change,
                                  "check": "ok" if abs(change) <= limit else f"moved {change:+.3g} V"})
        if len(runs) != 3:
            rows.append({"l_mn2": length, "corner": corner, "temp_c": temp,
                         "check": f"fail: {len(runs)} glitch runs, not 3"})
    return rows


def check_table(rows):
    lines = []
    for row in rows:
        what = (f"step x{row['step_scale']:g}" if row.get("step_scale", 1) != 1 else f"reltol {row.get('reltol', 0):g}")
        lines.append([f"{row['l_mn2']:g}", f"{row['corner']} {row['temp_c']}", what,
                      volts(row.get("normal_v")), volts(row.get("y_move_v")), row["check"]])
    return rst_table(["L(MN2) um", "corner", "run", "largest move", "repeated", "check"], lines)


def decide(out, first_rows, second_rows, tran_rows):
    checks = check_rows(tran_rows)
    tran_rows = [row for row in tran_rows if normal(row)]
    leakage_rows = [row for row in tran_rows if row.get("kind") == "leakage"]
    glitch_rows = [row for row in tran_rows if row.get("kind") == "glitch"]
    fall_rows = [row for row in tran_rows if row.get("kind") == "delay" and row.get("edge") == "fall"
                 and row.get("start") == "periodic" and row.get("hold_s") == PICK_HOLD
                 and (row["corner"], row["temp_c"]) == FALL_POINT]
    chosen, steps = pick(LENGTHS, first_rows, second_rows, glitch_rows, fall_rows, leakage_rows)
    text = tables(chosen, steps, first_rows, second_rows, tran_rows, leakage_rows)
    text += f"\nGlitch runs repeated\n\n{check_table(checks)}\n"
    (out / "tables.rst").write_text(text)
    (out / "pick.json").write_text(json.dumps({"l_mn2_um": chosen, "steps": [
        {"step": name, "kept": kept, "dropped": {f"{length:g}": reasons for length, reasons in dropped.items()}}
        for name, kept, dropped in steps]}, indent=1) + "\n")
    return chosen, steps, text, [row for row in checks if row["check"] != "ok"]


def main(argv):
    parser = argparse.ArgumentParser(prog="python -m isoslice.study.second")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--report", action="store_true", help="pick and write the tables from the last run's files")
    args = parser.parse_args(argv[1:])
    started = time.monotonic()
    out = OUT
    try:
        out.mkdir(parents=True, exist_ok=True)
        if args.report:
            rows = read_rows(out / "dc.csv", SECOND_COLUMNS)
            first_rows = [row for row in rows if row["stage"] == 1]
            second_rows = [row for row in rows if row["stage"] == 2]
            tran_rows = json.loads((out / "tran.json").read_text())
        else:
            wells = study_wells(out)
            first, second = dc_points()
            first_rows, second_rows = dc_rows(first, second, out, wells, args.workers)
            print(f"second: {len(first_rows) + len(second_rows)} DC rows, {time.monotonic() - started:.0f} s")
            jobs = tran_jobs(wells)
            with ProcessPoolExecutor(max_workers=min(args.workers, len(jobs))) as pool:
                tran_rows = list(pool.map(_job, jobs, [out / "tran"] * len(jobs), chunksize=1))
            (out / "tran.json").write_text(json.dumps(tran_rows, indent=1, default=str) + "\n")
        failed = [row["run"] for row in tran_rows if row["status"] != "ok"]
        for run_name in failed:
            print(f"second: failed {run_name}")
        chosen, steps, text, disagree = decide(out, first_rows, second_rows, tran_rows)
    except (StudyError, TableError, PickError, KeyError, OSError) as error:
        print(f"second: {error}", file=sys.stderr)
        return 1
    print(text)
    for row in disagree:
        print(f"second: repeated glitch run at L(MN2) = {row['l_mn2']:g} um, {row['corner']} {row['temp_c']} C: "
              f"{row['check']}")
    print(f"second: L(MN2) = {chosen:g} um, {time.monotonic() - started:.0f} s with {args.workers} workers")
    return 1 if failed or disagree else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
