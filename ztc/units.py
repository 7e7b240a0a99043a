import math
import re

from ztc import ZtcError

# SPICE scale factors, case-insensitive; meg before m
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpf])?([a-z]*)", re.IGNORECASE)
UNIT_NAMES = ("", "a", "v", "m", "s", "hz", "ohm")  # after the scale factor: 5uA, 2um, 1mV
LOOKS_NUMERIC = re.compile(r"^-(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?[a-z]*$", re.IGNORECASE)


def spice_number(text):
    """Value and whether a scale factor was given: '2u' is (2e-6, True), '2' is (2.0, False).

    A unit name may follow the number and its scale factor (5uA, 2um) and is ignored, as in SPICE."""
    match = NUMBER.fullmatch(str(text).strip())
    # A bare unit letter is refused, because ngspice reads 1a as atto, not ampere.
    if not match or match.group(3).lower() not in UNIT_NAMES or (match.group(3) and not match.group(2)):
        raise ZtcError(f"{text!r} is not a number (a SPICE suffix such as 2u or 5m may follow)")
    value = float(match.group(1))
    scale = match.group(2)
    if scale:
        value *= SCALES[scale.lower()]
    if not math.isfinite(value):
        raise ZtcError(f"{text!r} is not a finite number")
    return value, bool(scale)


def in_base_unit(text):
    """A number in the option's base unit (A, V, 1/K or none): a bare number or a scaled one."""
    return spice_number(text)[0]


def in_micrometres(text):
    """A length in um: a bare number is in um, a scaled one in metres as in SPICE (2u is 2 um)."""
    value, scaled = spice_number(text)
    return value * 1e6 if scaled else value


def whole_number(text):
    value = spice_number(text)[0]
    if value != int(value):
        raise ZtcError(f"{text!r} is not a whole number")
    return int(value)
