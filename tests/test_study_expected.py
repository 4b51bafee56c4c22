import pytest

from isoslice.study.expected import compare
from isoslice.study.sweep import DC_COLUMNS, write_csv
from isoslice.study.tables import TableError, engineering, read_rows, rst_table


def row(**changes):
    base = {"corner": "tt", "temp_c": 27.0, "header_body": "va", "mp_body": "vddh", "r": 20.0, "l_mn": 2.0,
            "junctions": "isolbox", "vtrip_rise_v": 0.185, "vtrip_fall_v": 0.071, "high_v": 3.3, "low_v": 4e-10,
            "leak_a_low_a": 1.1e-14, "leak_a_high_a": 1.0e-14, "floor_ratio": 170.0, "status": "ok"}
    return base | changes


def test_same_rows_agree():
    assert compare([row()], [row()]) == []


@pytest.mark.parametrize("changes, word", [
    ({"vtrip_rise_v": 0.185 + 0.0021}, "vtrip_rise_v"),
    ({"vtrip_fall_v": 0.071 - 0.0021}, "vtrip_fall_v"),
    ({"leak_a_low_a": 1.1e-14 * 1.021}, "leak_a_low_a"),
    ({"leak_a_high_a": 1.0e-14 * 0.979}, "leak_a_high_a"),
    ({"vtrip_rise_v": None}, "vtrip_rise_v is None"),
    ({"status": "fail: x"}, "status"),
])
def test_just_past_each_tolerance_differs(changes, word):
    problems = compare([row(**changes)], [row()])
    assert len(problems) == 1 and word in problems[0]


def test_just_inside_tolerance_agrees():
    assert compare([row(vtrip_rise_v=0.185 + 0.0019, leak_a_low_a=1.1e-14 * 1.019)], [row()]) == []


def test_missing_row_differs():
    assert "not run" in compare([row(r=1.0)], [row()])[0]


def test_no_expected_rows_fails():
    with pytest.raises(TableError):
        compare([row()], [])


def test_csv_round_trip(tmp_path):
    path = tmp_path / "dc.csv"
    write_csv([row(vtrip_rise_v=None, switches=True)], path, DC_COLUMNS)
    back = read_rows(path, ["vtrip_rise_v", "switches", "corner"])[0]
    assert back["vtrip_rise_v"] is None and back["switches"] is True and back["corner"] == "tt"
    assert back["leak_a_low_a"] == pytest.approx(1.1e-14)


@pytest.mark.parametrize("text", ["", "corner,temp_c\n", "corner,temp_c\ntt,nan\n"])
def test_garbled_csv_refused(tmp_path, text):
    path = tmp_path / "dc.csv"
    path.write_text(text)
    with pytest.raises(TableError):
        read_rows(path, ["corner", "temp_c"])


def test_missing_csv_and_column_refused(tmp_path):
    with pytest.raises(TableError):
        read_rows(tmp_path / "none.csv", ["corner"])
    path = tmp_path / "dc.csv"
    path.write_text("corner\ntt\n")
    with pytest.raises(TableError, match="lacks"):
        read_rows(path, ["temp_c"])


def test_engineering_prefixes():
    assert engineering(2.3e-12, "A") == "2.3 pA"
    assert engineering(0.046, "s") == "46 ms"
    assert engineering(None, "A") == "-"


def test_rst_table_shape():
    text = rst_table(["r", "27 C"], [["1", "96 / 35"]])
    assert text.splitlines()[0] == text.splitlines()[2] == text.splitlines()[-1]


# TRANSIENT ROWS

from isoslice.study.expected import compare_tran  # noqa: E402


def tran_row(**changes):
    return {"run": "inv_tt_125/delay_rise_op", "status": "ok", "t50_s": 1.0e-3, "t90_s": 3.0e-3} | changes


@pytest.mark.parametrize("changes, differs", [
    ({}, False),
    ({"t50_s": 1.019e-3}, False),
    ({"t50_s": 1.021e-3}, True),
    ({"t90_s": 2.939e-3}, True),
    ({"t90_s": "not reached by tstop"}, True),
    ({"status": "fail: x"}, True),
])
def test_tran_rows_just_inside_and_past(changes, differs):
    assert bool(compare_tran([tran_row(**changes)], [tran_row()])) == differs


def test_tran_missing_row_and_no_expected():
    assert "not run" in compare_tran([], [tran_row()])[0]
    with pytest.raises(TableError):
        compare_tran([tran_row()], [])
