import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ztc import ZtcError, ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "ztc_iref.spice"
RESISTORS = {None: "typ", "wcs": "wcs", "bcs": "bcs"}
# (name, process, vdd, res) of the locked corners
CORNERS = [("typical", "tt", 1.2, None), ("slow_hot", "ss", 1.08, "wcs"), ("fast_cold", "ff", 1.32, "bcs"),
           ("fast_hot_low", "ff", 1.08, "bcs"), ("slow_low_res", "ss", 1.2, "bcs"), ("fast_high_res", "ff", 1.2, "wcs")]
# bench line after which a vector is written out, and the file it goes to
TAPS = {"tc": [("let itemp = i(vout)", "itemp", "trimmed"), ("let iuntrim = i(vout)", "iuntrim", "untrimmed")],
        "line": [("let iline = i(vout)", "iline", "supply")]}


def run(bench, corner, temp, folder):
    name, process, vdd, res = corner
    lines = (ROOT / "benches" / "ztc_iref" / f"{bench}.sp").read_text().splitlines()
    for anchor, vector, output in TAPS[bench]:
        if anchor not in lines:
            raise SystemExit(f"{bench}.sp has no line '{anchor}'")
        lines.insert(lines.index(anchor) + 1, f"wrdata {output}.txt {vector}")
    header = [lines[0], f".lib cornerMOSlv.lib mos_{process}", f".lib cornerRES.lib res_{RESISTORS[res]}",
              f".include {NETLIST}", f".param vdd={vdd}", f".temp {temp}"]
    (folder / "deck.sp").write_text("\n".join(header + lines[1:]) + "\n")
    try:
        ngspice.run(folder, "deck.sp", f"{bench} at {name}", 300)
    except ZtcError as error:
        raise SystemExit(str(error)) from None
    return {output: np.loadtxt(folder / f"{output}.txt") for _, _, output in TAPS[bench]}


def finish(figure, axis, xlabel, title, path):
    axis.set_xlabel(xlabel)
    axis.set_ylabel("IOUT (uA)")
    axis.set_title(title)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=90)


def main(out):
    if not NETLIST.is_file():
        raise SystemExit(f"{NETLIST} is missing: run signoff extract first")
    figure, axis = plt.subplots(figsize=(7, 4.5))
    supply, saxis = plt.subplots(figsize=(7, 4.5))
    with tempfile.TemporaryDirectory() as scratch:
        for index, corner in enumerate(CORNERS):
            color = f"C{index}"
            folder = Path(scratch) / f"tc_{corner[0]}"
            folder.mkdir()
            curves = run("tc", corner, 27, folder)
            axis.plot(curves["trimmed"][:, 0], curves["trimmed"][:, 1] * 1e6, color=color, label=f"{corner[0]} trimmed")
            axis.plot(curves["untrimmed"][:, 0], curves["untrimmed"][:, 1] * 1e6, color=color, linestyle=":",
                      linewidth=0.8)
            folder = Path(scratch) / f"line_{corner[0]}"
            folder.mkdir()
            curves = run("line", corner, 27, folder)
            saxis.plot(curves["supply"][:, 0], curves["supply"][:, 1] * 1e6, color=color, label=corner[0])
    finish(figure, axis, "temperature (C)", "ztc_iref after extraction: trimmed at 27 C (solid), code 16 (dotted)",
           out / "ztc_iref_temperature.png")
    finish(supply, saxis, "VDD (V)", "ztc_iref after extraction: code 16, 27 C", out / "ztc_iref_supply.png")

if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc")
