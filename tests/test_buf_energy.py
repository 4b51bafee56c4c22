import os
import re
import struct
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "ls_dls_buf_1" / "buf_energy.sp"
SIGNOFF = ROOT / "signoff" / "isoslice.toml"
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.MULTILINE)
VDDH = 3.3

TIME = [0.0, 1e-3, 3e-3, 7e-3, 20e-3]
CURRENTS = {  # A into each source's positive end, as ngspice writes them
    "i(vsup_rise)": [-2e-12, -40e-12, -9e-12, -3e-12, -2e-12],
    "i(vsup_fall)": [-5e-12, -30e-12, -12e-12, -6e-12, -5e-12],
    "i(vsup_high)": [-2e-12, -2e-12, -2e-12, -2e-12, -2e-12],
    "i(vsup_low)": [-5e-12, -5e-12, -5e-12, -5e-12, -5e-12],
}


def config():
    with SIGNOFF.open("rb") as handle:
        return tomllib.load(handle)


def post_command():
    benches = [entry for entry in config()["bench"] if entry["name"] == "buf_energy"]
    assert len(benches) == 1, "signoff/isoslice.toml has no single buf_energy bench"
    assert benches[0]["deck"] == DECK.relative_to(ROOT).as_posix()
    return benches[0]["post"]


def agreement_limit():
    rows = [row for row in config()["spec"] if row["figure"] == "buf_energy.energy_disagreement_pct"]
    assert len(rows) == 1 and "min" not in rows[0], rows
    return rows[0]["max"]


def trapezoid(time, values):
    return sum((t1 - t0) * (v0 + v1) / 2 for t0, t1, v0, v1 in zip(time, time[1:], values, values[1:]))


def expected_fj(edge):
    held = "i(vsup_high)" if edge == "rise" else "i(vsup_low)"
    return 1e15 * VDDH * (trapezoid(TIME, CURRENTS[held]) - trapezoid(TIME, CURRENTS[f"i(vsup_{edge})"]))


# RAW FILES

def header(names, points, marker):
    lines = ["Title: * energy probe", "Date: Thu Jan  1 00:00:00 1970", "Plotname: Transient Analysis",
             "Flags: real", f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'current'}" for index, name in enumerate(names)]
    return "\n".join(lines + [marker]) + "\n"


def ascii_raw(columns):
    names = list(columns)
    points = len(columns[names[0]])
    lines = []
    for point in range(points):
        lines.append(f" {point}\t{columns[names[0]][point]!r}")
        lines += [f"\t{columns[name][point]!r}" for name in names[1:]]
    return header(names, points, "Values:") + "\n".join(lines) + "\n"


def binary_raw(columns):
    names = list(columns)
    points = len(columns[names[0]])
    values = [columns[name][point] for point in range(points) for name in names]
    return header(names, points, "Binary:").encode() + struct.pack(f"<{len(values)}d", *values)


def columns(**changes):
    return {"time": list(TIME), **{name: list(values) for name, values in CURRENTS.items()}, **changes}


def write_run(folder, raw, rise_fj=None, fall_fj=None):
    folder.mkdir(exist_ok=True)
    if isinstance(raw, bytes):
        (folder / "buf_energy.raw").write_bytes(raw)
    elif raw is not None:
        (folder / "buf_energy.raw").write_text(raw)
    rise = expected_fj("rise") if rise_fj is None else rise_fj
    fall = expected_fj("fall") if fall_fj is None else fall_fj
    (folder / "run.log").write_text(f"No. of Data Rows : {len(TIME)}\nenergy_rise_fj = {rise!r}\n"
                                    f"energy_fall_fj = {fall!r}\nenergy_window_s = 0.02\n")
    return folder


def post(folder, supply=str(VDDH)):
    """The configured post command, run as signoff runs it: from the project root, under bash -e."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment |= {"SIGNOFF_DIR": str(folder)}
    if supply is not None:
        environment["SIGNOFF_VDD"] = supply
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", post_command()], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=120)
    return done.returncode, {name: float(value) for name, value in FIGURE.findall(done.stdout)}, done.stderr


# AGREEMENT

@pytest.mark.parametrize("form", [ascii_raw, binary_raw], ids=["ascii", "binary"])
def test_agreeing_figures(tmp_path, form):
    code, figures, errors = post(write_run(tmp_path / "run", form(columns())))
    assert code == 0, errors
    assert figures["energy_rise_own_fj"] == pytest.approx(expected_fj("rise"), rel=1e-12)
    assert figures["energy_fall_own_fj"] == pytest.approx(expected_fj("fall"), rel=1e-12)
    assert figures["energy_disagreement_pct"] < 1e-4
    assert figures["energy_disagreement_pct"] <= agreement_limit()


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("apart, met", [(0.99, True), (1.01, False)])
def test_one_percent_apart(tmp_path, edge, apart, met):
    deck = {edge: expected_fj(edge) / (1 - apart / 100)}
    folder = write_run(tmp_path / "run", ascii_raw(columns()), deck.get("rise"), deck.get("fall"))
    code, figures, errors = post(folder)
    assert code == 0, errors
    assert figures[f"energy_{edge}_disagreement_pct"] == pytest.approx(apart, rel=1e-4)
    assert figures["energy_disagreement_pct"] == pytest.approx(apart, rel=1e-4)
    assert (figures["energy_disagreement_pct"] <= agreement_limit()) == met


@pytest.mark.parametrize("rise_apart, fall_apart", [(0.5, 1.2), (1.2, 0.5)])
def test_worst_edge_is_printed(tmp_path, rise_apart, fall_apart):
    folder = write_run(tmp_path / "run", ascii_raw(columns()), expected_fj("rise") / (1 - rise_apart / 100),
                       expected_fj("fall") / (1 - fall_apart / 100))
    code, figures, errors = post(folder)
    assert code == 0, errors
    assert figures["energy_disagreement_pct"] == pytest.approx(max(rise_apart, fall_apart), rel=1e-4)


def test_leakage_of_the_held_twin_is_taken_off(tmp_path):
    leaky = columns(**{"i(vsup_high)": [value - 1e-12 for value in CURRENTS["i(vsup_high)"]]})
    code, figures, errors = post(write_run(tmp_path / "run", ascii_raw(leaky)))
    assert code == 0, errors
    assert figures["energy_rise_own_fj"] == pytest.approx(expected_fj("rise") - 1e15 * VDDH * 1e-12 * TIME[-1])
    assert figures["energy_disagreement_pct"] > agreement_limit()


# INPUTS THAT MUST FAIL

def garbled_values():
    return ascii_raw(columns()).replace(repr(CURRENTS["i(vsup_fall)"][2]), "1.0e-11x", 1)


def cut_binary():
    return binary_raw(columns())[:-8]


def backwards():
    return ascii_raw(columns(time=[0.0, 1e-3, 0.5e-3, 7e-3, 20e-3]))


def two_plots():
    return ascii_raw(columns()) * 2


def without_held_low():
    found = columns()
    del found["i(vsup_low)"]
    return ascii_raw(found)


@pytest.mark.parametrize("raw, says", [
    (None, "no raw file"),
    ("", "holds no plot"),
    ("garbage from a crashed run\n", "unknown header line"),
    (garbled_values(), "is no number"),
    (cut_binary(), "binary block holds"),
    (backwards(), "time runs backwards"),
    (two_plots(), "2 plots"),
    (without_held_low(), "no vector i(vsup_low)"),
], ids=["missing", "empty", "text", "garbled_value", "cut_binary", "backwards", "two_plots", "missing_vector"])
def test_bad_raw_file_fails(tmp_path, raw, says):
    code, figures, errors = post(write_run(tmp_path / "run", raw() if callable(raw) else raw))
    assert code != 0
    assert says in errors
    assert "energy_disagreement_pct" not in figures


def test_missing_log_fails(tmp_path):
    folder = write_run(tmp_path / "run", ascii_raw(columns()))
    (folder / "run.log").unlink()
    code, figures, errors = post(folder)
    assert code != 0 and "run.log" in errors
    assert figures == {}


@pytest.mark.parametrize("log", ["energy_rise_fj = 1.0\n", "energy_rise_fj = 1.0\nenergy_fall_fj = nan\n",
                                 "energy_rise_fj = 1.0\nenergy_fall_fj = 2.0\nenergy_fall_fj = 2.0\n"],
                         ids=["no_fall", "fall_not_a_number", "fall_twice"])
def test_log_without_a_sound_figure_fails(tmp_path, log):
    folder = write_run(tmp_path / "run", ascii_raw(columns()))
    (folder / "run.log").write_text(log)
    code, figures, _ = post(folder)
    assert code != 0
    assert figures == {}


@pytest.mark.parametrize("supply", [None, "", "three", "0", "nan"])
def test_supply_that_is_no_voltage_fails(tmp_path, supply):
    code, figures, _ = post(write_run(tmp_path / "run", ascii_raw(columns())), supply)
    assert code != 0
    assert figures == {}


# THE DECK'S OWN LINES IN NGSPICE
# The committed deck's energy block, run on four RC loads in place of the buffers, must write a raw
# file whose integral agrees with its own measure.

def energy_block():
    text = DECK.read_text()
    block = text[text.index("* ENERGY"):text.index(".endc")]
    assert "write buf_energy.raw" in block and "energy_rise_fj" in block and "energy_fall_fj" in block
    return block


def test_deck_lines_agree_in_ngspice(tmp_path):
    deck = f"""* energy block on RC loads
.option gmin=1e-18 method=gear
.csparam supply={VDDH}
Vsup_rise vddh_rise 0 {VDDH}
Rrise vddh_rise Yr 1meg
Crise Yr 0 1n
Vsup_high vddh_high 0 {VDDH}
Rhigh vddh_high 0 100g
Vsup_fall vddh_fall 0 {VDDH}
Rfall vddh_fall Yf 2meg
Cfall Yf 0 2n
Vsup_low vddh_low 0 {VDDH}
Rlow vddh_low 0 50g
.ic v(Yr)=0 v(Yf)=0
.control
optran 1 1 1 0 0 0
set point_limit = 40000
stop after $point_limit
tran 5u 20m 0 5u
if length(time) ge $point_limit
  echo "Error: the transient stopped at the $point_limit point limit"
end
set window = 20m
{energy_block()}.endc
.end
"""
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "run.sp").write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    log = done.stdout + done.stderr
    assert done.returncode == 0 and "rror" not in log, log[-2000:]
    (folder / "run.log").write_text(log)

    code, figures, errors = post(folder)
    assert code == 0, errors
    # 1 nF through 1 Mohm settles in 20 ms, so the rise draws about C V^2 and the held twin 100 Gohm's share
    assert figures["energy_rise_own_fj"] == pytest.approx(1e15 * (1e-9 * VDDH ** 2 - VDDH ** 2 / 100e9 * 20e-3),
                                                          rel=1e-3)
    assert figures["energy_disagreement_pct"] < 0.01


def flat_raw():
    """Every buffer draws its held twin's current, so no edge took any energy."""
    return ascii_raw(columns(**{"i(vsup_rise)": CURRENTS["i(vsup_high)"], "i(vsup_fall)": CURRENTS["i(vsup_low)"]}))


@pytest.mark.parametrize("rise_fj, fall_fj", [(0.0, 0.0), (-1.0, 2.0), (2.0, -1.0)],
                         ids=["both_zero", "rise_negative", "fall_negative"])
def test_edge_that_draws_nothing_fails(tmp_path, rise_fj, fall_fj):
    code, figures, errors = post(write_run(tmp_path / "run", flat_raw(), rise_fj, fall_fj))
    assert code != 0
    assert "no positive number" in errors
    assert "energy_disagreement_pct" not in figures
