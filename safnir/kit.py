"""Kit names and the kit files that the schematic tools read."""

import os
from dataclasses import dataclass
from pathlib import Path

PROCESSES = {"sky130": "sky130A"}
DEVICE_SYMBOLS = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")


class KitError(RuntimeError):
    """The kit is unknown, or its files are not where they should be."""


@dataclass(frozen=True)
class Kit:
    name: str
    process: str
    root: Path
    xschemrc: Path
    symbols: Path
    models: Path


def kit(name):
    if name not in PROCESSES:
        raise KitError(f"kit {name!r} is not supported; the known kit is "
                       f"{', '.join(sorted(PROCESSES))} (process {', '.join(PROCESSES.values())})")
    process = PROCESSES[name]

    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError(f"PDK_ROOT is not set; it must point at the folder holding {process}")
    xschem = Path(root) / process / "libs.tech" / "xschem"
    models = Path(root) / process / "libs.tech" / "combined" / "sky130.lib.spice"
    found = Kit(name, process, Path(root), xschem / "xschemrc", xschem / "sky130_fd_pr", models)

    needed = [found.xschemrc, found.models] + [found.symbols / f"{symbol}.sym" for symbol in DEVICE_SYMBOLS]
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        raise KitError(f"kit {name} lacks {', '.join(missing)}")
    return found
