import math
import sys
from pathlib import Path

import numpy as np
from scipy.special import wrightomega

from ztc import T0_K, ZtcError, characterise, crossing, extended, extract, kelvin, kit, solve, thermal_voltage

COLD, HOT = -40.0, 125.0
PAIRS = ((COLD, HOT), (COLD, 27.0), (27.0, HOT))
LEVELS = (30.0, 50.0, 100.0, 150.0, 250.0)
TOLERANCE_V = 0.010


# THESIS FORMS
def thesis_gates(sweeps, where, current):
    """Printed and re-derived VGZ of Eq. 2.74 with n, VT0, IS and the two line fits taken from the
    drain current or from the channel current."""
    temps = sorted(sweeps)
    points = []
    for temp in temps:
        vg, channel, gm = extract.channel(sweeps[temp], temp, where)
        points.append(extract.gm_id_point(vg, sweeps[temp][1] if current == "drain" else channel, gm, temp, where))
    n_t, vt0_t, is_t = (np.array(column) for column in zip(*points))
    kelvins = kelvin(np.array(temps))
    alpha_vt0, _ = extract.line_fit(kelvins, vt0_t)
    alpha_mu, _ = extract.line_fit(np.log(kelvins), np.log(is_t / (n_t * thermal_voltage(kelvins) ** 2)))
    room = temps.index(27.0)
    n, vt0 = n_t[room], vt0_t[room]
    return [vt0 + solve.overdrive(solve.ifz(alpha_mu, alpha_vt0, n, rederived, where), n) for rederived in (False, True)]


# TEMPERATURE MODELS
def fitted_curves(params, vt0_degree, n_degree):
    """Model curves at the two crossing temperatures from polynomial fits of VT0(T) and n(T) and
    the power law of the mobility over every swept temperature, without mobility reduction."""
    kelvins = kelvin(np.array(params.temps_c))
    n_t, vt0_t, is_t = (np.array(values) for values in (params.n_t, params.vt0_t_v, params.is_t_a))
    vt0_fit = np.polyfit(kelvins - T0_K, vt0_t, vt0_degree)
    n_fit = np.polyfit(kelvins - T0_K, n_t, n_degree)
    mobility = np.polyfit(np.log(kelvins / T0_K), np.log(is_t / (n_t * thermal_voltage(kelvins) ** 2)), 1)
    curves = []
    for temp in (COLD, HOT):
        t = kelvin(temp)
        n = float(np.polyval(n_fit, t - T0_K))
        is_a = n * thermal_voltage(t) ** 2 * math.exp(np.polyval(mobility, math.log(t / T0_K)))
        curves.append(extended.Curve(temp, n, float(np.polyval(vt0_fit, t - T0_K)), is_a, 0.0))
    return curves


def study(sweeps, device, w, l, fingers, corner):
    where = f"{device} {w:g}/{l:g} um {corner}"
    params = extract.extract(sweeps, device, w, l, fingers, corner, sorted(sweeps))
    vg = sweeps[COLD][0]
    simulated = {pair: crossing.crossing(vg, sweeps[pair[0]][1], sweeps[pair[1]][1])[0] for pair in PAIRS}
    own = {temp: extended.curve(sweeps[temp], temp, where) for temp in (COLD, 27.0, HOT)}

    gates = {}
    gates["printed, drain current"], gates["re-derived, drain current"] = thesis_gates(sweeps, where, "drain")
    gates["printed"], gates["re-derived"] = thesis_gates(sweeps, where, "channel")
    for name, vt0_degree, n_degree in (("linear VT0, n at 27 C", 1, 0), ("quadratic VT0, n at 27 C", 2, 0),
                                       ("linear VT0, linear n", 1, 1), ("quadratic VT0, linear n", 2, 1)):
        gates[name] = extended.meet(vg, *fitted_curves(params, vt0_degree, n_degree), where)
    gates["own n, VT0, IS"] = extended.meet(vg, own[COLD]._replace(theta_per_v=0.0),
                                            own[HOT]._replace(theta_per_v=0.0), where)
    theta = own[27.0].theta_per_v
    gates["own n, VT0, IS, theta of 27 C"] = extended.meet(vg, own[COLD]._replace(theta_per_v=theta),
                                                           own[HOT]._replace(theta_per_v=theta), where)
    gates["own n, VT0, IS, theta (extended)"] = extended.meet(vg, own[COLD], own[HOT], where)
    errors = {name: gate - simulated[COLD, HOT] for name, gate in gates.items()}

    levels = {}
    for level in LEVELS:
        cold, hot = (extended.curve(sweeps[temp], temp, where, level) for temp in (COLD, HOT))
        levels[level] = extended.meet(vg, cold, hot, where) - simulated[COLD, HOT]
    pairs = {}
    for first, second in PAIRS:
        pairs[first, second] = extended.meet(vg, own[first], own[second], where) - simulated[first, second]

    # how the curves bend: pair crossings, levels at the crossing, VT0 slopes of each half
    shape = {f"{first:g}/{second:g} less -40/125 (mV)": (simulated[first, second] - simulated[COLD, HOT]) * 1e3
             for first, second in PAIRS[1:]}
    for temp in (COLD, HOT):
        x = (simulated[COLD, HOT] - own[temp].vt0_v) / (own[temp].n * thermal_voltage(kelvin(temp)))
        root = float(np.real(wrightomega(x + 1)))
        shape[f"i_f at the crossing, {temp:g} C"] = root * (root + 2)
    kelvins = kelvin(np.array(params.temps_c))
    for name, half in (("-40 to 27 C", kelvins <= kelvin(27.0)), ("27 to 125 C", kelvins >= kelvin(27.0))):
        slope = np.polyfit(kelvins[half], np.array(params.vt0_t_v)[half], 1)[0]
        shape[f"alpha_VT0 {name} (mV/K)"] = slope * 1e3
    return errors, levels, pairs, own, shape


# TABLES
def span(values, scale=1e3, style="+.1f"):
    return f"{min(values) * scale:{style}} to {max(values) * scale:{style}}"


def shape_style(name):
    return "+.1f" if name.endswith("(mV)") else ".3f" if name.endswith("(mV/K)") else ".0f"


def held(values):
    return sum(abs(value) <= TOLERANCE_V for value in values)


def tables(rows):
    devices = sorted({row[0] for row in rows})
    out = ["| form | " + " | ".join(f"{device} error (mV) | {device} held" for device in devices) + " |",
           "|---" * (1 + 2 * len(devices)) + "|"]
    for name in rows[0][1]:
        cells = []
        for device in devices:
            values = [row[1][name] for row in rows if row[0] == device]
            cells += [span(values), f"{held(values)} of {len(values)}"]
        out.append(f"| {name} | " + " | ".join(cells) + " |")

    out += ["", "| level i_f | " + " | ".join(f"{device} error (mV) | {device} held" for device in devices) + " |",
            "|---" * (1 + 2 * len(devices)) + "|"]
    for level in LEVELS:
        cells = []
        for device in devices:
            values = [row[2][level] for row in rows if row[0] == device]
            cells += [span(values), f"{held(values)} of {len(values)}"]
        out.append(f"| {level:g} | " + " | ".join(cells) + " |")

    out += ["", "| pair (C) | " + " | ".join(f"{device} error (mV)" for device in devices) + " |",
            "|---" * (1 + len(devices)) + "|"]
    for pair in PAIRS:
        out.append(f"| {pair[0]:g}/{pair[1]:g} | "
                   + " | ".join(span([row[3][pair] for row in rows if row[0] == device]) for device in devices) + " |")

    names = list(rows[0][5])
    out += ["", "| device | " + " | ".join(names) + " |", "|---" * (1 + len(names)) + "|"]
    for device in devices:
        cells = [span([row[5][name] for row in rows if row[0] == device], 1, shape_style(name)) for name in names]
        out.append(f"| {device} | " + " | ".join(cells) + " |")

    out += ["", "| device | theta at -40 C (1/V) | theta at 27 C (1/V) | theta at 125 C (1/V) |", "|---|---|---|---|"]
    for device in devices:
        cells = [span([row[4][temp].theta_per_v for row in rows if row[0] == device], 1, ".3f")
                 for temp in (COLD, 27.0, HOT)]
        out.append(f"| {device} | " + " | ".join(cells) + " |")
    return "\n".join(out)


def main(build):
    rows = []
    for device in kit.DEVICES:
        for corner in kit.CORNERS:
            path = Path(build) / "kit" / f"{device}_{corner}.csv"
            for (w, l, fingers), sweeps in sorted(characterise.read_sweeps(path).items()):
                rows.append((device, *study(sweeps, device, w, l, fingers, corner)))
    if not rows:
        raise ZtcError(f"{build}: no sweeps")
    print(tables(rows))


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build")
