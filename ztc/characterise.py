import math
import numbers
import shutil
import time
from functools import partial
from pathlib import Path
from typing import NamedTuple

import numpy as np

from ztc import ZtcError, kit, ngspice
from ztc.pool import cores, pool_map

COLUMNS = ("w_um", "l_um", "fingers", "temp_c", "vg_v", "id_a", "gm_s", "ib_a")
VECTORS = ("v-sweep", "vgate", "idrain", "gm", "ibulk")
ITERATION_LIMIT = 100  # itl1 and itl2 (ngspice raises a lower value to 100)

# A stalled point ends the run through the iteration limits of the deck. The time-out only guards
# against a hung ngspice and never decides a normal run, which takes about half a second.
TIMEOUT_S = 300

DECK = """\
ztc sweep of {device} W/L {w:g}/{l:g} um ng {fingers} at {corner}
.lib cornerMOSlv.lib mos_{corner}

* TOLERANCES
* The coldest gm/ID peak carries only 0.2 nA, where the default abstol of 1e-12 put n 0.2 % and
* IS 0.6 % low. Both stop moving at abstol 1e-14 and reltol 1e-4, and these settings keep a decade
* or more in hand. vntol and gmin change nothing and keep their defaults.
.options abstol=1e-16 reltol=1e-5 itl1={iterations} itl2={iterations}

* GATE DRIVE
* The gate is driven by 1 kS into 1 mohm instead of by a voltage source, because the branch current
* of a source would be the gate leakage, whose Newton updates never settle to this abstol. The
* leakage (up to 0.1 uA in the default table) moves VG by less than 0.1 nV.
vg vin 0 0
gdrive 0 g vin 0 1k
rdrive g 0 1m
vd d 0 {vd:g}

* BULK TIE
* The bulk is tied through its own source so that the drain junction leakage can be taken off the
* drain current. At 125 C the 10/10 um PMOS leaks 0.64 nA, 30 % of its channel current at the gm/ID
* peak.
vb b 0 0
xm d g 0 b {device} w={w:g}u l={l:g}u ng={fingers} m=1

.control
set num_threads=1
* Plain Newton only, without gmin stepping, source stepping or a transient operating point, so
* that a point which does not converge ends the run at the iteration limit.
optran 1 0 0 0 10u 0
set wr_singlescale
set wr_vecnames

* gm is read from the PSP instance inside the kit subcircuit rather than by deriv, because
* deriv of a drain current converged only to reltol scatters by 1 to 2 % in weak inversion.
save all @n.xm.n{device}[gm]

* SWEEP EACH TEMPERATURE
foreach t {temps}
  option temp=$t
  dc vg {start:g} {stop:g} {step:g}
  let vgate = {sign} * v(g)
  let idrain = {sign} * (0 - i(vd))
  let gm = @n.xm.n{device}[gm]
  let ibulk = {sign} * i(vb)
  wrdata sweep_{{$t}}.txt vgate idrain gm ibulk
end
.endc
.end
"""


class Run(NamedTuple):
    device: str
    w_um: float
    l_um: float
    fingers: int
    corner: str
    temps: tuple = kit.TEMPERATURES

    def name(self):
        return f"{self.device}_w{self.w_um:g}_l{self.l_um:g}_nf{self.fingers}_{self.corner}"

    def label(self):
        return f"{self.device} W/L {self.w_um:g}/{self.l_um:g} um nf {self.fingers} at {self.corner}"


def check_run(run):
    kit.check_device(run.device)
    kit.check_corner(run.corner)
    kit.check_size(run.w_um, run.l_um, run.fingers)
    check_temps(run.temps)


def check_temps(temps):
    if not temps:
        raise ZtcError("no temperatures given")
    for temp in temps:
        if not isinstance(temp, numbers.Real) or not math.isfinite(temp):
            raise ZtcError(f"temperature {temp!r} is not a number in C")
    if len(set(temps)) != len(temps):
        raise ZtcError(f"temperatures {list(temps)} hold a value twice")


def grid():
    # rounding keeps 0 V exact, and adding 0.0 turns -0.0 into 0.0
    return np.round(np.linspace(kit.VG_START, kit.VG_STOP, kit.SWEEP_POINTS), 9) + 0.0


def deck(run, template=DECK):
    sign = 1 if run.device == "sg13_lv_nmos" else -1
    return template.format(
        device=run.device, w=run.w_um, l=run.l_um, fingers=run.fingers, corner=run.corner,
        vd=sign * kit.VDS, sign=sign, temps=" ".join(f"{temp:g}" for temp in run.temps),
        start=sign * kit.VG_START, stop=sign * kit.VG_STOP, step=sign * kit.VG_STEP,
        iterations=ITERATION_LIMIT)


# ONE RUN
def run_one(run, root, template=DECK):
    check_run(run)
    folder = Path(root) / "kit" / "run" / run.name()
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    (folder / "sweep.sp").write_text(deck(run, template))
    ngspice.run(folder, "sweep.sp", run.label(), TIMEOUT_S, iterations=ITERATION_LIMIT)
    return read_run(folder, run)


def read_run(folder, run):
    expected = grid()
    sweeps = {}
    for temp in run.temps:
        path = Path(folder) / f"sweep_{temp:g}.txt"
        if not path.is_file():
            raise ZtcError(f"{run.label()}: output file {path} for {temp:g} C is missing")
        lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
        if not lines or tuple(lines[0].split()) != VECTORS:
            raise ZtcError(f"{run.label()}: {path} line 1: header is not {' '.join(VECTORS)}")
        rows = []
        for number, line in enumerate(lines[1:], 2):
            fields = line.split()
            try:
                values = [float(field) for field in fields]
            except ValueError:
                values = []
            if len(values) != len(VECTORS) or not all(math.isfinite(value) for value in values):
                raise ZtcError(f"{run.label()}: {path} line {number}: garbled row {line.strip()!r}")
            rows.append(values)
        if len(rows) != kit.SWEEP_POINTS:
            raise ZtcError(f"{run.label()}: {path} holds {len(rows)} rows at {temp:g} C, "
                           f"the sweep has {kit.SWEEP_POINTS}")
        table = np.array(rows)
        if not np.allclose(table[:, 1], expected, rtol=0, atol=1e-6):
            raise ZtcError(f"{run.label()}: {path} does not follow the VG grid of the sweep")
        sweeps[temp] = (expected.copy(), table[:, 2], table[:, 3], table[:, 4])
    return sweeps


# POOL
def run_sweeps(specs, jobs, root, template=DECK):
    specs = list(specs)
    if len(set(specs)) != len(specs):
        raise ZtcError("a run is listed twice")
    if not isinstance(jobs, int) or jobs < 1:
        raise ZtcError(f"jobs must be a whole number of at least 1, got {jobs!r}")
    for run in specs:
        check_run(run)
    kit.spiceinit()
    results = pool_map(partial(run_one, root=root, template=template), specs, jobs)
    return dict(zip(specs, results))


def characterise(devices, corners, sizes, temps, jobs, root):
    check_temps(temps)
    temps = tuple(sorted(temps))
    for device in devices:
        kit.check_device(device)
    for corner in corners:
        kit.check_corner(corner)
    for w, l, fingers in sizes:
        kit.check_size(w, l, fingers)
    if not devices or not corners or not sizes:
        raise ZtcError("characterise needs at least one device, corner and size")

    specs = [Run(device, float(w), float(l), int(fingers), corner, temps)
             for device in devices for corner in corners for w, l, fingers in sizes]
    sweeps = run_sweeps(specs, jobs, root)

    paths = []
    for device in devices:
        for corner in corners:
            path = Path(root) / "kit" / f"{device}_{corner}.csv"
            runs = [run for run in specs if run.device == device and run.corner == corner]
            write_view(path, [(run, sweeps[run]) for run in runs])
            paths.append(path)
    return paths


def bench(jobs, root):
    specs = [Run(device, w, l, 1, corner) for device in kit.DEVICES for corner in kit.CORNERS
             for w, l in kit.DEFAULT_SIZES]

    start = time.perf_counter()
    run_sweeps(specs, jobs, root)
    pool_s = time.perf_counter() - start

    start = time.perf_counter()
    for run in specs:
        run_one(run, root)
    serial_s = time.perf_counter() - start
    return {"pool_s": pool_s, "serial_s": serial_s, "ratio": serial_s / pool_s}


# CSV VIEW
def write_view(path, runs):
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [",".join(COLUMNS)]
    for run, sweeps in runs:
        for temp in sorted(sweeps):
            for vg, current, gm, bulk in zip(*sweeps[temp]):
                lines.append(f"{run.w_um:g},{run.l_um:g},{run.fingers},{temp:g},{vg:.6g},{current:.9g},{gm:.9g},"
                             f"{bulk:.9g}")
    path.write_text("\n".join(lines) + "\n")


def read_sweeps(path):
    path = Path(path)
    if not path.is_file():
        raise ZtcError(f"sweep file {path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    header = lines[0].split(",") if lines else []
    for column in COLUMNS:
        if column not in header:
            raise ZtcError(f"{path} line 1: column {column} is missing")
    index = [header.index(column) for column in COLUMNS]

    points = {}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split(",")
        try:
            if len(fields) != len(header):
                raise ValueError
            w, l, fingers, temp, vg, current, gm, bulk = (float(fields[i]) for i in index)
            if not all(math.isfinite(value) for value in (w, l, fingers, temp, vg, current, gm, bulk)):
                raise ValueError
            if fingers != int(fingers):
                raise ValueError
        except ValueError:
            raise ZtcError(f"{path} line {number}: garbled row {line.strip()!r}") from None
        points.setdefault((w, l, int(fingers)), {}).setdefault(temp, []).append((vg, current, gm, bulk))
    if not points:
        raise ZtcError(f"{path} holds no sweep rows")

    sweeps = {}
    for size, by_temp in points.items():
        longest = max(len(rows) for rows in by_temp.values())
        for temp, rows in by_temp.items():
            if len(rows) < longest:
                raise ZtcError(f"{path}: W/L/nf {size[0]:g}/{size[1]:g}/{size[2]} at {temp:g} C "
                               f"has {len(rows)} points, the other temperatures have {longest}")
        sweeps[size] = {temp: tuple(np.array(column) for column in zip(*rows)) for temp, rows in by_temp.items()}
    return sweeps


if __name__ == "__main__":
    times = bench(cores(), "build/bench")
    print(f"full table: pool {times['pool_s']:.1f} s, serial {times['serial_s']:.1f} s, "
          f"ratio {times['ratio']:.2f} on {cores()} cores")
