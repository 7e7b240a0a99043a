from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from ztc import ZtcError, characterise, extract, points  # noqa: E402
from ztc.pool import cores, pool_map  # noqa: E402


def results(build):
    folder = Path(build) / "kit"
    params = extract.read_parameters(folder / "parameters.csv")
    views = {}
    rows = []
    for p in params:
        key = (p.device, p.corner)
        if key not in views:
            views[key] = characterise.read_sweeps(folder / f"{p.device}_{p.corner}.csv")
        sweeps = views[key].get((p.w_um, p.l_um, p.fingers))
        if sweeps is None:
            raise ZtcError(f"{folder}: no sweep of {p.device} {p.w_um:g}/{p.l_um:g} um at {p.corner}")
        point, figures = points.compare(p, sweeps)
        rows.append((p, point, figures, sweeps))
    return rows


def plot(path, p, figures, sweeps):
    """Current and gm curves of one device, size and corner with the predicted gate voltages."""
    figure, (left, right) = plt.subplots(1, 2, figsize=(10, 4))
    for temp in sorted(sweeps):
        vg, id_a, gm_s = sweeps[temp][:3]
        left.plot(vg, id_a * 1e6, label=f"{temp:g} C", linewidth=0.8)
        right.plot(vg, gm_s * 1e6, linewidth=0.8)
    for axis, key, name in ((left, "vgz", "VGZ"), (right, "vggz", "VGGZ")):
        axis.axvline(figures[f"{key}_predicted"], color="k", linestyle="--", linewidth=0.8, label=f"{name} printed")
        axis.axvline(figures[f"{key}_rederived_predicted"], color="k", linestyle=":", linewidth=0.8,
                     label=f"{name} re-derived")
        axis.set_xlim(0, 1.2)
        axis.set_xlabel("|VGS| (V)")
        axis.grid(True, linewidth=0.3)
    left.axvline(figures["vgz_extended_predicted"], color="r", linestyle="-.", linewidth=0.8, label="VGZ extended")
    left.set_ylabel("|ID| (uA)")
    right.set_ylabel("gm (uS)")
    left.legend(fontsize=6, ncol=2)
    right.legend(fontsize=6)
    figure.suptitle(f"{p.device} W/L {p.w_um:g}/{p.l_um:g} um, {p.corner}")
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)


def plot_row(job):
    plot(*job)


def write_report(build, jobs=None):
    jobs = cores() if jobs is None else jobs
    rows = results(build)
    folder = Path(build) / "report"
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["# ZTC and GZTC points of sg13_lv_nmos and sg13_lv_pmos", "",
             "Written by `ztc report` from the sweeps and parameters in the build folder. Errors are the",
             "predicted gate voltage minus the simulated crossing of the -40 C and 125 C curves; the spread is",
             "the range of the -40/125, -40/27 and 27/125 C crossings.", "",
             "## Extracted parameters", "",
             "| device | W/L (um) | corner | n | VT0 (V) | IS (nA) | IS per square (nA) | alpha_VT0 (mV/K) | alpha_mu |",
             "|---|---|---|---|---|---|---|---|---|"]
    for p, _, _, _ in rows:
        lines.append(f"| {p.device} | {p.w_um:g}/{p.l_um:g} | {p.corner} | {p.n:.4f} | {p.vt0_v:.4f} | "
                     f"{p.is_a * 1e9:.2f} | {p.is_square_a * 1e9:.2f} | {p.alpha_vt0_v_per_k * 1e3:.3f} | {p.alpha_mu:.3f} |")
    # point tables: title, level field, figure prefix, crossing name
    for title, level, key, cross in (("ZTC", "i_fz", "vgz", "vg_crossing"), ("GZTC", "i_fgz", "vggz", "vg_gm_crossing")):
        lines += ["", f"## {title} point", "",
                  f"| device | W/L (um) | corner | {level} | {level} re-derived | {key.upper()} (V) | "
                  f"{key.upper()} re-derived (V) | crossing (V) | error (mV) | error re-derived (mV) | spread (mV) |",
                  "|---" * 11 + "|"]
        for p, point, f, _ in rows:
            lines.append(f"| {p.device} | {p.w_um:g}/{p.l_um:g} | {p.corner} | {getattr(point, level):.2f} | "
                         f"{getattr(point, level + '_rederived'):.2f} | {f[key + '_predicted']:.4f} | "
                         f"{f[key + '_rederived_predicted']:.4f} | {f[cross]:.4f} | {f[key + '_error'] * 1e3:+.1f} | "
                         f"{f[key + '_rederived_error'] * 1e3:+.1f} | {f[cross + '_spread'] * 1e3:.1f} |")
    lines += ["", "## ZTC point, extended form", "",
              "Each of the -40 C and 125 C curves is modelled with its own n, VT0 and IS and the mobility "
              "reduction of Eq. 2.41, and VGZ is where the two model currents meet.", "",
              "| device | W/L (um) | corner | VGZ extended (V) | crossing (V) | error (mV) |", "|---|---|---|---|---|---|"]
    for p, _, f, _ in rows:
        lines.append(f"| {p.device} | {p.w_um:g}/{p.l_um:g} | {p.corner} | {f['vgz_extended_predicted']:.4f} | "
                     f"{f['vg_crossing']:.4f} | {f['vgz_extended_error'] * 1e3:+.1f} |")
    lines += ["", "## ZTC current", "", "| device | W/L (um) | corner | IDZ (uA) | IDZ re-derived (uA) | "
              "ID at crossing (uA) |", "|---|---|---|---|---|---|"]
    for p, _, f, _ in rows:
        lines.append(f"| {p.device} | {p.w_um:g}/{p.l_um:g} | {p.corner} | {f['idz_predicted'] * 1e6:.3f} | "
                     f"{f['idz_rederived_predicted'] * 1e6:.3f} | {f['id_crossing'] * 1e6:.3f} |")
    lines += ["", "## Current TC at the GZTC point", "",
              "Eq. 2.89 at each form's own i_fgz, against d ln ID/dT at the simulated gm crossing and 27 C.", "",
              "| device | W/L (um) | corner | TC_IGZ (ppm/K) | TC_IGZ re-derived (ppm/K) | simulated (ppm/K) | "
              "ratio | ratio re-derived |", "|---" * 8 + "|"]
    for p, _, f, _ in rows:
        lines.append(f"| {p.device} | {p.w_um:g}/{p.l_um:g} | {p.corner} | {f['tc_igz'] * 1e6:.0f} | "
                     f"{f['tc_igz_rederived'] * 1e6:.0f} | {f['tc_igz_simulated'] * 1e6:.0f} | "
                     f"{f['tc_igz_ratio']:.3f} | {f['tc_igz_rederived_ratio']:.3f} |")
    lines += ["", "## Largest errors", "", "| device | figure | error (mV) | where |", "|---|---|---|---|"]
    for device in sorted({p.device for p, _, _, _ in rows}):
        mine = [f | {"where": f"{p.w_um:g}/{p.l_um:g} um {p.corner}"} for p, _, f, _ in rows if p.device == device]
        for quantity in ("vgz_error", "vgz_rederived_error", "vgz_extended_error", "vggz_error",
                         "vggz_rederived_error"):
            worst = points.worst(mine, quantity)
            lines.append(f"| {device} | {quantity} | {worst[quantity] * 1e3:+.1f} | {worst['where']} |")
    lines += ["", "## Curves", ""]
    plots = []
    for p, _, f, sweeps in rows:
        name = f"{p.device}_{p.w_um:g}x{p.l_um:g}_{p.corner}.png"
        plots.append((folder / name, p, f, sweeps))
        lines.append(f"![{p.device} {p.w_um:g}/{p.l_um:g} um {p.corner}]({name})")
    pool_map(plot_row, plots, jobs)
    path = folder / "ztc_sg13g2.md"
    path.write_text("\n".join(lines) + "\n")
    return path
