import os
import sys
import warnings
from pathlib import Path

import numpy as np

FUNDAMENTAL_HZ = 100e3
PERIODS = 2
START_S = 10e-6
POINTS_PER_PERIOD = 1000
HARMONICS = range(2, 10)


class WaveError(Exception):
    pass


def read_wave(path):
    """Time and value columns that ngspice's wrdata wrote."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError, UserWarning) as error:
        raise WaveError(f"{path}: {error}") from None
    if data.shape[1] != 2 or len(data) < 2 or not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: not two finite columns")
    time, value = data[:, 0], data[:, 1]
    if np.any(np.diff(time) <= 0):
        raise WaveError(f"{path}: time does not rise")
    return time, value


def thd_pct(time, value):
    """THD of harmonics 2 to 9 over whole periods from START_S, on an even grid."""
    end = START_S + PERIODS / FUNDAMENTAL_HZ
    if time[0] > START_S or time[-1] < end * (1 - 1e-9):
        raise WaveError(f"the wave spans {time[0]:.3g} to {time[-1]:.3g} s, not {START_S:.3g} to {end:.3g} s")
    count = PERIODS * POINTS_PER_PERIOD
    grid = START_S + np.arange(count) / (count * FUNDAMENTAL_HZ / PERIODS)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value)))
    fundamental = spectrum[PERIODS]
    harmonics = np.sqrt(sum(spectrum[PERIODS * order] ** 2 for order in HARMONICS))
    return harmonics / fundamental * 100


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print(f"thd_fft_pct = {thd_pct(*read_wave(folder / 'vout.txt')):.6g}")
    except WaveError as error:
        print(f"thd_fft: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
