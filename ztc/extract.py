import csv
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ztc import ZtcError, kelvin, thermal_voltage

T0_C = 27.0
PEAK_MARGIN_V = 0.020

# Residual bounds, set from the kit's own sweeps (tt, ss, ff, sf, fs at W/L 2/4, 10/2 and
# 10/10 um, -40 to 125 C in 15 C steps and 27 C). VT0(T) and ln(mobility) both bend over that
# range, so the RMS residuals are not small. The bounds were set at half as much again as the
# largest seen from the drain current, 2.0 mV (NMOS 10/10) and 0.040 (PMOS 10/10, whose junction
# leakage lifted n to 1.35 at 125 C). From the channel current the largest are 2.2 mV (PMOS) and
# 0.015 (NMOS).
VT0_RESIDUAL_BOUND_V = 3.0e-3
MU_RESIDUAL_BOUND = 0.06

SUMMARY_COLUMNS = ("device", "w_um", "l_um", "fingers", "corner", "n", "vt0_v", "is_a",
                   "is_square_a", "alpha_vt0_v_per_k", "alpha_mu", "vt0_residual_v", "mu_residual")
BY_TEMP_COLUMNS = ("device", "w_um", "l_um", "fingers", "corner", "temp_c", "n", "vt0_v", "is_a")


@dataclass
class Parameters:
    device: str
    w_um: float
    l_um: float
    fingers: int
    corner: str
    n: float
    vt0_v: float
    is_a: float
    is_square_a: float
    alpha_vt0_v_per_k: float
    alpha_mu: float
    vt0_residual_v: float
    mu_residual: float
    temps_c: list = field(default_factory=list)
    n_t: list = field(default_factory=list)
    vt0_t_v: list = field(default_factory=list)
    is_t_a: list = field(default_factory=list)


# ONE TEMPERATURE

def gm_id_point(vg, id_a, gm_s, temp_c, where):
    """n, VT0 and IS of one curve by the gm/ID method of the unified current-control model
    ("MOSFET Zero-Temperature-Coefficient (ZTC) Effect Modeling and Analysis for Low Thermal
    Sensitivity Analog Applications", section 2.1); equation numbers below are the thesis's."""
    vg, id_a, gm_s = (np.asarray(a, dtype=float) for a in (vg, id_a, gm_s))
    where = f"{where} at {temp_c:g} C"
    if not (vg.ndim == 1 and len(vg) >= 3 and id_a.shape == vg.shape and gm_s.shape == vg.shape):
        raise ZtcError(f"{where}: vg, id and gm must be equal-length curves of at least 3 points")
    if not (np.all(np.isfinite(vg)) and np.all(np.isfinite(id_a)) and np.all(np.isfinite(gm_s))):
        raise ZtcError(f"{where}: sweep holds a non-finite value")
    if np.any(np.diff(vg) <= 0):
        raise ZtcError(f"{where}: VG does not rise through the sweep")
    if np.any(id_a <= 0):
        raise ZtcError(f"{where}: channel current is not positive at VG = {vg[np.argmin(id_a)]:.3f} V")

    # peak of gm/ID, Eq. 2.35
    ratio = gm_s / id_a
    peak = int(np.argmax(ratio))
    if peak == 0 or peak == len(vg) - 1:
        raise ZtcError(f"{where}: no gm/ID peak, the maximum is at the sweep end (VG = {vg[peak]:.3f} V)")
    if vg[peak] - vg[0] < PEAK_MARGIN_V - 1e-9 or vg[-1] - vg[peak] < PEAK_MARGIN_V - 1e-9:
        raise ZtcError(f"{where}: gm/ID maximum at VG = {vg[peak]:.3f} V lies within 20 mV of the sweep end "
                       f"({vg[0]:.3f} to {vg[-1]:.3f} V)")
    phi_t = thermal_voltage(kelvin(temp_c))
    n = 1.0 / (phi_t * ratio[peak])

    # i_f = 3 on the falling side, Eq. 2.20, 2.21, 2.24
    target = 2.0 / (3.0 * n * phi_t)
    below = np.nonzero(ratio[peak:] <= target)[0]
    if len(below) == 0:
        raise ZtcError(f"{where}: gm/ID never falls to i_f = 3 ({target:.3f} 1/V) above its peak")
    upper = peak + int(below[0])
    lower = upper - 1
    fraction = (ratio[lower] - target) / (ratio[lower] - ratio[upper])
    vt0 = vg[lower] + fraction * (vg[upper] - vg[lower])
    current = id_a[lower] + fraction * (id_a[upper] - id_a[lower])
    return n, vt0, current / 3.0


# ALL TEMPERATURES

def channel(curves, temp_c, where):
    """VG, channel current and gm of one sweep (VG, ID, gm, bulk current). The drain junction
    leakage leaves through the bulk and does not depend on VG, so the drain current less the bulk
    current is the current that gm belongs to."""
    if len(curves) != 4:
        raise ZtcError(f"{where} at {temp_c:g} C: a sweep needs VG, ID, gm and the bulk current, "
                       f"got {len(curves)} columns")
    vg, id_a, gm_s, ib_a = (np.asarray(column, dtype=float) for column in curves)
    if ib_a.shape != id_a.shape:
        raise ZtcError(f"{where} at {temp_c:g} C: the bulk current has {ib_a.size} points, ID has {id_a.size}")
    return vg, id_a - ib_a, gm_s


def line_fit(x, y):
    slope, offset = np.polyfit(x, y, 1)
    residual = float(np.sqrt(np.mean((y - (slope * x + offset)) ** 2)))
    return float(slope), residual


def extract(sweeps, device, w_um, l_um, fingers, corner, temps_c):
    """Parameters of one size from its sweeps (dict temp_c -> (vg, id, gm, ib)), which must hold
    every temperature of temps_c and 27 C."""
    where = f"{device} w={w_um:g} l={l_um:g} nf={fingers} {corner}"
    swept = {float(t): curves for t, curves in sweeps.items()}
    missing = sorted((set(float(t) for t in temps_c) | {T0_C}) - set(swept))
    if missing:
        raise ZtcError(f"{where}: no sweep at {', '.join(f'{t:g}' for t in missing)} C")

    temps = sorted(swept)
    if len(temps) < 3:
        raise ZtcError(f"{where}: {len(temps)} temperatures swept, the fits need at least 3")
    points = [gm_id_point(*channel(swept[t], t, where), t, where) for t in temps]
    n_t, vt0_t, is_t = (np.array(column) for column in zip(*points))

    # temperature coefficients, Eq. 2.17, 2.29, 2.32
    # Each temperature's own n divides out of IS, so alpha_mu stays the mobility exponent where
    # n rises at the hot end (PMOS 10/10 reaches 1.25 at 125 C).
    kelvins = np.array([kelvin(t) for t in temps])
    phi_t = thermal_voltage(kelvins)
    alpha_vt0, vt0_residual = line_fit(kelvins, vt0_t)
    alpha_mu, mu_residual = line_fit(np.log(kelvins), np.log(is_t / (n_t * phi_t ** 2)))
    if vt0_residual > VT0_RESIDUAL_BOUND_V:
        raise ZtcError(f"{where}: VT0(T) fit residual {vt0_residual * 1e3:.3f} mV exceeds "
                       f"{VT0_RESIDUAL_BOUND_V * 1e3:.3f} mV")
    if mu_residual > MU_RESIDUAL_BOUND:
        raise ZtcError(f"{where}: mobility fit residual {mu_residual:.4f} exceeds {MU_RESIDUAL_BOUND}")

    room = temps.index(T0_C)
    return Parameters(
        device=device, w_um=float(w_um), l_um=float(l_um), fingers=int(fingers), corner=corner,
        n=float(n_t[room]), vt0_v=float(vt0_t[room]), is_a=float(is_t[room]),
        is_square_a=float(is_t[room] * l_um / w_um),
        alpha_vt0_v_per_k=alpha_vt0, alpha_mu=alpha_mu,
        vt0_residual_v=vt0_residual, mu_residual=mu_residual,
        temps_c=temps, n_t=n_t.tolist(), vt0_t_v=vt0_t.tolist(), is_t_a=is_t.tolist())


# WHOLE BUILD

def extract_all(build):
    """Every size of every sweep view under build/kit, written to the two parameter views."""
    # imported here so that extraction of given sweeps does not need the ngspice side
    from ztc import kit
    from ztc.characterise import read_sweeps

    folder = Path(build) / "kit"
    params = []
    for device in kit.DEVICES:
        for corner in kit.CORNERS:
            path = folder / f"{device}_{corner}.csv"
            if path.is_file():
                for (w, l, fingers), sweeps in sorted(read_sweeps(path).items()):
                    params.append(extract(sweeps, device, w, l, fingers, corner, sorted(sweeps)))
    if not params:
        raise ZtcError(f"{folder}: no sweep views DEVICE_CORNER.csv, run ztc characterise first")

    paths = (folder / "parameters.csv", folder / "parameters_by_temp.csv")
    write_parameters(paths[0], params)
    write_parameters_by_temp(paths[1], params)
    return paths


# CSV VIEWS

def write_rows(path, columns, rows):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(columns)
        writer.writerows(rows)


def write_parameters(path, params):
    write_rows(path, SUMMARY_COLUMNS, ([repr(getattr(p, name)) if isinstance(getattr(p, name), float)
                                        else getattr(p, name) for name in SUMMARY_COLUMNS] for p in params))


def write_parameters_by_temp(path, params):
    write_rows(path, BY_TEMP_COLUMNS, ([p.device, repr(p.w_um), repr(p.l_um), p.fingers, p.corner]
                                       + [repr(float(value)) for value in row]
                                       for p in params for row in zip(p.temps_c, p.n_t, p.vt0_t_v, p.is_t_a)))


def read_rows(path, columns):
    """Rows of a view as dicts of typed values; text columns stay strings."""
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except OSError as error:
        raise ZtcError(f"{path}: cannot read ({error.strerror})") from None
    if not lines:
        raise ZtcError(f"{path}: empty file")
    header = [name.strip() for name in lines[0]]
    for name in columns:
        if name not in header:
            raise ZtcError(f"{path}: missing column {name}")
    if len(lines) < 2:
        raise ZtcError(f"{path}: no rows")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise ZtcError(f"{path} line {number}: {len(fields)} fields, header has {len(header)}")
        row = {}
        for name in columns:
            text = fields[header.index(name)].strip()
            if name in ("device", "corner"):
                if not text:
                    raise ZtcError(f"{path} line {number}: empty {name}")
                row[name] = text
                continue
            try:
                row[name] = int(text) if name == "fingers" else float(text)
            except ValueError:
                raise ZtcError(f"{path} line {number}: {name} '{text}' is not a number") from None
            if not np.isfinite(row[name]):
                raise ZtcError(f"{path} line {number}: {name} '{text}' is not finite")
        rows.append(row)
    return rows


def read_parameters(path, by_temp_path=None):
    """Parameters from the summary view; with by_temp_path the per-temperature lists are
    filled from the second view, and both views must name the same devices."""
    params = [Parameters(**row) for row in read_rows(path, SUMMARY_COLUMNS)]
    if by_temp_path is None:
        return params

    index = {}
    for p in params:
        key = (p.device, p.w_um, p.l_um, p.fingers, p.corner)
        if key in index:
            raise ZtcError(f"{path}: two rows for {p.device} w={p.w_um:g} l={p.l_um:g} nf={p.fingers} {p.corner}")
        index[key] = p
    for row in read_rows(by_temp_path, BY_TEMP_COLUMNS):
        key = tuple(row[name] for name in BY_TEMP_COLUMNS[:5])
        if key not in index:
            raise ZtcError(f"{by_temp_path}: {key[0]} w={key[1]:g} l={key[2]:g} nf={key[3]} {key[4]} "
                           f"is not in {path}")
        p = index[key]
        p.temps_c.append(row["temp_c"])
        p.n_t.append(row["n"])
        p.vt0_t_v.append(row["vt0_v"])
        p.is_t_a.append(row["is_a"])
    for p in params:
        if not p.temps_c:
            raise ZtcError(f"{by_temp_path}: no rows for {p.device} w={p.w_um:g} l={p.l_um:g} "
                           f"nf={p.fingers} {p.corner}")
    return params
