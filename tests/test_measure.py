import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import rfmeasure

from postrun import assert_fails, measure

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# NOISE FIGURE

def simulate_noise(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (folder / ".spiceinit").write_text(f"set num_threads=1\nsetcs sourcepath = ( $sourcepath {ROOT} )\n")
    result = subprocess.run(["ngspice", "-b", str(CASES / deck)], cwd=folder,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return measure("noise_post.py", folder)


@pytest.mark.parametrize("deck, loss_db", [("attenuator_6db.sp", 6.0), ("attenuator_3db.sp", 3.0)])
def test_matched_attenuator_reads_its_loss(tmp_path, deck, loss_db):
    measured = simulate_noise(deck, tmp_path)
    assert measured["nf_max_db"] == pytest.approx(loss_db, abs=0.02)
    assert measured["nf_6g_db"] == pytest.approx(loss_db, abs=0.02)


def test_noise_figure_of_known_density():
    # 4kT0R of the source again at the input doubles the noise power: 3.01 dB
    density = np.sqrt(4 * rfmeasure.BOLTZMANN * 290 * 50)
    assert rfmeasure.noise_figure_db([density])[0] == pytest.approx(3.0103, abs=1e-3)


# STABILITY

def test_unstable_fet_fails_rollett():
    network = rfmeasure.read_touchstone(CASES / "unstable_fet.s2p")
    k, delta = rfmeasure.rollett(network.s)
    # The book's figures at 1.9 GHz
    assert k[1] == pytest.approx(0.383, abs=0.002)
    assert delta[1] == pytest.approx(0.336, abs=0.002)
    k_min, k_min_hz = rfmeasure.worst(network.f, k, (1.8e9, 2.0e9), "min")
    assert k_min < 1
    assert k_min_hz == pytest.approx(1.9e9)


def test_matched_attenuator_is_stable():
    network = rfmeasure.read_touchstone(CASES / "attenuator_6db.s2p")
    figures = rfmeasure.two_port_figures(network)
    assert figures["k_min"] == pytest.approx(2.125, abs=1e-4)
    assert figures["delta_max"] == pytest.approx(0.25, abs=1e-4)
    assert figures["s11_max_db"] == pytest.approx(-60.0)
    assert figures["s21_min_db"] == pytest.approx(-6.0206, abs=1e-4)
    assert figures["s21_ripple_db"] == pytest.approx(0.0, abs=1e-9)


# WORST CASE OVER THE BAND

GHZ = 1e9
FREQUENCY = np.array([2.0, 3.1, 5.0, 8.0, 10.6, 12.0]) * GHZ


def test_minimum_placed_first():
    values = [0.5, 1.0, 5.0, 3.0, 7.0, 0.2]
    assert rfmeasure.worst(FREQUENCY, values, rfmeasure.BAND_HZ, "min") == (1.0, 3.1 * GHZ)


def test_minimum_placed_last():
    values = [0.5, 7.0, 3.0, 5.0, 1.0, 0.2]
    assert rfmeasure.worst(FREQUENCY, values, rfmeasure.BAND_HZ, "min") == (1.0, 10.6 * GHZ)


def test_maximum_in_both_orders():
    rising = [9.0, -9.0, -7.0, -5.0, -3.0, 9.0]
    assert rfmeasure.worst(FREQUENCY, rising, rfmeasure.BAND_HZ, "max") == (-3.0, 10.6 * GHZ)
    falling = [9.0, -3.0, -5.0, -7.0, -9.0, 9.0]
    assert rfmeasure.worst(FREQUENCY, falling, rfmeasure.BAND_HZ, "max") == (-3.0, 3.1 * GHZ)


def test_sweep_short_of_band_fails():
    with pytest.raises(rfmeasure.MeasureError, match="not the whole"):
        rfmeasure.worst(FREQUENCY[:4], [1.0, 2.0, 3.0, 4.0], rfmeasure.BAND_HZ, "min")


# TOUCHSTONE INPUT

def write_sweep(path, rows):
    lines = ["# GHz S RI R 50"]
    for frequency in np.arange(0.1, 20.05, 0.1):
        lines.append(f"{frequency:.1f} 0.1 0 2.0 0 0.01 0 0.1 0")
    path.write_text("\n".join(lines[:rows]) + "\n")


def test_truncated_touchstone_fails(tmp_path):
    write_sweep(tmp_path / "cutlna.s2p", 60)
    (tmp_path / "gate_d1.dat").write_text("3.1e9 1.0\n10.6e9 1.0\n")
    assert_fails("sp_post.py", tmp_path, "not the whole")


def test_touchstone_cut_inside_a_line_fails(tmp_path):
    text = (CASES / "unstable_fet.s2p").read_text()
    (tmp_path / "cutlna.s2p").write_text(text[:-30])
    (tmp_path / "gate_d1.dat").write_text("3.1e9 1.0\n10.6e9 1.0\n")
    assert_fails("sp_post.py", tmp_path, "not a readable Touchstone file")


def test_whole_sweep_reads(tmp_path):
    write_sweep(tmp_path / "cutlna.s2p", 201)
    (tmp_path / "gate_d1.dat").write_text("3.1e9 1.2\n6e9 1.4\n10.6e9 0.9\n")
    measured = measure("sp_post.py", tmp_path)
    assert measured["s21_min_db"] == pytest.approx(6.0206, abs=1e-4)
    assert measured["s11_max_db"] == pytest.approx(-20.0, abs=1e-6)
    assert measured["d1_gain_max"] == pytest.approx(1.4)
    assert measured["zin_real_min_ohm"] == pytest.approx(50 * 1.1 / 0.9)
    assert measured["s21_max_db"] == pytest.approx(6.0206, abs=1e-4)


# NOISE TERMS

NOISE_SCHEMATIC = """\
.subckt cutlna_core TAP TE S2 VSS g2
XM2 TE g2 S2 VSS sg13_lv_nmos w=221u l=0.13u ng=34
XRT TE tcap VSS rsil w=1u l=90u
.ends cutlna_core
"""

# Extracted form: M2 as two fingers with drain and source swapped in one of them
NOISE_EXTRACTED = """\
.subckt cutlna_core TAP TE S2 VSS g2
X3 TE g2 S2 VSS sg13_lv_nmos w=6.5u l=0.13u
X7 S2 g2 TE VSS sg13_lv_nmos w=6.5u l=0.13u
X9 tcap TE VSS rsil w=1u l=90u
.ends cutlna_core
"""


def write_terms(folder, netlist, terms):
    (folder / "cells.spice").write_text(netlist)
    (folder / "terms.txt").write_text(terms)


def test_noise_terms_share(tmp_path):
    # Two devices of 3 and 4 nV/sqrt(Hz) in 5 nV/sqrt(Hz): 36% and 64% of the power
    write_terms(tmp_path, NOISE_SCHEMATIC,
        "frequency = 1.06e10\n"
        "onoise_spectrum = 5e-9\n"
        "onoise_n.xdut.xcore.xm2.nsg13_lv_nmos = 4e-9\n"
        "onoise_n.xdut.xcore.xm2.nsg13_lv_nmos_idid = 3.9e-9\n"
        "onoise_r.xdut.xoutside.xlm.r1 = 3e-9\n"
        "onoise_r.xdut.xoutside.xlm.r1_thermal = 3e-9\n"
        "onoise_n.xdut.xcore.xrt.nr1_body thermal noise = 1e-12\n")
    measured = measure("noise_terms_post.py", tmp_path)
    assert measured["share_core_nmos_g2_s2_te_pct"] == pytest.approx(64.0)
    assert measured["share_outside_lm_pct"] == pytest.approx(36.0)


def test_noise_terms_sum_the_fingers(tmp_path):
    # 2 and sqrt(12) nV/sqrt(Hz) on two fingers of M2 add to the 4 nV/sqrt(Hz) of the schematic
    write_terms(tmp_path, NOISE_EXTRACTED,
        "onoise_spectrum = 5e-9\n"
        "onoise_n.xdut.xcore.x3.nsg13_lv_nmos = 2e-9\n"
        f"onoise_n.xdut.xcore.x7.nsg13_lv_nmos = {12 ** 0.5 * 1e-9}\n"
        "onoise_n.xdut.xcore.x9.nr1 = 3e-9\n")
    measured = measure("noise_terms_post.py", tmp_path)
    assert measured["share_core_nmos_g2_s2_te_pct"] == pytest.approx(64.0)
    assert measured["share_core_rsil_tcap_te_pct"] == pytest.approx(36.0)


def test_noise_term_of_an_unknown_instance_fails(tmp_path):
    write_terms(tmp_path, NOISE_SCHEMATIC,
        "onoise_spectrum = 5e-9\nonoise_n.xdut.xcore.xm9.nsg13_lv_nmos = 5e-9\n")
    assert_fails("noise_terms_post.py", tmp_path, "no instance xm9")


# BAD INPUT

BAD_INPUTS = [
    ("noise_post.py", None, None, "no such data file"),
    ("noise_post.py", "noise.dat", "3.1e9 1e-9\n10.6e9 1e-9\n", "6e+09"),
    ("noise_post.py", "noise.dat", "3.1e9 1e-9\n6e9 nan?\n10.6e9 1e-9\n", "not a number"),
    ("noise_terms_post.py", None, None, "no such file"),
    ("noise_terms_post.py", "terms.txt", "onoise_spectrum = 5e-9\n", "cells.spice: no such file"),
    ("noise_terms_post.py", "terms.txt",
     "onoise_spectrum = 5e-9\nonoise_r.xdut.xoutside.xlm.r1 = 4e-9\n", "add up"),
    ("noise_terms_post.py", "terms.txt",
     "onoise_spectrum = 5e-9\nonoise_r.xdut.xoutside.xlm.r1 4e-9\n", "not a 'name = value' line"),
    ("sp_post.py", None, None, "no such Touchstone file"),
]


@pytest.mark.parametrize("script, name, text, message", BAD_INPUTS)
def test_bad_input_fails(tmp_path, script, name, text, message):
    if name:
        (tmp_path / name).write_text(text)
        if script == "noise_terms_post.py" and "cells.spice" not in message:
            (tmp_path / "cells.spice").write_text(NOISE_SCHEMATIC)
    assert_fails(script, tmp_path, message)
