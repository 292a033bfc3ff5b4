import os
import sys
from pathlib import Path

import rfmeasure


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    network = rfmeasure.read_touchstone(folder / "cutlna.s2p")
    figures = rfmeasure.two_port_figures(network)

    # Gate-to-D1 gain, a design figure: the Miller current through Cgd1 grows with it
    table = rfmeasure.read_columns(folder / "gate_d1.dat", 2)
    figures["d1_gain_max"], hertz = rfmeasure.worst(
        table[:, 0], table[:, 1], rfmeasure.BAND_HZ, "max")
    figures["d1_gain_max_ghz"] = hertz / 1e9

    # The load bench gives the resonances, so only the highest point of the band is kept here
    figures["s21_max_db"], hertz = rfmeasure.worst(
        network.f, rfmeasure.db20(network.s[:, 1, 0]), rfmeasure.BAND_HZ, "max")
    figures["s21_max_ghz"] = hertz / 1e9
    rfmeasure.print_figures(figures)


if __name__ == "__main__":
    rfmeasure.run(main)
