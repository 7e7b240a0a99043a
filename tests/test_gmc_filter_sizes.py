import re
from pathlib import Path

import pytest

from ztc import characterise, extract, kit, points, size

from conftest import simulate

ROOT = Path(__file__).resolve().parents[1]

from layout.netlist import read_netlist

NETLIST = ROOT / "build" / "netlist" / "gmc_filter.spice"

# BUDGET (gmc_filter design notes, section Sizing by the tool)
PAIR_DEVICE = "sg13_lv_nmos"
PAIR_CURRENT_A = 4e-6
PAIR_LENGTH_UM = 8.0
PAIR_FINGER_UM = 3.84
PAIR_NAMES = ("A1", "B1", "A2", "B2")
ROOM_K = 300.15
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def drawn():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run 'make netlist' first")
    return {device.name.upper(): device for device in read_netlist(NETLIST, "gmc_filter").devices}


@pytest.fixture(scope="module")
def tc_igz(drawn):
    """Re-derived TC_IGZ of the drawn pair device at tt, as ztc crossing prints it."""
    device = drawn["A1"]
    run = characterise.Run(PAIR_DEVICE, device.w, device.l, device.ng, "tt", kit.TEMPERATURES)
    sweeps = characterise.run_sweeps([run], 2, ROOT / "build" / "test_gmc_sizes")[run]
    params = extract.extract(sweeps, PAIR_DEVICE, device.w, device.l, device.ng, "tt", sorted(sweeps))
    return points.compare(params, sweeps)[1]["tc_igz_rederived"]


def test_pair_devices(kit_build, drawn):
    figures = size.size_device(PAIR_DEVICE, PAIR_CURRENT_A, PAIR_LENGTH_UM, PAIR_FINGER_UM, "gztc", "tt",
                               root=kit_build, jobs=2)
    for name in PAIR_NAMES:
        device = drawn[name]
        assert device.l == pytest.approx(figures["l"], rel=TOLERANCE), name
        assert device.w * device.m == pytest.approx(figures["w_total"], rel=TOLERANCE), name
        assert device.ng == figures["fingers"], name


# BIAS CURRENT TC
# The drawn generator and tail mirror at code 16, tt and 27 C: d ln I/dT of one tail unit's current.
TAIL_DECK = """gmc_filter tail current slope
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include {netlist}
vdd vdd 0 1.2
vin vin 0 0.6
vt4 t4 0 1.2
xdut vdd 0 vin vout t4 0 0 0 0 gmc_filter_probe
.control
set num_threads=1
dc temp 20 35 1
let tail = v.xdut.vprobe#branch
let slope = deriv(ln(tail))
meas dc tc_tail find slope at=27
meas dc i_tail find tail at=27
.endc
.end
"""


def probe_netlist(folder):
    """The drawn cell with an ammeter in series with tail unit XT1A."""
    text = NETLIST.read_text()
    text = re.sub(r"(?im)^\.subckt\s+gmc_filter\b", ".subckt gmc_filter_probe", text)
    lines = []
    for line in text.splitlines():
        if line.upper().startswith("XT1A "):
            words = line.split()
            lines.append(f"vprobe {words[1]} tail_probe 0")
            words[1] = "tail_probe"
            line = " ".join(words)
        lines.append(line)
    if not any(line.startswith("vprobe") for line in lines):
        pytest.fail("no tail unit XT1A in the netlist")
    path = folder / "probe.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_bias_current_follows_tc_igz(tmp_path, tc_igz):
    netlist = probe_netlist(tmp_path)
    figures = simulate(tmp_path, "deck.sp", TAIL_DECK.format(netlist=netlist), ["tc_tail", "i_tail"])
    assert figures["tc_tail"] == pytest.approx(tc_igz, rel=TOLERANCE)
    # each pair device takes half the tail unit's four-fold copy
    assert 2 * figures["i_tail"] == pytest.approx(PAIR_CURRENT_A, rel=TOLERANCE)


# RESISTOR MIX
RESISTOR_DECK = """kit resistor slopes
.lib cornerRES.lib res_typ
vr a 0 0.1
xhigh a h 0 rhigh w={wh}u l={lh}u m=1 b=0
vh h 0 0
xpoly a p 0 rppd w={wp}u l={lp}u m=1 b=0
vp p 0 0
.control
set num_threads=1
dc temp 20 35 1
let rh = 0.1 / i(vh)
let rp = 0.1 / i(vp)
let sh = deriv(ln(rh))
let sp = deriv(ln(rp))
meas dc r_high find rh at=27
meas dc r_poly find rp at=27
meas dc tc_high find sh at=27
meas dc tc_poly find sp at=27
.endc
.end
"""


@pytest.fixture(scope="module")
def units(drawn, tmp_path_factory):
    high = [device for device in drawn.values() if device.model == "rhigh"]
    poly = [device for device in drawn.values() if device.model == "rppd"]
    assert high and poly, "no rhigh or rppd unit in the netlist"
    deck = RESISTOR_DECK.format(wh=high[0].w, lh=high[0].l, wp=poly[0].w, lp=poly[0].l)
    return simulate(tmp_path_factory.mktemp("mix"), "deck.sp", deck, ["r_high", "r_poly", "tc_high", "tc_poly"])


def drawn_share(units):
    return units["r_high"] / (units["r_high"] + units["r_poly"])


def first_order_share(units, tc_current):
    """rhigh share of a weak-inversion multiplier whose current n phi_t ln K / R has the slope tc_current."""
    tc_resistor = 1 / ROOM_K - tc_current
    return (tc_resistor - units["tc_poly"]) / (units["tc_high"] - units["tc_poly"])


def test_resistor_units_keep_one_mix(drawn):
    pairs = {(device.model, device.w, device.l) for device in drawn.values() if device.model in ("rhigh", "rppd")}
    assert len(pairs) == 2, pairs


@pytest.mark.xfail(reason="the first-order mix from 1/T - TC_R = TC_IGZ asks for 78 % rhigh; the generator "
                          "runs its input device in moderate inversion and the copies add their own slope, "
                          "so the drawn 61 % is the mix at which the tail current's simulated slope meets "
                          "TC_IGZ (test_bias_current_follows_tc_igz)", strict=True, raises=AssertionError)
def test_first_order_mix(units, tc_igz):
    assert drawn_share(units) == pytest.approx(first_order_share(units, tc_igz), rel=TOLERANCE)


def test_first_order_mix_closed_form():
    # rhigh -2300 ppm/K and rppd +170 ppm/K, the models' tc1 values, and 5000 ppm/K asked:
    # 1/300.15 K = 3331.7 ppm/K, so TC_R = -1668.3 ppm/K and the share is 1838.3 / 2470 = 0.7443
    units = {"tc_high": -2300e-6, "tc_poly": 170e-6}
    assert first_order_share(units, 5000e-6) == pytest.approx(0.7443, abs=1e-4)
