import math
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq
from scipy.special import wrightomega

from ztc import ZtcError, kelvin, solve, thermal_voltage
from ztc.extract import channel, gm_id_point

# The mobility reduction is matched to the simulated channel current at this level. The -40 and
# 125 C curves meet at i_f 44 to 53 for the NMOS and 62 to 137 for the PMOS. Matched anywhere from
# i_f = 30 to 100, the form held every crossing of the default table within 7 mV.
LEVEL = 50.0


class Curve(NamedTuple):
    temp_c: float
    n: float
    vt0_v: float
    is_a: float
    theta_per_v: float


# ONE TEMPERATURE
def curve(sweep, temp_c, where, level=LEVEL):
    """n, VT0 and IS of one sweep by the gm/ID method, and theta of the mobility reduction
    mu = mu0 / (1 + theta (VG - VT0)) of thesis Eq. 2.41. Since VG = VT0 at i_f = 3, the
    reduction leaves IS as the gm/ID method found it."""
    vg, current, gm = channel(sweep, temp_c, where)
    n, vt0, is_a = gm_id_point(vg, current, gm, temp_c, where)
    gate = vt0 + solve.overdrive(level, n, kelvin(temp_c))
    if not vg[0] <= gate <= vg[-1]:
        raise ZtcError(f"{where} at {temp_c:g} C: i_f = {level:g} falls at VG = {gate:.3f} V, outside the "
                       f"sweep ({vg[0]:.3f} to {vg[-1]:.3f} V)")
    simulated = math.exp(np.interp(gate, vg, np.log(current)))
    theta = (is_a * level / simulated - 1) / (gate - vt0)
    return Curve(float(temp_c), n, vt0, is_a, theta)


def log_current(vg, curve):
    """ln ID in saturation: i_f from Eq. 2.20 with VS = 0, over the mobility reduction."""
    vg = np.asarray(vg, dtype=float)
    x = (vg - curve.vt0_v) / (curve.n * thermal_voltage(kelvin(curve.temp_c)))
    root = np.real(wrightomega(x + 1))  # sqrt(1 + i_f) - 1

    # Eq. 2.41 belongs to the strong-inversion model, so the reduction starts at VT0.
    reduction = 1 + curve.theta_per_v * np.maximum(vg - curve.vt0_v, 0)
    if np.any(reduction <= 0):
        raise ZtcError(f"mobility reduction 1 + theta (VG - VT0) at {curve.temp_c:g} C is not positive at "
                       f"VG = {vg[np.argmin(reduction)]:.3f} V (theta {curve.theta_per_v:g} /V)")
    return np.log(curve.is_a) + np.log(root * (root + 2)) - np.log(reduction)


# CROSSING OF TWO TEMPERATURES
def meet(vg, first, second, where):
    """Highest VG of the grid vg where the model currents of two curves meet, as on the simulated
    curves, refined between grid points."""
    vg = np.asarray(vg, dtype=float)
    difference = log_current(vg, first) - log_current(vg, second)
    change = np.flatnonzero((difference[:-1] * difference[1:] <= 0) & (difference[:-1] != difference[1:]))
    if change.size == 0:
        raise ZtcError(f"{where}: the model curves at {first.temp_c:g} C and {second.temp_c:g} C do not cross "
                       f"between VG {vg[0]:.3f} and {vg[-1]:.3f} V")
    k = change[-1]
    return brentq(lambda v: float(log_current(v, first) - log_current(v, second)), vg[k], vg[k + 1], xtol=1e-9)


def crossing(sweeps, cold_c, hot_c, where):
    """Predicted crossing of the cold and hot sweeps, each modelled from its own n, VT0, IS and
    theta, and the two curves."""
    for temp in (cold_c, hot_c):
        if temp not in sweeps:
            raise ZtcError(f"{where}: no sweep at {temp:g} C for the extended form")
    cold, hot = curve(sweeps[cold_c], cold_c, where), curve(sweeps[hot_c], hot_c, where)
    return meet(sweeps[cold_c][0], cold, hot, where), cold, hot
