import importlib.util
import shutil
import struct
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "tools" / "plots.py"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
PNGS = ["cutlna_s21.png", "cutlna_s11.png", "cutlna_nf.png", "cutlna_mixer_gain.png"]
LOW_GAIN = "tt_gain_0"
LOW_GAIN_LABEL = "tt, GAIN low"

specification = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(specification)
specification.loader.exec_module(plots)


def make_run(folder, touchstone=CASES / "plots_flat.s2p", noise=CASES / "plots_flat_noise.dat",
             low_gain=CASES / "plots_flat_low.s2p", mixer=CASES / "plots_flat_mixer.dat"):
    for corner in CORNERS:
        (folder / "spec" / "sp" / corner).mkdir(parents=True)
        (folder / "spec" / "noise" / corner).mkdir(parents=True)
        (folder / "spec" / "mixer" / corner).mkdir(parents=True)
        shutil.copy(touchstone, folder / "spec" / "sp" / corner / "cutlna.s2p")
        shutil.copy(noise, folder / "spec" / "noise" / corner / "noise.dat")
        shutil.copy(mixer, folder / "spec" / "mixer" / corner / "mixer_gain.dat")
    (folder / "spec" / "sp" / LOW_GAIN).mkdir(parents=True)
    shutil.copy(low_gain, folder / "spec" / "sp" / LOW_GAIN / "cutlna.s2p")
    return folder


def write_flat(path, gain_db):
    magnitude = 10 ** (gain_db / 20)
    lines = ["# GHz S RI R 50"] + [f"{ghz} 0.1 0 {magnitude} 0 0.01 0 0.1 0"
                                   for ghz in (1, 3.1, 10.6, 14)]
    path.write_text("\n".join(lines) + "\n")


def run_plots(run, output):
    return subprocess.run([sys.executable, str(SCRIPT), str(run), str(output)],
                          capture_output=True, text=True)


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def corner_line(figure, corner):
    lines = [line for line in figure.axes[0].get_lines() if line.get_label() == corner]
    assert len(lines) == 1
    return lines[0]


def low_gain_lines(figure):
    return [line for line in figure.axes[0].get_lines() if "GAIN low" in line.get_label()]


# KNOWN CURVES

def test_flat_amplifier_draws_its_figures(tmp_path):
    run = make_run(tmp_path / "run")
    curves = plots.read_run(run)
    limits = plots.read_limits()

    # 10 dB of gain, -10 dB of match, and a noise density equal to the source's own: 3.01 dB
    s21 = plots.draw_s21(curves, limits)
    s11 = plots.draw_s11(curves, limits)
    nf = plots.draw_nf(curves, limits)
    for corner in CORNERS:
        assert corner_line(s21, corner).get_ydata() == pytest.approx(10.0, abs=1e-6)
        assert corner_line(s11, corner).get_ydata() == pytest.approx(-10.0, abs=1e-6)
        assert corner_line(nf, corner).get_ydata() == pytest.approx(3.0103, abs=1e-3)
        assert corner_line(s21, corner).get_xdata() == pytest.approx([1, 3.1, 6, 10.6, 14])

    # The low-gain curve at tt, -2 dB, on the S21 plot only
    low = low_gain_lines(s21)
    assert len(low) == 1 and low[0].get_label() == LOW_GAIN_LABEL
    assert low[0].get_ydata() == pytest.approx(-2.0, abs=1e-6)
    assert low[0].get_xdata() == pytest.approx([1, 3.1, 6, 10.6, 14])
    assert not low_gain_lines(s11) and not low_gain_lines(nf)

    limit = [line for line in s21.axes[0].get_lines() if line.get_label().startswith("limit")]
    assert limit[0].get_xdata() == pytest.approx([3.1, 10.6])
    assert limit[0].get_ydata() == pytest.approx([7, 7])
    assert "extracted core, signoff run" in s21.axes[0].get_title()


def test_flat_mixer_gain(tmp_path):
    # 14 dB into the mixer in high gain and 4 dB in low gain at every corner
    run = make_run(tmp_path / "run")
    curves = plots.read_run(run)
    limits = {**plots.read_limits(), **plots.read_own_limits()}
    mixer = plots.draw_mixer(curves, limits)
    for corner in CORNERS:
        assert corner_line(mixer, corner).get_ydata() == pytest.approx(14.0, abs=1e-6)
        assert corner_line(mixer, corner).get_xdata() == pytest.approx([1, 3.1, 6, 10.6, 14])
    low = low_gain_lines(mixer)
    assert len(low) == 1 and low[0].get_ydata() == pytest.approx(4.0, abs=1e-6)
    row = [line for line in mixer.axes[0].get_lines() if line.get_label().startswith("our row")]
    assert row[0].get_ydata() == pytest.approx([10, 10])


def test_each_corner_reads_its_own_files(tmp_path):
    run = make_run(tmp_path / "run")
    for gain_db, corner in enumerate(CORNERS, 5):
        write_flat(run / "spec" / "sp" / corner / "cutlna.s2p", gain_db)
    curves = plots.read_run(run)
    for gain_db, corner in enumerate(CORNERS, 5):
        assert curves[corner]["s21_db"] == pytest.approx(np.full(4, gain_db))


@pytest.mark.parametrize("high_db, low_db", [(11, 1), (1, 11)])
def test_low_gain_curve_reads_its_own_file(tmp_path, high_db, low_db):
    run = make_run(tmp_path / "run")
    write_flat(run / "spec" / "sp" / "tt" / "cutlna.s2p", high_db)
    write_flat(run / "spec" / "sp" / LOW_GAIN / "cutlna.s2p", low_db)
    s21 = plots.draw_s21(plots.read_run(run), plots.read_limits())
    assert corner_line(s21, "tt").get_ydata() == pytest.approx(np.full(4, high_db))
    assert low_gain_lines(s21)[0].get_ydata() == pytest.approx(np.full(4, low_db))


def test_script_writes_small_plots(tmp_path):
    run = make_run(tmp_path / "run")
    result = run_plots(run, tmp_path / "doc")
    assert result.returncode == 0, result.stderr
    for name in PNGS:
        path = tmp_path / "doc" / name
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < 100_000


# BAD INPUT

def assert_no_plots(result, output, message):
    assert result.returncode != 0
    assert message in result.stderr, result.stderr
    assert not any((output / name).exists() for name in PNGS)


@pytest.mark.parametrize("removed, message", [
    ("sp/ff_cold/cutlna.s2p", "ff_cold/cutlna.s2p: no such Touchstone file"),
    ("noise/ss_hot", "ss_hot/noise.dat: no such data file"),
    (f"sp/{LOW_GAIN}", "tt_gain_0/cutlna.s2p: no such Touchstone file"),
    ("mixer/ss_cold/mixer_gain.dat", "ss_cold/mixer_gain.dat: no such listing"),
])
def test_missing_input_fails(tmp_path, removed, message):
    run = make_run(tmp_path / "run")
    target = run / "spec" / removed
    if target.is_dir():
        shutil.rmtree(target)
    else:
        target.unlink()
    result = run_plots(run, tmp_path / "doc")
    assert_no_plots(result, tmp_path / "doc", message)


def test_garbled_touchstone_fails(tmp_path):
    run = make_run(tmp_path / "run")
    shutil.copy(CASES / "plots_garbled.s2p", run / "spec" / "sp" / "tt" / "cutlna.s2p")
    result = run_plots(run, tmp_path / "doc")
    assert_no_plots(result, tmp_path / "doc", "tt/cutlna.s2p: not a readable Touchstone file")


def test_touchstone_short_of_the_band_fails(tmp_path):
    run = make_run(tmp_path / "run")
    shutil.copy(CASES / "plots_narrow.s2p", run / "spec" / "sp" / "ss_cold" / "cutlna.s2p")
    result = run_plots(run, tmp_path / "doc")
    assert_no_plots(result, tmp_path / "doc", "not the whole of 3.1e+09 to 1.06e+10 Hz")
    assert "ss_cold/cutlna.s2p" in result.stderr


def test_garbled_low_gain_fails(tmp_path):
    run = make_run(tmp_path / "run", low_gain=CASES / "plots_garbled.s2p")
    result = run_plots(run, tmp_path / "doc")
    assert_no_plots(result, tmp_path / "doc", "tt_gain_0/cutlna.s2p: not a readable Touchstone file")


def test_low_gain_short_of_the_band_fails(tmp_path):
    run = make_run(tmp_path / "run", low_gain=CASES / "plots_narrow.s2p")
    result = run_plots(run, tmp_path / "doc")
    assert_no_plots(result, tmp_path / "doc", "not the whole of 3.1e+09 to 1.06e+10 Hz")
    assert "tt_gain_0/cutlna.s2p" in result.stderr


def test_garbled_mixer_listing_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "mixer" / "tt" / "mixer_gain.dat").write_text("# frequency_ghz gain_high_db gain_low_db\n3.1 14.0\n")
    result = run_plots(run, tmp_path / "doc")
    assert_no_plots(result, tmp_path / "doc", "tt/mixer_gain.dat:2: frequency in GHz and two gains expected")


def test_garbled_noise_fails(tmp_path):
    run = make_run(tmp_path / "run")
    (run / "spec" / "noise" / "ff_hot" / "noise.dat").write_text(
        " 3.1000000000e+09  8.9e-10 \n 6.0000000000e+09  8.9e-1O \n")
    result = run_plots(run, tmp_path / "doc")
    assert_no_plots(result, tmp_path / "doc", "ff_hot/noise.dat:2: not a number")


def test_limits_without_a_row_fail(tmp_path):
    run = make_run(tmp_path / "run")
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "s21_min"\nmin = 7\n')
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), str(tmp_path / "doc"),
                             "--limits", str(limits)], capture_output=True, text=True)
    assert_no_plots(result, tmp_path / "doc", "no row s21_stretch with a min limit")


def test_missing_run_folder_fails(tmp_path):
    result = run_plots(tmp_path / "nothing", tmp_path / "doc")
    assert_no_plots(result, tmp_path / "doc", "no such run folder")
