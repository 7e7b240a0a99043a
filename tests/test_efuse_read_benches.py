import tomllib

import pytest

from conftest import ROOT, TYPICAL, BenchError, printed_names, read_figures, run_bench

BENCHES = ROOT / "benches" / "efuse_read"
STANDIN = "standin_efuse_read.spice"

# The intact fuse is a kit rsil strip, so the header loads the resistor models as well.
CORNER = TYPICAL | {"libs": TYPICAL["libs"] + ["cornerRES.lib res_typ"]}

READ_FIGURES = ["intact_ok", "blown_ok", "t_read_ns", "rtrip_ohm", "margin", "rtrip_repeat_ok", "t_strobe_ns"]

# Seven halvings of 200 ohm to 5 kohm on a log scale leave the geometric middle of the last
# bracket within 1.26 % of the trip resistance.
BISECTION_REL = 1.3e-2

# The stand-in switches at the first time point past its delay, and the reads take steps of up
# to 0.25 ns.
DELAY_ABS_NS = 0.25


def standin(r_trip=1000, delay_rise=12, delay_fall=19, delay_strobe=10, clear_enable=1, start_us=0):
    """Stand-in parameters: a 50 uA read current, delays in ns from the read enable."""
    return {"i_read": 50e-6, "r_trip": r_trip, "delay_rise": delay_rise, "delay_fall": delay_fall,
            "delay_strobe": delay_strobe, "clear_enable": clear_enable, "start_us": start_us}


def read(folder, names, text=None, **params):
    return run_bench(folder, "read", STANDIN, standin(**params), names, text, corner=CORNER, benches=BENCHES)


def powerup(folder, names, text=None, **params):
    return run_bench(folder, "powerup", STANDIN, standin(**params), names, text, corner=CORNER, benches=BENCHES)


def margin(r_trip):
    return min(r_trip / 200, 5000 / r_trip)


# READ MARGIN
# Rtrip 2 % inside and 2 % past each margin limit of 2 (2.5 kohm and 400 ohm).
@pytest.mark.parametrize("r_trip, inside", [(2450, True), (2550, False), (408, True), (392, False)])
def test_margin_limits(tmp_path, r_trip, inside):
    figures = read(tmp_path, READ_FIGURES, r_trip=r_trip)
    assert figures["intact_ok"] == 1
    assert figures["blown_ok"] == 1
    assert figures["rtrip_repeat_ok"] == 1
    assert figures["rtrip_ohm"] == pytest.approx(r_trip, rel=BISECTION_REL)
    assert figures["margin"] == pytest.approx(margin(r_trip), rel=BISECTION_REL)
    assert (figures["margin"] >= 2) == inside


# Rtrip just above 200 ohm: every trial reads blown, so the bench tries 200 ohm itself.
def test_trip_just_above_low_end(tmp_path):
    figures = read(tmp_path, READ_FIGURES, r_trip=203)
    assert figures["rtrip_ohm"] == pytest.approx(203, rel=BISECTION_REL)
    assert figures["rtrip_repeat_ok"] == 1
    assert (tmp_path / "ngspice.log").read_text().count("No. of Data Rows") == 10


# Rtrip below the intact strip (200 ohm at 27 C) and above the blown fuse
@pytest.mark.parametrize("r_trip, intact_ok, blown_ok", [(150, 0, 1), (6000, 1, 0)])
def test_search_ends_fail(tmp_path, r_trip, intact_ok, blown_ok):
    figures = read(tmp_path, ["intact_ok", "blown_ok"], r_trip=r_trip)
    assert figures["intact_ok"] == intact_ok
    assert figures["blown_ok"] == blown_ok
    for name in ("t_read_ns", "rtrip_ohm", "margin", "rtrip_repeat_ok"):
        assert name not in figures
    log = (tmp_path / "ngspice.log").read_text()
    assert "200 ohm must read intact and 5 kohm blown" in log
    with pytest.raises(BenchError, match="no figure.*margin"):
        read_figures(log, READ_FIGURES)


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
    # Only the timed reads start from the opposite bit. Every search trial starts from an
    # operating point with the latch cleared, so the trip resistance is still found.
    figures = read(tmp_path, ["intact_ok", "blown_ok", "margin"], clear_enable=0)
    assert figures["intact_ok"] == 0
    assert figures["blown_ok"] == 1
    assert "t_read_ns" not in figures
    assert figures["margin"] == pytest.approx(5, rel=BISECTION_REL)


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


# LOCKED ROWS
def test_read_prints_every_row_figure():
    rows = tomllib.loads((ROOT / "signoff" / "efuse_read.limits.toml").read_text())["spec"]
    printed = printed_names(BENCHES / "read.sp")
    for row in rows:
        bench, figure = row["figure"].split(".", 1)
        assert bench == "read", row["name"]
        assert figure in printed, f"row {row['name']}: read prints no {figure}"
