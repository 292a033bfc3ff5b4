import os
import sys
from pathlib import Path

import numpy as np

import rfmeasure
from rfmeasure import MeasureError


def gain_step(high, low):
    """S21 in high gain less S21 in low gain at each frequency, dB, on one frequency grid."""
    if high.f.shape != low.f.shape or not np.allclose(high.f, low.f, rtol=0, atol=rfmeasure.EDGE_TOLERANCE_HZ):
        raise MeasureError("the two gain states were swept on different frequencies")
    return high.f, rfmeasure.db20(high.s[:, 1, 0]) - rfmeasure.db20(low.s[:, 1, 0])


def step_figures(high, low):
    frequency, step = gain_step(high, low)
    least, least_hz = rfmeasure.worst(frequency, step, rfmeasure.BAND_HZ, "min")
    most, most_hz = rfmeasure.worst(frequency, step, rfmeasure.BAND_HZ, "max")
    return {
        "step_min_db": least,
        "step_min_ghz": least_hz / 1e9,
        "step_max_db": most,
        "step_max_ghz": most_hz / 1e9,
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    high = rfmeasure.read_touchstone(folder / "high.s2p")
    low = rfmeasure.read_touchstone(folder / "low.s2p")
    rfmeasure.print_figures(step_figures(high, low))


if __name__ == "__main__":
    rfmeasure.run(main)
