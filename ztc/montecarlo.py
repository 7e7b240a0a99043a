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

from ztc import ZtcError, characterise, kit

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


def require_whole(value, name, least):
    if not isinstance(value, numbers.Integral) or isinstance(value, bool) or value < least:
        raise ZtcError(f"{name} must be a whole number of at least {least}, got {value!r}")


def check_pairs(pairs):
    kit.check_device(pairs.device)
    kit.check_size(pairs.w_um, pairs.l_um, 1)
    require_whole(pairs.samples, "samples", 3)
    require_whole(pairs.seed, "seed", 1)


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
    return split_mismatch(pairs, read_table(folder / "nominal.txt", pairs, 1),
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


def monte_carlo(specs, jobs, root):
    specs = list(specs)
    if len(set(specs)) != len(specs):
        raise ZtcError("a Monte Carlo run is listed twice")
    require_whole(jobs, "jobs", 1)
    for pairs in specs:
        check_pairs(pairs)
    workers = max(1, min(jobs, characterise.cores(), len(specs)))
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(partial(run_pairs, root=root), specs))
    return dict(zip(specs, results))
