import math
import sys
from dataclasses import dataclass, replace
from itertools import product
from pathlib import Path

import numpy as np
from numpy.polynomial import polynomial

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rfmeasure
from rfmeasure import MeasureError

SOURCE_OHM = 50.0
OUTPUT_NET = "rfout"
GROUND_NETS = ("0", "gnd", "vss")

# FIT
# Degree 6 over the spans below holds the third-order part of every fit within 0.6% of degree 7
# at the five corners. A cubic over the same spans moves it by up to 21% (M1 at ss_cold) and 33%
# (the follower), because the higher orders leak into it.
DEGREE = 6
HALF_SPAN_DEGREE = 5
# The follower's sweep widened for mixer drive reaches further into its curvature. There degree 6
# moved the third-order part by 7.2% against the inner span at tt (schematic), and degree 8 by 3.0%
WIDE_DEGREE = 8
# A sweep whose current moves less than this over its whole span is of a device that is off (M2c in
# low gain under a steering fault, say). It is given no nonlinear current, because a fit of
# leakage fails the checks below on numbers that do not matter.
OFF_SWING_A = 1e-6
STABILITY_LIMIT = 0.05           # largest change of a second- or third-order part, of its size
RESIDUAL_SHARE = 0.01            # largest rms residual, of the third-order part
FLOOR_SHARE = 0.01               # of the first-order part, the least size a part is judged against

# The simulator's default tolerances leave about 30 nA of scatter on the follower's current, a
# few percent of its third-order part, so the sweeps run with tighter ones. An abstol below
# 1e-13 stalls the operating point on the leakage of the devices that are off.
SWEEP_OPTIONS = "option reltol=1e-7 vntol=1e-10 abstol=1e-13"

OP_FILE = "linearity_op.dat"
OP_VECTORS = ("v(g1)", "v(s1)", "v(d1)", "v(s2)", "v(te)", "v(xcore.g2)", "v(xcore.g3s)",
              "v(xcore.buf)", "v(xcore.g2d)", "v(vdd)")

# GAIN and PAD states
HIGH, LOW = 1, 0

# MIXER DRIVE
# The follower's sweep reaches the peak swing of two tones at this level each, the two-tone
# bench's upper level, at which IM3 still rises 3 dB per dB. Into the mixer's capacitance the
# follower swings several times further than into the pad, and a fit over the pad's span would
# read a cubic that the signal never sees.
SWING_TONE_DBM = -30.0
SWING_TONE_HZ = 6e9
FOLLOWER = "follower"


@dataclass(frozen=True)
class Forced:
    source: str
    net: str                     # as the deck names it
    op_key: str                  # the net's entry in the operating point
    span: float                  # V either side of the operating point
    step: float
    reference: str = "0"         # the source's negative node
    reference_key: str = None    # its entry in the operating point


@dataclass(frozen=True)
class Sweep:
    name: str
    forced: tuple                # outer, inner
    vectors: tuple               # written after the scale column
    devices: tuple               # that share the fitted current by their listed drain currents
    current: tuple               # terminals that the fitted current runs between, first to second
    controls: tuple              # two terminal pairs
    control_spans: tuple         # least reach of each control on both sides of its op value, V
    states: tuple = (HIGH, LOW)  # GAIN states that run the sweep


# The forced sources all sit in one deck, each at its op value while the others sweep.
# GL reaches G1 through Lg at DC, and buf is loaded by 50 Ohm to its own op value, as the port
# loads it through C_out at RF. TE is forced from D1, so M2's vds moves apart from its vgs.
# D1 moves only 50 mV for M1, because M1 sits 0.27 V above its source at ss_cold and a wider
# sweep reaches the triode edge, where degree 6 no longer holds.
# With TE forced, M2a and M2c draw Lb's current and the forcing source's together. M2d's drain
# sits on VDD, so its vds follows S2 alone and g2d is forced to move its vgs apart.
SWEEPS = (
    Sweep(name="m1",
          forced=(Forced("Vlin_d1", "d1", "d1", 0.05, 0.005),
                  Forced("Vlin_gl", "gl", "g1", 0.06, 0.005)),
          vectors=("v(g1)", "v(s1)", "v(d1)", "l.xoutside.xls.l1#branch"),
          devices=("m1",), current=("drain", "source"),
          controls=(("gate", "source"), ("drain", "source")),
          control_spans=(0.045, 0.045)),
    Sweep(name="tcoil",
          forced=(Forced("Vlin_te", "te", "te", 0.06, 0.005, "d1", "d1"),
                  Forced("Vlin_d1", "d1", "d1", 0.06, 0.005)),
          vectors=("v(xcore.g2)", "v(s2)", "v(te)", "l.xoutside.xtcoil.lb#branch", "vlin_te#branch"),
          devices=("m2a", "m2c"), current=("drain", "source"),
          controls=(("gate", "source"), ("drain", "source")),
          control_spans=(0.04, 0.05)),
    Sweep(name="m2d",
          forced=(Forced("Vlin_g2d", "xcore.g2d", "g2d", 0.03, 0.005),
                  Forced("Vlin_d1", "d1", "d1", 0.06, 0.005)),
          vectors=("v(xcore.g2d)", "v(s2)", "v(vdd)", "l.xoutside.xlm.l1#branch",
                   "l.xoutside.xtcoil.lb#branch", "vlin_te#branch"),
          devices=("m2d",), current=("drain", "source"),
          controls=(("gate", "source"), ("drain", "source")),
          control_spans=(0.06, 0.05), states=(LOW,)),
    Sweep(name="follower",
          forced=(Forced("Vlin_load", "lin_load", "buf", 0.1, 0.01),
                  Forced("Vlin_g3", "xcore.g3", "g3", 0.1, 0.005)),
          vectors=("v(xcore.g3s)", "v(xcore.buf)", "vlin_load#branch"),
          devices=("m3",), current=("drain", "source"),
          controls=(("gate", "source"), ("source", "bulk")),
          control_spans=(0.06, 0.06)),
)


def sweeps_of(gain, follower_scale=(1.0, 1.0)):
    """The sweeps that run in one GAIN state. The follower's two forced spans, its steps and the
    reach asked of its two controls are multiplied by follower_scale, one factor for each."""
    if gain not in (HIGH, LOW):
        raise MeasureError(f"GAIN state {gain!r}, {HIGH} (high) or {LOW} (low) expected")
    if len(follower_scale) != 2 or not all(math.isfinite(factor) and factor >= 1.0 for factor in follower_scale):
        raise MeasureError(f"the follower's sweep scale is {follower_scale!r}, two factors of at least 1 expected")
    chosen = []
    for sweep in SWEEPS:
        if gain not in sweep.states:
            continue
        if sweep.name == FOLLOWER:
            forced = tuple(replace(item, span=item.span * factor, step=item.step * factor)
                           for item, factor in zip(sweep.forced, follower_scale))
            spans = tuple(span * factor for span, factor in zip(sweep.control_spans, follower_scale))
            sweep = replace(sweep, forced=forced, control_spans=spans)
        chosen.append(sweep)
    return tuple(chosen)


def follower_swing(amplifier, tone_dbm=SWING_TONE_DBM, tone_hz=SWING_TONE_HZ):
    """The follower's peak swing for two tones at tone_dbm each: across M3's gate and source, and
    at its source (buf), in V."""
    emf = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (tone_dbm / 10))
    solution = amplifier.solve(tone_hz, emf=emf)
    gate, source = (_terminal_net(amplifier, "m3", terminal) for terminal in ("gate", "source"))
    return (2 * abs(_voltage(solution, gate) - _voltage(solution, source)),
            2 * abs(_voltage(solution, source)))


def follower_scale(swing):
    """Factors that widen the follower's sweep to its swing. The load's forcing source moves M3's
    current and so its vgs, and the gate's source moves buf, so each control is reached by
    widening one source, and neither factor falls below 1."""
    follower = next(sweep for sweep in SWEEPS if sweep.name == FOLLOWER)
    return tuple(max(1.0, reach / least) for reach, least in zip(swing, follower.control_spans))


def _controls_and_current(sweep, columns):
    """The two controls and the fitted current of one sweep, from its written vectors."""
    if sweep.name == "m1":
        gate, source, drain, current = columns
        return gate - source, drain - source, current
    if sweep.name == "tcoil":
        # The forcing source's branch current leaves TE
        gate, source, drain, coil, forcing = columns
        return gate - source, drain - source, coil - forcing
    if sweep.name == "m2d":
        # Lm runs from D1 to S2, so all of M2 flows against it, and M2d takes what TE does not
        gate, source, drain, middle, coil, forcing = columns
        return gate - source, drain - source, -middle - (coil - forcing)
    # The load current is what M3 gives and M4 does not take, both at buf
    gate, source, current = columns
    return gate - source, source, current


def _op_controls(sweep, op):
    """The controls at the operating point, from the op file's vectors."""
    if sweep.name == "m1":
        return op["v(g1)"] - op["v(s1)"], op["v(d1)"] - op["v(s1)"]
    if sweep.name == "tcoil":
        return op["v(xcore.g2)"] - op["v(s2)"], op["v(te)"] - op["v(s2)"]
    if sweep.name == "m2d":
        return op["v(xcore.g2d)"] - op["v(s2)"], op["v(vdd)"] - op["v(s2)"]
    return op["v(xcore.g3s)"] - op["v(xcore.buf)"], op["v(xcore.buf)"]


# DECK

def sweep_body(voltages, gain=HIGH, follower_scale=(1.0, 1.0)):
    """Lines for a deck of their own after the model bench's standard deck, for one GAIN state.

    The forcing sources hold GL, D1, TE and g3 (and g2d in low gain) at all times, so no other
    analysis can share the deck. The sweep files are written into ngspice's working folder.
    """
    sweeps = sweeps_of(gain, follower_scale)
    sources = {}
    for sweep in sweeps:
        for forced in sweep.forced:
            sources[forced.source] = forced
    needed = sorted({key for forced in sources.values()
                     for key in (forced.op_key, forced.reference_key) if key})
    missing = [key for key in needed if key not in voltages]
    if missing:
        raise MeasureError(f"no operating point for {', '.join(missing)}")
    op = {key: float(voltages[key]) for key in needed}
    for key, value in op.items():
        if not math.isfinite(value):
            raise MeasureError(f"the operating point of {key} is not a number")
    values = {source: op[forced.op_key] - (op[forced.reference_key] if forced.reference_key else 0.0)
              for source, forced in sources.items()}

    lines = ["", "* LINEARITY SWEEPS"]
    for source, forced in sources.items():
        lines.append(f"{source} {forced.net} {forced.reference} dc {values[source]:.10g}")
    lines.append("Rlin_load xcore.buf lin_load 50")

    lines += [".control", SWEEP_OPTIONS, "set wr_singlescale", "op",
              f"wrdata {OP_FILE} {' '.join(OP_VECTORS)}"]
    for sweep in sweeps:
        ranges = []
        for forced in reversed(sweep.forced):
            centre = values[forced.source]
            ranges.append(f"{forced.source} {centre - forced.span:.10g} "
                          f"{centre + forced.span + forced.step / 2:.10g} {forced.step:.10g}")
        lines.append(f"dc {' '.join(ranges)}")
        lines.append(f"wrdata linearity_{sweep.name}.dat {' '.join(sweep.vectors)}")
    lines += [".endc", ""]
    return lines


# FITS

@dataclass(frozen=True)
class Fit:
    name: str
    device: str
    current: tuple
    controls: tuple
    coefficients: dict           # (i, j) -> A / V^(i + j), about the operating point
    centre: tuple                # the two controls at the operating point, V
    residual: float              # rms, A
    stability: float             # largest relative change of the second- or third-order part

    def coefficient(self, i, j):
        return self.coefficients.get((i, j), 0.0)


def _exponents(degree):
    return [(i, order - i) for order in range(degree + 1) for i in range(order, -1, -1)]


def fit_surface(first, second, current, degree, spans=(1.0, 1.0)):
    """Least-squares polynomial of total degree in two centred controls: coefficients and rms."""
    exponents = _exponents(degree)
    if len(current) < 2 * len(exponents):
        raise MeasureError(f"{len(current)} points for {len(exponents)} coefficients")
    scaled = polynomial.polyvander2d(first / spans[0], second / spans[1], [degree, degree])
    columns = [i * (degree + 1) + j for i, j in exponents]
    solution, *_ = np.linalg.lstsq(scaled[:, columns], current, rcond=None)
    residual = current - scaled[:, columns] @ solution
    coefficients = {(i, j): value / spans[0] ** i / spans[1] ** j
                    for (i, j), value in zip(exponents, solution)}
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def part(coefficients, order, first, second):
    """The homogeneous part of one order, evaluated at each point."""
    return sum(value * first ** i * second ** j
               for (i, j), value in coefficients.items() if i + j == order)


def judge_fit(name, first, second, current, spans, degree=DEGREE):
    """Fit at degree and check it against a higher degree and a narrower span."""
    coefficients, residual = fit_surface(first, second, current, degree, spans)
    linear = np.abs(part(coefficients, 1, first, second)).max()
    scale = {order: max(np.abs(part(coefficients, order, first, second)).max(), FLOOR_SHARE * linear)
             for order in (2, 3)}
    if residual > RESIDUAL_SHARE * scale[3]:
        raise MeasureError(
            f"{name}: the fit leaves {residual * 1e6:.3g} uA rms, more than "
            f"{RESIDUAL_SHARE:.0%} of its third-order part ({scale[3] * 1e6:.3g} uA)")

    inner = (np.abs(first) <= 0.6 * spans[0]) & (np.abs(second) <= 0.6 * spans[1])
    checks = {
        f"degree {degree + 1}": fit_surface(first, second, current, degree + 1, spans)[0],
        "the inner 60% of the span": fit_surface(first[inner], second[inner], current[inner],
                                                 degree - (DEGREE - HALF_SPAN_DEGREE), spans)[0],
    }
    stability = 0.0
    for label, other in checks.items():
        for order in (2, 3):
            change = np.abs(part(other, order, first, second)
                            - part(coefficients, order, first, second)).max() / scale[order]
            if change > STABILITY_LIMIT:
                raise MeasureError(
                    f"{name}: the order-{order} part moves {change:.1%} against a fit at {label}")
            stability = max(stability, change)
    return coefficients, residual, stability


def _read_op(folder):
    table = rfmeasure.read_columns(folder / OP_FILE, len(OP_VECTORS) + 1)
    if len(table) != 1:
        raise MeasureError(f"{folder / OP_FILE}: {len(table)} rows, one expected")
    return dict(zip(OP_VECTORS, table[0, 1:]))


def read_sweeps(folder, gain=HIGH, follower_scale=(1.0, 1.0)):
    """The fitted nonlinearities of a run folder in one GAIN state, by sweep."""
    folder = Path(folder)
    op = _read_op(folder)
    fits = {}
    for sweep in sweeps_of(gain, follower_scale):
        path = folder / f"linearity_{sweep.name}.dat"
        table = rfmeasure.read_columns(path, len(sweep.vectors) + 1)
        first, second, current = _controls_and_current(sweep, table[:, 1:].T)
        centre = _op_controls(sweep, op)
        first, second = first - centre[0], second - centre[1]
        if np.ptp(current) < OFF_SWING_A:
            fits[sweep.name] = Fit(sweep.name, sweep.devices[0], sweep.current, sweep.controls,
                                   {}, centre, 0.0, 0.0)
            continue
        spans = []
        for label, values, least in zip(("first", "second"), (first, second), sweep.control_spans):
            reach = min(-values.min(), values.max())
            if reach < least:
                raise MeasureError(
                    f"{path}: the {label} control covers {values.min() * 1e3:.3g} to "
                    f"{values.max() * 1e3:.3g} mV about its op value, +-{least * 1e3:.3g} mV needed")
            spans.append(reach)
        degree = WIDE_DEGREE if sweep.name == FOLLOWER and max(follower_scale) > 1.0 else DEGREE
        coefficients, residual, stability = judge_fit(str(path), first, second, current, spans, degree)
        fits[sweep.name] = Fit(sweep.name, sweep.devices[0], sweep.current, sweep.controls,
                               coefficients, centre, residual, stability)
    return fits


def device_fits(amplifier, fits):
    """One fit for each device, a sweep's current shared among its devices by the drain currents
    that the operating point lists. M2a and M2c share drain, source, finger and gate level, so
    each carries its own part of the surface, driven by its own gate."""
    devices_of = {sweep.name: sweep.devices for sweep in SWEEPS}
    shared = {}
    for name, fit in fits.items():
        if name not in devices_of:
            raise MeasureError(f"no sweep {name}")
        devices = devices_of[name]
        if len(devices) == 1:
            shared[name] = fit
            continue
        currents = []
        for device in devices:
            if device not in amplifier.devices:
                raise MeasureError(f"the linear network has no device {device}")
            currents.append(float(amplifier.devices[device].ids))
        total = sum(currents)
        if not math.isfinite(total) or total <= 0 or min(currents) < -1e-6 * total:
            raise MeasureError(f"{' and '.join(devices)} list drain currents of {currents} A")
        for device, current in zip(devices, currents):
            share = max(current, 0.0) / total
            coefficients = {key: value * share for key, value in fit.coefficients.items()}
            shared[device] = replace(fit, name=device, device=device, coefficients=coefficients)
    return shared


# INTERMODULATION

def _terminal_net(amplifier, device, terminal):
    """A device's net in the linear network, None for ground. The gate is taken behind the gate
    resistance, where gm acts."""
    try:
        found = amplifier.devices[device]
    except KeyError:
        raise MeasureError(f"the linear network has no device {device}")
    net = getattr(found, terminal, None)
    if terminal == "gate":
        net = getattr(found, "gate_internal", None) or net
    if net is None:
        raise MeasureError(f"the linear network gives no {terminal} net for {device}")
    return None if str(net).lower() in GROUND_NETS else net


def _voltage(solution, net):
    if net is None:
        return 0.0
    try:
        return solution[net]
    except KeyError:
        raise MeasureError(f"the linear network gives no voltage at {net}")


class _Tones:
    """Two-sided spectra on the grid m f1 + n f2, keyed by (m, n)."""

    def __init__(self, low_hz, high_hz):
        self.hz = (low_hz, high_hz)

    def frequency(self, key):
        return key[0] * self.hz[0] + key[1] * self.hz[1]

    @staticmethod
    def multiply(first, second):
        result = {}
        for (key_a, value_a), (key_b, value_b) in product(first.items(), second.items()):
            key = (key_a[0] + key_b[0], key_a[1] + key_b[1])
            result[key] = result.get(key, 0) + value_a * value_b
        return result

    @staticmethod
    def add(total, term, weight=1.0):
        for key, value in term.items():
            total[key] = total.get(key, 0) + weight * value


def _order_part(factors, order):
    """Part of a product of signals, each given by order, that is of exactly this order."""
    total = {}
    for orders in product(*[sorted(factor) for factor in factors]):
        if sum(orders) != order:
            continue
        term = {(0, 0): 1.0}
        for factor, factor_order in zip(factors, orders):
            term = _Tones.multiply(term, factor[factor_order])
        _Tones.add(total, term)
    return total


def _nonlinear_current(fit, controls, order):
    """Current of one order from the polynomial's terms of degree two and more."""
    total = {}
    for (i, j), value in fit.coefficients.items():
        if i + j < 2 or i + j > order:
            continue
        term = _order_part([controls[0]] * i + [controls[1]] * j, order)
        _Tones.add(total, term, value)
    return total


def _injection(amplifier, fit, amplitude):
    """Phasor currents into the nets from ground, for a device current running first to second."""
    start, end = (_terminal_net(amplifier, fit.device, terminal) for terminal in fit.current)
    currents = {}
    if start is not None:
        currents[start] = currents.get(start, 0) - amplitude
    if end is not None:
        currents[end] = currents.get(end, 0) + amplitude
    return currents


def _control(amplifier, fit, index, solutions):
    """Two-sided spectrum of one control from network solutions {key: {net: phasor}}."""
    plus, minus = (_terminal_net(amplifier, fit.device, terminal) for terminal in fit.controls[index])
    signal = {}
    for key, solution in solutions.items():
        phasor = _voltage(solution, plus) - _voltage(solution, minus)
        signal[key] = phasor / 2
        signal[(-key[0], -key[1])] = np.conj(phasor) / 2
    return signal


def intermodulation(amplifier, fits, tone_hz=6e9, spacing_hz=50e6, second_order=True):
    """Output IM3 of two 1 V EMF tones by the method of nonlinear currents.

    Each fit's terms of degree two and three are driven by the network's own voltages. The
    second-order currents (at f2 - f1 and 2 f1, 2 f2) are solved through the network and mixed
    again by every fit's second-order terms, unless second_order is False. Returns the output
    phasors of the tones and of both products, and each fit's share of the products.
    """
    tones = _Tones(tone_hz - spacing_hz / 2, tone_hz + spacing_hz / 2)
    fits = list(fits.values()) if isinstance(fits, dict) else list(fits)
    targets = ((2, -1), (-1, 2))

    # FIRST ORDER
    first = {key: amplifier.solve(tones.frequency(key), emf=1.0, currents=None)
             for key in ((1, 0), (0, 1))}
    controls = [[{1: _control(amplifier, fit, index, first), 2: {}} for index in (0, 1)] for fit in fits]

    # SECOND ORDER
    # Only the keys that reach a product with one more tone are solved, which leaves out DC
    if second_order:
        currents = [_nonlinear_current(fit, pair, 2) for fit, pair in zip(fits, controls)]
        needed = {(target[0] - key[0], target[1] - key[1]) for target in targets
                  for key in ((1, 0), (0, 1), (-1, 0), (0, -1))}
        second = {}
        for key in sorted(needed):
            if tones.frequency(key) <= 0 or not any(key in current for current in currents):
                continue
            injected = {}
            for fit, current in zip(fits, currents):
                for net, amplitude in _injection(amplifier, fit, 2 * current.get(key, 0)).items():
                    injected[net] = injected.get(net, 0) + amplitude
            second[key] = amplifier.solve(tones.frequency(key), emf=0.0, currents=injected)
        for fit, pair in zip(fits, controls):
            for index in (0, 1):
                pair[index][2] = _control(amplifier, fit, index, second)

    # THIRD ORDER
    # Each fit's products are solved apart, and the network is linear, so they add at the output
    output = getattr(amplifier, "output", OUTPUT_NET)
    result = {"tone_hz": tones.hz, "products": {}, "shares": {},
              "fundamental": {key: _voltage(solution, output) for key, solution in first.items()}}
    for target in targets:
        shares = {}
        for fit, pair in zip(fits, controls):
            current = _nonlinear_current(fit, pair, 3).get(target, 0)
            solution = amplifier.solve(tones.frequency(target), emf=0.0,
                                       currents=_injection(amplifier, fit, 2 * current))
            shares[fit.name] = _voltage(solution, output)
        result["products"][target] = sum(shares.values())
        result["shares"][target] = shares
    return result


def intercept_dbm(fundamental, product):
    """Available power per tone, in dBm, at which a product from 1 V EMF tones meets its tone."""
    if product == 0:
        raise MeasureError("no third-order product at the output")
    emf_squared = abs(fundamental) / abs(product)
    return 10 * math.log10(emf_squared / (8 * SOURCE_OHM) / 1e-3)


def iip3_dbm(amplifier, fits, tone_hz=6e9, spacing_hz=50e6, second_order=True):
    """Input IP3 in dBm of available power per tone, the lower of the two products."""
    result = intermodulation(amplifier, fits, tone_hz, spacing_hz, second_order)
    lower = intercept_dbm(result["fundamental"][(1, 0)], result["products"][(2, -1)])
    upper = intercept_dbm(result["fundamental"][(0, 1)], result["products"][(-1, 2)])
    return min(lower, upper)
