import math
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path[:0] = [os.path.join(KIT, "python"),
                os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUTPUT = os.environ.get("CUTLNA_CORE_GDS", os.path.join("build", "gds", "cutlna_core.gds"))

# SIZES (from cells/cutlna_core.sp, um)
LENGTH = 0.13
MOS = {  # kind, total width, fingers
    "XMB": ("nmos", 6.5, 1),
    "XM1": ("nmos", 676, 104),
    "XM2A": ("nmos", 58.5, 9),
    "XM2C": ("nmos", 149.5, 23),
    "XM2D": ("nmos", 149.5, 23),
    "XM3": ("nmos", 71.5, 11),
    "XM4A": ("nmos", 195, 30),
    "XM4B": ("nmos", 97.5, 15),
    "XSWM4B": ("nmos", 120, 12),
    "XINVN": ("nmos", 1, 1),
    "XINVP": ("pmos", 2, 1),
    "XTGN": ("nmos", 4, 1),
    "XTGP": ("pmos", 16, 2),
    "XPDBIAS": ("nmos", 1, 1),
    "XPDSINK": ("nmos", 1, 1),
    "XGAINN": ("nmos", 1, 1),
    "XGAINP": ("pmos", 2, 1),
    "XDRVCN": ("nmos", 1, 1),
    "XDRVCP": ("pmos", 2, 1),
    "XDRVDN": ("nmos", 1, 1),
    "XDRVDP": ("pmos", 2, 1),
    "XPADN": ("nmos", 1, 1),
    "XPADP": ("pmos", 2, 1),
    "XDRVSN": ("nmos", 1, 1),
    "XDRVSP": ("pmos", 2, 1),
    "XSWLG": ("nmos", 10, 2),
}
RESISTORS = {  # kind, width, length
    "XRMB": ("rppd", 4, 3),
    "XRB": ("rppd", 1, 22),
    "XRG2": ("rppd", 1, 19),
    "XRT": ("rsil", 1, 90),
    "XRG3": ("rppd", 1, 19.1),
    "XRSTOP": ("rsil", 4, 6.7),
    "XRM4A": ("rsil", 6.7, 6),
    "XRM4B": ("rsil", 5, 6),
    "XRM4BLEED": ("rppd", 1, 38.4),
    "XRSINK": ("rppd", 1, 38.4),
    "XRDAMP": ("rsil", 20, 15),
    "XRLG": ("rppd", 1, 0.6),
    "XRBLEED": ("rppd", 1, 38.4),
}
CAPACITORS = {  # width, length
    "XCBIAS": (36.5, 36.5),
    "XCIN1": (70, 70),
    "XCIN2": (70, 70),
    "XCD1": (18.72, 18.72),
    "XCG2": (18.2, 18.2),
    "XCG2C": (18.2, 18.2),
    "XCG2D": (12.8, 12.8),
    "XCLG": (14, 14),
    "XCT": (8.1, 8.1),
    "XCC": (30, 30),
    "XCOUT1": (57.5, 57.5),
    "XCOUT2": (57.5, 57.5),
    "XCSINK1": (36.5, 36.5),
    "XCSINK2": (36.5, 36.5),
    "XCVDD1": (70, 70),
    "XCVDD2": (70, 70),
    "XCVDD3": (70, 70),
    "XCDAMP1": (70, 70),
    "XCDAMP2": (70, 70),
    "XCDAMP3": (70, 70),
    "XCDAMP4": (70, 70),
    "XCDAMP5": (70, 70),
    "XCDAMP6": (70, 70),
}

# WIRING (um)
BUS_S1 = 6.0        # M1 source and drain buses carry about 11 mA
BUS_M2 = 4.0
BUS_M34 = 3.0
BUS_SMALL = 0.6
RAIL = 3.0          # VSS and VDD tracks, and the substrate tie under the row
TRACK = 1.0
TRACK_SPACE = 0.8
DROP = 1.0          # Metal4 verticals between the row and the channel
LINK = 0.2          # Metal1 run of lgd under the channel
DROP_POWER = 3.0    # for the 4 mA of the buffer and the sink
DROP_DUMP = 6.0     # M2d's drain, 23/34 of the M1 current in low gain
GAP = 1.5           # between devices
CAP_GAP = 3.0       # between cmim Metal5 plates
SPINE_LINK = 10.0

# LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "EXTBlock": (111, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {  # cut between METALS[i] and METALS[i + 1]: size, space, lower and upper enclosure
    "Via1": (0.19, 0.29, 0.05, 0.05),
    "Via2": (0.19, 0.29, 0.05, 0.05),
    "Via3": (0.19, 0.29, 0.05, 0.05),
    "Via4": (0.19, 0.29, 0.05, 0.05),
    "TopVia1": (0.42, 0.42, 0.10, 0.42),
    "TopVia2": (0.90, 1.06, 0.50, 0.50),
}
CUT_ORDER = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]
CONTACT = (0.16, 0.20, 0.07)

# FINGER GEOMETRY OF THE KIT'S PCELL
PITCH = 0.51
STRIP = 0.15         # centre of the first source/drain strip
STRAP = 0.105        # half width of the Metal1 pad and Metal2 strip over a Via1 column


def grid(value):
    return int(round(value * 200.0)) * 5


def snap(value):
    return grid(value) / 1000.0


class Painter:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def rect(self, name, x0, y0, x1, y1):
        box = pya.Box(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1)))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def cuts(self, name, x0, y0, x1, y1, size, space):
        def positions(low, high):
            count = max(1, int(math.floor((high - low + space) / (size + space) + 1e-6)))
            span = count * size + (count - 1) * space
            start = snap((low + high - span) / 2)
            return [start + i * (size + space) for i in range(count)]
        for x in positions(x0, x1):
            for y in positions(y0, y1):
                self.rect(name, x, y, x + size, y + size)

    def contacts(self, x0, y0, x1, y1):
        size, space, enclosure = CONTACT
        self.cuts("Cont", x0 + enclosure, y0 + enclosure, x1 - enclosure, y1 - enclosure, size, space)

    def stack(self, low, high, x0, y0, x1, y1):
        first, last = METALS.index(low), METALS.index(high)
        for index in range(first, last + 1):
            self.rect(METALS[index], x0, y0, x1, y1)
        for index in range(first, last):
            name = CUT_ORDER[index]
            size, space, below, above = CUTS[name]
            margin = max(below, above)
            self.cuts(name, x0 + margin, y0 + margin, x1 - margin, y1 - margin, size, space)

    def label(self, metal, text, x, y):
        number, _ = LAYERS[metal]
        self.cell.shapes(self.layout.layer(number, 25)).insert(pya.Text(text, pya.Trans(grid(x), grid(y))))
        self.cell.shapes(self.layout.layer(number, 2)).insert(
            pya.Box(grid(x) - 100, grid(y) - 100, grid(x) + 100, grid(y) + 100))


def pcell(layout, name, parameters):
    cell = layout.create_cell(name, "SG13_dev", parameters)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no PCell {name}")
    return cell


def um_string(value):
    return f"{value:g}u"


def region_of(layout, cell, name):
    number, datatype = LAYERS[name]
    return pya.Region(cell.begin_shapes_rec(layout.layer(number, datatype)))


# TRANSISTORS

class Module:
    """One MOS with gate bars, strap strips and buses, in its own wrapper cell."""

    def __init__(self, layout, name, up="drain", gate_top=False, up_bus=BUS_SMALL, down_bus=BUS_SMALL,
                 up_reach=0.0, down_reach=0.0, pickup=True, gate_side="left"):
        kind, width, fingers = MOS[name]
        self.finger = snap(width / fingers)
        self.width = snap(0.30 + PITCH * fingers)
        self.cell = layout.create_cell(name)
        paint = Painter(layout, self.cell)
        device = pcell(layout, kind, {"w": um_string(width), "l": um_string(LENGTH), "ng": fingers})
        self.cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))

        w, x_end = self.finger, self.width
        if gate_side not in ("left", "right"):
            raise ValueError(f"{name}: gate side {gate_side!r} is neither left nor right")
        self.gate_side = gate_side
        if gate_side == "left":
            strap, column = (-1.6, x_end - 0.15), (-1.6, -0.4)
        else:
            strap, column = (0.15, x_end + 1.6), (x_end + 0.4, x_end + 1.6)

        # Gate bars
        bars = [(-0.50, -0.14, -0.60, -0.19)]
        if gate_top:
            bars.append((w + 0.14, w + 0.50, w + 0.19, w + 0.60))
        for poly_low, poly_high, metal_low, metal_high in bars:
            paint.rect("GatPoly", 0.15, poly_low, x_end - 0.15, poly_high)
            paint.contacts(0.15, poly_low, x_end - 0.15, poly_high)
            paint.rect("Metal1", strap[0], metal_low, strap[1], metal_high)
        pickup_top = w + 0.60 if gate_top else 0.60
        if pickup:
            paint.rect("Metal1", column[0], -0.60, column[1], pickup_top)
            paint.stack("Metal1", "Metal4", column[0], -0.60, column[1], 0.60)

        # Strap strips
        self.up_bus = (0.015, w + 1.2, x_end - 0.015 + up_reach, w + 1.2 + up_bus)
        self.down_bus = (0.015, -1.2 - down_bus, x_end - 0.015 + down_reach, -1.2)
        # Drains are strapped on the upper half of the finger and sources on the lower half, so no
        # two Metal2 strips of opposite nets run side by side (that doubled the drain-source coupling).
        if w >= 3.0:
            middle = snap(w / 2)
            spans = {True: (middle + 0.1, w - 0.2), False: (0.2, middle - 0.1)}
        else:
            spans = {True: (0.2, w - 0.2), False: (0.2, w - 0.2)}
        for k in range(fingers + 1):
            x = STRIP + PITCH * k
            is_source = k % 2 == 0
            goes_up = is_source == (up == "source")
            low, high = spans[goes_up]
            paint.rect("Metal1", x - STRAP, low, x + STRAP, high)
            paint.cuts("Via1", x - 0.095, low + 0.05, x + 0.095, high - 0.05, 0.19, 0.29)
            if goes_up:
                paint.rect("Metal2", x - STRAP, low, x + STRAP, self.up_bus[3])
            else:
                paint.rect("Metal2", x - STRAP, self.down_bus[1], x + STRAP, high)

        # Buses
        for bus in (self.up_bus, self.down_bus):
            paint.stack("Metal2", "Metal3", *bus)

    def gate_drop(self):
        return -1.0 if self.gate_side == "left" else self.width + 1.0

    def up_drop(self):
        return self.up_bus[2] - 0.6

    def down_drop(self):
        return self.down_bus[2] - 0.6


def dummy_finger(layout, name):
    """One VSS finger whose gate, source and drain are tied on Metal1 to the tap below."""
    _, width, _ = MOS["XMB"]
    cell = layout.create_cell(name)
    paint = Painter(layout, cell)
    device = pcell(layout, "nmos", {"w": um_string(width), "l": um_string(LENGTH), "ng": 1})
    cell.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    paint.rect("GatPoly", 0.15, -0.50, 0.66, -0.14)
    paint.contacts(0.15, -0.50, 0.66, -0.14)
    paint.rect("Metal1", 0.07, -0.60, 0.74, -0.19)
    for x in (STRIP, STRIP + PITCH):
        paint.rect("Metal1", x - 0.08, -0.60, x + 0.08, 0.2)
    return cell


# PLACEMENT HELPERS

class Floor:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.paint = Painter(layout, top)
        self.drops = []       # (net, x0, y0, x1, y1) on Metal4

    def place(self, cell, x, y):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(grid(x), grid(y))))

    def drop(self, net, x, y_from, y_to, width=DROP):
        x0, x1 = x - width / 2, x + width / 2
        self.paint.rect("Metal4", x0, y_from, x1, y_to)
        self.drops.append((net, x0, min(y_from, y_to), x1, max(y_from, y_to)))

    def bar(self, net, x0, y0, x1, y1):
        self.paint.rect("Metal4", x0, y0, x1, y1)
        self.drops.append((net, x0, y0, x1, y1))

    def check_drops(self):
        for i, (net_a, *a) in enumerate(self.drops):
            for net_b, *b in self.drops[i + 1:]:
                if net_a == net_b:
                    continue
                apart = max(b[0] - a[2], a[0] - b[2], b[1] - a[3], a[1] - b[3])
                if apart < 0.6:
                    raise RuntimeError(f"Metal4 drops of {net_a} and {net_b} collide near x={a[0]:.2f}")


def capacitor(layout, name):
    width, length = CAPACITORS[name]
    return pcell(layout, "cmim", {"w": um_string(width), "l": um_string(length)})


def resistor(layout, name):
    kind, width, length = RESISTORS[name]
    return pcell(layout, kind, {"w": um_string(width), "l": um_string(length)})


def cap_span(name):
    width, length = CAPACITORS[name]
    return width + 1.2, length + 1.2


class Placed:
    """Footprint of a placed kit cell in core coordinates."""

    def __init__(self, floor, cell, x, y):
        x, y = snap(x), snap(y)
        floor.place(cell, x, y)
        self.x, self.y = x, y
        self.layout = floor.layout
        self.cell = cell

    def box(self, name):
        region = region_of(self.layout, self.cell, name)
        if region.is_empty():
            return None
        box = region.bbox()
        dbu = self.layout.dbu
        return (self.x + box.left * dbu, self.y + box.bottom * dbu,
                self.x + box.right * dbu, self.y + box.top * dbu)

    def pads(self):
        return [(self.x + x0, self.y + y0, self.x + x1, self.y + y1) for x0, y0, x1, y1 in terminals(self.cell)]


def terminals(cell):
    """Metal1 terminal pads of a resistor PCell, lower one first."""
    dbu = cell.layout().dbu
    region = region_of(cell.layout(), cell, "Metal1").merged()
    boxes = [(p.bbox().left * dbu, p.bbox().bottom * dbu, p.bbox().right * dbu, p.bbox().top * dbu)
             for p in region.each()]
    return sorted(boxes, key=lambda box: box[1])


def place_cap(floor, name, left, top):
    """Put a cmim with its Metal5 plate's top-left corner at (left, top)."""
    width, length = CAPACITORS[name]
    cap = Placed(floor, capacitor(floor.layout, name), left + 0.6, top - 0.6 - length)
    cap.metal5 = cap.box("Metal5")
    cap.plate = cap.box("TopMetal1")
    return cap


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


# CORE

def build():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell("cutlna_core")
    floor = Floor(layout, top)
    paint = floor.paint
    above = []   # (net, x, y from) drops from the transistor row to the channel
    below = []   # (net, x, y from) drops from the bias devices to the channel
    pins = []

    # INPUT CAPACITORS
    y_top = 0.0
    cin1 = place_cap(floor, "XCIN1", 0.0, y_top)
    cin2 = place_cap(floor, "XCIN2", cin1.metal5[2] + CAP_GAP, y_top)
    paint.rect("Metal5", cin1.metal5[2] - 0.5, cin2.metal5[1], cin2.metal5[0] + 0.5, cin2.metal5[3])
    y_mid = centre(cin1.plate)[1]
    paint.rect("TopMetal1", cin1.plate[2] - 2, y_mid - 5, cin2.plate[0] + 2, y_mid + 5)
    pins.append(("TopMetal1", "RFIN", cin1.plate[0] + 1.0, y_mid))
    pins.append(("Metal5", "GL", cin2.metal5[2] - 0.3, y_mid))

    # TRANSISTOR ROW
    # The row's Activ bottom sits at y_row, chosen so that M1's drain bus meets the top edge.
    m1 = Module(layout, "XM1", up="drain", gate_top=True, up_bus=BUS_S1, down_bus=BUS_S1)
    y_row = snap(y_top - m1.up_bus[3])
    y_rail = y_row + m1.down_bus[1] - 1.0
    x_mid = max(cin2.metal5[2], cin1.metal5[0] + cap_span("XCVDD1")[0] + CAP_GAP + cap_span("XCVDD2")[0]) + 4.0

    def put(module, x):
        x = snap(x)
        floor.place(module.cell, x, y_row)
        module.x = x
        return module

    def shift(box, module):
        return (box[0] + module.x, box[1] + y_row, box[2] + module.x, box[3] + y_row)

    put(m1, x_mid + 2.6)
    above.append(("G1", m1.x - 1.0, y_row + 0.6))
    pins.append(("Metal3", "G1", m1.x - 1.0, y_row))
    pins.append(("Metal3", "S1", *centre(shift(m1.down_bus, m1))))
    pins.append(("Metal3", "D1", *centre(shift(m1.up_bus, m1))))

    # Mirror finger between dummies
    mb = Module(layout, "XMB", up="drain", up_reach=3.1, down_reach=1.0)
    x_dummy_left = m1.x + m1.width + 2.0
    put(mb, x_dummy_left + 0.81 + 2.0)
    x_dummy_right = mb.x + mb.width + 2.0
    floor.place(dummy_finger(layout, "DUMMY_MB_LEFT"), x_dummy_left, y_row)
    floor.place(dummy_finger(layout, "DUMMY_MB_RIGHT"), x_dummy_right, y_row)
    for x in (x_dummy_left, x_dummy_right):
        paint.rect("Metal1", x + 0.07, y_rail - 0.5, x + 0.74, y_row - 0.6)
    paint.rect("Metal1", mb.x + 0.58, y_row - 0.60, mb.x + 0.74, y_row + 0.2)
    above.append(("nbias", mb.x + mb.up_drop(), y_row + mb.up_bus[3]))
    above.append(("mb_source", mb.x + mb.down_drop(), y_row + mb.down_bus[3]))
    cursor = mb.x + mb.up_bus[2] + GAP

    # Cascode node padding
    cd1 = place_cap(floor, "XCD1", cursor, y_top)
    d1_bus = shift(m1.up_bus, m1)
    paint.stack("Metal3", "TopMetal1", d1_bus[2] - 2.5, d1_bus[1], d1_bus[2] - 0.5, d1_bus[3])
    paint.rect("TopMetal1", d1_bus[2] - 2.5, d1_bus[1] + 1, cd1.plate[0] + 2, d1_bus[3] - 1)
    cursor = cd1.metal5[2] + GAP

    # Common-gate device
    # M2d, M2c and M2a share S2 on the upper bus. M2a takes its gate from the right, so that no gate
    # pickup sits between the two TE drains and their lower buses join directly.
    m2d = Module(layout, "XM2D", up="source", up_bus=BUS_M2, down_bus=BUS_M2)
    m2c = Module(layout, "XM2C", up="source", up_bus=BUS_M2, down_bus=BUS_M2)
    m2a = Module(layout, "XM2A", up="source", up_bus=BUS_M2, down_bus=BUS_M2, gate_side="right")
    put(m2d, cursor + 1.6)
    put(m2c, m2d.x + m2d.width + GAP + 1.6)
    put(m2a, m2c.x + m2c.width + GAP)
    m2_group = [m2d, m2c, m2a]

    # Bus joins carry no Via2, which would sit too close to the cuts of the buses they join
    def join(left, right, which):
        a, b = shift(getattr(left, which), left), shift(getattr(right, which), right)
        for metal in ("Metal2", "Metal3"):
            paint.rect(metal, a[2] - 0.5, max(a[1], b[1]), b[0] + 0.5, min(a[3], b[3]))

    join(m2d, m2c, "up_bus")
    join(m2c, m2a, "up_bus")
    join(m2c, m2a, "down_bus")
    above.append(("g2d", m2d.x + m2d.gate_drop(), y_row + 0.6))
    above.append(("VDD", m2d.x + m2d.width / 2, y_row + m2d.down_bus[3], DROP_DUMP))
    above.append(("g2c", m2c.x + m2c.gate_drop(), y_row + 0.6))
    above.append(("TE", m2c.x + m2c.down_drop(), y_row + m2c.down_bus[3]))
    above.append(("g2", m2a.x + m2a.gate_drop(), y_row + 0.6))
    pins.append(("Metal3", "S2", *centre(shift(m2c.up_bus, m2c))))
    pins.append(("Metal3", "TE", *centre(shift(m2c.down_bus, m2c))))
    cursor = m2a.x + m2a.width + 1.6 + GAP

    # Coupling capacitor to the buffer, kept a little further from M2's buses
    cc = place_cap(floor, "XCC", cursor + 1.0, y_top)
    pins.append(("TopMetal1", "TAP", *centre(cc.plate)))

    # Buffer gate network
    # The bias resistor and the stopper stand between the plate and M3, so g3 is the plate with one
    # short Metal5 tab and g3s is the stopper's lower pad on M3's gate bar. Neither net needs a channel
    # track, because every femtofarad on them loads the tap.
    rg3_cell, stop_cell = resistor(layout, "XRG3"), resistor(layout, "XRSTOP")
    _, rg3_width, _ = RESISTORS["XRG3"]
    stop_low, stop_high = terminals(stop_cell)
    rg3_low, rg3_high = terminals(rg3_cell)
    x_rg3 = snap(cc.metal5[2] + 1.0)
    x_stop = snap(x_rg3 + rg3_width + 1.2)
    stop = Placed(floor, stop_cell, x_stop, y_row - 0.6 - stop_low[1])
    stop_low, stop_high = stop.pads()
    rg3 = Placed(floor, rg3_cell, x_rg3, stop_high[1] - rg3_high[1])
    rg3_low, rg3_high = rg3.pads()

    y_tab = stop_high[1]
    paint.rect("Metal1", rg3_high[0], y_tab, stop_high[0] + 0.5, rg3_high[3])
    paint.stack("Metal1", "Metal5", stop_high[0], y_tab, stop_high[0] + 2.0, y_tab + 0.8)
    paint.rect("Metal5", cc.metal5[2] - 0.5, y_tab, stop_high[0] + 2.0, y_tab + 0.8)

    # XRG3 reaches VDD through its own drop, clear of the plate
    landing = (rg3_low[0], rg3_low[1], x_stop + 1.5, rg3_low[1] + 0.8)
    paint.rect("Metal1", *landing)
    paint.stack("Metal1", "Metal4", x_stop + 0.5, landing[1], landing[2], landing[3])
    above.append(("VDD", x_stop + 1.0, landing[1]))
    cursor = stop.box("EXTBlock")[2] + 0.6

    # Buffer and sink share the output bus
    # The two sink sections sit side by side with their gate pickups on the outer ends, so their
    # drain buses join directly and buf gains no wire between them.
    m3 = Module(layout, "XM3", up="source", up_bus=BUS_M34, down_bus=BUS_M34, pickup=False)
    m4a = Module(layout, "XM4A", up="drain", up_bus=BUS_M34, down_bus=BUS_M34)
    m4b = Module(layout, "XM4B", up="drain", up_bus=BUS_M34, down_bus=BUS_M34, gate_side="right")
    put(m3, cursor + 1.6)
    put(m4a, m3.x + m3.width + GAP + 1.6)
    put(m4b, m4a.x + m4a.width + GAP)
    paint.rect("Metal1", stop_low[0], stop_low[1], m3.x - 0.4, stop_low[3])
    above.append(("VDD", m3.x + m3.down_drop() + 0.5 - DROP_POWER / 2, y_row + m3.down_bus[3], DROP_POWER))
    above.append(("nsink", m4a.x + m4a.gate_drop(), y_row + 0.6))
    above.append(("nsink", m4b.x + m4b.gate_drop(), y_row + 0.6))
    for module, net in ((m4a, "m4a_source"), (m4b, "m4b_source")):
        above.append((net, module.x + module.down_drop() + 0.5 - DROP_POWER / 2, y_row + module.down_bus[3],
                      DROP_POWER))
    buf3, buf4 = shift(m3.up_bus, m3), shift(m4a.up_bus, m4a)
    for metal in ("Metal2", "Metal3"):
        paint.rect(metal, buf3[2] - 0.5, buf3[1], buf4[0] + 0.5, buf3[3])
    paint.cuts("Via2", buf3[2] + 0.05, buf3[1] + 0.05, buf4[0] - 0.05, buf3[3] - 0.05, 0.19, 0.29)
    join(m4a, m4b, "up_bus")
    buf_end = shift(m4b.up_bus, m4b)
    paint.stack("Metal3", "TopMetal1", buf_end[2] - 2.5, buf_end[1], buf_end[2] - 0.5, buf_end[3])
    buf_strap = (buf_end[2] - 2.5, buf_end[1], None, buf_end[3])
    cursor = m4b.x + m4b.width + 1.6 + GAP

    # Enable, bias and gain switches
    nets = {  # gate, up, down
        "XTGN": ("EN", "IBIAS", "nbias"),
        "XPDBIAS": ("en_b", "nbias", "VSS"),
        "XINVN": ("EN", "en_b", "VSS"),
        "XPDSINK": ("en_b", "nsink", "VSS"),
        "XGAINN": ("GAIN", "gain_b", "VSS"),
        "XDRVCN": ("gain_b", "g2c", "VSS"),
        "XDRVDN": ("GAIN", "g2d", "VSS"),
        "XPADN": ("PAD", "pad_b", "VSS"),
        "XDRVSN": ("pad_b", "pad_on", "VSS"),
        "XINVP": ("EN", "en_b", "VDD"),
        "XTGP": ("en_b", "IBIAS", "nbias"),
        "XGAINP": ("GAIN", "gain_b", "VDD"),
        "XDRVCP": ("gain_b", "g2c", "VDD"),
        "XDRVDP": ("GAIN", "g2d", "VDD"),
        "XPADP": ("PAD", "pad_b", "VDD"),
        "XDRVSP": ("pad_b", "pad_on", "VDD"),
    }
    switches = {}
    x_well = None
    for name in nets:
        if MOS[name][0] == "pmos" and x_well is None:
            x_well = cursor + 1.0
            cursor = x_well + 1.0
        switches[name] = put(Module(layout, name, up="drain", up_reach=3.1, down_reach=1.0), cursor + 1.6)
        cursor = switches[name].x + switches[name].up_bus[2] + GAP
    well = [module for name, module in switches.items() if MOS[name][0] == "pmos"]
    x_well_end = well[-1].x + well[-1].up_bus[2] + 3.0
    for name, module in switches.items():
        gate, up, down = nets[name]
        above.append((gate, module.x + module.gate_drop(), y_row + 0.6))
        above.append((up, module.x + module.up_drop(), y_row + module.up_bus[3]))
        if down != "VSS":
            above.append((down, module.x + module.down_drop(), y_row + module.down_bus[3]))

    # N-well and its tie
    y_ntap = y_row + max(module.up_bus[3] for module in well) + 1.0
    paint.rect("NWell", x_well, y_row - 2.6, x_well_end, y_ntap + 1.6)
    Placed(floor, pcell(layout, "ntap1", {"w": um_string(snap(x_well_end - x_well - 1.6)), "l": "1u"}),
                  x_well + 0.8, y_ntap)
    paint.stack("Metal1", "Metal4", x_well_end - 2.3, y_ntap, x_well_end - 0.8, y_ntap + 1.0)
    above.append(("VDD", x_well_end - 1.55, y_ntap + 1.0))
    row_end = x_well_end

    # Substrate tie rail
    # It breaks under the coupling capacitor, where XRG3 hangs down through its row.
    rail = (x_mid, y_rail - RAIL, x_well - 2.0, y_rail)
    for x0, x1 in ((rail[0], cc.metal5[0] - 1.0), (m3.x - 1.6, rail[2])):
        Placed(floor, pcell(layout, "ptap1", {"w": um_string(snap(x1 - x0)), "l": um_string(RAIL)}),
               x0, rail[1])
        paint.rect("Metal1", x0, rail[1], x1, rail[3])
    for name in [name for name, (_, _, down) in nets.items() if down == "VSS"]:
        module = switches[name]
        bus = shift(module.down_bus, module)
        paint.rect("Metal2", bus[0], rail[1], bus[2], bus[3])
        paint.stack("Metal1", "Metal2", bus[0], rail[1], bus[2], rail[3])
    x_cd1 = centre(cd1.metal5)[0]
    paint.rect("Metal5", x_cd1 - 1.0, rail[1], x_cd1 + 1.0, cd1.metal5[1] + 0.1)
    paint.stack("Metal1", "Metal5", x_cd1 - 1.0, rail[1], x_cd1 + 1.0, rail[3])
    for module in (m1, m2c, m4a):
        x = module.x + module.width / 2
        paint.stack("Metal1", "Metal4", x - 0.5, rail[1], x + 0.5, rail[3])
        above.append(("VSS", x, rail[1]))

    # Bus landings for the drops
    above = [entry if len(entry) == 4 else entry + (DROP,) for entry in above]
    for net, x, y, width in above:
        for module in m2_group + [m3, m4a, m4b, mb] + list(switches.values()):
            for bus in (shift(module.up_bus, module), shift(module.down_bus, module)):
                if bus[0] <= x <= bus[2] and abs(y - bus[3]) < 1e-6:
                    paint.stack("Metal3", "Metal4", x - width / 2, bus[1], x + width / 2, bus[3])

    # CHANNEL
    # Every net that crosses between the row and the bias devices owns one Metal3 track here, except G1
    # and TE, whose resistors reach up across the channel so the drops stop at its top, and the source
    # nets, which drop straight onto their resistors and need no track.
    raised = ["G1", "TE"]
    straight = ["mb_source", "m4a_source", "m4b_source"]
    track_nets = ["VSS", "VDD", "nbias", "IBIAS", "EN", "en_b", "GAIN", "gain_b", "PAD", "pad_b", "g2", "g2c",
                  "g2d", "nsink", "pad_on"]
    pin_nets = ["VSS", "VDD", "IBIAS", "EN", "GAIN", "PAD"]
    tracks = {}
    y_channel = min(rail[1], cc.metal5[1] - 2.5, landing[1]) - 1.5
    y = y_channel
    for net in track_nets:
        width = RAIL if net in ("VSS", "VDD") else TRACK
        tracks[net] = (y - width, y)
        y -= width + TRACK_SPACE
    y_bias = y - 0.7
    y_raised = y_channel + 3.0

    # BIAS DEVICES
    # A drop from the row stops at its own track, so a drop from below that stops at a lower track
    # cannot meet it. A net with one drop from the row may become a single straight drop, so it is
    # taken to span the whole channel.
    drops_from_row = {}
    for entry in above:
        drops_from_row[entry[0]] = drops_from_row.get(entry[0], 0) + 1

    def bounded(net):
        return net in tracks and (net in pin_nets or drops_from_row[net] > 1)

    def passes_below(upper, lower):
        return bounded(upper) and bounded(lower) and tracks[upper][0] - tracks[lower][1] >= 0.6

    def collides(drops):
        for net, x in drops:
            for other, x_other, _, width in above:
                gap = abs(x - x_other)
                if gap < (DROP + width) / 2 + 0.6 and not (net == other and gap < 1e-3) \
                        and not passes_below(other, net):
                    return True
        return False

    def settle(offsets, start):
        x = snap(start)
        while collides([(net, x + dx) for net, dx in offsets]):
            x = snap(x + 0.5)
        return x

    def anchor(net):
        return min((x for other, x, _, _ in above if other == net), default=-1e9)

    spine_links = []   # (x0, x1, y) Metal5 columns down to the VSS spine
    bottoms = []

    def resistor_column(name, top_net, bottom_net, cursor, align=True, y_top=None):
        kind, width, length = RESISTORS[name]
        y_top = y_bias if y_top is None else y_top
        cell = resistor(layout, name)
        _, pad_high = terminals(cell)
        offsets = [(top_net, width / 2)]
        if bottom_net not in ("VSS", "tcap"):
            offsets.append((bottom_net, width + 1.3))
        start = max(cursor, anchor(top_net) - width / 2) if align else cursor
        x = settle(offsets, start)
        y0 = snap(y_top - 2.5 - pad_high[3])
        body = Placed(floor, cell, x, y0)
        low, high = body.pads()

        paint.rect("Metal1", x, high[1], x + width, y_top - 1.0)
        paint.stack("Metal1", "Metal4", x, y_top - 2.5, x + width, y_top - 1.0)
        below.append((top_net, x + width / 2, y_top - 1.0))

        if bottom_net == "VSS":
            paint.rect("Metal1", x, low[1] - 2.2, x + width, low[3])
            paint.stack("Metal1", "Metal5", x, low[1] - 2.2, x + width, low[1] - 0.2)
            spine_links.append((x, x + width, low[1] - 2.2))
            bottoms.append(low[1] - 2.2)
            return x + width
        if bottom_net == "tcap":
            paint.rect("Metal1", x, low[1] - 2.2, x + width, low[3])
            paint.stack("Metal1", "TopMetal1", x - 0.35, low[1] - 2.2, x + width + 0.35, low[1] - 0.2)
            ct = place_cap(floor, "XCT", x + width + 0.35 + 1.5, low[1] + 1.0)
            paint.rect("TopMetal1", x - 0.35, low[1] - 2.2, ct.plate[0] + 2.0, low[1] - 0.2)
            spine_links.append((ct.metal5[0], ct.metal5[2], ct.metal5[1]))
            bottoms.append(min(low[1] - 2.2, ct.metal5[1]))
            return ct.metal5[2]
        paint.rect("Metal1", x, low[1] - 1.2, x + width, low[3])
        paint.stack("Metal1", "Metal2", x, low[1] - 1.2, x + width, low[1] - 0.2)
        paint.rect("Metal2", x, low[1] - 1.2, x + width + 1.8, low[1] - 0.2)
        paint.rect("Metal2", x + width + 0.8, low[1] - 1.2, x + width + 1.8, y_bias - 1.0)
        paint.stack("Metal2", "Metal4", x + width + 0.8, y_bias - 2.5, x + width + 1.8, y_bias - 1.0)
        below.append((bottom_net, x + width + 1.3, y_bias - 1.0))
        bottoms.append(low[1] - 1.2)
        return x + width + 1.8

    def capacitor_column(names, net, cursor):
        width, _ = cap_span(names[0])
        x = settle([(net, width / 2)], cursor)
        caps = []
        top_edge = y_bias - 4.0
        for name in names:
            caps.append(place_cap(floor, name, x, top_edge))
            top_edge = caps[-1].metal5[1] - CAP_GAP
        x_centre = centre(caps[0].metal5)[0]
        paint.stack("Metal4", "TopMetal1", x_centre - 1.0, y_bias - 2.5, x_centre + 1.0, y_bias - 0.5)
        paint.rect("TopMetal1", x_centre - 1.0, caps[0].plate[3] - 2.0, x_centre + 1.0, y_bias - 0.5)
        below.append((net, x_centre, y_bias - 0.5))
        for upper, lower in zip(caps, caps[1:]):
            paint.rect("Metal5", upper.metal5[0], lower.metal5[3] - 0.1, upper.metal5[2], upper.metal5[1] + 0.1)
            paint.rect("TopMetal1", x_centre - 1.0, lower.plate[3] - 2.0, x_centre + 1.0, upper.plate[1] + 2.0)
        spine_links.append((caps[-1].metal5[0], caps[-1].metal5[2], caps[-1].metal5[1]))
        bottoms.append(caps[-1].metal5[1])
        return caps[-1].metal5[2]

    def tie_switch_source(switch, y_switch):
        # The switch's own substrate tie, which also takes its source to the VSS spine
        source = (switch.x + switch.down_bus[0], y_switch + switch.down_bus[1],
                  switch.x + switch.down_bus[2], y_switch + switch.down_bus[3])
        y_tap = snap(source[1] - 1.6)
        Placed(floor, pcell(layout, "ptap1", {"w": um_string(snap(source[2] - source[0])), "l": "1u"}),
               source[0], y_tap)
        paint.rect("Metal2", source[0], y_tap, source[2], source[3])
        paint.stack("Metal1", "Metal5", source[0], y_tap, source[2], y_tap + 1.0)
        spine_links.append((source[0], source[2], y_tap + 0.9))
        bottoms.append(y_tap)

    def bleed_to_spine(x_bleed, bleed_width, bleed_low):
        # A bleed resistor's lower pad goes down to the VSS spine on Metal5
        paint.rect("Metal1", x_bleed, bleed_low[1] - 2.2, x_bleed + bleed_width, bleed_low[3])
        paint.stack("Metal1", "Metal5", x_bleed, bleed_low[1] - 2.2, x_bleed + bleed_width, bleed_low[1] - 0.2)
        spine_links.append((x_bleed, x_bleed + bleed_width, bleed_low[1] - 2.2))
        bottoms.append(bleed_low[1] - 2.2)

    def damping_column(cursor):
        # XRLG hangs from the TE bar with XCLG below it. The switch and XRBLEED sit under the capacitor's
        # Metal5 plate, so lgc stays a capacitor away from TE, and the g2d drop runs up the column's
        # left edge.
        _, width, _ = RESISTORS["XRLG"]
        cap_width, _ = cap_span("XCLG")
        x_cap = 2.2
        x_resistor = snap(x_cap + cap_width - 1.5 - width)
        x_gate = 0.6
        start = max(cursor, anchor("TE") - x_resistor - width / 2)
        x0 = settle([("TE", x_resistor + width / 2), ("g2d", x_gate)], start)

        # Resistor
        cell = resistor(layout, "XRLG")
        _, pad_high = terminals(cell)
        x = x0 + x_resistor
        body = Placed(floor, cell, x, snap(y_raised - 2.5 - pad_high[3]))
        low, high = body.pads()
        paint.rect("Metal1", x, high[1], x + width, y_raised - 1.0)
        paint.stack("Metal1", "Metal4", x, y_raised - 2.5, x + width, y_raised - 1.0)
        below.append(("TE", x + width / 2, y_raised - 1.0))

        # lgd leaves on Metal1 below the channel when the resistor is too short to clear it. The run
        # under the tracks is kept narrow, as each fF on lgd loads TE in high gain through R_LG
        y_link = min(low[1] - 0.2, y_bias - 1.0)
        tab = (x - 0.35, x + width + 0.35)
        x_run = snap(x + width / 2 - LINK / 2)
        paint.rect("Metal1", x, low[1], x + width, low[3])
        paint.rect("Metal1", x_run, y_link - 2.0, x_run + LINK, low[3])
        paint.stack("Metal1", "TopMetal1", tab[0], y_link - 2.0, tab[1], y_link)

        # Capacitor
        cap = place_cap(floor, "XCLG", x0 + x_cap, y_link - 3.0)
        paint.rect("TopMetal1", tab[0], cap.plate[3] - 2.0, tab[1], y_link - 2.0)

        # Switch
        switch = Module(layout, "XSWLG", up="drain", up_bus=1.0, down_bus=1.0, up_reach=3.0, down_reach=3.0)
        switch.x = snap(x0 + x_gate + 1.0)
        y_switch = snap(cap.metal5[1] - 1.0 - switch.up_bus[3])
        floor.place(switch.cell, switch.x, y_switch)
        below.append(("g2d", switch.x + switch.gate_drop(), y_switch + 0.6))

        drain = (switch.x + switch.up_bus[0], y_switch + switch.up_bus[1],
                 switch.x + switch.up_bus[2], y_switch + switch.up_bus[3])
        x_tab = max(drain[0], cap.metal5[0] + 0.5)
        paint.stack("Metal3", "Metal5", x_tab, drain[1], drain[2], drain[3])
        paint.rect("Metal5", x_tab, drain[1], drain[2], cap.metal5[1] + 0.1)

        # Bleed resistor, joined to the drain tab on Metal5
        _, bleed_width, _ = RESISTORS["XRBLEED"]
        bleed_cell = resistor(layout, "XRBLEED")
        _, bleed_high = terminals(bleed_cell)
        x_bleed = snap(drain[2] + GAP)
        bleed = Placed(floor, bleed_cell, x_bleed, snap(drain[1] - 1.0 - bleed_high[3]))
        bleed_low, bleed_high = bleed.pads()
        paint.rect("Metal1", x_bleed, bleed_high[1], x_bleed + bleed_width, drain[3])
        paint.stack("Metal1", "Metal5", x_bleed, drain[1], x_bleed + bleed_width, drain[3])
        paint.rect("Metal5", drain[2] - 0.5, drain[1], x_bleed + bleed_width, drain[3])
        bleed_to_spine(x_bleed, bleed_width, bleed_low)

        tie_switch_source(switch, y_switch)
        return max(cap.metal5[2], tab[1])

    def sink_switch_column(cursor):
        # XRM4B hangs from m4b_source with XSWM4B under it, whose gate pickup is on the right. XRM4BLEED
        # hangs beside them and meets XRM4B's top on Metal1, so m4b_source stays one straight drop.
        _, width, _ = RESISTORS["XRM4B"]
        switch = Module(layout, "XSWM4B", up="drain", up_bus=2.0, down_bus=2.0, gate_side="right")
        x_gate = switch.gate_drop()
        x0 = settle([("m4b_source", width / 2), ("pad_on", x_gate)], max(cursor, anchor("m4b_source") - width / 2))

        # Resistor
        cell = resistor(layout, "XRM4B")
        _, pad_high = terminals(cell)
        body = Placed(floor, cell, x0, snap(y_bias - 2.5 - pad_high[3]))
        low, high = body.pads()
        paint.rect("Metal1", x0, high[1], x0 + width, y_bias - 1.0)
        paint.stack("Metal1", "Metal4", x0, y_bias - 2.5, x0 + width, y_bias - 1.0)
        below.append(("m4b_source", x0 + width / 2, y_bias - 1.0))

        # Switch, its drain bus just under the resistor
        switch.x = x0
        y_switch = snap(low[1] - 0.5 - switch.up_bus[3])
        floor.place(switch.cell, switch.x, y_switch)
        below.append(("pad_on", switch.x + x_gate, y_switch + 0.6))
        drain = (switch.x + switch.up_bus[0], y_switch + switch.up_bus[1],
                 switch.x + switch.up_bus[2], y_switch + switch.up_bus[3])
        paint.rect("Metal1", x0, drain[1], x0 + width, low[3])
        paint.stack("Metal1", "Metal2", x0, drain[1], x0 + width, drain[3])

        tie_switch_source(switch, y_switch)

        # Bleed resistor
        _, bleed_width, _ = RESISTORS["XRM4BLEED"]
        bleed_cell = resistor(layout, "XRM4BLEED")
        _, bleed_high = terminals(bleed_cell)
        x_bleed = snap(switch.x + switch.width + 2.6)
        bleed = Placed(floor, bleed_cell, x_bleed, snap(y_bias - 2.5 - bleed_high[3]))
        bleed_low, bleed_high = bleed.pads()
        paint.rect("Metal1", x_bleed, bleed_high[1], x_bleed + bleed_width, y_bias - 1.0)
        paint.rect("Metal1", x0, y_bias - 2.5, x_bleed + bleed_width, y_bias - 1.0)
        bleed_to_spine(x_bleed, bleed_width, bleed_low)
        return x_bleed + bleed_width

    cursor = x_mid
    cursor = resistor_column("XRB", "G1", "nbias", cursor, y_top=y_raised) + GAP
    cursor = capacitor_column(["XCBIAS"], "nbias", cursor) + GAP
    cursor = resistor_column("XRMB", "mb_source", "VSS", cursor) + GAP
    cursor = resistor_column("XRSINK", "nbias", "nsink", cursor, align=False) + GAP
    cursor = capacitor_column(["XCG2"], "g2", cursor) + GAP
    cursor = damping_column(cursor) + GAP
    cursor = resistor_column("XRT", "TE", "tcap", cursor, y_top=y_raised) + GAP
    cursor = resistor_column("XRG2", "g2", "VDD", cursor, align=False) + GAP
    cursor = capacitor_column(["XCG2C"], "g2c", cursor) + GAP
    cursor = resistor_column("XRM4A", "m4a_source", "VSS", cursor) + GAP
    cursor = sink_switch_column(cursor) + GAP
    cursor = capacitor_column(["XCSINK1", "XCSINK2"], "nsink", cursor) + GAP
    cursor = capacitor_column(["XCG2D"], "g2d", cursor) + GAP
    bias_end = cursor

    # TRACKS AND DROPS
    x_lane = max(row_end, bias_end) + 2.0
    for net in track_nets:
        points = [(x, y, width) for other, x, y, width in above if other == net]
        ends = [(x, y) for other, x, y in below if other == net]
        xs = sorted({round(point[0], 3) for point in points + ends})
        low, high = tracks[net]
        if len(xs) == 1 and net not in pin_nets and len(points) == 1 and len(ends) == 1:
            floor.drop(net, xs[0], points[0][1], ends[0][1], points[0][2])
            continue
        x_start = x_mid - 1.0 if net in pin_nets else xs[0] - 0.5
        x_stop = {"VSS": x_lane + 2.0, "VDD": x_lane + 5.5}.get(net, xs[-1] + 0.5)
        paint.rect("Metal3", x_start, low, x_stop, high)
        if net in pin_nets:
            pins.append(("Metal3", net, x_start + 0.5, (low + high) / 2))
        for x, y, width in points:
            floor.drop(net, x, y, low, width)
            paint.stack("Metal3", "Metal4", x - width / 2, low, x + width / 2, high)
        for x, y in ends:
            floor.drop(net, x, y, high)
            paint.stack("Metal3", "Metal4", x - 0.5, low, x + 0.5, high)
    for net in straight:
        points = [entry[1:] for entry in above if entry[0] == net]
        ends = [entry[1:] for entry in below if entry[0] == net]
        if len(points) != 1 or len(ends) != 1 or abs(points[0][0] - ends[0][0]) > 1e-6:
            raise RuntimeError(f"{net} has no single straight drop from the row onto its resistor")
        (x, y, width), (_, y_end) = points[0], ends[0]
        floor.drop(net, x, y, y_end, width)
    for net in raised:
        (x, y, width), = [entry[1:] for entry in above if entry[0] == net]
        ends = [entry[1:] for entry in below if entry[0] == net]
        y_end = ends[0][1]
        if any(abs(end[1] - y_end) > 1e-6 for end in ends):
            raise RuntimeError(f"the raised resistor tops of {net} are not level")
        xs = [x] + [end[0] for end in ends]
        floor.drop(net, x, y, y_end - 1.5, width)
        floor.bar(net, min(xs) - 0.5, y_end - 1.5, max(xs) + 0.5, y_end)
    floor.check_drops()

    # OUTPUT CAPACITORS
    cout1 = place_cap(floor, "XCOUT1", x_lane + 8.0, y_top)
    cout2 = place_cap(floor, "XCOUT2", cout1.metal5[2] + CAP_GAP, y_top)
    paint.rect("Metal5", cout1.metal5[2] - 0.5, cout1.metal5[1], cout2.metal5[0] + 0.5, cout1.metal5[3])
    y_out = centre(cout1.plate)[1]
    paint.rect("TopMetal1", cout1.plate[2] - 2, y_out - 5, cout2.plate[0] + 2, y_out + 5)
    paint.rect("TopMetal1", buf_strap[0], buf_strap[1], cout1.plate[0] + 2.0, buf_strap[3])
    pins.append(("Metal5", "RFOUT", cout2.metal5[2] - 0.3, y_out))

    # SUPPLY DECOUPLING
    cvdd1 = place_cap(floor, "XCVDD1", cin1.metal5[0], cin1.metal5[1] - CAP_GAP)
    cvdd2 = place_cap(floor, "XCVDD2", cvdd1.metal5[2] + CAP_GAP, cin2.metal5[1] - CAP_GAP)
    cvdd3 = place_cap(floor, "XCVDD3", cout1.metal5[0], cout1.metal5[1] - CAP_GAP)
    paint.rect("Metal5", cvdd1.metal5[2] - 0.5, cvdd2.metal5[1], cvdd2.metal5[0] + 0.5, cvdd2.metal5[3])

    y_vss, y_vdd = tracks["VSS"], tracks["VDD"]
    paint.stack("Metal3", "Metal5", x_lane, y_vss[0], x_lane + 2.0, y_vss[1])
    paint.rect("Metal5", x_lane, cvdd3.metal5[3] - 2.0, x_lane + 2.0, y_vss[1])
    paint.rect("Metal5", x_lane, cvdd3.metal5[3] - 2.0, cvdd3.metal5[0] + 1.0, cvdd3.metal5[3])
    paint.stack("Metal3", "TopMetal1", x_lane + 3.5, y_vdd[0], x_lane + 5.5, y_vdd[1])
    paint.rect("TopMetal1", x_lane + 3.5, cvdd3.plate[3] - 2.0, x_lane + 5.5, y_vdd[1])
    paint.rect("TopMetal1", x_lane + 3.5, cvdd3.plate[3] - 2.0, cvdd3.plate[0] + 2.0, cvdd3.plate[3])

    # The left decoupling caps reach VDD over TopMetal2, above the bias devices.
    plates = [cvdd1.plate, cvdd2.plate, cvdd3.plate]
    y_strap = max(p[1] for p in plates) + 3.0
    paint.rect("TopMetal2", cvdd1.plate[0] + 2.0, y_strap, cvdd3.plate[2] - 2.0, y_strap + 4.0)
    for plate in plates:
        paint.stack("TopMetal1", "TopMetal2", plate[0] + 2.0, y_strap, plate[2] - 2.0, y_strap + 4.0)

    # VSS SPINE
    for cap in (cvdd1, cvdd2, cvdd3):
        spine_links.append((cap.metal5[0], cap.metal5[2], cap.metal5[1]))
        bottoms.append(cap.metal5[1])

    # Damping resistor between VDD and the damping caps
    x_damp = cvdd3.metal5[2] + 3.0
    _, damp_width, _ = RESISTORS["XRDAMP"]
    damp_cell = resistor(layout, "XRDAMP")
    _, damp_high = terminals(damp_cell)
    damp = Placed(floor, damp_cell, x_damp, snap(cvdd3.plate[1] + 1.0 - damp_high[3]))
    low, high = damp.pads()
    paint.rect("Metal1", x_damp, high[1], x_damp + damp_width, high[3] + 2.2)
    paint.stack("Metal1", "TopMetal1", x_damp, high[3] + 0.2, x_damp + damp_width, high[3] + 2.2)
    paint.rect("TopMetal1", cvdd3.plate[2] - 2.0, high[3] + 0.2, x_damp + damp_width, high[3] + 2.2)
    paint.rect("Metal1", x_damp, low[1] - 2.2, x_damp + damp_width, low[3])
    paint.stack("Metal1", "TopMetal1", x_damp, low[1] - 2.2, x_damp + damp_width, low[1] - 0.2)
    bottoms.append(low[1] - 3.2)
    spine_top = min(bottoms) - 1.5
    spine_bottom = spine_top - 3.0

    width_core = max(cout2.metal5[2], x_damp + damp_width)

    # DAMPING CAPACITORS
    damping = ["XCDAMP1", "XCDAMP2", "XCDAMP3", "XCDAMP4", "XCDAMP5", "XCDAMP6"]
    span, _ = cap_span(damping[0])
    pitch = max(span + CAP_GAP, (width_core - span) / (len(damping) - 1))
    row2 = [place_cap(floor, name, snap(index * pitch), spine_bottom + 0.5) for index, name in enumerate(damping)]
    # The joins are bands, because a gap wider than 30 um would need Metal5 slits
    for left, right in zip(row2, row2[1:]):
        y_c = centre(left.plate)[1]
        paint.rect("Metal5", left.metal5[2] - 0.5, y_c - 5.0, right.metal5[0] + 0.5, y_c + 5.0)
        paint.rect("TopMetal1", left.plate[2] - 2.0, y_c - 5.0, right.plate[0] + 2.0, y_c + 5.0)
    under = [cap for cap in row2 if cap.plate[0] <= x_damp and x_damp + damp_width <= cap.plate[2]]
    if not under:
        raise RuntimeError("no damping capacitor below the damping resistor")
    paint.rect("TopMetal1", x_damp, under[0].plate[3] - 2.0, x_damp + damp_width, low[1] - 0.2)

    width_core = max(width_core, row2[-1].metal5[2])
    paint.rect("Metal5", 0.0, spine_bottom, width_core, spine_top)
    # Links stay narrow, because Metal5 wider than 30 um needs slits.
    for x0, x1, y in spine_links:
        x_centre, half = (x0 + x1) / 2, min(x1 - x0, SPINE_LINK) / 2
        paint.rect("Metal5", snap(x_centre - half), spine_top - 0.1, snap(x_centre + half), y + 0.1)

    # PINS
    for metal, text, x, y in pins:
        paint.label(metal, text, x, y)

    return layout, top


if __name__ == "__main__":
    layout, top = build()
    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    layout.write(OUTPUT)
    print(f"wrote {OUTPUT}")
