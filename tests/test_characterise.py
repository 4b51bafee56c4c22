import math
import re
import struct

import pytest

from isoslice.characterise import cell, liberty, measure, rawfile, runs, setup, verilog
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


@pytest.mark.parametrize("name, high, low", [("ls_dls_inv_1", "!A", "A"), ("ls_dls_buf_1", "A", "!A")])
def test_hold_states_just_past_their_levels_fail(name, high, low):
    good = {high: {"y": 0.9 * 3.3 + 1e-6}, low: {"y": 0.1 * 3.3 - 1e-6}}
    cell.check_states(name, CORNER, good)
    with pytest.raises(SimulationError, match="not high"):
        cell.check_states(name, CORNER, {high: {"y": 0.9 * 3.3 - 1e-6}, low: good[low]})
    with pytest.raises(SimulationError, match="not low"):
        cell.check_states(name, CORNER, {high: good[high], low: {"y": 0.1 * 3.3 + 1e-6}})


def test_hold_states_of_the_other_cell_fail():
    inverter = {"!A": {"y": 3.3}, "A": {"y": 0.0}}
    with pytest.raises(SimulationError):
        cell.check_states("ls_dls_buf_1", CORNER, inverter)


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


ISLAND_LINES = ("XISLAND xdut.va vddh dpwdnw l=8.84u w=8.91u aw=33.5808p pw=23.18u", ".nodeset v(xdut.va)=1.5")


@pytest.fixture
def drawn_island(monkeypatch):
    monkeypatch.setattr(runs.islands, "lines", lambda cell: ISLAND_LINES)


@pytest.mark.parametrize("kind, island", [("island", True), ("bare", False)])
def test_each_netlist_takes_the_fixture_with_or_without_the_island(any_netlist, drawn_island, kind, island):
    config = {"cell": [{"name": "ls_dls_inv_1", "fixture": FIXTURE}]} | GMIN
    arc, _, _ = runs.arc_deck(runs.Point("ls_dls_inv_1", CORNER, "rise", 20e-9, 5e-15, kind), config, 1e-3)
    hold = runs.hold_deck("ls_dls_inv_1", CORNER, config, 0.0, 1e-3, kind)
    for text in (arc, hold):
        lines = text.splitlines()
        assert "XNBL VDDH VSS ddnwpsub ab=1p pb=4u" in lines and "XMP VDDH VSS ddnwpsub ab=2p pb=6u" in lines
        assert all((line in lines) is island for line in ISLAND_LINES)


def test_share_runs_without_the_island(any_netlist, drawn_island):
    config = {"cell": [{"name": "ls_dls_inv_1", "fixture": FIXTURE}]} | GMIN
    text, _ = runs.share_deck("ls_dls_inv_1", CORNER, config, 5e-15, ["xdut.va"])
    assert not any(line in text.splitlines() for line in ISLAND_LINES)


@pytest.mark.parametrize("kind, island", [("island", True), ("bare", False)])
def test_fixture_that_carries_the_drawn_island_gives_it_once(any_netlist, drawn_island, kind, island):
    fixture_text = FIXTURE + "\nXISLAND xdut.va VDDH dpwdnw l=8.84u w=8.91u aw=33.5808p pw=23.18u\n.nodeset v(xdut.va)=1.5\n"
    config = {"cell": [{"name": "ls_dls_inv_1", "fixture": fixture_text}]} | GMIN
    lines = [line.lower() for line in runs.cell_lines("ls_dls_inv_1", CORNER, config, kind)]
    assert all(lines.count(line.lower()) == (1 if island else 0) for line in ISLAND_LINES), lines
    assert "xnbl vddh vss ddnwpsub ab=1p pb=4u" in lines


@pytest.mark.parametrize("line", [
    "XISLAND xdut.va VDDH dpwdnw l=8.84u w=8.91u aw=33.6p pw=23.18u",
    "XISLAND xdut.y VDDH dpwdnw l=8.84u w=8.91u aw=33.5808p pw=23.18u",
])
def test_fixture_island_unlike_the_drawn_one_fails(any_netlist, drawn_island, line):
    config = {"cell": [{"name": "ls_dls_inv_1", "fixture": FIXTURE + f"\n{line}\n.nodeset v(xdut.va)=1.5\n"}]} | GMIN
    for kind in runs.NETLISTS:
        with pytest.raises(SimulationError, match="not the drawn island"):
            runs.cell_lines("ls_dls_inv_1", CORNER, config, kind)


@pytest.mark.parametrize("line, island", [
    ("XISLAND xdut.va VDDH dpwdnw l=8.84u w=8.91u aw=33.5808p pw=23.18u", True),
    ("xisland xdut.va vddh DPWDNW", True),
    (".NODESET v(xdut.va)=1.5", True),
    ("XNBL VDDH VSS ddnwpsub l=8.84u w=8.91u ab=60.7608p pb=31.18u", False),
    ("XODD dpwdnw VSS ddnwpsub", False),
    ("Dplain xdut.va VDDH dpwdnw", False),
    ("Iload Y VSS 10f", False),
    ("", False),
])
def test_island_lines_by_their_model(line, island):
    assert setup.is_island_line(line) is island


def test_fixture_with_a_continuation_line_is_refused():
    with pytest.raises(SetupError, match="continues"):
        setup.without_island(["XISLAND xdut.va VDDH dpwdnw l=8.84u w=8.91u", "+ aw=33.5808p pw=23.18u"])


def test_unknown_netlist_fails(any_netlist):
    with pytest.raises(SimulationError, match="netlist must be one of"):
        runs.cell_lines("ls_dls_inv_1", CORNER, GMIN, "liberty")


# ISLAND LINES

HEADER = {"length_um": 8.84, "width_um": 8.91, "island_area_um2": 33.5808, "island_perimeter_um": 23.18}


def test_island_diode_and_hint_on_every_va():
    from isoslice.characterise import islands
    assert islands.island_lines("ls_dls_inv_1", HEADER) == [
        "XISLAND xdut.va vddh dpwdnw l=8.84u w=8.91u aw=33.5808p pw=23.18u", ".nodeset v(xdut.va)=1.5"]
    lines = islands.island_lines("ls_dls_buf_1", HEADER)
    assert [line.split()[:4] for line in lines[:2]] == [["XISLAND1", "xdut.va1", "vddh", "dpwdnw"],
                                                       ["XISLAND2", "xdut.va2", "vddh", "dpwdnw"]]
    assert lines[2] == ".nodeset v(xdut.va1)=1.5 v(xdut.va2)=1.5"


def test_island_lines_take_the_built_slice():
    """The island of each built slice, as isoslice/junctions.py also holds the leakage bench to."""
    from isoslice import junctions
    from isoslice.characterise import islands
    for cell in ("ls_dls_inv_1", "ls_dls_buf_1"):
        header = junctions.drawn_stages(cell)[0][0]
        expected = islands.island_lines(cell, header)
        assert list(islands.lines(cell)) == expected
        assert "aw=33.5808p pw=23.18u" in expected[0]


def test_unreadable_slice_fails_with_the_cell_named(monkeypatch, tmp_path):
    from isoslice.characterise import islands
    monkeypatch.setattr(islands, "GDS", tmp_path / "{cell}.gds")
    islands.lines.cache_clear()
    try:
        with pytest.raises(SimulationError, match="ls_dls_inv_1"):
            islands.lines("ls_dls_inv_1")
    finally:
        islands.lines.cache_clear()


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


@pytest.mark.parametrize("cell_name", sorted(cell.CELLS))
def test_committed_liberty_carries_the_bench_limits(cell_name):
    vil, vih = cell.input_limits(ROOT / cell.CELLS[cell_name]["limits"])
    for name in ("tt_027", "ss_125"):
        library = liberty.parse((ROOT / "lib" / f"isoslice_{name}.lib").read_text())
        group = liberty.one(library, "input_voltage", f"{cell_name}_A")
        assert group["vil"] == pytest.approx(vil)
        assert group["vih"] == pytest.approx(vih)
        pin = liberty.one(liberty.one(library, "cell", cell_name), "pin", "A")
        assert pin["input_voltage"] == f"{cell_name}_A"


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


@pytest.mark.parametrize("name", sorted(cell.CELLS))
def test_committed_liberty_gives_the_committed_verilog(tmp_path, name):
    write_verilog(ROOT / "lib", target=tmp_path, names=[name])
    assert (tmp_path / f"{name}.v").read_bytes() == (ROOT / "verilog" / f"{name}.v").read_bytes()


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
    assert len(pattern.findall(text)) == len(cell.CELLS)
    assert text.index("cell (ls_dls_inv_1)") < text.index("cell (ls_dls_buf_1)")
    folder = liberty_folder(tmp_path, pattern.sub("", text, count=1))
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


def summary_for_hand(energy, load=5e-15, island_energy=None):
    """A summary whose run without the island junctions gives energy; the run with them, which
    the tables may take, gives island_energy."""
    taken = energy if island_energy is None else max(energy, island_energy)
    row = dict(hand.POINT, energy_j=taken, bare_energy_j=energy,
               island_energy_j=energy if island_energy is None else island_energy)
    bare = {"!A": {"y": 3.3, "va": 3.3}, "A": {"y": 0.0, "va": 1.7}}
    return {"tt_027": [{"name": "ls_dls_inv_1", "vdd": 3.3, "vddl": 1.2, "rows": [row],
                        "levels": {"bare": bare, "island": {"!A": {"y": 3.3, "va": 3.0}, "A": {"y": 0.0, "va": 2.5}}}}]}


CAPACITORS = [("c1", "Y", "VSS", 1e-15)]


def hand_energy():
    steps = {"Y": 3.3, "va": 1.6, "A": -1.2}
    return 3.3 * hand.supply_charge(CAPACITORS + [("load", "Y", "VSS", 5e-15)], steps)


def test_rise_energy_just_inside_and_just_past_the_band():
    load_energy = 5e-15 * 3.3 ** 2
    for ratio, passed in ((0.95 + 1e-6, True), (0.95 - 1e-6, False), (1.5 - 1e-6, True), (1.5 + 1e-6, False)):
        energy = ratio * hand_energy() - load_energy
        assert hand.rise_check(summary_for_hand(energy), CAPACITORS)["passed"] is passed


def test_hand_check_takes_the_run_without_the_island_junctions():
    """The hand figure is of the extracted wiring alone, so it is held to that run's energy and
    levels, whichever run the table took."""
    energy = 1.2 * hand_energy() - 5e-15 * 3.3 ** 2
    for island_energy in (0.5 * energy, 3.0 * energy):
        assert hand.rise_check(summary_for_hand(energy, island_energy=island_energy), CAPACITORS)["ratio"] == \
            pytest.approx(1.2)


def test_missing_corner_or_point_fails():
    with pytest.raises(hand.HandError):
        hand.rise_check({}, CAPACITORS)
    broken = summary_for_hand(1e-14)
    broken["tt_027"][0]["rows"] = []
    with pytest.raises(hand.HandError):
        hand.rise_check(broken, CAPACITORS)


def test_hand_check_takes_the_inverter_wherever_it_stands():
    energy = 1.2 * hand_energy() - 5e-15 * 3.3 ** 2
    found = summary_for_hand(energy)
    buffer = dict(found["tt_027"][0], name="ls_dls_buf_1",
                  rows=[dict(found["tt_027"][0]["rows"][0], energy_j=1e-9, bare_energy_j=1e-9)])
    for cells in ([buffer, found["tt_027"][0]], [found["tt_027"][0], buffer]):
        assert hand.rise_check({"tt_027": cells}, CAPACITORS)["ratio"] == pytest.approx(1.2)
    with pytest.raises(hand.HandError, match="0 entries for ls_dls_inv_1"):
        hand.rise_check({"tt_027": [buffer]}, CAPACITORS)


def test_worst_disagreement_in_both_orders():
    first = {"rows": [{"energy_j": 100.0, "energy_own_j": 99.0}, {"energy_j": 10.0, "energy_own_j": 10.0}],
             "leakage": {"A": 1.0}, "leakage_own": {"A": 1.0}}
    second = {"rows": [{"energy_j": 10.0, "energy_own_j": 10.0}], "leakage": {"A": 2.0}, "leakage_own": {"A": 1.9}}
    assert cell.worst_disagreement([first, second]) == pytest.approx(0.05)
    assert cell.worst_disagreement([second, first]) == pytest.approx(0.05)
    with pytest.raises(SimulationError):
        cell.worst_disagreement([])


# CELL SETTINGS

from isoslice.characterise import cells, share  # noqa: E402
from isoslice.characterise.__main__ import comments, main, share_landing  # noqa: E402
from test_decks import run_limit_problems  # noqa: E402


def input_levels(text):
    line = next(line for line in text.splitlines() if line.startswith("vin a 0 pwl("))
    values = [float(word) for word in line[len("vin a 0 pwl("):-1].split()]
    return values[1], values[-1]


@pytest.fixture
def any_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "netlist", lambda name: tmp_path / f"{name}.spice")


@pytest.mark.parametrize("name, edge, levels", [
    ("ls_dls_buf_1", "rise", (0.0, 1.2)), ("ls_dls_buf_1", "fall", (1.2, 0.0)),
    ("ls_dls_inv_1", "rise", (1.2, 0.0)), ("ls_dls_inv_1", "fall", (0.0, 1.2)),
])
def test_input_edge_follows_the_function(any_netlist, name, edge, levels):
    text, _, _ = runs.arc_deck(runs.Point(name, CORNER, edge, 20e-9, 5e-15), GMIN, 1e-3)
    assert input_levels(text) == levels


def edge_plot(a, y, va=3.0):
    """An edge with every VA of either cell starting at va."""
    time = [0.0, 1.0, 2.0, 3.0, 4.0]
    probes = {f"v(xdut.{name})": [va] * 5 for name in ("va", "va1", "va2")}
    return {"name": "Transient Analysis",
            "vectors": {"time": time, "v(a)": a, "v(y)": y, "i(vvddh)": [-1e-15] * 5, "i(vin)": [1e-15] * 5,
                        **probes}}


def test_buffer_delay_runs_from_a_rising_to_y_rising():
    log = "q_supply = -4e-15\nq_input = 4e-15\n"
    plot = edge_plot([0.0, 0.0, 1.2, 1.2, 1.2], [0.0, 0.0, 0.0, 3.3, 3.3])
    found = runs.result(runs.Point("ls_dls_buf_1", CORNER, "rise", 20e-9, 5e-15), plot, log, 0.5, 4.0, 3.0,
                        liberty.THRESHOLDS)
    assert found["delay"] == pytest.approx(2.5 - 1.5)
    with pytest.raises(measure.MeasureError):
        runs.result(runs.Point("ls_dls_inv_1", CORNER, "rise", 20e-9, 5e-15), plot, log, 0.5, 4.0, 3.0,
                    liberty.THRESHOLDS)


@pytest.mark.parametrize("va, fails", [(-0.051, True), (-0.049, False), (3.349, False), (3.351, True)])
def test_edge_from_a_false_operating_point_fails(va, fails):
    """A VA more than 50 mV past a rail at the start of an edge is the false state with the
    island's diode in breakdown, and the edge is refused."""
    log = "q_supply = -4e-15\nq_input = 4e-15\n"
    plot = edge_plot([0.0, 0.0, 1.2, 1.2, 1.2], [0.0, 0.0, 0.0, 3.3, 3.3], va)
    point = runs.Point("ls_dls_buf_1", CORNER, "rise", 20e-9, 5e-15)
    if fails:
        with pytest.raises(SimulationError, match="false operating point"):
            runs.result(point, plot, log, 0.5, 4.0, 3.0, liberty.THRESHOLDS)
    else:
        assert runs.result(point, plot, log, 0.5, 4.0, 3.0, liberty.THRESHOLDS)["delay"] == pytest.approx(1.0)


def test_cell_that_is_not_set_up_fails(any_netlist, tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "run", forbidden)
    with pytest.raises(SimulationError, match="no characterisation set up for ls_xc_1"):
        runs.arc_deck(runs.Point("ls_xc_1", CORNER, "rise", 20e-9, 5e-15), GMIN, 1e-3)
    with pytest.raises(SimulationError, match="no characterisation set up for ls_xc_1"):
        runs.hold_deck("ls_xc_1", CORNER, GMIN, 0.0, 1e-3)
    with pytest.raises(SimulationError, match="no characterisation set up for ls_xc_1"):
        runs.share_deck("ls_xc_1", CORNER, GMIN, 5e-15, [])
    with pytest.raises(SimulationError, match="no characterisation set up for ls_xc_1"):
        cell.characterise("ls_xc_1", CORNER, GMIN, tmp_path, 1.0)


def test_function_that_is_neither_sense_fails(monkeypatch):
    monkeypatch.setitem(cells.CELLS, "ls_dls_buf_1", dict(cells.CELLS["ls_dls_buf_1"], function="A & B"))
    with pytest.raises(SimulationError, match="neither"):
        cells.inverting("ls_dls_buf_1")
    with pytest.raises(liberty.LibertyError, match="neither"):
        liberty.sense(summary(function="A & B"))


def test_state_each_edge_ends_in():
    assert [cells.state_ending("ls_dls_inv_1", edge) for edge in ("rise", "fall")] == ["!A", "A"]
    assert [cells.state_ending("ls_dls_buf_1", edge) for edge in ("rise", "fall")] == ["A", "!A"]


def forbidden(*arguments, **keywords):
    raise AssertionError("no run may start")


def test_hold_deck_reads_the_probes_of_its_cell(any_netlist, monkeypatch):
    def measured(name):
        lines = runs.hold_deck(name, CORNER, GMIN, 0.0, 1e-3).splitlines()
        return [line for line in lines if line.startswith("meas tran") and "_end find v(xdut." in line]

    assert measured("ls_dls_buf_1") == ["meas tran va1_end find v(xdut.va1) at=0.001",
                                        "meas tran va2_end find v(xdut.va2) at=0.001"]
    assert measured("ls_dls_inv_1") == ["meas tran va_end find v(xdut.va) at=0.001"]
    monkeypatch.setitem(cells.CELLS, "ls_dls_buf_1", dict(cells.CELLS["ls_dls_buf_1"], probes={}))
    assert measured("ls_dls_buf_1") == []


def hold_plot():
    return {"name": "Transient Analysis",
            "vectors": {"time": [0.0, 0.5e-3, 1e-3], "v(y)": [0.0] * 3, "i(vvddh)": [-1e-13] * 3}}


def test_buffer_hold_keeps_both_va_levels(any_netlist, tmp_path, monkeypatch):
    log = "i_average = -1e-13\ny_end = 1e-9\nva1_end = 3.29\nva2_end = 2.83\n"
    monkeypatch.setattr(runs, "run", lambda folder, text: log)
    monkeypatch.setattr(runs, "single_plot", lambda path: hold_plot())
    found = runs.leakage("ls_dls_buf_1", CORNER, GMIN, tmp_path, 0.0, 1e-3)
    assert (found["va1"], found["va2"]) == (3.29, 2.83) and "va" not in found
    monkeypatch.setattr(runs, "run", lambda folder, text: log.replace("va2_end = 2.83\n", ""))
    with pytest.raises(SimulationError, match="va2_end"):
        runs.leakage("ls_dls_buf_1", CORNER, GMIN, tmp_path, 0.0, 1e-3)


def fake_arcs(loads, charges, island=None):
    """Equal runs on both netlists, or with island the island run's figures changed by it."""
    found = {}
    for kind in runs.NETLISTS:
        for edge in ("rise", "fall"):
            for slew in cell.SLEWS + cell.FAST_SLEWS:
                for load in loads:
                    found[(kind, edge, slew, load)] = {
                        "delay": 1e-3, "transition": 2e-3, "settle": 1e-3, "window": 2.0,
                        "supply_charge": 1e-13, "supply_charge_own": 1e-13,
                        "input_charge": charges[edge], "input_charge_own": charges[edge],
                        **((island or {}) if kind == "island" else {})}
    return found


def both(held):
    return {kind: held for kind in runs.NETLISTS}


HELD = {"!A": {"power": 1e-15, "power_own": 1e-15, "y": 0.0, "va1": 3.3, "va2": 2.8},
        "A": {"power": 3e-15, "power_own": 3e-15, "y": 3.3, "va1": 1.7, "va2": 3.3}}


@pytest.mark.parametrize("name, rising_input, held", [
    ("ls_dls_buf_1", "rise", HELD),
    ("ls_dls_inv_1", "fall", {"!A": dict(HELD["A"], va=3.3), "A": dict(HELD["!A"], va=1.7)}),
])
def test_summary_follows_the_sense(name, rising_input, held):
    falling_input = {"rise": "fall", "fall": "rise"}[rising_input]
    arcs = fake_arcs(cells.CELLS[name]["loads"], {rising_input: 24e-15, falling_input: 12e-15})
    found = cell.summarise(name, CORNER, arcs, both(held), 1.0, (0.02, 0.5))
    assert found["rise_capacitance"] == pytest.approx(20e-15)
    assert found["fall_capacitance"] == pytest.approx(10e-15)
    high = "A" if name == "ls_dls_buf_1" else "!A"
    row = next(row for row in found["rows"] if row["edge"] == "rise" and row["load_f"] == 5e-15)
    assert row["energy_j"] == pytest.approx(1e-13 * 3.3 - held[high]["power"] * 2.0 - 5e-15 * 3.3 ** 2)
    probes = set(cells.CELLS[name]["probes"])
    assert set(found["levels"]) == set(runs.NETLISTS)
    assert all(set(levels) == {"y"} | probes for kind in runs.NETLISTS for levels in found["levels"][kind].values())


@pytest.mark.parametrize("island, taken", [
    ({"delay": 2e-3}, {"delay_s": ("island", 2e-3), "transition_s": ("island", 2e-3)}),
    ({"delay": 0.5e-3}, {"delay_s": ("bare", 1e-3), "transition_s": ("island", 2e-3)}),
    ({"transition": 3e-3, "delay": 0.5e-3}, {"delay_s": ("bare", 1e-3), "transition_s": ("island", 3e-3)}),
    ({"transition": 1e-3}, {"transition_s": ("bare", 2e-3)}),
])
def test_tables_take_the_slower_netlist_in_either_order(island, taken):
    """Each time is the greater of the two netlists', whichever is the greater; a tie names the
    island netlist, the cell as built."""
    arcs = fake_arcs(cells.CELLS["ls_dls_buf_1"]["loads"], {"rise": 24e-15, "fall": 12e-15}, island)
    found = cell.summarise("ls_dls_buf_1", CORNER, arcs, both(HELD), 1.0, (0.02, 0.5))
    row = next(row for row in found["rows"] if row["edge"] == "fall" and row["load_f"] == 5e-15)
    for figure, (kind, value) in taken.items():
        assert row[figure] == pytest.approx(value)
        if row["bare_" + figure] != row["island_" + figure]:
            assert row["taken_from"][figure] == kind
    first = next(row for row in found["rows"] if row["edge"] == "fall" and row["slew_s"] == cell.SLEWS[0]
                 and row["load_f"] == 5e-15)
    assert found["tables"]["cell_fall"][0][1] == first["delay_s"]
    assert found["tables"]["fall_transition"][0][1] == first["transition_s"]


@pytest.mark.parametrize("island_charge, kind", [(3e-13, "island"), (0.8e-13, "bare")])
def test_energy_takes_the_costlier_netlist_with_its_own_leakage(island_charge, kind):
    """Each netlist's energy takes off its own final state's leakage before the two are compared."""
    arcs = fake_arcs(cells.CELLS["ls_dls_buf_1"]["loads"], {"rise": 24e-15, "fall": 12e-15},
                     {"supply_charge": island_charge, "supply_charge_own": island_charge})
    held = {"bare": HELD, "island": {when: dict(state, power=2 * state["power"], power_own=2 * state["power_own"])
                                     for when, state in HELD.items()}}
    found = cell.summarise("ls_dls_buf_1", CORNER, arcs, held, 1.0, (0.02, 0.5))
    row = next(row for row in found["rows"] if row["edge"] == "fall" and row["load_f"] == 5e-15)
    expected = {"bare": 1e-13 * 3.3 - HELD["!A"]["power"] * 2.0,
                "island": island_charge * 3.3 - 2 * HELD["!A"]["power"] * 2.0}
    assert row["energy_j"] == pytest.approx(expected[kind]) and row["taken_from"]["energy_j"] == kind
    assert found["leakage"] == {when: 2 * state["power"] for when, state in HELD.items()}


def test_slower_refuses_a_figure_that_is_no_time():
    with pytest.raises(SimulationError, match="no positive figure"):
        cell.slower({"island": 0.0, "bare": 1.0})
    assert cell.slower({"island": 1.0, "bare": 1.0}) == "island"
    assert cell.slower({"island": 1.0, "bare": 2.0}) == "bare"
    assert cell.slower({"island": 2.0, "bare": 1.0}) == "island"


# LOAD AXIS OF EACH CELL

def test_cell_with_its_own_load_axis_gets_its_own_templates():
    own = summary(name="ls_dls_buf_1", function="A", loads=(1e-15, 2e-15), max_capacitance=2e-15)
    library = liberty.parse(liberty.write("x", CORNER, [summary(), own], SLEWS, LOADS, []))
    assert liberty.index(library, "delay_template", "index_2") == [1.0, 20.0]
    assert liberty.index(library, "delay_template_ls_dls_buf_1", "index_2") == [1.0, 2.0]
    assert liberty.index(library, "delay_template_ls_dls_buf_1", "index_1") == [5.0, 20.0]
    assert liberty.one(library, "power_lut_template", "energy_template_ls_dls_buf_1")
    assert verilog.reference_delay(library, "ls_dls_buf_1", "cell_fall", 20.0, 2.0) == pytest.approx(4.0)
    assert verilog.reference_delay(library, "ls_dls_inv_1", "cell_fall", 20.0, 20.0) == pytest.approx(4.0)
    with pytest.raises(liberty.LibertyError, match="no grid point"):
        verilog.reference_delay(library, "ls_dls_buf_1", "cell_fall", 20.0, 20.0)
    pins = {name: liberty.one(liberty.one(library, "cell", name), "pin", "Y") for name in ("ls_dls_inv_1", "ls_dls_buf_1")}
    assert pins["ls_dls_buf_1"]["max_capacitance"] == 2.0 and pins["ls_dls_inv_1"]["max_capacitance"] == 20.0


def test_library_axis_keeps_the_shared_template():
    text = liberty.write("x", CORNER, [summary(loads=LOADS)], SLEWS, LOADS, [])
    assert "delay_template_" not in text and "energy_template_" not in text


def test_own_axis_just_past_its_max_capacitance_fails():
    liberty.write("x", CORNER, [summary(loads=(1e-15, 2e-15), max_capacitance=2e-15)], SLEWS, LOADS, [])
    with pytest.raises(liberty.LibertyError, match="load 2 fF lies past max_capacitance"):
        liberty.write("x", CORNER, [summary(loads=(1e-15, 2e-15), max_capacitance=1.99e-15)], SLEWS, LOADS, [])


@pytest.mark.parametrize("loads", [(2e-15, 1e-15), (1e-15, 1e-15)])
def test_own_axis_that_does_not_rise_fails(loads):
    with pytest.raises(liberty.LibertyError, match="must rise"):
        liberty.write("x", CORNER, [summary(loads=loads)], SLEWS, LOADS, [])


def test_every_cell_axis_fits_its_limit_and_holds_the_reference():
    for name, pins in cells.CELLS.items():
        assert list(pins["loads"]) == sorted(pins["loads"])
        assert pins["loads"][-1] <= pins["max_capacitance"]
        assert cell.REFERENCE[1] in pins["loads"]


def test_axis_without_the_reference_load_stops_the_characteriser(tmp_path, monkeypatch):
    monkeypatch.setitem(cells.CELLS, "ls_dls_buf_1", dict(cells.CELLS["ls_dls_buf_1"], loads=(1e-15, 2e-15)))
    monkeypatch.setattr(runs, "arc", forbidden)
    with pytest.raises(SimulationError, match="reference load 5 fF"):
        cell.characterise("ls_dls_buf_1", CORNER, GMIN, tmp_path, 1.0)


def test_timing_sense_follows_the_function():
    library = liberty.parse(liberty.write("x", CORNER, [summary(), summary(name="ls_dls_buf_1", function="A")],
                                          SLEWS, LOADS, []))
    for name, function, sense in (("ls_dls_inv_1", "!A", "negative_unate"), ("ls_dls_buf_1", "A", "positive_unate")):
        pin = liberty.one(liberty.one(library, "cell", name), "pin", "Y")
        assert pin["function"] == function
        assert liberty.one(pin, "timing")["timing_sense"] == sense


# INPUT LIMITS OF THE BUFFER

def test_buffer_limits_come_from_its_own_bench():
    assert cells.CELLS["ls_dls_buf_1"]["limits"] == "benches/ls_dls_buf_1/buf_input_limits.sp"
    vil, vih = cell.input_limits(ROOT / cells.CELLS["ls_dls_buf_1"]["limits"])
    assert 0 <= vil < vih


def without_limit_bench(monkeypatch):
    monkeypatch.setitem(cells.CELLS, "ls_dls_buf_1",
                        dict(cells.CELLS["ls_dls_buf_1"], limits="benches/ls_dls_buf_1/none.sp"))
    monkeypatch.setattr(runs, "arc", forbidden)
    monkeypatch.setattr(runs, "landing", forbidden)


def test_missing_limit_bench_stops_the_characteriser_before_any_run(tmp_path, monkeypatch):
    without_limit_bench(monkeypatch)
    with pytest.raises(SimulationError, match="no input limit bench .*none.sp"):
        cell.characterise("ls_dls_buf_1", CORNER, GMIN, tmp_path, 1.0)


def test_missing_limit_bench_stops_the_command(monkeypatch, capsys, tmp_path):
    without_limit_bench(monkeypatch)
    assert main(["--out", str(tmp_path)]) == 1
    assert "no input limit bench" in capsys.readouterr().err


# SHARE FROM VA

HALF = {"tt_027": 1.65, "ss_125": 1.5}


def landings(corner, levels):
    return [{"corner": corner, "load_f": load, "y_v": level} for load, level in zip(share.LOADS, levels)]


def test_share_under_half_at_the_smallest_load_passes_any_limit():
    rows = landings("tt_027", [0.25, 0.2, 0.12, 0.06, 0.03]) + landings("ss_125", [0.26, 0.2, 0.13, 0.07, 0.03])
    assert share.cliff(rows, HALF) == 1e-15
    good, message = share.bound(rows, HALF, 20e-15)
    assert good and "already at 1 fF" in message


def test_cliff_is_the_least_load_over_both_corners_in_both_orders():
    typical = landings("tt_027", [2.9, 2.5, 1.7, 1.0, 0.5])   # under at 10 fF
    slow = landings("ss_125", [2.7, 2.2, 1.4, 0.9, 0.4])      # under at 5 fF
    assert share.cliff(typical + slow, HALF) == 5e-15
    assert share.cliff(slow + typical, HALF) == 5e-15
    assert share.bound(typical + slow, HALF, 4.99e-15)[0] is True
    assert share.bound(slow + typical, HALF, 5e-15)[0] is False


def test_landing_at_exactly_half_is_not_under():
    rows = landings("tt_027", [2.9, 2.5, 1.65, 1.65 - 1e-9, 0.5])
    assert share.cliff(rows, HALF) == 10e-15


def test_share_above_half_everywhere_holds_up_to_the_largest_load():
    rows = landings("tt_027", [3.0, 2.9, 2.8, 2.5, 2.0])
    assert share.cliff(rows, HALF) is None
    assert share.bound(rows, HALF, 20e-15)[0] is True
    assert share.bound(rows, HALF, 20.01e-15)[0] is False


@pytest.mark.parametrize("rows, message", [
    ([], "no landing"),
    (landings("tt_027", [2.9, 1.0, 2.0, 0.5, 0.4]), "above it at a larger load"),
    (landings("tt_027", [2.9, 2.5]) + [{"corner": "tt_027", "load_f": 1e-15, "y_v": 2.9}], "a load twice"),
])
def test_garbled_landings_fail(rows, message):
    with pytest.raises(share.ShareError, match=message):
        share.cliff(rows, HALF)


@pytest.mark.parametrize("name, levels", [("ls_dls_buf_1", (0.0, 1.2)), ("ls_dls_inv_1", (1.2, 0.0))])
def test_share_deck_raises_y_from_the_operating_point(any_netlist, name, levels):
    text, stop = runs.share_deck(name, CORNER, GMIN, 5e-15, ["xdut.va2", "xdut.y1"])
    assert input_levels(text) == levels
    assert stop == pytest.approx(runs.SHARE_LEAD + runs.SHARE_EDGE + runs.SHARE_SETTLE)
    assert "write share.raw v(a) v(y) v(xdut.va2) v(xdut.y1)" in text.splitlines()
    assert run_limit_problems(text) == []
    step = float(next(line for line in text.splitlines() if line.startswith("tran ")).split()[1])
    assert step <= 0.5e-9


def share_plot(y_end, y1_end):
    stop = runs.SHARE_LEAD + runs.SHARE_EDGE + runs.SHARE_SETTLE
    time = [0.0, runs.SHARE_LEAD, stop - runs.SHARE_SETTLE / 10, stop]
    return {"name": "Transient Analysis",
            "vectors": {"time": time, "v(a)": [0.0, 0.0, 1.2, 1.2], "v(y)": [0.0, 0.0, 0.25, y_end],
                        "v(xdut.va1)": [3.3] * 4, "v(xdut.va2)": [2.83, 2.83, 0.3, 0.3],
                        "v(xdut.y1)": [3.3, 3.3, 0.0, y1_end]}}


@pytest.mark.parametrize("y_end, y1_end, message", [
    (0.25 + 0.0099, 0.0, None),
    (0.25 + 0.0101, 0.0, "still moves"),
    (0.25, 0.1 * 3.3 - 1e-6, None),
    (0.25, 0.1 * 3.3 + 1e-6, "xdut.y1 is still at"),
])
def test_landing_needs_a_still_y_and_a_fallen_first_stage(any_netlist, tmp_path, monkeypatch, y_end, y1_end,
                                                         message):
    monkeypatch.setattr(runs, "run", lambda folder, text: "")
    monkeypatch.setattr(runs, "single_plot", lambda path: share_plot(y_end, y1_end))
    if message:
        with pytest.raises(share.ShareError, match=message):
            runs.landing("ls_dls_buf_1", CORNER, GMIN, tmp_path, 5e-15)
        return
    found = runs.landing("ls_dls_buf_1", CORNER, GMIN, tmp_path, 5e-15)
    assert found["y_v"] == pytest.approx(y_end)
    assert (found["va1_start_v"], found["va2_start_v"]) == (3.3, 2.83)


def test_header_states_which_side_of_half_the_share_leaves_y():
    under = " ".join(comments(CORNER, "tt_027", 0.25))
    over = " ".join(comments(CORNER, "tt_027", 2.0))
    assert "0.25 V or lower" in under and "under VDDH/2 at every load of the tables" in under
    assert "leaves Y at 2 V 1 us" in over and "max_capacitance lies under" in over


# VERILOG OF THE BUFFER

def both_cells_folder(tmp_path):
    folder = tmp_path / "lib"
    folder.mkdir()
    loads = (1e-15, 5e-15)
    for name in ("tt_027", "ss_125"):
        found = [summary(), summary(name="ls_dls_buf_1", function="A")]
        (folder / f"isoslice_{name}.lib").write_text(liberty.write(f"isoslice_{name}", CORNER, found, SLEWS, loads, []))
    return folder


def test_buffer_verilog_follows_a_and_takes_its_delays(tmp_path):
    write_verilog(both_cells_folder(tmp_path), target=tmp_path / "verilog")
    text = (tmp_path / "verilog" / "ls_dls_buf_1.v").read_text()
    assert "assign Y = A;" in text and "module ls_dls_buf_1" in text
    assert "(A => Y) = (4:4:4, 4:4:4);" in text


def test_missing_verilog_source_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="no Verilog source .*ls_dls_buf_1.v"):
        write_verilog(both_cells_folder(tmp_path), source=tmp_path, target=tmp_path / "verilog",
                      names=["ls_dls_buf_1"])


def test_characteriser_stops_where_a_table_would_straddle_the_share(monkeypatch):
    rows = {"ls_dls_inv_1": [-0.3, -0.25, -0.17, -0.11, -0.06], "ls_dls_buf_1": [2.9, 2.5, 1.6, 1.0, 0.5]}
    monkeypatch.setattr(share, "landings", lambda name, corners, *rest: landings("tt_027", rows[name]))
    with pytest.raises(share.ShareError, match="ls_dls_buf_1 at tt_027: max_capacitance 20 fF reaches"):
        share_landing(CORNER, GMIN, None)
    monkeypatch.setitem(cells.CELLS, "ls_dls_buf_1", dict(cells.CELLS["ls_dls_buf_1"], max_capacitance=4.99e-15))
    assert share_landing(CORNER, GMIN, None) == 2.9


def test_highest_landing_over_the_cells_in_both_orders(monkeypatch):
    for first, second in ((0.25, -0.3), (-0.3, 0.25)):
        rows = {"ls_dls_inv_1": [first] * 5, "ls_dls_buf_1": [second] * 5}
        monkeypatch.setattr(share, "landings", lambda name, corners, *rest: landings("tt_027", rows[name]))
        assert share_landing(CORNER, GMIN, None) == 0.25


def test_share_command_refuses_a_cell_that_is_not_set_up(capsys):
    assert share.main(["ls_xc_1"]) == 1
    assert "no characterisation set up for ls_xc_1" in capsys.readouterr().err
