import os
import re
import sys
from pathlib import Path

from ztc import ZtcError, ngspice

ROOT = Path.cwd()
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE_DIR = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"

# rhigh share of the pair's resistance at 27 C and typical corner
MIXES = [0.50, 0.55, 0.61, 0.66, 0.72, 0.78]
UNIT_WIDTH = "0.5u"
DRAWN = {"rhigh": 1.31, "rppd": 5.48}  # unit lengths in um
TRIAL_LENGTHS = (1.0, 8.0)


class StudyError(Exception):
    pass


def run_ngspice(folder, deck):
    (folder / "run.sp").write_text(deck)
    try:
        log = ngspice.run(folder, folder / "run.sp", "mix_scan", timeout=1800, log_name="run.log")
    except ZtcError as error:
        raise StudyError(str(error)) from None
    return ngspice.printed_figures(log)


def unit_fits(folder):
    """Resistance of each unit type as a + b l (ohm, l in um) at 27 C and the typical corner."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["unit resistors at 27 C", f".lib {NGSPICE_DIR / 'models' / 'cornerRES.lib'} res_typ", ".temp 27"]
    names = []
    for model in DRAWN:
        for length in TRIAL_LENGTHS:
            name = f"{model}_{int(length)}"
            lines += [f"v{name} n{name} 0 10m", f"x{name} n{name} 0 0 {model} w={UNIT_WIDTH} l={length}u m=1 b=0"]
            names.append(name)
    lines += [".control", "op"] + [f"let r_{name} = -0.01 / i(v{name})" for name in names]
    lines += ["print " + " ".join(f"r_{name}" for name in names), ".endc", ".end"]
    figures = run_ngspice(folder, "\n".join(lines) + "\n")
    fits = {}
    for model in DRAWN:
        short, long = (figures[f"r_{model}_{int(length)}"] for length in TRIAL_LENGTHS)
        slope = (long - short) / (TRIAL_LENGTHS[1] - TRIAL_LENGTHS[0])
        fits[model] = (short - slope * TRIAL_LENGTHS[0], slope)
    return fits


def lengths_for(mix, fits):
    """Unit lengths that give the drawn pair's resistance with the rhigh share mix."""
    pair = sum(fits[model][0] + fits[model][1] * DRAWN[model] for model in DRAWN)
    shares = {"rhigh": mix, "rppd": 1 - mix}
    return {model: (shares[model] * pair - fits[model][0]) / fits[model][1] for model in DRAWN}


def mixed_netlist(text, lengths):
    for model, length in lengths.items():
        pattern = rf"( {model} w={UNIT_WIDTH} l=){DRAWN[model]}u"
        text, count = re.subn(pattern, rf"\g<1>{length:.3f}u", text)
        if count != 36:
            raise StudyError(f"{count} {model} units in the netlist, not 36")
    return text


def main():
    work = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    bench = (ROOT / "benches" / "gmc_filter" / "ftc.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()

    fits = unit_fits(work / "units")
    drawn = fits["rhigh"][0] + fits["rhigh"][1] * DRAWN["rhigh"]
    pair = drawn + fits["rppd"][0] + fits["rppd"][1] * DRAWN["rppd"]
    print(f"mix_drawn_pct = {drawn / pair * 100:.4g}")
    print(f"pair_kohm = {pair / 1e3:.5g}")

    for mix in MIXES:
        lengths = lengths_for(mix, fits)
        folder = work / f"mix_{round(mix * 100)}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "gmc_filter.spice").write_text(mixed_netlist(netlist, lengths))
        deck = [bench[0], f".include {header}", ".include gmc_filter.spice"] + bench[1:]
        figures = run_ngspice(folder, "\n".join(deck) + "\n")
        for name in ("trim_code", "f0_tc_ppm", "f0_tc_untrimmed_ppm"):
            if name not in figures:
                raise StudyError(f"{folder}: no {name} in the log")
        tag = round(mix * 100)
        print(f"rhigh_l_{tag}_um = {lengths['rhigh']:.4g}")
        print(f"rppd_l_{tag}_um = {lengths['rppd']:.4g}")
        print(f"trim_code_{tag} = {figures['trim_code']:.0f}")
        print(f"f0_tc_{tag}_ppm = {figures['f0_tc_ppm']:.4g}")
        print(f"f0_tc_untrimmed_{tag}_ppm = {figures['f0_tc_untrimmed_ppm']:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (StudyError, KeyError, OSError) as error:
        print(f"mix_scan: {error}", file=sys.stderr)
        sys.exit(1)
