import json
import os
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from isoslice import frame
from isoslice.study import wells
from isoslice.study.wells import StudyError
from isoslice.well import one_well

ROOT = Path(__file__).resolve().parent.parent
KIT_FRAME = json.loads(frame.FRAME_FILE.read_text())

# the slice's well as drawn at W = 6.0 um, nf = 3
SLICE_WELL = {"length_um": 8.84, "width_um": 8.91, "island_area_um2": 33.5808, "island_perimeter_um": 23.18,
              "buried_area_um2": 60.7608, "buried_perimeter_um": 31.18}


@pytest.fixture(scope="module")
def table():
    return frame.kit_file(KIT_FRAME, "layer_table")


@pytest.fixture(scope="module")
def slice_gds(tmp_path_factory):
    """ls_dls_inv_1 built from source for these tests alone."""
    folder = tmp_path_factory.mktemp("slice")
    resolved = folder / "frame.json"
    assert frame.main(["frame", str(resolved)]) == 0
    out = folder / "ls_dls_inv_1.gds"
    run = subprocess.run(["klayout", "-zz", "-rd", "cell=ls_dls_inv_1", "-rd", f"out={out}",
                          "-r", str(ROOT / "pcells" / "build.rb")],
                         cwd=ROOT, env=os.environ | {"ISOSLICE_FRAME": str(resolved)},
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0 and out.is_file(), run.stdout + run.stderr
    return out


@pytest.fixture(scope="module")
def study(tmp_path_factory, slice_gds):
    """The command run for r = 1 and r = 20 only; its JSON and the candidates it measured."""
    folder = tmp_path_factory.mktemp("wells")
    patch = pytest.MonkeyPatch()
    patch.setattr(wells, "RATIOS", [1, 20])
    patch.setattr(wells, "FOLDER", folder)
    patch.setattr(wells, "SLICE_GDS", slice_gds)
    try:
        assert wells.main(["wells", str(folder / "wells.json")]) == 0
    finally:
        patch.undo()
    return (json.loads((folder / "wells.json").read_text()), json.loads((folder / "candidates.json").read_text()),
            folder)


# THE COMMAND

def test_json_has_both_ratios_and_mp_well(study):
    result, _, folder = study
    assert sorted(result) == ["header", "mp_well"]
    assert sorted(result["header"]) == ["1", "20"]
    for entry in result["header"].values():
        assert sorted(entry) == sorted(["w_mh", "nf_mh", "fits_slice", *wells.MEASURES])
    layout = db.Layout()
    layout.read(str(folder / "wells.gds"))
    assert sorted(cell.name for cell in layout.top_cells()) == ["r1", "r20"]


def test_r1_is_one_minimum_finger(study):
    entry = study[0]["header"]["1"]
    assert entry == {"w_mh": 0.3, "nf_mh": 1, "length_um": 7.14, "width_um": 7.25,
                     "island_area_um2": pytest.approx(16.9302), "island_perimeter_um": pytest.approx(16.46),
                     "buried_area_um2": pytest.approx(37.3902), "buried_perimeter_um": pytest.approx(24.46),
                     "fits_slice": True}


def test_r20_at_three_fingers_is_the_slice_well(study, slice_gds, table):
    _, candidates, _ = study
    three = next(found for found in candidates["20"] if found["nf_mh"] == 3)
    drawn = one_well(slice_gds, "ls_dls_inv_1", table)
    assert drawn == pytest.approx(SLICE_WELL)
    assert {key: three[key] for key in wells.MEASURES} == drawn
    assert three["fits_slice"] is True


def test_r20_picks_three_fingers(study):
    _, candidates, _ = study
    entry = study[0]["header"]["20"]
    assert entry["w_mh"] == 6.0
    assert entry["nf_mh"] == 3
    assert entry["buried_area_um2"] == pytest.approx(60.7608)
    two = next(found for found in candidates["20"] if found["nf_mh"] == 2)
    assert two["buried_area_um2"] == pytest.approx(61.32)
    assert entry["buried_area_um2"] < two["buried_area_um2"]
    assert entry["width_um"] == pytest.approx(8.91)
    assert entry["fits_slice"] is True
    four = next(found for found in candidates["20"] if found["nf_mh"] == 4)
    assert four["width_um"] > 9.12
    assert four["fits_slice"] is False and "frame keep-out" in four["slice_error"]


def test_wide_header_is_refused_by_the_slice(study):
    _, candidates, _ = study
    one = next(found for found in candidates["20"] if found["nf_mh"] == 1)
    assert one["fits_slice"] is False
    assert "past the side keep-out" in one["slice_error"]


def test_mp_well(study, slice_gds):
    assert study[0]["mp_well"] == wells.slice_mp_well(slice_gds)
    assert wells.slice_mp_well(slice_gds) == {"area_um2": pytest.approx(21.0576), "perimeter_um": pytest.approx(18.4),
                                              "length_um": 4.92, "width_um": 4.28}


def test_wells_for_writes_what_it_returns(tmp_path, monkeypatch, slice_gds):
    monkeypatch.setattr(wells, "STUDY", tmp_path)
    monkeypatch.setattr(wells, "FOLDER", tmp_path / "wells")
    monkeypatch.setattr(wells, "SLICE_GDS", slice_gds)
    monkeypatch.setattr(wells, "header_wells", lambda ratios: {f"{ratio:g}": {"ratio": ratio} for ratio in ratios})
    found = wells.wells_for([20, 1, 20], "ci_wells.json")
    assert found == {"header": {"1": {"ratio": 1}, "20": {"ratio": 20}}, "mp_well": wells.slice_mp_well(slice_gds)}
    assert json.loads((tmp_path / "ci_wells.json").read_text()) == found


# FINGER RULE

def test_finger_counts_at_the_limits():
    assert wells.finger_counts(0.3, 0.005, 0.3) == [1]
    assert wells.finger_counts(0.6, 0.005, 0.3) == [1, 2]
    assert wells.finger_counts(0.885, 0.005, 0.3) == [1]  # 0.4425 is off the grid, 0.295 under the minimum
    assert wells.finger_counts(6.0, 0.005, 0.3) == [1, 2, 3, 4, 5, 6, 8, 10, 12, 15, 16, 20]


@pytest.mark.parametrize("ratio, message", [
    (1.01, "W = 0.303 um is off the 0.005 um grid"),
    (0.98, "W = 0.294 um is off the 0.005 um grid"),
    (0.5, "W = 0.15 um is under the 0.3 um minimum finger width"),
    (0, "r = 0 is not a ratio"),
])
def test_width_that_cannot_be_built_fails(tmp_path, ratio, message):
    with pytest.raises(StudyError, match=message):
        wells.header_wells([ratio], tmp_path)
    assert not (tmp_path / "wells.gds").exists()


def test_just_under_minimum_width_fails():
    with pytest.raises(StudyError, match="under the 0.3 um minimum"):
        wells.finger_counts(0.295, 0.005, 0.3)


@pytest.mark.parametrize("request_values, message", [
    ({"w_mh": 0.302, "l_mh": 0.45, "nf_mh": 1}, "W = 0.302 um is off the 0.005 um grid"),
    ({"w_mh": 0.59, "l_mh": 0.45, "nf_mh": 2}, "finger width 0.295 leaves no room for a contact"),
], ids=["off_grid", "under_minimum"])
def test_pcell_refuses_what_the_rule_skips(tmp_path, request_values, message):
    with pytest.raises(StudyError, match=message):
        wells.build([{"cell": "bad", **request_values}], tmp_path, frame.resolve())


def candidate(nf, area, height):
    return {"nf_mh": nf, "buried_area_um2": area, "width_um": height}


def test_smallest_area_in_either_order():
    two, three = candidate(2, 61.32, 8.08), candidate(3, 60.7608, 8.91)
    assert wells.smallest([two, three], 9.12) is three
    assert wells.smallest([three, two], 9.12) is three


def test_band_height_limit_in_either_order():
    low, edge, past = candidate(2, 61.32, 8.08), candidate(3, 60.0, 9.12), candidate(3, 60.0, 9.125)
    assert wells.smallest([low, edge], 9.12) is edge
    assert wells.smallest([edge, low], 9.12) is edge
    assert wells.smallest([low, past], 9.12) is low
    assert wells.smallest([past, low], 9.12) is low


def test_equal_area_goes_to_fewer_fingers():
    one, two = candidate(1, 50.0, 7.25), candidate(2, 50.0, 8.08)
    assert wells.smallest([one, two], 9.12) is one
    assert wells.smallest([two, one], 9.12) is one


def test_nothing_fits_fails():
    with pytest.raises(StudyError, match="no candidate fits the 9.12 um band"):
        wells.smallest([candidate(4, 50.0, 9.74)], 9.12)
    with pytest.raises(StudyError, match="no candidate fits"):
        wells.smallest([], 9.12)


# FAULTS

def test_missing_script_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(wells, "SCRIPT", tmp_path / "none.rb")
    with pytest.raises(StudyError, match="klayout failed"):
        wells.build([{"cell": "r1_nf1", "w_mh": 0.3, "l_mh": 0.45, "nf_mh": 1}], tmp_path, frame.resolve())


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(StudyError, match="klayout could not start"):
        wells.build([{"cell": "r1_nf1", "w_mh": 0.3, "l_mh": 0.45, "nf_mh": 1}], tmp_path, frame.resolve())


def test_mp_well_faults_are_study_errors(tmp_path):
    with pytest.raises(StudyError, match="no such GDS file"):
        wells.slice_mp_well(tmp_path / "none.gds")
    layout = db.Layout()
    layout.create_cell("other")
    layout.write(str(tmp_path / "other.gds"))
    with pytest.raises(StudyError, match="no cell ls_dls_inv_1"):
        wells.slice_mp_well(tmp_path / "other.gds")


FAKE_RUN = """\
layout = RBA::Layout.new
layout.create_cell('r1_nf1')
layout.write($out)
File.write($report, {report!r})
"""


@pytest.mark.parametrize("report, message", [
    ("not json", "garbled slice verdicts"),
    ('[{"cell": "r1_nf1"}]', "garbled slice verdicts"),
    ('[{"cell": "r1_nf1", "fits_slice": "yes", "slice_error": ""}]', "not true or false"),
    ("[]", "no slice verdict for r1_nf1"),
], ids=["not_json", "no_verdict_field", "text_verdict", "empty"])
def test_garbled_slice_verdicts_fail(tmp_path, monkeypatch, report, message):
    script = tmp_path / "fake.rb"
    script.write_text(FAKE_RUN.format(report=report))
    monkeypatch.setattr(wells, "SCRIPT", script)
    with pytest.raises(StudyError, match=message):
        wells.build([{"cell": "r1_nf1", "w_mh": 0.3, "l_mh": 0.45, "nf_mh": 1}], tmp_path, frame.resolve())
