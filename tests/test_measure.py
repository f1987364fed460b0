import atexit
import math
import shutil
import tempfile
from pathlib import Path

import control
import numpy as np
import pytest

from model.measure import (MeasureError, Plot, bandwidth_3db, crossing, fit_poles,
                           loop_margin, read_figures, read_raw, run_deck, worst)

CASES = Path(__file__).resolve().parent / "cases"


def run_rc_lowpass():
    # the raw file and the log come from ngspice at each run, so no waveform is kept
    work = Path(tempfile.mkdtemp(prefix="rc_lowpass_"))
    atexit.register(shutil.rmtree, work, ignore_errors=True)
    shutil.copy(CASES / "rc_lowpass.cir", work)
    log = run_deck(work, "rc_lowpass", suffix=".cir")
    return work / "rc_lowpass.raw", log


RAW, LOG = run_rc_lowpass()
TAU = 1e3 * 1e-9               # R C of the deck
FC = 1 / (2 * math.pi * TAU)   # 159.155 kHz
S = control.tf("s")


def response(sys_, freq):
    """Complex response of a python-control system at freq in Hz."""
    return control.frequency_response(sys_, 2 * math.pi * np.asarray(freq)).complex


def two_pole(a0, f1, f2, fz=None):
    """a0 (1 - s/wz) / ((1 + s/w1)(1 + s/w2)); fz > 0 is a right-half-plane zero."""
    num = 1 - S / (2 * math.pi * fz) if fz else 1
    return a0 * num / ((1 + S / (2 * math.pi * f1)) * (1 + S / (2 * math.pi * f2)))


def unity_and_margin(a0, f1, f2, fz=None):
    """Closed form: |T| = 1 from a quadratic in x = f^2, PM from the arctangents."""
    inv_z2 = 1 / fz ** 2 if fz else 0.0
    a, b, c = 1 / (f1 * f2) ** 2, 1 / f1 ** 2 + 1 / f2 ** 2 - a0 ** 2 * inv_z2, 1 - a0 ** 2
    x = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    fu = math.sqrt(x)
    zero_phase = math.atan(fu / fz) if fz else 0.0  # 1 - s/z lags for z > 0, leads for z < 0
    pm = 180 - math.degrees(math.atan(fu / f1) + math.atan(fu / f2) + zero_phase)
    return fu, pm



def test_crossing_rise_fall_either_on_a_triangle():
    x = np.linspace(0, 4, 401)
    y = np.abs(((x + 1) % 2) - 1)    # 0 at x=0, peak 1 at x=1, 0 at x=2, ...
    assert crossing(x, y, 0.25) == pytest.approx(0.25, abs=1e-12)
    assert crossing(x, y, 0.25, "fall") == pytest.approx(1.75, abs=1e-12)
    assert crossing(x, y, 0.25, "rise", 2) == pytest.approx(2.25, abs=1e-12)
    assert crossing(x, y, 0.25, "either", 2) == pytest.approx(1.75, abs=1e-12)
    assert crossing(x, y, 0.25, "either", 3) == pytest.approx(2.25, abs=1e-12)
    assert crossing(x, -y, -0.25, "fall") == pytest.approx(0.25, abs=1e-12)


def test_crossing_interpolates_linearly_between_samples():
    assert crossing([0.0, 1.0, 3.0], [0.0, 1.0, 5.0], 2.0) == pytest.approx(1.5)
    assert crossing([10.0, 9.0], [1.0, -1.0], 0.0, "fall") == pytest.approx(9.5)  # decreasing x


def test_crossing_on_ngspice_transient_matches_ngspice_meas_and_closed_form():
    tran = read_raw(RAW)[1]
    t, v = tran.vectors["time"], tran.vectors["v(out)"]
    figures = read_figures(LOG)
    t_rise = crossing(t, v, 0.5, "rise")
    t_fall = crossing(t, v, 0.5, "fall")
    assert t_rise == pytest.approx(figures["t50r"], rel=1e-6)
    assert t_fall == pytest.approx(figures["t50f"], rel=1e-6)
    assert t_rise == pytest.approx(1.0005e-6 + TAU * math.log(2), rel=1e-3)
    # the input steps down at 6.0015 us from 1 - exp(-5) (1 ns edges, midpoints)
    assert t_fall == pytest.approx(6.0015e-6 + TAU * math.log(2 * (1 - math.exp(-5))), rel=1e-3)


@pytest.mark.parametrize("args", [
    ([0, 1, 2], [0, 1, 2], 5.0, "rise", 1),        # never reaches the level
    ([0, 1, 2], [0, 1, 2], 0.5, "fall", 1),        # only a rise
    ([0, 1, 2], [0, 1, 2], 0.5, "rise", 2),        # only one rise
    ([0, 1, 2], [0, 1], 0.5, "rise", 1),           # lengths differ
    ([0, 2, 1], [0, 1, 2], 0.5, "rise", 1),        # x not monotonic
    ([0, 1, 2], [0, 1, 2], 0.5, "up", 1),          # bad edge
    ([0, 1, 2], [0, 1, 2], 0.5, "rise", 0),        # bad occurrence
    ([0, 1, 2], [0, np.nan, 2], 0.5, "rise", 1),   # NaN
])
def test_crossing_raises(args):
    with pytest.raises(MeasureError):
        crossing(*args)



def test_bandwidth_of_first_order_lowpass():
    f = np.logspace(2, 8, 241)
    h = response(1 / (1 + S / (2 * math.pi * 12.5e3)), f)
    assert bandwidth_3db(f, h) == pytest.approx(12.5e3, rel=1e-3)
    assert bandwidth_3db(f, 7 * np.abs(h)) == pytest.approx(12.5e3, rel=1e-3)  # magnitude, any gain


def test_bandwidth_of_peaking_second_order_lowpass():
    # H = 1 / (1 + s/(w0 Q) + (s/w0)^2), Q = 1: +1.25 dB peak before the -3 dB point,
    # |H|^2 = 1/2 at u^2 = ((2 - 1/Q^2) + sqrt((2 - 1/Q^2)^2 + 4)) / 2, u = f / f0
    f0, q = 1e6, 1.0
    w0 = 2 * math.pi * f0
    f = np.logspace(3, 9, 241)
    h = response(1 / (1 + S / (w0 * q) + (S / w0) ** 2), f)
    k = 2 - 1 / q ** 2
    expected = f0 * math.sqrt((k + math.sqrt(k * k + 4)) / 2)     # 1.272 f0
    assert bandwidth_3db(f, h) == pytest.approx(expected, rel=5e-3)
    # a +3 dB level (sign flipped) would be missed: this response never rises 3 dB
    with pytest.raises(MeasureError):
        crossing(np.log10(f), 20 * np.log10(np.abs(h)), 3.0103, "rise")


def test_bandwidth_on_ngspice_ac_matches_rc_corner():
    ac = read_raw(RAW)[0]
    bw = bandwidth_3db(ac.vectors["frequency"], ac.vectors["v(out)"])
    assert bw == pytest.approx(FC, rel=5e-3)
    assert bw == pytest.approx(read_figures(LOG)["f3db"], rel=5e-3)


def test_bandwidth_raises_when_response_never_falls_3db():
    f = np.logspace(2, 4, 50)
    with pytest.raises(MeasureError, match="bandwidth_3db"):
        bandwidth_3db(f, response(1 / (1 + S / (2 * math.pi * 1e6)), f))
    with pytest.raises(MeasureError):
        bandwidth_3db(f, np.ones(49))



@pytest.mark.parametrize("a0, f1, f2, fz", [
    (1000.0, 1e3, 3e6, None),     # about 72 degrees
    (3000.0, 1e3, 1e6, None),     # low margin, about 30 degrees
    (2000.0, 2e3, 10e6, 20e6),    # right-half-plane zero: less margin
    (2000.0, 2e3, 10e6, -20e6),   # left-half-plane zero: more margin
])
def test_loop_margin_of_two_pole_loops(a0, f1, f2, fz):
    f = np.logspace(1, 10, 361)
    fu_exact, pm_exact = unity_and_margin(a0, f1, f2, fz)
    fu, pm = loop_margin(f, response(two_pole(a0, f1, f2, fz), f))
    assert fu == pytest.approx(fu_exact, rel=5e-3)
    assert pm == pytest.approx(pm_exact, abs=0.5)


def test_loop_margin_sees_the_zero_sign():
    f = np.logspace(1, 10, 361)
    _, pm_rhp = loop_margin(f, response(two_pole(2000.0, 2e3, 10e6, 20e6), f))
    _, pm_lhp = loop_margin(f, response(two_pole(2000.0, 2e3, 10e6, -20e6), f))
    assert pm_lhp - pm_rhp > 10


def test_loop_margin_raises():
    f = np.logspace(1, 10, 361)
    t = response(two_pole(1000.0, 1e3, 3e6), f)
    with pytest.raises(MeasureError, match="starts"):
        loop_margin(f, t / 1e4)                     # |T| < 1 from the start
    with pytest.raises(MeasureError, match="never"):
        loop_margin(f[:100], t[:100])               # sweep ends before unity gain
    with pytest.raises(MeasureError, match="phase"):
        loop_margin(f, -t)                          # positive-feedback sign
    with pytest.raises(MeasureError):
        loop_margin(f, np.abs(t))                   # no phase
    with pytest.raises(MeasureError):
        loop_margin(f[::-1], t)                     # frequency not increasing



@pytest.mark.parametrize("a0, p1, p2, z", [
    (3000.0, 1e3, 5e6, 20e6),       # right-half-plane zero
    (3000.0, 1e3, 5e6, -20e6),      # left-half-plane zero
    (-10.0, 20e3, 300e3, 2e6),      # inverting gain
])
def test_fit_poles_recovers_poles_and_zero(a0, p1, p2, z):
    f = np.logspace(1, 9, 161)
    h = response(two_pole(a0, p2, p1, z), f)        # poles given out of order
    fit = fit_poles(f, h)
    assert set(fit) == {"a0", "p1_hz", "p2_hz", "z_hz"}
    assert fit["a0"] == pytest.approx(a0, rel=0.02)
    assert fit["p1_hz"] == pytest.approx(p1, rel=0.02)
    assert fit["p2_hz"] == pytest.approx(p2, rel=0.02)
    assert fit["z_hz"] == pytest.approx(z, rel=0.02)


def test_fit_poles_with_one_percent_noise():
    rng = np.random.default_rng(7)
    f = np.logspace(1, 9, 161)
    h = response(two_pole(3000.0, 1e3, 5e6, -20e6), f) * (1 + 0.01 * rng.standard_normal(len(f)))
    fit = fit_poles(f, h)
    assert fit["p1_hz"] == pytest.approx(1e3, rel=0.02)
    assert fit["p2_hz"] == pytest.approx(5e6, rel=0.02)
    assert fit["z_hz"] == pytest.approx(-20e6, rel=0.02)


def test_fit_poles_raises_on_bad_input():
    f = np.logspace(1, 9, 161)
    with pytest.raises(MeasureError):
        fit_poles(f, np.ones(10))
    with pytest.raises(MeasureError):
        fit_poles(f, np.zeros(len(f)))



def test_worst_in_both_orders():
    assert worst([1, -3]) == (1, -3)
    assert worst([-3, 1]) == (0, -3)
    assert worst([1, -3], key=lambda v: v) == (0, 1)
    assert worst([-3, 1], key=lambda v: v) == (1, 1)
    assert worst(np.array([0.5, -2.0, 1.5])) == (1, -2.0)
    with pytest.raises(MeasureError):
        worst([])



def test_read_raw_ngspice_file():
    plots = read_raw(RAW)
    assert [p.name for p in plots] == ["AC Analysis", "Transient Analysis"]
    ac, tran = plots
    assert isinstance(ac, Plot)
    assert ac.title.startswith("* rc low-pass")
    assert ac.scale == "frequency" and tran.scale == "time"
    assert list(ac.vectors) == ["frequency", "v(out)", "v(in)"]
    assert list(tran.vectors) == ["time", "v(out)", "v(in)"]
    f = ac.vectors["frequency"]
    assert len(f) == 101 and f[0] == pytest.approx(1e3) and f[-1] == pytest.approx(1e8)
    assert np.iscomplexobj(ac.vectors["v(out)"]) and not np.iscomplexobj(tran.vectors["v(out)"])
    # the RC low-pass exactly: real and imaginary parts in place, with their signs
    np.testing.assert_allclose(ac.vectors["v(out)"], 1 / (1 + 1j * f / FC), rtol=1e-9)
    assert len(tran.vectors["time"]) == 156
    assert max(tran.vectors["v(out)"]) == pytest.approx(read_figures(LOG)["vmax"], rel=1e-6)


def _variant(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


GOOD = RAW.read_text()
AC_VALUES = GOOD.splitlines().index("Values:")                         # AC plot first
TRAN_VALUES = GOOD.splitlines().index("Values:", AC_VALUES + 1)


def _edit(line, new):
    """GOOD with one line replaced."""
    lines = GOOD.splitlines()
    lines[line] = new
    return "\n".join(lines) + "\n"



@pytest.mark.parametrize("name, text", [
    ("empty.raw", ""),
    ("blank.raw", "\n  \n"),
    ("noplot.raw", "this is not a raw file\n"),
    ("no_points_line.raw", GOOD.replace("No. Points: 101\n", "", 1)),
    ("header_only.raw", GOOD[:GOOD.index("Values:")]),
    ("nvar_high.raw", GOOD.replace("No. Variables: 3", "No. Variables: 4", 1)),
    ("nvar_low.raw", GOOD.replace("No. Variables: 3", "No. Variables: 2", 1)),
    ("npoints_high.raw", GOOD.replace("No. Points: 101", "No. Points: 102", 1)),
    ("npoints_low.raw", GOOD.replace("No. Points: 156", "No. Points: 155", 1)),
    ("truncated_line.raw", GOOD[:GOOD.index("\n", len(GOOD) // 3) + 1]),
    ("truncated_mid.raw", GOOD[:len(GOOD) - 30]),
    ("truncated_plot2.raw", GOOD[:GOOD.index("Values:", GOOD.index("Transient")) + 40]),
    ("garbled.raw", _edit(AC_VALUES + 2, "\t9.9996x5e-01,-6.28e-03")),
    ("words.raw", _edit(AC_VALUES + 3, "\thello,0.0")),
    ("half_complex.raw", _edit(AC_VALUES + 3, "\t1.0")),
    ("real_pair.raw", _edit(TRAN_VALUES + 2, "\t0.0,0.0")),
    ("nan.raw", _edit(AC_VALUES + 1, " 0\tnan,0.0")),
    ("inf.raw", _edit(AC_VALUES + 2, "\t1.0,inf")),
    ("index.raw", _edit(TRAN_VALUES + 5, " 7\t1.0e-09")),
    ("binary.raw", GOOD[:GOOD.index("Values:")] + "Binary:\n\x00\x01\x02"),
])
def test_read_raw_rejects_bad_files(tmp_path, name, text):
    assert text != GOOD
    path = _variant(tmp_path, name, text)
    with pytest.raises(MeasureError, match=name):
        read_raw(path)


def test_read_raw_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="nothere.raw"):
        read_raw(tmp_path / "nothere.raw")



def test_read_figures_ngspice_log():
    figures = read_figures(LOG)
    assert figures["f3db"] == 1.591563e+05
    assert figures["t50r"] == 1.693566e-06
    assert figures["tdiff"] == 6.930658e-07        # first value of a trig/targ line
    assert figures["vmax"] == 9.932930e-01         # not its at= time
    assert figures["tau_us"] == 1.0
    assert figures["fc_khz"] == pytest.approx(FC / 1e3, rel=1e-6)
    assert "TEMP" not in figures and "Doing" not in figures


def test_read_figures_forms(tmp_path):
    path = _variant(tmp_path, "figs.log", "\n".join([
        "pm_deg = 6.791310e+01",
        "gm1 = 8.9e-05",
        "f_unity             =  4.248009e+06",
        "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000",
        "No. of Data Rows : 321",
        "Note: x = 5",
        "* vdd = 1.8",
        "gm1 = -1.5e-05",
        "",
    ]))
    assert read_figures(path) == {"pm_deg": 67.9131, "gm1": -1.5e-05, "f_unity": 4.248009e6}


@pytest.mark.parametrize("name, text", [
    ("empty.log", ""),
    ("blank.log", " \n\n"),
    ("word.log", "pm_deg = 6.79e+01\ngain = abc\n"),
    ("garbled.log", "pm_deg = 6.79e+0x1\n"),
    ("nan.log", "pm_deg = nan\n"),
    ("inf.log", "gbw = inf\n"),
    ("complex.log", "cval = 9.993747e-01,-2.49982e-02\n"),
])
def test_read_figures_rejects_bad_files(tmp_path, name, text):
    with pytest.raises(MeasureError, match=name):
        read_figures(_variant(tmp_path, name, text))


def test_read_figures_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="nothere.log"):
        read_figures(tmp_path / "nothere.log")
