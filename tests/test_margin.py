import math

import margin
import pytest

from ztc import ZtcError


# WORST ERROR
def test_worst_in_both_orders():
    assert margin.worst([0.012, -0.031, 0.021]) == margin.worst([0.021, -0.031, 0.012]) == 0.021
    assert margin.worst([-0.04, -0.01]) == margin.worst([-0.01, -0.04]) == -0.01


@pytest.mark.parametrize("errors", [[], [0.01, math.nan], [math.inf]])
def test_worst_without_a_figure_fails(errors):
    with pytest.raises(ZtcError):
        margin.worst(errors)


# KIT DRAWS
def test_kit_draws_by_hand():
    # the NMOS draws delvto 3.9 mV um and factuo 0.5 % um over sqrt(WL), and W and L by 4 and 2 nm
    assert margin.kit_draws("sg13_lv_nmos") == pytest.approx([3.9e-3, 5e-3, 4e-3, 2e-3])
    dvt, dbeta = margin.draw_sigmas("sg13_lv_nmos", 2.0, 2.0)
    assert dvt == pytest.approx(math.sqrt(2) * 3.9e-3 / 2)
    assert dbeta == pytest.approx(math.sqrt(2) * math.sqrt(2.5e-3 ** 2 + 2e-3 ** 2 + 1e-3 ** 2))


def test_kit_without_mismatch_library_fails(tmp_path, monkeypatch):
    (tmp_path / "ihp-sg13g2").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ZtcError, match="mismatch library"):
        margin.kit_draws("sg13_lv_pmos")


# RUN
def test_checks_run_on_the_small_build(capsys, kit_build):
    margin.main([str(kit_build), "--samples", "20", "--jobs", "2"])
    out = capsys.readouterr().out
    rows = [line for line in out.splitlines() if line.startswith(("| pair |", "| mirror |"))]
    assert len(rows) == len(margin.CHECKS)
    seeds = [[int(seed) for seed in row.split("|")[6].split(",")] for row in rows]
    assert seeds == [[seed + index for seed in margin.FIRST_SEEDS] for index in range(len(margin.CHECKS))]
    errors = dict(line.split(" = ") for line in out.splitlines() if " = " in line)
    assert set(errors) == {"pair_error", "mirror_error"}
    assert all(math.isfinite(float(value)) for value in errors.values())


def test_missing_view_fails(tmp_path):
    with pytest.raises(ZtcError, match="missing"):
        margin.main([str(tmp_path), "--samples", "20", "--jobs", "1"])
