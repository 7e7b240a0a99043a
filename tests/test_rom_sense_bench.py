import shutil
import subprocess
import sys
import tomllib

import pytest

from conftest import CASES, ROOT, load_script, run_bench

BENCHES = ROOT / "benches" / "rom_sense"
SCRIPT = BENCHES / "pattern.py"
STANDIN = "standin_rom_sense.spice"
FAULT = ROOT / "tests" / "faults" / "rom_missing_contact.patch"


pattern = load_script("rom_pattern", SCRIPT)
generator = load_script("standin_rom_sense", CASES / "standin_rom_sense.py")

WORDS = BITS = 16
PATTERN = pattern.read_pattern()
ZEROS = [(word, bit) for word in range(WORDS) for bit in range(BITS) if PATTERN[word][bit] == 0]
ONES = [(word, bit) for word in range(WORDS) for bit in range(BITS) if PATTERN[word][bit] == 1]


# SYNTHETIC RUN
# Data files as the deck writes them, with 16 ns reads. The word line and SAE rise from 2 ns
# and cross half the supply at 2.05 ns, SAE falls from 14 ns. Q first swings away from its bit
# at 2.15 ns and reaches it at 2.05 ns plus its delay. Every ramp starts and ends on the 0.05 ns
# grid, so the script's interpolated crossings are exact.
SUPPLY = 1.2
PERIOD = 16.0
STEP = 0.05
RISE = 2.05
DELAY = 1.0
REFERENCE = 5e-6
CELL = 50e-6
LEAKAGE = 1e-9


def pwl(points, time):
    if time <= points[0][0]:
        return points[0][1]
    for (start, low), (end, high) in zip(points, points[1:]):
        if time <= end:
            return low + (high - low) * (time - start) / (end - start)
    return points[-1][1]


def pulses(starts, width):
    points = [(0.0, 0.0)]
    for start in starts:
        points += [(start, 0.0), (start + 0.1, SUPPLY), (start + width, SUPPLY), (start + width + 0.1, 0.0)]
    return points


def table(path, names, rows):
    lines = [" ".join(f"{name:<18}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_reads(folder, bits=PATTERN, delays=None, flipped=(), missing=(), extra_rise=None):
    """Reads of every word; delays maps (word, bit) to a Q delay in ns, flipped bits read wrong."""
    delays = delays or {}
    sense = pulses([word * PERIOD + 2 for word in range(WORDS)], 12.0)
    word_lines = []
    for word in range(WORDS):
        starts = [] if word in missing else [word * PERIOD + 2]
        if extra_rise is not None and extra_rise[0] == word:
            starts.append(extra_rise[1])
        word_lines.append(pulses(sorted(starts), 12.2))
    outputs = []
    for bit in range(BITS):
        held = 1 - bits[0][bit]
        points = [(0.0, held * SUPPLY)]
        for word in range(WORDS):
            target = bits[word][bit] ^ ((word, bit) in flipped)
            edge = word * PERIOD + RISE + delays.get((word, bit), DELAY)
            points += [(word * PERIOD + 2.1, held * SUPPLY), (word * PERIOD + 2.2, (1 - target) * SUPPLY),
                       (edge - STEP, (1 - target) * SUPPLY), (edge + STEP, target * SUPPLY)]
            held = target
        outputs.append(points)
    names = ["time", "v(vdd)", "v(pre)", "v(sae)"] + [f"v(wl{word})" for word in range(WORDS)]
    names += [f"v(q{bit})" for bit in range(BITS)]
    rows = []
    for index in range(round(WORDS * PERIOD / STEP) + 1):
        time = round(index * STEP, 6)
        row = [time * 1e-9, SUPPLY, SUPPLY, pwl(sense, time)]
        row += [pwl(points, time) for points in word_lines]
        row += [pwl(points, time) for points in outputs]
        rows.append(row)
    table(folder / pattern.READS, names, rows)


def write_currents(folder, bits=PATTERN, references=None, cells=None, leakages=None):
    """Sweep files from currents in A: references by bitline, cells and leakages by (word, bit)."""
    references = references or {}
    cells = cells or {}
    leakages = leakages or {}
    names = ["v-sweep"] + [f"i(vf{bit})" for bit in range(BITS)]
    reference = [references.get(bit, REFERENCE) for bit in range(BITS)]
    cell_rows = [[-1.0] + reference]
    leakage_rows = [[-1.0] + [-LEAKAGE] * BITS]
    for word in range(WORDS):
        cell_rows.append([float(word)] + [reference[bit] - (cells.get((word, bit), CELL) if bits[word][bit] == 0 else 0)
                                          for bit in range(BITS)])
        leakage_rows.append([float(word)] + [-(leakages.get((word, bit), LEAKAGE) if bits[word][bit] == 1 else CELL)
                                             for bit in range(BITS)])
    table(folder / pattern.CELLS, names, cell_rows)
    table(folder / pattern.LEAKAGE, names, leakage_rows)


def write_run(folder, **reads):
    write_reads(folder, **reads)
    write_currents(folder)
    return folder


def script(folder, pattern_file=None):
    argv = [sys.executable, str(SCRIPT), "--dir", str(folder)]
    if pattern_file:
        argv += ["--pattern", str(pattern_file)]
    result = subprocess.run(argv, capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout, result.stderr


def assert_fails(folder, match, pattern_file=None):
    code, out, err = script(folder, pattern_file)
    assert code != 0
    assert out == ""
    assert match in err


# COMPARISON
def test_right_reads(tmp_path):
    code, out, err = script(write_run(tmp_path))
    assert code == 0, err
    figures = dict(line.split(" = ") for line in out.splitlines())
    assert list(figures) == ["errors", "t_access_ns", "sense_margin", "i_cell_least_ua", "i_ref_least_ua",
                             "i_ref_greatest_ua", "i_leak_greatest_na", "words_read"]
    assert float(figures["errors"]) == 0
    assert float(figures["t_access_ns"]) == pytest.approx(DELAY, abs=1e-6)
    assert float(figures["sense_margin"]) == pytest.approx(CELL / REFERENCE, rel=1e-6)
    assert float(figures["words_read"]) == 16


def test_flipped_bit_is_one_error(tmp_path):
    figures, wrong = pattern.measure(write_run(tmp_path, flipped={(3, 0)}))
    assert figures["errors"] == 1
    assert wrong == [(3, 0)]
    assert "t_access_ns" not in figures
    code, out, err = script(tmp_path)
    assert code == 0
    assert "errors = 1" in out.splitlines()
    assert "word 3 Q[0]" in err


def test_flipped_bit_and_missing_word_fail(tmp_path):
    write_run(tmp_path, flipped={(3, 0)}, missing={9})
    assert_fails(tmp_path, "15 words were read, word 9")


@pytest.mark.parametrize("missing", [0, 15])
def test_missing_word_fails(tmp_path, missing):
    write_run(tmp_path, missing={missing})
    assert_fails(tmp_path, f"15 words were read, word {missing} never had a word line raised")


def test_word_line_raised_twice_fails(tmp_path):
    # The second rise comes after the last read, where no other word line is high.
    write_run(tmp_path, extra_rise=(4, WORDS * PERIOD - 1.5))
    assert_fails(tmp_path, "word line 4 rises 2 times")


def test_two_word_lines_high_fail(tmp_path):
    write_run(tmp_path, extra_rise=(4, 5 * PERIOD + 4))
    assert_fails(tmp_path, "word lines 4 and 5 are high together")


def test_bit_after_capture_is_an_error(tmp_path):
    # Q reaches its bit 12.1 ns after the word line rises, 0.1 ns after SAE falls.
    figures, wrong = pattern.measure(write_run(tmp_path, delays={(6, 2): 12.1}))
    assert wrong == [(6, 2)]
    assert "t_access_ns" not in figures


# ACCESS TIME
@pytest.mark.parametrize("delay, inside", [(9.9, True), (10.1, False)])
def test_access_time_limit(tmp_path, delay, inside):
    figures, wrong = pattern.measure(write_run(tmp_path, delays={(5, 7): delay}))
    assert wrong == []
    assert figures["t_access_ns"] == pytest.approx(delay, abs=1e-6)
    assert (figures["t_access_ns"] <= 10) == inside


@pytest.mark.parametrize("first, second", [(4.0, 6.0), (6.0, 4.0)])
def test_access_time_takes_slowest_bit(tmp_path, first, second):
    figures, _ = pattern.measure(write_run(tmp_path, delays={(2, 3): first, (9, 12): second}))
    assert figures["t_access_ns"] == pytest.approx(6.0, abs=1e-6)


# SENSE MARGIN
# Two unequal values in both orders for each pick: 0-cell current, reference (least and
# greatest) and 1-bitline leakage.
@pytest.mark.parametrize("swap", [False, True])
def test_margin_parts(tmp_path, swap):
    def pair(keys, values):
        return dict(zip(keys, values[::-1] if swap else values))

    write_reads(tmp_path)
    write_currents(tmp_path, references=pair((3, 12), (4e-6, 6e-6)),
                   cells=pair((ZEROS[0], ZEROS[-1]), (40e-6, 45e-6)),
                   leakages=pair((ONES[0], ONES[-1]), (30e-9, 20e-9)))
    figures, _ = pattern.measure(tmp_path)
    assert figures["i_cell_least_ua"] == pytest.approx(40, rel=1e-9)
    assert figures["i_ref_least_ua"] == pytest.approx(4, rel=1e-9)
    assert figures["i_ref_greatest_ua"] == pytest.approx(6, rel=1e-9)
    assert figures["i_leak_greatest_na"] == pytest.approx(30, rel=1e-9)
    assert figures["sense_margin"] == pytest.approx(min(40 / 6, 4e-6 / 30e-9), rel=1e-9)


# Each ratio 1 % past and 1 % inside 2 while the other stays far above it
@pytest.mark.parametrize("cell, leakage, margin", [
    (9.9e-6, LEAKAGE, 1.98),
    (10.1e-6, LEAKAGE, 2.02),
    (CELL, REFERENCE / 1.98, 1.98),
    (CELL, REFERENCE / 2.02, 2.02),
])
def test_margin_limit(tmp_path, cell, leakage, margin):
    write_reads(tmp_path)
    write_currents(tmp_path, cells={ZEROS[5]: cell}, leakages={ONES[5]: leakage})
    figures, _ = pattern.measure(tmp_path)
    assert figures["sense_margin"] == pytest.approx(margin, rel=1e-9)
    assert (figures["sense_margin"] >= 2) == (margin > 2)


def test_dead_reference_fails(tmp_path):
    write_reads(tmp_path)
    write_currents(tmp_path, references={bit: -1e-9 for bit in range(BITS)})
    assert_fails(tmp_path, "no bitline is held")


# BAD INPUTS
@pytest.mark.parametrize("name", [pattern.READS, pattern.CELLS, pattern.LEAKAGE])
def test_missing_data_file_fails(tmp_path, name):
    (write_run(tmp_path) / name).unlink()
    assert_fails(tmp_path, f"cannot read {tmp_path / name}")


def test_short_sweep_fails(tmp_path):
    path = write_run(tmp_path) / pattern.CELLS
    path.write_text("\n".join(path.read_text().splitlines()[:-1]) + "\n")
    assert_fails(tmp_path, "the cell sweep holds words")


def test_cut_reads_fail(tmp_path):
    # The file ends in the middle of a line, within the read of word 10.
    path = write_run(tmp_path) / pattern.READS
    lines = path.read_text().splitlines()
    cut = round(10.5 * PERIOD / STEP)
    path.write_text("\n".join(lines[:cut] + [lines[cut][:len(lines[cut]) // 2]]) + "\n")
    assert_fails(tmp_path, "values, not 36")


def test_reads_ending_early_fail(tmp_path):
    path = write_run(tmp_path) / pattern.READS
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    assert_fails(tmp_path, "8 words were read, words 8, 9, 10")


def test_missing_column_fails(tmp_path):
    path = write_run(tmp_path) / pattern.READS
    path.write_text(path.read_text().replace("v(q13)", "v(q31)"))
    assert_fails(tmp_path, "has no column v(q13)")


@pytest.mark.parametrize("name", [pattern.READS, pattern.LEAKAGE])
def test_nan_fails(tmp_path, name):
    path = write_run(tmp_path) / name
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[3] = "nan"
    lines[5] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(tmp_path, "is not a finite number")


def test_garbled_pattern_fails(tmp_path):
    write_run(tmp_path)
    assert_fails(tmp_path, "'0101010I01010100' is not 16 characters", CASES / "rom_pattern_garbled.txt")


def test_short_pattern_fails(tmp_path):
    write_run(tmp_path)
    short = tmp_path / "pattern.txt"
    short.write_text("\n".join(pattern.PATTERN.read_text().splitlines()[:15]) + "\n")
    assert_fails(tmp_path, "15 lines, not 16", short)


# DECK ON THE STAND-IN
# The stand-in's 0-cells leak i_leak each at VDD, half of it at VDD/2.
STANDIN_PARAMS = {"i_ref": 5e-6, "i_cell": 50e-6, "i_leak": 1e-9}


def test_standin_is_current():
    assert (CASES / STANDIN).read_text() == generator.standin(PATTERN)


def test_deck_reads_pattern(tmp_path):
    run_bench(tmp_path, "pattern", STANDIN, STANDIN_PARAMS, [], benches=BENCHES)
    figures, wrong = pattern.measure(tmp_path)
    assert wrong == []
    assert 0 < figures["t_access_ns"] < 1
    leak = STANDIN_PARAMS["i_leak"]
    assert figures["i_cell_least_ua"] * 1e-6 == pytest.approx(STANDIN_PARAMS["i_cell"] - leak / 2, rel=1e-3)
    assert figures["i_ref_least_ua"] * 1e-6 == pytest.approx(STANDIN_PARAMS["i_ref"] - 15 * leak / 2, rel=1e-4)
    assert figures["i_ref_greatest_ua"] * 1e-6 == pytest.approx(STANDIN_PARAMS["i_ref"] - 11 * leak / 2, rel=1e-4)
    assert figures["i_leak_greatest_na"] * 1e-9 == pytest.approx(15 * leak, rel=1e-3)


def test_deck_catches_wrong_bit(tmp_path):
    bits = [row[:] for row in PATTERN]
    bits[3][0] = 1
    wrong_standin = tmp_path / "standin_wrong_bit.spice"
    wrong_standin.write_text(generator.standin(bits))
    run_bench(tmp_path, "pattern", wrong_standin, STANDIN_PARAMS, [], benches=BENCHES)
    figures, wrong = pattern.measure(tmp_path)
    assert figures["errors"] > 0
    assert wrong == [(3, 0)]


# PLANTED FAULT AND CONFIGURATION
def test_fault_turns_one_zero_into_one(tmp_path):
    shutil.copytree(ROOT / "cells" / "rom_sense", tmp_path / "cells" / "rom_sense")
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(FAULT)], check=True, timeout=30)
    faulty = load_script("rom_faulty", tmp_path / "cells" / "rom_sense" / "rom.py").read_pattern(pattern.PATTERN)
    changed = [(word, bit) for word in range(WORDS) for bit in range(BITS) if faulty[word][bit] != PATTERN[word][bit]]
    assert changed == [(3, 0)]
    assert PATTERN[3][0] == 0
    assert sum(PATTERN[word][0] == 0 for word in range(WORDS)) == 15


def test_configuration_judges_the_script():
    config = tomllib.loads((ROOT / "signoff" / "rom_sense.toml").read_text())
    rows = tomllib.loads((ROOT / "signoff" / "rom_sense.limits.toml").read_text())["spec"]
    bench, = config["bench"]
    assert (ROOT / bench["deck"]).is_file()
    assert bench["post"].split()[-1] == str(SCRIPT.relative_to(ROOT))
    fault, = config["fault"]
    assert ROOT / fault["patch"] == FAULT
    assert fault["fails"] == "spec:pattern"
    printed = {"errors", "t_access_ns", "sense_margin", "i_cell_least_ua", "i_ref_least_ua", "i_ref_greatest_ua",
               "i_leak_greatest_na", "words_read"}
    for row in rows:
        name, figure = row["figure"].split(".", 1)
        if name == bench["name"]:
            assert figure in printed, row["name"]
