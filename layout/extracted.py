import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

RESISTOR_MODELS = {"rppd", "rhigh"}
TIE = re.compile(r"(\S+)\s+0\s+1e15")


class ExtractionError(ValueError):
    pass


@dataclass
class Extraction:
    floating: list      # nets that only capacitors reach, tied to ground by an Rfloat line
    resistors: Counter  # kit resistors by model, dummies included


def parse_extracted(text):
    lines = [line.strip() for line in text.splitlines()]
    words = [line.split()[0].lower() if line else "" for line in lines]
    if words.count(".subckt") != 1 or words.count(".ends") != 1 or words.index(".subckt") > words.index(".ends"):
        raise ExtractionError("not one .subckt closed by .ends")

    floating, resistors = [], Counter()
    for number, (word, line) in enumerate(zip(words, lines), start=1):
        if word.startswith("rfloat"):
            match = TIE.fullmatch(line.split(None, 1)[1] if " " in line else "")
            if not match:
                raise ExtractionError(f"line {number}: cannot read '{line}'")
            floating.append(match.group(1))
        elif word.startswith("x"):
            positional = [token for token in line.split()[1:] if "=" not in token]
            if positional and positional[-1].lower() in RESISTOR_MODELS:
                resistors[positional[-1].lower()] += 1
    return Extraction(floating, resistors)


def read_extracted(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path} is missing")
    try:
        return parse_extracted(path.read_text())
    except ExtractionError as error:
        raise ExtractionError(f"{path}: {error}") from None


# WIRING CAPACITANCE
def wiring_capacitance(text):
    """Total capacitance of the Cw lines at each net, in farads, by lower-case net name."""
    totals = Counter()
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or not words[0].lower().startswith("cw"):
            continue
        try:
            if len(words) != 4:
                raise ValueError
            value = float(words[3])
        except ValueError:
            raise ExtractionError(f"line {number}: cannot read '{line.strip()}'") from None
        for net in words[1:3]:
            totals[net.lower()] += value
    return totals


def pair_imbalance(totals, first, second):
    """How much more wiring capacitance the heavier net of a pair carries than the lighter one,
    as a fraction of the lighter."""
    missing = [net for net in (first, second) if totals.get(net.lower(), 0) <= 0]
    if missing:
        raise ExtractionError(f"no wiring capacitance at {' '.join(missing)}")
    low, high = sorted((totals[first.lower()], totals[second.lower()]))
    return high / low - 1
