import os
import sys
from pathlib import Path

import numpy as np

import rfmeasure

SEARCH_FROM_HZ = 2e9
FALLING, RISING = -1, 1


def read_sweep(path):
    table = rfmeasure.read_columns(path, 5)
    frequency = table[:, 0]
    if len(frequency) < 4:
        raise rfmeasure.MeasureError(f"{path}: {len(frequency)} frequency points, at least 4 needed")
    if np.any(np.diff(frequency) <= 0):
        raise rfmeasure.MeasureError(f"{path}: frequencies do not rise from line to line")
    if frequency[0] > SEARCH_FROM_HZ:
        raise rfmeasure.MeasureError(
            f"{path}: the sweep starts at {frequency[0]:g} Hz, above {SEARCH_FROM_HZ:g} Hz")
    drive_point = table[:, 1] + 1j * table[:, 2]
    tap = table[:, 3] + 1j * table[:, 4]
    return frequency, drive_point, tap


def local_fit(frequency, values, first, last):
    """Cubic (or lower) polynomial through the points first to last, in GHz to keep it well scaled."""
    span = slice(max(first, 0), min(last, len(frequency) - 1) + 1)
    points = frequency[span] / 1e9
    degree = min(3, len(points) - 1)
    return np.polynomial.Polynomial.fit(points, values[span], degree)


def phase_crossing(frequency, impedance, direction, start_hz):
    """Frequency, Q and |Z| where the phase of Z crosses zero, falling or rising, first above start_hz.

    Q is (f0/2)|dphi/df| at the crossing, which is exact for a lone parallel or series RLC.
    """
    reactance = impedance.imag
    for index in range(len(frequency) - 1):
        if frequency[index] < start_hz or impedance.real[index] <= 0:
            continue
        before, after = reactance[index], reactance[index + 1]
        if direction == FALLING and not (before > 0 and after <= 0):
            continue
        if direction == RISING and not (before < 0 and after >= 0):
            continue

        # Two points either side of the crossing
        phase = local_fit(frequency, np.angle(impedance), index - 1, index + 2)
        low, high = frequency[index] / 1e9, frequency[index + 1] / 1e9
        roots = [root.real for root in phase.roots()
                 if abs(root.imag) < 1e-9 and low <= root.real <= high]
        if roots:
            crossing_ghz = roots[0]
        else:
            crossing_ghz = low + (high - low) * before / (before - after)

        slope_per_ghz = phase.deriv()(crossing_ghz)
        magnitude = local_fit(frequency, np.abs(impedance), index - 1, index + 2)
        return crossing_ghz, crossing_ghz / 2 * abs(slope_per_ghz), float(magnitude(crossing_ghz))

    sense = "falling" if direction == FALLING else "rising"
    raise rfmeasure.MeasureError(
        f"no {sense} zero crossing of the phase above {start_hz / 1e9:g} GHz")


def peak(frequency, values):
    """Largest value with the frequency of a parabola through it and its neighbours."""
    index = int(np.argmax(values))
    if index == 0 or index == len(values) - 1:
        raise rfmeasure.MeasureError(
            f"the largest value sits at the sweep's edge, {frequency[index] / 1e9:g} GHz")
    fit = np.polynomial.Polynomial.fit(frequency[index - 1:index + 2] / 1e9, values[index - 1:index + 2], 2)
    vertex_ghz = fit.deriv().roots()[0].real
    return vertex_ghz, float(fit(vertex_ghz))


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    frequency, drive_point, tap = read_sweep(folder / "load.dat")

    # La WITH THE WHOLE LOAD, THEN LB WITH THE TAP
    low_ghz, low_q, low_ohm = phase_crossing(frequency, drive_point, FALLING, SEARCH_FROM_HZ)
    high_ghz, high_q, high_ohm = phase_crossing(frequency, drive_point, RISING, low_ghz * 1e9)

    # TRANSIMPEDANCE TO THE TAP
    tap_peak_ghz, tap_peak_ohm = peak(frequency, np.abs(tap))

    rfmeasure.print_figures({
        "low_ghz": low_ghz,
        "low_q": low_q,
        "low_ohm": low_ohm,
        "high_ghz": high_ghz,
        "high_q": high_q,
        "high_ohm": high_ohm,
        "tap_peak_ghz": tap_peak_ghz,
        "tap_peak_ohm": tap_peak_ohm,
    })


if __name__ == "__main__":
    rfmeasure.run(main)
