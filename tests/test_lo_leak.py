import math
import shutil

import numpy as np
import pytest

from postrun import ROOT, assert_fails, measure

LO_HZ = 6e9


def tone(time, amplitude, harmonic, phase=0.0):
    return amplitude * np.sin(2 * np.pi * harmonic * LO_HZ * time + phase)


def write_record(path, time, rfin, rfout, drive):
    lines = [f" {t:.12e}  {a:.12e}  {b:.12e}  {c:.12e} " for t, a, b, c in zip(time, rfin, rfout, drive)]
    path.write_text("\n".join(lines) + "\n")


def leak_record(path, time, rfin_lo=10e-6, growth=0.0, drive=0.6):
    """A settled leak: 10 uV of LO and 100 uV of twice the LO at RFIN on a slow drift."""
    rfin = (20e-6 * time / time[-1] + tone(time, rfin_lo, 1) * (1 + growth * time / time[-1])
            + tone(time, 100e-6, 2, 0.7))
    rfout = 0.6 + tone(time, 0.3e-3, 1, 1.1) + tone(time, 4e-3, 2, 0.2)
    write_record(path, time, rfin, rfout, tone(time, drive, 1) + tone(time, drive / 3, 3))


# KNOWN ANSWERS

def test_known_lines(tmp_path):
    time = np.arange(0, 4e-9 + 1e-16, 1e-12)
    leak_record(tmp_path / "lo_leak.dat", time)
    figures = measure("lo_leak_post.py", tmp_path)
    # 10 uV peak into 50 Ohm is 1e-12 W, and 100 uV is 1e-10 W
    assert figures["lo_leak_dbm"] == pytest.approx(-90.0, abs=0.01)
    assert figures["lo2_leak_dbm"] == pytest.approx(-70.0, abs=0.01)
    assert figures["lo_rfout_mv"] == pytest.approx(0.3, rel=1e-3)
    assert figures["lo2_rfout_mv"] == pytest.approx(4.0, rel=1e-3)
    assert figures["lo_drive_v"] == pytest.approx(0.6, rel=1e-3)


def test_uneven_steps_are_resampled(tmp_path):
    steps = np.where(np.arange(5000) % 3 == 0, 0.4e-12, 1e-12)
    time = np.concatenate([[0], np.cumsum(steps)])
    time = time[time <= 4e-9]
    leak_record(tmp_path / "lo_leak.dat", time, rfin_lo=20e-6)
    figures = measure("lo_leak_post.py", tmp_path)
    assert figures["lo_leak_dbm"] == pytest.approx(10 * math.log10((20e-6) ** 2 / 100 / 1e-3), abs=0.01)


# BAD INPUT

def test_idle_lo_fails(tmp_path):
    time = np.arange(0, 4e-9 + 1e-16, 1e-12)
    leak_record(tmp_path / "lo_leak.dat", time, drive=0.01)
    assert_fails("lo_leak_post.py", tmp_path, "it does not run")


def test_growing_leak_fails(tmp_path):
    time = np.arange(0, 4e-9 + 1e-16, 1e-12)
    leak_record(tmp_path / "lo_leak.dat", time, growth=0.2)
    assert_fails("lo_leak_post.py", tmp_path, "from the first half of the window to the second")


def test_leak_in_the_floor_fails(tmp_path):
    time = np.arange(0, 4e-9 + 1e-16, 1e-12)
    leak_record(tmp_path / "lo_leak.dat", time, rfin_lo=0.0)
    table = np.loadtxt(tmp_path / "lo_leak.dat")
    table[:, 1] += np.random.default_rng(7).normal(0, 1e-6, len(time))
    write_record(tmp_path / "lo_leak.dat", *table.T)
    assert_fails("lo_leak_post.py", tmp_path, "the LO at RFIN does not stand 20 dB above the floor")


@pytest.mark.parametrize("span, step, message", [
    (2e-9, 1e-12, "ns needed"),
    (4e-9, 2e-12, "at most 1 ps"),
], ids=["short record", "long step"])
def test_bad_record_fails(tmp_path, span, step, message):
    time = np.arange(0, span + 1e-16, step)
    leak_record(tmp_path / "lo_leak.dat", time)
    assert_fails("lo_leak_post.py", tmp_path, message)


def test_garbled_file_fails(tmp_path):
    shutil.copy(ROOT / "tests" / "cases" / "lo_leak_garbled.dat", tmp_path / "lo_leak.dat")
    assert_fails("lo_leak_post.py", tmp_path, "lo_leak.dat:3: 3 columns, 4 expected")


def test_missing_file_fails(tmp_path):
    assert_fails("lo_leak_post.py", tmp_path, "no such data file")
