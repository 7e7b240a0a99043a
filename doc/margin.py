import argparse
import math
import re

import numpy as np

from ztc import ZtcError, kit, matching, montecarlo, pelgrom
from ztc.montecarlo import OffsetRun
from ztc.pool import cores

# Each check pools runs from several seeds, because one ngspice run of 8000 samples outlasts the
# runner's time-out (ngspice keeps every sweep of the run in memory and slows down as they pile up).
SAMPLES = 4000  # of each run
FIRST_SEEDS = (5001, 5101)  # check k takes seed + k of each; the fit takes 1 to 10, the tests 101 to 403

# CHECK PAIRS
# Sized by the model alone, without margin: command, device, sigma, current in each device, level
# and length. They span both devices, weak to strong inversion, narrow and short devices, and the
# sizes that the cells take from the tool.
CHECKS = (
    ("pair", "sg13_lv_nmos", 2e-3, 5e-6, "ztc", None),
    ("pair", "sg13_lv_nmos", 2e-3, 5e-6, "gztc", None),
    ("pair", "sg13_lv_nmos", 2.5e-3, 1e-6, "ztc", 8.74),
    ("pair", "sg13_lv_nmos", 3e-3, 20e-6, "if=20", None),
    ("pair", "sg13_lv_nmos", 1.63e-3, 0.5e-6, "if=2.5", 4.0),
    ("pair", "sg13_lv_pmos", 2e-3, 0.2e-6, "if=20", None),
    ("pair", "sg13_lv_pmos", 2e-3, 5e-6, "ztc", None),
    ("mirror", "sg13_lv_pmos", 0.005, 5e-6, "if=20", 10.0),
    ("mirror", "sg13_lv_pmos", 0.02, 5e-6, "if=20", 1.0),
)


# KIT DRAWS
def kit_draws(device):
    """sigma of delvto (V um), factuo (um), W and L (um) of one device in the kit's mismatch library."""
    path = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise ZtcError(f"the kit's mismatch library {path} is missing")
    text = path.read_text()
    values = []
    for name, scale in (("delvto", 1.0), ("factuo", 1.0), ("dw", 1e6), ("dl", 1e6)):
        match = re.search(rf"^\.param\s+{device.replace('sg13_', 'sg13g2_')}_{name}_mm\s*=\s*(\S+)", text, re.M)
        if not match:
            raise ZtcError(f"{path}: no {name} draw of {device}")
        values.append(float(match[1]) * scale)
    return values


def draw_sigmas(device, w_um, l_um):
    """sigma(dVT) and sigma(dbeta/beta) of a pair from the kit's draws alone."""
    delvto, factuo, dw, dl = kit_draws(device)
    dvt = math.sqrt(2) * delvto / math.sqrt(w_um * l_um)
    dbeta = math.sqrt(2) * math.sqrt(factuo ** 2 / (w_um * l_um) + (dw / w_um) ** 2 + (dl / l_um) ** 2)
    return dvt, dbeta


# CHECKS
def worst(errors):
    """The largest excess of the Monte Carlo over the model, signed."""
    if not errors:
        raise ZtcError("no checks to pick the worst error from")
    if not all(math.isfinite(error) for error in errors):
        raise ZtcError(f"a check gave no error: {errors}")
    return max(errors)


def run_checks(build, samples, jobs, checks=CHECKS, first_seeds=FIRST_SEEDS):
    coefficients = {device: pelgrom.coefficients_of(device, build) for device in kit.DEVICES}
    sized, specs = [], []
    for index, (command, device, target, current_a, level, length_um) in enumerate(checks):
        sizer = matching.size_pair if command == "pair" else matching.size_mirror
        size = sizer(device, target, current_a, level, length_um, build, margin=0.0)
        sized.append(size)
        specs.append([OffsetRun(device, size["w"], size["l"], current_a, samples, seed + index)
                      for seed in first_seeds])
    results = montecarlo.monte_carlo([spec for runs in specs for spec in runs], jobs, build)

    rows = []
    for check, size, runs in zip(checks, sized, specs):
        command, device, target, current_a, level, _ = check
        fit, gm_id, spec = coefficients[device], size["gm_over_id"], runs[0]
        dvt, dbeta = draw_sigmas(device, spec.w_um, spec.l_um)
        pooled = {name: float(np.std(np.concatenate([getattr(results[run], name) for run in runs]), ddof=1))
                  for name in ("vos_v", "ratio")}
        vos = (matching.offset_sigma_v(fit, gm_id, spec.w_um, spec.l_um), math.hypot(dvt, dbeta / gm_id),
               pooled["vos_v"])
        ratio = (matching.ratio_sigma(fit, gm_id, spec.w_um, spec.l_um), math.hypot(gm_id * dvt, dbeta),
                 pooled["ratio"])
        rows.append({"check": check, "runs": runs, "gm_over_id": gm_id,
                     "gm_over_id_simulated": results[spec].gm_over_id, "vos": vos, "ratio": ratio,
                     "pair_error": vos[2] / vos[0] - 1, "mirror_error": ratio[2] / ratio[0] - 1})
    return rows


def table(rows):
    out = ["| command | device | W/L (um) | current (uA) | level | seeds | gm/ID tool, nominal (1/V) | "
           "sigma(VOS) model, kit draws, Monte Carlo (mV) | error | sigma(dI/I) model, kit draws, Monte Carlo (%) "
           "| error |", "|---" * 10 + "|"]
    for row in rows:
        command, device, _, current_a, level, _ = row["check"]
        spec = row["runs"][0]
        seeds = ", ".join(str(run.seed) for run in row["runs"])
        out.append(f"| {command} | {device} | {spec.w_um:g}/{spec.l_um:g} | {current_a * 1e6:g} | {level} | "
                   f"{seeds} | {row['gm_over_id']:.2f}, {row['gm_over_id_simulated']:.2f} | "
                   + ", ".join(f"{value * 1e3:.3f}" for value in row["vos"]) + f" | {row['pair_error'] * 100:+.1f} % | "
                   + ", ".join(f"{value * 100:.3f}" for value in row["ratio"])
                   + f" | {row['mirror_error'] * 100:+.1f} % |")
    return "\n".join(out)


def main(argv=None):
    options = argparse.ArgumentParser(description="The mismatch model against Monte Carlo pairs of the kit")
    options.add_argument("build", nargs="?", default="build")
    options.add_argument("--samples", type=int, default=SAMPLES, help="samples of each run")
    options.add_argument("--jobs", type=int, default=cores())
    args = options.parse_args(argv)
    rows = run_checks(args.build, args.samples, args.jobs)
    print(table(rows))
    print(f"pair_error = {worst([row['pair_error'] for row in rows]):.4f}")
    print(f"mirror_error = {worst([row['mirror_error'] for row in rows]):.4f}")


if __name__ == "__main__":
    main()
