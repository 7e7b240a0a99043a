import math

import numpy as np
import pytest

from ztc import ZtcError, characterise, extract, kit, points, thermal_voltage

from conftest import simulate
from misses import judge

TOLERANCE_V = 0.010  # fixed before the first run
IDZ_TOLERANCE = 0.05  # on predicted over simulated current

# Listed misses: where the prediction is known to miss the simulated crossing by more than the
# tolerance, as the tool lists them by level. The PMOS curves do not meet in one point (design
# review R8), so both its gate voltages and its ZTC current miss, and the printed Eq. 2.94 puts
# VGGZ about 30 mV above the NMOS gm crossing (R6). A listed case that starts to pass fails.
QUANTITIES = {"ztc": ("vgz", "idz"), "gztc": ("vggz",)}
MISSES = {(device, quantity, form) for device, level, form in points.LISTED_MISSES for quantity in QUANTITIES[level]}
CASES = [(device, w, l, corner) for device in kit.DEVICES for w, l in kit.DEFAULT_SIZES for corner in kit.CORNERS]

# The tool's list of levels was drawn from the sizes 2/4, 10/2 and 10/10 um. The short sizes
# 4/0.5 and 20/1 um (design review T7) are listed case by case, by device, W, L, quantity and form,
# with the error of each corner in the make kit run of the tool notes, section Kit results: mV for
# VGZ and VGGZ, % for IDZ. The printed Eq. 2.74 puts the short NMOS about 21 mV low, and the PMOS
# curves still spread over 114 to 127 mV, but at 20/1 um the re-derived PMOS VGZ and IDZ hold, and
# at 4/0.5 um both its GZTC forms.
LEVEL_SIZES = ((2.0, 4.0), (10.0, 2.0), (10.0, 10.0))
SHORT_MISSES = {
    ("sg13_lv_nmos", 4.0, 0.5, "vgz", "printed"): {"tt": -21.3, "ss": -22.1, "ff": -19.9, "sf": -21.7, "fs": -20.6},
    ("sg13_lv_nmos", 4.0, 0.5, "idz", "printed"): {"tt": -12.9, "ss": -13.2, "ff": -11.8, "sf": -13.1, "fs": -12.4},
    ("sg13_lv_nmos", 4.0, 0.5, "idz", "rederived"): {"ss": -5.0},
    ("sg13_lv_nmos", 4.0, 0.5, "vggz", "printed"): {"tt": 18.6, "ss": 18.3, "ff": 19.7, "sf": 18.4, "fs": 19.1},
    ("sg13_lv_nmos", 20.0, 1.0, "vggz", "printed"): {"tt": 27.3, "ss": 26.7, "ff": 28.1, "sf": 27.0, "fs": 27.7},
    ("sg13_lv_pmos", 4.0, 0.5, "vgz", "printed"): {"tt": -81.9, "ss": -72.7, "ff": -89.9, "sf": -85.7, "fs": -77.0},
    ("sg13_lv_pmos", 4.0, 0.5, "vgz", "rederived"): {"tt": -23.2, "ss": -19.3, "ff": -26.3, "sf": -24.7, "fs": -21.1},
    ("sg13_lv_pmos", 4.0, 0.5, "idz", "printed"): {"tt": -36.8, "ss": -35.0, "ff": -38.4, "sf": -37.6, "fs": -35.9},
    ("sg13_lv_pmos", 4.0, 0.5, "idz", "rederived"): {"tt": -7.9, "ss": -7.4, "ff": -8.3, "sf": -8.1, "fs": -7.6},
    ("sg13_lv_pmos", 20.0, 1.0, "vgz", "printed"): {"tt": -62.5, "ss": -54.8, "ff": -69.0, "sf": -65.5, "fs": -58.4},
    ("sg13_lv_pmos", 20.0, 1.0, "idz", "printed"): {"tt": -31.0, "ss": -29.5, "ff": -32.2, "sf": -31.5, "fs": -30.2},
    ("sg13_lv_pmos", 20.0, 1.0, "vggz", "printed"): {"ss": 11.2},
    ("sg13_lv_pmos", 20.0, 1.0, "vggz", "rederived"): {"tt": 10.2, "ss": 10.1, "ff": 10.5, "sf": 10.4, "fs": 10.2},
}


def listed(case, quantity, form):
    device, w, l, corner = case
    if (w, l) in LEVEL_SIZES:
        return (device, quantity, form) in MISSES
    return corner in SHORT_MISSES.get((device, w, l, quantity, form), {})


# Listed misses of the extended form (ztc.extended), by device, W, L and corner, each with the error
# of the run that listed it. Every case of the sizes 2/4, 10/2 and 10/10 um held when the form was
# chosen. The short PMOS lies 11 to 16 mV above its crossing.
EXTENDED_MISSES = {("sg13_lv_pmos", 4.0, 0.5, "tt"): 13.8, ("sg13_lv_pmos", 4.0, 0.5, "ss"): 11.3,
                   ("sg13_lv_pmos", 4.0, 0.5, "ff"): 16.2, ("sg13_lv_pmos", 4.0, 0.5, "sf"): 14.8,
                   ("sg13_lv_pmos", 4.0, 0.5, "fs"): 12.5}


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    root = tmp_path_factory.mktemp("kit")
    sizes = [(w, l, 1) for w, l in kit.DEFAULT_SIZES]
    characterise.characterise(kit.DEVICES, kit.CORNERS, sizes, kit.TEMPERATURES, characterise.cores(), root)
    results = {}
    for device in kit.DEVICES:
        for corner in kit.CORNERS:
            views = characterise.read_sweeps(root / "kit" / f"{device}_{corner}.csv")
            for (w, l, fingers), sweeps in views.items():
                params = extract.extract(sweeps, device, w, l, fingers, corner, sorted(sweeps))
                results[device, w, l, corner] = points.compare(params, sweeps)[1]
                EXTRACTED[device, w, l, corner] = params
    return results


EXTRACTED = {}


def check(figures, case, quantity, form):
    key = f"{quantity}_error" if form == "printed" else f"{quantity}_rederived_error"
    spread = figures["vg_crossing_spread" if quantity == "vgz" else "vg_gm_crossing_spread"]
    error = figures[key]
    text = f"{quantity} ({form}) misses the crossing by {error * 1e3:+.1f} mV, crossing spread {spread * 1e3:.0f} mV"
    judge(error, TOLERANCE_V, listed(case, quantity, form), text)


@pytest.mark.parametrize("form", points.FORMS)
@pytest.mark.parametrize("case", CASES, ids=lambda case: f"{case[0]}-{case[1]:g}x{case[2]:g}-{case[3]}")
def test_vgz_against_id_crossing(table, case, form):
    check(table[case], case, "vgz", form)


@pytest.mark.parametrize("form", points.FORMS)
@pytest.mark.parametrize("case", CASES, ids=lambda case: f"{case[0]}-{case[1]:g}x{case[2]:g}-{case[3]}")
def test_vggz_against_gm_crossing(table, case, form):
    check(table[case], case, "vggz", form)


@pytest.mark.parametrize("form", points.FORMS)
@pytest.mark.parametrize("case", CASES, ids=lambda case: f"{case[0]}-{case[1]:g}x{case[2]:g}-{case[3]}")
def test_idz_against_crossing_current(table, case, form):
    figures = table[case]
    suffix = "" if form == "printed" else "_rederived"
    predicted, ratio = figures[f"idz{suffix}_predicted"], figures[f"idz{suffix}_ratio"]
    text = (f"idz ({form}) {predicted * 1e6:.3f} uA is {ratio:.3f} times the {figures['id_crossing'] * 1e6:.3f} uA "
            f"at the -40/125 C crossing")
    judge(ratio - 1, IDZ_TOLERANCE, listed(case, "idz", form), text)


# The PMOS curves' spread (R8) carries into their current slope at the gm crossing: from the
# channel current the long PMOS at ff and sf still sits about 11 % low.
TC_TOLERANCE = 0.10  # on predicted over simulated TC_IGZ
TC_MISSES = {("sg13_lv_pmos", 10.0, 10.0, corner, form) for corner in ("ff", "sf") for form in points.FORMS}


@pytest.mark.parametrize("form", points.FORMS)
@pytest.mark.parametrize("case", CASES, ids=lambda case: f"{case[0]}-{case[1]:g}x{case[2]:g}-{case[3]}")
def test_tc_igz_against_simulated_slope(table, case, form):
    figures = table[case]
    suffix = "" if form == "printed" else "_rederived"
    predicted, ratio = figures[f"tc_igz{suffix}"], figures[f"tc_igz{suffix}_ratio"]
    text = (f"TC_IGZ ({form}) {predicted * 1e6:.0f} ppm/K is {ratio:.3f} times the simulated "
            f"{figures['tc_igz_simulated'] * 1e6:.0f} ppm/K at the gm crossing")
    judge(ratio - 1, TC_TOLERANCE, (*case, form) in TC_MISSES, text)


@pytest.mark.parametrize("case", CASES, ids=lambda case: f"{case[0]}-{case[1]:g}x{case[2]:g}-{case[3]}")
def test_vgz_extended_against_id_crossing(table, case):
    figures = table[case]
    error = figures["vgz_extended_error"]
    text = (f"vgz (extended) {figures['vgz_extended_predicted']:.4f} V misses the crossing by {error * 1e3:+.1f} mV, "
            f"crossing spread {figures['vg_crossing_spread'] * 1e3:.0f} mV")
    judge(error, TOLERANCE_V, case in EXTENDED_MISSES, text)


def test_extended_form_no_worse_for_the_nmos(table):
    nmos = [table[case] for case in CASES if case[0] == "sg13_lv_nmos"]
    extended = max(abs(figures["vgz_extended_error"]) for figures in nmos)
    for form in ("vgz_error", "vgz_rederived_error"):
        assert extended <= max(abs(figures[form]) for figures in nmos), form


def test_pmos_channel_current_at_125_c(table):
    # From the drain current, with its junction leakage, n rose to 1.3495 at 125 C, and alpha_mu
    # fitted from 80 to 125 C came out +0.51 against -0.90 from -40 to 27 C.
    params = EXTRACTED["sg13_lv_pmos", 10.0, 10.0, "tt"]
    temps = np.array(params.temps_c)
    assert params.n_t[params.temps_c.index(125.0)] == pytest.approx(1.25, abs=0.01)

    kelvins = temps + 273.15
    mobility = np.log(np.array(params.is_t_a) / (np.array(params.n_t) * thermal_voltage(kelvins) ** 2))
    cold, hot = temps <= 27, temps >= 27
    slopes = [np.polyfit(np.log(kelvins[half]), mobility[half], 1)[0] for half in (cold, hot)]
    assert slopes[0] == pytest.approx(slopes[1], abs=0.05)
    assert -1.0 < slopes[1] < -0.8


def test_nmos_at_ff_and_125_c(table):
    # design review R2: from a sweep that starts at -0.4 V, 10/10 um at ff gives n(125 C) 1.23,
    # alpha_mu -1.88 and alpha_VT0 -0.66 mV/C; a sweep from 0 V gave 1.43, -1.25 and -0.46
    params = EXTRACTED["sg13_lv_nmos", 10.0, 10.0, "ff"]
    assert params.n_t[params.temps_c.index(125.0)] == pytest.approx(1.23, abs=0.02)
    assert params.alpha_mu == pytest.approx(-1.88, abs=0.1)
    assert params.alpha_vt0_v_per_k == pytest.approx(-0.66e-3, abs=0.03e-3)


# WORST PICK
def test_worst_in_both_orders():
    rows = [{"name": "a", "error": 0.004}, {"name": "b", "error": -0.009}]
    assert points.worst(rows, "error")["name"] == "b"
    assert points.worst(rows[::-1], "error")["name"] == "b"
    with pytest.raises(ZtcError):
        points.worst([], "error")


def test_missing_pair_temperature_fails(table):
    class Params:
        device, w_um, l_um, corner = "sg13_lv_nmos", 2.0, 4.0, "tt"
        n, vt0_v, is_a, alpha_mu, alpha_vt0_v_per_k = 1.2, 0.23, 1e-7, -1.9, -0.67e-3
    with pytest.raises(ZtcError, match="no sweep for the crossings"):
        points.compare(Params, {-40.0: None, 27.0: None})


# CURRENT SLOPE AT THE GM CROSSING
def made_up_sweeps(slope, curve, temps=(-40.0, 5.0, 20.0, 27.0, 35.0, 125.0)):
    """ID = 1 uA exp(slope (T - 27) + curve (T - 27)^2) at every gate voltage."""
    vg = np.linspace(0.0, 1.0, 11)
    return vg, {temp: (vg, np.full(vg.shape, 1e-6 * math.exp(slope * (temp - 27) + curve * (temp - 27) ** 2)),
                       np.ones(vg.shape)) for temp in temps}


@pytest.mark.parametrize("slope, curve", [(5000e-6, 0.0), (5000e-6, 2e-5), (-3000e-6, -1e-5)])
def test_log_slope_against_hand(slope, curve):
    vg, swept = made_up_sweeps(slope, curve)
    assert points.log_slope(swept, vg, 0.43) == pytest.approx(slope, rel=1e-9)


@pytest.mark.parametrize("temps, words", [((-40.0, 20.0, 35.0, 125.0), "no sweep at 27"),
                                          ((27.0, 35.0, 125.0), "both sides"), ((-40.0, 20.0, 27.0), "both sides")])
def test_log_slope_without_its_temperatures_fails(temps, words):
    vg, swept = made_up_sweeps(5000e-6, 0.0, temps)
    with pytest.raises(ZtcError, match=words):
        points.log_slope(swept, vg, 0.43)


def test_log_slope_outside_the_sweep_fails():
    vg, swept = made_up_sweeps(5000e-6, 0.0)
    with pytest.raises(ZtcError, match="outside"):
        points.log_slope(swept, vg, 1.5)
    swept[20.0] = (vg, np.zeros(vg.shape), np.ones(vg.shape))
    with pytest.raises(ZtcError, match="no positive current"):
        points.log_slope(swept, vg, 0.43)


SLOPE_DECK = """slope of ln ID against temperature at the gm crossing
.lib cornerMOSlv.lib mos_tt
vd d 0 0.6
vg g 0 {gate:.6f}
xm d g 0 0 sg13_lv_nmos w=10u l=2u ng=1 m=1
.control
set num_threads=1
option abstol=1e-16 reltol=1e-6
dc temp 26 28 1
let id = -i(vd)
let tc_simulated = (ln(id[2]) - ln(id[0])) / 2
print tc_simulated
.endc
.end
"""


def test_tc_igz_simulated_against_a_temperature_sweep(table, tmp_path):
    # A second simulation: the 10/2 um NMOS held at the gm crossing and swept from 26 to 28 C.
    figures = table["sg13_lv_nmos", 10.0, 2.0, "tt"]
    slope = simulate(tmp_path, "slope.sp", SLOPE_DECK.format(gate=figures["vg_gm_crossing"]), ["tc_simulated"])
    assert figures["tc_igz_simulated"] == pytest.approx(slope["tc_simulated"], rel=0.01)
