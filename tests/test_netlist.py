import csv
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

from layout.netlist import NetlistError, parse_netlist, read_netlist, spice_value

NETLIST = ROOT / "build" / "netlist" / "ztc_iref.spice"
DEVICES = ROOT / "tests" / "cases" / "ztc_iref_devices.csv"
PORTS = ["VDD", "VSS", "IOUT", "TRIM[4]", "TRIM[3]", "TRIM[2]", "TRIM[1]", "TRIM[0]"]


def expected_devices():
    with DEVICES.open(newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.fixture(scope="module")
def circuit():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run 'make netlist' first")
    return read_netlist(NETLIST, "ztc_iref")


def test_subckt_line(circuit):
    assert circuit.name == "ztc_iref"
    assert circuit.ports == PORTS


@pytest.mark.parametrize("row", expected_devices(), ids=lambda row: row["instance"])
def test_device(circuit, row):
    devices = {"X" + device.name: device for device in circuit.devices}
    assert row["instance"] in devices, f"{row['instance']} is not in the netlist"
    device = devices[row["instance"]]
    assert device.model == row["model"]
    assert list(device.pins.values()) == row["nets"].split()
    assert device.w == pytest.approx(spice_value(row["w"]) * 1e6, rel=1e-9)
    assert device.l == pytest.approx(spice_value(row["l"]) * 1e6, rel=1e-9)
    count = device.ng if device.kind == "mos" else device.bends
    assert count == int(row["ng_or_b"])
    assert device.m == int(row["m"])


def test_no_extra_devices(circuit):
    assert {"X" + device.name for device in circuit.devices} == {row["instance"] for row in expected_devices()}


def test_own_subcircuit_raises(circuit):
    # an own subcircuit never carries m=
    text = NETLIST.read_text().replace(".ends", "XSUB VDD VSS ztc_iref m=2\n.ends")
    with pytest.raises(NetlistError, match="XSUB"):
        parse_netlist(text, "ztc_iref")


# READER ON BAD INPUT
def test_ideal_element_raises(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run 'make netlist' first")
    text = NETLIST.read_text().replace(".ends", "R9 VR VSS 1k\n.ends")
    garbled = tmp_path / "ideal.spice"
    garbled.write_text(text)
    with pytest.raises(NetlistError, match="R9"):
        read_netlist(garbled, "ztc_iref")


@pytest.mark.parametrize("keep", [0.3, 0.5, 0.9, -1])
def test_truncated_line_raises(tmp_path, keep):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run 'make netlist' first")
    lines = NETLIST.read_text().splitlines()
    index = next(number for number, line in enumerate(lines) if line.startswith("XMZ "))
    line = lines[index]
    lines[index] = line[:keep] if keep == -1 else line[: int(len(line) * keep)]
    garbled = tmp_path / "garbled.spice"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(NetlistError):
        read_netlist(garbled, "ztc_iref")
