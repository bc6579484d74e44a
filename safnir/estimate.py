"""Delay, switching energy and leakage of a sized netlist, predicted from the device fits alone."""

import argparse
import math
import re
import sys
import time as clock
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import fit as fits_module
from . import flavour as flavour_rule
from . import sweep as sweep_module
from .fit import FitError, FitTable
from .netlist import logical_lines

ROOT = Path(__file__).resolve().parents[1]
FITS = ROOT / "data" / "fits.csv"
CONSTANTS = ROOT / "data" / "delay_constants.toml"
# model: polarity (+1 NMOS) and threshold flavour, from the flavour rule's table
MODELS = {model: (1 if polarity == "nmos" else -1, "low_threshold" if low else "standard")
          for model, (polarity, low) in flavour_rule.MODELS.items()}
FLAVOURS = ("standard", "low_threshold")
STACK_LENGTH_UM = 1.0  # a longer device is a stack of devices of this length
GROUND = ("0", "vss", "gnd")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.IGNORECASE)

# SOLVER
SOLVER_GMIN_S = 1e-18  # keeps a node between two off devices solvable; far under every leakage read
STEP_LIMIT_VT = 4.0  # largest Newton step, in thermal voltages
NEWTON_ITERATIONS = 100
CURRENT_TOLERANCE_A = 1e-17
VOLTAGE_TOLERANCE_V = 1e-7
FIRST_STEP_S = 1e-10
STEP_GROWTH = 1.4
HOLD_S = 1e-3  # a hold this long stands for a steady state
SETTLE_BAND = 0.1  # a node is settled within this fraction of the supply of its final level


class EstimateError(ValueError):
    """A netlist, deck, fit or constant that the estimator cannot use."""


# NUMBERS
def spice_value(text, params, where):
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        name = text[1:-1].strip().lower()
        if name not in params:
            raise EstimateError(f"{where}: parameter {name} is not given")
        return params[name]
    match = NUMBER.fullmatch(text)
    if not match:
        raise EstimateError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


# NETLIST
@dataclass(frozen=True)
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    w_um: float
    l_um: float


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)


@dataclass
class Source:
    net: str
    points: list  # (time in s, volts), time increasing


@dataclass
class Deck:
    subcircuits: dict
    instances: list
    sources: dict
    loads: dict  # net: farads to ground or to a fixed net
    supply: str
    vdd: float


def read_subcircuits(text, origin, subcircuits=None):
    """Subcircuits of a netlist by name, added to `subcircuits`, and the lines outside them up to
    the control section, each as (line number, words)."""
    subcircuits = {} if subcircuits is None else subcircuits
    outside = []
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        where = f"{origin} line {number}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise EstimateError(f"{where}: .subckt inside a subcircuit or without a name")
            current = Subcircuit(words[1].lower(), [word.lower() for word in words[2:]])
        elif keyword == ".ends":
            if current is None:
                raise EstimateError(f"{where}: .ends without .subckt")
            subcircuits[current.name] = current
            current = None
        elif current is None:
            if keyword == ".control":
                break
            outside.append((number, words))
        elif keyword.startswith("x"):
            current_line(current, words, where)
        elif keyword[0] in "cr":
            raise EstimateError(f"{where}: {words[0]} is not a device; a cell netlist holds transistors only")
        else:
            raise EstimateError(f"{where}: cannot read {line.strip()!r}")
    if current is not None:
        raise EstimateError(f"{origin}: .subckt {current.name} has no .ends")
    return subcircuits, outside


def current_line(circuit, words, where):
    values = [word for word in words[1:] if "=" in word]
    nets = [word.lower() for word in words[1:] if "=" not in word]
    if not values:
        circuit.instances.append((words[0].lower(), nets[:-1], nets[-1]))
        return
    if len(nets) != 5 or nets[4] not in MODELS:
        raise EstimateError(f"{where}: {words[0]} is not 'name d g s b model w= l=' with a model of the flavour rule")
    sizes = {}
    for word in values:
        key, value = word.lower().split("=", 1)
        sizes[key] = value
    if set(sizes) - {"w", "l", "nf", "m"} or sizes.get("nf", "1") != "1" or sizes.get("m", "1") != "1":
        raise EstimateError(f"{where}: {words[0]} has parameters other than w and l, or nf or m above 1")
    if "w" not in sizes or "l" not in sizes:
        raise EstimateError(f"{where}: {words[0]} has no w or no l")
    w_um = spice_value(sizes["w"], {}, where)
    l_um = spice_value(sizes["l"], {}, where)
    circuit.devices.append(Device(words[0].lower(), nets[4], nets[0], nets[1], nets[2], nets[3], w_um, l_um))


def flatten(subcircuits, cell, nets, prefix=""):
    """Devices of `cell`, inner nets named INSTANCE_..._NET as the extraction names them."""
    if cell not in subcircuits:
        raise EstimateError(f"no subcircuit {cell}")
    circuit = subcircuits[cell]
    if len(nets) != len(circuit.ports):
        raise EstimateError(f"{cell} has {len(circuit.ports)} ports, {len(nets)} given")
    mapping = dict(zip(circuit.ports, nets))

    # Node 0 is global in ngspice, so it stays ground inside every subcircuit.
    def net(name):
        return "0" if name == "0" else mapping.get(name, prefix + name)

    devices = [Device(prefix + device.name, device.model, net(device.drain), net(device.gate), net(device.source),
                      net(device.body), device.w_um, device.l_um) for device in circuit.devices]
    for name, inner_nets, inner_cell in circuit.instances:
        devices += flatten(subcircuits, inner_cell, [net(item) for item in inner_nets], f"{prefix}{name}_")
    return devices


def stacked(devices):
    """Each device longer than 1 um as a stack of 1 um devices with named inner nodes."""
    result = []
    for device in devices:
        if device.l_um <= STACK_LENGTH_UM + 1e-9:
            result.append(device)
            continue
        count = round(device.l_um / STACK_LENGTH_UM)
        if not math.isclose(count * STACK_LENGTH_UM, device.l_um, abs_tol=1e-6):
            raise EstimateError(f"{device.name}: L = {device.l_um:g} um is not a whole number of "
                                f"{STACK_LENGTH_UM:g} um devices")
        nodes = [device.drain] + [f"{device.name}#{k}" for k in range(1, count)] + [device.source]
        for k in range(count):
            result.append(Device(f"{device.name}#{k}", device.model, nodes[k], device.gate, nodes[k + 1],
                                 device.body, device.w_um, STACK_LENGTH_UM))
    return result


# DECK
def waveform(words, params, where):
    """Points of a DC, PULSE or PWL source; PULSE is unrolled to `stop`."""
    text = " ".join(words)
    match = re.fullmatch(r"(?i)\s*(pwl|pulse)\s*\((.*)\)\s*", text)
    if not match:
        fields = [word for word in words if word.lower() != "dc"]
        if len(fields) != 1:
            raise EstimateError(f"{where}: a source must be DC, PULSE or PWL")
        return ("dc", [spice_value(fields[0], params, where)])
    kind = match.group(1).lower()
    values = [spice_value(item, params, where) for item in match.group(2).replace(",", " ").split()]
    return (kind, values)


def read_deck(path, params, cells=()):
    """A bench deck: its sources, loads and instances, with the cell netlists it instantiates."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path}: no deck")
    text = path.read_text()
    subcircuits = {}
    for cell_path in cells:
        cell_path = Path(cell_path)
        if not cell_path.is_file():
            raise EstimateError(f"{cell_path}: no cell netlist")
        read_subcircuits(cell_path.read_text(), str(cell_path), subcircuits)
    _, outside = read_subcircuits(text, str(path), subcircuits)

    params = {key.lower(): value for key, value in params.items()}
    instances, raw_sources, loads = [], {}, {}
    for number, words in outside:
        where = f"{path} line {number}"
        keyword = words[0].lower()
        if keyword.startswith(".") or keyword.startswith("r"):
            continue
        if keyword.startswith("v"):
            if len(words) < 4:
                raise EstimateError(f"{where}: a source needs two nets and a value")
            positive, negative = words[1].lower(), words[2].lower()
            if negative not in GROUND:
                raise EstimateError(f"{where}: source {words[0]} is not referred to ground")
            raw_sources[positive] = waveform(words[3:], params, where)
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise EstimateError(f"{where}: a capacitor is 'name net net value'")
            farads = spice_value(words[3], params, where)
            for net in (words[1].lower(), words[2].lower()):
                if net not in GROUND:
                    loads[net] = loads.get(net, 0.0) + farads
        elif keyword.startswith("x"):
            if any("=" in word for word in words):
                raise EstimateError(f"{where}: {words[0]} is a device at the top of the deck; the estimator "
                                    f"reads devices inside subcircuits only")
            nets = [word.lower() for word in words[1:]]
            instances.append((keyword, nets[:-1], nets[-1]))
        else:
            raise EstimateError(f"{where}: cannot read {' '.join(words)!r}")
    if "vdd" not in raw_sources or raw_sources["vdd"][0] != "dc":
        raise EstimateError(f"{path}: no constant supply source on net vdd")
    vdd = raw_sources["vdd"][1][0]
    stop = stop_time(text, path)
    sources = {net: Source(net, points(kind, values, f"{path} source on {net}", stop))
               for net, (kind, values) in raw_sources.items()}
    if not instances:
        raise EstimateError(f"{path}: no instance to estimate")
    return Deck(subcircuits, instances, sources, loads, "vdd", vdd)


def tran_line(text, path):
    """The deck's tran line."""
    match = re.search(r"(?im)^\s*tran\s+.*$", text)
    if not match:
        raise EstimateError(f"{path}: no tran line")
    return match.group(0).strip()


def stop_time(text, path):
    """Stop time of the deck's transient."""
    words = tran_line(text, path).split()
    if len(words) < 3:
        raise EstimateError(f"{path}: the tran line gives no stop time")
    return spice_value(words[2], {}, f"{path} tran line")


def points(kind, values, where, stop):
    if kind == "dc":
        return [(0.0, values[0])]
    if kind == "pwl":
        if len(values) < 2 or len(values) % 2:
            raise EstimateError(f"{where}: PWL needs time and value pairs")
        pairs = list(zip(values[::2], values[1::2]))
        if any(later[0] < earlier[0] for earlier, later in zip(pairs, pairs[1:])):
            raise EstimateError(f"{where}: PWL times go backwards")
        return pairs
    if len(values) != 7:
        raise EstimateError(f"{where}: PULSE needs seven values")
    low, high, delay, rise, fall, width, period = values
    pairs = [(0.0, low)]
    start = delay
    while start < stop:
        pairs += [(start, low), (start + rise, high), (start + rise + width, high),
                  (start + rise + width + fall, low)]
        start += period
    return pairs


def crossings_of(source, level):
    """Times, directions (+1 rising), ramp ends and ramp lengths at which a source crosses `level`."""
    found = []
    for (t0, v0), (t1, v1) in zip(source.points, source.points[1:]):
        if (v0 - level) * (v1 - level) < 0 or (v1 == level and v0 != level):
            share = (level - v0) / (v1 - v0)
            found.append((t0 + share * (t1 - t0), 1 if v1 > v0 else -1, t1, t1 - t0))
    return found


def level_of(source, when):
    times = [point[0] for point in source.points]
    values = [point[1] for point in source.points]
    return float(np.interp(when, times, values))


# WIRING
def wiring(path):
    """Capacitance per net of an extracted subcircuit, pieces NET__* summed into NET."""
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path}: no extracted netlist")
    totals = {}
    found = False
    for number, line in logical_lines(path.read_text()):
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise EstimateError(f"{path} line {number}: a capacitor is 'name net net value'")
        farads = spice_value(words[3], {}, f"{path} line {number}")
        found = True
        for net in words[1:3]:
            base = net.lower().split("__")[0]
            totals[base] = totals.get(base, 0.0) + farads
    if not found:
        raise EstimateError(f"{path}: no capacitors; an extracted netlist with wiring capacitance is needed")
    return totals


# CONSTANTS
def load_constants(path=CONSTANTS):
    path = Path(path)
    if not path.is_file():
        raise EstimateError(f"{path}: no delay constants")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise EstimateError(f"{path}: {error}") from None
    constants = {}
    for flavour in FLAVOURS:
        section = table.get(flavour)
        if not isinstance(section, dict):
            raise EstimateError(f"{path}: flavour {flavour} has no table [{flavour}] with its constant")
        value = section.get("constant")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 10:
            raise EstimateError(f"{path}: no constant between 0 and 10 for flavour {flavour}")
        constants[flavour] = value
    return constants


# CIRCUIT
class Circuit:
    """A flattened deck with its fits at one corner, temperature and supply."""

    def __init__(self, deck, fits, corner, temp_c, wiring_f=None, wiring_instance="xdut"):
        self.deck = deck
        self.vdd = deck.vdd
        self.corner = corner
        self.temp_c = temp_c
        self.vt = fits_module.BOLTZMANN_V_PER_K * (temp_c + fits_module.KELVIN_AT_0C)

        devices = []
        for name, nets, cell in deck.instances:
            devices += flatten(deck.subcircuits, cell, nets, f"{name}_" if name != wiring_instance else "")
        self.devices = stacked(devices)

        names = {"0"}
        for device in self.devices:
            names.update((device.drain, device.gate, device.source, device.body))
        names.update(deck.sources)
        names = sorted(names - {"vss", "gnd"})
        self.index = {name: k for k, name in enumerate(names)}
        for alias in ("vss", "gnd"):
            self.index[alias] = self.index["0"]
        self.names = names
        self.fixed = np.zeros(len(names), bool)
        self.fixed[self.index["0"]] = True
        for net in deck.sources:
            self.fixed[self.index[net]] = True
        self.free = np.nonzero(~self.fixed)[0]

        self.parameters(fits)
        self.capacitance(wiring_f or {}, wiring_instance)
        self.channels()

    def parameters(self, fits):
        count = len(self.devices)
        self.drain = np.array([self.index[device.drain] for device in self.devices])
        self.gate = np.array([self.index[device.gate] for device in self.devices])
        self.source = np.array([self.index[device.source] for device in self.devices])
        self.polarity = np.array([MODELS[device.model][0] for device in self.devices], float)
        self.body = np.array([self.index[device.body] for device in self.devices])
        floating = sorted({device.body for device in self.devices if not self.fixed[self.index[device.body]]})
        if floating:
            raise EstimateError(f"device bodies on {', '.join(floating)}, which no source holds")
        self.flavour = [MODELS[device.model][1] for device in self.devices]
        values = np.zeros((count, 9))
        self.fit_of = []
        for k, device in enumerate(self.devices):
            try:
                found = fits.get(device.model.replace("sky130_fd_pr__", ""), device.l_um, device.w_um,
                                 self.corner, self.temp_c)
            except FitError as error:
                raise EstimateError(f"{device.name}: {error}") from None
            fitted = [found.n, found.vth0, found.eta, found.ucox, found.floor, found.cg0, found.cg1, found.cj]
            if not all(math.isfinite(value) for value in fitted):
                raise EstimateError(f"{device.name}: the fit of {device.model} W = {device.w_um:g} um "
                                    f"L = {device.l_um:g} um at {self.corner} has a missing value")
            values[k, :8] = fitted
            values[k, 8] = found.ucox * (device.w_um / device.l_um) * (found.n - 1)
            self.fit_of.append(found)
        (self.n, self.vth0, self.eta, self.ucox, self.floor, self.cg0, self.cg1, self.cj,
         self.i0_per_vt2) = values.T
        self.w = np.array([device.w_um for device in self.devices])
        self.l = np.array([device.l_um for device in self.devices])
        nvt = self.n * self.vt
        pinch = self.vdd - self.vth0 + self.eta * self.vdd / 2
        forward = np.logaddexp(0, pinch / (2 * nvt)) ** 2
        reverse = np.logaddexp(0, (pinch - self.n * self.vdd / 2) / (2 * nvt)) ** 2
        self.full_current = self.i0_per_vt2 * self.vt ** 2 * (forward - reverse)  # gate on, VDS vdd / 2

    def capacitance(self, wiring_f, wiring_instance):
        size = len(self.names)
        gate = np.zeros(size)
        junction = np.zeros(size)
        np.add.at(gate, self.gate, 0.5 * (self.cg0 + self.cg1) * self.w * self.l)
        np.add.at(junction, self.drain, self.cj * self.w)
        np.add.at(junction, self.source, self.cj * self.w)
        wire = np.zeros(size)
        ports = {}
        for name, nets, cell in self.deck.instances:
            if name == wiring_instance:
                ports = dict(zip(self.deck.subcircuits[cell].ports, nets))
        for net, farads in wiring_f.items():
            net = ports.get(net, net)
            if net not in self.index:
                raise EstimateError(f"the extracted netlist has wiring on {net}, which the cell's netlist lacks")
            wire[self.index[net]] += farads
        for net, farads in self.deck.loads.items():
            if net not in self.index:
                raise EstimateError(f"load on net {net}, which no device or source touches")
            wire[self.index[net]] += farads
        self.gate_f, self.junction_f, self.wire_f = gate, junction, wire
        self.cap = gate + junction + wire

    def channels(self):
        """Channel-connected groups of free nodes, joined through device channels."""
        parent = list(range(len(self.names)))

        def root(k):
            while parent[k] != k:
                parent[k] = parent[parent[k]]
                k = parent[k]
            return k

        for d, s in zip(self.drain, self.source):
            if not self.fixed[d] and not self.fixed[s]:
                parent[root(d)] = root(s)
        groups = {}
        for k in self.free:
            groups.setdefault(root(k), []).append(k)
        self.group_of = {}
        for members in groups.values():
            members = np.array(sorted(members))
            for k in members:
                self.group_of[k] = members
        self.touching = {}
        for k, (d, g, s) in enumerate(zip(self.drain, self.gate, self.source)):
            for node in (d, s):
                self.touching.setdefault(node, []).append(k)

    # DEVICE CURRENTS
    def currents(self, voltages, derivatives=True):
        """Drain-to-source current of every device, and its derivatives by gate, drain and source.

        The fit is continued as a forward less a reverse current, each taken from its terminal's
        voltage against the body. With the source on the body this is the fitted model in weak
        inversion, and it gives the linear region and the body effect of a stacked device from the
        fitted n alone.
        """
        p = self.polarity
        body = p * voltages[self.body]
        a, b = p * voltages[self.drain] - body, p * voltages[self.source] - body
        g = p * voltages[self.gate] - body
        forward = a >= b
        low, high = np.minimum(a, b), np.maximum(a, b)
        nvt = self.n * self.vt
        pinch = g - self.vth0 + self.eta * (high - low)
        forward_x = (pinch - self.n * low) / (2 * nvt)
        reverse_x = (pinch - self.n * high) / (2 * nvt)
        forward_soft, reverse_soft = np.logaddexp(0, forward_x), np.logaddexp(0, reverse_x)
        i0 = self.i0_per_vt2 * self.vt ** 2
        f = i0 * (forward_soft ** 2 - reverse_soft ** 2)
        sign = np.where(forward, 1.0, -1.0)
        current = p * sign * f
        if not derivatives:
            return current
        forward_slope = forward_soft * (1 + np.tanh(0.5 * forward_x))
        reverse_slope = reverse_soft * (1 + np.tanh(0.5 * reverse_x))
        by_gate_f = i0 * (forward_slope - reverse_slope) / (2 * nvt)
        by_low = i0 * (-forward_slope * (self.eta + self.n) + reverse_slope * self.eta) / (2 * nvt)
        by_high = i0 * (forward_slope * self.eta - reverse_slope * (self.eta - self.n)) / (2 * nvt)
        by_gate = sign * by_gate_f
        by_drain = np.where(forward, by_high, -by_low)
        by_source = np.where(forward, by_low, -by_high)
        return current, by_gate, by_drain, by_source

    def junctions(self, voltages):
        """Reverse leakage of each drain and source into the body, and its derivative by the node."""
        p = self.polarity
        result = []
        for terminal in (self.drain, self.source):
            reverse = p * (voltages[terminal] - voltages[self.body])
            decay = np.exp(-np.clip(reverse, -0.3, None) / self.vt)
            result.append((terminal, p * self.floor * (1 - decay), self.floor * decay / self.vt))
        return result

    def residual(self, voltages, jacobian=True):
        """Current leaving each node, and its Jacobian over all nodes."""
        size = len(self.names)
        current, by_gate, by_drain, by_source = self.currents(voltages)
        weights = [current, -current]
        nodes = [self.drain, self.source]
        slopes = []
        for terminal, leak, slope in self.junctions(voltages):
            weights += [leak, -leak]
            nodes += [terminal, self.body]
            slopes.append((terminal, slope))
        out = np.bincount(np.concatenate(nodes), np.concatenate(weights), size) + SOLVER_GMIN_S * voltages
        if not jacobian:
            return out
        rows = [self.drain] * 3 + [self.source] * 3
        columns = [self.gate, self.drain, self.source] * 2
        values = [by_gate, by_drain, by_source, -by_gate, -by_drain, -by_source]
        for terminal, slope in slopes:
            rows.append(terminal)
            columns.append(terminal)
            values.append(slope)
        flat = np.concatenate(rows) * size + np.concatenate(columns)
        matrix = np.bincount(flat, np.concatenate(values), size * size).reshape(size, size)
        matrix[np.arange(size), np.arange(size)] += SOLVER_GMIN_S
        return out, matrix

    def newton(self, voltages, unknown, previous=None, step_s=None):
        """Solve the nodes `unknown` for zero net current, the others held; backward Euler if a step is given."""
        voltages = voltages.copy()
        if not len(unknown):
            return voltages, True
        for _ in range(NEWTON_ITERATIONS):
            out, matrix = self.residual(voltages)
            f = out[unknown]
            jac = matrix[np.ix_(unknown, unknown)]
            if step_s is not None:
                f = f + self.cap[unknown] / step_s * (voltages[unknown] - previous[unknown])
                jac = jac + np.diag(self.cap[unknown] / step_s)
            try:
                change = np.linalg.solve(jac, -f)
            except np.linalg.LinAlgError:
                return voltages, False
            largest = np.max(np.abs(change))
            if largest > STEP_LIMIT_VT * self.vt:
                change *= STEP_LIMIT_VT * self.vt / largest
            voltages[unknown] += change
            voltages[unknown] = np.clip(voltages[unknown], -0.2, self.vdd + 0.2)
            if largest < VOLTAGE_TOLERANCE_V and np.max(np.abs(f)) < CURRENT_TOLERANCE_A + 1e-6 * np.max(
                    np.abs(out)):
                return voltages, True
        return voltages, largest < 1e-4

    def settle(self, voltages, duration=HOLD_S):
        """The state reached from `voltages` after `duration` seconds with the inputs held, by backward
        Euler of growing step."""
        unknown = self.free
        voltages = self.march(voltages, unknown, duration)
        for _ in range(len(unknown) + 1):
            found = self.unstable(voltages, unknown)
            if found is None:
                return self.polish(voltages, unknown) if duration >= HOLD_S else voltages
            # Backward Euler at steps longer than a latch's time constant settles on its balanced
            # state, so the latch is tipped along its unstable mode, the same way for the same
            # netlist, and followed at short steps until it has fallen.
            rate, direction = found
            voltages = voltages.copy()
            voltages[unknown] += 0.05 * self.vdd * direction
            voltages = self.march(voltages, unknown, fixed_step=0.5 / rate, count=40)
            voltages = self.march(voltages, unknown, duration)
        raise EstimateError("the steady state stays unstable")

    def march(self, voltages, unknown, duration=HOLD_S, fixed_step=None, count=0):
        step = fixed_step or FIRST_STEP_S
        taken = 0
        elapsed = 0.0
        while True:
            if fixed_step is not None:
                if taken >= count:
                    return voltages
            elif elapsed >= duration * (1 - 1e-9):
                return voltages
            else:
                step = min(step, duration - elapsed)
            solved, converged = self.newton(voltages, unknown, voltages, step)
            if not converged:
                step /= STEP_GROWTH ** 2
                if step < FIRST_STEP_S / 1e3:
                    raise EstimateError("the steady state did not converge")
                continue
            voltages = solved
            taken += 1
            elapsed += step
            if fixed_step is None:
                step *= STEP_GROWTH

    def polish(self, voltages, unknown):
        """The steady state near a long hold's end. The inner node of an off stack takes seconds to
        settle, so the march alone leaves it short; where Newton fails the march's state stands."""
        solved, converged = self.newton(voltages, unknown)
        return solved if converged else voltages

    def unstable(self, voltages, unknown):
        """Rate and unit direction of the fastest growing mode of C dV/dt = -I(V), or None if every mode decays."""
        if not len(unknown):
            return None
        _, matrix = self.residual(voltages)
        jac = matrix[np.ix_(unknown, unknown)]
        rates, vectors = np.linalg.eig(-jac / self.cap[unknown][:, None])
        fastest = int(np.argmax(rates.real))
        if rates[fastest].real <= 1.0:  # growth slower than once a second is no latch
            return None
        vector = vectors[:, fastest].real
        vector /= np.max(np.abs(vector))
        if vector[int(np.argmax(np.abs(vector)))] < 0:
            vector = -vector
        return float(rates[fastest].real), vector

    def supply_current(self, voltages):
        """Current drawn from the supply net in a steady state."""
        out = self.residual(voltages, jacobian=False)
        return float(out[self.index[self.deck.supply]])

    # STAGES
    def drive(self, voltages, node, level):
        """Net current into `node` held at `level`, its channel-connected group solved around it."""
        held = voltages.copy()
        held[node] = level
        group = self.group_of[node]
        unknown = group[group != node]
        solved, converged = self.newton(held, unknown)
        if not converged:
            try:
                solved = self.march(held, unknown)
            except EstimateError:
                raise EstimateError(f"the drive of {self.names[node]} did not converge") from None
        out = self.residual(solved, jacobian=False)
        return -float(out[node] - SOLVER_GMIN_S * level), solved

    def driver(self, voltages, node, rising):
        """Flavour of the device that carries most of the current charging or discharging `node`."""
        current = self.currents(voltages, derivatives=False)
        into = np.zeros(len(self.devices))
        into[self.drain == node] -= current[self.drain == node]
        into[self.source == node] += current[self.source == node]
        if not rising:
            into = -into
        return self.flavour[int(np.argmax(into))], int(np.argmax(into))

    def ramp_shape(self, state, node, cause, rising):
        """Levels of the cause from its old level to its new one, and the share of its full current
        that the device gated by the cause carries into `node` at each, or None if the cause gates no
        device of the group."""
        group = set(self.group_of[node].tolist())
        gated = [k for k in range(len(self.devices)) if self.gate[k] == cause
                 and (self.drain[k] in group or self.source[k] in group)]
        if not gated:
            return None, None
        current = np.abs(self.currents(state, derivatives=False))
        k = max(gated, key=lambda index: current[index])
        if current[k] <= 0:
            return None, None
        new = state[cause]
        old = 0.0 if new > self.vdd / 2 else self.vdd
        levels = np.linspace(old, new, RAMP_POINTS)
        sweep = np.repeat(state[None, :], RAMP_POINTS, axis=0)
        sweep[:, cause] = levels
        along = np.array([abs(self.currents(row, derivatives=False)[k]) for row in sweep])
        return levels, np.clip(along / current[k], 0.0, 1.0)

    def side_of(self, voltages, node, effective):
        """Nodes of the group joined to `node` by devices already on. A device on but too weak to
        carry a tenth of the stage's current joins nothing."""
        group = set(self.group_of[node].tolist())
        gates = voltages[self.gate]
        on = np.where(self.polarity > 0, gates > self.vdd / 2, gates < self.vdd / 2)
        on &= self.full_current >= 0.1 * effective
        side = {node}
        frontier = [node]
        while frontier:
            here = frontier.pop()
            for k in self.touching.get(here, []):
                if not on[k]:
                    continue
                other = int(self.source[k] if self.drain[k] == here else self.drain[k])
                if other in group and other not in side:
                    side.add(other)
                    frontier.append(other)
        side.discard(node)
        return np.array(sorted(side), int)

    def inner_charge(self, voltages, state, node, sense, effective):
        """Charge that nodes on the node's side must give up through the node's path before it
        moves: their step from their levels to the state solved around the node's start. A node
        that its own devices empty faster than the stage's current, towards nets off the side,
        gives up that share of its charge alone."""
        members = self.side_of(voltages, node, effective)
        if not members.size:
            return 0.0
        moves = np.clip(sense * (state[members] - voltages[members]), 0.0, None)
        if not np.any(moves > 0):
            return 0.0
        current = self.currents(voltages, derivatives=False)
        inside = set(members.tolist()) | {node}
        outflow = np.zeros(len(self.names))
        for k in range(len(self.devices)):
            drain, source = int(self.drain[k]), int(self.source[k])
            if drain in members and source not in inside:
                outflow[drain] += current[k]
            if source in members and drain not in inside:
                outflow[source] -= current[k]
        out = np.clip(-sense * outflow[members], 0.0, None)
        share = np.where(out > effective, effective / np.where(out > 0, out, 1.0), 1.0)
        return float(np.sum(self.cap[members] * moves * share))

    def fanin(self, node):
        """Nodes whose change can move `node`: its group and the gates of the devices in it."""
        group = set(self.group_of[node].tolist())
        touching = set()
        for member in group:
            touching.update(self.touching.get(member, []))
        gates = {int(self.gate[k]) for k in touching}
        ends = {int(self.drain[k]) for k in touching} | {int(self.source[k]) for k in touching}
        return group | gates | ends


RAMP_POINTS = 24
SWING_START_POINTS = 3
SWING_MOST_POINTS = 129
LEAD_V = 1e-3  # a node joined to the stage's node and this far ahead of it lies on the driving path
SWING_TOLERANCE = 0.01  # the integral over the swing is refined until it moves by less than this


class LostWrite(Exception):
    """The net current into a node falls to zero or below before the node reaches its level."""

    def __init__(self, level):
        super().__init__(f"the net current stops at {level:.3f} V")
        self.level = level


def interval_times(levels, values, charges=None):
    """dV / I over each interval between solved levels, ln I interpolated, each interval scaled by
    the charge that moves with the node per volt of its own (at least 1)."""
    step = np.abs(np.diff(levels))
    rise = np.diff(np.log(values))
    flat = np.abs(rise) < 1e-9
    parts = np.where(flat, step / values[:-1], step * (1 / values[:-1] - 1 / values[1:]) / np.where(flat, 1.0, rise))
    if charges is not None:
        moved = np.abs(np.diff(charges))
        parts = parts * np.maximum(1.0, moved / np.where(step > 0, step, 1.0))
    return parts


def swing_integral(current_at, start, target, tolerance=SWING_TOLERANCE, most=SWING_MOST_POINTS, charge_at=None):
    """Integral of dV / I(V) from start to target, I being the net current in the direction of the
    swing. ln I is interpolated between points, and the points are doubled until the integral moves
    by less than `tolerance`. A current at or below zero at any point is a lost write. `charge_at`
    gives the charge that moves with the node, in volts of the node's own capacitance."""
    span = target - start
    if span == 0:
        return 0.0
    known = {}

    def current(level):
        if level not in known:
            value = current_at(level)
            if not value > 0:
                raise LostWrite(level)
            known[level] = value
        return known[level]

    def integral(count):
        levels = start + span * np.linspace(0.0, 1.0, count)
        values = np.array([current(float(level)) for level in levels])
        charges = None if charge_at is None else np.array([charge_at(float(level)) for level in levels])
        return float(np.sum(interval_times(levels, values, charges)))

    count = SWING_START_POINTS
    found = integral(count)
    while True:
        count = 2 * count - 1
        if count > most:
            raise EstimateError(f"the integral over the swing from {start:.3f} to {target:.3f} V does not settle "
                                f"within {most} points")
        refined = integral(count)
        if abs(refined - found) < tolerance * refined:
            return refined
        found = refined


CAUSE_POINTS = 64


def after_cause(charge_time, times, levels, shape_levels, shape):
    """Time from the cause's mid-supply crossing until a drive that follows the cause has delivered
    charge_time of its full current. The cause passes `levels` at `times` (from its crossing), the
    drive's share of its full current is `shape` at `shape_levels` of the cause, the drive is off
    before the cause starts, and after the cause's last point it holds its last share."""
    if shape is None or len(times) < 2 or times[-1] <= times[0]:
        return charge_time
    grid = np.linspace(times[0], times[-1], CAUSE_POINTS)
    along = np.interp(grid, times, levels)
    order = np.argsort(shape_levels)
    shares = np.interp(along, np.asarray(shape_levels)[order], np.asarray(shape)[order])
    delivered = np.concatenate(([0.0], np.cumsum(0.5 * (shares[1:] + shares[:-1]) * np.diff(grid))))
    if delivered[-1] >= charge_time:
        return float(np.interp(charge_time, delivered, grid))
    if shares[-1] <= 0:
        return math.inf
    return float(grid[-1] + (charge_time - delivered[-1]) / shares[-1])


@dataclass
class Stage:
    node: str
    rising: bool
    arrival_s: float
    delay_s: float
    cause: str
    flavour: str
    current_a: float
    cap_f: float
    ramp: tuple = None  # times from the mid-supply crossing, and the node's levels at them
    settled_s: float = None  # arrival within a tenth of the supply of the final level
    stalled_v: float = None  # level at which the net current stops, for a lost write


@dataclass
class Group:
    start_s: float
    inputs: dict  # net: (time, new level)
    before: np.ndarray
    after: np.ndarray
    stages: dict = field(default_factory=dict)
    unresolved: list = field(default_factory=list)


class Estimator:
    """Replays a deck's stimulus through the steady states of a circuit and times each change."""

    def __init__(self, circuit, constants, clock="clk"):
        self.circuit = circuit
        self.constants = constants
        self.clock = clock

    def stimulus(self, stop_s):
        """Input changes grouped from one clock edge to the next, or from one change to the next where
        no clock is named: start, stop, the time by which every ramp of the group has ended, and each
        change's mid-supply crossing."""
        half = self.circuit.vdd / 2
        changes = []
        for net, source in self.circuit.deck.sources.items():
            if net == self.circuit.deck.supply:
                continue
            for when, sense, ended, length in crossings_of(source, half):
                if when < stop_s:
                    changes.append((when, net, sense, ended, length))
        changes.sort()
        edges = sorted({change[0] for change in changes if self.clock is None or change[1] == self.clock})
        groups = []
        bounds = [0.0] + edges + [stop_s]
        for start, stop in zip(bounds, bounds[1:]):
            inside = [change for change in changes if start <= change[0] < stop]
            if inside or start == 0.0:
                held = max([change[3] for change in inside], default=start)
                groups.append((start, stop, held, inside))
        return groups

    def replay(self, stop_s, timed=lambda start: True):
        circuit = self.circuit
        voltages = np.full(len(circuit.names), circuit.vdd / 2)
        # Tilt the starting guess by node so that a latch never starts exactly balanced.
        voltages += 1e-3 * np.sin(np.arange(len(circuit.names)))
        for net, source in circuit.deck.sources.items():
            voltages[circuit.index[net]] = level_of(source, 0.0)
        voltages[circuit.index["0"]] = 0.0
        voltages = circuit.settle(voltages)
        history = []
        for start, stop, held, inside in self.stimulus(stop_s):
            before = voltages.copy()
            for net, source in circuit.deck.sources.items():
                voltages[circuit.index[net]] = level_of(source, held)
            voltages = circuit.settle(voltages, stop - start)
            group = Group(start, {net: (when, sense, length) for when, net, sense, _, length in inside}, before,
                          voltages.copy())
            group.stop_s = stop
            group.leakage_a = circuit.supply_current(voltages)
            if inside and timed(start):
                self.time(group)
            history.append(group)
        return history

    def time(self, group):
        """Arrival of every node that changes in a group, each stage timed from its charge and drive."""
        circuit = self.circuit
        vdd = circuit.vdd
        half = vdd / 2
        before, after = group.before, group.after
        self.final = after
        switched = {}
        self.ramps = {}
        for net, (when, sense, length) in group.inputs.items():
            switched[circuit.index[net]] = when
            levels = np.array([before[circuit.index[net]], after[circuit.index[net]]])
            self.ramps[circuit.index[net]] = (np.array([-length / 2, length / 2]), levels)
        current = before.copy()
        for net in group.inputs:
            current[circuit.index[net]] = after[circuit.index[net]]
        pending = [int(k) for k in circuit.free if (before[k] > half) != (after[k] > half)]
        best = {}
        for node in pending:
            causes = [(switched[k], k) for k in circuit.fanin(node) if k in switched]
            if causes:
                self.offer(best, node, current, before[node] < half, *max(causes))
        while pending:
            ready = [node for node in pending if node in best]
            if not ready:
                group.unresolved = [circuit.names[k] for k in pending]
                return
            node = min(ready, key=lambda k: best[k].arrival_s)
            stage = best.pop(node)
            group.stages[stage.node] = stage
            switched[node] = stage.arrival_s
            self.ramps[node] = stage.ramp
            current[node] = after[node]
            pending.remove(node)
            # A node keeps the earliest arrival that any moment of the group gives it.
            for other in pending:
                if node in circuit.fanin(other):
                    self.offer(best, other, current, before[other] < half, stage.arrival_s, node)

    def offer(self, best, node, voltages, rising, when, cause):
        found = self.candidate(node, voltages, rising, when, cause)
        if found is not None and (node not in best or found.arrival_s < best[node].arrival_s):
            best[node] = found

    def candidate(self, node, voltages, rising, when, cause):
        """The stage of `node` if its drive, with the nodes as they are at `when`, moves it the right way.

        The stage's time is k times the charge moved by the net current over the swing, from the
        node's level to mid-supply, k being the constant of the driving device's flavour. Nodes
        between it and its driver, joined by devices already on, move with it as their solved
        levels follow the node's, so their charge is moved by the same current, counted only
        beyond both their present level and their level at the node's start. Inner nodes that the
        same path must empty first add twice their step to the state solved around the node's
        start, because they move through it before the node reaches half of its own swing. The
        drive follows the cause along the cause's ramp. The settled arrival is the same integral
        taken to within a tenth of the supply of the node's final level.
        """
        circuit = self.circuit
        vdd = circuit.vdd
        sense = 1.0 if rising else -1.0
        start = float(voltages[node])
        first, state = circuit.drive(voltages, node, start)
        if sense * first <= 0:
            return None
        known = {start: sense * first}
        # Only nodes ahead of the node at mid-supply, and whose final level is ahead too, lie
        # between it and its driver. Those level with it or behind hang beyond it and are timed
        # as stages of their own, and one that ends behind is only pulled along by the held node.
        side = circuit.side_of(voltages, node, sense * first)
        if side.size and start != vdd / 2:
            ahead = sense * (circuit.drive(voltages, node, vdd / 2)[1][side] - vdd / 2)
            ends = sense * (self.final[side] - vdd / 2)
            side = side[(ahead > LEAD_V) & (ends > LEAD_V)]
        weights = circuit.cap[side] / circuit.cap[node]
        base = sense * np.maximum(sense * voltages[side], sense * state[side])

        def moved(solved):
            return sense * float(np.sum(weights * np.clip(sense * (solved[side] - base), 0.0, None)))

        charges = {start: start + moved(state)}

        def current_at(level):
            if level not in known:
                current, solved = circuit.drive(voltages, node, level)
                known[level] = sense * current
                charges[level] = level + moved(solved)
            return known[level]

        def charge_at(level):
            current_at(level)
            return charges[level]

        flavour, _ = circuit.driver(state, node, rising)
        try:
            crossing = swing_integral(current_at, start, vdd / 2, charge_at=charge_at)
        except LostWrite as lost:
            return Stage(circuit.names[node], rising, math.inf, math.inf, circuit.names[cause], flavour, 0.0,
                         float(circuit.cap[node]), settled_s=math.inf, stalled_v=lost.level)
        effective = abs(vdd / 2 - start) / crossing
        inner = circuit.inner_charge(voltages, state, node, sense, effective)
        scale = self.constants[flavour] * (circuit.cap[node] + 2 * inner / vdd)

        # Later stages follow the node along a ramp over its full swing at the effective drive.
        final = float(self.final[node])
        length = scale * crossing * vdd / abs(vdd / 2 - start)
        ramp = (np.array([-length / 2, length / 2]), np.array([start, final]))
        target = final - sense * SETTLE_BAND * vdd
        settling = math.inf
        if sense * (target - vdd / 2) > 0:
            try:
                settling = swing_integral(current_at, start, target, charge_at=charge_at)
            except (LostWrite, EstimateError):
                pass

        shape_levels, shape = circuit.ramp_shape(state, node, cause, rising)
        cause_times, cause_levels = self.ramps.get(cause) or (np.zeros(1), np.zeros(1))
        delay = after_cause(scale * crossing, cause_times, cause_levels, shape_levels, shape)
        settled = math.inf
        if sense * (target - start) <= 0 or sense * (target - vdd / 2) <= 0:
            settled = when + delay
        elif math.isfinite(settling):
            settled = when + after_cause(scale * settling, cause_times, cause_levels, shape_levels, shape)
        return Stage(circuit.names[node], rising, when + delay, delay, circuit.names[cause], flavour, effective,
                     float(circuit.cap[node]), ramp, settled)

    def path(self, group, node):
        """Stages from the input to `node`, in order."""
        stages = []
        name = node
        while name in group.stages:
            stage = group.stages[name]
            stages.append(stage)
            name = stage.cause
        return list(reversed(stages))

    def energy(self, history, start_s, stop_s):
        """Supply energy from start_s to stop_s: C vdd dV for each node charged from the supply, and leakage."""
        circuit = self.circuit
        vdd = circuit.vdd
        switching = 0.0
        leakage = 0.0
        for group in history:
            if start_s <= group.start_s < stop_s:
                rise = np.clip(group.after - group.before, 0, None)
                charged = self.from_supply(group.after)
                switching += float(np.sum(circuit.cap * rise * charged)) * vdd
            span = min(group.stop_s, stop_s) - max(group.start_s, start_s)
            if span > 0:
                leakage += group.leakage_a * vdd * span
        return switching, leakage

    def from_supply(self, voltages):
        """1 for each node joined to the supply through devices that are on, else 0."""
        circuit = self.circuit
        vdd = circuit.vdd
        gates = voltages[circuit.gate]
        on = np.where(circuit.polarity > 0, gates > vdd / 2, gates < vdd / 2)
        reached = np.zeros(len(circuit.names), bool)
        reached[circuit.index[circuit.deck.supply]] = True
        changed = True
        while changed:
            changed = False
            for k in np.nonzero(on)[0]:
                d, s = circuit.drain[k], circuit.source[k]
                if reached[d] != reached[s] and not (circuit.fixed[d] and circuit.fixed[s]):
                    target = s if reached[d] else d
                    if circuit.fixed[target]:
                        continue
                    reached[target] = True
                    changed = True
        reached[circuit.fixed] = False
        return reached.astype(float)


def load_fits(path=FITS):
    try:
        return FitTable.load(path)
    except FitError as error:
        raise EstimateError(str(error)) from None


# BLOCKS
@dataclass(frozen=True)
class Block:
    netlist: Path
    timing_deck: Path  # clock-to-output, captures and energy
    standby_deck: Path  # held states, each read over the window that the deck echoes
    output: str
    rails: tuple  # master rails, both settled ends a capture
    data: tuple  # inputs whose change can start a capture


BLOCKS = {
    "sar_bit": Block(ROOT / "cells" / "sar_bit.spice", ROOT / "benches" / "slice.sp",
                     ROOT / "benches" / "crosscheck_standby.sp", "b", ("xff_mt", "xff_mf"),
                     ("cmp", "b_up", "b_up_n", "nz")),
}


@dataclass
class Result:
    clock_to_output: dict  # rising clock edge: seconds, for each edge after which the output changes
    capture: dict  # falling clock edge: seconds, for each low phase in which the master changes
    capture_settled: dict  # the same, to both rails within a tenth of the supply of their final levels
    energy_j: float  # per clock cycle over the energy window
    switching_j: float
    leakage: dict  # held state: amperes
    window: tuple  # energy window start, stop and cycles
    paths: list  # (path name, edge, stages)


def read_windows(path):
    """Held-state windows that a deck echoes as 'echo NAME START STOP'."""
    if not Path(path).is_file():
        raise EstimateError(f"{path}: no deck")
    text = Path(path).read_text()
    windows = {}
    for name, start, stop in re.findall(r"(?m)^echo\s+(\w+)\s+(\S+)\s+(\S+)\s*>", text):
        windows[name] = (spice_value(start, {}, path), spice_value(stop, {}, path))
    if not windows:
        raise EstimateError(f"{path}: the deck echoes no held-state window")
    return windows


def energy_window(deck, vdd, clock="clk"):
    """From the first rising edge after the preset is released to the last before it is asserted again."""
    if "preset_n" not in deck.sources or clock not in deck.sources:
        raise EstimateError("the timing deck drives no preset_n or no clock")
    rises = [change[0] for change in crossings_of(deck.sources[clock], vdd / 2) if change[1] > 0]
    changes = crossings_of(deck.sources["preset_n"], vdd / 2)
    released = [change[0] for change in changes if change[1] > 0]
    if not released:
        raise EstimateError("the preset is never released in the timing deck")
    asserted = [change[0] for change in changes if change[1] < 0 and change[0] > released[0]]
    inside = [when for when in rises if when > released[0] and (not asserted or when < asserted[0])]
    if len(inside) < 2:
        raise EstimateError("the timing deck has fewer than two rising edges with the preset released")
    return inside[0], inside[-1], len(inside) - 1


def within(events, start, stop):
    return {when: value for when, value in events.items() if start - 1e-12 <= when <= stop + 1e-12}


def estimate_block(name, fits, constants, corner, temp_c, vdd, wiring_f=None):
    """Clock-to-output, capture, energy per cycle and held-state leakage of a block."""
    if name not in BLOCKS:
        raise EstimateError(f"no block {name}; known blocks are {', '.join(sorted(BLOCKS))}")
    block = BLOCKS[name]
    params = {"vdd": vdd}
    deck = read_deck(block.timing_deck, params, [block.netlist])
    circuit = Circuit(deck, fits, corner, temp_c, wiring_f)
    estimator = Estimator(circuit, constants)
    history = estimator.replay(stop_time(block.timing_deck.read_text(), block.timing_deck))
    start, stop, cycles = energy_window(deck, vdd)
    clock, capture, settled, paths = {}, {}, {}, []
    for group in history:
        edge = group.inputs.get("clk")
        if edge is None or not start - 1e-12 <= edge[0] <= stop + 1e-12:
            continue
        when, sense, _ = edge
        if sense > 0 and block.output in group.stages:
            clock[when] = group.stages[block.output].arrival_s - when
            paths.append(("clock to " + block.output, when, estimator.path(group, block.output)))
        moved = [rail for rail in block.rails if rail in group.stages]
        if sense < 0 and moved and group.after[circuit.index["preset_n"]] > vdd / 2:
            if len(moved) != len(block.rails):
                raise EstimateError(f"the estimate moves only {', '.join(moved)} after {when * 1e6:.3f} us")
            begun = max([when] + [group.inputs[net][0] for net in block.data if net in group.inputs])
            last = max(block.rails, key=lambda rail: group.stages[rail].arrival_s)
            capture[when] = group.stages[last].arrival_s - begun
            settled[when] = max(group.stages[rail].settled_s for rail in block.rails) - begun
            paths.append(("data to master", when, estimator.path(group, last)))
    switching, leaking = estimator.energy(history, start, stop)

    held_deck = read_deck(block.standby_deck, params, [block.netlist])
    held = Estimator(Circuit(held_deck, fits, corner, temp_c, wiring_f), constants).replay(
        stop_time(block.standby_deck.read_text(), block.standby_deck), timed=lambda begin: False)
    leakage = {}
    for state, (begin, end) in read_windows(block.standby_deck).items():
        inside = [group for group in held if group.start_s <= begin and group.stop_s >= end]
        if len(inside) != 1:
            raise EstimateError(f"held state {state} does not lie within one steady state of the estimate")
        leakage[state] = inside[0].leakage_a
    return Result(clock, capture, settled, (switching + leaking) / cycles, switching / cycles, leakage,
                  (start, stop, cycles), paths)


def worst(values, what):
    """Largest value and its key; a missing figure is an error, never a zero."""
    if not values:
        raise EstimateError(f"no {what}")
    key = max(values, key=values.get)
    return key, values[key]


def summary(result):
    lines = []
    for what, events in (("clock to output", result.clock_to_output), ("data to master", result.capture),
                         ("data to master settled", result.capture_settled)):
        edge, value = worst(events, what)
        lines.append(f"{what}: worst {value * 1e9:.2f} ns at the edge at {edge * 1e6:.3f} us")
    lines.append(f"energy per cycle: {result.energy_j * 1e15:.2f} fJ, of which switching "
                 f"{result.switching_j * 1e15:.2f} fJ ({result.window[2]} cycles from "
                 f"{result.window[0] * 1e6:.3f} us)")
    state, value = worst(result.leakage, "held state")
    lines.append(f"leakage: worst {value * 1e9:.4g} nA in {state}")
    for name, edge, stages in result.paths:
        lines.append(f"{name}, edge at {edge * 1e6:.3f} us")
        for stage in stages:
            lines.append(f"  {stage.node:<18} {'rise' if stage.rising else 'fall'} {stage.delay_s * 1e9:8.2f} ns  "
                         f"C {stage.cap_f * 1e15:6.1f} fF  I {stage.current_a * 1e6:7.3f} uA  {stage.flavour}")
    return lines


def model_current(fit, vgs, vds, temp_c):
    """The estimator's current of one finger with its source on the body."""
    vt = fits_module.thermal_voltage(temp_c)
    pinch = vgs - fit.vth0 + fit.eta * vds
    forward = np.logaddexp(0, pinch / (2 * fit.n * vt)) ** 2
    reverse = np.logaddexp(0, (pinch - fit.n * vds) / (2 * fit.n * vt)) ** 2
    return fit.ucox * (fit.w_um / fit.l_um) * (fit.n - 1) * vt ** 2 * (forward - reverse)


def on_errors(sweeps, fits):
    """Worst error of the estimator's on-current at VGS = 0.6 V against the sweeps, per device and VDS."""
    worst_found = {}
    for folder in sorted(Path(sweeps).iterdir()):
        match = re.fullmatch(r"(\w+)_(\d+)c", folder.name)
        if not match or not folder.is_dir():
            continue
        corner, temp_c = match.group(1), float(match.group(2))
        for device in sweep_module.DEVICES:
            vgs, curves = fits_module.read_sweep(folder / f"{device}.csv")
            for (l_um, w_um), by_vds in curves.items():
                fit = fits.get(device, l_um, w_um, corner, temp_c)
                for vds, current in by_vds.items():
                    measured = fits_module.at(vgs, current, fits_module.ON_VGS_V)
                    error = fits_module.relative(model_current(fit, fits_module.ON_VGS_V, vds, temp_c), measured)
                    key = (device, vds)
                    if error > worst_found.get(key, (0.0, ""))[0]:
                        worst_found[key] = (error, f"{corner} {temp_c:g} C L = {l_um:g} W = {w_um:g}")
    if not worst_found:
        raise EstimateError(f"{sweeps}: no sweep folders")
    return worst_found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m safnir.estimate", description=__doc__)
    parser.add_argument("block", choices=sorted(BLOCKS))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=0.6)
    parser.add_argument("--wiring", help="extracted netlist whose capacitors are added to each net")
    parser.add_argument("--fits", default=str(FITS))
    parser.add_argument("--constants", default=str(CONSTANTS))
    parser.add_argument("--repeat", type=int, default=1, help="estimates to time, after the first")
    parser.add_argument("--on-errors", metavar="SWEEPS", help="print the on-current errors against these sweeps")
    args = parser.parse_args(argv)
    if args.on_errors:
        try:
            found = on_errors(args.on_errors, load_fits(args.fits))
        except (EstimateError, FitError) as error:
            print(f"estimate: {error}", file=sys.stderr)
            return 1
        for (device, vds), (error, where) in sorted(found.items()):
            print(f"{device} VDS {vds:g} V: worst {100 * error:.1f}% at {where}")
        return 0
    try:
        fits = load_fits(args.fits)
        constants = load_constants(args.constants)
        wiring_f = wiring(args.wiring) if args.wiring else None
        result = estimate_block(args.block, fits, constants, args.corner, args.temp, args.vdd, wiring_f)
        began = clock.perf_counter()
        for _ in range(args.repeat - 1):
            estimate_block(args.block, fits, constants, args.corner, args.temp, args.vdd, wiring_f)
    except EstimateError as error:
        print(f"estimate: {error}", file=sys.stderr)
        return 1
    print("\n".join(summary(result)))
    if args.repeat > 1:
        print(f"one estimate: {(clock.perf_counter() - began) / (args.repeat - 1) * 1e3:.1f} ms, "
              f"mean of {args.repeat - 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
