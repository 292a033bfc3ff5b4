import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

import rfmeasure
from rfmeasure import MeasureError

LO_HZ = 6e9
MAX_STEP_PS = 1.0
WINDOW_PERIODS = 18              # the last 3 ns of the record, an even count for the two halves
SAMPLES_PER_PERIOD = 64
LOAD_OHM = 50.0
MIN_DRIVE_V = 0.1                # least LO fundamental across the gates that counts as running
SETTLED_DB = 0.1                 # largest change of a line from the first half of the window to the second
FLOOR_MARGIN_DB = 20.0           # a line must stand this far above the bins around it
FLOOR_HALF_WIDTH = 6


def read_window(path):
    """RFIN, RFOUT and the LO drive over the last WINDOW_PERIODS, on a uniform grid."""
    table = rfmeasure.read_transient(path, 4, MAX_STEP_PS)
    time = table[:, 0]
    period = 1 / LO_HZ
    start = time[-1] - WINDOW_PERIODS * period
    if start < time[0] - 1e-15:
        raise MeasureError(
            f"{path}: the record spans {(time[-1] - time[0]) * 1e9:.3g} ns, "
            f"{WINDOW_PERIODS * period * 1e9:.3g} ns needed")

    # The simulator shortens some steps, so the window is resampled with whole periods in it
    grid = start + np.arange(WINDOW_PERIODS * SAMPLES_PER_PERIOD) * period / SAMPLES_PER_PERIOD
    return [CubicSpline(time, table[:, column])(grid) for column in (1, 2, 3)]


def spectrum(values):
    """Peak amplitude in each bin, with a periodic Hann window over whole LO periods."""
    count = len(values)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return 2 * np.abs(np.fft.rfft((values - values.mean()) * window)) / window.sum()


def line(values, harmonic, path, name):
    """Amplitude of one LO harmonic, which must stand above the floor and hold through the window."""
    periods = len(values) // SAMPLES_PER_PERIOD
    amplitude = spectrum(values)
    index = harmonic * periods
    if index + FLOOR_HALF_WIDTH >= len(amplitude):
        raise MeasureError(f"{path}: {name} falls outside the spectrum")

    # FLOOR
    # A Hann window spreads each line over its own bin and the two beside it
    neighbours = np.arange(index - FLOOR_HALF_WIDTH, index + FLOOR_HALF_WIDTH + 1)
    distance = np.abs(neighbours[:, None] - periods * np.arange(1, 5)[None, :]).min(axis=1)
    floor = np.median(amplitude[neighbours[distance > 1]])
    if amplitude[index] == 0 or amplitude[index] < floor * 10 ** (FLOOR_MARGIN_DB / 20):
        raise MeasureError(f"{path}: {name} does not stand {FLOOR_MARGIN_DB:g} dB above the floor")

    # SETTLING
    middle = len(values) // 2
    first = spectrum(values[:middle])[index // 2]
    second = spectrum(values[middle:])[index // 2]
    change = abs(20 * math.log10(second / first))
    if change > SETTLED_DB:
        raise MeasureError(
            f"{path}: {name} moves {change:.3g} dB from the first half of the window to the second")
    return float(amplitude[index])


def dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * LOAD_OHM) / 1e-3)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "lo_leak.dat"
    rfin, rfout, drive = read_window(path)

    drive_v = float(spectrum(drive)[WINDOW_PERIODS])
    if drive_v < MIN_DRIVE_V:
        raise MeasureError(
            f"{path}: the LO reaches the gates at {drive_v:.3g} V, it does not run")

    rfin_lo = line(rfin, 1, path, "the LO at RFIN")
    rfin_double = line(rfin, 2, path, "twice the LO at RFIN")
    rfout_lo = line(rfout, 1, path, "the LO at RFOUT")
    rfout_double = line(rfout, 2, path, "twice the LO at RFOUT")
    rfmeasure.print_figures({
        "lo_leak_dbm": dbm(rfin_lo),
        "lo2_leak_dbm": dbm(rfin_double),
        "lo_rfout_mv": rfout_lo * 1e3,
        "lo2_rfout_mv": rfout_double * 1e3,
        "lo_drive_v": drive_v,
    })


if __name__ == "__main__":
    rfmeasure.run(main)
