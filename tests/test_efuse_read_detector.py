from pathlib import Path

import pytest

from conftest import CASES, BenchError, run_bench

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "efuse_read.spice"
DECK = CASES / "efuse_read_hold.sp"
GATE_DECK = CASES / "efuse_read_gate.sp"
FIGURES = ["ready_end", "hold_ua", "extra_ua", "gate_ua"]

# The PMOS pull-ups carry most at fast and cold, least at slow and hot.
CORNERS = {
    "fast_cold": {"libs": ["cornerMOSlv.lib mos_ff", "cornerRES.lib res_bcs"], "vdd": 1.32, "temp": -40},
    "typical": {"libs": ["cornerMOSlv.lib mos_tt", "cornerRES.lib res_typ"], "vdd": 1.2, "temp": 27},
    "slow_hot": {"libs": ["cornerMOSlv.lib mos_ss", "cornerRES.lib res_wcs"], "vdd": 1.08, "temp": 125},
}
HOLD_LIMIT_UA = 1.0
EXTRA_LIMIT_UA = 1e-3


class DetectorError(Exception):
    pass


def check(figures, vdd):
    """Raise unless READY is high and the detector draws only XYP's current and XYC's gate current,
    together below the hold limit."""
    if not figures["ready_end"] > vdd / 2:
        raise DetectorError(f"READY is {figures['ready_end']:.3f} V at 15 us")
    if not 0 < figures["hold_ua"] < HOLD_LIMIT_UA:
        raise DetectorError(f"the hold current is {figures['hold_ua']:.4f} uA")
    if not abs(figures["extra_ua"]) < EXTRA_LIMIT_UA:
        raise DetectorError(f"XYH still carries {figures['extra_ua']:.4f} uA")
    if not figures["gate_ua"] >= 0:
        raise DetectorError(f"XYC's gate current is {figures['gate_ua']:.4f} uA, out of DET")
    if not figures["hold_ua"] + figures["gate_ua"] < HOLD_LIMIT_UA:
        raise DetectorError(f"XYP and XYC's gate carry {figures['hold_ua'] + figures['gate_ua']:.4f} uA")


def detector(folder, corner, text=None):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run 'make netlist' first")
    return run_bench(folder, "hold", NETLIST, {}, FIGURES, text or DECK.read_text(), CORNERS[corner])


# Outside RDEN pulses, once READY is high, the detector draws only the current of XYP and the gate
# current of XYC through XYN.
@pytest.mark.parametrize("corner", CORNERS)
def test_detector_current_once_ready(tmp_path, corner):
    figures = detector(tmp_path, corner)
    print(f"{corner}: XYP {figures['hold_ua']:.3f} uA, XYH {figures['extra_ua'] * 1e3:.3f} nA, "
          f"XYC's gate {figures['gate_ua'] * 1e3:.2f} nA")
    check(figures, CORNERS[corner]["vdd"])


# XYC's gate current, compared with XYC alone at the gate's full swing, where DET sits once READY
# is high. DET lies a few millivolts above VSS, so the lone device carries a little more.
def test_gate_current_against_lone_device(tmp_path):
    line = next((line for line in NETLIST.read_text().splitlines() if line.startswith("XYC ")), None)
    if line is None:
        pytest.fail(f"{NETLIST} has no XYC")
    size = line.split("sg13_lv_pmos", 1)[1].strip()
    lone = run_bench(tmp_path, "gate", NETLIST, {}, ["lone_ua"], GATE_DECK.read_text().replace("DEVICE", size),
                     CORNERS["fast_cold"])
    figures = detector(tmp_path, "fast_cold")
    print(f"XYC's gate {figures['gate_ua'] * 1e3:.2f} nA in the cell, {lone['lone_ua'] * 1e3:.2f} nA alone")
    assert 0.9 * lone["lone_ua"] < figures["gate_ua"] <= lone["lone_ua"]


def test_wrong_device_reads_no_current(tmp_path):
    text = DECK.read_text().replace("xdut.xyp.", "xdut.xyq.")
    with pytest.raises(DetectorError, match="hold current is 0"):
        check(detector(tmp_path, "typical", text), 1.2)


def test_detector_deck_missing_figure_fails(tmp_path):
    text = DECK.read_text().replace("print ready_end hold_ua extra_ua gate_ua", "print ready_end hold_ua extra_ua")
    with pytest.raises(BenchError, match="gate_ua"):
        detector(tmp_path, "typical", text)


# HAND-MADE FIGURES
GOOD = {"ready_end": 1.2, "hold_ua": 0.5, "extra_ua": 0.0, "gate_ua": 0.01}


@pytest.mark.parametrize("name, value, fails", [
    ("hold_ua", 0.98, False), ("hold_ua", 0.995, True), ("hold_ua", -0.01, True),
    ("gate_ua", 0.49, False), ("gate_ua", 0.51, True), ("gate_ua", -0.001, True),
    ("extra_ua", 0.9e-3, False), ("extra_ua", 1.1e-3, True), ("extra_ua", -1.1e-3, True),
    ("ready_end", 0.61, False), ("ready_end", 0.59, True),
])
def test_limits(name, value, fails):
    figures = dict(GOOD, **{name: value})
    if fails:
        with pytest.raises(DetectorError):
            check(figures, 1.2)
    else:
        check(figures, 1.2)
