"""Write a cell's LVS reference netlist from its xschem schematic and a sizes file."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

from . import flavour
from .flavour import FlavourError
from .kit import KitError, kit as find_kit
from .sizes import SizesError, load as load_sizes, um_text

ROOT = Path(__file__).resolve().parents[1]
# cell: the table of sizes/sar_register.toml it takes its sizes from
CELLS = {"sar_bit": "sar_bit", "sar_bit_set": "sar_bit"}
DEFAULT_SIZES = ROOT / "sizes" / "sar_register.toml"
BODIES = {"nmos": "vss", "pmos": "vdd"}
SINGLE_DEVICE = {"nf": "1", "m": "1"}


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
        # Undo stays in memory because runs started together clash over the undo
        # files on disk; lvs_netlist makes the top a .subckt and selects the kit
        # symbols' lvs_format, which leaves out the area and perimeter parameters.
        env = dict(os.environ, HOME=str(home), PDK_ROOT=str(kit.root), PDK=kit.process)
        command = ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(kit.xschemrc),
                   "--tcl", "set undo_type memory; set lvs_netlist 1",
                   "-o", str(out), str(schematic)]
        try:
            result = subprocess.run(command, env=env, stdin=subprocess.DEVNULL, capture_output=True, text=True)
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


def parse(text, cell, origin="xschem netlist"):
    ports = None
    ended = False
    devices = []
    for number, line in logical_lines(text):
        words = line.split()
        where = f"{origin} line {number}"
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and ports is None:
            if len(words) < 2 or words[1] != cell:
                raise NetlistError(f"{where}: expected .subckt {cell}, found {line.strip()!r}")
            ports = words[2:]
        elif keyword == ".ends" and ports is not None and not ended:
            ended = True
        elif keyword == ".end" and ended:
            continue
        elif keyword.startswith("x") and ports is not None and not ended:
            devices.append(parse_device(words, where))
        else:
            raise NetlistError(f"{where}: cannot parse {line.strip()!r}")
    if ports is None or not ended:
        raise NetlistError(f"{origin}: no complete .subckt {cell} ... .ends")
    return ports, devices


def symbol_pins(symbol):
    if not symbol.is_file():
        raise NetlistError(f"symbol not found: {symbol}")
    return re.findall(r"^B 5 [^{]*\{[^}]*?\bname=([^\s}]+)", symbol.read_text(), re.M)


# CHECKS
def check_cell(ports, devices, symbol):
    pins = symbol_pins(symbol)
    if ports != pins:
        raise NetlistError(f".subckt ports {' '.join(ports)} differ from the pins of {symbol}: {' '.join(pins)}")

    names = [device.name for device in devices]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise NetlistError(f"instance names used twice: {', '.join(repeated)}")

    # Bodies are tied to the rails; the cell has no body bias.
    wrong = [f"{device.name} ({device.body})" for device in devices if device.body != BODIES[device.polarity]]
    if wrong:
        raise NetlistError(f"NMOS bodies must be vss and PMOS bodies vdd: {', '.join(wrong)}")


# WRITING
def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def render(cell, ports, devices, schematic, sizes_path):
    lines = [f"* generated by python3 -m safnir.netlist from {shown(schematic)} and {shown(sizes_path)}",
             f".subckt {cell} {' '.join(ports)}"]
    lines += [f"{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
              f"w={um_text(device.w_nm)} l={um_text(device.l_nm)}" for device in devices]
    lines.append(".ends")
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


def build(cell, sizes_path=DEFAULT_SIZES, kit_name="sky130", out=None):
    kit = find_kit(kit_name)
    sizes = load_sizes(sizes_path, CELLS[cell])
    schematic = ROOT / "xschem" / f"{cell}.sch"
    symbol = ROOT / "xschem" / f"{cell}.sym"
    out = Path(out) if out else ROOT / "cells" / f"{cell}.spice"

    ports, devices = parse(run_xschem(schematic, kit), cell)
    check_cell(ports, devices, symbol)

    sized = [replace(device, w_nm=sizes[device.group].w_nm, l_nm=sizes[device.group].l_nm) for device in devices]
    flavour.check([(device.name, device.model, device.group, device.l_nm / 1000) for device in sized])

    write_whole(out, render(cell, ports, sized, schematic, sizes_path))
    return out, sized


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m safnir.netlist")
    parser.add_argument("cell", choices=sorted(CELLS))
    parser.add_argument("--sizes", default=DEFAULT_SIZES, help="sizes TOML with [CELL.GROUP] tables")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", help="netlist to write; cells/CELL.spice unless given")
    args = parser.parse_args(argv)

    try:
        out, devices = build(args.cell, args.sizes, args.kit, args.out)
    except (KitError, SizesError, FlavourError, NetlistError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{out}: {len(devices)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
