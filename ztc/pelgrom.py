import csv
import math
import numbers
import os
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from functools import partial
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq

from ztc import ZtcError, characterise, kit, solve

COLUMNS = ("device", "a_vt_mv_um", "a_beta_pct_um", "samples", "seed", "areas_um2")
SAMPLES = 200
SEED = 1
SIDES_UM = (1.0, 2.0, 4.0)
GRID_UM = 0.01
MIN_W_UM = 0.15  # wmin of the kit's subcircuits
MIN_L_UM = 0.13  # rule Gat.a1
MAX_W_UM = 1e6

# Gate voltages as magnitudes, one in moderate inversion (i_f 2 to 6) and one in strong
# inversion. Nominal gm/ID there is 18 to 23 and 2.2 1/V for the NMOS, 24 and 2.8 1/V for the PMOS.
GATE_V = {"sg13_lv_nmos": (0.25, 1.0), "sg13_lv_pmos": (0.35, 1.0)}

# Every instance draws its own delvto, factuo, W and L when the deck is parsed, and mc_source
# parses it again with the next draws, so one ngspice run holds all samples of one size.
# setseed before the loop fixes the sequence. xm0 has mm_ok=0 and gives the nominal gm/ID.
DECK = """\
pelgrom pairs of {device} W/L {w:g}/{l:g} um, {samples} samples from seed {seed}
.lib cornerMOSlv.lib mos_tt_mismatch
.temp 27
vg g 0 0
vd0 d0 0 {vd:g}
vd1 d1 0 {vd:g}
vd2 d2 0 {vd:g}
xm0 d0 g 0 0 {device} w={w:g}u l={l:g}u ng=1 m=1 mm_ok=0
xm1 d1 g 0 0 {device} w={w:g}u l={l:g}u ng=1 m=1
xm2 d2 g 0 0 {device} w={w:g}u l={l:g}u ng=1 m=1

.control
set num_threads=1
set wr_singlescale

* NOMINAL DEVICE
save all @n.xm0.n{device}[gm]
dc vg {weak:g} {strong:g} {step:g}
let vgate = {sign} * v(g)
let id0 = {sign} * (0 - i(vd0))
let gm0 = @n.xm0.n{device}[gm]
wrdata nominal.txt vgate id0 gm0

* SAMPLES
set appendwrite
setseed {seed}
repeat {samples}
  mc_source
  dc vg {weak:g} {strong:g} {step:g}
  let vgate = {sign} * v(g)
  let id1 = {sign} * (0 - i(vd1))
  let id2 = {sign} * (0 - i(vd2))
  wrdata samples.txt vgate id1 id2
end
.endc
.end
"""


class Pairs(NamedTuple):
    device: str
    w_um: float
    l_um: float
    samples: int
    seed: int

    def name(self):
        return f"pelgrom_{self.device}_w{self.w_um:g}_l{self.l_um:g}_n{self.samples}_s{self.seed}"

    def label(self):
        return f"{self.device} pairs W/L {self.w_um:g}/{self.l_um:g} um, {self.samples} samples, seed {self.seed}"


class Mismatch(NamedTuple):
    dvt_v: np.ndarray  # VT1 - VT2 per sample
    dbeta: np.ndarray  # (beta1 - beta2)/beta per sample
    ratio: np.ndarray  # ln(I1/I2) per sample at the two gate voltages
    gm_over_id: tuple  # nominal, at the two gate voltages

    def sigma_dvt_v(self):
        return float(np.std(self.dvt_v, ddof=1))

    def sigma_dbeta(self):
        return float(np.std(self.dbeta, ddof=1))


class Coefficients(NamedTuple):
    device: str
    a_vt_mv_um: float
    a_beta_pct_um: float
    samples: int
    seed: int
    areas_um2: tuple


def whole(value, name, least):
    if not isinstance(value, numbers.Integral) or isinstance(value, bool) or value < least:
        raise ZtcError(f"{name} must be a whole number of at least {least}, got {value!r}")


def check_pairs(pairs):
    kit.check_device(pairs.device)
    kit.check_size(pairs.w_um, pairs.l_um, 1)
    whole(pairs.samples, "samples", 3)
    whole(pairs.seed, "seed", 1)


# ONE MONTE CARLO RUN
def deck(pairs):
    sign = 1 if pairs.device == "sg13_lv_nmos" else -1
    weak, strong = GATE_V[pairs.device]
    return DECK.format(device=pairs.device, w=pairs.w_um, l=pairs.l_um, samples=pairs.samples,
                       seed=pairs.seed, vd=sign * kit.VDS, sign=sign, weak=sign * weak,
                       strong=sign * strong, step=sign * (strong - weak))


def run_pairs(pairs, root):
    check_pairs(pairs)
    folder = Path(root) / "kit" / "run" / pairs.name()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    shutil.copy(kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
    (folder / "pairs.sp").write_text(deck(pairs))

    log = folder / "pairs.log"
    env = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root()))
    try:
        with log.open("w") as out:
            result = subprocess.run(["ngspice", "-b", "pairs.sp"], cwd=folder, env=env, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=characterise.TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise ZtcError(f"{pairs.label()}: ngspice timed out after {characterise.TIMEOUT_S} s, log {log}") from None
    except FileNotFoundError:
        raise ZtcError("ngspice is not on PATH") from None

    characterise.scan_log(log, pairs)
    if result.returncode != 0:
        raise ZtcError(f"{pairs.label()}: ngspice exited with {result.returncode}, log {log}")
    return separate(pairs, read_table(folder / "nominal.txt", pairs, 1),
                    read_table(folder / "samples.txt", pairs, pairs.samples))


def read_table(path, pairs, repeats):
    """Rows of VG magnitude and two currents, the two gate voltages in turn."""
    if not path.is_file():
        raise ZtcError(f"{pairs.label()}: output file {path} is missing")
    gates = GATE_V[pairs.device]
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if (len(values) != 4 or not all(math.isfinite(value) for value in values)
                or abs(values[1] - gates[len(rows) % 2]) > 1e-6 or values[2] <= 0):
            raise ZtcError(f"{pairs.label()}: {path} line {number}: garbled row {line.strip()!r}")
        rows.append(values[1:])
    if len(rows) != 2 * repeats:
        raise ZtcError(f"{pairs.label()}: {path} holds {len(rows)} rows, expected {2 * repeats}")
    return np.array(rows).reshape(repeats, 2, 3)


def separate(pairs, nominal, samples):
    """dVT and dbeta/beta of each sample from ln(I1/I2) = -(gm/ID) dVT + dbeta/beta at both gate voltages."""
    gm_id = nominal[0, :, 2] / nominal[0, :, 1]
    if not gm_id[0] > gm_id[1] > 0:
        raise ZtcError(f"{pairs.label()}: nominal gm/ID {gm_id[0]:.3g} and {gm_id[1]:.3g} 1/V do not fall "
                       f"from the weak to the strong gate voltage")
    ratio = np.log(samples[:, :, 1] / samples[:, :, 2])
    dvt = (ratio[:, 1] - ratio[:, 0]) / (gm_id[0] - gm_id[1])
    dbeta = ratio[:, 0] + gm_id[0] * dvt
    return Mismatch(dvt, dbeta, ratio, (float(gm_id[0]), float(gm_id[1])))


def monte_carlo(specs, jobs, root):
    specs = list(specs)
    if len(set(specs)) != len(specs):
        raise ZtcError("a Monte Carlo run is listed twice")
    whole(jobs, "jobs", 1)
    for pairs in specs:
        check_pairs(pairs)
    workers = max(1, min(jobs, characterise.cores(), len(specs)))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(partial(run_pairs, root=root), specs))
    return dict(zip(specs, results))


# COEFFICIENTS
def fit(areas_um2, sigmas):
    """A of sigma = A / sqrt(WL), as the mean of ln(sigma sqrt(WL)) so that each area counts alike."""
    return float(np.exp(np.mean(np.log(np.asarray(sigmas) * np.sqrt(areas_um2)))))


def extract_coefficients(root, jobs, samples=SAMPLES, seed=SEED, sides_um=SIDES_UM, devices=kit.DEVICES):
    """A_VT and A_beta of each device from square pairs, W = L = each side.

    The kit varies W and L by fixed 4 nm and 2 nm beside the area-scaled delvto and factuo,
    so only on square devices do all four scale as 1/sqrt(WL). Each side draws from its own
    seed (seed + index) so that the areas' sampling errors are independent."""
    for device in devices:
        kit.check_device(device)
    if len(set(sides_um)) < 2:
        raise ZtcError(f"sides {list(sides_um)} um: the fit needs at least two areas")
    whole(seed, "seed", 1)
    specs = {(device, side): Pairs(device, float(side), float(side), samples, seed + index)
             for device in devices for index, side in enumerate(sides_um)}
    results = monte_carlo(specs.values(), jobs, root)

    areas = tuple(float(side) ** 2 for side in sides_um)
    coefficients = []
    for device in devices:
        mismatch = [results[specs[device, side]] for side in sides_um]
        coefficients.append(Coefficients(
            device=device,
            a_vt_mv_um=1e3 * fit(areas, [m.sigma_dvt_v() for m in mismatch]),
            a_beta_pct_um=1e2 * fit(areas, [m.sigma_dbeta() for m in mismatch]),
            samples=samples, seed=seed, areas_um2=areas))
    return coefficients


# CSV VIEW
def view_path(build):
    return Path(build) / "kit" / "pelgrom.csv"


def write_view(path, coefficients):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(COLUMNS)
        for c in coefficients:
            writer.writerow([c.device, repr(c.a_vt_mv_um), repr(c.a_beta_pct_um), c.samples, c.seed,
                             ";".join(f"{area:g}" for area in c.areas_um2)])


def read_view(path):
    """Coefficients by device."""
    path = Path(path)
    if not path.is_file():
        raise ZtcError(f"{path} is missing, run ztc pelgrom first")
    with open(path, newline="") as stream:
        lines = [fields for fields in csv.reader(stream) if fields]
    if not lines or tuple(name.strip() for name in lines[0]) != COLUMNS:
        raise ZtcError(f"{path} line 1: header is not {','.join(COLUMNS)}")

    coefficients = {}
    for number, fields in enumerate(lines[1:], 2):
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError
            device = fields[0].strip()
            a_vt, a_beta = float(fields[1]), float(fields[2])
            samples, seed = int(fields[3]), int(fields[4])
            areas = tuple(float(area) for area in fields[5].split(";"))
            if not all(math.isfinite(value) and value > 0 for value in (a_vt, a_beta, *areas)):
                raise ValueError
            if samples < 3 or seed < 1 or len(set(areas)) < 2:
                raise ValueError
        except ValueError:
            raise ZtcError(f"{path} line {number}: garbled row {','.join(fields)!r}") from None
        if device in coefficients:
            raise ZtcError(f"{path} line {number}: second row for {device}")
        coefficients[device] = Coefficients(device, a_vt, a_beta, samples, seed, areas)
    if not coefficients:
        raise ZtcError(f"{path} holds no rows, run ztc pelgrom again")
    return coefficients


def coefficients_of(device, build):
    kit.check_device(device)
    path = view_path(build)
    rows = read_view(path)
    if device not in rows:
        raise ZtcError(f"{path} has no row for {device}, run ztc pelgrom again")
    return rows[device]


# MATCHED SIZES
def offset_sigma_v(c, gm_over_id, area_um2):
    """sigma(VOS) of a differential pair."""
    return math.hypot(c.a_vt_mv_um * 1e-3, c.a_beta_pct_um * 1e-2 / gm_over_id) / math.sqrt(area_um2)


def ratio_sigma(c, gm_over_id, area_um2):
    """sigma(dI/I) of a current mirror pair."""
    return math.hypot(gm_over_id * c.a_vt_mv_um * 1e-3, c.a_beta_pct_um * 1e-2) / math.sqrt(area_um2)


def positive(value, name):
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
    if level == "ztc":
        return solve.ifz(params.alpha_mu, params.alpha_vt0_v_per_k, params.n, rederived=True, where=where)
    if level == "gztc":
        return solve.ifgz(params.alpha_mu, params.alpha_vt0_v_per_k, params.n, rederived=True, where=where)
    if isinstance(level, str) and level.startswith("if="):
        try:
            value = float(level[3:])
        except ValueError:
            value = math.nan
        if math.isfinite(value) and value > 0:
            return value
    raise ZtcError(f"level {level!r} is not ztc, gztc or if=X with X a positive number")


def ceil_grid(value):
    # The margin rounds a value that float or root-finder error left just below a grid point
    # upwards, so that the rounded size never falls short of the target.
    return round(math.ceil(value * (1 + 1e-9) / GRID_UM) * GRID_UM, 9)


def matched_size(sigma_of, target, current_a, params, level=None, length_um=None):
    """W and L of one device of a matched pair whose sigma_of(gm/ID, area) stays at most target.

    With a level, W/L follows from the current and IS per square, and the area from the target,
    or L is the given length. Without a level, L is the given length (else the parameter row's)
    and W the narrowest that meets the target. The expected sigma is that of the rounded size at its own level."""
    positive(target, "sigma")
    positive(current_a, "current")
    if length_um is not None:
        positive(length_um, "length")

    def level_at(w, l):
        return current_a / (params.is_square_a * w / l)

    def sigma_at(w, l):
        return sigma_of(solve.gm_over_id(level_at(w, l), params.n), w * l)

    if level is not None:
        i_f = level_if(level, params)
        aspect = current_a / (params.is_square_a * i_f)
        if length_um is None:
            area = (sigma_of(solve.gm_over_id(i_f, params.n), 1.0) / target) ** 2
            w, l = math.sqrt(area * aspect), math.sqrt(area / aspect)
            scale = max(1.0, MIN_W_UM / w, MIN_L_UM / l)
            w, l = w * scale, l * scale
        else:
            w, l = aspect * length_um, length_um
            if w < MIN_W_UM:
                raise ZtcError(f"level {level} at L {l:g} um gives W {w:.4g} um, below the kit's "
                               f"{MIN_W_UM:g} um")
    else:
        # without a length the mirror takes the length of the parameter row, the longest characterised
        l = params.l_um if length_um is None else length_um
        if sigma_at(MAX_W_UM, l) > target:
            raise ZtcError(f"no W up to {MAX_W_UM:g} um at L {l:g} um meets sigma {target:g}")
        w = MIN_W_UM if sigma_at(MIN_W_UM, l) <= target else brentq(
            lambda w: sigma_at(w, l) - target, MIN_W_UM, MAX_W_UM, xtol=1e-12, rtol=1e-12)
    if l < MIN_L_UM:
        raise ZtcError(f"L {l:g} um is below the kit's {MIN_L_UM:g} um")

    w = ceil_grid(w)
    if length_um is None and level is not None:
        l = ceil_grid(l)
    expected = sigma_at(w, l)
    if expected > target:
        needed = (sigma_of(solve.gm_over_id(level_at(w, l), params.n), 1.0) / target) ** 2
        raise ZtcError(f"W/L {w:g}/{l:g} um at level {level} gives sigma {expected:.4g}, above the asked "
                       f"{target:g}: L must be at least {math.sqrt(needed * l / w):.3g} um")
    return {"area_um2": w * l, "w": w, "l": l, "i_f": level_at(w, l),
            "gm_over_id": solve.gm_over_id(level_at(w, l), params.n), "expected": expected}


def size_pair(device, sigma_vos_v, current_a, level, length_um=None, build="build"):
    """Differential pair with input offset sigma_vos_v; current_a flows in each device."""
    kit.check_device(device)
    if level is None:
        raise ZtcError("a differential pair needs --level")
    c = coefficients_of(device, build)
    params = device_parameters(device, build, length_um)
    size = matched_size(partial(offset_sigma_v, c), sigma_vos_v, current_a, params, level, length_um)
    size["sigma_vos_expected"] = size.pop("expected")
    return size


def size_mirror(device, sigma_ratio, current_a, level=None, length_um=None, build="build"):
    """Current mirror pair whose current ratio has sigma sigma_ratio; current_a flows in each device."""
    kit.check_device(device)
    c = coefficients_of(device, build)
    params = device_parameters(device, build, length_um)
    size = matched_size(partial(ratio_sigma, c), sigma_ratio, current_a, params, level, length_um)
    size["sigma_ratio_expected"] = size.pop("expected")
    return size


# COMMANDS
def run_pelgrom(args):
    from ztc.cli import emit
    coefficients = extract_coefficients(args.build, args.jobs, args.samples, args.seed)
    path = view_path(args.build)
    write_view(path, coefficients)
    for c in coefficients:
        emit({f"{c.device}.a_vt_mv_um": c.a_vt_mv_um, f"{c.device}.a_beta_pct_um": c.a_beta_pct_um})


def run_pair(args):
    from ztc.cli import emit
    emit(size_pair(args.device, args.sigma_vos, args.current, args.level, args.length, args.build))


def run_mirror(args):
    from ztc.cli import emit
    emit(size_mirror(args.device, args.sigma_ratio, args.current, args.level, args.length, args.build))


def add_commands(commands):
    step = commands.add_parser("pelgrom", help="A_VT and A_beta of both devices by a fixed-seed Monte Carlo")
    step.add_argument("--samples", type=int, default=SAMPLES, help=f"pairs per area (default {SAMPLES})")
    step.add_argument("--seed", type=int, default=SEED, help=f"seed of the first area (default {SEED})")
    step.add_argument("--jobs", type=int, default=characterise.cores())
    step.set_defaults(run=run_pelgrom)

    levels = "ztc, gztc (re-derived forms) or if=X"
    step = commands.add_parser("pair", help="size of a differential pair for an input offset sigma")
    step.add_argument("--device", required=True)
    step.add_argument("--sigma-vos", type=float, required=True, help="input offset sigma in V")
    step.add_argument("--current", type=float, required=True, help="drain current of each device in A")
    step.add_argument("--level", required=True, help=levels)
    step.add_argument("--length", type=float, help="L in um (default: from the level and the area)")
    step.set_defaults(run=run_pair)

    step = commands.add_parser("mirror", help="size of a current mirror pair for a current ratio sigma")
    step.add_argument("--device", required=True)
    step.add_argument("--sigma-ratio", type=float, required=True, help="sigma of dI/I, e.g. 0.01")
    step.add_argument("--current", type=float, required=True, help="drain current of each device in A")
    step.add_argument("--length", type=float, help="L in um")
    step.add_argument("--level", help=f"{levels}; without it --length is needed")
    step.set_defaults(run=run_mirror)
