"""Write a cell layout: python3 -m safnir.layout CELL --sizes SIZES.toml --out OUT.gds, or --case CASE.json."""

import argparse
import json
import sys

from ..sizes import SizesError, load as load_sizes
from . import KitError, LayoutError, sar_bit, write_gds
from .tech import check_kit

CELLS = {name: sar_bit for name in sar_bit.TABLES}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m safnir.layout")
    parser.add_argument("cell", nargs="?", choices=sorted(CELLS))
    parser.add_argument("--sizes", help="sizes TOML with [CELL.GROUP] tables")
    parser.add_argument("--case", help="JSON with cell, ports, supplies and devices, instead of a cell name")
    parser.add_argument("--out", required=True, help="GDS file to write")
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)
    if (args.cell is None) == (args.case is None):
        parser.error("give either a cell name or --case")
    if args.cell and not args.sizes:
        parser.error("a cell name needs --sizes")

    try:
        check_kit(args.kit)
        if args.case:
            with open(args.case) as handle:
                case = json.load(handle)
            name, devices, ports = case["cell"], case["devices"], case["ports"]
            supplies = tuple(case.get("supplies", ("vdd", "vss")))
            weights = fold = None
            through, between = (), None
        else:
            # Sizes come from the family's tables, so sar_bit_set takes those of sar_bit
            module = CELLS[args.cell]
            name, ports, supplies = args.cell, module.PORTS, ("vdd", "vss")
            devices = module.devices(load_sizes(args.sizes, module.CELL), module.TABLES[args.cell])
            weights, fold = module.WIRE_WEIGHTS, module.FOLD
            through, between = module.THROUGH, module.BETWEEN
        layout = write_gds(name, devices, ports, args.out, supplies, args.kit, weights=weights, fold=fold,
                           through=through, between=between)
    except (KitError, LayoutError, SizesError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(f"{args.out}: {layout.name} {layout.width * 1e-3:.3f} x {layout.height * 1e-3:.3f} um, "
          f"area {layout.area_um2:.2f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
