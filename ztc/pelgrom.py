import csv
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np
from scipy.optimize import nnls

from ztc import ZtcError, kit
from ztc.montecarlo import PairRun, monte_carlo, require_whole

COLUMNS = ("device", "a_vt_mv_um", "b_vt_mv_um", "c_vt_mv_um", "a_beta_pct_um", "b_beta_pct_um", "c_beta_pct_um",
           "vt_residual", "beta_residual", "samples", "seed", "sizes_um")
SAMPLES = 400
SEED = 1

# W/L in um. Narrow, short, square and wide devices, so that the area, width and length terms
# separate; squares alone would fold the width and length terms into the area term.
SIZES_UM = ((0.3, 2.0), (0.5, 0.5), (0.5, 8.0), (1.0, 1.0), (1.0, 4.0),
            (2.0, 0.5), (2.0, 8.0), (4.0, 1.0), (4.0, 4.0), (8.0, 0.5))


def terms(w_um, l_um):
    """1/(WL), 1/W^2 and 1/L^2, the scalings of the kit's area-scaled and absolute draws."""
    return np.array([1 / (w_um * l_um), 1 / w_um ** 2, 1 / l_um ** 2])


def spread(coefficients, w_um, l_um):
    return math.sqrt(float(np.dot(np.square(coefficients), terms(w_um, l_um))))


class Coefficients(NamedTuple):
    device: str
    a_vt_mv_um: float
    b_vt_mv_um: float
    c_vt_mv_um: float
    a_beta_pct_um: float
    b_beta_pct_um: float
    c_beta_pct_um: float
    vt_residual: float  # RMS of sigma(fit)/sigma(run) - 1 over the sizes
    beta_residual: float
    samples: int
    seed: int
    sizes_um: tuple

    def sigma_dvt_v(self, w_um, l_um):
        """sigma of VT1 - VT2 of a pair."""
        return 1e-3 * spread((self.a_vt_mv_um, self.b_vt_mv_um, self.c_vt_mv_um), w_um, l_um)

    def sigma_dbeta(self, w_um, l_um):
        """sigma of (beta1 - beta2)/beta of a pair."""
        return 1e-2 * spread((self.a_beta_pct_um, self.b_beta_pct_um, self.c_beta_pct_um), w_um, l_um)


# FIT
def residual_bound(samples):
    """Three standard errors of one sample sigma, sigma/sqrt(2(N-1))."""
    return 3 / math.sqrt(2 * (samples - 1))


def check_sizes(sizes_um):
    sizes = np.asarray(sizes_um, dtype=float)
    if sizes.ndim != 2 or sizes.shape[1] != 2 or not np.all(np.isfinite(sizes)) or np.any(sizes <= 0):
        raise ZtcError(f"sizes {sizes_um!r}: expected positive W/L pairs in um")
    if len({tuple(size) for size in sizes}) != len(sizes) or len(sizes) < 4:
        raise ZtcError(f"sizes {sizes_um!r}: the fit needs at least four different sizes")
    if np.linalg.matrix_rank(terms(sizes[:, 0], sizes[:, 1]).T) < 3:
        raise ZtcError(f"sizes {sizes_um!r}: these sizes cannot separate the area, width and length terms")
    return sizes


def fit_terms(sizes_um, sigmas):
    """A, B and C of sigma^2 = A^2/(WL) + B^2/W^2 + C^2/L^2, and the RMS relative residual of sigma.

    Every row is divided by its own sigma^2, so each size counts by its relative error, and the
    squares are held non-negative."""
    sizes = check_sizes(sizes_um)
    sigmas = np.asarray(sigmas, dtype=float)
    if sigmas.shape != (len(sizes),) or not np.all(np.isfinite(sigmas)) or np.any(sigmas <= 0):
        raise ZtcError(f"sigmas {list(sigmas)}: expected one positive sigma for each of {len(sizes)} sizes")
    design = terms(sizes[:, 0], sizes[:, 1]).T
    squares, _ = nnls(design / sigmas[:, None] ** 2, np.ones(len(sigmas)))
    model = np.sqrt(design @ squares)
    residual = float(np.sqrt(np.mean((model / sigmas - 1) ** 2)))
    return tuple(float(value) for value in np.sqrt(squares)), residual


def check_residual(residual, samples, what):
    bound = residual_bound(samples)
    if not residual <= bound:
        raise ZtcError(f"{what}: the fit misses the runs by {100 * residual:.1f} % RMS, above the "
                       f"{100 * bound:.1f} % that {samples} samples allow")


def extract_coefficients(root, jobs, samples=SAMPLES, seed=SEED, sizes_um=SIZES_UM, devices=kit.DEVICES):
    """Terms of sigma(dVT) and sigma(dbeta/beta) of each device from pairs of every size.

    Each size draws from its own seed (seed + index), so that the sizes' sampling errors are independent."""
    for device in devices:
        kit.check_device(device)
    sizes = tuple((float(w), float(l)) for w, l in check_sizes(sizes_um))
    require_whole(seed, "seed", 1)
    require_whole(samples, "samples", 3)
    specs = {(device, size): PairRun(device, *size, samples, seed + index)
             for device in devices for index, size in enumerate(sizes)}
    results = monte_carlo(specs.values(), jobs, root)

    coefficients = []
    for device in devices:
        mismatch = [results[specs[device, size]] for size in sizes]
        vt, vt_residual = fit_terms(sizes, [1e3 * m.sigma_dvt_v() for m in mismatch])
        beta, beta_residual = fit_terms(sizes, [1e2 * m.sigma_dbeta() for m in mismatch])
        check_residual(vt_residual, samples, f"{device} sigma(dVT)")
        check_residual(beta_residual, samples, f"{device} sigma(dbeta/beta)")
        coefficients.append(Coefficients(device, *vt, *beta, vt_residual, beta_residual, samples, seed, sizes))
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
        for row in coefficients:
            writer.writerow([row.device, *(repr(float(value)) for value in row[1:9]), row.samples, row.seed,
                             ";".join(f"{w:g}/{l:g}" for w, l in row.sizes_um)])


def parse_sizes(text):
    sizes = []
    for size in text.split(";"):
        w, l = size.split("/")
        sizes.append((float(w), float(l)))
    return tuple(sizes)


def read_view(path):
    """Coefficients by device."""
    path = Path(path)
    if not path.is_file():
        raise ZtcError(f"{path} is missing, run ztc pelgrom first")
    with open(path, newline="") as stream:
        lines = [fields for fields in csv.reader(stream) if fields]
    if not lines or tuple(name.strip() for name in lines[0]) != COLUMNS:
        raise ZtcError(f"{path} line 1: header is not {','.join(COLUMNS)}, run ztc pelgrom again")

    coefficients = {}
    for number, fields in enumerate(lines[1:], 2):
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError
            device = fields[0].strip()
            values = [float(field) for field in fields[1:9]]
            samples, seed = int(fields[9]), int(fields[10])
            sizes = parse_sizes(fields[11])
            if not all(math.isfinite(value) and value >= 0 for value in values):
                raise ValueError
            if values[0] <= 0 or values[3] <= 0 or samples < 3 or seed < 1:
                raise ValueError
            check_sizes(sizes)
        except (ValueError, ZtcError):
            raise ZtcError(f"{path} line {number}: garbled row {','.join(fields)!r}") from None
        if device in coefficients:
            raise ZtcError(f"{path} line {number}: second row for {device}")
        coefficients[device] = Coefficients(device, *values, samples, seed, sizes)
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
