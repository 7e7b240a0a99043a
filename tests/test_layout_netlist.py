from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

from layout.extracted import ExtractionError, pair_imbalance, parse_extracted, read_extracted, wiring_capacitance
from layout.netlist import Instance, NetlistError, parse_netlist, read_netlist, spice_value

CASE = ROOT / "tests" / "cases" / "layout_netlist.spice"
HIERARCHY_CASE = ROOT / "tests" / "cases" / "layout_hierarchy.spice"
EXTRACTED_CASE = ROOT / "tests" / "cases" / "extracted_divider.spice"
BUILT = ROOT / "build" / "extracted" / "ztc_iref.spice"


def case_text():
    return CASE.read_text()


# READING
def test_reads_ports_and_devices():
    circuit = read_netlist(CASE, "pair")
    assert circuit.name == "pair"
    assert circuit.ports == ["VDD", "VSS", "INP", "INN", "OUT"]
    assert [device.name for device in circuit.devices] == ["M1", "M2", "M3", "R1", "R2"]


def test_mos_sizes_and_pins():
    devices = {device.name: device for device in read_netlist(CASE).devices}
    first = devices["M1"]
    assert first.model == "sg13_lv_nmos" and first.kind == "mos"
    assert first.pins == {"d": "OUT", "g": "INP", "s": "TAIL", "b": "VSS"}
    assert (first.w, first.l, first.ng, first.m) == (2.0, 0.13, 2, 1)
    assert devices["M3"].m == 2
    assert first.cell == "sg13_lv_nmos_w2000_l130_ng2"


def test_continuation_and_exponent_give_the_same_cell():
    devices = {device.name: device for device in read_netlist(CASE).devices}
    assert devices["M2"].pins["d"] == "MID"
    assert devices["M2"].cell == devices["M1"].cell


def test_resistors():
    devices = {device.name: device for device in read_netlist(CASE).devices}
    assert devices["R1"].kind == "res"
    assert devices["R1"].pins == {"plus": "TAIL", "minus": "VSS", "body": "VSS"}
    assert devices["R1"].cell == "rppd_w500_l27400"
    assert devices["R2"].cell == "rhigh_w500_l1760"


def test_thick_oxide_switch_and_mim_capacitor():
    text = case_text().replace(".ends", "XS1 TAIL EN VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 m=1\n"
                                        "XC1 OUT VSS cap_cmim w=28.9u l=28.9u m=1\n.ends")
    devices = {device.name: device for device in parse_netlist(text).devices}
    assert devices["S1"].kind == "mos"
    assert (devices["S1"].w, devices["S1"].l, devices["S1"].ng) == (20.0, 0.45, 4)
    assert devices["C1"].kind == "cap"
    assert devices["C1"].pins == {"top": "OUT", "bottom": "VSS"}
    assert devices["C1"].cell == "cap_cmim_w28900_l28900"


def test_capacitor_with_a_body_net_raises():
    text = case_text().replace(".ends", "XC1 OUT VSS VSS cap_cmim w=28.9u l=28.9u m=1\n.ends")
    with pytest.raises(NetlistError, match=r"line 10: XC1 has 3 nets, cap_cmim needs 2 \(top bottom\)"):
        parse_netlist(text)


def test_nets_start_with_the_ports():
    nets = read_netlist(CASE).nets()
    assert nets[:5] == ["VDD", "VSS", "INP", "INN", "OUT"]
    assert set(nets[5:]) == {"TAIL", "MID"}


def test_spice_values():
    assert spice_value("27.4u") == pytest.approx(27.4e-6)
    assert spice_value("130n") == pytest.approx(0.13e-6)
    assert spice_value("2e-6") == pytest.approx(2e-6)
    assert spice_value("1meg") == pytest.approx(1e6)


# ERRORS
def test_garbled_line():
    text = case_text().replace("w=1.6u l=4u ng=1 m=2", "w=1.6u l 4u ng=1 m=2")
    with pytest.raises(NetlistError, match=r"line 7: cannot read 'XM3"):
        parse_netlist(text)


def test_garbled_value():
    text = case_text().replace("w=1.6u", "w=wide")
    with pytest.raises(NetlistError, match=r"line 7: XM3: 'wide' is not a SPICE number"):
        parse_netlist(text)


def test_missing_size():
    text = case_text().replace("XR1 TAIL VSS VSS rppd w=0.5u l=27.4u", "XR1 TAIL VSS VSS rppd w=0.5u")
    with pytest.raises(NetlistError, match=r"line 8: XR1 has no l"):
        parse_netlist(text)


def test_unknown_model():
    text = case_text().replace("XM1 OUT INP TAIL VSS sg13_lv_nmos", "XM1 OUT INP TAIL VSS nokit_nmos")
    with pytest.raises(NetlistError, match=r"line 4: XM1 uses model 'nokit_nmos'"):
        parse_netlist(text)


def test_error_names_the_file(tmp_path):
    path = tmp_path / "broken.spice"
    path.write_text(case_text().replace("sg13_lv_pmos", "nokit_nmos"))
    with pytest.raises(NetlistError, match="broken.spice: line 7"):
        read_netlist(path)


def test_missing_subcircuit():
    with pytest.raises(NetlistError, match="no .subckt nokit"):
        parse_netlist(case_text(), "nokit")


# OWN CELLS
def hierarchy_text():
    return HIERARCHY_CASE.read_text()


def test_reads_an_instance_of_an_own_cell():
    circuit = read_netlist(HIERARCHY_CASE, "top")
    assert circuit.instances == [Instance(name="amp", cell="pair",
                                          pins={"VDD": "VDD", "VSS": "VSS", "INP": "IN", "INN": "MID", "OUT": "OUT"})]
    assert [device.name for device in circuit.devices] == ["M9"]
    assert circuit.nets() == ["VDD", "VSS", "IN", "OUT", "MID"]


def test_first_subckt_is_the_top_and_the_cell_reads_alone():
    assert read_netlist(HIERARCHY_CASE).name == "top"
    inner = read_netlist(HIERARCHY_CASE, "pair")
    assert [device.name for device in inner.devices] == ["M1", "M2", "M3", "R1"]
    assert inner.instances == []


def test_own_cell_with_m_raises():
    text = hierarchy_text().replace("OUT pair", "OUT pair m=2")
    with pytest.raises(NetlistError, match=r"line 4: xamp sets m=2 on the own cell pair"):
        parse_netlist(text, "top")


def test_own_cell_with_a_missing_net_raises():
    text = hierarchy_text().replace("xamp VDD VSS IN MID OUT pair", "xamp VDD VSS IN MID pair")
    with pytest.raises(NetlistError, match=r"line 4: xamp has 4 nets, pair needs 5"):
        parse_netlist(text, "top")


def test_own_cell_with_an_extra_net_raises():
    text = hierarchy_text().replace("xamp VDD VSS IN MID OUT pair", "xamp VDD VSS IN MID OUT OUT pair")
    with pytest.raises(NetlistError, match=r"line 4: xamp has 6 nets, pair needs 5"):
        parse_netlist(text, "top")


def test_undefined_cell_raises():
    text = hierarchy_text().split("* expanding")[0]
    with pytest.raises(NetlistError, match=r"line 4: xamp uses model 'pair', which is neither"):
        parse_netlist(text, "top")


def test_cell_inside_itself_raises():
    text = hierarchy_text().replace("OUT pair\n", "OUT top\n")
    with pytest.raises(NetlistError, match=r"line 4: xamp places top inside itself"):
        parse_netlist(text, "top")


# EXTRACTED NETLIST
def test_extracted_case():
    extraction = read_extracted(EXTRACTED_CASE)
    assert extraction.floating == []
    assert extraction.resistors == {"rppd": 1, "rhigh": 1}


def test_one_floating_net():
    text = EXTRACTED_CASE.read_text().replace(".ends", "Rfloat0 net_1_6_5_37 0 1e15\n.ends")
    assert parse_extracted(text).floating == ["net_1_6_5_37"]


def test_garbled_floating_line():
    text = EXTRACTED_CASE.read_text().replace(".ends", "Rfloat0 net_1_6_5_37 1e15\n.ends")
    with pytest.raises(ExtractionError, match="line 8: cannot read 'Rfloat0"):
        parse_extracted(text)


def test_truncated_extraction():
    text = EXTRACTED_CASE.read_text().replace(".ends divider", "")
    with pytest.raises(ExtractionError, match="not one .subckt"):
        parse_extracted(text)


def test_missing_extraction(tmp_path):
    with pytest.raises(ExtractionError, match="none.spice is missing"):
        read_extracted(tmp_path / "none.spice")


# WIRING CAPACITANCE
def test_wiring_capacitance_adds_up_at_each_net():
    totals = wiring_capacitance(EXTRACTED_CASE.read_text())
    assert totals["out"] == pytest.approx(1.231e-15)
    assert totals["vss"] == pytest.approx(1.2e-15)
    assert totals["vdd"] == pytest.approx(3.1e-17)


def test_garbled_capacitor_line():
    text = EXTRACTED_CASE.read_text().replace("Cw1 VDD OUT 3.1e-17", "Cw1 VDD OUT 3.1e-17x")
    with pytest.raises(ExtractionError, match="line 7: cannot read 'Cw1"):
        wiring_capacitance(text)


def test_capacitor_line_without_value():
    text = EXTRACTED_CASE.read_text().replace("Cw1 VDD OUT 3.1e-17", "Cw1 VDD OUT")
    with pytest.raises(ExtractionError, match="line 7"):
        wiring_capacitance(text)


# 5 % is the bound that the read path's matched pairs are held to.
@pytest.mark.parametrize("first, second", [(100e-15, 104.9e-15), (104.9e-15, 100e-15)])
def test_pair_just_inside(first, second):
    assert pair_imbalance({"a": first, "b": second}, "A", "B") == pytest.approx(0.049)


@pytest.mark.parametrize("first, second", [(100e-15, 105.1e-15), (105.1e-15, 100e-15)])
def test_pair_just_outside(first, second):
    assert pair_imbalance({"a": first, "b": second}, "A", "B") == pytest.approx(0.051)


def test_pair_with_a_missing_net():
    with pytest.raises(ExtractionError, match="no wiring capacitance at B"):
        pair_imbalance({"a": 1e-15}, "A", "B")


# BUILT LAYOUT
@pytest.fixture(scope="module")
def built():
    try:
        return read_extracted(BUILT)
    except ExtractionError as error:
        pytest.fail(f"{error}; run 'make extracted' first")


# Magic extracts the body of every rppd and rhigh as a node of its own, which only
# capacitors reach, so each resistor brings one Rfloat net that no wire can tie.
BODIES = {"rppd": 11, "rhigh": 2}  # the string and its dummies


@pytest.mark.xfail(strict=True, raises=AssertionError,
                   reason=f"listed miss: {sum(BODIES.values())} Rfloat nets, the bodies of the "
                          f"{BODIES['rppd']} rppd and {BODIES['rhigh']} rhigh of the string and its dummies")
def test_built_layout_has_no_floating_net(built):
    assert built.floating == []


def test_built_layout_floats_only_resistor_bodies(built):
    assert len(built.floating) == sum(built.resistors.values()), f"floating nets: {' '.join(built.floating)}"


def test_built_layout_floats_the_listed_bodies(built):
    assert built.resistors == BODIES
    assert len(built.floating) == sum(BODIES.values()), f"floating nets: {' '.join(built.floating)}"


# SUBCIRCUITS OF THE SAME FILE
HIERARCHY = ROOT / "tests" / "cases" / "layout_holder.spice"


def test_instance_of_a_subcircuit_of_the_file():
    circuit = read_netlist(HIERARCHY, "holder")
    assert [device.name for device in circuit.devices] == ["MD"]
    assert len(circuit.instances) == 1
    instance = circuit.instances[0]
    assert (instance.name, instance.cell, instance.nets) == ("pair", "pair", ["VDD", "VSS", "BIAS", "BIAS", "OUT"])
    assert circuit.nets() == ["VDD", "VSS", "OUT", "BIAS"]


def test_subcircuit_read_alone():
    circuit = read_netlist(HIERARCHY, "pair")
    assert [device.name for device in circuit.devices] == ["M1", "M2", "M3"]
    assert circuit.instances == []


def test_instance_with_a_net_too_few():
    text = HIERARCHY.read_text().replace("xpair VDD VSS BIAS BIAS OUT pair", "xpair VDD VSS BIAS OUT pair")
    with pytest.raises(NetlistError, match="line 4: xpair has 4 nets, pair needs 5"):
        parse_netlist(text, "holder")


def test_instance_with_a_multiplier():
    text = HIERARCHY.read_text().replace("BIAS OUT pair", "BIAS OUT pair m=2")
    with pytest.raises(NetlistError, match="line 4: xpair sets m=2 on the own cell pair"):
        parse_netlist(text, "holder")


def test_instance_of_a_missing_subcircuit():
    text = HIERARCHY.read_text().replace("BIAS OUT pair", "BIAS OUT nothere")
    with pytest.raises(NetlistError, match="line 4: xpair uses model 'nothere'"):
        parse_netlist(text, "holder")


# THICK-OXIDE SWITCHES AND MIM CAPACITORS
KINDS_CASE = ROOT / "tests" / "cases" / "layout_kinds.spice"


def test_switch_and_capacitor_cells():
    devices = {device.name: device for device in read_netlist(KINDS_CASE).devices}
    assert devices["S1"].cell == "sg13_hv_nmos_w20000_l450_ng4"
    assert devices["C1"].pins == {"top": "OUT", "bottom": "VSS"}
    assert devices["C2"].cell == devices["C1"].cell == "cap_cmim_w28900_l28900"


def test_mim_capacitor_without_a_length():
    text = KINDS_CASE.read_text().replace("+ l=28.9u m=1", "+ m=1")
    with pytest.raises(NetlistError, match=r"line 6: XC2 has no l"):
        parse_netlist(text)


def test_other_capacitor_is_refused():
    text = KINDS_CASE.read_text().replace("XC1 OUT VSS cap_cmim", "XC1 OUT VSS cap_rfcmim")
    with pytest.raises(NetlistError, match=r"line 5: XC1 uses model 'cap_rfcmim'"):
        parse_netlist(text)
