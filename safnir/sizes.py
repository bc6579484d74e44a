"""Device sizes by group from a sizes TOML file."""

import math
import tomllib
from dataclasses import dataclass
from numbers import Real
from pathlib import Path

GRID_NM = 5
W_MIN_NM = 420
L_MIN_NM = 350
TOLERANCE_UM = 1e-9

# Widest single finger in um by polarity. Wider devices are drawn as equal parallel fingers,
# which keeps the NMOS row 3 um and the PMOS row 2 um high (the 6 um data path is two fingers).
# The netlist writes the same fingers because the kit's models are binned in width, so one
# 6 um device and two 3 um fingers differ in current near threshold.
FOLD_UM = {"n": 3.0, "p": 2.0}


class SizesError(ValueError):
    """A sizes file that is missing, unreadable or holds a size the kit cannot build."""


@dataclass(frozen=True)
class Size:
    w_nm: int
    l_nm: int


class Sizes:
    def __init__(self, paths, cell, groups):
        self.paths = tuple(Path(path) for path in paths)
        self.cell = cell
        self.groups = groups

    def __getitem__(self, group):
        if group not in self.groups:
            raise SizesError(f"{' and '.join(map(str, self.paths))}: group [{self.cell}.{group}] is missing")
        return self.groups[group]


def um_text(nm):
    """Nanometres as a plain micron number: 4000 -> 4, 420 -> 0.42."""
    whole, part = divmod(nm, 1000)
    return f"{whole}.{part:03d}".rstrip("0") if part else str(whole)


def fingers(w_nm, polarity, fold=FOLD_UM):
    """(count, finger width in nm) of a device of polarity "n" or "p"; one finger up to the fold."""
    if polarity not in fold:
        return 1, w_nm
    count = -(-w_nm // round(fold[polarity] * 1000))
    if count <= 1:
        return 1, w_nm
    width, rest = divmod(w_nm, count)
    if rest or width % GRID_NM:
        raise SizesError(f"W = {um_text(w_nm)} um does not split into {count} equal fingers "
                         f"on the {GRID_NM} nm grid")
    return count, width


def to_nm(value, where):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise SizesError(f"{where} = {value!r} is not a number")
    units = round(value * 1000)
    if abs(units / 1000 - value) > TOLERANCE_UM or units % GRID_NM:
        raise SizesError(f"{where} = {value} um is off the {GRID_NM} nm grid")
    return units


def load(path, cell):
    path = Path(path)
    try:
        with path.open("rb") as handle:
            table = tomllib.load(handle)
    except FileNotFoundError:
        raise SizesError(f"{path}: sizes file not found") from None
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizesError(f"{path}: not a readable TOML file ({error})") from None

    groups = table.get(cell)
    if not isinstance(groups, dict) or not groups:
        raise SizesError(f"{path}: no [{cell}.GROUP] tables")

    sizes = {}
    for group, entry in groups.items():
        where = f"{path}: [{cell}.{group}]"
        if not isinstance(entry, dict):
            raise SizesError(f"{where} is not a table with keys w and l")
        missing = [key for key in ("w", "l") if key not in entry]
        if missing:
            raise SizesError(f"{where} lacks {' and '.join(missing)}")
        w_nm = to_nm(entry["w"], f"{where} w")
        l_nm = to_nm(entry["l"], f"{where} l")
        if w_nm < W_MIN_NM:
            raise SizesError(f"{where} w = {um_text(w_nm)} um is under the minimum width {um_text(W_MIN_NM)} um")
        if l_nm < L_MIN_NM:
            raise SizesError(f"{where} l = {um_text(l_nm)} um is under the minimum length {um_text(L_MIN_NM)} um")
        sizes[group] = Size(w_nm, l_nm)
    return Sizes((path,), cell, sizes)


def load_many(paths, cell):
    """Groups of table `cell` from one sizes file or several, none given in two of them."""
    paths = (paths,) if isinstance(paths, (str, Path)) else tuple(paths)
    merged, origin = {}, {}
    for path in paths:
        for group, size in load(path, cell).groups.items():
            if group in merged:
                raise SizesError(f"{path}: group [{cell}.{group}] is given in {origin[group]} already")
            merged[group], origin[group] = size, path
    return Sizes(paths, cell, merged)
