import os
import sys
from pathlib import Path

import numpy as np

import rfmeasure

MAX_STEP_PS = 1.0
MIN_RING_NS = 15 / 12.0          # 15 periods of a 12 GHz ring after the first peak
ONSET_SHARE = 0.01               # of the largest excursion, marks the kick
SETTLED_SHARE = 1e-3             # largest drift before the kick, of the first peak
PEAK_FLOOR_SHARE = 1e-3          # peaks below this share of the first end the fit


def read_record(path):
    table = rfmeasure.read_transient(path, 3, MAX_STEP_PS)
    return table[:, 0], table[:, 1], table[:, 2]


def extrema(time, values):
    """Local extrema as (time, value), each refined by a parabola through its neighbours."""
    slope = np.diff(values)
    turning = np.flatnonzero(slope[:-1] * slope[1:] < 0) + 1
    found = []
    for index in turning:
        fit = np.polynomial.Polynomial.fit(time[index - 1:index + 2], values[index - 1:index + 2], 2)
        vertex = fit.deriv().roots()[0].real
        found.append((vertex, float(fit(vertex))))
    return found


def zero_crossings(time, values):
    sign_change = np.flatnonzero(np.signbit(values[:-1]) != np.signbit(values[1:]))
    before, after = values[sign_change], values[sign_change + 1]
    return time[sign_change] + (time[sign_change + 1] - time[sign_change]) * before / (before - after)


def ring(time, voltage, name):
    """Ring frequency, decay time and late ratio of one node's response to the kick.

    The decay time is negative for a ring that grows.
    """
    # SETTLED VALUE
    departure = np.abs(voltage - voltage[0])
    if departure.max() == 0:
        raise rfmeasure.MeasureError(f"{name}: the kick left no trace")
    onset = int(np.argmax(departure > ONSET_SHARE * departure.max()))
    if onset < 10:
        raise rfmeasure.MeasureError(f"{name}: no settled record before the kick")

    # The last tenth before the onset already holds the kick's leading edge
    quiet = voltage[:int(0.9 * onset)]
    settled = float(np.median(quiet))
    response = voltage - settled

    # FIRST PEAK AND RECORD LENGTH
    least = ONSET_SHARE * departure.max()
    peaks = [peak for peak in extrema(time, response) if peak[0] >= time[onset - 1]]
    large = [peak for peak in peaks if abs(peak[1]) >= least]
    if not large:
        raise rfmeasure.MeasureError(f"{name}: no peak after the kick")
    first_time, first_value = large[0]
    if np.ptp(quiet) > SETTLED_SHARE * abs(first_value):
        raise rfmeasure.MeasureError(f"{name}: the bias still drifts before the kick")
    if time[-1] - first_time < MIN_RING_NS * 1e-9:
        raise rfmeasure.MeasureError(
            f"{name}: the record ends {(time[-1] - first_time) * 1e9:.3g} ns after the kick, "
            f"{MIN_RING_NS:.3g} ns needed")

    # ENVELOPE OF SUCCESSIVE PEAKS
    envelope = []
    for peak_time, peak_value in peaks:
        if peak_time < first_time:
            continue
        if abs(peak_value) < PEAK_FLOOR_SHARE * abs(first_value):
            break
        envelope.append((peak_time, abs(peak_value)))
    if len(envelope) < 3:
        raise rfmeasure.MeasureError(f"{name}: {len(envelope)} peaks above the floor, 3 needed")
    envelope_ns = np.array([peak_time for peak_time, _ in envelope]) * 1e9
    rate_per_ns = np.polyfit(envelope_ns, np.log([value for _, value in envelope]), 1)[0]

    # Zeros of a damped sinusoid fall exactly half a period apart, whatever its decay
    window = (time >= envelope[0][0]) & (time <= envelope[-1][0])
    crossings = zero_crossings(time[window], response[window])
    if len(crossings) < 2:
        raise rfmeasure.MeasureError(f"{name}: the ring crosses its settled value fewer than twice")
    ring_hz = (len(crossings) - 1) / (2 * (crossings[-1] - crossings[0]))

    # LATE RATIO
    last_quarter = time >= time[-1] - (time[-1] - time[0]) / 4
    late_ratio = np.abs(response[last_quarter]).max() / abs(first_value)

    return ring_hz / 1e9, -1 / rate_per_ns, late_ratio


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    time, tap, far_end = read_record(folder / "kick.dat")

    figures = {}
    for prefix, name, voltage in (("", "TAP", tap), ("te_", "TE", far_end)):
        ring_ghz, decay_ns, late_ratio = ring(time, voltage, name)
        figures[f"{prefix}ring_ghz"] = ring_ghz
        figures[f"{prefix}decay_ns"] = decay_ns
        figures[f"{prefix}late_ratio"] = late_ratio
    rfmeasure.print_figures(figures)


if __name__ == "__main__":
    rfmeasure.run(main)
