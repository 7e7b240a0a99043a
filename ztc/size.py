import math
import numbers
import re
from pathlib import Path

import numpy as np

from ztc import ZtcError, characterise, crossing, extract, kit, points, solve

BUILD = Path("build")
LEVELS = ("ztc", "gztc")
ROOM_C = 27.0
SUFFIXES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
CURRENT = re.compile(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*([fpnum]?)a?\s*", re.IGNORECASE)


# INPUT
def parse_current(text):
    """Current in A, with an optional SPICE suffix (5e-6, 5u or 5uA)."""
    match = CURRENT.fullmatch(str(text))
    if not match:
        raise ZtcError(f"current {text!r} is not a number in A (5e-6, 5u)")
    return float(match.group(1)) * SUFFIXES[match.group(2).lower()]


def parse_level(text):
    """('ztc', None), ('gztc', None) or ('if', X) from ztc, gztc or if=X."""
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
    raise ZtcError(f"level {text!r} is not ztc, gztc or if=<positive number>")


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
    kind, value = parse_level(level)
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
        "w": w,
        "l": params.l_um,
        "fingers": fingers,
        "w_exact": w_exact,
        "i_f": i_f,
        "i_f_drawn": i_f_drawn,
        "vgs": params.vt0_v + solve.overdrive(i_f_drawn, params.n),
    }
    if kind == "ztc":
        figures["vgz_predicted"] = params.vt0_v + solve.overdrive(i_f, params.n)
        figures["idz_predicted"] = params.is_square_a * w / params.l_um * i_f
    elif kind == "gztc":
        figures["vggz_predicted"] = params.vt0_v + solve.overdrive(i_f, params.n)
    return figures


def simulated(sweeps, level, vgs):
    kind, _ = parse_level(level)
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
    parse_level(level)
    check_form(form)
    jobs = characterise.cores() if jobs is None else jobs

    # one finger
    finger = characterise.Run(device, float(finger_um), float(l_um), 1, corner, kit.TEMPERATURES)
    sweeps = characterise.run_sweeps([finger], jobs, root)[finger]
    params = extract.extract(sweeps, device, finger.w_um, finger.l_um, 1, corner, sorted(sweeps))
    figures = plan(params, current_a, level, form)

    # drawn device
    if figures["fingers"] > 1:
        drawn = characterise.Run(device, figures["w"], finger.l_um, figures["fingers"], corner, kit.TEMPERATURES)
        sweeps = characterise.run_sweeps([drawn], jobs, root)[drawn]
    figures.update(simulated(sweeps, level, figures["vgs"]))
    return figures


# COMMAND
def run_size(args):
    from ztc.cli import emit
    emit(size_device(args.device, parse_current(args.current), args.length, args.finger_width, args.level,
                     args.corner, args.form, args.build, args.jobs))


def add_commands(commands):
    step = commands.add_parser("size", help="W, L and fingers for a current at a ZTC, GZTC or given level")
    step.add_argument("--device", required=True)
    step.add_argument("--current", required=True, help="drain current in A (5e-6 or 5u)")
    step.add_argument("--length", type=float, required=True, help="L in um")
    step.add_argument("--finger-width", type=float, required=True, help="width of one finger in um")
    step.add_argument("--level", required=True, help="ztc, gztc or if=X")
    step.add_argument("--corner", required=True)
    step.add_argument("--form", choices=points.FORMS, default="rederived",
                      help="printed or re-derived level equations (default rederived)")
    step.add_argument("--jobs", type=int, default=characterise.cores())
    step.set_defaults(run=run_size)
