import math

import pytest

from conftest import figures, run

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


# HAND CALCULATION
# The equations are typed here from the thesis text and from the re-derived forms, apart from
# ztc.solve, so that a slip in one of the code's residuals moves its root away from the one here.
CHARGE = 1.602176634e-19  # C
BOLTZMANN = 1.380649e-23  # J/K
ROOM_K = 300.15  # T0

# as extracted at tt: 10/2 um NMOS, 10/10 um PMOS
KIT = ((-1.958, -0.688e-3, 1.2135), (-0.626, -0.371e-3, 1.2091))


def hand_f(i_f):
    return math.sqrt(1 + i_f) - 2 + math.log(math.sqrt(1 + i_f) - 1)  # Eq. 2.81


def left_side(alpha_vt0, n):
    return abs(alpha_vt0) * CHARGE / (n * BOLTZMANN)


# as printed, right side minus left side
def printed_2_74(i_f, alpha_mu, alpha_vt0, n):
    return (alpha_mu + 2) / 2 * (-i_f / (math.sqrt(1 + i_f) + 1)) + hand_f(i_f) - left_side(alpha_vt0, n)


def printed_2_94(i_f, alpha_mu, alpha_vt0, n):
    root = math.sqrt(1 + i_f)
    return alpha_mu * (root - 1) - 2 + (root + 1) / root * (left_side(alpha_vt0, n) + 2 - math.log(root - 1))


def printed_2_89(i_f, tc_i, alpha_mu, alpha_vt0, n):
    slope = tc_i * ROOM_K / 2 - (alpha_mu + 2) / 2
    return slope * i_f / (math.sqrt(1 + i_f) + 1) + hand_f(i_f) - left_side(alpha_vt0, n)


# re-derived
def rederived_ztc(i_f, alpha_mu, alpha_vt0, n):
    return hand_f(i_f) - (alpha_mu + 2) / 2 * (math.sqrt(1 + i_f) + 1) - left_side(alpha_vt0, n)


def rederived_gztc(i_f, alpha_mu, alpha_vt0, n):
    return hand_f(i_f) - (alpha_mu + 1) * math.sqrt(1 + i_f) - left_side(alpha_vt0, n)


def rederived_2_89(i_f, tc_i, alpha_mu, alpha_vt0, n):
    slope = tc_i * ROOM_K / 2 - (alpha_mu + 2) / 2
    return hand_f(i_f) + slope * (math.sqrt(1 + i_f) + 1) - left_side(alpha_vt0, n)


def hand_root(residual):
    """Bisection on a log scale over the solver's bracket."""
    low, high = 0.01, 1e5
    if residual(low) * residual(high) > 0:
        pytest.fail("the hand residual does not change sign for i_f in [0.01, 1e5]")
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (low, middle) if residual(low) * residual(middle) <= 0 else (middle, high)
    return math.sqrt(low * high)


def agrees(level, residual):
    return math.isclose(level, hand_root(residual), rel_tol=1e-9)


LEVELS = {
    "Eq. 2.74": (printed_2_74, lambda parameters: solve.ifz(*parameters)),
    "Eq. 2.74 re-derived": (rederived_ztc, lambda parameters: solve.ifz(*parameters, rederived=True)),
    "Eq. 2.94": (printed_2_94, lambda parameters: solve.ifgz(*parameters)),
    "Eq. 2.94 re-derived": (rederived_gztc, lambda parameters: solve.ifgz(*parameters, rederived=True)),
}


@pytest.mark.parametrize("equation, level", [("Eq. 2.74", 18.30), ("Eq. 2.74 re-derived", 15.59),
                                             ("Eq. 2.94", 9.15), ("Eq. 2.94 re-derived", 4.95)])
def test_example_by_hand(equation, level):
    residual = LEVELS[equation][0]
    assert hand_root(lambda i_f: residual(i_f, *EXAMPLE)) == pytest.approx(level, abs=0.005)


def test_left_side_of_example():
    assert left_side(-0.5e-3, 1.3) == pytest.approx(4.4633, abs=1e-4)


@pytest.mark.parametrize("parameters", (EXAMPLE, *KIT), ids=("example", "nmos", "pmos"))
@pytest.mark.parametrize("equation", LEVELS)
def test_levels_against_hand(equation, parameters):
    residual, level = LEVELS[equation]
    assert agrees(level(parameters), lambda i_f: residual(i_f, *parameters))


@pytest.mark.parametrize("parameters", (EXAMPLE, *KIT), ids=("example", "nmos", "pmos"))
@pytest.mark.parametrize("tc", [-2e-3, 1e-3, 5e-3])
@pytest.mark.parametrize("rederived", [False, True])
def test_eq_2_89_against_hand(rederived, tc, parameters):
    residual = rederived_2_89 if rederived else printed_2_89
    level = solve.if0(tc, *parameters, rederived=rederived)
    assert agrees(level, lambda i_f: residual(i_f, tc, *parameters))


# A SLIP IN THE CODE
# Copies of the expressions in ztc.solve, each with the sign of one term flipped. Put in place of
# the code's own, every one must fail the hand check that the code passes.
def slipped_ztc_printed(i_f, alpha_mu, term):
    return (alpha_mu + 2) / 2 * (i_f / (math.sqrt(1 + i_f) + 1)) + solve.f(i_f) - term


def slipped_ztc_rederived(i_f, alpha_mu, term):
    return solve.f(i_f) + (alpha_mu + 2) / 2 * (math.sqrt(1 + i_f) + 1) - term


def slipped_gztc_printed(i_f, alpha_mu, term):
    root = math.sqrt(1 + i_f)
    return alpha_mu * (root - 1) + 2 + (root + 1) / root * (term + 2 - math.log(root - 1))


def slipped_gztc_rederived(i_f, alpha_mu, term):
    return solve.f(i_f) - (alpha_mu - 1) * math.sqrt(1 + i_f) - term


def slipped_tci_printed(i_f, alpha_mu, term, kelvin=T0_K):
    root = math.sqrt(1 + i_f)
    return 2 / kelvin * ((term - solve.f(i_f)) * (root + 1) / i_f - (alpha_mu + 2) / 2)


def slipped_tci_rederived(i_f, alpha_mu, term, kelvin=T0_K):
    return 2 / kelvin * ((term + solve.f(i_f)) / (math.sqrt(1 + i_f) + 1) + (alpha_mu + 2) / 2)


SLIP_TC_I = 1e-3  # 1/K
SLIPS = {
    "Eq. 2.74": ("ztc_printed", slipped_ztc_printed, *LEVELS["Eq. 2.74"]),
    "Eq. 2.74 re-derived": ("ztc_rederived", slipped_ztc_rederived, *LEVELS["Eq. 2.74 re-derived"]),
    "Eq. 2.94": ("gztc_printed", slipped_gztc_printed, *LEVELS["Eq. 2.94"]),
    "Eq. 2.94 re-derived": ("gztc_rederived", slipped_gztc_rederived, *LEVELS["Eq. 2.94 re-derived"]),
    "Eq. 2.89": ("tci_printed", slipped_tci_printed,
                 lambda i_f, *parameters: printed_2_89(i_f, SLIP_TC_I, *parameters),
                 lambda parameters: solve.if0(SLIP_TC_I, *parameters)),
    "Eq. 2.89 re-derived": ("tci_rederived", slipped_tci_rederived,
                            lambda i_f, *parameters: rederived_2_89(i_f, SLIP_TC_I, *parameters),
                            lambda parameters: solve.if0(SLIP_TC_I, *parameters, rederived=True)),
}


@pytest.mark.parametrize("equation", SLIPS)
def test_slipped_residual_fails_hand_check(monkeypatch, equation):
    name, slipped, residual, level = SLIPS[equation]
    hand = lambda i_f: residual(i_f, *EXAMPLE)
    assert agrees(level(EXAMPLE), hand)

    monkeypatch.setattr(solve, name, slipped)
    assert not agrees(level(EXAMPLE), hand)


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
    assert point.idz_rederived_a == pytest.approx(0.25e-6 * point.i_fz_rederived, rel=1e-12)
    assert point.vggz_v < point.vgz_v
    assert point.gm_over_id_z == pytest.approx(2 / (1.3 * thermal_voltage(T0_K) * (math.sqrt(1 + point.i_fz) + 1)))


# NO ROOT
def test_no_root_names_device_and_corner():
    class Far(Parameters):
        alpha_vt0_v_per_k = -1.0
    with pytest.raises(ZtcError, match=r"sg13_lv_nmos 2/4 um tt: Eq\. 2\.74"):
        solve.solve(Far)



# TC_I OF A LEVEL THROUGH THE COMMAND
def hand_tc_i(i_f, alpha_mu, alpha_vt0, n, rederived):
    """TC_I of a level from Eq. 2.89 solved for TC_I in closed form, as printed or re-derived."""
    root = math.sqrt(1 + i_f)
    gap = left_side(alpha_vt0, n) - hand_f(i_f)
    slope = gap / (root + 1) if rederived else gap * (root + 1) / i_f
    return 2 / ROOM_K * (slope + (alpha_mu + 2) / 2)


def test_tc_i_of_solve_against_hand(capsys):
    # 10/2 um NMOS at tt, at the re-derived GZTC level of the design review's finding G1
    alpha_mu, alpha_vt0, n = KIT[0]
    code, out, err = run(capsys, "solve", "--alpha-mu", alpha_mu, "--alpha-vt0", alpha_vt0, "--n", n, "--if0", 13.81)
    assert code == 0, err
    printed = figures(out)
    assert printed["tc_i"] == pytest.approx(hand_tc_i(13.81, alpha_mu, alpha_vt0, n, False), rel=1e-3)
    assert printed["tc_i_rederived"] == pytest.approx(hand_tc_i(13.81, alpha_mu, alpha_vt0, n, True), rel=1e-3)

    # the two forms differ by far more than the tolerance, so a swapped form fails
    assert printed["tc_i"] / printed["tc_i_rederived"] > 1.5
    assert printed["tc_i_rederived"] == pytest.approx(5205e-6, rel=0.01)


def test_if0_of_solve_against_hand(capsys):
    alpha_mu, alpha_vt0, n = KIT[0]
    code, out, err = run(capsys, "solve", "--alpha-mu", alpha_mu, "--alpha-vt0", alpha_vt0, "--n", n,
                         "--tc-i", "5205u")
    assert code == 0, err
    printed = figures(out)
    assert hand_tc_i(printed["if0"], alpha_mu, alpha_vt0, n, False) == pytest.approx(5205e-6, rel=1e-3)
    assert hand_tc_i(printed["if0_rederived"], alpha_mu, alpha_vt0, n, True) == pytest.approx(5205e-6, rel=1e-3)
