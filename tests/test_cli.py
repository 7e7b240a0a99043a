import re
import shlex
import shutil

import pytest

from conftest import ROOT, figures, run
from ztc import ZtcError, cli, points, units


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
    assert printed["if0"] == pytest.approx(printed["i_fz"], rel=1e-5)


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


# BAD INPUT OF DESIGN REVIEW T9
# Each gives a message that names the input on standard error, exit status 2, and writes nothing.
SOLVE_PARAMETERS = ["solve", "--alpha-mu", "-2.5", "--alpha-vt0=-0.5e-3", "--n", "1.3"]
SIZE_NMOS = ["size", "--device", "sg13_lv_nmos", "--current", "5u", "--level", "ztc", "--corner", "tt", "--jobs", "1"]


@pytest.mark.parametrize("argv, words", [
    (["solve", "--alpha-mu", "-2.5", "--alpha-vt0=-0.5e-3", "--n", "0"], "n 0 is below 1"),
    (["solve", "--alpha-mu", "-2.5", "--alpha-vt0=-0.5e-3", "--n", "-1.3"], "n -1.3 is below 1"),
    (["solve", "--alpha-mu", "-2.5", "--alpha-vt0=-0.5e-3", "--n", "0.999"], "n 0.999 is below 1"),
    ([*SOLVE_PARAMETERS, "--if0", "0"], "i_f0 0 is not a positive inversion level"),
    ([*SOLVE_PARAMETERS, "--if0", "-15"], "i_f0 -15 is not a positive inversion level"),
    (["solve", "--alpha-mu", "-2.5", "--alpha-vt0", "+0.5e-3", "--n", "1.3"], "alpha_VT0 0.0005 V/K is not negative"),
    (["solve", "--alpha-mu", "-2.5", "--alpha-vt0", "0", "--n", "1.3"], "alpha_VT0 0 V/K is not negative"),
    ([*SIZE_NMOS, "--length", "4", "--finger-width", "0.05"], "finger width 0.05 um is below the kit's least width"),
    ([*SIZE_NMOS, "--length", "4", "--finger-width", "0.1"], "finger width 0.1 um is below the kit's least width"),
    ([*SIZE_NMOS, "--length", "4", "--finger-width", "0.149"], "finger width 0.149 um is below"),
    ([*SIZE_NMOS, "--length", "0.01", "--finger-width", "2"], "L 0.01 um is below the kit's least length of 0.13 um"),
    ([*SIZE_NMOS, "--length", "0.1", "--finger-width", "2"], "L 0.1 um is below the kit's least length of 0.13 um"),
    ([*SIZE_NMOS, "--length", "0.129", "--finger-width", "2"], "L 0.129 um is below"),
    (["crossing", "--device", "sg13_lv_nmos", "--w", "2", "--l", "0.1", "--corner", "tt"], "L 0.1 um is below"),
    (["crossing", "--device", "sg13_lv_nmos", "--w", "0.2", "--l", "4", "--fingers", "2", "--corner", "tt"],
     "finger width 0.1 um is below"),
    (["characterise", "--corner", "tt", "--size", "2/0.1"], "L 0.1 um is below"),
    (["characterise", "--corner", "tt", "--size", "0.1/4"], "finger width 0.1 um is below"),
    ([*SOLVE_PARAMETERS, "--kit", "nokit"], "unknown kit 'nokit'"),
])
def test_bad_input_is_refused(capsys, tmp_path, argv, words):
    build = tmp_path / "build"
    code, out, err = run(capsys, "--build", build, *argv)
    assert (code, out) == (2, "")
    assert words in err
    assert "Traceback" not in err
    assert not build.exists()


def test_least_sizes_pass(capsys, tmp_path):
    # the kit's least length and finger width themselves are taken
    code, _, err = run(capsys, "--build", tmp_path, "characterise", "--device", "sg13_lv_nmos", "--corner", "tt",
                       "--size", "0.15/0.13", "--temp", "-40", "27", "125", "--jobs", "1")
    assert code == 0, err
    assert (tmp_path / "kit" / "sg13_lv_nmos_tt.csv").is_file()


def test_least_slope_factor_passes(capsys):
    code, out, err = run(capsys, "solve", "--alpha-mu", "-2.5", "--alpha-vt0=-0.5e-3", "--n", "1")
    assert code == 0, err
    assert figures(out)["i_fz"] > 0


@pytest.mark.parametrize("argv", [
    ["characterise", "--device", "sg13_lv_nmos", "--corner", "tt", "--size", "2/4", "--jobs", "1"],
    ["crossing", "--device", "sg13_lv_nmos", "--w", "2", "--l", "4", "--corner", "tt", "--jobs", "1"],
    [*SIZE_NMOS, "--length", "4", "--finger-width", "2"],
    ["pelgrom", "--samples", "3", "--jobs", "1"],
], ids=["characterise", "crossing", "size", "pelgrom"])
def test_kit_without_spiceinit_is_refused(capsys, tmp_path, monkeypatch, argv):
    root = tmp_path / "pdk"
    (root / "ihp-sg13g2" / "libs.tech" / "ngspice").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(root))
    build = tmp_path / "build"
    code, out, err = run(capsys, "--build", build, *argv)
    assert (code, out) == (2, "")
    assert ".spiceinit is missing" in err and str(root) in err
    assert not build.exists()


def test_build_after_the_command(capsys, tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    code, out, err = run(capsys, "characterise", "--device", "sg13_lv_nmos", "--corner", "tt", "--size", "2/4",
                         "--temp", "-40", "27", "125", "--jobs", "1", "--build", tmp_path / "after")
    assert code == 0, err
    assert (tmp_path / "after" / "kit" / "sg13_lv_nmos_tt.csv").is_file()
    assert not (tmp_path / "build").exists()

    # after the command it overrides the one before
    code, _, err = run(capsys, "--build", tmp_path / "before", "extract", "--build", tmp_path / "after")
    assert code == 0, err
    assert (tmp_path / "after" / "kit" / "parameters.csv").is_file()
    assert not (tmp_path / "before").exists()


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


# HELP EXAMPLES
def help_example(capsys, command):
    with pytest.raises(SystemExit) as done:
        cli.main([command, "--help"])
    assert done.value.code == 0
    lines = capsys.readouterr().out.splitlines()
    starts = [index for index, line in enumerate(lines) if line.strip() == "example:"]
    assert len(starts) == 1, f"ztc {command} --help prints no example"
    words = shlex.split(lines[starts[0] + 1])
    assert words[:2] == ["ztc", command]
    return words[1:]


# pair and mirror read the characterised kit; size and crossing simulate their own device
@pytest.mark.parametrize("command, built", [("solve", False), ("size", False), ("crossing", False),
                                            ("pair", True), ("mirror", True)])
def test_help_example_runs(capsys, tmp_path, kit_build, command, built):
    argv = help_example(capsys, command)
    code, out, err = run(capsys, "--build", kit_build if built else tmp_path, *argv)
    assert code == 0, err
    assert figures(out)


# EXAMPLES OF THE TOOL NOTES (design review T10)
# Every quoted command of the notes with more than a command name runs on a copy of the small
# build, which holds what make kit writes for two sizes. The whole-table steps get options that
# shrink them to one size and corner, or to few samples, so the test stays short.
NOTES = ROOT / "doc" / "ztc_tool.md"
SHRINK = {"characterise": ["--device", "sg13_lv_nmos", "--corner", "tt", "--size", "2/4", "--temp", "-40", "27", "125"],
          "pelgrom": ["--samples", "20"]}


def notes_examples():
    examples = []
    for quoted in re.findall(r"`(ztc\s[^`]*)`", NOTES.read_text()):
        words = shlex.split(" ".join(quoted.split()))
        if len(words) > 2 and words[1:] not in examples:
            examples.append(words[1:])
    return examples


def test_notes_hold_examples():
    commands = {words[0] for words in notes_examples()}
    assert {"characterise", "pelgrom", "pair", "size", "crossing", "solve"} <= commands


@pytest.mark.parametrize("argv", notes_examples(), ids=" ".join)
def test_notes_example_runs(capsys, tmp_path, kit_build, argv):
    (tmp_path / "kit").mkdir()
    for view in (kit_build / "kit").glob("*.csv"):
        shutil.copy(view, tmp_path / "kit")
    code, out, err = run(capsys, "--build", tmp_path, *argv, *SHRINK.get(argv[0], []))
    assert code == 0, err
    assert out.strip()


def test_kit_step_writes_what_the_examples_read():
    recipe = re.search(r"^kit:.*\n((?:\t.*\n)+)", (ROOT / "Makefile").read_text(), re.M)
    assert recipe, "no kit target in the Makefile"
    assert re.findall(r"ztc (\w+)", recipe[1]) == ["characterise", "extract", "pelgrom", "report"]


def test_every_command_with_numbers_has_an_example():
    assert set(cli.EXAMPLES) == {"solve", "size", "crossing", "pair", "mirror"}


# NUMBER FORMS
SOLVE = ["solve", "--alpha-mu", "-2.5", "--n", "1.3"]


@pytest.mark.parametrize("forms", [["--alpha-vt0", "-0.5e-3"], ["--alpha-vt0=-0.5e-3"], ["--alpha-vt0", "-0.5m"],
                                   ["--alpha-vt0", "-.5mV"], ["--alpha-vt0", "-5e-4"]])
def test_negative_number_in_any_form(capsys, forms):
    code, out, err = run(capsys, *SOLVE, *forms)
    assert code == 0, err
    assert figures(out)["i_fz"] == pytest.approx(18.30, abs=0.005)


def test_negative_temperatures_take_a_list(capsys, tmp_path):
    code, out, err = run(capsys, "--build", tmp_path, "characterise", "--device", "sg13_lv_nmos", "--corner", "tt",
                         "--size", "2u/4u", "--temp", "-40", "-25", "27m", "--jobs", "1")
    assert code == 0, err
    table = (tmp_path / "kit" / "sg13_lv_nmos_tt.csv").read_text()
    assert "2,4,1" in table.replace(".0", "") or "2.0,4.0" in table


@pytest.mark.parametrize("text, value", [("2u", 2.0), ("2", 2.0), ("2um", 2.0), ("0.5", 0.5), ("500n", 0.5),
                                         ("1m", 1000.0)])
def test_lengths_in_micrometres(text, value):
    assert units.in_micrometres(text) == pytest.approx(value)


@pytest.mark.parametrize("text, value", [("1u", 1e-6), ("1uA", 1e-6), ("2m", 2e-3), ("2mV", 2e-3), ("1e-6", 1e-6),
                                         ("-0.5m", -0.5e-3), ("1meg", 1e6), ("3k", 3e3)])
def test_base_unit_numbers(text, value):
    assert units.in_base_unit(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u2", "2uu", "2x", "5A", "1.2.3", "nan", "inf", "2 u"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ZtcError):
        units.in_base_unit(text)


@pytest.mark.parametrize("argv", [
    ["pair", "--device", "sg13_lv_nmos", "--sigma-vos", "5m", "--current", "1u", "--level", "ZTC", "--length", "4u"],
    ["pair", "--device", "sg13_lv_nmos", "--sigma-vos", "5e-3", "--current", "1e-6", "--level", "ztc",
     "--length", "4"],
    ["mirror", "--device", "sg13_lv_pmos", "--sigma-ratio", "5m", "--current", "5uA", "--length", "10u",
     "--level", "IF=20"],
])
def test_suffixed_sizing_forms(capsys, kit_build, argv):
    code, out, err = run(capsys, "--build", kit_build, *argv)
    assert code == 0, err
    assert figures(out)["l"] == pytest.approx(4.0 if argv[0] == "pair" else 10.0)


def test_suffixed_and_bare_forms_agree(capsys, kit_build):
    bare = run(capsys, "--build", kit_build, "pair", "--device", "sg13_lv_nmos", "--sigma-vos", "2e-3",
               "--current", "1e-6", "--level", "ztc")[1]
    scaled = run(capsys, "--build", kit_build, "pair", "--device", "sg13_lv_nmos", "--sigma-vos", "2m",
                 "--current", "1u", "--level", "ZTC")[1]
    assert figures(bare) and figures(bare) == figures(scaled)


@pytest.mark.parametrize("argv, words", [
    (["pair", "--device", "sg13_lv_nmos", "--sigma-vos", "2x", "--current", "1u", "--level", "ztc"], "sigma-vos"),
    (["mirror", "--device", "sg13_lv_pmos", "--sigma-ratio", "0.01", "--current", "5u", "--length", "ten"], "length"),
    (["crossing", "--device", "sg13_lv_nmos", "--w", "2", "--l", "4", "--fingers", "1.5", "--corner", "tt"],
     "fingers"),
])
def test_garbled_option_is_a_usage_error(capsys, tmp_path, argv, words):
    with pytest.raises(SystemExit) as done:
        cli.main(["--build", str(tmp_path), *argv])
    assert done.value.code == 2
    assert words in capsys.readouterr().err


def test_mirror_help_matches_its_default(capsys, kit_build):
    with pytest.raises(SystemExit):
        cli.main(["mirror", "--help"])
    assert "longest characterised L" in " ".join(capsys.readouterr().out.split())
    code, out, err = run(capsys, "--build", kit_build, "mirror", "--device", "sg13_lv_pmos", "--sigma-ratio", "0.01",
                         "--current", "5u")
    assert code == 0, err
    assert figures(out)["l"] == pytest.approx(10.0)
