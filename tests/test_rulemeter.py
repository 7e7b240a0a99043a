import json
import math
import os
import re
import subprocess
import xml.etree.ElementTree as ElementTree
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from conftest import klayout_python

ROOT = Path(__file__).resolve().parents[1]
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
DECK = ROOT / "layout" / "rules" / "rulemeter.drc"
GENERATOR = ROOT / "tests" / "cases" / "rulemeter_cases.py"
RULE_VALUES = "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
BROKEN = ("text", "truncated", "empty", "two_tops")
WORKERS = 2
TOLERANCE = 0.0015      # um, the meter's 1 nm grid and its inscribed circles

# One KLayout start runs the deck on a list of layouts, since each start costs about 2 s.
RUNNER = """
deck = RBA::Macro.new($deck)
File.readlines($list).each do |line|
  $input, $report = line.chomp.split("\\t")
  $top_cell = "case"
  deck.run
end
"""

# EXPECTED FIGURES
# LU.b margin, wide-space margin, layer and rule of the worst wide case, rules broken (None: nothing measured)
EXPECTED = {
    "lu_b_inside": (0.1, None, None, set()),
    "lu_b_past": (-0.1, None, None, {"LU.b"}),
    "lu_b_past_whole": (-0.6, None, None, {"LU.b"}),
    "lu_b_hand": (20 - math.hypot(12, 15), None, None, set()),
    "lu_b_oblique": (20 - math.hypot(18.94, 7.845), None, None, {"LU.b"}),
    "lu_b_order_a": (-3.0, None, None, {"LU.b"}),
    "lu_b_order_b": (-3.0, None, None, {"LU.b"}),
    "lu_b_pass_order_a": (2.0, None, None, set()),
    "lu_b_pass_order_b": (2.0, None, None, set()),
    "lu_b_no_tie": (None, None, None, {"LU.b"}),
    "lu_b_nwell_only": (None, None, None, set()),
    "m2_e_wide_wide_inside": (None, 0.25 - 0.24, "Metal2 M2.e", set()),
    "m2_e_wide_wide_past": (None, 0.23 - 0.24, "Metal2 M2.e", {"M2.e"}),
    "m2_e_wide_narrow_inside": (None, 0.01, "Metal2 M2.e", set()),
    "m2_e_wide_narrow_past": (None, -0.01, "Metal2 M2.e", {"M2.e"}),
    "m2_e_space_at_limit": (None, 0.0, "Metal2 M2.e", set()),
    "m2_e_run_at_limit": (None, None, None, set()),
    "m2_e_run_past": (None, -0.01, "Metal2 M2.e", {"M2.e"}),
    "m2_e_width_at_limit": (None, None, None, set()),
    "m2_e_width_past": (None, -0.01, "Metal2 M2.e", {"M2.e"}),
    "m3_e_wide_wide_past": (None, -0.01, "Metal3 M3.e", {"M3.e"}),
    "m4_e_wide_wide_past": (None, -0.01, "Metal4 M4.e", {"M4.e"}),
    "m5_e_wide_wide_past": (None, -0.01, "Metal5 M5.e", {"M5.e"}),
    "m1_e_wide_wide_inside": (None, 0.01, "Metal1 M1.e", set()),
    "m1_e_wide_wide_past": (None, -0.01, "Metal1 M1.e", {"M1.e"}),
    "m1_e_wide_narrow_past": (None, -0.01, "Metal1 M1.e", {"M1.e"}),
    "m1_f_inside": (None, 0.01, "Metal1 M1.f", set()),
    "m1_f_past": (None, -0.01, "Metal1 M1.f", {"M1.f"}),
    "m1_f_run_at_limit": (None, 0.59 - 0.22, "Metal1 M1.e", set()),
    "m2_f_inside": (None, 0.01, "Metal2 M2.f", set()),
    "m2_f_past": (None, -0.01, "Metal2 M2.f", {"M2.f"}),
    "m2_f_wide_narrow_past": (None, -0.01, "Metal2 M2.f", {"M2.f"}),
    "tm2_br_inside": (None, 0.01, "TopMetal2 TM2.bR", set()),
    "tm2_br_past": (None, -0.01, "TopMetal2 TM2.bR", {"TM2.bR"}),
    "tm2_br_wide_narrow_past": (None, -0.01, "TopMetal2 TM2.bR", {"TM2.bR"}),
    "tm2_br_run_at_limit": (None, None, None, set()),
    "tm2_br_inductor": (None, None, None, set()),
    "wide_order_a": (None, -0.02, "Metal2 M2.e", {"M2.e"}),
    "wide_order_b": (None, -0.02, "Metal2 M2.e", {"M2.e"}),
    "wide_pass_order_a": (None, 0.02, "Metal2 M2.e", set()),
    "wide_pass_order_b": (None, 0.02, "Metal2 M2.e", set()),
    "wide_rules_order_a": (None, -0.03, "Metal2 M2.e", {"M1.e", "M2.e"}),
    "wide_rules_order_b": (None, -0.03, "Metal1 M1.e", {"M1.e", "M2.e"}),
    "no_wide": (15.0, None, None, set()),
    "wide_alone": (None, None, None, set()),
    "no_nplus": (None, 0.06, "Metal2 M2.e", set()),
}

# worst places of the cases with two candidates (um)
WORST = {
    "lu_b_order_a": ("lu_b_worst_at_um", (54.0, 0.5)),
    "lu_b_order_b": ("lu_b_worst_at_um", (7.0, 0.5)),
    "lu_b_pass_order_a": ("lu_b_worst_at_um", (49.0, 0.5)),
    "lu_b_pass_order_b": ("lu_b_worst_at_um", (12.0, 0.5)),
    "wide_order_a": ("wide_space_worst_at_um", (11.0, 0.61)),
    "wide_order_b": ("wide_space_worst_at_um", (1.0, 0.61)),
    "wide_pass_order_a": ("wide_space_worst_at_um", (11.0, 0.63)),
    "wide_pass_order_b": ("wide_space_worst_at_um", (1.0, 0.63)),
    "wide_rules_order_a": ("wide_space_worst_at_um", (11.0, 0.605)),
    "wide_rules_order_b": ("wide_space_worst_at_um", (1.0, 0.595)),
}

# The values of the SG13G2 Layout Rules, Rev. 0.4, sections 5.16, 5.17, 5.25 and 7.2.2
DOCUMENT_VALUES = {
    "LU_b": 20.0,
    "M1_e": 0.22, "M1_e_w": 0.3, "M1_e_cr": 1.0, "M1_f": 0.6, "M1_f_w": 10.0, "M1_f_cr": 10.0,
    "Mn_e": 0.24, "Mn_e_w": 0.39, "Mn_e_cr": 1.0, "Mn_f": 0.6, "Mn_f_w": 10.0, "Mn_f_cr": 10.0,
    "TM2_bR": 5.0, "TM2_bR_w": 5.0, "TM2_bR_cr": 50.0,
}


# RUNNERS
def meter(path, *options, pdk_root=PDK_ROOT):
    # run as the Makefile runs it, from the project's root without PYTHONPATH
    env = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"} | {"PDK_ROOT": str(pdk_root)}
    return subprocess.run([klayout_python(), "-m", "layout.rulemeter", str(path), *options], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def run_decks(folder, names, tag, pdk_root=PDK_ROOT):
    listing = folder / f"decks_{tag}.txt"
    listing.write_text("".join(f"{folder / name}.gds\t{folder / name}.lyrdb\n" for name in names))
    runner = folder / "runner.rb"
    runner.write_text(RUNNER)
    env = dict(os.environ, PDK_ROOT=str(pdk_root))
    return subprocess.run(["klayout", "-b", "-r", str(runner), "-rd", f"deck={DECK}", "-rd", f"list={listing}"],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        found[name] = value
    return found


def margin(value):
    """Number and note of a printed margin; None for the number when nothing was measured."""
    first, _, rest = value.partition(" ")
    return (None, rest) if first == "none" else (float(first), rest)


def markers(report):
    found = {}
    for item in ElementTree.parse(report).getroot().iter("item"):
        text = " ".join(value.text for value in item.iter("value"))
        numbers = [float(number) for number in re.findall(r"-?\d+(?:\.\d+)?(?:e-?\d+)?", text)]
        xs, ys = numbers[0::2], numbers[1::2]
        found.setdefault(item.findtext("category").strip("'"), []).append((min(xs), min(ys), max(xs), max(ys)))
    return found


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rulemeter")
    made = subprocess.run([klayout_python(), str(GENERATOR), str(folder)], capture_output=True, text=True, timeout=120)
    assert made.returncode == 0, made.stderr
    return folder


@pytest.fixture(scope="module")
def runs(cases):
    names = sorted(path.stem for path in cases.glob("*.gds") if path.stem not in BROKEN)
    with ThreadPoolExecutor(WORKERS) as pool:
        meters = dict(zip(names, pool.map(lambda name: meter(cases / f"{name}.gds"), names)))
        decks = list(pool.map(lambda part: run_decks(cases, names[part::WORKERS], part), range(WORKERS)))
    for deck in decks:
        assert deck.returncode == 0 and "ERROR" not in deck.stdout + deck.stderr, deck.stdout + deck.stderr
    return names, meters, {name: markers(cases / f"{name}.lyrdb") for name in names}


# CASES
def test_every_case_has_its_figures(runs):
    names, _, _ = runs
    assert set(names) == set(EXPECTED)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_case(runs, name):
    _, meters, _ = runs
    result = meters[name]
    lu_b, wide, worst, violated = EXPECTED[name]
    assert result.returncode == (1 if violated else 0), result.stdout + result.stderr
    printed = figures(result.stdout)

    measured, note = margin(printed["lu_b_margin_um"])
    if lu_b is None:
        assert measured is None
        assert ("no pSD-PWell tie" if "LU.b" in violated else "nothing to measure") in note
    else:
        assert measured == pytest.approx(lu_b, abs=TOLERANCE)

    measured, note = margin(printed["wide_space_margin_um"])
    if wide is None:
        assert measured is None and "nothing to measure" in note
    else:
        assert measured == pytest.approx(wide, abs=TOLERANCE)
        assert note == worst

    assert set(printed["violations"].split()) - {"none"} == violated


@pytest.mark.parametrize("name", sorted(WORST))
def test_worst_of_two_is_the_larger(runs, name):
    _, meters, _ = runs
    figure, place = WORST[name]
    x, y = (float(value) for value in figures(meters[name].stdout)[figure].split())
    assert (x, y) == pytest.approx(place, abs=TOLERANCE)


def test_hand_calculations(runs):
    """LU.b of a corner 12 um across and 15 um up from the tie's corner, and M2.e of 0.23 um against 0.24 um."""
    _, meters, _ = runs
    printed = figures(meters["lu_b_hand"].stdout)
    assert float(printed["lu_b_distance_um"]) == pytest.approx(math.sqrt(12 ** 2 + 15 ** 2), abs=TOLERANCE)
    printed = figures(meters["m2_e_wide_wide_past"].stdout)
    assert float(printed["wide_space_um"]) == pytest.approx(0.23, abs=1e-9)
    assert margin(printed["wide_space_margin_um"])[0] == pytest.approx(-0.01, abs=1e-9)


# OWN DECK
@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_deck_agrees_with_the_meter(runs, name):
    _, meters, decks = runs
    printed = figures(meters[name].stdout)
    broken = set(printed["violations"].split()) - {"none"}
    assert set(decks[name]) == broken

    # the meter's worst place lies on one of the deck's markers of its rule
    for rule in broken:
        figure = "lu_b_worst_at_um" if rule == "LU.b" else "wide_space_worst_at_um"
        if figure not in printed or (rule != "LU.b" and not printed["wide_space_margin_um"].endswith(f" {rule}")):
            continue
        x, y = (float(value) for value in printed[figure].split())
        assert any(left - TOLERANCE <= x <= right + TOLERANCE and bottom - TOLERANCE <= y <= top + TOLERANCE
                   for left, bottom, right, top in decks[name][rule]), (rule, x, y, decks[name][rule])


def test_deck_fails_without_rule_values(cases, tmp_path):
    result = run_decks(cases, ["m2_e_wide_wide_past"], "nokit", pdk_root=tmp_path)
    assert "ERROR" in result.stdout + result.stderr


# INPUTS THAT MUST FAIL
@pytest.mark.parametrize("name, says", [("text", "not a GDS"), ("truncated", "unreadable GDS"),
                                        ("empty", "top cells none"), ("two_tops", "name one with --cell")])
def test_unreadable_layout(cases, name, says):
    result = meter(cases / f"{name}.gds")
    assert result.returncode == 2 and says in result.stderr and not result.stdout


def test_cell_by_name(cases):
    result = meter(cases / "two_tops.gds", "--cell", "left")
    assert result.returncode == 1 and "violations = M2.e" in result.stdout
    result = meter(cases / "two_tops.gds", "--cell", "right")
    assert result.returncode == 0 and "violations = none" in result.stdout


def test_unknown_cell(cases):
    result = meter(cases / "lu_b_inside.gds", "--cell", "ztc_iref")
    assert result.returncode == 2 and "no cell ztc_iref" in result.stderr


def test_missing_file(tmp_path):
    result = meter(tmp_path / "absent.gds")
    assert result.returncode == 2 and "no such file" in result.stderr


def kit_copy(folder, text):
    path = folder / RULE_VALUES
    path.parent.mkdir(parents=True)
    path.write_text(text)
    return folder


def test_rule_values_missing(cases, tmp_path):
    result = meter(cases / "lu_b_inside.gds", pdk_root=tmp_path)
    assert result.returncode == 2 and "cannot read the kit's rule values" in result.stderr


def test_rule_values_garbled(cases, tmp_path):
    result = meter(cases / "lu_b_inside.gds", pdk_root=kit_copy(tmp_path, '{"drc_rules": {"LU_b": 20.0,'))
    assert result.returncode == 2 and "cannot read the kit's rule values" in result.stderr


def test_rule_value_absent(cases, tmp_path):
    values = json.loads((PDK_ROOT / RULE_VALUES).read_text())
    del values["drc_rules"]["Mn_e_w"]
    result = meter(cases / "lu_b_inside.gds", pdk_root=kit_copy(tmp_path, json.dumps(values)))
    assert result.returncode == 2 and "no positive number for Mn_e_w" in result.stderr


# KIT VALUES
def test_kit_values_are_the_documents():
    values = json.loads((PDK_ROOT / RULE_VALUES).read_text())["drc_rules"]
    assert {key: values[key] for key in DOCUMENT_VALUES} == DOCUMENT_VALUES


# INTERPRETER
def test_usage_names_the_module_form(tmp_path):
    result = meter(tmp_path / "absent.gds", "--no-such-option")
    assert result.returncode == 2 and "usage: python -m layout.rulemeter" in result.stderr


def test_unset_interpreter_fails(monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    with pytest.raises(pytest.fail.Exception, match="PYTHON_EXE is not set"):
        klayout_python()


def test_missing_interpreter_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PYTHON_EXE", str(tmp_path / "python3"))
    with pytest.raises(pytest.fail.Exception, match="does not run"):
        klayout_python()


def test_interpreter_without_klayout_fails(monkeypatch, tmp_path):
    python = tmp_path / "python3"
    python.write_text("#!/bin/sh\necho \"ModuleNotFoundError: No module named 'klayout'\" >&2\nexit 1\n")
    python.chmod(0o755)
    monkeypatch.setenv("PYTHON_EXE", str(python))
    with pytest.raises(pytest.fail.Exception, match="cannot import klayout.db: .*No module named 'klayout'"):
        klayout_python()
