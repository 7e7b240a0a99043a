import numpy as np
import pytest

from ztc import ZtcError, characterise
from ztc.characterise import Run
from ztc.crossing import crossing, pair_crossings


# SYNTHETIC CURVES
def test_known_crossing():
    # a = 1 + 10 vg; b = 2.5 + 3 (vg - 0.1) on the segment 0.1 to 0.2 V.
    # 1 + 10 vg = 2.2 + 3 vg gives vg = 1.2 / 7 = 0.171429 V and a = 2.714286.
    vg = [0.0, 0.1, 0.2, 0.3]
    a = [1.0, 2.0, 3.0, 4.0]
    b = [2.0, 2.5, 2.8, 3.0]
    vg_cross, value = crossing(vg, a, b)
    assert vg_cross == pytest.approx(0.171429, abs=1e-6)
    assert value == pytest.approx(2.714286, abs=1e-6)


def test_no_crossing_fails():
    vg = np.linspace(0, 1, 11)
    with pytest.raises(ZtcError, match="do not cross"):
        crossing(vg, 2 + vg, 1 + vg)


def test_grid_mismatch_fails():
    with pytest.raises(ZtcError, match="one VG grid"):
        crossing([0.0, 0.1, 0.2], [1.0, 2.0, 3.0], [2.0, 1.0])


# SIGN-CHANGE RULE
# Up to 0 V the difference changes sign three times at the noise floor; the true crossing is where
# a = 10 vg - 3 meets b = 4 vg, at vg = 0.5 V and a = 2.
VG = np.array([-0.2, -0.1, 0.0, 0.1, 0.3, 0.4, 0.6, 0.7])
A = np.array([2e-12, 1e-12, 3e-12, 0.1, 0.0, 1.0, 3.0, 4.0])
B = np.array([1e-12, 2e-12, 2e-12, 0.4, 1.2, 1.6, 2.4, 2.8])


def test_spurious_low_crossing_is_not_picked():
    assert np.flatnonzero(np.diff(np.sign(A - B))).size == 4
    vg_cross, value = crossing(VG, A, B)
    assert vg_cross == pytest.approx(0.5)
    assert value == pytest.approx(2.0)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_highest_crossing_in_both_grid_orders(order):
    # sign changes at 0.15 V and 0.65 V; a descending grid is how the raw PMOS sweep runs
    vg = np.array([0.0, 0.1, 0.2, 0.3, 0.6, 0.7, 0.8])
    a = np.array([1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0])
    b = np.array([0.0, 0.5, 1.5, 1.2, 1.1, 0.9, 0.5])
    vg_cross, value = crossing(vg[order], a[order], b[order])
    assert vg_cross == pytest.approx(0.65)
    assert value == pytest.approx(1.0)
    assert crossing(vg[order], b[order], a[order]) == pytest.approx((0.65, 1.0))


def test_pair_crossings():
    vg = np.linspace(0, 1, 11)
    sweeps = {temp: (vg, 1 + temp * (vg - 0.5) / 100, 1 + temp * (vg - 0.3) / 100) for temp in (-40, 27, 125)}
    pairs = pair_crossings(sweeps)
    assert sorted(pairs) == [(-40, 27), (-40, 125), (27, 125)]
    for vg_cross, value in pairs.values():
        assert (vg_cross, value) == pytest.approx((0.5, 1.0))
    assert pair_crossings(sweeps, kind="gm")[-40, 125] == pytest.approx((0.3, 1.0))
    with pytest.raises(ZtcError, match="unknown crossing kind 'vth'"):
        pair_crossings(sweeps, kind="vth")


# KIT CROSSING
def test_nmos_2_4_crossing_at_tt(tmp_path):
    run = Run("sg13_lv_nmos", 2.0, 4.0, 1, "tt", (-40, 27, 125))
    sweeps = characterise.run_sweeps([run], 1, tmp_path)[run]
    vg = sweeps[-40][0]
    vg_cross, current = crossing(vg, sweeps[-40][1], sweeps[125][1])
    assert vg_cross == pytest.approx(0.4465, abs=0.002)
    assert current == pytest.approx(4.78e-6, rel=0.01)

    # the kit bench mztc_sweep.sp prints the 27 C current at this gate voltage
    assert np.interp(vg_cross, vg, sweeps[27][1]) == pytest.approx(4.778e-6, abs=0.005e-6)
