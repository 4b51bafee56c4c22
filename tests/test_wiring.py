import json
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from isoslice import wiring
from isoslice.frame import kit_root
from isoslice.kit import layer_numbers
from isoslice.wiring import WiringError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
SMALL = CASES / "wiring_small.spice"


def edited(tmp_path, old, new):
    path = tmp_path / "edited.spice"
    text = SMALL.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


# NETLIST READER

def test_totals_count_each_end():
    totals = wiring.net_totals(wiring.read(SMALL, "small_cell"))
    assert totals["Y"] == pytest.approx(2.025e-15)
    assert totals["A"] == pytest.approx(1.0e-15)
    assert totals["VDDH"] == pytest.approx(5.0e-16)
    assert totals["va"] == pytest.approx(4e-16)


def test_pair_in_either_order():
    capacitors = wiring.read(SMALL, "small_cell")
    assert wiring.between(capacitors, "Y", "VDDH") == pytest.approx(5e-16)
    assert wiring.between(capacitors, "VDDH", "Y") == pytest.approx(5e-16)


@pytest.mark.parametrize("old, new, message", [
    ("Cw0 A Y 1.0e-15", "Cw0 A Y 1.0f", "cannot read"),
    ("Cw0 A Y 1.0e-15", "Cw0 A Y", "cannot read"),
    ("Cw0 A Y 1.0e-15", "Cw0 A Y -1.0e-15", "negative capacitor"),
    ("Cw0 A Y 1.0e-15", "Cw0 Y Y 1.0e-15", "between Y and itself"),
    ("Rfloat0 net_0_6_56_m3 0 1e15", "R1 A Y 100", "cannot read"),
    (".ends small_cell", "", "no complete .subckt"),
    (".subckt small_cell", ".subckt other_cell", "holds other_cell"),
    ("X1 va Y VDDH va sg13_hv_nmos w=3u l=0.45u", "X1 va Y VDDH sg13_hv_nmos", "cannot read"),
], ids=["unit_suffix", "no_value", "negative", "self", "resistor", "unclosed", "other_cell", "short_device"])
def test_garbled_netlist_fails(tmp_path, old, new, message):
    if message == "between Y and itself":
        with pytest.raises(WiringError, match=message):
            wiring.net_totals(wiring.read(edited(tmp_path, old, new), "small_cell"))
        return
    with pytest.raises(WiringError, match=message):
        wiring.read(edited(tmp_path, old, new), "small_cell")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(WiringError, match="no such netlist"):
        wiring.read(tmp_path / "none.spice", "small_cell")


def test_command_line_missing_net(capsys):
    assert wiring.main(["wiring", str(SMALL), "small_cell", "Y", "Q"]) == 1
    assert "no wiring capacitance on Q" in capsys.readouterr().err


def test_command_line_prints_femtofarads(capsys):
    assert wiring.main(["wiring", str(SMALL), "small_cell", "Y"]) == 0
    assert capsys.readouterr().out == "Y = 2.02 fF\n"


# HAND CALCULATION AGAINST THE EXTRACTION
# Y's Metal2 under the VDDL rail, priced with the Metal3-over-Metal2 coefficients of the kit's
# Magic extraction rules: area overlap, the Metal2 edges under the rail and the rail edges
# over Metal2. It must land within 30% of the coupling in signoff's netlist.

M3_OVER_M2_AREA = 67.225e-18      # F/um2, defaultoverlap allm3 allm2
M2_EDGE_UNDER_M3 = 36.907e-18     # F/um, defaultsideoverlap allm2 allm3
M3_EDGE_OVER_M2 = 49.537e-18      # F/um, defaultsideoverlap allm3 allm2


def magic_coefficients():
    text = (kit_root("ihp-sg13g2") / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech").read_text()
    wanted = {"defaultoverlap allm3 metal3 allm2 metal2": M3_OVER_M2_AREA,
              "defaultsideoverlap allm2 metal2 allm3 metal3": M2_EDGE_UNDER_M3,
              "defaultsideoverlap allm3 metal3 allm2 metal2": M3_EDGE_OVER_M2}
    found = {}
    for line in text.splitlines():
        words = line.split()
        key = " ".join(words[:5])
        if key in wanted:
            found[key] = float(words[5]) * 1e-18
    return wanted, found


def test_coefficients_are_the_kit_ones():
    wanted, found = magic_coefficients()
    assert found == pytest.approx(wanted)


def y_under_vddl(gds, frame):
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("ls_dls_inv_1")
    layers = layer_numbers(kit_root(frame["kit"]) / frame["layer_table"], ["Metal2.drawing", "Metal2.text"])
    metal2 = db.Region(cell.begin_shapes_rec(layout.layer(*layers["Metal2.drawing"]))).merged()
    pins = [text for text in db.Texts(cell.begin_shapes_rec(layout.layer(*layers["Metal2.text"]))).each()
            if text.string == "Y"]
    assert len(pins) == 1
    point = db.Point(pins[0].x, pins[0].y)
    y_net = db.Region([polygon for polygon in metal2.each() if polygon.inside(point)])
    assert y_net.count() == 1
    low, high = frame["rails"]["VDDL"]
    rail = db.Region(db.DBox(0, low, frame["width"], high).to_itype(layout.dbu))
    under = (y_net & rail).merged()
    area = under.area() * layout.dbu ** 2
    inner = rail.sized(-1)
    side = sum(edge.length() for edge in under.edges().inside_part(inner).each()) * layout.dbu
    crossing = sum(edge.length() for edge in rail.edges().inside_part(y_net).each()) * layout.dbu
    return area, side, crossing


def test_y_to_vddl_matches_a_hand_calculation():
    frame = json.loads((ROOT / "build" / "frame.json").read_text())
    gds = ROOT / "build" / "gds" / "ls_dls_inv_1.gds"
    assert gds.is_file(), "run make first"
    run = subprocess.run(["signoff", "extract", "signoff/isoslice.toml", "ls_dls_inv_1"], cwd=ROOT,
                         capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    capacitors = wiring.read(ROOT / "build" / "extracted" / "ls_dls_inv_1.spice", "ls_dls_inv_1")
    vddl = [net for net in wiring.net_totals(capacitors) if net.startswith("net_0_6_56")]
    assert len(vddl) == 1, "the VDDL rail should be one floating net"
    extracted = wiring.between(capacitors, "Y", vddl[0])

    area, side, crossing = y_under_vddl(gds, frame)
    by_hand = area * M3_OVER_M2_AREA + side * M2_EDGE_UNDER_M3 + crossing * M3_EDGE_OVER_M2
    print(f"Y to VDDL: {area:.3f} um2, {side:.2f} um of Metal2 edge, {crossing:.2f} um of rail edge; "
          f"by hand {by_hand * 1e15:.3f} fF, extracted {extracted * 1e15:.3f} fF")
    assert by_hand == pytest.approx(extracted, rel=0.3)
