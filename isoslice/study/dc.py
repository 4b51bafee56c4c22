from dataclasses import dataclass

from isoslice.ngspice import SimulationError, error_lines, read_table, run
from isoslice.spice import OPTIONS
from isoslice.study import netlist
from isoslice.study.points import CORNERS, Sizes, stretch
from isoslice.study.transfer import TransferError, level_at, trip

STEP = 0.002  # V, input step of every transfer sweep
FLOOR_CONDUCTANCE = 1e-15  # S, the PSP model's fixed drain-source conductance
RESOLVED_RATIO = 10
VA_START = 1.5  # V, operating point hint for VA
RAIL_MARGIN = 0.05  # V
OP_TOLERANCE = 0.01  # V between an .op spot check and the sweep point it repeats
VECTORS = ("v(y)", "vva", "i(vh)", "i(vf)")

# The sweeps keep ngspice's transient fallback, written out with its own default values: at some
# points a sweep step converges only through it, and the rows change without it. It has no step
# limit, so on a broken netlist these decks can run up to the time-out of isoslice.ngspice.
FALLBACK = "optran 1 1 1 100n 10u 0"
INPUT_LEVELS = ("vddl", "vddh")


@dataclass(frozen=True)
class Point:
    corner: str
    header_body: str
    mp_body: str
    l_mn: float
    r: float
    junctions: bool
    temps: tuple
    extracted: str = ""  # path of signoff's extracted netlist of ls_dls_inv_1, else the schematic
    input_high: str = "vddl"  # the input's high level, vddh for a stage driven by another DLS stage

    def __post_init__(self):
        if self.input_high not in INPUT_LEVELS:
            raise SimulationError(f"input high level must be one of {', '.join(INPUT_LEVELS)}, "
                                  f"not {self.input_high!r}")

    @property
    def sizes(self):
        return Sizes(self.r, self.l_mn)

    @property
    def high_input(self):
        corner = CORNERS[self.corner]
        return corner.vddh if self.input_high == "vddh" else corner.vddl

    @property
    def name(self):
        tag = f"dc_{self.corner}_h{self.header_body}_p{self.mp_body}_{self.sizes.tag}"
        return (tag + ("_well" if self.junctions else "_bare") + ("_extracted" if self.extracted else "")
                + ("_in_vddh" if self.input_high == "vddh" else ""))


def temp_tag(temp):
    return f"m{-temp}" if temp < 0 else f"{temp}"


def points_per_sweep(vddh):
    return round(vddh / STEP) + 1


def deck(point, header_well, mp_well):
    corner = CORNERS[point.corner]
    sizes = point.sizes
    lines = ["* DLS stage transfer curves, leakage and header floor", OPTIONS, *netlist.models(point.corner)]
    if point.extracted:
        # The extracted cell has no VA port, so the well models reach it by its flattened name.
        lines += [f".include {point.extracted}", "", "Va a 0 0", f"Vh vh 0 {corner.vddh:g}",
                  "XS a y vh 0 ls_dls_inv_1"]
    else:
        lines += [*netlist.stage_subckt(point.header_body, point.mp_body), "", "Va a 0 0", f"Vh vh 0 {corner.vddh:g}",
                  netlist.stage_instance("S", ("a", "y", "va", "vh", "0"), sizes, point.header_body, point.mp_body)]
    va = va_node(point)
    if point.junctions:
        lines += netlist.junctions("J", va, "vh", "0", point.header_body, point.mp_body, header_well, mp_well)

    # HEADER FLOOR
    # The header alone at Vgs = 0 and Vds = VDDH, its body on its source as in the isolated well.
    lines += [f"Vf vf 0 {corner.vddh:g}", f"XF vf 0 0 0 sg13_hv_nmos w={sizes.w_mh:g}u l={sizes.l_mh:g}u ng=1"]

    # Without a hint the first point can land on a false solution with VA far below VSS and
    # the isolbox's inner diode in breakdown.
    lines.append(f".nodeset v({va})={VA_START:g}")

    # Old plots are dropped before every analysis, so a failed one leaves no table behind
    # rather than the previous temperature's. VA is saved under one name for both netlists.
    saved = " ".join(VECTORS)
    lines.append("")
    control = [".control", FALLBACK, "set wr_singlescale", "set wr_vecnames"]
    alias = f"let vva = v({va})"
    for temp in point.temps:
        tag = temp_tag(temp)
        control += [
            f"option temp={temp}",
            "destroy all", f"dc Va 0 {corner.vddh:g} {STEP:g}", alias, f"wrdata up_{tag}.txt {saved}",
            "destroy all", f"dc Va {corner.vddh:g} 0 -{STEP:g}", alias, f"wrdata down_{tag}.txt {saved}",
            "destroy all", "alter Va dc=0", "op", alias, f"wrdata op_low_{tag}.txt {saved}",
            "destroy all", f"alter Va dc={point.high_input:g}", "op", alias, f"wrdata op_high_{tag}.txt {saved}",
            "alter Va dc=0",
        ]
    control.append(".endc")
    return "\n".join([*lines, *control, ".end"]) + "\n"


def va_node(point):
    return "xs.va" if point.extracted else "va"


def check_rails(vddh, **nodes):
    """A DC state with a node past a rail by more than RAIL_MARGIN is a false solution: no path can
    hold Y or VA there."""
    for name, value in nodes.items():
        if not -RAIL_MARGIN <= value <= vddh + RAIL_MARGIN:
            raise SimulationError(f"false operating point, {name} at {value:.3g} V")


def floor_sum(vddh, y, va):
    """Sum of the three devices' PSP floor currents at one operating point."""
    return FLOOR_CONDUCTANCE * (abs(vddh - va) + abs(y - va) + abs(y))


def resolved(current, floors):
    return current > RESOLVED_RATIO * floors


def sweep(folder, name, vddh, start):
    table = read_table(folder / name, ["v-sweep", *VECTORS])
    inputs = table["v-sweep"]
    if len(inputs) != points_per_sweep(vddh):
        raise SimulationError(f"{name} has {len(inputs)} points, not {points_per_sweep(vddh)}")
    if abs(inputs[0] - start) > STEP / 10:
        raise SimulationError(f"{name} starts at {inputs[0]:g} V, not {start:g} V")
    return table


def measure(point, folder, temp):
    corner = CORNERS[point.corner]
    tag = temp_tag(temp)
    up = sweep(folder, f"up_{tag}.txt", corner.vddh, 0.0)
    down = sweep(folder, f"down_{tag}.txt", corner.vddh, corner.vddh)
    op_low = read_table(folder / f"op_low_{tag}.txt", VECTORS)
    op_high = read_table(folder / f"op_high_{tag}.txt", VECTORS)

    half = corner.vddh / 2
    rising = trip(up["v-sweep"], up["v(y)"], half, "fall")
    falling = trip(down["v-sweep"], down["v(y)"], half, "rise")
    high, at_low = level_at(up["v-sweep"], up["v(y)"], 0.0)
    low, at_high = level_at(down["v-sweep"], down["v(y)"], point.high_input)
    va_low, va_high = up["vva"][at_low], down["vva"][at_high]
    leak_low, leak_high = -up["i(vh)"][at_low], -down["i(vh)"][at_high]
    floor_current = -up["i(vf)"][0]
    ratio = floor_current / (FLOOR_CONDUCTANCE * corner.vddh)

    check_rails(corner.vddh, high=high, low=low, va_low_state=va_low, va_high_state=va_high)
    return {
        "vtrip_rise_v": rising[0] if rising else None,
        "vtrip_fall_v": falling[0] if falling else None,
        "hysteresis_v": rising[0] - falling[0] if rising and falling else None,
        "switches": bool(rising and rising[0] < point.high_input and falling and falling[0] > 0),
        "high_v": high, "low_v": low, "va_low_state_v": va_low, "va_high_state_v": va_high,
        "leak_a_low_a": leak_low, "leak_a_high_a": leak_high,
        "leak_a_low_resolved": resolved(leak_low, floor_sum(corner.vddh, high, va_low)),
        "leak_a_high_resolved": resolved(leak_high, floor_sum(corner.vddh, low, va_high)),
        "header_floor_a": floor_current, "floor_ratio": ratio, "floor_resolved": ratio >= RESOLVED_RATIO,
        "op_low_y_v": op_low["v(y)"][0], "op_high_y_v": op_high["v(y)"][0],
        "op_agrees": (abs(op_low["v(y)"][0] - high) <= OP_TOLERANCE
                      and abs(op_high["v(y)"][0] - low) <= OP_TOLERANCE),
    }


def op_levels(point, folder, temp):
    """Levels and leakage from the two .op spot checks alone, for a temperature whose transfer
    sweep did not start. The A-high state is the one .op finds, which is the low output only
    when the input's high level lies above the rising trip."""
    corner = CORNERS[point.corner]
    tag = temp_tag(temp)
    low_state = read_table(folder / f"op_low_{tag}.txt", VECTORS)
    high_state = read_table(folder / f"op_high_{tag}.txt", VECTORS)
    high, va_low, leak_low = low_state["v(y)"][0], low_state["vva"][0], -low_state["i(vh)"][0]
    low, va_high, leak_high = high_state["v(y)"][0], high_state["vva"][0], -high_state["i(vh)"][0]
    check_rails(corner.vddh, high=high, low=low, va_low_state=va_low, va_high_state=va_high)
    floor_current = -low_state["i(vf)"][0]
    ratio = floor_current / (FLOOR_CONDUCTANCE * corner.vddh)
    return {
        "high_v": high, "low_v": low, "va_low_state_v": va_low, "va_high_state_v": va_high,
        "leak_a_low_a": leak_low, "leak_a_high_a": leak_high,
        "leak_a_low_resolved": resolved(leak_low, floor_sum(corner.vddh, high, va_low)),
        "leak_a_high_resolved": resolved(leak_high, floor_sum(corner.vddh, low, va_high)),
        "header_floor_a": floor_current, "floor_ratio": ratio, "floor_resolved": ratio >= RESOLVED_RATIO,
        "op_low_y_v": high, "op_high_y_v": low,
    }


def base_row(point, temp):
    corner = CORNERS[point.corner]
    return {"corner": point.corner, "temp_c": temp, "header_body": point.header_body, "mp_body": point.mp_body,
            "r": point.r, "l_mn": point.l_mn, "w_mh": point.sizes.w_mh,
            "junctions": "isolbox" if point.junctions else "none",
            "vddh_v": corner.vddh, "vddl_v": corner.vddl, "stretch": stretch(temp), "run": point.name}


def simulate(point, out, header_well, mp_well):
    """Rows of one point at every temperature. An analysis that fails leaves its temperature's
    row with a fail status and no numbers; an error that no missing table explains fails them all."""
    folder = out / point.name
    try:
        log = run(folder, deck(point, header_well, mp_well), check=False)
    except (SimulationError, OSError) as error:
        return [base_row(point, temp) | {"status": f"fail: {error}"} for temp in point.temps]

    rows, missing = [], 0
    for temp in point.temps:
        row = base_row(point, temp)
        try:
            row |= measure(point, folder, temp)
            row["status"] = "ok"
        except (SimulationError, TransferError) as error:
            missing += 1
            try:
                row |= op_levels(point, folder, temp)
                row["status"] = f"partial: {error}; levels and leakage from .op only"
            except SimulationError:
                row["status"] = f"fail: {error}"
        rows.append(row)

    errors = error_lines(log)
    if errors and not missing:
        for row in rows:
            row.update({"status": "fail: ngspice error with every table present: " + errors[0]})
    return rows
