import math
import numbers
from functools import partial
from pathlib import Path

from scipy.optimize import brentq

from ztc import ZtcError, kit, solve
from ztc.pelgrom import coefficients_of

GRID_UM = 0.01
MAX_W_UM = 1e6

# MODEL MARGIN
# The worst excess of a Monte Carlo sigma over the model's among the check pairs of doc/margin.py,
# rounded up, from the run named in the tool notes, section Margin of the mismatch model (2.08 % for
# the offset and 3.86 % for the current ratio). pair and mirror size for the target divided by one
# plus it.
MARGIN = {"pair": 0.021, "mirror": 0.039}


def offset_sigma_v(coefficients, gm_over_id, w_um, l_um):
    """sigma(VOS) of a differential pair."""
    return math.hypot(coefficients.sigma_dvt_v(w_um, l_um), coefficients.sigma_dbeta(w_um, l_um) / gm_over_id)


def ratio_sigma(coefficients, gm_over_id, w_um, l_um):
    """sigma(dI/I) of a current mirror pair."""
    return math.hypot(gm_over_id * coefficients.sigma_dvt_v(w_um, l_um), coefficients.sigma_dbeta(w_um, l_um))


def require_positive(value, name):
    if not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ZtcError(f"{name} must be a positive number, got {value!r}")


def device_parameters(device, build, length_um=None):
    """The device's tt row of the parameter view, at the L nearest length_um or else the longest L."""
    from ztc.extract import read_parameters

    path = Path(build) / "kit" / "parameters.csv"
    if not path.is_file():
        raise ZtcError(f"{path} is missing, run ztc characterise and ztc extract first")
    rows = [p for p in read_parameters(path) if p.device == device and p.corner == "tt"]
    if not rows:
        raise ZtcError(f"{path} has no tt row for {device}, run ztc characterise and ztc extract first")
    if length_um is None:
        return max(rows, key=lambda p: (p.l_um, p.w_um))
    return min(rows, key=lambda p: (abs(p.l_um - length_um), -p.w_um))


def level_if(level, params):
    """i_f of a level: ztc and gztc by the re-derived Eq. 2.74 and 2.94, or if=X."""
    where = f"{params.device} {params.w_um:g}/{params.l_um:g} um tt"
    kind, value = solve.parse_level(level)
    if kind == "ztc":
        return solve.ifz(params.alpha_mu, params.alpha_vt0_v_per_k, params.n, rederived=True, where=where)
    if kind == "gztc":
        return solve.ifgz(params.alpha_mu, params.alpha_vt0_v_per_k, params.n, rederived=True, where=where)
    return value


def ceil_grid(value):
    # The margin rounds a value that float or root-finder error left just below a grid point
    # upwards, so that the rounded size never falls short of the target.
    return round(math.ceil(value * (1 + 1e-9) / GRID_UM) * GRID_UM, 9)


def matched_size(sigma_of, target, current_a, params, level=None, length_um=None):
    """W and L of one device of a matched pair whose sigma_of(gm/ID, W, L) stays at most target.

    With a level, W/L follows from the current and IS per square, and the area from the target,
    or L is the given length. Every term of the mismatch scales as 1/(WL) when W and L grow by the
    same factor, so at a fixed W/L the sigma falls as 1/sqrt(WL). Without a level, L is the given
    length (else the parameter row's) and W the narrowest that meets the target. The expected sigma
    is that of the rounded size at its own level."""
    require_positive(target, "sigma")
    require_positive(current_a, "current")
    if length_um is not None:
        require_positive(length_um, "length")

    def level_at(w, l):
        return current_a / (params.is_square_a * w / l)

    def sigma_at(w, l):
        return sigma_of(solve.gm_over_id(level_at(w, l), params.n), w, l)

    if level is not None:
        i_f = level_if(level, params)
        aspect = current_a / (params.is_square_a * i_f)
        if length_um is None:
            unit = sigma_of(solve.gm_over_id(i_f, params.n), math.sqrt(aspect), 1 / math.sqrt(aspect))
            area = (unit / target) ** 2
            w, l = math.sqrt(area * aspect), math.sqrt(area / aspect)
            scale = max(1.0, kit.MIN_W_UM / w, kit.MIN_L_UM / l)
            w, l = w * scale, l * scale
        else:
            w, l = aspect * length_um, length_um
            if w < kit.MIN_W_UM:
                raise ZtcError(f"level {level} at L {l:g} um gives W {w:.4g} um, below the kit's "
                               f"{kit.MIN_W_UM:g} um")
    else:
        # without a length the mirror takes the length of the parameter row, the longest characterised
        l = params.l_um if length_um is None else length_um
        if sigma_at(MAX_W_UM, l) > target:
            raise ZtcError(f"no W up to {MAX_W_UM:g} um at L {l:g} um meets sigma {target:g}")
        w = kit.MIN_W_UM if sigma_at(kit.MIN_W_UM, l) <= target else brentq(
            lambda w: sigma_at(w, l) - target, kit.MIN_W_UM, MAX_W_UM, xtol=1e-12, rtol=1e-12)
    kit.check_length(l)

    w = ceil_grid(w)
    if length_um is None and level is not None:
        l = ceil_grid(l)
    expected = sigma_at(w, l)
    if expected > target:
        raise ZtcError(f"W/L {w:g}/{l:g} um at level {level} gives sigma {expected:.4g}, above the asked "
                       f"{target:g}: L must be at least {ceil_grid(l * expected / target):g} um")
    return {"area_um2": w * l, "w": w, "l": l, "i_f": level_at(w, l),
            "gm_over_id": solve.gm_over_id(level_at(w, l), params.n), "expected": expected}


def with_margin(sigma_of, margin):
    """sigma_of raised by the model's margin."""
    if isinstance(margin, bool) or not isinstance(margin, numbers.Real) or not 0 <= margin < 1:
        raise ZtcError(f"margin must be a number from 0 to below 1, got {margin!r}")

    def sigma(gm_over_id, w_um, l_um):
        return (1 + margin) * sigma_of(gm_over_id, w_um, l_um)
    return sigma


def expected_figures(size, name, margin):
    """The model's sigma, the margin and the expected sigma, which is the model's raised by the margin."""
    expected = size.pop("expected")
    size.update({f"{name}_model": expected / (1 + margin), "margin": margin, f"{name}_expected": expected})
    return size


def size_pair(device, sigma_vos_v, current_a, level, length_um=None, build="build", margin=None):
    """Differential pair with input offset sigma_vos_v; current_a flows in each device."""
    kit.check_device(device)
    if level is None:
        raise ZtcError("a differential pair needs --level")
    margin = MARGIN["pair"] if margin is None else margin
    coefficients = coefficients_of(device, build)
    params = device_parameters(device, build, length_um)
    size = matched_size(with_margin(partial(offset_sigma_v, coefficients), margin), sigma_vos_v, current_a, params,
                        level, length_um)
    return expected_figures(size, "sigma_vos", margin)


def size_mirror(device, sigma_ratio, current_a, level=None, length_um=None, build="build", margin=None):
    """Current mirror pair whose current ratio has sigma sigma_ratio; current_a flows in each device."""
    kit.check_device(device)
    margin = MARGIN["mirror"] if margin is None else margin
    coefficients = coefficients_of(device, build)
    params = device_parameters(device, build, length_um)
    size = matched_size(with_margin(partial(ratio_sigma, coefficients), margin), sigma_ratio, current_a, params,
                        level, length_um)
    return expected_figures(size, "sigma_ratio", margin)
