import math
import re
import sys
from pathlib import Path

import numpy as np
import skrf

BOLTZMANN = 1.380649e-23
T0 = 290.0
BAND_HZ = (3.1e9, 10.6e9)
STABILITY_HZ = (0.1e9, 20e9)

# Frequencies are printed with seven digits, so a band edge may sit a few hertz off its nominal value
EDGE_TOLERANCE_HZ = 1e3


class MeasureError(Exception):
    pass


def read_touchstone(path):
    try:
        network = skrf.Network(str(path))
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such Touchstone file")
    except Exception as error:
        raise MeasureError(f"{path}: not a readable Touchstone file ({error})")
    if network.nports != 2:
        raise MeasureError(f"{path}: {network.nports} ports, a two-port is needed")
    if len(network.f) < 2:
        raise MeasureError(f"{path}: {len(network.f)} frequency points")
    if not np.all(np.isfinite(network.s)):
        raise MeasureError(f"{path}: S-parameters hold NaN or infinity")
    return network


def band_mask(frequency, band):
    low, high = band
    mask = (frequency >= low - EDGE_TOLERANCE_HZ) & (frequency <= high + EDGE_TOLERANCE_HZ)
    if not mask.any():
        raise MeasureError(f"no frequency point between {low:g} and {high:g} Hz")
    covered_low = frequency[mask].min() <= low + EDGE_TOLERANCE_HZ
    covered_high = frequency[mask].max() >= high - EDGE_TOLERANCE_HZ
    if not (covered_low and covered_high):
        raise MeasureError(
            f"the sweep covers {frequency.min():g} to {frequency.max():g} Hz, "
            f"not the whole of {low:g} to {high:g} Hz")
    return mask


def worst(frequency, values, band, kind):
    """Worst value over a band and the frequency where it falls: kind is 'min' or 'max'."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values, dtype=float)
    if frequency.shape != values.shape:
        raise MeasureError("frequency and values differ in length")
    if not np.all(np.isfinite(values)):
        raise MeasureError("values hold NaN or infinity")
    mask = band_mask(frequency, band)
    picked = values[mask]
    index = {"min": np.argmin, "max": np.argmax}[kind](picked)
    return float(picked[index]), float(frequency[mask][index])


def db20(values):
    return 20.0 * np.log10(np.abs(values))


def rollett(s):
    """Rollett K and |delta| at each frequency of an (n, 2, 2) S-matrix."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    loop = np.abs(s12 * s21)
    with np.errstate(divide="ignore"):
        k = (1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2) / (2 * loop)
    # A unilateral point has no loop to oscillate in
    k = np.where(loop > 0, k, np.inf)
    return k, np.abs(delta)


def input_impedance(s11, z0=50.0):
    return z0 * (1 + s11) / (1 - s11)


def two_port_figures(network):
    frequency = network.f
    s = network.s
    s21_db = db20(s[:, 1, 0])
    s11_db = db20(s[:, 0, 0])
    k, delta = rollett(s)
    s21_min, s21_min_hz = worst(frequency, s21_db, BAND_HZ, "min")
    s21_max, _ = worst(frequency, s21_db, BAND_HZ, "max")
    s11_max, s11_max_hz = worst(frequency, s11_db, BAND_HZ, "max")
    k_min, k_min_hz = worst(frequency, k, STABILITY_HZ, "min")
    delta_max, delta_max_hz = worst(frequency, delta, STABILITY_HZ, "max")
    zin_real_min, zin_real_min_hz = worst(
        frequency, input_impedance(s[:, 0, 0]).real, STABILITY_HZ, "min")
    return {
        "s21_min_db": s21_min,
        "s21_min_ghz": s21_min_hz / 1e9,
        "s21_ripple_db": s21_max - s21_min,
        "s11_max_db": s11_max,
        "s11_max_ghz": s11_max_hz / 1e9,
        "k_min": k_min,
        "k_min_ghz": k_min_hz / 1e9,
        "delta_max": delta_max,
        "delta_max_ghz": delta_max_hz / 1e9,
        "zin_real_min_ohm": zin_real_min,
        "zin_real_min_ghz": zin_real_min_hz / 1e9,
    }


def read_columns(path, columns):
    """A whitespace table from ngspice's wrdata, checked for its column count and numbers."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such data file")
    if not lines:
        raise MeasureError(f"{path}: empty")
    rows = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, {columns} expected")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number: {line.strip()}")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: NaN or infinity")
    return table


def read_transient(path, columns, max_step_ps):
    """A wrdata record of a transient: time rising, with no step longer than max_step_ps."""
    table = read_columns(path, columns)
    time = table[:, 0]
    if len(time) < 4:
        raise MeasureError(f"{path}: {len(time)} time points")
    steps = np.diff(time)
    if np.any(steps <= 0):
        raise MeasureError(f"{path}: time does not rise from line to line")
    if steps.max() > max_step_ps * 1.001e-12:
        raise MeasureError(
            f"{path}: time steps up to {steps.max() * 1e12:.3g} ps, at most {max_step_ps:g} ps allowed")
    return table


def noise_figure_db(input_noise, source_ohm=50.0):
    """NF from the input-referred noise density (V/sqrt(Hz)) of a noiseless source resistor."""
    input_noise = np.asarray(input_noise, dtype=float)
    if np.any(input_noise < 0):
        raise MeasureError("negative noise density")
    factor = 1.0 + input_noise ** 2 / (4.0 * BOLTZMANN * T0 * source_ohm)
    return 10.0 * np.log10(factor)


def value_at(frequency, values, target_hz):
    index = int(np.argmin(np.abs(np.asarray(frequency) - target_hz)))
    if abs(frequency[index] - target_hz) > EDGE_TOLERANCE_HZ:
        raise MeasureError(f"no frequency point at {target_hz:g} Hz")
    return float(values[index])


def read_instances(text, cell, path="netlist"):
    """Subcircuit calls inside one subcircuit: name -> nodes with the model last, in lower case."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    inside, found, instances = False, False, {}
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == cell:
            inside, found = True, True
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x"):
            instances[keyword] = [field.lower() for field in fields[1:] if "=" not in field]
    if not found:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    return instances


def number_or_text(text):
    try:
        return float(text)
    except ValueError:
        return text


def read_show_listing(path, key="device"):
    """ngspice's 'show' listing (or 'showmod' with key 'model'): name -> {parameter: value}.

    Names that the listing cuts to the same text are marked ambiguous.
    """
    kinds = {"Capacitor": "C", "Inductor": "L", "Resistor": "R", "mutual": "K",
             "PSP103VA": "mos", "r3_cmc": "resistor"}
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such listing")
    header = re.compile(r"\s*(\w+)(?: models)?\s*[:(]")
    entries, names, kind = {}, None, None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        match = header.match(line)
        if match:
            kind, names = kinds.get(match.group(1)), None
            continue
        if kind is None:
            continue
        if fields[0] == key:
            names = fields[1:]
            for name in names:
                if name in entries:
                    entries[name]["ambiguous"] = True
                entries.setdefault(name, {"kind": kind})
            continue
        if names is None:
            raise MeasureError(f"{path}:{number}: a value line outside a device block")
        if len(fields) != len(names) + 1:
            raise MeasureError(f"{path}:{number}: {len(fields) - 1} values for {len(names)} devices")
        for name, text in zip(names, fields[1:]):
            entries[name][fields[0]] = number_or_text(text)
    if not entries:
        raise MeasureError(f"{path}: no device listed")
    return entries


def print_figures(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        print(f"{name} = {value:.6g}")


def run(main):
    """Runs a post script's main, turning a measurement error into a message and exit 1."""
    try:
        main()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
