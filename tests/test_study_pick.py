import pytest

from isoslice.study.pick import (MARGIN_BAND, PickError, Variant, best_within, mp_body_rule, noise_margin, pick,
                                 screen)


def row(r=20, l_mn=2.0, corner="tt", temp=27, rise=0.2, fall=0.07, high=3.29, mp_body="vddh", leak=1e-12,
        status="ok", resolved=True, junctions="isolbox", vddh=3.3, vddl=1.2):
    return {"corner": corner, "temp_c": temp, "header_body": "va", "mp_body": mp_body, "r": r, "l_mn": l_mn,
            "junctions": junctions, "vddh_v": vddh, "vddl_v": vddl, "vtrip_rise_v": rise, "vtrip_fall_v": fall,
            "switches": rise is not None and fall is not None and rise < vddl and fall > 0, "high_v": high,
            "leak_a_low_a": leak, "leak_a_high_a": leak, "floor_resolved": resolved, "status": status}


FITS = {r: True for r in (1, 2, 20, 200)}


# MARGIN

def test_margin_is_the_smaller_side():
    assert noise_margin(row(rise=0.2, fall=0.07)) == pytest.approx(0.07)
    assert noise_margin(row(rise=1.15, fall=1.1)) == pytest.approx(0.05)
    assert noise_margin(row(rise=None)) is None


@pytest.mark.parametrize("order", [1, -1])
def test_worst_corner_found_in_either_order(order):
    rows = [row(corner="tt", fall=0.07), row(corner="ss", fall=0.05), row(corner="ff", fall=0.09)][::order]
    result = screen(rows, FITS)[Variant("va", "vddh", 20.0, 2.0)]
    assert result["margin_v"] == pytest.approx(0.05)
    assert result["where"] == "ss 27 C"


def test_unresolved_and_out_of_range_rows_do_not_set_the_margin():
    rows = [row(fall=0.07), row(temp=-40, fall=0.01, resolved=False), row(temp=150, fall=0.02)]
    assert screen(rows, FITS)[Variant("va", "vddh", 20.0, 2.0)]["margin_v"] == pytest.approx(0.07)


def test_bare_rows_are_not_screened():
    with pytest.raises(PickError):
        screen([row(junctions="none")], FITS)


# DROPS

def test_high_level_just_under_ninety_percent_drops():
    kept = screen([row(high=0.9 * 3.3 + 0.001)], FITS)[Variant("va", "vddh", 20.0, 2.0)]
    dropped = screen([row(high=0.9 * 3.3 - 0.001)], FITS)[Variant("va", "vddh", 20.0, 2.0)]
    assert not kept["dropped"]
    assert "high level" in dropped["dropped"][0]


def test_trip_past_vddl_drops():
    result = screen([row(rise=1.21, fall=0.9)], FITS)[Variant("va", "vddh", 20.0, 2.0)]
    assert "does not switch" in result["dropped"][0]


def test_no_falling_trip_drops():
    result = screen([row(fall=None)], FITS)[Variant("va", "vddh", 20.0, 2.0)]
    assert "does not switch" in result["dropped"][0]


def test_failed_run_and_misfit_drop():
    assert screen([row(status="fail: x")], FITS)[Variant("va", "vddh", 20.0, 2.0)]["dropped"]
    assert "does not fit" in screen([row()], {20: False})[Variant("va", "vddh", 20.0, 2.0)]["dropped"][0]


@pytest.mark.parametrize("high, leak, dropped", [
    (3.29, 1e-12, False),
    (3.27, 1e-12, True),
    (3.29, 1.2e-12, True),
])
def test_mp_body_on_va_must_win_everywhere(high, leak, dropped):
    rows = [row(), row(mp_body="va", high=high, leak=leak)]
    result = mp_body_rule(screen(rows, FITS), rows)[Variant("va", "va", 20.0, 2.0)]
    assert bool(result["dropped"]) == dropped


# PICK

@pytest.mark.parametrize("lowest, expected", [(True, ["a"]), (False, ["b"])])
def test_best_within_band(lowest, expected):
    assert best_within({"a": 1.0, "b": 2.0}, 0.1, True, lowest) == expected


def test_band_edges():
    values = {"a": 0.200, "b": 0.200 - MARGIN_BAND + 0.0005, "c": 0.200 - MARGIN_BAND - 0.0005}
    assert sorted(best_within(values, MARGIN_BAND, False, False)) == ["a", "b"]


def screened(*margins):
    return {Variant("va", "vddh", float(r), 2.0): {"margin_v": margin, "where": "tt 27 C", "dropped": []}
            for r, margin in margins}


@pytest.mark.parametrize("order", [1, -1])
def test_pick_margin_then_rise(order):
    candidates = screened((1, 0.10), (2, 0.20), (20, 0.205), (200, 0.21))
    fast, slow = Variant("va", "vddh", 200.0, 2.0), Variant("va", "vddh", 20.0, 2.0)
    rise = dict([(fast, 1.0), (slow, 5.0), (Variant("va", "vddh", 2.0, 2.0), 9.0)][::order])
    leakage = {variant: 1e-10 for variant in candidates}
    area = {1.0: 10, 2.0: 11, 20.0: 30, 200.0: 100}
    chosen, steps = pick(candidates, rise, leakage, area)
    assert chosen == fast
    assert Variant("va", "vddh", 1.0, 2.0) not in steps[0][1]


def test_pick_least_area_breaks_a_tie():
    candidates = screened((2, 0.20), (20, 0.20))
    figures = {variant: 1.0 for variant in candidates}
    chosen, _ = pick(candidates, figures, figures, {2.0: 11, 20.0: 30})
    assert chosen.r == 2.0


def test_pick_without_a_rise_figure_fails():
    candidates = screened((20, 0.2))
    with pytest.raises(PickError, match="rise"):
        pick(candidates, {}, {}, {20.0: 30})


def test_pick_with_everything_dropped_fails():
    candidates = screened((20, 0.2))
    candidates[Variant("va", "vddh", 20.0, 2.0)]["dropped"].append("x")
    with pytest.raises(PickError, match="dropped"):
        pick(candidates, {}, {}, {})
