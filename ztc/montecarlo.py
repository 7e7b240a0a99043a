import math
import numbers
import shutil
from functools import partial
from pathlib import Path
from typing import NamedTuple

import numpy as np

from ztc import ZtcError, characterise, kit, ngspice
from ztc.pool import pool_map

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

# OFFSET DECKS
# The nominal device's sweep gives the gate voltage of the asked current. The samples are then
# swept over a window around it, and each device's own gate voltage at that current is found by
# interpolating ln(ID), so the offset is measured, not inferred from dVT and dbeta.
WINDOW_V = 0.05  # half-width, about nine times the VT spread of a 1 um2 pair
WINDOW_POINTS = 21
NOMINAL_STEP_V = 0.001

NOMINAL_DECK = """\
offset pair of {device} W/L {w:g}/{l:g} um, nominal device
.lib cornerMOSlv.lib mos_tt_mismatch
.temp 27
vg g 0 0
vd0 d0 0 {vd:g}
xm0 d0 g 0 0 {device} w={w:g}u l={l:g}u ng=1 m=1 mm_ok=0

.control
set num_threads=1
set wr_singlescale
save all @n.xm0.n{device}[gm]
dc vg 0 {stop:g} {step:g}
let vgate = {sign} * v(g)
let id0 = {sign} * (0 - i(vd0))
let gm0 = @n.xm0.n{device}[gm]
wrdata nominal.txt vgate id0 gm0
.endc
.end
"""

OFFSET_DECK = """\
offset pairs of {device} W/L {w:g}/{l:g} um at {current:g} A, {samples} samples from seed {seed}
.lib cornerMOSlv.lib mos_tt_mismatch
.temp 27
vg g 0 0
vd1 d1 0 {vd:g}
vd2 d2 0 {vd:g}
xm1 d1 g 0 0 {device} w={w:g}u l={l:g}u ng=1 m=1
xm2 d2 g 0 0 {device} w={w:g}u l={l:g}u ng=1 m=1

.control
set num_threads=1
set wr_singlescale
set appendwrite
setseed {seed}
repeat {samples}
  mc_source
  dc vg {low:.6f} {high:.6f} {step:.6f}
  let vgate = {sign} * v(g)
  let id1 = {sign} * (0 - i(vd1))
  let id2 = {sign} * (0 - i(vd2))
  wrdata samples.txt vgate id1 id2
end
.endc
.end
"""


class PairRun(NamedTuple):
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


class OffsetRun(NamedTuple):
    device: str
    w_um: float
    l_um: float
    current_a: float  # in each device
    samples: int
    seed: int
    window_v: float = WINDOW_V

    def name(self):
        return (f"offset_{self.device}_w{self.w_um:g}_l{self.l_um:g}_i{self.current_a:g}_n{self.samples}"
                f"_s{self.seed}_v{self.window_v:g}")

    def label(self):
        return (f"{self.device} offset pairs W/L {self.w_um:g}/{self.l_um:g} um at {self.current_a:g} A, "
                f"{self.samples} samples, seed {self.seed}")


class Offsets(NamedTuple):
    vos_v: np.ndarray  # VGS1 - VGS2 at the current, per sample
    ratio: np.ndarray  # ln(I2/I1) at the VGS where I1 is the current, per sample
    vgs_v: float  # nominal device
    gm_over_id: float  # nominal device

    def sigma_vos_v(self):
        return float(np.std(self.vos_v, ddof=1))

    def sigma_ratio(self):
        return float(np.std(self.ratio, ddof=1))


def require_whole(value, name, least):
    if not isinstance(value, numbers.Integral) or isinstance(value, bool) or value < least:
        raise ZtcError(f"{name} must be a whole number of at least {least}, got {value!r}")


def sign_of(device):
    return 1 if device == "sg13_lv_nmos" else -1


def check_pairs(pairs):
    kit.check_device(pairs.device)
    kit.check_size(pairs.w_um, pairs.l_um, 1)
    require_whole(pairs.samples, "samples", 3)
    require_whole(pairs.seed, "seed", 1)


def check_offsets(pairs):
    check_pairs(pairs)
    for name, value in (("current", pairs.current_a), ("window", pairs.window_v)):
        if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise ZtcError(f"{pairs.label()}: {name} must be a positive number, got {value!r}")


def check_spec(spec):
    if isinstance(spec, OffsetRun):
        check_offsets(spec)
    elif isinstance(spec, PairRun):
        check_pairs(spec)
    else:
        raise ZtcError(f"not a Monte Carlo run: {spec!r}")


# NGSPICE
def prepare(folder):
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)


def simulate(folder, name, text, spec):
    (folder / f"{name}.sp").write_text(text)
    ngspice.run(folder, f"{name}.sp", spec.label(), characterise.TIMEOUT_S)


# DVT AND DBETA OF PAIRS
def deck(pairs):
    sign = sign_of(pairs.device)
    weak, strong = GATE_V[pairs.device]
    return DECK.format(device=pairs.device, w=pairs.w_um, l=pairs.l_um, samples=pairs.samples,
                       seed=pairs.seed, vd=sign * kit.VDS, sign=sign, weak=sign * weak,
                       strong=sign * strong, step=sign * (strong - weak))


def run_pairs(pairs, root):
    check_pairs(pairs)
    folder = Path(root) / "kit" / "run" / pairs.name()
    prepare(folder)
    simulate(folder, "pairs", deck(pairs), pairs)
    return split_mismatch(pairs, read_table(folder / "nominal.txt", pairs, 1),
                          read_table(folder / "samples.txt", pairs, pairs.samples))


def read_table(path, pairs, repeats):
    """Rows of VG magnitude and two currents, the two gate voltages in turn."""
    return read_sweeps(path, pairs, GATE_V[pairs.device], repeats)


def split_mismatch(pairs, nominal, samples):
    """dVT and dbeta/beta of each sample from ln(I1/I2) = -(gm/ID) dVT + dbeta/beta at both gate voltages."""
    gm_id = nominal[0, :, 2] / nominal[0, :, 1]
    if not gm_id[0] > gm_id[1] > 0:
        raise ZtcError(f"{pairs.label()}: nominal gm/ID {gm_id[0]:.3g} and {gm_id[1]:.3g} 1/V do not fall "
                       f"from the weak to the strong gate voltage")
    ratio = np.log(samples[:, :, 1] / samples[:, :, 2])
    dvt = (ratio[:, 1] - ratio[:, 0]) / (gm_id[0] - gm_id[1])
    dbeta = ratio[:, 0] + gm_id[0] * dvt
    return Mismatch(dvt, dbeta, ratio, (float(gm_id[0]), float(gm_id[1])))


# OFFSET OF PAIRS AT A CURRENT
def window(pairs, vgs):
    """Gate voltages of the sample sweep, rounded as the deck prints them."""
    low = round(vgs - pairs.window_v, 6)
    step = round(2 * pairs.window_v / (WINDOW_POINTS - 1), 6)
    return low + step * np.arange(WINDOW_POINTS), step


def read_sweeps(path, spec, grid, repeats):
    """Rows of a gate voltage magnitude and two positive figures, the grid once per repeat."""
    if not path.is_file():
        raise ZtcError(f"{spec.label()}: output file {path} is missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if (len(values) != 4 or not all(math.isfinite(value) for value in values)
                or abs(values[1] - grid[len(rows) % len(grid)]) > 1e-6 or min(values[2:]) <= 0):
            raise ZtcError(f"{spec.label()}: {path} line {number}: garbled row {line.strip()!r}")
        rows.append(values[1:])
    if len(rows) != len(grid) * repeats:
        raise ZtcError(f"{spec.label()}: {path} holds {len(rows)} rows, expected {len(grid) * repeats}")
    return np.array(rows).reshape(repeats, len(grid), 3)


def gate_at(grid, currents, current_a, where):
    """Gate voltage where a rising current curve passes current_a, by interpolating ln(ID)."""
    logs = np.log(currents)
    if np.any(np.diff(logs) <= 0):
        raise ZtcError(f"{where}: the current does not rise through VG {grid[0]:.4f} to {grid[-1]:.4f} V")
    target = math.log(current_a)
    if not logs[0] < target < logs[-1]:
        raise ZtcError(f"{where}: the current does not reach {current_a:g} A inside VG {grid[0]:.4f} to "
                       f"{grid[-1]:.4f} V")
    return float(np.interp(target, logs, grid))


def offsets_from_window(grid, samples, current_a, label):
    """VOS and the mirror's ln(I2/I1) of each sample, from the two currents over the window."""
    vos, ratio = [], []
    for number, sample in enumerate(samples, 1):
        gates = [gate_at(grid, sample[:, column], current_a, f"{label}: sample {number} device {column}")
                 for column in (1, 2)]
        vos.append(gates[0] - gates[1])
        ratio.append(float(np.interp(gates[0], grid, np.log(sample[:, 2]))) - math.log(current_a))
    return np.array(vos), np.array(ratio)


def run_offsets(pairs, root):
    check_offsets(pairs)
    folder = Path(root) / "kit" / "run" / pairs.name()
    prepare(folder)
    sign = sign_of(pairs.device)
    common = dict(device=pairs.device, w=pairs.w_um, l=pairs.l_um, vd=sign * kit.VDS, sign=sign)

    # nominal device
    points = round(kit.VG_STOP / NOMINAL_STEP_V) + 1
    simulate(folder, "nominal", NOMINAL_DECK.format(stop=sign * kit.VG_STOP, step=sign * NOMINAL_STEP_V, **common),
             pairs)
    sweep = NOMINAL_STEP_V * np.arange(points)
    nominal = read_sweeps(folder / "nominal.txt", pairs, sweep, 1)[0]
    vgs = gate_at(sweep, nominal[:, 1], pairs.current_a, f"{pairs.label()}: nominal device")
    gm_over_id = float(np.interp(vgs, sweep, nominal[:, 2] / nominal[:, 1]))

    # samples
    grid, step = window(pairs, vgs)
    text = OFFSET_DECK.format(current=pairs.current_a, samples=pairs.samples, seed=pairs.seed, low=sign * grid[0],
                              high=sign * grid[-1], step=sign * step, **common)
    simulate(folder, "samples", text, pairs)
    samples = read_sweeps(folder / "samples.txt", pairs, grid, pairs.samples)
    vos, ratio = offsets_from_window(grid, samples, pairs.current_a, pairs.label())
    return Offsets(vos, ratio, vgs, gm_over_id)


# POOL
def run_one(spec, root):
    return run_offsets(spec, root) if isinstance(spec, OffsetRun) else run_pairs(spec, root)


def monte_carlo(specs, jobs, root):
    """Results by run, for pair runs (dVT and dbeta) and offset runs alike."""
    specs = list(specs)
    if len(set(specs)) != len(specs):
        raise ZtcError("a Monte Carlo run is listed twice")
    require_whole(jobs, "jobs", 1)
    for spec in specs:
        check_spec(spec)
    kit.spiceinit()
    results = pool_map(partial(run_one, root=root), specs, jobs)
    return dict(zip(specs, results))
