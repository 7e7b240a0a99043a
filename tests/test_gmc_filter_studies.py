import importlib.util
import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT

STUDIES = ROOT / "benches" / "gmc_filter" / "studies"


def load(name):
    spec = importlib.util.spec_from_file_location(name, STUDIES / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


thd_fft = load("thd_fft")
mix_scan = load("mix_scan")


# THD OF A WRITTEN WAVE
def write_wave(path, times, second=0.0, third=0.0, amplitude=0.1):
    omega = 2 * math.pi * 100e3
    values = 0.6 + amplitude * np.cos(omega * times) + second * np.cos(2 * omega * times + 0.3)
    values += third * np.cos(3 * omega * times - 1.1)
    np.savetxt(path, np.column_stack([times, values]))


# Uneven steps of 2 to 8 ns, as a transient writes them, over three periods
def uneven_times(end=30e-6):
    steps = np.tile([2e-9, 5e-9, 8e-9, 3e-9], int(end / 18e-9) + 2)
    times = np.concatenate([[0], np.cumsum(steps)])
    return np.append(times[times < end - 1e-9], end)


@pytest.mark.parametrize("second, third", [(1e-3, 0), (0, 1e-3), (6e-4, 8e-4), (0, 0)])
def test_thd_of_known_harmonics(tmp_path, second, third):
    write_wave(tmp_path / "vout.txt", uneven_times(), second, third)
    expected = math.hypot(second, third) / 0.1 * 100
    assert thd_fft.thd_pct(*thd_fft.read_wave(tmp_path / "vout.txt")) == pytest.approx(expected, abs=2e-4)


def test_thd_main_prints_figure(tmp_path):
    write_wave(tmp_path / "vout.txt", uneven_times(), third=1e-3)
    result = subprocess.run([sys.executable, STUDIES / "thd_fft.py"], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 0
    name, value = result.stdout.split(" = ")
    assert name == "thd_fft_pct"
    assert float(value) == pytest.approx(1.0, abs=2e-4)


# A wave that ends before the second whole period or starts after the window
@pytest.mark.parametrize("start, end", [(0, 29.9e-6), (10.1e-6, 30e-6)])
def test_short_wave_fails(tmp_path, start, end):
    times = uneven_times(end)
    write_wave(tmp_path / "vout.txt", times[times >= start])
    with pytest.raises(thd_fft.WaveError, match="spans"):
        thd_fft.thd_pct(*thd_fft.read_wave(tmp_path / "vout.txt"))


@pytest.mark.parametrize("text", [
    "",
    "0 0.6\n1e-9 nan\n",
    "0 0.6 1\n1e-9 0.6 1\n",
    "0 0.6\n1e-9 0.6v\n",
    "0 0.6\n0 0.6\n",
])
def test_garbled_wave_fails(tmp_path, text):
    (tmp_path / "vout.txt").write_text(text)
    with pytest.raises(thd_fft.WaveError):
        thd_fft.read_wave(tmp_path / "vout.txt")


def test_missing_wave_fails(tmp_path):
    result = subprocess.run([sys.executable, STUDIES / "thd_fft.py"], env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)),
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "thd_fft_pct" not in result.stdout


# RESISTOR MIX
FITS = {"rhigh": (300.0, 2700.0), "rppd": (100.0, 500.0)}  # a + b l, ohm and um


@pytest.mark.parametrize("mix", [0.5, 0.61, 0.78])
def test_lengths_keep_pair_and_share(mix):
    lengths = mix_scan.lengths_for(mix, FITS)
    resistance = {model: FITS[model][0] + FITS[model][1] * lengths[model] for model in FITS}
    pair = sum(FITS[model][0] + FITS[model][1] * mix_scan.DRAWN[model] for model in FITS)
    assert sum(resistance.values()) == pytest.approx(pair, rel=1e-12)
    assert resistance["rhigh"] / pair == pytest.approx(mix, rel=1e-12)


def test_drawn_share_gives_drawn_lengths():
    drawn = {model: FITS[model][0] + FITS[model][1] * mix_scan.DRAWN[model] for model in FITS}
    lengths = mix_scan.lengths_for(drawn["rhigh"] / sum(drawn.values()), FITS)
    for model, length in lengths.items():
        assert length == pytest.approx(mix_scan.DRAWN[model], rel=1e-12)


def unit_lines(count_high=36, count_low=36):
    lines = [f"XRH{index} a{index} b{index} VSS rhigh w=0.5u l=1.31u m=1 b=0" for index in range(count_high)]
    lines += [f"XRP{index} b{index} c{index} VSS rppd w=0.5u l=5.48u m=1 b=0" for index in range(count_low)]
    return "\n".join(lines + ["XS0 T1 TRIM[0] VSS VSS sg13_hv_nmos w=20u l=0.45u ng=4 m=1"]) + "\n"


def test_mixed_netlist_sets_every_unit():
    text = mix_scan.mixed_netlist(unit_lines(), {"rhigh": 1.5651, "rppd": 3.8512})
    assert text.count("rhigh w=0.5u l=1.565u ") == 36
    assert text.count("rppd w=0.5u l=3.851u ") == 36
    assert "l=1.31u" not in text and "l=5.48u" not in text
    assert "sg13_hv_nmos w=20u l=0.45u" in text


@pytest.mark.parametrize("high, low", [(35, 36), (36, 37), (36, 0)])
def test_mixed_netlist_needs_36_units(high, low):
    with pytest.raises(mix_scan.StudyError, match="not 36"):
        mix_scan.mixed_netlist(unit_lines(high, low), {"rhigh": 1.5, "rppd": 3.9})


# The kit's units at 27 C: the drawn pair is the 7.5 kohm of the design notes, 61 % rhigh.
def test_unit_fits_on_the_kit(tmp_path):
    fits = mix_scan.unit_fits(tmp_path)
    drawn = {model: fits[model][0] + fits[model][1] * mix_scan.DRAWN[model] for model in fits}
    assert sum(drawn.values()) == pytest.approx(7500, rel=0.01)
    assert drawn["rhigh"] / sum(drawn.values()) == pytest.approx(0.61, abs=0.005)


def test_scan_without_signoff_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, STUDIES / "mix_scan.py"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_DIR" in result.stderr
