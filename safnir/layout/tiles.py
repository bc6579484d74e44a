"""Four abutting slices in one flat cell: python3 -m safnir.layout.tiles --out GDS LEFT.gds RIGHT.gds, or --spice NETLIST."""

import argparse
import sys
from pathlib import Path

import klayout.db as kdb

from . import tech as t
from .primitives import LayoutError

CELL = "sar_bit_tiles"
SLICES = ("sar_bit", "sar_bit_set")
SUPPLIES = ("vdd", "vss")
ROW_NETS = ("clk", "preset_n")
LABELS = ("li_label", "met1_label", "met2_label", "met3_label", "met4_label")


def read_slice(path):
    layout = kdb.Layout()
    layout.read(str(path))
    tops = [cell for cell in layout.top_cells() if not cell.bbox().empty()]
    if len(tops) != 1:
        raise LayoutError(f"{path}: expected one top cell with shapes, found {len(tops)}")
    return layout, tops[0]


def port_name(name, slice_index, row, ports):
    if name in SUPPLIES:
        return name
    if name in ROW_NETS:
        return f"{name}_{row}"
    if name in ports:
        return f"{name}_{slice_index}"
    return None


def build(left_path, right_path, ports, kit="sky130", layer_path=None):
    """The four-slice layout; returns the layout, the cell and the slices' cell names in order.

    The lower row is the left slice and the right one mirrored against it; the upper row is the
    lower one mirrored about the vdd tap strip they share. Ports keep their names with the slice's
    index (b_0) or, for clock and preset, the row's (clk_1); inner net names are dropped so that
    no two slices share one.
    """
    t.check_kit(kit)
    numbers = t.read_layers(layer_path)
    label_layers = {numbers[key] for key in LABELS}
    out = kdb.Layout()
    out.dbu = t.DBU
    top = out.create_cell(CELL)

    slices = [read_slice(left_path), read_slice(right_path)]
    heights = {cell.bbox().height() for _, cell in slices}
    if len(heights) != 1:
        raise LayoutError(f"the slices differ in height ({sorted(heights)} nm), so they cannot abut")
    for _, cell in slices:
        if cell.bbox().left != 0 or cell.bbox().bottom != 0:
            raise LayoutError(f"{cell.name} does not start at the origin")
    (height,) = heights
    left_width = slices[0][1].bbox().width()
    right_width = slices[1][1].bbox().width()

    # Placements
    lower = [kdb.Trans(0, 0), kdb.Trans(kdb.Trans.M90, left_width + right_width, 0)]
    shared = 2 * (height - t.TAP_CENTRE)
    upper = [kdb.Trans(kdb.Trans.M0, 0, shared) * trans for trans in lower]
    placements = [(0, 0, lower[0]), (1, 0, lower[1]), (0, 1, upper[0]), (1, 1, upper[1])]

    names = []
    for index, (which, row, trans) in enumerate(placements):
        layout, cell = slices[which]
        names.append(cell.name)
        for layer in layout.layer_indexes():
            info = layout.get_info(layer)
            target = out.layer(info.layer, info.datatype)
            for shape in cell.shapes(layer).each():
                if (info.layer, info.datatype) in label_layers and shape.is_text():
                    name = port_name(shape.text_string, index, row, ports)
                    if name is None:
                        continue
                    text = shape.text.transformed(trans)
                    text.string = name
                    top.shapes(target).insert(text)
                else:
                    top.shapes(target).insert(shape, trans)
    return out, top, names


def tile_ports(ports):
    names = [f"{net}_{row}" for row in (0, 1) for net in ROW_NETS]
    names += [f"{net}_{index}" for index in range(4) for net in ports if net not in ROW_NETS + SUPPLIES]
    return names + list(SUPPLIES)


def spice(ports, slices=SLICES):
    """Netlist of the four slices, left and right in each row, each wired by its own port names."""
    lines = [f"* {CELL}: four abutting slices, written by python3 -m safnir.layout.tiles",
             f".subckt {CELL} {' '.join(tile_ports(ports))}"]
    for index, name in enumerate(slices * 2):
        row = index // 2
        nets = [port_name(net, index, row, ports) for net in ports]
        lines.append(f"x{index} {' '.join(nets)} {name}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    from .sar_bit import PORTS

    parser = argparse.ArgumentParser(prog="python3 -m safnir.layout.tiles")
    parser.add_argument("slices", nargs="*", help=f"GDS of {SLICES[0]} and of {SLICES[1]}, which is mirrored in the row")
    parser.add_argument("--out", help="GDS file to write")
    parser.add_argument("--spice", help="netlist file to write, from the slices' names alone")
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    if bool(args.out) != bool(args.slices) or (args.slices and len(args.slices) != 2):
        parser.error("give --out with the two slice GDS files")
    if not args.out and not args.spice:
        parser.error("give --out with the slices, or --spice")

    if args.spice:
        Path(args.spice).write_text(spice(PORTS))
        print(f"{args.spice}: {CELL}, four slices")
    if args.out:
        try:
            layout, top, names = build(*args.slices, PORTS, args.kit)
            if tuple(names[:2]) != SLICES:
                raise LayoutError(f"the slices are {', '.join(names[:2])}, not {', '.join(SLICES)}")
        except (LayoutError, t.KitError, OSError, RuntimeError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 2
        Path(args.out).parent.mkdir(parents=True, exist_ok=True)
        layout.write(args.out)
        box = top.bbox()
        print(f"{args.out}: {CELL} {box.width() * t.DBU:.3f} x {box.height() * t.DBU:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
