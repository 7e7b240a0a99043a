import csv
import re
import sys
from collections import defaultdict
from pathlib import Path

RUN = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/ztc_iref")
DC_FIGURES = ["ota_gain_db", "sat_tail_mv", "sat_pair_mv", "sat_load_mv", "sat_mirror_mv", "sat_out_mv"]


def is_sample(record):
    return re.search(r" sample \d+$", record["where"]) is not None


def rows_table(values):
    by_row = defaultdict(list)
    for record in values:
        if not is_sample(record):
            by_row[record["row"]].append(record)
    lines = ["| row | where | figure | unit | netlist |", "|---|---|---|---|---|"]
    for row, records in by_row.items():
        for record in records:
            lines.append(f"| {row} | {record['where']} | {float(record['value']):.4g} | {record['unit']} | {record['netlist']} |")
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


def dc_table():
    lines = ["| where | " + " | ".join(DC_FIGURES) + " |", "|---" * (len(DC_FIGURES) + 1) + "|"]
    for folder in sorted((RUN / "spec" / "dc").iterdir()):
        if "_sample_" in folder.name or not (folder / "run.log").is_file():
            continue
        printed = dict(re.findall(r"^(\w+) = (\S+)$", (folder / "run.log").read_text(), re.M))
        missing = [name for name in DC_FIGURES if name not in printed]
        if missing:
            raise SystemExit(f"{folder}: no {missing}")
        lines.append(f"| {folder.name} | " + " | ".join(f"{float(printed[name]):.4g}" for name in DC_FIGURES) + " |")
    return lines


values = list(csv.DictReader((RUN / "spec" / "values.csv").open()))
if not values:
    raise SystemExit(f"{RUN}: no values")
for block in (rows_table(values), samples_table(values), dc_table()):
    print("\n".join(block) + "\n")
