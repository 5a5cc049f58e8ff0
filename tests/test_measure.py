# Measurement code tests

import math
import os
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import measure  # noqa: E402
from measure import MeasureError  # noqa: E402


def run_measure(*args, folder=CASES):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "tools/measure.py", *args], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        figures[name] = float(value)
    return figures


def two_pole(freq, gain, pole1, pole2):
    return gain / ((1 + 1j * freq / pole1) * (1 + 1j * freq / pole2))


def two_pole_margin(gain, pole1, pole2):
    # solve (1 + u/p1^2)(1 + u/p2^2) = gain^2 for u = f^2
    a = 1 / (pole1 * pole2) ** 2
    b = 1 / pole1 ** 2 + 1 / pole2 ** 2
    c = 1 - gain ** 2
    f_unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(f_unity / pole1) + math.atan(f_unity / pole2))
    return margin, f_unity


# box-method TC

def test_box_tc_parabola():
    temps = np.linspace(-40, 85, 126)
    volts = 1.2 - 4e-7 * (temps - 50) ** 2
    expected = (1.2 - (1.2 - 4e-7 * 90 ** 2)) / ((1.2 - 4e-7 * 23 ** 2) * 125) * 1e6
    assert measure.box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-9)
    assert measure.box_tc_ppm(temps[::-1], volts[::-1]) == pytest.approx(expected, rel=1e-9)


def test_box_tc_interpolates_nominal():
    temps = np.arange(-40, 86, 5.0)
    volts = 1.0 + 1e-4 * temps
    nominal = 1.0 + 1e-4 * 27
    expected = 1e-4 * 125 / (nominal * 125) * 1e6
    assert measure.box_tc_ppm(temps, volts) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("temps", [
    np.linspace(-40, 85, 25),
    np.linspace(-40, 80, 26),
    np.linspace(-35, 85, 26),
    np.concatenate((np.linspace(-40, 85, 13), np.linspace(-40, 85, 13))),
], ids=["25 points", "stops at 80 C", "starts at -35 C", "repeated sweep"])
def test_box_tc_refuses_sweep(temps):
    with pytest.raises(MeasureError):
        measure.box_tc_ppm(temps, np.ones_like(temps))


def test_temperature_label():
    assert [measure.temperature_label(t) for t in (-40, -0.4, 27.2, 85)] == ["m40", "0", "27", "85"]


# phase margin

def test_phase_margin_two_pole():
    freq = np.logspace(-1, 7, 161)
    margin, f_unity = measure.phase_margin(freq, two_pole(freq, 1000, 10, 1e4))
    expected_margin, expected_unity = two_pole_margin(1000, 10, 1e4)
    assert margin == pytest.approx(expected_margin, abs=0.5)
    assert f_unity == pytest.approx(expected_unity, rel=0.01)


def test_phase_margin_unwraps_past_180():
    freq = np.logspace(0, 6, 121)
    t = 20 / (1 + 1j * freq / 1e3) ** 3
    x = math.sqrt(20 ** (2 / 3) - 1)
    expected = 180 - 3 * math.degrees(math.atan(x))
    assert expected < 0
    assert measure.phase_margin(freq, t)[0] == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("gain, sign, stop", [
    (0.5, 1, 1e7), (1000, 1, 100), (1000, -1, 1e7),
], ids=["starts below 1", "no unity crossing", "positive feedback"])
def test_phase_margin_refuses(gain, sign, stop):
    freq = np.logspace(-1, math.log10(stop), 100)
    with pytest.raises(MeasureError):
        measure.phase_margin(freq, sign * two_pole(freq, gain, 10, 1e4))


# load-step settling

def load_step_signal(amplitudes, tau, first_edge=10e-6, period=2e-6):
    time = np.arange(round((first_edge + len(amplitudes) * period) / 1e-9)) * 1e-9
    v = np.where(time < first_edge - 0.3e-6, 1.01, 1.0)
    for k, amplitude in enumerate(amplitudes):
        edge = first_edge + k * period
        segment = (time > edge) & (time <= edge + period)
        v[segment] = 1.0 - amplitude * np.exp(-(time[segment] - edge) / tau)
    return time, v


@pytest.mark.parametrize("amplitudes", [[10e-3, 4e-3, 2e-3, 1e-3, 1e-3],
                                        [1e-3, 1e-3, 2e-3, 4e-3, 10e-3]],
                         ids=["worst first", "worst last"])
def test_settle_exponential(amplitudes):
    tau, delay = 0.5e-6, 1.5e-6
    time, v = load_step_signal(amplitudes, tau)
    edges = 10e-6 + 2e-6 * np.arange(len(amplitudes))
    final = measure.final_value(time, v, 10e-6)
    assert final == pytest.approx(1.0, abs=1e-9)
    error = measure.settle_error(time, v, edges, delay, final)
    assert error == pytest.approx(10e-3 * math.exp(-delay / tau), rel=0.01)
    errors = measure.edge_errors(time, v, edges, delay, final)
    assert np.all(errors < 0)


def test_final_value_is_time_weighted():
    time = np.concatenate((np.linspace(0, 9.9e-6, 11), np.linspace(9.9e-6, 10e-6, 101)[1:]))
    v = 1.0 + 1e3 * time
    assert measure.final_value(time, v, 10e-6) == pytest.approx(1.0 + 1e3 * 9.9e-6, rel=1e-12)


def test_settle_refuses():
    time, v = load_step_signal([1e-3] * 3, 0.5e-6)
    with pytest.raises(MeasureError, match="before the last edge"):
        measure.settle_error(time, v, 10e-6 + 2e-6 * np.arange(4), 1.5e-6, 1.0)
    sparse = np.array([0, 9.7e-6, 9.9e-6, 10.1e-6, 20e-6])
    with pytest.raises(MeasureError, match="samples"):
        measure.final_value(sparse, np.ones_like(sparse), 10e-6)


# supply rejection

def test_psrr_dc_and_100k():
    freq = np.logspace(-1, 7, 161)
    diff = 1e-3 * (1 + 1j * freq / 1e4)
    assert measure.psrr_dc_db(freq, diff) == pytest.approx(60.0, abs=1e-6)
    expected = -20 * math.log10(1e-3 * math.sqrt(1 + 10 ** 2))
    assert measure.psrr_at_db(freq, diff, 1e5) == pytest.approx(expected, abs=0.01)

    # take the lowest frequency, not its neighbour
    diff = 1e-3 * (1 + 1j * freq / 1.0)
    expected = -20 * math.log10(1e-3 * math.sqrt(1 + 0.1 ** 2))
    assert measure.psrr_dc_db(freq, diff) == pytest.approx(expected, abs=1e-6)


def test_psrr_refuses():
    freq = np.logspace(1, 4, 31)
    diff = np.full(len(freq), 1e-3 + 0j)
    with pytest.raises(MeasureError, match="lowest frequency"):
        measure.psrr_dc_db(freq, diff)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.psrr_at_db(freq, diff, 1e5)


# command line on hand-written cases

def test_cli_tc():
    figures = figures_of(run_measure("tc", "--file", "tempco_parabola.dat"))
    nominal = 1 - 1e-6 * (25 - 30) ** 2 + 0.4 * 1e-6 * (5 ** 2)
    assert figures["tc_ppm"] == pytest.approx((1.0 - 0.9951) / (nominal * 125) * 1e6, rel=1e-6)
    assert figures["vref_min_v"] == pytest.approx(0.9951, abs=1e-9)
    assert figures["vref_max_v"] == pytest.approx(1.0, abs=1e-9)
    assert figures["vref_m40c_v"] == pytest.approx(0.9951, abs=1e-9)
    assert figures["vref_85c_v"] == pytest.approx(1 - 1e-6 * 55 ** 2, abs=1e-9)
    assert figures["vref_27c_v"] == pytest.approx(nominal, abs=1e-9)
    assert len([name for name in figures if name.startswith("vref_") and name.endswith("c_v")]) == 27


@pytest.mark.parametrize("files", [["loop_a.dat", "loop_b.dat"], ["loop_b.dat", "loop_a.dat"]],
                         ids=["worst first", "worst last"])
def test_cli_pm_worst(files):
    arguments = ["pm", "--name", "pm_core_deg"]
    for name in files:
        arguments += ["--file", name]
    figures = figures_of(run_measure(*arguments))
    assert figures == {"pm_core_deg": pytest.approx(two_pole_margin(1000, 10, 1e4)[0], abs=0.5)}


SETTLE = ["--edges-from", "10e-6", "--period", "2e-6", "--delay", "1.5e-6", "--count", "3"]


@pytest.mark.parametrize("files", [["load_a.dat", "load_b.dat"], ["load_b.dat", "load_a.dat"]],
                         ids=["worst first", "worst last"])
def test_cli_settle_worst(files):
    arguments = ["settle", "--name", "err_mv", *SETTLE]
    for name in files:
        arguments += ["--file", name]
    assert figures_of(run_measure(*arguments)) == {"err_mv": pytest.approx(0.8, abs=1e-6)}


def test_cli_settle_negative_error_last():
    figures = figures_of(run_measure("settle", "--file", "load_b.dat", *SETTLE))
    assert figures == {"err_mv": pytest.approx(0.6, abs=1e-6)}


@pytest.mark.parametrize("files", [["psrr_a.dat", "psrr_b.dat"], ["psrr_b.dat", "psrr_a.dat"]],
                         ids=["a first", "b first"])
def test_cli_psrr_worst(files):
    arguments = ["psrr"]
    for name in files:
        arguments += ["--file", name]
    figures = figures_of(run_measure(*arguments))

    # psrr_a is 1e-3 (1 + jf/10k), psrr_b 2e-3 (1 + jf/50k): b is worse up to about 20 kHz
    def rejection(dc, zero, freq):
        return -20 * math.log10(dc * math.sqrt(1 + (freq / zero) ** 2))

    assert figures["psrr_dc_db"] == pytest.approx(-20 * math.log10(2e-3), abs=1e-3)
    assert figures["psrr_1k_db"] == pytest.approx(rejection(2e-3, 5e4, 1e3), abs=0.1)
    assert figures["psrr_10k_db"] == pytest.approx(rejection(2e-3, 5e4, 1e4), abs=0.1)
    assert figures["psrr_100k_db"] == pytest.approx(rejection(1e-3, 1e4, 1e5), abs=0.1)
    assert figures["psrr_1m_db"] == pytest.approx(rejection(1e-3, 1e4, 1e6), abs=0.1)
    assert list(figures) == ["psrr_dc_db", "psrr_1k_db", "psrr_10k_db", "psrr_100k_db", "psrr_1m_db"]


def test_cli_psrr_dc_operating_point():
    figures = figures_of(run_measure("psrr", "--file", "psrr_a.dat", "--log", "op_dc.log"))
    assert figures["psrr_dc_db"] == pytest.approx(60.0, abs=1e-3)


def test_cli_psrr_spot():
    figures = figures_of(run_measure("psrr", "--file", "psrr_a.dat", "--spot", "2e4=psrr_20k_db"))
    expected = -20 * math.log10(1e-3 * math.sqrt(1 + 2 ** 2))
    assert figures == {"psrr_dc_db": pytest.approx(60.0, abs=1e-3),
                       "psrr_20k_db": pytest.approx(expected, abs=0.1)}


@pytest.mark.parametrize("arguments, message", [
    (["tc", "--file", "missing.dat"], "cannot read"),
    (["tc", "--file", "tempco_parabola.dat", "--vref-col", "v(vrefp)"], "no column v(vrefp)"),
    (["tc", "--file", "tempco_garbled.dat"], ":15: not a number"),
    (["tc", "--file", "tempco_no_header.dat"], "no header"),
    (["tc", "--file", "tempco_nan.dat"], ":11: NaN"),
    (["pm", "--file", "loop_truncated.dat"], ":32: 2 fields, the header has 3"),
    (["tc", "--file", "tempco_short.dat"], "14 temperature points"),
    (["pm", "--file", "loop_a.dat", "--file", "loop_no_crossing.dat"], "never falls to 1"),
    (["pm", "--file", "loop_a.dat", "--t-col", "frequency"], "is real"),
    (["settle", "--file", "load_a.dat", "--file", "load_short.dat", *SETTLE], "before the last edge"),
    (["psrr", "--file", "psrr_a.dat", "--max-dc-freq", "0.1"], "lowest frequency"),
    (["psrr", "--file", "psrr_a.dat", "--file", "psrr_short.dat"], "1e+06 Hz is outside the sweep"),
    (["psrr", "--file", "psrr_a.dat", "--spot", "fast=psrr_fast_db"], "not FREQ=NAME"),
    (["psrr", "--file", "psrr_a.dat", "--log", "op_transient.log"], "came from the transient op"),
    (["psrr", "--file", "psrr_a.dat", "--log", "op_none.log"], "holds no analysis"),
    (["psrr", "--file", "psrr_a.dat", "--log", "missing.log"], "cannot read"),
], ids=["missing file", "missing column", "non-numeric line", "no header", "NaN", "cut-off row",
        "too few points",
        "no unity crossing", "real loop gain", "file too short", "no DC point", "sweep short of 1 MHz",
        "garbled spot", "transient operating point", "log without analysis", "missing log"])
def test_cli_fails(arguments, message):
    result = run_measure(*arguments)
    assert result.returncode == 1
    assert result.stdout == ""
    assert message in result.stderr


# real ngspice output

RC_DECK = """rc wrdata layout
V1 in 0 dc 1 ac 1 pwl(0 0 1n 1)
R1 in out 1k
C1 out 0 1n
R2 out 0 1meg tc1=1e-3
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
wrdata op.dat v(out)
dc V1 0 2 0.5
wrdata dc.dat v(in) v(out)
dc temp -40 85 5
let vref = v(out)
wrdata tempco.dat vref
ac dec 10 1 1e8
wrdata ac.dat v(out) v(in)
tran 10n 5u
wrdata tran.dat v(out)
.endc
.end
"""


def run_ngspice(folder, deck):
    (folder / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


def test_ngspice_rc_wrdata(tmp_path):
    run_ngspice(tmp_path, RC_DECK)
    divider = 1e6 / (1e6 + 1e3)

    op = measure.read_wrdata(tmp_path / "op.dat")
    assert op["v(out)"] == pytest.approx([divider], rel=1e-9)

    dc = measure.read_wrdata(tmp_path / "dc.dat")
    assert list(dc) == ["v-sweep", "v(in)", "v(out)"]
    assert dc["v(out)"] == pytest.approx(divider * dc["v-sweep"], rel=1e-9)

    tempco = measure.read_wrdata(tmp_path / "tempco.dat")
    temps = measure.column(tempco, "temp-sweep", "tempco.dat")
    r2 = 1e6 * (1 + 1e-3 * (temps - 27))
    assert tempco["vref"] == pytest.approx(r2 / (r2 + 1e3), rel=1e-9)

    ac = measure.read_wrdata(tmp_path / "ac.dat")
    freq = measure.column(ac, "frequency", "ac.dat")
    expected = divider / (1 + 2j * math.pi * freq * 1e3 * divider * 1e-9)
    out = measure.column(ac, "v(out)", "ac.dat", complex_wanted=True)
    assert np.max(np.abs(out / expected - 1)) < 1e-6

    tran = measure.read_wrdata(tmp_path / "tran.dat")
    tau = 1e3 * divider * 1e-9
    at_tau = np.interp(1e-9 + tau, tran["time"], tran["v(out)"])
    assert at_tau == pytest.approx(divider * (1 - math.exp(-1)), rel=0.01)

    figures = figures_of(run_measure("tc", "--file", "tempco.dat", folder=tmp_path))
    assert figures["vref_85c_v"] == pytest.approx(tempco["vref"][-1], rel=1e-9)


TIAN_DECK = """tian probe on a two-pole loop
.param vinj=1 iinj=0
G1 0 n1 0 vn 1m
R1 n1 0 1meg
C1 n1 0 15.915n
E2 n2 0 n1 0 1
R2 n2 out 1k
C2 out 0 15.915n
Vprobe out vn dc 0 ac {vinj}
Iprobe 0 out dc 0 ac {iinj}
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 20 0.1 1e7
alterparam vinj=0
alterparam iinj=1
reset
ac dec 20 0.1 1e7
let v1 = ac1.v(out)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(out)
let i2 = ac2.i(vprobe)
let t = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
wrdata loop.dat t
.endc
.end
"""


def test_ngspice_tian_phase_margin(tmp_path):
    run_ngspice(tmp_path, TIAN_DECK)
    figures = figures_of(run_measure("pm", "--file", "loop.dat", "--name", "pm_core_deg",
                                     folder=tmp_path))
    pole1 = 1 / (2 * math.pi * 1e6 * 15.915e-9)
    pole2 = 1 / (2 * math.pi * 1e3 * 15.915e-9)
    expected = two_pole_margin(1000, pole1, pole2)[0]
    assert figures == {"pm_core_deg": pytest.approx(expected, abs=0.5)}


# printed figures
def test_printed_figures_known_answer():
    text = ("Doing analysis at TEMP = 27.000000\n"
            "vref_v              =  1.002820e+00 from=  1.400000e-04 to=  1.500000e-04\n"
            "rout_p = -1.456629e+03\n")
    values = measure.printed_figures(text, ["vref_v", "rout_p"], "case")
    assert values == {"vref_v": 1.00282, "rout_p": -1456.629}


@pytest.mark.parametrize("text", [
    "vref_v = 1.0\n",
    "vref_v = 1.0\nrout_p = 2.0\nvref_v = 1.1\n",
    "vref_v = 1.0\nrout_p = failed\n",
    "vref_v = nan\nrout_p = 2.0\n",
])
def test_printed_figures_missing_repeated_or_garbled_fail(text):
    with pytest.raises(measure.MeasureError):
        measure.printed_figures(text, ["vref_v", "rout_p"], "case")
