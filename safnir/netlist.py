"""Write a cell's LVS reference netlist from its xschem schematic and a sizes file."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import flavour
from .flavour import FlavourError
from .kit import KitError, kit as find_kit
from .sizes import FOLD_UM, SizesError, fingers, load_many as load_sizes, um_text

ROOT = Path(__file__).resolve().parents[1]
# cell: the table of the sizes files that it takes its sizes from
CELLS = {"sar_bit": "sar_bit", "sar_bit_set": "sar_bit"}
# Study cells break a rule of the statement of work, so they are written only into build/ and never signed off.
STUDY_CELLS = {"sar_bit_static": "sar_bit", "sar_bit_static_set": "sar_bit"}
DEFAULT_SIZES = ROOT / "sizes" / "sar_register.toml"
BODIES = {"nmos": "vss", "pmos": "vdd"}
SINGLE_DEVICE = {"nf": "1", "m": "1"}
FOLD_POLARITY = {"nmos": "n", "pmos": "p"}


class NetlistError(RuntimeError):
    """xschem failed, or its netlist breaks a rule of the reference netlist."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    group: str
    w_nm: int = 0
    l_nm: int = 0

    @property
    def polarity(self):
        return flavour.MODELS[self.model][0]


@dataclass(frozen=True)
class Instance:
    name: str
    nets: tuple
    cell: str


@dataclass(frozen=True)
class Capacitor:
    name: str
    first: str
    second: str
    farads: float


@dataclass
class Subcircuit:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    instances: list = field(default_factory=list)
    capacitors: list = field(default_factory=list)


# XSCHEM
def run_xschem(schematic, kit):
    if not schematic.is_file():
        raise NetlistError(f"schematic not found: {schematic}")
    with tempfile.TemporaryDirectory(prefix="safnir_xschem_") as folder:
        # xschem can exit 1 without a netlist when HOME has no .xschem folder,
        # so it runs with a HOME of its own that has one.
        home = Path(folder) / "home"
        (home / ".xschem").mkdir(parents=True)
        out = Path(folder) / "netlist"
        out.mkdir()

        # PDK is set as well, since the kit's xschemrc takes the process from it.
        # xschem runs in the schematic's folder, where it finds the symbols of own subcircuits.
        # Undo stays in memory because runs started together clash over the undo
        # files on disk; lvs_netlist makes the top a .subckt and selects the kit
        # symbols' lvs_format, which leaves out the area and perimeter parameters.
        env = dict(os.environ, HOME=str(home), PDK_ROOT=str(kit.root), PDK=kit.process)
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc),
                   "--tcl", "set undo_type memory; set lvs_netlist 1",
                   "-o", str(out), str(schematic)]
        try:
            result = subprocess.run(command, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                    cwd=schematic.parent)
        except FileNotFoundError:
            raise NetlistError("xschem is not on PATH") from None

        # xschem exits with 10 and prints nothing for an unconnected pin or a
        # missing symbol, so the message names those causes when it is silent.
        if result.returncode != 0:
            said = (result.stdout + result.stderr).strip().splitlines()[-5:]
            reason = " | ".join(said) if said else "no message; look for an unconnected pin or a missing symbol"
            raise NetlistError(f"xschem exited with {result.returncode} on {schematic}: {reason}")
        netlist = out / f"{schematic.stem}.spice"
        if not netlist.is_file():
            raise NetlistError(f"xschem wrote no netlist for {schematic}")
        return netlist.read_text()


# PARSING
def logical_lines(text):
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def parse_device(words, where):
    if len(words) < 6 or any("=" in word for word in words[:6]) or any("=" not in word for word in words[6:]):
        raise NetlistError(f"{where}: not a device line 'name d g s b model key=value ...'")
    name, drain, gate, source, body, model = words[:6]
    if model not in flavour.MODELS:
        raise NetlistError(f"{where}: {name} uses {model}, which is none of {', '.join(flavour.MODELS)}")

    values = {}
    for word in words[6:]:
        key, value = word.split("=", 1)
        if key.lower() in values:
            raise NetlistError(f"{where}: {name} sets {key} twice")
        values[key.lower()] = value
    unknown = sorted(set(values) - {"w", "l"} - set(SINGLE_DEVICE))
    if unknown:
        raise NetlistError(f"{where}: {name} has parameters the writer does not take: {', '.join(unknown)}")
    for key, single in SINGLE_DEVICE.items():
        if values.get(key, single) != single:
            raise NetlistError(f"{where}: {name} has {key}={values[key]}; the writer takes single devices only")

    width, length = values.get("w", ""), values.get("l", "")
    if not (width.startswith("w_") and length == "l_" + width[2:] and len(width) > 2):
        raise NetlistError(f"{where}: {name} has W={width or '?'} L={length or '?'}; "
                           f"they must name one size group as W=w_GROUP L=l_GROUP")
    return Device(name.lower(), drain, gate, source, body, model, width[2:])


def parse_capacitor(words, where):
    # xschem's capacitor symbol ends the line with m=1, which is the only multiplier taken.
    if words[4:] == ["m=1"]:
        words = words[:4]
    if len(words) != 4 or any("=" in word for word in words):
        raise NetlistError(f"{where}: not a capacitor line 'name node node value' with at most m=1")
    name, first, second, value = words
    farads = spice_number(value, where)
    if not 0 < farads < 1e-12:
        raise NetlistError(f"{where}: {name} = {value} is not a wiring capacitance between 0 and 1 pF")
    return Capacitor(name.lower(), first, second, farads)


SPICE_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def spice_number(text, where):
    match = re.fullmatch(r"([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)([fpna]?)", text.lower())
    if not match:
        raise NetlistError(f"{where}: cannot read the value {text!r}")
    return float(match.group(1)) * SPICE_SCALE.get(match.group(2), 1.0)


def parse(text, cell, origin="xschem netlist"):
    """The subcircuits of an xschem netlist by name; `cell` must be among them."""
    circuits = {}
    current = None
    for number, line in logical_lines(text):
        words = line.split()
        where = f"{origin} line {number}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and current is None:
            if len(words) < 2:
                raise NetlistError(f"{where}: .subckt without a name")
            if words[1] in circuits:
                raise NetlistError(f"{where}: subcircuit {words[1]} is defined twice")
            current = Subcircuit(words[1], words[2:])
        elif keyword == ".ends" and current is not None:
            circuits[current.name] = current
            current = None
        elif keyword == ".end" and current is None and circuits:
            continue
        elif keyword.startswith("x") and current is not None:
            if any("=" in word for word in words) or len(words) < 2:
                current.devices.append(parse_device(words, where))
            else:
                current.instances.append(Instance(words[0].lower(), tuple(words[1:-1]), words[-1]))
        elif keyword.startswith("c") and current is not None:
            current.capacitors.append(parse_capacitor(words, where))
        else:
            raise NetlistError(f"{where}: cannot parse {line.strip()!r}")
    if current is not None or cell not in circuits:
        raise NetlistError(f"{origin}: no complete .subckt {cell} ... .ends")
    return circuits


def symbol_pins(symbol):
    if not symbol.is_file():
        raise NetlistError(f"symbol not found: {symbol}")
    return re.findall(r"^B 5 [^{]*\{[^}]*?\bname=([^\s}]+)", symbol.read_text(), re.M)


# CHECKS
def used(circuits, cell, path=()):
    """Subcircuits reached from `cell`, each after those it instantiates."""
    if cell in path:
        raise NetlistError(f"subcircuit {cell} instantiates itself through {' > '.join(path + (cell,))}")
    order = []
    for instance in circuits[cell].instances:
        if instance.cell not in circuits:
            raise NetlistError(f"{cell}: {instance.name} instantiates {instance.cell}, which the netlist does not define")
        for name in used(circuits, instance.cell, path + (cell,)):
            if name not in order:
                order.append(name)
    return order + [cell]


def check_cell(circuits, cell, symbols, study=False):
    for name in used(circuits, cell):
        circuit = circuits[name]
        symbol = symbols / f"{name}.sym"
        pins = symbol_pins(symbol)
        if circuit.ports != pins:
            raise NetlistError(f".subckt {name} ports {' '.join(circuit.ports)} differ from the pins of "
                               f"{symbol}: {' '.join(pins)}")

        names = [item.name for item in circuit.devices + circuit.instances + circuit.capacitors]
        repeated = sorted({item for item in names if names.count(item) > 1})
        if repeated:
            raise NetlistError(f"{name}: instance names used twice: {', '.join(repeated)}")

        for instance in circuit.instances:
            ports = circuits[instance.cell].ports
            if len(instance.nets) != len(ports):
                raise NetlistError(f"{name}: {instance.name} gives {len(instance.nets)} nets to "
                                   f"{instance.cell}, which has {len(ports)} ports")

        # Bodies are tied to the rails; the cell has no body bias.
        wrong = [f"{device.name} ({device.body})" for device in circuit.devices
                 if device.body != BODIES[device.polarity]]
        if wrong:
            raise NetlistError(f"{name}: NMOS bodies must be vss and PMOS bodies vdd: {', '.join(wrong)}")

        # A capacitor stands for wiring in a study cell and is an ideal element anywhere else.
        if circuit.capacitors and not study:
            raise NetlistError(f"{name}: ideal capacitors {', '.join(item.name for item in circuit.capacitors)} "
                               f"in a cell that is signed off")


def flatten(circuits, cell, prefix="", nets=None):
    """Devices of `cell` with every subcircuit expanded; inner names become INSTANCE.NAME."""
    circuit = circuits[cell]
    nets = nets or {port: port for port in circuit.ports}

    def net(name):
        return nets.get(name, prefix + name)

    devices = [replace(device, name=prefix + device.name, drain=net(device.drain), gate=net(device.gate),
                       source=net(device.source), body=net(device.body)) for device in circuit.devices]
    for instance in circuit.instances:
        inner = dict(zip(circuits[instance.cell].ports, (net(name) for name in instance.nets)))
        devices += flatten(circuits, instance.cell, f"{prefix}{instance.name}.", inner)
    return devices


# WRITING
def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def finger_widths(device, w_nm):
    """Names and widths in nm of the parallel instances that a device is written as."""
    try:
        count, width = fingers(w_nm, FOLD_POLARITY[device.polarity])
    except SizesError as error:
        raise NetlistError(f"{device.name} (group {device.group}): {error}") from None
    if count == 1:
        return [(device.name, w_nm)]
    return [(f"{device.name}_{k}", width) for k in range(1, count + 1)]


def fold_note():
    return f"NMOS wider than {FOLD_UM['n']:g} um and PMOS wider than {FOLD_UM['p']:g} um written as equal fingers"


def render(cell, circuits, order, sizes, schematic, sizes_paths, study_note=None):
    sources = " and ".join(shown(path) for path in (schematic, *sizes_paths))
    lines = [f"* generated by python3 -m safnir.netlist from {sources}, {fold_note()}"]
    if study_note:
        lines.append(f"* study cell, never signed off: {study_note}")
    for name in order:
        circuit = circuits[name]
        lines.append(f".subckt {name} {' '.join(circuit.ports)}")
        written = []
        for device in circuit.devices:
            size = sizes[device.group]
            for finger, w_nm in finger_widths(device, size.w_nm):
                written.append(finger)
                lines.append(f"{finger} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
                             f"w={um_text(w_nm)} l={um_text(size.l_nm)}")
        lines += [f"{item.name} {' '.join(item.nets)} {item.cell}" for item in circuit.instances]
        lines += [f"{item.name} {item.first} {item.second} {item.farads * 1e15:g}f" for item in circuit.capacitors]
        lines.append(".ends")

        # A finger's name can meet a name drawn in the schematic (xsct_1 beside xsct)
        names = written + [item.name for item in circuit.instances + circuit.capacitors]
        repeated = sorted({item for item in names if names.count(item) > 1})
        if repeated:
            raise NetlistError(f"{name}: fingers take names already used: {', '.join(repeated)}")
    return "\n".join(lines) + "\n"


def write_whole(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.", suffix=".tmp")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        # mkstemp makes the file private; give it the usual mode before the rename.
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        os.unlink(temporary)
        raise


def build(cell, sizes_paths=(DEFAULT_SIZES,), kit_name="sky130", out=None, study=False):
    """Write the netlist of `cell`; a study cell is written only with study=True, never into cells/."""
    kit = find_kit(kit_name)
    if cell in STUDY_CELLS and not study:
        raise NetlistError(f"{cell} is a study cell; write it with --study into build/")
    if study and cell not in STUDY_CELLS:
        raise NetlistError(f"{cell} is signed off, so --study does not apply to it")
    table = STUDY_CELLS[cell] if study else CELLS[cell]
    sizes = load_sizes(sizes_paths, table)
    sizes_paths = sizes.paths
    schematic = ROOT / "xschem" / f"{cell}.sch"
    out = Path(out) if out else ROOT / "cells" / f"{cell}.spice"
    if study and out.resolve().is_relative_to(ROOT / "cells"):
        raise NetlistError(f"a study cell is never written into cells/: {out}")

    circuits = parse(run_xschem(schematic, kit), cell)
    check_cell(circuits, cell, ROOT / "xschem", study)
    order = used(circuits, cell)

    flat = [replace(device, w_nm=sizes[device.group].w_nm, l_nm=sizes[device.group].l_nm)
            for device in flatten(circuits, cell)]
    note = None
    try:
        flavour.check([(device.name, device.model, device.group, device.l_nm / 1000) for device in flat])
    except FlavourError as error:
        if not study:
            raise
        note = str(error)

    write_whole(out, render(cell, circuits, order, sizes, schematic, sizes_paths, note))
    return out, flat


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m safnir.netlist")
    parser.add_argument("cell", choices=sorted({**CELLS, **STUDY_CELLS}))
    parser.add_argument("--sizes", action="append", help="sizes TOML with [CELL.GROUP] tables; "
                        "repeat to add groups from more files (default sizes/sar_register.toml)")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", help="netlist to write; cells/CELL.spice unless given")
    parser.add_argument("--study", action="store_true", help="write a study cell, which breaks a rule, into build/")
    args = parser.parse_args(argv)

    try:
        out, devices = build(args.cell, args.sizes or (DEFAULT_SIZES,), args.kit, args.out, args.study)
    except (KitError, SizesError, FlavourError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    count = sum(len(finger_widths(device, device.w_nm)) for device in devices)
    print(f"{out}: {len(devices)} devices as {count} fingers")
    return 0


if __name__ == "__main__":
    sys.exit(main())
