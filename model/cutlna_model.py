import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import skrf

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import load_post  # noqa: E402
import rfmeasure  # noqa: E402
from rfmeasure import MeasureError  # noqa: E402

BOLTZMANN = rfmeasure.BOLTZMANN
T0 = rfmeasure.T0
PORT_OHM = 50.0

# With PAD low the bench mixer's gate takes RFOUT's signal through its wire, and no port loads RFOUT
MIXER_INPUT = "mixer_in"
GROUND = "0"

# ngspice's 'show' and 'showmod' cut every name to this many characters
LISTING_NAME_WIDTH = 21

KIT_DEVICES = {
    "sg13_lv_nmos": "mos", "sg13_lv_pmos": "mos", "sg13_hv_nmos": "mos", "sg13_hv_pmos": "mos",
    "cap_cmim": "cmim", "rsil": "resistor", "rppd": "resistor", "rhigh": "resistor",
}

# The kit's resistor subcircuits hold one r3_cmc element of this name
KIT_RESISTOR_ELEMENT = "nr1"

MOS_VALUES = ("sdint", "ids", "vgs", "vds", "vsb", "gm", "gmb", "gds",
              "cdd", "cdg", "cds", "cdb", "cgd", "cgg", "cgs", "cgb",
              "csd", "csg", "css", "csb", "cbd", "cbg", "cbs", "cbb",
              "cgsol", "cgdol", "cjs", "cjd", "gjs", "gjd", "rg",
              "sid", "sidedge", "sig", "cigid", "sfl", "sfledge", "lp_ef", "lp_efedge", "tk")
SUMMED_MOS_VALUES = ("ids", "gm", "gmb", "gds",
                     "cdd", "cdg", "cds", "cdb", "cgd", "cgg", "cgs", "cgb",
                     "csd", "csg", "css", "csb", "cbd", "cbg", "cbs", "cbb",
                     "cgsol", "cgdol", "cjs", "cjd", "gjs", "gjd",
                     "sid", "sidedge", "sig", "sfl", "sfledge")

# PSP lists the induced gate noise at 1 kHz. It is taken to rise with the square of frequency, and
# its own roll-off, which the listing does not give, is left out
GATE_NOISE_REFERENCE_HZ = 1e3

# The amplifier's transistors by (drain, gate, source), in the sense they conduct. M2 is split
# at S2: M2a always on, M2c on in high gain and M2d, into VDD, in low gain
NAMED_DEVICES = {"m1": ("d1", "g1", "s1"), "m2a": ("te", "g2", "s2"), "m2c": ("te", "g2c", "s2"),
                 "m2d": ("vdd", "g2d", "s2"), "m3": ("vdd", "g3s", "buf"),
                 "m4a": ("buf", "nsink", "m4a_source"), "m4b": ("buf", "nsink", "m4b_source"),
                 "mb": ("nbias", "nbias", "mb_source")}

OP_NETS = ("vdd", "g1", "s1", "d1", "s2", "te", "tap", "g3", "g3s", "buf",
           "g2", "g2c", "g2d", "nbias", "nsink", "m4a_source", "m4b_source")

# The load bench's sweep and the noise bench's
LOAD_SWEEP_HZ = np.linspace(0.5e9, 20e9, 3901)
NOISE_SWEEP_HZ = np.linspace(*rfmeasure.BAND_HZ, 76)

SOLVE_CHUNK = 128


# NETLISTS

def spice_statements(text, title=False):
    """Statements of a SPICE file in lower case, continuations joined, comments and control blocks dropped."""
    statements, in_control = [], False
    for line in text.splitlines()[1 if title else 0:]:
        stripped = line.split(";", 1)[0].strip()
        if not stripped or stripped.startswith("*"):
            continue
        lowered = stripped.lower()
        if lowered.startswith(".control"):
            in_control = True
        if in_control:
            in_control = not lowered.startswith(".endc")
            continue
        if lowered.startswith("+"):
            if not statements:
                raise MeasureError(f"a continuation line with nothing to continue: {stripped}")
            statements[-1] += " " + stripped[1:]
        else:
            statements.append(stripped)

    result = []
    for statement in statements:
        fields = statement.split()
        keyword = fields[0].lower()

        # File names keep their case
        if keyword in (".include", ".lib"):
            result.append([keyword] + fields[1:])
        else:
            result.append([item.lower() for item in fields])
    return result


@dataclass
class Part:
    """One leaf of the flattened circuit: a kit device or a SPICE primitive."""
    kind: str                 # mos, cmim, resistor, or R, C, L, K
    path: tuple               # instance path, for example ('xoutside', 'xtcoil')
    name: str
    nets: list                # K: the full names of its two inductors
    model: str = ""

    @property
    def label(self):
        return ".".join(self.path + (self.name,))

    @property
    def listing_name(self):
        """The element's name in ngspice's listing, or for a kit device the prefix of its inner element."""
        if self.kind in ("R", "C", "L", "K"):
            return f"{self.name[0]}.{self.label}" if self.path else self.name
        return f"n.{self.label}."


class Circuit:
    """A deck flattened to its leaves, with ideal voltage sources shorted for small signals."""

    def __init__(self, statements, subcircuits):
        self.subcircuits = subcircuits
        self.parts, self.shorts, self.ports = [], [], []
        self._flatten(statements, (), {})
        self.aliases = self._merge_shorted_nets()

    @classmethod
    def from_deck(cls, deck_path):
        """A deck and every file it includes, leaving the kit's .lib files aside."""
        deck_path = Path(deck_path)
        try:
            text = deck_path.read_text()
        except FileNotFoundError:
            raise MeasureError(f"{deck_path}: no such deck")
        top, subcircuits = [], {}
        cls._collect(spice_statements(text, title=True), deck_path.parent, top, subcircuits, 0)
        return cls(top, subcircuits)

    @classmethod
    def _collect(cls, statements, folder, top, subcircuits, depth):
        current = None
        for fields in statements:
            keyword = fields[0]
            if keyword == ".include":
                path = Path(fields[1].strip("'\""))
                if not path.is_absolute():
                    # ngspice's sourcepath holds the project root
                    path = folder / path if (folder / path).exists() else ROOT / path
                if path.suffix == ".lib":
                    continue
                if depth > 4:
                    raise MeasureError(f"{path}: includes nest too deep")
                try:
                    included = path.read_text()
                except FileNotFoundError:
                    raise MeasureError(f"{path}: an included file is missing")
                cls._collect(spice_statements(included), path.parent, top, subcircuits, depth + 1)
            elif keyword == ".subckt":
                current = fields[1]
                subcircuits[current] = {"ports": [net for net in fields[2:] if "=" not in net],
                                        "statements": []}
            elif keyword == ".ends":
                current = None
            elif keyword.startswith("."):
                continue
            elif current is not None:
                subcircuits[current]["statements"].append(fields)
            else:
                top.append(fields)

    def _flatten(self, statements, path, mapping):
        def net(name):
            if name == GROUND or name in mapping:
                return mapping.get(name, GROUND)
            return ".".join(path + (name,))

        for fields in statements:
            name, letter = fields[0], fields[0][0]
            if letter == "x":
                nodes = [item for item in fields[1:] if "=" not in item]
                model, nodes = nodes[-1], [net(node) for node in nodes[:-1]]
                if model in self.subcircuits:
                    ports = self.subcircuits[model]["ports"]
                    if len(ports) != len(nodes):
                        raise MeasureError(f"{name}: {len(nodes)} nets for the {len(ports)} ports of {model}")
                    self._flatten(self.subcircuits[model]["statements"], path + (name,), dict(zip(ports, nodes)))
                elif model in KIT_DEVICES:
                    self.parts.append(Part(KIT_DEVICES[model], path, name, nodes, model))
                else:
                    raise MeasureError(f"{name}: no subcircuit {model}")
            elif letter in "rcl":
                self.parts.append(Part(letter.upper(), path, name, [net(node) for node in fields[1:3]]))
            elif letter == "k":
                inductors = [Part("L", path, inductor, []).listing_name for inductor in fields[1:3]]
                self.parts.append(Part("K", path, name, inductors))
            elif letter == "v":
                nodes = [net(node) for node in fields[1:3]]
                (self.ports if "portnum" in fields else self.shorts).append(nodes)
            elif letter != "i":
                raise MeasureError(f"{name}: an element the model does not know")

    def _merge_shorted_nets(self):
        """Nets joined by an ideal source, each mapped to one of them (ground where they reach it)."""
        parent = {}

        def find(net):
            while parent.get(net, net) != net:
                net = parent[net]
            return net

        for first, second in self.shorts:
            first, second = find(first), find(second)
            if first != second:
                if second == GROUND:
                    first, second = second, first
                parent[second] = first
        return {net: find(net) for net in parent}

    def net(self, name):
        return self.aliases.get(name, name)


# LISTINGS

def read_printed_values(path):
    """The lines '@name[parameter] = value' of ngspice's print: [(name, parameter, value)]."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file of printed values")
    values = []
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*@(\S+)\[(\w+)\]\s*=\s*(\S+)\s*", line)
        value = rfmeasure.number_or_text(match.group(3)) if match else None
        if not isinstance(value, float):
            raise MeasureError(f"{path}:{number}: not an '@name[parameter] = number' line")
        values.append((match.group(1).lower(), match.group(2).lower(), value))
    return values


def truncation_clashes(names):
    """Names that the listing would cut to the same text, whose values must be printed apart."""
    cut = {}
    for name in names:
        cut.setdefault(name[:LISTING_NAME_WIDTH], []).append(name)
    return sorted(name for group in cut.values() if len(group) > 1 for name in group)


class Listing:
    """Values of every device at the operating point, from 'show all', 'showmod' and 'print'."""

    def __init__(self, entries, models=None, path="listing"):
        self.entries = entries
        self.models = models or {}
        self.path = path

    @classmethod
    def read(cls, path, models=None, printed=None):
        entries = rfmeasure.read_show_listing(path)
        for name, parameter, value in read_printed_values(printed) if printed else []:
            entries.setdefault(name, {})[parameter] = value
        return cls(entries, rfmeasure.read_show_listing(models, key="model") if models else {}, path)

    def find(self, name):
        """The entry of a full element name, or of a prefix ending in '.' for a kit device's inner element."""
        if name in self.entries:
            return self.entries[name]
        matches = [key for key in self.entries
                   if (name.endswith(".") and key.startswith(name))
                   or (len(key) >= LISTING_NAME_WIDTH and name.startswith(key))]
        if len(matches) != 1:
            found = "no entry" if not matches else f"{len(matches)} entries"
            raise MeasureError(f"{self.path}: {found} for {name.rstrip('.')}")
        if self.entries[matches[0]].get("ambiguous"):
            raise MeasureError(f"{self.path}: the listing cuts {name} to {matches[0]}, as it does another name")
        return self.entries[matches[0]]

    def value(self, name, parameter):
        entry = self.find(name)
        if parameter not in entry:
            raise MeasureError(f"{self.path}: {name.rstrip('.')} lists no {parameter}")
        value = entry[parameter]
        if not isinstance(value, float) or not math.isfinite(value):
            raise MeasureError(f"{self.path}: {name.rstrip('.')} {parameter} is not a number: {value}")
        return value

    def model_value(self, model, parameter):
        """A model parameter from 'showmod', found by the model name that the device lists."""
        matches = [key for key in self.models if key[:LISTING_NAME_WIDTH] == str(model)[:LISTING_NAME_WIDTH]]
        if len(matches) != 1 or not isinstance(self.models[matches[0]].get(parameter), float):
            raise MeasureError(f"{self.path}: no {parameter} listed for the model {model}")
        return self.models[matches[0]][parameter]


def read_op_voltages(path, required=OP_NETS):
    """Node voltages of the operating point from 'print all': {net: volts}, core nets by their own names."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file of node voltages")
    voltages = {}
    for number, line in enumerate(lines, 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+)\s*=\s*(\S+)\s*", line)
        value = rfmeasure.number_or_text(match.group(2)) if match else None
        if not isinstance(value, float) or not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: not a 'name = number' line")
        name = match.group(1).lower()
        if "#" not in name and "(" not in name:
            voltages[name.removeprefix("xcore.")] = value
    missing = [net for net in required if net not in voltages]
    if missing:
        raise MeasureError(f"{path}: no voltage for {', '.join(missing)}")
    return voltages


# NODAL NETWORK

class Network:
    """Nodal admittance Y(w) = G + jwC + Gamma/(jw), with noise currents injected at its nodes."""

    def __init__(self):
        self.index = {}
        self.entries = {"g": [], "c": [], "gamma": []}
        self.noise = []
        self._matrices = None

    def node(self, net):
        if net == GROUND:
            return None
        if net not in self.index:
            self.index[net] = len(self.index)
            self._matrices = None
        return self.index[net]

    def _add(self, matrix, row, column, value):
        row, column = self.node(row), self.node(column)
        if row is not None and column is not None and value != 0:
            self.entries[matrix].append((row, column, value))
            self._matrices = None

    def _two_terminal(self, matrix, a, b, value):
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            self._add(matrix, row, column, sign * value)

    def conductance(self, a, b, siemens):
        self._two_terminal("g", a, b, siemens)

    def capacitance(self, a, b, farad):
        self._two_terminal("c", a, b, farad)

    def transconductance(self, out_from, out_to, plus, minus, siemens):
        """A current siemens * v(plus, minus) leaving out_from through the element into out_to."""
        for row, sign in ((out_from, 1), (out_to, -1)):
            self._add("g", row, plus, sign * siemens)
            self._add("g", row, minus, -sign * siemens)

    def charge_matrix(self, nets, derivatives):
        """derivatives[x][y] = dQx/dVy of an element whose terminals are nets."""
        for x, row in enumerate(nets):
            for y, column in enumerate(nets):
                self._add("c", row, column, derivatives[x][y])

    def inductors(self, branches, inductance):
        """Coupled inductors, branch i from branches[i][0] to branches[i][1], by the inverse inductance."""
        inverse = np.linalg.inv(np.atleast_2d(np.asarray(inductance, dtype=float)))
        for i, (a, b) in enumerate(branches):
            for j, (c, d) in enumerate(branches):
                for row, column, sign in ((a, c, 1), (b, d, 1), (a, d, -1), (b, c, -1)):
                    self._add("gamma", row, column, sign * inverse[i, j])

    def add_noise(self, label, injection):
        """injection(frequency) -> {net: current injected per unit noise}, scalars or arrays."""
        self.noise.append((label, injection))

    def admittance(self, frequency):
        if self._matrices is None:
            size = len(self.index)
            self._matrices = {}
            for key, entries in self.entries.items():
                matrix = np.zeros((size, size))
                for row, column, value in entries:
                    matrix[row, column] += value
                self._matrices[key] = matrix
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)[:, None, None]
        m = self._matrices
        return m["g"][None] + 1j * omega * m["c"][None] + m["gamma"][None] / (1j * omega)

    def vector(self, values, frequency):
        """Currents {net: amps} as an array (frequency, node)."""
        result = np.zeros((len(frequency), len(self.index)), dtype=complex)
        for net, value in values.items():
            row = self.node(net)
            if row is not None:
                result[:, row] += value
        return result

    def solve(self, frequency, currents, transpose=False):
        """Node voltages (frequency, node) for currents {net: amps}, or of the adjoint network."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        if np.any(frequency <= 0):
            raise MeasureError("the network is solved at positive frequencies only")
        right = self.vector(currents, frequency)
        result = np.empty_like(right)
        for start in range(0, len(frequency), SOLVE_CHUNK):
            span = slice(start, start + SOLVE_CHUNK)
            matrix = self.admittance(frequency[span])
            if transpose:
                matrix = np.swapaxes(matrix, 1, 2)
            try:
                result[span] = np.linalg.solve(matrix, right[span][..., None])[..., 0]
            except np.linalg.LinAlgError:
                raise MeasureError("the network is singular: a node is joined to nothing")
        return result

    def output_noise(self, frequency, output):
        """Noise density (V^2/Hz) at the output net from each noise source: {label: array}."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        transfer = self.solve(frequency, {output: 1.0}, transpose=True)
        return {label: np.abs(np.sum(transfer * self.vector(injection(frequency), frequency), axis=1)) ** 2
                for label, injection in self.noise}


# AMPLIFIER

@dataclass
class Device:
    """A transistor with its fingers summed by the nets that they join, in the sense they conduct.

    values holds the summed small-signal values of PSP's listing (gm, gmb, gds, the charge
    derivatives cgg, cgs ... csb, the overlaps cgsol and cgdol, the junctions cjs and cjd, and the
    noise sid and sig), the combined gate resistance rg, and ids, vgs, vds and vsb at the
    operating point. Every field and value also reads as an attribute or an item (device.gm,
    device["drain"]).
    """
    name: str
    model: str
    drain: str
    gate: str
    source: str
    bulk: str
    gate_internal: str        # behind the gate resistance, where gm and the gate charge act
    fingers: int
    values: dict = field(default_factory=dict)

    def __getattr__(self, name):
        values = self.__dict__.get("values", {})
        if name in values:
            return values[name]
        raise AttributeError(name)

    def __getitem__(self, name):
        try:
            return getattr(self, name)
        except AttributeError:
            raise KeyError(name)


class Amplifier:
    """Small-signal network of the whole amplifier at one operating point, between 50 Ohm ports.

    Connectivity comes from the deck that made the operating point, and every value from its
    listings. Nets are named as in the netlists in lower case, the core's own without its path.
    """

    def __init__(self, circuit, listing):
        self.circuit = circuit
        self.listing = listing
        self.network = Network()
        self.quantities = {}
        self.devices = {}
        self._pool = list(circuit.parts)
        self._nets = {net for part in circuit.parts if part.kind != "K" for net in part.nets}
        self.temperature = self._listed_temperature()

        self._ports()
        self._transistors()
        self._input_network()
        self._stamp_device("m1")
        self._cascode_node()
        self._tcoil_load()
        self._tap()
        self._follower()
        self._bias()
        self._supply()
        self._remaining()

    @classmethod
    def from_run(cls, folder, deck="model_op.sp"):
        """The model of the op run in folder: its deck and the listings it wrote."""
        folder = Path(folder)
        printed = folder / "printed_values.txt"
        listing = Listing.read(folder / "listing.txt", models=folder / "resistor_models.txt",
                               printed=printed if printed.exists() else None)
        return cls(Circuit.from_deck(folder / deck), listing)

    # NAMES AND PARTS

    def _own(self, name):
        """A net by its own name, which for the core's inner nets lacks the instance path."""
        if name != GROUND and f"xcore.{name}" in self._nets:
            name = f"xcore.{name}"
        return self.circuit.net(name)

    def net(self, name):
        """The network's net for a name given as solve returns it."""
        merged = self._own(name.lower())
        if merged != GROUND and merged not in self.network.index:
            raise MeasureError(f"no net {name} in the model")
        return merged

    @staticmethod
    def public(net):
        return net.removeprefix("xcore.")

    def _listed_temperature(self):
        kelvin = {round(self.listing.value(part.listing_name, "tk"), 6)
                  for part in self.circuit.parts if part.kind == "mos"}
        if len(kelvin) != 1:
            raise MeasureError(f"the transistors list {len(kelvin)} temperatures, one expected")
        return kelvin.pop()

    def _take(self, kind, first, second, count=None):
        """Parts of a kind joining exactly these two nets, taken out of the pool."""
        wanted = sorted((self._own(first), self._own(second)))
        found = [part for part in self._pool if part.kind == kind
                 and sorted(self.circuit.net(net) for net in part.nets[:2]) == wanted]
        if not found or (count is not None and len(found) != count):
            raise MeasureError(f"{len(found)} {kind} parts between {first} and {second}, "
                               f"{count or 'at least one'} expected")
        for part in found:
            self._pool.remove(part)
        return found

    def _take_inductor(self, end):
        """A lumped inductor from one end with its series loss: (inductor, loss, far end)."""
        end = self._own(end)
        inductors = [part for part in self._pool if part.kind == "L" and self.circuit.net(part.nets[0]) == end]
        if len(inductors) != 1:
            raise MeasureError(f"{len(inductors)} inductors start at {end}, one expected")
        middle = inductors[0].nets[1]
        losses = [part for part in self._pool if part.kind == "R" and middle in part.nets]
        if len(losses) != 1:
            raise MeasureError(f"{len(losses)} series resistors after {inductors[0].label}, one expected")
        self._pool.remove(inductors[0])
        self._pool.remove(losses[0])
        far = [net for net in losses[0].nets if net != middle][0]
        return inductors[0], losses[0], self.circuit.net(far)

    # STAMPS

    def _thermal_noise(self, a, b, siemens, label):
        amplitude = math.sqrt(4 * BOLTZMANN * self.temperature * siemens)
        self.network.add_noise(label, lambda frequency: {a: -amplitude, b: amplitude})

    def _resistance(self, part):
        if part.kind == "R":
            return self.listing.value(part.listing_name, "ac")

        # r3_cmc's r_ac is its body alone, and r_dc adds the two contact ends to the body's chord
        # resistance, which matches its slope within 0.1% at the tens of mV these resistors carry
        return self.listing.value(part.listing_name, "r_dc")

    def _stamp_resistor(self, part):
        """A plain resistor, or the kit's r3_cmc with its fixed end capacitances to the body."""
        a, b = (self.circuit.net(net) for net in part.nets[:2])
        ohm = self._resistance(part)
        self.network.conductance(a, b, 1 / ohm)
        self._thermal_noise(a, b, 1 / ohm, part.label)
        if part.kind == "resistor":
            body = self.circuit.net(part.nets[2])
            model = self.listing.find(part.listing_name).get("model")
            per_area = self.listing.model_value(model, "ca")             # F/um2
            per_length = self.listing.model_value(model, "cp")           # F/um
            for end, side in ((a, "1"), (b, "2")):
                area_um2 = self.listing.value(part.listing_name, f"a{side}") * 1e12
                perimeter_um = self.listing.value(part.listing_name, f"p{side}") * 1e6
                self.network.capacitance(end, body, per_area * area_um2 + per_length * perimeter_um)
        return ohm

    def _stamp_cmim(self, part):
        """The kit's cmim: its series 55 mOhm, then the capacitor from an inner node."""
        a, b = (self.circuit.net(net) for net in part.nets[:2])
        inner = f"{part.label}.1"
        farad = self.listing.value(f"c.{part.label}.", "capacitance")
        ohm = self.listing.value(f"r.{part.label}.", "ac")
        self.network.conductance(a, inner, 1 / ohm)
        self._thermal_noise(a, inner, 1 / ohm, part.label)
        self.network.capacitance(inner, b, farad)
        return farad

    def _stamp(self, part):
        if part.kind in ("R", "resistor"):
            return self._stamp_resistor(part)
        if part.kind == "cmim":
            return self._stamp_cmim(part)
        if part.kind == "C":
            farad = self.listing.value(part.listing_name, "capacitance")
            self.network.capacitance(*(self.circuit.net(net) for net in part.nets), farad)
            return farad
        raise MeasureError(f"{part.label}: no stage places this {part.kind}")

    def _stamp_all(self, parts):
        return sum(self._stamp(part) for part in parts)

    def _stamp_inductor(self, inductor, loss):
        henry = self.listing.value(inductor.listing_name, "inductance")
        self.network.inductors([tuple(self.circuit.net(net) for net in inductor.nets)], [[henry]])
        return henry, self._stamp_resistor(loss)

    # TRANSISTORS

    def _transistors(self):
        """Fingers summed by the nets they join in the sense they conduct. PSP lists every value in
        that sense and flags the fingers drawn the other way round with sdint = -1."""
        groups = {}
        for part in [part for part in self._pool if part.kind == "mos"]:
            self._pool.remove(part)
            values = {name: self.listing.value(part.listing_name, name) for name in MOS_VALUES}
            drain, gate, source, bulk = (self.circuit.net(net) for net in part.nets[:4])
            if values["sdint"] < 0:
                drain, source = source, drain
            group = groups.setdefault((part.model, drain, gate, source, bulk), {
                "fingers": 0, "gate_siemens": 0.0, "cross": 0.0, "op": values,
                "sums": dict.fromkeys(SUMMED_MOS_VALUES, 0.0)})
            group["fingers"] += 1
            for name in SUMMED_MOS_VALUES:
                group["sums"][name] += values[name]
            group["gate_siemens"] += 1 / values["rg"] if values["rg"] > 0 else math.inf
            group["cross"] += values["cigid"] * math.sqrt(values["sig"] * values["sid"])

        lookup = {tuple(self._own(net) for net in nets): name for name, nets in NAMED_DEVICES.items()}
        self._device_nets = {}
        for (model, drain, gate, source, bulk), group in groups.items():
            name = lookup.pop((drain, gate, source), None)
            if name is None:
                name = "_".join([model.split("_")[-1]] + [self.public(net).replace(".", "_")
                                                           for net in (gate, drain, source)])
            values = dict(group["sums"])
            op = group["op"]
            values.update({key: op[key] for key in ("vgs", "vds", "vsb", "lp_ef", "lp_efedge")})
            values["rg"] = 1 / group["gate_siemens"] if group["gate_siemens"] > 0 else 0.0
            noise = values["sig"] * values["sid"]
            values["cigid"] = group["cross"] / math.sqrt(noise) if noise > 0 else 0.0
            internal = f"{name}.gp" if values["rg"] > 0 else gate
            self._device_nets[name] = (drain, gate, internal, source, bulk)
            self.devices[name] = Device(name, model, *(self.public(net) for net in (drain, gate, source, bulk)),
                                        self.public(internal), group["fingers"], values)
        if lookup:
            raise MeasureError(f"no transistor for {', '.join(sorted(lookup.values()))} in the netlist")
        self._placed_devices = set()

    def _stamp_device(self, name):
        """PSP's small-signal model: gate resistance, charge matrix, overlaps, junctions, gm, gmb, gds."""
        v, net = self.devices[name].values, self.network
        d, g, gp, s, b = self._device_nets[name]
        if gp != g:
            net.conductance(g, gp, 1 / v["rg"])
            self._thermal_noise(g, gp, 1 / v["rg"], f"{name} gate resistance")
        net.charge_matrix((d, gp, s, b), [
            [v["cdd"], -v["cdg"], -v["cds"], -v["cdb"]],
            [-v["cgd"], v["cgg"], -v["cgs"], -v["cgb"]],
            [-v["csd"], -v["csg"], v["css"], -v["csb"]],
            [-v["cbd"], -v["cbg"], -v["cbs"], v["cbb"]]])
        net.capacitance(gp, s, v["cgsol"])
        net.capacitance(gp, d, v["cgdol"])
        net.capacitance(s, b, v["cjs"])
        net.capacitance(d, b, v["cjd"])
        net.conductance(s, b, v["gjs"])
        net.conductance(d, b, v["gjd"])
        net.transconductance(d, s, gp, s, v["gm"])
        net.transconductance(d, s, d, s, v["gds"])
        net.transconductance(d, s, b, s, v["gmb"])

        # PSP drives the induced gate noise and part of the drain noise from one source: the gate
        # current leaves through the source and the drain half each, and the drain part is in phase
        correlation = min(max(v["cigid"], 0.0), 1.0)
        drain_part = correlation * math.sqrt(v["sid"])

        def shared(frequency):
            gate = np.sqrt(v["sig"]) * frequency / GATE_NOISE_REFERENCE_HZ
            return {gp: -1j * gate, s: 0.5j * gate + drain_part, d: 0.5j * gate - drain_part}

        def channel(frequency):
            density = (v["sid"] * (1 - correlation ** 2) + v["sidedge"]
                       + v["sfl"] / frequency ** v["lp_ef"] + v["sfledge"] / frequency ** v["lp_efedge"])
            return {d: -np.sqrt(density), s: np.sqrt(density)}

        net.add_noise(f"{name} channel and induced gate", shared)
        net.add_noise(f"{name} channel", channel)
        self._placed_devices.add(name)

    # STAGES

    def _ports(self):
        """The model's own 50 Ohm ports in place of the deck's port sources. A deck with no port at
        RFOUT is in mixer drive, and its output is the bench mixer's input."""
        ports = [sorted(nodes) for nodes in self.circuit.ports]
        if [GROUND, "rfin"] not in ports:
            raise MeasureError("the deck has no port at rfin")
        self.network.conductance("rfin", GROUND, 1 / PORT_OHM)
        self.mixer_drive = [GROUND, "rfout"] not in ports
        if not self.mixer_drive:
            self.network.conductance("rfout", GROUND, 1 / PORT_OHM)
        elif MIXER_INPUT not in self._nets:
            raise MeasureError(f"the deck has neither a port at rfout nor a net {MIXER_INPUT}")
        self.output = MIXER_INPUT if self.mixer_drive else "rfout"

    def _input_network(self):
        """C_in, Lg with its loss, M1's gate resistance into G1, and Ls with its loss."""
        q = self.quantities
        q["C_in"] = self._stamp_all(self._take("cmim", "rfin", "gl"))
        inductor, loss, lg_end = self._take_inductor("gl")
        q["Lg"], q["R_Lg"] = self._stamp_inductor(inductor, loss)
        q["R_gate"] = self._stamp_all(self._take("R", lg_end, "g1", count=1))
        inductor, loss, _ = self._take_inductor("s1")
        q["Ls"], q["R_Ls"] = self._stamp_inductor(inductor, loss)

    def _cascode_node(self):
        """C_d1 and Lm on D1, then M2a, M2c and M2d from S2, each gate on its cmim, and R_G2 to VDD.
        The device that GAIN turns off keeps its listed capacitances and leakage."""
        q = self.quantities
        q["C_d1"] = self._stamp_all(self._take("cmim", "d1", GROUND))
        inductor, loss, _ = self._take_inductor("d1")
        q["Lm"], q["R_Lm"] = self._stamp_inductor(inductor, loss)
        for name in ("m2a", "m2c", "m2d"):
            self._stamp_device(name)
        q["R_G2"] = self._stamp_all(self._take("resistor", "vdd", "g2"))
        q["C_g2"] = self._stamp_all(self._take("cmim", "g2", GROUND))
        q["C_g2c"] = self._stamp_all(self._take("cmim", "g2c", GROUND))
        q["C_g2d"] = self._stamp_all(self._take("cmim", "g2d", GROUND))

    def _tcoil_load(self):
        """La from VDD to the tap and Lb on to TE, coupled, with their losses, then R_T and C_T."""
        q = self.quantities
        la, loss_a, tap = self._take_inductor("vdd")
        lb, loss_b, te = self._take_inductor("tap")
        if (tap, te) != (self._own("tap"), self._own("te")):
            raise MeasureError(f"the T-coil runs from vdd to {tap} and {te}, not to tap and te")
        coupling = [part for part in self._pool if part.kind == "K"
                    and set(part.nets) == {la.listing_name, lb.listing_name}]
        if len(coupling) != 1:
            raise MeasureError(f"{len(coupling)} couplings between {la.label} and {lb.label}, one expected")
        self._pool.remove(coupling[0])
        q["La"] = self.listing.value(la.listing_name, "inductance")
        q["Lb"] = self.listing.value(lb.listing_name, "inductance")

        # ngspice lists the coupling as the mutual inductance k sqrt(La Lb)
        q["M"] = self.listing.value(coupling[0].listing_name, "k")
        if abs(q["M"]) >= math.sqrt(q["La"] * q["Lb"]):
            raise MeasureError(f"the T-coil's mutual inductance {q['M']:g} H reaches sqrt(La Lb)")
        q["k"] = q["M"] / math.sqrt(q["La"] * q["Lb"])
        branches = [tuple(self.circuit.net(net) for net in part.nets) for part in (la, lb)]
        self.network.inductors(branches, [[q["La"], q["M"]], [q["M"], q["Lb"]]])
        q["R_La"] = self._stamp_resistor(loss_a)
        q["R_Lb"] = self._stamp_resistor(loss_b)
        q["R_T"] = self._stamp_all(self._take("resistor", "te", "tcap"))
        q["C_T"] = self._stamp_all(self._take("cmim", "tcap", GROUND))

    def _tap(self):
        """C_c from the tap to the follower's gate, R_G3 to VDD and the stopper into g3s."""
        q = self.quantities
        q["C_c"] = self._stamp_all(self._take("cmim", "tap", "g3"))
        q["R_G3"] = self._stamp_all(self._take("resistor", "vdd", "g3"))
        q["R_stop"] = self._stamp_all(self._take("resistor", "g3", "g3s"))

    def _follower(self):
        """M3 into buf with the sink's two sections, each on its own rsil, then C_out to RFOUT.
        The PAD switch under M4B and the bleed are placed with the remaining parts."""
        q = self.quantities
        self._stamp_device("m3")
        self._stamp_device("m4a")
        self._stamp_device("m4b")
        q["R_M4A"] = self._stamp_all(self._take("resistor", "m4a_source", GROUND))
        q["R_M4B"] = self._stamp_all(self._take("resistor", "m4b_source", "m4b_switch"))
        q["C_out"] = self._stamp_all(self._take("cmim", "buf", "rfout"))

    def _bias(self):
        """MB with R_MB, nbias with its cmim, R_B to G1, and R_sink to nsink with its cmim."""
        q = self.quantities
        self._stamp_device("mb")
        q["R_MB"] = self._stamp_all(self._take("resistor", "mb_source", GROUND))
        q["C_bias"] = self._stamp_all(self._take("cmim", "nbias", GROUND))
        q["R_B"] = self._stamp_all(self._take("resistor", "nbias", "g1"))
        q["R_sink"] = self._stamp_all(self._take("resistor", "nbias", "nsink"))
        q["C_sink"] = self._stamp_all(self._take("cmim", "nsink", GROUND))

    def _supply(self):
        """The bond wire from the ideal source, the decoupling cmim and the R-C damping on VDD."""
        q = self.quantities
        q["C_vdd"] = self._stamp_all(self._take("cmim", "vdd", GROUND))
        q["R_damp"] = self._stamp_all(self._take("resistor", "vdd", "damping"))
        q["C_damp"] = self._stamp_all(self._take("cmim", "damping", GROUND))
        vdd = self._own("vdd")
        bond = [part for part in self._pool if part.kind == "L" and vdd in map(self.circuit.net, part.nets)]
        if len(bond) != 1:
            raise MeasureError(f"{len(bond)} inductors feed vdd, one expected")
        self._pool.remove(bond[0])
        q["L_bond"] = self.listing.value(bond[0].listing_name, "inductance")
        self.network.inductors([tuple(self.circuit.net(net) for net in bond[0].nets)], [[q["L_bond"]]])
        feed = [net for net in bond[0].nets if self.circuit.net(net) != vdd][0]
        q["R_bond"] = self._stamp_all(self._take("R", feed, GROUND, count=1))

    def _remaining(self):
        """Every part that no stage names: the enable switches, the GAIN inverters, the dummies, the
        bench reference, the extracted coupling capacitors and the outside wires. The floating nets
        of the resistor bodies stay nodes of their own, so their coupling is kept whole."""
        for name in self.devices:
            if name not in self._placed_devices:
                self._stamp_device(name)
        for part in list(self._pool):
            self._stamp(part)
            self._pool.remove(part)

    # ANALYSES

    def solve(self, frequency_hz, emf=1.0, currents=None):
        """Node voltages for an EMF in the 50 Ohm source at RFIN, RFOUT loaded by 50 Ohm, and currents
        {net: amps} injected from ground: {net: complex volts}, arrays for an array of frequencies."""
        scalar = np.ndim(frequency_hz) == 0
        frequency = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
        injected = {self.net("rfin"): emf / PORT_OHM}
        for name, current in (currents or {}).items():
            merged = self.net(name)
            injected[merged] = injected.get(merged, 0) + current
        solution = self.network.solve(frequency, injected)
        voltages = {self.public(net): solution[:, row] for net, row in self.network.index.items()}
        zero = np.zeros(len(frequency), dtype=complex)
        for net, merged in self.circuit.aliases.items():
            voltages.setdefault(self.public(net), voltages.get(self.public(merged), zero))
        return {net: value[0] if scalar else value for net, value in voltages.items()}

    def voltage_gain(self, frequency):
        """2 V_out / EMF from the 50 Ohm source, the reference of S21. In mixer drive V_out is the
        mixer's input, otherwise RFOUT into its port."""
        frequency = np.asarray(frequency, dtype=float)
        voltages = self.network.solve(frequency, {self.net("rfin"): 1 / PORT_OHM})
        return 2 * voltages[:, self.network.index[self.net(self.output)]]

    def s_parameters(self, frequency):
        """The two-port between 50 Ohm ports, as a scikit-rf Network."""
        if self.mixer_drive:
            raise MeasureError("in mixer drive RFOUT has no port, so the model gives no S-parameters")
        frequency = np.asarray(frequency, dtype=float)
        ports = [self.network.index[self.net(name)] for name in ("rfin", "rfout")]
        s = np.empty((len(frequency), 2, 2), dtype=complex)
        for column, driven in enumerate(("rfin", "rfout")):
            voltages = self.network.solve(frequency, {self.net(driven): 1 / PORT_OHM})
            for row, index in enumerate(ports):
                s[:, row, column] = 2 * voltages[:, index] - (row == column)
        return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=PORT_OHM)

    def noise_shares(self, frequency):
        """Output noise density at the output (V^2/Hz) of each source, the source resistor's at 290 K last."""
        frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
        shares = self.network.output_noise(frequency, self.net(self.output))
        transfer = self.network.solve(frequency, {self.net(self.output): 1.0}, transpose=True)
        at_input = transfer[:, self.network.index[self.net("rfin")]]
        shares["source at 290 K"] = np.abs(at_input) ** 2 * 4 * BOLTZMANN * T0 / PORT_OHM
        return shares

    def noise_figure_db(self, frequency):
        """NF with the source at 290 K and every other source at its own temperature (the IEEE definition)."""
        shares = self.noise_shares(frequency)
        source = shares.pop("source at 290 K")
        return 10 * np.log10(1 + sum(shares.values()) / source)

    def load_impedance(self, frequency):
        """Z_e, seen from M2's drain into TE with the amplifier biased and both ports terminated."""
        te = self.net("te")
        return self.network.solve(frequency, {te: 1.0})[:, self.network.index[te]]

    def resonances(self, frequency=LOAD_SWEEP_HZ):
        """The low (parallel, phase of Z_e falling) and high (series, rising) resonances, GHz and Q."""
        impedance = self.load_impedance(frequency)
        low_ghz, low_q, _ = load_post.phase_crossing(frequency, impedance, load_post.FALLING,
                                                     load_post.SEARCH_FROM_HZ)
        high_ghz, high_q, _ = load_post.phase_crossing(frequency, impedance, load_post.RISING, low_ghz * 1e9)
        return {"low_ghz": low_ghz, "low_q": low_q, "high_ghz": high_ghz, "high_q": high_q}
