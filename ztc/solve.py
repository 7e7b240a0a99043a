import math
import numbers
from dataclasses import dataclass

from scipy.optimize import brentq

from ztc import T0_K, ZtcError, thermal_voltage

BRACKET = (0.01, 1e5)


def f(i_f):
    root = math.sqrt(1 + i_f)
    return root - 2 + math.log(root - 1)


def vt0_term(alpha_vt0, n, kelvin=T0_K):
    """|alpha_VT0| q / (n k), the left side of Eq. 2.74, 2.89 and 2.94."""
    return abs(alpha_vt0) * kelvin / (n * thermal_voltage(kelvin))


# LEVEL EQUATIONS
# Each returns the residual of one equation at i_f. The printed forms carry the slip of the
# printed Eq. 2.68 (derivative of f taken as 1/(2(sqrt(1+i_f)+1))); the re-derived forms use
# 1/(2(sqrt(1+i_f)-1)), as Eq. 2.83 has it.
def ztc_printed(i_f, alpha_mu, term):
    root = math.sqrt(1 + i_f)
    return (alpha_mu + 2) / 2 * (-i_f / (root + 1)) + f(i_f) - term


def ztc_rederived(i_f, alpha_mu, term):
    return f(i_f) - (alpha_mu + 2) / 2 * (math.sqrt(1 + i_f) + 1) - term


def gztc_printed(i_f, alpha_mu, term):
    root = math.sqrt(1 + i_f)
    return alpha_mu * (root - 1) - 2 + (root + 1) / root * (term + 2 - math.log(root - 1))


def gztc_rederived(i_f, alpha_mu, term):
    return f(i_f) - (alpha_mu + 1) * math.sqrt(1 + i_f) - term


def tci_printed(i_f, alpha_mu, term, kelvin=T0_K):
    """TC_I that Eq. 2.89 gives for a level i_f0 (1/K)."""
    root = math.sqrt(1 + i_f)
    return 2 / kelvin * ((term - f(i_f)) * (root + 1) / i_f + (alpha_mu + 2) / 2)


def tci_rederived(i_f, alpha_mu, term, kelvin=T0_K):
    return 2 / kelvin * ((term - f(i_f)) / (math.sqrt(1 + i_f) + 1) + (alpha_mu + 2) / 2)


# INPUT
def check_number(value, name):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ZtcError(f"{name} must be a finite number, got {value!r}")


def check_parameters(alpha_mu, alpha_vt0, n):
    """Refuse parameters that the level equations would take silently or fail on."""
    for value, name in ((alpha_mu, "alpha_mu"), (alpha_vt0, "alpha_VT0"), (n, "n")):
        check_number(value, name)
    if n < 1:
        raise ZtcError(f"n {n:g} is below 1: the slope factor is 1 + Cdep/Cox")
    # The equations take the magnitude, so a positive slope would pass for its negative.
    if alpha_vt0 >= 0:
        raise ZtcError(f"alpha_VT0 {alpha_vt0:g} V/K is not negative: VT0 falls as the temperature rises")


def check_level(i_f, name="i_f"):
    check_number(i_f, name)
    if i_f <= 0:
        raise ZtcError(f"{name} {i_f:g} is not a positive inversion level")


# ROOTS
def root(residual, name, where):
    low, high = BRACKET
    if residual(low) * residual(high) > 0:
        raise ZtcError(f"{where or 'solve'}: {name} has no root for i_f in [{low:g}, {high:g}]")
    return brentq(residual, low, high, xtol=1e-12, rtol=1e-12)


def describe(alpha_mu, alpha_vt0, n):
    return f"alpha_mu {alpha_mu:g}, alpha_VT0 {alpha_vt0:g} V/K, n {n:g}"


def ifz(alpha_mu, alpha_vt0, n, rederived=False, where=""):
    """ZTC level, Eq. 2.74 or its re-derived form."""
    check_parameters(alpha_mu, alpha_vt0, n)
    equation = ztc_rederived if rederived else ztc_printed
    term = vt0_term(alpha_vt0, n)
    name = f"Eq. 2.74{' re-derived' if rederived else ''} ({describe(alpha_mu, alpha_vt0, n)})"
    return root(lambda i_f: equation(i_f, alpha_mu, term), name, where)


def ifgz(alpha_mu, alpha_vt0, n, rederived=False, where=""):
    """GZTC level, Eq. 2.94 or its re-derived form."""
    check_parameters(alpha_mu, alpha_vt0, n)
    equation = gztc_rederived if rederived else gztc_printed
    term = vt0_term(alpha_vt0, n)
    name = f"Eq. 2.94{' re-derived' if rederived else ''} ({describe(alpha_mu, alpha_vt0, n)})"
    return root(lambda i_f: equation(i_f, alpha_mu, term), name, where)


def if0(tc_i, alpha_mu, alpha_vt0, n, rederived=False, where=""):
    """Level i_f0 of a current with temperature coefficient tc_i in 1/K (Eq. 2.89)."""
    check_parameters(alpha_mu, alpha_vt0, n)
    check_number(tc_i, "TC_I")
    equation = tci_rederived if rederived else tci_printed
    term = vt0_term(alpha_vt0, n)
    name = f"Eq. 2.89{' re-derived' if rederived else ''} at TC_I {tc_i:g}/K ({describe(alpha_mu, alpha_vt0, n)})"
    return root(lambda i_f: equation(i_f, alpha_mu, term) - tc_i, name, where)


def tc_i(i_f, alpha_mu, alpha_vt0, n, rederived=False):
    check_parameters(alpha_mu, alpha_vt0, n)
    check_level(i_f, "i_f0")
    equation = tci_rederived if rederived else tci_printed
    return equation(i_f, alpha_mu, vt0_term(alpha_vt0, n))


def overdrive(i_f, n, kelvin=T0_K):
    """Eq. 2.76 and 2.95 with VS = 0."""
    return n * thermal_voltage(kelvin) * f(i_f)


def gm_over_id(i_f, n, kelvin=T0_K):
    """Gate transconductance over current (Eq. 2.77 divided by n)."""
    return 2 / (n * thermal_voltage(kelvin) * (math.sqrt(1 + i_f) + 1))


# BIAS POINTS OF ONE DEVICE
@dataclass
class Solution:
    i_fz: float
    i_fz_rederived: float
    i_fgz: float
    i_fgz_rederived: float
    vgz_v: float
    vgz_rederived_v: float
    vggz_v: float
    vggz_rederived_v: float
    idz_a: float
    idz_rederived_a: float
    igz_a: float
    igz_rederived_a: float
    overdrive_z_v: float
    overdrive_gz_v: float
    gm_over_id_z: float
    gm_over_id_gz: float


def solve(parameters):
    """ZTC and GZTC points of one device, size and corner from its extracted parameters."""
    p = parameters
    where = f"{p.device} {p.w_um:g}/{p.l_um:g} um {p.corner}"
    levels = {
        "z": ifz(p.alpha_mu, p.alpha_vt0_v_per_k, p.n, False, where),
        "zr": ifz(p.alpha_mu, p.alpha_vt0_v_per_k, p.n, True, where),
        "gz": ifgz(p.alpha_mu, p.alpha_vt0_v_per_k, p.n, False, where),
        "gzr": ifgz(p.alpha_mu, p.alpha_vt0_v_per_k, p.n, True, where),
    }
    gate = {name: p.vt0_v + overdrive(value, p.n) for name, value in levels.items()}
    return Solution(
        i_fz=levels["z"], i_fz_rederived=levels["zr"], i_fgz=levels["gz"], i_fgz_rederived=levels["gzr"],
        vgz_v=gate["z"], vgz_rederived_v=gate["zr"], vggz_v=gate["gz"], vggz_rederived_v=gate["gzr"],
        idz_a=p.is_a * levels["z"], idz_rederived_a=p.is_a * levels["zr"],
        igz_a=p.is_a * levels["gz"], igz_rederived_a=p.is_a * levels["gzr"],
        overdrive_z_v=overdrive(levels["z"], p.n), overdrive_gz_v=overdrive(levels["gz"], p.n),
        gm_over_id_z=gm_over_id(levels["z"], p.n), gm_over_id_gz=gm_over_id(levels["gz"], p.n))


# LEVELS BY NAME
LEVELS = ("ztc", "gztc")


def parse_level(text):
    """('ztc', None), ('gztc', None) or ('if', X) from ztc, gztc or if=X, in any case."""
    words = str(text).strip().lower()
    if words in LEVELS:
        return words, None
    if words.startswith("if="):
        try:
            value = float(words[3:])
        except ValueError:
            value = math.nan
        if math.isfinite(value) and value > 0:
            return "if", value
    raise ZtcError(f"level {text!r} is not ztc, gztc or if=X with X a positive number")
