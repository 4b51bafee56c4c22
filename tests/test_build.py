import json

import klayout.db as db
import pytest

from isoslice import build, frame, kit, lef

KIT_FRAME = json.loads(frame.FRAME_FILE.read_text())
NUMBERS = kit.read_layers(frame.kit_file(KIT_FRAME, "layer_table"))
PINS = {"A": "INPUT SIGNAL", "Y": "OUTPUT SIGNAL", "VSS": "INOUT GROUND"}
STRAY_WIRE = (40.0, 5.0, 40.3, 9.0)


def fake_gds(stray):
    """Stands in for the klayout run: a slice with its pins on the slots and, if asked, Metal2 in the channel."""
    def write(cell_name, frame_file):
        assert json.loads(frame_file.read_text())["channel"] == [17.215, 62.785]
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(cell_name)

        def box(name, *corners):
            cell.shapes(layout.layer(*NUMBERS[name])).insert(db.DBox(*corners))

        def pin(metal, label, x1, y1, x2, y2):
            box(f"{metal}.drawing", x1, y1, x2, y2)
            box(f"{metal}.pin", x1, y1, x2, y2)
            cell.shapes(layout.layer(*NUMBERS[f"{metal}.text"])).insert(db.DText(label, db.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))

        box("prBoundary.drawing", 0, 0, 80.0, 15.12)
        box("Activ.drawing", 10.0, 4.0, 70.0, 11.0)
        pin("Metal3", "VSS", 0, 1.0, 80.0, 3.0)
        pin("Metal2", "A", 65.75, 14.12, 66.25, 15.12)
        pin("Metal2", "Y", 67.75, 0, 68.25, 1.0)
        if stray:
            box("Metal2.drawing", *STRAY_WIRE)
        out = build.BUILD / "gds" / f"{cell_name}.gds"
        out.parent.mkdir(parents=True, exist_ok=True)
        layout.write(str(out))
        return out
    return write


@pytest.fixture
def sandbox(monkeypatch, tmp_path):
    monkeypatch.setattr(build, "BUILD", tmp_path / "build")
    monkeypatch.setattr(build, "slices", lambda: {"ls_test": {"pins": PINS}})
    calls = []
    real = lef.write_lef

    def recorded(*arguments, **options):
        calls.append(arguments)
        return real(*arguments, **options)

    monkeypatch.setattr(lef, "write_lef", recorded)
    return tmp_path / "build", calls


def test_clean_slice_builds_lef_with_open_channel(monkeypatch, sandbox, capsys):
    folder, calls = sandbox
    monkeypatch.setattr(build, "gds", fake_gds(stray=False))
    assert build.main(["build", "ls_test"]) == 0
    assert len(calls) == 1 and calls[0][2] == [17.215, 62.785]
    text = (folder / "lef" / "ls_test.lef").read_text()
    obs = text[text.index("  OBS"):]
    layer = None
    for line in obs.splitlines():
        words = line.split()
        if words[:1] == ["LAYER"]:
            layer = words[1]
        elif words[:1] == ["RECT"] and layer == "Metal2":
            x1, x2 = float(words[1]), float(words[3])
            assert x2 <= 17.215 or x1 >= 62.785, line
    assert capsys.readouterr().err == ""


def test_metal2_in_channel_stops_build_before_lef(monkeypatch, sandbox, capsys):
    folder, calls = sandbox
    stale = folder / "lef" / "ls_test.lef"
    stale.parent.mkdir(parents=True)
    stale.write_text("old abstract\n")
    monkeypatch.setattr(build, "gds", fake_gds(stray=True))
    assert build.main(["build", "ls_test"]) == 1
    error = capsys.readouterr().err
    assert "build: ls_test: Metal2 in the feed-through channel x 17.215 to 62.785 um" in error
    assert "Metal2.drawing box (40.000, 5.000) to (40.300, 9.000) um" in error
    assert calls == []
    assert not stale.exists()
    assert (folder / "gds" / "ls_test.gds").is_file()


def test_unknown_slice_fails(sandbox, capsys):
    assert build.main(["build", "ls_absent"]) == 1
    assert "ls_absent is not in tech/slices.json" in capsys.readouterr().err


def test_build_without_kit_fails(monkeypatch, sandbox):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(build, "gds", fake_gds(stray=False))
    assert build.main(["build", "ls_test"]) == 1
