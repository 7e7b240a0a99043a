import math

import pytest

from ztc import T0_K, ZtcError, thermal_voltage
from ztc import solve

# thesis example: alpha_mu -2.5, alpha_VT0 -0.5 mV/C, n 1.3 (Appendix C)
EXAMPLE = (-2.5, -0.5e-3, 1.3)


# THESIS EXAMPLE, RECOMPUTED
def test_example_levels():
    assert solve.ifz(*EXAMPLE) == pytest.approx(18.30, abs=0.005)
    assert solve.ifz(*EXAMPLE, rederived=True) == pytest.approx(15.59, abs=0.005)
    assert solve.ifgz(*EXAMPLE) == pytest.approx(9.15, abs=0.005)
    assert solve.ifgz(*EXAMPLE, rederived=True) == pytest.approx(4.95, abs=0.005)


def test_example_by_hand():
    # Eq. 2.74 written out at the root, without the module's helpers
    term = 0.5e-3 * 1.602176634e-19 / (1.3 * 1.380649e-23)
    i_f = solve.ifz(*EXAMPLE)
    root = math.sqrt(1 + i_f)
    right = (-2.5 + 2) / 2 * (-i_f / (root + 1)) + root - 2 + math.log(root - 1)
    assert right == pytest.approx(term, rel=1e-9)
    assert term == pytest.approx(4.4633, abs=1e-4)


# LIMITING CASES
@pytest.mark.parametrize("rederived", [False, True])
def test_alpha_mu_minus_two_gives_eq_2_75(rederived):
    i_f = solve.ifz(-2.0, -0.7e-3, 1.25, rederived=rederived)
    assert solve.f(i_f) == pytest.approx(solve.vt0_term(-0.7e-3, 1.25), rel=1e-9)


@pytest.mark.parametrize("rederived", [False, True])
def test_eq_2_89_at_zero_tc_gives_ifz(rederived):
    assert solve.if0(0.0, *EXAMPLE, rederived=rederived) == pytest.approx(
        solve.ifz(*EXAMPLE, rederived=rederived), rel=1e-9)


@pytest.mark.parametrize("rederived", [False, True])
@pytest.mark.parametrize("tc", [-2e-3, 1e-3, 5e-3])
def test_eq_2_89_round_trip(rederived, tc):
    i_f = solve.if0(tc, *EXAMPLE, rederived=rederived)
    assert solve.tc_i(i_f, *EXAMPLE, rederived=rederived) == pytest.approx(tc, rel=1e-6)


# THE MODEL AT A FIXED GATE VOLTAGE
# IS ~ T^(alpha_mu + 2) and VT0 linear in T, with the example's parameters
def drift(i_f0, quantity):
    """Relative slope at T0 of a quantity of (kelvin, i_f), with the gate held where i_f(T0) = i_f0."""
    alpha_mu, alpha_vt0, n = EXAMPLE
    vt0 = 0.3
    gate = vt0 + solve.overdrive(i_f0, n)

    def value(kelvin):
        overdrive = (gate - (vt0 + alpha_vt0 * (kelvin - T0_K))) / (n * thermal_voltage(kelvin))
        return (kelvin / T0_K) ** (alpha_mu + 2) * quantity(kelvin, solve_level(overdrive))

    return (value(T0_K + 0.01) - value(T0_K - 0.01)) / 0.02 / value(T0_K)


def current(kelvin, i_f):
    return i_f


def gate_transconductance(kelvin, i_f):
    return (math.sqrt(1 + i_f) - 1) / thermal_voltage(kelvin)  # Eq. 2.93


@pytest.mark.parametrize("rederived, flat", [(True, True), (False, False)])
def test_ztc_forms_against_the_model(rederived, flat):
    assert (abs(drift(solve.ifz(*EXAMPLE, rederived=rederived), current)) < 1e-7) == flat


@pytest.mark.parametrize("rederived, flat", [(True, True), (False, False)])
def test_gztc_forms_against_the_model(rederived, flat):
    assert (abs(drift(solve.ifgz(*EXAMPLE, rederived=rederived), gate_transconductance)) < 1e-7) == flat


def solve_level(target):
    low, high = 1e-6, 1e6
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if solve.f(middle) < target else (low, middle)
    return low


# POINTS OF A DEVICE
class Parameters:
    device, w_um, l_um, corner = "sg13_lv_nmos", 2.0, 4.0, "tt"
    n, vt0_v, is_a = 1.3, 0.3, 0.25e-6
    alpha_mu, alpha_vt0_v_per_k = -2.5, -0.5e-3


def test_device_points():
    point = solve.solve(Parameters)
    assert point.i_fz == pytest.approx(18.30, abs=0.005)
    assert point.vgz_v == pytest.approx(0.3 + 1.3 * thermal_voltage(T0_K) * solve.f(point.i_fz), rel=1e-12)
    assert point.idz_a == pytest.approx(0.25e-6 * point.i_fz, rel=1e-12)
    assert point.vggz_v < point.vgz_v
    assert point.gm_over_id_z == pytest.approx(2 / (1.3 * thermal_voltage(T0_K) * (math.sqrt(1 + point.i_fz) + 1)))


# NO ROOT
def test_no_root_names_device_and_corner():
    class Far(Parameters):
        alpha_vt0_v_per_k = -1.0
    with pytest.raises(ZtcError, match=r"sg13_lv_nmos 2/4 um tt: Eq\. 2\.74"):
        solve.solve(Far)

