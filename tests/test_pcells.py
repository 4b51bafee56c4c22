import json
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

import klayout.db as db
import pytest

from isoslice import frame
from isoslice.kit import read_layers

ROOT = Path(__file__).resolve().parent.parent
GALLERY = ROOT / "tests" / "cases" / "pcell_gallery.rb"
TOP = "pcell_gallery"
DECKS = ["main", "sg13g2_maximal"]
FINISHED = re.compile(r"KLayout DRC run for .+ completed in")
DRC_SECONDS = 900


class DrcError(Exception):
    pass


def kit():
    return frame.kit_root(json.loads((ROOT / "tech" / "frame.json").read_text())["kit"])


def klayout_env(frame_file):
    return os.environ | {"ISOSLICE_FRAME": str(frame_file)}


def kit_layers():
    """GDS layer and datatype of every kit layer name, from the kit's layer properties."""
    resolved = json.loads((ROOT / "tech" / "frame.json").read_text())
    return read_layers(kit() / resolved["layer_table"])


# DRC RESULTS

def read_drc(run_dir, stem, top, decks):
    """Violations as (rule, cell, place); raises DrcError unless every deck finished and its results parse."""
    run_dir = Path(run_dir)
    for deck in decks:
        log = run_dir / f"{stem}_{top}_{deck}.log"
        if not log.is_file():
            raise DrcError(f"the {deck} deck left no log {log.name}")
        if not FINISHED.search(log.read_text(errors="replace")):
            raise DrcError(f"the {deck} deck did not finish (see {log.name})")

    # the runner merges the decks' results into one file and deletes the parts
    report = run_dir / f"{stem}_{top}_{'full' if len(decks) > 1 else decks[0]}.lyrdb"
    if not report.is_file():
        raise DrcError(f"no result file {report.name}")
    try:
        root = ET.parse(report).getroot()
    except ET.ParseError as error:
        raise DrcError(f"{report.name}: {error}") from error
    if root.tag != "report-database":
        raise DrcError(f"{report.name}: not a KLayout report database")
    if root.findtext("top-cell") != top:
        raise DrcError(f"{report.name}: top cell {root.findtext('top-cell')!r}, not {top!r}")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or len(categories) == 0 or items is None:
        raise DrcError(f"{report.name}: no rule categories or no item list")
    rules = {category.findtext("name") for category in categories.iter("category")}

    violations = []
    for number, item in enumerate(items, 1):
        rule = (item.findtext("category") or "").strip().strip("'")
        values = item.find("values")
        place = values[0].text if values is not None and len(values) else None
        if item.tag != "item" or rule not in rules or not place:
            raise DrcError(f"{report.name}: garbled item {number}")
        violations.append((rule, item.findtext("cell"), place))
    return violations


def run_drc(gds, top, run_dir):
    script = kit() / "libs.tech" / "klayout" / "tech" / "drc" / "run_drc.py"
    if not script.is_file():
        raise DrcError(f"the kit has no {script.name}")

    # Density rules are left out. They are global fill ratios over the whole chip, which an
    # unfilled gallery fails on every layer, and the deck runs them unless told not to.
    command = [sys.executable, str(script), f"--path={gds}", f"--topcell={top}", f"--run_dir={run_dir}",
               "--run_mode=flat", "--no_density"]
    run = subprocess.run(command, capture_output=True, text=True, timeout=DRC_SECONDS)
    violations = read_drc(run_dir, Path(gds).stem, top, DECKS)
    if run.returncode != 0 and not violations:
        raise DrcError(f"run_drc.py exited with {run.returncode} and no violation\n{run.stderr[-2000:]}")
    return violations


# GALLERY

@pytest.fixture(scope="module")
def frame_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("frame") / "frame.json"
    assert frame.main(["frame", str(path)]) == 0
    return path


@pytest.fixture(scope="module")
def gallery(tmp_path_factory, frame_file):
    folder = tmp_path_factory.mktemp("gallery")
    gds = folder / f"{TOP}.gds"
    run = subprocess.run(["klayout", "-zz", "-rd", f"out={gds}", "-r", str(GALLERY)], cwd=folder,
                         env=klayout_env(frame_file), capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, f"the gallery failed\n{run.stdout}{run.stderr}"
    manifest = json.loads((folder / f"{TOP}.json").read_text())
    assert manifest["top"] == TOP
    return gds, manifest["entries"]


def test_gallery_has_every_variant(gallery):
    _, entries = gallery
    devices = [entry["params"] for entry in entries if entry["kind"] == "mos_stack"]
    plain = {(d["volt"], d["type"], d["nf"], d["gate_side"]) for d in devices if not d["well"]}
    assert len(plain) == 16
    assert len([d for d in devices if not d["well"]]) == 32
    assert {d["volt"] for d in devices if d["well"]} == {"hv", "lv"}
    kinds = {entry["name"] for entry in entries if entry["kind"] not in ("mos_stack", "isolated_header")}
    assert kinds == {"ptap_strip", "ntap_strip", "isolated_pwell"}
    headers = [entry["params"] for entry in entries if entry["kind"] == "isolated_header"]
    assert sorted(header["nf_mh"] for header in headers) == [1, 2, 3]


def test_gallery_passes_kit_drc(gallery, tmp_path):
    gds, _ = gallery
    violations = run_drc(gds, TOP, tmp_path / "drc")
    for rule, cell, place in violations:
        print(f"{rule} in {cell} at {place}")
    assert violations == []


def region(cell, layout, layers, name, box):
    number, datatype = layers[name]
    index = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged() & db.Region(box)


def test_device_geometry(gallery):
    gds, entries = gallery
    layers = kit_layers()
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell(TOP)
    failures = []
    for entry in entries:
        if entry["kind"] != "mos_stack":
            continue
        params = entry["params"]
        box = db.DBox(*entry["box"]).to_itype(layout.dbu)

        def on(name):
            return region(cell, layout, layers, name, box)

        activ, poly = on("Activ.drawing"), on("GatPoly.drawing")
        gates = (activ & poly).merged()
        finger = round(params["w"] / params["nf"], 3)
        sizes = sorted((round(g.bbox().width() * layout.dbu, 3), round(g.bbox().height() * layout.dbu, 3))
                       for g in gates.each())
        if sizes != [(params["l"], finger)] * params["nf"]:
            failures.append(f"{entry['name']}: gates {sizes}")

        implant = on("pSD.drawing")
        if params["type"] == "p" and not (activ - implant).is_empty():
            failures.append(f"{entry['name']}: Activ outside pSD")
        if params["type"] == "n" and not (activ & implant).is_empty():
            failures.append(f"{entry['name']}: pSD over an nMOS")

        oxide = on("ThickGateOx.drawing")
        if params["volt"] == "hv" and not ((activ + poly) - oxide).is_empty():
            failures.append(f"{entry['name']}: device outside ThickGateOx")
        if params["volt"] == "lv" and not oxide.is_empty():
            failures.append(f"{entry['name']}: ThickGateOx over an lv device")

        heads = (on("Cont.drawing") & poly).merged()
        above = all(head.bbox().bottom >= activ.bbox().top for head in heads.each())
        below = all(head.bbox().top <= activ.bbox().bottom for head in heads.each())
        if heads.count() != params["nf"] or not (above if params["gate_side"] == "top" else below):
            failures.append(f"{entry['name']}: gate contacts not all on the {params['gate_side']}")
    assert failures == []


# LIMITS IN THE PCELL

SNIPPET = """\
require 'json'
load {library!r}
layout = RBA::Layout.new
library = RBA::Library.library_by_name('Isoslice')
declaration = library.layout.pcell_declaration('mos_stack')
values = JSON.parse({values!r})
params = declaration.get_parameters.map {{ |p| values.fetch(p.name, p.default) }}
index = layout.add_pcell_variant(library, declaration.id, params)
unless Isoslice.errors.empty?
  STDERR.puts Isoslice.errors
  exit 1
end
tech = Isoslice::Tech.get
cell = layout.cell(index)
shapes = ->(name) {{ RBA::Region.new(cell.begin_shapes_rec(layout.layer(*tech.layer(name)))) }}
gates = (shapes.('Activ.drawing') & shapes.('GatPoly.drawing')).merged
puts "gates #{{gates.each.map {{ |gate| (gate.bbox.width * layout.dbu).round(4) }}.sort.join(' ')}}"
puts 'drawn'
"""

LIMITS = [
    ("hv_n_l_040", {"type": "n", "volt": "hv", "w": 0.30, "l": 0.40, "nf": 1}, "under the kit minimum 0.45"),
    ("hv_n_l_0445", {"type": "n", "volt": "hv", "w": 0.30, "l": 0.445, "nf": 1}, "under the kit minimum 0.45"),
    ("hv_p_l_0395", {"type": "p", "volt": "hv", "w": 0.30, "l": 0.395, "nf": 1}, "under the kit minimum 0.4"),
    ("lv_n_l_0125", {"type": "n", "volt": "lv", "w": 0.30, "l": 0.125, "nf": 1}, "under the kit minimum 0.13"),
    ("lv_p_l_0125", {"type": "p", "volt": "lv", "w": 0.30, "l": 0.125, "nf": 1}, "under the kit minimum 0.13"),
    ("finger_0295", {"type": "n", "volt": "hv", "w": 0.295, "l": 0.45, "nf": 1}, "finger width 0.295"),
    ("finger_of_three", {"type": "p", "volt": "lv", "w": 0.885, "l": 0.13, "nf": 3}, "finger width 0.295"),
    ("finger_off_grid", {"type": "p", "volt": "lv", "w": 0.88, "l": 0.13, "nf": 3}, "finger width = 0.293333 um is off the 0.005 um grid"),
    ("l_off_grid", {"type": "n", "volt": "hv", "w": 0.30, "l": 0.453, "nf": 1}, "L = 0.453 um is off the 0.005 um grid"),
    ("w_off_grid", {"type": "n", "volt": "hv", "w": 0.302, "l": 0.45, "nf": 1}, "W = 0.302 um is off the 0.005 um grid"),
    ("l_next_grid_step", {"type": "n", "volt": "hv", "w": 0.30, "l": 0.455, "nf": 1}, None),
    ("nf_0", {"type": "n", "volt": "hv", "w": 0.30, "l": 0.45, "nf": 0}, "nf must be at least 1"),
    ("nf_negative", {"type": "n", "volt": "hv", "w": 0.30, "l": 0.45, "nf": -1}, "nf must be at least 1"),
    ("hv_p_l_040", {"type": "p", "volt": "hv", "w": 0.30, "l": 0.40, "nf": 1}, None),
    ("lv_finger_030", {"type": "n", "volt": "lv", "w": 0.90, "l": 0.13, "nf": 3}, None),
]


def run_snippets(folder, snippet, cases, frame_file):
    """Every case at once, since each KLayout start takes seconds; (returncode, stdout, stderr) by name."""
    library = str(ROOT / "pcells" / "isoslice.rb")
    runs = {}
    for name, values, _ in cases:
        script = folder / f"{name}.rb"
        script.write_text(snippet.format(library=library, values=json.dumps(values)))
        runs[name] = subprocess.Popen(["klayout", "-zz", "-r", str(script)], cwd=folder, env=klayout_env(frame_file),
                                      stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    results = {}
    for name, run in runs.items():
        stdout, stderr = run.communicate(timeout=300)
        results[name] = (run.returncode, stdout, stderr)
    return results


@pytest.fixture(scope="module")
def limit_runs(frame_file, tmp_path_factory):
    return run_snippets(tmp_path_factory.mktemp("limits"), SNIPPET, LIMITS, frame_file)


def assert_outcome(run, message):
    returncode, stdout, stderr = run
    if message is None:
        assert returncode == 0, stderr
        assert "drawn" in stdout
    else:
        assert returncode != 0, stdout
        assert message in stderr


@pytest.mark.parametrize("name, values, message", LIMITS, ids=[case[0] for case in LIMITS])
def test_pcell_limits(limit_runs, name, values, message):
    assert_outcome(limit_runs[name], message)


def test_length_on_grid_is_drawn_exactly(limit_runs):
    returncode, stdout, stderr = limit_runs["l_next_grid_step"]
    assert returncode == 0, stderr
    assert "gates 0.455" in stdout


# SLOTS OF A SLICE

COMMITTED = json.loads((ROOT / "tech" / "slices.json").read_text())["ls_dls_inv_1"]["params"]
COMMITTED_SLOTS = {"a_slot": COMMITTED["a_slot"], "y_slot": COMMITTED["y_slot"]}
SWAPPED_SLOTS = {"a_slot": COMMITTED["y_slot"], "y_slot": COMMITTED["a_slot"]}
SWAPPED_MESSAGE = f"A in slot {COMMITTED['y_slot']} and Y in slot {COMMITTED['a_slot']} would cross on Metal2"

SLOTS = [
    ("slots_0_1", {"a_slot": 0, "y_slot": 1}, None),
    ("slots_0_3", {"a_slot": 0, "y_slot": 3}, None),
    ("slots_2_3", {"a_slot": 2, "y_slot": 3}, None),
    ("committed_slots", COMMITTED_SLOTS, None),
    ("swapped_slots", SWAPPED_SLOTS, SWAPPED_MESSAGE),
    ("slots_3_2", {"a_slot": 3, "y_slot": 2}, "A in slot 3 and Y in slot 2 would cross on Metal2"),
    ("slots_3_0", {"a_slot": 3, "y_slot": 0}, "A in slot 3 and Y in slot 0 would cross on Metal2"),
    ("a_slot_4", {"a_slot": 4, "y_slot": 1}, "slot 4 is not in the frame's slots 0 to 3"),
    ("a_slot_7", {"a_slot": 7, "y_slot": 1}, "slot 7 is not in the frame's slots 0 to 3"),
    ("a_slot_minus_1", {"a_slot": -1, "y_slot": 1}, "slot -1 is not in the frame's slots 0 to 3"),
    ("y_slot_minus_1", {"a_slot": 0, "y_slot": -1}, "slot -1 is not in the frame's slots 0 to 3"),
    ("shared_slot", {"a_slot": 1, "y_slot": 1}, "A and Y share slot 1"),
]


@pytest.fixture(scope="module")
def slot_runs(frame_file, tmp_path_factory):
    snippet = SNIPPET.replace("pcell_declaration('mos_stack')", "pcell_declaration('ls_dls_inv')")
    return run_snippets(tmp_path_factory.mktemp("slots"), snippet, SLOTS, frame_file)


@pytest.mark.parametrize("name, values, message", SLOTS, ids=[case[0] for case in SLOTS])
def test_slot_index(slot_runs, name, values, message):
    assert_outcome(slot_runs[name], message)


# Frames with slots of their own. Pins 0.5 um wide at a 0.71 um pitch leave exactly Mn.b between
# them. The MP ring's VDDH drop lies at x 66.935 with the slice's default sizes.
MOVED_SLOTS = [
    ("pins_at_space", [66.0, 68.0, 68.71, 72.0], {"a_slot": 1, "y_slot": 2}, None),
    ("pins_under_space", [66.0, 68.0, 68.705, 72.0], {"a_slot": 1, "y_slot": 2},
     "A in slot 1 and Y in slot 2 would come within Mn.b 0.21 um on Metal2"),
    ("pins_overlapping", [66.0, 68.0, 68.4, 72.0], {"a_slot": 1, "y_slot": 2},
     "A in slot 1 and Y in slot 2 would cross on Metal2"),
    ("y_on_vddh_drop", [66.0, 66.935, 70.0, 72.0], {"a_slot": 0, "y_slot": 1},
     "Y in slot 1 and VDDH would cross on Metal2"),
]


@pytest.fixture(scope="module")
def moved_slot_runs(frame_file, tmp_path_factory):
    snippet = SNIPPET.replace("pcell_declaration('mos_stack')", "pcell_declaration('ls_dls_inv')")
    results = {}
    for name, slots, values, message in MOVED_SLOTS:
        folder = tmp_path_factory.mktemp(name)
        resolved = json.loads(frame_file.read_text())
        resolved["pins"]["slots"] = slots
        moved = folder / "frame.json"
        moved.write_text(json.dumps(resolved))
        results |= run_snippets(folder, snippet, [(name, values, message)], moved)
    return results


@pytest.mark.parametrize("name, slots, values, message", MOVED_SLOTS, ids=[case[0] for case in MOVED_SLOTS])
def test_wiring_of_moved_slots(moved_slot_runs, name, slots, values, message):
    assert_outcome(moved_slot_runs[name], message)


def build_tree(folder, params):
    """pcells/ and tech/ in a scratch tree, with the slice's parameters in its own tech/slices.json."""
    (folder / "pcells").mkdir(parents=True)
    (folder / "tech").mkdir()
    for name in ("isoslice.rb", "build.rb"):
        (folder / "pcells" / name).write_text((ROOT / "pcells" / name).read_text())
    (folder / "tech" / "layout.json").write_text((ROOT / "tech" / "layout.json").read_text())
    slices = json.loads((ROOT / "tech" / "slices.json").read_text())
    slices["ls_dls_inv_1"]["params"] |= params
    (folder / "tech" / "slices.json").write_text(json.dumps(slices))
    return folder / "pcells" / "build.rb"


@pytest.mark.parametrize("params, message", [
    (COMMITTED_SLOTS, None),
    (SWAPPED_SLOTS, SWAPPED_MESSAGE),
], ids=["committed", "swapped"])
def test_slice_build_with_slots(frame_file, tmp_path, params, message):
    script = build_tree(tmp_path / "tree", params)
    gds = tmp_path / "ls_dls_inv_1.gds"
    run = subprocess.run(["klayout", "-zz", "-rd", "cell=ls_dls_inv_1", "-rd", f"out={gds}", "-r", str(script)],
                         cwd=tmp_path, env=klayout_env(frame_file), capture_output=True, text=True, timeout=300)
    if message is None:
        assert run.returncode == 0, run.stderr
        assert gds.is_file()
    else:
        assert run.returncode != 0, run.stdout
        assert message in run.stdout + run.stderr
        assert not gds.exists()



# PULL-DOWN OF A SLICE
# MN hangs below MP's well, so a wider MN reaches down towards the band edge, where the
# oxide box must still enclose its ring by TGO.a.

SLICE = {"w_mh": 6.0, "nf_mh": 3, "l_mn": 10.0}
STAGES = [
    ("slice_sizes", SLICE, None),
    ("long_pull_down", SLICE | {"l_mn": 40.0}, None),
    ("pull_down_at_band_edge", SLICE | {"w_mn": 1.43}, None),
    ("pull_down_past_band_edge", SLICE | {"w_mn": 1.435}, "under the 3.0 um band and its oxide edge"),
]


@pytest.fixture(scope="module")
def stage_runs(frame_file, tmp_path_factory):
    snippet = SNIPPET.replace("pcell_declaration('mos_stack')", "pcell_declaration('ls_dls_inv')")
    return run_snippets(tmp_path_factory.mktemp("stages"), snippet, STAGES, frame_file)


@pytest.mark.parametrize("name, values, message", STAGES, ids=[case[0] for case in STAGES])
def test_stage_limits(stage_runs, name, values, message):
    assert_outcome(stage_runs[name], message)


def test_pull_down_length_runs_along_the_slice(stage_runs):
    returncode, stdout, stderr = stage_runs["slice_sizes"]
    assert returncode == 0, stderr
    assert "gates 0.4 2.0 2.0 2.0 10.0" in stdout


# STAGES OF THE BUFFER
# Stage 1 is the stage block mirrored left of the channel, so both MN rings reach into the
# channel towards each other. At L(MN) = 10 um their thick oxide lies 26.31 um apart, and each
# micron of L takes one off the gap.

BUFFER = [
    ("buffer_sizes", {}, None),
    ("pull_downs_at_oxide_space", {"l_mn1": 23.02, "l_mn2": 23.02}, None),
    ("pull_downs_under_oxide_space", {"l_mn1": 23.02, "l_mn2": 23.025}, "the stages' MN rings would meet in the channel"),
    ("long_first_at_oxide_space", {"l_mn1": 36.04, "l_mn2": 10.0}, None),
    ("long_first_under_oxide_space", {"l_mn1": 36.045, "l_mn2": 10.0}, "the stages' MN rings would meet in the channel"),
    ("long_second_under_oxide_space", {"l_mn1": 10.0, "l_mn2": 36.045}, "the stages' MN rings would meet in the channel"),
    ("wide_second_pull_down", {"w_mn2": 1.435}, "stage 2: the MN ring reaches y"),
    ("wide_first_pull_down", {"w_mn1": 1.435}, "stage 1: the MN ring reaches y"),
    ("buffer_shared_slot", {"a_slot": 1, "y_slot": 1}, "A and Y share slot 1"),
]


@pytest.fixture(scope="module")
def buffer_runs(frame_file, tmp_path_factory):
    snippet = SNIPPET.replace("pcell_declaration('mos_stack')", "pcell_declaration('ls_dls_buf')")
    return run_snippets(tmp_path_factory.mktemp("buffer"), snippet, BUFFER, frame_file)


@pytest.mark.parametrize("name, values, message", BUFFER, ids=[case[0] for case in BUFFER])
def test_buffer_limits(buffer_runs, name, values, message):
    assert_outcome(buffer_runs[name], message)


def test_buffer_stages_sit_either_side_of_the_channel(frame_file, tmp_path):
    gds = ROOT / "build" / "gds" / "ls_dls_buf_1.gds"
    if not gds.is_file():
        pytest.fail("build/gds/ls_dls_buf_1.gds is missing; run make layout first")
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.top_cell()
    number, datatype = kit_layers()["nBuLay.drawing"]
    wells = sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in
                    db.Region(cell.begin_shapes_rec(layout.find_layer(number, datatype))).merged().each()),
                   key=lambda box: box.left)
    low, high = json.loads(frame_file.read_text())["channel"]
    assert len(wells) == 2
    assert wells[0].right <= low and wells[1].left >= high
    assert abs(wells[0].left + wells[1].right - 80.0) < 1e-6


# DRAWING CHOICES

def copy_library(folder, choices):
    """pcells/ and a tech/layout.json of the test's own in a scratch tree, as the library finds its tech folder."""
    (folder / "pcells").mkdir(parents=True)
    (folder / "tech").mkdir()
    (folder / "pcells" / "isoslice.rb").write_text((ROOT / "pcells" / "isoslice.rb").read_text())
    (folder / "tech" / "layout.json").write_text(json.dumps(choices))
    return folder / "pcells" / "isoslice.rb"


def every_choice():
    return json.loads((ROOT / "tech" / "layout.json").read_text())


def test_every_choice_has_a_reason():
    for name, entry in every_choice().items():
        assert isinstance(entry["value"], (int, float)), name
        assert len(entry["reason"].split()) >= 8, f"{name}: {entry['reason']!r}"


@pytest.mark.parametrize("change, message", [
    ({"ring_clearance": {"value": 0.6}}, "ring_clearance needs a numeric value and a reason"),
    ({"ring_clearance": {"value": 0.6, "reason": ""}}, "ring_clearance needs a numeric value and a reason"),
    ({"ring_clearance": 0.6}, "ring_clearance needs a numeric value and a reason"),
    ({"ring_clearance": {"value": "wide", "reason": "a reason long enough to count"}}, "ring_clearance needs a numeric value"),
    ({"ring_clearance": None}, "tech/layout.json has no ring_clearance"),
], ids=["no_reason", "empty_reason", "bare_number", "text_value", "missing"])
def test_choice_without_reason_is_refused(frame_file, tmp_path, change, message):
    choices = every_choice() | change
    choices = {name: entry for name, entry in choices.items() if entry is not None}
    library = copy_library(tmp_path / "tree", choices)
    script = tmp_path / "load.rb"
    script.write_text(f"load {str(library)!r}\nIsoslice::Tech.get\nputs 'loaded'\n")
    run = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=tmp_path, env=klayout_env(frame_file),
                         capture_output=True, text=True, timeout=300)
    assert run.returncode != 0, run.stdout
    assert message in run.stderr


def test_derived_values_follow_kit_rules(frame_file, tmp_path):
    script = tmp_path / "values.rb"
    script.write_text(f"load {str(ROOT / 'pcells' / 'isoslice.rb')!r}\nrequire 'json'\nputs JSON.generate(Isoslice::Tech.get.design)\n")
    run = subprocess.run(["klayout", "-zz", "-r", str(script)], cwd=tmp_path, env=klayout_env(frame_file),
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stderr
    values = json.loads(run.stdout.strip().splitlines()[-1])
    rules = json.loads((kit() / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json")
                       .read_text())["drc_rules"]
    assert values["via_pad"] == pytest.approx(0.38)  # Metal2 minimum area 0.144 um2, side rounded up to the grid
    assert values["via_pad"] ** 2 >= max(rules["M1_d"], rules["Mn_d"])
    assert values["tap_width"] == pytest.approx(rules["Cnt_a"] + 2 * rules["Cnt_c"])
    assert values["m2_width"] == pytest.approx(rules["Mn_a"])
    assert values["gate_contact_gap"] == pytest.approx(0.27)
    assert values["ring_clearance"] == pytest.approx(every_choice()["ring_clearance"]["value"])


# RESULT PARSER

CATEGORY = "<category><name>{0}</name><description>{0}</description><categories></categories></category>"
ITEM = ("<item><tags/><category>'{0}'</category><cell>{1}</cell><visited>false</visited><multiplicity>1</multiplicity>"
        "<values><value>{2}</value></values></item>")


def fake_run(folder, items="", top=TOP, finished=DECKS, report=True):
    folder.mkdir(parents=True, exist_ok=True)
    for deck in DECKS:
        tail = f"KLayout DRC run for {deck} completed in 1.00 seconds" if deck in finished else "Executing rule M1.b"
        (folder / f"gallery_{TOP}_{deck}.log").write_text(f"Evaluate switches.\n{tail}\n")
    text = (f"<?xml version='1.0' encoding='utf-8'?>\n<report-database><description/><original-file/><generator/>"
            f"<top-cell>{top}</top-cell><tags/><categories>{CATEGORY.format('M1.b')}{CATEGORY.format('Cnt.a')}"
            f"</categories><cells><cell><name>{TOP}</name><variant/><references/></cell></cells>"
            f"<items>{items}</items></report-database>\n")
    if report:
        (folder / f"gallery_{TOP}_full.lyrdb").write_text(text)
    return folder


def test_parser_clean_run(tmp_path):
    assert read_drc(fake_run(tmp_path / "run"), "gallery", TOP, DECKS) == []


def test_parser_lists_each_violation(tmp_path):
    items = ITEM.format("M1.b", TOP, "edge-pair: (0,0;1,0)|(0,0.1;1,0.1)") + ITEM.format("Cnt.a", TOP, "polygon: (0,0;0,0.1;0.1,0.1;0.1,0)")
    violations = read_drc(fake_run(tmp_path / "run", items), "gallery", TOP, DECKS)
    assert [rule for rule, _, _ in violations] == ["M1.b", "Cnt.a"]
    assert violations[0][2].startswith("edge-pair")


@pytest.mark.parametrize("fault, message", [
    ({"report": False}, "no result file"),
    ({"finished": DECKS[:1]}, "sg13g2_maximal deck did not finish"),
    ({"finished": DECKS[1:]}, "main deck did not finish"),
    ({"top": "other"}, "top cell"),
    ({"items": ITEM.format("Unknown.rule", TOP, "polygon: (0,0;0,1;1,1;1,0)")}, "garbled item 1"),
    ({"items": ITEM.format("M1.b", TOP, "")}, "garbled item 1"),
])
def test_parser_refuses_fault(tmp_path, fault, message):
    folder = fake_run(tmp_path / "run", **fault)
    with pytest.raises(DrcError, match=message):
        read_drc(folder, "gallery", TOP, DECKS)


def test_parser_refuses_missing_log(tmp_path):
    folder = fake_run(tmp_path / "run")
    (folder / f"gallery_{TOP}_main.log").unlink()
    with pytest.raises(DrcError, match="left no log"):
        read_drc(folder, "gallery", TOP, DECKS)


def test_parser_refuses_garbled_report(tmp_path):
    folder = fake_run(tmp_path / "run")
    report = folder / f"gallery_{TOP}_full.lyrdb"
    report.write_text(report.read_text()[:200])
    with pytest.raises(DrcError, match="full.lyrdb"):
        read_drc(folder, "gallery", TOP, DECKS)


def test_parser_refuses_other_xml(tmp_path):
    folder = fake_run(tmp_path / "run")
    (folder / f"gallery_{TOP}_full.lyrdb").write_text("<netlist/>")
    with pytest.raises(DrcError, match="not a KLayout report database"):
        read_drc(folder, "gallery", TOP, DECKS)
