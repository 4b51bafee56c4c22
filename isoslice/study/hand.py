import argparse
import importlib.util
import json
import math
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from isoslice.ngspice import NO_FALLBACK, read_table, run
from isoslice.spice import OPTIONS
from isoslice.study import dc, netlist
from isoslice.study.points import CORNERS, L_MH, Sizes

ROOT = Path(__file__).resolve().parents[2]
BOLTZMANN_OVER_CHARGE = 8.617333262e-5  # V/K
ZERO_CELSIUS = 273.15

# FIT AND TRIP
TRIP_CORNER, TRIP_TEMP = "tt", 27
TRIP_RATIOS = (5, 10, 20, 50)
TRIP_L_MN = 2.0
IV_STEP = 0.005  # V of Vgs
FIT_WINDOW = (0.0, 0.3)  # V of Vgs, holds MH at 0 V and MN at the trip
REFERENCE_CURRENT = 100e-9  # A, times W/L, for the constant-current threshold
MIN_FIT_POINTS = 10
FIT_RESIDUAL_LIMIT = 0.2  # worst |ln Id - fit| in the window
TRIP_TOLERANCE = 0.012  # V, under half of m vT ln 2 (25 mV at 27 C)

# LEAKAGE
LEAK_CORNER, LEAK_TEMP = "tt", 125
LEAK_FACTOR = 1.25

# RISE
RISE_CORNER, RISE_TEMP = "tt", 125
STAGE = Sizes(20, 10.0)  # ls_dls_inv_1 as drawn
LOAD = 5e-15  # F
PHASE_BOUNDARY = 1.0  # V on Y between the MP-limited and the header-limited phase
Y_STEP = 0.05
VA_STEP = 0.005
AC_FREQUENCY = 1e6
RISE_FACTOR = 1.5
REVIEW_BENCH = ROOT / "benches" / "review" / "run_cases.py"
REVIEW_RUN = "c3_tt_125_bare"

# Stand-ins until the drawn well sizes are passed with --wells
STAND_IN_HEADER_WELL = {"length_um": 9.84, "width_um": 8.08, "island_area_um2": 33.8,
                        "island_perimeter_um": 23.52, "buried_area_um2": 61.32, "buried_perimeter_um": 31.52}
STAND_IN_MP_WELL = {"length_um": 3.48, "width_um": 2.46, "area_um2": 8.56, "perimeter_um": 11.88}

# LISTED MISSES
LISTED_MISSES = {
    "trip_equation2": "equation (2) takes one slope factor m for MH and MN, but their fitted n differ "
                      "by 5% (1.46 and 1.39 at tt 27 C); carried from the thresholds down to the operating "
                      "currents, that puts the prediction 26 to 30 mV low, about a factor of 2 in r",
}


class HandError(Exception):
    pass


def thermal_voltage(temp):
    return BOLTZMANN_OVER_CHARGE * (temp + ZERO_CELSIUS)


def control(temp, analysis, table, vectors):
    return [".control", NO_FALLBACK, "set wr_singlescale", "set wr_vecnames", f"option temp={temp}",
            analysis, f"wrdata {table} {' '.join(vectors)}", ".endc"]


def deck(title, corner, body, temp, analysis, table, vectors):
    lines = [title, OPTIONS, *netlist.models(corner), *body, *control(temp, analysis, table, vectors), ".end"]
    return "\n".join(lines) + "\n"


def finite(*values):
    return all(isinstance(value, (int, float)) and math.isfinite(value) for value in values)


# SUBTHRESHOLD FIT

@dataclass(frozen=True)
class Fit:
    width: float  # um
    length: float  # um
    vds: float
    temp: float
    n: float
    vth: float  # V, where the fitted law reaches REFERENCE_CURRENT * W/L
    slope: float  # 1/V, d ln Id / d Vgs
    intercept: float  # ln A at Vgs = 0
    points: int
    rms_residual: float  # ln Id
    worst_residual: float  # ln Id


def fit_subthreshold(vgs, ids, width, length, vds, temp, window=FIT_WINDOW):
    """Least-squares line through ln Id over the Vgs window, on points above ten times the PSP
    floor current. n = 1 / (slope vT), and the threshold is read on the fitted line at
    REFERENCE_CURRENT * W/L, so it is the Vth0 of the letter's subthreshold law."""
    if len(vgs) != len(ids) or len(vgs) < 2:
        raise HandError(f"an I-V sweep needs two or more points, got {len(vgs)} and {len(ids)}")
    if not finite(*vgs, *ids, width, length, vds, temp) or width <= 0 or length <= 0 or vds <= 0:
        raise HandError("I-V sweep or device holds a value that is not a number")
    if not all(b > a for a, b in zip(vgs, vgs[1:])):
        raise HandError("I-V sweep is not rising in Vgs")
    low, high = window
    inside = [(v, i) for v, i in zip(vgs, ids) if low - 1e-9 <= v <= high + 1e-9]
    if any(i <= 0 for _, i in inside):
        raise HandError("drain current is not positive inside the fit window")
    floor = dc.RESOLVED_RATIO * dc.FLOOR_CONDUCTANCE * vds
    points = [(v, math.log(i)) for v, i in inside if i >= floor]
    if len(points) < MIN_FIT_POINTS:
        raise HandError(f"{len(points)} resolved points in the {low:g} to {high:g} V window, "
                        f"fewer than {MIN_FIT_POINTS}")

    count = len(points)
    mean_v = sum(v for v, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((v - mean_v) ** 2 for v, _ in points)
    slope = sum((v - mean_v) * (y - mean_y) for v, y in points) / spread
    intercept = mean_y - slope * mean_v
    if slope <= 0:
        raise HandError("drain current does not rise with Vgs in the fit window")

    residuals = [y - intercept - slope * v for v, y in points]
    worst = max(abs(r) for r in residuals)
    if worst > FIT_RESIDUAL_LIMIT:
        raise HandError(f"worst fit residual {worst:.3g} exceeds {FIT_RESIDUAL_LIMIT:g}, "
                        "the window is not in weak inversion")
    vth = (math.log(REFERENCE_CURRENT * width / length) - intercept) / slope
    return Fit(width, length, vds, temp, 1 / (slope * thermal_voltage(temp)), vth, slope, intercept,
               count, math.sqrt(sum(r * r for r in residuals) / count), worst)


def iv_deck(corner, temp, width, length):
    vddh = CORNERS[corner].vddh
    body = ["* body on source, as MH in its isolated PWell and MN on VSS",
            f"Vd d 0 {vddh / 2:g}", "Vg g 0 0",
            f"XD d g 0 0 sg13_hv_nmos w={width:g}u l={length:g}u ng=1"]
    return deck("* sg13_hv_nmos drain current against Vgs at Vds = VDDH/2", corner, body, temp,
                f"dc Vg 0 {vddh / 2:g} {IV_STEP:g}", "iv.txt", ["i(vd)"])


def read_iv(path):
    table = read_table(path, ["v-sweep", "i(vd)"])
    return table["v-sweep"], [-current for current in table["i(vd)"]]


def device_fit(out, corner, temp, width, length):
    folder = Path(out) / f"iv_{corner}_{temp}_w{width:g}_l{length:g}".replace(".", "p")
    run(folder, iv_deck(corner, temp, width, length))
    vgs, ids = read_iv(folder / "iv.txt")
    return fit_subthreshold(vgs, ids, width, length, CORNERS[corner].vddh / 2, temp)


# EQUATION (2)

def predict_trip(header, pulldown, r, l_mn, l_mh=L_MH):
    """Rising V_TRIP where MH at Vgs = 0 and MN at Vgs = V_TRIP carry the same current, both at
    Vds = VDDH/2. The letter's I0 is proportional to W/L, so with thresholds taken at the same
    current per square the lengths join r: V_TRIP = Vth(MN) - Vth(MH) + m vT ln(r L(MN)/L(MH)).
    equation2_v uses one m, the mean of the two fitted n, as the letter does. own_slopes_v solves
    the same balance with each device's own n."""
    if (header.temp, header.vds) != (pulldown.temp, pulldown.vds):
        raise HandError("MH and MN fits come from different temperatures or drain voltages")
    if not finite(r, l_mn, l_mh) or r <= 0 or l_mn <= 0 or l_mh <= 0:
        raise HandError(f"bad sizes r={r!r}, L(MN)={l_mn!r}, L(MH)={l_mh!r}")
    vt = thermal_voltage(header.temp)
    sizing = math.log(r * l_mn / l_mh)
    slope_factor = (header.n + pulldown.n) / 2
    equation2 = pulldown.vth - header.vth + slope_factor * vt * sizing
    own = pulldown.vth + pulldown.n * vt * (sizing - header.vth / (header.n * vt))
    return {"r": r, "l_mn_um": l_mn, "m": slope_factor, "sizing_term": sizing,
            "threshold_difference_v": pulldown.vth - header.vth,
            "equation2_v": equation2, "own_slopes_v": own}


def compare_trip(predicted, simulated, tolerance=TRIP_TOLERANCE):
    if not finite(predicted, simulated):
        raise HandError(f"V_TRIP comparison needs two numbers, got {predicted!r} and {simulated!r}")
    difference = predicted - simulated
    return {"predicted_v": predicted, "simulated_v": simulated, "difference_v": difference,
            "pass": abs(difference) <= tolerance}


def worst(comparisons, key):
    """The comparison with the largest |key|; ties keep the first."""
    if not comparisons:
        raise HandError("no comparisons to rank")
    return max(comparisons, key=lambda comparison: abs(comparison[key]))


def simulated_trips(out, r, l_mn, header_well, mp_well):
    point = dc.Point(TRIP_CORNER, "va", "vddh", l_mn, r, False, (TRIP_TEMP,))
    row = dc.simulate(point, Path(out), header_well, mp_well)[0]
    if row["status"] != "ok":
        raise HandError(f"{point.name}: {row['status']}")
    if row["vtrip_rise_v"] is None or row["vtrip_fall_v"] is None:
        raise HandError(f"{point.name} does not switch both ways")
    return row["vtrip_rise_v"], row["vtrip_fall_v"]


def trip_check(out, header_well, mp_well, ratios=TRIP_RATIOS, l_mn=TRIP_L_MN):
    out = Path(out)
    vddh = CORNERS[TRIP_CORNER].vddh
    pulldown = device_fit(out, TRIP_CORNER, TRIP_TEMP, STAGE.w_mn, l_mn)
    fits, rows = {"mn": asdict(pulldown)}, []
    for r in ratios:
        sizes = Sizes(r, l_mn)
        header = device_fit(out, TRIP_CORNER, TRIP_TEMP, sizes.w_mh, sizes.l_mh)
        fits[f"mh_r{r:g}"] = asdict(header)
        rising, falling = simulated_trips(out, r, l_mn, header_well, mp_well)
        prediction = predict_trip(header, pulldown, r, l_mn, sizes.l_mh)
        halved = predict_trip(header, pulldown, r / 2, l_mn, sizes.l_mh)
        row = prediction | {"simulated_rise_v": rising, "simulated_fall_v": falling, "controls": {}}
        for form in ("equation2", "own_slopes"):
            row[form] = compare_trip(prediction[f"{form}_v"], rising)

            # r halved in the prediction, and the falling trip in place of the rising one, must both miss
            row["controls"][f"{form}_r_halved"] = compare_trip(halved[f"{form}_v"], rising)
            row["controls"][f"{form}_falling"] = compare_trip(prediction[f"{form}_v"], falling)
        rows.append(row)

    controls_missed = all(not control["pass"] for row in rows for control in row["controls"].values())
    result = {"corner": TRIP_CORNER, "temp_c": TRIP_TEMP, "vddh_v": vddh, "tolerance_v": TRIP_TOLERANCE,
              "method": {
                  "iv": f"Id against Vgs at Vds = {vddh / 2:g} V, body on source, step {IV_STEP:g} V",
                  "fit": f"least squares of ln Id over Vgs {FIT_WINDOW[0]:g} to {FIT_WINDOW[1]:g} V, on points "
                         f"above {dc.RESOLVED_RATIO} x the PSP floor; Vth on the fitted line at "
                         f"{REFERENCE_CURRENT:g} A x W/L",
                  "equation2": "V_TRIP = Vth(MN) - Vth(MH) + m vT ln(r L(MN)/L(MH)), m the mean fitted n",
                  "own_slopes": "the same balance with each device's own fitted n",
                  "simulated": "rising trip of dc.simulate, header body on VA, MP body on VDDH, no junctions"},
              "fits": fits, "points": rows, "controls_missed": controls_missed}
    for form in ("equation2", "own_slopes"):
        result[f"{form}_worst"] = worst([row[form] for row in rows], "difference_v")
        result[f"{form}_status"] = "pass" if all(row[form]["pass"] for row in rows) else "miss"
    if not controls_missed:
        result["own_slopes_status"] = result["equation2_status"] = "fail: a control passed the comparison"
    return result


# LEAKAGE SUM

def compare_ratio(estimate, reference, factor):
    """estimate / reference, which must lie within [1/factor, factor]."""
    if not finite(estimate, reference) or estimate <= 0 or reference <= 0:
        raise HandError(f"ratio needs two positive numbers, got {estimate!r} and {reference!r}")
    ratio = estimate / reference
    return {"ratio": ratio, "factor": factor, "pass": 1 / factor <= ratio <= factor}


def parts_deck(corner, temp, y, va, header_well, mp_well, junctions):
    """Each leaking part on its own sources at the stage's node voltages, sharing no node."""
    vddh = CORNERS[corner].vddh
    body = [f"Vmn mnd 0 {y:.9g}", f"XMN mnd 0 0 0 sg13_hv_nmos w={STAGE.w_mn:g}u l={STAGE.l_mn:g}u ng=1"]
    vectors = ["i(vmn)"]
    if junctions:
        body += [f"Visoa isoa 0 {va:.9g}", f"Visoh isoh 0 {vddh:g}", f"Vnw nw 0 {vddh:g}",
                 netlist.isolbox("ISO", "isoa", "isoh", "0", header_well),
                 netlist.nwell_diode("NW", "nw", "0", mp_well)]
        vectors += ["i(visoa)", "i(visoh)", "i(vnw)"]
    return deck("* Leaking parts of the DLS stage, one at a time", corner, body, temp, "op", "parts.txt", vectors)


def leakage_parts(out, corner, temp, y, va, header_well, mp_well, junctions):
    folder = Path(out) / f"leak_parts_{corner}_{temp}_{'well' if junctions else 'bare'}"
    run(folder, parts_deck(corner, temp, y, va, header_well, mp_well, junctions))
    vectors = ["i(vmn)", "i(visoa)", "i(visoh)", "i(vnw)"] if junctions else ["i(vmn)"]
    table = read_table(folder / "parts.txt", vectors)
    if any(len(values) != 1 for values in table.values()):
        raise HandError("the parts' operating point table has more than one row")
    parts = {"mn_a": -table["i(vmn)"][0]}
    if junctions:
        # The isolbox is fed from VDDH and from VA, and every ampere it draws ends on VSS.
        parts["isolbox_a"] = -(table["i(visoa)"][0] + table["i(visoh)"][0])
        parts["ddnwpsub_a"] = -table["i(vnw)"][0]
    return parts


def leakage_case(row, parts):
    """The stage's A-low VDDH leakage against the sum of its parts; a figure under the PSP
    floor is a miss whatever the ratio."""
    total = sum(parts.values())
    case = {"run": row["run"], "y_v": row["high_v"], "va_v": row["va_low_state_v"],
            "stage_a": row["leak_a_low_a"], "resolved": row["leak_a_low_resolved"],
            "parts": parts, "sum_a": total} | compare_ratio(row["leak_a_low_a"], total, LEAK_FACTOR)
    if not case["resolved"]:
        case["pass"] = False
    return case


def leakage_check(out, header_well, mp_well):
    cases = {}
    for junctions in (False, True):
        point = dc.Point(LEAK_CORNER, "va", "vddh", STAGE.l_mn, STAGE.r, junctions, (LEAK_TEMP,))
        row = dc.simulate(point, Path(out), header_well, mp_well)[0]
        if row["status"] != "ok":
            raise HandError(f"{point.name}: {row['status']}")
        parts = leakage_parts(out, LEAK_CORNER, LEAK_TEMP, row["high_v"], row["va_low_state_v"],
                              header_well, mp_well, junctions)
        cases["well" if junctions else "bare"] = leakage_case(row, parts)
    return {"corner": LEAK_CORNER, "temp_c": LEAK_TEMP, "r": STAGE.r, "l_mn_um": STAGE.l_mn, "input": "A low",
            "factor": LEAK_FACTOR, "cases": cases,
            "method": "VDDH leakage of dc.simulate with A low against MN alone at Vgs = 0 and Vds = Y, plus "
                      "the isolbox alone at (VA, VDDH, VSS) and ddnwpsub alone at (VDDH, VSS) when the "
                      "junctions are in; stage over sum within the factor",
            "status": "pass" if all(case["pass"] for case in cases.values()) else "miss"}


# TWO-PHASE RISE

def grid(stop, step):
    return [round(k * step, 6) for k in range(round(stop / step) + 1)]


def forced_deck(corner, temp, sizes):
    vddh = CORNERS[corner].vddh
    body = [*netlist.stage_subckt("va", "vddh"),
            "* every node held by a source, so each device sees only its terminal voltages",
            f"Vh vh 0 {vddh:g}", "Va a 0 0", "Vva va 0 0", "Vy y 0 0",
            netlist.stage_instance("S", ("a", "y", "va", "vh", "0"), sizes, "va", "vddh")]
    return deck("* DLS stage currents with Y and VA forced, A low", corner, body, temp,
                f"dc Vva 0 {vddh:g} {VA_STEP:g} Vy 0 {vddh / 2:g} {Y_STEP:g}", "forced.txt",
                ["i(vva)", "i(vy)", "v(y)"])


def forced_table(path, vddh):
    """{Y: (VA list, current into VA, current into Y)} from the nested sweep."""
    table = read_table(path, ["v-sweep", "i(vva)", "i(vy)", "v(y)"])
    vas, ys = grid(vddh, VA_STEP), grid(vddh / 2, Y_STEP)
    if len(table["v-sweep"]) != len(vas) * len(ys):
        raise HandError(f"forced sweep has {len(table['v-sweep'])} rows, not {len(vas) * len(ys)}")
    blocks = {}
    for k, y in enumerate(ys):
        rows = slice(k * len(vas), (k + 1) * len(vas))
        sweep = table["v-sweep"][rows]
        if any(abs(a - b) > VA_STEP / 10 for a, b in zip(sweep, vas)) or \
                any(abs(value - y) > Y_STEP / 10 for value in table["v(y)"][rows]):
            raise HandError(f"forced sweep block {k} is not VA 0 to {vddh:g} V at Y = {y:g} V")
        blocks[y] = (sweep, table["i(vva)"][rows], table["i(vy)"][rows])
    return blocks


def balance(vas, into_va, into_y):
    """VA where the header's current into VA equals MP's current out of it (the first fall of
    the net current through zero), and the current into Y there."""
    if not (len(vas) == len(into_va) == len(into_y)) or len(vas) < 2:
        raise HandError("balance needs equal sweeps of two or more points")
    for k in range(len(vas) - 1):
        before, after = into_va[k], into_va[k + 1]
        if before > 0 >= after:
            share = before / (before - after)
            return vas[k] + share * (vas[k + 1] - vas[k]), into_y[k] + share * (into_y[k + 1] - into_y[k])
    raise HandError("the net current into VA never falls through zero")


def capacitance_deck(corner, temp, sizes, biases):
    """One stage copy a bias point, each with its own Y and VA sources. VA's AC amplitude is 0
    when VA holds and 1 when it follows Y, and the two sources' currents are summed, so the
    capacitance between Y and VA, whose charge stays on the pair, drops out."""
    vddh = CORNERS[corner].vddh
    body = [*netlist.stage_subckt("va", "vddh"), f"Vh vh 0 {vddh:g}", "Va a 0 0"]
    lets = []
    for k, (y, va, follows) in enumerate(biases):
        body += [f"Vy{k} y{k} 0 dc {y:.9g} ac 1", f"Vv{k} v{k} 0 dc {va:.9g} ac {int(follows)}",
                 netlist.stage_instance(f"S{k}", ("a", f"y{k}", f"v{k}", "vh", "0"), sizes, "va", "vddh"),
                 f"C{k} y{k} 0 {LOAD:g}"]
        lets.append(f"let c{k} = -imag(i(vy{k}) + i(vv{k})) / (2 * pi * {AC_FREQUENCY:g})")
    return deck("* DLS stage node capacitance, AC at each bias point", corner, body, temp,
                f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}\n" + "\n".join(lets), "caps.txt",
                [f"c{k}" for k in range(len(biases))])


def integrate(ys, capacitances, currents):
    """Sum of C dV / I over the points, trapezoidal in C/I."""
    if not (len(ys) == len(capacitances) == len(currents)) or len(ys) < 2:
        raise HandError("C dV / I needs equal lists of two or more points")
    if not finite(*ys, *capacitances, *currents):
        raise HandError("C dV / I holds a value that is not a number")
    if any(current <= 0 for current in currents) or any(c <= 0 for c in capacitances):
        raise HandError("C dV / I needs positive capacitance and charging current at every point")
    if not all(b > a for a, b in zip(ys, ys[1:])):
        raise HandError("C dV / I needs rising voltages")
    ratios = [c / i for c, i in zip(capacitances, currents)]
    return sum((ys[k + 1] - ys[k]) * (ratios[k] + ratios[k + 1]) / 2 for k in range(len(ys) - 1))


def rise_estimate(out, corner=RISE_CORNER, temp=RISE_TEMP, sizes=STAGE):
    """t50 of Y after A falls, from Y = 0, as C dV / I in two phases.
    (a) Y from 0 V to PHASE_BOUNDARY: MP, its body on VDDH, passes the header's current only
    with VA well above its gate, so VA holds near the balance point and the header works at
    Vgs = Y - VA, far below 0. The current is taken at that balance, the capacitance is Y's own.
    (b) Y from PHASE_BOUNDARY to VDDH/2: VA follows Y and the header works at Vgs = 0,
    charging Y and VA together.
    The one-phase estimate uses (b) from Y = 0."""
    out = Path(out)
    vddh = CORNERS[corner].vddh
    folder = out / f"rise_forced_{corner}_{temp}_{sizes.tag}"
    run(folder, forced_deck(corner, temp, sizes))
    blocks = forced_table(folder / "forced.txt", vddh)

    phase_a = [y for y in blocks if y <= PHASE_BOUNDARY + 1e-9]
    held = {y: balance(*blocks[y]) for y in phase_a}
    follow = {}
    for y, (vas, into_va, into_y) in blocks.items():
        k = round(y / VA_STEP)
        if abs(vas[k] - y) > VA_STEP / 10:
            raise HandError(f"forced sweep has no VA = Y point at {y:g} V")
        follow[y] = into_va[k] + into_y[k]

    biases = [(y, held[y][0], False) for y in phase_a] + [(y, y, True) for y in blocks]
    folder = out / f"rise_caps_{corner}_{temp}_{sizes.tag}"
    run(folder, capacitance_deck(corner, temp, sizes, biases))
    table = read_table(folder / "caps.txt", [f"c{k}" for k in range(len(biases))])
    values = [table[f"c{k}"][0] for k in range(len(biases))]
    held_c = dict(zip(phase_a, values[:len(phase_a)]))
    follow_c = dict(zip(blocks, values[len(phase_a):]))

    phase_b = [y for y in blocks if y >= PHASE_BOUNDARY - 1e-9]
    whole = list(blocks)
    t_a = integrate(phase_a, [held_c[y] for y in phase_a], [held[y][1] for y in phase_a])
    t_b = integrate(phase_b, [follow_c[y] for y in phase_b], [follow[y] for y in phase_b])
    one_phase = integrate(whole, [follow_c[y] for y in whole], [follow[y] for y in whole])
    middle = phase_a[len(phase_a) // 2]
    return {
        "corner": corner, "temp_c": temp, "r": sizes.r, "l_mn_um": sizes.l_mn, "load_f": LOAD,
        "phase_boundary_v": PHASE_BOUNDARY,
        "phase_a": {"t_s": t_a, "c_mean_f": sum(held_c.values()) / len(held_c),
                    "va_at_boundaries_v": [held[phase_a[0]][0], held[phase_a[-1]][0]],
                    "current_at_middle_a": held[middle][1], "middle_y_v": middle,
                    "mp_reverse_body_bias_at_middle_v": vddh - held[middle][0]},
        "phase_b": {"t_s": t_b, "c_mean_f": sum(follow_c[y] for y in phase_b) / len(phase_b),
                    "current_at_ends_a": [follow[phase_b[0]], follow[phase_b[-1]]]},
        "two_phase_t50_s": t_a + t_b,
        "one_phase_t50_s": one_phase,
        "one_phase_current_at_y0_a": follow[whole[0]],
        "method": {
            "current": f"DC sweep of the stage with Y and VA forced, VA step {VA_STEP:g} V, Y step {Y_STEP:g} V; "
                       "(a) the current into Y where the net current into VA is zero, (b) the current into "
                       "Y and VA together with VA = Y",
            "capacitance": f"AC at {AC_FREQUENCY:g} Hz on a copy of the stage at every bias point with the "
                           f"{LOAD:g} F load, Y driven, VA held in (a) and driven with Y in (b), source "
                           "currents summed",
            "integral": "trapezoidal sum of C dV / I over the Y points of each phase"},
    }


def review_t50():
    """t50 of the review bench's bare tt 125 C case, run on the ls_dls_inv_1 schematic."""
    spec = importlib.util.spec_from_file_location("run_cases", REVIEW_BENCH)
    if spec is None or not REVIEW_BENCH.is_file():
        raise HandError(f"no review bench at {REVIEW_BENCH}")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    runs = [case for case in bench.cases() if case.name == REVIEW_RUN]
    if len(runs) != 1:
        raise HandError(f"the review bench has no single {REVIEW_RUN} case")
    row = bench.simulate(runs[0])
    if row["status"] != "ok":
        raise HandError(f"{REVIEW_RUN}: {row['status']}")
    return float(row["t50_s"])


def rise_check(out, simulated_t50=None):
    estimate = rise_estimate(out)
    source = "given" if simulated_t50 is not None else f"review bench {REVIEW_RUN}"
    if simulated_t50 is None:
        simulated_t50 = review_t50()
    comparison = compare_ratio(estimate["two_phase_t50_s"], simulated_t50, RISE_FACTOR)
    return estimate | {
        "simulated_t50_s": simulated_t50, "simulated_from": source, "two_phase": comparison,
        "one_phase_short_by": simulated_t50 / estimate["one_phase_t50_s"],
        "one_phase_reason": "the one-phase estimate puts the header at Vgs = 0 from Y = 0, but while Y is "
                            "low MP's body bias holds VA near the balance point above Y, so the header "
                            "works far below Vgs = 0 and phase (a) takes most of the rise",
        "status": "pass" if comparison["pass"] else "miss"}


# COMMAND LINE

def attempt(check, *arguments):
    started = time.monotonic()
    try:
        result = check(*arguments)
    except Exception as error:  # any error is a verdict of its own, never a pass
        result = {"status": f"fail: {type(error).__name__}: {error}"}
    result["runtime_s"] = round(time.monotonic() - started, 2)
    return result


def statuses(results):
    trip = results["trip"]
    return {"trip_equation2": trip.get("equation2_status", trip.get("status")),
            "trip_own_slopes": trip.get("own_slopes_status", trip.get("status")),
            "leakage": results["leakage"]["status"], "rise": results["rise"]["status"]}


def summary_lines(results):
    """One line a check, with the figures when it ran and its reason when it failed."""
    verdicts = {name: status + (" (listed)" if name in results["listed_misses"] else "")
                for name, status in results["verdicts"].items()}
    trip, leak, rise = results["trip"], results["leakage"], results["rise"]
    lines = []
    if "points" in trip:
        figures = ", ".join(f"r={row['r']:g} sim {row['simulated_rise_v'] * 1e3:.1f} "
                            f"eq2 {row['equation2_v'] * 1e3:.1f} own {row['own_slopes_v'] * 1e3:.1f}"
                            for row in trip["points"])
        lines.append(f"trip {TRIP_CORNER} {TRIP_TEMP} C in mV (tolerance {TRIP_TOLERANCE * 1e3:g}): {figures}; "
                     f"equation (2) {verdicts['trip_equation2']}, own slopes {verdicts['trip_own_slopes']}")
    else:
        lines.append(f"trip: {trip['status']}")
    if "cases" in leak:
        figures = ", ".join(f"{name} {case['stage_a']:.4g} A over sum {case['sum_a']:.4g} A = {case['ratio']:.4f}"
                            for name, case in leak["cases"].items())
        lines.append(f"leakage {LEAK_CORNER} {LEAK_TEMP} C A low (factor {LEAK_FACTOR:g}): {figures}; "
                     f"{verdicts['leakage']}")
    else:
        lines.append(f"leakage: {leak['status']}")
    if "two_phase" in rise:
        phases = f"a {rise['phase_a']['t_s']:.3g} s, b {rise['phase_b']['t_s']:.3g} s"
        lines.append(f"rise {RISE_CORNER} {RISE_TEMP} C {LOAD * 1e15:g} fF bare (factor {RISE_FACTOR:g}): two-phase "
                     f"{rise['two_phase_t50_s']:.4g} s ({phases}) against {rise['simulated_t50_s']:.4g} s, "
                     f"ratio {rise['two_phase']['ratio']:.3f}; one-phase {rise['one_phase_t50_s']:.3g} s, "
                     f"short by {rise['one_phase_short_by']:.3g}; {verdicts['rise']}")
    else:
        lines.append(f"rise: {rise['status']}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m isoslice.study.hand",
                                     description="Hand checks of the DLS study at one corner each")
    parser.add_argument("out", type=Path, help="JSON file for the figures and the verdicts")
    parser.add_argument("--wells", type=Path, help="JSON with header_well and mp_well, the drawn sizes")
    parser.add_argument("--t50", type=float, help="simulated t50 in s, in place of the review bench's")
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "hand", help="folder for the runs")
    options = parser.parse_args(argv)

    if options.wells:
        try:
            wells = json.loads(options.wells.read_text())
            header_well, mp_well, wells_from = wells["header_well"], wells["mp_well"], str(options.wells)
        except (OSError, ValueError, KeyError) as error:
            print(f"hand: cannot read wells from {options.wells}: {error}", file=sys.stderr)
            return 2
    else:
        header_well, mp_well, wells_from = STAND_IN_HEADER_WELL, STAND_IN_MP_WELL, "stand-in"

    results = {
        "wells": {"from": wells_from, "header_well": header_well, "mp_well": mp_well},
        "trip": attempt(trip_check, options.work / "trip", header_well, mp_well),
        "leakage": attempt(leakage_check, options.work / "leakage", header_well, mp_well),
        "rise": attempt(rise_check, options.work / "rise", options.t50),
    }
    found = statuses(results)
    results["verdicts"] = found
    results["listed_misses"] = {name: LISTED_MISSES[name] for name, status in found.items()
                                if status == "miss" and name in LISTED_MISSES}
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(json.dumps(results, indent=1) + "\n")

    for line in summary_lines(results):
        print(line)
    unlisted = [name for name, status in found.items()
                if status != "pass" and name not in results["listed_misses"]]
    return 1 if unlisted else 0


if __name__ == "__main__":
    sys.exit(main())
