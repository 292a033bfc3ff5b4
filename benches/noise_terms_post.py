import os
import re
import sys
from pathlib import Path

import rfmeasure

# Partial terms of one device, printed beside its total
PARTS = re.compile(r"_(flicker|ibd|ibs|idid|ididedge|igd|igig|igs|rbulk|rdrain|rgate|rjund|rjuns"
                   r"|rsource|rwell|thermal)$")
SHOWN_PCT = 2.0


def device_name(vector):
    # onoise_n.xdut.xcore.xm2.nsg13_lv_nmos becomes core_m2, and the model's inner element is dropped
    path = vector[len("onoise_"):].split(".")[1:-1]
    return "_".join(part[1:] for part in path if part != "xdut")


def main():
    folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
    try:
        lines = (folder / "terms.txt").read_text().splitlines()
    except FileNotFoundError:
        raise rfmeasure.MeasureError(f"{folder / 'terms.txt'}: no such file")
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
            device = device_name(name)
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
