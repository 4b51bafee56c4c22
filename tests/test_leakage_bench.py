import re
import subprocess
from pathlib import Path

import pytest

from isoslice.frame import kit_root

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ls_dls_inv_1" / "leakage.sp"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
WELL_FIGURES = ["leak_a_low_well_pa", "leak_a_high_well_pa"]
BARE_FIGURES = ["leak_a_low_pa", "leak_a_high_pa"]
VDDH = 3.3
LOAD = 1e12  # ohm, VDDH to VSS inside the stand-in, so each stage leaks VDDH/LOAD

# STAND-IN CELL
# No MOS, so no model is needed. VA is driven through 1 kohm to the level of the input state,
# Y follows VA with A low, and a tie on xdut.va pulls Y down with it unless the stand-in
# ignores VA as a layout fault that loses the net's name would.
STAND_IN = """.subckt ls_dls_inv_1 A Y VDDH VSS
Bdrive drive VSS v = v(A) < 0.5 ? {va_low} : {va_high}
Rdrive drive va 1k
By Y VSS v = v(A) < 0.5 ? {follow} * v(va) + (1 - {follow}) * {va_low} : {y_high}
Rload VDDH VSS {load}
.ends
"""


def simulate(tmp_path, va_low=VDDH, va_high=1.7, y_high=0.0, follow=1):
    """The committed deck around the stand-in, as signoff sets it up: models, parameters, cells."""
    diodes = kit_root("ihp-sg13g2") / "libs.tech" / "ngspice" / "models" / "cornerDIO.lib"
    assert diodes.is_file(), f"{diodes} is missing"
    body = DECK.read_text().split("\n", 1)[1]
    cell = STAND_IN.format(va_low=va_low, va_high=va_high, y_high=y_high, follow=follow, load=f"{LOAD:g}")
    text = "\n".join([DECK.read_text().split("\n", 1)[0], f".lib {diodes} dio_tt", ".temp 27",
                      f".param vdd={VDDH} vddl=1.2", cell, body])
    (tmp_path / "run.sp").write_text(text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log
    return {name: float(value) for name, value in FIGURE.findall(log)}, log


def test_every_figure_in_a_sound_state(tmp_path):
    figures, log = simulate(tmp_path)
    assert sorted(figures) == sorted(BARE_FIGURES + WELL_FIGURES), log
    for name in BARE_FIGURES:
        assert figures[name] == pytest.approx(VDDH / LOAD * 1e12, rel=1e-3)
    for name in WELL_FIGURES:
        assert figures[name] > figures[name.replace("_well", "")]
    assert "false_state" not in log and "junctions_unreached" not in log


# FALSE STATES

@pytest.mark.parametrize("va_high, printed", [(-0.06, False), (-0.04, True),
                                              (VDDH + 0.06, False), (VDDH + 0.04, True)])
def test_va_past_a_rail_with_a_high(tmp_path, va_high, printed):
    figures, log = simulate(tmp_path, va_high=va_high)
    for name in ["leak_a_high_pa", "leak_a_high_well_pa"]:
        assert (name in figures) == printed, log
    assert "leak_a_low_pa" in figures and "leak_a_low_well_pa" in figures


@pytest.mark.parametrize("va_low, printed", [(VDDH / 2 - 0.01, False), (VDDH / 2 + 0.01, True),
                                             (VDDH + 0.06, False), (VDDH + 0.04, True)])
def test_y_past_its_limits_with_a_low(tmp_path, va_low, printed):
    figures, log = simulate(tmp_path, va_low=va_low)
    for name in ["leak_a_low_pa", "leak_a_low_well_pa"]:
        assert (name in figures) == printed, log


@pytest.mark.parametrize("y_high, printed", [(VDDH / 2 + 0.01, False), (VDDH / 2 - 0.01, True),
                                             (-0.06, False), (-0.04, True)])
def test_y_past_its_limits_with_a_high(tmp_path, y_high, printed):
    figures, log = simulate(tmp_path, y_high=y_high)
    for name in ["leak_a_high_pa", "leak_a_high_well_pa"]:
        assert (name in figures) == printed, log


# JUNCTION REACH

def test_unreached_va_drops_only_the_figures_with_junctions(tmp_path):
    figures, log = simulate(tmp_path, follow=0)
    assert sorted(figures) == sorted(BARE_FIGURES), log
    assert "junctions_unreached" in log


def test_missing_cell_prints_nothing(tmp_path):
    body = DECK.read_text()
    (tmp_path / "run.sp").write_text(body.replace(".option gmin=1e-18", ".option gmin=1e-18\n.param vdd=3.3 vddl=1.2"))
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert FIGURE.findall(done.stdout + done.stderr) == []
