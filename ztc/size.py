import math
import numbers
from pathlib import Path

import numpy as np

from ztc import ZtcError, characterise, crossing, extract, kit, points, solve

BUILD = Path("build")
ROOM_C = 27.0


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


def simulated(sweeps, level, vgs):
    kind, _ = solve.parse_level(level)
    cold, hot = points.PAIRS[0]
    vg = sweeps[cold][0]
    if kind == "ztc":
        gate, current = crossing.crossing(vg, sweeps[cold][1], sweeps[hot][1])
        return {"idz_simulated": current, "vgz_simulated": gate}
    if kind == "gztc":
        gate, _ = crossing.crossing(vg, sweeps[cold][2], sweeps[hot][2])
        return {"vggz_simulated": gate}
    return {"id_simulated": float(np.interp(vgs, sweeps[ROOM_C][0], sweeps[ROOM_C][1]))}


def size_device(device, current_a, l_um, finger_um, level, corner, form="rederived", root=BUILD, jobs=None):
    """Size a device for current_a at the given level, then simulate the drawn device."""
    kit.check_device(device)
    kit.check_corner(corner)
    check_positive("current", current_a, "A")
    check_positive("length L", l_um, "um")
    check_positive("finger width", finger_um, "um")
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
    figures.update(simulated(sweeps, level, figures["vgs_drawn"]))
    return figures
