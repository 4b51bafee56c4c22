import math
import re
import struct

import pytest

from isoslice.characterise import cell, liberty, measure, rawfile, runs, verilog
from pathlib import Path

from isoslice.characterise.setup import Corner, SetupError, corners, fixture, header, load, options
from isoslice.ngspice import SimulationError, measures

CORNER = Corner("tt_027", "tt", 3.3, 27, {"vddl": 1.2})
ROOT = Path(__file__).resolve().parent.parent


# RAW FILES

def raw_header(names, points, flags="real"):
    lines = ["Title: test", "Date: now", "Plotname: Transient Analysis", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    return "\n".join(lines) + "\n"


def binary_raw(path, columns):
    names = list(columns)
    points = len(columns[names[0]])
    data = raw_header(names, points).encode() + b"Binary:\n"
    for index in range(points):
        data += struct.pack(f"<{len(names)}d", *(columns[name][index] for name in names))
    path.write_bytes(data)
    return path


def ascii_raw(path, columns):
    names = list(columns)
    points = len(columns[names[0]])
    text = raw_header(names, points) + "Values:\n"
    for index in range(points):
        text += f" {index}\t{columns[names[0]][index]!r}\n"
        text += "".join(f"\t{columns[name][index]!r}\n" for name in names[1:])
    path.write_text(text)
    return path


COLUMNS = {"time": [0.0, 1e-9, 2e-9], "v(y)": [0.0, 1.5, 3.3], "i(vvddh)": [-1e-15, -2e-15, -1e-15]}


def test_binary_raw_reads(tmp_path):
    plot = rawfile.read(binary_raw(tmp_path / "a.raw", COLUMNS))[0]
    assert rawfile.vector(plot, "V(Y)") == COLUMNS["v(y)"]
    assert rawfile.vector(plot, "i(vvddh)") == COLUMNS["i(vvddh)"]


def test_ascii_raw_reads(tmp_path):
    plot = rawfile.read(ascii_raw(tmp_path / "a.raw", COLUMNS))[0]
    assert rawfile.vector(plot, "time") == COLUMNS["time"]


def test_missing_raw_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(tmp_path / "none.raw")


def test_truncated_binary_raw_fails(tmp_path):
    path = binary_raw(tmp_path / "a.raw", COLUMNS)
    path.write_bytes(path.read_bytes()[:-5])
    with pytest.raises(rawfile.RawError, match="binary block"):
        rawfile.read(path)


def test_garbled_ascii_raw_fails(tmp_path):
    path = ascii_raw(tmp_path / "a.raw", COLUMNS)
    path.write_text(path.read_text().replace(repr(1.5), "1.5x"))
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_garbled_header_fails(tmp_path):
    path = binary_raw(tmp_path / "a.raw", COLUMNS)
    path.write_bytes(path.read_bytes().replace(b"No. Points: 3", b"No. Points: three"))
    with pytest.raises(rawfile.RawError):
        rawfile.read(path)


def test_complex_plot_refused(tmp_path):
    path = tmp_path / "a.raw"
    path.write_bytes(raw_header(["frequency"], 1, flags="complex").encode() + b"Binary:\n" + bytes(16))
    with pytest.raises(rawfile.RawError, match="only real"):
        rawfile.read(path)


def test_nan_in_raw_fails(tmp_path):
    columns = dict(COLUMNS, **{"v(y)": [0.0, math.nan, 3.3]})
    with pytest.raises(rawfile.RawError, match="not finite"):
        rawfile.read(binary_raw(tmp_path / "a.raw", columns))


def test_missing_vector_fails(tmp_path):
    plot = rawfile.read(binary_raw(tmp_path / "a.raw", COLUMNS))[0]
    with pytest.raises(rawfile.RawError):
        rawfile.vector(plot, "v(va)")


# MEASURES

def test_missing_measure_fails():
    with pytest.raises(SimulationError, match="q_input"):
        measures("q_supply = -1.0e-14\n", ["q_supply", "q_input"])


def test_crossing_interpolates_and_keeps_direction():
    time, values = [0.0, 1.0, 2.0], [0.0, 2.0, 0.0]
    assert measure.crossing(time, values, 1.0, rising=True) == pytest.approx(0.5)
    assert measure.crossing(time, values, 1.0, rising=False) == pytest.approx(1.5)


def test_level_just_past_the_peak_is_never_crossed():
    with pytest.raises(measure.MeasureError):
        measure.crossing([0.0, 1.0], [0.0, 2.0], 2.0 + 1e-9, rising=True)


def test_integral_of_a_ramp():
    assert measure.integral([0.0, 1.0, 2.0], [0.0, 1.0, 2.0], 0.5, 1.5) == pytest.approx(1.0)


def test_integral_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.integral([0.0, 1.0], [1.0, 1.0], 0.0, 1.1)


def test_agreement_just_inside_and_just_past_one_percent():
    measure.agree(100.0, 99.01, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.agree(100.0, 98.99, 0.01)
    with pytest.raises(measure.MeasureError):
        measure.agree(98.99, 100.0, 0.01)


def test_worst_state_in_both_orders():
    assert measure.worst_state({"A": 2e-12, "!A": 1e-12}) == "A"
    assert measure.worst_state({"A": 1e-12, "!A": 2e-12}) == "!A"


def test_worst_state_refuses_nan_and_nothing():
    with pytest.raises(measure.MeasureError):
        measure.worst_state({"A": math.nan, "!A": 1e-12})
    with pytest.raises(measure.MeasureError):
        measure.worst_state({})


def test_ramp_full_swing_from_slew():
    assert runs.ramp(6e-9) == pytest.approx(10e-9)
    with pytest.raises(ValueError):
        runs.ramp(0.0)


def test_ramp_points_lie_on_one_line():
    fields = [float(value) for value in runs.ramp_points(1e-6, 10e-9, 1.2, 0.0).split()]
    times, levels = fields[0::2], fields[1::2]
    assert len(times) == runs.RAMP_SEGMENTS + 1
    for time, level in zip(times, levels):
        assert level == pytest.approx(1.2 - 1.2 * (time - 1e-6) / 10e-9, abs=1e-6)


def test_internal_energy_takes_off_leakage_and_the_load():
    found = {"supply_charge": 100e-15, "window": 2.0}
    rise = cell.internal_energy(found, "supply_charge", CORNER, "rise", 5e-15, 1e-15)
    fall = cell.internal_energy(found, "supply_charge", CORNER, "fall", 5e-15, 1e-15)
    assert rise == pytest.approx(330e-15 - 2e-15 - 5e-15 * 3.3 ** 2)
    assert fall == pytest.approx(330e-15 - 2e-15)


def test_hold_states_just_past_their_levels_fail():
    good = {"!A": {"y": 0.9 * 3.3 + 1e-6}, "A": {"y": 0.1 * 3.3 - 1e-6}}
    cell.check_states(CORNER, good)
    with pytest.raises(SimulationError):
        cell.check_states(CORNER, {"!A": {"y": 0.9 * 3.3 - 1e-6}, "A": good["A"]})
    with pytest.raises(SimulationError):
        cell.check_states(CORNER, {"!A": good["!A"], "A": {"y": 0.1 * 3.3 + 1e-6}})


# CONFIGURATION

def test_corners_merge_by_name():
    found = corners({"corner": [{"name": "tt_027", "process": "tt", "vdd": 3.3, "temp": 27,
                                 "params": {"vddl": 1.2}},
                                {"name": "tt_027", "lib": ["lib/x.lib"]}]})
    assert found["tt_027"].vddl == 1.2


def test_corner_with_unknown_process_fails():
    with pytest.raises(SetupError):
        corners({"corner": [{"name": "x", "process": "nokit", "vdd": 3.3, "temp": 27}]})


def test_options_without_the_gmin_floor_fail():
    with pytest.raises(SetupError):
        options({"spice": {"options": "reltol=1e-4"}})


SLOW = {"name": "ss_125", "process": "ss", "vdd": 3.0, "temp": 125, "res": "wcs", "cap": "wcs",
        "params": {"vddl": 1.08}}
GMIN = {"spice": {"options": "gmin=1e-18"}}


def test_resistor_and_capacitor_sections_follow_the_corner():
    found = corners({"corner": [SLOW, dict(SLOW, name="tt_027", process="tt", res="typ", cap="typ")]})
    slow = "\n".join(header(found["ss_125"], GMIN))
    typical = "\n".join(header(found["tt_027"], GMIN))
    assert "cornerRES.lib res_wcs" in slow and "cornerCAP.lib cap_wcs" in slow and "hbt_typ" in slow
    assert "cornerRES.lib res_typ" in typical and "cornerCAP.lib cap_typ" in typical
    assert "cornerDIO.lib dio_ss" in slow


def test_passives_default_to_typical_and_refuse_other_names():
    plain = corners({"corner": [{"name": "x", "process": "tt", "vdd": 3.3, "temp": 27}]})["x"]
    assert (plain.res, plain.cap, plain.hbt) == ("typ", "typ", "typ")
    with pytest.raises(SetupError, match="res"):
        corners({"corner": [dict(SLOW, res="worst")]})


def test_the_locked_slow_corner_takes_worst_case_passives():
    slow = corners(load())["ss_125"]
    assert (slow.res, slow.cap) == ("wcs", "wcs")


FIXTURE = "\nXNBL VDDH VSS ddnwpsub ab=1p pb=4u\n\nXMP VDDH VSS ddnwpsub ab=2p pb=6u\n"


def test_fixture_lines_of_the_named_cell_only():
    config = {"cell": [{"name": "ls_dls_inv_1", "fixture": FIXTURE}, {"name": "other", "fixture": "R1 A Y 1"}]}
    assert fixture(config, "ls_dls_inv_1") == ["XNBL VDDH VSS ddnwpsub ab=1p pb=4u", "XMP VDDH VSS ddnwpsub ab=2p pb=6u"]
    assert fixture(config, "none") == []
    with pytest.raises(SetupError):
        fixture({"cell": [{"name": "x", "fixture": ["R1 A Y 1"]}]}, "x")


def test_every_characterisation_deck_carries_the_fixture():
    config = {"cell": [{"name": "ls_dls_inv_1", "fixture": FIXTURE}]} | GMIN
    point = runs.Point("ls_dls_inv_1", CORNER, "rise", 20e-9, 5e-15)
    arc, _, _ = runs.arc_deck(point, config, 1e-3)
    hold = runs.hold_deck("ls_dls_inv_1", CORNER, config, 0.0, 1e-3)
    for text in (arc, hold):
        lines = text.splitlines()
        assert "XNBL VDDH VSS ddnwpsub ab=1p pb=4u" in lines and "XMP VDDH VSS ddnwpsub ab=2p pb=6u" in lines
        assert lines.index("XNBL VDDH VSS ddnwpsub ab=1p pb=4u") > lines.index("xdut a y vddh vss ls_dls_inv_1")


# INPUT LIMITS

def limits_deck(tmp_path, line):
    path = tmp_path / "limits.sp"
    path.write_text(f"* limits\n.option gmin=1e-18\n{line}\n.end\n")
    return path


def test_input_limits_from_the_bench(tmp_path):
    assert cell.input_limits(limits_deck(tmp_path, ".param vil=20m vih=0.5")) == pytest.approx((0.02, 0.5))


@pytest.mark.parametrize("line, message", [
    (".param vih=500m", "no vil"),
    (".param vil=20m vil=30m vih=500m", "twice"),
    (".param vil=20mm vih=500m", "not a number"),
    (".param vil=500m vih=500m", "out of order"),
    (".param vil=-1m vih=500m", "out of order"),
])
def test_garbled_input_limits_fail(tmp_path, line, message):
    with pytest.raises(SimulationError, match=message):
        cell.input_limits(limits_deck(tmp_path, line))


def test_missing_input_limit_bench_fails(tmp_path):
    with pytest.raises(SimulationError, match="no input limit bench"):
        cell.input_limits(tmp_path / "none.sp")


def test_input_limits_lie_inside_the_trip_rows():
    rows = {row["name"]: row for row in load().get("spec", [])}
    vil, vih = cell.input_limits(ROOT / cell.CELLS["ls_dls_inv_1"]["limits"])
    assert vil * 1e3 < rows["inv_vtrip_fall"]["min"]
    assert vih * 1e3 > rows["inv_vtrip_rise"]["max"]


def test_committed_liberty_carries_the_bench_limits():
    vil, vih = cell.input_limits(ROOT / cell.CELLS["ls_dls_inv_1"]["limits"])
    for name in ("tt_027", "ss_125"):
        library = liberty.parse((ROOT / "lib" / f"isoslice_{name}.lib").read_text())
        group = liberty.one(library, "input_voltage", "ls_dls_inv_1_A")
        assert group["vil"] == pytest.approx(vil)
        assert group["vih"] == pytest.approx(vih)
        pin = liberty.one(liberty.one(library, "cell", "ls_dls_inv_1"), "pin", "A")
        assert pin["input_voltage"] == "ls_dls_inv_1_A"


# LIBERTY

SLEWS = (5e-9, 20e-9)
LOADS = (1e-15, 20e-15)


def summary(**changes):
    tables = {kind: [[1e-9, 2e-9], [3e-9, 4e-9]] for kind in
              ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
    tables |= {"rise_power": [[1e-14, 2e-14], [3e-14, 4e-14]], "fall_power": [[1e-14, 2e-14], [3e-14, 4e-14]]}
    found = {"name": "ls_dls_inv_1", "area": 1209.6, "function": "!A", "input": "A", "output": "Y",
             "vil": 0.02, "vih": 0.5,
             "vddl_range": (1.08, 1.32), "vddh_range": (2.97, 3.63), "capacitance": 16e-15,
             "rise_capacitance": 16e-15, "fall_capacitance": 15e-15, "max_capacitance": 20e-15,
             "leakage": {"!A": 1e-14, "A": 3e-14}, "tables": tables}
    return found | changes


def test_liberty_round_trip():
    text = liberty.write("isoslice_tt_027", CORNER, [summary()], SLEWS, LOADS, ["test"])
    library = liberty.parse(text)
    assert liberty.index(library, "delay_template", "index_1") == [5.0, 20.0]
    cell_group = liberty.one(library, "cell", "ls_dls_inv_1")
    assert cell_group["cell_leakage_power"] == 0.03
    assert verilog.reference_delay(library, "ls_dls_inv_1", "cell_fall", 20.0, 1.0) == pytest.approx(3.0)


def test_load_just_past_max_capacitance_fails():
    with pytest.raises(liberty.LibertyError, match="max_capacitance"):
        liberty.write("x", CORNER, [summary(max_capacitance=19.99e-15)], SLEWS, LOADS, [])


def test_table_that_misses_a_point_fails():
    broken = summary()
    broken["tables"]["cell_rise"] = [[1e-9], [3e-9]]
    with pytest.raises(liberty.LibertyError):
        liberty.write("x", CORNER, [broken], SLEWS, LOADS, [])


def test_garbled_liberty_fails():
    text = liberty.write("x", CORNER, [summary()], SLEWS, LOADS, [])
    with pytest.raises(liberty.LibertyError, match="near line"):
        liberty.parse(text.replace("timing_sense : negative_unate;", "timing_sense negative_unate;"))
    with pytest.raises(liberty.LibertyError, match="end of the text"):
        liberty.parse(text[:-3])
    with pytest.raises(liberty.LibertyError, match="end of the text"):
        liberty.parse("")
    with pytest.raises(liberty.LibertyError, match="the top groups are cell, not one library"):
        liberty.parse("cell (x) { area : 1; }")
    with pytest.raises(liberty.LibertyError, match="the top groups are library, library, not one library"):
        liberty.parse(text + text)


@pytest.mark.parametrize("old, new, message", [
    ('"1, 2", \\', '"1, 2x", \\', "table cell_rise holds a value that is no number"),
    ('"1, 2", \\', '"1, nan", \\', "table cell_rise holds a value that is not finite"),
    ('index_1 ("5, 20");', 'index_1 ("5, twenty");', "template delay_template index_1 holds a value"),
], ids=["letter", "nan", "index"])
def test_garbled_number_fails(old, new, message):
    library = liberty.parse(liberty.write("x", CORNER, [summary()], SLEWS, LOADS, []).replace(old, new, 1))
    with pytest.raises(liberty.LibertyError, match=message):
        verilog.reference_delay(library, "ls_dls_inv_1", "cell_rise", 5.0, 1.0)


def test_input_voltage_round_trip():
    library = liberty.parse(liberty.write("x", CORNER, [summary()], SLEWS, LOADS, []))
    group = liberty.one(library, "input_voltage", "ls_dls_inv_1_A")
    assert group["vil"] == 0.02 and group["vih"] == 0.5
    assert group["vimax"] == 1.32


@pytest.mark.parametrize("vil, vih", [(0.5, 0.5), (0.02, 1.08 + 1e-6), (-1e-6, 0.5)])
def test_input_voltage_out_of_order_fails(vil, vih):
    with pytest.raises(liberty.LibertyError, match="vil"):
        liberty.write("x", CORNER, [summary(vil=vil, vih=vih)], SLEWS, LOADS, [])


def test_input_voltage_at_the_edge_of_the_range_is_written():
    liberty.write("x", CORNER, [summary(vil=0.0, vih=1.08)], SLEWS, LOADS, [])


def test_reference_off_the_grid_fails():
    library = liberty.parse(liberty.write("x", CORNER, [summary()], SLEWS, LOADS, []))
    with pytest.raises(liberty.LibertyError):
        verilog.reference_delay(library, "ls_dls_inv_1", "cell_rise", 10.0, 1.0)


# VERILOG

MODULE = "module m (input A, output Y);\n  assign Y = ~A;\nendmodule\n"


def library_with(rise):
    tables = summary()["tables"] | {"cell_rise": [[rise, rise], [rise, rise]]}
    return liberty.parse(liberty.write("x", CORNER, [summary(tables=tables)], SLEWS, LOADS, []))


def test_specify_takes_least_and_greatest_in_both_orders():
    slow, fast = library_with(8e-9), library_with(2e-9)
    line = verilog.specify(slow, [fast], "ls_dls_inv_1", "A", "Y", 5.0, 1.0)[-2]
    assert "(2:8:8," in line
    line = verilog.specify(fast, [slow], "ls_dls_inv_1", "A", "Y", 5.0, 1.0)[-2]
    assert "(2:2:8," in line


def test_generated_block_is_replaced_whole():
    library = library_with(2e-9)
    block = verilog.specify(library, [], "ls_dls_inv_1", "A", "Y", 5.0, 1.0)
    once = verilog.rewrite(MODULE, block)
    assert verilog.rewrite(once, block) == once


def test_specify_is_replaced_not_added_twice():
    block = ["  specify", "    (A => Y) = (1, 2);", "  endspecify"]
    once = verilog.rewrite(MODULE, block)
    twice = verilog.rewrite(once, ["  specify", "    (A => Y) = (3, 4);", "  endspecify"])
    lines = [line.strip() for line in twice.splitlines()]
    assert lines.count("specify") == 1 and "(3, 4)" in twice and "(1, 2)" not in twice


def test_module_without_endmodule_fails():
    with pytest.raises(liberty.LibertyError):
        verilog.rewrite("module m;\n", ["  specify", "  endspecify"])


# VERILOG FROM THE LIBERTY FILES

from isoslice.characterise.__main__ import write_verilog  # noqa: E402

GARBLED = ROOT / "tests" / "cases" / "liberty_garbled.lib"
TIMING = re.compile(r"\n      timing \(\) \{.*?\n      \}", re.DOTALL)
CELL_FALL = re.compile(r"\n        cell_fall \(delay_template\) \{.*?\n        \}", re.DOTALL)


def liberty_folder(tmp_path, typical):
    """The committed ss_125 file beside the given text as tt_027."""
    folder = tmp_path / "lib"
    folder.mkdir()
    (folder / "isoslice_tt_027.lib").write_text(typical)
    (folder / "isoslice_ss_125.lib").write_text((ROOT / "lib" / "isoslice_ss_125.lib").read_text())
    return folder


def test_committed_liberty_gives_the_committed_verilog(tmp_path):
    write_verilog(ROOT / "lib", target=tmp_path)
    assert (tmp_path / "ls_dls_inv_1.v").read_bytes() == (ROOT / "verilog" / "ls_dls_inv_1.v").read_bytes()


def test_garbled_liberty_stops_the_verilog_writer(tmp_path):
    folder = liberty_folder(tmp_path, GARBLED.read_text())
    with pytest.raises(liberty.LibertyError) as caught:
        write_verilog(folder, target=tmp_path / "verilog")
    assert str(caught.value) == ("isoslice_tt_027.lib: unreadable Liberty, near line 89: expected '(' | ':' "
                                 "but found 'negative_unate'")
    assert not (tmp_path / "verilog").exists()


@pytest.mark.parametrize("pattern, message", [
    (TIMING, "isoslice_tt_027: ls_dls_inv_1 has 0 timing groups, not one"),
    (CELL_FALL, "isoslice_tt_027: expected one cell_fall in timing, found 0"),
], ids=["timing", "cell_fall"])
def test_liberty_without_a_timing_group_stops_the_verilog_writer(tmp_path, pattern, message):
    text = (ROOT / "lib" / "isoslice_tt_027.lib").read_text()
    assert len(pattern.findall(text)) == 1
    folder = liberty_folder(tmp_path, pattern.sub("", text))
    with pytest.raises(liberty.LibertyError, match=f"^{re.escape(message)}$"):
        write_verilog(folder, target=tmp_path / "verilog")
    assert not (tmp_path / "verilog").exists()


def test_missing_liberty_file_stops_the_verilog_writer(tmp_path):
    folder = liberty_folder(tmp_path, (ROOT / "lib" / "isoslice_tt_027.lib").read_text())
    (folder / "isoslice_ss_125.lib").unlink()
    with pytest.raises(liberty.LibertyError, match="no Liberty file .*isoslice_ss_125.lib"):
        write_verilog(folder, target=tmp_path / "verilog")


def test_table_smaller_than_its_template_fails():
    text = liberty.write("x", CORNER, [summary()], SLEWS, LOADS, [])
    whole = "\n".join(liberty.table("cell_rise", "delay_template", [[1.0, 2.0], [3.0, 4.0]], 8))
    assert text.count(whole) == 1
    one_row = "\n".join(liberty.table("cell_rise", "delay_template", [[1.0, 2.0]], 8))
    library = liberty.parse(text.replace(whole, one_row))
    with pytest.raises(liberty.LibertyError, match="cell_rise is not 2 by 2 like delay_template"):
        verilog.reference_delay(library, "ls_dls_inv_1", "cell_rise", 5.0, 1.0)


# HAND CHECK OF THE RISE ENERGY

from isoslice.characterise import hand  # noqa: E402


def test_supply_charge_counts_the_header_and_the_vddh_plates():
    capacitors = [("c1", "Y", "VSS", 2e-15), ("c2", "Y", "VDDH", 1e-15), ("c3", "Y", "va", 5e-15),
                  ("c4", "va", "A", 1e-15), ("c5", "A", "VDDH", 3e-15)]
    steps = {"Y": 3.0, "va": 1.0, "A": -1.0}
    # c1 2f*3, c2 none net, c3 inside, c4 1f*(1+1), c5 plate 3f*1
    assert hand.supply_charge(capacitors, steps) == pytest.approx(6e-15 + 2e-15 + 3e-15)


def summary_for_hand(energy, load=5e-15):
    row = dict(hand.POINT, energy_j=energy)
    return {"tt_027": [{"vdd": 3.3, "vddl": 1.2, "rows": [row],
                        "levels": {"!A": {"y": 3.3, "va": 3.3}, "A": {"y": 0.0, "va": 1.7}}}]}


CAPACITORS = [("c1", "Y", "VSS", 1e-15)]


def hand_energy():
    steps = {"Y": 3.3, "va": 1.6, "A": -1.2}
    return 3.3 * hand.supply_charge(CAPACITORS + [("load", "Y", "VSS", 5e-15)], steps)


def test_rise_energy_just_inside_and_just_past_the_band():
    load_energy = 5e-15 * 3.3 ** 2
    for ratio, passed in ((0.95 + 1e-6, True), (0.95 - 1e-6, False), (1.5 - 1e-6, True), (1.5 + 1e-6, False)):
        energy = ratio * hand_energy() - load_energy
        assert hand.rise_check(summary_for_hand(energy), CAPACITORS)["passed"] is passed


def test_missing_corner_or_point_fails():
    with pytest.raises(hand.HandError):
        hand.rise_check({}, CAPACITORS)
    broken = summary_for_hand(1e-14)
    broken["tt_027"][0]["rows"] = []
    with pytest.raises(hand.HandError):
        hand.rise_check(broken, CAPACITORS)


def test_worst_disagreement_in_both_orders():
    first = {"rows": [{"energy_j": 100.0, "energy_own_j": 99.0}, {"energy_j": 10.0, "energy_own_j": 10.0}],
             "leakage": {"A": 1.0}, "leakage_own": {"A": 1.0}}
    second = {"rows": [{"energy_j": 10.0, "energy_own_j": 10.0}], "leakage": {"A": 2.0}, "leakage_own": {"A": 1.9}}
    assert cell.worst_disagreement([first, second]) == pytest.approx(0.05)
    assert cell.worst_disagreement([second, first]) == pytest.approx(0.05)
    with pytest.raises(SimulationError):
        cell.worst_disagreement([])
