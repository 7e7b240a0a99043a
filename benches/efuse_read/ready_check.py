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
BRANCH_FIGURES = ("t_current_us", "t_branch_us")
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

# The source sits between RN and XMR's drain, so its current is the reference branch's read
# current. RDEN follows VDD, so the branch reads from the start.
BRANCH_MEASURE = """let branch = i(v.xdut.vxmr)
meas tran branch_settled find branch at=20u
let branch_least = $&current_least * branch_settled
meas tran t_branch when branch=$&branch_least rise=last
let t_branch_us = t_branch * 1e6
print branch_settled t_branch_us
"""
BUFFER = "xbuf rden rden_in vdd 0 sg13g2_buf_2\n"
BUFFER_HIGH = "xbuf rden vdd vdd 0 sg13g2_buf_2\n"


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


def branch_deck(text):
    """The ready bench with RDEN held at VDD, which also times the reference branch's own current."""
    anchor = "let read_start = $&read_first\n"
    if text.count(anchor) != 1:
        raise ValueError("the ready bench holds no single line that starts the first read")
    if text.count(BUFFER) != 1:
        raise ValueError("the ready bench holds no single buffer driving RDEN")
    return text.replace(BUFFER, BUFFER_HIGH).replace(anchor, BRANCH_MEASURE + anchor)


def branch_netlist(text):
    """The read path's schematic netlist with a 0 V source vxmr in series with XMR's drain."""
    lines = text.splitlines(keepends=True)
    start = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt efuse_read ")]
    if len(start) != 1:
        raise ValueError("the netlist holds no single subcircuit efuse_read")
    end = next((index for index in range(start[0], len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise ValueError("the subcircuit efuse_read has no end")
    branches = [index for index in range(start[0], end) if lines[index].split()[:1] == ["XMR"]]
    if len(branches) != 1:
        raise ValueError(f"efuse_read holds {len(branches)} devices XMR, not one")
    fields = lines[branches[0]].split()
    if fields[1:3] != ["RN", "IREF"]:
        raise ValueError(f"XMR is no mirror output from RN on IREF: {lines[branches[0]].strip()}")
    lines[branches[0]] = " ".join([fields[0], "XMR_DRAIN"] + fields[2:]) + "\n"
    lines.insert(end, "Vxmr RN XMR_DRAIN 0\n")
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


def compare_current(extracted, branch, needed=NEEDED):
    """Rows of the probe against the reference branch's own current in the same run, each time within
    CURRENT_REL of the branch's."""
    same_points(extracted, branch, "read current")
    for where in needed:
        if where not in branch:
            raise ValueError(f"read current: no figure at {where[0]} {where[1]:g} C")
    rows = []
    for where in sorted(branch):
        ours, theirs = branch[where]["t_current_us"], branch[where]["t_branch_us"]
        if theirs <= 0:
            raise ValueError(f"read current: the branch reached its least current at {theirs:g} us at {where[0]} "
                             f"{where[1]:g} C")
        relative = (ours - theirs) / theirs
        rows.append({"where": where, "probe": ours, "branch": theirs, "extracted": extracted[where]["t_current_us"],
                     "relative": relative, "same": abs(relative) <= CURRENT_REL})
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
        branch = branch_deck(text)
        netlist = branch_netlist(NETLIST.read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(str(error)) from None
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "ready_fine.sp").write_text(fine)
    (WORK / "ready_branch.sp").write_text(branch)
    (WORK / "efuse_read_branch.spice").write_text(netlist)
    steps_config = WORK / "ready_steps.toml"
    steps_config.write_text(CONFIG.format(schematic="build/netlist/{cell}.spice", benches="".join([
        BENCH.format(name="ready", deck=DECK.relative_to(ROOT), about="the ready bench as it is"),
        BENCH.format(name="ready_fine", deck="build/ready_check/ready_fine.sp",
                     about=f"the ready bench with steps of at most {FINE_STEP}")])))
    branch_config = WORK / "ready_branch.toml"
    branch_config.write_text(CONFIG.format(schematic="build/ready_check/efuse_read_branch.spice", benches=BENCH.format(
        name="ready_branch", deck="build/ready_check/ready_branch.sp",
        about="the ready bench with RDEN at VDD that times the reference branch's current")))

    # RUNS
    output = simulate(steps_config, ["ready", "ready_fine"])
    branch_output = simulate(branch_config, ["ready_branch"], "--schematic")
    try:
        normal = figures(output, "ready", READY_FIGURES)
        steps, steps_same = compare_steps(normal, figures(output, "ready_fine", READY_FIGURES))
        current, current_same = compare_current(normal, figures(branch_output, "ready_branch", BRANCH_FIGURES))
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
    print("\n| corner | temp | t_current_us probe (schematic) | branch (schematic) | difference | probe (extracted) |")
    print("|---|---|---|---|---|---|")
    for row in current:
        print(f"| {row['where'][0]} | {row['where'][1]:g} | {row['probe']:.4f} | {row['branch']:.4f} | "
              f"{row['relative'] * 100:+.1f} % | {row['extracted']:.4f} |")
    worst = largest(current, "relative")
    inside = sum(row["same"] for row in current)
    print(f"read current: the probe's time lies within {CURRENT_REL * 100:g} % of the branch's at {inside} of {len(current)} "
          f"points; largest difference {worst['relative'] * 100:+.1f} % at {worst['where'][0]} "
          f"{worst['where'][1]:g} C: {'AGREE' if current_same else 'DISAGREE'}")
    return 0 if steps_same and current_same else 1


if __name__ == "__main__":
    sys.exit(main())
