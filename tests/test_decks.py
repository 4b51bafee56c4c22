import os
import re
import tomllib
from pathlib import Path

import pytest

from isoslice.spice import GMIN, OPTIONS, deck, gmin_settings, has_gmin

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
