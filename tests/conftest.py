import functools
import importlib.util
import os
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy.special import lambertw

from ztc import ZtcError, cli, kelvin, ngspice, thermal_voltage

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "ztc_iref"
CASES = ROOT / "tests" / "cases"
BENCH_TIMEOUT_S = 60


class BenchError(Exception):
    pass


# BENCH RUNNER
# The stand-ins hold no resistors, so their header loads the MOS models alone.
TYPICAL = {"libs": ["cornerMOSlv.lib mos_tt"], "vdd": 1.2, "temp": 27}


def read_figures(log, names):
    """Return the printed figures named in names, or raise on a failing log line or a missing figure."""
    try:
        ngspice.check_log(log, "bench", "the log")
    except ZtcError as error:
        raise BenchError(str(error)) from None
    figures = ngspice.printed_figures(log)
    missing = [name for name in names if name not in figures]
    if missing:
        tail = "\n".join(log.splitlines()[-20:])
        raise BenchError(f"no figure {missing} in the log, which ends:\n{tail}")
    return figures


def run_bench(folder, bench, standin, params, names, text=None, corner=TYPICAL, benches=BENCHES):
    # signoff puts the project's root in place of $ROOT in a deck, and so does this runner
    lines = (text or (benches / f"{bench}.sp").read_text()).replace("$ROOT", str(ROOT)).splitlines()
    deck = [lines[0]] + [f".lib {lib}" for lib in corner["libs"]] + [f".param vdd={corner['vdd']:.9g}"]
    deck += [f".param {key}={value:.9g}" for key, value in params.items()]
    deck += [f".temp {corner['temp']:.9g}", f".include {CASES / standin}"] + lines[1:]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    try:
        log = ngspice.run(folder, "deck.sp", bench, BENCH_TIMEOUT_S, log_name="ngspice.log")
    except ZtcError as error:
        raise BenchError(str(error)) from None
    return read_figures(log, names)


def simulate(folder, name, text, names, timeout=120):
    """Figures named in names from one ngspice run of text in folder, through the tool's runner."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)
    try:
        log = ngspice.run(folder, name, name, timeout)
    except ZtcError as error:
        raise BenchError(str(error)) from None
    return read_figures(log, names)


def printed_names(deck):
    """Names a bench deck prints with its print lines."""
    names = set()
    for line in deck.read_text().splitlines():
        if line.strip().startswith("print "):
            names.update(line.split()[1:])
    return names


# KLAYOUT
@functools.cache
def klayout_problem(python):
    try:
        found = subprocess.run([python, "-c", "import klayout.db"], capture_output=True, text=True, timeout=60)
    except OSError as error:
        return f"PYTHON_EXE={python} does not run: {error}"
    if found.returncode != 0:
        return f"PYTHON_EXE={python} cannot import klayout.db: {' '.join(found.stderr.split()[-6:])}"
    return None


def klayout_python():
    """The interpreter that PYTHON_EXE names, which must import klayout.db."""
    python = os.environ.get("PYTHON_EXE", "")
    problem = klayout_problem(python) if python else "PYTHON_EXE is not set: set it to the Python that has klayout"
    if problem:
        pytest.fail(problem)
    return python


# SCRIPTS
def load_script(name, path):
    """A script of the project that is not in a package, loaded from its file."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# COMMAND LINE
def run(capsys, *argv):
    code = cli.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# UICM STAND-IN
# Sweeps of the thesis model with made-up parameters, which extraction must give back.
UICM_TEMPS = tuple(range(-40, 126, 15))
UICM_VG = np.linspace(-0.4, 1.2, 801)

UICM_N = 1.25
UICM_VT0 = 0.30
UICM_ALPHA_VT0 = -0.65e-3
UICM_IS = 1.0e-7
UICM_ALPHA_MU = -1.7


def uicm_curve(temp_c, vt0_shift=0.0, is_scale=1.0, leakage=1e-8):
    """ID, gm and bulk current of the unified current-control model in saturation, with a small
    floor in the channel current that gives gm/ID its peak inside the sweep, and no junction
    leakage."""
    t = kelvin(temp_c)
    phi_t = thermal_voltage(t)
    vt0 = UICM_VT0 + UICM_ALPHA_VT0 * (t - kelvin(27)) + vt0_shift
    is_a = is_scale * UICM_IS * (t / kelvin(27)) ** (UICM_ALPHA_MU + 2)

    # sqrt(1 + i_f) - 1 from Eq. 2.20 with VS = 0 and VP = (VG - VT0) / n
    x = (UICM_VG - vt0) / (UICM_N * phi_t)
    u = lambertw(np.exp(x + 1)).real
    id_a = is_a * (u * u + 2 * u) + leakage * UICM_IS
    gm_s = 2 * is_a * u / (UICM_N * phi_t)
    return UICM_VG.copy(), id_a, gm_s, np.zeros_like(UICM_VG)


def uicm_sweeps():
    return {t: uicm_curve(t) for t in UICM_TEMPS + (27,)}


# SIZING VIEWS
PARAMETER_HEADER = ("device,w_um,l_um,fingers,corner,n,vt0_v,is_a,is_square_a,alpha_vt0_v_per_k,alpha_mu,"
                    "vt0_residual_v,mu_residual")
PARAMETER_ROWS = (
    "sg13_lv_nmos,10.0,10.0,1,tt,1.2,0.19,2.0e-07,2.0e-07,-0.00067,-1.94,0.002,0.015",
    "sg13_lv_nmos,10.0,2.0,1,tt,1.21,0.22,1.05e-06,2.1e-07,-0.00069,-1.96,0.002,0.015",
    "sg13_lv_nmos,10.0,10.0,1,ss,1.3,0.22,1.0e-07,1.0e-07,-0.00068,-1.93,0.002,0.015",
    "sg13_lv_pmos,10.0,10.0,1,tt,1.2,0.37,5.0e-08,5.0e-08,-0.00037,-0.63,0.002,0.015",
)
PELGROM_HEADER = ("device,a_vt_mv_um,b_vt_mv_um,c_vt_mv_um,a_beta_pct_um,b_beta_pct_um,c_beta_pct_um,"
                  "vt_residual,beta_residual,samples,seed,sizes_um")
FIT_SIZES = "0.5/0.5;0.5/8;2/2;8/0.5"
NMOS_VT_MV_UM = (5.0, 0.4, 0.2)  # A, B, C
NMOS_BETA_PCT_UM = (1.0, 0.6, 0.3)
PELGROM_ROWS = (
    f"sg13_lv_nmos,{','.join(map(str, NMOS_VT_MV_UM + NMOS_BETA_PCT_UM))},0.03,0.02,400,1,{FIT_SIZES}",
    f"sg13_lv_pmos,3.0,0.3,0.1,0.8,0.5,0.3,0.03,0.02,400,1,{FIT_SIZES}",
)


@pytest.fixture
def sizing_build(tmp_path):
    """Made-up parameter and pelgrom views."""
    (tmp_path / "kit").mkdir()
    (tmp_path / "kit" / "parameters.csv").write_text("\n".join((PARAMETER_HEADER, *PARAMETER_ROWS)) + "\n")
    (tmp_path / "kit" / "pelgrom.csv").write_text("\n".join((PELGROM_HEADER, *PELGROM_ROWS)) + "\n")
    return tmp_path


@pytest.fixture(scope="session")
def kit_build(tmp_path_factory):
    """Sweeps of 2/4 and 10/10 um at every corner, their parameters and the pelgrom view at its defaults."""
    root = tmp_path_factory.mktemp("kit")
    for argv in (["characterise", "--size", "2/4", "10/10", "--jobs", "2"], ["extract"], ["pelgrom", "--jobs", "2"]):
        assert cli.main(["--build", str(root), *argv]) == 0, argv
    return root
