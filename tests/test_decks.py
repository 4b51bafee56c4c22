import json
import math
import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from isoslice import handcheck
from isoslice.characterise import periodic, runs
from isoslice.characterise.periodic import Case
from isoslice.characterise.setup import Corner
from isoslice.frame import kit_root
from isoslice.ngspice import SimulationError, limited_transient, point_limit, read_table, run, transient_limits
from isoslice.spice import GMIN, OPTIONS, deck, gmin_settings, has_gmin, statements
from isoslice.study import dc, hand, ramp, tran
from isoslice.study.points import Sizes

ROOT = Path(__file__).resolve().parent.parent
DECK_FOLDERS = {ROOT / "benches": (".sp", ".cir", ".spice"), ROOT / "tests" / "cases": (".sp", ".cir")}
SIGNOFF = ROOT / "signoff" / "isoslice.toml"

BODY = ["r1 in 0 1k", "v1 in 0 1"]


def deck_files():
    found = []
    for folder, suffixes in DECK_FOLDERS.items():
        for path in sorted(folder.rglob("*")):
            if path.is_file() and path.suffix.lower() in suffixes:
                found.append(path)
    return found


# COMMITTED DECKS

def test_committed_decks_set_gmin():
    listed = []
    for folder, suffixes in DECK_FOLDERS.items():
        for base, _, names in os.walk(folder):
            listed += [Path(base, name) for name in names if Path(name).suffix.lower() in suffixes]
    checked = deck_files()
    assert sorted(checked) == sorted(listed)

    lacking = [str(path.relative_to(ROOT)) for path in checked
               if not has_gmin(path.read_text(errors="replace"))]
    assert lacking == [], f"decks without {OPTIONS}: {lacking}"


def spice_options(path):
    """[spice] options of a signoff configuration and of every file it includes."""
    with path.open("rb") as handle:
        config = tomllib.load(handle)
    found = [config["spice"]["options"]] if "spice" in config else []
    includes = config.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        found += spice_options(ROOT / name)
    return found


def test_signoff_config_gmin():
    assert SIGNOFF.is_file(), "signoff/isoslice.toml is missing"
    options = spice_options(SIGNOFF)
    assert len(options) == 1, options
    values = re.findall(r"(?i)(?<![\w.])gmin\s*=\s*(\S+)", options[0])
    assert values and all(float(value) == GMIN for value in values), options


# DECK WRITER

def test_deck_layout():
    text = deck("* isoslice probe", BODY)
    assert text.splitlines() == ["* isoslice probe", OPTIONS, *BODY, ".end"]
    assert text.endswith(".end\n")
    assert has_gmin(text)


def test_deck_options_constant():
    assert OPTIONS == ".option gmin=1e-18"
    assert has_gmin(deck("probe", []))


def test_deck_extra_options_keep_gmin():
    text = deck("probe", BODY, options=".option gmin=1e-18 reltol=1e-4")
    assert text.splitlines()[1] == ".option gmin=1e-18 reltol=1e-4"
    assert has_gmin(text)


@pytest.mark.parametrize("options", ["", ".option reltol=1e-4", ".option gmin=1e-12"])
def test_deck_without_gmin_refused(options):
    with pytest.raises(ValueError, match="gmin"):
        deck("probe", BODY, options=options)


def test_deck_overriding_gmin_refused():
    with pytest.raises(ValueError, match="gmin"):
        deck("probe", [*BODY, ".option gmin=1e-12"])


@pytest.mark.parametrize("title", ["", "two\nlines"])
def test_deck_bad_title_refused(title):
    with pytest.raises(ValueError, match="title"):
        deck(title, BODY)


# GMIN PARSER

@pytest.mark.parametrize("line", [
    ".option gmin=1e-18",
    ".option gmin=1.0e-18",
    ".option gmin=1E-18",
    ".OPTIONS GMIN=1e-18",
    ".options reltol=1e-4 gmin=1e-18 abstol=1e-15",
    ".option gmin = 1e-18",
    ".option gmin=1e-18 ; reltol=1e-4",
    ".option reltol=1e-4\n+ gmin=1e-18",
    ".option reltol=1e-4\n* continuation below\n+ abstol=1e-15 gmin=1e-18",
])
def test_has_gmin_accepts(line):
    assert has_gmin(f"probe\n{line}\n" + "\n".join(BODY) + "\n.end\n")


@pytest.mark.parametrize("line", [
    ".option gmin=1e-12",
    ".option reltol=1e-4",
    "* .option gmin=1e-18",
    "*.option gmin=1e-18",
    ".option diaggmin=1e-18",
    ".option gmin=0.001f",
    ".option gmin=1e-17",
    ".param gmin=1e-18",
    ".option gmin=1e-12 ; gmin=1e-18",
    ".option gmin=1e-12 $ gmin=1e-18",
    ".option gmin=1e-12 gmin=1e-18",
    ".option gmin=1e-18\n.option gmin=1e-12",
    ".option reltol=1e-4\n+ gmin=1e-12",
])
def test_has_gmin_rejects(line):
    assert not has_gmin(f"probe\n{line}\n" + "\n".join(BODY) + "\n.end\n")


def test_has_gmin_rejects_deck_without_option_line():
    assert not has_gmin("probe\n" + "\n".join(BODY) + "\n.end\n")
    assert not has_gmin("")


def test_has_gmin_rejects_comment_only():
    text = "probe\n* .option gmin=1e-18\n* gmin=1e-18\n" + "\n".join(BODY) + "\n.end\n"
    assert not has_gmin(text)
    assert gmin_settings(text) == []


def test_has_gmin_ignores_title_line():
    assert not has_gmin(".option gmin=1e-18\n" + "\n".join(BODY) + "\n.end\n")


def test_has_gmin_reads_past_end():
    assert not has_gmin("probe\n.option gmin=1e-18\n" + "\n".join(BODY) + "\n.end\n.option gmin=1e-12\n")


def test_has_gmin_reads_control_block():
    control = "probe\n.option gmin=1e-18\n" + "\n".join(BODY) + "\n.control\noption {}\nop\n.endc\n.end\n"
    assert has_gmin(control.format("reltol=1e-4"))
    assert has_gmin(control.format("gmin=1e-18"))
    assert not has_gmin(control.format("gmin=1e-12"))


# RUN LIMITS
# ngspice falls back on a transient operating point with no step limit when an .op fails, and a
# transient has no step limit of its own, so a broken netlist can keep a run going without end.
# Every committed deck switches the fallback off and stops each transient at a point count.

ANALYSES = {"op", "dc", "tran", "ac", "noise", "tf", "pz", "sens", "disto", "pss", "run"}
POINT_CEILING = 1_000_000  # five times the largest stop count in the benches
STOP = re.compile(r"stop after (\S+)")
VOID = re.compile(r"if length\(time\) ge (\S+)")
SETTING = re.compile(r"set (\w+)\s*=\s*(\S+)")
AT_STOP = re.compile(r"\bat\s*=\s*'?([^'\s]+)'?", re.IGNORECASE)


def control_lines(text):
    """Commands inside .control blocks, without comments and blank lines."""
    lines, inside = [], False
    for raw in text.splitlines()[1:]:
        line = raw.strip()
        word = line.split()[0].lower() if line else ""
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and line and not line.startswith("*"):
            lines.append(line)
    return lines


def first_word(line):
    return line.split()[0].lower()


def optran_problems(control):
    analyses = [index for index, line in enumerate(control) if first_word(line) in ANALYSES]
    first = analyses[0] if analyses else len(control)
    settings = [(index, line.split()[1:]) for index, line in enumerate(control) if first_word(line) == "optran"]
    if not settings:
        return ["no optran line, so a failed operating point falls back on a transient"]
    problems = []
    if settings[0][0] > first:
        problems.append("optran comes after the first analysis")
    for _, values in settings:
        try:
            off = len(values) == 6 and [int(value) for value in values[:3]] == [1, 1, 1] \
                and all(float(value) == 0 for value in values[3:])
        except ValueError:
            off = False
        if not off:
            problems.append(f"optran {' '.join(values)} is not 1 1 1 0 0 0")
    return problems


def resolved(word, lines):
    """A word with a leading $ replaced by the value that a set among lines gives it."""
    if not word.startswith("$"):
        return word
    known = {found[1]: found[2] for found in map(SETTING.fullmatch, lines) if found}
    return known.get(word[1:], word)


def stop_limit(control, before):
    """The point count of the first stop after ahead of line index before, or an error text."""
    for index, line in enumerate(control[:before]):
        stop = STOP.fullmatch(line)
        if stop:
            value = resolved(stop[1], control[:index])
            if not value.isdigit():
                return None, f"stop after {stop[1]} is not a point count"
            if not 0 < int(value) <= POINT_CEILING:
                return None, f"stop after {value} is not between 1 and {POINT_CEILING}"
            return int(value), None
    return None, "no stop after ahead of the first transient"


def transient_problems(text, control):
    control_trans = [index for index, line in enumerate(control) if first_word(line) == "tran"]
    netlist_trans = [line.split() for line in statements(text) if first_word(line) == ".tran"]
    if not control_trans and not netlist_trans:
        return []
    limit, problem = stop_limit(control, control_trans[0] if control_trans else len(control))
    if problem:
        return [problem]

    # A stopped control run keeps its points, so each one must be voided by an error line
    problems = []
    for index in control_trans:
        check = VOID.fullmatch(control[index + 1]) if index + 1 < len(control) else None
        echo = control[index + 2] if index + 2 < len(control) else ""
        if not check or resolved(check[1], control[:index]) != str(limit) or not echo.startswith('echo "Error:'):
            problems.append(f"{control[index]!r} is not followed by a check that voids a stopped run")

    # A stopped .tran ends short of its stop time, so a measure taken there fails
    for words in netlist_trans:
        stop_time = words[2].strip("'") if len(words) > 2 else None
        measures = [line for line in statements(text) if first_word(line) in (".meas", ".measure")]
        if not any(AT_STOP.search(line) and AT_STOP.search(line)[1] == stop_time for line in measures):
            problems.append(f"{' '.join(words)} has no measure at its stop time")
    return problems


def run_limit_problems(text):
    if not text.strip():
        return ["empty deck"]
    control = control_lines(text)
    if not control:
        return ["no .control block"]
    return optran_problems(control) + transient_problems(text, control)


def bench_decks():
    return [path for path in deck_files() if ROOT / "benches" in path.parents]


def test_every_bench_deck_is_checked():
    names = {path.relative_to(ROOT).as_posix() for path in bench_decks()}
    assert {"benches/tiling_array/pad_paths.sp", "benches/review/isowell_delay.sp",
            "benches/ls_dls_inv_1/inv_power_up.sp", "benches/ls_dls_inv_1/leakage.sp"} <= names


@pytest.mark.parametrize("path", bench_decks(), ids=lambda path: path.relative_to(ROOT).as_posix())
def test_committed_deck_carries_run_limits(path):
    assert run_limit_problems(path.read_text()) == []


OP_DECK = """* probe
.option gmin=1e-18
v1 in 0 1
r1 in 0 1k
.control
{limits}
op
.endc
.end
"""

TRAN_DECK = """* probe
.option gmin=1e-18
v1 in 0 pulse(0 1 0 1n 1n 5n 10n)
r1 in out 1k
c1 out 0 1p
.control
optran 1 1 1 0 0 0
{limits}
tran 1n 100n 0 1n
if length(time) ge $point_limit
  echo "Error: stopped at the point limit"
end
.endc
.end
"""

NETLIST_TRAN_DECK = """* probe
.option gmin=1e-18
v1 in 0 pulse(0 1 0 1n 1n 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran 1n 'tstop' 0 1n
.meas tran out_end find v(out) at={at}
.control
optran 1 1 1 0 0 0
stop after 2000
.endc
.end
"""


@pytest.mark.parametrize("text, wanted", [
    (OP_DECK.format(limits="optran 1 1 1 0 0 0"), None),
    (OP_DECK.format(limits=""), "no optran line"),
    (OP_DECK.format(limits="optran 1 1 1 0 1e-12 0"), "is not 1 1 1 0 0 0"),
    (OP_DECK.format(limits="optran 0 1 1 0 0 0"), "is not 1 1 1 0 0 0"),
    (OP_DECK.format(limits="optran 1 1 1 0 0"), "is not 1 1 1 0 0 0"),
    (OP_DECK.format(limits="optran 1 1 1 zero 0 0"), "is not 1 1 1 0 0 0"),
    (OP_DECK.replace("{limits}\nop", "op\noptran 1 1 1 0 0 0"), "after the first analysis"),
    (OP_DECK.replace(".control\n{limits}\nop\n.endc\n", ".op\n"), "no .control block"),
    ("", "empty deck"),
    (TRAN_DECK.format(limits="set point_limit = 1\nstop after $point_limit"), None),
    (TRAN_DECK.format(limits="set point_limit = 1000000\nstop after $point_limit"), None),
    (TRAN_DECK.format(limits="set point_limit = 0\nstop after $point_limit"), "not between 1 and 1000000"),
    (TRAN_DECK.format(limits="set point_limit = 1000001\nstop after $point_limit"), "not between 1 and 1000000"),
    (TRAN_DECK.format(limits="stop after $point_limit"), "is not a point count"),
    (TRAN_DECK.format(limits="set point_limit = 20k\nstop after $point_limit"), "is not a point count"),
    (TRAN_DECK.format(limits="set point_limit = 200"), "no stop after ahead of the first transient"),
    (TRAN_DECK.format(limits="set point_limit = 200\nstop after 100"), "voids a stopped run"),
    (TRAN_DECK.format(limits="set point_limit = 200\nstop after $point_limit").replace('echo "Error:', 'echo "Note:'),
     "voids a stopped run"),
    (NETLIST_TRAN_DECK.format(at="'tstop'"), None),
    (NETLIST_TRAN_DECK.format(at="50n"), "has no measure at its stop time"),
    (NETLIST_TRAN_DECK.format(at="'tstop'").replace("stop after 2000\n", ""), "no stop after"),
], ids=["op_limited", "no_optran", "optran_time", "optran_skips_newton", "optran_short", "optran_garbled",
        "optran_late", "no_control", "empty", "one_point", "at_ceiling", "zero_points", "past_ceiling",
        "unset_limit", "suffixed_limit", "no_stop", "void_check_other_limit", "void_without_error",
        "netlist_tran", "netlist_tran_no_end_measure", "netlist_tran_no_stop"])
def test_run_limit_check(text, wanted):
    problems = run_limit_problems(text)
    if wanted is None:
        assert problems == []
    else:
        assert any(wanted in problem for problem in problems), problems


def test_run_limit_check_on_missing_deck(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_limit_problems((tmp_path / "none.sp").read_text())


# PYTHON-WRITTEN DECKS
# Every deck that a module writes, for one small case each, goes through the same check.

CONFIG = {"spice": {"options": "gmin=1e-18"}}
CORNER = Corner("tt_027", "tt", 3.3, 27, {"vddl": 1.2})
WELL = {"length_um": 9.84, "width_um": 8.08, "island_area_um2": 33.8, "island_perimeter_um": 23.52,
        "buried_area_um2": 61.32, "buried_perimeter_um": 31.52}
MP_WELL = {"length_um": 4.92, "width_um": 4.28, "area_um2": 21.0576, "perimeter_um": 18.4}
THRESHOLDS = {"input": 0.5, "output": 0.5, "lower": 0.2, "upper": 0.8}


def characteriser_decks(tmp_path):
    point = runs.Point("ls_dls_inv_1", CORNER, "rise", 20e-9, 5e-15)
    return [runs.arc_deck(point, CONFIG, 1e-3)[0], runs.hold_deck("ls_dls_inv_1", CORNER, CONFIG, 0.0, 1e-3),
            runs.measure_deck(tmp_path / "arc.raw", 1e-5, 2e-5)]


def periodic_decks(tmp_path):
    return [periodic.deck(Case("ls_dls_inv_1", CORNER, kind, 20e-9, 5e-15), CONFIG, 1.0)[0] for kind in runs.NETLISTS]


def dc_decks(tmp_path):
    return [dc.deck(dc.Point("tt", "va", "vddh", 2.0, 20, True, (27, 150)), WELL, MP_WELL)]


def hand_decks(tmp_path):
    return [hand.iv_deck("tt", 27, 6.0, 2.0), hand.parts_deck("tt", 125, 3.3, 1.7, WELL, MP_WELL, True),
            hand.forced_deck("tt", 125, hand.STAGE),
            hand.capacitance_deck("tt", 125, hand.STAGE, [(0.5, 1.2, False), (1.0, 1.0, True)])]


def ramp_decks(tmp_path):
    return [ramp.deck("tt", 27, Sizes(20, 10.0), WELL, MP_WELL)]


def study_bench(cell="buf", extracted=""):
    return tran.Bench(cell, "tt", 27, Sizes(20, 2.0), "va", "vddh", WELL, MP_WELL, tran.capacitive(5e-15),
                      extracted=extracted)


def transient_decks(tmp_path):
    bench = study_bench()
    initial = tran.forced({node: 1.0 for node in bench.nodes})
    return [tran.op_deck(bench, 1.2), tran.held_deck(bench, 1.2, initial, 5.0, 1.25e-3),
            tran.edge_deck(bench, "fall", initial, 1e-5, 0.5e-9),
            tran.history_deck(bench, "rise", 1e-3, initial, 1e-6, through=2e-3)[0],
            tran.powerup_deck(bench, 0.0, 5.0, 1.25e-3), tran.glitch_deck(bench, initial, 5.0, 1.25e-3),
            tran.capacitance_deck([(2.0, 2.0), (8.0, 8.0)])]


def handcheck_decks(tmp_path):
    corner = handcheck.Corner("tt_027", "tt", 27, 3.3, 1.2)
    body = ["Vy y 0 0", "Vg g 0 1.2", "XMN y g 0 0 sg13_hv_nmos w=0.3u l=10u ng=1"]
    return [handcheck.device_deck("MN alone", corner, body, "dc Vy 0 3.3 0.1", ["v(y)", "i(vy)"])]


WRITERS = {
    "isoslice/characterise/runs.py": characteriser_decks,
    "isoslice/characterise/periodic.py": periodic_decks,
    "isoslice/study/dc.py": dc_decks,
    "isoslice/study/hand.py": hand_decks,
    "isoslice/study/ramp.py": ramp_decks,
    "isoslice/study/tran.py": transient_decks,
    "isoslice/handcheck.py": handcheck_decks,
}
MISSES = {
    "isoslice/study/dc.py": "the study's DC sweeps keep ngspice's transient fallback, which has no step limit: "
                            "some sweep steps converge only through it, and switching it off changes the rows",
}
NGSPICE_IMPORT = re.compile(r"^from isoslice\.ngspice import (\([^)]*\)|.*)$", re.MULTILINE)


def listed(name):
    if name in MISSES:
        return pytest.param(name, marks=pytest.mark.xfail(strict=True, raises=AssertionError, reason=MISSES[name]))
    return name


@pytest.mark.parametrize("name", [listed(name) for name in WRITERS])
def test_python_written_decks_carry_run_limits(name, tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "netlist", lambda cell: tmp_path / f"{cell}.spice")
    decks = WRITERS[name](tmp_path)
    assert decks
    assert [problem for text in decks for problem in run_limit_problems(text)] == []


def test_every_module_that_runs_ngspice_is_checked():
    runners = []
    for path in sorted((ROOT / "isoslice").rglob("*.py")):
        imported = [word for found in NGSPICE_IMPORT.findall(path.read_text()) for word in re.findall(r"\w+", found)]
        if "run" in imported:
            runners.append(path.relative_to(ROOT).as_posix())
    assert runners
    assert set(runners) <= set(WRITERS)


# LIMIT LINES

@pytest.mark.parametrize("stop, step, points", [(1e-3, 2.5e-7, 40000), (1.0, 0.3, 40), (2e-9, 1e-9, 20)])
def test_point_limit_is_ten_times_the_step_cap(stop, step, points):
    assert point_limit(stop, step) == points


@pytest.mark.parametrize("stop, step", [(0.0, 1e-9), (1e-6, 0.0), (-1e-6, 1e-9), (math.nan, 1e-9),
                                        (math.inf, 1e-9), ("1u", 1e-9), (None, 1e-9),
                                        (True, 1e-9)])
def test_point_limit_of_a_garbled_transient_refused(stop, step):
    with pytest.raises(ValueError):
        point_limit(stop, step)


@pytest.mark.parametrize("points", [0, -1, 1.5, True, "10", None])
def test_transient_limits_refuse_what_is_no_count(points):
    with pytest.raises(ValueError):
        transient_limits(points)


@pytest.mark.parametrize("command", ["op", "", "dc Va 0 1 0.1", "* tran 1n 10n"])
def test_limited_transient_refuses_other_commands(command):
    with pytest.raises(ValueError):
        limited_transient(command)


def rc_deck(points):
    lines = ["* rc probe", OPTIONS, "v1 in 0 pulse(0 1 1n 1n 1n 5n 10n)", "r1 in out 1k", "c1 out 0 1p", ".control",
             *transient_limits(points), "set wr_singlescale", "set wr_vecnames",
             *limited_transient("tran 0.1n 100n 0 0.1n"), "wrdata wave.txt v(out)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_transient_just_past_its_point_limit_fails(tmp_path):
    assert run_limit_problems(rc_deck(point_limit(100e-9, 0.1e-9))) == []
    run(tmp_path / "free", rc_deck(point_limit(100e-9, 0.1e-9)))
    needed = len(read_table(tmp_path / "free" / "wave.txt", ["time"])["time"])
    assert needed < point_limit(100e-9, 0.1e-9)

    run(tmp_path / "room", rc_deck(needed + 1))
    assert (tmp_path / "room" / "wave.txt").read_text() == (tmp_path / "free" / "wave.txt").read_text()
    with pytest.raises(SimulationError, match=f"stopped at the {needed} point limit"):
        run(tmp_path / "short", rc_deck(needed))


# MODULES AT THEIR POINT LIMITS
# Each module's own error handling must turn a stopped transient into a failure.

def working_cell(tmp_path):
    path = tmp_path / "ls_dls_inv_1.spice"
    path.write_text("\n".join(cell_lines(swapped=False)) + "\n")
    return path


def stopped_early(stop, step):
    return 100


def test_stopped_arc_and_hold_fail(tmp_path, monkeypatch):
    netlist = working_cell(tmp_path)
    monkeypatch.setattr(runs, "netlist", lambda cell: netlist)
    monkeypatch.setattr(runs, "point_limit", stopped_early)
    point = runs.Point("ls_dls_inv_1", CORNER, "rise", 20e-9, 5e-15)
    with pytest.raises(SimulationError, match="point limit"):
        runs.arc(point, CONFIG, tmp_path / "arc", 1e-6, THRESHOLDS)
    with pytest.raises(SimulationError, match="point limit"):
        runs.leakage("ls_dls_inv_1", CORNER, CONFIG, tmp_path / "hold", 0.0, 1e-6)


def test_stopped_periodic_run_fails(tmp_path, monkeypatch):
    netlist = working_cell(tmp_path)
    monkeypatch.setattr(runs, "netlist", lambda cell: netlist)
    monkeypatch.setattr(periodic, "point_limit", stopped_early)
    case = Case("ls_dls_inv_1", CORNER, "bare", 20e-9, 5e-15)
    with pytest.raises(SimulationError, match="point limit"):
        periodic.rise(case, CONFIG, tmp_path / "periodic", 1e-6)


def test_stopped_ramp_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(ramp, "point_limit", stopped_early)
    with pytest.raises(SimulationError):
        ramp.lag(tmp_path / "ramp", "tt", 27, Sizes(20, 10.0), WELL, MP_WELL, 0.24, 0.12)
    assert "condition met: stop  after 100" in (tmp_path / "ramp" / "ngspice.log").read_text()


def test_stopped_study_transient_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tran, "point_limit", stopped_early)
    row = tran.powerup(study_bench("inv"), tmp_path, 0.0)
    assert row["status"].startswith("fail") and "point limit" in row["status"], row["status"]


# BROKEN CELL
# A and Y swapped at the cell's ports, as a swap of the pin labels leaves the extracted cell. The
# true input then floats, the operating point fails, and each bench must end and fail at once.

BROKEN_SECONDS = 120  # a guard only; the runs end by their own counts in under 30 s
ENDED = {
    "ls_dls_inv_1": {
        "inv_floor": None,  # its row reads the bare header, which the swap leaves alone
        "inv_load": "op simulation(s) aborted",
        "inv_load_rise": "tran simulation(s) aborted",
        "inv_vtrip": "dc simulation(s) aborted",
        "inv_input_limits": "dc simulation(s) aborted",
        "leakage": "op simulation(s) aborted",
        "inv_power_up": "time_to_valid_a0_ms = 20000",
        "inv_receiver": "Error: an output is not valid at the end of the longest run",
        "inv_island_arcs": "op simulation(s) aborted",
    },
    "ls_dls_buf_1": {
        "buf_floor": "The operating point could not be simulated successfully",  # it also solves the cell, unlike inv_floor
        "buf_vtrip": "The operating point could not be simulated successfully",
        "buf_leakage": "The operating point could not be simulated successfully",
        "buf_load": "The operating point could not be simulated successfully",
        "buf_load_rise": "The operating point could not be simulated successfully",
        "buf_input_limits": "The operating point could not be simulated successfully",
        "buf_receiver": "Error: an output is not valid at the end of the longest run",
        "buf_power_up": "time_to_valid_a1_ms = 20000",
        "buf_delay": "The operating point could not be simulated successfully",
        "buf_glitch": "The operating point could not be simulated successfully",
        "buf_share": "The operating point could not be simulated successfully",
        "buf_energy": "The operating point could not be simulated successfully",
        "buf_island_arcs": "The operating point could not be simulated successfully",
    },
}
BROKEN_BENCHES = [(cell, name) for cell, benches in ENDED.items() for name in sorted(benches)]


def cell_lines(swapped, cell="ls_dls_inv_1"):
    lines = []
    for line in (ROOT / "cells" / f"{cell}.cdl").read_text().splitlines():
        if line.upper().startswith(".SUBCKT"):
            assert line.split()[1:] == [cell, "A", "Y", "VDDH", "VSS"], line
            if swapped:
                line = f".SUBCKT {cell} Y A VDDH VSS"
        elif line[:1].upper() == "M":
            line = "X" + line
        lines.append(line)
    return lines


def broken_cell(cell="ls_dls_inv_1"):
    return cell_lines(swapped=True, cell=cell)


@pytest.mark.parametrize("cell", sorted(ENDED))
def test_every_cell_bench_is_run_broken(cell):
    names = {path.stem for path in (ROOT / "benches" / cell).glob("*.sp")}
    assert names == set(ENDED[cell])


@pytest.mark.parametrize("cell, name", BROKEN_BENCHES, ids=[f"{cell}-{name}" for cell, name in BROKEN_BENCHES])
def test_broken_cell_run_ends_and_fails(cell, name, tmp_path):
    kit = kit_root(json.loads((ROOT / "tech" / "frame.json").read_text())["kit"])
    models = kit / "libs.tech" / "ngspice" / "models"
    deck_text = (ROOT / "benches" / cell / f"{name}.sp").read_text()
    header = [f"* {name} on a cell with A and Y swapped, tt 27 C", f".lib {models}/cornerMOShv.lib mos_tt",
              f".lib {models}/cornerDIO.lib dio_tt", ".temp 27", ".param vdd=3.3", ".param vddl=1.2"]
    (tmp_path / "run.sp").write_text("\n".join([*header, *broken_cell(cell)]) + "\n" + deck_text.split("\n", 1)[1])
    (tmp_path / ".spiceinit").write_text((kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
                                         + "\nset num_threads=1\n")
    environment = os.environ | {"PDK": kit.name, "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, env=environment, capture_output=True,
                          text=True, timeout=BROKEN_SECONDS)
    log = done.stdout + done.stderr
    assert "Doing analysis" in log, log[-2000:]
    assert "Transient op started" not in log
    if ENDED[cell][name]:
        assert ENDED[cell][name] in log, log[-2000:]


def broken_netlist(tmp_path):
    path = tmp_path / "broken.spice"
    path.write_text("\n".join(broken_cell()) + "\n")
    return path


def test_study_transient_on_a_broken_cell_ends_and_fails(tmp_path):
    row = tran.delay(study_bench("inv", str(broken_netlist(tmp_path))), tmp_path / "runs", "rise", "op")
    assert row["status"].startswith("fail"), row["status"]
    logs = [path.read_text() for path in (tmp_path / "runs").rglob("ngspice.log")]
    assert logs and not any("Transient op started" in log for log in logs)


def test_characteriser_arc_on_a_broken_cell_ends_and_fails(tmp_path, monkeypatch):
    netlist = broken_netlist(tmp_path)
    monkeypatch.setattr(runs, "netlist", lambda cell: netlist)
    with pytest.raises(SimulationError):
        runs.arc(runs.Point("ls_dls_inv_1", CORNER, "rise", 20e-9, 5e-15), CONFIG, tmp_path / "arc", 1e-3, THRESHOLDS)
    assert "Transient op started" not in (tmp_path / "arc" / "ngspice.log").read_text()
