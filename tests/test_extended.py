import math

import numpy as np
import pytest
from scipy.optimize import brentq
from scipy.special import lambertw

from ztc import ZtcError, crossing, extended, kelvin, solve, thermal_voltage

VG = np.round(np.linspace(-0.4, 1.2, 801), 9)
FLOOR_A = 1e-16  # gives gm/ID its peak inside the sweep

# stand-in PMOS-like curves: n, VT0 (V), IS (A), theta (1/V)
COLD = (1.19, 0.391, 4.1e-8, 0.15)
HOT = (1.25, 0.317, 6.0e-8, 0.12)


def stand_in(temp_c, n, vt0, is_a, theta):
    """VG, ID, gm and bulk current of the unified current-control model with the mobility
    reduction of Eq. 2.41 above VT0, written out in closed form."""
    phi_t = thermal_voltage(kelvin(temp_c))
    u = lambertw(np.exp((VG - vt0) / (n * phi_t) + 1)).real
    overdrive = np.maximum(VG - vt0, 0)
    reduction = 1 + theta * overdrive
    current = is_a * (u * u + 2 * u) / reduction
    gm = current * (2 / ((u + 2) * n * phi_t) - theta * (VG > vt0) / reduction)
    return VG.copy(), current + FLOOR_A, gm, np.zeros_like(VG)


def stand_in_sweeps():
    return {-40.0: stand_in(-40, *COLD), 125.0: stand_in(125, *HOT)}


# MODEL CURRENT
@pytest.mark.parametrize("gate", [0.2, 0.391, 0.6, 1.1])
def test_model_current_against_hand_inversion(gate):
    curve = extended.Curve(-40.0, *COLD)
    phi_t = thermal_voltage(kelvin(-40))
    i_f = brentq(lambda i: solve.f(i) - (gate - curve.vt0_v) / (curve.n * phi_t), 1e-9, 1e6, xtol=1e-14, rtol=1e-14)
    by_hand = curve.is_a * i_f / (1 + curve.theta_per_v * max(gate - curve.vt0_v, 0))
    assert math.exp(extended.log_current(gate, curve)) == pytest.approx(by_hand, rel=1e-9)


def test_stand_in_gives_back_its_parameters_and_crossing():
    sweeps = stand_in_sweeps()
    gate, cold, hot = extended.crossing(sweeps, -40.0, 125.0, "stand-in")

    # The reduction already lowers gm/ID at i_f = 3, so the gm/ID method reads VT0 0.3 to 0.5 mV
    # and IS 0.75 % low. Over the 0.24 V from VT0 to i_f = 50 that takes 0.03 /V off theta, and the
    # model current is right again where the curves meet.
    for found, planted in ((cold, COLD), (hot, HOT)):
        assert found.n == pytest.approx(planted[0], rel=0.002)
        assert found.vt0_v == pytest.approx(planted[1], abs=0.6e-3)
        assert found.is_a == pytest.approx(planted[2], rel=0.012)
        assert found.theta_per_v == pytest.approx(planted[3], abs=0.035)

    simulated, _ = crossing.crossing(VG, sweeps[-40.0][1], sweeps[125.0][1])
    assert 0.5 < simulated < 0.9
    assert gate == pytest.approx(simulated, abs=0.5e-3)


# HIGHEST CROSSING
def test_highest_of_two_crossings_in_both_orders():
    # the cold curve's strong reduction brings it back under the hot one near 1.1 V
    cold = extended.Curve(-40.0, 1.2, 0.40, 1e-8, 1.0)
    hot = extended.Curve(125.0, 1.25, 0.32, 1.5e-8, 0.0)
    difference = lambda v: float(extended.log_current(v, cold) - extended.log_current(v, hot))  # noqa: E731
    low, high = brentq(difference, 0.6, 0.9), brentq(difference, 0.9, 1.2)
    assert high - low > 0.2
    assert extended.meet(VG, cold, hot, "two crossings") == pytest.approx(high, abs=1e-6)
    assert extended.meet(VG, hot, cold, "two crossings") == pytest.approx(high, abs=1e-6)


def test_curves_that_never_meet_fail():
    cold = extended.Curve(-40.0, 1.2, 0.40, 1e-8, 0.0)
    hot = cold._replace(temp_c=-40.0, is_a=2e-8)
    with pytest.raises(ZtcError, match="do not cross between VG -0.400 and 1.200 V"):
        extended.meet(VG, cold, hot, "parallel")


# LIMITS
@pytest.mark.parametrize("points_past, fails", [(-1, True), (1, False)])
def test_level_at_the_sweep_end(points_past, fails):
    vg, current, gm, bulk = stand_in(125, *HOT)
    gate = HOT[1] + solve.overdrive(extended.LEVEL, HOT[0], kelvin(125))
    end = int(np.searchsorted(vg, gate)) + points_past + (1 if points_past > 0 else 0)
    cut = tuple(column[:end] for column in (vg, current, gm, bulk))
    assert (cut[0][-1] < gate) == fails
    if fails:
        with pytest.raises(ZtcError, match="at 125 C: i_f = 50 falls at VG = .* outside the sweep"):
            extended.curve(cut, 125.0, "short sweep")
    else:
        whole = extended.curve((vg, current, gm, bulk), 125.0, "whole sweep")
        assert extended.curve(cut, 125.0, "short sweep") == whole


@pytest.mark.parametrize("scale, fails", [(1.001, True), (0.999, False)])
def test_reduction_at_the_sweep_end(scale, fails):
    theta = -scale / (VG[-1] - 0.4)
    curve = extended.Curve(27.0, 1.2, 0.4, 1e-8, theta)
    if fails:
        with pytest.raises(ZtcError, match="at 27 C is not positive at VG = 1.200 V"):
            extended.log_current(VG, curve)
    else:
        assert np.isfinite(extended.log_current(VG, curve)).all()


# BAD INPUT
def test_missing_temperature_fails():
    sweeps = stand_in_sweeps()
    del sweeps[125.0]
    with pytest.raises(ZtcError, match="stand-in: no sweep at 125 C for the extended form"):
        extended.crossing(sweeps, -40.0, 125.0, "stand-in")


def test_sweep_without_bulk_current_fails():
    sweeps = stand_in_sweeps()
    sweeps[-40.0] = sweeps[-40.0][:3]
    with pytest.raises(ZtcError, match="at -40 C: a sweep needs VG, ID, gm and the bulk current"):
        extended.crossing(sweeps, -40.0, 125.0, "stand-in")


def test_garbled_current_fails():
    sweeps = stand_in_sweeps()
    vg, current, gm, bulk = sweeps[125.0]
    current = current.copy()
    current[300] = math.nan
    sweeps[125.0] = (vg, current, gm, bulk)
    with pytest.raises(ZtcError, match="at 125 C: sweep holds a non-finite value"):
        extended.crossing(sweeps, -40.0, 125.0, "stand-in")
