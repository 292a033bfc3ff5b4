import math

import numpy as np
import pytest

from postrun import assert_fails, edit_line, measure


# A parallel RLC below 6.5 GHz and a series RLC above it, both capacitive where they meet, so the
# sweep holds each lone resonance with no crossing from the join
PARALLEL = {"r": 160.0, "l": 2.0e-9, "c": 0.62e-12}
SERIES = {"r": 15.0, "l": 3.0e-9, "c": 0.105e-12}
JOIN_HZ = 6.5e9


def resonance(part):
    return 1 / (2 * math.pi * math.sqrt(part["l"] * part["c"]))


def parallel_impedance(frequency, r, l, c):
    omega = 2 * np.pi * frequency
    return 1 / (1 / r + 1j * omega * c + 1 / (1j * omega * l))


def series_impedance(frequency, r, l, c):
    omega = 2 * np.pi * frequency
    return r + 1j * omega * l + 1 / (1j * omega * c)


def write_sweep(path, frequency, drive_point, tap):
    lines = [f" {f:.10e}  {z.real:.10e}  {z.imag:.10e}  {t.real:.10e}  {t.imag:.10e} "
             for f, z, t in zip(frequency, drive_point, tap)]
    path.write_text("\n".join(lines) + "\n")


def stitched(frequency):
    low = parallel_impedance(frequency, **PARALLEL)
    high = series_impedance(frequency, **SERIES)
    return np.where(frequency < JOIN_HZ, low, high)


# KNOWN RESONANCES

# The deck's own 5 MHz steps and a ten times coarser sweep, both starting off the resonances' grid
@pytest.mark.parametrize("step_hz", [5e6, 50e6])
def test_lone_resonances(tmp_path, step_hz):
    frequency = np.arange(0.5e9 + 1.7e6, 20e9, step_hz)
    assert np.min(np.abs(frequency - resonance(PARALLEL))) > step_hz / 10
    assert np.min(np.abs(frequency - resonance(SERIES))) > step_hz / 10
    tap = parallel_impedance(frequency, **PARALLEL)
    write_sweep(tmp_path / "load.dat", frequency, stitched(frequency), tap)

    measured = measure("load_post.py", tmp_path)

    parallel_q = PARALLEL["r"] * math.sqrt(PARALLEL["c"] / PARALLEL["l"])
    series_q = math.sqrt(SERIES["l"] / SERIES["c"]) / SERIES["r"]
    assert measured["low_ghz"] == pytest.approx(resonance(PARALLEL) / 1e9, rel=0.01)
    assert measured["low_q"] == pytest.approx(parallel_q, rel=0.01)
    assert measured["low_ohm"] == pytest.approx(PARALLEL["r"], rel=0.01)
    assert measured["high_ghz"] == pytest.approx(resonance(SERIES) / 1e9, rel=0.01)
    assert measured["high_q"] == pytest.approx(series_q, rel=0.01)
    assert measured["high_ohm"] == pytest.approx(SERIES["r"], rel=0.01)

    # A lone parallel RLC peaks at its resonance with R
    assert measured["tap_peak_ghz"] == pytest.approx(resonance(PARALLEL) / 1e9, rel=0.01)
    assert measured["tap_peak_ohm"] == pytest.approx(PARALLEL["r"], rel=0.01)


def test_crossing_below_two_gigahertz_is_passed_over(tmp_path):
    # A first parallel resonance at 1.5 GHz must not be taken for La's
    frequency = np.arange(0.5e9, 20e9, 5e6)
    early = {"r": 100.0, "l": 1e-9, "c": 1 / ((2 * math.pi * 1.5e9) ** 2 * 1e-9)}
    drive_point = np.where(frequency < 2.5e9, parallel_impedance(frequency, **early), stitched(frequency))
    write_sweep(tmp_path / "load.dat", frequency, drive_point, parallel_impedance(frequency, **PARALLEL))
    assert measure("load_post.py", tmp_path)["low_ghz"] == pytest.approx(resonance(PARALLEL) / 1e9, rel=0.01)


# BAD INPUT

def test_missing_file_fails(tmp_path):
    assert_fails("load_post.py", tmp_path, "no such data file")


def test_garbled_line_fails(tmp_path):
    frequency = np.arange(0.5e9, 20e9, 5e6)
    write_sweep(tmp_path / "load.dat", frequency, stitched(frequency), stitched(frequency))
    edit_line(tmp_path / "load.dat", 700, lambda line: line.replace("e+", "e+x", 1))
    assert_fails("load_post.py", tmp_path, "not a number")


def test_sweep_with_no_crossing_fails(tmp_path):
    # An RC stays capacitive over the whole sweep
    frequency = np.arange(0.5e9, 20e9, 5e6)
    drive_point = 1 / (1 / 100 + 2j * np.pi * frequency * 0.2e-12)
    write_sweep(tmp_path / "load.dat", frequency, drive_point, drive_point)
    assert_fails("load_post.py", tmp_path, "no falling zero crossing")


def test_parallel_without_series_resonance_fails(tmp_path):
    frequency = np.arange(0.5e9, 20e9, 5e6)
    drive_point = parallel_impedance(frequency, **PARALLEL)
    write_sweep(tmp_path / "load.dat", frequency, drive_point, drive_point)
    assert_fails("load_post.py", tmp_path, "no rising zero crossing")
