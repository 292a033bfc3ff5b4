import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

import rfmeasure

TONE_HZ = 6e9
MAX_STEP_PS = 2.0
SAMPLES_PER_PERIOD = 64
LOAD_OHM = 50.0
BAND_DB = 0.5                    # settled once the tone stays this close to its new level
LEVEL_NS = 10.0                  # each level is the mean envelope over the end of its segment
SETTLED_DB = 0.05                # largest departure from the level inside that window
GUARD_NS = 0.5                   # the level window stops this short of the next edge
ONSET_NS = 2.0                   # the tone's own start, left out of the check before the first edge
RETURN_DB = 0.1                  # last level against the one before the first edge
MIN_SWING_V = 0.5                # GAIN must swing this far to count as toggled
MIN_STEP_DB = 1.0


def read_record(path):
    table = rfmeasure.read_transient(path, 3, MAX_STEP_PS)
    return table[:, 0], table[:, 1], table[:, 2]


def find_edges(time, gain, path):
    """The two GAIN edges as (time, rising), each at the midpoint of the swing."""
    swing = gain.max() - gain.min()
    if swing < MIN_SWING_V:
        raise rfmeasure.MeasureError(f"{path}: GAIN swings {swing:.3g} V, it never toggles")
    middle = gain.min() + swing / 2
    above = gain > middle
    crossings = np.flatnonzero(above[:-1] != above[1:])
    if len(crossings) != 2:
        raise rfmeasure.MeasureError(
            f"{path}: GAIN crosses its midpoint {len(crossings)} times, once each way expected")
    edges = []
    for index in crossings:
        before, after = gain[index] - middle, gain[index + 1] - middle
        fraction = before / (before - after)
        crossing = time[index] + fraction * (time[index + 1] - time[index])
        edges.append((crossing, bool(above[index + 1])))
    return edges


def envelope(time, output):
    """Amplitude of the tone from a sliding DFT one period long, at the centre of each window."""
    # The simulator's steps vary, so the record is resampled to a whole number of points per period
    period = 1 / TONE_HZ
    grid = np.arange(time[0], time[-1], period / SAMPLES_PER_PERIOD)
    values = CubicSpline(time, output)(grid)
    rotated = values * np.exp(-2j * np.pi * TONE_HZ * grid)
    running = np.concatenate([[0], np.cumsum(rotated)])
    window_sums = running[SAMPLES_PER_PERIOD:] - running[:-SAMPLES_PER_PERIOD]
    amplitude = 2 * np.abs(window_sums) / SAMPLES_PER_PERIOD
    centres = grid[:len(amplitude)] + period / 2
    return grid, values, centres, amplitude


def level(centres, level_db, start, end, name):
    """Mean level over LEVEL_NS ending GUARD_NS before end, and the largest departure from it there.

    The edge is timed at the midpoint of the GAIN swing, but the pin starts to move half an edge
    earlier and the drivers' gate edges reach RFOUT through M2's overlaps within a few ps, so the
    window stops short of it.
    """
    half_period = 0.5 / TONE_HZ
    end = end - GUARD_NS * 1e-9
    window = (centres >= end - LEVEL_NS * 1e-9) & (centres + half_period <= end)
    if end - LEVEL_NS * 1e-9 < start or window.sum() < SAMPLES_PER_PERIOD:
        raise rfmeasure.MeasureError(
            f"{name} is {(end - start) * 1e9:.3g} ns long, {LEVEL_NS:g} ns needed to find a level")
    mean = float(level_db[window].mean())
    return mean, float(np.abs(level_db[window] - mean).max())


def settling(centres, level_db, edge, end, new_level):
    """Time from the edge to the first envelope sample after which the tone stays within BAND_DB."""
    after = np.flatnonzero((centres >= edge) & (centres + 0.5 / TONE_HZ <= end - GUARD_NS * 1e-9))
    outside = np.flatnonzero(np.abs(level_db[after] - new_level) > BAND_DB)
    if not len(outside):
        return 0.0
    return centres[after[outside[-1]] + 1] - edge


def dbm(amplitude_db):
    return amplitude_db + 10 * math.log10(1 / (2 * LOAD_OHM) / 1e-3)


def measure(path):
    time, gain, output = read_record(path)
    edges = find_edges(time, gain, path)
    grid, values, centres, amplitude = envelope(time, output)
    if amplitude.min() <= 0:
        raise rfmeasure.MeasureError(f"{path}: no tone at RFOUT")
    level_db = 20 * np.log10(amplitude)

    # SETTLED BEFORE THE FIRST EDGE
    first, second = edges[0][0], edges[1][0]
    start = time[0] + ONSET_NS * 1e-9
    lead = f"{path}: the record before the first GAIN edge, less the tone's onset,"
    initial, _ = level(centres, level_db, start, first, lead)
    quiet = (centres >= start) & (centres + 0.5 / TONE_HZ <= first - GUARD_NS * 1e-9)
    departure = np.abs(level_db[quiet] - initial).max()
    if departure > SETTLED_DB:
        raise rfmeasure.MeasureError(
            f"{path}: the tone moves {departure:.3g} dB before the first GAIN edge, at most "
            f"{SETTLED_DB:g} dB allowed, so the amplifier has not settled")

    # EACH CHANGE
    changes = {}
    ends = (second, time[-1])
    for (edge, rising), end in zip(edges, ends):
        direction = "high" if rising else "low"
        name = f"{path}: the segment after the GAIN edge to {direction} gain at {edge * 1e9:.4g} ns"
        new_level, departure = level(centres, level_db, edge, end, name)
        if departure > SETTLED_DB:
            raise rfmeasure.MeasureError(
                f"{name}: the tone still moves {departure:.3g} dB in its last {LEVEL_NS:g} ns, "
                f"at most {SETTLED_DB:g} dB allowed, so a longer record is needed")
        span = (grid >= edge) & (grid <= end)
        changes[direction] = {
            "level": new_level,
            "settle": settling(centres, level_db, edge, end, new_level),
            "excursion": np.abs(values[span]).max(),
            "steady": np.abs(values[span & (grid >= end - LEVEL_NS * 1e-9)]).max(),
        }

    # DIRECTION AND RETURN
    high, low = changes["high"], changes["low"]
    step_db = high["level"] - low["level"]
    if step_db < MIN_STEP_DB:
        raise rfmeasure.MeasureError(
            f"{path}: the tone at high gain stands {step_db:.3g} dB above the one at low gain, "
            f"at least {MIN_STEP_DB:g} dB expected")
    returned = changes["low" if edges[0][1] else "high"]["level"]
    if abs(returned - initial) > RETURN_DB:
        raise rfmeasure.MeasureError(
            f"{path}: the tone ends {returned - initial:.3g} dB away from its level before "
            "the first GAIN edge, at the same GAIN")
    return high, low, step_db


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    high, low, step_db = measure(folder / "gain_change.dat")

    # An excursion is the largest abs(v(rfout)) from a GAIN edge to the next edge or the end of the
    # record. The steady figure is the same over the last LEVEL_NS at high gain.
    rfmeasure.print_figures({
        "settle_ns": max(high["settle"], low["settle"]) * 1e9,
        "settle_to_low_ns": low["settle"] * 1e9,
        "settle_to_high_ns": high["settle"] * 1e9,
        "excursion_mv": max(high["excursion"], low["excursion"]) * 1e3,
        "excursion_to_low_mv": low["excursion"] * 1e3,
        "excursion_to_high_mv": high["excursion"] * 1e3,
        "steady_high_mv": high["steady"] * 1e3,
        "tone_high_dbm": dbm(high["level"]),
        "tone_low_dbm": dbm(low["level"]),
        "step_db": step_db,
    })


if __name__ == "__main__":
    rfmeasure.run(main)
