import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import figures  # noqa: E402

WINDOW = {"name": "iref", "min": 4.5, "max": 5.5, "unit": "uA"}
CEILING = {"name": "tc", "max": 150, "unit": "ppm/C"}


def record(row, where, value):
    return {"row": row, "where": where, "value": str(value), "unit": "x", "netlist": "layout"}


# MARGIN
@pytest.mark.parametrize("value, expected", [(5.0, 0.5), (4.6, 0.1), (5.4, 0.1), (4.49, -0.01), (5.51, -0.01)])
def test_margin_to_the_nearer_bound(value, expected):
    assert figures.margin(WINDOW, value) == pytest.approx(expected)


def test_margin_just_past_a_ceiling():
    assert figures.margin(CEILING, 150.1) == pytest.approx(-0.1)
    assert figures.margin(CEILING, 149.9) == pytest.approx(0.1)


# WORST RECORD
@pytest.mark.parametrize("order", [1, -1])
def test_summary_picks_the_worst_in_both_orders(order):
    values = [record("tc", "typical", 40), record("tc", "fast_high_res", 102), record("iref", "typical temp=27", 5.06),
              record("iref", "typical temp=-40", 4.52)][::order]
    lines = figures.summary_table(values, [WINDOW, CEILING])
    assert "| iref | min 4.5 and max 5.5 | 4.52 |" in lines[2]
    assert "| tc | max 150 | 102 |" in lines[3] and "fast_high_res" in lines[3]


def test_missed_row_is_marked():
    lines = figures.summary_table([record("tc", "typical", 151), record("iref", "typical", 5)], [WINDOW, CEILING])
    assert lines[3].endswith("| missed |")


def test_row_without_values_fails():
    with pytest.raises(SystemExit, match="no value of row tc"):
        figures.summary_table([record("iref", "typical", 5)], [WINDOW, CEILING])


def test_samples_are_kept_apart():
    values = [record("tc", "typical", 40), record("tc", "typical sample 1", 60), record("tc", "typical sample 2", 55)]
    rows = figures.rows_table(values, [CEILING])
    samples = figures.samples_table(values)
    assert len(rows) == 3
    assert samples[2] == "| tc | typical | 2 | 55 | 60 |"


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        figures.summary_table([record("tc", "typical", "1.2.3"), record("iref", "typical", 5)], [WINDOW, CEILING])


def test_dc_log_without_a_figure_fails(tmp_path):
    folder = tmp_path / "spec" / "dc" / "typical_temp_27"
    folder.mkdir(parents=True)
    (folder / "run.log").write_text("ota_gain_db = 5.6e+01\nsat_tail_mv = 7.0e+01\n")
    with pytest.raises(SystemExit, match="sat_pair_mv"):
        figures.dc_table(tmp_path)
