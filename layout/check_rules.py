#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError as error:
    print(f"check_rules: error: the klayout module is missing ({error}), install requirements.txt",
          file=sys.stderr)
    sys.exit(2)

# LAYERS
# GDS numbers from the kit's sg13g2.map and the DRC deck's layers_def.drc
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "nSD.block": (7, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# RULES
LATCHUP_RULE = "LU.b"
LATCHUP_DISTANCE = 20.0
CIRCLE_SIDES = 128

WIDE_METAL_RULES = [  # rule, layer, space, wider than, run above (um)
    ("M1.e", "Metal1", 0.22, 0.3, 1.0),
    ("M1.f", "Metal1", 0.6, 10.0, 10.0),
    ("M2.e", "Metal2", 0.24, 0.39, 1.0),
    ("M2.f", "Metal2", 0.6, 10.0, 10.0),
    ("M3.e", "Metal3", 0.24, 0.39, 1.0),
    ("M3.f", "Metal3", 0.6, 10.0, 10.0),
    ("M4.e", "Metal4", 0.24, 0.39, 1.0),
    ("M4.f", "Metal4", 0.6, 10.0, 10.0),
    ("M5.e", "Metal5", 0.24, 0.39, 1.0),
    ("M5.f", "Metal5", 0.6, 10.0, 10.0),
    ("TM2.bR", "TopMetal2", 5.0, 5.0, 50.0),
]

FINGER_RULE = "MOS.ng"
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
PMOS_MODELS = {"sg13_lv_pmos", "sg13_hv_pmos"}
DUMMY_CELLS = "DUMMY*"

RULE_NAMES = [LATCHUP_RULE] + [rule[0] for rule in WIDE_METAL_RULES] + [FINGER_RULE]


class CheckError(Exception):
    pass


# SCHEMATIC

def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = re.split(r";|\$\s|//", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise CheckError(f"line {number}: continuation with nothing to continue")
            lines[-1][1] += " " + stripped[1:]
            continue
        lines.append([number, stripped])
    return lines


def subckt_body(lines, top):
    starts = [index for index, (_, text) in enumerate(lines) if text.lower().startswith(".subckt")]
    if not starts:
        return lines
    for index in starts:
        fields = lines[index][1].split()
        if len(fields) > 1 and fields[1] == top:
            for end in range(index + 1, len(lines)):
                if lines[end][1].lower().startswith(".ends"):
                    return lines[index + 1:end]
            raise CheckError(f"subcircuit {top} has no .ends")
    raise CheckError(f"no .subckt {top} in the schematic")


def parse_mos(number, text):
    tokens = re.sub(r"\s*=\s*", "=", text).split()
    positional = [token for token in tokens if "=" not in token]
    parameters = [token for token in tokens if "=" in token]
    if tokens[0][:1].lower() != "x":
        raise CheckError(f"line {number}: MOS line is not a subcircuit call: {text}")
    if tokens[:len(positional)] != positional:
        raise CheckError(f"line {number}: a node or model follows a parameter: {text}")
    model = positional[-1].lower()
    if model not in MOS_MODELS:
        raise CheckError(f"line {number}: MOS model is not the last name before the parameters: {text}")
    if len(positional) != 6:
        raise CheckError(f"line {number}: MOS needs 4 nodes, found {len(positional) - 2}: {text}")

    values = {}
    for token in parameters:
        name, _, value = token.partition("=")
        if not re.fullmatch(r"[A-Za-z_]\w*", name) or not value or "=" in value:
            raise CheckError(f"line {number}: unreadable parameter {token!r}: {text}")
        values[name.lower()] = value

    counts = {}
    for name in ("ng", "m"):
        value = values.get(name, "1")
        if not re.fullmatch(r"[1-9]\d*", value):
            raise CheckError(f"line {number}: {name}={value} is not a positive whole number: {text}")
        counts[name] = int(value)

    return {"name": positional[0], "model": model, "ng": counts["ng"], "m": counts["m"], "line": number}


def read_schematic(path, top):
    if not path.is_file():
        raise CheckError(f"schematic {path} does not exist")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"schematic {path} cannot be read: {error}")

    devices = {}
    for number, line in subckt_body(logical_lines(text), top):
        names = [token.lower() for token in re.sub(r"=", " ", line).split()]
        if not MOS_MODELS.intersection(names):
            continue
        device = parse_mos(number, line)
        if device["name"] in devices:
            raise CheckError(f"line {number}: instance {device['name']} appears twice")
        devices[device["name"]] = device
    return devices


# LAYOUT

def read_layout(path, top_name):
    if not path.is_file():
        raise CheckError(f"GDS {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"GDS {path} cannot be read: {error}")
    top = layout.cell(top_name) if layout.has_cell(top_name) else None
    if top is None:
        raise CheckError(f"GDS {path} has no cell {top_name}")
    return layout, top


def layer_index(layout, name):
    layer, datatype = LAYERS[name]
    return layout.find_layer(layer, datatype)


def flat_region(layout, top, name):
    index = layer_index(layout, name)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def require_layer(layout, name, reason):
    if layer_index(layout, name) is None:
        layer, datatype = LAYERS[name]
        raise CheckError(f"layer {name} ({layer}/{datatype}) is missing, but {reason}")


def micron(layout, value):
    return value * layout.dbu


def place(layout, box):
    centre = box.center()
    return f"({micron(layout, centre.x):.3f}, {micron(layout, centre.y):.3f}) um"


# LATCH-UP

def inscribed_circle(radius):
    # Vertices are truncated towards the origin, so the polygon stays inside the circle.
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def check_latchup(layout, top):
    activ = flat_region(layout, top, "Activ")
    psd = flat_region(layout, top, "pSD")
    nwell = flat_region(layout, top, "NWell")
    nplus = activ - psd - flat_region(layout, top, "nSD.block") - nwell
    ties = (activ & psd) - nwell - flat_region(layout, top, "PWell.block")
    if nplus.is_empty():
        return []
    require_layer(layout, "pSD", "N+ Activ outside NWell needs a substrate tie")

    # The 20 um reach is the Minkowski sum with a polygon inscribed in the circle, so it never
    # covers more than the true reach and can only flag a point between 19.994 and 20 um too many.
    radius = LATCHUP_DISTANCE / layout.dbu
    reach = ties.minkowski_sum(inscribed_circle(radius)) if not ties.is_empty() else db.Region()
    uncovered = nplus - reach

    findings = []
    for area in nplus.merged().each():
        beyond = uncovered & db.Region(area)
        if beyond.is_empty():
            continue
        box = beyond.bbox()
        findings.append(
            f"{place(layout, box)}: N+ Activ from ({micron(layout, box.left):.3f}, "
            f"{micron(layout, box.bottom):.3f}) to ({micron(layout, box.right):.3f}, "
            f"{micron(layout, box.top):.3f}) um, {beyond.area() * layout.dbu ** 2:.3f} um2, "
            f"lies more than {LATCHUP_DISTANCE:g} um from every substrate tie")
    return findings


# WIDE METAL SPACING

def edge_key(edge):
    return tuple(sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)]))


def check_wide_metal(layout, top, layer, space, width, run):
    metal = flat_region(layout, top, layer)
    if metal.is_empty():
        return []
    half_width = math.floor(round(width / layout.dbu) / 2)
    wide = metal.sized(-half_width).sized(half_width)
    if wide.is_empty():
        return []

    # Shielding is off because the wide part coincides with its own line's edges and would
    # otherwise hide every pair of two wide lines.
    pairs = metal.separation_check(
        wide, round(space / layout.dbu), False, db.Metrics.Projection, None,
        round(run / layout.dbu) + 1, None, False)

    # Two wide lines give the same pair twice, once from each side
    findings = {}
    for pair in pairs.each():
        key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
        length = min(pair.first.length(), pair.second.length())
        findings[key] = (
            f"{place(layout, pair.bbox())}: space {micron(layout, pair.distance()):.3f} um "
            f"over a {micron(layout, length):.3f} um run beside a line wider than {width:g} um, "
            f"needs {space:g} um")
    return list(findings.values())


# FINGER COUNT

def gate_stripes(layout, cell, skipped):
    regions = {}
    for name in ("GatPoly", "Activ"):
        index = layer_index(layout, name)
        if index is None:
            return db.Region()
        shapes = cell.begin_shapes_rec(index)
        if skipped:
            shapes.unselect_cells(skipped)
        shapes.unselect_cells(DUMMY_CELLS)
        regions[name] = db.Region(shapes)
    return (regions["GatPoly"] & regions["Activ"]).merged()


def placements(layout, top, index):
    instances = db.RecursiveInstanceIterator(layout, top)
    instances.targets = [index]
    transforms = []
    while not instances.at_end():
        transforms.append(instances.trans() * instances.inst_trans())
        instances.next()
    return transforms


def placed(layout, top, index, region):
    result = db.Region()
    for transform in placements(layout, top, index):
        result += region.transformed(transform)
    return result.merged()


def check_fingers(layout, top, devices, schematic):
    if devices:
        require_layer(layout, "Activ", "the schematic has MOS devices")
        require_layer(layout, "GatPoly", "the schematic has MOS devices")
    if any(device["model"] in PMOS_MODELS for device in devices.values()):
        require_layer(layout, "NWell", "the schematic has PMOS devices")
        require_layer(layout, "pSD", "the schematic has PMOS devices")

    below = {layout.cell(index).name: index for index in top.called_cells()}
    wrappers = {name: index for name, index in below.items()
                if name in devices or name[:1] in ("X", "x")}

    findings = []
    for name, index in sorted(wrappers.items()):
        others = [other for other in wrappers.values() if other != index]
        stripes = placed(layout, top, index, gate_stripes(layout, layout.cell(index), others))
        device = devices.get(name)
        if device is None:
            if not stripes.is_empty():
                findings.append(
                    f"{place(layout, stripes.bbox())}: cell {name} holds {stripes.count()} gate "
                    f"stripes, but the schematic has no MOS {name}")
            continue
        expected = device["ng"] * device["m"]
        if stripes.count() != expected:
            box = stripes.bbox() if not stripes.is_empty() else \
                placed(layout, top, index, db.Region(layout.cell(index).bbox())).bbox()
            findings.append(
                f"{place(layout, box)}: {name} has {stripes.count()} gate stripes, the schematic asks for "
                f"{expected} (ng={device['ng']}, m={device['m']})")

    for name, device in sorted(devices.items()):
        if name not in wrappers:
            findings.append(
                f"line {device['line']} of {schematic}: {name} ({device['model']}, ng={device['ng']}) "
                f"has no wrapper cell under {top.name}")

    stray = gate_stripes(layout, top, list(wrappers.values()))
    for stripe in stray.each():
        findings.append(
            f"{place(layout, stripe.bbox())}: gate stripe outside every wrapper and {DUMMY_CELLS} cell")
    return findings


# REPORT

def main():
    parser = argparse.ArgumentParser(
        description="Latch-up reach, wide-metal spacing and MOS finger count of the drawn core")
    parser.add_argument("gds", type=Path)
    parser.add_argument("schematic", type=Path)
    parser.add_argument("--top", default="cutlna_core")
    arguments = parser.parse_args()

    try:
        devices = read_schematic(arguments.schematic, arguments.top)
        layout, top = read_layout(arguments.gds, arguments.top)
        findings = {LATCHUP_RULE: check_latchup(layout, top)}
        for rule, layer, space, width, run in WIDE_METAL_RULES:
            findings[rule] = check_wide_metal(layout, top, layer, space, width, run)
        findings[FINGER_RULE] = check_fingers(layout, top, devices, arguments.schematic)
    except CheckError as error:
        print(f"check_rules: error: {error}", file=sys.stderr)
        return 2

    for rule in RULE_NAMES:
        for finding in findings[rule]:
            print(f"{rule:<7} at {finding}")

    total = sum(len(found) for found in findings.values())
    print()
    print(f"{'Rule':<7} Count")
    for rule in RULE_NAMES:
        print(f"{rule:<7} {len(findings[rule])}")
    print()
    print(f"FAIL, {total} violations" if total else "PASS")
    return 1 if total else 0


if __name__ == "__main__":
    sys.exit(main())
