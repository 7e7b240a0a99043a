import argparse
import math
import os
import sys
from pathlib import Path

WORDS = 16
BITS = 16
PATTERN = Path(__file__).resolve().parents[2] / "cells" / "rom_sense" / "pattern.txt"
READS = "pattern_reads.txt"
CELLS = "pattern_cells.txt"
LEAKAGE = "pattern_leakage.txt"
SWEEP = tuple(range(-1, WORDS))  # word raised in the sweeps, none at -1


class PatternError(Exception):
    pass


# PATTERN FILE
# The file is parsed here and not through the cell's own reader, so a fault in that reader
# changes the netlist and layout but never the bits that the bench expects.
def read_pattern(path=PATTERN):
    """bits[word][bit]: line w of the file is word w, and its leftmost character is Q[15]."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PatternError(f"cannot read the pattern {path}: {error}") from None
    if len(lines) != WORDS:
        raise PatternError(f"{path}: {len(lines)} lines, not {WORDS}")
    bits = []
    for number, line in enumerate(lines, 1):
        if len(line) != BITS or set(line) - {"0", "1"}:
            raise PatternError(f"{path}:{number}: '{line}' is not {BITS} characters of 0 and 1")
        bits.append([int(line[BITS - 1 - bit]) for bit in range(BITS)])
    return bits


# DATA FILES
def read_table(path, names):
    """Columns by vector name of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PatternError(f"cannot read {path}: {error}") from None
    if not lines:
        raise PatternError(f"{path} is empty")
    header = lines[0].split()
    missing = [name for name in names if name not in header]
    if missing:
        raise PatternError(f"{path} has no column {', '.join(missing)}")
    columns = {name: [] for name in header}
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) != len(header):
            raise PatternError(f"{path}:{number}: {len(fields)} values, not {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PatternError(f"{path}:{number}: unreadable value in '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in values):
            raise PatternError(f"{path}:{number}: a value is not a finite number")
        for name, value in zip(header, values):
            columns[name].append(value)
    if not columns[header[0]]:
        raise PatternError(f"{path} holds no data")
    return columns


def crossings(times, values, level, rising):
    """Times at which values cross level in one direction, interpolated between points."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            share = before / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


# READS
def read_words(reads, bits):
    """Wrong bits as (word, bit) and the access time in seconds, the latter None after a wrong bit.

    A bit reads right when Q stays on the pattern's side of half the supply from the capture
    (SAE falling) until SAE rises again or the data ends. Its access time runs from the word
    line's rising edge to Q's last crossing before the capture.
    """
    times = reads["time"]
    supply = reads["v(vdd)"][0]
    if supply <= 0:
        raise PatternError(f"the supply is {supply:g} V")
    half = supply / 2
    word_lines = [reads[f"v(wl{word})"] for word in range(WORDS)]

    # ONE WORD LINE AT A TIME
    for index, time in enumerate(times):
        high = [word for word in range(WORDS) if word_lines[word][index] >= half]
        if len(high) > 1:
            raise PatternError(f"word lines {' and '.join(map(str, high))} are high together at {time * 1e9:.4g} ns")

    # READ WINDOWS
    sense_falls = crossings(times, reads["v(sae)"], half, rising=False)
    sense_rises = crossings(times, reads["v(sae)"], half, rising=True)
    windows = {}
    for word in range(WORDS):
        rises = crossings(times, word_lines[word], half, rising=True)
        if len(rises) > 1:
            raise PatternError(f"word line {word} rises {len(rises)} times")
        if not rises:
            continue
        captures = [time for time in sense_falls if time > rises[0]]
        if not captures:
            raise PatternError(f"word {word} is never captured, because SAE does not fall after its word line rises")
        ends = [time for time in sense_rises if time > captures[0]]
        windows[word] = (rises[0], captures[0], ends[0] if ends else times[-1])
    missing = [word for word in range(WORDS) if word not in windows]
    if missing:
        listed = ", ".join(map(str, missing))
        raise PatternError(f"{WORDS - len(missing)} words were read, {'word' if len(missing) == 1 else 'words'} "
                           f"{listed} never had a word line raised")

    # CAPTURED BITS AND ACCESS TIME
    wrong = []
    access = 0.0
    for word, (rise, capture, end) in windows.items():
        held = [index for index, time in enumerate(times) if capture <= time <= end]
        if not held:
            raise PatternError(f"word {word}: the data ends at its capture, so no held Q can be judged")
        for bit in range(BITS):
            q = reads[f"v(q{bit})"]
            one = bits[word][bit] == 1
            if any((q[index] >= half) != one for index in held):
                wrong.append((word, bit))
                continue
            edges = [time for time in crossings(times, q, half, rising=one) if rise <= time <= capture]
            if edges:
                access = max(access, edges[-1] - rise)
    return wrong, (None if wrong else access)


# SENSE CURRENTS
def sense_currents(cells, leakage, bits):
    """Least 0-cell current, least and greatest reference current and greatest 1-bitline leakage, in A.

    Each sweep raises word -1 (none) to 15, and its currents flow out of the bitline. With no
    word raised at half the supply a bitline carries its reference current, and a raised 0-cell
    takes its own current from that. At the supply the current is the leakage into the bitline.
    """
    for name, table in (("cell", cells), ("leakage", leakage)):
        swept = table["v-sweep"]
        if len(swept) != len(SWEEP) or any(abs(value - word) > 1e-6 for value, word in zip(swept, SWEEP)):
            raise PatternError(f"the {name} sweep holds words {', '.join(f'{value:g}' for value in swept)}, "
                               f"not -1 to {WORDS - 1}")
    references = [cells[f"i(vf{bit})"][0] for bit in range(BITS)]
    cell_currents = [references[bit] - cells[f"i(vf{bit})"][word + 1]
                     for word in range(WORDS) for bit in range(BITS) if bits[word][bit] == 0]
    leakages = [-leakage[f"i(vf{bit})"][word + 1]
                for word in range(WORDS) for bit in range(BITS) if bits[word][bit] == 1]
    if not cell_currents or not leakages:
        raise PatternError("the pattern needs both a 0 and a 1 for the sense margin")
    return min(cell_currents), min(references), max(references), max(leakages)


def sense_margin(cell_least, reference_least, reference_greatest, leakage_greatest):
    if reference_greatest <= 0:
        raise PatternError(f"the greatest reference current is {reference_greatest:g} A, so no bitline is held")
    if leakage_greatest <= 0:
        raise PatternError(f"the greatest 1-bitline leakage is {leakage_greatest:g} A, which no ratio can use")
    return min(cell_least / reference_greatest, reference_least / leakage_greatest)


# FIGURES
def measure(folder, pattern=PATTERN):
    """Figures in print order, and the wrong bits as (word, bit)."""
    folder = Path(folder)
    bits = read_pattern(pattern)
    reads = read_table(folder / READS, ["time", "v(vdd)", "v(sae)"] + [f"v(wl{word})" for word in range(WORDS)]
                       + [f"v(q{bit})" for bit in range(BITS)])
    currents = ["v-sweep"] + [f"i(vf{bit})" for bit in range(BITS)]
    cells = read_table(folder / CELLS, currents)
    leakage = read_table(folder / LEAKAGE, currents)

    wrong, access = read_words(reads, bits)
    cell_least, reference_least, reference_greatest, leakage_greatest = sense_currents(cells, leakage, bits)
    figures = {"errors": len(wrong)}
    if access is not None:
        figures["t_access_ns"] = access * 1e9
    figures |= {
        "sense_margin": sense_margin(cell_least, reference_least, reference_greatest, leakage_greatest),
        "i_cell_least_ua": cell_least * 1e6,
        "i_ref_least_ua": reference_least * 1e6,
        "i_ref_greatest_ua": reference_greatest * 1e6,
        "i_leak_greatest_na": leakage_greatest * 1e9,
        "words_read": WORDS,
    }
    return figures, wrong


def main(argv=None):
    parser = argparse.ArgumentParser(description="compares the words that rom_sense captured with its pattern")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of the run's data files")
    parser.add_argument("--pattern", default=PATTERN)
    args = parser.parse_args(argv)
    try:
        figures, wrong = measure(args.dir, args.pattern)
    except PatternError as error:
        print(f"pattern.py: {error}", file=sys.stderr)
        return 1
    if wrong:
        listed = ", ".join(f"word {word} Q[{bit}]" for word, bit in wrong)
        print(f"pattern.py: wrong bits: {listed}; no access time is given after a wrong read", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
