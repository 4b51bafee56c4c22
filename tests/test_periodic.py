import pytest

from isoslice.characterise import cell, islands, liberty, periodic, runs
from isoslice.characterise.islands import IslandError
from isoslice.characterise.periodic import Case, PeriodicError
from isoslice.characterise.setup import Corner
from isoslice.frame import FrameError
from test_decks import run_limit_problems

CORNER = Corner("tt_027", "tt", 3.3, 27, {"vddl": 1.2})
KEY = "library:liberty:periodic_rise_ls_dls_inv_1_bare"


# COMPARISON

def test_shorter_in_both_orders():
    assert periodic.shorter(0.5, 0.6) == "liberty"
    assert periodic.shorter(0.6, 0.5) == "periodic"


def test_equal_figures_are_no_gap_and_just_under_is():
    assert periodic.shorter(0.6, 0.6) == "periodic"
    assert periodic.shorter(0.6 * (1 - 1e-9), 0.6) == "liberty"


@pytest.mark.parametrize("pair", [(0.0, 0.6), (0.6, -1.0), (float("nan"), 0.6)])
def test_rise_that_is_no_time_fails(pair):
    with pytest.raises(PeriodicError):
        periodic.shorter(*pair)


def test_worst_point_in_both_orders():
    first, second = (1e-9, 0.60, 0.62), (5e-7, 0.40, 0.64)
    assert periodic.worst([first, second]) == second
    assert periodic.worst([second, first]) == second


def test_worst_of_nothing_fails():
    with pytest.raises(PeriodicError):
        periodic.worst([])


def test_gap_listed_passes_and_unlisted_fails():
    points = [(1e-9, 0.5, 0.6)]
    assert periodic.judge(KEY, points, [KEY])[0] is True
    good, message = periodic.judge(KEY, points, [])
    assert good is False and "not in signoff/pending" in message


def test_listed_row_without_a_gap_fails_and_no_row_passes():
    points = [(1e-9, 0.7, 0.6)]
    good, message = periodic.judge(KEY, points, [KEY])
    assert good is False and "stands in signoff/pending" in message
    assert periodic.judge(KEY, points, [])[0] is True


def test_one_short_slew_makes_a_gap():
    points = [(1e-9, 0.7, 0.6), (2e-6, 0.4, 0.6)]
    assert periodic.judge(KEY, points, [])[0] is False
    assert periodic.judge(KEY, list(reversed(points)), [])[0] is False


def test_agreement_just_inside_and_just_past():
    assert periodic.agrees(1.0, 1.05 - 1e-9) and periodic.agrees(1.05 - 1e-9, 1.0)
    assert not periodic.agrees(1.0, 1.05 + 1e-9) and not periodic.agrees(1.05 + 1e-9, 1.0)
    assert not periodic.agrees(0.6, 2 * 0.6)
    with pytest.raises(PeriodicError):
        periodic.agrees(0.0, 1.0)


# INPUTS

def test_pending_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"# comment\n\n{KEY}   a reason\nisoslice:spec:x  another\n")
    assert periodic.pending_keys(path) == [KEY, "isoslice:spec:x"]


def test_missing_or_garbled_pending_fails(tmp_path):
    with pytest.raises(PeriodicError, match="no pending list"):
        periodic.pending_keys(tmp_path / "none")
    path = tmp_path / "pending"
    path.write_text(f"{KEY}\n")
    with pytest.raises(PeriodicError, match="no reason"):
        periodic.pending_keys(path)


def library_text(rise=0.5):
    tables = {kind: [[1e-9, 2e-9], [3e-9, 4e-9]] for kind in
              ("rise_transition", "cell_fall", "fall_transition", "rise_power", "fall_power")}
    tables["cell_rise"] = [[rise, 2 * rise], [rise / 2, rise]]
    summary = {"name": "ls_dls_inv_1", "area": 1209.6, "function": "!A", "input": "A", "output": "Y",
               "vil": 0.02, "vih": 0.5, "vddl_range": (1.08, 1.32), "vddh_range": (2.97, 3.63),
               "capacitance": 16e-15, "rise_capacitance": 16e-15, "fall_capacitance": 15e-15,
               "max_capacitance": 20e-15, "leakage": {"!A": 1e-14, "A": 3e-14}, "tables": tables}
    return liberty.write("x", CORNER, [summary], (1e-9, 20e-9), (1e-15, 5e-15), [])


def test_liberty_rises_at_one_load(tmp_path):
    path = tmp_path / "x.lib"
    path.write_text(library_text())
    found = periodic.liberty_rises(path, "ls_dls_inv_1", 5e-15)
    assert list(found) == pytest.approx([1e-9, 20e-9])
    assert list(found.values()) == pytest.approx([1.0, 0.5])


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(PeriodicError, match="no Liberty file"):
        periodic.liberty_rises(tmp_path / "none.lib", "ls_dls_inv_1", 5e-15)
    path = tmp_path / "x.lib"
    path.write_text(library_text().replace("cell_rise (delay_template)", "cell_rise delay_template"))
    with pytest.raises(liberty.LibertyError):
        periodic.liberty_rises(path, "ls_dls_inv_1", 5e-15)
    path.write_text(library_text())
    with pytest.raises(liberty.LibertyError):
        periodic.liberty_rises(path, "ls_dls_inv_1", 7e-15)


# DECK

def pwl_points(text):
    values = [float(word) for word in text[len("pwl("):-1].split()]
    return list(zip(values[0::2], values[1::2]))


def test_history_holds_and_ends_on_the_measured_fall():
    case = Case("ls_dls_inv_1", CORNER, "bare", 20e-9, 5e-15)
    text, edge = periodic.history(case)
    points = pwl_points(text)
    times = [time for time, _ in points]
    assert times == sorted(times)
    assert points[0] == (0.0, 1.2) and points[-1][1] == 0.0
    full = runs.ramp(20e-9)
    assert edge == pytest.approx(periodic.CYCLES * 2 * (periodic.HOLD + full) + periodic.HOLD)
    assert points[-1][0] == pytest.approx(edge + full)
    falls = sum(1 for (_, before), (_, after) in zip(points, points[1:]) if before == 1.2 and after < 1.2)
    assert falls == periodic.CYCLES + 1


FIXTURE = "XNBL VDDH VSS ddnwpsub ab=1p pb=4u"
ISLAND = ("XISLAND xdut.va vddh dpwdnw l=8.84u w=8.91u aw=33.5808p pw=23.18u", ".nodeset v(xdut.va)=1.5")


def test_unknown_netlist_fails():
    config = {"spice": {"options": "gmin=1e-18"}, "cell": [{"name": "ls_dls_inv_1", "fixture": FIXTURE}]}
    with pytest.raises(PeriodicError):
        periodic.deck(Case("ls_dls_inv_1", CORNER, "liberty", 20e-9, 5e-15), config, 1.0)


@pytest.mark.parametrize("netlist, island", [("island", True), ("bare", False)])
def test_deck_uses_the_characteriser_netlist_and_step(netlist, island, monkeypatch):
    monkeypatch.setattr(runs.islands, "lines", lambda cell: ISLAND)
    config = {"spice": {"options": "gmin=1e-18"}, "cell": [{"name": "ls_dls_inv_1", "fixture": FIXTURE}]}
    case = Case("ls_dls_inv_1", CORNER, netlist, 20e-9, 5e-15)
    text, edge, stop = periodic.deck(case, config, 1.0)
    lines = text.splitlines()
    assert f".include {runs.netlist('ls_dls_inv_1')}" in lines
    assert "XNBL VDDH VSS ddnwpsub ab=1p pb=4u" in lines
    assert all((line in lines) is island for line in ISLAND)
    assert f"tran {1.0 / runs.STEPS:.6g} {stop:.12g} 0 {1.0 / runs.STEPS:.6g}" in lines
    assert cell.REFERENCE[1] == periodic.LOAD


# WAVEFORMS

def plot(y, va=None):
    time = [0.0, 1.0, 1.0 + 1e-8, 1.1, 1.5, 2.0]
    a = [1.2, 1.2, 0.0, 0.0, 0.0, 0.0]
    va = va or [1.7, 0.9, 0.9, 1.2, 2.0, 3.2]
    return {"name": "Transient Analysis", "vectors": {"time": time, "v(a)": a, "v(y)": y, "v(xdut.va)": va}}


def test_delay_runs_from_a_at_half_vddl_to_y_at_half_vddh():
    case = Case("ls_dls_inv_1", CORNER, "bare", 20e-9, 5e-15)
    found = periodic.figures(case, plot([0.0, 0.0, 0.0, 0.0, 3.3, 3.3]), 1.0)
    assert found["delay_s"] == pytest.approx(1.1 + 0.4 * 1.65 / 3.3 - (1.0 + 0.5e-8))
    assert found["va_before_v"] == pytest.approx(0.9)


def test_output_that_never_rises_fails():
    case = Case("ls_dls_inv_1", CORNER, "bare", 20e-9, 5e-15)
    with pytest.raises(periodic.measure.MeasureError):
        periodic.figures(case, plot([0.0, 0.0, 0.0, 0.0, 1.0, 1.6]), 1.0)


def test_false_start_state_fails():
    case = Case("ls_dls_inv_1", CORNER, "island", 20e-9, 5e-15)
    with pytest.raises(PeriodicError, match="operating point"):
        periodic.figures(case, plot([0.0, 0.0, 0.0, 0.0, 3.3, 3.3], va=[-2.1, 0.9, 0.9, 1.2, 2.0, 3.2]), 1.0)


def test_missing_vector_fails():
    case = Case("ls_dls_inv_1", CORNER, "bare", 20e-9, 5e-15)
    broken = plot([0.0, 0.0, 0.0, 0.0, 3.3, 3.3])
    del broken["vectors"]["v(xdut.va)"]
    with pytest.raises(periodic.RawError):
        periodic.figures(case, broken, 1.0)


def test_unreadable_frame_fails_with_a_message(monkeypatch, capsys):
    def broken():
        raise FrameError("the frame names no kit")

    monkeypatch.setattr(periodic, "liberty_rises", lambda *arguments: {1e-9: 0.5})
    monkeypatch.setattr(periodic, "pending_keys", lambda path: set())
    monkeypatch.setattr(periodic, "stage_wells", lambda cell: broken())
    assert periodic.main([]) == 1
    assert "periodic: the frame names no kit" in capsys.readouterr().err


def test_garbled_frame_fails_with_a_message(tmp_path, monkeypatch):
    path = tmp_path / "frame.json"
    path.write_text("{kit")
    monkeypatch.setattr(islands.frame, "FRAME_FILE", path)
    with pytest.raises(IslandError, match="frame.json is no JSON"):
        periodic.stage_wells("ls_dls_buf_1")


# BUFFER

BUFFER = "ls_dls_buf_1"
HEADER = {"length_um": 8.84, "width_um": 8.91, "island_area_um2": 33.5808, "island_perimeter_um": 23.18}


def test_buffer_history_raises_a_for_each_rise_of_y():
    case = Case(BUFFER, CORNER, "bare", 20e-9, 5e-15)
    text, edge = periodic.history(case)
    points = pwl_points(text)
    assert points[0] == (0.0, 0.0) and points[-1][1] == 1.2
    assert points[-1][0] == pytest.approx(edge + runs.ramp(20e-9))
    rises = sum(1 for (_, before), (_, after) in zip(points, points[1:]) if before == 0.0 and after > 0.0)
    assert rises == periodic.CYCLES + 1


def test_buffer_deck_writes_both_va():
    config = {"spice": {"options": "gmin=1e-18"}}
    case = Case(BUFFER, CORNER, "island", 20e-9, 5e-15)
    text, _, _ = periodic.deck(case, config, 1.0)
    lines = text.splitlines()
    assert f".include {runs.netlist(BUFFER)}" in lines and f"xdut a y vddh vss {BUFFER}" in lines
    assert "write periodic.raw v(a) v(y) v(xdut.va1) v(xdut.va2)" in lines
    assert run_limit_problems(text) == []


def buffer_plot(va2_start=2.8):
    time = [0.0, 1.0, 1.0 + 1e-8, 1.1, 1.5, 2.0]
    return {"name": "Transient Analysis",
            "vectors": {"time": time, "v(a)": [0.0, 0.0, 1.2, 1.2, 1.2, 1.2], "v(y)": [0.0, 0.0, 0.0, 0.0, 3.3, 3.3],
                        "v(xdut.va1)": [3.3, 3.3, 1.7, 1.7, 1.7, 1.7],
                        "v(xdut.va2)": [va2_start, 2.0, 2.0, 1.0, 2.5, 3.3]}}


def test_buffer_delay_runs_from_a_rising():
    found = periodic.figures(Case(BUFFER, CORNER, "bare", 20e-9, 5e-15), buffer_plot(), 1.0)
    assert found["delay_s"] == pytest.approx(1.1 + 0.4 * 1.65 / 3.3 - (1.0 + 0.5e-8))
    assert (found["va1_before_v"], found["va2_before_v"]) == (3.3, 2.0)
    with pytest.raises(periodic.measure.MeasureError):
        periodic.figures(Case("ls_dls_inv_1", CORNER, "bare", 20e-9, 5e-15),
                         dict(buffer_plot(), vectors=dict(buffer_plot()["vectors"], **{"v(xdut.va)": [1.7] * 6})), 1.0)


@pytest.mark.parametrize("va2_start", [-0.05 - 1e-6, 3.3 + 0.05 + 1e-6])
def test_false_start_of_the_second_va_fails(va2_start):
    with pytest.raises(PeriodicError, match="VA2"):
        periodic.figures(Case(BUFFER, CORNER, "island", 20e-9, 5e-15), buffer_plot(va2_start), 1.0)


class Shape:
    def __init__(self, width, height, holes=0):
        self.width, self.height, self._holes = width, height, holes

    def holes(self):
        return self._holes

    def area(self):
        return self.width * self.height

    def perimeter(self):
        return 2 * (self.width + self.height)

    def bbox(self):
        shape = self

        class Box:
            def width(self):
                return shape.width

            def height(self):
                return shape.height
        return Box()


class Region:
    def __init__(self, shapes):
        self.shapes = shapes

    def each(self):
        return iter(self.shapes)


def fake_layout(monkeypatch, headers, mp_sizes):
    monkeypatch.setattr(islands, "isolated_wells", lambda gds, cell, table: headers)
    shapes = [Shape(*size) for size in mp_sizes] + [Shape(10000, 10000, holes=1)]
    monkeypatch.setattr(islands, "merged_layers", lambda gds, cell, table, names: ({"NWell.drawing": Region(shapes)}, 0.001))


def test_alike_stages_give_one_well_of_each(monkeypatch):
    fake_layout(monkeypatch, [HEADER, dict(HEADER)], [(4920, 4280), (4920, 4280)])
    header, mp = periodic.stage_wells(BUFFER)
    assert header == HEADER and mp["length_um"] == 4.92 and mp["area_um2"] == pytest.approx(21.0576)


@pytest.mark.parametrize("headers, mp_sizes, message", [
    ([HEADER], [(4920, 4280), (4920, 4280)], "1 isolated wells and 2 MP wells, not 2"),
    ([HEADER, HEADER], [(4920, 4280)], "2 isolated wells and 1 MP wells, not 2"),
    ([HEADER, dict(HEADER, island_area_um2=30.0)], [(4920, 4280), (4920, 4280)], "different sizes"),
    ([HEADER, HEADER], [(4920, 4280), (4920, 4290)], "different sizes"),
])
def test_unlike_or_missing_stages_fail(monkeypatch, headers, mp_sizes, message):
    fake_layout(monkeypatch, headers, mp_sizes)
    with pytest.raises(IslandError, match=message):
        periodic.stage_wells(BUFFER)


def test_study_bench_takes_the_extracted_buffer(monkeypatch):
    benches = []

    def delay(bench, out, edge, start, hold):
        benches.append((bench, edge, start, hold))
        return {"status": "ok", "t50_s": 0.2}

    monkeypatch.setattr(periodic.tran, "delay", delay)
    mp = {"length_um": 4.92, "width_um": 4.28, "area_um2": 21.0576, "perimeter_um": 18.4}
    assert periodic.study_rise(BUFFER, CORNER, HEADER, mp, 5e-15, "island") == 0.2
    bench, edge, start, hold = benches[0]
    assert (bench.cell, bench.extracted, bench.junctions) == ("buf", str(runs.netlist(BUFFER)), True)
    assert bench.va_nodes == ["xs1.va1", "xs1.va2"]
    assert (edge, start, hold) == ("rise", "periodic", periodic.HOLD)


def test_cell_without_a_periodic_check_is_refused():
    with pytest.raises(SystemExit):
        periodic.main(["ls_xc_1"])
