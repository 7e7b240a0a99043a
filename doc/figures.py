import csv
import math
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIMITS = [ROOT / "signoff" / "ztc_iref.limits.toml", ROOT / "signoff" / "ztc_iref.toml"]
DC_FIGURES = ["sat_tail_mv", "sat_pair_mv", "sat_load_mv", "sat_mirror_mv", "sat_out_mv"]
LOOP_FIGURES = ["ota_gain_db", "loop_gain_db", "ugf_mhz", "pm_deg", "pm_code"]
LINE_FIGURES = ["line_pct_per_v", "line_branch_pct_per_v", "line_mirror_pct_per_v", "ota_error_swing_uv"]
COMPLIANCE_FIGURES = ["i_06_ua", "compliance_low_v", "compliance_high_v", "low_deviation_pct"]


def is_sample(record):
    return re.search(r" sample \d+$", record["where"]) is not None


def margin(row, value):
    """Distance to the nearer bound, negative where the value is outside."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    return min(sides)


def read_specs(paths=LIMITS):
    return [row for path in paths for row in tomllib.loads(Path(path).read_text()).get("spec", [])]


def summary_table(values, specs):
    lines = ["| row | limit | worst | unit | margin | where | status |", "|---|---|---|---|---|---|---|"]
    for row in specs:
        records = [record for record in values if record["row"] == row["name"]]
        if not records:
            raise SystemExit(f"no value of row {row['name']}")
        worst = min(records, key=lambda record: margin(row, float(record["value"])))
        value = float(worst["value"])
        bounds = " and ".join(f"{side} {row[side]:g}" for side in ("min", "max") if side in row)
        status = ("met" if margin(row, value) >= 0 else "missed") + (" (stretch)" if row.get("stretch") else "")
        lines.append(f"| {row['name']} | {bounds} | {value:.4g} | {row.get('unit', '')} | "
                     f"{margin(row, value):.4g} | {worst['where']} | {status} |")
    return lines


def rows_table(values, specs):
    specs = {row["name"]: row for row in specs}
    lines = ["| row | where | figure | unit | limit | margin | netlist |", "|---|---|---|---|---|---|---|"]
    for record in values:
        if is_sample(record):
            continue
        row = specs[record["row"]]
        value = float(record["value"])
        bounds = " and ".join(f"{side} {row[side]:g}" for side in ("min", "max") if side in row)
        lines.append(f"| {record['row']} | {record['where']} | {value:.4g} | {record['unit']} | {bounds} | "
                     f"{margin(row, value):.4g} | {record['netlist']} |")
    return lines


def samples_table(values):
    by_row = defaultdict(list)
    for record in values:
        if is_sample(record):
            by_row[(record["row"], record["where"].rsplit(" sample", 1)[0])].append(float(record["value"]))
    lines = ["| row | where | samples | least | greatest |", "|---|---|---|---|---|"]
    for (row, where), numbers in by_row.items():
        lines.append(f"| {row} | {where} | {len(numbers)} | {min(numbers):.4g} | {max(numbers):.4g} |")
    return lines


def dc_figures(folder, names=DC_FIGURES, log_name="run.log"):
    log = folder / log_name
    if not log.is_file():
        raise SystemExit(f"{folder}: no {log_name}")
    printed = defaultdict(list)
    for name, text in re.findall(r"^(\w+) = (\S+)$", log.read_text(), re.M):
        printed[name].append(text)
    missing = [name for name in names if name not in printed]
    if missing:
        raise SystemExit(f"{folder}: no {missing}")

    figures = {}
    for name in names:
        if len(printed[name]) > 1:
            raise SystemExit(f"{folder}: {name} printed {len(printed[name])} times")
        try:
            value = float(printed[name][0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise SystemExit(f"{folder}: {name} = {printed[name][0]} is not a number")
        figures[name] = value
    return figures


def dc_table(run, bench="dc", names=DC_FIGURES, log_name="run.log"):
    runs = run / "spec" / bench
    if not runs.is_dir():
        raise SystemExit(f"{runs}: no {bench} runs")
    lines = ["| where | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]

    # nominal runs only
    for folder in sorted(runs.iterdir()):
        if not folder.is_dir():
            raise SystemExit(f"{folder}: not a run folder")
        if "_sample_" in folder.name:
            continue
        figures = dc_figures(folder, names, log_name)
        lines.append(f"| {folder.name} | " + " | ".join(f"{figures[name]:.4g}" for name in names) + " |")

    if len(lines) == 2:
        raise SystemExit(f"{runs}: no {bench} run outside the mismatch samples")
    return lines


READ_FIGURES = ["intact_ok", "blown_ok", "t_read_ns", "t_strobe_ns", "rtrip_q0_ohm", "rtrip_q1_ohm", "rtrip_ohm", "margin",
                "r_strip_ohm", "margin_own_fuse", "rtrip_repeat_ok"]
AC_FIGURES = ["trim_code", "f0_mhz", "q", "gain_db", "idd_ua", "f0_untrimmed_mhz", "f0_repeat_ppm", "stopband_db",
              "f0_cm_dev_pct"]
EARLY_FIGURES = ["early_ok", "t_ready_us", "current_ratio"]
READY_FIGURES = ["held_off_ok", "t_current_us", "ready_above", "ready_above_later", "strobe_first", "strobe_later"]
FTC_TEMPS = [-40, -25, -10, 5, 20, 27, 35, 50, 65, 80, 95, 110, 125]
FTC_CURVE = [f"f0_t_m{-temp}" if temp < 0 else f"f0_t_{temp}" for temp in FTC_TEMPS]
FTC_FIGURES = ["trim_code", "f0_tc_ppm", "f0_tc_untrimmed_ppm"]
THD_FIGURES = ["trim_code", "thd_pct", "thd_300mv_pct"]
STARTUP_FIGURES = ["idd_live_ua", "start_ok", "t_start_us", "start_slow_ok", "t_start_slow_us"]
PATTERN_FIGURES = ["errors", "t_access_ns", "sense_margin", "i_cell_least_ua", "i_ref_least_ua", "i_ref_greatest_ua",
                   "i_leak_greatest_na", "words_read"]
READ_WAVES = [("v(pre)", "PRE"), ("v(sae)", "SAE"), ("v(wl7)", "WL[7]"), ("v(xdut.bl0)", "BL0"), ("v(q0)", "Q[0]"),
              ("v(xdut.bl1)", "BL1"), ("v(q1)", "Q[1]")]


def read_plot(run, path, folder="typical_temp_27", start_ns=35, stop_ns=40):
    """Waveforms of word 7's read: bitline 0 holds its only 1 there and bitline 1 a 0."""
    import importlib.util

    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spec = importlib.util.spec_from_file_location("pattern", ROOT / "benches" / "rom_sense" / "pattern.py")
    pattern = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(pattern)
    reads = run / "spec" / "pattern" / folder / "pattern_reads.txt"
    try:
        columns = pattern.read_table(reads, ["time"] + [name for name, _ in READ_WAVES])
    except pattern.PatternError as error:
        raise SystemExit(str(error))
    times = [time * 1e9 for time in columns["time"]]
    window = [index for index, time in enumerate(times) if start_ns <= time <= stop_ns]
    if not window:
        raise SystemExit(f"{reads}: no data from {start_ns} to {stop_ns} ns")
    figure, axes = plt.subplots(len(READ_WAVES), 1, figsize=(7, 7), sharex=True)
    for axis, (name, label) in zip(axes, READ_WAVES):
        axis.plot([times[index] for index in window], [columns[name][index] for index in window])
        axis.set_ylabel(label, rotation=0, labelpad=22)
        axis.set_ylim(-0.1, 1.4)
        axis.grid(True, alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def f0_plot(run, path):
    """f0 over temperature at every corner after the trim, from the ftc runs."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    runs = run / "spec" / "ftc"
    if not runs.is_dir():
        raise SystemExit(f"{runs}: no ftc runs")
    figure, axis = plt.subplots(figsize=(7, 4.2))
    drawn = 0
    for folder in sorted(runs.iterdir()):
        if "_sample_" in folder.name:
            continue
        curve = dc_figures(folder, FTC_CURVE)
        axis.plot(FTC_TEMPS, [curve[name] for name in FTC_CURVE], marker="o", markersize=3, label=folder.name)
        drawn += 1
    if not drawn:
        raise SystemExit(f"{runs}: no corner run")
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("f0 after the trim at 27 C (MHz)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=110)


MARKER = re.compile(r"^<!-- figures: (\w+) -->$")


def write_tables(doc, blocks):
    """Replace the table after each marker line of doc with the block of that name.

    Every block needs exactly one marker, and every marker a block and a table below it."""
    lines = Path(doc).read_text().splitlines()
    out, seen, index = [], set(), 0
    while index < len(lines):
        line = lines[index]
        out.append(line)
        index += 1
        match = MARKER.match(line)
        if not match:
            continue
        name = match[1]
        if name not in blocks:
            raise SystemExit(f"{doc}: marker {name} names no table")
        if name in seen:
            raise SystemExit(f"{doc}: marker {name} stands twice")
        seen.add(name)
        if index >= len(lines) or not lines[index].startswith("|"):
            raise SystemExit(f"{doc}: no table after marker {name}")
        while index < len(lines) and lines[index].startswith("|"):
            index += 1
        out.extend(blocks[name])
    missing = [name for name in blocks if name not in seen]
    if missing:
        raise SystemExit(f"{doc}: no marker for {missing}")
    Path(doc).write_text("\n".join(out) + "\n")


def tables(run, cell):
    if cell not in ("ztc_iref", "efuse_read", "gmc_filter", "rom_sense"):
        raise SystemExit(f"no figure tables for cell {cell}")
    values = list(csv.DictReader((run / "spec" / "values.csv").open()))
    if not values:
        raise SystemExit(f"{run}: no values")
    specs = read_specs([ROOT / "signoff" / f"{cell}.limits.toml", ROOT / "signoff" / f"{cell}.toml"])
    blocks = {"summary": summary_table(values, specs), "rows": rows_table(values, specs),
              "samples": samples_table(values)}
    if cell == "ztc_iref":
        blocks |= {"dc": dc_table(run), "loop": dc_table(run, "loop", LOOP_FIGURES, "command.log"),
                   "line": dc_table(run, "line", LINE_FIGURES),
                   "compliance": dc_table(run, "compliance", COMPLIANCE_FIGURES)}
    elif cell == "efuse_read":
        blocks |= {"read": dc_table(run, "read", READ_FIGURES), "early": dc_table(run, "early", EARLY_FIGURES),
                   "ready": dc_table(run, "ready", READY_FIGURES)}
    elif cell == "rom_sense":
        blocks |= {"pattern": dc_table(run, "pattern", PATTERN_FIGURES, "post.log")}
    else:
        blocks |= {"ac": dc_table(run, "ac", AC_FIGURES), "ftc": dc_table(run, "ftc", FTC_FIGURES),
                   "ftc_curve": dc_table(run, "ftc", FTC_CURVE), "thd": dc_table(run, "thd", THD_FIGURES),
                   "startup": dc_table(run, "startup", STARTUP_FIGURES)}
    return blocks


def main(run, cell="ztc_iref", doc=None):
    blocks = tables(run, cell)
    if cell == "rom_sense":
        read_plot(run, ROOT / "doc" / "rom_sense_read.png")
    elif cell == "gmc_filter":
        f0_plot(run, ROOT / "doc" / "gmc_filter_f0.png")
    if doc:
        write_tables(doc, blocks)
        return
    for name, block in blocks.items():
        print(f"<!-- figures: {name} -->\n" + "\n".join(block) + "\n")


if __name__ == "__main__":
    arguments = [argument for argument in sys.argv[1:] if not argument.startswith("--write=")]
    written = [argument.split("=", 1)[1] for argument in sys.argv[1:] if argument.startswith("--write=")]
    cell = arguments[1] if len(arguments) > 1 else "ztc_iref"
    main(Path(arguments[0] if arguments else f"build/signoff/{cell}"), cell, written[0] if written else None)
