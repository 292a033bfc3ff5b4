import numpy as np
import pytest

from postrun import assert_fails, edit_line, measure

KICK_S = 0.2e-9
SETTLED_V = (0.97, 0.84)


def damped_ring(time, ring_hz, decay_s, amplitude):
    """A kick at KICK_S followed by a ring that decays (decay_s > 0) or grows (decay_s < 0)."""
    after = np.clip(time - KICK_S, 0, None)
    return amplitude * np.exp(-after / decay_s) * np.sin(2 * np.pi * ring_hz * after)


def write_record(path, time, tap, far_end):
    lines = [f" {t:.10e}  {SETTLED_V[0] + a:.10e}  {SETTLED_V[1] + b:.10e} "
             for t, a, b in zip(time, tap, far_end)]
    path.write_text("\n".join(lines) + "\n")


# KNOWN RINGS

def test_decaying_ring(tmp_path):
    time = np.arange(0, 3e-9, 0.5e-12)
    tap = damped_ring(time, 12.3e9, 0.25e-9, 15e-3)
    far_end = damped_ring(time, 7.1e9, 0.4e-9, 5e-3)
    write_record(tmp_path / "kick.dat", time, tap, far_end)

    measured = measure("kick_post.py", tmp_path)
    assert measured["ring_ghz"] == pytest.approx(12.3, rel=0.01)
    assert measured["decay_ns"] == pytest.approx(0.25, rel=0.01)
    assert measured["late_ratio"] < 1e-3
    assert measured["te_ring_ghz"] == pytest.approx(7.1, rel=0.01)
    assert measured["te_decay_ns"] == pytest.approx(0.4, rel=0.01)


def test_growing_ring_reads_above_one(tmp_path):
    time = np.arange(0, 3e-9, 0.5e-12)
    tap = damped_ring(time, 11.0e9, -1.5e-9, 1e-3)
    far_end = damped_ring(time, 11.0e9, 0.3e-9, 1e-3)
    write_record(tmp_path / "kick.dat", time, tap, far_end)

    measured = measure("kick_post.py", tmp_path)
    assert measured["ring_ghz"] == pytest.approx(11.0, rel=0.01)
    assert measured["decay_ns"] == pytest.approx(-1.5, rel=0.01)
    assert measured["late_ratio"] > 1
    assert measured["te_late_ratio"] < 1


# BAD INPUT

@pytest.mark.parametrize("span, step, drift, message", [
    (1.2e-9, 0.5e-12, 0.0, "ns needed"),
    (3e-9, 2e-12, 0.0, "at most 1 ps"),
    (3e-9, 0.5e-12, 0.1, "drifts"),
], ids=["short record", "long step", "drifting bias"])
def test_bad_record_fails(tmp_path, span, step, drift, message):
    time = np.arange(0, span, step)
    ring = damped_ring(time, 12e9, 0.25e-9, 15e-3) + drift * time / 3e-9
    write_record(tmp_path / "kick.dat", time, ring, ring)
    assert_fails("kick_post.py", tmp_path, message)


def test_garbled_file_fails(tmp_path):
    time = np.arange(0, 3e-9, 0.5e-12)
    ring = damped_ring(time, 12e9, 0.25e-9, 15e-3)
    write_record(tmp_path / "kick.dat", time, ring, ring)
    edit_line(tmp_path / "kick.dat", 2000, lambda line: line[:20])
    assert_fails("kick_post.py", tmp_path, "columns, 3 expected")


def test_missing_file_fails(tmp_path):
    assert_fails("kick_post.py", tmp_path, "no such data file")
