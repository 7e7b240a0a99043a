import math
import tomllib

import pytest

from conftest import ROOT, TYPICAL, BenchError, printed_names, read_figures, run_bench

BENCHES = ROOT / "benches" / "gmc_filter"
STANDIN = "standin_gmc_filter.spice"

AC_FIGURES = ["trim_code", "f0_repeat_ppm", "idd_ua", "f0_mhz", "q", "gain_db", "f0_untrimmed_mhz"]
FTC_FIGURES = ["trim_code", "f0_repeat_ppm", "f0_tc_ppm", "f0_tc_untrimmed_ppm"]
THD_FIGURES = ["trim_code", "f0_repeat_ppm", "thd_pct"]
TEMPERATURES = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]

C1 = 10e-12
C2 = 5e-12
STEP = 0.03  # gm step per code

# The ac bench reads f0 and Q between points 50 a decade apart, which leaves them up to
# 2.7e-4 off; the ftc bench takes 500 points a decade.
AC_REL = 1e-3
CURVE_REL = 2e-5


def gm_us(f0, c1=C1, c2=C2):
    """gm in uS that puts f0 in Hz on the loop without output conductance."""
    return 2 * math.pi * math.sqrt(c1 * c2) * f0 * 1e6


def standin(f16=1e6, **params):
    """Stand-in parameters: f16 is f0 at code 16 and 27 C without output conductance."""
    values = {"gm16": gm_us(f16, params.get("c1", C1), params.get("c2", C2)), "gm_step": STEP,
              "gm_tc": 0, "gm_tc_step": 0, "gm_square": 0, "t_peak": 27,
              "c1": C1, "c2": C2, "go": 0, "k3": 0, "idd": 20e-6}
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
def cubic_thd_pct(k3, f0=1e6, q=math.sqrt(C2 / C1)):
    """THD of a*cos + k3 (a*cos)^3, where a is the loop's output at 100 kHz for 50 mV in."""
    a = 0.05 * abs(response(100e3, f0, q))
    return k3 * a ** 3 / 4 / (a + 3 * k3 * a ** 3 / 4) * 100


def k3_for(thd_pct):
    a = 0.05 * abs(response(100e3, 1e6, math.sqrt(C2 / C1)))
    return 4 * thd_pct / 100 / (a * a * (1 - 3 * thd_pct / 100))


# HD3 just inside and just past 1 %, and a small one
@pytest.mark.parametrize("thd", [0.99, 1.01, 0.1])
def test_thd_of_cubic(tmp_path, thd):
    k3 = k3_for(thd)
    figures = run(tmp_path, "thd", THD_FIGURES, k3=k3)
    assert cubic_thd_pct(k3) == pytest.approx(thd, rel=1e-9)
    assert figures["thd_pct"] == pytest.approx(thd, rel=2e-3)
    assert (figures["thd_pct"] <= 1) == (thd <= 1)


def test_thd_of_linear_loop(tmp_path):
    figures = run(tmp_path, "thd", THD_FIGURES)
    assert figures["thd_pct"] < 1e-4


# With f0 near 100 kHz the fundamental at VOUT, and so HD3, follows the temperature through f0:
# 20 % more HD3 at 125 C than at 27 C, where the trim is made.
def test_thd_at_corner_temperature(tmp_path):
    k3, tc, f0 = k3_for(0.5), 2e-3, 0.12e6
    corner = TYPICAL | {"temp": 125}
    figures = run(tmp_path, "thd", THD_FIGURES, corner=corner, k3=k3, gm_tc=tc, f16=f0, gm_step=0)
    assert figures["trim_code"] == 31
    expected = cubic_thd_pct(k3, f0=f0 * (1 + tc * 98))
    assert figures["thd_pct"] == pytest.approx(expected, rel=2e-3)
    assert expected > 1.15 * cubic_thd_pct(k3, f0=f0)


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
    ("thd", THD_FIGURES, "tran 20n 30u 19u 20n", "tran 20n us30 19u 20n"),
])
def test_garbled_deck_fails(tmp_path, bench, names, old, new):
    text = (BENCHES / f"{bench}.sp").read_text()
    assert old in text
    with pytest.raises(BenchError, match="Error"):
        run(tmp_path, bench, names, text.replace(old, new))


def test_missing_figure_fails(tmp_path):
    with pytest.raises(BenchError, match="no figure.*thd_db"):
        run(tmp_path, "thd", THD_FIGURES + ["thd_db"])


def test_garbled_log_fails():
    with pytest.raises(BenchError, match="no figure.*thd_pct"):
        read_figures("trim_code = 1.600000e+01\nthd_pct = nan%\n", THD_FIGURES)


# LOCKED ROWS
def test_every_row_figure_is_printed():
    rows = tomllib.loads((ROOT / "signoff" / "gmc_filter.limits.toml").read_text())["spec"]
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        if bench == "gmc_filter":
            continue
        assert figure in printed_names(BENCHES / f"{bench}.sp"), row["name"]


def test_benches_share_one_trim():
    blocks = set()
    for bench in ("ac", "ftc", "thd"):
        text = (BENCHES / f"{bench}.sp").read_text()
        assert "f0_trial" not in text, bench
        start = text.index("* TRIM AT 27 C")
        blocks.add(text[start:text.index("\n\n", start)])
    assert len(blocks) == 1
