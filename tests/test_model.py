import math
import os
import re
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest
import skrf

from conftest import ROOT

sys.path.insert(0, str(ROOT / "model"))

import cutlna_model  # noqa: E402
import linearity  # noqa: E402
import run_model  # noqa: E402
from rfmeasure import BOLTZMANN, T0, MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
BAND = np.arange(0.1e9, 20.05e9, 0.1e9)


# WORST DIFFERENCE

@pytest.mark.parametrize("first, last, expected_hz", [(0.8, -0.5, 3.1e9), (-0.5, 0.8, 10.6e9)])
def test_worst_difference_at_either_band_edge(first, last, expected_hz):
    transistor = 10 + np.sin(BAND / 1e9)
    model = transistor + 0.01
    model[np.isclose(BAND, 3.1e9)] += first
    model[np.isclose(BAND, 10.6e9)] += last

    # Larger differences outside the band do not count
    model[np.isclose(BAND, 2.0e9)] += 5
    model[np.isclose(BAND, 12.0e9)] -= 5
    error, error_hz = run_model.worst_difference(BAND, model, transistor)
    assert error == pytest.approx(0.81)
    assert error_hz == pytest.approx(expected_hz)


def test_worst_difference_reads_the_magnitude():
    transistor = np.full(BAND.shape, 11.0)
    model = transistor.copy()
    model[np.isclose(BAND, 5.0e9)] -= 0.7
    model[np.isclose(BAND, 9.0e9)] += 0.4
    error, error_hz = run_model.worst_difference(BAND, model, transistor)
    assert error == pytest.approx(0.7)
    assert error_hz == pytest.approx(5.0e9)


def test_worst_difference_needs_equal_lengths():
    with pytest.raises(MeasureError, match="differ in length"):
        run_model.worst_difference(BAND, np.zeros(len(BAND)), np.zeros(len(BAND) - 1))


# TOUCHSTONE

def write_two_port(path, frequency):
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 1, 0] = 3.0
    skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=50).write_touchstone(
        str(path.with_suffix("")))


def test_touchstone_read(tmp_path):
    write_two_port(tmp_path / "cutlna.s2p", BAND)
    network = run_model.read_transistor_sp(tmp_path / "cutlna.s2p")
    assert abs(network.s[10, 1, 0]) == pytest.approx(3.0)


@pytest.mark.parametrize("write, message", [
    (lambda path: None, "no such Touchstone file"),
    (lambda path: path.write_text("# GHz S RI R 50\n1.0 0.1 0.2 nonsense\n"), "cutlna.s2p"),
    (lambda path: write_two_port(path, np.arange(0.1e9, 8e9, 0.1e9)), "not the whole of"),
], ids=["missing", "garbled", "short of the band"])
def test_bad_touchstone_fails(tmp_path, write, message):
    write(tmp_path / "cutlna.s2p")
    with pytest.raises(MeasureError, match=message):
        run_model.read_transistor_sp(tmp_path / "cutlna.s2p")


# LISTING

def case_listing():
    return cutlna_model.Listing.read(CASES / "model_listing.txt", models=CASES / "model_resistor_models.txt",
                                     printed=CASES / "model_printed_values.txt")


def test_listing_of_ngspice():
    listing = case_listing()
    assert listing.value("c.xc.", "capacitance") == pytest.approx(1.516e-13)
    assert listing.value("r.xc.", "ac") == pytest.approx(0.055)
    assert listing.value("la", "inductance") == pytest.approx(1e-9)

    # The coupling of -0.5 is listed as the mutual inductance
    assert listing.value("k1", "k") == pytest.approx(-0.5 * math.sqrt(2) * 1e-9, rel=1e-4)

    # Names cut by the listing, found whole among the printed values
    assert listing.value("c.xpair.cfirst_long_name", "capacitance") == pytest.approx(1e-14)
    assert listing.value("c.xpair.csecond_long_name", "capacitance") == pytest.approx(2e-14)

    # The resistor's fixed capacitance comes from its model
    model = listing.find("n.xr.")["model"]
    assert listing.model_value(model, "ca") == pytest.approx(9e-17)
    assert listing.value("n.xr.", "r_dc") == pytest.approx(77.6275)


def test_listing_gives_a_reversed_finger_in_the_sense_it_conducts():
    # xm1 and xm2 are one device drawn both ways round between the same nets
    listing = case_listing()
    assert listing.value("n.xm1.", "sdint") == 1
    assert listing.value("n.xm2.", "sdint") == -1
    for name in ("gm", "gds", "cgs", "cgd", "ids", "vds"):
        assert listing.value("n.xm2.", name) == pytest.approx(listing.value("n.xm1.", name))
    assert listing.value("n.xm1.", "cgs") > 10 * listing.value("n.xm1.", "cgd")


def test_listing_missing(tmp_path):
    with pytest.raises(MeasureError, match="no such listing"):
        cutlna_model.Listing.read(tmp_path / "listing.txt")


def test_listing_with_a_short_row(tmp_path):
    text = (CASES / "model_listing.txt").read_text()
    text = re.sub(r"(\n inductance\s+\S+)\s+\S+", r"\1", text, count=1)
    (tmp_path / "listing.txt").write_text(text)
    with pytest.raises(MeasureError, match="1 values for 2 devices"):
        cutlna_model.Listing.read(tmp_path / "listing.txt")


def test_listing_of_nothing(tmp_path):
    (tmp_path / "listing.txt").write_text("Circuit: cutlna\n\n")
    with pytest.raises(MeasureError, match="no device listed"):
        cutlna_model.Listing.read(tmp_path / "listing.txt")


def test_listing_value_not_a_number(tmp_path):
    text = (CASES / "model_listing.txt").read_text().replace("inductance                 2e-09",
                                                             "inductance                   nan")
    (tmp_path / "listing.txt").write_text(text)
    listing = cutlna_model.Listing.read(tmp_path / "listing.txt")
    with pytest.raises(MeasureError, match="lb inductance is not a number"):
        listing.value("lb", "inductance")


def test_listing_names_cut_alike(tmp_path):
    names = ["c.xoutside.xwires.crfin", "c.xoutside.xwires.crfout", "c.xoutside.xwires.cgl"]
    assert cutlna_model.truncation_clashes(names) == names[:2]
    (tmp_path / "listing.txt").write_text(
        " Capacitor: Fixed capacitor\n"
        "     device c.xoutside.xwires.crf c.xoutside.xwires.crf c.xoutside.xwires.cgl\n"
        "capacitance                 1e-14                 2e-14                 5e-15\n")
    listing = cutlna_model.Listing.read(tmp_path / "listing.txt")
    assert listing.value(names[2], "capacitance") == pytest.approx(5e-15)
    with pytest.raises(MeasureError, match="as it does another name"):
        listing.value(names[1], "capacitance")


def test_printed_values_garbled(tmp_path):
    (tmp_path / "printed.txt").write_text("@c.x[capacitance] = 1e-14\nc.y capacitance 2e-14\n")
    with pytest.raises(MeasureError, match="printed.txt:2"):
        cutlna_model.read_printed_values(tmp_path / "printed.txt")


# OPERATING POINT

# The core's pins are top-level nets, and its inner nets carry the instance path
PINS = ("vdd", "d1", "g1", "s1", "s2", "te", "tap")


def write_voltages(path, nets, skip=()):
    lines = ["l.xoutside.xls.l1#branch = 1.1e-02"]
    for number, net in enumerate(nets, 1):
        if net not in skip:
            lines.append(f"{'' if net in PINS else 'xcore.'}{net} = {0.1 * number:.10e}")
    path.write_text("\n".join(lines) + "\n")


def test_op_voltages(tmp_path):
    write_voltages(tmp_path / "op.txt", cutlna_model.OP_NETS)
    voltages = cutlna_model.read_op_voltages(tmp_path / "op.txt")
    assert voltages["vdd"] == pytest.approx(0.1)
    assert voltages["buf"] == pytest.approx(1.0)
    assert voltages["g2d"] == pytest.approx(1.3)
    assert voltages["m4a_source"] == pytest.approx(1.6)
    assert voltages["m4b_source"] == pytest.approx(1.7)
    assert not any("#" in net for net in voltages)


@pytest.mark.parametrize("write, message", [
    (lambda path: write_voltages(path, cutlna_model.OP_NETS, skip=("g3s",)), "no voltage for g3s"),
    (lambda path: path.write_text("vdd = 1.2\nd1 = about half\n"), "op.txt:2"),
    (lambda path: None, "no such file"),
], ids=["missing net", "garbled", "missing file"])
def test_bad_op_voltages_fail(tmp_path, write, message):
    write(tmp_path / "op.txt")
    with pytest.raises(MeasureError, match=message):
        cutlna_model.read_op_voltages(tmp_path / "op.txt")


# NETWORK

@pytest.mark.parametrize("mutual", [0.6e-9, -0.6e-9])
def test_coupled_inductors_in_series(mutual):
    # La then Lb from a to ground, dots at both starts: jw(La + Lb + 2M)
    network = cutlna_model.Network()
    network.inductors([("a", "b"), ("b", "0")], [[1e-9, mutual], [mutual, 2e-9]])
    frequency = np.array([1e9, 5e9])
    voltage = network.solve(frequency, {"a": 1.0})[:, network.index["a"]]
    assert voltage == pytest.approx(2j * np.pi * frequency * (3e-9 + 2 * mutual))


def test_matched_attenuator_loss_and_noise_figure():
    # A pi attenuator of half the voltage at 290 K between 50 Ohm ports: NF is its loss, 6.02 dB
    shunt, series = 150.0, 37.5
    network = cutlna_model.Network()
    for a, b, ohm in (("in", "0", 50), ("out", "0", 50), ("in", "0", shunt), ("out", "0", shunt),
                      ("in", "out", series)):
        network.conductance(a, b, 1 / ohm)
    for a, b, ohm in (("in", "0", shunt), ("out", "0", shunt), ("in", "out", series)):
        amplitude = math.sqrt(4 * BOLTZMANN * T0 / ohm)
        network.add_noise(f"{a} {b}", lambda frequency, a=a, b=b, amplitude=amplitude: {a: amplitude,
                                                                                       b: -amplitude})
    frequency = np.array([3e9])
    s21 = 2 * network.solve(frequency, {"in": 1 / 50})[0, network.index["out"]]
    assert s21 == pytest.approx(0.5, rel=1e-9)
    shares = network.output_noise(frequency, "out")
    transfer = network.solve(frequency, {"out": 1.0}, transpose=True)[0, network.index["in"]]
    source = abs(transfer) ** 2 * 4 * BOLTZMANN * T0 / 50
    nf_db = 10 * math.log10(1 + sum(share[0] for share in shares.values()) / source)
    assert nf_db == pytest.approx(20 * math.log10(2), abs=1e-6)


# REDUCED AMPLIFIER
# Every transistor off but M1, the on part of M2 and M3, shorts and opens from extreme values, so
# that in high gain S21 = -2 gm1 R_T gm3 / (gm3 + 1/50) and the noise of M1, R_T and M3 reach the
# output alone. In low gain M2a passes gm2a / (gm2a + gm2d) of M1's current to TE

GM1, GM2A, GM2C, GM2D, GM3, R_T = 0.025, 0.02, 0.04, 0.06, 0.03, 200.0
FOUR_KT0 = 4 * BOLTZMANN * T0
SHORT, OPEN = 1e-4, 1e12
OPEN_COIL = {"xoutside.xtcoil.la": 1.0, "xoutside.xtcoil.lb": 1e-15, "mutual": 0.0}

# The device that GAIN turns off keeps a drain junction of its own
OFF_JUNCTION = 80e-15
STATES = {"high": {"xcore.xm2a": GM2A, "xcore.xm2c": GM2C, "xcore.xm2d": 0.0},
          "low": {"xcore.xm2a": GM2A, "xcore.xm2c": 0.0, "xcore.xm2d": GM2D}}


def part_values(part, coil, state="high"):
    """Listing entries (name, block, values) for one part of the reduced amplifier."""
    label = part.label
    if part.kind == "mos":
        values = dict.fromkeys(cutlna_model.MOS_VALUES, 0.0)
        values.update({"sdint": 1.0, "tk": T0, "lp_ef": 1.0, "lp_efedge": 1.0})
        gm = {"xcore.xm1": GM1, "xcore.xm1a": GM1 / 2, "xcore.xm1b": GM1 / 2,
              "xcore.xm3": GM3, "xcore.xm4a": 0.0, "xcore.xm4b": 0.0, **STATES[state]}.get(label)
        if gm is None:
            values["gds"] = 1e-3
        else:
            values.update({"gm": gm, "sid": FOUR_KT0 * gm})
        if label in STATES[state] and gm == 0:
            values["cjd"] = OFF_JUNCTION
        if label == "xcore.xm1b":
            values["sdint"] = -1.0
        return [(f"n.{label}.n{part.model}"[:21], "PSP103VA", values)]
    if part.kind == "cmim":
        farad = 1e-21 if label == "xcore.xcd1" else 1e-6
        return [(f"c.{label}.c1", "Capacitor", {"capacitance": farad}),
                (f"r.{label}.r1", "Resistor", {"resistance": SHORT, "ac": SHORT})]
    if part.kind == "resistor":
        ohm = {"xcore.xrt": R_T, "xcore.xrstop": SHORT, "xcore.xrm4a": 100.0, "xcore.xrm4b": 100.0, "xcore.xrmb": 100.0,
               "xcore.xrdamp": 1.0}.get(label, OPEN)
        return [(f"n.{label}.nr1", "r3_cmc", {"model": f"{label}:{part.model}", "r_dc": ohm,
                                              "a1": 0.0, "p1": 0.0, "a2": 0.0, "p2": 0.0})]
    if part.kind == "R":
        ohm = {"renable": 1e3, "rpad_load": OPEN}.get(label, SHORT)
        return [(part.listing_name, "Resistor", {"resistance": ohm, "ac": ohm})]
    if part.kind == "C":
        return [(part.listing_name, "Capacitor", {"capacitance": 0.0})]
    if part.kind == "L":
        return [(part.listing_name, "Inductor", {"inductance": coil.get(label, 1e-15)})]
    return [(part.listing_name, "mutual", {"k": coil["mutual"], "inductor1": part.nets[0],
                                           "inductor2": part.nets[1]})]


def write_block(lines, block, names, rows, key="device"):
    lines.append(f" {block}: listed")
    lines.append(f"     {key} " + " ".join(name[:21] for name in names))
    for row in rows:
        lines.append(f"{row:>11} " + " ".join(f"{values}" for values in rows[row]))
    lines.append("")


def reduced_run(tmp_path, split_m1=False, coil=OPEN_COIL, state="high", pad=linearity.HIGH):
    netlist = (ROOT / "cells" / "cutlna_core.sp").read_text()
    if split_m1:
        netlist, count = re.subn(r"(?m)^XM1 D1 G1 S1 VSS (\S+) .*$",
                                 r"XM1A D1 G1 S1 VSS \1 w=338u l=0.13u ng=52\n"
                                 r"XM1B S1 G1 D1 VSS \1 w=338u l=0.13u ng=52", netlist)
        assert count == 1
    tmp_path.mkdir(exist_ok=True)
    (tmp_path / "core.sp").write_text(netlist)
    (tmp_path / "header.spice").write_text("* reduced\n.temp 16.85\n")
    deck = tmp_path / "model_op.sp"
    deck.write_text(run_model.deck_text("reduced amplifier", tmp_path / "header.spice", tmp_path / "core.sp", "",
                                        pad=pad))
    circuit = cutlna_model.Circuit.from_deck(deck)

    blocks = {}
    for part in circuit.parts:
        for name, block, values in part_values(part, coil, state):
            blocks.setdefault(block, {})[name] = values
    lines, printed = [], []
    for block, entries in blocks.items():
        rows = {}
        for values in entries.values():
            for row in values:
                rows.setdefault(row, [])
        for values in entries.values():
            for row in rows:
                rows[row].append(values[row])
        write_block(lines, block, list(entries), rows)
    (tmp_path / "listing.txt").write_text("\n".join(lines))

    resistors = blocks["r3_cmc"].values()
    models = [" r3_cmc models (listed)", "      model " + " ".join(values["model"] for values in resistors), "",
              "         ca " + " ".join("0" for _ in resistors), "         cp " + " ".join("0" for _ in resistors)]
    (tmp_path / "resistor_models.txt").write_text("\n".join(models) + "\n")

    primitives = {part.listing_name: part for part in circuit.parts if part.kind == "C"}
    for name in cutlna_model.truncation_clashes(list(primitives)):
        printed.append(f"@{name}[capacitance] = 0.0000000000e+00")
    (tmp_path / "printed_values.txt").write_text("\n".join(printed) + "\n")
    return cutlna_model.Amplifier.from_run(tmp_path)


@pytest.mark.parametrize("split_m1", [False, True])
def test_reduced_amplifier_gain(tmp_path, split_m1):
    amplifier = reduced_run(tmp_path, split_m1)
    frequency = np.array([3.1e9, 6e9, 10.6e9])
    expected = -2 * GM1 * R_T * GM3 / (GM3 + 1 / 50)
    s21 = amplifier.s_parameters(frequency).s[:, 1, 0]
    assert s21 == pytest.approx(np.full(3, expected), rel=1e-4)

    m1 = amplifier.devices["m1"]
    assert (m1.drain, m1.gate, m1.source, m1.fingers) == ("d1", "g1", "s1", 2 if split_m1 else 1)
    assert m1.gm == pytest.approx(GM1)
    assert amplifier.quantities["R_T"] == pytest.approx(R_T)


def test_reduced_amplifier_in_mixer_drive(tmp_path):
    # With no port on RFOUT and the sink's devices off, the follower is unloaded and its gain is 1
    amplifier = reduced_run(tmp_path, pad=linearity.LOW)
    frequency = np.array([3.1e9, 6e9, 10.6e9])
    assert amplifier.mixer_drive and amplifier.output == "mixer_in"
    assert amplifier.voltage_gain(frequency) == pytest.approx(np.full(3, -2 * GM1 * R_T), rel=1e-4)
    with pytest.raises(MeasureError, match="no S-parameters"):
        amplifier.s_parameters(frequency)


def test_pad_drive_voltage_gain_is_s21(tmp_path):
    amplifier = reduced_run(tmp_path)
    frequency = np.array([3.1e9, 6e9, 10.6e9])
    assert not amplifier.mixer_drive
    assert amplifier.voltage_gain(frequency) == pytest.approx(amplifier.s_parameters(frequency).s[:, 1, 0],
                                                              rel=1e-9)


def test_reduced_amplifier_names_the_split_device(tmp_path):
    amplifier = reduced_run(tmp_path)
    nets = {name: (device.drain, device.gate, device.source) for name, device in amplifier.devices.items()}
    assert nets["m2a"] == ("te", "g2", "s2")
    assert nets["m2c"] == ("te", "g2c", "s2")
    assert nets["m2d"] == ("vdd", "g2d", "s2")
    assert amplifier.devices["m2c"].gm == pytest.approx(GM2C)
    assert amplifier.devices["m2d"].gm == 0
    for name in ("C_g2", "C_g2c", "C_g2d"):
        assert amplifier.quantities[name] == pytest.approx(1e-6)


def test_reduced_amplifier_in_low_gain(tmp_path):
    # M2d takes 0.75 of M1's current into VDD, so TE gets a quarter, into R_T and the off M2c's junction
    amplifier = reduced_run(tmp_path, state="low")
    frequency = np.array([3.1e9, 6e9, 10.6e9])
    te = 1 / (1 / R_T + 2j * np.pi * frequency * OFF_JUNCTION)
    expected = -2 * GM1 * GM2A / (GM2A + GM2D) * te * GM3 / (GM3 + 1 / 50)
    assert amplifier.s_parameters(frequency).s[:, 1, 0] == pytest.approx(expected, rel=1e-4)
    assert amplifier.devices["m2d"].gm == pytest.approx(GM2D)
    assert amplifier.devices["m2c"].gm == 0


def test_off_device_loads_te_in_low_gain(tmp_path):
    # From TE, R_T, the coil and the drain junction of the M2c that GAIN turns off
    la, lb, mutual = 2e-9, 1e-9, -0.5e-9
    coil = {"xoutside.xtcoil.la": la, "xoutside.xtcoil.lb": lb, "mutual": mutual}
    frequency = np.array([2e9, 8e9])
    omega = 2 * np.pi * frequency
    admittance = 1 / R_T + 1 / (1j * omega * (la + lb + 2 * mutual))
    low = reduced_run(tmp_path / "low", coil=coil, state="low")
    expected = 1 / (admittance + 1j * omega * OFF_JUNCTION)
    assert low.load_impedance(frequency) == pytest.approx(expected, rel=1e-4)

    # M2d's junction sits on VDD in high gain and leaves TE alone
    high = reduced_run(tmp_path / "high", coil=coil)
    assert high.load_impedance(frequency) == pytest.approx(1 / admittance, rel=1e-4)


def test_reduced_amplifier_solve(tmp_path):
    amplifier = reduced_run(tmp_path)
    voltages = amplifier.solve(6e9)
    assert voltages["g1"] == pytest.approx(1.0, abs=1e-6)
    assert voltages["te"] == pytest.approx(-GM1 * R_T, rel=1e-4)
    assert voltages["rfout"] == pytest.approx(-GM1 * R_T * GM3 / (GM3 + 1 / 50), rel=1e-4)

    # A current into TE with no drive
    voltages = amplifier.solve(np.array([6e9]), emf=0.0, currents={"te": 1e-3})
    assert voltages["te"][0] == pytest.approx(1e-3 * R_T, rel=1e-4)
    assert voltages["buf"][0] == pytest.approx(1e-3 * R_T * GM3 / (GM3 + 1 / 50), rel=1e-4)
    with pytest.raises(MeasureError, match="no net nowhere"):
        amplifier.solve(6e9, currents={"nowhere": 1.0})


def test_reduced_amplifier_tcoil(tmp_path):
    # From TE, R_T in parallel with La and Lb in series, the halves wound against each other
    la, lb, mutual = 2e-9, 1e-9, -0.5e-9
    amplifier = reduced_run(tmp_path, coil={"xoutside.xtcoil.la": la, "xoutside.xtcoil.lb": lb,
                                            "mutual": mutual})
    assert amplifier.quantities["k"] == pytest.approx(mutual / math.sqrt(la * lb))
    frequency = np.array([2e9, 8e9])
    coil = 2j * np.pi * frequency * (la + lb + 2 * mutual)
    expected = 1 / (1 / R_T + 1 / coil)
    assert amplifier.load_impedance(frequency) == pytest.approx(expected, rel=1e-4)


def test_reduced_amplifier_noise_figure(tmp_path):
    # Output densities in units of 4kT0, with the follower's gain of 0.6: M1 (R_T 0.6)^2 gm1, R_T
    # 0.36 R_T, M3 gm3 / 0.05^2 and the source (gm1 R_T 0.6)^2 50. M2's own noise circulates in the
    # cascode and never reaches TE
    amplifier = reduced_run(tmp_path)
    gain = GM3 / (GM3 + 1 / 50)
    m1 = (R_T * gain) ** 2 * GM1
    termination = gain ** 2 * R_T
    m3 = GM3 / (GM3 + 1 / 50) ** 2
    source = (GM1 * R_T * gain) ** 2 * 50
    expected = 10 * math.log10(1 + (m1 + termination + m3) / source)
    assert amplifier.noise_figure_db(np.array([3.1e9, 10.6e9])) == pytest.approx([expected] * 2, abs=0.01)


# BENCH COMMAND

def test_ngspice_failure_is_caught(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("broken deck\nR1 a 0 1k\nXnone a b no_such_subcircuit\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="broken"):
        run_model.run_ngspice(deck, [])


def test_ngspice_output_missing(tmp_path):
    deck = tmp_path / "quiet.sp"
    deck.write_text("quiet deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(MeasureError, match="wrote no cutlna.s2p"):
        run_model.run_ngspice(deck, ["cutlna.s2p"])


def test_bench_command_needs_signoff():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "run_model.py")], capture_output=True,
                            text=True, env=environment, cwd=ROOT)
    assert result.returncode != 0
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


# GAIN STATE

def set_gain(monkeypatch, value):
    """SIGNOFF_GAIN as signoff sets it, or unset for None."""
    if value is None:
        monkeypatch.delenv("SIGNOFF_GAIN", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_GAIN", value)


def write_header(path, *parameters):
    path.write_text("* tt\n.temp 27\n.param vdd=1.2\n" + "".join(f"{line}\n" for line in parameters))
    return path


@pytest.mark.parametrize("value, header, expected", [
    (None, (), (1, [".param gain=1"])),
    ("0", (), (0, [".param gain=0"])),
    ("0.0", (".param gain=0.0",), (0, [])),
    ("1.0", (".param gain=1.0",), (1, [])),
    ("0", (".param far_added=0 gain=0",), (0, [])),
], ids=["unset", "low, header without it", "low", "high", "shared line"])
def test_gain_state(tmp_path, monkeypatch, value, header, expected):
    set_gain(monkeypatch, value)
    assert run_model.gain_state(write_header(tmp_path / "header.spice", *header)) == expected


@pytest.mark.parametrize("value, header, message", [
    ("0.5", (), "SIGNOFF_GAIN is '0.5'"),
    ("high", (), "SIGNOFF_GAIN is 'high'"),
    ("", (), "SIGNOFF_GAIN is ''"),
    (None, (".param gain=0.0",), "sets gain=0.0"),
    ("1", (".param gain=0",), "sets gain=0"),
], ids=["between", "a word", "empty", "header alone", "disagreeing"])
def test_bad_gain_state_fails(tmp_path, monkeypatch, value, header, message):
    set_gain(monkeypatch, value)
    with pytest.raises(MeasureError, match=message):
        run_model.gain_state(write_header(tmp_path / "header.spice", *header))


def test_gain_state_needs_the_header(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_GAIN", raising=False)
    with pytest.raises(MeasureError, match="no such header"):
        run_model.gain_state(tmp_path / "header.spice")


def test_deck_sets_gain_after_the_header():
    text = run_model.deck_text("title", "header.spice", "cells.spice", "", [".param gain=0"])
    lines = text.splitlines()
    assert lines[1:4] == [".include header.spice", ".param gain=0", ".include cells.spice"]
    assert "Vgain gain_drive 0 {gain*vdd}" in lines


@pytest.mark.parametrize("gain, pin", [(1, 1.19), (0, 0.002)])
def test_gain_pin_matches_the_state(gain, pin):
    run_model.check_gain_pin({"vdd": 1.193, "gain": pin}, gain)


@pytest.mark.parametrize("gain, pin, message", [
    (1, 0.002, "GAIN is high, but the pin sits at 0.002 V"),
    (0, 1.19, "GAIN is low, but the pin sits at 1.19 V"),
    (1, 0.6, "GAIN is high, but the pin sits at 0.6 V"),
], ids=["low in high", "high in low", "half way"])
def test_gain_pin_against_the_state_fails(gain, pin, message):
    with pytest.raises(MeasureError, match=message):
        run_model.check_gain_pin({"vdd": 1.193, "gain": pin}, gain)
