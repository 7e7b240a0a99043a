import functools
import math
from pathlib import Path

import pytest

from conftest import BENCHES, CASES, BenchError, run_bench

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "ztc_iref.spice"
OP_DECK = CASES / "ztc_iref_op.sp"
TOLERANCE_MV = 10

CORNERS = {
    "typical": {"libs": ["cornerMOSlv.lib mos_tt", "cornerRES.lib res_typ"], "vdd": 1.2, "temp": 27},
    "slow_hot": {"libs": ["cornerMOSlv.lib mos_ss", "cornerRES.lib res_wcs"], "vdd": 1.08, "temp": 125},
}

# MT, MB, LB, M2 and M3 in the order the dc bench prints them
DEVICES = ["tail", "pair", "load", "mirror", "out"]
MARGINS = [f"sat_{device}_mv" for device in DEVICES]
OP_FIGURES = ["iref_ua"] + [f"{name}_{device}" for device in DEVICES for name in ("vds", "vdss")]


class MarginError(Exception):
    pass


# COMPARISON
def device_margins(figures):
    """VDS - VDsat in mV of each cell device from the operating-point figures."""
    margins = {}
    for device in DEVICES:
        vds = figures.get(f"vds_{device}", math.nan)
        vdss = figures.get(f"vdss_{device}", math.nan)
        if not (vds > 0 and vdss > 0):
            raise MarginError(f"{device}: vds {vds} V and vdss {vdss} V must both be positive")
        margins[f"sat_{device}_mv"] = (vds - vdss) * 1000
    return margins


def compare_margins(printed, simulated):
    """Raise unless every printed margin lies within TOLERANCE_MV of the cell device's own."""
    misses = []
    for name in MARGINS:
        if name not in printed or name not in simulated:
            raise MarginError(f"no {name} in both sets")
        if not abs(printed[name] - simulated[name]) <= TOLERANCE_MV:
            misses.append(f"{name} printed {printed[name]:.2f} mV, device {simulated[name]:.2f} mV")
    if misses:
        raise MarginError("; ".join(misses))


# SIMULATIONS
def printed_margins(folder, corner, text=None):
    folder.mkdir(exist_ok=True)
    return run_bench(folder, "dc", NETLIST, {}, ["iref_ua"] + MARGINS, text, CORNERS[corner])


def operating_point(folder, corner, text=None):
    folder.mkdir(exist_ok=True)
    return run_bench(folder, "op", NETLIST, {}, OP_FIGURES, text or OP_DECK.read_text(), CORNERS[corner])


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    if not NETLIST.is_file():
        raise FileNotFoundError(f"{NETLIST} is missing, run 'make netlist' first")

    @functools.cache
    def figures(corner):
        return operating_point(tmp_path_factory.mktemp(corner), corner)

    return figures


# PRINTED AGAINST THE CELL'S DEVICES
@pytest.mark.parametrize("corner", CORNERS)
def test_margins_match_devices(tmp_path, cell, corner):
    printed = printed_margins(tmp_path / "dc", corner)
    assert printed["iref_ua"] == pytest.approx(cell(corner)["iref_ua"], rel=1e-4), "not the same operating point"
    compare_margins(printed, device_margins(cell(corner)))


# the replica's line in dc.sp, the same line on a wrong node, and the margin it moves
WIRINGS = {
    "tail_gate_nt": ("etg tg 0 xdut.nb 0 1", "etg tg 0 xdut.nt 0 1", "sat_tail_mv"),
    "tail_gate_vgb": ("etg tg 0 xdut.nb 0 1", "etg tg 0 xdut.vgb 0 1", "sat_tail_mv"),
    "pair_source_ground": ("eps ps 0 xdut.nt 0 1", "eps ps 0 0 0 1", "sat_pair_mv"),
    "load_gate_pg": ("elg lg 0 xdut.nd 0 1", "elg lg 0 xdut.pg 0 1", "sat_load_mv"),
    "load_gate_vgb": ("elg lg 0 xdut.nd 0 1", "elg lg 0 xdut.vgb 0 1", "sat_load_mv"),
}


# Listed misses: the wrong node lies so close to the right one at that point that the
# replica's VDsat moves by less than the tolerance. Only a comparison that passes counts
# as the miss, so a crash in these cases still fails.
def near(corner, wiring, reason):
    mark = pytest.mark.xfail(strict=True, raises=pytest.fail.Exception, reason=f"listed miss: {reason}")
    return pytest.param(corner, wiring, marks=mark)


@pytest.mark.parametrize("corner, wiring", [
    ("typical", "tail_gate_nt"),
    near("slow_hot", "tail_gate_nt", "NT lies 22 mV above NB, the tail margin moves 8.1 mV"),
    ("typical", "tail_gate_vgb"),
    ("slow_hot", "tail_gate_vgb"),
    ("typical", "pair_source_ground"),
    ("slow_hot", "pair_source_ground"),
    near("typical", "load_gate_pg", "PG lies 5 mV below ND, the load margin moves 2.7 mV"),
    near("slow_hot", "load_gate_pg", "PG lies 1 mV below ND, the load margin moves 0.6 mV"),
    ("typical", "load_gate_vgb"),
    ("slow_hot", "load_gate_vgb"),
])
def test_replica_on_wrong_node_fails(tmp_path, cell, corner, wiring):
    right, wrong, name = WIRINGS[wiring]
    text = (BENCHES / "dc.sp").read_text()
    assert text.count(right) == 1
    printed = printed_margins(tmp_path / "dc", corner, text.replace(right, wrong))
    with pytest.raises(MarginError, match=name):
        compare_margins(printed, device_margins(cell(corner)))


def test_unknown_device_parameter_fails(tmp_path):
    text = OP_DECK.read_text()
    assert text.count("xm3.nsg13_lv_pmos[vdss]") == 1
    with pytest.raises(BenchError, match="vdsat"):
        operating_point(tmp_path, "typical", text.replace("xm3.nsg13_lv_pmos[vdss]", "xm3.nsg13_lv_pmos[vdsat]"))


def test_missing_printed_margin_fails(tmp_path):
    text = (BENCHES / "dc.sp").read_text()
    assert text.count("sat_mirror_mv sat_out_mv") == 1
    with pytest.raises(BenchError, match="sat_out_mv"):
        printed_margins(tmp_path, "typical", text.replace("sat_mirror_mv sat_out_mv", "sat_mirror_mv"))


# COMPARISON ON HAND-MADE FIGURES
TYPICAL_FIGURES = {"vds_tail": 0.200, "vdss_tail": 0.130, "vds_pair": 0.510, "vdss_pair": 0.118,
                   "vds_load": 0.490, "vdss_load": 0.169, "vds_mirror": 0.749, "vdss_mirror": 0.171,
                   "vds_out": 0.600, "vdss_out": 0.171}


def test_device_margins():
    margins = device_margins(TYPICAL_FIGURES)
    assert margins["sat_tail_mv"] == pytest.approx(70)
    assert margins["sat_out_mv"] == pytest.approx(429)


# a PMOS given as drain-to-source, a missing parameter and a garbled one
@pytest.mark.parametrize("key, value", [("vds_load", -0.490), ("vdss_out", None), ("vdss_pair", math.nan)])
def test_bad_device_figure_fails(key, value):
    figures = dict(TYPICAL_FIGURES)
    if value is None:
        del figures[key]
    else:
        figures[key] = value
    with pytest.raises(MarginError, match=key.split("_")[1]):
        device_margins(figures)


@pytest.mark.parametrize("name", MARGINS)
@pytest.mark.parametrize("error", [9.9, -9.9, 10.1, -10.1])
def test_tolerance(name, error):
    simulated = device_margins(TYPICAL_FIGURES)
    printed = dict(simulated) | {name: simulated[name] + error}
    if abs(error) < TOLERANCE_MV:
        compare_margins(printed, simulated)
    else:
        with pytest.raises(MarginError, match=name):
            compare_margins(printed, simulated)


def test_every_miss_is_named():
    simulated = device_margins(TYPICAL_FIGURES)
    printed = dict(simulated) | {"sat_tail_mv": simulated["sat_tail_mv"] + 12,
                                 "sat_out_mv": simulated["sat_out_mv"] - 12}
    with pytest.raises(MarginError) as raised:
        compare_margins(printed, simulated)
    assert "sat_tail_mv" in str(raised.value) and "sat_out_mv" in str(raised.value)
    assert "sat_pair_mv" not in str(raised.value)


@pytest.mark.parametrize("side", ["printed", "simulated"])
def test_missing_margin_fails(side):
    margins = {"printed": device_margins(TYPICAL_FIGURES), "simulated": device_margins(TYPICAL_FIGURES)}
    del margins[side]["sat_load_mv"]
    with pytest.raises(MarginError, match="sat_load_mv"):
        compare_margins(margins["printed"], margins["simulated"])


def test_garbled_margin_fails():
    simulated = device_margins(TYPICAL_FIGURES)
    with pytest.raises(MarginError, match="sat_pair_mv"):
        compare_margins(dict(simulated) | {"sat_pair_mv": math.nan}, simulated)
