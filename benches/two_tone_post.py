import math
import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

import rfmeasure

RECORDS = ("low", "high")
RECORD_NS = 80.0                 # the last 80 ns of each record, a whole number of beat periods
STEP_PS = 1.0
SOURCE_OHM = 50.0
LOAD_OHM = 50.0
COHERENCE_SHARE = 1e-4           # largest bin two away from a tone, of the tone
FLOOR_MARGIN_DB = 20.0           # a product must stand this far above the floor around it
FLOOR_HALF_WIDTH = 40            # bins on each side that set the floor
SLOPE_TOLERANCE = 0.5            # IM3 must rise 3 +- this dB per dB
SETTLED_TONE_DB = 0.02           # largest change of a tone from the first half to the second
SETTLED_PRODUCT_DB = 0.2         # and of a product


def read_record(path):
    """The last RECORD_NS of a record, resampled onto a uniform 1 ps grid: EMF and output."""
    table = rfmeasure.read_transient(path, 3, STEP_PS)
    time = table[:, 0]
    count = int(round(RECORD_NS * 1e3 / STEP_PS))
    start = time[-1] - count * STEP_PS * 1e-12
    if start < time[0] - 1e-15:
        raise rfmeasure.MeasureError(
            f"{path}: the record spans {(time[-1] - time[0]) * 1e9:.4g} ns, {RECORD_NS:g} ns needed")

    # The simulator shortens some steps, so the record is resampled. A cubic spline at no more
    # than 1 ps holds its error near 1e-8 of a 6 GHz tone, far below the products.
    grid = start + np.arange(count) * STEP_PS * 1e-12
    return (CubicSpline(time, table[:, 1])(grid), CubicSpline(time, table[:, 2])(grid))


def spectrum(values):
    """Peak amplitude in each bin, with a periodic Hann window over the coherent record."""
    count = len(values)
    window = 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(count) / count)
    return 2 * np.abs(np.fft.rfft((values - values.mean()) * window)) / window.sum()


def find_tones(amplitude, path):
    """The two largest lines of the EMF, lower bin first, each checked to sit on a bin."""
    masked = amplitude.copy()
    masked[:2] = 0
    bins = []
    for _ in range(2):
        peak = int(np.argmax(masked))
        if masked[peak] == 0:
            raise rfmeasure.MeasureError(f"{path}: fewer than two tones at the input")
        bins.append(peak)
        masked[max(peak - 2, 0):peak + 3] = 0
    low, high = sorted(bins)
    if min(amplitude[low], amplitude[high]) < 0.1 * max(amplitude[low], amplitude[high]):
        raise rfmeasure.MeasureError(f"{path}: only one tone at the input")
    for peak in (low, high):
        if peak < 3 or peak + 3 > len(amplitude):
            raise rfmeasure.MeasureError(f"{path}: a tone sits at the edge of the spectrum")
        # A Hann window leaves a tone that fills whole periods in its own bin and the two beside it
        spread = max(amplitude[peak - 2], amplitude[peak + 2])
        if spread > COHERENCE_SHARE * amplitude[peak]:
            raise rfmeasure.MeasureError(
                f"{path}: the tone in bin {peak} does not fill whole periods of the record")
    return low, high


def line(amplitude, index, spacing, path, name, bin_hz):
    """Amplitude of one line, which must stand clear of the floor between the odd-order lines."""
    if index - FLOOR_HALF_WIDTH < 1 or index + FLOOR_HALF_WIDTH >= len(amplitude):
        raise rfmeasure.MeasureError(f"{path}: {name} falls outside the spectrum")
    neighbours = np.arange(index - FLOOR_HALF_WIDTH, index + FLOOR_HALF_WIDTH + 1)
    lines = index + spacing * np.arange(-8, 9)
    distance = np.abs(neighbours[:, None] - lines[None, :]).min(axis=1)
    floor = np.median(amplitude[neighbours[distance > 1]])
    if amplitude[index] < floor * 10 ** (FLOOR_MARGIN_DB / 20):
        raise rfmeasure.MeasureError(
            f"{path}: {name} at {index * bin_hz / 1e9:.4g} GHz not found, "
            f"{20 * math.log10(amplitude[index] / floor) if floor > 0 else 0:.1f} dB above the floor")
    return amplitude[index]


def check_settled(output, low, high, path, bin_hz):
    """Both halves of the record must hold the same lines, or the bias was still moving."""
    if low % 2 or high % 2:
        raise rfmeasure.MeasureError(
            f"{path}: the tones do not fill whole periods of each half of the record")
    middle = len(output) // 2
    first, second = spectrum(output[:middle]), spectrum(output[middle:])
    spacing = (high - low) // 2
    lines = (("tone", low // 2, SETTLED_TONE_DB), ("tone", high // 2, SETTLED_TONE_DB),
             ("IM3 product", low // 2 - spacing, SETTLED_PRODUCT_DB),
             ("IM3 product", high // 2 + spacing, SETTLED_PRODUCT_DB))
    for name, index, limit in lines:
        change = abs(20 * math.log10(second[index] / first[index]))
        if change > limit:
            raise rfmeasure.MeasureError(
                f"{path}: the {name} at {2 * index * bin_hz / 1e9:.4g} GHz moves {change:.3g} dB "
                "from the first half of the record to the second, so the amplifier has not settled")


def dbm(amplitude, ohm, share):
    return 10 * math.log10(amplitude ** 2 * share / ohm / 1e-3)


def measure(path):
    """Input and output powers of one record, and the IIP3 of each product."""
    emf, output = read_record(path)
    bin_hz = 1 / (RECORD_NS * 1e-9)
    source = spectrum(emf)
    low, high = find_tones(source, path)
    spacing = high - low
    response = spectrum(output)

    # Available power from the EMF, E^2 / 8R, and power into the load, V^2 / 2R
    input_dbm = [dbm(source[index], SOURCE_OHM, 1 / 8) for index in (low, high)]
    tone_dbm = [dbm(line(response, index, spacing, path, "tone", bin_hz), LOAD_OHM, 1 / 2)
                for index in (low, high)]
    product_dbm = [dbm(line(response, index, spacing, path, "IM3 product", bin_hz), LOAD_OHM, 1 / 2)
                   for index in (2 * low - high, 2 * high - low)]
    check_settled(output, low, high, path, bin_hz)

    # The product at 2 f1 - f2 goes with the tone at f1, and the one at 2 f2 - f1 with f2
    mean_input = sum(input_dbm) / 2
    intercepts = [mean_input + (tone - product) / 2 for tone, product in zip(tone_dbm, product_dbm)]
    return {
        "pin": mean_input,
        "pout": sum(tone_dbm) / 2,
        "products": product_dbm,
        "iip3": min(intercepts),
        "tone_hz": (low * bin_hz, high * bin_hz),
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    records = {name: measure(folder / f"two_tone_{name}.dat") for name in RECORDS}
    low, high = records["low"], records["high"]
    if low["tone_hz"] != high["tone_hz"]:
        raise rfmeasure.MeasureError("the two records hold different tones")
    step_db = high["pin"] - low["pin"]
    if step_db < 1:
        raise rfmeasure.MeasureError(
            f"the high record is {step_db:.3g} dB above the low one, at least 1 dB needed")

    # SLOPE
    slopes = [(upper - lower) / step_db for lower, upper in zip(low["products"], high["products"])]
    for slope, side in zip(slopes, ("2 f1 - f2", "2 f2 - f1")):
        if abs(slope - 3) > SLOPE_TOLERANCE:
            raise rfmeasure.MeasureError(
                f"the product at {side} rises {slope:.3g} dB per dB, not 3: "
                "the powers are outside the third-order region or the record is unreliable")
    worst_low, worst_high = max(low["products"]), max(high["products"])

    rfmeasure.print_figures({
        "iip3_dbm": (low["iip3"] + high["iip3"]) / 2,
        "iip3_low_dbm": low["iip3"],
        "iip3_high_dbm": high["iip3"],
        "im3_slope": (worst_high - worst_low) / step_db,
        "pin_low_dbm": low["pin"],
        "pin_high_dbm": high["pin"],
        "pout_low_dbm": low["pout"],
        "pout_high_dbm": high["pout"],
        "im3_low_dbm": worst_low,
        "im3_high_dbm": worst_high,
    })


if __name__ == "__main__":
    rfmeasure.run(main)
