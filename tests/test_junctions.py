from pathlib import Path

import klayout.db as db
import pytest

from isoslice import junctions
from isoslice.characterise import setup
from isoslice.junctions import DeckError
from isoslice.well import WellError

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


# TWO STAGES
# Stage 2's wells are a grid step or more apart from stage 1's in these cases, so a check that
# pairs a line with the wrong stage shows.

BUFFER = "ls_dls_buf_1"
HEADER_2 = {"length_um": 9.84, "width_um": 8.91, "island_area_um2": 39.2808, "island_perimeter_um": 25.18,
            "buried_area_um2": 69.6708, "buried_perimeter_um": 33.18}
MP_2 = {"length_um": 5.92, "width_um": 4.28, "area_um2": 25.3376, "perimeter_um": 20.4}
STAGES = [(HEADER, MP), (HEADER_2, MP_2)]


def buffer_deck(stage_lines=None, instance="Xwell", supply="vh"):
    """A bench with one buffer and the isolbox and MP NWell diode of each of its stages."""
    lines = [f"{instance} a y {supply} 0 ls_dls_buf_1"]
    for number, (header, mp) in enumerate(STAGES, 1):
        lines.append(f"Xiso{number} {instance.lower()}.va{number} {supply} 0 isolbox l={header['length_um']}u "
                     f"w={header['width_um']}u aw={header['island_area_um2']}p pw={header['island_perimeter_um']}u "
                     f"ab={header['buried_area_um2']}p pb={header['buried_perimeter_um']}u")
        lines.append(f"Xnw{number} {supply} 0 ddnwpsub l={mp['length_um']}u w={mp['width_um']}u "
                     f"ab={mp['area_um2']}p pb={mp['perimeter_um']}u")
    return deck(params=[], lines=lines if stage_lines is None else stage_lines(lines))


def buffer_problems(text):
    found = junctions.junctions(text)
    return (junctions.stage_mismatches(found, STAGES, ("va1", "va2"))
            + junctions.unreached(found, junctions.stages(text, BUFFER), ("va1", "va2")))


def test_buffer_deck_with_both_stages_passes():
    assert buffer_problems(buffer_deck()) == []


def test_buffer_deck_in_either_order_passes():
    assert buffer_problems(buffer_deck(lambda lines: [lines[0], *reversed(lines[1:])])) == []


def test_isolbox_is_held_to_the_stage_it_sits_on():
    swapped = buffer_deck(lambda lines: [lines[0], lines[1].replace(".va1", ".va2"), lines[2],
                                         lines[3].replace(".va2", ".va1"), lines[4]])
    wrong = buffer_problems(swapped)
    assert any(line.startswith("Xiso1 length_um") for line in wrong)
    assert any(line.startswith("Xiso2 length_um") for line in wrong)


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("Xiso2")], "0 isolbox instances on xwell.va2"),
    (lambda lines: [*lines, lines[1].replace("Xiso1", "Xiso3")], "2 isolbox instances on xwell.va1"),
    (lambda lines: [line for line in lines if not line.startswith("Xnw2")], "1 ddnwpsub instances on vh 0, not 2"),
    (lambda lines: [*lines, lines[2].replace("Xnw1", "Xnw3")], "3 ddnwpsub instances on vh 0, not 2"),
    (lambda lines: [lines[0], lines[1].replace(".va1", ".va"), *lines[2:]], "Xiso1: island on xwell.va,"),
    (lambda lines: [lines[0], lines[1].replace(".va1", ".y1"), *lines[2:]], "Xiso1: island on xwell.y1,"),
], ids=["no_second_isolbox", "first_isolbox_twice", "one_mp_diode", "three_mp_diodes", "inverter_va", "y1"])
def test_buffer_deck_missing_a_junction_fails(change, message):
    wrong = buffer_problems(buffer_deck(change))
    assert any(message in line for line in wrong), wrong


@pytest.mark.parametrize("measure, step", [("length_um", 0.01), ("length_um", -0.01), ("area_um2", 0.006),
                                           ("perimeter_um", 0.005)])
def test_buffer_mp_diode_off_by_a_grid_step_fails(measure, step):
    keyword = {"length_um": "l", "area_um2": "ab", "perimeter_um": "pb"}[measure]
    unit = "p" if measure == "area_um2" else "u"
    wrong_value = f"{keyword}={MP_2[measure] + step:.4f}{unit}"
    text = buffer_deck(lambda lines: [*lines[:4], lines[4].replace(f"{keyword}={MP_2[measure]}{unit}", wrong_value)])
    wrong = buffer_problems(text)
    assert len(wrong) == 1 and wrong[0].startswith(f"Xnw2 {measure}"), wrong


def test_buffer_deck_with_stage_1_mp_diode_twice_fails():
    text = buffer_deck(lambda lines: [*lines[:4], lines[2].replace("Xnw1", "Xnw2")])
    wrong = buffer_problems(text)
    assert wrong and all(line.startswith("Xnw") for line in wrong), wrong
    assert any("length_um = 4.92 in the deck, 5.92 drawn" in line for line in wrong), wrong


@pytest.mark.parametrize("order", [(1, 2, 3, 4), (3, 4, 1, 2), (4, 1, 2, 3)])
def test_buffer_mp_diodes_pair_by_size_in_any_order(order):
    assert buffer_problems(buffer_deck(lambda lines: [lines[0], *[lines[index] for index in order]])) == []


# TWO-STAGE FIXTURE

def fixture_line(name, sizes):
    return (f"{name} VDDH VSS ddnwpsub l={sizes['length_um']}u w={sizes['width_um']}u "
            f"ab={sizes['area_um2']}p pb={sizes['perimeter_um']}u")


BUFFER_FIXTURE = [fixture_line("XNBL1", junctions.buried(HEADER)), fixture_line("XMPWELL1", MP),
                  fixture_line("XNBL2", junctions.buried(HEADER_2)), fixture_line("XMPWELL2", MP_2)]


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (2, 0, 3, 1)])
def test_buffer_fixture_in_any_order(order):
    lines = [BUFFER_FIXTURE[index] for index in order]
    assert junctions.stage_fixture_mismatches(junctions.fixture_junctions(lines), STAGES) == []


@pytest.mark.parametrize("missing, name", [(0, "stage 1 nBuLay"), (1, "stage 1 MP NWell"),
                                           (2, "stage 2 nBuLay"), (3, "stage 2 MP NWell")])
def test_buffer_fixture_with_one_well_missing_fails(missing, name):
    lines = [line for index, line in enumerate(BUFFER_FIXTURE) if index != missing]
    assert junctions.stage_fixture_mismatches(junctions.fixture_junctions(lines), STAGES) == \
        ["the fixture holds 3 ddnwpsub lines, not 4"]
    doubled = [*lines, lines[0].replace("XNBL1 ", "XEXTRA ").replace("XMPWELL1 ", "XEXTRA ")]
    wrong = junctions.stage_fixture_mismatches(junctions.fixture_junctions(doubled), STAGES)
    assert len(wrong) == 1 and name in wrong[0], wrong


@pytest.mark.parametrize("step, wrong", [(0.005, 1), (-0.01, 1), (4e-5, 0), (-4e-5, 0)])
def test_buffer_fixture_size_off_by_a_grid_step(step, wrong):
    lines = [*BUFFER_FIXTURE[:2], BUFFER_FIXTURE[2].replace("l=9.84u", f"l={9.84 + step:.5f}u"), BUFFER_FIXTURE[3]]
    found = junctions.stage_fixture_mismatches(junctions.fixture_junctions(lines), STAGES)
    assert len(found) == wrong and all("stage 2 nBuLay" in line for line in found)


def test_buffer_fixture_of_the_wrong_stage_sizes_fails():
    lines = [*BUFFER_FIXTURE[:2], BUFFER_FIXTURE[0].replace("XNBL1", "XNBL2"), BUFFER_FIXTURE[3]]
    wrong = junctions.stage_fixture_mismatches(junctions.fixture_junctions(lines), STAGES)
    assert len(wrong) == 1 and "stage 2 nBuLay" in wrong[0]


def test_equal_stages_share_sizes():
    lines = [fixture_line(f"XNBL{number}", junctions.buried(HEADER)) for number in (1, 2)] + \
            [fixture_line(f"XMPWELL{number}", MP) for number in (1, 2)]
    assert junctions.stage_fixture_mismatches(junctions.fixture_junctions(lines), [(HEADER, MP), (HEADER, MP)]) == []
    wrong = junctions.stage_fixture_mismatches(junctions.fixture_junctions(lines[:3] + lines[:1]),
                                               [(HEADER, MP), (HEADER, MP)])
    assert len(wrong) == 1 and "MP NWell" in wrong[0]


# THE BUILT BUFFER

BUFFER_GDS = ROOT / "build" / "gds" / f"{BUFFER}.gds"
NWELL_LAYER, NBULAY_LAYER = (31, 0), (32, 0)


def test_buffer_bench_and_fixture_match_the_built_slice():
    assert BUFFER_GDS.is_file(), f"{BUFFER_GDS} is missing; run make all"
    stages = junctions.drawn_stages(BUFFER)
    assert len(stages) == 2
    assert junctions.check_cell(BUFFER) == []
    found = junctions.junctions(junctions.CELLS[BUFFER][0].read_text())
    assert sorted(entry["model"] for entry in found) == ["ddnwpsub"] * 4 + ["isolbox"] * 4
    lines = setup.fixture(setup.load(junctions.CONFIG), BUFFER)
    assert len(lines) == 4


def test_command_on_the_built_buffer():
    assert junctions.main(["junctions", "--cell", BUFFER]) == 0


def test_buffer_check_fails_on_a_fixture_off_by_a_grid_step(tmp_path):
    config = tmp_path / "isoslice.toml"
    text = junctions.CONFIG.read_text()
    line = text.index("XNBL2 ", text.index('name = "ls_dls_buf_1"'))
    end = text.index("\n", line)
    written = text[line:end].split(" l=")[1].split()[0]
    off = text[line:end].replace(f" l={written}", f" l={junctions.number(written) * 1e6 + 0.01:.4f}u", 1)
    text = text[:line] + off + text[end:]
    config.write_text(text.replace('include = "signoff/', f'include = "{junctions.ROOT}/signoff/'))
    wrong = junctions.check_cell(BUFFER, config=config)
    assert len(wrong) == 1 and "nBuLay" in wrong[0], wrong
    assert junctions.main(["junctions", "--cell", BUFFER, str(junctions.CELLS[BUFFER][0]), str(BUFFER_GDS),
                           str(config)]) == 1


def test_buffer_check_fails_on_a_layout_with_one_well_missing(tmp_path):
    layout = db.Layout()
    layout.read(str(BUFFER_GDS))
    cell = layout.cell(BUFFER)
    cell.flatten(True)
    right = db.Region(db.DBox(40, -1000, 1000, 1000).to_itype(layout.dbu))
    for layer in (layout.find_layer(*NWELL_LAYER), layout.find_layer(*NBULAY_LAYER)):
        kept = db.Region(cell.shapes(layer)) - right
        cell.shapes(layer).clear()
        cell.shapes(layer).insert(kept)
    path = tmp_path / f"{BUFFER}.gds"
    layout.write(str(path))
    with pytest.raises(WellError, match="1 isolated wells, not 2"):
        junctions.check_cell(BUFFER, gds=path)
    assert junctions.main(["junctions", "--cell", BUFFER, str(junctions.CELLS[BUFFER][0]), str(path)]) == 1


def test_unknown_cell_fails():
    with pytest.raises(DeckError, match="no junction check for tiling_array"):
        junctions.check_cell("tiling_array")
    assert junctions.main(["junctions", "--cell", "tiling_array"]) == 1
    assert junctions.main(["junctions", "--cell"]) == 2
