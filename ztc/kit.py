import math
import numbers
import os
from pathlib import Path

from ztc import ZtcError

KIT = "ihp-sg13g2"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = ("tt", "ss", "ff", "sf", "fs")
DEFAULT_SIZES = ((2.0, 4.0), (10.0, 2.0), (10.0, 10.0), (4.0, 0.5), (20.0, 1.0))  # W, L in um, one finger each

# LEAST SIZES
MIN_W_UM = 0.15  # wmin of the kit's subcircuits, per finger
MIN_L_UM = 0.13  # rule Gat.a1

# 27 C joins the 15 C grid because extraction takes its T0 values from the 27 C sweep
# and the crossing pairs -40/27 and 27/125 need it.
TEMPERATURES = tuple(sorted((*range(-40, 126, 15), 27)))

# GATE SWEEP
# Magnitudes, mirrored for the PMOS. The start lies below 0 V so that the gm/ID peak stays
# inside the sweep at high temperature and in the fast corner.
VG_START = -0.4
VG_STOP = 1.2
VG_STEP = 0.002
VDS = 0.6
SWEEP_POINTS = round((VG_STOP - VG_START) / VG_STEP) + 1


def check_kit(name):
    if name != KIT:
        raise ZtcError(f"unknown kit {name!r}: the sizing tool knows only {KIT}")


def check_device(name):
    if name not in DEVICES:
        raise ZtcError(f"unknown device {name!r}: expected one of {', '.join(DEVICES)}")


def check_corner(name):
    if name not in CORNERS:
        raise ZtcError(f"unknown corner {name!r}: expected one of {', '.join(CORNERS)}")


def check_size(w, l, fingers):
    for name, value in (("W", w), ("L", l)):
        if not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
            raise ZtcError(f"size W/L {w}/{l} um: {name} must be a positive length in um, got {value!r}")
    if not isinstance(fingers, numbers.Integral) or isinstance(fingers, bool) or fingers < 1:
        raise ZtcError(f"size W/L {w}/{l} um: fingers must be a whole number of at least 1, got {fingers!r}")
    check_length(l)
    check_finger_width(w / fingers)


def check_length(l_um):
    if l_um < MIN_L_UM:
        raise ZtcError(f"L {l_um:g} um is below the kit's least length of {MIN_L_UM:g} um")


def check_finger_width(w_um):
    if w_um < MIN_W_UM:
        raise ZtcError(f"finger width {w_um:g} um is below the kit's least width of {MIN_W_UM:g} um")


def pdk_root():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    if not (root / KIT).is_dir():
        raise ZtcError(f"kit folder {root / KIT} is missing (PDK_ROOT={root})")
    return root


def spiceinit():
    """The kit's .spiceinit, which every ngspice run of the tool copies beside its deck."""
    root = pdk_root()
    path = root / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not path.is_file():
        raise ZtcError(f"the kit's ngspice set-up {path} is missing (PDK_ROOT={root})")
    return path
