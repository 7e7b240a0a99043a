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
