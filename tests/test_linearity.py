import math
import shutil
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest
from numpy.polynomial import Polynomial
from scipy.integrate import solve_ivp

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import linearity
from postrun import edit_line
from rfmeasure import MeasureError

CASES = ROOT / "tests" / "cases"


class StandIn:
    """Nodal network with the EMF's 50 Ohm into rfin and 50 Ohm on rfout."""

    def __init__(self, devices, resistors=(), capacitors=(), transconductors=()):
        self.devices = devices
        self.resistors = resistors              # (net, net, ohm)
        self.capacitors = capacitors            # (net, net, farad)
        self.transconductors = transconductors  # (siemens, control +, control -, from, to)
        self.solves = []

    def solve(self, frequency_hz, emf=1.0, currents=None):
        self.solves.append(frequency_hz)
        nets = {"rfin", "rfout"}
        for a, b, _ in list(self.resistors) + list(self.capacitors):
            nets |= {a, b}
        for _, plus, minus, start, end in self.transconductors:
            nets |= {plus, minus, start, end}
        nets = sorted(nets - {"0"})
        index = {net: number for number, net in enumerate(nets)}
        matrix = np.zeros((len(nets), len(nets)), dtype=complex)
        vector = np.zeros(len(nets), dtype=complex)

        # A current from start to end set by the voltage from plus to minus; a two-terminal
        # admittance is the same with its own terminals as the control
        def transconductance(value, plus, minus, start, end):
            for net, sign in ((start, 1), (end, -1)):
                for control, control_sign in ((plus, 1), (minus, -1)):
                    if "0" not in (net, control):
                        matrix[index[net], index[control]] += sign * control_sign * value

        transconductance(1 / 50, "rfin", "0", "rfin", "0")
        transconductance(1 / 50, "rfout", "0", "rfout", "0")
        vector[index["rfin"]] += emf / 50
        for a, b, ohm in self.resistors:
            transconductance(1 / ohm, a, b, a, b)
        for a, b, farad in self.capacitors:
            transconductance(2j * np.pi * frequency_hz * farad, a, b, a, b)
        for siemens, plus, minus, start, end in self.transconductors:
            transconductance(siemens, plus, minus, start, end)
        for net, amps in (currents or {}).items():
            vector[index[net]] += amps
        return dict(zip(nets, np.linalg.solve(matrix, vector)))


def device(drain, gate, source):
    return SimpleNamespace(drain=drain, gate=gate, source=source, bulk="0")


def stage_fit(name, device_name, coefficients):
    """A transistor's drain current as a polynomial in its vgs alone."""
    return linearity.Fit(name, device_name, ("drain", "source"), (("gate", "source"), ("drain", "source")),
                         {(i, 0): value for i, value in coefficients.items()}, (0.0, 0.0), 0.0, 0.0)


def available_dbm(emf):
    return 10 * math.log10(emf ** 2 / 400 / 1e-3)


# MEMORYLESS STAGES

def single_stage(a1):
    # rfin sits at half the EMF, and M1 drives the 50 Ohm load
    devices = {"m1": device("rfout", "rfin", "0")}
    return StandIn(devices, resistors=[("rfin", "0", 50.0)],
                   transconductors=[(a1, "rfin", "0", "rfout", "0")])


def cascade(a1, b1, load_ohm):
    devices = {"m1": device("x", "rfin", "0"), "m2": device("rfout", "x", "0")}
    return StandIn(devices, resistors=[("rfin", "0", 50.0), ("x", "0", load_ohm)],
                   transconductors=[(a1, "rfin", "0", "x", "0"), (b1, "x", "0", "rfout", "0")])


def composed_iip3_dbm(first, second, load_ohm):
    """IIP3 of two memoryless stages from the Taylor terms of their composition."""
    gate = Polynomial([0, 0.5])
    drain = -load_ohm * Polynomial([0] + [first.get(i, 0) for i in range(1, 4)])(gate)
    output = -50 * Polynomial([0] + [second.get(i, 0) for i in range(1, 4)])(drain)
    c1, c3 = output.coef[1], output.coef[3]
    return available_dbm(math.sqrt(4 / 3 * abs(c1 / c3)))


@pytest.mark.parametrize("a3", [0.2, -0.2])
def test_single_cubic_reads_analytic_iip3(a3):
    a1 = 0.1
    fits = {"m1": stage_fit("m1", "m1", {1: a1, 3: a3})}
    expected = available_dbm(2 * math.sqrt(4 / 3 * a1 / abs(a3)))
    assert linearity.iip3_dbm(single_stage(a1), fits) == pytest.approx(expected, abs=0.01)


def test_doubled_cubic_costs_3_db():
    a1 = 0.1
    single = linearity.iip3_dbm(single_stage(a1), {"m1": stage_fit("m1", "m1", {1: a1, 3: 0.2})})
    double = linearity.iip3_dbm(single_stage(a1), {"m1": stage_fit("m1", "m1", {1: a1, 3: 0.4})})
    assert single - double == pytest.approx(10 * math.log10(2), abs=0.01)


def test_cascade_adds_signed_cubic_terms():
    # The second stage's third-order term cancels half of the first's, so the signed sum is
    # 3 dB above the first stage alone and 4.8 dB above a sum of magnitudes
    a1, a3, b1, load_ohm = 0.1, 0.2, 0.05, 100.0
    b3 = -0.5 * (a3 / a1) * b1 / (load_ohm ** 2 * a1 ** 2)
    first, second = {1: a1, 3: a3}, {1: b1, 3: b3}
    fits = {"m1": stage_fit("m1", "m1", first), "m2": stage_fit("m2", "m2", second)}
    measured = linearity.iip3_dbm(cascade(a1, b1, load_ohm), fits)
    assert measured == pytest.approx(composed_iip3_dbm(first, second, load_ohm), abs=0.01)

    first_alone = available_dbm(2 * math.sqrt(4 / 3 * a1 / a3))
    assert measured - first_alone == pytest.approx(10 * math.log10(2), abs=0.01)


def test_cascade_mixes_second_order_terms_again():
    # Half of the output IM3 comes from M1's second-order current mixed again by M2
    a1, a2, a3, b1, load_ohm = 0.1, 0.3, 0.2, 0.05, 100.0
    b2 = 0.5 * (a3 / a1) * b1 / (2 * load_ohm * a2)
    first, second = {1: a1, 2: a2, 3: a3}, {1: b1, 2: b2}
    fits = {"m1": stage_fit("m1", "m1", first), "m2": stage_fit("m2", "m2", second)}
    network = cascade(a1, b1, load_ohm)
    measured = linearity.iip3_dbm(network, fits)
    assert measured == pytest.approx(composed_iip3_dbm(first, second, load_ohm), abs=0.01)

    cubic_only = linearity.iip3_dbm(network, fits, second_order=False)
    assert abs(measured - cubic_only) > 1


# SPLIT COMMON-GATE DEVICE
# M1 drives S2 from rfin. M2a and M2c run from TE, here rfout, to S2 and M2d from VDD, an AC
# ground, with every gate grounded. In high gain TE takes all of M1's current whatever M2's curve,
# and in low gain the two curves split it

GM1_CURVE = {1: 0.1, 2: 0.3, 3: 0.2}
M2A_CURVE = {1: 0.03, 2: 0.09, 3: -0.05}
M2D_CURVE = {1: 0.06, 2: 0.04, 3: 0.12}
M2A_AMPS, M2C_AMPS = 3.6e-3, 7.5e-3


def split_cascode(m2a, m2c, m2d, currents):
    devices = {"m1": device("s2", "rfin", "0"), "m2a": device("rfout", "0", "s2"),
               "m2c": device("rfout", "0", "s2"), "m2d": device("0", "0", "s2")}
    for name, amps in currents.items():
        devices[name].ids = amps
    return StandIn(devices, resistors=[("rfin", "0", 50.0)],
                   transconductors=[(GM1_CURVE[1], "rfin", "0", "s2", "0"), (m2a, "0", "s2", "rfout", "s2"),
                                    (m2c, "0", "s2", "rfout", "s2"), (m2d, "0", "s2", "0", "s2")])


def output_iip3_dbm(output):
    """IIP3 of a memoryless output voltage given as a polynomial in the EMF."""
    return available_dbm(math.sqrt(4 / 3 * abs(output.coef[1] / output.coef[3])))


def curve(coefficients):
    return Polynomial([0] + [coefficients.get(power, 0) for power in (1, 2, 3)])


def inverse_series(series, target):
    """u as a cubic in x such that series(u) = target(x), both without constant terms."""
    u = Polynomial([0.0])
    for _ in range(4):
        u = (u + (target - series(u)) / series.coef[1]).cutdeg(3)
    return u


def test_high_gain_passes_m1_current_whatever_m2():
    # M2a and M2c share one fit by their currents, so M2's own curve leaves no product
    total = M2A_AMPS + M2C_AMPS
    network = split_cascode(M2A_CURVE[1] * M2A_AMPS / total, M2A_CURVE[1] * M2C_AMPS / total, 0.0,
                            {"m2a": M2A_AMPS, "m2c": M2C_AMPS})
    fits = linearity.device_fits(network, {"m1": stage_fit("m1", "m1", GM1_CURVE),
                                           "tcoil": stage_fit("tcoil", "m2a", M2A_CURVE)})
    assert set(fits) == {"m1", "m2a", "m2c"}
    expected = output_iip3_dbm(-50 * curve(GM1_CURVE)(Polynomial([0, 0.5])))
    assert linearity.iip3_dbm(network, fits) == pytest.approx(expected, abs=0.01)


def test_low_gain_splits_m1_current_by_the_curves():
    # M2c is off, and M2d's current leaves through VDD, never TE
    network = split_cascode(M2A_CURVE[1], 0.0, M2D_CURVE[1], {"m2a": M2A_AMPS, "m2c": 1e-15})
    fits = linearity.device_fits(network, {"m1": stage_fit("m1", "m1", GM1_CURVE),
                                           "tcoil": stage_fit("tcoil", "m2a", M2A_CURVE),
                                           "m2d": stage_fit("m2d", "m2d", M2D_CURVE)})
    assert fits["m2c"].coefficient(3, 0) == pytest.approx(0.0, abs=1e-12)
    drive = curve(GM1_CURVE)(Polynomial([0, 0.5]))
    gate = inverse_series(curve(M2A_CURVE) + curve(M2D_CURVE), drive)
    expected = output_iip3_dbm((-50 * curve(M2A_CURVE)(gate)).cutdeg(3))
    measured = linearity.iip3_dbm(network, fits)
    assert measured == pytest.approx(expected, abs=0.01)

    # Counted into TE, M2d would leave M1's product alone, 2.8 dB away
    m1_alone = output_iip3_dbm(-50 * drive)
    assert abs(measured - m1_alone) > 2


def test_shared_fit_by_listed_currents():
    network = SimpleNamespace(devices={"m2a": SimpleNamespace(ids=M2A_AMPS),
                                       "m2c": SimpleNamespace(ids=M2C_AMPS)})
    fit = stage_fit("tcoil", "m2a", {1: 0.08, 3: -0.06})
    shared = linearity.device_fits(network, {"tcoil": fit})
    assert shared["m2a"].coefficient(3, 0) == pytest.approx(-0.06 * 3.6 / 11.1)
    assert shared["m2c"].coefficient(3, 0) == pytest.approx(-0.06 * 7.5 / 11.1)
    assert (shared["m2a"].device, shared["m2c"].device) == ("m2a", "m2c")
    assert shared["m2c"].centre == fit.centre


@pytest.mark.parametrize("devices, message", [
    ({"m2a": SimpleNamespace(ids=M2A_AMPS)}, "no device m2c"),
    ({"m2a": SimpleNamespace(ids=M2A_AMPS), "m2c": SimpleNamespace(ids=-1e-3)}, "list drain currents"),
    ({"m2a": SimpleNamespace(ids=0.0), "m2c": SimpleNamespace(ids=0.0)}, "list drain currents"),
], ids=["missing device", "negative current", "no current"])
def test_shared_fit_needs_listed_currents(devices, message):
    with pytest.raises(MeasureError, match=message):
        linearity.device_fits(SimpleNamespace(devices=devices),
                              {"tcoil": stage_fit("tcoil", "m2a", {1: 0.08, 3: -0.06})})


def test_fit_of_no_sweep_fails():
    with pytest.raises(MeasureError, match="no sweep m2"):
        linearity.device_fits(SimpleNamespace(devices={}), {"m2": stage_fit("m2", "m2", {1: 0.08})})


# A STAGE WITH MEMORY

TONES_HZ = (0.9, 1.1)
SOURCE_FARAD = 2e-3
NODE_OHM, NODE_FARAD = 100.0, 3e-3
FIRST = {1: 0.1, 2: 0.4, 3: 0.3}
SECOND = {1: 0.05, 2: 0.6}


def memory_network():
    devices = {"m1": device("x", "rfin", "0"), "m2": device("rfout", "x", "0")}
    return StandIn(devices, resistors=[("x", "0", NODE_OHM)],
                   capacitors=[("rfin", "0", SOURCE_FARAD), ("x", "0", NODE_FARAD)],
                   transconductors=[(FIRST[1], "rfin", "0", "x", "0"),
                                    (SECOND[1], "x", "0", "rfout", "0")])


def simulated_products(emf):
    """Output phasors at 2 f1 - f2 and 2 f2 - f1 from a time-domain run of the same circuit."""
    low, high = TONES_HZ
    period = 10.0                # whole periods of both tones and of both products

    def first(v):
        return sum(value * v ** power for power, value in FIRST.items())

    def slope(time, state):
        gate, node = state
        source = emf * (np.cos(2 * np.pi * low * time) + np.cos(2 * np.pi * high * time))
        return [(source - gate) / 50 / SOURCE_FARAD, (-first(gate) - node / NODE_OHM) / NODE_FARAD]

    settle = 30 * max(50 * SOURCE_FARAD, NODE_OHM * NODE_FARAD)
    count = 2000
    time = settle + np.arange(count) * period / count
    run = solve_ivp(slope, (0, time[-1]), [0.0, 0.0], t_eval=time, method="DOP853",
                    rtol=1e-12, atol=1e-15, max_step=0.02)
    assert run.success, run.message
    node = run.y[1]
    output = -50 * (SECOND[1] * node + SECOND[2] * node ** 2)
    # Phasors referred to time zero, as the network's are
    bins = np.arange(count // 2 + 1)
    spectrum = 2 * np.fft.rfft(output) / count * np.exp(-2j * np.pi * bins / period * settle)
    bin_of = {hz: int(round(hz * period)) for hz in (2 * low - high, 2 * high - low)}
    return [spectrum[bin_of[2 * low - high]], spectrum[bin_of[2 * high - low]]]


def test_memory_matches_time_domain():
    fits = {"m1": stage_fit("m1", "m1", FIRST), "m2": stage_fit("m2", "m2", SECOND)}
    result = linearity.intermodulation(memory_network(), fits, tone_hz=1.0, spacing_hz=0.2)
    emf = 1e-3
    simulated = simulated_products(emf)
    for key, phasor in zip(((2, -1), (-1, 2)), simulated):
        modelled = result["products"][key] * emf ** 3
        assert abs(modelled - phasor) < 0.01 * abs(phasor), (key, modelled, phasor)


# SWEEP FILES

OP = {"v(g1)": 0.587, "v(s1)": 0.021, "v(d1)": 0.434, "v(s2)": 0.455, "v(te)": 0.819,
      "v(xcore.g2)": 1.193, "v(xcore.g3s)": 1.193, "v(xcore.buf)": 0.494, "v(xcore.g2d)": 1.192,
      "v(vdd)": 1.191}
KNOWN = {
    "m1": {(1, 0): 0.124, (0, 1): 0.0082, (2, 0): 0.447, (1, 1): 0.055, (0, 2): -0.0032,
           (3, 0): 0.319, (2, 1): 0.102, (1, 2): -0.045, (0, 3): 0.004, (5, 0): -15.0},
    "tcoil": {(1, 0): 0.090, (0, 1): 0.0071, (2, 0): 0.205, (3, 0): -0.061, (2, 1): 0.176,
              (1, 2): -0.123, (0, 3): 0.027, (0, 5): 0.3},
    "m2d": {(1, 0): 0.057, (0, 1): 0.0084, (2, 0): 0.151, (1, 1): 0.032, (3, 0): -0.021,
            (2, 1): 0.047, (0, 3): 0.011},
    "follower": {(1, 0): 0.0243, (0, 1): -0.0051, (2, 0): 0.060, (1, 1): -0.018,
                 (3, 0): 0.009, (2, 1): -0.015, (0, 3): -0.001},
}
CURRENT_AT_OP = {"m1": 0.0113, "tcoil": 0.0036, "m2d": 0.0078, "follower": 0.0}

# Lb carries what the coil's resistance lets through from VDD, and TE's source the rest
COIL_OHM = 33.0


def evaluate(coefficients, first, second):
    return sum(value * first ** i * second ** j for (i, j), value in coefficients.items())


def write_sweeps(folder, gain=linearity.HIGH, known=KNOWN, noise=0.0, span=1.0):
    """Sweep files as the deck writes them in one GAIN state, from known polynomials about the op point."""
    random = np.random.default_rng(7)
    lines = " ".join(f"{OP[name]:.10e}" for name in linearity.OP_VECTORS)
    (folder / linearity.OP_FILE).write_text(f" 0.0000000000e+00 {lines}\n")

    def grid(inner_span):
        outer, inner = np.meshgrid(np.linspace(-0.1, 0.1, 21) * span,
                                   np.linspace(-inner_span, inner_span, 25) * span)
        return outer.ravel(), inner.ravel()

    def table(name, columns):
        rows = np.column_stack([inner] + columns)
        text = "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows)
        (folder / f"linearity_{name}.dat").write_text(text + "\n")

    def current(name, first, second):
        values = CURRENT_AT_OP[name] + evaluate(known[name], first, second)
        return values + noise * random.standard_normal(len(values))

    def coil_and_source(drain, into_te):
        coil = (OP["v(vdd)"] - drain) / COIL_OHM
        return coil, coil - into_te

    # M1: gate, source, drain and the Ls current
    outer, inner = grid(0.06)
    source = np.full_like(inner, OP["v(s1)"])
    gate, drain = OP["v(g1)"] + inner, OP["v(d1)"] + outer
    table("m1", [gate, source, drain,
                 current("m1", inner, outer)])

    # M2a with M2c in high gain: Lb's current and the forcing source's into TE
    gate = np.full_like(inner, OP["v(xcore.g2)"])
    source, drain = OP["v(s2)"] - inner, OP["v(te)"] + outer
    tcoil = current("tcoil", inner, outer + inner)
    table("tcoil", [gate, source, drain, *coil_and_source(drain, tcoil)])

    # M2d in low gain: g2d outer, D1 inner with TE following it, and Lm against all of M2
    if gain == linearity.LOW:
        gate, vdd = OP["v(xcore.g2d)"] + outer, OP["v(vdd)"] - 0.002 * inner
        drain = OP["v(te)"] - inner
        tcoil = current("tcoil", inner, np.zeros_like(inner))
        m2d = current("m2d", outer + inner, 0.998 * inner)
        table("m2d", [gate, source, vdd, -(tcoil + m2d), *coil_and_source(drain, tcoil)])

    # Follower: gate, buf and the load current
    outer, inner = grid(0.1)
    buf = OP["v(xcore.buf)"] + 0.9 * outer
    gate = OP["v(xcore.g3s)"] + inner + buf - OP["v(xcore.buf)"]
    table("follower", [gate, buf, current("follower", inner, 0.9 * outer)])


@pytest.mark.parametrize("gain", [linearity.HIGH, linearity.LOW])
def test_fit_recovers_known_coefficients(tmp_path, gain):
    write_sweeps(tmp_path, gain)
    fits = linearity.read_sweeps(tmp_path, gain)
    assert set(fits) == {"m1", "tcoil", "follower"} | ({"m2d"} if gain == linearity.LOW else set())
    for name, fit in fits.items():
        known = KNOWN[name]
        for exponents in [(i, j) for i in range(4) for j in range(4) if 1 <= i + j <= 3]:
            expected = known.get(exponents, 0.0)
            assert fit.coefficient(*exponents) == pytest.approx(expected, rel=1e-6, abs=1e-8), \
                (name, exponents)
    assert fits["m1"].centre == pytest.approx((OP["v(g1)"] - OP["v(s1)"], OP["v(d1)"] - OP["v(s1)"]))


def test_low_gain_m2d_current_is_not_m2a(tmp_path):
    # Lm carries 11.4 mA, of which M2a takes 3.6 mA and M2d 7.8 mA at the op point
    write_sweeps(tmp_path, linearity.LOW)
    fits = linearity.read_sweeps(tmp_path, linearity.LOW)
    assert fits["tcoil"].coefficient(1, 0) == pytest.approx(KNOWN["tcoil"][(1, 0)], rel=1e-6)
    assert fits["m2d"].coefficient(1, 0) == pytest.approx(KNOWN["m2d"][(1, 0)], rel=1e-6)
    assert fits["m2d"].coefficient(3, 0) == pytest.approx(KNOWN["m2d"][(3, 0)], rel=1e-6)
    assert fits["m2d"].device == "m2d" and fits["tcoil"].device == "m2a"
    assert fits["m2d"].centre == pytest.approx((OP["v(xcore.g2d)"] - OP["v(s2)"], OP["v(vdd)"] - OP["v(s2)"]))


def test_high_gain_reads_no_m2d_sweep(tmp_path):
    write_sweeps(tmp_path, linearity.HIGH)
    assert not (tmp_path / "linearity_m2d.dat").exists()
    assert "m2d" not in linearity.read_sweeps(tmp_path, linearity.HIGH)
    with pytest.raises(MeasureError, match="linearity_m2d.dat: no such data file"):
        linearity.read_sweeps(tmp_path, linearity.LOW)


@pytest.mark.parametrize("gain", [0.5, 2, "1"])
def test_unknown_gain_state_fails(tmp_path, gain):
    write_sweeps(tmp_path, linearity.HIGH)
    with pytest.raises(MeasureError, match="GAIN state"):
        linearity.read_sweeps(tmp_path, gain)


def test_cubic_fit_would_miss_fifth_order(tmp_path):
    # The fifth-order term of the M1 case leaks into a3 if the degree stays at 3
    write_sweeps(tmp_path)
    table = np.loadtxt(tmp_path / "linearity_m1.dat")
    first = table[:, 1] - table[:, 2] - (OP["v(g1)"] - OP["v(s1)"])
    second = table[:, 3] - table[:, 2] - (OP["v(d1)"] - OP["v(s1)"])
    cubic, _ = linearity.fit_surface(first, second, table[:, 4], 3, (0.06, 0.1))
    assert abs(cubic[(3, 0)] - KNOWN["m1"][(3, 0)]) > 0.01 * KNOWN["m1"][(3, 0)]


def test_noisy_sweep_fails(tmp_path):
    write_sweeps(tmp_path, noise=2e-6)
    with pytest.raises(MeasureError, match="the fit leaves"):
        linearity.read_sweeps(tmp_path)


def test_narrow_sweep_fails(tmp_path):
    write_sweeps(tmp_path, span=0.3)
    with pytest.raises(MeasureError, match="mV needed"):
        linearity.read_sweeps(tmp_path)


@pytest.mark.parametrize("name", ["linearity_op.dat", "linearity_m1.dat", "linearity_tcoil.dat",
                                  "linearity_m2d.dat", "linearity_follower.dat"])
def test_missing_sweep_file_fails(tmp_path, name):
    write_sweeps(tmp_path, linearity.LOW)
    (tmp_path / name).unlink()
    with pytest.raises(MeasureError, match="no such data file"):
        linearity.read_sweeps(tmp_path, linearity.LOW)


def test_garbled_sweep_file_fails(tmp_path):
    # Five columns with a letter l for a 1 on line 4, the form of the M1 sweep
    write_sweeps(tmp_path, linearity.LOW)
    shutil.copy(CASES / "linearity_garbled.dat", tmp_path / "linearity_m1.dat")
    with pytest.raises(MeasureError, match="linearity_m1.dat:4: not a number"):
        linearity.read_sweeps(tmp_path, linearity.LOW)


@pytest.mark.parametrize("name", ["linearity_tcoil.dat", "linearity_m2d.dat"])
def test_garbled_m2_sweep_fails(tmp_path, name):
    write_sweeps(tmp_path, linearity.LOW)
    edit_line(tmp_path / name, 3, lambda line: line.replace("e-0", "e-O", 1))
    with pytest.raises(MeasureError, match=f"{name}:4: not a number"):
        linearity.read_sweeps(tmp_path, linearity.LOW)


def test_cut_sweep_file_fails(tmp_path):
    write_sweeps(tmp_path)
    edit_line(tmp_path / "linearity_follower.dat", 100, lambda line: line[:30])
    with pytest.raises(MeasureError, match="columns, 4 expected"):
        linearity.read_sweeps(tmp_path)


# DECK

VOLTAGES = {"vdd": 1.193, "g1": 0.587, "s1": 0.021, "d1": 0.434, "s2": 0.455, "te": 0.819,
            "tap": 0.955, "g3": 1.193, "g3s": 1.193, "buf": 0.494, "g2": 1.193, "g2c": 0.0,
            "g2d": 1.191, "nbias": 0.587, "nsink": 0.587, "m4a_source": 0.037, "m4b_source": 0.037}


def sources_of(body):
    return {line.split()[0]: line.split() for line in body if line.startswith("Vlin")}


def test_sweep_body_holds_the_op_point():
    body = linearity.sweep_body(VOLTAGES, linearity.HIGH)
    sources = sources_of(body)
    assert sources["Vlin_gl"][1:] == ["gl", "0", "dc", "0.587"]
    assert sources["Vlin_te"][1:3] == ["te", "d1"]
    assert float(sources["Vlin_te"][4]) == pytest.approx(0.819 - 0.434)
    assert sources["Vlin_g3"][1] == "xcore.g3"
    assert any(line.startswith("wrdata linearity_follower.dat") for line in body)
    assert any(line.startswith("wrdata linearity_tcoil.dat") for line in body)
    assert body.count(".control") == 1 and body.count(".endc") == 1

    # g2d is held only where M2d is swept
    assert "Vlin_g2d" not in sources
    assert not any("linearity_m2d.dat" in line for line in body)


def test_sweep_body_of_low_gain():
    body = linearity.sweep_body(VOLTAGES, linearity.LOW)
    sources = sources_of(body)
    assert sources["Vlin_g2d"][1:] == ["xcore.g2d", "0", "dc", "1.191"]
    sweep = [line for line in body if line.startswith("wrdata linearity_m2d.dat")]
    assert len(sweep) == 1
    assert sweep[0].split()[2:] == ["v(xcore.g2d)", "v(s2)", "v(vdd)", "l.xoutside.xlm.l1#branch",
                                    "l.xoutside.xtcoil.lb#branch", "vlin_te#branch"]
    dc = body[body.index(sweep[0]) - 1].split()
    assert dc[1] == "Vlin_d1" and dc[5] == "Vlin_g2d"


def test_sweep_body_needs_every_op_value():
    voltages = dict(VOLTAGES)
    del voltages["te"]
    with pytest.raises(MeasureError, match="no operating point for te"):
        linearity.sweep_body(voltages)
    del voltages["g2d"]
    linearity.sweep_body({**voltages, "te": 0.819}, linearity.HIGH)
    with pytest.raises(MeasureError, match="no operating point for g2d"):
        linearity.sweep_body({**voltages, "te": 0.819}, linearity.LOW)


def test_mixer_drive_widens_the_follower_alone():
    pad = sources_of(linearity.sweep_body(VOLTAGES, linearity.HIGH))
    body = linearity.sweep_body(VOLTAGES, linearity.HIGH, (1.5, 2.0))
    mixer = sources_of(body)
    assert mixer == pad
    sweeps = {sweep.name: sweep for sweep in linearity.sweeps_of(linearity.HIGH, (1.5, 2.0))}
    load, gate = sweeps["follower"].forced
    assert (load.span, load.step) == pytest.approx((0.15, 0.015))
    assert (gate.span, gate.step) == pytest.approx((0.2, 0.01))
    assert sweeps["follower"].control_spans == pytest.approx((0.09, 0.12))
    assert sweeps["m1"] == linearity.SWEEPS[0]
    dc = [line for line in body if line.startswith("dc ") and "Vlin_g3" in line]
    assert len(dc) == 1
    first = dc[0].split()
    assert float(first[3]) - float(first[2]) == pytest.approx(0.4 + 0.005)


@pytest.mark.parametrize("swing, expected", [
    ((0.03, 0.03), (1.0, 1.0)),
    ((0.066, 0.112), (1.1, 0.112 / 0.06)),
])
def test_follower_scale_reaches_the_swing(swing, expected):
    assert linearity.follower_scale(swing) == pytest.approx(expected)


def test_follower_scale_refuses_a_shrunk_sweep():
    with pytest.raises(MeasureError, match="two factors of at least 1"):
        linearity.sweeps_of(linearity.HIGH, (0.5, 1.0))


def test_follower_swing_of_a_unity_follower():
    # The source follows the gate exactly, so vgs does not move and buf swings twice the tone's EMF
    # times the gain to the gate
    amplifier = SimpleNamespace(
        devices={"m3": SimpleNamespace(gate="g3", gate_internal=None, source="buf")},
        solve=lambda frequency, emf: {"g3": 3 * emf, "buf": 3 * emf})
    emf = math.sqrt(8 * 50 * 1e-3 * 10 ** (-30 / 10))
    vgs, buf = linearity.follower_swing(amplifier)
    assert vgs == pytest.approx(0.0)
    assert buf == pytest.approx(6 * emf)


def test_sweep_body_refuses_an_unknown_state():
    with pytest.raises(MeasureError, match="GAIN state"):
        linearity.sweep_body(VOLTAGES, 0.5)


# RECORDED SWEEPS
# The sweep files of model bench runs at tt, kept unchanged. linearity_tt is from the extracted
# core before M2 was split (make model), the others from the schematic after it, in each state
# (signoff sim signoff/cutlna.toml model --corner tt --schematic --samples 0 --at gain=0 or 1)

def test_recorded_high_gain_sweeps_pass_their_checks():
    fits = linearity.read_sweeps(CASES / "linearity_high", linearity.HIGH)
    assert fits["m1"].coefficient(1, 0) == pytest.approx(0.1237, rel=0.01)
    assert fits["m1"].coefficient(3, 0) == pytest.approx(0.319, rel=0.02)
    assert fits["follower"].coefficient(2, 0) == pytest.approx(0.0595, rel=0.02)

    # M2a and M2c together take all of M1's 11.267 mA
    assert fits["tcoil"].coefficient(0, 0) == pytest.approx(fits["m1"].coefficient(0, 0), rel=1e-4)
    assert fits["tcoil"].coefficient(0, 0) == pytest.approx(11.267e-3, rel=1e-4)
    assert fits["tcoil"].coefficient(0, 3) == pytest.approx(0.0276, rel=0.05)


def test_recorded_low_gain_sweeps_pass_their_checks():
    # M2a takes 3.564 mA of M1's 11.381 mA and M2d the other 7.817 mA
    fits = linearity.read_sweeps(CASES / "linearity_low", linearity.LOW)
    assert fits["m1"].coefficient(0, 0) == pytest.approx(11.381e-3, rel=1e-4)
    assert fits["tcoil"].coefficient(0, 0) == pytest.approx(3.564e-3, rel=1e-4)
    assert fits["m2d"].coefficient(0, 0) == pytest.approx(7.817e-3, rel=1e-4)
    assert fits["tcoil"].coefficient(1, 0) == pytest.approx(0.0292, rel=0.01)
    assert fits["m2d"].coefficient(1, 0) == pytest.approx(0.0572, rel=0.01)


def test_record_from_before_the_split_is_refused():
    # Its op file lacks v(xcore.g2d) and v(vdd), and its M2 sweep read Lm alone
    with pytest.raises(MeasureError, match="linearity_op.dat:1: 9 columns, 11 expected"):
        linearity.read_sweeps(CASES / "linearity_tt", linearity.HIGH)


def test_off_device_gets_no_nonlinear_current(tmp_path):
    # M2d off in low gain, as a steering slip leaves it: a few pA of leakage moving with the sweep
    known = dict(KNOWN, m2d={(1, 0): 2e-9, (3, 0): 1e-8})
    write_sweeps(tmp_path, linearity.LOW, known=known)
    fits = linearity.read_sweeps(tmp_path, linearity.LOW)
    assert fits["m2d"].coefficients == {} and fits["m2d"].coefficient(3, 0) == 0.0
    assert fits["tcoil"].coefficient(3, 0) == pytest.approx(KNOWN["tcoil"][(3, 0)], rel=1e-6)


def test_device_just_above_the_off_swing_is_fitted(tmp_path):
    # 2 uA of swing over the span is taken as a conducting device and fitted in full
    known = dict(KNOWN, m2d={(1, 0): 2e-5, (3, 0): 1e-5})
    write_sweeps(tmp_path, linearity.LOW, known=known)
    fits = linearity.read_sweeps(tmp_path, linearity.LOW)
    assert fits["m2d"].coefficient(1, 0) == pytest.approx(2e-5, rel=1e-4)
