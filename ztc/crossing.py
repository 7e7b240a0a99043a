from itertools import combinations

import numpy as np

from ztc import ZtcError

KINDS = {"id": 1, "gm": 2}


def crossing(vg, a, b):
    vg, a, b = (np.asarray(values, dtype=float) for values in (vg, a, b))
    if not (vg.ndim == 1 and vg.shape == a.shape == b.shape and vg.size >= 2):
        raise ZtcError(f"crossing needs two curves on one VG grid of at least 2 points, "
                       f"got shapes {vg.shape}, {a.shape}, {b.shape}")
    if not (np.isfinite(vg).all() and np.isfinite(a).all() and np.isfinite(b).all()):
        raise ZtcError("crossing got a curve with a value that is not a number")

    difference = a - b
    left, right = difference[:-1], difference[1:]
    index = np.flatnonzero((left * right <= 0) & ((left != 0) | (right != 0)))
    if index.size == 0:
        raise ZtcError(f"the curves do not cross between VG {vg.min():.4g} and {vg.max():.4g} V")

    # Far below threshold both currents sit at the solver's noise floor and cross at random,
    # so the highest VG of all sign changes is taken.
    fraction = difference[index] / (difference[index] - difference[index + 1])
    at = vg[index] + fraction * (vg[index + 1] - vg[index])
    best = np.argmax(at)
    k = index[best]
    value = a[k] + fraction[best] * (a[k + 1] - a[k])
    return float(at[best]), float(value)


def pair_crossings(sweeps, kind="id"):
    if kind not in KINDS:
        raise ZtcError(f"unknown crossing kind {kind!r}: expected id or gm")
    temps = sorted(sweeps)
    if len(temps) < 2:
        raise ZtcError(f"pair crossings need at least two temperatures, got {temps}")
    vg = sweeps[temps[0]][0]
    for temp in temps[1:]:
        if not np.array_equal(sweeps[temp][0], vg):
            raise ZtcError(f"the sweep at {temp:g} C has another VG grid than at {temps[0]:g} C")

    pairs = {}
    for cold, hot in combinations(temps, 2):
        try:
            pairs[cold, hot] = crossing(vg, sweeps[cold][KINDS[kind]], sweeps[hot][KINDS[kind]])
        except ZtcError as error:
            raise ZtcError(f"{kind} at {cold:g} C and {hot:g} C: {error}") from None
    return pairs
