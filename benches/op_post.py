import math
import os
import re
import sys
from pathlib import Path

import rfmeasure

# The op deck instantiates the amplifier as Xdut, so every core device sits under this path
CORE_PATH = "n.xdut.xcore."
LISTED = ("vds", "vdss", "vsat", "ids")
MOS_MODELS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")
SUPPLIES = {"vdd", "vss"}
CONTROL_PINS = {"en", "gain", "pad"}
BRANCH_CURRENTS = ("m1_a", "tcoil_a", "supply_a", "reference_a")


def read_listing(path):
    """The PSP devices of ngspice's 'show' listing: name -> {vds, vdss, vsat, ids}."""
    devices = {name: values for name, values in rfmeasure.read_show_listing(path).items()
               if values["kind"] == "mos"}
    if not devices:
        raise rfmeasure.MeasureError(f"{path}: no PSP device listed")
    listed = {}
    for name, values in devices.items():
        if values.get("ambiguous"):
            raise rfmeasure.MeasureError(f"{path}: two devices are cut to the name {name}")
        unexpected = sorted(set(values) - set(LISTED) - {"kind", "model"})
        if unexpected:
            raise rfmeasure.MeasureError(f"{path}: {name} has unexpected parameters {', '.join(unexpected)}")
        missing = [key for key in LISTED if key not in values]
        if missing:
            raise rfmeasure.MeasureError(f"{path}: {name} lacks {', '.join(missing)}")
        for key in LISTED:
            if not isinstance(values[key], float):
                raise rfmeasure.MeasureError(f"{path}: {name} {key} is not a number: {values[key]}")
        listed[name] = {key: values[key] for key in LISTED}
    return listed


def read_core_mos(path, cell="cutlna_core"):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise rfmeasure.MeasureError(f"{path}: no such netlist")
    return read_core_mos_text(text, cell, path)


def read_core_mos_text(text, cell="cutlna_core", path="netlist"):
    """MOS instances of the core: name -> (drain, gate, source, model), with names in lower case."""
    devices = {}
    for name, nodes in rfmeasure.read_instances(text, cell, path).items():
        if nodes and MOS_MODELS.match(nodes[-1]):
            if len(nodes) != 5:
                raise rfmeasure.MeasureError(f"{path}: MOS {name} has {len(nodes) - 1} terminals")
            drain, gate, source = nodes[:3]
            devices[name] = (drain, gate, source, nodes[-1])
    if not devices:
        raise rfmeasure.MeasureError(f"{path}: no MOS in {cell}")
    return devices


def inverter_outputs(devices, inputs):
    """Nets that a CMOS inverter on VDD and VSS drives from one of the input nets."""
    rails = {}
    for drain, gate, source, model in devices.values():
        rail = "vss" if model.endswith("nmos") else "vdd"
        others = {drain, source} - {rail}
        if gate in inputs and rail in (drain, source) and len(others) == 1 and not others & SUPPLIES:
            rails.setdefault((gate, others.pop()), set()).add(rail)
    return {output for (_, output), found in rails.items() if found == SUPPLIES}


def logic_nets(devices):
    """The control pins and every net that the inverters behind them drive, however deep."""
    nets = set(CONTROL_PINS)
    while True:
        found = inverter_outputs(devices, nets) - nets
        if not found:
            return nets
        nets |= found


def logic_devices(devices):
    """Devices whose drain and source touch only logic nets and supplies, such as the GAIN inverters."""
    quiet = logic_nets(devices) | SUPPLIES
    return {name for name, (drain, _, source, _) in devices.items() if {drain, source} <= quiet}


def enable_switches(devices):
    """Devices gated by EN, or by the output of the inverter that EN drives."""
    gates = {"en"} | inverter_outputs(devices, {"en"})
    return {name for name, (_, gate, _, _) in devices.items() if gate in gates}


def rail_switches(devices):
    """Devices gated by a logic net that switch a node with no other MOS on it to their own rail (an
    NMOS to VSS, a PMOS to VDD), such as the low-gain damping switch behind its cmim. A switch from
    S2 to VSS stays, because M2a and M1 share its node."""
    logic = logic_nets(devices)
    inverters = logic_devices(devices)
    candidates = {}
    for name, (drain, gate, source, model) in devices.items():
        rail = "vss" if model.endswith("nmos") else "vdd"
        if name not in inverters and gate in logic and rail in (drain, source):
            others = {drain, source} - {rail}
            if others:
                candidates[name] = others.pop()
    switched = set()
    for name, node in candidates.items():
        on_node = {other for other, (drain, _, source, _) in devices.items() if node in (drain, source)}
        if on_node <= set(candidates):
            switched.add(name)
    return switched


def shorted_dummies(devices):
    """Devices with drain and source on one net, such as the dummy fingers beside MB."""
    return {name for name, (drain, _, source, _) in devices.items() if drain == source}


def left_out(devices):
    """Devices that the saturation margin leaves out, by reason: dummies, switches, then logic.

    The enable switches touch IBIAS, nbias and nsink, so the logic rule keeps them, and they go by
    their gates: enabled, the transmission gate conducts near Vds = 0 and the pull-downs are off.
    The shorted rule also drops a dummy tied to an analog net, which the logic rule would keep.
    The low-gain damping switch joins the switches by its rail: on, it conducts near Vds = 0.
    """
    reasons = {}
    for reason, names in (("dummies", shorted_dummies(devices)), ("switches", enable_switches(devices) | rail_switches(devices)),
                          ("logic", logic_devices(devices))):
        for name in sorted(names):
            reasons.setdefault(name, reason)
    return reasons


def saturation_margin(listing, devices):
    """Least Vds - Vdsat (vsat) over the analog devices: (volts, device, kept, {reason: count})."""
    reasons = left_out(devices)
    kept = {}
    for name in devices:
        if name in reasons:
            continue
        full = f"{CORE_PATH}{name}."
        matches = [shown for shown in listing if full.startswith(shown) or shown.startswith(full)]
        if len(matches) != 1:
            raise rfmeasure.MeasureError(
                f"{name}: {len(matches)} devices of the listing match it, one expected")
        kept[name] = listing[matches[0]]
    if not kept:
        raise rfmeasure.MeasureError("every MOS of the core was left out of the saturation margin")
    worst = min(kept, key=lambda name: kept[name]["vsat"])
    counts = {reason: list(reasons.values()).count(reason) for reason in ("switches", "dummies", "logic")}
    return kept[worst]["vsat"], worst, len(kept), counts


# BRANCH CURRENTS

def read_branch_currents(path):
    """The deck's last-point currents in amperes, 'name = number' a line."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise rfmeasure.MeasureError(f"{path}: no such file of branch currents")
    currents = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        name, equals, text = line.partition("=")
        value = rfmeasure.number_or_text(text.strip())
        if not equals or not isinstance(value, float) or not math.isfinite(value):
            raise rfmeasure.MeasureError(f"{path}:{number}: not a 'name = number' line")
        currents[name.strip().lower()] = value
    missing = [name for name in BRANCH_CURRENTS if name not in currents]
    if missing:
        raise rfmeasure.MeasureError(f"{path}: no {', '.join(missing)}")
    return currents


def branch_figures(currents):
    """M1's current from Ls and the T-coil's from La. M2d takes the rest of M1's, and the buffer
    what the supply gives less M1 and the reference."""
    m1, tcoil = currents["m1_a"], currents["tcoil_a"]
    return {
        "m1_ma": m1 * 1e3,
        "tcoil_ma": tcoil * 1e3,
        "m2d_ma": (m1 - tcoil) * 1e3,
        "buffer_ma": (currents["supply_a"] - m1 - currents["reference_a"]) * 1e3,
    }


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    netlist = os.environ.get("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    listing = read_listing(folder / "mos_listing.txt")
    margin, _, kept, counts = saturation_margin(listing, devices=read_core_mos(netlist))
    figures = branch_figures(read_branch_currents(folder / "branch_currents.txt"))
    figures.update({"sat_margin_mv": margin * 1e3, "sat_devices": kept})
    figures.update({f"sat_{reason}": count for reason, count in counts.items()})
    rfmeasure.print_figures(figures)


if __name__ == "__main__":
    rfmeasure.run(main)
