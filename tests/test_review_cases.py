import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "review"))

import run_cases  # noqa: E402
from run_cases import ReviewError, check_start, cell_netlist, parse_output  # noqa: E402

WANTED = ("va_start", "y_1us", "t50", "y_end", "t90")

GOOD = """Note: No compatibility mode selected!
Circuit: * DLS stage rise delay with and without the isolated PWell junctions

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vddh                                       3.3
a                                          1.2
y                                  4.24626e-10
x1.va                                  1.70594

 Reference value :  9.75004e-01
No. of Data Rows : 2043

  Measurements for Transient Analysis

va_start            =  1.705936e+00
y_1us               =  1.299044e+00
t50                 =  4.603207e-02 targ=  4.603207e-02 trig=  1.050000e-09
t90                 =  3.590434e-01 targ=  3.590434e-01 trig=  1.050000e-09
y_end               =  3.298142e+00

Total elapsed time (seconds) = 0.277 
Stack = 0 bytes.
Nominal temperature = 27
Operating temperature = 27
Transient timepoints = 2043
Accepted timepoints = 2043
Rejected timepoints = 0
"""

FAILED_T90 = GOOD.replace(
    "t90                 =  3.590434e-01 targ=  3.590434e-01 trig=  1.050000e-09\n",
    "Error: measure  t90  trig(TARG) : out of interval\n"
    " .meas tran t90 trig v(a) val= 6.0e-01 fall=1 targ v(y) val= 2.97e+00 rise=1 failed!\n")


# OUTPUT PARSER

def test_good_output():
    values = parse_output(GOOD, WANTED)
    assert values["t50"] == pytest.approx(4.603207e-02)
    assert values["t90"] == pytest.approx(3.590434e-01)
    assert values["va_start"] == pytest.approx(1.705936)
    assert values["y_1us"] == pytest.approx(1.299044)
    assert values["y_end"] == pytest.approx(3.298142)
    assert values["timepoints"] == 2043
    assert values["temperature"] == 27


def test_only_wanted_measures_are_required():
    text = GOOD.replace("t90                 =  3.590434e-01 targ=  3.590434e-01 trig=  1.050000e-09\n", "")
    assert "t90" not in parse_output(text, WANTED[:4])
    with pytest.raises(ReviewError, match="missing measure.*t90"):
        parse_output(text, WANTED)


def test_failed_measure_refused():
    with pytest.raises(ReviewError, match="ngspice error"):
        parse_output(FAILED_T90, WANTED)


@pytest.mark.parametrize("text", ["", "   \n\n"])
def test_empty_output_refused(text):
    with pytest.raises(ReviewError, match="empty"):
        parse_output(text, WANTED)


@pytest.mark.parametrize("text", [
    GOOD[:GOOD.index("va_start            =")],
    "\x00\x17 ngspice segmentation fault\n",
    GOOD.replace("=  4.603207e-02 targ", "4.603207e-02 targ"),
])
def test_garbled_output_refused(text):
    with pytest.raises(ReviewError, match="missing measure"):
        parse_output(text, WANTED)


@pytest.mark.parametrize("value", ["nan", "inf", "failed", "1.2.3", "4.6e-02x"])
def test_measure_without_number_refused(value):
    text = GOOD.replace("t50                 =  4.603207e-02", f"t50                 =  {value}")
    with pytest.raises(ReviewError, match="t50"):
        parse_output(text, WANTED)


def test_repeated_measure_refused():
    text = GOOD.replace("y_end               =", "t50                 =  1.0e-03\ny_end               =")
    with pytest.raises(ReviewError, match="twice"):
        parse_output(text, WANTED)


@pytest.mark.parametrize("line", [
    'Error opening osdi lib "psp103.osdi": No such file or directory!',
    "ERROR, library file cornerMOShv.lib not found",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9, timestep = 1.25e-25",
    "run simulation(s) aborted",
])
def test_error_line_refused(line):
    with pytest.raises(ReviewError, match="ngspice error"):
        parse_output(line + "\n" + GOOD, WANTED)


@pytest.mark.parametrize("old, new", [
    ("Accepted timepoints = 2043\n", ""),
    ("Operating temperature = 27\n", ""),
    ("Operating temperature = 27\n", "Operating temperature = 27\nOperating temperature = 125\n"),
    ("Accepted timepoints = 2043", "Accepted timepoints = many"),
])
def test_missing_statistics_refused(old, new):
    with pytest.raises(ReviewError, match="timepoints|temperature"):
        parse_output(GOOD.replace(old, new), WANTED)


# STARTING STATE

@pytest.mark.parametrize("va_start", [1e-6, 1.7, 3.3 - 1e-6])
def test_start_between_rails(va_start):
    check_start(va_start, 3.3)


@pytest.mark.parametrize("va_start", [0.0, -1e-6, -2.1, 3.3, 3.3 + 1e-6])
def test_start_outside_rails_refused(va_start):
    with pytest.raises(ReviewError, match="outside"):
        check_start(va_start, 3.3)


# CELL CONVERSION

def test_cell_lines_become_subcircuit_calls():
    text = "* note\n.SUBCKT inv A Y VDD VSS\nMP Y A VDD VDD sg13_hv_pmos w=1u l=0.4u\n.ENDS\n"
    lines = cell_netlist(text).splitlines()
    assert lines == ["* note", ".SUBCKT inv A Y VDD VSS", "XMP Y A VDD VDD sg13_hv_pmos w=1u l=0.4u", ".ENDS"]


def test_committed_cell_converts():
    text = cell_netlist((ROOT / "cells" / "ls_dls_inv_1.cdl").read_text())
    calls = [line.split()[0] for line in text.splitlines() if line.startswith("X")]
    assert calls == ["XMH", "XMP", "XMN"]


@pytest.mark.parametrize("text, message", [
    (".SUBCKT inv A Y\nR1 A Y 1k\n.ENDS\n", "cannot convert"),
    ("MP Y A VDD VDD sg13_hv_pmos w=1u l=0.4u\n", "cannot convert"),
    (".SUBCKT inv A Y\nMP Y A VDD\n.ENDS\n", "cannot convert"),
    (".SUBCKT inv A Y\nMP Y A VDD VDD sg13_hv_pmos w=1u\n", "no closed"),
    ("", "no closed"),
])
def test_bad_cell_refused(text, message):
    with pytest.raises(ReviewError, match=message):
        cell_netlist(text)


# BENCH AND RUN TABLE

def test_bench_measures_every_wanted_name():
    bench = run_cases.BENCH.read_text()
    measured = set(re.findall(r"(?im)^\.meas\s+tran\s+(\w+)", bench))
    for run in run_cases.cases():
        assert set(run.measures) <= measured, run.name


def test_run_names_unique():
    names = [run.name for run in run_cases.cases()]
    assert len(names) == len(set(names))


def test_unknown_run_refused(capsys):
    assert run_cases.main(["run_cases", "c9_nokit_027_bare"]) == 2
    assert "unknown run" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1])
def test_ratio_pairs_well_with_bare(order):
    base = {"case": 3, "corner": "tt", "status": "ok", "t90_s": ""}
    rows = [dict(base, temp_c=27, well="none", t50_s="0.6"),
            dict(base, temp_c=27, well="isolbox", t50_s="0.06"),
            dict(base, temp_c=125, well="isolbox", t50_s="2e-4"),
            dict(base, temp_c=125, well="none", t50_s="2e-3")][::order]
    assert run_cases.ratios(rows) == ["case 3 tt  27 C t50 isolbox/none = 0.1",
                                      "case 3 tt 125 C t50 isolbox/none = 0.1"]


def test_ratio_skips_failed_run():
    base = {"case": 3, "corner": "tt", "temp_c": 27, "t90_s": ""}
    rows = [dict(base, well="none", t50_s="", status="fail: ngspice exit code 1"),
            dict(base, well="isolbox", t50_s="0.06", status="ok")]
    assert run_cases.ratios(rows) == []


def test_spiceinit_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ReviewError, match="PDK_ROOT"):
        run_cases.spiceinit()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ReviewError, match="not installed"):
        run_cases.spiceinit()
