import csv
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "netlist" / "ztc_iref.spice"
DEVICES = ROOT / "tests" / "cases" / "ztc_iref_devices.csv"
PORTS = ["VDD", "VSS", "IOUT", "TRIM[4]", "TRIM[3]", "TRIM[2]", "TRIM[1]", "TRIM[0]"]

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos"}
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}
PROJECT_CELLS = {path.name for path in (ROOT / "cells").iterdir() if path.is_dir()}
IDEAL_PREFIXES = tuple("RCLVIEFGHB")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3,
         "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def to_number(text):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(meg|[tgkmunpf]?)", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_instance(line):
    tokens = line.split()
    params = {}
    nodes = []
    for token in tokens[1:]:
        if "=" in token:
            key, value = token.split("=", 1)
            params[key.lower()] = to_number(value)
        elif params:
            raise ValueError(f"node after parameters: {line!r}")
        else:
            nodes.append(token)
    if not nodes:
        raise ValueError(f"no model: {line!r}")
    model = nodes.pop()

    # pin count and required parameters per model
    if model in MOS_MODELS:
        count, required = 4, {"w", "l", "ng", "m"}
    elif model in RESISTOR_MODELS:
        count, required = 3, {"w", "l", "b", "m"}
    elif model in PROJECT_CELLS:
        count, required = len(nodes), set()
    else:
        raise ValueError(f"unknown model {model!r}: {line!r}")
    if len(nodes) != count:
        raise ValueError(f"{model} needs {count} nodes: {line!r}")
    missing = required - params.keys()
    if missing:
        raise ValueError(f"missing {sorted(missing)}: {line!r}")
    return {"name": tokens[0], "model": model, "nodes": nodes, "params": params}


def read_netlist(path):
    """Return the subcircuit name, ports, instances and ideal elements of a netlist file."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+"):
            if not lines:
                raise ValueError("continuation before any line")
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)

    name = None
    ports = []
    instances = {}
    ideal = []
    inside = False
    closed = False
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        word = text.split()[0].lower()
        if word == ".subckt":
            if name is not None:
                raise ValueError("more than one .subckt")
            _, name, *ports = text.split()
            inside = True
        elif word == ".ends":
            if not inside or text.lower() != ".ends":
                raise ValueError(f"stray line: {text!r}")
            inside = False
            closed = True
        elif not inside:
            raise ValueError(f"line outside the subcircuit: {text!r}")
        elif word.startswith("x"):
            instance = parse_instance(text)
            if instance["name"] in instances:
                raise ValueError(f"duplicate instance {instance['name']}")
            instances[instance["name"]] = instance
        elif word.startswith(tuple(prefix.lower() for prefix in IDEAL_PREFIXES)):
            ideal.append(text)
        else:
            raise ValueError(f"unexpected line: {text!r}")
    if not closed:
        raise ValueError("no .subckt ... .ends block")
    return name, ports, instances, ideal


def expected_devices():
    with DEVICES.open(newline="") as handle:
        return list(csv.DictReader(handle))


@pytest.fixture(scope="module")
def netlist():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run 'make netlist' first")
    return read_netlist(NETLIST)


def test_subckt_line(netlist):
    name, ports, _, _ = netlist
    assert name == "ztc_iref"
    assert ports == PORTS


@pytest.mark.parametrize("row", expected_devices(), ids=lambda row: row["instance"])
def test_device(netlist, row):
    instances = netlist[2]
    assert row["instance"] in instances, f"{row['instance']} is not in the netlist"
    instance = instances[row["instance"]]
    params = instance["params"]
    assert instance["model"] == row["model"]
    assert instance["nodes"] == row["nets"].split()
    assert params["w"] == pytest.approx(to_number(row["w"]), rel=1e-9)
    assert params["l"] == pytest.approx(to_number(row["l"]), rel=1e-9)
    extra = "ng" if instance["model"] in MOS_MODELS else "b"
    assert params[extra] == to_number(row["ng_or_b"])


def test_no_extra_devices(netlist):
    assert set(netlist[2]) == {row["instance"] for row in expected_devices()}


def test_multiplier_is_one(netlist):
    scaled = [name for name, instance in netlist[2].items()
              if instance["params"].get("m", 1.0) != 1.0]
    assert not scaled, f"m other than 1 on {scaled}"


def test_no_ideal_elements(netlist):
    assert not netlist[3], f"ideal elements in the cell: {netlist[3]}"


# READER ON BAD INPUT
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
    with pytest.raises(ValueError):
        read_netlist(garbled)
