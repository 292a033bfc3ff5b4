import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from postrun import assert_fails, edit_line, measure

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"
TONE_HZ = 6e9
RAMPS_S = (15e-9, 50e-9)                   # GAIN ramps start here and last 100 ps
SPAN_S = 85e-9
EDGES_S = tuple(start + 50e-12 for start in RAMPS_S)
HIGH_V, LOW_V = 48e-3, 22.6e-3             # tone amplitude at high and low gain
BUMP_DECAY_S = 0.8e-9


def gain_drive(time, first_high):
    """GAIN as the deck drives it, with 100 ps ramps."""
    up = np.clip((time - RAMPS_S[1]) / 100e-12, 0, 1) - np.clip((time - RAMPS_S[0]) / 100e-12, 0, 1)
    return 1.2 * (1 + up) if first_high else 1.2 * -up


def amplitude(time, decays, first_high, levels=(HIGH_V, LOW_V), drift=0.0):
    """A settled tone that moves to each new level by an exponential from the GAIN edge."""
    high, low = levels
    ordered = (high, low, high) if first_high else (low, high, low)
    result = np.full_like(time, ordered[0]) * (1 + drift * (time - EDGES_S[0]) / EDGES_S[0])
    for edge, old, new, decay in zip(EDGES_S, ordered, ordered[1:], decays):
        after = time >= edge
        result[after] = new + (old - new) * np.exp(-(time[after] - edge) / decay)
    return result


def signal(time, decays, first_high=True, bumps=(0.0, 0.0), **options):
    """RFOUT: the tone with a little second harmonic, and a decaying offset after each edge."""
    tone = amplitude(time, decays, first_high, **options)
    phase = 2 * np.pi * TONE_HZ * time + 0.4
    output = tone * (np.sin(phase) + 0.05 * np.sin(2 * phase + 1.0))
    for edge, bump in zip(EDGES_S, bumps):
        after = time >= edge
        output[after] += bump * np.exp(-(time[after] - edge) / BUMP_DECAY_S)
    return output


def write_record(path, decays, first_high=True, span=SPAN_S, step=2e-12, **options):
    """A record as the deck writes it: time, GAIN and RFOUT, with a few shortened steps."""
    time = np.arange(int(round(span / step)) + 1) * step
    extra = time[100::997][:-1] + 0.37 * step
    time = np.sort(np.concatenate([time, extra]))
    output = signal(time, decays, first_high, **options)
    rows = np.column_stack([time, gain_drive(time, first_high), output])
    path.write_text("\n".join(f" {t:.10e}  {g:.10e}  {v:.10e} " for t, g, v in rows) + "\n")


def settle_time(old, new, decay):
    """Time for new + (old - new) exp(-t / decay) to come within 0.5 dB of new."""
    band = 10 ** (0.5 / 20) - 1 if old > new else 1 - 10 ** (-0.5 / 20)
    return decay * math.log(abs(old - new) / new / band)


def dbm(volts):
    return 10 * math.log10(volts ** 2 / 100 / 1e-3)


# KNOWN SETTLING

def test_exponential_settle_reads_known_time(tmp_path):
    write_record(tmp_path / "gain_change.dat", (3e-9, 1.5e-9))
    measured = measure("gain_change_post.py", tmp_path)
    to_low, to_high = settle_time(HIGH_V, LOW_V, 3e-9), settle_time(LOW_V, HIGH_V, 1.5e-9)
    assert measured["settle_to_low_ns"] == pytest.approx(to_low * 1e9, abs=0.05)
    assert measured["settle_to_high_ns"] == pytest.approx(to_high * 1e9, abs=0.05)
    assert measured["settle_ns"] == pytest.approx(to_low * 1e9, abs=0.05)
    assert measured["tone_high_dbm"] == pytest.approx(dbm(HIGH_V), abs=0.01)
    assert measured["tone_low_dbm"] == pytest.approx(dbm(LOW_V), abs=0.01)
    assert measured["step_db"] == pytest.approx(20 * math.log10(HIGH_V / LOW_V), abs=0.01)


@pytest.mark.parametrize("decays", [(3e-9, 1e-9), (1e-9, 4e-9)], ids=["low slower", "high slower"])
def test_slower_edge_sets_settle_in_both_orders(tmp_path, decays):
    write_record(tmp_path / "gain_change.dat", decays)
    measured = measure("gain_change_post.py", tmp_path)
    to_low = settle_time(HIGH_V, LOW_V, decays[0]) * 1e9
    to_high = settle_time(LOW_V, HIGH_V, decays[1]) * 1e9
    assert measured["settle_to_low_ns"] == pytest.approx(to_low, abs=0.05)
    assert measured["settle_to_high_ns"] == pytest.approx(to_high, abs=0.05)
    assert measured["settle_ns"] == pytest.approx(max(to_low, to_high), abs=0.05)


def test_record_starting_at_low_gain_names_each_edge_by_its_direction(tmp_path):
    # The rising edge comes first here, with the slower settle
    write_record(tmp_path / "gain_change.dat", (4e-9, 1e-9), first_high=False)
    measured = measure("gain_change_post.py", tmp_path)
    to_high = settle_time(LOW_V, HIGH_V, 4e-9) * 1e9
    to_low = settle_time(HIGH_V, LOW_V, 1e-9) * 1e9
    assert measured["settle_to_high_ns"] == pytest.approx(to_high, abs=0.05)
    assert measured["settle_to_low_ns"] == pytest.approx(to_low, abs=0.05)
    assert measured["settle_ns"] == pytest.approx(to_high, abs=0.05)


# EXCURSION

@pytest.mark.parametrize("bumps", [(30e-3, 10e-3), (10e-3, 30e-3)],
                         ids=["to low larger", "to high larger"])
def test_excursion_is_the_largest_output_after_either_edge(tmp_path, bumps):
    decays = (3e-9, 1.5e-9)
    write_record(tmp_path / "gain_change.dat", decays, bumps=bumps)
    measured = measure("gain_change_post.py", tmp_path)

    # The largest abs(v(rfout)) of the same waveform on a 0.1 ps grid
    largest = []
    for start, end in ((EDGES_S[0], EDGES_S[1]), (EDGES_S[1], SPAN_S)):
        fine = np.arange(start, end, 0.1e-12)
        largest.append(np.abs(signal(fine, decays, bumps=bumps)).max() * 1e3)
    assert measured["excursion_to_low_mv"] == pytest.approx(largest[0], rel=0.005)
    assert measured["excursion_to_high_mv"] == pytest.approx(largest[1], rel=0.005)
    assert measured["excursion_mv"] == pytest.approx(max(largest), rel=0.005)

    fine = np.arange(SPAN_S - 10e-9, SPAN_S, 0.1e-12)
    steady = np.abs(signal(fine, decays, bumps=bumps)).max() * 1e3
    assert measured["steady_high_mv"] == pytest.approx(steady, rel=0.005)
    assert measured["excursion_mv"] > measured["steady_high_mv"]


# UNCONVINCING RUNS

def test_drift_before_the_first_edge_fails(tmp_path):
    write_record(tmp_path / "gain_change.dat", (3e-9, 1.5e-9), drift=0.02)
    assert_fails("gain_change_post.py", tmp_path, "the amplifier has not settled")


def test_slow_settle_needs_a_longer_record(tmp_path):
    write_record(tmp_path / "gain_change.dat", (20e-9, 1.5e-9))
    assert_fails("gain_change_post.py", tmp_path, "a longer record is needed")


def test_short_record_fails(tmp_path):
    write_record(tmp_path / "gain_change.dat", (3e-9, 1.5e-9), span=RAMPS_S[1] + 10e-9)
    assert_fails("gain_change_post.py", tmp_path, "ns needed to find a level")


def test_short_lead_before_the_first_edge_fails(tmp_path):
    write_record(tmp_path / "gain_change.dat", (3e-9, 1.5e-9))
    path = tmp_path / "gain_change.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[4000:]) + "\n")
    assert_fails("gain_change_post.py", tmp_path, "before the first GAIN edge")


def test_gain_that_rises_when_gain_falls_fails(tmp_path):
    write_record(tmp_path / "gain_change.dat", (3e-9, 1.5e-9), levels=(LOW_V, HIGH_V))
    assert_fails("gain_change_post.py", tmp_path, "at least 1 dB expected")


def test_level_that_does_not_return_fails(tmp_path):
    write_record(tmp_path / "gain_change.dat", (3e-9, 1.5e-9))
    path = tmp_path / "gain_change.dat"
    table = np.loadtxt(path)
    after = table[:, 0] > EDGES_S[1]
    table[after, 2] *= 10 ** (0.3 / 20)
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in table) + "\n")
    assert_fails("gain_change_post.py", tmp_path, "away from its level before the first GAIN edge")


def test_gain_that_never_toggles_fails(tmp_path):
    write_record(tmp_path / "gain_change.dat", (3e-9, 1.5e-9))
    path = tmp_path / "gain_change.dat"
    table = np.loadtxt(path)
    table[:, 1] = 1.2
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in table) + "\n")
    assert_fails("gain_change_post.py", tmp_path, "never toggles")


def test_long_step_fails(tmp_path):
    write_record(tmp_path / "gain_change.dat", (3e-9, 1.5e-9), step=4e-12)
    assert_fails("gain_change_post.py", tmp_path, "at most 2 ps")


# BAD INPUT

def test_missing_record_fails(tmp_path):
    assert_fails("gain_change_post.py", tmp_path, "gain_change.dat: no such data file")


def test_garbled_record_fails(tmp_path):
    shutil.copy(CASES / "gain_change_garbled.dat", tmp_path / "gain_change.dat")
    assert_fails("gain_change_post.py", tmp_path, "not a number")


def test_cut_line_fails(tmp_path):
    write_record(tmp_path / "gain_change.dat", (3e-9, 1.5e-9))
    edit_line(tmp_path / "gain_change.dat", 5000, lambda line: line[:20])
    assert_fails("gain_change_post.py", tmp_path, "columns, 3 expected")


# EDGE FEEDTHROUGH

def test_feedthrough_ahead_of_the_edge_midpoint_is_left_out(tmp_path):
    # The drivers' edges reach RFOUT as the GAIN ramp starts, 50 ps before its midpoint. A 0.3 dB
    # dip from the ramp's start to the midpoint must neither spoil the level nor the settling.
    path = tmp_path / "gain_change.dat"
    write_record(path, (2e-9, 1e-9))
    rows = np.loadtxt(path)
    for ramp, edge in zip(RAMPS_S, EDGES_S):
        ahead = (rows[:, 0] >= ramp) & (rows[:, 0] < edge)
        rows[ahead, 2] *= 10 ** (-0.3 / 20)
    np.savetxt(path, rows, fmt="%.10e")
    figures = measure("gain_change_post.py", tmp_path)
    assert figures["settle_to_low_ns"] == pytest.approx(settle_time(HIGH_V, LOW_V, 2e-9) * 1e9, abs=0.05)
