import csv
import math
from pathlib import Path
from typing import NamedTuple

import numpy as np

from ztc import ZtcError, kit
from ztc.montecarlo import PairRun, monte_carlo, require_whole

COLUMNS = ("device", "a_vt_mv_um", "a_beta_pct_um", "samples", "seed", "areas_um2")
SAMPLES = 200
SEED = 1
SIDES_UM = (1.0, 2.0, 4.0)


class Coefficients(NamedTuple):
    device: str
    a_vt_mv_um: float
    a_beta_pct_um: float
    samples: int
    seed: int
    areas_um2: tuple


# COEFFICIENTS
def pelgrom_coefficient(areas_um2, sigmas):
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
    require_whole(seed, "seed", 1)
    specs = {(device, side): PairRun(device, float(side), float(side), samples, seed + index)
             for device in devices for index, side in enumerate(sides_um)}
    results = monte_carlo(specs.values(), jobs, root)

    areas = tuple(float(side) ** 2 for side in sides_um)
    coefficients = []
    for device in devices:
        mismatch = [results[specs[device, side]] for side in sides_um]
        coefficients.append(Coefficients(
            device=device,
            a_vt_mv_um=1e3 * pelgrom_coefficient(areas, [m.sigma_dvt_v() for m in mismatch]),
            a_beta_pct_um=1e2 * pelgrom_coefficient(areas, [m.sigma_dbeta() for m in mismatch]),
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
        for row in coefficients:
            writer.writerow([row.device, repr(row.a_vt_mv_um), repr(row.a_beta_pct_um), row.samples, row.seed,
                             ";".join(f"{area:g}" for area in row.areas_um2)])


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
