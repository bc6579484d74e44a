"""Own SKY130 layout primitives and a cell generator with device rows and tracks over them."""

from .primitives import LayoutError
from .rows import Device, build_cell, write_gds
from .tech import KitError

__all__ = ["Device", "KitError", "LayoutError", "build_cell", "write_gds"]
