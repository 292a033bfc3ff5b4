import os
import sys
from pathlib import Path

import numpy as np

import rfmeasure
from rfmeasure import MeasureError

STATES = ("high", "low")
ZIN_HZ = rfmeasure.STABILITY_HZ
LISTING = "mixer_gain.dat"


def read_sweep(path):
    """Frequency, then RFIN and the mixer input as complex ratios to the source's EMF."""
    table = rfmeasure.read_columns(path, 5)
    frequency = table[:, 0]
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequency does not rise from line to line")
    return frequency, table[:, 1] + 1j * table[:, 2], table[:, 3] + 1j * table[:, 4]


def port_figures(frequency, input_ratio, output_ratio, path):
    """Gain into the mixer, S11 and Re(Zin) of one GAIN state.

    With a source of EMF Vs and resistance Z0, S11 = 2 V(RFIN)/Vs - 1 and the gain that S21
    would read is 2 V(mixer_in)/Vs.
    """
    if np.any(np.abs(1 - input_ratio) < 1e-9):
        raise MeasureError(f"{path}: RFIN reads as an open circuit")
    reflection = 2 * input_ratio - 1
    return {
        "gain_db": rfmeasure.db20(2 * output_ratio),
        "s11_db": rfmeasure.db20(reflection),
        "zin_real": rfmeasure.input_impedance(reflection).real,
    }


def noise_figure(path):
    table = rfmeasure.read_columns(path, 2)
    return table[:, 0], rfmeasure.noise_figure_db(table[:, 1])


def write_listing(path, frequency, high_db, low_db):
    lines = ["# gain into the bench mixer, 2 V(mixer_in)/Vs, written by benches/mixer_post.py",
             "# frequency_ghz gain_high_db gain_low_db"]
    lines += [f"{hertz / 1e9:.4f} {high:.4f} {low:.4f}" for hertz, high, low in zip(frequency, high_db, low_db)]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    band = rfmeasure.BAND_HZ

    # SWEEPS
    sweeps, states = {}, {}
    for state in STATES:
        path = folder / f"mixer_{state}.dat"
        sweeps[state] = read_sweep(path)
        states[state] = port_figures(*sweeps[state], path)
    frequency = sweeps["high"][0]
    other = sweeps["low"][0]
    if frequency.shape != other.shape or not np.allclose(
            frequency, other, rtol=0, atol=rfmeasure.EDGE_TOLERANCE_HZ):
        raise MeasureError("the two GAIN states were swept on different frequencies")
    high, low = states["high"], states["low"]

    # GAIN INTO THE MIXER
    figures = {}
    figures["gain_min_db"], hertz = rfmeasure.worst(frequency, high["gain_db"], band, "min")
    figures["gain_min_ghz"] = hertz / 1e9
    gain_max, _ = rfmeasure.worst(frequency, high["gain_db"], band, "max")
    figures["gain_ripple_db"] = gain_max - figures["gain_min_db"]
    figures["gain_low_min_db"], _ = rfmeasure.worst(frequency, low["gain_db"], band, "min")
    step = high["gain_db"] - low["gain_db"]
    figures["step_min_db"], hertz = rfmeasure.worst(frequency, step, band, "min")
    figures["step_min_ghz"] = hertz / 1e9
    figures["step_max_db"], hertz = rfmeasure.worst(frequency, step, band, "max")
    figures["step_max_ghz"] = hertz / 1e9

    # INPUT MATCH
    figures["s11_max_db"], hertz = rfmeasure.worst(frequency, high["s11_db"], band, "max")
    figures["s11_max_ghz"] = hertz / 1e9
    figures["s11_low_max_db"], hertz = rfmeasure.worst(frequency, low["s11_db"], band, "max")
    figures["s11_low_max_ghz"] = hertz / 1e9
    worst_zin = min((rfmeasure.worst(frequency, states[state]["zin_real"], ZIN_HZ, "min")
                     for state in STATES), key=lambda pair: pair[0])
    figures["rezin_min_ohm"] = worst_zin[0]
    figures["rezin_min_ghz"] = worst_zin[1] / 1e9

    # NOISE AT THE MIXER INPUT
    noise_hz, nf_db = noise_figure(folder / "noise_high.dat")
    figures["nf_max_db"], hertz = rfmeasure.worst(noise_hz, nf_db, band, "max")
    figures["nf_max_ghz"] = hertz / 1e9
    figures["nf_6g_db"] = rfmeasure.value_at(noise_hz, nf_db, 6e9)
    noise_hz, nf_db = noise_figure(folder / "noise_low.dat")
    figures["nf_low_max_db"], _ = rfmeasure.worst(noise_hz, nf_db, band, "max")

    write_listing(folder / LISTING, frequency, high["gain_db"], low["gain_db"])
    rfmeasure.print_figures(figures)


if __name__ == "__main__":
    rfmeasure.run(main)
