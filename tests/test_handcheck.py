import math
from pathlib import Path

import pytest

from isoslice import handcheck
from isoslice.handcheck import (CHARGE_FACTOR, FLOOR_FACTOR, LOAD_FACTOR, VALID_FACTOR, BodyTables, ChargeModel,
                                Grid, HandError, Track, Wave, bench_figure, both_ways, compare, fold,
                                integrate_current, level_under_load, read_benches, read_corner, read_devices,
                                read_values, rise_states, settled_from, spice_number, verdict, window_of,
                                wiring_capacitance)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VALUES = CASES / "inv_values.csv"
EXTRACTED = CASES / "inv_extracted.spice"
BENCHES = ROOT / "benches" / "ls_dls_inv_1"
LIMITS = ROOT / "signoff" / "isoslice.limits.toml"
FACTORS = [FLOOR_FACTOR, LOAD_FACTOR, VALID_FACTOR, CHARGE_FACTOR]


def edited(tmp_path, source, old, new, name=None):
    text = source.read_text()
    assert old in text
    path = tmp_path / (name or source.name)
    path.write_text(text.replace(old, new))
    return path


# SIGNOFF FIGURES

def test_values_read_extracted_rows():
    values = read_values(VALUES)
    assert bench_figure(values, "valid_low") == 598.343
    assert bench_figure(values, "valid_low", "ss_125") == 3.13943
    assert bench_figure(values, "valid_high") == 0.0
    assert bench_figure(values, "charge_rise") == 686835.0
    assert bench_figure(values, "load_level") == 99.9108


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(HandError, match="no values file"):
        read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,unit", "header"),
    ("inv_floor_ratio,tt_027,104.334,ratio,layout", "inv_floor_ratio,tt_027,104.334,ratio", "fields"),
    ("inv_floor_ratio,tt_027,104.334,ratio,layout", "inv_floor_ratio,tt_027,1o4.334,ratio,layout", "not a number"),
    ("inv_floor_ratio,tt_027,104.334,ratio,layout", "inv_floor_ratio,tt_027,nan,ratio,layout", "not finite"),
    ("inv_floor_ratio,tt_027,104.334,ratio,layout", "inv_floor_ratio,tt_027,104.334,ratio,pex", "neither"),
], ids=["header", "short_line", "letter", "nan", "netlist"])
def test_values_garbled_file_fails(tmp_path, old, new, message):
    with pytest.raises(HandError, match=message):
        read_values(edited(tmp_path, VALUES, old, new))


def test_values_empty_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("")
    with pytest.raises(HandError, match="header"):
        read_values(path)


def test_missing_figure_fails(tmp_path):
    path = edited(tmp_path, VALUES, "inv_receiver_charge_rise,tt_027,686835.0,pC,layout\n", "")
    with pytest.raises(HandError, match="no figure for inv_receiver_charge_rise at tt_027"):
        bench_figure(read_values(path), "charge_rise")


def test_schematic_figure_alone_fails(tmp_path):
    path = edited(tmp_path, VALUES, "inv_time_to_valid_a_low,tt_027,598.343,ms,layout\n", "")
    with pytest.raises(HandError, match="on the extracted netlist"):
        bench_figure(read_values(path), "valid_low")


def test_second_figure_fails(tmp_path):
    path = edited(tmp_path, VALUES, "inv_floor_ratio,ss_125", "inv_floor_ratio,tt_027")
    with pytest.raises(HandError, match="2 figures"):
        bench_figure(read_values(path), "floor_ratio")


def test_other_unit_fails(tmp_path):
    path = edited(tmp_path, VALUES, "inv_time_to_valid_a_low,tt_027,598.343,ms",
                  "inv_time_to_valid_a_low,tt_027,598.343,s")
    with pytest.raises(HandError, match="not 'ms'"):
        bench_figure(read_values(path), "valid_low")


def test_command_fails_without_values(tmp_path, capsys):
    assert handcheck.main(["--values", str(tmp_path / "none.csv"), "--work", str(tmp_path)]) == 1
    assert "no values file" in capsys.readouterr().err


def test_command_fails_on_garbled_values(tmp_path, capsys):
    path = edited(tmp_path, VALUES, "598.343", "five hundred")
    assert handcheck.main(["--values", str(path), "--work", str(tmp_path)]) == 1
    assert "not a number" in capsys.readouterr().err


# COMPARISON

@pytest.mark.parametrize("factor", FACTORS)
def test_compare_just_inside_and_past_each_tolerance(factor):
    assert compare(factor * (1 - 1e-9), 1.0, factor)["pass"]
    assert not compare(factor * (1 + 1e-9), 1.0, factor)["pass"]
    assert compare(1.0, factor * (1 - 1e-9), factor)["pass"]
    assert not compare(1.0, factor * (1 + 1e-9), factor)["pass"]


@pytest.mark.parametrize("factor", FACTORS)
def test_every_tolerance_catches_a_factor_of_two(factor):
    assert not compare(2.0, 1.0, factor)["pass"]
    assert not compare(1.0, 2.0, factor)["pass"]


@pytest.mark.parametrize("hand, bench", [(1.0, 0.0), (0.0, 1.0), (-1.0, 1.0), (1.0, -1.0)])
def test_compare_zero_or_negative_fails(hand, bench):
    assert not compare(hand, bench, 1.5)["pass"]


@pytest.mark.parametrize("hand, bench", [(math.nan, 1.0), (1.0, math.inf), (None, 1.0), ("1", 1.0), (True, 1.0)])
def test_compare_needs_two_numbers(hand, bench):
    with pytest.raises(HandError, match="two numbers"):
        compare(hand, bench, 1.5)


def test_verdict_needs_every_control_to_fail():
    passing, failing = compare(1.0, 1.0, 1.5), compare(3.0, 1.0, 1.5)
    assert verdict({"comparison": passing, "controls": {"swapped": failing}}) == "pass"
    assert verdict({"comparison": failing, "controls": {"swapped": failing}}) == "miss"
    assert verdict({"comparison": passing, "controls": {"swapped": passing}}).startswith("miss: a control")


def test_check_that_raises_fails():
    def broken(setup, values):
        raise HandError("no table")

    result = handcheck.attempt(broken, None, {})
    assert result["status"] == "fail: HandError: no table"


def test_command_fails_when_a_check_misses(tmp_path, monkeypatch, capsys):
    missing = {"comparison": compare(3.0, 1.0, 1.5), "controls": {}}
    monkeypatch.setattr(handcheck, "prepare", lambda *arguments, **options: ({}, None))
    monkeypatch.setattr(handcheck, "CHECKS", {"probe": lambda setup, values: dict(missing)})
    assert handcheck.main(["--work", str(tmp_path)]) == 1
    assert "probe: hand 3 against bench 1, ratio 3.000 (within 1.5); miss" in capsys.readouterr().out
    monkeypatch.setattr(handcheck, "LISTED_MISSES", {"probe": "a listed reason"})
    assert handcheck.main(["--work", str(tmp_path)]) == 0
    assert (tmp_path / "handcheck.json").is_file()


# DECKS AND CORNER

@pytest.mark.parametrize("text, value", [("20f", 20e-15), ("10F", 10e-15), ("1u", 1e-6), ("20m", 20e-3),
                                         ("20", 20.0), ("1meg", 1e6), ("2.5e-3", 2.5e-3), (".5p", 0.5e-12)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["1x", "", "f", "1 f", "{vdd}"])
def test_spice_number_garbled_fails(text):
    with pytest.raises(HandError, match="not a SPICE number"):
        spice_number(text)


def test_benches_read():
    bench = read_benches(BENCHES)
    assert bench.load_capacitance == pytest.approx(20e-15)
    assert bench.load_current == pytest.approx(10e-15)
    assert bench.ramp == pytest.approx(1e-6)
    assert bench.power_up_runs == pytest.approx([20e-3, 20.0])
    assert bench.receiver_runs == pytest.approx([20e-3, 20.0])
    assert [device.model for device in bench.receiver] == ["sg13_hv_pmos", "sg13_hv_nmos"]


def copy_benches(tmp_path):
    folder = tmp_path / "benches"
    folder.mkdir()
    for path in BENCHES.glob("*.sp"):
        (folder / path.name).write_text(path.read_text())
    return folder


@pytest.mark.parametrize("deck, old, new, message", [
    ("inv_load.sp", "Iload Y 0 10f", "Iload Y 0 20f", "different load currents"),
    ("inv_power_up.sp", "foreach run_length 20m 20", "foreach run_length 20 20m", "do not grow"),
    ("inv_power_up.sp", "foreach run_length 20m 20", "foreach stop 20m 20", "no 'foreach run_length'"),
    ("inv_power_up.sp", "pwl(0 0 1u {vdd})", "{vdd}", "not a ramp"),
    ("inv_power_up.sp", "Cload0 Y0 0 20f", "Cload0 Y0 0 20f 1", "one value"),
    ("inv_power_up.sp", "Iload1 Y1 0 10f", "Iload0 Y1 0 10f", "2 lines starting with Iload0"),
    ("inv_receiver.sp", "XPr Zr Yr Sr Sr sg13_hv_pmos", "XPr Zr Yr Sr Sr sg13_lv_pmos", "not an sg13_hv_pmos"),
], ids=["currents", "order", "loop", "ramp", "capacitor", "twice", "receiver"])
def test_benches_garbled_fail(tmp_path, deck, old, new, message):
    folder = copy_benches(tmp_path)
    edited(folder, folder / deck, old, new)
    with pytest.raises(HandError, match=message):
        read_benches(folder)


def test_benches_missing_deck_fails(tmp_path):
    folder = copy_benches(tmp_path)
    (folder / "inv_load.sp").unlink()
    with pytest.raises(HandError, match="no such deck"):
        read_benches(folder)


def test_corner_read():
    corner = read_corner(LIMITS, "tt_027")
    assert (corner.process, corner.temp, corner.vddh, corner.vddl) == ("tt", 27.0, 3.3, 1.2)


def test_corner_missing_fails():
    with pytest.raises(HandError, match="0 corners named nokit_027"):
        read_corner(LIMITS, "nokit_027")


@pytest.mark.parametrize("old, new, message", [
    ("params = {vddl = 1.20}", "", "lacks"),
    ("vdd = 3.30", "vdd = = 3.30", "Invalid|Expected|invalid"),
], ids=["no_vddl", "garbled"])
def test_corner_garbled_fails(tmp_path, old, new, message):
    with pytest.raises(HandError, match=message):
        read_corner(edited(tmp_path, LIMITS, old, new), "tt_027")


# EXTRACTED DEVICES AND WIRING

def test_devices_by_connection():
    header, pmos, pulldown = read_devices(EXTRACTED)
    assert [device.name for device in header] == ["0", "1"]
    assert (pmos.name, pulldown.name) == ("3", "2")
    assert header[1].line({"VDDH": "d", "Y": "g", "va": "s"}, "_x") == \
        "X1_x s g d s sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0"


def test_device_line_needs_every_net():
    header, _, _ = read_devices(EXTRACTED)
    with pytest.raises(HandError, match="no node given for net 'va'"):
        header[0].line({"VDDH": "d", "Y": "g"})


@pytest.mark.parametrize("old, new, message", [
    ("X3 va A Y VDDH sg13_hv_pmos", "X3 va A Y va sg13_hv_pmos", "found 2, 0 and 1"),
    ("Cw0 A VSS 3e-15", "X4 Y A VSS VSS sg13_hv_nmos w=0.3u l=10u\nCw0 A VSS 3e-15", "found 2, 1 and 2"),
    ("Cw0 A VSS 3e-15", "X4 Y Y VSS VSS sg13_hv_nmos w=0.3u l=10u\nCw0 A VSS 3e-15", "neither MH, MP nor MN"),
], ids=["mp_body", "second_mn", "stray"])
def test_devices_unexpected_fail(tmp_path, old, new, message):
    with pytest.raises(HandError, match=message):
        read_devices(edited(tmp_path, EXTRACTED, old, new))


def test_devices_missing_netlist_fails(tmp_path):
    with pytest.raises(HandError, match="no extracted netlist"):
        read_devices(tmp_path / "none.spice")


def test_floating_net_folds_in_series():
    # 1 and 3 fF from a floating net to a and b, 4 fF to c: a and b gain 1 x 3 / 8 fF
    folded = fold({("a", "f"): 1.0, ("b", "f"): 3.0, ("c", "f"): 4.0, ("a", "b"): 2.0}, "f")
    assert folded == pytest.approx({("a", "b"): 2.375, ("a", "c"): 0.5, ("b", "c"): 1.5})


def test_wiring_both_ways_with_rail_folded():
    found = wiring_capacitance(EXTRACTED)
    assert found[("Y", "VDDH")] == found[("VDDH", "Y")] == pytest.approx(1.25e-15)
    assert found[("Y", "VSS")] == pytest.approx(1.25e-15)
    assert found[("va", "Y")] == pytest.approx(1.5e-15)
    assert not any("net_" in net for pair in found for net in pair)


# TABLES

def test_grid_linear_and_held_outside():
    grid = Grid([[0.0, 1.0, 2.0]], [0.0, 2.0, 6.0])
    assert grid(0.5) == pytest.approx(1.0)
    assert grid(1.5) == pytest.approx(4.0)
    assert grid(-1.0) == 0.0 and grid(5.0) == 6.0


def test_grid_log_follows_decades_and_sign():
    grid = Grid([[0.0, 1.0]], [1e-12, 1e-10], log=True)
    assert grid(0.5) == pytest.approx(1e-11, rel=1e-3)
    assert Grid([[0.0, 1.0]], [-1e-12, -1e-10], log=True)(0.5) == pytest.approx(-1e-11, rel=1e-3)


def test_grid_plane_is_exact():
    axis = [0.0, 0.5, 1.0]
    grid = Grid([axis, axis], [2 * x + 3 * y for x in axis for y in axis])
    assert grid(0.3, 0.8) == pytest.approx(3.0)


@pytest.mark.parametrize("currents, message", [([1.0, 2.0], "2 points, not 3"), ([1.0, math.nan, 2.0], "not a number")])
def test_grid_bad_table_fails(currents, message):
    with pytest.raises(HandError, match=message):
        Grid([[0.0, 1.0, 2.0]], currents)


def test_body_tables_interpolate_and_hold():
    low = (1.0, lambda va, y: 1.0, lambda va, y: 2.0)
    high = (3.0, lambda va, y: 3.0, lambda va, y: 6.0)
    tables = BodyTables([low, high])
    assert tables(0.5, 0.0, 2.0) == pytest.approx((2.0, 4.0))
    assert tables(0.5, 0.0, 0.0) == pytest.approx((1.0, 2.0))
    assert tables(0.5, 0.0, 9.0) == pytest.approx((3.0, 6.0))
    with pytest.raises(HandError, match="rising body levels"):
        BodyTables([high, low])


# CHARGE MODEL

class Constant:
    """A stage stand-in with fixed currents into Y and VA."""

    def __init__(self, into_y=0.0, into_va=0.0):
        self.into = (into_y, into_va)

    def currents(self, y, va, vddh, a, load):
        return self.into[0] - load, self.into[1]


def test_constant_current_charges_linearly():
    capacitance = {**both_ways("Y", "VSS", 10e-15), **both_ways("va", "VSS", 1e-15)}
    model = ChargeModel(Constant(into_y=1e-12), capacitance, 0.0, Wave([(0.0, 3.3)]), Wave([(0.0, 0.0)]))
    points = model.run((0.0, 0.0), 20e-3)
    crossed = settled_from([p[0] for p in points], [p[1] for p in points], 1.0)
    assert crossed == pytest.approx(10e-3, rel=1e-3)


def test_load_current_slows_the_charge():
    capacitance = {**both_ways("Y", "VSS", 10e-15), **both_ways("va", "VSS", 1e-15)}
    model = ChargeModel(Constant(into_y=2e-12), capacitance, 1e-12, Wave([(0.0, 3.3)]), Wave([(0.0, 0.0)]))
    points = model.run((0.0, 0.0), 20e-3)
    assert settled_from([p[0] for p in points], [p[1] for p in points], 1.0) == pytest.approx(10e-3, rel=1e-3)


def test_ramp_couples_by_the_directed_capacitance():
    # Y takes 2 fF of charge per volt of VDDH, though VDDH sees 5 fF from Y
    capacitance = {("Y", "VDDH"): 2e-15, ("VDDH", "Y"): 5e-15, **both_ways("Y", "VSS", 6e-15),
                   **both_ways("va", "VDDH", 1e-15), **both_ways("va", "VSS", 1e-15)}
    model = ChargeModel(Constant(), capacitance, 0.0, Wave([(0.0, 0.0), (1e-6, 3.3)]), Wave([(0.0, 0.0)]))
    end = model.run((0.0, 0.0), 2e-6)[-1]
    assert end[1] == pytest.approx(3.3 * 2 / 8, rel=1e-6)
    assert end[2] == pytest.approx(1.65, rel=1e-6)


def test_model_without_capacitance_fails():
    with pytest.raises(HandError, match="no capacitance"):
        ChargeModel(Constant(), both_ways("Y", "VSS", 1e-15), 0.0, Wave([(0.0, 3.3)]), Wave([(0.0, 0.0)]))


def test_track_interpolates_and_holds():
    track = Track([1.0, 3.0], [{("Y", "VSS"): 1.0}, {("Y", "VSS"): 3.0}], lambda y, va, t: y)
    assert track(2.0, 0.0, 0.0)[("Y", "VSS")] == pytest.approx(2.0)
    assert track(0.0, 0.0, 0.0)[("Y", "VSS")] == 1.0 and track(9.0, 0.0, 0.0)[("Y", "VSS")] == 3.0
    with pytest.raises(HandError, match="rising keys"):
        Track([3.0, 1.0], [{}, {}], lambda y, va, t: y)


def test_wave_and_its_breakpoints():
    wave = Wave([(0.0, 0.0), (1e-6, 3.3)])
    assert wave(0.5e-6) == pytest.approx(1.65) and wave(1.0) == 3.3 and wave.breakpoints == [0.0, 1e-6]
    with pytest.raises(HandError, match="rising times"):
        Wave([(1.0, 0.0), (0.5, 1.0)])


# PICKS

def test_settled_takes_the_last_crossing():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    assert settled_from(times, [0.0, 2.0, 0.0, 2.0, 2.0], 1.0) == pytest.approx(2.5)
    assert settled_from(times, [0.0, 0.0, 0.0, 2.0, 2.0], 1.0) == pytest.approx(2.5)
    assert settled_from(times, [0.0, 0.5, 2.0, 2.0, 2.0], 1.0) == pytest.approx(1 + 0.5 / 1.5)


def test_settled_at_start_or_never():
    times = [0.0, 1.0, 2.0]
    assert settled_from(times, [2.0, 3.0, 2.0], 1.0) == 0.0
    assert settled_from(times, [2.0, 3.0, 0.5], 1.0) is None


def test_rise_states_take_the_highest_point_in_either_order():
    early = [(0.0, 0.0, 1.0), (1.0, 2.0, 2.5), (2.0, 1.0, 1.5), (3.0, 1.5, 2.0)]
    late = [(0.0, 0.0, 1.0), (1.0, 1.0, 1.5), (2.0, 1.5, 2.0), (3.0, 2.0, 2.5)]
    for points in (early, late):
        levels = [y for y, _ in rise_states(points, 4, 0.0)]
        assert levels == pytest.approx([0.25, 0.75, 1.25, 1.75])


def test_rise_states_need_a_rise():
    with pytest.raises(HandError, match="does not rise"):
        rise_states([(0.0, 1.0, 1.0), (1.0, 1.0, 1.0)], 4, 0.0)


class Scripted:
    """Returns a prepared run for each stop time."""

    def __init__(self, ends):
        self.ends = ends

    def run(self, start, stop):
        return [(0.0, 0.0, 0.0), (stop, self.ends[stop], 0.0)]


@pytest.mark.parametrize("ends, chosen", [({1.0: 3.0, 2.0: 3.0}, 1.0), ({1.0: 1.0, 2.0: 3.0}, 2.0),
                                          ({1.0: 1.0, 2.0: 1.0}, 2.0)])
def test_window_is_the_first_valid_run(ends, chosen):
    length, points = window_of(Scripted(ends), (0.0, 0.0), [1.0, 2.0], 2.97)
    assert length == chosen and points[-1][0] == chosen


# LEVEL UNDER LOAD

def test_level_under_load_against_the_closed_form():
    vt, full = 0.025852, 300e-15
    drains = [k * 1e-3 for k in range(301)]
    header = [full * (1 - math.exp(-v / vt)) for v in drains]
    ys = [3.0 + k * 1e-3 for k in range(301)]
    idle = [0.0] * len(ys)
    level = level_under_load(drains, header, 3.3, ys, idle, idle, full / 2)
    assert 3.3 - level == pytest.approx(vt * math.log(2), rel=1e-3)
    doubled = level_under_load(drains, header, 3.3, ys, idle, idle, 0.9 * full)
    assert 3.3 - doubled == pytest.approx(vt * math.log(10), rel=1e-3)


def test_load_past_the_header_fails():
    drains = [k * 1e-3 for k in range(301)]
    header = [100e-15] * len(drains)
    ys = [3.0 + k * 1e-3 for k in range(301)]
    idle = [0.0] * len(ys)
    with pytest.raises(HandError, match="not met"):
        level_under_load(drains, header, 3.3, ys, idle, idle, 200e-15)


def test_integrate_current():
    assert integrate_current([0.0, 1.0, 3.0], [1.0, 3.0, 3.0]) == pytest.approx(8.0)
    with pytest.raises(HandError, match="two or more"):
        integrate_current([0.0], [1.0])
