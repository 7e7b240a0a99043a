import math

import numpy as np
import pytest

from conftest import figures, run
from ztc import ZtcError, cli, matching, montecarlo, pelgrom, solve
from ztc.montecarlo import PairRun

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

# The standard error of a sample sigma is sigma/sqrt(2(N-1)): 3.5 % at the 400 pairs of the
# third area, and 5 % at each of the three fitted areas of 200 pairs, so 2.9 % for the fitted
# coefficient. The two together give 4.6 %, which puts the 20 % bound more than four standard
# errors away. The seed of the third area is used by no fitted area, since one seed draws the
# same normal values at every size and would make the check agree by construction.
THIRD_SIDE_UM = 3.0
THIRD_SAMPLES = 400
THIRD_SEED = 101
BOUND = 0.20

PHI_T = 1.380649e-23 * 300.15 / 1.602176634e-19

PARAMETER_HEADER = ("device,w_um,l_um,fingers,corner,n,vt0_v,is_a,is_square_a,alpha_vt0_v_per_k,alpha_mu,"
                    "vt0_residual_v,mu_residual")
PARAMETER_ROWS = (
    "sg13_lv_nmos,10.0,10.0,1,tt,1.2,0.19,2.0e-07,2.0e-07,-0.00067,-1.94,0.002,0.015",
    "sg13_lv_nmos,10.0,2.0,1,tt,1.21,0.22,1.05e-06,2.1e-07,-0.00069,-1.96,0.002,0.015",
    "sg13_lv_nmos,10.0,10.0,1,ss,1.3,0.22,1.0e-07,1.0e-07,-0.00068,-1.93,0.002,0.015",
    "sg13_lv_pmos,10.0,10.0,1,tt,1.2,0.37,5.0e-08,5.0e-08,-0.00037,-0.63,0.002,0.015",
)
A_VT_MV_UM = 5.0
A_BETA_PCT_UM = 1.0


@pytest.fixture
def build(tmp_path):
    (tmp_path / "kit").mkdir()
    (tmp_path / "kit" / "parameters.csv").write_text("\n".join((PARAMETER_HEADER, *PARAMETER_ROWS)) + "\n")
    (tmp_path / "kit" / "pelgrom.csv").write_text(
        "device,a_vt_mv_um,a_beta_pct_um,samples,seed,areas_um2\n"
        f"sg13_lv_nmos,{A_VT_MV_UM},{A_BETA_PCT_UM},200,1,1;4;16\n"
        "sg13_lv_pmos,3.0,0.8,200,1,1;4;16\n")
    return tmp_path


def gm_over_id(i_f, n):
    return 2 / (n * PHI_T * (math.sqrt(1 + i_f) + 1))


# EXTRACTION AND A THIRD AREA
@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    root = tmp_path_factory.mktemp("build")
    code = cli.main(["--build", str(root), "pelgrom", "--jobs", "2"])
    assert code == 0
    third = [PairRun(device, THIRD_SIDE_UM, THIRD_SIDE_UM, THIRD_SAMPLES, THIRD_SEED) for device in DEVICES]
    return pelgrom.read_view(root / "kit" / "pelgrom.csv"), montecarlo.monte_carlo(third, 2, root)


def test_view_holds_both_devices(extracted):
    coefficients, _ = extracted
    assert sorted(coefficients) == list(DEVICES)
    for c in coefficients.values():
        assert (c.samples, c.seed, c.areas_um2) == (pelgrom.SAMPLES, pelgrom.SEED, (1.0, 4.0, 16.0))
        assert 1.0 < c.a_vt_mv_um < 20.0
        assert 0.1 < c.a_beta_pct_um < 5.0


@pytest.mark.parametrize("device", DEVICES)
def test_third_area_matches_prediction(extracted, device):
    coefficients, third = extracted
    c = coefficients[device]
    mismatch = third[PairRun(device, THIRD_SIDE_UM, THIRD_SIDE_UM, THIRD_SAMPLES, THIRD_SEED)]
    area = THIRD_SIDE_UM ** 2
    assert mismatch.sigma_dvt_v() == pytest.approx(c.a_vt_mv_um * 1e-3 / math.sqrt(area), rel=BOUND)
    assert mismatch.sigma_dbeta() == pytest.approx(c.a_beta_pct_um * 1e-2 / math.sqrt(area), rel=BOUND)

    # the raw current ratios against the mirror form, without the dVT and dbeta split
    for column, gm_id in enumerate(mismatch.gm_over_id):
        measured = float(np.std(mismatch.ratio[:, column], ddof=1))
        assert measured == pytest.approx(matching.ratio_sigma(c, gm_id, area), rel=BOUND)


def test_same_seed_repeats(tmp_path):
    pairs = PairRun("sg13_lv_pmos", 1.0, 1.0, 30, 7)
    first = montecarlo.run_pairs(pairs, tmp_path / "first")
    second = montecarlo.run_pairs(pairs, tmp_path / "second")
    assert np.array_equal(first.dvt_v, second.dvt_v)
    assert np.array_equal(first.dbeta, second.dbeta)
    assert first.sigma_dvt_v() == second.sigma_dvt_v()
    assert first.sigma_dbeta() == second.sigma_dbeta()

    other = montecarlo.run_pairs(pairs._replace(seed=8), tmp_path / "other")
    assert not np.array_equal(first.dvt_v, other.dvt_v)


# SIZES AGAINST THE FORMULAS
def test_pair_by_formula(capsys, build):
    code, out, err = run(capsys, "--build", build, "pair", "--device", "sg13_lv_nmos", "--sigma-vos", "1e-3",
                         "--current", "10e-6", "--level", "if=10")
    assert code == 0, err
    printed = figures(out)

    gm_id = gm_over_id(10, 1.2)
    area = ((A_VT_MV_UM * 1e-3) ** 2 + (A_BETA_PCT_UM * 1e-2 / gm_id) ** 2) / 1e-3 ** 2
    aspect = 10e-6 / (2.0e-7 * 10)
    assert printed["area_um2"] == pytest.approx(area, rel=0.01)
    assert printed["w"] == pytest.approx(math.sqrt(area * aspect), rel=0.01)
    assert printed["l"] == pytest.approx(math.sqrt(area / aspect), rel=0.01)
    assert printed["sigma_vos_expected"] == pytest.approx(1e-3, rel=0.01)
    assert printed["sigma_vos_expected"] <= 1e-3


def test_mirror_by_formula(capsys, build):
    code, out, err = run(capsys, "--build", build, "mirror", "--device", "sg13_lv_nmos", "--sigma-ratio", "0.005",
                         "--current", "10e-6", "--level", "if=10")
    assert code == 0, err
    printed = figures(out)

    gm_id = gm_over_id(10, 1.2)
    area = ((gm_id * A_VT_MV_UM * 1e-3) ** 2 + (A_BETA_PCT_UM * 1e-2) ** 2) / 0.005 ** 2
    aspect = 10e-6 / (2.0e-7 * 10)
    assert printed["area_um2"] == pytest.approx(area, rel=0.01)
    assert printed["w"] == pytest.approx(math.sqrt(area * aspect), rel=0.01)
    assert printed["l"] == pytest.approx(math.sqrt(area / aspect), rel=0.01)
    assert printed["sigma_ratio_expected"] == pytest.approx(0.005, rel=0.01)
    assert printed["sigma_ratio_expected"] <= 0.005


def test_mirror_without_level_or_length(build):
    # the longest characterised length of the view, 10 um here
    size = matching.size_mirror("sg13_lv_pmos", 0.01, 1e-6, build=build)
    assert size["l"] == 10.0
    assert size["sigma_ratio_expected"] <= 0.01


def test_mirror_at_given_length(build):
    # the L = 2 um row carries IS per square 210 nA and n 1.21
    size = matching.size_mirror("sg13_lv_nmos", 0.004, 5e-6, length_um=2.0, build=build)
    assert size["l"] == 2.0
    i_f = 5e-6 / (2.1e-7 * size["w"] / 2.0)
    gm_id = gm_over_id(i_f, 1.21)
    by_formula = math.hypot(gm_id * A_VT_MV_UM * 1e-3, A_BETA_PCT_UM * 1e-2) / math.sqrt(size["w"] * 2.0)
    assert size["sigma_ratio_expected"] == pytest.approx(by_formula, rel=1e-6)
    assert size["sigma_ratio_expected"] == pytest.approx(0.004, rel=0.01)
    assert size["sigma_ratio_expected"] <= 0.004


def test_gztc_level_is_the_rederived_root(build):
    size = matching.size_pair("sg13_lv_nmos", 2e-3, 1e-6, "gztc", build=build)
    i_fgz = solve.ifgz(-1.94, -0.00067, 1.2, rederived=True)
    assert size["i_f"] == pytest.approx(i_fgz, rel=0.01)


def limit_sigma(w, l, gm_id):
    return math.hypot(A_VT_MV_UM * 1e-3, A_BETA_PCT_UM * 1e-2 / gm_id) / math.sqrt(w * l)


@pytest.mark.parametrize("nudge", [-1e-7, 0.0, 1e-7])
def test_pair_just_past_a_grid_point(build, nudge):
    # W/L = 5 at if=10 and 10 uA, so 10/2 um is a grid point and the asked sigma sits on it or
    # just above or below it
    limit = limit_sigma(10.0, 2.0, gm_over_id(10, 1.2))
    target = limit * (1 + nudge)
    size = matching.size_pair("sg13_lv_nmos", target, 10e-6, "if=10", build=build)
    assert size["sigma_vos_expected"] <= target
    assert size["w"] * size["l"] >= 20.0 * (1 - 2e-7)
    assert size["w"] == pytest.approx(10.0, abs=0.011)
    assert size["l"] == pytest.approx(2.0, abs=0.011)


def test_mirror_just_past_a_grid_point(build):
    # the target of W = 6.00 um at L = 2 um, asked a hair tighter, must round to 6.01 um
    i_f = 5e-6 / (2.1e-7 * 6.0 / 2.0)
    limit = math.hypot(gm_over_id(i_f, 1.21) * A_VT_MV_UM * 1e-3, A_BETA_PCT_UM * 1e-2) / math.sqrt(12.0)
    target = limit * (1 - 1e-9)
    size = matching.size_mirror("sg13_lv_nmos", target, 5e-6, length_um=2.0, build=build)
    assert size["sigma_ratio_expected"] <= target
    assert size["w"] == pytest.approx(6.01)


def test_pair_too_short_names_the_length(build):
    with pytest.raises(ZtcError, match="L must be at least"):
        matching.size_pair("sg13_lv_nmos", 1e-4, 10e-6, "if=10", length_um=2.0, build=build)


# BAD INPUT
@pytest.mark.parametrize("text, words", [
    ("", "header"),
    ("device,a_vt,a_beta\nsg13_lv_nmos,5,1\n", "header"),
    ("device,a_vt_mv_um,a_beta_pct_um,samples,seed,areas_um2\n", "no rows"),
    ("device,a_vt_mv_um,a_beta_pct_um,samples,seed,areas_um2\nsg13_lv_nmos,five,1,200,1,1;4;16\n", "line 2"),
    ("device,a_vt_mv_um,a_beta_pct_um,samples,seed,areas_um2\nsg13_lv_nmos,5,-1,200,1,1;4;16\n", "line 2"),
    ("device,a_vt_mv_um,a_beta_pct_um,samples,seed,areas_um2\nsg13_lv_nmos,5,1,200,1,1\n", "line 2"),
    ("device,a_vt_mv_um,a_beta_pct_um,samples,seed,areas_um2\nsg13_lv_nmos,5,1,200\n", "line 2"),
    ("device,a_vt_mv_um,a_beta_pct_um,samples,seed,areas_um2\nsg13_lv_nmos,5,1,200,1,1;4\n"
     "sg13_lv_nmos,5,1,200,1,1;4\n", "second row"),
])
def test_garbled_view_fails(tmp_path, text, words):
    path = tmp_path / "pelgrom.csv"
    path.write_text(text)
    with pytest.raises(ZtcError, match=words):
        pelgrom.read_view(path)


def test_missing_view_fails(capsys, build):
    (build / "kit" / "pelgrom.csv").unlink()
    code, _, err = run(capsys, "--build", build, "pair", "--device", "sg13_lv_nmos", "--sigma-vos", "1e-3",
                       "--current", "1e-6", "--level", "ztc")
    assert code == 2
    assert "ztc pelgrom" in err


@pytest.mark.parametrize("argv, words", [
    (["pair", "--device", "sg13_lv_nmos", "--sigma-vos", "0", "--current", "1e-6", "--level", "ztc"], "sigma"),
    (["pair", "--device", "sg13_lv_nmos", "--sigma-vos=-1e-3", "--current", "1e-6", "--level", "ztc"], "sigma"),
    (["pair", "--device", "sg13_lv_nmos", "--sigma-vos", "1e-3", "--current", "0", "--level", "ztc"], "current"),
    (["mirror", "--device", "sg13_lv_pmos", "--sigma-ratio=-0.01", "--current", "1e-6", "--level", "ztc"], "sigma"),
    (["mirror", "--device", "sg13_lv_pmos", "--sigma-ratio", "0.01", "--current=-1e-6", "--level", "ztc"], "current"),
    (["pair", "--device", "sg13_lv_nmos", "--sigma-vos", "1e-3", "--current", "1e-6", "--level", "if=-3"], "level"),
    (["pair", "--device", "nokit_nmos", "--sigma-vos", "1e-3", "--current", "1e-6", "--level", "ztc"], "nokit_nmos"),
    (["mirror", "--device", "nokit_nmos", "--sigma-ratio", "0.01", "--current", "1e-6", "--level", "ztc"],
     "nokit_nmos"),
])
def test_bad_request_fails(capsys, build, argv, words):
    code, _, err = run(capsys, "--build", build, *argv)
    assert code == 2
    assert words in err


def test_unknown_device_in_monte_carlo_fails(tmp_path):
    with pytest.raises(ZtcError, match="nokit_nmos"):
        montecarlo.monte_carlo([PairRun("nokit_nmos", 1.0, 1.0, 10, 1)], 1, tmp_path)
