from isoslice.ngspice import SimulationError, measures, point_limit, run, transient_limits
from isoslice.spice import OPTIONS
from isoslice.study import netlist
from isoslice.study.points import CORNERS

RAMP_S = 100.0  # one way, 0 to VDDL
POINTS = 4000  # step cap is the ramp over this count
LOAD_F = 5e-15


def deck(corner, temp, sizes, header_well, mp_well, ramp=RAMP_S):
    """One stage with its well junctions, A ramped up to VDDL and back down, each way over ramp."""
    c = CORNERS[corner]
    hold = ramp / 10
    stop = 2 * ramp + 2 * hold
    step = ramp / POINTS
    return "\n".join([
        "* DLS stage trip points from a slow input ramp", OPTIONS, *netlist.models(corner), f".temp {temp}",
        *netlist.stage_subckt("va", "vddh"), "",
        f"Vh vh 0 {c.vddh:g}",
        f"Va a 0 pwl(0 0 {hold:g} 0 {hold + ramp:g} {c.vddl:g} {2 * hold + ramp:g} {c.vddl:g} {stop:g} 0)",
        netlist.stage_instance("S", ("a", "y", "va", "vh", "0"), sizes, "va", "vddh"),
        *netlist.junctions("J", "va", "vh", "0", "va", "vddh", header_well, mp_well),
        f"Cload y 0 {LOAD_F:g}",
        f".nodeset v(va)=1.5",
        f".tran {step:g} {stop:g} 0 {step:g}",
        f".meas tran ramp_rise find v(a) when v(y)={c.vddh / 2:g} fall=1",
        f".meas tran ramp_fall find v(a) when v(y)={c.vddh / 2:g} rise=1",

        # A run stopped at its point limit ends short of the stop time, and this measure fails.
        # Batch mode runs the .tran after the control block, so the block holds no run command.
        f".meas tran a_end find v(a) at={stop:g}",
        ".control", *transient_limits(point_limit(stop, step)), ".endc",
        ".end",
    ]) + "\n"


def lag(folder, corner, temp, sizes, header_well, mp_well, dc_rise, dc_fall):
    """Input at each output crossing on the ramp, and its lag behind the DC trip of the same edge."""
    log = run(folder, deck(corner, temp, sizes, header_well, mp_well))
    found = measures(log, ["ramp_rise", "ramp_fall", "a_end"])
    if dc_rise is None or dc_fall is None:
        raise SimulationError("no DC trip to hold the ramp against")
    return {"corner": corner, "temp_c": temp, "r": sizes.r, "l_mn": sizes.l_mn, "ramp_s": RAMP_S,
            "ramp_rise_v": found["ramp_rise"], "ramp_fall_v": found["ramp_fall"],
            "dc_rise_v": dc_rise, "dc_fall_v": dc_fall,
            "lag_rise_v": found["ramp_rise"] - dc_rise, "lag_fall_v": dc_fall - found["ramp_fall"]}
