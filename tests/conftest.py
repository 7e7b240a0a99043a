import os
import re
import shutil
import subprocess
from pathlib import Path

from ztc import cli

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "ztc_iref"
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# BENCH RUNNER
# The stand-ins hold no resistors, so their header loads the MOS models alone.
TYPICAL = {"libs": ["cornerMOSlv.lib mos_tt"], "vdd": 1.2, "temp": 27}


def read_figures(log, names):
    """Return the printed figures named in names, or raise on an error line or a missing figure."""
    errors = [line for line in log.splitlines() if re.search(r"\b(Error|ERROR)\b|aborted", line)]
    if errors:
        raise BenchError("\n".join(errors))
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    missing = [name for name in names if name not in figures]
    if missing:
        tail = "\n".join(log.splitlines()[-20:])
        raise BenchError(f"no figure {missing} in the log, which ends:\n{tail}")
    return figures


def run_bench(folder, bench, standin, params, names, text=None, corner=TYPICAL):
    lines = (text or (BENCHES / f"{bench}.sp").read_text()).splitlines()
    deck = [lines[0]] + [f".lib {lib}" for lib in corner["libs"]] + [f".param vdd={corner['vdd']:.9g}"]
    deck += [f".param {key}={value:.9g}" for key, value in params.items()]
    deck += [f".temp {corner['temp']:.9g}", f".include {CASES / standin}"] + lines[1:]
    (folder / "deck.sp").write_text("\n".join(deck) + "\n")
    shutil.copy(PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", folder)
    env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=env,
                                capture_output=True, text=True, timeout=60)
    except subprocess.TimeoutExpired as timeout:
        raise BenchError(f"{bench}: no result after {timeout.timeout} s") from None
    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    return read_figures(log, names)


# COMMAND LINE
def run(capsys, *argv):
    code = cli.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}
