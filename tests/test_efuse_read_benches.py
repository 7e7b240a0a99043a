import tomllib

import pytest

from conftest import ROOT, TYPICAL, BenchError, load_script, printed_names, read_figures, run_bench

BENCHES = ROOT / "benches" / "efuse_read"
STANDIN = "standin_efuse_read.spice"

# The intact fuse is a kit rsil strip, so the header loads the resistor models as well.
CORNER = TYPICAL | {"libs": TYPICAL["libs"] + ["cornerRES.lib res_typ"]}

READ_FIGURES = ["intact_ok", "blown_ok", "t_read_ns", "rtrip_ohm", "margin", "rtrip_repeat_ok", "t_strobe_ns",
                "r_strip_ohm", "rtrip_q0_ohm", "rtrip_q1_ohm", "margin_own_fuse"]
SEARCH_FIGURES = ["rtrip_q0_ohm", "rtrip_q1_ohm", "rtrip_ohm", "margin", "margin_own_fuse"]

# Seven halvings of 200 ohm to 5 kohm on a log scale leave the geometric middle of the last
# bracket within 1.26 % of the trip resistance.
BISECTION_REL = 1.3e-2

# The stand-in switches at the first time point past its delay, and the reads take steps of up
# to 0.25 ns.
DELAY_ABS_NS = 0.25


def standin(r_trip=1000, r_trip_set=None, delay_rise=12, delay_fall=19, delay_strobe=10, clear_enable=1, start_us=0,
            ramp_us=0, ready_us=None, early_bit=1, gate=1, clear_unready=1, q_start=0):
    """Stand-in parameters: a 50 uA read current, trip resistances from a cleared and a set latch,
    delays in ns from the read enable, READY at start_us unless ready_us says otherwise, and the
    bit read before the current flows."""
    return {"i_read": 50e-6, "r_trip": r_trip, "r_trip_set": r_trip if r_trip_set is None else r_trip_set,
            "delay_rise": delay_rise, "delay_fall": delay_fall, "delay_strobe": delay_strobe,
            "clear_enable": clear_enable, "start_us": start_us, "ramp_us": ramp_us,
            "ready_us": start_us if ready_us is None else ready_us, "early_bit": early_bit, "gate": gate,
            "clear_unready": clear_unready, "q_start": q_start}


def read(folder, names, text=None, temp=None, **params):
    corner = CORNER if temp is None else CORNER | {"temp": temp}
    return run_bench(folder, "read", STANDIN, standin(**params), names, text, corner=corner, benches=BENCHES)


def powerup(folder, names, text=None, **params):
    return run_bench(folder, "powerup", STANDIN, standin(**params), names, text, corner=CORNER, benches=BENCHES)


def early(folder, names, text=None, **params):
    return run_bench(folder, "early", STANDIN, standin(**params), names, text, corner=CORNER, benches=BENCHES)


def margin(r_trip, r_fuse=200):
    return min(r_trip / r_fuse, 5000 / r_trip)


def strip_ohm(temp):
    """The intact strip as a hand calculation: rsil's 7 ohm/sq over 13.52 um by 0.52 um (0.5 um drawn, 0.01 um
    from the subcircuit and 0.01 um from the model), two ends of 4.5 ohm um / 0.5 um, and the
    model's TC1 3100 ppm/K and TC2 0.3 ppm/K^2 from 27 C."""
    rise = temp - 27
    return (7 * 13.52 / 0.52 + 2 * 4.5 / 0.5) * (1 + 3100e-6 * rise + 0.3e-6 * rise**2)


def no_search(folder):
    log = (folder / "ngspice.log").read_text()
    assert "200 ohm must read intact and 5 kohm blown from either latch state" in log
    with pytest.raises(BenchError, match="no figure.*margin"):
        read_figures(log, SEARCH_FIGURES)


# READ MARGIN
# Rtrip 2 % inside and 2 % past each margin limit of 2 (2.5 kohm and 400 ohm).
@pytest.mark.parametrize("r_trip, inside", [(2450, True), (2550, False), (408, True), (392, False)])
def test_margin_limits(tmp_path, r_trip, inside):
    figures = read(tmp_path, READ_FIGURES, r_trip=r_trip)
    assert figures["intact_ok"] == 1
    assert figures["blown_ok"] == 1
    assert figures["rtrip_repeat_ok"] == 1
    assert figures["rtrip_ohm"] == pytest.approx(r_trip, rel=BISECTION_REL)
    assert figures["rtrip_q0_ohm"] == pytest.approx(r_trip, rel=BISECTION_REL)
    assert figures["rtrip_q1_ohm"] == pytest.approx(r_trip, rel=BISECTION_REL)
    assert figures["margin"] == pytest.approx(margin(r_trip), rel=BISECTION_REL)
    assert (figures["margin"] >= 2) == inside


# Rtrip just above 200 ohm: every trial from a cleared latch reads blown, so the bench tries
# 200 ohm itself. Counted transients: the reads, seven halvings, 200 ohm, the repeat and the two
# ends of the bracket from a set latch.
def test_trip_just_above_low_end(tmp_path):
    figures = read(tmp_path, READ_FIGURES, r_trip=203)
    assert figures["rtrip_ohm"] == pytest.approx(203, rel=BISECTION_REL)
    assert figures["rtrip_q1_ohm"] == pytest.approx(203, rel=BISECTION_REL)
    assert figures["rtrip_repeat_ok"] == 1
    assert (tmp_path / "ngspice.log").read_text().count("No. of Data Rows") == 12


# Rtrip below the intact strip (200 ohm at 27 C) and above the blown fuse
@pytest.mark.parametrize("r_trip, intact_ok, blown_ok", [(150, 0, 1), (6000, 1, 0)])
def test_search_ends_fail(tmp_path, r_trip, intact_ok, blown_ok):
    figures = read(tmp_path, ["intact_ok", "blown_ok"], r_trip=r_trip)
    assert figures["intact_ok"] == intact_ok
    assert figures["blown_ok"] == blown_ok
    for name in ("t_read_ns", "rtrip_repeat_ok") + tuple(SEARCH_FIGURES):
        assert name not in figures
    no_search(tmp_path)


# STARTING BIT
# Unequal trips from a cleared and a set latch, in both orders: the lower one sets the margin.
@pytest.mark.parametrize("cleared, set_", [(1000, 900), (900, 1000)])
def test_worse_starting_bit_low_side(tmp_path, cleared, set_):
    figures = read(tmp_path, READ_FIGURES, r_trip=cleared, r_trip_set=set_)
    assert figures["rtrip_q0_ohm"] == pytest.approx(cleared, rel=BISECTION_REL)
    assert figures["rtrip_q1_ohm"] == pytest.approx(set_, rel=BISECTION_REL)
    assert figures["rtrip_ohm"] == pytest.approx(900, rel=BISECTION_REL)
    assert figures["margin"] == pytest.approx(margin(900), rel=BISECTION_REL)
    assert figures["rtrip_repeat_ok"] == 1


# Both trips above the geometric middle of 200 ohm and 5 kohm, in both orders: the higher one
# sets the margin below 2, where the lower one alone would give 2.04.
@pytest.mark.parametrize("cleared, set_", [(2450, 2600), (2600, 2450)])
def test_worse_starting_bit_high_side(tmp_path, cleared, set_):
    figures = read(tmp_path, READ_FIGURES, r_trip=cleared, r_trip_set=set_)
    assert figures["rtrip_ohm"] == pytest.approx(2600, rel=BISECTION_REL)
    assert figures["margin"] == pytest.approx(margin(2600), rel=BISECTION_REL)
    assert figures["margin"] < 2
    assert figures["margin_own_fuse"] == pytest.approx(figures["margin"], rel=1e-4)


# The set latch's bracket moves out by a step that squares, in either direction.
@pytest.mark.parametrize("set_", [700, 1300, 3000, 210])
def test_set_latch_search_moves_out(tmp_path, set_):
    figures = read(tmp_path, READ_FIGURES, r_trip_set=set_)
    assert figures["rtrip_q0_ohm"] == pytest.approx(1000, rel=BISECTION_REL)
    assert figures["rtrip_q1_ohm"] == pytest.approx(set_, rel=BISECTION_REL)
    assert figures["margin"] == pytest.approx(min(margin(1000), margin(set_)), rel=BISECTION_REL)


# 5 kohm reads intact from a set latch, or 200 ohm blown, or a latch never clears: no margin
@pytest.mark.parametrize("params", [{"r_trip_set": 6000}, {"r_trip_set": 150}, {"clear_enable": 0}])
def test_set_latch_search_ends_fail(tmp_path, params):
    figures = read(tmp_path, ["blown_ok"], **params)
    for name in SEARCH_FIGURES:
        assert name not in figures
    no_search(tmp_path)


# OWN FUSE
# The strip's printed resistance against a hand calculation from the kit's sheet resistance and TC
@pytest.mark.parametrize("temp", [-40, 27, 125])
def test_strip_resistance(tmp_path, temp):
    figures = read(tmp_path, ["r_strip_ohm"], temp=temp)
    assert figures["r_strip_ohm"] == pytest.approx(strip_ohm(temp), rel=1e-3)


# At 125 C the strip is 261 ohm, so Rtrip 2 % inside and 2 % past twice that passes the own-fuse
# limit of 2 on one side only, while the margin on 200 ohm passes on both. With unequal trips, in
# both orders, the lower one sets it.
@pytest.mark.parametrize("cleared, set_, inside", [(533, 533, True), (512, 512, False), (600, 512, False),
                                                   (512, 600, False)])
def test_own_fuse_margin_limit(tmp_path, cleared, set_, inside):
    figures = read(tmp_path, READ_FIGURES, r_trip=cleared, r_trip_set=set_, temp=125)
    expected = margin(min(cleared, set_), strip_ohm(125))
    assert figures["margin_own_fuse"] == pytest.approx(expected, rel=BISECTION_REL)
    assert (figures["margin_own_fuse"] >= 2) == inside
    assert figures["margin"] > 2


# A probe that drives no current leaves no strip resistance and no own-fuse margin.
def test_strip_probe_without_current_fails(tmp_path):
    text = (BENCHES / "read.sp").read_text().replace("iprobe strip 0 pwl(0 50u 0.1n 0)", "iprobe strip 0 0")
    figures = read(tmp_path, ["margin"], text)
    assert "r_strip_ohm" not in figures
    assert "margin_own_fuse" not in figures
    log = (tmp_path / "ngspice.log").read_text()
    assert "no strip resistance" in log
    with pytest.raises(BenchError, match="no figure.*margin_own_fuse"):
        read_figures(log, ["margin_own_fuse"])


# READ TIME
# Unequal delays for the rising and the falling output, in both orders
@pytest.mark.parametrize("rise, fall", [(12, 19), (23, 14)])
def test_read_time_takes_slower_edge(tmp_path, rise, fall):
    figures = read(tmp_path, READ_FIGURES, delay_rise=rise, delay_fall=fall)
    assert figures["t_read_ns"] == pytest.approx(max(rise, fall), abs=DELAY_ABS_NS)
    assert figures["rtrip_ohm"] == pytest.approx(1000, rel=BISECTION_REL)



# STROBE TIME
@pytest.mark.parametrize("strobe", [10, 17])
def test_strobe_delay(tmp_path, strobe):
    figures = read(tmp_path, READ_FIGURES, delay_strobe=strobe)
    assert figures["t_strobe_ns"] == pytest.approx(strobe, abs=DELAY_ABS_NS)


def test_read_time_within_enable(tmp_path):
    figures = read(tmp_path, READ_FIGURES, delay_rise=49, delay_fall=12)
    assert figures["t_read_ns"] == pytest.approx(49, abs=DELAY_ABS_NS)


def test_decision_after_enable_fails(tmp_path):
    # The output would rise 51 ns after the read enable, which is 50 ns wide.
    figures = read(tmp_path, ["intact_ok", "blown_ok"], delay_rise=51, delay_fall=12)
    assert figures["intact_ok"] == 1
    assert figures["blown_ok"] == 0
    assert "t_read_ns" not in figures
    assert "margin" not in figures


# WRONG READS
def test_latch_that_never_clears(tmp_path):
    # The search from a cleared latch still finds its trip resistance, but from a set latch
    # every trial reads blown down to 200 ohm.
    figures = read(tmp_path, ["intact_ok", "blown_ok", "rtrip_repeat_ok"], clear_enable=0)
    assert figures["intact_ok"] == 0
    assert figures["blown_ok"] == 1
    assert "t_read_ns" not in figures
    no_search(tmp_path)


def test_strobe_that_never_rises_fails(tmp_path):
    # The strobe would rise 51 ns after the read enable, which is 50 ns wide, so the trials would
    # have no place for their fine steps.
    with pytest.raises(BenchError, match="strobe"):
        read(tmp_path, READ_FIGURES, delay_strobe=51)


def test_garbled_deck_fails(tmp_path):
    text = (BENCHES / "read.sp").read_text().replace("tran 0.25n 300n", "tran 0.25n ns300")
    with pytest.raises(BenchError, match="Error"):
        read(tmp_path, READ_FIGURES, text)


def test_missing_figure_fails(tmp_path):
    with pytest.raises(BenchError, match="no figure.*t_read_us"):
        read(tmp_path, READ_FIGURES + ["t_read_us"])


# POWER-UP
# The reads begin at 20 us. A reference that starts after them leaves both reads intact.
@pytest.mark.parametrize("params, expected", [
    ({"start_us": 14}, 1),
    ({"start_us": 21}, 0),
    ({"start_us": 14, "clear_enable": 0}, 0),
    ({"start_us": 14, "r_trip": 6000}, 0),
    ({"start_us": 14, "r_trip": 150}, 0),
])
def test_powerup(tmp_path, params, expected):
    figures = powerup(tmp_path, ["powerup_ok"], **params)
    assert figures["powerup_ok"] == expected


def test_powerup_garbled_deck_fails(tmp_path):
    text = (BENCHES / "powerup.sp").read_text().replace("tran 1n 20.2u 0 20n", "tran 1n us20.2 0 20n")
    with pytest.raises(BenchError, match="Error"):
        powerup(tmp_path, ["powerup_ok"], text)


def test_powerup_missing_figure_fails(tmp_path):
    with pytest.raises(BenchError, match="no figure.*powerup_ns"):
        powerup(tmp_path, ["powerup_ok", "powerup_ns"])


# EARLY READS
# The supply ramps up to 1 us and the reads come 1.2, 2, 4, 6, 8 and 11 us after time 0. A time
# from 0.5 us before READY on holds a blown and an intact read, an earlier one an intact read
# alone, and one more pair follows 0.5 us after READY.
EARLY_FIGURES = ["early_ok", "t_ready_us", "t_read_after_us", "ready_reads", "ready_read_ok", "current_ratio"]

# READY crosses half the supply 0.5 ns into its 1 ns step, and the bench rounds the time of the
# pair after READY up to 10 ns.
AFTER_ABS_US = 0.011


def test_early_reads_held_until_ready(tmp_path):
    # READY and the current at 5 us: pairs at 5.51, 6, 8 and 11 us
    figures = early(tmp_path, EARLY_FIGURES, start_us=5)
    assert figures["early_ok"] == 1
    assert figures["ready_read_ok"] == 1
    assert figures["t_ready_us"] == pytest.approx(4, abs=1e-3)
    assert figures["t_read_after_us"] == pytest.approx(4.5, abs=AFTER_ABS_US)
    assert figures["ready_reads"] == 8
    assert figures["current_ratio"] == pytest.approx(1)


@pytest.mark.parametrize("ready_us, after_us", [(3.3, 3.3), (3.6, 3.3), (3.9, 3.41)])
def test_pair_after_ready_moves_behind_a_fixed_pair(tmp_path, ready_us, after_us):
    # 0.5 us after READY lands within 0.25 us of the fixed pair at 4 us from below and from above,
    # or clear of it.
    figures = early(tmp_path, EARLY_FIGURES, start_us=ready_us)
    assert figures["early_ok"] == 1
    assert figures["t_read_after_us"] == pytest.approx(after_us, abs=AFTER_ABS_US)
    assert figures["ready_reads"] == 10


def test_fixed_pair_with_ready_low(tmp_path):
    # READY at 4.4 us: the time of 4 us lies less than 0.5 us before it, so it holds two reads,
    # both with READY low.
    figures = early(tmp_path, EARLY_FIGURES, start_us=4.4)
    assert figures["early_ok"] == 1
    assert figures["ready_reads"] == 8


# The current ramps up from READY at 3 us, and the first read with READY high strobes 0.52 us
# later, so a ramp of 5 us leaves it 10.4 % of the current and one of 5.5 us 9.45 %.
@pytest.mark.parametrize("ramp_us, ok", [(5.0, 1), (5.5, 0)])
def test_current_at_the_first_read_with_ready(tmp_path, ramp_us, ok):
    figures = early(tmp_path, EARLY_FIGURES, start_us=3, ramp_us=ramp_us)
    assert figures["current_ratio"] == pytest.approx(0.52 / ramp_us, rel=0.01)
    assert figures["early_ok"] == ok


def test_strobe_without_ready_gate_fails(tmp_path):
    # The latch is still cleared, but the strobe rises in reads with READY low.
    figures = early(tmp_path, EARLY_FIGURES, start_us=5, gate=0)
    assert figures["early_ok"] == 0
    assert "strobe up to 1.2" in (tmp_path / "ngspice.log").read_text()


def test_read_without_current_fails(tmp_path):
    # Neither the gate nor the clear: an intact fuse read before the current flows reads blown.
    figures = early(tmp_path, ["early_ok"], start_us=5, gate=0, clear_unready=0)
    assert figures["early_ok"] == 0


def test_ready_before_current_fails(tmp_path):
    # READY at 3.5 us, the current at 4.5 us: the pair at 3.7 us and the one at 4 us read
    # without current.
    figures = early(tmp_path, EARLY_FIGURES, start_us=4.5, ready_us=3.5)
    assert figures["early_ok"] == 0
    assert figures["ready_read_ok"] == 1


@pytest.mark.parametrize("early_bit", [0, 1])
def test_ready_just_before_current_fails_in_one_read(tmp_path, early_bit):
    # READY at 3.2 us and the current at 3.78 us: only the blown read of the pair at 3.71 us
    # lacks the current, which makes it wrong whatever it decides.
    figures = early(tmp_path, ["early_ok", "current_ratio"], start_us=3.78, ready_us=3.2, early_bit=early_bit)
    assert figures["early_ok"] == 0
    assert figures["current_ratio"] == pytest.approx(0, abs=1e-6)
    wrong = [line for line in (tmp_path / "ngspice.log").read_text().splitlines() if "is wrong" in line]
    assert len(wrong) == 1
    assert "3.71E-06" in wrong[0]


def test_latch_not_cleared_before_ready_fails(tmp_path):
    figures = early(tmp_path, ["early_ok"], start_us=5, clear_unready=0, q_start=1)
    assert figures["early_ok"] == 0


def test_latch_cleared_before_ready(tmp_path):
    figures = early(tmp_path, ["early_ok"], start_us=5, q_start=1)
    assert figures["early_ok"] == 1


# READY must be high from 15 us on.
@pytest.mark.parametrize("ready_us, ok", [(14.9, 1), (15.1, 0)])
def test_ready_limit(tmp_path, ready_us, ok):
    names = ["early_ok", "t_ready_us"] if ok else ["early_ok"]
    figures = early(tmp_path, names, start_us=ready_us)
    assert figures["early_ok"] == ok
    if not ok:
        assert "t_ready_us" not in figures
        assert "READY is low within 15 to 20 us" in (tmp_path / "ngspice.log").read_text()


def test_ready_never_rises(tmp_path):
    figures = early(tmp_path, ["early_ok"], start_us=30)
    assert figures["early_ok"] == 0
    with pytest.raises(BenchError, match="no figure.*t_ready_us"):
        read_figures((tmp_path / "ngspice.log").read_text(), EARLY_FIGURES)


def test_early_garbled_deck_fails(tmp_path):
    text = (BENCHES / "early.sp").read_text().replace("tran 1n 20u 0 $&coarse", "tran 1n us20 0 $&coarse")
    with pytest.raises(BenchError, match="Error"):
        early(tmp_path, EARLY_FIGURES, text, start_us=5)


def test_early_missing_figure_fails(tmp_path):
    with pytest.raises(BenchError, match="no figure.*t_ready_ns"):
        early(tmp_path, EARLY_FIGURES + ["t_ready_ns"], start_us=5)


# STEP COMPARISON
STEPS = load_script("steps", ROOT / "benches" / "efuse_read" / "steps.py")
SIM_OUTPUT = """early typical temp=-40: ready_low=1.1687, t_ready_us=5.7124, t_read_after_us=4.92, ready_at=-5.9e-09..1.2, ready_reads=6, early_ok=1
early typical temp=27: t_ready_us=6.3304, t_read_after_us=5.54, ready_reads=6, early_ok=0
early typical mismatch: t_ready_us=5.7..6.3, early_ok=1
row early_reads, met: 1 1 (at least 1) at typical temp=-40
"""


def test_step_figures_by_corner():
    found = STEPS.figures(SIM_OUTPUT, "early")
    assert found[("typical", -40)] == {"early_ok": 1, "t_ready_us": 5.7124, "t_read_after_us": 4.92, "ready_reads": 6}
    assert found[("typical", 27)]["early_ok"] == 0
    assert len(found) == 2


def test_step_figures_of_another_bench_fail():
    with pytest.raises(ValueError, match="no figure of early_fine"):
        STEPS.figures(SIM_OUTPUT, "early_fine")


# a missing figure and one that is no number
@pytest.mark.parametrize("garbled", ["", "t_ready_us=5.7124x, "])
def test_step_figures_garbled(garbled):
    text = SIM_OUTPUT.replace("t_ready_us=5.7124, ", garbled)
    with pytest.raises(ValueError, match="typical -40 C"):
        STEPS.figures(text, "early")



# READY CHECK
CHECK = load_script("ready_check", ROOT / "benches" / "efuse_read" / "ready_check.py")
READY_OUTPUT = """ready typical temp=27.0: current_settled=6.1752e-06, ready_above=-0.54006, t_current_us=3.7179, held_off_ok=1
ready slow_hot temp=125.0: ready_above=-0.53001, t_current_us=6.0231, held_off_ok=0
ready_fine typical temp=27.0: ready_above=-0.54, t_current_us=3.7196, held_off_ok=1
row ready_check, met: 1 1 (at least 1) at typical temp=27.0
"""


def point(held_off_ok=1, ready_above=-0.54, t_current_us=3.7):
    return {"held_off_ok": held_off_ok, "ready_above": ready_above, "t_current_us": t_current_us}


def branch_point(t_branch_us, t_current_us=3.7):
    return {"t_current_us": t_current_us, "t_branch_us": t_branch_us}


def test_ready_figures_by_corner():
    found = CHECK.figures(READY_OUTPUT, "ready", CHECK.READY_FIGURES)
    assert found == {("typical", 27): point(1, -0.54006, 3.7179), ("slow_hot", 125): point(0, -0.53001, 6.0231)}


def test_ready_figures_of_another_bench_fail():
    with pytest.raises(ValueError, match="no figure of ready_branch"):
        CHECK.figures(READY_OUTPUT, "ready_branch", CHECK.BRANCH_FIGURES)


# a missing figure, one that is no number, one that ngspice left unmeasured, and a run that gave no value
@pytest.mark.parametrize("garbled", ["", "t_current_us=3.7179x, ", "t_current_us=none, ",
                                     "no value: the run failed, "])
def test_ready_figures_garbled(garbled):
    text = READY_OUTPUT.replace("t_current_us=3.7179, ", garbled)
    with pytest.raises(ValueError, match="typical 27 C"):
        CHECK.figures(text, "ready", CHECK.READY_FIGURES)


def test_ready_figures_held_off_not_a_bit():
    text = READY_OUTPUT.replace("held_off_ok=0", "held_off_ok=0.5")
    with pytest.raises(ValueError, match="held_off_ok=0.5"):
        CHECK.figures(text, "ready", CHECK.READY_FIGURES)


def test_ready_figures_point_twice():
    text = READY_OUTPUT + READY_OUTPUT.splitlines()[0] + "\n"
    with pytest.raises(ValueError, match="twice"):
        CHECK.figures(text, "ready", CHECK.READY_FIGURES)


@pytest.mark.parametrize("normal, fine", [(1, 0), (0, 1)])
def test_steps_held_off_disagrees(normal, fine):
    rows, same = CHECK.compare_steps({("typical", 27): point(1), ("slow_hot", 125): point(normal)},
                                     {("typical", 27): point(1), ("slow_hot", 125): point(fine)})
    assert not same
    assert [row["same"] for row in rows] == [False, True]


@pytest.mark.parametrize("held_off_ok", [0, 1])
def test_steps_agree(held_off_ok):
    rows, same = CHECK.compare_steps({("typical", 27): point(held_off_ok, -0.54, 3.7)},
                                     {("typical", 27): point(held_off_ok, -0.50, 3.9)})
    assert same
    assert rows[0]["ready_above"] == pytest.approx(0.04)
    assert rows[0]["t_current_us"] == pytest.approx(0.2)


def test_steps_different_points_fail():
    with pytest.raises(ValueError, match="different points"):
        CHECK.compare_steps({("typical", 27): point(), ("slow_hot", 125): point()}, {("typical", 27): point()})


# Unequal differences of either sign, in both orders: the larger in size is reported.
@pytest.mark.parametrize("first, second", [(0.01, -0.03), (-0.03, 0.01), (0.03, -0.01), (-0.01, 0.03)])
def test_steps_largest_difference(first, second):
    normal = {("typical", 27): point(t_current_us=3.0), ("slow_hot", 125): point(t_current_us=6.0)}
    fine = {("typical", 27): point(t_current_us=3.0 + first), ("slow_hot", 125): point(t_current_us=6.0 + second)}
    rows, _ = CHECK.compare_steps(normal, fine)
    assert CHECK.largest(rows, "t_current_us")["t_current_us"] == pytest.approx(max(first, second, key=abs))


# The probe's time against the branch's at 4 us, in the same run: 0.1 % either side of the 10 %
# bound, early and late.
@pytest.mark.parametrize("probe, same", [(3.596, False), (3.604, True), (4.396, True), (4.404, False)])
def test_current_bound(probe, same):
    rows, agree = CHECK.compare_current({("typical", 27): point()},
                                        {("typical", 27): branch_point(4.0, probe)}, needed=[("typical", 27)])
    assert agree == same
    assert rows[0]["relative"] == pytest.approx(probe / 4.0 - 1)


# The extracted probe's time is shown beside the schematic's, and never judged.
def test_current_extracted_not_judged():
    rows, agree = CHECK.compare_current({("typical", 27): point(t_current_us=9.0)},
                                        {("typical", 27): branch_point(4.0, 4.0)}, needed=[("typical", 27)])
    assert agree
    assert rows[0]["extracted"] == 9.0


# One point inside and one outside, in both orders: the worse one sets the verdict.
@pytest.mark.parametrize("typical, slow", [(3.9, 3.5), (3.5, 3.9)])
def test_current_worst_point(typical, slow):
    extracted = {("typical", 27): point(), ("slow_hot", 125): point()}
    branch = {("typical", 27): branch_point(4.0, typical), ("slow_hot", 125): branch_point(4.0, slow)}
    rows, agree = CHECK.compare_current(extracted, branch)
    assert not agree
    assert CHECK.largest(rows, "relative")["relative"] == pytest.approx(-0.125)


def test_current_needed_point_missing():
    with pytest.raises(ValueError, match="slow_hot 125 C"):
        CHECK.compare_current({("typical", 27): point()}, {("typical", 27): branch_point(3.7)})


def test_current_different_points_fail():
    with pytest.raises(ValueError, match="different points"):
        CHECK.compare_current({("typical", 27): point(), ("slow_hot", 125): point()},
                              {("typical", 27): branch_point(3.7)})


def test_current_branch_time_not_positive():
    with pytest.raises(ValueError, match="branch"):
        CHECK.compare_current({("typical", 27): point()}, {("typical", 27): branch_point(0)},
                              needed=[("typical", 27)])


# DECK AND NETLIST COPIES
def test_fine_deck():
    fine = CHECK.fine_deck((BENCHES / "ready.sp").read_text())
    steps = [line for line in fine.splitlines() if line.startswith("tran ")]
    assert steps == ["tran 1n 20u 0 0.5n", "tran 1n $stop 0 0.5n"]


@pytest.mark.parametrize("old, new", [("tran 1n 20u 0 5n", "tran 1n 20u 0 2n"),
                                      ("tran 1n $stop 0 5n", "* no second run"),
                                      ("tran 1n 20u 0 5n", "tran 1n 20u")])
def test_fine_deck_unexpected_steps(old, new):
    text = (BENCHES / "ready.sp").read_text().replace(old, new)
    with pytest.raises(ValueError, match="transient"):
        CHECK.fine_deck(text)


def test_branch_deck_measures_before_reads():
    text = CHECK.branch_deck((BENCHES / "ready.sp").read_text())
    assert text.index("i(v.xdut.vxmr)") < text.index("let read_start")
    assert "print branch_settled t_branch_us" in text
    assert "xbuf rden vdd vdd 0 sg13g2_buf_2" in text


def test_branch_deck_without_buffer():
    text = (BENCHES / "ready.sp").read_text().replace("xbuf rden rden_in", "xbuf rden rden_x")
    with pytest.raises(ValueError, match="buffer"):
        CHECK.branch_deck(text)


NETLIST = """.subckt efuse_read VDD VSS FUSE RDEN Q READY
XMD IREF IREF VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XMR RN IREF SR VSS sg13_lv_nmos w=1u l=1u ng=1 m=10
.ends
.subckt ztc_iref VDD VSS IOUT
.ends
"""


def test_branch_netlist():
    lines = CHECK.branch_netlist(NETLIST).splitlines()
    assert lines[2] == "XMR XMR_DRAIN IREF SR VSS sg13_lv_nmos w=1u l=1u ng=1 m=10"
    assert lines[3:5] == ["Vxmr RN XMR_DRAIN 0", ".ends"]


@pytest.mark.parametrize("old, new", [("XMR RN IREF", "XMX RN IREF"), ("XMR RN IREF", "XMR FUSE IREF"),
                                      ("XMD IREF IREF", "XMR IREF IREF")])
def test_branch_netlist_without_single_branch(old, new):
    with pytest.raises(ValueError, match="XMR"):
        CHECK.branch_netlist(NETLIST.replace(old, new))


# WHOLE CHECK
BRANCH_OUTPUT = """ready_branch typical temp=27.0: t_current_us=3.6068, t_branch_us=3.5115
ready_branch slow_hot temp=125.0: t_current_us=5.8257, t_branch_us=5.4308
"""
FINE_OUTPUT = "ready_fine slow_hot temp=125.0: ready_above=-0.53, t_current_us=6.0296, held_off_ok=0\n"


def check(monkeypatch, tmp_path, steps_output, branch_output):
    (tmp_path / "efuse_read.spice").write_text(NETLIST)
    monkeypatch.setattr(CHECK, "WORK", tmp_path / "work")
    monkeypatch.setattr(CHECK, "NETLIST", tmp_path / "efuse_read.spice")
    monkeypatch.setattr(CHECK, "simulate",
                        lambda config, benches, *options: branch_output if "ready_branch" in benches else steps_output)
    return CHECK.main()


def test_check_passes(monkeypatch, tmp_path, capsys):
    assert check(monkeypatch, tmp_path, READY_OUTPUT + FINE_OUTPUT, BRANCH_OUTPUT) == 0
    out = capsys.readouterr().out
    assert "held_off_ok agrees at 2 of 2 points" in out
    assert "within 10 % of the branch's at 2 of 2 points" in out


@pytest.mark.parametrize("steps_output, branch_output", [
    (READY_OUTPUT + FINE_OUTPUT.replace("held_off_ok=0", "held_off_ok=1"), BRANCH_OUTPUT),
    (READY_OUTPUT + FINE_OUTPUT, BRANCH_OUTPUT.replace("t_branch_us=3.5115", "t_branch_us=3.2")),
    (READY_OUTPUT + FINE_OUTPUT.replace("held_off_ok=0", "held_off_ok=x"), BRANCH_OUTPUT),
    (READY_OUTPUT + FINE_OUTPUT, BRANCH_OUTPUT.replace(", t_branch_us=5.4308", "")),
    (READY_OUTPUT, BRANCH_OUTPUT),
])
def test_check_fails(monkeypatch, tmp_path, steps_output, branch_output):
    assert check(monkeypatch, tmp_path, steps_output, branch_output) == 1

# ROWS
def test_read_prints_every_row_figure():
    rows = tomllib.loads((ROOT / "signoff" / "efuse_read.limits.toml").read_text())["spec"]
    rows += tomllib.loads((ROOT / "signoff" / "efuse_read.toml").read_text())["spec"]
    printed = {bench: printed_names(BENCHES / f"{bench}.sp") for bench in ("read", "powerup", "early", "ready")}
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        assert figure in printed[bench], f"row {row['name']}: {bench} prints no {figure}"
