import numpy as np
import pytest
import skrf

from postrun import assert_fails, measure

FREQUENCY = np.linspace(3.1e9, 10.6e9, 76)


def write_pair(folder, high_db, low_db, frequency=FREQUENCY):
    """Touchstone files for both gain states: matched ports, S21 as given in dB, S12 at -40 dB."""
    for name, s21_db in (("high", high_db), ("low", low_db)):
        s = np.zeros((len(frequency), 2, 2), dtype=complex)
        s[:, 1, 0] = 10 ** (np.asarray(s21_db, dtype=float) / 20)
        s[:, 0, 1] = 0.01
        network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50)
        network.write_touchstone(str(folder / name))


def test_flat_step(tmp_path):
    write_pair(tmp_path, np.full(76, 12.0), np.full(76, 2.0))
    figures = measure("step_post.py", tmp_path)
    assert figures["step_min_db"] == pytest.approx(10.0, abs=1e-6)
    assert figures["step_max_db"] == pytest.approx(10.0, abs=1e-6)


@pytest.mark.parametrize("first_low", [True, False])
def test_worst_step_at_either_band_edge(tmp_path, first_low):
    # 7 dB at one edge and 13 dB at the other, and the ramp in between
    step = np.linspace(7.0, 13.0, 76) if first_low else np.linspace(13.0, 7.0, 76)
    write_pair(tmp_path, np.full(76, 12.0), 12.0 - step)
    figures = measure("step_post.py", tmp_path)
    assert figures["step_min_db"] == pytest.approx(7.0, abs=1e-6)
    assert figures["step_max_db"] == pytest.approx(13.0, abs=1e-6)
    assert figures["step_min_ghz"] == pytest.approx(3.1 if first_low else 10.6)
    assert figures["step_max_ghz"] == pytest.approx(10.6 if first_low else 3.1)


def test_swapped_states_give_a_negative_step(tmp_path):
    write_pair(tmp_path, np.full(76, 2.0), np.full(76, 12.0))
    figures = measure("step_post.py", tmp_path)
    assert figures["step_max_db"] == pytest.approx(-10.0, abs=1e-6)


def test_out_of_band_points_are_ignored(tmp_path):
    frequency = np.linspace(1e9, 12e9, 111)
    step = np.where((frequency < 3.1e9 - 1e3) | (frequency > 10.6e9 + 1e3), 30.0, 10.0)
    write_pair(tmp_path, np.full(111, 12.0), 12.0 - step, frequency)
    figures = measure("step_post.py", tmp_path)
    assert figures["step_max_db"] == pytest.approx(10.0, abs=1e-6)


def test_missing_state_fails(tmp_path):
    write_pair(tmp_path, np.full(76, 12.0), np.full(76, 2.0))
    (tmp_path / "low.s2p").unlink()
    assert_fails("step_post.py", tmp_path, "low.s2p: no such Touchstone file")


def test_garbled_state_fails(tmp_path):
    write_pair(tmp_path, np.full(76, 12.0), np.full(76, 2.0))
    lines = (tmp_path / "high.s2p").read_text().splitlines()
    lines[-1] = lines[-1].split()[0] + " abc"
    (tmp_path / "high.s2p").write_text("\n".join(lines) + "\n")
    assert_fails("step_post.py", tmp_path, "high.s2p")


def test_states_on_different_grids_fail(tmp_path):
    write_pair(tmp_path, np.full(76, 12.0), np.full(76, 2.0))
    other = np.linspace(3.0e9, 10.7e9, 76)
    s = np.zeros((76, 2, 2), dtype=complex)
    s[:, 1, 0] = 1.0
    s[:, 0, 1] = 0.01
    skrf.Network(frequency=skrf.Frequency.from_f(other, unit="hz"), s=s, z0=50).write_touchstone(
        str(tmp_path / "low"))
    assert_fails("step_post.py", tmp_path, "different frequencies")
