import pytest

from ztc import ZtcError, ngspice

from conftest import BenchError, read_figures, run_bench, simulate

# A divider that ngspice runs and leaves with exit status 0, whatever its control block holds.
DIVIDER = """divider
r1 a b 1k
r2 b 0 1k
v1 a 0 1
.control
set num_threads=1
op
{extra}
let half_error = v(b) - 0.5
print half_error
.endc
.end
"""


# WHOLE RUNS
def test_clean_deck_passes(tmp_path):
    (tmp_path / "deck.sp").write_text(DIVIDER.format(extra=""))
    log = ngspice.run(tmp_path, "deck.sp", "divider", 60)
    assert "half_error = 0.000000e+00" in log
    assert (tmp_path / "deck.log").read_text() == log


def test_unknown_command_fails(tmp_path):
    # ngspice exits 0 here and prints no "Error"
    (tmp_path / "deck.sp").write_text(DIVIDER.format(extra="frobnicate"))
    with pytest.raises(ZtcError, match=r"divider: .*deck\.log line \d+: frobnicate: no such command"):
        ngspice.run(tmp_path, "deck.sp", "divider", 60)


def test_unknown_command_fails_through_the_test_runners(tmp_path):
    text = DIVIDER.format(extra="frobnicate")
    with pytest.raises(BenchError, match="frobnicate: no such command"):
        simulate(tmp_path / "simulate", "deck.sp", text, ["half_error"])
    with pytest.raises(BenchError, match="frobnicate: no such command"):
        run_bench(tmp_path, "divider", "standin_line.spice", {}, ["half_error"], text)


def test_error_line_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(DIVIDER.format(extra="let nothing = nowhere + 1"))
    with pytest.raises(ZtcError, match=r"deck\.log line \d+: Error: .*nowhere"):
        ngspice.run(tmp_path, "deck.sp", "divider", 60)


def test_non_zero_exit_fails(tmp_path):
    # a clean log with a failing exit status
    (tmp_path / "deck.sp").write_text(DIVIDER.format(extra="quit 3"))
    with pytest.raises(ZtcError, match="divider: ngspice exited with 3"):
        ngspice.run(tmp_path, "deck.sp", "divider", 60)


def test_time_out_fails(tmp_path):
    (tmp_path / "deck.sp").write_text(DIVIDER.format(extra=""))
    with pytest.raises(ZtcError, match="divider: ngspice timed out after 0.001 s"):
        ngspice.run(tmp_path, "deck.sp", "divider", 0.001)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    (tmp_path / "deck.sp").write_text(DIVIDER.format(extra=""))
    with pytest.raises(ZtcError, match="ngspice is not on PATH"):
        ngspice.run(tmp_path, "deck.sp", "divider", 60)


# LOG LINES
@pytest.mark.parametrize("line", ["Error: unknown subckt: xq a b nokit_model", "frobnicate: no such command available",
                                  "Fatal error in the matrix", "Simulation aborted", "vector nowhere not found",
                                  "undefined parameter vdd", "half_error = garbled"])
def test_failing_line(line):
    with pytest.raises(ZtcError, match="the log line 2: "):
        ngspice.check_log(f"Circuit: divider\n{line}\n", "divider", "the log")


@pytest.mark.parametrize("line", ["half_error = 0.000000e+00", "ota_error_swing_uv = -1.5", "abort_count = nan"])
def test_printed_figure_named_like_an_error_passes(line):
    ngspice.check_log(f"Circuit: divider\n{line}\n", "divider", "the log")


def test_many_failing_lines_are_counted():
    log = "\n".join(f"Error: line {number}" for number in range(12))
    with pytest.raises(ZtcError) as failure:
        ngspice.check_log(log, "divider", "the log")
    message = str(failure.value).splitlines()
    assert len(message) == ngspice.QUOTED_LINES + 1
    assert message[-1] == "divider: 2 more failing lines in the log"


def test_read_figures_fails_on_an_unknown_command():
    with pytest.raises(BenchError, match="no such command"):
        read_figures("frobnicate: no such command available in ngspice\nhalf_error = 0\n", ["half_error"])


# PRINTED FIGURES
def test_printed_figures_take_numbers_only():
    text = "gain_db = 41.5\nnote = text\nq = 0.7 0.8\n  ugf = 1e6  \nError: x = 3 is not a figure line\ngain_db = 42\n"
    assert ngspice.printed_figures(text) == {"gain_db": 42.0, "ugf": 1e6}


def test_printed_figures_of_an_empty_log():
    assert ngspice.printed_figures("") == {}
