import math
import numbers
from pathlib import Path

import numpy as np

from ztc import ZtcError, characterise, crossing, extract, kit, points, solve

BUILD = Path("build")
ROOM_C = 27.0
WARN_V = 0.010  # the tolerance of the kit check, which the tests hold the default table to


# INPUT
def check_positive(name, value, unit):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ZtcError(f"{name} must be positive in {unit}, got {value!r}")


def check_form(form):
    if form not in points.FORMS:
        raise ZtcError(f"unknown form {form!r}: expected {' or '.join(points.FORMS)}")


# SIZING
def whole_fingers(w_exact, finger_um):
    return max(1, math.floor(w_exact / finger_um + 0.5))


def plan(params, current_a, level, form="rederived"):
    """Drawn size and predicted bias of a device built from fingers like the one in params."""
    kind, value = solve.parse_level(level)
    check_form(form)
    check_positive("current", current_a, "A")
    rederived = form == "rederived"
    where = f"{params.device} finger {params.w_um:g}/{params.l_um:g} um {params.corner}"
    if kind == "ztc":
        i_f = solve.ifz(params.alpha_mu, params.alpha_vt0_v_per_k, params.n, rederived, where)
    elif kind == "gztc":
        i_f = solve.ifgz(params.alpha_mu, params.alpha_vt0_v_per_k, params.n, rederived, where)
    else:
        i_f = value

    # Eq. 3.47
    w_exact = params.l_um * current_a / (params.is_square_a * i_f)
    fingers = whole_fingers(w_exact, params.w_um)
    w = fingers * params.w_um
    i_f_drawn = current_a / (params.is_square_a * w / params.l_um)

    figures = {
        "w_total": w,
        "w_finger": params.w_um,
        "l": params.l_um,
        "fingers": fingers,
        "w_exact": w_exact,
        "i_f": i_f,
        "i_f_drawn": i_f_drawn,
        "vgs_drawn": params.vt0_v + solve.overdrive(i_f_drawn, params.n),
    }
    if kind == "ztc":
        figures["vgz_predicted"] = params.vt0_v + solve.overdrive(i_f, params.n)
        figures["idz_predicted"] = params.is_square_a * w / params.l_um * i_f
    elif kind == "gztc":
        figures["vggz_predicted"] = params.vt0_v + solve.overdrive(i_f, params.n)
    return figures


def bias_point(sweeps, level, predicted, current_a):
    """The simulated bias point of the drawn device first, then the prediction and the difference.

    The bias point is the -40/125 C crossing of the I-V curves (ztc), of the gm curves (gztc), or
    the gate voltage that gives the current at 27 C (if=X)."""
    kind, _ = solve.parse_level(level)
    cold, hot = points.PAIRS[0]
    vg = sweeps[cold][0]
    if kind == "ztc":
        gate, current = crossing.crossing(vg, sweeps[cold][1], sweeps[hot][1])
        return {"vgz_simulated": gate, "idz_simulated": current,
                "vgz_predicted": predicted["vgz_predicted"], "vgz_difference": predicted["vgz_predicted"] - gate,
                "idz_predicted": predicted["idz_predicted"],
                "idz_difference": predicted["idz_predicted"] / current - 1}
    if kind == "gztc":
        gate, _ = crossing.crossing(vg, sweeps[cold][2], sweeps[hot][2])
        return {"vggz_simulated": gate, "vggz_predicted": predicted["vggz_predicted"],
                "vggz_difference": predicted["vggz_predicted"] - gate}
    room = sweeps[ROOM_C]
    gate, _ = crossing.crossing(room[0], room[1], np.full(room[1].shape, current_a))
    return {"vgs_simulated": gate, "vgs_predicted": predicted["vgs_drawn"],
            "vgs_difference": predicted["vgs_drawn"] - gate}


def characterised_lengths():
    return min(l for _, l in kit.DEFAULT_SIZES), max(l for _, l in kit.DEFAULT_SIZES)


def warnings(figures, l_um):
    """Why the printed bias point should not be taken from the prediction alone."""
    found = []
    for name in ("vgz", "vggz", "vgs"):
        difference = figures.get(f"{name}_difference")
        if difference is not None and not abs(difference) <= WARN_V:
            found.append(f"the predicted {name.upper()} lies {difference * 1e3:+.1f} mV from the simulated one, "
                         f"beyond the {WARN_V * 1e3:g} mV of the kit check, so bias at {name}_simulated")
    shortest, longest = characterised_lengths()
    if not shortest <= l_um <= longest:
        found.append(f"L {l_um:g} um lies outside the characterised table ({shortest:g} to {longest:g} um), "
                     f"where the kit check has not held the level equations")
    return found


def size_device(device, current_a, l_um, finger_um, level, corner, form="rederived", root=BUILD, jobs=None):
    """Size a device for current_a at the given level, then simulate the drawn device."""
    kit.check_device(device)
    kit.check_corner(corner)
    check_positive("current", current_a, "A")
    check_positive("length L", l_um, "um")
    check_positive("finger width", finger_um, "um")
    kit.check_length(l_um)
    kit.check_finger_width(finger_um)
    solve.parse_level(level)
    check_form(form)
    jobs = characterise.cores() if jobs is None else jobs

    # one finger
    finger = characterise.Run(device, float(finger_um), float(l_um), 1, corner, kit.TEMPERATURES)
    sweeps = characterise.run_sweeps([finger], jobs, root)[finger]
    params = extract.extract(sweeps, device, finger.w_um, finger.l_um, 1, corner, sorted(sweeps))
    figures = plan(params, current_a, level, form)

    # drawn device
    if figures["fingers"] > 1:
        drawn = characterise.Run(device, figures["w_total"], finger.l_um, figures["fingers"], corner, kit.TEMPERATURES)
        sweeps = characterise.run_sweeps([drawn], jobs, root)[drawn]
    drawn_size = {name: figures.pop(name) for name in ("w_total", "w_finger", "l", "fingers")}
    bias = bias_point(sweeps, level, figures, current_a)
    rest = {name: value for name, value in figures.items() if name not in bias and name != "vgs_drawn"}
    return drawn_size | bias | rest
