import copy
import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from isoslice import crosscheck
from isoslice.characterise import runs, setup
from isoslice.crosscheck import (DIP_FACTOR, LANDING_FACTOR, PEAK_FACTOR, RISE_FACTOR, CrossError, Inputs, Pulse,
                                 compare, first_under, log_figures, logged_sweep, read_corner, read_values,
                                 row_figure, same_load, same_netlist, same_run, verdict, with_load)
from isoslice.ngspice import SimulationError
from isoslice.study import tran
from isoslice.study.points import Sizes
from test_decks import run_limit_problems

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "crosscheck"
SPEC = CASE / "spec"  # values and the bench logs of our signoff sim runs at tt_027, the logs trimmed
VALUES = SPEC / "values.csv"
CORNER = setup.Corner("tt_027", "tt", 3.3, 27.0, {"vddl": 1.2})
INV, BUF = "ls_dls_inv_1", "ls_dls_buf_1"
FACTORS = [DIP_FACTOR, PEAK_FACTOR, LANDING_FACTOR, RISE_FACTOR]

# Bench figures of the case files
BENCH = {"dip": 99.9691 - 99.6073, "y1_peak": 0.539832, "well": 48.799, "bare": 7.42869, "inv_rise": 7377.65,
         "buf_rise": 6474.22}


@pytest.fixture(autouse=True)
def case_netlists(monkeypatch):
    monkeypatch.setattr(runs, "netlist", lambda cell: CASE / "netlists" / f"{cell}.spice")


def figures():
    """Second-simulation figures as the tt_027 run of the extraction gave them."""
    return {
        "glitch": Pulse(3.298974, 3.287038, 0.541765),
        "pulse": {(40, 1.2, 0.0): Pulse(3.298974, 3.287038, 0.614119),
                  (20, 0.0, 1.2): Pulse(2.1e-9, -0.040384, 3.4362)},
        "well": {1.0: 53.61, 2.5: 51.7065, 5.0: 48.7989, 10.0: 43.8444},
        "bare": {0.5: 8.40283, 1.0: 7.42897, 2.0: 5.97546},
        "rise": {(INV, 10.0): 7375.07, (INV, 0.0): 1545.13, (BUF, 10.0): 6465.68, (BUF, 0.0): 1368.01},
    }


class Injected:
    """Stands in for the ngspice runs with prepared figures."""

    def __init__(self, found=None, broken=None):
        self.found = found or figures()
        self.broken = broken
        self.calls = []

    def take(self, kind, key):
        self.calls.append((kind, key))
        if kind == self.broken:
            raise SimulationError(f"ngspice in {kind} exited with code 1")
        return self.found[kind][key]

    def glitch(self):
        self.calls.append(("glitch", None))
        if self.broken == "glitch":
            raise SimulationError("ngspice in glitch exited with code 1")
        return self.found["glitch"]

    def pulse(self, width, rest, level):
        return self.take("pulse", (round(width * 1e9), rest, level))

    def well_landing(self, load):
        return self.take("well", round(load * 1e15, 6))

    def bare_landing(self, load):
        return self.take("bare", round(load * 1e15, 6))

    def load_rise(self, cell, current):
        return self.take("rise", (cell, round(current * 1e15, 6)))


def inputs(values=VALUES, logs=SPEC):
    return Inputs(read_values([values]), logs, CORNER)


def case_copy(tmp_path):
    folder = tmp_path / "case"
    shutil.copytree(CASE, folder)
    return folder


def edited(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# SIGNOFF FIGURES

def test_values_read_layout_rows():
    values = read_values([VALUES])
    assert row_figure(values, "glitch_level") == (99.6073, VALUES)
    assert row_figure(values, "share_cliff") == (1.0, VALUES)
    assert row_figure(values, "inv_rise")[0] == 7377.65
    assert row_figure(values, "buf_rise", "ss_125")[0] == 5.73


def test_values_from_several_files(tmp_path):
    first, second = tmp_path / "first.csv", tmp_path / "second.csv"
    lines = VALUES.read_text().splitlines()
    first.write_text("\n".join(line for line in lines if "load_rise" not in line) + "\n")
    second.write_text("\n".join([lines[0], *(line for line in lines if "inv_load_rise" in line)]) + "\n")
    values = read_values([first, second])
    assert row_figure(values, "inv_rise") == (7377.65, second)
    assert row_figure(values, "glitch_level") == (99.6073, first)
    with pytest.raises(CrossError, match="no figure for buf_load_rise_time"):
        row_figure(values, "buf_rise")


def test_row_in_two_files_fails():
    with pytest.raises(CrossError, match="2 figures"):
        row_figure(read_values([VALUES, VALUES]), "glitch_level")


def test_values_missing_file_fails(tmp_path):
    with pytest.raises(CrossError, match="no values file"):
        read_values([tmp_path / "values.csv"])
    with pytest.raises(CrossError, match="no values file given"):
        read_values([])


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value,unit", "header"),
    ("buf_glitch_level,tt_027,99.6073,% of VDDH,layout", "buf_glitch_level,tt_027,99.6073,% of VDDH", "fields"),
    ("buf_glitch_level,tt_027,99.6073,", "buf_glitch_level,tt_027,99.6o73,", "not a number"),
    ("buf_glitch_level,tt_027,99.6073,", "buf_glitch_level,tt_027,inf,", "not finite"),
    ("buf_load_rise_time,tt_027,6474.22,ms,layout", "buf_load_rise_time,tt_027,6474.22,ms,pex", "neither"),
], ids=["header", "short_line", "letter", "infinite", "netlist"])
def test_values_garbled_fail(tmp_path, old, new, message):
    path = tmp_path / "values.csv"
    shutil.copy(VALUES, path)
    with pytest.raises(CrossError, match=message):
        read_values([edited(path, old, new)])


def test_missing_row_fails(tmp_path):
    path = tmp_path / "values.csv"
    shutil.copy(VALUES, path)
    edited(path, "buf_share_liberty_cliff,tt_027,1.0,fF,layout\n", "")
    with pytest.raises(CrossError, match="no figure for buf_share_liberty_cliff at tt_027"):
        row_figure(read_values([path]), "share_cliff")


def test_schematic_row_alone_fails(tmp_path):
    path = tmp_path / "values.csv"
    shutil.copy(VALUES, path)
    edited(path, "buf_glitch_level,tt_027,99.6073,% of VDDH,layout\n", "")
    with pytest.raises(CrossError, match="on the layout netlist"):
        row_figure(read_values([path]), "glitch_level")


def test_other_unit_fails(tmp_path):
    path = tmp_path / "values.csv"
    shutil.copy(VALUES, path)
    edited(path, "inv_load_rise_time,tt_027,7377.65,ms", "inv_load_rise_time,tt_027,7377.65,s")
    with pytest.raises(CrossError, match="not 'ms'"):
        row_figure(read_values([path]), "inv_rise")


# RUN LOGS

def test_log_figures_read():
    found = log_figures(SPEC, "buf_glitch", crosscheck.GLITCH_FIGURES)
    assert found == {"glitch_least_pct": 99.6073, "held_high_pct": 99.9691, "y1_peak_v": 0.539832}
    assert log_figures(SPEC, "buf_share", ["landing_well_5ff_pct"]) == {"landing_well_5ff_pct": 48.799}


def test_missing_log_fails(tmp_path):
    with pytest.raises(CrossError, match="no run log of buf_glitch"):
        log_figures(tmp_path, "buf_glitch", ["held_high_pct"])
    with pytest.raises(CrossError, match="no run log"):
        log_figures(SPEC, "buf_glitch", ["held_high_pct"], "ss_125")


@pytest.mark.parametrize("old, new, message", [
    ("held_high_pct = 99.9691", "held_high_pct = 99.9b91", "has no number"),
    ("held_high_pct = 99.9691", "held_high_pct = nan", "has no number"),
    ("held_high_pct = 99.9691\n", "", "missing measure"),
    ("y1_peak_v = 0.539832\n", "y1_peak_v = 0.539832\ny1_peak_v = 0.54\n", "twice"),
    ("glitch_end_pct = 99.969\n", "Error: the 20 run stopped at the 200000 point limit\n", "ngspice error"),
], ids=["letter", "nan", "missing", "twice", "error_line"])
def test_garbled_log_fails(tmp_path, old, new, message):
    folder = case_copy(tmp_path)
    edited(folder / "spec" / "buf_glitch" / "tt_027" / "run.log", old, new)
    with pytest.raises(CrossError, match=message):
        log_figures(folder / "spec", "buf_glitch", crosscheck.GLITCH_FIGURES)


def test_sweep_from_the_log():
    assert logged_sweep(SPEC) == [1, 5, 10, 15, 20, 30]


def test_sweep_missing_or_garbled_fails(tmp_path):
    folder = case_copy(tmp_path)
    log = folder / "spec" / "buf_share" / "tt_027" / "run.log"
    edited(log, "landing_bare_5ff_pct = 3.58622", "landing_bare_5ff_pct = 3.5x")
    with pytest.raises(CrossError, match="has no number"):
        logged_sweep(folder / "spec")
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "landing_bare_" not in line) + "\n")
    with pytest.raises(CrossError, match="no landing without VA's junction"):
        logged_sweep(folder / "spec")


@pytest.mark.parametrize("row, logged", [(1.0, 1.0), (99.6073, 99.6073 * (1 + 0.9e-4))])
def test_same_run_within_the_printed_digits(row, logged):
    same_run("figure", row, logged)
    same_run("figure", logged, row)


@pytest.mark.parametrize("row, logged", [(1.0, 5.0), (99.6073, 99.6073 * (1 + 1.1e-4))])
def test_row_and_log_of_different_runs_fail_in_both_orders(row, logged):
    with pytest.raises(CrossError, match="different runs"):
        same_run("figure", row, logged)
    with pytest.raises(CrossError, match="different runs"):
        same_run("figure", logged, row)


# NETLISTS AND CORNER

def test_same_netlist_passes_and_ignores_comments(tmp_path):
    same_netlist(CASE / "netlists", BUF)
    folder = tmp_path / "netlists"
    shutil.copytree(CASE / "netlists", folder)
    edited(folder / f"{BUF}.spice", "* ls_dls_buf_1, written for the crosscheck tests in the form of signoff's extraction", "* extracted again")
    same_netlist(folder, BUF)


def test_other_netlist_fails(tmp_path):
    folder = tmp_path / "netlists"
    shutil.copytree(CASE / "netlists", folder)
    edited(folder / f"{BUF}.spice", "Cw0 A VDDH 1e-15", "Cw0 A VDDH 2e-15")
    with pytest.raises(CrossError, match="another netlist"):
        same_netlist(folder, BUF)
    with pytest.raises(CrossError, match="no netlist of signoff's run"):
        same_netlist(tmp_path, BUF)


def test_corner_read():
    corner = read_corner(setup.load())
    assert (corner.process, corner.vdd, corner.temp, corner.vddl) == ("tt", 3.3, 27.0, 1.2)


def test_corner_missing_or_unlike_the_study_fails():
    config = setup.load()
    with pytest.raises(CrossError, match="no corner nokit_027"):
        read_corner(config, "nokit_027")
    changed = copy.deepcopy(config)
    for entry in changed["corner"]:
        if entry["name"] == "tt_027":
            entry["vdd"] = 3.0
    with pytest.raises(CrossError, match="no match among the study's corners"):
        read_corner(changed)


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


@pytest.mark.parametrize("second, bench", [(1.0, 0.0), (0.0, 1.0), (-1.0, 1.0), (1.0, -1.0)])
def test_compare_zero_or_negative_fails(second, bench):
    assert not compare(second, bench, 1.05)["pass"]


@pytest.mark.parametrize("second, bench", [(math.nan, 1.0), (1.0, math.inf), (None, 1.0), ("1", 1.0), (True, 1.0)])
def test_compare_needs_two_numbers(second, bench):
    with pytest.raises(CrossError, match="two numbers"):
        compare(second, bench, 1.05)


def test_cliff_loads_must_be_the_same():
    assert same_load(1, 1.0)["pass"]
    assert not same_load(5, 1.0)["pass"]
    assert not same_load(1, 5.0)["pass"]
    assert not same_load(None, 1.0)["pass"]


def test_first_under_walks_the_sweep_and_stops():
    landings = {1e-15: 53.6, 5e-15: 48.8, 10e-15: 43.8}
    asked = []

    def landing(farads):
        asked.append(farads)
        return landings[farads]
    assert first_under([1, 5, 10], landing) == 5
    assert asked == [1e-15, 5e-15]
    assert first_under([1, 5, 10], lambda farads: 7.4) == 1
    assert first_under([1, 5, 10], lambda farads: 50.0) is None
    with pytest.raises(CrossError, match="does not grow"):
        first_under([5, 1], landing)


def test_verdict_needs_every_pair_and_every_control_to_fail():
    passing, failing = compare(1.0, 1.0, 1.05), compare(3.0, 1.0, 1.05)
    both = {"a": passing, "b": failing}
    assert verdict({"pairs": {"a": passing}, "controls": {"wrong": both}}) == "pass"
    assert verdict({"pairs": {"a": passing, "b": failing}, "controls": {"wrong": both}}) == "miss"
    assert verdict({"pairs": {"a": passing}, "controls": {"wrong": {"a": passing}}}) == "miss: control wrong passed"


# DECKS OF THE SECOND SIMULATIONS

def study_bench():
    well = {"length_um": 8.84, "width_um": 8.91, "island_area_um2": 33.5808, "island_perimeter_um": 23.18,
            "buried_area_um2": 60.7608, "buried_perimeter_um": 31.18}
    mp = {"area_um2": 21.0576, "perimeter_um": 18.4, "length_um": 4.92, "width_um": 4.28}
    return tran.Bench("buf", "tt", 27, Sizes(20, 10.0), "va", "vddh", well, mp, tran.capacitive(5e-15), True, None,
                      extracted=str(CASE / "netlists" / f"{BUF}.spice"))


def source_line(text):
    lines = [line for line in text.splitlines() if line.lower().startswith("vin ")]
    assert len(lines) == 1
    return lines[0]


def test_pulse_deck_is_the_study_glitch_at_its_width():
    bench = study_bench()
    initial = tran.forced({node: 1.0 for node in bench.nodes})
    ours = crosscheck.pulse_deck(bench, initial, 1e-5, tran.PULSE, 1.2, 0.0)
    theirs = tran.glitch_deck(bench, initial, 1e-5, tran.SHORT_STEP)
    assert source_line(ours) == source_line(theirs)

    def body(text):
        return [line for line in text.splitlines()[1:] if not line.lower().startswith("vin ")]
    assert body(ours) == body(theirs)
    assert run_limit_problems(ours) == []


def test_pulse_deck_of_each_sense_and_width():
    bench = study_bench()
    initial = tran.forced({node: 0.0 for node in bench.nodes})
    high = source_line(crosscheck.pulse_deck(bench, initial, 1e-5, 20e-9, 0.0, 1.2))
    assert high.endswith("pwl(0 0 1e-09 0 1.1e-09 1.2 2.1e-08 1.2 2.11e-08 0)")
    wide = source_line(crosscheck.pulse_deck(bench, initial, 1e-5, 40e-9, 1.2, 0.0))
    assert wide.endswith("pwl(0 1.2 1e-09 1.2 1.1e-09 0 4.1e-08 0 4.11e-08 1.2)")


def test_load_current_joins_the_fixture_of_one_cell():
    config = setup.load()
    before = copy.deepcopy(config)
    changed = with_load(config, INV, 10e-15)
    assert config == before
    fixture = setup.fixture(changed, INV)
    assert fixture[-1] == "Iload Y VSS 1e-14"
    assert fixture[:-1] == setup.fixture(config, INV)
    assert setup.fixture(changed, BUF) == setup.fixture(config, BUF)
    assert setup.fixture(with_load(config, INV, 0.0), INV) == setup.fixture(config, INV)
    point = runs.Point(INV, setup.corners(changed)["tt_027"], "rise", crosscheck.RISE_SLEW, crosscheck.RISE_LOAD)
    text = runs.arc_deck(point, changed, crosscheck.RISE_WINDOW)[0]
    assert "Iload Y VSS 1e-14" in text.splitlines()
    assert "cload y 0 2e-14" in text.splitlines()
    assert run_limit_problems(text) == []


def test_load_current_on_an_unknown_cell_fails():
    with pytest.raises(CrossError, match="0 entries for ls_dls_none"):
        with_load(setup.load(), "ls_dls_none", 10e-15)


# CHECKS ON INJECTED FIGURES

def test_every_check_passes_on_the_tt_027_figures():
    found = {name: crosscheck.attempt(check, inputs(), Injected()) for name, check in crosscheck.CHECKS.items()}
    assert {name: result["status"] for name, result in found.items()} == {name: "pass" for name in crosscheck.CHECKS}
    glitch = found["glitch_level"]
    assert glitch["pairs"]["dip"]["bench"] == pytest.approx(BENCH["dip"])
    assert glitch["pairs"]["dip"]["second"] == pytest.approx(100 * (3.298974 - 3.287038) / 3.3)
    # the dip alone cannot tell the wider pulse apart, Y1's peak does
    assert glitch["controls"]["twice_the_width"]["dip"]["pass"]
    assert not glitch["controls"]["twice_the_width"]["y1_peak"]["pass"]
    assert found["share_cliff"]["pairs"]["cliff"]["second"] == 1
    assert found["share_cliff"]["controls"]["with_va_junction"]["cliff"]["second"] == 5


def set_dip(found, value):
    before = found["glitch"].before_v
    found["glitch"] = replace(found["glitch"], least_v=before - value * CORNER.vdd / 100)


def set_peak(found, value):
    found["glitch"] = replace(found["glitch"], y1_peak_v=value)


def setter(kind, key):
    def change(found, value):
        found[kind][key] = value
    return change


PAIRS = [
    ("glitch_level", set_dip, BENCH["dip"], DIP_FACTOR),
    ("glitch_level", set_peak, BENCH["y1_peak"], PEAK_FACTOR),
    ("landing_with_va_junction", setter("well", 5.0), BENCH["well"], LANDING_FACTOR),
    ("landing_without_va_junction", setter("bare", 1.0), BENCH["bare"], LANDING_FACTOR),
    ("inv_load_rise", setter("rise", (INV, 10.0)), BENCH["inv_rise"], RISE_FACTOR),
    ("buf_load_rise", setter("rise", (BUF, 10.0)), BENCH["buf_rise"], RISE_FACTOR),
]
PAIR_IDS = ["dip", "y1_peak", "well_landing", "bare_landing", "inv_rise", "buf_rise"]


@pytest.mark.parametrize("check, change, bench, factor", PAIRS, ids=PAIR_IDS)
def test_each_pair_just_inside_and_past_its_tolerance(check, change, bench, factor):
    for scale, status in [(factor * (1 - 1e-6), "pass"), (factor * (1 + 1e-6), "miss"),
                          (1 / factor * (1 + 1e-6), "pass"), (1 / factor * (1 - 1e-6), "miss")]:
        found = figures()
        change(found, bench * scale)
        assert crosscheck.attempt(crosscheck.CHECKS[check], inputs(), Injected(found))["status"] == status, scale


@pytest.mark.parametrize("check, change, bench, factor", PAIRS, ids=PAIR_IDS)
def test_each_pair_fails_at_twice_or_half(check, change, bench, factor):
    for scale in (2.0, 0.5):
        found = figures()
        change(found, bench * scale)
        assert crosscheck.attempt(crosscheck.CHECKS[check], inputs(), Injected(found))["status"] == "miss"


def test_rise_without_the_load_current_fails():
    found = figures()
    found["rise"][(INV, 10.0)] = found["rise"][(INV, 0.0)]
    assert crosscheck.attempt(crosscheck.CHECKS["inv_load_rise"], inputs(), Injected(found))["status"] == "miss"


def test_pulse_of_the_wrong_sense_fails():
    found = figures()
    found["glitch"] = found["pulse"][(20, 0.0, 1.2)]
    assert crosscheck.attempt(crosscheck.CHECKS["glitch_level"], inputs(), Injected(found))["status"] == "miss"


def test_pulse_of_twice_the_width_fails():
    found = figures()
    found["glitch"] = found["pulse"][(40, 1.2, 0.0)]
    assert crosscheck.attempt(crosscheck.CHECKS["glitch_level"], inputs(), Injected(found))["status"] == "miss"


def test_control_that_passes_is_a_miss():
    found = figures()
    found["pulse"][(40, 1.2, 0.0)] = found["glitch"]
    result = crosscheck.attempt(crosscheck.CHECKS["glitch_level"], inputs(), Injected(found))
    assert result["status"] == "miss: control twice_the_width passed"


@pytest.mark.parametrize("cliff, status", [("1.0", "pass"), ("5.0", "miss")])
def test_cliff_row_against_the_sweep(tmp_path, cliff, status):
    folder = case_copy(tmp_path)
    edited(folder / "spec" / "values.csv", "liberty_cliff,tt_027,1.0", f"liberty_cliff,tt_027,{cliff}")
    edited(folder / "spec" / "buf_share" / "tt_027" / "run.log", "cliff_bare_ff = 1", f"cliff_bare_ff = {cliff}")
    found = inputs(folder / "spec" / "values.csv", folder / "spec")
    result = crosscheck.attempt(crosscheck.CHECKS["share_cliff"], found, Injected())
    assert result["status"] == status


def test_cliff_that_the_second_simulation_does_not_find_fails():
    found = figures()
    found["bare"] = {load: 60.0 for load in (1.0, 5.0, 10.0, 15.0, 20.0, 30.0)}
    result = crosscheck.attempt(crosscheck.CHECKS["share_cliff"], inputs(), Injected(found))
    assert result["status"] == "miss"
    assert result["pairs"]["cliff"]["second"] is None


def test_row_and_log_of_different_runs_fail_the_check(tmp_path):
    folder = case_copy(tmp_path)
    edited(folder / "spec" / "values.csv", "buf_glitch_level,tt_027,99.6073", "buf_glitch_level,tt_027,99.5")
    result = crosscheck.attempt(crosscheck.CHECKS["glitch_level"],
                                inputs(folder / "spec" / "values.csv", folder / "spec"), Injected())
    assert result["status"].startswith("fail: CrossError: the row gives 99.5")


def test_missing_log_fails_before_any_run(tmp_path):
    folder = case_copy(tmp_path)
    shutil.rmtree(folder / "spec" / "buf_share")
    sims = Injected()
    for name in ("landing_with_va_junction", "landing_without_va_junction", "share_cliff"):
        result = crosscheck.attempt(crosscheck.CHECKS[name], inputs(folder / "spec" / "values.csv", folder / "spec"),
                                    sims)
        assert result["status"].startswith("fail: CrossError") and "no run log of buf_share" in result["status"]
    assert sims.calls == []


def test_netlist_of_another_run_fails_before_any_run(tmp_path):
    folder = case_copy(tmp_path)
    edited(folder / "netlists" / f"{INV}.spice", "pre_layout=0", "pre_layout=1")
    sims = Injected()
    result = crosscheck.attempt(crosscheck.CHECKS["inv_load_rise"],
                                inputs(folder / "spec" / "values.csv", folder / "spec"), sims)
    assert "another netlist" in result["status"]
    assert sims.calls == []


# COMMAND

def command(tmp_path, values=VALUES, logs=SPEC):
    return ["--values", str(values), "--logs", str(logs), "--work", str(tmp_path / "work")]


def test_command_passes_and_prints_every_pair(tmp_path, capsys):
    assert crosscheck.main(command(tmp_path), simulations=Injected()) == 0
    out = capsys.readouterr().out
    assert "crosscheck: inv_load_rise: pass" in out
    assert "  rise: second 7375.07 against bench 7377.65 ms, ratio 0.9997, within 1.05" in out
    assert "  control no_load_current, rise: second 1545.13 against bench 7377.65 ms, ratio 0.2094, outside 1.05" in out
    assert "  control no_load_current fails, as it must" in out
    assert (tmp_path / "work" / "crosscheck.json").is_file()


def test_command_fails_without_values(tmp_path, capsys):
    assert crosscheck.main(command(tmp_path, tmp_path / "none.csv"), simulations=Injected()) == 1
    assert "no values file" in capsys.readouterr().err


def test_command_fails_on_a_garbled_line(tmp_path, capsys):
    folder = case_copy(tmp_path)
    values = edited(folder / "spec" / "values.csv", "7377.65", "seven thousand")
    sims = Injected()
    assert crosscheck.main(command(tmp_path, values, folder / "spec"), simulations=sims) == 1
    assert "not a number" in capsys.readouterr().err
    assert sims.calls == []


def test_command_fails_on_a_missing_row(tmp_path, capsys):
    folder = case_copy(tmp_path)
    values = edited(folder / "spec" / "values.csv", "buf_share_liberty_cliff,tt_027,1.0,fF,layout\n", "")
    assert crosscheck.main(command(tmp_path, values, folder / "spec"), simulations=Injected()) == 1
    out = capsys.readouterr().out
    assert "crosscheck: share_cliff: fail: CrossError: no figure for buf_share_liberty_cliff at tt_027" in out
    assert "crosscheck: glitch_level: pass" in out


def test_command_fails_on_a_failed_run(tmp_path, capsys):
    assert crosscheck.main(command(tmp_path), simulations=Injected(broken="bare")) == 1
    out = capsys.readouterr().out
    assert "crosscheck: landing_without_va_junction: fail: SimulationError" in out
    assert "crosscheck: share_cliff: fail: SimulationError" in out


def test_command_fails_on_a_miss_unless_listed(tmp_path, monkeypatch, capsys):
    found = figures()
    found["rise"][(BUF, 10.0)] = 2 * BENCH["buf_rise"]
    assert crosscheck.main(command(tmp_path), simulations=Injected(found)) == 1
    assert "crosscheck: buf_load_rise: miss\n" in capsys.readouterr().out
    monkeypatch.setattr(crosscheck, "LISTED_MISSES", {"buf_load_rise": "a listed reason"})
    assert crosscheck.main(command(tmp_path), simulations=Injected(found)) == 0
    assert "crosscheck: buf_load_rise: miss (listed)" in capsys.readouterr().out
