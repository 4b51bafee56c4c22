import math

import pytest

from isoslice.ngspice import SimulationError, check_log, measures, read_table
from isoslice.spice import has_gmin
from isoslice.study import dc, netlist
from isoslice.study.dc import Point
from isoslice.study.transfer import TransferError, level_at, trip

WELL = {"length_um": 9.84, "width_um": 8.08, "island_area_um2": 33.8, "island_perimeter_um": 23.52,
        "buried_area_um2": 61.32, "buried_perimeter_um": 31.52}
MP_WELL = {"length_um": 4.92, "width_um": 4.28, "area_um2": 21.0576, "perimeter_um": 18.4}


# TRIP POINTS

def folded(trip_at, step=0.01, top=3.3, span=1.2):
    """An upward sweep that holds Y high and drops it to zero past trip_at, as a fold does."""
    inputs = [round(k * step, 6) for k in range(round(span / step) + 1)]
    return inputs, [top - 0.05 * x if x < trip_at else 1e-9 for x in inputs]


def test_fold_found_between_its_two_points():
    inputs, outputs = folded(0.185)
    found, step, jump = trip(inputs, outputs, 1.65, "fall")
    assert 0.18 <= found <= 0.19
    assert step == pytest.approx(0.01)
    assert jump < -3


def test_smooth_crossing_interpolated():
    inputs = [0.0, 0.1, 0.2, 0.3]
    outputs = [3.3, 2.3, 1.3, 0.3]
    assert trip(inputs, outputs, 1.65, "fall")[0] == pytest.approx(0.165)


def test_no_crossing_is_none_not_zero():
    inputs = [k * 0.01 for k in range(121)]
    assert trip(inputs, [0.2] * 121, 1.65, "fall") is None
    assert trip(inputs, [3.3] * 121, 1.65, "rise") is None


def test_crossing_in_the_wrong_sense_is_not_taken():
    inputs, outputs = folded(0.185)
    assert trip(inputs, outputs, 1.65, "rise") is None


def test_downward_sweep_rising_output():
    inputs = [1.2 - k * 0.01 for k in range(121)]
    outputs = [1e-9 if x > 0.07 else 3.29 for x in inputs]
    found = trip(inputs, outputs, 1.65, "rise")[0]
    assert 0.06 <= found <= 0.08


def test_level_just_inside_and_past_the_sweep():
    inputs = [0.0, 0.002, 0.004]
    assert level_at(inputs, [3.3, 3.2, 3.1], 0.004) == (3.1, 2)
    with pytest.raises(TransferError, match="does not reach"):
        level_at(inputs, [3.3, 3.2, 3.1], 0.0061)


@pytest.mark.parametrize("inputs, outputs", [
    ([0.0], [3.3]),
    ([0.0, 0.1, 0.2], [3.3, 1.0]),
    ([0.0, 0.2, 0.1], [3.3, 2.0, 0.0]),
    ([0.0, 0.1, 0.2], [3.3, math.nan, 0.0]),
])
def test_garbled_sweep_refused(inputs, outputs):
    with pytest.raises(TransferError):
        trip(inputs, outputs, 1.65, "fall")


# NGSPICE OUTPUT

def test_table_read(tmp_path):
    path = tmp_path / "up.txt"
    path.write_text(" v-sweep v(y) i(vh)\n 0.0 3.3 -1e-15\n 0.002 3.29 -2e-15\n")
    assert read_table(path, ["v-sweep", "v(y)"]) == {"v-sweep": [0.0, 0.002], "v(y)": [3.3, 3.29]}


@pytest.mark.parametrize("text, reason", [
    ("", "no rows"),
    (" v-sweep v(y)\n", "no rows"),
    (" v-sweep v(y)\n 0.0 3.3\n 0.002\n", "garbled"),
    (" v-sweep v(y)\n 0.0 abc\n", "garbled"),
    (" v-sweep i(vh)\n 0.0 1e-15\n", "lacks v\\(y\\)"),
])
def test_garbled_table_refused(tmp_path, text, reason):
    path = tmp_path / "up.txt"
    path.write_text(text)
    with pytest.raises(SimulationError, match=reason):
        read_table(path, ["v-sweep", "v(y)"])


def test_missing_table_refused(tmp_path):
    with pytest.raises(SimulationError, match="no table"):
        read_table(tmp_path / "none.txt", ["v(y)"])


def test_measures_missing_repeated_or_not_a_number():
    assert measures("t50                 =  4.6e-02 targ=  4.6e-02 trig=  1.0e-09\n", ["t50"]) == {"t50": 0.046}
    with pytest.raises(SimulationError, match="missing"):
        measures("t90 = 1.0\n", ["t50"])
    with pytest.raises(SimulationError, match="twice"):
        measures("t50 = 1.0\nt50 = 2.0\n", ["t50"])
    with pytest.raises(SimulationError, match="no number"):
        measures("t50 = nan\n", ["t50"])


@pytest.mark.parametrize("log", [
    "",
    "Error: measure  t90  trig(TARG) : out of interval\n",
    "doAnalyses: DC:  Timestep too small;  va = 0\ndc simulation(s) aborted\n",
])
def test_error_logs_refused(log):
    with pytest.raises(SimulationError):
        check_log(log)


def test_recovered_stepping_is_not_an_error():
    check_log("Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\n"
              "Note: True gmin stepping completed\n")


# DECKS

@pytest.mark.parametrize("header_body, mp_body, models", [
    ("va", "vddh", ["isolbox", "ddnwpsub"]),
    ("va", "va", ["isolbox", "ddnwpsub"]),
    ("vss", "vddh", ["ddnwpsub"]),
])
def test_deck_carries_gmin_and_its_junctions(header_body, mp_body, models):
    with_wells = dc.deck(Point("tt", header_body, mp_body, 2.0, 20, True, (27,)), WELL, MP_WELL)
    bare = dc.deck(Point("tt", header_body, mp_body, 2.0, 20, False, (27,)), WELL, MP_WELL)
    assert has_gmin(with_wells) and has_gmin(bare)
    for model in ("isolbox", "ddnwpsub"):
        assert (model in with_wells) == (model in models)
        assert model not in bare
    assert f"XMH vddh y va {header_body} sg13_hv_nmos" in with_wells
    assert f"XMP y a va {mp_body} sg13_hv_pmos" in with_wells


def test_mp_well_sits_on_its_body_net():
    on_va = netlist.junctions("J", "va", "vh", "0", "va", "va", WELL, MP_WELL)
    on_vddh = netlist.junctions("J", "va", "vh", "0", "va", "vddh", WELL, MP_WELL)
    assert on_va[1].startswith("XJ_nw va 0 ddnwpsub")
    assert on_vddh[1].startswith("XJ_nw vh 0 ddnwpsub")


def test_unknown_corner_and_body_refused():
    with pytest.raises(netlist.NetlistError):
        netlist.models("nokit")
    with pytest.raises(netlist.NetlistError):
        netlist.stage_subckt("vddh", "vddh")


# MEASUREMENT FROM TABLES

def write_tables(folder, vddh=3.3, vddl=1.2, rise=0.185, fall=0.07, temp_tag="27", drop_up=False):
    count = dc.points_per_sweep(vddh)
    up_inputs = [k * dc.STEP for k in range(count)]
    down_inputs = [vddh - k * dc.STEP for k in range(count)]
    header = " v-sweep v(y) vva i(vh) i(vf)\n"

    def rows(inputs, state_high):
        lines = []
        for x in inputs:
            high = state_high(x)
            lines.append(f" {x:.6e} {3.29 if high else 1e-9:.6e} {3.29 if high else 1.7:.6e} "
                         f"{-7e-15 if high else -5e-15:.6e} -5.6e-13\n")
        return "".join(lines)

    folder.mkdir(parents=True, exist_ok=True)
    if not drop_up:
        (folder / f"up_{temp_tag}.txt").write_text(header + rows(up_inputs, lambda x: x < rise))
    (folder / f"down_{temp_tag}.txt").write_text(header + rows(down_inputs, lambda x: x < fall))
    (folder / f"op_low_{temp_tag}.txt").write_text(" vh v(y) vva i(vh) i(vf)\n 3.3 3.29 3.29 -7e-15 -5.6e-13\n")
    (folder / f"op_high_{temp_tag}.txt").write_text(" vh v(y) vva i(vh) i(vf)\n 3.3 1e-9 1.7 -5e-15 -5.6e-13\n")


def test_row_from_tables(tmp_path):
    write_tables(tmp_path)
    row = dc.measure(Point("tt", "va", "vddh", 2.0, 20, False, (27,)), tmp_path, 27)
    assert row["vtrip_rise_v"] == pytest.approx(0.185, abs=dc.STEP)
    assert row["vtrip_fall_v"] == pytest.approx(0.07, abs=dc.STEP)
    assert row["hysteresis_v"] == pytest.approx(0.115, abs=2 * dc.STEP)
    assert row["switches"] and row["op_agrees"]
    assert row["leak_a_low_a"] == pytest.approx(7e-15)
    assert row["leak_a_high_a"] == pytest.approx(5e-15)
    assert row["floor_ratio"] == pytest.approx(5.6e-13 / 3.3e-15)
    assert row["floor_resolved"]
    assert not row["leak_a_low_resolved"]


def test_trip_past_vddl_does_not_switch(tmp_path):
    write_tables(tmp_path, rise=1.21, fall=0.07)
    row = dc.measure(Point("tt", "va", "vddh", 2.0, 20, False, (27,)), tmp_path, 27)
    assert not row["switches"]


def test_trip_just_under_vddl_switches(tmp_path):
    write_tables(tmp_path, rise=1.19, fall=0.07)
    row = dc.measure(Point("tt", "va", "vddh", 2.0, 20, False, (27,)), tmp_path, 27)
    assert row["switches"]


def test_floor_ratio_just_under_ten_not_resolved():
    assert not dc.resolved(9.99e-15, 1e-15)
    assert dc.resolved(1.001e-14, 1e-15)


def test_short_sweep_refused(tmp_path):
    write_tables(tmp_path)
    path = tmp_path / "up_27.txt"
    path.write_text("".join(path.read_text().splitlines(keepends=True)[:-1]))
    with pytest.raises(SimulationError, match="points"):
        dc.measure(Point("tt", "va", "vddh", 2.0, 20, False, (27,)), tmp_path, 27)


def test_missing_sweep_falls_back_on_op_levels_without_trips(tmp_path):
    write_tables(tmp_path, drop_up=True)
    point = Point("tt", "va", "vddh", 2.0, 20, True, (27,))
    with pytest.raises(SimulationError):
        dc.measure(point, tmp_path, 27)
    levels = dc.op_levels(point, tmp_path, 27)
    assert "vtrip_rise_v" not in levels
    assert levels["high_v"] == pytest.approx(3.29)
    assert levels["leak_a_low_a"] == pytest.approx(7e-15)


@pytest.mark.parametrize("value, false", [(-0.049, False), (-0.051, True), (3.349, False), (3.351, True)])
def test_state_past_a_rail_is_false(value, false):
    if false:
        with pytest.raises(SimulationError, match="false operating point"):
            dc.check_rails(3.3, va_high_state=value)
    else:
        dc.check_rails(3.3, va_high_state=value)
