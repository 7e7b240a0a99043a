import math
import tomllib

import pytest

from conftest import ROOT, TYPICAL, BenchError, printed_names, read_figures, run_bench

BENCHES = ROOT / "benches" / "gmc_filter"
STANDIN = "standin_gmc_filter.spice"
STARTUP_STANDIN = "standin_gmc_startup.spice"

COMMON_MODES_MV = [600, 500, 550, 650, 700]
AC_FIGURES = ["trim_code", "f0_repeat_ppm", "idd_ua", "f0_mhz", "q", "gain_db", "stopband_db",
              *[f"f0_cm_mhz_{mv}" for mv in COMMON_MODES_MV], "f0_cm_dev_pct", "f0_untrimmed_mhz"]
FTC_FIGURES = ["trim_code", "f0_repeat_ppm", "f0_tc_ppm", "f0_tc_untrimmed_ppm"]
THD_FIGURES = ["trim_code", "f0_repeat_ppm", "thd_pct", "thd_300mv_pct"]
STARTUP_FIGURES = ["idd_live_ua", "start_ok", "t_start_us", "start_slow_ok", "t_start_slow_us"]
TEMPERATURES = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]

C1 = 10e-12
C2 = 5e-12
STEP = 0.03  # gm step per code

# The ac bench reads f0 and Q between points 50 a decade apart, which leaves them up to
# 2.7e-4 off; the ftc bench takes 500 points a decade.
AC_REL = 1e-3
CURVE_REL = 2e-5

# Steps of 50 ns read the stand-in's THD up to 2.3e-3 of its value high (0.9922 % for 0.99 %,
# against 0.9900 % with steps of 5 ns).
THD_REL = 3e-3


def gm_us(f0, c1=C1, c2=C2):
    """gm in uS that puts f0 in Hz on the loop without output conductance."""
    return 2 * math.pi * math.sqrt(c1 * c2) * f0 * 1e6


def standin(f16=1e6, **params):
    """Stand-in parameters: f16 is f0 at code 16 and 27 C without output conductance."""
    values = {"gm16": gm_us(f16, params.get("c1", C1), params.get("c2", C2)), "gm_step": STEP,
              "gm_tc": 0, "gm_tc_step": 0, "gm_square": 0, "t_peak": 27,
              "c1": C1, "c2": C2, "go": 0, "k3": 0, "feed": 0, "cm_slope": 0, "cm_square": 0, "idd": 20e-6}
    return values | params


def f16_for(code, f0):
    """f0 at code 16 that puts f0 at code."""
    return f0 / (1 + STEP * (code - 16))


def run(folder, bench, names, text=None, corner=TYPICAL, **params):
    return run_bench(folder, bench, STANDIN, standin(**params), names, text, corner=corner, benches=BENCHES)


def response(f, f0, q):
    """Second-order low-pass at f."""
    s = 1j * f / f0
    return 1 / (s * s + s / q + 1)


# TRIM SEARCH
# Codes 14 and 15 around 1 MHz with 14 nearer (13.0 against 18.5 kHz), and 20 and 21 with 21
# nearer (12.0 against 14.4 kHz). The margins stay far above the 0.27 kHz the ac sweep can miss by.
@pytest.mark.parametrize("code, f0", [(14, 0.987e6), (21, 1.012e6)])
def test_trim_picks_nearest_code(tmp_path, code, f0):
    figures = run(tmp_path, "ac", AC_FIGURES, f16=f16_for(code, f0))
    assert figures["trim_code"] == code
    assert figures["f0_mhz"] == pytest.approx(f0 / 1e6, rel=AC_REL)
    assert figures["f0_untrimmed_mhz"] == pytest.approx(f16_for(code, f0) / 1e6, rel=AC_REL)
    assert figures["f0_repeat_ppm"] == pytest.approx(0, abs=0.01)


# Codes 15 and 16 at equal distances below and above 1 MHz: the lower code wins.
def test_equal_errors_take_the_lower(tmp_path):
    f16 = 1e6 / (1 - STEP / 2)
    figures = run(tmp_path, "ac", AC_FIGURES, f16=f16)
    assert figures["trim_code"] == 15
    assert figures["f0_mhz"] == pytest.approx(f16 * (1 - STEP) / 1e6, rel=AC_REL)


# A code-independent f0: above 1 MHz code 0 is nearest, below it code 31, as the search takes f0
# to rise with the code.
@pytest.mark.parametrize("f0, code", [(1.05e6, 0), (0.95e6, 31), (0.25e6, 31)])
def test_flat_f0_takes_an_end(tmp_path, f0, code):
    figures = run(tmp_path, "ac", AC_FIGURES, f16=f0, gm_step=0)
    assert figures["trim_code"] == code
    assert figures["f0_mhz"] == pytest.approx(f0 / 1e6, rel=AC_REL)


# Every bench runs the same search.
@pytest.mark.parametrize("bench, names", [("ftc", FTC_FIGURES), ("thd", THD_FIGURES)])
@pytest.mark.parametrize("code, f0", [(14, 0.987e6), (21, 1.012e6)])
def test_trim_in_every_bench(tmp_path, bench, names, code, f0):
    figures = run(tmp_path, bench, names, f16=f16_for(code, f0))
    assert figures["trim_code"] == code
    assert figures["f0_repeat_ppm"] == pytest.approx(0, abs=0.01)


# RESPONSE
# f0 = gm / (2 pi sqrt(C1 C2)) and Q = sqrt(C2 / C1), with Q just past and just inside 0.65 and 0.77
@pytest.mark.parametrize("c2", [4.2e-12, 4.3e-12, 5e-12, 5.85e-12, 6.0e-12])
def test_f0_and_q_closed_forms(tmp_path, c2):
    figures = run(tmp_path, "ac", AC_FIGURES, c2=c2, gm16=gm_us(1e6, C1, c2) * 1.004)
    assert figures["trim_code"] == 16
    assert figures["f0_mhz"] == pytest.approx(1.004, rel=AC_REL)
    assert figures["q"] == pytest.approx(math.sqrt(c2 / C1), rel=AC_REL)
    assert (0.65 <= figures["q"] <= 0.77) == (0.65 <= math.sqrt(c2 / C1) <= 0.77)
    assert figures["gain_db"] == pytest.approx(0, abs=1e-4)


# f0 just past and just inside 0.9 and 1.1 MHz, and just past 0.75 and 1.25 MHz, where no
# code reaches 1 MHz
@pytest.mark.parametrize("f0", [0.745e6, 0.895e6, 0.905e6, 1.095e6, 1.105e6, 1.255e6])
def test_f0_beyond_trim(tmp_path, f0):
    figures = run(tmp_path, "ac", AC_FIGURES, f16=f0, gm_step=0)
    assert figures["f0_mhz"] == pytest.approx(f0 / 1e6, rel=AC_REL)
    assert (0.9 <= figures["f0_mhz"] <= 1.1) == (0.9e6 <= f0 <= 1.1e6)
    assert (0.75 <= figures["f0_mhz"] <= 1.25) == (0.75e6 <= f0 <= 1.25e6)


# DC gain gm^2 / (gm^2 + gm go + go^2) with the conductance go on both integrators, just inside
# and just past -0.5 and +0.5 dB (a negative go raises the gain)
@pytest.mark.parametrize("ratio", [0.055, 0.060, -0.056, -0.060])
def test_gain_closed_form(tmp_path, ratio):
    gm = gm_us(1e6)
    figures = run(tmp_path, "ac", AC_FIGURES, gm_step=0, go=ratio * gm * 1e-6)
    expected = -20 * math.log10(1 + ratio + ratio * ratio)
    assert figures["gain_db"] == pytest.approx(expected, abs=1e-4)
    assert (abs(figures["gain_db"]) <= 0.5) == (abs(expected) <= 0.5)


# just inside and just past 40 uA
@pytest.mark.parametrize("idd", [39.9e-6, 40.1e-6])
def test_supply_current(tmp_path, idd):
    figures = run(tmp_path, "ac", AC_FIGURES, idd=idd)
    assert figures["idd_ua"] == pytest.approx(idd * 1e6, rel=1e-6)


# The trim holds at 27 C and the response is read at the corner's temperature, hot and cold.
@pytest.mark.parametrize("temp", [125, -40])
def test_response_at_corner_temperature(tmp_path, temp):
    tc = 200e-6
    corner = TYPICAL | {"temp": temp}
    figures = run(tmp_path, "ac", AC_FIGURES, corner=corner, f16=f16_for(14, 0.987e6), gm_tc=tc)
    assert figures["trim_code"] == 14
    assert figures["f0_mhz"] == pytest.approx(0.987 * (1 + tc * (temp - 27)), rel=AC_REL)


# STOPBAND
# The greatest gain from 10 to 100 MHz. Without feed it is the gain at 10 MHz, the band's lower
# edge, and not the higher gain one grid point below it; a feed of the input raises the upper
# edge above the lower one, just inside and just past -36 dB.
def loop_at(f, feed=0.0):
    return abs(response(f, 1e6, math.sqrt(C2 / C1)) + feed)


def feed_for(db):
    """Feed that puts the gain at 100 MHz on db."""
    h = response(100e6, 1e6, math.sqrt(C2 / C1))
    target = 10 ** (db / 20)
    return -h.real + math.sqrt(target ** 2 - h.imag ** 2)


# f0 does not follow the code here, so the feed, which moves the phase at f0, moves no code.
def test_stopband_at_the_lower_edge(tmp_path):
    figures = run(tmp_path, "ac", AC_FIGURES, gm_step=0)
    expected = 20 * math.log10(loop_at(10e6))
    assert expected > 20 * math.log10(loop_at(100e6)) + 30
    assert figures["stopband_db"] == pytest.approx(expected, abs=1e-3)
    assert figures["stopband_db"] < 20 * math.log10(loop_at(10e6 / 10 ** (1 / 50))) - 0.5


@pytest.mark.parametrize("db", [-36.05, -35.95])
def test_stopband_at_the_upper_edge(tmp_path, db):
    feed = feed_for(db)
    assert loop_at(100e6, feed) > loop_at(10e6, feed)
    figures = run(tmp_path, "ac", AC_FIGURES, feed=feed, gm_step=0)
    assert figures["stopband_db"] == pytest.approx(db, abs=1e-3)
    assert (figures["stopband_db"] <= -36) == (db <= -36)


# INPUT COMMON MODE
# gm, and so f0, scales by 1 + slope (VIN - 0.6) + square (VIN - 0.6)^2. With square = 2 and
# slope = +-0.303 or +-0.297 the greatest deviation is 5.03 or 4.97 %, at 0.7 V for a rising slope
# and at 0.5 V for a falling one, while the other end deviates by about 1 %. The sweeps of
# 100 points a decade leave each f0 up to about 1e-4 off.
@pytest.mark.parametrize("slope", [0.303, 0.297, -0.303, -0.297])
def test_common_mode_deviation(tmp_path, slope):
    figures = run(tmp_path, "ac", AC_FIGURES, cm_slope=slope, cm_square=2)
    deviations = {mv: slope * (mv - 600) / 1000 + 2 * ((mv - 600) / 1000) ** 2 for mv in COMMON_MODES_MV}
    for mv, deviation in deviations.items():
        assert figures[f"f0_cm_mhz_{mv}"] == pytest.approx(1 + deviation, rel=2e-4), mv
    expected = max(abs(deviation) for deviation in deviations.values()) * 100
    assert figures["f0_cm_dev_pct"] == pytest.approx(expected, abs=0.015)
    assert (figures["f0_cm_dev_pct"] <= 5) == (expected <= 5)
    assert figures["f0_mhz"] == pytest.approx(1, rel=AC_REL)


# The common-mode sweeps take the trim's code and the corner's temperature.
def test_common_mode_after_trim(tmp_path):
    corner = TYPICAL | {"temp": 125}
    tc = 200e-6
    figures = run(tmp_path, "ac", AC_FIGURES, corner=corner, f16=f16_for(14, 0.987e6), gm_tc=tc, cm_slope=0.2)
    assert figures["trim_code"] == 14
    f0 = 0.987 * (1 + tc * 98)
    assert figures["f0_cm_mhz_600"] == pytest.approx(f0, rel=2e-4)
    assert figures["f0_cm_mhz_700"] == pytest.approx(f0 * 1.02, rel=2e-4)
    assert figures["f0_cm_dev_pct"] == pytest.approx(2, abs=0.015)

# F0 OVER TEMPERATURE
# f0 follows gm, so a temperature coefficient of gm comes out as f0_tc_ppm. The trimmed
# code 14 and code 16 get their own coefficients, just inside and just past 150 ppm/C.
@pytest.mark.parametrize("tc, tc_step", [(149e-6, 0), (151e-6, 0), (-151e-6, 0), (100e-6, -2e-6)])
def test_ftc_linear(tmp_path, tc, tc_step):
    figures = run(tmp_path, "ftc", FTC_FIGURES, f16=f16_for(14, 0.987e6), gm_tc=tc, gm_tc_step=tc_step)
    assert figures["trim_code"] == 14
    assert figures["f0_tc_ppm"] == pytest.approx(abs(tc + tc_step * (14 - 16)) * 1e6, rel=1e-3)
    assert figures["f0_tc_untrimmed_ppm"] == pytest.approx(abs(tc) * 1e6, rel=1e-3)


# A parabola with its peak on the grid: the lowest f0 is at the farther end, 125 C for a peak at
# 35 C and -40 C for a peak at 80 C.
@pytest.mark.parametrize("t_peak", [35, 80])
def test_ftc_takes_the_farther_end(tmp_path, t_peak):
    square = -2e-6
    figures = run(tmp_path, "ftc", FTC_FIGURES, gm_square=square, t_peak=t_peak)
    span = -square * max(125 - t_peak, t_peak + 40) ** 2
    assert figures["f0_tc_ppm"] == pytest.approx(span / 165 * 1e6, rel=1e-3)


def test_ftc_curve(tmp_path):
    tc = 120e-6
    names = [f"f0_t_{'m' if temp < 0 else ''}{abs(temp)}" for temp in TEMPERATURES]
    figures = run(tmp_path, "ftc", FTC_FIGURES + names, f16=f16_for(21, 1.012e6), gm_tc=tc)
    for name, temp in zip(names, TEMPERATURES):
        assert figures[name] == pytest.approx(1.012 * (1 + tc * (temp - 27)), rel=CURVE_REL), name


# DISTORTION
def cubic_thd_pct(k3, f0=1e6, q=math.sqrt(C2 / C1), amplitude=0.05):
    """THD of a*cos + k3 (a*cos)^3, where a is the loop's output at 100 kHz for amplitude in."""
    a = amplitude * abs(response(100e3, f0, q))
    return k3 * a ** 3 / 4 / (a + 3 * k3 * a ** 3 / 4) * 100


def k3_for(thd_pct, amplitude=0.05):
    a = amplitude * abs(response(100e3, 1e6, math.sqrt(C2 / C1)))
    return 4 * thd_pct / 100 / (a * a * (1 - 3 * thd_pct / 100))


# HD3 just inside and just past 1 %, and a small one
@pytest.mark.parametrize("thd", [0.99, 1.01, 0.1])
def test_thd_of_cubic(tmp_path, thd):
    k3 = k3_for(thd)
    figures = run(tmp_path, "thd", THD_FIGURES, k3=k3)
    assert cubic_thd_pct(k3) == pytest.approx(thd, rel=1e-9)
    assert figures["thd_pct"] == pytest.approx(thd, rel=THD_REL)
    assert (figures["thd_pct"] <= 1) == (thd <= 1)


# 300 mVpp, just inside and just past 1 %, read by the same method as 100 mVpp; HD3 of the same
# cubic is nine times smaller at a third of the amplitude.
@pytest.mark.parametrize("thd", [0.99, 1.01])
def test_thd_of_cubic_at_300mv(tmp_path, thd):
    k3 = k3_for(thd, amplitude=0.15)
    figures = run(tmp_path, "thd", THD_FIGURES, k3=k3)
    assert cubic_thd_pct(k3, amplitude=0.15) == pytest.approx(thd, rel=1e-9)
    assert figures["thd_300mv_pct"] == pytest.approx(thd, rel=THD_REL)
    assert (figures["thd_300mv_pct"] <= 1) == (thd <= 1)
    assert figures["thd_pct"] == pytest.approx(cubic_thd_pct(k3), rel=THD_REL)
    assert figures["thd_pct"] < figures["thd_300mv_pct"] / 8

def test_thd_of_linear_loop(tmp_path):
    figures = run(tmp_path, "thd", THD_FIGURES)
    assert figures["thd_pct"] < 1e-4
    assert figures["thd_300mv_pct"] < 1e-4


# With f0 near 100 kHz the fundamental at VOUT, and so HD3, follows the temperature through f0:
# 20 % more HD3 at 125 C than at 27 C, where the trim is made.
def test_thd_at_corner_temperature(tmp_path):
    k3, tc, f0 = k3_for(0.5), 2e-3, 0.12e6
    corner = TYPICAL | {"temp": 125}
    figures = run(tmp_path, "thd", THD_FIGURES, corner=corner, k3=k3, gm_tc=tc, f16=f0, gm_step=0)
    assert figures["trim_code"] == 31
    expected = cubic_thd_pct(k3, f0=f0 * (1 + tc * 98))
    assert figures["thd_pct"] == pytest.approx(expected, rel=THD_REL)
    assert expected > 1.15 * cubic_thd_pct(k3, f0=f0)


# POWER-UP
def start(folder, bench="startup", names=STARTUP_FIGURES, text=None, **params):
    values = {"idd_final": 20e-6, "idd_step": 0, "idd_drift": 0, "vout_step": 0, "vout_drift": 0,
              "settle_tau": 1e-6} | params
    return run_bench(folder, bench, STARTUP_STANDIN, values, names, text, benches=BENCHES)


# The later of the two criteria sets the time: a supply current that starts 50 % high enters
# its 1 % band after tau ln 50, and VOUT 10 mV off enters its 1 mV band after tau ln 10, and the
# other way round. The bench reads the first point inside the band, at most one step of 20 ns
# late on the fast ramp. The slow ramp's steps of up to 10 us leave the stand-in's decay up to
# 0.6 us early there.
@pytest.mark.parametrize("idd_step, vout_step", [(0.5, 0.01), (0.02, 0.05), (-0.5, -0.01), (0, 0)])
def test_startup_settling(tmp_path, idd_step, vout_step):
    tau = 2e-6
    figures = start(tmp_path, idd_step=idd_step, vout_step=vout_step, settle_tau=tau)
    times = [0]
    if idd_step:
        times.append(tau * math.log(abs(idd_step) / 0.01) * 1e6)
    if vout_step:
        times.append(tau * math.log(abs(vout_step) / 1e-3) * 1e6)
    expected = max(times)
    assert figures["idd_live_ua"] == pytest.approx(20, rel=1e-6)
    assert figures["start_ok"] == 1
    assert figures["start_slow_ok"] == 1
    assert expected - 0.005 <= figures["t_start_us"] <= expected + 0.06
    assert expected - 1 <= figures["t_start_slow_us"] <= expected + 1


# A settling time just inside and just past 20 us, the limit of the row startup_time
@pytest.mark.parametrize("seconds", [19.9e-6, 20.1e-6])
def test_startup_time_limit(tmp_path, seconds):
    figures = start(tmp_path, idd_step=0.5, settle_tau=seconds / math.log(50))
    assert figures["start_ok"] == 1
    assert seconds * 1e6 - 0.005 <= figures["t_start_us"] <= seconds * 1e6 + 0.06
    assert (figures["t_start_us"] <= 20) == (seconds <= 20e-6)


# The state reached by the ramps stays off the operating point to the end of the window, just
# inside and just past 1 % of the supply current or 1 mV on VOUT.
@pytest.mark.parametrize("drift, settled", [
    ({"idd_drift": 0.0099}, True), ({"idd_drift": 0.0101}, False), ({"idd_drift": -0.0101}, False),
    ({"vout_drift": 0.99e-3}, True), ({"vout_drift": 1.01e-3}, False), ({"vout_drift": -1.01e-3}, False),
])
def test_startup_band(tmp_path, drift, settled):
    figures = start(tmp_path, **drift)
    assert figures["start_ok"] == settled
    assert figures["start_slow_ok"] == settled
    if not settled:
        assert figures["t_start_us"] == 30
        assert figures["t_start_slow_us"] == 30


# A settling time past the end of the 30 us window reads as the whole window.
def test_startup_beyond_window(tmp_path):
    figures = start(tmp_path, idd_step=0.5, settle_tau=32e-6 / math.log(50))
    assert figures["start_ok"] == 0
    assert figures["t_start_us"] == 30


# An operating point that draws 5 uA or less is a generator that never started.
@pytest.mark.parametrize("idd, live", [(4.9e-6, 0), (5.1e-6, 1)])
def test_startup_live_floor(tmp_path, idd, live):
    figures = start(tmp_path, idd_final=idd)
    assert figures["idd_live_ua"] == pytest.approx(idd * 1e6, rel=1e-6)
    assert figures["start_ok"] == live
    assert figures["start_slow_ok"] == live
    if not live:
        assert figures["t_start_us"] == 30


def test_startup_missing_figure_fails(tmp_path):
    with pytest.raises(BenchError, match="no figure.*t_start_ms"):
        start(tmp_path, names=STARTUP_FIGURES + ["t_start_ms"])

# FAILURES
# No code puts f0 inside the ac sweep, or one code does not, or f0 leaves the ftc sweep when hot.
@pytest.mark.parametrize("bench, names", [("ac", AC_FIGURES), ("ftc", FTC_FIGURES), ("thd", THD_FIGURES)])
def test_no_code_in_band_fails(tmp_path, bench, names):
    with pytest.raises(BenchError, match="trim search found no f0 from 100 kHz to 10 MHz at code 31"):
        run(tmp_path, bench, names, f16=500)
    assert "trim_code" not in (tmp_path / "ngspice.log").read_text()


def test_one_code_out_of_band_fails(tmp_path):
    # gm falls to 0 at code 31
    with pytest.raises(BenchError, match="no f0 from 100 kHz to 10 MHz at code 31"):
        run(tmp_path, "ac", AC_FIGURES, gm_step=-1 / 15)


def test_common_mode_out_of_sweep_fails(tmp_path):
    # gm falls to 0.4 of its value at 0.5 V, and f0 below the sweep from half of f0 at 0.6 V
    with pytest.raises(BenchError, match="no f0 from .* Hz at an input common mode of 0.5 V"):
        run(tmp_path, "ac", AC_FIGURES, cm_slope=6)
    assert "f0_cm_dev_pct =" not in (tmp_path / "ngspice.log").read_text()


def test_ftc_point_out_of_band_fails(tmp_path):
    # gm falls to 0 at 125 C, and f0 leaves the sweep at 110 C
    with pytest.raises(BenchError, match="no f0 from 300 kHz to 3.3 MHz at code 16 and 110 C"):
        run(tmp_path, "ftc", FTC_FIGURES, gm_tc=-1 / 98)
    assert "f0_tc_ppm" not in (tmp_path / "ngspice.log").read_text()


@pytest.mark.parametrize("bench, names", [("ac", AC_FIGURES), ("ftc", FTC_FIGURES), ("thd", THD_FIGURES)])
def test_missing_script_fails(tmp_path, bench, names):
    text = (BENCHES / f"{bench}.sp").read_text().replace("$ROOT/benches/gmc_filter", "$ROOT/benches/nowhere")
    with pytest.raises(BenchError, match="no trim_search"):
        run(tmp_path, bench, names, text)
    log = (tmp_path / "ngspice.log").read_text()
    for name in names:
        assert f"{name} =" not in log


@pytest.mark.parametrize("bench, names, old, new", [
    ("ac", AC_FIGURES, "meas ac gain_dc find gain at=1k", "meas ac gain_dc find gain at=kilo"),
    ("ftc", FTC_FIGURES, "ac dec 500 300k 3.3Meg", "ac dex 500 300k 3.3Meg"),
    ("ac", AC_FIGURES, "ac dec 100 $f_low $f_high", "ac dex 100 $f_low $f_high"),
    ("ac", AC_FIGURES, "let in_band = (frequency_hz gt", "let in_band = (frequency_hz gx"),
    ("thd", THD_FIGURES, "tran 50n 30u 19u 50n", "tran 50n us30 19u 50n"),
    ("thd", THD_FIGURES, "let thd_300mv_pct = thd21", "let thd_300mv_pct = thd12"),
    ("startup", STARTUP_FIGURES, "tran 20n 31u", "tran 20n us31"),
    ("startup", STARTUP_FIGURES, "tran 10u 1.03m", "tran 10u m1.03"),
])
def test_garbled_deck_fails(tmp_path, bench, names, old, new):
    text = (BENCHES / f"{bench}.sp").read_text()
    assert old in text
    runner = start if bench == "startup" else run
    with pytest.raises(BenchError, match="Error"):
        runner(tmp_path, bench, names, text.replace(old, new))


def test_missing_figure_fails(tmp_path):
    with pytest.raises(BenchError, match="no figure.*thd_db"):
        run(tmp_path, "thd", THD_FIGURES + ["thd_db"])


def test_garbled_log_fails():
    with pytest.raises(BenchError, match="no figure.*thd_pct"):
        read_figures("trim_code = 1.600000e+01\nthd_pct = nan%\n", THD_FIGURES)
    with pytest.raises(BenchError, match="no figure.*stopband_db"):
        read_figures("stopband_db = -2.8e+01dB\n", ["stopband_db"])


# LOCKED AND OWN ROWS
@pytest.mark.parametrize("config", ["gmc_filter.limits.toml", "gmc_filter.toml"])
def test_every_row_figure_is_printed(config):
    rows = tomllib.loads((ROOT / "signoff" / config).read_text())["spec"]
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        if bench == "gmc_filter":
            continue
        names = printed_names(BENCHES / f"{bench}.sp") | printed_names(BENCHES / "trim_search")
        assert figure in names, row["name"]


def test_benches_share_one_trim():
    blocks = set()
    for bench in ("ac", "ftc", "thd"):
        text = (BENCHES / f"{bench}.sp").read_text()
        assert "f0_trial" not in text, bench
        start = text.index("* TRIM AT 27 C")
        blocks.add(text[start:text.index("\n\n", start)])
    assert len(blocks) == 1
