import os
import sys
from pathlib import Path

import rfmeasure


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    table = rfmeasure.read_columns(folder / "noise.dat", 2)
    frequency, input_noise = table[:, 0], table[:, 1]
    nf_db = rfmeasure.noise_figure_db(input_noise)
    nf_max, nf_max_hz = rfmeasure.worst(frequency, nf_db, rfmeasure.BAND_HZ, "max")
    rfmeasure.print_figures({
        "nf_max_db": nf_max,
        "nf_max_ghz": nf_max_hz / 1e9,
        "nf_6g_db": rfmeasure.value_at(frequency, nf_db, 6e9),
    })


if __name__ == "__main__":
    rfmeasure.run(main)
