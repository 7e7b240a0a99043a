import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import BENCHES, CASES, BenchError, run_bench


def test_garbled_deck_fails(tmp_path):
    text = (BENCHES / "line.sp").read_text().replace("dc vdd 1.08 1.32 0.01", "dc vdd 1.08 1.32 volts")
    with pytest.raises(BenchError, match="Error"):
        run_bench(tmp_path, "line", "standin_line.spice", LINE_PARAMS, ["line_pct_per_v"], text)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(BenchError, match="no figure"):
        run_bench(tmp_path, "line", "standin_line.spice", LINE_PARAMS, ["line_pct_per_v", "line_ppm"])


# TRIM AND TEMPERATURE COEFFICIENT
TC_FIGURES = ["trim_code", "i27_trimmed_ua", "trim_repeat_ppm", "tc_ppm", "tc_untrimmed_ppm"]


def trim_params(table, tc_zero=0, tc_step=0, tc_square=0, t_peak=27):
    params = {f"i_code{code}": current for code, current in enumerate(table)}
    return params | {"tc_zero": tc_zero, "tc_step": tc_step, "tc_square": tc_square, "t_peak": t_peak}


def steps(code, current, step=0.022):
    """Table in uA rising by step per code and passing through current at code."""
    return [current + (other - code) * step for other in range(32)]


# nearest code below 5.00 uA with its upper neighbour 2 nA farther, and the reverse
@pytest.mark.parametrize("code, current", [(14, 4.990), (21, 5.0101234)])
def test_trim_picks_nearest_code(tmp_path, code, current):
    figures = run_bench(tmp_path, "tc", "standin_trim.spice", trim_params(steps(code, current)), TC_FIGURES)
    assert figures["trim_code"] == code
    assert figures["i27_trimmed_ua"] == pytest.approx(current, abs=1e-6)

    # The bench carries the chosen current to the repeat as a six-digit string, so a
    # current such as 5.0101234 uA comes back up to 1 ppm off.
    assert figures["trim_repeat_ppm"] == pytest.approx(0, abs=1)


def test_tc_linear(tmp_path):
    # slope of 60 ppm/C at code 0 falling 2 ppm/C per code
    params = trim_params(steps(21, 5.010), tc_zero=60e-6, tc_step=-2e-6)
    figures = run_bench(tmp_path, "tc", "standin_trim.spice", params, TC_FIGURES)
    assert figures["trim_code"] == 21
    assert figures["tc_ppm"] == pytest.approx(60 - 2 * 21, rel=1e-4)
    assert figures["tc_untrimmed_ppm"] == pytest.approx(60 - 2 * 16, rel=1e-4)
    assert figures["trim_repeat_ppm"] == pytest.approx(0, abs=1)


def test_tc_parabola(tmp_path):
    # The peak at 40 C lies on the sweep grid, and 125 C is the farther end.
    square = 2e-6
    params = trim_params([5.0] * 32, tc_square=square, t_peak=40)
    figures = run_bench(tmp_path, "tc", "standin_trim.spice", params, TC_FIGURES)
    expected = square * (125 - 40) ** 2 / 165 * 1e6
    assert figures["tc_ppm"] == pytest.approx(expected, rel=1e-4)
    assert figures["tc_untrimmed_ppm"] == pytest.approx(expected, rel=1e-4)


# TRIM STEPS STUDY
TRIM_STEP_FIGURES = ["i_code0_ua", "i_code16_ua", "i_code31_ua", "step_min_pct", "step_max_pct", "enclosing_code",
                     "resolution_pct"]


def geometric(ratios, start=3.5):
    """Table in uA from start, each code the one before times its ratio; 2 % where ratios names none."""
    table = [start]
    for code in range(31):
        table.append(table[-1] * ratios.get(code, 1.02))
    return table


# The least and greatest step sit at codes 7 and 20, and swap places in the second case.
@pytest.mark.parametrize("ratios", [{7: 1.01, 20: 1.03}, {7: 1.03, 20: 1.01}])
def test_trim_steps(tmp_path, ratios):
    table = geometric(ratios)
    figures = run_bench(tmp_path, "trim_steps", "standin_trim.spice", trim_params(table), TRIM_STEP_FIGURES,
                        benches=BENCHES / "studies")
    enclosing = max(code for code in range(31) if table[code] < 5)
    assert figures["i_code16_ua"] == pytest.approx(table[16], rel=1e-6)
    assert figures["step_min_pct"] == pytest.approx(1, rel=1e-4)
    assert figures["step_max_pct"] == pytest.approx(3, rel=1e-4)
    assert figures["enclosing_code"] == enclosing
    assert figures["resolution_pct"] == pytest.approx((table[enclosing + 1] - table[enclosing]) / 2 / 5 * 100,
                                                      rel=1e-4)


def test_trim_steps_out_of_range_fails(tmp_path):
    with pytest.raises(BenchError, match="no figure.*resolution_pct"):
        run_bench(tmp_path, "trim_steps", "standin_trim.spice", trim_params(geometric({}, start=5.1)),
                  TRIM_STEP_FIGURES, benches=BENCHES / "studies")


def test_trim_steps_garbled_deck_fails(tmp_path):
    text = (BENCHES / "studies" / "trim_steps.sp").read_text().replace("dc vcode 0 31 1", "dc vcode 0 31 code")
    with pytest.raises(BenchError, match="Error"):
        run_bench(tmp_path, "trim_steps", "standin_trim.spice", trim_params(geometric({})), TRIM_STEP_FIGURES, text)


# LINE SENSITIVITY
LINE_FIGURES = ["line_pct_per_v", "line_branch_pct_per_v", "line_mirror_pct_per_v", "ota_error_swing_uv"]
LINE_PARAMS = {"i_nominal": 5e-6, "line_slope": 0.02, "branch_slope": 0.0, "error_slope": 0.0}


# just inside and just outside the 3 %/V limit, and a falling current
@pytest.mark.parametrize("slope", [0.029, 0.031, -0.02])
def test_line_sensitivity(tmp_path, slope):
    params = LINE_PARAMS | {"line_slope": slope}
    figures = run_bench(tmp_path, "line", "standin_line.spice", params, LINE_FIGURES)
    assert figures["line_pct_per_v"] == pytest.approx(abs(slope) * 100, rel=1e-4)
    assert figures["line_branch_pct_per_v"] == pytest.approx(0, abs=1e-6)
    assert figures["line_mirror_pct_per_v"] == pytest.approx(abs(slope) * 100, rel=1e-4)


# The branch rises and the output falls, and the reverse, so a swapped ratio would show.
@pytest.mark.parametrize("slope, branch", [(-0.01, 0.02), (0.02, -0.01)])
def test_line_shares(tmp_path, slope, branch):
    params = LINE_PARAMS | {"line_slope": slope, "branch_slope": branch, "error_slope": 0.002}
    figures = run_bench(tmp_path, "line", "standin_line.spice", params, LINE_FIGURES)

    # IOUT over VR at the sweep ends, against its value at 1.2 V
    ratios = [(1 + slope * step) / (1 + branch * step) for step in (-0.12, 0.12)]
    assert figures["line_branch_pct_per_v"] == pytest.approx(abs(branch) * 100, rel=1e-4)
    assert figures["line_mirror_pct_per_v"] == pytest.approx(abs(ratios[1] - ratios[0]) / 0.24 * 100, rel=1e-4)
    assert figures["ota_error_swing_uv"] == pytest.approx(abs(0.45 * branch + 0.002) * 0.24 * 1e6, rel=1e-4)


# START-UP
START_FIGURES = ["start_ok", "start_error_pct", "t_start_us", "start_slow_ok", "start_slow_error_pct",
                 "t_start_slow_us"]


# After the ramp the current is i_final * (1 + step * exp(-t / tau)), so it stays outside
# the 1 % band for tau * ln(|step| / 0.01). The bench reads the first sample inside the band,
# which may come one time step (50 ns, 200 ns on the slow ramp) late.
@pytest.mark.parametrize("step, tau", [(-0.5, 2e-6), (0.4, 3e-6), (0, 1e-6)])
def test_startup_settling(tmp_path, step, tau):
    params = {"i_final": 5e-6, "settle_step": step, "settle_tau": tau}
    figures = run_bench(tmp_path, "startup", "standin_settle.spice", params, START_FIGURES)
    expected = tau * math.log(abs(step) / 0.01) * 1e6 if step else 0
    assert figures["start_ok"] == 1
    assert figures["start_slow_ok"] == 1
    assert figures["start_error_pct"] == pytest.approx(0, abs=1e-3)
    assert expected - 0.005 <= figures["t_start_us"] <= expected + 0.05
    assert expected - 0.05 <= figures["t_start_slow_us"] <= expected + 0.2


def test_startup_dead(tmp_path):
    params = {"i_final": 5e-6, "i_leak": 3e-9}
    figures = run_bench(tmp_path, "startup", "standin_dead.spice", params, START_FIGURES)
    assert figures["start_ok"] == 0
    assert figures["start_slow_ok"] == 0
    assert figures["start_error_pct"] == pytest.approx(100 * (1 - 3e-9 / 5.003e-6), abs=0.01)
    assert figures["t_start_us"] == 60
    assert figures["t_start_slow_us"] == 60


def test_startup_low_current(tmp_path):
    params = {"i_final": 2e-6, "settle_step": -0.5, "settle_tau": 2e-6}
    figures = run_bench(tmp_path, "startup", "standin_settle.spice", params, START_FIGURES)
    assert figures["start_ok"] == 0
    assert figures["start_slow_ok"] == 0
    assert figures["start_error_pct"] == pytest.approx(0, abs=1e-3)
    assert figures["t_start_us"] == 60
    assert figures["t_start_slow_us"] == 60


# OPERATING POINT
DC_FIGURES = ["iref_ua", "idd_ua", "sat_tail_mv", "sat_pair_mv", "sat_load_mv", "sat_mirror_mv", "sat_out_mv"]


def test_dc_currents(tmp_path):
    params = {"i_out": 5e-6, "i_bias": 2.5e-6}
    figures = run_bench(tmp_path, "dc", "standin_dc.spice", params, DC_FIGURES)
    assert figures["iref_ua"] == pytest.approx(5.0, rel=1e-5)
    assert figures["idd_ua"] == pytest.approx(7.5, rel=1e-5)

    # mirror and output replicas share size and gate, with drains at 0.45 V and 0.6 V
    assert figures["sat_mirror_mv"] - figures["sat_out_mv"] == pytest.approx(150, abs=0.1)


# OUTPUT COMPLIANCE
COMPLIANCE_FIGURES = ["i_06_ua", "compliance_low_v", "compliance_high_v", "low_deviation_pct"]


def compliance_params(points, current=5e-6):
    """Stand-in parameters for an output current of current times a factor through six (volts, factor) points."""
    params = {"i_nominal": current}
    for index, (volts, factor) in enumerate(points):
        params |= {f"v{index}": volts, f"f{index}": factor}
    return params


# The factor moves 0.1 per V outside a flat middle, so each 1 % point lies 0.1 V beyond its
# knee. The first case is just inside both limits (0.29 and 0.81 V), the second just past both.
@pytest.mark.parametrize("points, low, high", [
    ([(0, 1.039), (0.39, 1), (0.5, 1), (0.6, 1), (0.71, 1), (1.2, 0.951)], 0.29, 0.81),
    ([(0, 1.041), (0.41, 1), (0.5, 1), (0.6, 1), (0.69, 1), (1.2, 0.949)], 0.31, 0.79),
])
def test_compliance_limits(tmp_path, points, low, high):
    figures = run_bench(tmp_path, "compliance", "standin_compliance.spice", compliance_params(points),
                        COMPLIANCE_FIGURES)
    assert figures["i_06_ua"] == pytest.approx(5.0, rel=1e-5)
    assert figures["compliance_low_v"] == pytest.approx(low, abs=1e-5)
    assert figures["compliance_high_v"] == pytest.approx(high, abs=1e-5)


# Each side leaves the band at its own distance from 0.6 V and off the 5 mV grid. In each case
# one side comes back into the band farther out, and the inner crossing must be taken.
# In the first case the factor falls to 0.99 halfway from 0.4513 to 0.2 V (0.32565 V) and rises
# back through the band to 1.05 at 0 V, and it reaches 1.01 a quarter of the way from 0.7217
# to 1.2 V (0.841275 V).
# In the second it reaches 1.01 a quarter of the way from 0.5113 to 0 V (0.383475 V), and halfway
# from 0.7023 to 0.9023 V (0.8023 V) before it falls back through the band to 0.95 at 1.2 V.
@pytest.mark.parametrize("points, low, high", [
    ([(0, 1.05), (0.2, 0.98), (0.4513, 1), (0.6, 1), (0.7217, 1), (1.2, 1.04)], 0.32565, 0.841275),
    ([(0, 1.04), (0.5113, 1), (0.6, 1), (0.7023, 1), (0.9023, 1.02), (1.2, 0.95)], 0.383475, 0.8023),
])
def test_compliance_asymmetric(tmp_path, points, low, high):
    figures = run_bench(tmp_path, "compliance", "standin_compliance.spice", compliance_params(points),
                        COMPLIANCE_FIGURES)
    assert figures["compliance_low_v"] == pytest.approx(low, abs=1e-5)
    assert figures["compliance_high_v"] == pytest.approx(high, abs=1e-5)


def test_compliance_whole_sweep(tmp_path):
    # 2.6 uA is just above the live floor of 2.5 uA.
    points = [(0, 1.009), (0.2, 1), (0.4, 1), (0.6, 1), (0.8, 1), (1.2, 0.991)]
    figures = run_bench(tmp_path, "compliance", "standin_compliance.spice", compliance_params(points, 2.6e-6),
                        COMPLIANCE_FIGURES)
    assert figures["i_06_ua"] == pytest.approx(2.6, rel=1e-5)
    assert figures["compliance_low_v"] == 0
    assert figures["compliance_high_v"] == pytest.approx(1.2, abs=1e-9)
    log = (tmp_path / "ngspice.log").read_text()
    assert "down to the end of the sweep" in log
    assert "up to the end of the sweep" in log


# The greatest deviation below 0.6 V lies at 0 V in the first case and at 0.3 V in the second,
# with a smaller one of the other sign beside it. Above 0.6 V both leave the band farther.
@pytest.mark.parametrize("points, greatest", [
    ([(0, 1.009), (0.2, 0.996), (0.4, 1), (0.6, 1), (0.8, 1), (1.2, 0.95)], 0.9),
    ([(0, 1.004), (0.3, 0.993), (0.45, 1), (0.6, 1), (0.8, 1), (1.2, 1.03)], 0.7),
])
def test_compliance_low_deviation(tmp_path, points, greatest):
    figures = run_bench(tmp_path, "compliance", "standin_compliance.spice", compliance_params(points),
                        COMPLIANCE_FIGURES)
    assert figures["compliance_low_v"] == 0
    assert figures["low_deviation_pct"] == pytest.approx(greatest, abs=1e-4)


FLAT = [(0, 1), (0.2, 1), (0.4, 1), (0.6, 1), (0.8, 1), (1.2, 1)]


@pytest.mark.parametrize("current", [2.4e-6, 0])
def test_compliance_dead_reference_fails(tmp_path, current):
    with pytest.raises(BenchError, match="no figure.*i_06_ua"):
        run_bench(tmp_path, "compliance", "standin_compliance.spice", compliance_params(FLAT, current),
                  COMPLIANCE_FIGURES)


def test_compliance_garbled_deck_fails(tmp_path):
    text = (BENCHES / "compliance.sp").read_text().replace("dc vout 0 $&supply 0.005", "dc vout 0 $&supply volts")
    with pytest.raises(BenchError, match="Error"):
        run_bench(tmp_path, "compliance", "standin_compliance.spice", compliance_params(FLAT), COMPLIANCE_FIGURES,
                  text)


def test_compliance_short_sweep_fails(tmp_path):
    text = (BENCHES / "compliance.sp").read_text().replace("dc vout 0 $&supply", "dc vout 0 0.5")
    with pytest.raises(BenchError, match="no figure"):
        run_bench(tmp_path, "compliance", "standin_compliance.spice", compliance_params(FLAT), COMPLIANCE_FIGURES,
                  text)
