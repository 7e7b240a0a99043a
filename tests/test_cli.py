import pytest

from conftest import figures, run
from ztc import ZtcError, points


def test_solve_prints_the_four_levels(capsys):
    code, out, _ = run(capsys, "solve", "--alpha-mu", "-2.5", "--alpha-vt0=-0.5e-3", "--n", "1.3")
    assert code == 0
    printed = figures(out)
    assert printed["i_fz"] == pytest.approx(18.30, abs=0.005)
    assert printed["i_fz_rederived"] == pytest.approx(15.59, abs=0.005)
    assert printed["i_fgz"] == pytest.approx(9.15, abs=0.005)
    assert printed["i_fgz_rederived"] == pytest.approx(4.95, abs=0.005)


def test_solve_tc_both_ways(capsys):
    _, out, _ = run(capsys, "solve", "--alpha-mu", "-2.5", "--alpha-vt0=-0.5e-3", "--n", "1.3", "--tc-i", "0")
    printed = figures(out)
    assert printed["i_f0"] == pytest.approx(printed["i_fz"], rel=1e-5)


# SHORT FORM OF THE WHOLE FLOW
def test_short_flow(capsys, tmp_path):
    code, out, err = run(capsys, "--build", tmp_path, "characterise", "--corner", "tt", "ss", "ff",
                         "--size", "2/4", "--temp", "-40", "27", "125", "--jobs", "2")
    assert code == 0, err
    assert len(out.split()) == 6
    assert run(capsys, "--build", tmp_path, "extract")[0] == 0
    code, out, err = run(capsys, "--build", tmp_path, "report")
    assert code == 0, err
    report = (tmp_path / "report" / "ztc_sg13g2.md").read_text()
    for device in ("sg13_lv_nmos", "sg13_lv_pmos"):
        for corner in ("tt", "ss", "ff"):
            assert f"| {device} | 2/4 | {corner} |" in report
    assert len(list((tmp_path / "report").glob("*.png"))) == 6


# BAD INPUT
@pytest.mark.parametrize("argv, words", [
    (["--kit", "nokit", "solve", "--alpha-mu", "-2.5", "--alpha-vt0=-0.5e-3", "--n", "1.3"], "nokit"),
    (["characterise", "--device", "nokit_nmos", "--corner", "tt", "--size", "2/4"], "nokit_nmos"),
    (["characterise", "--corner", "xx", "--size", "2/4"], "xx"),
    (["characterise", "--corner", "tt", "--size", "0/4"], "0"),
    (["characterise", "--corner", "tt", "--size", "2/-4"], "-4"),
    (["solve", "--alpha-mu", "-2.5", "--alpha-vt0=-1.0", "--n", "1.3"], "no root"),
])
def test_bad_input_fails(capsys, tmp_path, argv, words):
    code, _, err = run(capsys, "--build", tmp_path, *argv)
    assert code == 2
    assert words in err


def test_extract_without_sweeps_fails(capsys, tmp_path):
    code, _, err = run(capsys, "--build", tmp_path, "extract")
    assert code == 2
    assert "characterise" in err


# LISTED-MISS WARNING
PAIR = ["--sigma-vos", "2e-3", "--current", "1e-6"]
SIZE = ["--current", "5u", "--length", "4", "--finger-width", "1", "--corner", "tt", "--jobs", "1"]


@pytest.mark.parametrize("device, level, warned", [
    ("sg13_lv_pmos", "ztc", True), ("sg13_lv_nmos", "ztc", False), ("sg13_lv_pmos", "ZTC", True),
    ("sg13_lv_pmos", "if=20", False), ("sg13_lv_nmos", "gztc", False),
])
def test_pair_warns_at_a_listed_miss(capsys, sizing_build, device, level, warned):
    code, out, err = run(capsys, "--build", sizing_build, "pair", "--device", device, *PAIR, "--level", level)
    assert code == 0, err
    assert "sigma_vos_expected" in out
    assert ("listed miss" in err) == warned, err
    if warned:
        assert "sg13_lv_pmos" in err and "R8" in err


@pytest.mark.parametrize("device, warned", [("sg13_lv_pmos", True), ("sg13_lv_nmos", False)])
def test_size_warns_at_a_listed_miss(capsys, tmp_path, device, warned):
    code, out, err = run(capsys, "--build", tmp_path, "size", "--device", device, *SIZE, "--level", "ztc")
    assert code == 0, err
    assert "vgz_simulated" in out
    assert ("listed miss" in err) == warned, err


@pytest.mark.parametrize("device, level, form, reason", [
    ("sg13_lv_pmos", "ztc", "rederived", "R8"), ("sg13_lv_pmos", "ztc", "printed", "R8"),
    ("sg13_lv_pmos", "gztc", "rederived", "R8"), ("sg13_lv_nmos", "gztc", "printed", "R6"),
    ("sg13_lv_nmos", "gztc", "rederived", None), ("sg13_lv_nmos", "ztc", "printed", None),
    ("sg13_lv_nmos", "ztc", "rederived", None), ("sg13_lv_pmos", "if=118", "rederived", None),
])
def test_listed_misses(device, level, form, reason):
    found = points.listed_miss(device, level, form)
    assert (found is None) if reason is None else (reason in found)


@pytest.mark.parametrize("device, level, form, words", [
    ("nokit_pmos", "ztc", "rederived", "nokit_pmos"), ("sg13_lv_pmos", "vtz", "rederived", "vtz"),
    ("sg13_lv_pmos", "ztc", "exact", "exact"), ("sg13_lv_pmos", "", "rederived", "level"),
])
def test_listed_miss_of_bad_input_fails(device, level, form, words):
    with pytest.raises(ZtcError, match=words):
        points.listed_miss(device, level, form)
