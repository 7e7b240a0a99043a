import re
from pathlib import Path

import pytest

from ztc import characterise, extract, kit, matching, points, size

ROOT = Path(__file__).resolve().parents[1]

from layout.netlist import read_netlist

NETLIST = ROOT / "build" / "netlist" / "ztc_iref.spice"
RESISTOR_CORNERS = Path(kit.pdk_root()) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerRES.lib"

# BUDGET (ztc_iref design notes, section Sizing by the tool)
CURRENT_A = 5e-6
SIGMA_MIRROR = 0.005      # M3 against M1, and M2 against M1
MIRROR_LEVEL = "if=20"    # W/L = 5 at L = 10 um holds M3 within 1 % up to 0.8 V at 1.08 V
MIRROR_LENGTH_UM = 10.0
SIGMA_VOS_V = 1.63e-3     # 0.5 % of the current after the loop's gain of 1.37 on VGB (0.446 V)
PAIR_LEVEL = "if=2.5"     # 0.5 uA in each pair device, W/L = 1
TRIM_RANGE = 0.30         # codes 0 to 31 span -30 to +32 % of R
TOLERANCE = 0.05


@pytest.fixture(scope="module")
def build(kit_build):
    return kit_build


@pytest.fixture(scope="module")
def drawn():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run 'make netlist' first")
    return {device.name: device for device in read_netlist(NETLIST, "ztc_iref").devices}


def total_width(device):
    return device.w * device.m


def test_ztc_device(build, drawn):
    figures = size.size_device("sg13_lv_nmos", CURRENT_A, 4.0, drawn["MZ"].w, "ztc", "tt", root=build)
    assert drawn["MZ"].l == pytest.approx(4.0)
    assert total_width(drawn["MZ"]) == pytest.approx(figures["w_exact"], rel=TOLERANCE)


def test_mirror(build, drawn):
    figures = matching.size_mirror("sg13_lv_pmos", SIGMA_MIRROR, CURRENT_A, MIRROR_LEVEL, MIRROR_LENGTH_UM, build)
    for name in ("M1", "M2", "M3"):
        assert drawn[name].l == pytest.approx(figures["l"], rel=TOLERANCE), name
        assert total_width(drawn[name]) == pytest.approx(figures["w"], rel=TOLERANCE), name
    # loads and bias leg keep the mirror's current density at a tenth and a fifth of the current
    assert total_width(drawn["LA"]) == pytest.approx(figures["w"] / 10, rel=TOLERANCE)
    assert total_width(drawn["LB"]) == pytest.approx(figures["w"] / 10, rel=TOLERANCE)
    assert total_width(drawn["M4"]) == pytest.approx(figures["w"] / 5, rel=TOLERANCE)


def test_ota_pair(build, drawn):
    figures = matching.size_pair("sg13_lv_nmos", SIGMA_VOS_V, CURRENT_A / 10, PAIR_LEVEL, 4.0, build)
    for name in ("MA", "MB"):
        assert drawn[name].l == pytest.approx(figures["l"], rel=TOLERANCE), name
        assert total_width(drawn[name]) == pytest.approx(figures["w"], rel=TOLERANCE), name


def sheet(section, layer):
    text = RESISTOR_CORNERS.read_text()
    block = re.search(rf"^\.LIB {section}\n(.*?)^\.ENDL", text, re.M | re.S | re.I)
    if not block:
        raise AssertionError(f"no section {section} in {RESISTOR_CORNERS}")
    return float(re.search(rf"rsh_{layer}\s*=\s*([0-9.]+)", block.group(1)).group(1))


def test_trim_range_covers_the_corners(build):
    # R must follow VGZ / I: the MOS corners move VGZ, the resistor corners move R
    params = {p.corner: p for p in extract.read_parameters(build / "kit" / "parameters.csv")
              if p.device == "sg13_lv_nmos"}
    sweeps = {corner: characterise.read_sweeps(build / "kit" / f"sg13_lv_nmos_{corner}.csv")[(2.0, 4.0, 1)]
              for corner in params}
    gate = {corner: points.compare(params[corner], sweeps[corner])[1]["vg_crossing"] for corner in params}
    rppd = {res: sheet(f"res_{res}", "rppd") / sheet("res_typ", "rppd") for res in ("bcs", "wcs")}
    needed = [gate[corner] / gate["tt"] / rppd[res] - 1 for corner in gate for res in rppd]
    assert max(needed) < TRIM_RANGE and min(needed) > -TRIM_RANGE, needed
