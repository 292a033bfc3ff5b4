import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

import cutlna_model
import linearity
import rfmeasure
from rfmeasure import MeasureError

TOP_LEVELS = ("cells/cutlna.sp", "cells/cutlna_ind.sp", "cells/cutlna_tcoil.sp", "cells/cutlna_wires.sp",
              "benches/bench_iref.sp", "benches/bench_mixer.sp", "benches/fixture.inc")

# As benches/sp.sp has it, and in mixer drive the mixer bench's load in place of the output port
AMPLIFIER = """\
Venable enable 0 {vdd}
Renable enable en 1k
Vgain gain_drive 0 {gain*vdd}
Rgain gain_drive gain 1k
Vpad pad_drive 0 {pad*vdd}
Rpad pad_drive pad 1k
Vin rfin 0 dc 0 ac 1 portnum 1 z0 50
Xcore rfin rfout vdd 0 ibias en gain pad gl g1 s1 d1 s2 tap te cutlna_core
Xoutside rfin rfout vdd 0 gl g1 s1 d1 s2 tap te cutlna_outside
"""
PAD_PORT = "Vout rfout 0 dc 0 ac 0 portnum 2 z0 50\n"
MIXER_LOAD = ".include benches/output_load.inc\n"
MIXER_GAIN = "mixer_gain.dat"

OP_DECK = "model_op.sp"
LISTING = "listing.txt"
RESISTOR_MODELS = "resistor_models.txt"
PRINTED_VALUES = "printed_values.txt"
OP_VOLTAGES = "op_voltages.txt"
TOUCHSTONE = "cutlna.s2p"

# The transistor sweep of benches/sp.sp
SP_SWEEP = "sp lin 200 0.1g 20g"
AC_SWEEP = "ac lin 200 0.1g 20g"

LOG_ERRORS = re.compile(r"\berror\b|doanalyses|timestep too small|singular matrix", re.IGNORECASE)


def deck_text(title, header, netlist, body, parameters=(), pad=linearity.HIGH):
    """A model bench deck: the corner, the parameters that the header lacks, the simulated core, the
    top levels and the amplifier with its load for the PAD state, then body."""
    lines = [title, f".include {header}"] + list(parameters) + [f".include {netlist}"]
    lines += [f".include {path}" for path in TOP_LEVELS]
    load = PAD_PORT if pad == linearity.HIGH else MIXER_LOAD
    return "\n".join(lines) + "\n\n" + AMPLIFIER + load + "\n" + body.rstrip() + "\n.end\n"


# GAIN STATE

PARAMETER = re.compile(r"(\w+)\s*=\s*(\S+)")


def pin_state(header, name):
    """The state of a control pin for the run, 1 (high) or 0 (low), and the lines that the decks add
    for it.

    signoff sets SIGNOFF_<NAME> and writes .param <name> into the header only for --at or a row's
    at, so an unset parameter means the default, high.
    """
    variable = f"SIGNOFF_{name.upper()}"
    text = os.environ.get(variable)
    try:
        value = float(text) if text is not None else float(linearity.HIGH)
    except ValueError:
        value = math.nan
    if value not in (linearity.HIGH, linearity.LOW):
        raise MeasureError(
            f"{variable} is {text!r}, {linearity.HIGH} (high) or {linearity.LOW} (low) expected")
    state = int(value)
    try:
        lines = Path(header).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{header}: no such header")
    declared = [setting for line in lines if line.strip().lower().startswith(".param")
                for found, setting in PARAMETER.findall(line) if found.lower() == name]
    if not declared:
        return state, [f".param {name}={state}"]
    for entry in declared:
        try:
            agrees = float(entry) == value
        except ValueError:
            agrees = False
        if not agrees:
            raise MeasureError(f"{header} sets {name}={entry}, {variable} {text!r}")
    return state, []


def gain_state(header):
    return pin_state(header, "gain")


def check_gain_pin(voltages, gain):
    """The GAIN pin sits at the state's rail. The check reads the pin and not M2c and M2d, so a fault
    in the steering shows in the figures instead of stopping the run."""
    supply, pin = voltages["vdd"], voltages["gain"]
    expected = supply if gain == linearity.HIGH else 0.0
    if abs(pin - expected) > 0.1 * supply:
        state = "high" if gain == linearity.HIGH else "low"
        raise MeasureError(f"GAIN is {state}, but the pin sits at {pin:.4g} V with VDD at {supply:.4g} V")


def op_body(circuit, pad=linearity.HIGH):
    """Operating point with the listings the model reads, then the transistors' S-parameters, or in
    mixer drive their gain into the mixer."""
    resistors = [part.listing_name + cutlna_model.KIT_RESISTOR_ELEMENT
                 for part in circuit.parts if part.kind == "resistor"]
    primitives = {part.listing_name: part for part in circuit.parts if part.kind in ("R", "C", "L")}
    parameter = {"R": "ac", "C": "capacitance", "L": "inductance"}
    clashes = cutlna_model.truncation_clashes(list(primitives))
    lines = [".csparam Rbase=50", ".control", "op", "set width=1000", f"show all > {LISTING}"]
    if resistors:
        lines.append(f"showmod {' '.join(resistors)} : ca cp > {RESISTOR_MODELS}")
    if clashes:
        printed = " ".join(f"@{name}[{parameter[primitives[name].kind]}]" for name in clashes)
        lines.append(f"print {printed} > {PRINTED_VALUES}")
    lines.append(f"print all > {OP_VOLTAGES}")
    if pad == linearity.HIGH:
        lines += [SP_SWEEP, f"wrs2p {TOUCHSTONE}"]
    else:
        # The port source has 50 Ohm in series in ac as in sp, so its EMF is 1 V
        lines += [AC_SWEEP, f"let mixer_gain = 2 * mag(v({cutlna_model.MIXER_INPUT}))",
                  "set wr_singlescale", f"wrdata {MIXER_GAIN} mixer_gain"]
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def write_op_deck(folder, header, netlist, parameters=(), pad=linearity.HIGH):
    """Two passes: the circuit read from a bare deck names the elements whose values are printed."""
    path = Path(folder) / OP_DECK
    title = "cutlna model: operating point and S-parameters"
    path.write_text(deck_text(title, header, netlist, "", parameters, pad))
    circuit = cutlna_model.Circuit.from_deck(path)
    path.write_text(deck_text(title, header, netlist, op_body(circuit, pad), parameters, pad))
    return path


def run_ngspice(deck, outputs):
    """ngspice in batch mode in the deck's folder, failing on its exit status, its log or a missing output."""
    folder = deck.parent
    log = folder / (deck.stem + ".log")
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise MeasureError(f"ngspice exited with {status} on {deck.name} (see {log})")
    flagged = [line.strip() for line in text.splitlines() if LOG_ERRORS.search(line)]
    if flagged:
        raise MeasureError(f"{log}: {flagged[0]}")
    for name in outputs:
        path = folder / name
        if not path.exists() or path.stat().st_size == 0:
            raise MeasureError(f"{deck.name} wrote no {name}")


# COMPARISON

def read_transistor_sp(path):
    """The transistors' S-parameters, which must cover the band."""
    network = rfmeasure.read_touchstone(path)
    rfmeasure.band_mask(network.f, rfmeasure.BAND_HZ)
    return network


def worst_difference(frequency, model_db, transistor_db, band=rfmeasure.BAND_HZ):
    """Largest abs(model - transistors) over the band and the frequency where it lies."""
    model_db, transistor_db = np.asarray(model_db, dtype=float), np.asarray(transistor_db, dtype=float)
    if model_db.shape != transistor_db.shape:
        raise MeasureError("the model and the transistors differ in length")
    return rfmeasure.worst(frequency, np.abs(model_db - transistor_db), band, "max")


def agreement(amplifier, frequency, model_db, transistor_db, name):
    """The model's gain against the transistors' and the model's NF, as NAME_error_db and the rest."""
    error, error_hz = worst_difference(frequency, model_db, transistor_db)
    model_min, model_min_hz = rfmeasure.worst(frequency, model_db, rfmeasure.BAND_HZ, "min")
    transistor_min, _ = rfmeasure.worst(frequency, transistor_db, rfmeasure.BAND_HZ, "min")
    noise_frequency = cutlna_model.NOISE_SWEEP_HZ
    nf_max, nf_max_hz = rfmeasure.worst(noise_frequency, amplifier.noise_figure_db(noise_frequency),
                                        rfmeasure.BAND_HZ, "max")
    return {
        f"{name}_error_db": error,
        f"{name}_error_ghz": error_hz / 1e9,
        f"model_{name}_min_db": model_min,
        f"model_{name}_min_ghz": model_min_hz / 1e9,
        f"transistor_{name}_min_db": transistor_min,
        "model_nf_max_db": nf_max,
        "model_nf_max_ghz": nf_max_hz / 1e9,
    }


def linear_figures(amplifier, transistors):
    frequency = transistors.f
    model = amplifier.s_parameters(frequency)
    model_db = rfmeasure.db20(model.s[:, 1, 0])
    transistor_db = rfmeasure.db20(transistors.s[:, 1, 0])
    resonances = amplifier.resonances()
    return {
        **agreement(amplifier, frequency, model_db, transistor_db, "s21"),
        "resonance_low_ghz": resonances["low_ghz"],
        "resonance_low_q": resonances["low_q"],
        "resonance_high_ghz": resonances["high_ghz"],
        "resonance_high_q": resonances["high_q"],
    }


def read_mixer_gain(path):
    """The transistors' gain into the mixer, 2 |V_mixer| / EMF, which must cover the band."""
    table = rfmeasure.read_columns(path, 2)
    frequency, gain = table[:, 0], table[:, 1]
    rfmeasure.band_mask(frequency, rfmeasure.BAND_HZ)
    if not np.all(np.isfinite(gain)) or np.any(gain <= 0):
        raise MeasureError(f"{path}: a gain that is not a positive number")
    return frequency, gain


def mixer_figures(amplifier, frequency, transistor_gain):
    """The linear figures in mixer drive, where RFOUT has no port and S21 has no meaning. The load's
    resonances are left out: into the mixer's capacitance the follower's input no longer brings the
    phase of Z_e back through zero above the low resonance, so the high one has no crossing to read."""
    model_db = rfmeasure.db20(amplifier.voltage_gain(frequency))
    transistor_db = rfmeasure.db20(transistor_gain)
    return agreement(amplifier, frequency, model_db, transistor_db, "mixer_gain")


# IIP3

def iip3_figures(amplifier, folder, header, netlist, gain, parameters=(), pad=linearity.HIGH):
    """DC sweeps around the operating point on the same deck, fitted and carried through the network.
    In mixer drive the follower's sweep is widened to the swing that its capacitive load asks for."""
    voltages = cutlna_model.read_op_voltages(Path(folder) / OP_VOLTAGES)
    swing = linearity.follower_swing(amplifier)
    scale = linearity.follower_scale(swing) if pad == linearity.LOW else (1.0, 1.0)
    body = linearity.sweep_body(voltages, gain, scale)
    deck = Path(folder) / "model_sweep.sp"
    deck.write_text(deck_text("cutlna model: DC sweeps around the operating point", header, netlist,
                              "\n".join(body), parameters, pad))
    run_ngspice(deck, [])
    fits = linearity.device_fits(amplifier, linearity.read_sweeps(folder, gain, scale))
    return {"iip3_dbm": linearity.iip3_dbm(amplifier, fits), "follower_vgs_swing_mv": swing[0] * 1e3,
            "follower_buf_swing_mv": swing[1] * 1e3}


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"{name} is not set; the model bench runs under signoff")
    return value


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    gain, parameters = gain_state(header)
    pad, pad_parameters = pin_state(header, "pad")
    parameters += pad_parameters
    deck = write_op_deck(folder, header, netlist, parameters, pad)
    run_ngspice(deck, [LISTING, RESISTOR_MODELS, OP_VOLTAGES, TOUCHSTONE if pad == linearity.HIGH else MIXER_GAIN])

    amplifier = cutlna_model.Amplifier.from_run(folder, OP_DECK)
    corner_kelvin = float(environment("SIGNOFF_TEMP")) + 273.15
    if abs(amplifier.temperature - corner_kelvin) > 0.01:
        raise MeasureError(f"the devices sit at {amplifier.temperature} K, the corner at {corner_kelvin} K")
    check_gain_pin(cutlna_model.read_op_voltages(folder / OP_VOLTAGES, ("vdd", "gain")), gain)
    if pad == linearity.HIGH:
        figures = linear_figures(amplifier, read_transistor_sp(folder / TOUCHSTONE))
    else:
        figures = mixer_figures(amplifier, *read_mixer_gain(folder / MIXER_GAIN))
    figures.update(iip3_figures(amplifier, folder, header, netlist, gain, parameters, pad))
    rfmeasure.print_figures(figures)


if __name__ == "__main__":
    rfmeasure.run(main)
