import math

import pytest

from isoslice.ngspice import SimulationError
from isoslice.spice import has_gmin
from isoslice.study import tran
from isoslice.study.points import Sizes
from isoslice.study.tran import NOT_REACHED, TranError, WaveError

WELL = {"length_um": 9.84, "width_um": 8.08, "island_area_um2": 33.8, "island_perimeter_um": 23.52,
        "buried_area_um2": 61.32, "buried_perimeter_um": 31.52}
MP_WELL = {"length_um": 4.92, "width_um": 4.28, "area_um2": 21.0576, "perimeter_um": 18.4}


def bench(cell="inv", load=tran.capacitive(5e-15), junctions=True, header_body="va", mp_body="vddh",
          reservoir=None, temp=27):
    return tran.Bench(cell, "tt", temp, Sizes(20, 2.0), header_body, mp_body, WELL, MP_WELL, load, junctions,
                      reservoir)


# CROSSINGS

STOP = 1.0


def ramp(level_at_stop):
    """Y rising linearly from 0 V at t = 0 to level_at_stop at STOP."""
    times = [k / 100 * STOP for k in range(101)]
    return times, [level_at_stop * t / STOP for t in times]


def test_crossing_just_inside_stop():
    times, values = ramp(1.65 * (1 + 1e-6))
    found = tran.crossing(times, values, 1.65, "rise")
    assert found == pytest.approx(STOP / (1 + 1e-6))
    assert found < STOP


def test_crossing_just_past_stop_is_not_reached():
    times, values = ramp(1.65 * (1 - 1e-6))
    assert tran.crossing(times, values, 1.65, "rise") is None
    assert tran.figure(tran.crossing(times, values, 1.65, "rise")) == NOT_REACHED


def test_no_crossing_reports_none_not_zero():
    times = [0.0, 1e-9, 2e-9]
    for values in ([0.0, 0.0, 0.0], [3.3, 3.3, 3.3]):
        assert tran.crossing(times, values, 1.65, "rise") is None
    assert tran.figure(None) == NOT_REACHED


def test_crossing_direction_and_start():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 2.0, 0.0, 2.0, 0.0]
    assert tran.crossing(times, values, 1.0, "rise") == pytest.approx(0.5)
    assert tran.crossing(times, values, 1.0, "fall") == pytest.approx(1.5)
    assert tran.crossing(times, values, 1.0, "rise", after=0.6) == pytest.approx(2.5)
    assert tran.crossing(times, values, 1.0, "fall", after=3.6) is None


@pytest.mark.parametrize("times, values", [
    ([0.0], [1.0]),
    ([0.0, 1.0], [1.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 2.0]),
    ([0.0, 1.0], [0.0, math.nan]),
    ([], []),
])
def test_garbled_waveform_refused(times, values):
    with pytest.raises(WaveError):
        tran.crossing(times, values, 0.5, "rise")


def test_value_outside_table_refused():
    with pytest.raises(WaveError, match="outside"):
        tran.value_at([0.0, 1.0], [0.0, 1.0], 1.0 + 1e-9)
    assert tran.value_at([0.0, 1.0], [0.0, 2.0], 0.25) == pytest.approx(0.5)


# TIME TO VALID

def test_settle_takes_the_last_entry_into_the_band():
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 3.2, 2.0, 2.0, 3.2, 3.3]
    assert tran.settle(times, values, 2.97, math.inf, 0.0) == pytest.approx(3.0 + 0.97 / 1.2)


def test_settle_just_inside_and_past_the_end():
    times, values = ramp(2.97 * (1 + 1e-6))
    assert tran.settle(times, values, 2.97, math.inf, 0.0) < STOP
    times, values = ramp(2.97 * (1 - 1e-6))
    assert tran.settle(times, values, 2.97, math.inf, 0.0) is None


def test_settle_never_left_is_the_start_time():
    times = [0.0, 1.0, 2.0]
    assert tran.settle(times, [0.0, 0.01, 0.02], -math.inf, 0.33, 0.9) == 0.9


def test_settle_low_band():
    times = [0.0, 1.0, 2.0]
    assert tran.settle(times, [3.3, 0.0, 0.0], -math.inf, 0.33, 0.0) == pytest.approx(1 - 0.33 / 3.3)


# SHARE FLOOR

def landing_row(corner, temp, level, **changes):
    row = {"kind": "landing", "run": f"{corner}_{temp}", "corner": corner, "temp_c": temp, "y_1us_v": level,
           "vddh_v": 3.3, "load": "5fF", "start": "op", "hold_s": None, "reservoir_ff": 0.0, "status": "ok"}
    return row | changes


@pytest.mark.parametrize("order", [1, -1])
def test_share_floor_takes_the_highest_temperature_under_half(order):
    rows = [landing_row("tt", -40, 1.40), landing_row("tt", 0, 1.60), landing_row("tt", 27, 2.10),
            landing_row("tt", 125, 2.50), landing_row("ss", -40, 1.20), landing_row("ss", 0, 1.70),
            landing_row("ss", 27, 1.64)][::order]
    assert tran.share_floor(rows) == {"tt": 0, "ss": 27}


@pytest.mark.parametrize("order", [1, -1])
def test_share_floor_just_under_and_at_half(order):
    rows = [landing_row("tt", 0, 1.65 - 1e-6), landing_row("tt", 27, 1.65)][::order]
    assert tran.share_floor(rows) == {"tt": 0}


def test_share_floor_when_the_share_never_helps():
    rows = [landing_row("tt", -40, 1.2), landing_row("tt", 125, 1.6)]
    assert tran.share_floor(rows) == {"tt": tran.EVERY}


def test_share_floor_none_when_the_share_always_helps():
    assert tran.share_floor([landing_row("ff", -40, 2.0), landing_row("ff", 27, 2.4)]) == {"ff": None}


@pytest.mark.parametrize("row, message", [
    (landing_row("tt", 27, None, status="fail: ngspice is not on PATH"), "did not run"),
    (landing_row("tt", 27, "1.6x"), "no number"),
    (landing_row("tt", 27, math.nan), "no number"),
    ({"kind": "landing", "corner": "tt", "temp_c": 27, "status": "ok"}, "no number"),
    (landing_row("tt", 27, 1.6, kind="delay"), "not a landing row"),
    (landing_row("tt", 0, 1.6, load="10fF"), "mixes"),
    (landing_row("tt", -40, 1.6), "two landing rows"),
])
def test_share_floor_refuses_bad_rows(row, message):
    with pytest.raises(TranError, match=message):
        tran.share_floor([landing_row("tt", -40, 1.4), row])


# TABLES AND MEASURES

COLUMNS = ["time", "v(y)"]


def test_table_reaching_stop(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(y)\n 0 0\n 1e-9 1.2\n 2e-9 3.3\n")
    assert tran.load_table(path, COLUMNS, 2e-9)["v(y)"] == [0.0, 1.2, 3.3]


@pytest.mark.parametrize("text, message", [
    ("", "no rows"),
    (" time v(y)\n", "no rows"),
    (" time v(y)\n 0 0\n 1e-9 1.2x\n", "garbled"),
    (" time v(y)\n 0 0\n 1e-9\n", "garbled"),
    (" time v(a)\n 0 0\n 2e-9 1.2\n", "lacks"),
    (" time v(y)\n 0 0\n 1.9e-9 3.3\n", "ends at"),
])
def test_bad_table_refused(tmp_path, text, message):
    path = tmp_path / "wave.txt"
    path.write_text(text)
    with pytest.raises(SimulationError, match=message):
        tran.load_table(path, COLUMNS, 2e-9)


def test_missing_table_refused(tmp_path):
    with pytest.raises(SimulationError, match="no table"):
        tran.load_table(tmp_path / "wave.txt", COLUMNS, 2e-9)


CAPACITANCE_LOG = "No. of Data Rows : 1\ncap0 = 1.869438e-14\ncap1 = 2.807843e-13\nleak0 = -0.000000e+00\n" \
                  "leak1 = 6.938894e-18\n"


def test_capacitances_parsed():
    capacitances, leaks = tran.parse_capacitances(CAPACITANCE_LOG, 2)
    assert capacitances == [1.869438e-14, 2.807843e-13]
    assert leaks == [0.0, 6.938894e-18]


@pytest.mark.parametrize("old, new, message", [
    ("cap1 = 2.807843e-13\n", "", "missing measure.*cap1"),
    ("leak0 = -0.000000e+00\n", "", "missing measure.*leak0"),
    ("cap0 = 1.869438e-14", "cap0 = nan", "no number"),
    ("cap0 = 1.869438e-14", "cap0 = -1.869438e-14", "not positive"),
])
def test_bad_capacitance_log_refused(old, new, message):
    with pytest.raises(SimulationError, match=message):
        tran.parse_capacitances(CAPACITANCE_LOG.replace(old, new), 2)


def test_transient_fallback_for_the_operating_point_refused(monkeypatch, tmp_path):
    log = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n" \
          "Doing analysis at TEMP = 27.000000 and TNOM = 27\n"
    monkeypatch.setattr(tran, "run", lambda folder, text: log)
    with pytest.raises(SimulationError, match="transient fallback"):
        tran.simulate(bench(), tmp_path, "deck", 1e-6)


def test_simulation_at_another_temperature_refused(monkeypatch, tmp_path):
    monkeypatch.setattr(tran, "run", lambda folder, text: "Doing analysis at TEMP = 125.000000 and TNOM = 27\n")
    with pytest.raises(SimulationError, match="not 27 C"):
        tran.simulate(bench(), tmp_path, "deck", 1e-6)


# DECKS

def every_deck(subject):
    state = {node: 1.0 for node in subject.nodes}
    return [
        tran.op_deck(subject, 1.2),
        tran.held_deck(subject, 1.2, tran.forced(state), 5.0, 1.25e-3),
        tran.edge_deck(subject, "fall", tran.forced(state), 1e-5, 0.5e-9),
        tran.history_deck(subject, "rise", 1e-3, tran.forced(state), 1e-6)[0],
        tran.powerup_deck(subject, 0.0, 5.0, 1.25e-3),
        tran.glitch_deck(subject, tran.forced(state), 5.0, 1.25e-3),
    ]


@pytest.mark.parametrize("cell", ["inv", "buf"])
@pytest.mark.parametrize("junctions", [True, False])
def test_every_deck_has_gmin_and_the_junctions_when_asked(cell, junctions):
    subject = bench(cell, junctions=junctions)
    stages = len(subject.stages)
    for text in every_deck(subject):
        assert has_gmin(text)
        lines = text.splitlines()
        assert (tran.OP_TOLERANCE if "\nop\n" in text else ".option reltol=0.0001") in lines
        lines = text.splitlines()
        isolboxes = [line for line in lines if line.startswith("XJ") and " isolbox " in line]
        diodes = [line for line in lines if line.startswith("XJ") and " ddnwpsub " in line]
        assert len(isolboxes) == len(diodes) == (stages if junctions else 0)
        for index, (_, _, _, va) in enumerate(subject.stages, 1):
            if junctions:
                assert isolboxes[index - 1].split()[1:4] == [va, "vddh", "0"]
                assert "aw=33.8p" in isolboxes[index - 1] and "ab=61.32p" in isolboxes[index - 1]
                assert diodes[index - 1].split()[1:3] == ["vddh", "0"]


def test_grounded_header_keeps_only_the_nwell_diode():
    text = every_deck(bench(header_body="vss"))[0]
    assert " isolbox " not in text
    assert [line.split()[1] for line in text.splitlines() if " ddnwpsub " in line] == ["vddh"]


def test_mp_body_on_va_moves_the_nwell_diode():
    text = every_deck(bench("buf", mp_body="va"))[0]
    assert [line.split()[1] for line in text.splitlines() if " ddnwpsub " in line] == ["va1", "va2"]


def test_frame_load_on_every_stage():
    text = every_deck(bench("buf", load=tran.FRAME))[0]
    caps = sorted(line for line in text.splitlines() if line.startswith("C"))
    assert caps == ["CWA1 va1 0 3.32e-15", "CWA2 va2 0 3.32e-15", "CWY1 y1 0 3.52e-15", "CWY2 y 0 3.52e-15"]


def test_reservoir_gate_on_each_va():
    reservoir = tran.Reservoir(30e-15, 2.555, 2.555, 29.97e-15)
    text = every_deck(bench("buf", reservoir=reservoir))[0]
    lines = [line for line in text.splitlines() if line.startswith("XR")]
    assert [line.split()[:5] for line in lines] == [["XR1", "0", "va1", "0", "0"], ["XR2", "0", "va2", "0", "0"]]
    assert all("w=2.555u l=2.555u" in line for line in lines)
    assert bench("buf", reservoir=reservoir).name.endswith("_cap30f")


def test_capacitance_deck_has_gmin():
    text = tran.capacitance_deck([(2.0, 2.0), (8.0, 8.0)])
    assert has_gmin(text)
    assert "XC1 0 g1 0 0 sg13_hv_nmos w=8u l=8u ng=1" in text


def test_powerup_starts_every_node_at_zero():
    subject = bench("buf")
    text = tran.powerup_deck(subject, 1.2, 5.0, 1.25e-3)
    assert ".ic v(y1)=0 v(va1)=0 v(y)=0 v(va2)=0" in text
    assert " uic" in text
    assert "Vdd vddh 0 pwl(0 0 1e-06 3.3)" in text


def test_history_toggles_three_cycles_and_stops_at_the_edge():
    subject = bench("buf")
    text, edge_start, stop = tran.history_deck(subject, "rise", 1e-3, [], 1e-6)
    source = next(line for line in text.splitlines() if line.startswith("Vin"))
    numbers = [float(value) for value in source[source.index("(") + 1:-1].split()]
    levels = numbers[1::2]
    assert levels[0] == levels[-1] == 0.0
    assert sum(1 for a, b in zip(levels, levels[1:]) if a != b) == 2 * tran.PRIOR_CYCLES
    assert edge_start == stop == pytest.approx(tran.EDGE_START + 6 * (tran.EDGE + 1e-3))
    _, edge_start, stop = tran.history_deck(subject, "rise", 1e-3, [], 1e-6, through=2e-3)
    assert stop == pytest.approx(edge_start + 2e-3)


@pytest.mark.parametrize("cell, edge, levels", [
    ("inv", "rise", (1.2, 0.0)), ("inv", "fall", (0.0, 1.2)),
    ("buf", "rise", (0.0, 1.2)), ("buf", "fall", (1.2, 0.0)),
])
def test_input_levels(cell, edge, levels):
    assert tran.input_levels(bench(cell), edge) == levels


def test_bad_names_refused():
    with pytest.raises(TranError, match="edge"):
        tran.input_levels(bench(), "up")
    with pytest.raises(TranError, match="corner"):
        tran.Bench("inv", "nokit", 27, Sizes(20, 2.0), "va", "vddh", WELL, MP_WELL, tran.FRAME)
    with pytest.raises(TranError, match="cell"):
        bench("xor")
    with pytest.raises(TranError, match="tstop"):
        tran.long_stop(60)


# RUN LOGIC ON SYNTHETIC TABLES

def table(times, **waves):
    return {"time": times, **{f"v({name})": values for name, values in waves.items()}}


def settled(stop, state=None):
    state = state or {"y": 0.0, "va": 1.7}
    return table([0.0, stop], a=[1.2, 1.2], vddh=[3.3, 3.3], **{node: [v, v] for node, v in state.items()})


def fake_runs(monkeypatch, tables, state=None, retry=None):
    """Replaces ngspice: each run folder's last name picks its synthetic table, and every operating
    point is state, or retry when solved from hints by logic state. A settle run that is not named
    holds the state."""
    calls = []
    solved = [state or {"y": 0.0, "va": 1.7}]

    def simulate(subject, folder, text, stop):
        calls.append(folder.name)
        if folder.name == "settle" and "settle" not in tables:
            return settled(stop, solved[-1])
        if folder.name not in tables:
            raise SimulationError(f"no run {folder.name}")
        return tables[folder.name]

    def solve(subject, folder, level, by_logic=False):
        calls.append("op by logic" if by_logic else "op")
        solved.append(dict(retry if by_logic and retry else solved[0]))
        return dict(solved[-1])

    monkeypatch.setattr(tran, "simulate", simulate)
    monkeypatch.setattr(tran, "solve", solve)
    return calls


def edge_table(stop, y, a=(1.2, 1.2, 0.0, 0.0)):
    times = [0.0, tran.EDGE_START, tran.EDGE_START + tran.EDGE, stop]
    return table(times, a=list(a), vddh=[3.3] * 4, y=y, va=[1.7] * 4)


def test_delay_takes_the_long_run_when_the_short_one_ends_low(monkeypatch, tmp_path):
    a_edge = tran.EDGE_START + tran.EDGE / 2
    short_stop = tran.EDGE_START + tran.EDGE + tran.SHORT_STEPS * tran.SHORT_STEP
    calls = fake_runs(monkeypatch, {
        "short": edge_table(short_stop, [0.0, 0.0, 1.0, 1.3]),
        "long": edge_table(tran.EDGE_START + 5.0, [0.0, 0.0, 1.0, 2.0]),
    })
    row = tran.delay(bench(), tmp_path, "rise", "op")
    assert calls == ["op", "settle", "short", "long"]
    assert row["status"] == "ok"
    assert row["t50_run"] == row["t90_run"] == "long"
    assert row["t50_s"] == pytest.approx(tran.EDGE_START + tran.EDGE + 0.65 * 5.0 - a_edge, rel=1e-6)
    assert row["t90_s"] == NOT_REACHED


def test_delay_from_the_short_run_alone(monkeypatch, tmp_path):
    short_stop = tran.EDGE_START + tran.EDGE + tran.SHORT_STEPS * tran.SHORT_STEP
    calls = fake_runs(monkeypatch, {"short": edge_table(short_stop, [0.0, 0.0, 1.0, 3.3])})
    row = tran.delay(bench(), tmp_path, "rise", "op")
    assert calls == ["op", "settle", "short"]
    assert row["t50_run"] == row["t90_run"] == "short"
    assert 0 < row["t50_s"] < row["t90_s"] < short_stop


def test_edge_with_the_output_already_past_both_levels(monkeypatch, tmp_path):
    short_stop = tran.EDGE_START + tran.EDGE + tran.SHORT_STEPS * tran.SHORT_STEP
    calls = fake_runs(monkeypatch, {"short": edge_table(short_stop, [0.2, 0.2, 0.1, 0.0], a=(0.0, 0.0, 1.2, 1.2))})
    row = tran.delay(bench(), tmp_path, "fall", "op")
    assert calls == ["op", "settle", "short"]
    assert row["t50_s"] == row["t90_s"] == tran.PAST
    assert row["y_before_v"] == 0.2


@pytest.mark.parametrize("y_edge, timed", [(0.33 + 1e-6, True), (0.33 - 1e-6, False)])
def test_edge_just_either_side_of_the_level(monkeypatch, tmp_path, y_edge, timed):
    short_stop = tran.EDGE_START + tran.EDGE + tran.SHORT_STEPS * tran.SHORT_STEP
    fake_runs(monkeypatch, {"short": edge_table(short_stop, [y_edge, y_edge, y_edge, 0.0], a=(0.0, 0.0, 1.2, 1.2))})
    row = tran.delay(bench(), tmp_path, "fall", "op")
    assert row["t50_s"] == tran.PAST
    assert isinstance(row["t90_s"], float) if timed else row["t90_s"] == tran.PAST


def test_ngspice_error_line_reaches_the_row(monkeypatch, tmp_path):
    def crash(folder, text):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "ngspice.log").write_text("doAnalyses: TRAN:  Timestep too small; initial timepoint: "
                                            "trouble with xj:dsub_mod-instance d.xj.douter\n")
        raise SimulationError(f"ngspice in {folder} exited with code 1")

    monkeypatch.setattr(tran, "run", crash)
    row = tran.delay(bench(temp=150), tmp_path, "rise", "op")
    assert row["status"].startswith("fail: ngspice in ")
    assert row["status"].endswith("exited with code 1: doAnalyses: TRAN:  Timestep too small; initial timepoint: "
                                  "trouble with xj:dsub_mod-instance d.xj.douter")


def test_false_operating_point_fails_the_row(monkeypatch, tmp_path):
    calls = fake_runs(monkeypatch, {}, state={"y": 0.0, "va": -1.9})
    row = tran.delay(bench(), tmp_path, "rise", "op")
    assert calls == ["op", "op by logic"]
    assert row["status"] == ("fail: operating point outside the rails: va at -1.9 V, and va at -1.9 V from hints "
                             "by logic state")
    assert "t50_s" not in row


def test_false_operating_point_solved_again_from_the_logic_state(monkeypatch, tmp_path):
    short_stop = tran.EDGE_START + tran.EDGE + tran.SHORT_STEPS * tran.SHORT_STEP
    calls = fake_runs(monkeypatch, {"short": edge_table(short_stop, [0.0, 0.0, 1.0, 3.3])},
                      state={"y": 0.0, "va": -1.2}, retry={"y": 0.0, "va": 1.7})
    row = tran.delay(bench(), tmp_path, "rise", "op")
    assert calls == ["op", "op by logic", "settle", "short"]
    assert row["status"] == "ok"


@pytest.mark.parametrize("cell, level, expected", [
    ("inv", 1.2, ".nodeset v(va)=1.7"), ("inv", 0.0, ".nodeset v(va)=3.1"),
    ("buf", 1.2, ".nodeset v(va1)=1.7 v(va2)=3.1"), ("buf", 0.0, ".nodeset v(va1)=3.1 v(va2)=2.8"),
    ("buf", None, ".nodeset v(va1)=1.5 v(va2)=1.5"),
])
def test_operating_point_hints(cell, level, expected):
    assert tran.hints(bench(cell), level) == [expected]


@pytest.mark.parametrize("move, fails", [(tran.OP_DRIFT * 0.99, False), (tran.OP_DRIFT * 1.01, True)])
def test_operating_point_that_drifts_fails(monkeypatch, tmp_path, move, fails):
    span = tran.long_stop(27)
    drifting = table([0.0, span / 2, span], a=[1.2] * 3, vddh=[3.3] * 3, y=[0.0] * 3, va=[1.7, 1.7 - move, 1.7])
    short_stop = tran.EDGE_START + tran.EDGE + tran.SHORT_STEPS * tran.SHORT_STEP
    fake_runs(monkeypatch, {"settle": drifting, "short": edge_table(short_stop, [0.0, 0.0, 1.0, 3.3])})
    row = tran.delay(bench(), tmp_path, "rise", "op")
    if fails:
        assert row["status"].startswith("fail: operating point is no DC state: va moves")
    else:
        assert row["status"] == "ok" and row["op_drift_v"] == pytest.approx(move)


def test_failed_run_leaves_no_figures(monkeypatch, tmp_path):
    def missing(folder, text):
        raise SimulationError("ngspice is not on PATH")

    monkeypatch.setattr(tran, "run", missing)
    for row in (tran.delay(bench(), tmp_path, "rise", "op"), tran.glitch(bench("buf"), tmp_path),
                tran.powerup(bench(), tmp_path, 0.0), tran.landing(bench("buf"), tmp_path, "periodic", 1e-3)):
        assert row["status"] == "fail: ngspice is not on PATH"
        assert not any(key.endswith(("_s", "_v")) and key not in ("hold_s", "vddh_v", "vddl_v") for key in row)


def test_periodic_start_needs_a_hold(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {})
    assert tran.delay(bench(), tmp_path, "rise", "periodic")["status"] == "fail: a periodic start needs a positive hold"


def powerup_table(y_final_time, stop):
    times = [0.0, 0.5e-6, 1e-6, y_final_time, stop]
    return table(times, a=[0.0] * 5, vddh=[0.0, 1.65, 3.3, 3.3, 3.3], y=[0.0, 0.0, 1.0, 3.0, 3.3],
                 va=[0.0, 0.0, 1.0, 3.0, 3.3])


def test_time_to_valid_from_vddh_at_90_percent(monkeypatch, tmp_path):
    fake_runs(monkeypatch, {"powerup_a0": powerup_table(0.02, 5.0)})
    row = tran.powerup(bench(), tmp_path, 0.0)
    assert row["status"] == "ok" and row["final"] == "high"
    crossing = 1e-6 + (2.97 - 1.0) / 2.0 * (0.02 - 1e-6)
    assert row["valid_s"] == pytest.approx(crossing - 0.9e-6)


def test_time_to_valid_not_reached(monkeypatch, tmp_path):
    wave = powerup_table(0.02, 5.0)
    wave["v(y)"][-1] = 2.96
    fake_runs(monkeypatch, {"powerup_a0": wave})
    assert tran.powerup(bench(), tmp_path, 0.0)["valid_s"] == NOT_REACHED


# STEP, TOLERANCE AND RESTART CHECKS

def checked(first, second, name="t50_s"):
    row = {"status": "ok", name: first}
    return tran.compare(row, {"status": "ok", name: second}, 3.3, "halved", "with the step halved")


@pytest.mark.parametrize("first, second", [(1.0, 1.0201), (1.0, 0.9799)])
def test_change_just_past_the_limit_is_flagged(first, second):
    assert checked(first, second)["halved_check"].startswith("t50_s moved")


@pytest.mark.parametrize("first, second", [(1.0, 1.0199), (1.0, 0.9801)])
def test_change_just_inside_the_limit_passes(first, second):
    result = checked(first, second)
    assert result["halved_check"] == "ok"
    assert abs(result["t50_s_halved_change_pct"]) < tran.CHECK_TOLERANCE


def test_change_of_a_level_is_in_percent_of_vddh():
    assert checked(1.60, 1.60 + 0.021 * 3.3, "y_1us_v")["halved_check"].startswith("y_1us_v moved")
    assert checked(1.60, 1.60 + 0.019 * 3.3, "y_1us_v")["halved_check"] == "ok"


@pytest.mark.parametrize("first, second", [(NOT_REACHED, 0.5), (0.5, NOT_REACHED), (tran.PAST, 0.5),
                                           (NOT_REACHED, tran.PAST), (0.5, None)])
def test_figure_in_one_run_only_is_flagged(first, second):
    assert checked(first, second)["halved_check"] == f"t50_s is {first} against {second} with the step halved"


def test_same_marker_in_both_runs_passes():
    assert checked(NOT_REACHED, NOT_REACHED)["halved_check"] == "ok"


def test_check_of_a_failed_run_fails():
    result = tran.compare({"status": "ok", "t50_s": 1.0}, {"status": "fail: ngspice is not on PATH"}, 3.3,
                          "tight", "at reltol 1e-05")
    assert result["tight_check"] == "fail: fail: ngspice is not on PATH"


def test_checks_run_half_step_and_tight_tolerance(monkeypatch, tmp_path):
    seen = []

    def fake(subject, out, edge, accuracy=tran.NORMAL):
        seen.append(accuracy)
        figure = {tran.NORMAL: 1.0, tran.HALF_STEP: 1.001, tran.TIGHT: 1.05}[accuracy]
        return {"status": "ok", "t50_s": figure, "runs": 1, "points": 10, "seconds": 0.1}

    row = tran.with_checks(fake, bench(), tmp_path, "rise")
    assert seen == [tran.NORMAL, tran.HALF_STEP, tran.TIGHT]
    assert row["halved_check"] == "ok"
    assert row["tight_check"] == "t50_s moved +5.00 % at reltol 1e-05"
    assert row["t50_s"] == 1.0


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("y_late, va_late, worst", [(1.002, 1.001, ("y", 0.002)), (1.001, 1.002, ("va", 0.002))])
def test_largest_difference_picks_the_worst_node(order, y_late, va_late, worst):
    first = table([0.0, 1.0, 2.0], y=[0.0, 1.0, 2.0], va=[1.0, 1.0, 1.0])
    second = table([0.0, 1.0, 2.0, 3.0], y=[9.0, 0.0, y_late, 2.0], va=[9.0, 1.0, va_late, 1.0])
    nodes = ["y", "va"][::order]
    volts, node, when = tran.largest_difference(first, second, nodes, (0.0, 1.0), [0.0, 1.0])
    assert (node, when) == (worst[0], 1.0) and volts == pytest.approx(worst[1])


@pytest.mark.parametrize("va, fails", [(-tran.RAIL_MARGIN + 1e-6, False), (-tran.RAIL_MARGIN - 1e-6, True),
                                       (3.3 + tran.RAIL_MARGIN - 1e-6, False), (3.3 + tran.RAIL_MARGIN + 1e-6, True)])
def test_rail_margin(va, fails):
    found = tran.outside_rails(bench(), {"y": 0.0, "va": va})
    assert found == (f"va at {va:.3g} V" if fails else None)


@pytest.mark.parametrize("offset, fails", [(tran.RESTART_TOLERANCE * 0.99, False),
                                           (tran.RESTART_TOLERANCE * 1.01, True)])
def test_restart_check_limit(monkeypatch, tmp_path, offset, fails):
    hold = 1e-3
    subject = bench()
    _, edge_start, stop = tran.history_deck(subject, "rise", hold, [], hold / tran.HOLD_STEPS, through=2 * hold)
    restart_stop = tran.EDGE_START + 2 * hold
    fake_runs(monkeypatch, {
        "whole": table([0.0, edge_start, stop], a=[1.2] * 3, vddh=[3.3] * 3, y=[0.0, 0.0, 3.3], va=[1.7] * 3),
        "history": table([0.0, edge_start], a=[1.2] * 2, vddh=[3.3] * 2, y=[0.0, 0.0], va=[1.7, 1.7]),
        "restart": table([0.0, tran.EDGE_START, restart_stop], a=[1.2] * 3, vddh=[3.3] * 3,
                         y=[0.0, 0.0, 3.3], va=[1.7, 1.7, 1.7 + offset]),
    })
    row = tran.restart_check(subject, tmp_path, "rise", hold)
    assert row["status"].startswith("fail: va differs") if fails else row["status"] == "ok"


# LISTED MISS

@pytest.mark.xfail(strict=True, reason="the kit's doutcaparea_mod (inside ddnwpsub and the isolbox) has vj = 0.3357 V "
                   "with tlevc = 0, and its scaled junction potential reaches zero between 130 and 135 C, so every "
                   "transient with the well junctions stops at its first step at 150 C")
def test_stretch_transient_with_the_junctions_runs(tmp_path):
    row = tran.powerup(bench(temp=150), tmp_path, 0.0)
    assert row["status"] == "ok", row["status"]


# EXTRACTED STAGE

def extracted_bench(cell="inv", load=None):
    return tran.Bench(cell, "tt", 27, Sizes(20, 10.0), "va", "vddh", WELL, MP_WELL,
                      load or tran.capacitive(5e-15), True, None, "/x/ls_dls_inv_1.spice")


def test_extracted_stage_reaches_its_inner_va():
    lines = tran.circuit(extracted_bench())
    assert ".include /x/ls_dls_inv_1.spice" in lines
    assert "XS1 a y vddh 0 ls_dls_inv_1" in lines
    assert any(line.startswith("XJ1_iso xs1.va vddh 0 isolbox") for line in lines)
    assert not any("dls_stage" in line for line in lines)
    assert extracted_bench().name.endswith("_extracted")
    assert extracted_bench().row("delay")["netlist"] == "extracted"


def test_extracted_netlist_of_the_other_cell_is_refused():
    with pytest.raises(TranError, match="extracted netlist ls_dls_inv_1.spice is of ls_dls_inv_1"):
        extracted_bench("buf")


@pytest.mark.parametrize("cell, path", [("inv", "/x/ls_dls_inv_1.spice"), ("buf", "/x/ls_dls_buf_1.spice")])
def test_extracted_cell_refuses_added_wiring(cell, path):
    with pytest.raises(TranError, match="extracted netlist carries its own wiring"):
        tran.Bench(cell, "tt", 27, Sizes(20, 10.0), "va", "vddh", WELL, MP_WELL, tran.FRAME, True, None, path)


def test_extracted_buffer_reaches_both_stages():
    bench = tran.Bench("buf", "tt", 27, Sizes(20, 10.0), "va", "vddh", WELL, MP_WELL, tran.capacitive(5e-15),
                       True, None, "/x/ls_dls_buf_1.spice")
    lines = tran.circuit(bench)
    assert "XS1 a y vddh 0 ls_dls_buf_1" in lines
    assert any(line.startswith("XJ1_iso xs1.va1 vddh 0 isolbox") for line in lines)
    assert any(line.startswith("XJ2_iso xs1.va2 vddh 0 isolbox") for line in lines)
