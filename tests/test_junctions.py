from pathlib import Path

import pytest

from isoslice import junctions
from isoslice.characterise import setup
from isoslice.junctions import DeckError

ROOT = Path(__file__).resolve().parent.parent
HEADER = {"length_um": 8.84, "width_um": 8.91, "island_area_um2": 33.5808, "island_perimeter_um": 23.18,
          "buried_area_um2": 60.7608, "buried_perimeter_um": 31.18}
MP = {"length_um": 4.92, "width_um": 4.28, "area_um2": 21.0576, "perimeter_um": 18.4}

PARAMS = [".param iso_length=8.84u iso_width=8.91u",
          ".param island_area=33.5808p island_perimeter=23.18u",
          ".param buried_area=60.7608p buried_perimeter=31.18u",
          ".param mp_length=4.92u mp_width=4.28u mp_area=21.0576p mp_perimeter=18.4u"]
ISOLBOX = ("Xiso va vh 0 isolbox l={iso_length} w={iso_width}\n"
           "+ aw={island_area} pw={island_perimeter} ab={buried_area} pb={buried_perimeter}")
NWELL = "Xnw vh 0 ddnwpsub l={mp_length} w={mp_width} ab={mp_area} pb={mp_perimeter}"


def deck(params=PARAMS, lines=(ISOLBOX, NWELL)):
    return "\n".join(["* probe", ".option gmin=1e-18", *params, *lines, ".end"]) + "\n"


# THE BUILT SLICE

def test_committed_deck_matches_the_built_slice():
    assert junctions.SLICE_GDS.is_file(), f"{junctions.SLICE_GDS} is missing; run make all"
    header, mp = junctions.drawn()
    assert header == HEADER and mp == MP
    found = junctions.junctions(junctions.DECK.read_text())
    assert sorted(entry["model"] for entry in found) == ["ddnwpsub", "ddnwpsub", "isolbox", "isolbox"]
    assert junctions.mismatches(found, header, mp) == []


def test_command_on_the_built_slice():
    assert junctions.main(["junctions"]) == 0


# READING THE DECK

def test_sizes_in_um():
    found = junctions.junctions(deck())
    assert [entry["model"] for entry in found] == ["isolbox", "ddnwpsub"]
    assert found[0]["sizes"] == pytest.approx(HEADER)
    assert found[1]["sizes"] == pytest.approx(MP)


def test_literal_sizes_and_other_prefixes():
    line = "Xnw vh 0 ddnwpsub l=4920n w=4.28e-6 ab=21057.6f pb=0.0184m"
    found = junctions.junctions(deck(lines=(ISOLBOX, line)))
    assert found[1]["sizes"] == pytest.approx(MP)


@pytest.mark.parametrize("lines, message", [
    ((ISOLBOX,), "no ddnwpsub"),
    ((NWELL,), "no isolbox"),
    ((ISOLBOX, NWELL.replace(" pb={mp_perimeter}", "")), "lacks pb"),
    ((ISOLBOX, NWELL + " xd=1u"), "takes no xd"),
    ((ISOLBOX, NWELL.replace("{mp_area}", "{mp_areas}")), "no .param mp_areas"),
    ((ISOLBOX, NWELL.replace("{mp_area}", "21.0576q")), "not a number"),
    ((ISOLBOX, NWELL.replace("{mp_area}", "21.0576pp")), "not a number"),
    ((ISOLBOX, NWELL + " stray"), "unreadable"),
])
def test_garbled_instances_fail(lines, message):
    with pytest.raises(DeckError, match=message):
        junctions.junctions(deck(lines=lines))


def test_garbled_parameters_fail():
    with pytest.raises(DeckError, match="set twice"):
        junctions.junctions(deck(params=[*PARAMS, ".param mp_area=1p"]))
    with pytest.raises(DeckError, match="not a number"):
        junctions.junctions(deck(params=[*PARAMS[:3], ".param mp_length=4.92u mp_width=4.28u mp_area=big mp_perimeter=18.4u"]))
    with pytest.raises(DeckError, match="no .param iso_length"):
        junctions.junctions(deck(params=PARAMS[1:]))


def test_empty_deck_fails():
    with pytest.raises(DeckError, match="no isolbox"):
        junctions.junctions("* probe\n.end\n")


# COMPARISON

@pytest.mark.parametrize("step", [6e-5, -6e-5])
def test_size_just_past_the_tolerance(step):
    found = junctions.junctions(deck(params=[PARAMS[0], f".param island_area={33.5808 + step:.6f}p island_perimeter=23.18u",
                                             *PARAMS[2:]]))
    wrong = junctions.mismatches(found, HEADER, MP)
    assert len(wrong) == 1 and "island_area_um2" in wrong[0]


@pytest.mark.parametrize("step", [4e-5, -4e-5])
def test_size_just_inside_the_tolerance(step):
    found = junctions.junctions(deck(params=[*PARAMS[:3], f".param mp_length={4.92 + step:.6f}u mp_width=4.28u "
                                             "mp_area=21.0576p mp_perimeter=18.4u"]))
    assert junctions.mismatches(found, HEADER, MP) == []


def test_swapped_models_are_caught():
    swapped = NWELL.replace("{mp_length}", "{iso_length}").replace("{mp_width}", "{iso_width}")
    found = junctions.junctions(deck(lines=(ISOLBOX, swapped)))
    wrong = junctions.mismatches(found, HEADER, MP)
    assert len(wrong) == 2 and all(line.startswith("Xnw") for line in wrong)


def test_missing_inputs_fail(tmp_path):
    assert junctions.main(["junctions", str(tmp_path / "none.sp")]) == 1
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout")
    assert junctions.main(["junctions", str(junctions.DECK), str(garbled)]) == 1
    other = tmp_path / "other.sp"
    other.write_text(deck(params=[PARAMS[0].replace("8.84u", "9u"), *PARAMS[1:]]))
    assert junctions.main(["junctions", str(other)]) == 1


# NODES OF THE LEAKAGE BENCH

STAGE = "Xwell a y vh 0 ls_dls_inv_1"


def test_committed_deck_reaches_every_stage():
    text = junctions.DECK.read_text()
    assert junctions.unreached(junctions.junctions(text), junctions.stages(text)) == []


def test_junctions_on_their_stage_are_reached():
    text = deck(lines=(STAGE, ISOLBOX.replace("Xiso va ", "Xiso xwell.va "), NWELL))
    assert junctions.unreached(junctions.junctions(text), junctions.stages(text)) == []


@pytest.mark.parametrize("isolbox, nwell, culprit", [
    (ISOLBOX.replace("Xiso va ", "Xiso xwell.y "), NWELL, "Xiso"),
    (ISOLBOX.replace("Xiso va ", "Xiso xother.va "), NWELL, "Xiso"),
    (ISOLBOX.replace("Xiso va vh 0", "Xiso xwell.va vh vh"), NWELL, "Xiso"),
    (ISOLBOX.replace("Xiso va ", "Xiso xwell.va "), NWELL.replace("Xnw vh 0", "Xnw vl 0"), "Xnw"),
    (ISOLBOX.replace("Xiso va ", "Xiso xwell.va "), NWELL.replace("Xnw vh 0", "Xnw 0 vh"), "Xnw"),
])
def test_junction_that_misses_its_node_fails(isolbox, nwell, culprit):
    text = deck(lines=(STAGE, isolbox, nwell))
    wrong = junctions.unreached(junctions.junctions(text), junctions.stages(text))
    assert any(line.startswith(culprit) for line in wrong)


def test_junction_with_too_few_nodes_fails():
    with pytest.raises(DeckError, match="takes 2 nodes"):
        junctions.junctions(deck(lines=(ISOLBOX, NWELL.replace("Xnw vh 0", "Xnw vh"))))


# FIXTURE

BURIED = "XNBL VDDH VSS ddnwpsub l=8.84u w=8.91u ab=60.7608p pb=31.18u"
MP_LINE = "XMPWELL VDDH VSS ddnwpsub l=4.92u w=4.28u ab=21.0576p pb=18.4u"


def test_committed_fixture_matches_the_built_slice():
    header, mp = junctions.drawn()
    lines = setup.fixture(setup.load(junctions.CONFIG), junctions.SLICE)
    assert junctions.fixture_mismatches(junctions.fixture_junctions(lines), header, mp) == []


def test_fixture_in_either_order():
    for lines in ((BURIED, MP_LINE), (MP_LINE, BURIED)):
        assert junctions.fixture_mismatches(junctions.fixture_junctions(lines), HEADER, MP) == []


@pytest.mark.parametrize("step, wrong", [(6e-5, 1), (-6e-5, 1), (4e-5, 0), (-4e-5, 0)])
def test_fixture_size_at_the_tolerance(step, wrong):
    lines = (BURIED.replace("ab=60.7608p", f"ab={60.7608 + step:.6f}p"), MP_LINE)
    found = junctions.fixture_mismatches(junctions.fixture_junctions(lines), HEADER, MP)
    assert len(found) == wrong and all("nBuLay" in line for line in found)


@pytest.mark.parametrize("lines", [(MP_LINE, MP_LINE), (BURIED, BURIED), (BURIED,), (BURIED, MP_LINE, MP_LINE)])
def test_fixture_without_each_well_once_fails(lines):
    assert junctions.fixture_mismatches(junctions.fixture_junctions(lines), HEADER, MP)


@pytest.mark.parametrize("line, message", [
    (MP_LINE.replace("VDDH VSS", "VDDH VDDH"), "not on VDDH and VSS"),
    (MP_LINE.replace("VDDH VSS", "VSS VDDH"), "not on VDDH and VSS"),
    (MP_LINE.replace("VDDH VSS", "A VSS"), "not on VDDH and VSS"),
    ("XISO VDDH VDDH VSS isolbox l=8.84u w=8.91u aw=33.5808p pw=23.18u ab=60.7608p pb=31.18u", "takes no isolbox"),
    (MP_LINE.replace(" pb=18.4u", ""), "lacks pb"),
    (MP_LINE.replace("ab=21.0576p", "ab=big"), "not a number"),
])
def test_fixture_junction_that_misses_its_node_or_size_fails(line, message):
    with pytest.raises(DeckError, match=message):
        junctions.fixture_junctions((BURIED, line))


def test_empty_fixture_fails():
    with pytest.raises(DeckError, match="no ddnwpsub"):
        junctions.fixture_junctions([])


def test_check_fails_on_a_configuration_whose_fixture_is_off(tmp_path):
    config = tmp_path / "isoslice.toml"
    text = junctions.CONFIG.read_text().replace("ab=60.7608p", "ab=61.7608p")
    config.write_text(text.replace('include = "signoff/', f'include = "{junctions.ROOT}/signoff/'))
    wrong = junctions.check(junctions.DECK, junctions.SLICE_GDS, config)
    assert len(wrong) == 1 and "nBuLay" in wrong[0]
