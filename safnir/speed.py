"""Processor time of one estimate of a block against one ngspice transient of its timing bench."""

import argparse
import resource
import shutil
import sys
import time
from pathlib import Path

from . import estimate
from .crosscheck import CrosscheckError, run_deck, tran_line
from .kit import KitError, kit as find_kit

ROOT = Path(__file__).resolve().parents[1]


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def transient_seconds(block, netlist, corner, temp_c, vdd, folder, runs):
    """Mean processor time of ngspice on the block's timing bench, one thread, as the cross-check runs it."""
    models = find_kit("sky130").models
    bench = block.timing_deck
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    header = folder / "header.spice"
    header.write_text("\n".join([f"* {corner}", f".lib {models} {corner}", f".temp {temp_c}", f".param vdd={vdd}",
                                 ".option gmin=1e-15 klu", ""]))
    control = ["set num_threads=1", tran_line(bench.read_text(), bench)]
    spent = []
    for _ in range(runs):
        before = children_seconds()
        run_deck(folder, "transient", header, Path(netlist).resolve(), bench, control)
        spent.append(children_seconds() - before)
    return sum(spent) / len(spent)


def estimate_seconds(name, netlist, corner, temp_c, vdd, repeat):
    fits = estimate.load_fits()
    constants = estimate.load_constants()
    wiring_f = estimate.wiring(netlist) if netlist != estimate.BLOCKS[name].netlist else None
    estimate.estimate_block(name, fits, constants, corner, temp_c, vdd, wiring_f)
    began = time.process_time()
    for _ in range(repeat):
        estimate.estimate_block(name, fits, constants, corner, temp_c, vdd, wiring_f)
    return (time.process_time() - began) / repeat


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m safnir.speed", description=__doc__)
    parser.add_argument("block", choices=sorted(estimate.BLOCKS))
    parser.add_argument("--netlist", help="extracted netlist of the block; its schematic netlist if not given")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--vdd", type=float, default=0.6)
    parser.add_argument("--repeat", type=int, default=5, help="estimates timed")
    parser.add_argument("--runs", type=int, default=3, help="ngspice transients timed")
    parser.add_argument("--work", default=str(ROOT / "build" / "speed"))
    args = parser.parse_args(argv)
    block = estimate.BLOCKS[args.block]
    netlist = Path(args.netlist) if args.netlist else block.netlist
    try:
        simulated = transient_seconds(block, netlist, args.corner, args.temp, args.vdd, Path(args.work), args.runs)
        estimated = estimate_seconds(args.block, netlist, args.corner, args.temp, args.vdd, args.repeat)
    except (KitError, CrosscheckError, estimate.EstimateError) as error:
        print(f"speed: {error}", file=sys.stderr)
        return 1
    print(f"ngspice transient of {block.timing_deck.name} on {netlist}: {simulated:.2f} s, mean of {args.runs}")
    print(f"one estimate of {args.block}: {estimated * 1e3:.1f} ms, mean of {args.repeat}")
    print(f"estimate over transient: 1/{simulated / estimated:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
