import re

import figures
import pytest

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


# DC BENCH LOGS
DC_LOG = ("iref_ua = 5.07e+00\nsat_tail_mv = 7.0e+01\nsat_pair_mv = 3.0e+02\n"
          "sat_load_mv = 3.6e+02\nsat_mirror_mv = 5.2e+02\nsat_out_mv = 3.7e+02\n")


def dc_run(root, name, log=DC_LOG):
    folder = root / "spec" / "dc" / name
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder


def test_dc_table_lists_nominal_runs(tmp_path):
    dc_run(tmp_path, "typical_temp_27")
    dc_run(tmp_path, "typical_temp_-40", DC_LOG.replace("7.0e+01", "6.5e+01"))
    dc_run(tmp_path, "typical_temp_27_sample_3", log=None)
    lines = figures.dc_table(tmp_path)
    assert lines[2:] == ["| typical_temp_-40 | 65 | 300 | 360 | 520 | 370 |",
                         "| typical_temp_27 | 70 | 300 | 360 | 520 | 370 |"]


def test_dc_log_without_a_figure_fails(tmp_path):
    dc_run(tmp_path, "typical_temp_27", "iref_ua = 5.07e+00\nsat_tail_mv = 7.0e+01\n")
    with pytest.raises(SystemExit, match="sat_pair_mv"):
        figures.dc_table(tmp_path)


def test_dc_folder_without_a_log_fails(tmp_path):
    dc_run(tmp_path, "typical_temp_27")
    folder = dc_run(tmp_path, "slow_hot_temp_125", log=None)
    with pytest.raises(SystemExit, match=re.escape(f"{folder}: no run.log")):
        figures.dc_table(tmp_path)


def test_missing_dc_folder_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit, match="no dc runs"):
        figures.dc_table(tmp_path)


def test_empty_dc_folder_fails(tmp_path):
    (tmp_path / "spec" / "dc").mkdir(parents=True)
    with pytest.raises(SystemExit, match="no dc run outside the mismatch samples"):
        figures.dc_table(tmp_path)


def test_dc_samples_alone_fail(tmp_path):
    dc_run(tmp_path, "typical_temp_27_sample_1")
    dc_run(tmp_path, "typical_temp_27_sample_2")
    with pytest.raises(SystemExit, match="no dc run outside the mismatch samples"):
        figures.dc_table(tmp_path)


def test_stray_file_among_dc_runs_fails(tmp_path):
    dc_run(tmp_path, "typical_temp_27")
    (tmp_path / "spec" / "dc" / "notes.txt").write_text("x\n")
    with pytest.raises(SystemExit, match="notes.txt: not a run folder"):
        figures.dc_table(tmp_path)


@pytest.mark.parametrize("value", ["nan", "1.2.3", "inf"])
def test_garbled_dc_figure_fails(tmp_path, value):
    dc_run(tmp_path, "typical_temp_27", DC_LOG.replace("sat_out_mv = 3.7e+02", f"sat_out_mv = {value}"))
    with pytest.raises(SystemExit, match=f"sat_out_mv = {value} is not a number"):
        figures.dc_table(tmp_path)


def test_dc_figure_printed_twice_fails(tmp_path):
    dc_run(tmp_path, "typical_temp_27", DC_LOG + "sat_tail_mv = 4.0e+01\n")
    with pytest.raises(SystemExit, match="sat_tail_mv printed 2 times"):
        figures.dc_table(tmp_path)


def test_command_bench_table_reads_its_command_log(tmp_path):
    folder = tmp_path / "spec" / "loop" / "typical_temp_27"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("ota_gain_db = 32.5\nloop_gain_db = 43.3\nugf_mhz = 0.47\npm_deg = 70.4\n"
                                        "pm_code = 0\n")
    lines = figures.dc_table(tmp_path, "loop", figures.LOOP_FIGURES, "command.log")
    assert lines[2] == "| typical_temp_27 | 32.5 | 43.3 | 0.47 | 70.4 | 0 |"
    (folder / "command.log").write_text("ota_gain_db = 32.5\n")
    with pytest.raises(SystemExit, match="loop_gain_db"):
        figures.dc_table(tmp_path, "loop", figures.LOOP_FIGURES, "command.log")


def test_unknown_cell_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nx,typical,1,1,layout\n")
    with pytest.raises(SystemExit):
        figures.main(tmp_path, "nokit_cell")


# F0 CURVES
def ftc_run(root, name, offset=0.0):
    folder = root / "spec" / "ftc" / name
    folder.mkdir(parents=True)
    lines = [f"{curve} = {1.0 + offset + 2e-4 * temp:.6g}" for curve, temp in zip(figures.FTC_CURVE, figures.FTC_TEMPS)]
    (folder / "run.log").write_text("\n".join(lines) + "\n")
    return folder


def test_f0_plot_draws_every_corner(tmp_path):
    ftc_run(tmp_path, "typical")
    ftc_run(tmp_path, "slow_hot", 0.01)
    ftc_run(tmp_path, "typical_sample_1", 0.5)
    figures.f0_plot(tmp_path, tmp_path / "f0.png")
    assert (tmp_path / "f0.png").stat().st_size > 1000
    assert figures.dc_table(tmp_path, "ftc", figures.FTC_CURVE[:2])[2:] == ["| slow_hot | 1.002 | 1.005 |",
                                                                           "| typical | 0.992 | 0.995 |"]


def test_f0_plot_without_a_point_fails(tmp_path):
    folder = ftc_run(tmp_path, "typical")
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("f0_t_125 =", "f0_t_12 ="))
    with pytest.raises(SystemExit, match="f0_t_125"):
        figures.f0_plot(tmp_path, tmp_path / "f0.png")


def test_f0_plot_without_a_corner_fails(tmp_path):
    ftc_run(tmp_path, "typical_sample_1")
    with pytest.raises(SystemExit, match="no corner run"):
        figures.f0_plot(tmp_path, tmp_path / "f0.png")


# READ WAVEFORMS
def reads_run(root, rows):
    folder = root / "spec" / "pattern" / "typical_temp_27"
    folder.mkdir(parents=True)
    names = ["time"] + [name for name, _ in figures.READ_WAVES]
    lines = [" ".join(names)] + [" ".join(f"{value:.6g}" for value in row) for row in rows]
    (folder / "pattern_reads.txt").write_text("\n".join(lines) + "\n")


def test_read_plot_draws_the_window(tmp_path):
    reads_run(tmp_path, [[time * 1e-9] + [0.6] * len(figures.READ_WAVES) for time in range(30, 45)])
    figures.read_plot(tmp_path, tmp_path / "read.png")
    assert (tmp_path / "read.png").stat().st_size > 1000


def test_read_plot_outside_the_window_fails(tmp_path):
    reads_run(tmp_path, [[time * 1e-9] + [0.6] * len(figures.READ_WAVES) for time in range(0, 20)])
    with pytest.raises(SystemExit, match="no data from 35 to 40 ns"):
        figures.read_plot(tmp_path, tmp_path / "read.png")


def test_read_plot_without_a_bitline_fails(tmp_path):
    reads_run(tmp_path, [[time * 1e-9] + [0.6] * len(figures.READ_WAVES) for time in range(30, 45)])
    reads = tmp_path / "spec" / "pattern" / "typical_temp_27" / "pattern_reads.txt"
    reads.write_text(reads.read_text().replace("v(xdut.bl1)", "v(xdut.bl2)"))
    with pytest.raises(SystemExit, match="no column v\\(xdut.bl1\\)"):
        figures.read_plot(tmp_path, tmp_path / "read.png")


# TABLES WRITTEN INTO A NOTE
BLOCKS = {"summary": ["| a |", "|---|", "| 1 |"], "read": ["| b |", "|---|", "| 2 |", "| 3 |"]}


def note(tmp_path, text):
    path = tmp_path / "note.md"
    path.write_text(text)
    return path


def test_tables_replace_the_old_ones(tmp_path):
    path = note(tmp_path, "Intro\n<!-- figures: read -->\n| old |\n|---|\n\nText\n<!-- figures: summary -->\n| x |\nEnd\n")
    figures.write_tables(path, BLOCKS)
    assert path.read_text() == ("Intro\n<!-- figures: read -->\n| b |\n|---|\n| 2 |\n| 3 |\n\nText\n"
                                "<!-- figures: summary -->\n| a |\n|---|\n| 1 |\nEnd\n")


@pytest.mark.parametrize("text, message", [
    ("<!-- figures: summary -->\n| x |\n", "no marker for \\['read'\\]"),
    ("<!-- figures: summary -->\n| x |\n<!-- figures: read -->\n| y |\n<!-- figures: read -->\n| z |\n", "twice"),
    ("<!-- figures: summary -->\n| x |\n<!-- figures: read -->\nno table\n", "no table after marker read"),
    ("<!-- figures: summary -->\n| x |\n<!-- figures: read -->\n| y |\n<!-- figures: loop -->\n| z |\n", "loop names no table"),
    ("<!-- figures: summary -->\n| x |\n<!-- figures: read -->", "no table after marker read"),
])
def test_broken_note_fails(tmp_path, text, message):
    path = note(tmp_path, text)
    with pytest.raises(SystemExit, match=message):
        figures.write_tables(path, BLOCKS)
    assert path.read_text() == text
