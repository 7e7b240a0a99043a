import csv
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

from conftest import load_script
from layout.netlist import parse_netlist, read_netlist, spice_value

NETLIST = ROOT / "build" / "netlist" / "gmc_filter.spice"
# Written by tests/cases/gmc_filter_devices.py from the frozen design netlist beside it, as its first line says.
DEVICES = ROOT / "tests" / "cases" / "gmc_filter_devices.csv"
REFERENCE = ROOT / "tests" / "cases" / "gmc_filter_reference.spice"
GENERATOR = ROOT / "tests" / "cases" / "gmc_filter_devices.py"
COLUMNS = ["instance", "model", "nets", "w", "l", "ng_or_b", "m"]
PORTS = ["VDD", "VSS", "VIN", "VOUT", "TRIM[4]", "TRIM[3]", "TRIM[2]", "TRIM[1]", "TRIM[0]"]

# TRIM STRING
STRING_TOP = "RS"
UNIT_PAIRS = 36
FIXED_PAIRS = 5
BITS = 5

# TRANSCONDUCTORS
MATCHED = {
    "input pair": ["A1", "B1", "A2", "B2"],
    "mirror load": ["LA1", "LB1", "LA2", "LB2"],
    "tail": [f"T{stage}{unit}" for stage in (1, 2) for unit in "ABCD"],
}


def read_cases(path=DEVICES):
    with path.open(newline="") as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        raise ValueError(f"{path.name}: columns {reader.fieldnames}, expected {COLUMNS}")
    rows = list(reader)
    for row in rows:
        if None in row or None in row.values():
            raise ValueError(f"{path.name}: row {row['instance']} does not have {len(COLUMNS)} fields")
    return rows


def case_text(rows):
    """A gmc_filter netlist holding exactly the devices of the case rows."""
    lines = [".subckt gmc_filter " + " ".join(PORTS)]
    for row in rows:
        count = {"rhigh": " b=", "rppd": " b=", "cap_cmim": ""}.get(row["model"], " ng=")
        count += row["ng_or_b"]
        lines.append(f"{row['instance']} {row['nets']} {row['model']} w={row['w']} l={row['l']}{count} m={row['m']}")
    return "\n".join(lines + [".ends"]) + "\n"


def microns(text):
    return round(spice_value(text) * 1e6, 3)


def drawn(circuit):
    return {("X" + device.name).upper(): device for device in circuit.devices}


def description(device):
    count = {"mos": device.ng, "res": device.bends}.get(device.kind)
    return (device.model, " ".join(device.pins.values()), device.w, device.l, count, device.m)


def expected(row):
    try:
        count = int(row["ng_or_b"]) if row["ng_or_b"] else None
        return (row["model"], row["nets"], microns(row["w"]), microns(row["l"]), count, int(row["m"]))
    except ValueError as error:
        raise ValueError(f"{row['instance']}: {error}") from None


def device_problems(circuit, rows):
    parts = drawn(circuit)
    wanted = {row["instance"].upper(): expected(row) for row in rows}
    problems = [f"{name} is in the case file but not in the netlist" for name in wanted if name not in parts]
    problems += [f"{name} is in the netlist but not in the case file" for name in parts if name not in wanted]
    for name in wanted.keys() & parts.keys():
        if description(parts[name]) != wanted[name]:
            problems.append(f"{name}: netlist {description(parts[name])}, case file {wanted[name]}")
    return sorted(problems)


def multiplied(circuit):
    return sorted(device.name for device in circuit.devices if device.m != 1)


def unequal_groups(circuit):
    devices = {device.name.upper(): device for device in circuit.devices}
    unequal = []
    for group, names in MATCHED.items():
        sizes = {(devices[name].model, devices[name].w, devices[name].l, devices[name].ng, devices[name].m)
                 for name in names}
        if len(sizes) != 1:
            unequal.append(group)
    return unequal


def unit_sizes(circuit):
    """Count and distinct sizes of the rhigh units and of the rppd units."""
    sizes = {}
    for device in circuit.devices:
        if device.kind == "res":
            count, seen = sizes.get(device.model, (0, set()))
            sizes[device.model] = (count + 1, seen | {(device.w, device.l, device.bends, device.m)})
    return sizes


def string_spans(circuit):
    """Unit pairs (rhigh, rppd) of the fixed part and of every trim segment, walking the string from its top to VSS."""
    devices = {device.name.upper(): device for device in circuit.devices}
    unused = [device for device in circuit.devices if device.kind == "res"]
    nets, models = [STRING_TOP], []
    while nets[-1] != "VSS":
        here = nets[-1]
        touching = [device for device in unused if here in (device.pins["plus"], device.pins["minus"])]
        if len(touching) != 1:
            raise ValueError(f"the string breaks or branches at {here} ({len(touching)} resistors reach it)")
        step = touching[0]
        unused.remove(step)
        nets.append(step.pins["minus"] if step.pins["plus"] == here else step.pins["plus"])
        models.append(step.model)
    if unused:
        raise ValueError(f"{' '.join(device.name for device in unused)} are off the string")

    position = {net: index for index, net in enumerate(nets)}

    def pairs(top, bottom):
        if top not in position or bottom not in position or position[top] >= position[bottom]:
            raise ValueError(f"{top} to {bottom} is not a span down the string")
        span = models[position[top]:position[bottom]]
        return span.count("rhigh"), span.count("rppd")

    switches = {bit: devices[f"S{bit}"] for bit in range(BITS)}
    spans = {"fixed": pairs(STRING_TOP, switches[BITS - 1].pins["d"])}
    for bit, switch in switches.items():
        spans[bit] = pairs(switch.pins["d"], switch.pins["s"])
    return spans


def switch_chain_breaks(circuit):
    devices = {device.name.upper(): device for device in circuit.devices}
    breaks = [f"S{bit} source {devices[f'S{bit}'].pins['s']} is not S{bit - 1} drain {devices[f'S{bit - 1}'].pins['d']}"
              for bit in range(1, BITS) if devices[f"S{bit}"].pins["s"] != devices[f"S{bit - 1}"].pins["d"]]
    if devices["S0"].pins["s"] != "VSS":
        breaks.append(f"S0 source is {devices['S0'].pins['s']}, not VSS")
    return breaks


# BUILT NETLIST
@pytest.fixture(scope="module")
def circuit():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run 'make netlist' first")
    return read_netlist(NETLIST, "gmc_filter")


def test_subckt_line(circuit):
    assert circuit.name == "gmc_filter"
    assert circuit.ports == PORTS
    assert circuit.instances == []


def test_devices(circuit):
    assert device_problems(circuit, read_cases()) == []


def test_no_multiplier(circuit):
    assert multiplied(circuit) == []


def test_transconductors_match(circuit):
    assert unequal_groups(circuit) == []


def test_string_units_equal(circuit):
    sizes = unit_sizes(circuit)
    assert sorted(sizes) == ["rhigh", "rppd"]
    for model, (count, seen) in sizes.items():
        assert count == UNIT_PAIRS, f"{count} {model} units"
        assert len(seen) == 1, f"{model} units of several sizes: {sorted(seen)}"


def test_trim_segments(circuit):
    expected_spans = {"fixed": (FIXED_PAIRS, FIXED_PAIRS)} | {bit: (2 ** bit, 2 ** bit) for bit in range(BITS)}
    assert string_spans(circuit) == expected_spans
    assert switch_chain_breaks(circuit) == []


# CASE FILE
def test_case_file_is_generated_from_the_reference():
    generator = load_script("gmc_filter_devices", GENERATOR)
    assert DEVICES.read_text() == generator.table(REFERENCE)


def test_reference_holds_the_design():
    assert device_problems(read_netlist(REFERENCE, "gmc_filter"), read_cases()) == []
    assert read_netlist(REFERENCE, "gmc_filter").ports == PORTS


# CHECKS ON ALTERED CASES
@pytest.fixture(scope="module")
def rows():
    return read_cases()


def altered(rows, instance, **changes):
    return parse_netlist(case_text([row | changes if row["instance"] == instance else row for row in rows]))


def test_case_rows_rebuild_the_case(rows):
    assert device_problems(parse_netlist(case_text(rows)), rows) == []


def test_missing_row_fails(rows, tmp_path):
    copy = tmp_path / "devices.csv"
    copy.write_text("".join(line for line in DEVICES.read_text().splitlines(keepends=True)
                            if not line.startswith("XB2,")))
    problems = device_problems(parse_netlist(case_text(rows)), read_cases(copy))
    assert problems == ["XB2 is in the netlist but not in the case file"]


def test_missing_device_fails(rows):
    circuit = parse_netlist(case_text([row for row in rows if row["instance"] != "XC2D"]))
    assert device_problems(circuit, rows) == ["XC2D is in the case file but not in the netlist"]


def test_swapped_nets_fail(rows):
    problems = device_problems(altered(rows, "XA1", nets="D1 VOUT T1X VSS"), rows)
    assert len(problems) == 1 and problems[0].startswith("XA1: netlist")


def test_garbled_row_fails(tmp_path):
    copy = tmp_path / "devices.csv"
    copy.write_text(DEVICES.read_text().replace("XP1,sg13_lv_pmos,NG PG VDD VDD,", "XP1,sg13_lv_pmos,NG PG VDD VDD"))
    with pytest.raises(ValueError, match="row XP1 does not have 7 fields"):
        read_cases(copy)


def test_garbled_value_fails(rows):
    garbled = [row | {"w": "wide"} if row["instance"] == "XP1" else row for row in rows]
    with pytest.raises(ValueError, match="XP1: 'wide' is not a SPICE number"):
        device_problems(parse_netlist(case_text(rows)), garbled)


def test_missing_case_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_cases(tmp_path / "none.csv")


def test_multiplier_of_two_fails(rows):
    assert multiplied(altered(rows, "XC1E", m="2")) == ["C1E"]


@pytest.mark.parametrize("instance", ["XA1", "XB2"])
def test_unequal_pair_fails(rows, instance):
    assert unequal_groups(altered(rows, instance, w="11.53u")) == ["input pair"]


@pytest.mark.parametrize("instance", ["XLA1", "XLB2"])
def test_unequal_load_fails(rows, instance):
    assert unequal_groups(altered(rows, instance, l="2.01u")) == ["mirror load"]


@pytest.mark.parametrize("instance, model", [("XRH1", "rhigh"), ("XRP36", "rppd")])
def test_unequal_unit_fails(rows, instance, model):
    sizes = unit_sizes(altered(rows, instance, l="6u"))
    assert len(sizes[model][1]) == 2


def test_switch_drain_one_resistor_up_fails(rows):
    circuit = altered(rows, "XS4", nets="R5 TRIM[4] T4 VSS")
    spans = string_spans(circuit)
    assert spans["fixed"] == (5, 4)
    assert spans[4] == (16, 17)


def test_segment_one_resistor_short_fails(rows):
    circuit = altered(rows, "XS2", nets="T3 TRIM[2] R33 VSS")
    assert string_spans(circuit)[2] == (4, 3)
    assert switch_chain_breaks(circuit) == ["S2 source R33 is not S1 drain T2"]


def test_broken_string_fails(rows):
    circuit = parse_netlist(case_text([row for row in rows if row["instance"] != "XRP20"]))
    with pytest.raises(ValueError, match="the string breaks or branches at R20"):
        string_spans(circuit)
