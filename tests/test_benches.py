import re
from pathlib import Path

import pytest

from isoslice import handcheck
from isoslice.characterise import setup
from isoslice.handcheck import run_lengths
from isoslice.spice import has_gmin

ROOT = Path(__file__).resolve().parent.parent
SIGNOFF = ROOT / "signoff" / "isoslice.toml"
CELL = "ls_dls_inv_1"


def config():
    """The configuration with the locked limits file it includes, where the rows stand."""
    return setup.load(SIGNOFF)


def benches():
    return {bench["name"]: bench for bench in config().get("bench", [])}


def cell_rows():
    return [row for row in config().get("spec", []) if row.get("cell") == CELL]


def deck_text(bench):
    return (ROOT / bench["deck"]).read_text()


def printed(text):
    """Figure names a deck echoes as 'name = number'."""
    return set(re.findall(r'^\s*echo\s+"(\w+) = ', text, re.MULTILINE))


# DECKS

@pytest.mark.parametrize("name", sorted(benches()))
def test_bench_deck_exists_with_title_and_gmin(name):
    # signoff's [spice] options also set gmin, and every deck repeats it so that it holds when
    # run outside signoff
    path = ROOT / benches()[name]["deck"]
    assert path.is_file(), f"{name}: no deck at {path}"
    text = path.read_text()
    assert text.startswith("* "), f"{name}: a deck begins with its title line"
    assert has_gmin(text), f"{name}: no .option gmin=1e-18"


def test_every_cell_bench_has_a_row():
    named = {row["figure"].split(".")[0] for row in cell_rows()}
    for name, bench in benches().items():
        if bench["deck"].startswith(f"benches/{CELL}/"):
            assert name in named, f"{name} has no [[spec]] row"


def post_printed(bench):
    """Figure names the bench's post script prints, where it is one that declares them."""
    if "benches/liberty_against_island.py" in bench.get("post", ""):
        from benches.liberty_against_island import printed_names
        return set(printed_names())
    return set()


@pytest.mark.parametrize("row", cell_rows(), ids=lambda row: row["name"])
def test_row_names_a_printed_figure_of_an_existing_bench(row):
    bench_name, figure = row["figure"].split(".")
    assert bench_name in benches(), f"{row['name']}: no bench {bench_name}"
    bench = benches()[bench_name]
    assert figure in printed(deck_text(bench)) | post_printed(bench), f"{row['name']}: {bench_name} never prints {figure}"


@pytest.mark.parametrize("row", cell_rows(), ids=lambda row: row["name"])
def test_row_states_limit_unit_and_reason(row):
    assert "min" in row or "max" in row
    assert row.get("unit") and row.get("about")


@pytest.mark.parametrize("name", sorted(benches()))
def test_as_printed_names_are_printed(name):
    for figure in benches()[name].get("as_printed", []):
        assert figure in printed(deck_text(benches()[name])), f"{name}: {figure} is never printed"


# RUNS THAT NEVER GET VALID

@pytest.mark.parametrize("row", [row for row in cell_rows() if row["figure"].startswith("inv_power_up.")],
                         ids=lambda row: row["name"])
def test_output_never_valid_fails_its_row(row):
    # The bench prints the longest run's length for an output that is still wrong at its end.
    longest_ms = run_lengths(deck_text(benches()["inv_power_up"]))[-1] * 1e3
    assert longest_ms > row["max"]


def test_receiver_voids_a_run_whose_output_never_settles():
    text = deck_text(benches()["inv_receiver"])
    assert re.search(r'^\s*if \$finished = 0\s*\n\s*echo "Error:', text, re.MULTILINE)


# HAND CHECKS

@pytest.mark.parametrize("key", sorted(handcheck.ROWS))
def test_hand_check_rows_and_units_match_the_configuration(key):
    row_name, unit = handcheck.ROWS[key]
    rows = [row for row in cell_rows() if row["name"] == row_name]
    assert len(rows) == 1, f"no single row {row_name}"
    assert rows[0]["unit"] == unit
