import csv
from pathlib import Path

import pytest

from ztc import matching

ROOT = Path(__file__).resolve().parents[1]

from layout.netlist import read_netlist, spice_value

NETLIST = ROOT / "build" / "netlist" / "efuse_read.spice"
DEVICES = ROOT / "tests" / "cases" / "efuse_read_devices.csv"
REFERENCE_DEVICES = ROOT / "tests" / "cases" / "ztc_iref_devices.csv"
PORTS = ["VDD", "VSS", "FUSE", "RDEN", "Q", "READY", "TRIM[4]", "TRIM[3]", "TRIM[2]", "TRIM[1]", "TRIM[0]"]
OWN_CELLS = {"ztc_iref"}

# COMPARATOR PAIR, as sized by ztc pair
PAIR_DEVICE = "sg13_lv_nmos"
SIGMA_VOS_V = 3e-3
PAIR_CURRENT_A = 20e-6
PAIR_LEVEL = "if=20"
TOLERANCE = 0.05


def expected_rows(path=DEVICES):
    with path.open(newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.fixture(scope="module")
def circuit():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run 'make netlist' first")
    return read_netlist(NETLIST, "efuse_read")


def drawn(circuit):
    # SPICE names are case-insensitive, and xschem keeps the reference's instance as xref
    parts = circuit.devices + circuit.instances
    return {("X" + part.name).upper(): part for part in parts}


def test_subckt_line(circuit):
    assert circuit.name == "efuse_read"
    assert circuit.ports == PORTS


@pytest.mark.parametrize("row", expected_rows(), ids=lambda row: row["instance"])
def test_device(circuit, row):
    parts = drawn(circuit)
    assert row["instance"].upper() in parts, f"{row['instance']} is not in the netlist"
    part = parts[row["instance"].upper()]
    if row["model"] in OWN_CELLS:
        assert part.cell == row["model"]
        assert list(part.pins.values()) == row["nets"].split()
        assert not any(row[column] for column in ("w", "l", "ng_or_b", "m")), "an own cell takes no sizes"
        return
    assert part.model == row["model"]
    assert list(part.pins.values()) == row["nets"].split()
    assert part.w == pytest.approx(spice_value(row["w"]) * 1e6, rel=1e-9)
    assert part.l == pytest.approx(spice_value(row["l"]) * 1e6, rel=1e-9)
    count = part.ng if part.kind == "mos" else part.bends
    assert count == int(row["ng_or_b"])
    assert part.m == int(row["m"])


def test_no_extra_devices(circuit):
    assert set(drawn(circuit)) == {row["instance"].upper() for row in expected_rows()}


def test_reference_subcircuit_is_included(circuit):
    reference = read_netlist(NETLIST, "ztc_iref")
    assert reference.ports == ["VDD", "VSS", "IOUT", "TRIM[4]", "TRIM[3]", "TRIM[2]", "TRIM[1]", "TRIM[0]"]
    assert reference.instances == []
    assert {"X" + device.name for device in reference.devices} == {
        row["instance"] for row in expected_rows(REFERENCE_DEVICES)}


# COMPARATOR INPUT PAIR
@pytest.fixture(scope="module")
def pair_size(kit_build):
    return matching.size_pair(PAIR_DEVICE, SIGMA_VOS_V, PAIR_CURRENT_A, PAIR_LEVEL, None, kit_build)


@pytest.mark.parametrize("name", ["XC1A", "XC2A"])
def test_comparator_pair(circuit, pair_size, name):
    device = drawn(circuit)[name]
    assert device.model == PAIR_DEVICE
    assert device.l == pytest.approx(pair_size["l"], rel=TOLERANCE)
    assert device.w * device.m == pytest.approx(pair_size["w"], rel=TOLERANCE)
