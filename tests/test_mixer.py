import shutil

import numpy as np
import pytest

from postrun import ROOT, assert_fails, measure

CASES = ROOT / "tests" / "cases"
FREQUENCY = np.linspace(0.1e9, 20e9, 200)


def copy_case(name, folder):
    """A hand-written case copied out, because the post script writes its listing beside it."""
    for path in (CASES / name).iterdir():
        shutil.copy(path, folder / path.name)


def write_sweep(path, input_ratio, output_ratio, frequency=FREQUENCY):
    lines = [f" {f:.10e}  {a.real:.10e}  {a.imag:.10e}  {b.real:.10e}  {b.imag:.10e} "
             for f, a, b in zip(frequency, input_ratio, output_ratio)]
    path.write_text("\n".join(lines) + "\n")


def write_states(folder, high_db, low_db, frequency=FREQUENCY):
    """Both GAIN states with RFIN at 0.55 of the EMF and the gain as given, in dB."""
    for state, gain_db in (("high", high_db), ("low", low_db)):
        output = 10 ** (np.asarray(gain_db, dtype=float) / 20) / 2 * np.exp(1j * frequency / 5e9)
        write_sweep(folder / f"mixer_{state}.dat", np.full(len(frequency), 0.55 + 0j), output, frequency)
    shutil.copy(CASES / "mixer_flat" / "noise_high.dat", folder / "noise_high.dat")
    shutil.copy(CASES / "mixer_flat" / "noise_low.dat", folder / "noise_low.dat")


# KNOWN ANSWERS

def test_flat_gain(tmp_path):
    copy_case("mixer_flat", tmp_path)
    figures = measure("mixer_post.py", tmp_path)
    assert figures["gain_min_db"] == pytest.approx(12.0, abs=1e-5)
    assert figures["gain_ripple_db"] == pytest.approx(0.0, abs=1e-5)
    assert figures["gain_low_min_db"] == pytest.approx(2.0, abs=1e-5)
    assert figures["step_min_db"] == pytest.approx(10.0, abs=1e-5)
    assert figures["step_max_db"] == pytest.approx(10.0, abs=1e-5)
    assert figures["s11_max_db"] == pytest.approx(-20.0, abs=1e-5)
    assert figures["s11_low_max_db"] == pytest.approx(-20.0, abs=1e-5)
    assert figures["rezin_min_ohm"] == pytest.approx(50 * 0.45 / 0.55, rel=1e-6)
    assert figures["nf_max_db"] == pytest.approx(10 * np.log10(2), abs=1e-4)
    assert figures["nf_6g_db"] == pytest.approx(10 * np.log10(2), abs=1e-4)
    assert figures["nf_low_max_db"] == pytest.approx(13.0, abs=1e-4)


def test_listing_holds_both_states(tmp_path):
    copy_case("mixer_flat", tmp_path)
    measure("mixer_post.py", tmp_path)
    listing = np.loadtxt(tmp_path / "mixer_gain.dat")
    assert listing.shape == (6, 3)
    assert listing[:, 0] == pytest.approx([0.1, 3.1, 6.0, 10.6, 15.0, 20.0])
    assert listing[:, 1] == pytest.approx(12.0, abs=1e-3)
    assert listing[:, 2] == pytest.approx(2.0, abs=1e-3)


def test_negative_input_resistance(tmp_path):
    copy_case("mixer_negative_zin", tmp_path)
    figures = measure("mixer_post.py", tmp_path)
    assert figures["rezin_min_ohm"] == pytest.approx(-300.0, rel=1e-6)
    assert figures["rezin_min_ghz"] == pytest.approx(15.0)
    # 15 GHz lies outside the band, so S11 in low gain keeps its flat value
    assert figures["s11_low_max_db"] == pytest.approx(-20.0, abs=1e-5)


@pytest.mark.parametrize("first_low", [True, False])
def test_worst_gain_at_either_band_edge(tmp_path, first_low):
    in_band = (FREQUENCY >= 3.1e9 - 1e3) & (FREQUENCY <= 10.6e9 + 1e3)
    ramp = np.interp(FREQUENCY, [3.1e9, 10.6e9], [11.0, 15.0] if first_low else [15.0, 11.0])
    high = np.where(in_band, ramp, 30.0)
    write_states(tmp_path, high, high - 9.0)
    figures = measure("mixer_post.py", tmp_path)
    assert figures["gain_min_db"] == pytest.approx(11.0, abs=1e-5)
    assert figures["gain_min_ghz"] == pytest.approx(3.1 if first_low else 10.6)
    assert figures["gain_ripple_db"] == pytest.approx(4.0, abs=1e-5)
    assert figures["step_min_db"] == pytest.approx(9.0, abs=1e-5)


def test_swapped_states_give_a_negative_step(tmp_path):
    write_states(tmp_path, np.full(200, 2.0), np.full(200, 12.0))
    figures = measure("mixer_post.py", tmp_path)
    assert figures["step_max_db"] == pytest.approx(-10.0, abs=1e-5)


# BAD INPUT

def test_garbled_sweep_fails(tmp_path):
    copy_case("mixer_flat", tmp_path)
    shutil.copy(CASES / "mixer_garbled.dat", tmp_path / "mixer_high.dat")
    assert_fails("mixer_post.py", tmp_path, "mixer_high.dat:3: 4 columns, 5 expected")


def test_missing_noise_fails(tmp_path):
    copy_case("mixer_flat", tmp_path)
    (tmp_path / "noise_low.dat").unlink()
    assert_fails("mixer_post.py", tmp_path, "noise_low.dat: no such data file")


def test_short_sweep_fails(tmp_path):
    keep = FREQUENCY <= 10e9
    write_states(tmp_path, np.full(keep.sum(), 12.0), np.full(keep.sum(), 2.0), FREQUENCY[keep])
    assert_fails("mixer_post.py", tmp_path, "not the whole of")


def test_states_on_different_grids_fail(tmp_path):
    copy_case("mixer_flat", tmp_path)
    lines = (tmp_path / "mixer_low.dat").read_text().splitlines()
    lines[2] = lines[2].replace("6.0000000000e+09", "6.5000000000e+09")
    (tmp_path / "mixer_low.dat").write_text("\n".join(lines) + "\n")
    assert_fails("mixer_post.py", tmp_path, "different frequencies")
