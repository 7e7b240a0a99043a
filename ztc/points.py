import numpy as np

from ztc import ZtcError, crossing, extended, kit, solve

# temperature pairs whose crossings are printed; their spread shows how far the curves miss one point
PAIRS = ((-40.0, 125.0), (-40.0, 27.0), (27.0, 125.0))
FORMS = ("printed", "rederived")

# LISTED MISSES
# Levels whose predicted gate voltage misses the simulated crossing by more than the tests'
# tolerance, by device, level and form. The tests of the crossings and of the sized device take
# their listed misses from here, so a level that starts to hold fails them until it is taken off.
PMOS_CROSSING = "the PMOS I-V curves do not cross in one point (design review R8)"
LISTED_MISSES = {
    ("sg13_lv_pmos", "ztc", "printed"): PMOS_CROSSING,
    ("sg13_lv_pmos", "ztc", "rederived"): PMOS_CROSSING,
    ("sg13_lv_pmos", "gztc", "printed"): PMOS_CROSSING,
    ("sg13_lv_pmos", "gztc", "rederived"): PMOS_CROSSING,
    ("sg13_lv_nmos", "gztc", "printed"): "the printed Eq. 2.94 carries the slip of Eq. 2.68 (design review R6)",
}


ROOM_C = 27.0


def log_slope(swept, vg, gate, room=ROOM_C):
    """d ln ID/dT in 1/K at gate and room temperature, from the parabola through the sweeps at
    room temperature and the nearest one on either side."""
    temps = sorted(swept)
    if room not in swept:
        raise ZtcError(f"no sweep at {room:g} C for the current's temperature coefficient")
    below = [temp for temp in temps if temp < room]
    above = [temp for temp in temps if temp > room]
    if not below or not above:
        raise ZtcError(f"no sweep on both sides of {room:g} C for the current's temperature coefficient")
    chosen = (below[-1], room, above[0])
    if not vg[0] <= gate <= vg[-1]:
        raise ZtcError(f"gate voltage {gate:.4g} V lies outside the sweep")
    logs = []
    for temp in chosen:
        current = float(np.interp(gate, vg, swept[temp][1]))
        if not current > 0:
            raise ZtcError(f"no positive current at {gate:.4g} V and {temp:g} C")
        logs.append(np.log(current))
    curve = np.polyfit(np.array(chosen) - room, logs, 2)
    return float(curve[1])


def label(temp):
    return f"m{-temp:g}" if temp < 0 else f"{temp:g}"


def compare(params, sweeps):
    """Predicted ZTC and GZTC points of one size against the crossings of its simulated curves."""
    point = solve.solve(params)
    temps = sorted(float(temp) for temp in sweeps)
    swept = {float(temp): curves for temp, curves in sweeps.items()}
    missing = [pair for pair in PAIRS if pair[0] not in swept or pair[1] not in swept]
    if missing:
        raise ZtcError(f"{params.device} {params.w_um:g}/{params.l_um:g} um {params.corner}: "
                       f"no sweep for the crossings at {missing}")
    vg = swept[temps[0]][0]

    figures = {
        "vgz_predicted": point.vgz_v,
        "vgz_rederived_predicted": point.vgz_rederived_v,
        "idz_predicted": point.idz_a,
        "idz_rederived_predicted": point.idz_rederived_a,
        "vggz_predicted": point.vggz_v,
        "vggz_rederived_predicted": point.vggz_rederived_v,
    }
    for kind, name, column in (("id", "vg_crossing", 1), ("gm", "vg_gm_crossing", 2)):
        gates = []
        for cold, hot in PAIRS:
            gate, value = crossing.crossing(vg, swept[cold][column], swept[hot][column])
            gates.append(gate)
            if (cold, hot) == PAIRS[0]:
                figures[name] = gate
                figures["id_crossing" if kind == "id" else "gm_crossing"] = value
            else:
                figures[f"{name}_{label(cold)}_{label(hot)}"] = gate
        figures[f"{name}_spread"] = max(gates) - min(gates)

    figures["vgz_error"] = figures["vgz_predicted"] - figures["vg_crossing"]
    figures["vgz_rederived_error"] = figures["vgz_rederived_predicted"] - figures["vg_crossing"]
    figures["vggz_error"] = figures["vggz_predicted"] - figures["vg_gm_crossing"]
    figures["vggz_rederived_error"] = figures["vggz_rederived_predicted"] - figures["vg_gm_crossing"]
    # Eq. 2.89 at each form's own GZTC level, against the simulated slope at the gm crossing
    figures["tc_igz"] = solve.tc_i(point.i_fgz, params.alpha_mu, params.alpha_vt0_v_per_k, params.n)
    figures["tc_igz_rederived"] = solve.tc_i(point.i_fgz_rederived, params.alpha_mu, params.alpha_vt0_v_per_k,
                                             params.n, rederived=True)
    figures["tc_igz_simulated"] = log_slope(swept, vg, figures["vg_gm_crossing"])
    figures["tc_igz_ratio"] = figures["tc_igz"] / figures["tc_igz_simulated"]
    figures["tc_igz_rederived_ratio"] = figures["tc_igz_rederived"] / figures["tc_igz_simulated"]

    # extended form
    where = f"{params.device} {params.w_um:g}/{params.l_um:g} um {params.corner}"
    figures["vgz_extended_predicted"] = extended.crossing(swept, *PAIRS[0], where)[0]
    figures["vgz_extended_error"] = figures["vgz_extended_predicted"] - figures["vg_crossing"]

    figures["idz_ratio"] = figures["idz_predicted"] / figures["id_crossing"]
    figures["idz_rederived_ratio"] = figures["idz_rederived_predicted"] / figures["id_crossing"]
    return point, figures


def listed_miss(device, level, form="rederived"):
    """The reason why a level is a listed miss for the device, or None."""
    kit.check_device(device)
    if form not in FORMS:
        raise ZtcError(f"unknown form {form!r}: expected {' or '.join(FORMS)}")
    kind, _ = solve.parse_level(level)
    return LISTED_MISSES.get((device, kind, form))


def worst(rows, key):
    """The row with the largest magnitude of key."""
    if not rows:
        raise ZtcError(f"no rows to pick the worst {key} from")
    return max(rows, key=lambda row: abs(row[key]))


def at_gate(vg, curve, gate):
    return float(np.interp(gate, vg, curve))
