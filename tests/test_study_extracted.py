import pytest

from isoslice.study import extracted
from isoslice.study.dc import Point, deck
from isoslice.study.pick import Variant

WELL = {"length_um": 8.84, "width_um": 8.91, "island_area_um2": 33.58, "island_perimeter_um": 23.18,
        "buried_area_um2": 60.76, "buried_perimeter_um": 31.18}
MP_WELL = {"length_um": 4.92, "width_um": 4.28, "area_um2": 21.0576, "perimeter_um": 18.4}


def test_points_cover_every_corner_with_and_without_junctions():
    found = extracted.points(Variant("va", "vddh", 20.0, 10.0), "/x/ls_dls_inv_1.spice")
    assert len(found) == 10
    assert {point.junctions for point in found} == {True, False}
    assert all(point.extracted == "/x/ls_dls_inv_1.spice" and point.name.endswith("_extracted") for point in found)


def test_extracted_deck_reaches_the_inner_va():
    text = deck(Point("tt", "va", "vddh", 10.0, 20, True, (27,), "/x/ls_dls_inv_1.spice"), WELL, MP_WELL)
    assert ".include /x/ls_dls_inv_1.spice" in text
    assert "XS a y vh 0 ls_dls_inv_1" in text
    assert "XJ_iso xs.va vh 0 isolbox" in text
    assert ".nodeset v(xs.va)=1.5" in text
    assert "dls_stage" not in text


def test_missing_signoff_fails(monkeypatch):
    monkeypatch.setenv("PATH", "/nonexistent")
    with pytest.raises(extracted.ExtractError, match="not on PATH"):
        extracted.extract()
