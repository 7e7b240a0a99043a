import os
import re
import shutil
import subprocess
from pathlib import Path

from ztc import ZtcError, kit

# ngspice exits 0 after an error inside a control block, and an unknown command prints no
# "Error", so its own message is caught as well.
ERROR_LINE = re.compile(r"error|no such|abort|fatal|not found|unknown|undefined", re.IGNORECASE)
NO_CONVERGENCE = re.compile(r"too many iterations without convergence", re.IGNORECASE)
PRINTED = re.compile(r"\s*\w+\s*=\s*(\S+)\s*")
FIGURE = re.compile(r"\s*(\w+)\s*=\s*(\S+)\s*")
QUOTED_LINES = 10


def printed_value(line):
    """A line of the form NAME = NUMBER, which a bench prints and ngspice never writes as a message."""
    match = PRINTED.fullmatch(line)
    try:
        return bool(match) and float(match[1]) is not None
    except ValueError:
        return False


def printed_figures(text):
    """The figures that lines of the form NAME = NUMBER give, the last one where a name repeats."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                pass
    return figures


def check_log(text, label, where, iterations=None):
    """Raise ZtcError on a failing line of an ngspice log, where names the log in the message."""
    lines = text.splitlines()

    # ngspice prints a general error line ahead of the iteration limit, so that is looked for first
    for number, line in enumerate(lines, 1):
        if NO_CONVERGENCE.search(line):
            limit = f" in {iterations} Newton iterations" if iterations else ""
            raise ZtcError(f"{label}: a point did not converge{limit}, {where} line {number}: {line.strip()}")

    # a figure may carry one of the words in its name (ota_error_swing_uv)
    failed = [(number, line.strip()) for number, line in enumerate(lines, 1)
              if ERROR_LINE.search(line) and not printed_value(line)]
    if failed:
        quoted = [f"{label}: {where} line {number}: {line}" for number, line in failed[:QUOTED_LINES]]
        if len(failed) > QUOTED_LINES:
            quoted.append(f"{label}: {len(failed) - QUOTED_LINES} more failing lines in {where}")
        raise ZtcError("\n".join(quoted))


def run(folder, deck, label, timeout, log_name=None, iterations=None):
    """Run the deck file in folder with the kit's .spiceinit beside it and return the log.

    A time-out, a missing ngspice, a failing line in the log or a non-zero exit raises ZtcError.
    """
    folder = Path(folder)
    shutil.copy(kit.spiceinit(), folder)
    log = folder / (log_name or Path(deck).with_suffix(".log").name)
    env = dict(os.environ, PDK=kit.KIT, PDK_ROOT=str(kit.pdk_root()), OMP_NUM_THREADS="1")
    try:
        with log.open("w") as out:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=env, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise ZtcError(f"{label}: ngspice timed out after {timeout} s, log {log}") from None
    except FileNotFoundError:
        raise ZtcError("ngspice is not on PATH") from None

    text = log.read_text(errors="replace")
    check_log(text, label, log, iterations)
    if result.returncode != 0:
        raise ZtcError(f"{label}: ngspice exited with {result.returncode}, log {log}")
    return text
