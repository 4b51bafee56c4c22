import json
import math
import re
from pathlib import Path

import pytest

from isoslice.ngspice import SimulationError
from isoslice.study import hand
from isoslice.study.hand import (FIT_RESIDUAL_LIMIT, LEAK_FACTOR, REFERENCE_CURRENT, RISE_FACTOR, TRIP_TOLERANCE,
                                 HandError, balance, compare_ratio, compare_trip, fit_subthreshold, integrate,
                                 leakage_case, predict_trip, read_iv, thermal_voltage, worst)

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
VDS = 1.65
TEMP = 27


def exponential(n, vth, width, length, temp=TEMP, top=0.8):
    """Weak-inversion law up to the top of the fit window, and 5% a step above it."""
    vt = thermal_voltage(temp)
    vgs = [round(k * 0.005, 6) for k in range(round(top / 0.005) + 1)]
    ids = []
    for v in vgs:
        if v <= hand.FIT_WINDOW[1] + 1e-9:
            ids.append(REFERENCE_CURRENT * width / length * math.exp((v - vth) / (n * vt)))
        else:
            ids.append(ids[-1] * 1.05)
    return vgs, ids


def synthetic_fit(n, vth, width, length, temp=TEMP):
    vgs, ids = exponential(n, vth, width, length, temp)
    return fit_subthreshold(vgs, ids, width, length, VDS, temp)


# SUBTHRESHOLD FIT

@pytest.mark.parametrize("n, vth, width, length", [(1.39, 0.58, 0.3, 2.0), (1.46, 0.59, 6.0, 0.45)])
def test_fit_recovers_slope_and_threshold(n, vth, width, length):
    fit = synthetic_fit(n, vth, width, length)
    assert fit.n == pytest.approx(n, rel=1e-9)
    assert fit.vth == pytest.approx(vth, abs=1e-9)
    assert fit.worst_residual < 1e-9


def test_fit_drops_points_under_the_floor():
    vgs, ids = exponential(1.4, 0.58, 0.3, 2.0)
    floor = 10 * 1e-15 * VDS
    kept = sum(1 for v, i in zip(vgs, ids) if v <= 0.3 + 1e-9 and i >= floor)
    assert 0 < kept < 61
    assert fit_subthreshold(vgs, ids, 0.3, 2.0, VDS, TEMP).points == kept


def bumped(size):
    vgs, ids = exponential(1.4, 0.58, 6.0, 0.45)
    ids[20] *= math.exp(size)
    return vgs, ids


def test_fit_residual_limit():
    probe = fit_subthreshold(*bumped(0.05), 6.0, 0.45, VDS, TEMP).worst_residual
    under = 0.05 * FIT_RESIDUAL_LIMIT * 0.98 / probe
    over = 0.05 * FIT_RESIDUAL_LIMIT * 1.02 / probe
    assert fit_subthreshold(*bumped(under), 6.0, 0.45, VDS, TEMP).worst_residual <= FIT_RESIDUAL_LIMIT
    with pytest.raises(HandError, match="residual"):
        fit_subthreshold(*bumped(over), 6.0, 0.45, VDS, TEMP)


@pytest.mark.parametrize("name, message", [("iv_empty.txt", "no rows"), ("iv_garbled.txt", "garbled"),
                                           ("iv_text.txt", "garbled"), ("iv_no_drain.txt", "lacks i\\(vd\\)"),
                                           ("iv_absent.txt", "no table")])
def test_bad_iv_table_fails(name, message):
    with pytest.raises(SimulationError, match=message):
        read_iv(CASES / name)


def bad_sweeps():
    vgs, ids = exponential(1.4, 0.58, 0.3, 2.0)
    backwards = list(reversed(vgs)), list(reversed(ids))
    negative = vgs, [-i for i in ids]
    floored = vgs, [1e-15] * len(vgs)
    flat = vgs, [1e-12] * len(vgs)
    return [([], []), (vgs, ids[:-1]), backwards, (vgs[:-1] + [math.nan], ids), negative, floored, flat]


@pytest.mark.parametrize("vgs, ids", bad_sweeps())
def test_bad_sweep_fails(vgs, ids):
    with pytest.raises(HandError):
        fit_subthreshold(vgs, ids, 0.3, 2.0, VDS, TEMP)


# EQUATION (2)

def test_prediction_follows_equation2():
    header, pulldown = synthetic_fit(1.45, 0.59, 6.0, 0.45), synthetic_fit(1.45, 0.58, 0.3, 2.0)
    prediction = predict_trip(header, pulldown, 20, 2.0)
    expected = 0.58 - 0.59 + 1.45 * thermal_voltage(TEMP) * math.log(20 * 2.0 / 0.45)
    assert prediction["equation2_v"] == pytest.approx(expected, abs=1e-9)
    assert prediction["own_slopes_v"] == pytest.approx(expected, abs=1e-9)


def test_longer_pulldown_enters_with_the_width_ratio():
    header, pulldown = synthetic_fit(1.45, 0.59, 6.0, 0.45), synthetic_fit(1.40, 0.58, 0.3, 2.0)
    longer, shorter = predict_trip(header, pulldown, 20, 4.0), predict_trip(header, pulldown, 20, 2.0)
    shift = longer["equation2_v"] - shorter["equation2_v"]
    assert shift == pytest.approx(1.425 * thermal_voltage(TEMP) * math.log(2), rel=1e-9)


@pytest.mark.parametrize("factor", [2, 0.5])
def test_r_off_by_two_fails(factor):
    header, pulldown = synthetic_fit(1.45, 0.59, 6.0, 0.45), synthetic_fit(1.45, 0.58, 0.3, 2.0)
    simulated = predict_trip(header, pulldown, 20, 2.0)["equation2_v"]
    assert compare_trip(simulated, simulated)["pass"]
    wrong = predict_trip(header, pulldown, 20 * factor, 2.0)
    assert not compare_trip(wrong["equation2_v"], simulated)["pass"]
    assert not compare_trip(wrong["own_slopes_v"], simulated)["pass"]


def test_falling_trip_in_place_of_rising_fails():
    rising, falling = 0.185, 0.069
    assert compare_trip(0.181, rising)["pass"]
    assert not compare_trip(0.181, falling)["pass"]


@pytest.mark.parametrize("difference, passes", [(0.0119, True), (-0.0119, True), (0.0121, False), (-0.0121, False)])
def test_trip_tolerance_edges(difference, passes):
    assert TRIP_TOLERANCE == 0.012
    assert compare_trip(0.2 + difference, 0.2)["pass"] is passes


@pytest.mark.parametrize("predicted, simulated", [(None, 0.2), (0.2, None), (math.nan, 0.2), (0.2, "0.2")])
def test_trip_comparison_needs_numbers(predicted, simulated):
    with pytest.raises(HandError):
        compare_trip(predicted, simulated)


def test_fits_must_share_temperature():
    header, pulldown = synthetic_fit(1.45, 0.59, 6.0, 0.45, temp=27), synthetic_fit(1.45, 0.58, 0.3, 2.0, temp=125)
    with pytest.raises(HandError, match="different temperatures"):
        predict_trip(header, pulldown, 20, 2.0)


def test_worst_in_both_orders():
    small, large = {"difference_v": 0.004}, {"difference_v": -0.009}
    assert worst([small, large], "difference_v") is large
    assert worst([large, small], "difference_v") is large
    with pytest.raises(HandError):
        worst([], "difference_v")


# LEAKAGE SUM AND RATIOS

@pytest.mark.parametrize("stage, total", [(2e-12, 1e-12), (1e-12, 2e-12)])
def test_leakage_sum_off_by_two_fails(stage, total):
    assert not compare_ratio(stage, total, LEAK_FACTOR)["pass"]


@pytest.mark.parametrize("ratio, passes", [(1.24, True), (1 / 1.24, True), (1.26, False), (1 / 1.26, False)])
def test_leakage_factor_edges(ratio, passes):
    assert compare_ratio(ratio * 1e-12, 1e-12, LEAK_FACTOR)["pass"] is passes


def stage_row(leakage, resolved=True):
    return {"run": "dc_case", "high_v": 3.299, "va_low_state_v": 3.299, "leak_a_low_a": leakage,
            "leak_a_low_resolved": resolved}


def test_leakage_case_sums_the_parts():
    parts = {"mn_a": 1.75e-12, "isolbox_a": 152e-12, "ddnwpsub_a": 49.1e-12}
    assert leakage_case(stage_row(202.85e-12), parts)["pass"]
    assert not leakage_case(stage_row(2 * 202.85e-12), parts)["pass"]
    assert not leakage_case(stage_row(202.85e-12), {name: 2 * value for name, value in parts.items()})["pass"]


def test_unresolved_leakage_is_a_miss():
    assert not leakage_case(stage_row(1.75e-12, resolved=False), {"mn_a": 1.75e-12})["pass"]


def test_leakage_without_parts_fails():
    with pytest.raises(HandError):
        leakage_case(stage_row(1.75e-12), {})


@pytest.mark.parametrize("ratio, passes", [(1.49, True), (1 / 1.49, True), (1.51, False), (1 / 1.51, False),
                                           (2, False), (0.5, False)])
def test_rise_factor_edges(ratio, passes):
    assert compare_ratio(ratio * 1e-3, 1e-3, RISE_FACTOR)["pass"] is passes


@pytest.mark.parametrize("estimate, reference", [(0, 1e-12), (1e-12, 0), (-1e-12, 1e-12), (math.nan, 1e-12),
                                                 (None, 1e-12)])
def test_ratio_needs_positive_numbers(estimate, reference):
    with pytest.raises(HandError):
        compare_ratio(estimate, reference, 2)


# C dV / I

def test_integral_of_constant_current():
    ys = [0.0, 0.25, 0.5, 0.75, 1.0]
    assert integrate(ys, [10e-15] * 5, [1e-12] * 5) == pytest.approx(10e-3, rel=1e-12)


@pytest.mark.parametrize("ys, capacitances, currents", [
    ([0.0, 1.0], [1e-15, 1e-15], [1e-12, 0.0]),
    ([0.0, 1.0], [1e-15, 1e-15], [1e-12, -1e-12]),
    ([0.0, 1.0], [1e-15, -1e-15], [1e-12, 1e-12]),
    ([1.0, 0.0], [1e-15, 1e-15], [1e-12, 1e-12]),
    ([0.0, 1.0], [1e-15], [1e-12, 1e-12]),
    ([0.0], [1e-15], [1e-12]),
    ([0.0, 1.0], [1e-15, math.nan], [1e-12, 1e-12]),
])
def test_bad_integral_fails(ys, capacitances, currents):
    with pytest.raises(HandError):
        integrate(ys, capacitances, currents)


def test_balance_takes_the_first_fall_through_zero():
    vas = [0.0, 0.1, 0.2, 0.3, 0.4]
    assert balance(vas, [2.0, 1.0, -1.0, 1.0, -3.0], [0, 10, 20, 30, 40]) == pytest.approx((0.15, 15))
    with pytest.raises(HandError, match="never falls"):
        balance(vas, [-1.0, -2.0, -3.0, -4.0, -5.0], [0] * 5)
    with pytest.raises(HandError):
        balance(vas, [1.0] * 4, [0] * 5)


# RUNS ON THE KIT

@pytest.fixture(scope="module")
def report(tmp_path_factory):
    folder = tmp_path_factory.mktemp("hand")
    code = hand.main([str(folder / "hand.json"), "--work", str(folder / "runs")])
    return code, json.loads((folder / "hand.json").read_text()), folder


def test_cli_passes_with_only_listed_misses(report):
    code, results, _ = report
    assert code == 0
    assert set(results["listed_misses"]) <= set(hand.LISTED_MISSES)
    assert all(status in ("pass", "miss") for status in results["verdicts"].values()), results["verdicts"]


def test_trip_own_slopes_on_the_kit(report):
    trip = report[1]["trip"]
    assert [row["r"] for row in trip["points"]] == list(hand.TRIP_RATIOS)
    assert trip["own_slopes_status"] == "pass", trip["own_slopes_worst"]


@pytest.mark.xfail(strict=True, reason="equation (2) takes one slope factor for MH and MN, whose n differ by 5% "
                                       "at tt 27 C, so it predicts the rising trip 26 to 30 mV low")
def test_trip_equation2_on_the_kit(report):
    assert report[1]["trip"]["equation2_status"] == "pass"


def test_trip_controls_miss_on_the_kit(report):
    trip = report[1]["trip"]
    assert trip["controls_missed"]
    for row in trip["points"]:
        assert set(row["controls"]) == {"equation2_r_halved", "equation2_falling",
                                        "own_slopes_r_halved", "own_slopes_falling"}
        assert not any(control["pass"] for control in row["controls"].values())


def test_leakage_sum_on_the_kit(report):
    leakage = report[1]["leakage"]
    assert leakage["status"] == "pass"
    assert set(leakage["cases"]) == {"bare", "well"}
    assert set(leakage["cases"]["well"]["parts"]) == {"mn_a", "isolbox_a", "ddnwpsub_a"}


def test_rise_on_the_kit(report):
    rise = report[1]["rise"]
    assert rise["simulated_from"] == f"review bench {hand.REVIEW_RUN}"
    assert rise["status"] == "pass", rise["two_phase"]
    assert rise["one_phase_short_by"] > 5
    assert rise["phase_a"]["t_s"] > rise["phase_b"]["t_s"]


def test_rise_takes_a_given_t50(report):
    _, results, folder = report
    doubled = 2 * results["rise"]["simulated_t50_s"]
    rise = hand.rise_check(folder / "given", doubled)
    assert rise["simulated_from"] == "given"
    assert rise["simulated_t50_s"] == doubled
    assert rise["status"] == "miss"


def test_stage_matches_the_cell():
    text = (ROOT / "cells" / "ls_dls_inv_1.cdl").read_text()
    devices = re.findall(r"^(M\w+) .* w=([\d.]+)u l=([\d.]+)u", text, re.M)
    sizes = {name: (float(width), float(length)) for name, width, length in devices}
    assert sizes["MH"] == (hand.STAGE.w_mh, hand.STAGE.l_mh)
    assert sizes["MN"] == (hand.STAGE.w_mn, hand.STAGE.l_mn)
    assert sizes["MP"] == (hand.STAGE.w_mp, hand.STAGE.l_mp)


# FAILURES OF THE COMMAND

def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    code = hand.main([str(tmp_path / "hand.json"), "--work", str(tmp_path / "runs"), "--t50", "1e-3"])
    results = json.loads((tmp_path / "hand.json").read_text())
    assert code == 1
    assert all(status.startswith("fail") for status in results["verdicts"].values()), results["verdicts"]


def test_unreadable_wells_fail(tmp_path):
    wells = tmp_path / "wells.json"
    wells.write_text('{"header_well": {}')
    assert hand.main([str(tmp_path / "hand.json"), "--wells", str(wells)]) == 2
    assert not (tmp_path / "hand.json").exists()
