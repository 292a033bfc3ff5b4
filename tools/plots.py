import argparse
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import rfmeasure

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
LOW_GAIN = "tt_gain_0"           # the sp bench's run folder with GAIN low at tt
LOW_GAIN_LABEL = "tt, GAIN low"
MIXER_LISTING = "mixer_gain.dat"  # the mixer bench's gain into the mixer, both GAIN states
LIMITS = ROOT / "signoff" / "cutlna.limits.toml"
OWN_ROWS = ROOT / "signoff" / "cutlna.toml"
SHOWN_HZ = (1e9, 14e9)
SIZE_INCHES = (6.0, 4.0)
DPI = 100
SOURCE = "extracted core, signoff run"

COLORS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue",
          "ff_cold": "tab:green", "ff_hot": "tab:orange"}
STYLES = {"tt": "-", "ss_hot": "--", "ss_cold": "--", "ff_cold": ":", "ff_hot": ":"}


def read_limits(path=LIMITS):
    """Specification rows by name, with the limit each plot marks."""
    wanted = {"s21_min": "min", "s21_stretch": "min", "s11_max": "max",
              "nf_max": "max", "nf_6g_stretch": "max"}
    return pick_limits(path, read_rows(path, "no such limits file"), wanted)


def read_own_limits(path=OWN_ROWS):
    """Our own rows that the mixer-drive plot marks."""
    return pick_limits(path, read_rows(path, "no such configuration"), {"mixer_gain_min": "min"})


def read_rows(path, missing):
    """The [[spec]] rows of a TOML file by name."""
    try:
        rows = tomllib.loads(Path(path).read_text()).get("spec", [])
    except FileNotFoundError:
        raise rfmeasure.MeasureError(f"{path}: {missing}")
    except tomllib.TOMLDecodeError as error:
        raise rfmeasure.MeasureError(f"{path}: not readable TOML ({error})")
    return {row.get("name"): row for row in rows}


def pick_limits(path, by_name, wanted):
    limits = {}
    for name, bound in wanted.items():
        if name not in by_name or bound not in by_name[name]:
            raise rfmeasure.MeasureError(f"{path}: no row {name} with a {bound} limit")
        limits[name] = float(by_name[name][bound])
    return limits


def read_sp(run, folder):
    """S21 and S11 in dB from one run folder of the sp bench."""
    sp_path = run / "spec" / "sp" / folder / "cutlna.s2p"
    network = rfmeasure.read_touchstone(sp_path)
    try:
        rfmeasure.band_mask(network.f, rfmeasure.BAND_HZ)
    except rfmeasure.MeasureError as error:
        raise rfmeasure.MeasureError(f"{sp_path}: {error}")
    return {
        "sp_hz": network.f,
        "s21_db": rfmeasure.db20(network.s[:, 1, 0]),
        "s11_db": rfmeasure.db20(network.s[:, 0, 0]),
    }


def read_corner(run, corner):
    """S21 and S11 from the sp bench, and NF in dB from the noise bench, of one corner in high gain."""
    curves = read_sp(run, corner)

    noise_path = run / "spec" / "noise" / corner / "noise.dat"
    table = rfmeasure.read_columns(noise_path, 2)
    noise_hz = table[:, 0]
    try:
        rfmeasure.band_mask(noise_hz, rfmeasure.BAND_HZ)
        nf_db = rfmeasure.noise_figure_db(table[:, 1])
    except rfmeasure.MeasureError as error:
        raise rfmeasure.MeasureError(f"{noise_path}: {error}")

    curves.update({"noise_hz": noise_hz, "nf_db": nf_db})
    return curves


def read_mixer(run, corner):
    """Gain into the mixer in dB, GAIN high and low, from one run folder of the mixer bench."""
    path = run / "spec" / "mixer" / corner / MIXER_LISTING
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise rfmeasure.MeasureError(f"{path}: no such listing")
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise rfmeasure.MeasureError(f"{path}:{number}: not a number: {line.strip()}")
        if len(values) != 3 or not all(np.isfinite(values)):
            raise rfmeasure.MeasureError(f"{path}:{number}: frequency in GHz and two gains expected")
        rows.append(values)
    if not rows:
        raise rfmeasure.MeasureError(f"{path}: empty")
    table = np.array(rows)
    frequency = table[:, 0] * 1e9
    try:
        rfmeasure.band_mask(frequency, rfmeasure.BAND_HZ)
    except rfmeasure.MeasureError as error:
        raise rfmeasure.MeasureError(f"{path}: {error}")
    return {"mixer_hz": frequency, "mixer_db": table[:, 1], "mixer_low_db": table[:, 2]}


def read_run(run):
    run = Path(run)
    if not run.is_dir():
        raise rfmeasure.MeasureError(f"{run}: no such run folder")
    curves = {corner: read_corner(run, corner) for corner in CORNERS}
    for corner in CORNERS:
        curves[corner].update(read_mixer(run, corner))
    curves[LOW_GAIN] = read_sp(run, LOW_GAIN)
    return curves


def new_axes(title, ylabel):
    figure, axes = plt.subplots(figsize=SIZE_INCHES, dpi=DPI)
    axes.axvspan(rfmeasure.BAND_HZ[0] / 1e9, rfmeasure.BAND_HZ[1] / 1e9,
                 color="0.92", zorder=0, label="3.1 to 10.6 GHz")
    axes.set_title(f"{title} ({SOURCE})", fontsize=10)
    axes.set_xlabel("Frequency (GHz)")
    axes.set_ylabel(ylabel)
    axes.grid(True, color="0.8", linewidth=0.5)
    return figure, axes


def band_limit(axes, value, label, style="-"):
    band = np.array(rfmeasure.BAND_HZ) / 1e9
    axes.plot(band, [value, value], color="tab:purple", linestyle=style, linewidth=2, label=label)


def draw_corners(axes, curves, frequency_key, value_key, window=None):
    for corner in CORNERS:
        frequency = curves[corner][frequency_key]
        values = curves[corner][value_key]
        if window is not None:
            shown = (frequency >= window[0]) & (frequency <= window[1])
            frequency, values = frequency[shown], values[shown]
        axes.plot(frequency / 1e9, values, color=COLORS[corner], linestyle=STYLES[corner],
                  linewidth=1.2, label=corner)


def finish(figure, axes):
    axes.legend(fontsize=7, loc="best", ncol=2)
    figure.tight_layout()
    return figure


def draw_s21(curves, limits):
    figure, axes = new_axes("cutlna S21, GAIN high unless marked", "S21 (dB)")
    draw_corners(axes, curves, "sp_hz", "s21_db", SHOWN_HZ)
    low = curves[LOW_GAIN]
    shown = (low["sp_hz"] >= SHOWN_HZ[0]) & (low["sp_hz"] <= SHOWN_HZ[1])
    axes.plot(low["sp_hz"][shown] / 1e9, low["s21_db"][shown], color="tab:brown", linestyle="-.",
              linewidth=1.6, label=LOW_GAIN_LABEL)
    band_limit(axes, limits["s21_min"], f"limit, at least {limits['s21_min']:g} dB")
    band_limit(axes, limits["s21_stretch"], f"stretch at tt, {limits['s21_stretch']:g} dB", "--")
    axes.set_xlim(SHOWN_HZ[0] / 1e9, SHOWN_HZ[1] / 1e9)
    return finish(figure, axes)


def draw_s11(curves, limits):
    figure, axes = new_axes("cutlna S11, GAIN high", "S11 (dB)")
    draw_corners(axes, curves, "sp_hz", "s11_db", SHOWN_HZ)
    band_limit(axes, limits["s11_max"], f"limit, at most {limits['s11_max']:g} dB")
    axes.set_xlim(SHOWN_HZ[0] / 1e9, SHOWN_HZ[1] / 1e9)
    return finish(figure, axes)


def draw_nf(curves, limits):
    figure, axes = new_axes("cutlna noise figure, GAIN high", "NF (dB)")
    draw_corners(axes, curves, "noise_hz", "nf_db")
    band_limit(axes, limits["nf_max"], f"limit, at most {limits['nf_max']:g} dB")
    axes.plot([6.0], [limits["nf_6g_stretch"]], marker="v", color="tab:purple", linestyle="none",
              label=f"stretch at tt, 6 GHz, {limits['nf_6g_stretch']:g} dB")
    axes.set_xlim(2.5, 11.2)
    highest = max(float(np.max(curves[corner]["nf_db"])) for corner in CORNERS)
    axes.set_ylim(0, max(limits["nf_max"], highest) + 1)
    return finish(figure, axes)


def draw_mixer(curves, limits):
    figure, axes = new_axes("cutlna gain into the mixer, PAD low", "2 V_mixer / V_source (dB)")
    draw_corners(axes, curves, "mixer_hz", "mixer_db", SHOWN_HZ)
    low = curves["tt"]
    shown = (low["mixer_hz"] >= SHOWN_HZ[0]) & (low["mixer_hz"] <= SHOWN_HZ[1])
    axes.plot(low["mixer_hz"][shown] / 1e9, low["mixer_low_db"][shown], color="tab:brown", linestyle="-.",
              linewidth=1.6, label=LOW_GAIN_LABEL)
    band_limit(axes, limits["mixer_gain_min"], f"our row, at least {limits['mixer_gain_min']:g} dB")
    axes.set_xlim(SHOWN_HZ[0] / 1e9, SHOWN_HZ[1] / 1e9)
    return finish(figure, axes)


PLOTS = {"cutlna_s21.png": draw_s21, "cutlna_s11.png": draw_s11, "cutlna_nf.png": draw_nf,
         "cutlna_mixer_gain.png": draw_mixer}


def main():
    parser = argparse.ArgumentParser(
        description="S21, S11, NF and the gain into the mixer of a signoff run at each corner, and "
                    "the GAIN-low curves at tt")
    parser.add_argument("run", help="signoff run folder, such as build/signoff/cutlna")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--limits", default=str(LIMITS), help="specification limits file")
    arguments = parser.parse_args()

    # Every corner is read before any plot is drawn, so a bad file leaves the old plots in place
    limits = read_limits(arguments.limits)
    limits.update(read_own_limits())
    curves = read_run(arguments.run)

    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)
    for name, draw in PLOTS.items():
        figure = draw(curves, limits)
        # No version stamp, so a redraw of the same run gives the same file
        figure.savefig(output / name, dpi=DPI, metadata={"Software": None})
        plt.close(figure)
        print(f"wrote {output / name}")


if __name__ == "__main__":
    rfmeasure.run(main)
