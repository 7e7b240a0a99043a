import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
DECK = ROOT / "benches" / "efuse_read" / "early.sp"
WORK = ROOT / "build" / "early_steps"
FINE_STEPS = {"coarse": "20n", "fine": "0.05n", "edge": "0.1n"}
FIGURES = ("early_ok", "t_ready_us", "t_read_after_us", "ready_reads")
LINE = re.compile(r"^(\w+) (\w+) temp=(-?\d+): (.*)$")

CONFIG = """include = "signoff/efuse_read.limits.toml"

[library]
cells = ["efuse_read"]
layout = "build/gds/{cell}.gds"
schematic = "build/netlist/{cell}.spice"

[[bench]]
name = "early_fine"
deck = "build/early_steps/early_fine.sp"

[[spec]]
name = "early_fine_reads"
figure = "early_fine.early_ok"
min = 1
unit = "1"
about = "the early bench with short steps"
at = {temp = [-40, 27, 125]}
"""


def figures(output, bench):
    """The figures of each corner and temperature that signoff sim printed for bench."""
    found = {}
    for line in output.splitlines():
        match = LINE.match(line)
        if not match or match[1] != bench:
            continue
        values = dict(item.split("=", 1) for item in match[4].split(", ") if "=" in item)
        where = (match[2], int(match[3]))
        try:
            found[where] = {name: float(values[name]) for name in FIGURES}
        except (KeyError, ValueError):
            raise ValueError(f"{bench} at {where[0]} {where[1]} C printed no number for every one of "
                             f"{' '.join(FIGURES)}") from None
    if not found:
        raise ValueError(f"signoff sim printed no figure of {bench}")
    return found


def simulate(config, bench):
    result = subprocess.run(["signoff", "sim", str(config), bench, "--samples", "0"], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode:
        raise SystemExit(f"signoff sim {config} {bench} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return figures(result.stdout, bench)


def main():
    text = DECK.read_text()
    steps = [line for line in text.splitlines() if line.startswith(".param coarse=")]
    if len(steps) != 1:
        raise SystemExit(f"{DECK} holds {len(steps)} lines that set its steps, not one")
    fine = steps[0]
    for name, value in FINE_STEPS.items():
        fine, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", fine)
        if count != 1:
            raise SystemExit(f"{DECK} sets no single {name} on its line of steps")
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "early_fine.sp").write_text(text.replace(steps[0], fine))
    (WORK / "steps.toml").write_text(CONFIG)

    # BOTH RUNS
    normal = simulate(ROOT / "signoff" / "efuse_read.toml", "early")
    fine = simulate(WORK / "steps.toml", "early_fine")
    if set(normal) != set(fine):
        raise SystemExit("the two runs cover different corners")

    # TABLE
    print("| corner | temp | early_ok | ready_reads | t_ready_us | fine steps | difference |")
    print("|---|---|---|---|---|---|---|")
    same = True
    for where in sorted(normal):
        ours, theirs = normal[where], fine[where]
        same = same and ours["early_ok"] == theirs["early_ok"]
        print(f"| {where[0]} | {where[1]} | {ours['early_ok']:g} / {theirs['early_ok']:g} | "
              f"{ours['ready_reads']:g} / {theirs['ready_reads']:g} | {ours['t_ready_us']:.3f} | "
              f"{theirs['t_ready_us']:.3f} | {(ours['t_ready_us'] - theirs['t_ready_us']) * 1e3:+.0f} ns |")
    if not same:
        print("early_ok differs between the two runs")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
