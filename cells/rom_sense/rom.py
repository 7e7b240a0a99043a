from pathlib import Path

WORDS = 16
BITS = 16
PATTERN = Path(__file__).resolve().parent / "pattern.txt"


class PatternError(ValueError):
    pass


def read_pattern(path=PATTERN):
    """bits[word][bit] of the ROM: line w of the file is word w, its leftmost character Q[15]."""
    lines = Path(path).read_text().splitlines()
    if len(lines) != WORDS:
        raise PatternError(f"{path}: {len(lines)} lines, not {WORDS}")
    bits = []
    for number, line in enumerate(lines, 1):
        if len(line) != BITS or set(line) - {"0", "1"}:
            raise PatternError(f"{path}:{number}: '{line}' is not {BITS} characters of 0 and 1")
        bits.append([int(line[BITS - 1 - bit]) for bit in range(BITS)])
    return bits
