import math
import re

import numpy as np
import pytest

from conftest import NMOS_BETA_PCT_UM, NMOS_VT_MV_UM, PELGROM_HEADER, PELGROM_ROWS, figures, run
from misses import judge
from ztc import ZtcError, kit, matching, montecarlo, pelgrom, solve
from ztc.montecarlo import OffsetRun, PairRun

DEVICES = kit.DEVICES
MISMATCH_LIB = kit.pdk_root() / kit.KIT / "libs.tech" / "ngspice" / "models" / "sg13g2_moslv_mismatch.lib"

# The standard error of a sample sigma is sigma/sqrt(2(N-1)): 3.5 % at the 400 pairs of the
# square below, and about 1.5 % for the fit's prediction from ten sizes of 400 pairs. The two
# together give under 4 %, which puts the 20 % bound five standard errors away. No fitted size
# uses seed 101, since one seed draws the same normal values at every size and would make the
# check agree by construction.
SQUARE_SIDE_UM = 3.0
SQUARE_SAMPLES = 400
SQUARE_SEED = 101
BOUND = 0.20

# Narrow pairs sized by the tool and simulated as pairs at their own current: the NMOS pair that
# the area-only model gave for 2 mV (0.91/8.74 um at 1 uA at its ZTC level) and a PMOS pair at
# i_f 20. The 2000 samples give the Monte Carlo sigma a standard error of 1.6 %, so the 5 % bound
# stands more than two standard errors of Monte Carlo and fit together away. No fit uses seed 201.
NARROW = {
    "sg13_lv_nmos": dict(sigma_vos_v=2.5e-3, current_a=1e-6, level="ztc", length_um=8.74),
    "sg13_lv_pmos": dict(sigma_vos_v=2e-3, current_a=0.2e-6, level="if=20", length_um=None),
}
NARROW_SAMPLES = 2000
NARROW_SEED = 201
NARROW_BOUND = 0.05

# Listed misses of the narrow pairs. The tool takes gm/ID from the 10/10 um parameters, and for
# the PMOS pair of 0.75/3.71 um at 0.2 uA it gave 11.47 1/V against 12.09 1/V simulated, which
# carries into the mirror form almost whole (2.286 % predicted, 2.414 % Monte Carlo). With the
# simulated gm/ID the same coefficients give 2.396 %.
NARROW_MISSES = {("sg13_lv_pmos", "mirror")}

PHI_T = 1.380649e-23 * 300.15 / 1.602176634e-19


def gm_over_id(i_f, n):
    return 2 / (n * PHI_T * (math.sqrt(1 + i_f) + 1))


def hand_sigma(terms, w, l):
    area_term, width_term, length_term = terms
    return math.sqrt(area_term ** 2 / (w * l) + width_term ** 2 / w ** 2 + length_term ** 2 / l ** 2)


def hand_offset(w, l, gm_id):
    return math.hypot(1e-3 * hand_sigma(NMOS_VT_MV_UM, w, l), 1e-2 * hand_sigma(NMOS_BETA_PCT_UM, w, l) / gm_id)


def hand_ratio(w, l, gm_id):
    return math.hypot(gm_id * 1e-3 * hand_sigma(NMOS_VT_MV_UM, w, l), 1e-2 * hand_sigma(NMOS_BETA_PCT_UM, w, l))


# PAIRS SIZED WITH THE MARGIN (design review T8)
# Sized by the tool with its margin and simulated from seeds 401 to 403, which neither the fit (1 to
# 10), the checks above (101, 201, 301) nor doc/margin.py (5001 to 5009 and 5101 to 5109) takes, so
# no sizing or margin was set from them. The Monte Carlo sigma may lie above the asked one by at most
# two of its standard errors, 2/sqrt(2(N-1)) or 3.2 % at 2000 samples.
MARGIN_CHECKS = {
    "nmos-ztc-pair": ("pair", "sg13_lv_nmos", 2e-3, 5e-6, "ztc", 401),
    "nmos-gztc-pair": ("pair", "sg13_lv_nmos", 2e-3, 5e-6, "gztc", 402),
    "pmos-narrow-mirror": ("mirror", "sg13_lv_pmos", 0.024, 0.2e-6, "if=20", 403),
}
MARGIN_SAMPLES = 2000

# Listed misses of the checks above, with the figure of their run. The tool takes gm/ID from the
# 10/10 um parameters, 11.45 1/V for the narrow PMOS mirror against about 12.08 1/V of the drawn
# device, and the mirror form carries that almost whole. The margin of 3.9 % covers the +3.86 % that
# doc/margin.py found for a like pair (0.75/3.72 um, 8000 samples), but seed 403 lies above it.
MARGIN_MISSES = {"pmos-narrow-mirror": "+4.2 % over the asked 2.4 %"}


# MONTE CARLO RUNS
@pytest.fixture(scope="module")
def runs(kit_build):
    """Every Monte Carlo run of this file's pairs, in one pool."""
    square = [PairRun(device, SQUARE_SIDE_UM, SQUARE_SIDE_UM, SQUARE_SAMPLES, SQUARE_SEED) for device in DEVICES]
    sized = {device: matching.size_pair(device, build=kit_build, **request) for device, request in NARROW.items()}
    narrow = {device: OffsetRun(device, size["w"], size["l"], NARROW[device]["current_a"], NARROW_SAMPLES,
                                NARROW_SEED) for device, size in sized.items()}
    margin_sized, margin_specs = {}, {}
    for name, (command, device, target, current_a, level, seed) in MARGIN_CHECKS.items():
        sizer = matching.size_pair if command == "pair" else matching.size_mirror
        margin_sized[name] = sizer(device, target, current_a, level, None, kit_build)
        margin_specs[name] = OffsetRun(device, margin_sized[name]["w"], margin_sized[name]["l"], current_a,
                                       MARGIN_SAMPLES, seed)
    results = montecarlo.monte_carlo([*square, *narrow.values(), *margin_specs.values()], 2, kit_build)
    return results, sized, narrow, {name: (margin_sized[name], results[spec]) for name, spec in margin_specs.items()}


# FIT AND CHECKS OUTSIDE IT
@pytest.fixture(scope="module")
def extracted(kit_build, runs):
    coefficients = pelgrom.read_view(pelgrom.view_path(kit_build))
    results, sized, narrow, _ = runs
    return coefficients, results, sized, narrow


@pytest.fixture(scope="module")
def margin_checks(runs):
    return runs[3]


def test_view_holds_both_devices(extracted):
    coefficients = extracted[0]
    assert sorted(coefficients) == list(DEVICES)
    for fit in coefficients.values():
        assert (fit.samples, fit.seed, fit.sizes_um) == (pelgrom.SAMPLES, pelgrom.SEED, pelgrom.SIZES_UM)
        assert fit.vt_residual <= pelgrom.residual_bound(fit.samples)
        assert fit.beta_residual <= pelgrom.residual_bound(fit.samples)


def kit_parameter(device, name):
    prefix = device.replace("sg13_", "sg13g2_")
    match = re.search(rf"^\.param\s+{prefix}_{name}_mm\s*=\s*(\S+)", MISMATCH_LIB.read_text(), re.M)
    if not match:
        raise AssertionError(f"no {prefix}_{name}_mm in {MISMATCH_LIB}")
    return float(match[1])


@pytest.mark.parametrize("device", DEVICES)
def test_terms_against_kit_draws(extracted, device):
    # From the kit's draws for a pair difference: delvto and factuo scale as 1/sqrt(WL), W
    # and L are drawn with fixed sigmas, which move beta by dW/W and dL/L and VT hardly at all.
    fit = extracted[0][device]
    assert fit.a_vt_mv_um == pytest.approx(math.sqrt(2) * 1e3 * kit_parameter(device, "delvto"), rel=BOUND)
    assert fit.a_beta_pct_um == pytest.approx(math.sqrt(2) * 1e2 * kit_parameter(device, "factuo"), rel=BOUND)
    assert fit.b_beta_pct_um == pytest.approx(math.sqrt(2) * 1e8 * kit_parameter(device, "dw"), rel=BOUND)
    assert fit.c_beta_pct_um == pytest.approx(math.sqrt(2) * 1e8 * kit_parameter(device, "dl"), rel=BOUND)
    assert fit.b_vt_mv_um < BOUND * fit.a_vt_mv_um
    assert fit.c_vt_mv_um < BOUND * fit.a_vt_mv_um


@pytest.mark.parametrize("device", DEVICES)
def test_square_outside_fit(extracted, device):
    coefficients, results, _, _ = extracted
    fit = coefficients[device]
    mismatch = results[PairRun(device, SQUARE_SIDE_UM, SQUARE_SIDE_UM, SQUARE_SAMPLES, SQUARE_SEED)]
    side = SQUARE_SIDE_UM
    assert mismatch.sigma_dvt_v() == pytest.approx(fit.sigma_dvt_v(side, side), rel=BOUND)
    assert mismatch.sigma_dbeta() == pytest.approx(fit.sigma_dbeta(side, side), rel=BOUND)

    # the raw current ratios against the mirror form, without the dVT and dbeta split
    for column, gm_id in enumerate(mismatch.gm_over_id):
        measured = float(np.std(mismatch.ratio[:, column], ddof=1))
        assert measured == pytest.approx(matching.ratio_sigma(fit, gm_id, side, side), rel=BOUND)


@pytest.mark.parametrize("device", DEVICES)
def test_narrow_pair_offset(extracted, device):
    coefficients, results, sized, narrow = extracted
    size, offsets = sized[device], results[narrow[device]]
    assert size["w"] < 1.0
    assert (size["w"], size["l"]) not in coefficients[device].sizes_um
    error = size["sigma_vos_model"] / offsets.sigma_vos_v() - 1
    judge(error, NARROW_BOUND, (device, "offset") in NARROW_MISSES,
          f"W/L {size['w']:g}/{size['l']:g} um: sigma(VOS) predicted {size['sigma_vos_model'] * 1e3:.3f} mV, "
          f"Monte Carlo {offsets.sigma_vos_v() * 1e3:.3f} mV ({100 * error:+.1f} %)")


@pytest.mark.parametrize("device", DEVICES)
def test_narrow_pair_as_mirror(extracted, device):
    coefficients, results, sized, narrow = extracted
    size, offsets = sized[device], results[narrow[device]]
    predicted = matching.ratio_sigma(coefficients[device], size["gm_over_id"], size["w"], size["l"])
    error = predicted / offsets.sigma_ratio() - 1
    judge(error, NARROW_BOUND, (device, "mirror") in NARROW_MISSES,
          f"W/L {size['w']:g}/{size['l']:g} um: sigma(dI/I) predicted {predicted * 100:.3f} % at gm/ID "
          f"{size['gm_over_id']:.2f} 1/V, Monte Carlo {offsets.sigma_ratio() * 100:.3f} % at a nominal gm/ID "
          f"{offsets.gm_over_id:.2f} 1/V ({100 * error:+.1f} %)")


@pytest.mark.parametrize("device", DEVICES)
def test_narrow_pair_at_simulated_gm_over_id(extracted, device):
    # the coefficients alone, with the nominal device's own gm/ID in place of the tool's
    coefficients, results, sized, narrow = extracted
    size, offsets = sized[device], results[narrow[device]]
    fit, gm_id = coefficients[device], offsets.gm_over_id
    assert offsets.sigma_vos_v() == pytest.approx(matching.offset_sigma_v(fit, gm_id, size["w"], size["l"]),
                                                  rel=NARROW_BOUND)
    assert offsets.sigma_ratio() == pytest.approx(matching.ratio_sigma(fit, gm_id, size["w"], size["l"]),
                                                  rel=NARROW_BOUND)


@pytest.mark.parametrize("name", MARGIN_CHECKS)
def test_sized_pair_meets_its_target(margin_checks, name):
    command, device, target, _, _, seed = MARGIN_CHECKS[name]
    size, offsets = margin_checks[name]
    assert size["margin"] == matching.MARGIN[command] > 0
    key = "sigma_vos" if command == "pair" else "sigma_ratio"
    assert size[f"{key}_expected"] <= target
    simulated = offsets.sigma_vos_v() if command == "pair" else offsets.sigma_ratio()
    excess = simulated / target - 1

    # one-sided: a pair under its target is no miss
    judge(max(excess, 0.0), 2 / math.sqrt(2 * (MARGIN_SAMPLES - 1)), name in MARGIN_MISSES,
          f"{device} W/L {size['w']:g}/{size['l']:g} um: Monte Carlo {simulated:.4g} from seed {seed} against the "
          f"asked {target:g} ({100 * excess:+.1f} %), model {size[key + '_model']:.4g}, margin "
          f"{100 * size['margin']:.1f} %")


def test_width_and_length_draws_lift_a_beta(tmp_path):
    # With the kit's W and L draws held at zero, a square pair's current factor spreads by the
    # factuo draws alone; with them, dW/W and dL/L add as the sides do. The seed is the same, so
    # both runs draw the same factuo values.
    side, pairs = 2.0, PairRun("sg13_lv_nmos", 2.0, 2.0, 400, 301)
    a_beta = {}
    for name, extra in (("kit", ""), ("fixed", ".param sg13g2_lv_nmos_dw_mm = 0\n.param sg13g2_lv_nmos_dl_mm = 0\n")):
        folder = tmp_path / name
        montecarlo.prepare(folder)
        montecarlo.simulate(folder, "pairs", montecarlo.deck(pairs).replace(".temp 27\n", ".temp 27\n" + extra), pairs)
        mismatch = montecarlo.split_mismatch(pairs, montecarlo.read_table(folder / "nominal.txt", pairs, 1),
                                             montecarlo.read_table(folder / "samples.txt", pairs, pairs.samples))
        a_beta[name] = 1e2 * mismatch.sigma_dbeta() * side
    factuo, dw, dl = (kit_parameter("sg13_lv_nmos", name) for name in ("factuo", "dw", "dl"))
    assert a_beta["fixed"] == pytest.approx(math.sqrt(2) * 1e2 * factuo, rel=0.10)
    assert a_beta["kit"] == pytest.approx(math.sqrt(2) * math.sqrt((1e2 * factuo) ** 2 + (1e8 * dw) ** 2
                                                                     + (1e8 * dl) ** 2), rel=0.10)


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


# FIT
def test_fit_recovers_terms():
    sizes = pelgrom.SIZES_UM
    sigmas = [hand_sigma((5.0, 0.4, 0.2), w, l) for w, l in sizes]
    terms, residual = pelgrom.fit_terms(sizes, sigmas)
    assert terms == pytest.approx((5.0, 0.4, 0.2), rel=1e-6)
    assert residual == pytest.approx(0, abs=1e-9)


def test_fit_holds_terms_non_negative():
    # sigmas that fall faster than 1/sqrt(WL) with W would ask for a negative width term
    sizes = pelgrom.SIZES_UM
    sigmas = [hand_sigma((5.0, 0.0, 0.0), w, l) * (1 - 0.02 / w) for w, l in sizes]
    terms, residual = pelgrom.fit_terms(sizes, sigmas)
    assert min(terms) >= 0
    assert residual > 0


@pytest.mark.parametrize("sizes, words", [
    (((1.0, 1.0), (2.0, 2.0), (4.0, 4.0), (8.0, 8.0)), "cannot separate"),
    (((1.0, 0.5), (2.0, 1.0), (4.0, 2.0), (8.0, 4.0)), "cannot separate"),
    (((0.5, 0.5), (0.5, 8.0), (8.0, 0.5)), "at least four"),
    (((0.5, 0.5), (0.5, 8.0), (8.0, 0.5), (0.5, 8.0)), "at least four"),
    (((0.5, 0.5), (0.5, 8.0), (8.0, 0.5), (2.0, -2.0)), "positive"),
])
def test_fit_needs_sizes_that_separate_terms(sizes, words):
    with pytest.raises(ZtcError, match=words):
        pelgrom.fit_terms(sizes, [1.0] * len(sizes))


@pytest.mark.parametrize("sigmas", [[1.0, 1.0, 1.0], [1.0, 1.0, 1.0, float("nan")], [1.0, 1.0, 1.0, -1.0],
                                    [1.0, 1.0, 1.0, 0.0]])
def test_fit_fails_on_bad_sigmas(sigmas):
    with pytest.raises(ZtcError, match="sigma"):
        pelgrom.fit_terms(((0.5, 0.5), (0.5, 8.0), (8.0, 0.5), (2.0, 2.0)), sigmas)


@pytest.mark.parametrize("factor, holds", [(1 - 1e-9, True), (1.0, True), (1 + 1e-9, False)])
def test_residual_just_past_bound(factor, holds):
    bound = pelgrom.residual_bound(400)
    assert bound == pytest.approx(3 / math.sqrt(798))
    if holds:
        pelgrom.check_residual(bound * factor, 400, "sg13_lv_nmos sigma(dVT)")
    else:
        with pytest.raises(ZtcError, match="sg13_lv_nmos sigma"):
            pelgrom.check_residual(bound * factor, 400, "sg13_lv_nmos sigma(dVT)")


def test_nan_residual_fails():
    with pytest.raises(ZtcError):
        pelgrom.check_residual(float("nan"), 400, "sg13_lv_pmos sigma(dbeta/beta)")


# OFFSET WINDOW
GRID = 0.4 + 0.005 * np.arange(montecarlo.WINDOW_POINTS)


def exponential_sample(shift_1, shift_2, slope=20.0, current_a=1e-6):
    """Two currents of exactly ln-linear curves that reach current_a at 0.45 V + shift."""
    columns = [current_a * np.exp(slope * (GRID - 0.45 - shift)) for shift in (shift_1, shift_2)]
    return np.column_stack([GRID, *columns])


def test_offset_by_hand():
    # ln-linear currents interpolate exactly, so VOS is the difference of the shifts and the
    # mirror's ln(I2/I1) is the slope times it
    samples = np.array([exponential_sample(0.003, -0.001), exponential_sample(-0.002, 0.0)])
    vos, ratio = montecarlo.offsets_from_window(GRID, samples, 1e-6, "test")
    assert vos == pytest.approx([0.004, -0.002], abs=1e-12)
    assert ratio == pytest.approx([20 * 0.004, -20 * 0.002], abs=1e-9)


@pytest.mark.parametrize("edge, holds", [(1 + 1e-6, True), (1 - 1e-6, False)])
def test_offset_window_edge(edge, holds):
    # the first device reaches the current just above or just below the window's top
    top = GRID[-1]
    samples = np.array([exponential_sample(0.0, 0.0), exponential_sample(top - 0.45 - math.log(edge) / 20, 0.0)])
    if holds:
        montecarlo.offsets_from_window(GRID, samples, 1e-6, "test")
    else:
        with pytest.raises(ZtcError, match="sample 2 device 1: the current does not reach"):
            montecarlo.offsets_from_window(GRID, samples, 1e-6, "test")


def test_offset_window_bottom_edge_fails():
    samples = np.array([exponential_sample(0.0, GRID[0] - 0.45)])
    with pytest.raises(ZtcError, match="sample 1 device 2"):
        montecarlo.offsets_from_window(GRID, samples, 1e-6, "test")


def test_current_that_does_not_rise_fails():
    sample = exponential_sample(0.0, 0.0)
    sample[5, 1] = sample[4, 1]
    with pytest.raises(ZtcError, match="does not rise"):
        montecarlo.offsets_from_window(GRID, np.array([sample]), 1e-6, "test")


def write_rows(path, rows):
    path.write_text("".join(" ".join(f"{value:.8e}" for value in (row[0], *row)) + "\n" for row in rows))


@pytest.mark.parametrize("change, words", [
    (lambda rows: rows[:-1], "holds 41 rows"),
    (lambda rows: rows + rows[:1], "holds 43 rows"),
    (lambda rows: [*rows[:3], [rows[3][0] + 1e-4, *rows[3][1:]], *rows[4:]], "line 4: garbled"),
    (lambda rows: [*rows[:3], [rows[3][0], -1e-9, rows[3][2]], *rows[4:]], "line 4: garbled"),
    (lambda rows: [*rows[:3], [rows[3][0], float("nan"), rows[3][2]], *rows[4:]], "line 4: garbled"),
])
def test_garbled_offset_sweep_fails(tmp_path, change, words):
    rows = [list(row) for row in np.concatenate([exponential_sample(0.0, 0.001)] * 2)]
    pairs = OffsetRun("sg13_lv_nmos", 1.0, 1.0, 1e-6, 2, 1)
    path = tmp_path / "samples.txt"
    write_rows(path, change(rows))
    with pytest.raises(ZtcError, match=words):
        montecarlo.read_sweeps(path, pairs, GRID, 2)


def test_cut_offset_line_fails(tmp_path):
    path = tmp_path / "samples.txt"
    write_rows(path, exponential_sample(0.0, 0.001))
    path.write_text(path.read_text()[:-20] + "\n")
    with pytest.raises(ZtcError, match="garbled"):
        montecarlo.read_sweeps(path, OffsetRun("sg13_lv_nmos", 1.0, 1.0, 1e-6, 1, 1), GRID, 1)


def test_missing_offset_sweep_fails(tmp_path):
    with pytest.raises(ZtcError, match="missing"):
        montecarlo.read_sweeps(tmp_path / "samples.txt", OffsetRun("sg13_lv_nmos", 1.0, 1.0, 1e-6, 1, 1), GRID, 1)


@pytest.mark.parametrize("changes, words", [
    ({"current_a": 0.0}, "current"),
    ({"current_a": float("nan")}, "current"),
    ({"window_v": -0.01}, "window"),
    ({"samples": 2}, "samples"),
    ({"device": "nokit_nmos"}, "nokit_nmos"),
])
def test_bad_offset_run_fails(tmp_path, changes, words):
    pairs = OffsetRun("sg13_lv_nmos", 1.0, 1.0, 1e-6, 10, 1)._replace(**changes)
    with pytest.raises(ZtcError, match=words):
        montecarlo.monte_carlo([pairs], 1, tmp_path)


# SIZES AGAINST THE FORMULAS
def unit_sigma(form, aspect, gm_id):
    """sigma of a device of W/L = aspect and WL = 1 um2; at a fixed W/L it falls as 1/sqrt(WL)."""
    return form(math.sqrt(aspect), 1 / math.sqrt(aspect), gm_id)


def test_pair_by_formula(capsys, sizing_build):
    code, out, err = run(capsys, "--build", sizing_build, "pair", "--device", "sg13_lv_nmos", "--sigma-vos",
                         "1e-3", "--current", "10e-6", "--level", "if=10")
    assert code == 0, err
    printed = figures(out)
    margin = matching.MARGIN["pair"]
    assert printed["margin"] == pytest.approx(margin)
    assert printed["sigma_vos_expected"] == pytest.approx(printed["sigma_vos_model"] * (1 + margin), rel=1e-5)

    aspect = 10e-6 / (2.0e-7 * 10)
    area = (unit_sigma(hand_offset, aspect, gm_over_id(10, 1.2)) * (1 + margin) / 1e-3) ** 2
    assert printed["area_um2"] == pytest.approx(area, rel=0.01)
    assert printed["w"] == pytest.approx(math.sqrt(area * aspect), rel=0.01)
    assert printed["l"] == pytest.approx(math.sqrt(area / aspect), rel=0.01)
    assert printed["sigma_vos_expected"] == pytest.approx(1e-3, rel=0.01)
    assert printed["sigma_vos_expected"] <= 1e-3


def test_mirror_by_formula(capsys, sizing_build):
    code, out, err = run(capsys, "--build", sizing_build, "mirror", "--device", "sg13_lv_nmos", "--sigma-ratio",
                         "0.005", "--current", "10e-6", "--level", "if=10")
    assert code == 0, err
    printed = figures(out)
    margin = matching.MARGIN["mirror"]
    assert printed["margin"] == pytest.approx(margin)
    assert printed["sigma_ratio_expected"] == pytest.approx(printed["sigma_ratio_model"] * (1 + margin), rel=1e-5)

    aspect = 10e-6 / (2.0e-7 * 10)
    area = (unit_sigma(hand_ratio, aspect, gm_over_id(10, 1.2)) * (1 + margin) / 0.005) ** 2
    assert printed["area_um2"] == pytest.approx(area, rel=0.01)
    assert printed["w"] == pytest.approx(math.sqrt(area * aspect), rel=0.01)
    assert printed["l"] == pytest.approx(math.sqrt(area / aspect), rel=0.01)
    assert printed["sigma_ratio_expected"] == pytest.approx(0.005, rel=0.01)
    assert printed["sigma_ratio_expected"] <= 0.005


def test_narrow_device_needs_more_area(sizing_build):
    # the width term lifts the offset of a narrow pair above the area term alone, so at a fixed
    # length and level a narrow pair must be longer than the area term asks
    pair = matching.size_pair("sg13_lv_nmos", 2e-3, 0.5e-6, "if=40", build=sizing_build)
    assert pair["w"] < 1.0
    area_only = math.hypot(NMOS_VT_MV_UM[0] * 1e-3, NMOS_BETA_PCT_UM[0] * 1e-2 / pair["gm_over_id"])
    assert pair["area_um2"] > (area_only / 2e-3) ** 2 * 1.01


def test_mirror_without_level_or_length(sizing_build):
    # the longest characterised length of the view, 10 um here
    size = matching.size_mirror("sg13_lv_pmos", 0.01, 1e-6, build=sizing_build)
    assert size["l"] == 10.0
    assert size["sigma_ratio_expected"] <= 0.01


def test_mirror_at_given_length(sizing_build):
    # the L = 2 um row carries IS per square 210 nA and n 1.21
    size = matching.size_mirror("sg13_lv_nmos", 0.004, 5e-6, length_um=2.0, build=sizing_build)
    assert size["l"] == 2.0
    i_f = 5e-6 / (2.1e-7 * size["w"] / 2.0)
    by_formula = hand_ratio(size["w"], 2.0, gm_over_id(i_f, 1.21))
    assert size["sigma_ratio_model"] == pytest.approx(by_formula, rel=1e-6)
    assert size["sigma_ratio_expected"] == pytest.approx(by_formula * (1 + matching.MARGIN["mirror"]), rel=1e-6)
    assert size["sigma_ratio_expected"] == pytest.approx(0.004, rel=0.01)
    assert size["sigma_ratio_expected"] <= 0.004


def test_gztc_level_is_the_rederived_root(sizing_build):
    size = matching.size_pair("sg13_lv_nmos", 2e-3, 1e-6, "gztc", build=sizing_build)
    i_fgz = solve.ifgz(-1.94, -0.00067, 1.2, rederived=True)
    assert size["i_f"] == pytest.approx(i_fgz, rel=0.01)


@pytest.mark.parametrize("nudge", [-1e-7, 0.0, 1e-7])
def test_pair_just_past_a_grid_point(sizing_build, nudge):
    # W/L = 5 at if=10 and 10 uA, so 10/2 um is a grid point and the asked sigma sits on it or
    # just above or below it
    limit = hand_offset(10.0, 2.0, gm_over_id(10, 1.2)) * (1 + matching.MARGIN["pair"])
    target = limit * (1 + nudge)
    size = matching.size_pair("sg13_lv_nmos", target, 10e-6, "if=10", build=sizing_build)
    assert size["sigma_vos_expected"] <= target
    assert size["w"] * size["l"] >= 20.0 * (1 - 2e-7)
    assert size["w"] == pytest.approx(10.0, abs=0.011)
    assert size["l"] == pytest.approx(2.0, abs=0.011)


def test_mirror_just_past_a_grid_point(sizing_build):
    # the target of W = 6.00 um at L = 2 um, asked a hair tighter, must round to 6.01 um
    i_f = 5e-6 / (2.1e-7 * 6.0 / 2.0)
    limit = hand_ratio(6.0, 2.0, gm_over_id(i_f, 1.21)) * (1 + matching.MARGIN["mirror"])
    target = limit * (1 - 1e-9)
    size = matching.size_mirror("sg13_lv_nmos", target, 5e-6, length_um=2.0, build=sizing_build)
    assert size["sigma_ratio_expected"] <= target
    assert size["w"] == pytest.approx(6.01)


# MARGIN OF THE MODEL (design review T8)
@pytest.mark.parametrize("margin", [0.0, 0.03, 0.1])
def test_margin_grows_the_pair(sizing_build, margin):
    # at a fixed level every term scales as 1/(WL), so the area grows by (1 + margin)^2
    bare = matching.size_pair("sg13_lv_nmos", 1e-3, 10e-6, "if=10", build=sizing_build, margin=0.0)
    size = matching.size_pair("sg13_lv_nmos", 1e-3, 10e-6, "if=10", build=sizing_build, margin=margin)
    assert size["area_um2"] == pytest.approx(bare["area_um2"] * (1 + margin) ** 2, rel=0.01)
    assert size["margin"] == margin
    assert size["sigma_vos_expected"] == pytest.approx(size["sigma_vos_model"] * (1 + margin))
    assert size["sigma_vos_expected"] <= 1e-3


def test_margin_at_a_given_length_and_level(sizing_build):
    # W is fixed by the level, so the margin can only refuse a size that the model alone takes
    bare = matching.size_pair("sg13_lv_nmos", 1e-2, 10e-6, "if=10", length_um=2.0, build=sizing_build, margin=0.0)
    target = bare["sigma_vos_model"] * 1.02
    with pytest.raises(ZtcError, match="L must be at least"):
        matching.size_pair("sg13_lv_nmos", target, 10e-6, "if=10", length_um=2.0, build=sizing_build,
                           margin=0.02 + 1e-6)
    size = matching.size_pair("sg13_lv_nmos", target, 10e-6, "if=10", length_um=2.0, build=sizing_build,
                              margin=0.02 - 1e-6)
    assert (size["w"], size["l"]) == (bare["w"], bare["l"])
    assert size["sigma_vos_expected"] <= target


@pytest.mark.parametrize("margin", [-0.01, 1.0, float("nan"), True, "0.03"])
def test_bad_margin_fails(sizing_build, margin):
    with pytest.raises(ZtcError, match="margin"):
        matching.size_mirror("sg13_lv_nmos", 0.005, 10e-6, "if=10", build=sizing_build, margin=margin)


def test_pair_too_short_names_the_length(sizing_build):
    with pytest.raises(ZtcError, match="L must be at least"):
        matching.size_pair("sg13_lv_nmos", 1e-4, 10e-6, "if=10", length_um=2.0, build=sizing_build)


def test_needed_length_meets_the_target(sizing_build):
    # at a fixed W/L every term scales alike, so the length that the message names must hold
    with pytest.raises(ZtcError, match="L must be at least") as failure:
        matching.size_pair("sg13_lv_nmos", 1e-3, 10e-6, "if=10", length_um=2.0, build=sizing_build)
    needed = float(re.search(r"at least ([0-9.]+) um", str(failure.value))[1])
    size = matching.size_pair("sg13_lv_nmos", 1e-3, 10e-6, "if=10", length_um=needed, build=sizing_build)
    assert size["sigma_vos_expected"] <= 1e-3


# BAD INPUT
GOOD_ROW = PELGROM_ROWS[0]


def view(*rows, header=PELGROM_HEADER):
    return "\n".join((header, *rows)) + "\n"


@pytest.mark.parametrize("text, words", [
    ("", "header"),
    (view(GOOD_ROW, header="device,a_vt_mv_um,a_beta_pct_um,samples,seed,areas_um2"), "header"),
    (view(), "no rows"),
    (view(GOOD_ROW.replace(",5.0,", ",five,", 1)), "line 2"),
    (view(GOOD_ROW.replace(",5.0,", ",0.0,", 1)), "line 2"),
    (view(GOOD_ROW.replace(",1.0,0.6,", ",1.0,-0.6,", 1)), "line 2"),
    (view(GOOD_ROW.replace(",1.0,0.6,", ",1.0,inf,", 1)), "line 2"),
    (view(GOOD_ROW.replace(",0.03,", ",nan,", 1)), "line 2"),
    (view(GOOD_ROW.rsplit(",", 1)[0]), "line 2"),
    (view(GOOD_ROW + ",1"), "line 2"),
    (view(GOOD_ROW.rsplit(",", 1)[0] + ",0.5/0.5;0.5/8;2"), "line 2"),
    (view(GOOD_ROW.rsplit(",", 1)[0] + ",1/1;2/2;4/4;8/8"), "line 2"),
    (view(GOOD_ROW.rsplit(",", 1)[0] + ",0.5/0.5;0.5/8;8/0.5"), "line 2"),
    (view(GOOD_ROW.replace(",400,1,", ",2,1,", 1)), "line 2"),
    (view(GOOD_ROW.replace(",400,1,", ",400,0,", 1)), "line 2"),
    (view(GOOD_ROW, GOOD_ROW), "second row"),
])
def test_garbled_view_fails(tmp_path, text, words):
    path = tmp_path / "pelgrom.csv"
    path.write_text(text)
    with pytest.raises(ZtcError, match=words):
        pelgrom.read_view(path)


def test_view_round_trip(tmp_path):
    path = tmp_path / "pelgrom.csv"
    path.write_text(view(*PELGROM_ROWS))
    first = pelgrom.read_view(path)
    pelgrom.write_view(path, first.values())
    assert pelgrom.read_view(path) == first
    assert first["sg13_lv_nmos"].sizes_um == ((0.5, 0.5), (0.5, 8.0), (2.0, 2.0), (8.0, 0.5))


def test_missing_view_fails(capsys, sizing_build):
    (sizing_build / "kit" / "pelgrom.csv").unlink()
    code, _, err = run(capsys, "--build", sizing_build, "pair", "--device", "sg13_lv_nmos", "--sigma-vos", "1e-3",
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
def test_bad_request_fails(capsys, sizing_build, argv, words):
    code, _, err = run(capsys, "--build", sizing_build, *argv)
    assert code == 2
    assert words in err


def test_unknown_device_in_monte_carlo_fails(tmp_path):
    with pytest.raises(ZtcError, match="nokit_nmos"):
        montecarlo.monte_carlo([PairRun("nokit_nmos", 1.0, 1.0, 10, 1)], 1, tmp_path)
