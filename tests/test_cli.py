import pytest

from conftest import figures, run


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
