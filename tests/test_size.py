import math

import pytest

from ztc import ZtcError, characterise, cli, crossing, extract, kit, points, size, solve, units

from misses import judge

CURRENT_A = 5e-6
LENGTH_UM = 4.0
FINGER_UM = 1.0
TOLERANCE_V = 0.010  # fixed before the first run
TOLERANCE_I = 0.05

# Listed misses of the drawn device against its prediction, from the tool's list of the ZTC level
# in its re-derived form. The PMOS curves do not meet in one point (design review R8); at 4
# fingers of 1/4 um at tt the run gave VGZ 0.681 V predicted against 0.661 V simulated, and IDZ
# 5.59 uA against 4.95 uA. A listed case that starts to pass fails.
MISSES = {(device, quantity) for device, level, form in points.LISTED_MISSES
          if (level, form) == ("ztc", "rederived") for quantity in ("vgz", "idz")}


@pytest.fixture(scope="module")
def sized(tmp_path_factory):
    root = tmp_path_factory.mktemp("size")
    results = {}

    def get(device):
        if device not in results:
            results[device] = size.size_device(device, CURRENT_A, LENGTH_UM, FINGER_UM, "ztc", "tt", root=root)
        return results[device]
    return get


def made_up_finger():
    return extract.Parameters(
        device="sg13_lv_nmos", w_um=1.0, l_um=4.0, fingers=1, corner="tt", n=1.3, vt0_v=0.40,
        is_a=2.5e-8, is_square_a=1e-7, alpha_vt0_v_per_k=-0.6e-3, alpha_mu=-1.8,
        vt0_residual_v=0.0, mu_residual=0.0)


# HAND CALCULATION
def test_w_over_l_from_is_per_square(sized, tmp_path):
    run = characterise.Run("sg13_lv_nmos", FINGER_UM, LENGTH_UM, 1, "tt")
    sweeps = characterise.run_sweeps([run], 1, tmp_path)[run]
    params = extract.extract(sweeps, run.device, run.w_um, run.l_um, 1, run.corner, sorted(sweeps))
    is_square = params.is_a * LENGTH_UM / FINGER_UM
    i_fz = solve.ifz(params.alpha_mu, params.alpha_vt0_v_per_k, params.n, rederived=True)
    w_over_l = CURRENT_A / (is_square * i_fz)

    figures = sized("sg13_lv_nmos")
    assert figures["i_f"] == pytest.approx(i_fz, rel=0.01)
    assert figures["w_exact"] / figures["l"] == pytest.approx(w_over_l, rel=0.01)
    assert figures["fingers"] == round(w_over_l * LENGTH_UM / FINGER_UM)


# DRAWN DEVICE AGAINST PREDICTION (R7)
def check(device, quantity, error, text):
    judge(error, TOLERANCE_V if quantity == "vgz" else TOLERANCE_I, (device, quantity) in MISSES, text)


@pytest.mark.parametrize("device", kit.DEVICES)
def test_vgz_of_drawn_device(sized, device):
    figures = sized(device)
    assert figures["fingers"] > 1
    error = figures["vgz_predicted"] - figures["vgz_simulated"]
    check(device, "vgz", error,
          f"{figures['fingers']} fingers of {FINGER_UM:g}/{LENGTH_UM:g} um: VGZ predicted "
          f"{figures['vgz_predicted']:.4f} V, simulated {figures['vgz_simulated']:.4f} V ({error * 1e3:+.1f} mV)")


@pytest.mark.parametrize("device", kit.DEVICES)
def test_idz_of_drawn_device(sized, device):
    figures = sized(device)
    error = figures["idz_predicted"] / figures["idz_simulated"] - 1
    check(device, "idz", error,
          f"{figures['fingers']} fingers of {FINGER_UM:g}/{LENGTH_UM:g} um: IDZ predicted "
          f"{figures['idz_predicted'] * 1e6:.3f} uA, simulated {figures['idz_simulated'] * 1e6:.3f} uA "
          f"({error * 100:+.1f} %)")


def test_level_given_through_command(capsys, tmp_path):
    code = cli.main(["--build", str(tmp_path), "size", "--device", "sg13_lv_nmos", "--current", "5u",
                     "--length", "4", "--finger-width", "1", "--level", "if=3", "--corner", "tt"])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    printed = {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}
    assert list(printed) == ["w_total", "w_finger", "l", "fingers", "vgs_simulated", "vgs_predicted",
                             "vgs_difference", "w_exact", "i_f", "i_f_drawn"]
    assert printed["i_f"] == 3
    assert printed["w_total"] == printed["fingers"] * printed["w_finger"] == printed["fingers"] * FINGER_UM
    # six digits are printed
    assert printed["vgs_difference"] == pytest.approx(printed["vgs_predicted"] - printed["vgs_simulated"], abs=2e-6)
    assert abs(printed["vgs_difference"]) <= TOLERANCE_V
    assert captured.err == ""


# SHORT DEVICE (T7)
# The command of design review T7: 50 uA at 0.5 um in 2 um fingers by the printed Eq. 2.74. The
# printed level puts VGZ about 21 mV under the crossing of the 4/0.5 um finger at tt.
SHORT = ["size", "--device", "sg13_lv_nmos", "--current", "50u", "--length", "0.5", "--finger-width", "2",
         "--level", "ztc", "--form", "printed", "--corner", "tt", "--jobs", "2"]


def test_short_device_prints_its_crossing_and_warns(capsys, tmp_path):
    code = cli.main(["--build", str(tmp_path), *SHORT])
    captured = capsys.readouterr()
    assert code == 0, captured.err
    printed = {name: float(value) for name, value in (line.split(" = ") for line in captured.out.splitlines())}
    assert list(printed)[4:10] == ["vgz_simulated", "idz_simulated", "vgz_predicted", "vgz_difference",
                                   "idz_predicted", "idz_difference"]
    assert printed["vgz_difference"] == pytest.approx(printed["vgz_predicted"] - printed["vgz_simulated"], abs=2e-6)
    assert printed["idz_difference"] == pytest.approx(printed["idz_predicted"] / printed["idz_simulated"] - 1,
                                                      abs=2e-5)
    assert printed["vgz_difference"] < -TOLERANCE_V
    assert "warning" in captured.err and "vgz_simulated" in captured.err
    assert "outside the characterised table" not in captured.err


def test_short_device_bias_is_the_crossing(capsys, tmp_path):
    # the printed bias point is the -40/125 C crossing of the drawn device's own sweeps
    cli.main(["--build", str(tmp_path), *SHORT])
    printed = {name: float(value) for name, value in (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    drawn = characterise.Run("sg13_lv_nmos", printed["w_total"], 0.5, int(printed["fingers"]), "tt")
    sweeps = characterise.run_sweeps([drawn], 2, tmp_path / "again")[drawn]
    gate, current = crossing.crossing(sweeps[-40][0], sweeps[-40][1], sweeps[125][1])
    assert printed["vgz_simulated"] == pytest.approx(gate, abs=1e-6)
    assert printed["idz_simulated"] == pytest.approx(current, rel=1e-6)


# WARNINGS
@pytest.mark.parametrize("difference, warned", [(0.0099, False), (-0.0099, False), (0.010, False), (-0.010, False),
                                                (0.0101, True), (-0.0101, True), (math.nan, True)])
@pytest.mark.parametrize("name", ["vgz", "vggz", "vgs"])
def test_warning_just_past_the_tolerance(name, difference, warned):
    found = size.warnings({f"{name}_difference": difference}, 4.0)
    assert bool(found) == warned
    if warned:
        assert f"{name}_simulated" in found[0]


@pytest.mark.parametrize("length, warned", [(0.5, False), (0.49, True), (10.0, False), (10.01, True), (0.13, True)])
def test_warning_outside_the_characterised_lengths(length, warned):
    found = size.warnings({"vgz_difference": 0.0}, length)
    assert bool(found) == warned
    if warned:
        assert "outside the characterised table" in found[0]


def test_warnings_both_at_once():
    assert len(size.warnings({"vgz_difference": -0.02}, 0.2)) == 2


# WHOLE FINGERS
@pytest.mark.parametrize("current_a, fingers", [(0.85e-6, 3), (0.90e-6, 4), (0.05e-6, 1)],
                         ids=["down", "up", "at least one"])
def test_whole_fingers(current_a, fingers):
    params = made_up_finger()
    figures = size.plan(params, current_a, "if=10")
    exact = LENGTH_UM * current_a / (params.is_square_a * 10)
    assert figures["w_exact"] == pytest.approx(exact)
    assert figures["fingers"] == fingers
    assert figures["w_total"] == pytest.approx(fingers * params.w_um)

    # a narrower drawn device runs at a higher level
    if figures["w_total"] < exact:
        assert figures["i_f_drawn"] > 10
        assert figures["vgs_drawn"] > params.vt0_v + solve.overdrive(10, params.n)
    else:
        assert figures["i_f_drawn"] < 10
        assert figures["vgs_drawn"] < params.vt0_v + solve.overdrive(10, params.n)


# INPUT
@pytest.mark.parametrize("text, amps", [("5e-6", 5e-6), ("5u", 5e-6), ("5uA", 5e-6), ("2.5n", 2.5e-9), ("1m", 1e-3)])
def test_current_suffixes(text, amps):
    assert units.in_base_unit(text) == pytest.approx(amps)


@pytest.mark.parametrize("text, level", [("ztc", ("ztc", None)), ("gztc", ("gztc", None)), ("GZTC ", ("gztc", None)),
                                         ("if=3", ("if", 3.0)), ("IF=0.5", ("if", 0.5))])
def test_levels_accepted(text, level):
    assert solve.parse_level(text) == level


@pytest.mark.parametrize("changes, words", [
    ({"current_a": 0.0}, "current"),
    ({"current_a": -5e-6}, "current"),
    ({"l_um": 0.0}, "length"),
    ({"l_um": -4.0}, "length"),
    ({"finger_um": 0.0}, "finger width"),
    ({"finger_um": float("nan")}, "finger width"),
    ({"device": "nokit_nmos"}, "nokit_nmos"),
    ({"corner": "xx"}, "xx"),
    ({"level": "vtz"}, "level 'vtz'"),
    ({"level": "if=0"}, "level 'if=0'"),
    ({"level": "if=-3"}, "level 'if=-3'"),
    ({"level": "if=abc"}, "level 'if=abc'"),
    ({"level": "if="}, "level 'if='"),
    ({"form": "exact"}, "form 'exact'"),
])
def test_bad_input_fails(tmp_path, changes, words):
    arguments = dict(device="sg13_lv_nmos", current_a=CURRENT_A, l_um=LENGTH_UM, finger_um=FINGER_UM,
                     level="ztc", corner="tt", root=tmp_path)
    arguments.update(changes)
    with pytest.raises(ZtcError, match=words):
        size.size_device(**arguments)
    assert not (tmp_path / "kit").exists()


def test_bad_current_text_fails():
    with pytest.raises(ZtcError, match="'5x' is not a number"):
        units.in_base_unit("5x")


@pytest.mark.parametrize("option, words", [(["--current=0"], "current"), (["--level", "if=0"], "level")])
def test_bad_input_through_command(capsys, tmp_path, option, words):
    argv = {"--device": "sg13_lv_nmos", "--current": "5u", "--length": "4", "--finger-width": "1",
            "--level": "ztc", "--corner": "tt"}
    argv.pop(option[0].split("=")[0])
    code = cli.main(["--build", str(tmp_path), "size", *[part for pair in argv.items() for part in pair], *option])
    assert code == 2
    assert words in capsys.readouterr().err
