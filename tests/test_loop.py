import math
from pathlib import Path

import pytest

from conftest import load_script, simulate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NETLIST = ROOT / "build" / "netlist" / "ztc_iref.spice"

loop = load_script("loop", ROOT / "benches" / "ztc_iref" / "loop.py")

VDD = 1.2
STANDIN = {"i_out": 5e-6, "gm_ota": 1e-4, "r_ota": 1e6, "c_ota": 10e-12, "k_gates": 1.0, "r_gates": 10e3,
           "c_gates": 10e-12, "step4": 0.0, "step0": 0.0, "w_gate": 0.15e-6, "l_gate": 0.13e-6}
CODE_BITS = {0: (0, 0), 16: (1, 0), 31: (1, 1)}  # TRIM[4], TRIM[0]


def header(folder, params, temp=27, corner="mos_tt"):
    lines = ["* stand-in corner", f".lib cornerMOSlv.lib {corner}", f".param vdd={VDD}", f".temp {temp}"]
    lines += [f".param {key}={value:.9g}" for key, value in params.items()]
    path = folder / "header.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def standin(tmp_path, **changes):
    params = STANDIN | changes
    return loop.measure(tmp_path, header(tmp_path, params), CASES / "standin_loop.spice"), params


# HAND CALCULATION
def two_pole(params, code):
    """DC gain, unity-gain frequency and phase margin of the stand-in's loop at a trim code."""
    bit4, bit0 = CODE_BITS[code]
    gain = params["gm_ota"] * params["r_ota"] * params["k_gates"] * (1 + params["step4"] * bit4 + params["step0"] * bit0)
    pole1 = 1 / (2 * math.pi * params["r_ota"] * (params["c_ota"] + params.get("c_gate", 0)))
    pole2 = 1 / (2 * math.pi * params["r_gates"] * params["c_gates"])

    def magnitude(frequency):
        return gain / math.hypot(1, frequency / pole1) / math.hypot(1, frequency / pole2)

    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    unity = math.sqrt(low * high)
    margin = 180 - math.degrees(math.atan(unity / pole1) + math.atan(unity / pole2))
    return 20 * math.log10(gain), unity / 1e6, margin


def test_two_pole_loop_against_hand_calculation(tmp_path):
    (codes, summary), params = standin(tmp_path)
    gain_db, unity_mhz, margin = two_pole(params, 16)
    assert 30 < margin < 70, "the stand-in should sit in a useful range"
    assert codes[16]["pm_deg"] == pytest.approx(margin, abs=2)
    assert codes[16]["ugf_mhz"] == pytest.approx(unity_mhz, rel=0.02)
    assert codes[16]["loop_gain_db"] == pytest.approx(gain_db, abs=0.1)

    # with the loop open the OTA sees only its own load, so its gain is gm r at 1 Hz
    ota = params["gm_ota"] * params["r_ota"] / abs(complex(1, 2 * math.pi * params["r_ota"] * params["c_ota"]))
    assert codes[16]["ota_gain_db"] == pytest.approx(20 * math.log10(ota), abs=0.1)


def gate_capacitance(folder, params):
    """Capacitance of the stand-in's gate device at 0 V, from its AC current at 10 kHz."""
    deck = ["gate capacitance", ".lib cornerMOSlv.lib mos_tt",
            f"xgate 0 g 0 0 sg13_lv_nmos w={params['w_gate']:.6g} l={params['l_gate']:.6g} ng=1 m=1",
            "vg g 0 dc 0 ac 1", ".control", "set num_threads=1", "ac lin 1 10k 10k",
            "let c_gate = mag(i(vg)) / (2 * pi * 10e3)", "print c_gate", ".endc", ".end"]
    return run_deck(folder, "gate.sp", deck, ["c_gate"])["c_gate"]


def test_loaded_break_against_hand_calculation(tmp_path):
    # A gate load of the size of the OTA's own capacitance makes the voltage injection
    # alone read the loop wrongly, so the current injection has to carry its share.
    params = STANDIN | {"w_gate": 100e-6, "l_gate": 10e-6, "c_ota": 2e-12}
    params["c_gate"] = gate_capacitance(tmp_path, params)
    assert params["c_gate"] > 0.5 * params["c_ota"]
    (codes, summary), _ = standin(tmp_path, w_gate=params["w_gate"], l_gate=params["l_gate"], c_ota=params["c_ota"])
    gain_db, unity_mhz, margin = two_pole(params, 16)
    assert codes[16]["pm_deg"] == pytest.approx(margin, abs=2)
    assert codes[16]["ugf_mhz"] == pytest.approx(unity_mhz, rel=0.02)


# The follower gain grows with the code in one case and falls in the other, so the least
# margin lies at code 31 in the first and at code 0 in the second.
@pytest.mark.parametrize("steps, worst", [((0.5, 0.3), 31), ((-0.3, -0.3), 0)])
def test_least_margin_over_codes(tmp_path, steps, worst):
    (codes, summary), params = standin(tmp_path, step4=steps[0], step0=steps[1])
    margins = {code: two_pole(params, code)[2] for code in codes}
    assert min(margins, key=margins.get) == worst
    assert summary["pm_code"] == worst
    assert summary["pm_deg"] == pytest.approx(margins[worst], abs=2)
    assert summary["loop_gain_db"] == pytest.approx(min(two_pole(params, code)[0] for code in codes), abs=0.1)
    assert summary["ugf_mhz"] == pytest.approx(max(two_pole(params, code)[1] for code in codes), rel=0.02)


def test_no_unity_gain_crossing_fails(tmp_path):
    with pytest.raises(loop.LoopError):
        standin(tmp_path, k_gates=0.005)


def test_positive_feedback_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="not positive"):
        standin(tmp_path, k_gates=-1.0)


def test_reference_not_started_fails(tmp_path):
    with pytest.raises(loop.LoopError, match="not started"):
        standin(tmp_path, i_out=1e-9)


# NETLIST SURGERY
def test_open_loop_moves_only_the_mirror_gates():
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run 'make netlist' first")
    opened = loop.open_loop(NETLIST.read_text())
    moved = {line.split()[0] for line in opened.splitlines()
             if line.startswith("X") and " pg_gates " in f" {line.lower()} "}
    assert moved == {"XM1", "XM2", "XM3", "XM4"}
    assert opened.lower().count(".subckt ztc_iref_open ") == 1
    assert " pg pg_gates" in opened.lower().splitlines()[1]


def test_open_loop_without_the_cell_fails():
    with pytest.raises(loop.LoopError, match="no subcircuit"):
        loop.open_loop(".subckt nokit_cell A B\nR1 A B 1k\n.ends\n")


def test_open_loop_without_an_input_on_the_node_fails():
    with pytest.raises(loop.LoopError, match="cannot be broken"):
        loop.open_loop(".subckt ztc_iref VDD VSS\nXM1 PG VDD VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n")


def test_garbled_log_fails():
    log = "iref_ua = 5\n" + "\n".join(f"{name}_c{code} = 1" for code in loop.CODES for name in loop.FIGURES)
    assert loop.read_codes(log)[16]["pm_deg"] == 1
    with pytest.raises(loop.LoopError, match="unreadable"):
        loop.read_codes(log.replace("pm_deg_c16 = 1", "pm_deg_c16 = nan%"))
    with pytest.raises(loop.LoopError, match="no pm_deg"):
        loop.read_codes(log.replace("pm_deg_c16 = 1", ""))
    with pytest.raises(loop.LoopError, match="Error"):
        loop.read_codes(log + "\nError: measure ugf failed")



def test_unknown_command_in_the_deck_fails(tmp_path):
    # ngspice exits 0 here and prints no "Error"
    deck = tmp_path / "loop_run.sp"
    deck.write_text("unknown command\nr1 a 0 1k\nv1 a 0 1\n.control\nop\nfrobnicate\n.endc\n.end\n")
    with pytest.raises(loop.LoopError, match="frobnicate: no such command"):
        loop.simulate(deck)

# OTA GAIN AGAINST THE OTA ALONE
OTA_DEVICES = ("XMA", "XMB", "XLA", "XLB", "XMT", "XSK")
OTA_NODES = ("vr", "vgb", "nb", "s", "pg", "nd", "nt")


def run_deck(folder, name, lines, names):
    return simulate(folder, name, "\n".join(lines) + "\n", names)


def test_ota_gain_against_the_ota_alone(tmp_path):
    if not NETLIST.is_file():
        pytest.fail(f"{NETLIST} is missing, run 'make netlist' first")
    corner = [".lib cornerMOSlv.lib mos_tt", ".lib cornerRES.lib res_typ", ".temp 27", f".param vdd={VDD}"]

    # operating point of the closed loop at code 16
    deck = ["ztc_iref operating point", *corner, f".include {NETLIST}", "vdd vdd 0 {vdd}", "vout iout 0 0.6",
            "xdut vdd 0 iout vdd 0 0 0 0 ztc_iref", ".control", "set num_threads=1", "op"]
    deck += [f"let {node} = v(xdut.{node})" for node in OTA_NODES] + ["print " + " ".join(OTA_NODES), ".endc", ".end"]
    bias = run_deck(tmp_path, "op.sp", deck, OTA_NODES)

    # OTA alone: the cell's own OTA devices, inputs and tail gate held at their operating voltages
    lines = {line.split()[0]: line.split() for line in NETLIST.read_text().splitlines() if line.startswith("X")}
    ota = ["ztc_iref OTA alone", *corner, "vdd VDD 0 {vdd}", "vss VSS 0 0"]
    for name in OTA_DEVICES:
        ota.append(" ".join(lines[name]))
    ota += [f"vgb VGB 0 {bias['vgb']:.9g}", f"vr VR VGB dc {bias['vr'] - bias['vgb']:.9g} ac 1",
            f"vnb NB 0 {bias['nb']:.9g}", f"vs S 0 {bias['s']:.9g}",
            ".control", "set num_threads=1", "op", "let pg_alone = v(pg)", "print pg_alone",
            "ac lin 1 1 1", "let ota_alone_db = db(v(pg))", "print ota_alone_db", ".endc", ".end"]
    alone = run_deck(tmp_path, "ota.sp", ota, ["pg_alone", "ota_alone_db"])

    # the OTA alone must sit where it sits in the loop, or its gain is read elsewhere
    assert alone["pg_alone"] == pytest.approx(bias["pg"], abs=0.02)

    header_path = tmp_path / "header.spice"
    header_path.write_text("\n".join(["* typical"] + corner) + "\n")
    codes, _ = loop.measure(tmp_path, header_path, NETLIST)
    assert codes[16]["ota_gain_db"] == pytest.approx(alone["ota_alone_db"], abs=1)
