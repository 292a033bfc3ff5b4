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


def enable_switches(devices):
    """Devices gated by EN, or by the output of the inverter that EN drives."""
    on_enable = {name for name, (_, gate, _, _) in devices.items() if gate == "en"}
    outputs = {}
    for name in on_enable:
        drain, _, source, model = devices[name]
        for net in {drain, source} - SUPPLIES:
            outputs.setdefault(net, set()).add(model.endswith("pmos"))
    inverted = {net for net, kinds in outputs.items() if kinds == {True, False}}
    return on_enable | {name for name, (_, gate, _, _) in devices.items() if gate in inverted}


def shorted_dummies(devices):
    """Devices with drain and source on one net, such as the dummy fingers beside MB."""
    return {name for name, (drain, _, source, _) in devices.items() if drain == source}


def saturation_margin(listing, devices):
    """Least Vds - Vdsat (vsat) over the core's devices less the enable switches and dummies."""
    switches = enable_switches(devices)
    dummies = shorted_dummies(devices)
    kept = {}
    for name in devices:
        if name in switches or name in dummies:
            continue
        full = f"{CORE_PATH}{name}."
        matches = [shown for shown in listing if full.startswith(shown) or shown.startswith(full)]
        if len(matches) != 1:
            raise rfmeasure.MeasureError(
                f"{name}: {len(matches)} devices of the listing match it, one expected")
        kept[name] = listing[matches[0]]
    if not kept:
        raise rfmeasure.MeasureError("every MOS of the core was taken for an enable switch")
    worst = min(kept, key=lambda name: kept[name]["vsat"])
    return kept[worst]["vsat"], worst, len(kept), len(switches), len(dummies)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    netlist = os.environ.get("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    listing = read_listing(folder / "mos_listing.txt")
    devices = read_core_mos(netlist)
    margin, _, kept, switches, dummies = saturation_margin(listing, devices)
    rfmeasure.print_figures({
        "sat_margin_mv": margin * 1e3,
        "sat_devices": kept,
        "sat_switches": switches,
        "sat_dummies": dummies,
    })


if __name__ == "__main__":
    rfmeasure.run(main)
