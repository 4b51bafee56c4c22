import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff" / "isoslice.toml"
LIBRARY = ROOT / "lib" / "isoslice_tt_027.lib"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
BENCHES = {"inv_island_arcs": "ls_dls_inv_1", "buf_island_arcs": "ls_dls_buf_1"}
NAMES = [f"{edge}_{kind}" for edge in ("rise", "fall") for kind in ("delay", "transition", "energy")]
UNITS = {"delay": "ns", "transition": "ns", "energy": "fj"}


def config():
    with SIGNOFF.open("rb") as handle:
        return tomllib.load(handle)


def post_command(bench):
    entries = [entry for entry in config()["bench"] if entry["name"] == bench]
    assert len(entries) == 1, f"signoff/isoslice.toml has no single {bench} bench"
    return entries[0]["post"]


def limits(bench):
    """{figure: (min, max)} of the rows on the bench's ratios."""
    found = {}
    for row in config()["spec"]:
        name, _, figure = row["figure"].partition(".")
        if name == bench:
            found[figure] = (row.get("min"), row.get("max"))
    return found


def liberty_values(cell):
    """The committed tt_027 figures at 20 ns and 5 fF, read by the script's own reader."""
    from benches.liberty_against_island import liberty_figures
    return liberty_figures(LIBRARY, cell)


def write_log(folder, values, skip=(), text=None, bare=None):
    """run.log with the cell's figures values and the bare netlist's figures bare (values unless
    given); a name in skip is left out of both."""
    folder.mkdir(parents=True, exist_ok=True)
    bare = values if bare is None else bare
    lines = [f"{name}_{UNITS[name.split('_')[1]]} = {value!r}" for name, value in values.items() if name not in skip]
    lines += [f"bare_{name}_{UNITS[name.split('_')[1]]} = {value!r}" for name, value in bare.items() if name not in skip]
    (folder / "run.log").write_text(text if text is not None else "No. of Data Rows : 40\n" + "\n".join(lines) + "\n")
    return folder


def post(bench, folder, corner="tt_027"):
    """The configured post command, run as signoff runs it: from the project root, under bash -e."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    if corner is not None:
        environment["SIGNOFF_CORNER"] = corner
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post_command(bench)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    return done.returncode, {name: float(value) for name, value in FIGURE.findall(done.stdout)}, done.stderr


def judged(bench, figures):
    """Row names of the bench whose figure misses its limit."""
    missed = []
    for figure, (low, high) in limits(bench).items():
        value = figures[figure]
        if (low is not None and value < low) or (high is not None and value > high):
            missed.append(figure)
    return sorted(missed)


def test_every_arc_has_its_rows():
    for bench in BENCHES:
        found = limits(bench)
        expected = [f"{name}_liberty_over_cell" if "energy" not in name else f"{name}_cell_over_liberty"
                    for name in NAMES]
        expected += [f"{name}_liberty_over_slower" for name in NAMES if "energy" not in name]
        assert sorted(found) == sorted(expected)
        for figure, (low, high) in found.items():
            if figure.endswith("_slower"):
                assert (low, high) == (0.95, 1.05), figure
            else:
                assert (low, high) == ((None, 1.35) if "energy" in figure else (0.95, None)), figure


@pytest.mark.parametrize("bench", BENCHES)
def test_cell_equal_to_liberty_passes(tmp_path, bench):
    from benches.liberty_against_island import printed_names
    values = liberty_values(BENCHES[bench])
    code, figures, errors = post(bench, write_log(tmp_path / "run", values))
    assert code == 0, errors
    assert sorted(figures) == sorted(printed_names())
    for name in NAMES:
        assert figures[f"liberty_{name}_{UNITS[name.split('_')[1]]}"] == pytest.approx(values[name], rel=1e-5)
    assert judged(bench, figures) == []


@pytest.mark.parametrize("name", [name for name in NAMES if "energy" not in name])
@pytest.mark.parametrize("factor, met", [(0.949, False), (0.951, True)])
def test_time_just_past_five_percent(tmp_path, name, factor, met):
    """A cell time of Liberty / 0.949 leaves Liberty faster by more than 5 %; / 0.951 does not."""
    values = liberty_values("ls_dls_inv_1")
    values[name] = values[name] / factor
    code, figures, errors = post("inv_island_arcs", write_log(tmp_path / "run", values))
    assert code == 0, errors
    assert (judged("inv_island_arcs", figures) == []) == met


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("factor, met", [(1.351, False), (1.349, True)])
def test_energy_just_past_the_factor(tmp_path, edge, factor, met):
    values = liberty_values("ls_dls_buf_1")
    values[f"{edge}_energy"] *= factor
    code, figures, errors = post("buf_island_arcs", write_log(tmp_path / "run", values))
    assert code == 0, errors
    assert (judged("buf_island_arcs", figures) == []) == met


@pytest.mark.parametrize("name", NAMES)
def test_senses_in_both_orders(tmp_path, name):
    """A cell twice as slow or costly as Liberty fails, and one half as slow or costly passes, so
    neither ratio is taken upside down. The netlist without the island junctions gives Liberty's
    own figures."""
    for factor, met in ((2.0, False), (0.5, True)):
        values = liberty_values("ls_dls_inv_1")
        stated = dict(values)
        values[name] *= factor
        code, figures, errors = post("inv_island_arcs", write_log(tmp_path / f"run_{factor}", values, bare=stated))
        assert code == 0, errors
        assert (judged("inv_island_arcs", figures) == []) == met, (name, factor)


@pytest.mark.parametrize("name", [name for name in NAMES if "energy" not in name])
@pytest.mark.parametrize("slower", ["cell", "bare"])
def test_slower_netlist_is_the_one_held_in_either_order(tmp_path, name, slower):
    """Liberty is held to whichever netlist is the slower: with the other at half its time,
    Liberty 6 % under or over the slower one fails, and 4 % does not."""
    for factor, met in ((1 / 0.94, False), (1 / 0.96, True), (1 / 1.06, False), (1 / 1.04, True)):
        values = liberty_values("ls_dls_buf_1")
        slow = dict(values, **{name: values[name] * factor})
        fast = dict(values, **{name: values[name] * factor / 2})
        cell, bare = (slow, fast) if slower == "cell" else (fast, slow)
        code, figures, errors = post("buf_island_arcs", write_log(tmp_path / f"run_{factor:.4f}", cell, bare=bare))
        assert code == 0, errors
        assert figures[f"{name}_liberty_over_slower"] == pytest.approx(1 / factor, rel=1e-4)
        missed = judged("buf_island_arcs", figures)
        assert (f"{name}_liberty_over_slower" not in missed) == met, (factor, missed)


def test_missing_bare_figure_fails(tmp_path):
    values = liberty_values("ls_dls_inv_1")
    folder = write_log(tmp_path / "run", values)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("bare_rise_transition_ns", "bare_rise_transitions_ns"))
    code, _, errors = post("inv_island_arcs", folder)
    assert code == 1 and "bare_rise_transition_ns" in errors


def test_missing_figure_fails(tmp_path):
    values = liberty_values("ls_dls_inv_1")
    code, _, errors = post("inv_island_arcs", write_log(tmp_path / "run", values, skip=("fall_energy",)))
    assert code == 1 and "fall_energy_fj" in errors


def test_garbled_figure_fails(tmp_path):
    values = liberty_values("ls_dls_inv_1")
    folder = write_log(tmp_path / "run", values)
    log = folder / "run.log"
    log.write_text(log.read_text().replace("rise_delay_ns = ", "rise_delay_ns = x"))
    code, _, errors = post("inv_island_arcs", folder)
    assert code == 1 and "rise_delay_ns" in errors


@pytest.mark.parametrize("value", [0.0, -5.0, float("nan")])
def test_edge_that_did_not_happen_fails(tmp_path, value):
    values = liberty_values("ls_dls_buf_1")
    values["rise_energy"] = value
    code, _, errors = post("buf_island_arcs", write_log(tmp_path / "run", values))
    assert code == 1 and "rise_energy" in errors


def test_missing_log_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    code, _, errors = post("inv_island_arcs", tmp_path / "empty")
    assert code == 1 and "run.log" in errors


def test_missing_environment_fails(tmp_path):
    values = liberty_values("ls_dls_inv_1")
    assert post("inv_island_arcs", None)[0] == 1
    assert post("inv_island_arcs", write_log(tmp_path / "run", values), corner=None)[0] == 1


def test_corner_without_a_library_fails(tmp_path):
    values = liberty_values("ls_dls_inv_1")
    code, _, errors = post("inv_island_arcs", write_log(tmp_path / "run", values), corner="nokit_000")
    assert code == 1 and "no Liberty file" in errors


def test_cell_not_in_the_library_fails(tmp_path):
    from benches.liberty_against_island import figures
    from isoslice.characterise import liberty
    values = liberty_values("ls_dls_inv_1")
    with pytest.raises(liberty.LibertyError):
        figures(write_log(tmp_path / "run", values), LIBRARY, "ls_dls_inv_9")


def test_energy_table_of_the_wrong_shape_fails(tmp_path):
    """An internal_power table with a row short of its template's loads is refused, as a timing
    table is."""
    from benches.liberty_against_island import liberty_figures
    from isoslice.characterise import liberty
    text = LIBRARY.read_text()
    start = text.index("fall_power (energy_template)")
    values = text.index("values", start)
    end = text.index('"', text.index('"', values) + 1)
    row = text[text.index('"', values) + 1:end]
    shorter = ", ".join(row.split(",")[:-1])
    broken = tmp_path / "short.lib"
    broken.write_text(text[:values] + text[values:].replace(row, shorter, 1))
    with pytest.raises(liberty.LibertyError, match="fall_power"):
        liberty_figures(broken, "ls_dls_inv_1")
