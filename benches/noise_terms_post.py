import os
import re
import sys
from pathlib import Path

import rfmeasure

# Partial terms of one device, printed beside its total
PARTS = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns"
                   r"|rsource|rwell|thermal)$")
SHOWN_PCT = 2.0


MOS = re.compile(r"sg13_(lv|hv)_(nmos|pmos)$")


def core_groups(text):
    """Core instances named by the nets that they join, so that the fingers of one device fall
    together in an extracted core as in the schematic."""
    groups = {}
    for name, nodes in rfmeasure.read_instances(text, "cutlna_core").items():
        model = nodes[-1] if nodes else ""
        if MOS.match(model):
            drain, gate, source = nodes[:3]
            nets = [gate] + sorted({drain, source})
            kind = model.split("_")[-1]
        else:
            nets, kind = sorted(nodes[:2]), model.replace("cap_", "")
        groups[name] = re.sub(r"[^a-z0-9]+", "_", "_".join([kind] + nets)).strip("_")
    return groups


def device_name(vector, groups):
    # onoise_n.xdut.xcore.xm2a.nsg13_lv_nmos: the model's inner element is dropped
    path = [part for part in vector[len("onoise_"):].split(".")[1:-1] if part != "xdut"]
    if path and path[0] == "xcore" and len(path) > 1:
        if path[1] not in groups:
            raise rfmeasure.MeasureError(f"{vector}: no instance {path[1]} in the core netlist")
        return "core_" + groups[path[1]]
    return "_".join(part[1:] for part in path)


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    netlist = Path(os.environ.get("SIGNOFF_NETLIST", folder / "cells.spice"))
    try:
        lines = (folder / "terms.txt").read_text().splitlines()
        groups = core_groups(netlist.read_text())
    except FileNotFoundError as error:
        raise rfmeasure.MeasureError(f"{error.filename}: no such file")
    terms, total = {}, None
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(.+?) = (\S+)\s*", line)
        if not match:
            raise rfmeasure.MeasureError(f"terms.txt:{number}: not a 'name = value' line")
        name, value = match.group(1), float(match.group(2))
        if name == "onoise_spectrum":
            total = value ** 2
        elif name.startswith("onoise_") and " " not in name and not PARTS.search(name):
            device = device_name(name, groups)
            terms[device] = terms.get(device, 0.0) + value ** 2
    if not total or not terms:
        raise rfmeasure.MeasureError("terms.txt holds no output noise or no device terms")
    # Every term counted once, or the parse went wrong
    if abs(sum(terms.values()) / total - 1) > 0.02:
        raise rfmeasure.MeasureError(
            f"device terms add up to {100 * sum(terms.values()) / total:.1f}% of the output noise")
    figures = {}
    for device, power in sorted(terms.items(), key=lambda item: -item[1]):
        share = 100.0 * power / total
        if share >= SHOWN_PCT:
            figures[f"share_{device}_pct"] = share
    figures["shown_pct"] = sum(figures.values())
    rfmeasure.print_figures(figures)


if __name__ == "__main__":
    rfmeasure.run(main)
