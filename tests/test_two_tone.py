import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from postrun import assert_fails, edit_line, measure

CASES = Path(__file__).resolve().parents[1] / "tests" / "cases"
TONES_HZ = (5.975e9, 6.025e9)
LOW_EMF, HIGH_EMF = 0.011246827, 0.02       # -35 and -30 dBm available per tone
GAIN, CUBIC = 2.0, -60.0                    # output = GAIN e + CUBIC e^3, IIP3 -9.5 dBm


def write_record(path, amplitudes, cubic=CUBIC, tones_hz=TONES_HZ, step=1e-12, drift=0.0):
    """A record as the deck writes it: time, EMF and output, with a few shortened steps."""
    time = 19.9e-9 + np.arange(int(round(80.1e-9 / step)) + 1) * step
    extra = time[100::997][:-1] + 0.37 * step
    time = np.sort(np.concatenate([time, extra]))
    emf = sum(amplitude * np.cos(2 * np.pi * hz * time + phase)
              for amplitude, hz, phase in zip(amplitudes, tones_hz, (0.3, -1.1)))
    output = (GAIN * emf + cubic * emf ** 3) * (1 + drift * (time - time[0]) / (time[-1] - time[0]))
    rows = np.column_stack([time, emf, output])
    path.write_text("\n".join(f" {t:.10e}  {e:.10e}  {o:.10e} " for t, e, o in rows) + "\n")


def write_pair(folder, low=(LOW_EMF, LOW_EMF), high=(HIGH_EMF, HIGH_EMF), high_cubic=CUBIC):
    write_record(folder / "two_tone_low.dat", low)
    write_record(folder / "two_tone_high.dat", high, cubic=high_cubic)


def dbm(amplitude, share):
    return 10 * math.log10(amplitude ** 2 * share / 50 / 1e-3)


def expected(amplitudes, cubic=CUBIC):
    """Powers and the lower IIP3 of a memoryless cubic, from its two-tone terms."""
    first, second = amplitudes
    tones = [GAIN * first + cubic * (0.75 * first ** 3 + 1.5 * first * second ** 2),
             GAIN * second + cubic * (0.75 * second ** 3 + 1.5 * first ** 2 * second)]
    products = [0.75 * abs(cubic) * first ** 2 * second, 0.75 * abs(cubic) * first * second ** 2]
    pin = (dbm(first, 1 / 8) + dbm(second, 1 / 8)) / 2
    intercepts = [pin + (dbm(tone, 0.5) - dbm(product, 0.5)) / 2 for tone, product in zip(tones, products)]
    return {"pin": pin, "pout": (dbm(tones[0], 0.5) + dbm(tones[1], 0.5)) / 2,
            "im3": max(dbm(product, 0.5) for product in products), "iip3": min(intercepts)}


def analytic_iip3_dbm(cubic=CUBIC):
    return 10 * math.log10(4 / 3 * GAIN / abs(cubic) / 400 / 1e-3)


# KNOWN CUBIC

def test_cubic_reads_analytic_products_and_intercept(tmp_path):
    write_pair(tmp_path)
    measured = measure("two_tone_post.py", tmp_path)
    for name, emf in (("low", LOW_EMF), ("high", HIGH_EMF)):
        known = expected((emf, emf))
        assert measured[f"pin_{name}_dbm"] == pytest.approx(known["pin"], abs=0.001)
        assert measured[f"pout_{name}_dbm"] == pytest.approx(known["pout"], abs=0.001)
        assert measured[f"im3_{name}_dbm"] == pytest.approx(known["im3"], abs=0.01)
        assert measured[f"iip3_{name}_dbm"] == pytest.approx(known["iip3"], abs=0.01)
    assert measured["im3_slope"] == pytest.approx(3.0, abs=0.005)

    # The compression of the tones moves the intercept of two finite powers by under 0.3 dB
    assert measured["iip3_dbm"] == pytest.approx(analytic_iip3_dbm(), abs=0.3)


def test_doubled_cubic_reads_3_db_lower(tmp_path):
    write_pair(tmp_path)
    single = measure("two_tone_post.py", tmp_path)
    write_pair(tmp_path, high_cubic=2 * CUBIC)
    write_record(tmp_path / "two_tone_low.dat", (LOW_EMF, LOW_EMF), cubic=2 * CUBIC)
    double = measure("two_tone_post.py", tmp_path)
    assert double["iip3_low_dbm"] == pytest.approx(expected((LOW_EMF, LOW_EMF), 2 * CUBIC)["iip3"], abs=0.01)
    assert single["iip3_low_dbm"] - double["iip3_low_dbm"] == pytest.approx(3.0, abs=0.05)


@pytest.mark.parametrize("ratio", [2.0, 0.5])
def test_unequal_tones_in_both_orders(tmp_path, ratio):
    # Each product goes with its own tone, so either order reads the same intercept. Pairing a
    # product with the other tone would put one of them 3 dB off.
    low = (LOW_EMF * math.sqrt(ratio), LOW_EMF / math.sqrt(ratio))
    high = (HIGH_EMF * math.sqrt(ratio), HIGH_EMF / math.sqrt(ratio))
    write_pair(tmp_path, low, high)
    measured = measure("two_tone_post.py", tmp_path)
    assert measured["iip3_low_dbm"] == pytest.approx(expected(low)["iip3"], abs=0.01)
    assert measured["iip3_high_dbm"] == pytest.approx(expected(high)["iip3"], abs=0.01)
    assert measured["im3_low_dbm"] == pytest.approx(expected(low)["im3"], abs=0.01)


# UNCONVINCING RUNS

def test_slope_far_from_3_fails(tmp_path):
    write_pair(tmp_path, high_cubic=3 * CUBIC)
    assert_fails("two_tone_post.py", tmp_path, "not 3")


def test_unsettled_record_fails(tmp_path):
    write_pair(tmp_path)
    write_record(tmp_path / "two_tone_high.dat", (HIGH_EMF, HIGH_EMF), drift=0.01)
    assert_fails("two_tone_post.py", tmp_path, "has not settled")


def test_linear_output_has_no_product(tmp_path):
    write_pair(tmp_path)
    write_record(tmp_path / "two_tone_low.dat", (LOW_EMF, LOW_EMF), cubic=0.0)
    assert_fails("two_tone_post.py", tmp_path, "IM3 product at 5.925 GHz not found")


def test_single_tone_fails(tmp_path):
    write_pair(tmp_path)
    write_record(tmp_path / "two_tone_high.dat", (HIGH_EMF, 0.0))
    assert_fails("two_tone_post.py", tmp_path, "two_tone_high.dat: only one tone")


def test_tone_off_the_grid_fails(tmp_path):
    write_pair(tmp_path)
    write_record(tmp_path / "two_tone_low.dat", (LOW_EMF, LOW_EMF), tones_hz=(5.98e9, 6.03e9))
    assert_fails("two_tone_post.py", tmp_path, "does not fill whole periods")


def test_long_step_fails(tmp_path):
    write_pair(tmp_path)
    write_record(tmp_path / "two_tone_low.dat", (LOW_EMF, LOW_EMF), step=2e-12)
    assert_fails("two_tone_post.py", tmp_path, "at most 1 ps")


def test_short_record_fails(tmp_path):
    write_pair(tmp_path)
    path = tmp_path / "two_tone_high.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:60000]) + "\n")
    assert_fails("two_tone_post.py", tmp_path, "80 ns needed")


# BAD INPUT

def test_missing_record_fails(tmp_path):
    write_record(tmp_path / "two_tone_low.dat", (LOW_EMF, LOW_EMF))
    assert_fails("two_tone_post.py", tmp_path, "two_tone_high.dat: no such data file")


def test_garbled_record_fails(tmp_path):
    write_pair(tmp_path)
    shutil.copy(CASES / "two_tone_garbled.dat", tmp_path / "two_tone_low.dat")
    assert_fails("two_tone_post.py", tmp_path, "not a number")


def test_cut_line_fails(tmp_path):
    write_pair(tmp_path)
    edit_line(tmp_path / "two_tone_high.dat", 5000, lambda line: line[:20])
    assert_fails("two_tone_post.py", tmp_path, "columns, 3 expected")
