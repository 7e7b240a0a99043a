import forms
import pytest

from ztc import ZtcError, crossing

from conftest import uicm_sweeps


# STAND-IN OF THE THESIS MODEL
def test_every_model_form_finds_the_stand_in_crossing():
    # Linear VT0(T), power-law mobility and one n: every form built on the model meets the
    # crossing of the stand-in curves, and the printed Eq. 2.74 lies below it by its slip.
    sweeps = uicm_sweeps()
    errors, levels, pairs, own, shape = forms.study(sweeps, "sg13_lv_nmos", 2.0, 4.0, 1, "tt")
    for name, error in errors.items():
        if name.startswith("printed"):
            assert error < -0.005, name
        else:
            assert abs(error) < 0.5e-3, name
    assert errors["printed"] == errors["printed, drain current"]
    assert all(abs(error) < 0.5e-3 for error in [*levels.values(), *pairs.values()])
    assert all(abs(curve.theta_per_v) < 0.005 for curve in own.values())

    # The model's own crossings spread as well, by 5.2 mV between -40/27 and -40/125 C here.
    gate = {pair: crossing.crossing(sweeps[pair[0]][0], sweeps[pair[0]][1], sweeps[pair[1]][1])[0]
            for pair in ((-40, 125), (-40, 27), (27, 125))}
    assert shape["-40/27 less -40/125 (mV)"] == pytest.approx((gate[-40, 27] - gate[-40, 125]) * 1e3)
    assert shape["27/125 less -40/125 (mV)"] == pytest.approx((gate[27, 125] - gate[-40, 125]) * 1e3)
    assert shape["-40/27 less -40/125 (mV)"] < -5
    assert shape["alpha_VT0 -40 to 27 C (mV/K)"] == pytest.approx(-0.65, abs=0.01)
    assert shape["alpha_VT0 27 to 125 C (mV/K)"] == pytest.approx(-0.65, abs=0.01)


def test_missing_view_fails(tmp_path):
    with pytest.raises(ZtcError, match="sg13_lv_nmos_tt.csv is missing"):
        forms.main(tmp_path)


# TABLE FIGURES
def test_span_in_both_orders():
    assert forms.span([0.002, -0.004]) == forms.span([-0.004, 0.002]) == "-4.0 to +2.0"


@pytest.mark.parametrize("error, held", [(0.0099, 1), (-0.0099, 1), (0.0101, 0), (-0.0101, 0)])
def test_held_at_the_tolerance(error, held):
    assert forms.held([error]) == held
