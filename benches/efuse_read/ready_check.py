import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "efuse_read" / "ready.sp"
NETLIST = ROOT / "build" / "netlist" / "efuse_read.spice"
WORK = ROOT / "build" / "ready_check"
STEP = "5n"
FINE_STEP = "0.5n"
TEMPS = "-40,27,125"
CURRENT_REL = 0.10
NEEDED = (("typical", 27.0), ("slow_hot", 125.0))
READY_FIGURES = ("held_off_ok", "ready_above", "t_current_us")
XMD_FIGURES = ("t_current_us", "t_xmd_us", "ready_above_xmd")
LINE = re.compile(r"^(\w+) (\w+) temp=(-?\d+(?:\.\d*)?): (.*)$")

CONFIG = """include = "signoff/efuse_read.limits.toml"

[library]
cells = ["efuse_read"]
layout = "build/gds/{{cell}}.gds"
schematic = "{schematic}"
{benches}"""

BENCH = """
[[bench]]
name = "{name}"
deck = "{deck}"

[[spec]]
name = "{name}_check"
figure = "{name}.held_off_ok"
min = 1
unit = "1"
stretch = true
about = "{about}"
at = {{temp = [-40, 27, 125]}}
"""

# The source sits between IREF and XMD's drain, so its current is XMD's drain current alone.
XMD_MEASURE = """let xmd = i(v.xdut.vxmd)
meas tran xmd_settled find xmd at=20u
let xmd_least = $&current_least * xmd_settled
meas tran t_xmd when xmd=$&xmd_least rise=last
let t_xmd_us = t_xmd * 1e6
if t_xmd gt in_range
  meas tran ready_above_xmd max above_half from=$&in_range to=$&t_xmd
else
  let ready_above_xmd = -1
end
print xmd_settled t_xmd_us ready_above_xmd
"""


# DECK AND NETLIST COPIES
def fine_deck(text):
    """The ready bench with every transient's step limit cut from STEP to FINE_STEP."""
    lines = text.splitlines(keepends=True)
    found = 0
    for index, line in enumerate(lines):
        fields = line.split()
        if not fields or fields[0] != "tran":
            continue
        if len(fields) != 5 or fields[4] != STEP:
            raise ValueError(f"the ready bench has a transient without a step limit of {STEP}: {line.strip()}")
        lines[index] = " ".join(fields[:4] + [FINE_STEP]) + "\n"
        found += 1
    if found != 2:
        raise ValueError(f"the ready bench holds {found} transients, not two")
    return "".join(lines)


def xmd_deck(text):
    """The ready bench that also times XMD's own current, before the READY window's end is judged."""
    anchor = "let read_start = $&read_first\n"
    if text.count(anchor) != 1:
        raise ValueError("the ready bench holds no single line that starts the first read")
    return text.replace(anchor, XMD_MEASURE + anchor)


def xmd_netlist(text):
    """The read path's schematic netlist with a 0 V source vxmd in series with XMD's drain."""
    lines = text.splitlines(keepends=True)
    start = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt efuse_read ")]
    if len(start) != 1:
        raise ValueError("the netlist holds no single subcircuit efuse_read")
    end = next((index for index in range(start[0], len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError("the subcircuit efuse_read has no end")
    diodes = [index for index in range(start[0], end) if lines[index].split()[:1] == ["XMD"]]
    if len(diodes) != 1:
        raise ValueError(f"efuse_read holds {len(diodes)} devices XMD, not one")
    fields = lines[diodes[0]].split()
    if fields[1:3] != ["IREF", "IREF"]:
        raise ValueError(f"XMD is no diode on IREF: {lines[diodes[0]].strip()}")
    lines[diodes[0]] = " ".join([fields[0], "XMD_DRAIN"] + fields[2:]) + "\n"
    lines.insert(end, "Vxmd IREF XMD_DRAIN 0\n")
    return "".join(lines)


# FIGURES
def figures(output, bench, names):
    """The named figures of each corner and temperature that signoff sim printed for bench."""
    found = {}
    for line in output.splitlines():
        match = LINE.match(line)
        if not match or match[1] != bench:
            continue
        where = (match[2], float(match[3]))
        values = dict(item.split("=", 1) for item in match[4].split(", ") if "=" in item)
        try:
            point = {name: float(values[name]) for name in names}
        except (KeyError, ValueError):
            raise ValueError(f"{bench} at {where[0]} {where[1]:g} C printed no number for every one of "
                             f"{' '.join(names)}") from None
        if "held_off_ok" in point and point["held_off_ok"] not in (0, 1):
            raise ValueError(f"{bench} at {where[0]} {where[1]:g} C printed held_off_ok={point['held_off_ok']:g}")
        if where in found:
            raise ValueError(f"{bench} printed {where[0]} {where[1]:g} C twice")
        found[where] = point
    if not found:
        raise ValueError(f"signoff sim printed no figure of {bench}")
    return found


def same_points(first, second, what):
    if set(first) != set(second):
        missing = sorted(set(first) ^ set(second))
        raise ValueError(f"{what}: the runs cover different points, {missing} in one only")


# JUDGING
def compare_steps(normal, fine):
    """Rows of the step comparison and whether held_off_ok agrees at every point."""
    same_points(normal, fine, "step size")
    rows = []
    agree = 0
    for where in sorted(normal):
        ours, theirs = normal[where], fine[where]
        same = ours["held_off_ok"] == theirs["held_off_ok"]
        agree += same
        rows.append({"where": where, "normal": ours, "fine": theirs, "same": same,
                     "ready_above": theirs["ready_above"] - ours["ready_above"],
                     "t_current_us": theirs["t_current_us"] - ours["t_current_us"]})
    return rows, agree == len(rows)


def compare_current(probe, xmd, needed=NEEDED):
    """Rows of the probe against XMD's own current, each within CURRENT_REL of XMD's time."""
    same_points(probe, xmd, "read current")
    for where in needed:
        if where not in probe:
            raise ValueError(f"read current: no figure at {where[0]} {where[1]:g} C")
    rows = []
    for where in sorted(probe):
        ours, theirs = probe[where]["t_current_us"], xmd[where]["t_xmd_us"]
        if theirs <= 0:
            raise ValueError(f"read current: XMD reached its least current at {theirs:g} us at {where[0]} "
                             f"{where[1]:g} C")
        relative = (ours - theirs) / theirs
        rows.append({"where": where, "probe": ours, "xmd": theirs, "probe_schematic": xmd[where]["t_current_us"],
                     "ready_above_xmd": xmd[where]["ready_above_xmd"], "relative": relative,
                     "same": abs(relative) <= CURRENT_REL})
    return rows, all(row["same"] for row in rows)


def largest(rows, name):
    return max(rows, key=lambda row: abs(row[name]))


# RUNS
def simulate(config, benches, *options):
    cores = str(len(os.sched_getaffinity(0)))
    command = ["signoff", "sim", str(config), *benches, "--samples", "0", "--at", f"temp={TEMPS}", "-j", cores,
               "--out", str(WORK / config.stem), *options]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"{' '.join(command)} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    print(f"{' '.join(command)}: {time.monotonic() - start:.0f} s")
    return result.stdout


def main():
    text = DECK.read_text()
    try:
        fine = fine_deck(text)
        xmd = xmd_deck(text)
        netlist = xmd_netlist(NETLIST.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(str(error)) from None
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "ready_fine.sp").write_text(fine)
    (WORK / "ready_xmd.sp").write_text(xmd)
    (WORK / "efuse_read_xmd.spice").write_text(netlist)
    steps_config = WORK / "ready_steps.toml"
    steps_config.write_text(CONFIG.format(schematic="build/netlist/{cell}.spice", benches="".join([
        BENCH.format(name="ready", deck=DECK.relative_to(ROOT), about="the ready bench as it is"),
        BENCH.format(name="ready_fine", deck="build/ready_check/ready_fine.sp",
                     about=f"the ready bench with steps of at most {FINE_STEP}")])))
    xmd_config = WORK / "ready_xmd.toml"
    xmd_config.write_text(CONFIG.format(schematic="build/ready_check/efuse_read_xmd.spice", benches=BENCH.format(
        name="ready_xmd", deck="build/ready_check/ready_xmd.sp", about="the ready bench that times XMD's current")))

    # RUNS
    output = simulate(steps_config, ["ready", "ready_fine"])
    xmd_output = simulate(xmd_config, ["ready_xmd"], "--schematic")
    try:
        normal = figures(output, "ready", READY_FIGURES)
        steps, steps_same = compare_steps(normal, figures(output, "ready_fine", READY_FIGURES))
        current, current_same = compare_current(normal, figures(xmd_output, "ready_xmd", XMD_FIGURES))
    except ValueError as error:
        print(error)
        return 1

    # STEP SIZE
    print(f"\n| corner | temp | held_off_ok {STEP} / {FINE_STEP} | ready_above {STEP} | {FINE_STEP} | "
          f"t_current_us {STEP} | {FINE_STEP} |")
    print("|---|---|---|---|---|---|---|")
    for row in steps:
        ours, theirs = row["normal"], row["fine"]
        print(f"| {row['where'][0]} | {row['where'][1]:g} | {ours['held_off_ok']:g} / {theirs['held_off_ok']:g} | "
              f"{ours['ready_above']:.4f} | {theirs['ready_above']:.4f} | {ours['t_current_us']:.4f} | "
              f"{theirs['t_current_us']:.4f} |")
    above, later = largest(steps, "ready_above"), largest(steps, "t_current_us")
    agree = sum(row["same"] for row in steps)
    print(f"step size: held_off_ok agrees at {agree} of {len(steps)} points; largest difference of ready_above "
          f"{above['ready_above'] * 1e3:+.2f} mV at {above['where'][0]} {above['where'][1]:g} C, of t_current_us "
          f"{later['t_current_us'] * 1e3:+.1f} ns at {later['where'][0]} {later['where'][1]:g} C: "
          f"{'AGREE' if steps_same else 'DISAGREE'}")

    # READ CURRENT
    print("\n| corner | temp | t_current_us probe | XMD (schematic) | difference | probe (schematic) | "
          "ready_above to XMD's time |")
    print("|---|---|---|---|---|---|---|")
    for row in current:
        print(f"| {row['where'][0]} | {row['where'][1]:g} | {row['probe']:.4f} | {row['xmd']:.4f} | "
              f"{row['relative'] * 100:+.1f} % | {row['probe_schematic']:.4f} | {row['ready_above_xmd']:.4f} |")
    worst = largest(current, "relative")
    inside = sum(row["same"] for row in current)
    print(f"read current: the probe's time lies within {CURRENT_REL * 100:g} % of XMD's at {inside} of {len(current)} "
          f"points; largest difference {worst['relative'] * 100:+.1f} % at {worst['where'][0]} "
          f"{worst['where'][1]:g} C: {'AGREE' if current_same else 'DISAGREE'}")
    return 0 if steps_same and current_same else 1


if __name__ == "__main__":
    sys.exit(main())
