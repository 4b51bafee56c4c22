import math
from pathlib import Path

import pytest

from isoslice.ngspice import SimulationError
from isoslice.study import dc, second, tran
from isoslice.study.points import Sizes
from isoslice.study.second import PickError, pick
from isoslice.study.tran import NOT_REACHED, TranError, WaveError
from test_decks import run_limit_problems

ROOT = Path(__file__).resolve().parent.parent
STAND_IN = ROOT / "tests" / "cases" / "buf_extracted.spice"
WELL = {"length_um": 8.84, "width_um": 8.91, "island_area_um2": 33.5808, "island_perimeter_um": 23.18,
        "buried_area_um2": 60.7608, "buried_perimeter_um": 31.18}
MP_WELL = {"length_um": 4.92, "width_um": 4.28, "area_um2": 21.0576, "perimeter_um": 18.4}
WELLS = {"header": {"20": WELL}, "mp_well": MP_WELL}


def buffer(second_sizes=None, extracted="", temp=27, load=tran.capacitive(5e-15)):
    return tran.Bench("buf", "tt", temp, Sizes(20, 10.0), "va", "vddh", WELL, MP_WELL, load,
                      extracted=extracted, second=second_sizes)


# SECOND STAGE SIZES

def test_equal_second_stage_leaves_the_bench_as_it_was():
    plain, equal = buffer(), buffer(Sizes(20, 10.0))
    assert equal.name == plain.name
    assert tran.circuit(equal) == tran.circuit(plain)
    assert {key: value for key, value in equal.row("delay").items() if not key.endswith("2")} == plain.row("delay")
    assert not any(key.endswith("2") for key in plain.row("delay"))


def test_second_stage_sizes_reach_only_the_second_stage():
    bench = buffer(Sizes(20, 0.45))
    lines = tran.circuit(bench)
    first = next(line for line in lines if line.startswith("XS1 "))
    later = next(line for line in lines if line.startswith("XS2 "))
    assert "l_mn=10u" in first and first.split()[1:3] == ["a", "y1"]
    assert "l_mn=0.45u" in later and later.split()[1:3] == ["y1", "y"]
    assert "w_mh=6u" in later
    assert bench.name != buffer().name and "s2r20_l0p45" in bench.name
    assert bench.row("delay")["l_mn2"] == 0.45 and bench.row("delay")["l_mn"] == 10.0
    assert sum(line.startswith(("XJ1_iso", "XJ2_iso")) for line in lines) == 2


def test_second_stage_only_on_the_buffer():
    with pytest.raises(TranError, match="second stage"):
        tran.Bench("inv", "tt", 27, Sizes(20, 10.0), "va", "vddh", WELL, MP_WELL, tran.capacitive(5e-15),
                   second=Sizes(20, 2.0))


def test_second_stage_with_another_header_refused():
    with pytest.raises(TranError, match="header well"):
        buffer(Sizes(10, 2.0))


# EXTRACTED BUFFER

def test_extracted_buffer_reaches_its_inner_nets():
    bench = buffer(extracted=str(STAND_IN))
    lines = tran.circuit(bench)
    assert f".include {STAND_IN}" in lines
    assert [line for line in lines if line.startswith("XS")] == ["XS1 a y vddh 0 ls_dls_buf_1"]
    assert any(line.startswith("XJ1_iso xs1.va1 vddh 0 isolbox") for line in lines)
    assert any(line.startswith("XJ2_iso xs1.va2 vddh 0 isolbox") for line in lines)
    assert bench.nodes == ["xs1.y1", "xs1.va1", "y", "xs1.va2"]
    assert bench.name.endswith("_extracted")


def test_extracted_inverter_cannot_stand_for_the_buffer():
    with pytest.raises(TranError, match="extracted netlist ls_dls_inv_1.spice is of ls_dls_inv_1"):
        buffer(extracted="/x/ls_dls_inv_1.spice")


def test_extracted_buffer_takes_no_added_wiring():
    with pytest.raises(TranError, match="extracted"):
        buffer(extracted=str(STAND_IN), load=tran.FRAME)


def test_extracted_buffer_operating_point_runs(tmp_path):
    bench = buffer(extracted=str(STAND_IN), temp=125)
    row = second.leakage(bench, tmp_path, 0.0)
    assert row["status"] == "ok", row["status"]
    assert row["leak_a"] > 0
    assert row["y1_v"] > 3.0 and row["y_v"] < 0.1


def test_extracted_buffer_edge_runs(tmp_path):
    row = tran.delay(buffer(extracted=str(STAND_IN), temp=125), tmp_path, "fall", "op")
    assert row["status"] == "ok", row["status"]
    assert row["y_before_v"] > 3.2 and row["t50_s"] < row["t90_s"]
    assert "xs1.va2_before_v" in row


# DC INPUT LEVEL

def point(input_high="vddl"):
    return dc.Point("tt", "va", "vddh", 2.0, 20, True, (27,), input_high=input_high)


def test_dc_point_default_unchanged():
    assert point().name == "dc_tt_hva_pvddh_r20_l2_well"
    text = dc.deck(point(), WELL, MP_WELL)
    assert "alter Va dc=1.2" in text and "alter Va dc=3.3" not in text


def test_dc_point_driven_to_vddh():
    assert point("vddh").name == "dc_tt_hva_pvddh_r20_l2_well_in_vddh"
    text = dc.deck(point("vddh"), WELL, MP_WELL)
    assert "alter Va dc=3.3" in text and "dc Va 0 3.3 0.002" in text


def test_dc_point_bad_input_level_refused():
    with pytest.raises(SimulationError, match="input high level"):
        point("vdd")


def write_tables(folder, trip_up, trip_down):
    """Transfer tables of an ideal inverter that switches at trip_up going up and trip_down going down."""
    count = dc.points_per_sweep(3.3)
    up = [k * dc.STEP for k in range(count)]
    down = list(reversed(up))
    header = "v-sweep v(y) vva i(vh) i(vf)"
    rows = {"up_27.txt": [(a, 3.3 if a < trip_up else 0.0) for a in up],
            "down_27.txt": [(a, 3.3 if a < trip_down else 0.0) for a in down]}
    for name, pairs in rows.items():
        lines = [header] + [f"{a:.6g} {y:g} 1.5 -1e-12 -1e-13" for a, y in pairs]
        (folder / name).write_text("\n".join(lines) + "\n")
    for name, y in (("op_low_27.txt", 3.3), ("op_high_27.txt", 0.0)):
        (folder / name).write_text("v(y) vva i(vh) i(vf)\n" + f"{y:g} 1.5 -1e-12 -1e-13\n")


@pytest.mark.parametrize("input_high, switches, low", [("vddl", False, 3.3), ("vddh", True, 0.0)])
def test_trip_above_vddl_switches_only_with_a_vddh_input(tmp_path, input_high, switches, low):
    write_tables(tmp_path, 1.501, 1.301)
    row = dc.measure(point(input_high), tmp_path, 27)
    assert row["vtrip_rise_v"] == pytest.approx(1.5, abs=0.002)
    assert row["switches"] is switches
    assert row["low_v"] == low


# GLITCH MOVE

def test_excursion_takes_the_largest_move_of_either_run():
    short = {"time": [0.0, 1e-9, 2e-9, 3e-9], "v(y)": [3.3, 3.3, 3.1, 3.25]}
    long = {"time": [0.0, 1e-9, 1e-3, 2e-3], "v(y)": [3.3, 3.3, 3.0, 3.29]}
    assert tran.excursion([short, long], 1e-9) == pytest.approx((3.3, 0.3))
    assert tran.excursion([long, short], 1e-9) == pytest.approx((3.3, 0.3))


def test_excursion_with_nothing_after_the_start_refused():
    with pytest.raises(WaveError):
        tran.excursion([{"time": [0.0, 1e-9], "v(y)": [3.3, 3.3]}], 1.0)


# PICK

LENGTHS = (2.0, 5.0)


def stage_one(corner="tt", temp=27, high=3.29, low=1e-6, status="ok"):
    return {"corner": corner, "temp_c": temp, "status": status, "high_v": high, "low_v": low, "floor_resolved": True}


def stage_two(length, rise=0.25, fall=0.10, resolved=True, status="ok", corner="tt", temp=27):
    return {"corner": corner, "temp_c": temp, "l_mn": length, "status": status, "floor_resolved": resolved,
            "vtrip_rise_v": rise, "vtrip_fall_v": fall}


def glitch(length, move=0.01, corner="tt", temp=27, status="ok"):
    return {"kind": "glitch", "l_mn2": length, "corner": corner, "temp_c": temp, "status": status,
            "y_move_v": move, "vddh_v": 3.0 if corner == "ss" else 3.3}


def glitches(length, move=0.01):
    return [glitch(length, move, corner, temp) for corner, temp in second.GLITCH_POINTS]


def fall(length, t50=1e-6, status="ok"):
    return {"kind": "delay", "l_mn2": length, "corner": "tt", "temp_c": 27, "edge": "fall", "start": "periodic",
            "status": status, "t50_s": t50}


def leak(length, low=400e-12, high=400e-12):
    return [{"kind": "leakage", "l_mn2": length, "a_v": 0.0, "status": "ok", "leak_a": low},
            {"kind": "leakage", "l_mn2": length, "a_v": 1.2, "status": "ok", "leak_a": high}]


def case(**changes):
    """Two candidates that pass every rule, with the shorter one picked, and any list replaced."""
    figures = {
        "first_rows": [stage_one()],
        "second_rows": [stage_two(length) for length in LENGTHS],
        "glitch_rows": [row for length in LENGTHS for row in glitches(length)],
        "fall_rows": [fall(length) for length in LENGTHS],
        "leakage_rows": [row for length in LENGTHS for row in leak(length)],
    }
    figures |= changes
    return pick(LENGTHS, **figures)


def test_shortest_wins_when_all_else_is_equal():
    chosen, steps = case()
    assert chosen == 2.0
    assert [name for name, *_ in steps][-1] == "shortest L(MN2)"


@pytest.mark.parametrize("fast, slow", [(2.0, 5.0), (5.0, 2.0)])
def test_fastest_fall_kept_in_both_orders(fast, slow):
    chosen, _ = case(fall_rows=[fall(fast, 1e-6), fall(slow, 2e-6)])
    assert chosen == fast


@pytest.mark.parametrize("factor, both", [(1.0999, True), (1.1001, False)])
def test_fall_band_edge(factor, both):
    chosen, steps = case(fall_rows=[fall(2.0, factor * 1e-6), fall(5.0, 1e-6)])
    kept = steps[2][1]
    assert (kept == [2.0, 5.0]) is both
    assert chosen == (2.0 if both else 5.0)


def test_fall_not_reached_is_dropped_not_kept():
    chosen, steps = case(fall_rows=[fall(2.0, NOT_REACHED), fall(5.0, 1e-3)])
    assert chosen == 5.0 and steps[2][1] == [5.0]


@pytest.mark.parametrize("low, high", [(400e-12, 500e-12), (500e-12, 400e-12)])
def test_least_leakage_kept_in_both_orders(low, high):
    chosen, _ = case(leakage_rows=leak(2.0, high, high) + leak(5.0, low, low))
    assert chosen == (5.0 if low < high else 2.0)


@pytest.mark.parametrize("factor, both", [(1.0999, True), (1.1001, False)])
def test_leakage_band_edge_on_the_worse_state(factor, both):
    chosen, _ = case(leakage_rows=leak(2.0, 100e-12, factor * 400e-12) + leak(5.0, 400e-12, 300e-12))
    assert chosen == (2.0 if both else 5.0)


@pytest.mark.parametrize("share, kept", [(0.04999, True), (0.05001, False)])
def test_glitch_limit_edge(share, kept):
    moved = [glitch(2.0, 0.01, "tt", 27), glitch(2.0, 0.01, "tt", 125), glitch(2.0, share * 3.0, "ss", 125)]
    chosen, steps = case(glitch_rows=moved + glitches(5.0))
    assert (2.0 in steps[1][1]) is kept
    assert chosen == (2.0 if kept else 5.0)


@pytest.mark.parametrize("rise, kept", [(3.2899, True), (3.29, False)])
def test_rising_trip_against_stage_one_high_level(rise, kept):
    chosen, steps = case(second_rows=[stage_two(2.0, rise=rise), stage_two(5.0)])
    assert (2.0 in steps[0][1]) is kept
    assert chosen == (2.0 if kept else 5.0)


@pytest.mark.parametrize("falling, kept", [(1.01e-6, True), (1e-6, False), (None, False)])
def test_falling_trip_against_stage_one_low_level(falling, kept):
    chosen, steps = case(second_rows=[stage_two(2.0, fall=falling), stage_two(5.0)])
    assert (2.0 in steps[0][1]) is kept


def test_no_rising_trip_drops():
    _, steps = case(second_rows=[stage_two(2.0, rise=None), stage_two(5.0)])
    assert steps[0][1] == [5.0] and "no rising trip" in steps[0][2][2.0][0]


def test_unresolved_point_is_not_held_against_a_candidate():
    rows = [stage_two(2.0), stage_two(2.0, fall=None, resolved=False, temp=-40), stage_two(5.0)]
    chosen, _ = case(second_rows=rows)
    assert chosen == 2.0


def test_every_candidate_dropped_fails():
    with pytest.raises(PickError, match="switches"):
        case(second_rows=[stage_two(2.0, fall=None), stage_two(5.0, fall=None)])


@pytest.mark.parametrize("changes, message", [
    ({"second_rows": [stage_two(2.0, status="fail: no table"), stage_two(5.0)]}, "did not run"),
    ({"second_rows": [stage_two(5.0)]}, "no stage 2 DC rows"),
    ({"first_rows": []}, "no stage 1 levels"),
    ({"first_rows": [stage_one(status="fail: x")]}, "no stage 1 levels"),
    ({"glitch_rows": glitches(5.0)}, "0 glitch rows"),
    ({"glitch_rows": glitches(5.0) + [glitch(2.0, status="fail: x")] + glitches(2.0)[1:]}, "has no move"),
    ({"glitch_rows": glitches(5.0) + [glitch(2.0, move=None)] + glitches(2.0)[1:]}, "has no move"),
    ({"fall_rows": [fall(5.0)]}, "0 periodic fall rows"),
    ({"fall_rows": [fall(2.0, status="fail: x"), fall(5.0)]}, "did not run"),
    ({"fall_rows": [fall(2.0, t50=None), fall(5.0)]}, "has no t50"),
    ({"fall_rows": [fall(2.0, t50="past the level before the edge"), fall(5.0)]}, "has no t50"),
    ({"leakage_rows": leak(5.0)}, "one leakage row per input state"),
    ({"leakage_rows": leak(5.0) + leak(2.0)[:1]}, "one leakage row per input state"),
    ({"leakage_rows": leak(5.0) + leak(2.0, low=math.nan)}, "did not run"),
], ids=["dc_failed", "dc_missing", "no_first", "first_failed", "glitch_missing", "glitch_failed", "glitch_no_move",
        "fall_missing", "fall_failed", "fall_none", "fall_past", "leak_missing", "leak_one_state", "leak_nan"])
def test_missing_figure_stops_the_pick(changes, message):
    with pytest.raises(PickError, match=message):
        case(**changes)


def test_figure_of_a_dropped_candidate_is_not_needed():
    rows = [stage_two(2.0, fall=None), stage_two(5.0)]
    chosen, _ = case(second_rows=rows, glitch_rows=glitches(5.0), fall_rows=[fall(5.0)], leakage_rows=leak(5.0))
    assert chosen == 5.0


# DECKS

def test_leakage_deck_carries_gmin_and_run_limits():
    text = tran.op_deck(buffer(Sizes(20, 2.0)), 0.0, extra=("i(vdd)",))
    assert run_limit_problems(text) == []
    assert "wrdata wave.txt v(a) v(vddh) v(y1) v(va1) v(y) v(va2) i(vdd)" in text


def test_jobs_cover_every_candidate_and_bench():
    jobs = second.tran_jobs(WELLS)
    per_length = 2 * (3 + 2) + 3 + 2
    assert len(jobs) == len(second.LENGTHS) * per_length + 2 * len(second.CHECKED)
    assert {job[1].second.l_mn for job in jobs} == set(second.LENGTHS)
    assert all(job[1].sizes == second.FIRST for job in jobs)


# REPEATED GLITCH RUNS

def repeated(move_half, move_tight, status="ok"):
    rows = []
    for length, corner, temp in second.CHECKED:
        for scale, reltol, move in ((1.0, tran.RELTOL, 0.040), (0.5, tran.RELTOL, move_half),
                                    (1.0, tran.CHECK_RELTOL, move_tight)):
            rows.append(glitch(length, move, corner, temp, status) | {"step_scale": scale, "reltol": reltol})
    return rows


@pytest.mark.parametrize("change, passes", [(0.02 * 3.3 - 1e-4, True), (0.02 * 3.3 + 1e-4, False)])
def test_repeated_glitch_limit_edge(change, passes):
    checks = second.check_rows(repeated(0.040 + change, 0.040 - change))
    assert len(checks) == 2 * len(second.CHECKED)
    assert all((row["check"] == "ok") is passes for row in checks)


def test_repeated_glitch_run_missing_or_failed_fails():
    rows = repeated(0.040, 0.040)
    assert all(row["check"] == "ok" for row in second.check_rows(rows))
    assert any(row["check"].startswith("fail") for row in second.check_rows(rows[1:]))
    rows[0]["status"] = "fail: x"
    assert any(row["check"].startswith("fail") for row in second.check_rows(rows))


def test_repeated_runs_stay_out_of_the_pick():
    rows = [row | {"step_scale": 1.0, "reltol": tran.RELTOL} for row in glitches(2.0) + glitches(5.0)]
    slow = [glitch(2.0, 1.0) | {"step_scale": 0.5, "reltol": tran.RELTOL}]
    kept = [row for row in rows + slow if second.normal(row)]
    assert len(kept) == len(rows)
    assert second.normal({"kind": "leakage"})
