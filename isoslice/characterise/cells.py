from isoslice.ngspice import SimulationError

# LOAD AXES
# The buffer takes the inverter's axis. Its rise begins with the charge that VA2 holds with A low
# (2.83 V at tt_027, 2.87 V at ss_125) shared onto Y through MP2. Without the junction on VA2,
# the run that Liberty's rise delays come from, that share leaves Y at 0.245 V (tt_027) and
# 0.255 V (ss_125) into 1 fF and lower into larger loads, 1 us after a 100 ps edge (python -m
# isoslice.characterise.share). It never reaches VDDH/2, so no delay table meets the cliff of the
# design review's R20. The characteriser repeats the check at each corner and stops where a
# table would straddle it.
LOADS = (1e-15, 5e-15, 10e-15, 20e-15)
MAX_CAPACITANCE = 20e-15

CELLS = {
    "ls_dls_inv_1": {"input": "A", "output": "Y", "function": "!A",
                     "limits": "benches/ls_dls_inv_1/inv_input_limits.sp",
                     "probes": {"va": "xdut.va"}, "first_stage": None,
                     "loads": LOADS, "max_capacitance": MAX_CAPACITANCE},
    "ls_dls_buf_1": {"input": "A", "output": "Y", "function": "A",
                     "limits": "benches/ls_dls_buf_1/buf_input_limits.sp",
                     "probes": {"va1": "xdut.va1", "va2": "xdut.va2"}, "first_stage": "xdut.y1",
                     "loads": LOADS, "max_capacitance": MAX_CAPACITANCE},
}


def setting(name):
    if name not in CELLS:
        raise SimulationError(f"no characterisation set up for {name}")
    return CELLS[name]


def inverting(name):
    """True when Y is the complement of the input, False when it follows it."""
    pins = setting(name)
    if pins["function"] == f"!{pins['input']}":
        return True
    if pins["function"] == pins["input"]:
        return False
    raise SimulationError(f"{name}: function {pins['function']!r} is neither {pins['input']} nor its complement")


def states(name):
    """Liberty's when conditions of the input held low and high."""
    pin = setting(name)["input"]
    return (f"!{pin}", pin)


def state_ending(name, edge):
    """The when condition of the input state in which Y ends after an edge of Y."""
    low_input, high_input = states(name)
    return low_input if (edge == "rise") == inverting(name) else high_input
