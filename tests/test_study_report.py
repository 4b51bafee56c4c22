import pytest

from isoslice.study import report
from isoslice.study.pick import Variant
from isoslice.study.run import candidates


def screened(*entries):
    return {Variant("va", "vddh", float(r), float(l_mn)): {"margin_v": margin, "where": "ff 85 C",
                                                          "dropped": ["x"] if dropped else []}
            for r, l_mn, margin, dropped in entries}


@pytest.mark.parametrize("order", [1, -1])
def test_candidates_best_margins_first_in_either_order(order):
    entries = [(20, 10, 0.053, False), (14, 10, 0.049, False), (200, 10, 0.101, True), (1, 10, 0.041, False)][::order]
    found = candidates(screened(*entries), count=2)
    assert [variant.r for variant in found] == [20.0, 14.0]


def row(status="ok", resolved=True, rise=0.238, fall=0.123, junctions="isolbox"):
    return {"status": status, "floor_resolved": resolved, "vtrip_rise_v": rise, "vtrip_fall_v": fall,
            "junctions": junctions, "high_v": 3.3, "floor_ratio": 170.0, "leak_a_low_a": 2.3e-10,
            "leak_a_low_resolved": True}


def test_trip_cell_marks_each_case():
    assert report.trip_cell(row()) == "238 / 123"
    assert report.trip_cell(row(resolved=False)) == report.NOT_RESOLVED
    assert report.trip_cell(row(fall=None)) == "238 / -"
    assert report.trip_cell(None) == "not run"
    assert report.trip_cell(row(status="fail: x")) == "fail"


def test_trip_cell_takes_the_bare_sweep_only_for_a_partial_row():
    bare = row(rise=0.286, fall=0.141, junctions="none")
    assert report.trip_cell(row(status="partial: no table"), bare) == "286 / 141 b"
    assert report.trip_cell(row(status="fail: x"), bare) == "fail"


def test_leak_cell_prints_unresolved_leakage_as_such():
    assert report.leak_cell(row(), "low") == "230 pA"
    unresolved = row() | {"leak_a_low_resolved": False}
    assert report.leak_cell(unresolved, "low") == report.NOT_RESOLVED


def test_floor_cell_under_ten():
    assert report.floor_cell(row() | {"floor_ratio": 9.9}) == "9.9 (n.r.)"
    assert report.floor_cell(row() | {"floor_ratio": 10.0}) == "10"


def test_seconds_and_delay_text():
    assert report.seconds("not reached by tstop") == "not reached"
    assert report.delay_text({"status": "ok", "t50_s": 0.056, "t90_s": 0.398, "junctions": "none"}) == \
        "56 ms / 398 ms b"
    assert report.delay_text({"status": "fail: x"}) == "fail"
