from pathlib import Path
from statistics import mean

import pytest

from layout.floorplan import Floorplan, drawn, plan_rows
from layout.netlist import read_netlist

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "floorplan.spice"

ROWS = (
    ("mirror_low", ("sg13_lv_nmos",)),
    ("mirror_mid", ("sg13_lv_nmos",)),
    ("mirror_high", ("sg13_lv_nmos",)),
    ("pair_low", ("sg13_lv_nmos", "rppd")),
    ("pair_high", ("sg13_lv_nmos",)),
    ("top", ("sg13_lv_pmos",)),
)
GROUPS = (
    (("mirror_low", "mirror_mid", "mirror_high"), "centroid", ("MD", "MF", "MR")),
    (("pair_low", "pair_high"), "centroid", ("C1A", "C2A")),
)


@pytest.fixture(scope="module")
def circuit():
    return read_netlist(CASE, "sense")


def names(plans, row):
    return [unit.name for unit in plans[row]]


# PLACEMENT
def test_pair_halves_form_a_cross_quad(circuit):
    plans, _ = plan_rows(circuit, Floorplan(ROWS, GROUPS, parts={"C1A": 2, "C2A": 2}))
    low = [unit.device.name for unit in plans["pair_low"][:4]]
    high = [unit.device.name for unit in plans["pair_high"][:4]]
    assert low[1:3] == high[1:3][::-1]
    assert sorted(low[1:3]) == ["C1A", "C2A"]
    assert names(plans, "pair_low")[0].startswith("dummy_") and names(plans, "pair_low")[3].startswith("dummy_")
    assert {unit.device.cell for unit in plans["pair_low"][:4]} == {"sg13_lv_nmos_w2030_l840_ng1"}


def test_mirror_is_centred_on_its_diode(circuit):
    plans, _ = plan_rows(circuit, Floorplan(ROWS, GROUPS))
    grid = [plans[row][1:-1] for row in ("mirror_low", "mirror_mid", "mirror_high")]
    assert [len(line) for line in grid] == [7, 7, 7]
    assert grid[1][3].name == "MD"
    for device in ("MF", "MR"):
        slots = [(row, column) for row, line in enumerate(grid) for column, unit in enumerate(line)
                 if unit.device.name == device]
        assert len(slots) == 10
        assert mean(row for row, _ in slots) == pytest.approx(1)
        assert mean(column for _, column in slots) == pytest.approx(3)


def test_ordered_devices_follow_the_groups(circuit):
    plans, supplies = plan_rows(circuit, Floorplan(ROWS, GROUPS, order={"pair_low": ("RREF",)}))
    assert names(plans, "pair_low")[-1] == "RREF"
    assert names(plans, "top") == ["LOAD"]
    assert supplies == {"VDD", "VSS"}


# MIRROR GROUPS
def test_mirror_flips_the_right_half(circuit):
    groups = ((("pair_low", "pair_high"), "mirror", ("C1A", "C2A")),)
    plans, _ = plan_rows(circuit, Floorplan(ROWS, groups, parts={"C1A": 2, "C2A": 2}))
    for row in ("pair_low", "pair_high"):
        line = plans[row][:4]
        assert [unit.flipped for unit in line] == [False, False, True, True]
        assert line[1].device.name != line[2].device.name


def test_centroid_flips_nothing(circuit):
    plans, _ = plan_rows(circuit, Floorplan(ROWS, GROUPS, parts={"C1A": 2, "C2A": 2}))
    assert not any(unit.flipped for units in plans.values() for unit in units)


def test_mirror_of_an_odd_row(circuit):
    groups = ((("pair_low",), "mirror", ("C1A", "C2A", "LOAD")),)
    rows = ROWS[:3] + (("pair_low", ("sg13_lv_nmos", "sg13_lv_pmos")),) + ROWS[4:]
    with pytest.raises(ValueError, match="even number of units in each row, not 3"):
        plan_rows(circuit, Floorplan(rows, groups))


# SPLITTING
def test_split_width_on_the_grid(circuit):
    devices = {device.name: device for device in circuit.devices}
    half = drawn(devices["C1A"], {"C1A": 2})
    assert (half.w, half.m) == (2.03, 2)
    assert drawn(devices["C1A"], {"C1A": 4}).w == 1.015
    assert drawn(devices["C2A"], {"C1A": 2}) is devices["C2A"]


def test_split_width_off_the_grid(circuit):
    devices = {device.name: device for device in circuit.devices}
    with pytest.raises(ValueError, match="4060 nm does not split into 3 parts"):
        drawn(devices["C1A"], {"C1A": 3})


# FLOORPLAN ERRORS
def test_device_placed_twice(circuit):
    with pytest.raises(ValueError, match="places MD more than once"):
        plan_rows(circuit, Floorplan(ROWS, GROUPS, order={"pair_high": ("MD",)}))


def test_floorplan_names_a_missing_device(circuit):
    with pytest.raises(ValueError, match="names XYZ, which the netlist lacks"):
        plan_rows(circuit, Floorplan(ROWS, GROUPS, parts={"XYZ": 2}))


def test_device_in_a_row_of_another_model(circuit):
    with pytest.raises(ValueError, match="LOAD cannot join the row pair_high"):
        plan_rows(circuit, Floorplan(ROWS, GROUPS, order={"pair_high": ("LOAD",)}))


def test_odd_group_over_even_rows(circuit):
    groups = ((("pair_low", "pair_high"), "centroid", ("C1A", "C2A", "MD")),)
    with pytest.raises(ValueError, match="3 units of C1A C2A MD do not fill 2 rows"):
        plan_rows(circuit, Floorplan(ROWS, groups))


# PATTERNS
KINDS = ROOT / "tests" / "cases" / "layout_kinds.spice"


def test_pattern_takes_units_in_turn(circuit):
    groups = ((("pair_low",), "pattern", ("C1A C2A C2A C1A",)),)
    plans, _ = plan_rows(circuit, Floorplan(ROWS, groups, parts={"C1A": 2, "C2A": 2}))
    assert names(plans, "pair_low")[:6] == ["dummy_C1A.0", "C1A.0", "C2A.0", "C2A.1", "C1A.1", "dummy_C1A.1"]


def test_pattern_over_two_rows(circuit):
    groups = ((("pair_low", "pair_high"), "pattern", ("C1A C2A", "C2A C1A")),)
    plans, _ = plan_rows(circuit, Floorplan(ROWS, groups, parts={"C1A": 2, "C2A": 2}))
    assert [unit.device.name for unit in plans["pair_low"][1:3]] == ["C1A", "C2A"]
    assert [unit.device.name for unit in plans["pair_high"][1:3]] == ["C2A", "C1A"]


def test_pattern_names_a_device_too_often(circuit):
    groups = ((("pair_low",), "pattern", ("C1A C2A C1A",)),)
    with pytest.raises(ValueError, match="names C1A more often than it has units"):
        plan_rows(circuit, Floorplan(ROWS, groups))


def test_pattern_leaves_units_out(circuit):
    groups = ((("pair_low",), "pattern", ("C1A C2A C2A",)),)
    with pytest.raises(ValueError, match="leaves units of C1A out"):
        plan_rows(circuit, Floorplan(ROWS, groups, parts={"C1A": 2, "C2A": 2}))


def test_pattern_lines_against_rows(circuit):
    groups = ((("pair_low", "pair_high"), "pattern", ("C1A C2A",)),)
    with pytest.raises(ValueError, match="a pattern of 1 lines cannot fill the rows pair_low pair_high"):
        plan_rows(circuit, Floorplan(ROWS, groups))


def test_pattern_device_counts_as_placed(circuit):
    groups = ((("pair_low",), "pattern", ("C1A C2A",)),)
    with pytest.raises(ValueError, match="places C1A more than once"):
        plan_rows(circuit, Floorplan(ROWS, groups, order={"pair_high": ("C1A",)}))


# FINGERS
def test_split_shares_out_the_fingers():
    devices = {device.name: device for device in read_netlist(KINDS).devices}
    finger = drawn(devices["A1"], {"A1": 3})
    assert (finger.w, finger.ng, finger.m) == (3.84, 1, 3)
    assert finger.cell == "sg13_lv_nmos_w3840_l8000_ng1"


def test_split_keeps_fingers_that_do_not_share_out():
    devices = {device.name: device for device in read_netlist(KINDS).devices}
    part = drawn(devices["S1"], {"S1": 5})
    assert (part.w, part.ng, part.m) == (4.0, 4, 5)
