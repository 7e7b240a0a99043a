import csv
import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from ztc import ZtcError, kelvin, thermal_voltage
from ztc.extract import (extract, gm_id_point, read_parameters, write_parameters,
                         write_parameters_by_temp)

from conftest import (UICM_ALPHA_MU, UICM_ALPHA_VT0, UICM_IS, UICM_N, UICM_TEMPS, UICM_VG, UICM_VT0, uicm_curve,
                      uicm_sweeps)

CASE = Path(__file__).parent / "cases" / "nmos_2x4_tt.csv"


def read_case():
    with open(CASE) as stream:
        rows = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    sweeps = {}
    for row in rows:
        sweeps.setdefault(float(row["temp_c"]), []).append(
            (float(row["vg_v"]), float(row["id_a"]), float(row["gm_s"]), float(row["ib_a"])))
    return {t: tuple(np.array(column) for column in zip(*points)) for t, points in sweeps.items()}


def run(sweeps):
    return extract(sweeps, "sg13_lv_nmos", 2.0, 4.0, 1, "tt", UICM_TEMPS)


# UICM CURVES

def test_uicm_curves_give_back_their_parameters():
    p = run(uicm_sweeps())
    assert p.n == pytest.approx(UICM_N, rel=0.01)
    assert p.vt0_v == pytest.approx(UICM_VT0, rel=0.01)
    assert p.is_a == pytest.approx(UICM_IS, rel=0.01)
    assert p.is_square_a == pytest.approx(UICM_IS * 2, rel=0.01)
    assert p.alpha_vt0_v_per_k == pytest.approx(UICM_ALPHA_VT0, rel=0.01)
    assert p.alpha_mu == pytest.approx(UICM_ALPHA_MU, rel=0.01)
    assert p.temps_c == sorted(UICM_TEMPS + (27,))
    assert p.vt0_residual_v < 1e-4 and p.mu_residual < 1e-3


# KIT SWEEP

def test_kit_sweep_against_two_point_calculation():
    vg, drain, gm_s, bulk = read_case()[27.0]
    id_a = drain - bulk
    phi_t = 1.380649e-23 * 300.15 / 1.602176634e-19

    peak = 0
    for k in range(len(vg)):
        if gm_s[k] / id_a[k] > gm_s[peak] / id_a[peak]:
            peak = k
    n = 1 / (phi_t * gm_s[peak] / id_a[peak])

    target = 2 / (3 * n * phi_t)
    k = peak
    while gm_s[k] / id_a[k] > target:
        k += 1
    a, b = gm_s[k - 1] / id_a[k - 1], gm_s[k] / id_a[k]
    fraction = (a - target) / (a - b)
    vt0 = vg[k - 1] + fraction * (vg[k] - vg[k - 1])
    is_a = (id_a[k - 1] + fraction * (id_a[k] - id_a[k - 1])) / 3

    p = run(read_case())
    assert p.n == pytest.approx(n, rel=0.005)
    assert p.vt0_v == pytest.approx(vt0, rel=0.005)
    assert p.is_a == pytest.approx(is_a, rel=0.005)
    assert 1.15 < p.n < 1.3
    assert -0.7e-3 < p.alpha_vt0_v_per_k < -0.5e-3
    assert -2.0 < p.alpha_mu < -1.2


# JUNCTION LEAKAGE

@pytest.mark.parametrize("share", [0.03, 0.06])
def test_planted_leakage_leaves_n(share):
    # The leakage is planted on the kit sweep at each temperature, in the drain and in the bulk.
    case = read_case()
    clean = run(case)
    sweeps = {}
    for t, (vg, id_a, gm_s, bulk) in case.items():
        channel = id_a - bulk
        leakage = share * channel[np.argmax(gm_s / channel)]
        sweeps[t] = (vg, id_a + leakage, gm_s, bulk + leakage)
    leaky = run(sweeps)

    for t in (-40.0, 27.0, 125.0):
        k = clean.temps_c.index(t)
        assert leaky.n_t[k] == pytest.approx(clean.n_t[k], rel=0.005)

        # left in the current, the same leakage moves n by more than 1 %
        vg, id_a, gm_s, _ = sweeps[t]
        assert gm_id_point(vg, id_a, gm_s, t, "drain current")[0] > 1.01 * clean.n_t[k]


def test_bulk_current_above_drain_current_fails():
    sweeps = uicm_sweeps()
    vg, id_a, gm_s, _ = sweeps[95]
    sweeps[95] = (vg, id_a, gm_s, id_a * 1.001)
    with pytest.raises(ZtcError, match="at 95 C: channel current is not positive"):
        run(sweeps)


def test_sweep_without_bulk_current_fails():
    sweeps = uicm_sweeps()
    sweeps[5] = sweeps[5][:3]
    with pytest.raises(ZtcError, match="at 5 C: a sweep needs VG, ID, gm and the bulk current, got 3 columns"):
        run(sweeps)


def test_short_bulk_current_fails():
    sweeps = uicm_sweeps()
    vg, id_a, gm_s, bulk = sweeps[5]
    sweeps[5] = (vg, id_a, gm_s, bulk[:-1])
    with pytest.raises(ZtcError, match="at 5 C: the bulk current has 800 points, ID has 801"):
        run(sweeps)


# FAILURES

def test_sweep_from_zero_misses_the_peak():
    # R2 of the design review: the hot curves peak below 0 V
    sweeps = {t: tuple(column[curve[0] >= -1e-9] for column in curve) for t, curve in read_case().items()}
    with pytest.raises(ZtcError, match="sweep end"):
        run(sweeps)


def test_peak_within_20_mv_of_the_end():
    sweeps = uicm_sweeps()
    vg, id_a, gm_s, bulk = sweeps[50]
    peak = int(np.argmax(gm_s / id_a))
    keep = slice(0, peak + 6)
    sweeps[50] = (vg[keep], id_a[keep], gm_s[keep], bulk[keep])
    with pytest.raises(ZtcError, match="at 50 C: gm/ID maximum at VG = .* within 20 mV"):
        run(sweeps)


def test_missing_temperature():
    sweeps = uicm_sweeps()
    del sweeps[80]
    with pytest.raises(ZtcError, match="no sweep at 80 C"):
        run(sweeps)


def test_curve_without_peak():
    sweeps = uicm_sweeps()
    sweeps[-10] = uicm_curve(-10, leakage=0.0)
    with pytest.raises(ZtcError, match="at -10 C: no gm/ID peak"):
        run(sweeps)


def test_curve_that_never_reaches_if_3():
    sweeps = uicm_sweeps()
    sweeps[110] = tuple(column[UICM_VG < 0.1] for column in sweeps[110])
    with pytest.raises(ZtcError, match="at 110 C: gm/ID never falls to i_f = 3"):
        run(sweeps)


def test_vt0_fit_over_bound():
    sweeps = uicm_sweeps()
    sweeps[65] = uicm_curve(65, vt0_shift=0.02)
    with pytest.raises(ZtcError, match="VT0\\(T\\) fit residual .* mV exceeds 3.000 mV"):
        run(sweeps)


def test_mobility_fit_over_bound():
    sweeps = uicm_sweeps()
    sweeps[65] = uicm_curve(65, is_scale=1.5)
    with pytest.raises(ZtcError, match="mobility fit residual .* exceeds 0.06"):
        run(sweeps)


@pytest.mark.parametrize("heights", [(30.0, 29.0), (29.0, 30.0)])
def test_higher_of_two_gm_id_maxima_is_taken(heights):
    vg = np.linspace(0.0, 0.4, 201)
    centres = (0.1, 0.25)
    ratio = sum(height * np.exp(-((vg - centre) / 0.02) ** 2) for height, centre in zip(heights, centres))
    n, vt0, _ = gm_id_point(vg, np.ones_like(vg), ratio, 27, "two maxima")
    assert n == pytest.approx(1 / (thermal_voltage(kelvin(27)) * 30.0), rel=1e-3)
    centre = centres[heights.index(30.0)]
    assert vt0 == pytest.approx(centre + 0.02 * math.sqrt(math.log(1.5)), abs=2e-4)


# CSV VIEWS

def test_views_round_trip(tmp_path):
    p = run(uicm_sweeps())
    write_parameters(tmp_path / "parameters.csv", [p])
    write_parameters_by_temp(tmp_path / "parameters_by_temp.csv", [p])
    assert read_parameters(tmp_path / "parameters.csv") == [replace(p, temps_c=[], n_t=[], vt0_t_v=[], is_t_a=[])]
    assert read_parameters(tmp_path / "parameters.csv", tmp_path / "parameters_by_temp.csv") == [p]


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(",tt,", ",tt,x", 1), "line 2: n 'x1.2.*' is not a number"),
    (lambda text: text.replace(",alpha_mu", ",alpha_mv"), "missing column alpha_mu"),
    (lambda text: text + "sg13_lv_nmos,2.0\n", "line 3: 2 fields"),
    (lambda text: "", "empty file"),
])
def test_garbled_view(tmp_path, change, message):
    path = tmp_path / "parameters.csv"
    write_parameters(path, [run(uicm_sweeps())])
    path.write_text(change(path.read_text()))
    with pytest.raises(ZtcError, match=message):
        read_parameters(path)


def test_missing_view(tmp_path):
    with pytest.raises(ZtcError, match="parameters.csv: cannot read"):
        read_parameters(tmp_path / "parameters.csv")
