import argparse
import os
import re
import sys
from pathlib import Path

from ztc import ZtcError, ngspice

DECK = Path(__file__).with_suffix(".sp")
CODES = (0, 16, 31)
FIGURES = ("loop_gain_db", "loop_real", "ugf_mhz", "pm_deg", "ota_gain_db")
STARTED_UA = 2.5
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
PRINTED = re.compile(r"^(\w+?)_c(\d+)\s*=\s*(\S+)\s*$")


class LoopError(Exception):
    pass


def statements(text):
    """Netlist lines with '+' continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_node(token):
    return "=" not in token and token.lower() not in ("vol", "cur", "value", "poly")


def open_loop(text, cell="ztc_iref", node="pg", gates="pg_gates"):
    """Move every input on node (MOS gates and controlled-source sense pins) onto gates.

    The cell comes back as CELL_open with node and gates added as its last two ports, so a
    bench can join them through its injection sources.
    """
    lines = statements(text)
    out = []
    inside = found = False
    moved = 0
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == cell:
            inside = found = True
            line = " ".join([tokens[0], f"{cell}_open"] + tokens[2:] + [node, gates])
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[:1] == "x" and len(tokens) > 5 and tokens[5].lower() in MOS_MODELS:
            if tokens[2].lower() == node:
                tokens[2] = gates
                moved += 1
                line = " ".join(tokens)
        elif inside and keyword[:1] in ("e", "g") and len(tokens) > 5 and is_node(tokens[3]):
            sensed = [3, 4]
            if any(tokens[index].lower() == node for index in sensed):
                for index in sensed:
                    if tokens[index].lower() == node:
                        tokens[index] = gates
                moved += 1
                line = " ".join(tokens)
        out.append(line)
    if not found:
        raise LoopError(f"no subcircuit {cell} in the netlist")
    if moved == 0:
        raise LoopError(f"no input of {cell} sits on {node}, so the loop cannot be broken there")
    return "\n".join(out) + "\n"


def write_deck(folder, header, netlist):
    folder = Path(folder)
    bench = DECK.read_text().splitlines()
    (folder / "open.spice").write_text(open_loop(Path(netlist).read_text()))
    deck = [bench[0], f".include {Path(header).resolve()}", f".include {(folder / 'open.spice').resolve()}"]
    (folder / "loop_run.sp").write_text("\n".join(deck + bench[1:]) + "\n")
    return folder / "loop_run.sp"


def simulate(deck, timeout=600):
    try:
        return ngspice.run(deck.parent, deck.name, "loop", timeout)
    except ZtcError as error:
        raise LoopError(str(error)) from None


def read_codes(log):
    """Figures of each trim code from the log; a failing log line or a missing figure fails."""
    try:
        ngspice.check_log(log, "loop", "the log")
    except ZtcError as error:
        raise LoopError(str(error)) from None
    codes = {code: {} for code in CODES}
    for line in log.splitlines():
        match = PRINTED.match(line.strip())
        if match and match[1] in FIGURES and int(match[2]) in codes:
            try:
                codes[int(match[2])][match[1]] = float(match[3])
            except ValueError:
                raise LoopError(f"unreadable figure: {line.strip()}") from None
    started = re.search(r"^iref_ua\s*=\s*(\S+)\s*$", log, re.M)
    if not started:
        raise LoopError("no operating current in the log")
    if float(started[1]) < STARTED_UA:
        raise LoopError(f"the operating current is {float(started[1]):.4g} uA, so the reference has not started")
    for code, figures in codes.items():
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise LoopError(f"code {code}: no {', '.join(missing)} in the log")
    return codes


def summarise(codes):
    """Least phase margin, loop gain and OTA gain over the codes, and the greatest unity-gain frequency."""
    for code, figures in codes.items():
        if figures["loop_real"] <= 0:
            raise LoopError(f"code {code}: the loop gain at 1 Hz is not positive, so the loop is not negative feedback")
    worst = min(codes, key=lambda code: codes[code]["pm_deg"])
    return {
        "pm_deg": codes[worst]["pm_deg"],
        "pm_code": worst,
        "loop_gain_db": min(figures["loop_gain_db"] for figures in codes.values()),
        "ugf_mhz": max(figures["ugf_mhz"] for figures in codes.values()),
        "ota_gain_db": min(figures["ota_gain_db"] for figures in codes.values()),
    }


def measure(folder, header, netlist):
    codes = read_codes(simulate(write_deck(folder, header, netlist)))
    return codes, summarise(codes)


def main():
    parser = argparse.ArgumentParser(description="loop gain of ztc_iref broken at the mirror gates")
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    if not args.header or not args.netlist:
        parser.error("give --header and --netlist, or run under signoff")
    try:
        codes, summary = measure(args.dir, args.header, args.netlist)
    except LoopError as error:
        print(f"loop.py: {error}", file=sys.stderr)
        return 1
    for code, figures in codes.items():
        for name in FIGURES:
            print(f"{name}_c{code} = {figures[name]:.6g}")
    for name, value in summary.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
