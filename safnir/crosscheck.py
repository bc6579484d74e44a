"""Estimated delay, energy and leakage of a bit slice against ngspice on its extracted netlist."""

import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import estimate
from .measure import MeasureError, crossings, read_wrdata, settle_time
from .standby import mean_drawn_current, read_windows
from .sweep import HSA_NOTE, SPICEINIT

TIMING_COLUMNS = ("vdd", "vdd_current", "clk", "preset_n", "nz", "cmp", "b_up", "b_up_n", "b", "mt", "mf")
STANDBY_COLUMNS = ("vdd", "vdd_current", "clk", "preset_n", "nz", "cmp", "b_up", "b", "b_n")
SAMPLE_BEFORE_EDGE = 1e-9


class CrosscheckError(RuntimeError):
    """A simulation or a reading that the cross-check cannot use."""


@dataclass
class Figures:
    clock_to_b: dict  # edge time: seconds, b rising and falling
    capture: dict  # falling edge time: seconds, to both rails across mid-supply
    capture_settled: dict  # falling edge time: seconds, to both rails within a tenth of the supply of their levels
    energy_j: float  # per cycle
    leakage: dict  # held state: amperes


# DECKS
def control_free(text):
    """A deck's text without its title line, its control section and its .end."""
    lines = text.splitlines()[1:]
    kept, inside = [], False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        elif word.startswith(".endc"):
            inside = False
        elif not inside and word != ".end":
            kept.append(line)
    return "\n".join(kept)


def tran_line(text, path):
    try:
        return estimate.tran_line(text, path)
    except estimate.EstimateError as error:
        raise CrosscheckError(str(error)) from None


def run_deck(folder, name, header, netlist, deck, control):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    text = "\n".join([f"* {name}, cross-check run", f".include {header}", f".include {netlist}",
                      control_free(deck.read_text()), ".control", *control, ".endc", ".end", ""])
    run = folder / f"{name}.sp"
    run.write_text(text)
    done = subprocess.run(["ngspice", "-b", run.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^\s*error", done.stdout + done.stderr):
        raise CrosscheckError(f"ngspice failed on {run}, see {name}.log")
    # The fits were swept under hsa, which reads fingers and the low-threshold PMOS otherwise.
    if HSA_NOTE not in done.stdout + done.stderr:
        raise CrosscheckError(f"ngspice did not take ngbehavior=hsa from {folder / '.spiceinit'}, see {name}.log")


# SIMULATED FIGURES
def clock_to_b(waves, vdd):
    """Rising clock edge to b at mid-supply, for each edge after which b changes."""
    time = waves["time"]
    found = {}
    for edge in crossings(time, waves["clk"], vdd / 2, True):
        before = float(np.interp(edge - SAMPLE_BEFORE_EDGE, time, waves["b"])) > vdd / 2
        later = crossings(time, waves["b"], vdd / 2, not before)
        later = later[later > edge]
        following = crossings(time, waves["clk"], vdd / 2, False)
        following = following[following > edge]
        if later.size and (not following.size or later[0] < following[0]):
            found[float(edge)] = float(later[0] - edge)
    return found


def captures(waves, vdd):
    """For each low clock phase in which the master changes: from the later of the falling edge and
    the last data change to the later of the two rails crossing mid-supply, and to both rails
    settled as the slice rows read them."""
    time = waves["time"]
    half = vdd / 2
    rises = crossings(time, waves["clk"], half, True)
    found, settled = {}, {}
    for fall in crossings(time, waves["clk"], half, False):
        closing = rises[rises > fall]
        if not closing.size:
            continue
        edge = float(closing[0])
        if float(np.interp(fall, time, waves["preset_n"])) < half:
            continue
        flipped = {name: (float(np.interp(fall, time, waves[name])) > half) !=
                   (float(np.interp(edge, time, waves[name])) > half) for name in ("mt", "mf")}
        if not any(flipped.values()):
            continue
        after = float(np.interp(edge, time, waves["mt"])) > half
        if not flipped["mt"]:
            after = float(np.interp(edge, time, waves["mf"])) <= half
        start = float(fall)
        for name in ("cmp", "b_up", "nz"):
            for rising in (True, False):
                changes = crossings(time, waves[name], half, rising)
                changes = changes[(changes > fall) & (changes < edge)]
                if changes.size:
                    start = max(start, float(changes.max()))
        ends = []
        for name, rising in (("mt", after), ("mf", not after)):
            moved = crossings(time, waves[name], half, rising)
            moved = moved[(moved > fall) & (moved < edge)]
            if not moved.size:
                raise CrosscheckError(f"the master changes in the phase from {fall * 1e6:.3f} us but {name} "
                                      f"never crosses mid-supply")
            ends.append(float(moved[-1]))
        found[float(fall)] = max(ends) - start
        targets = [("mt", vdd if after else 0.0), ("mf", 0.0 if after else vdd)]
        settled[float(fall)] = settle_time(waves, targets, start, edge, vdd) - start
    return found, settled


def energy_per_cycle(waves, start, stop, cycles):
    """Supply energy over [start, stop] divided by the number of clock cycles in it."""
    drawn = mean_drawn_current(waves, start, stop)
    supply = float(np.median(waves["vdd"]))
    return drawn * supply * (stop - start) / cycles


def simulated(cell, folder, header, netlist, vdd):
    """Clock-to-b, captures and energy per cycle from the timing deck, and held-state currents."""
    block = estimate.BLOCKS[cell]
    timing_text = block.timing_deck.read_text()
    timing_control = ["set num_threads=1", tran_line(timing_text, block.timing_deck),
                      "wrdata crosscheck_timing.txt v(vdd) i(vdd) v(clk) v(preset_n) v(nz) v(cmp) v(b_up) "
                      f"v(b_up_n) v(b) {' '.join(f'v(xdut.{rail})' for rail in block.rails)}"]
    run_deck(folder, "crosscheck_timing", header, netlist, block.timing_deck, timing_control)
    standby_text = block.standby_deck.read_text()
    echoes = re.findall(r"(?m)^echo .*$", standby_text)
    standby_control = ["set num_threads=1", tran_line(standby_text, block.standby_deck), *echoes,
                       "wrdata crosscheck_standby.txt v(vdd) i(vdd) v(clk) v(preset_n) v(nz) v(cmp) v(b_up) "
                       "v(b) v(b_n)"]
    run_deck(folder, "crosscheck_standby", header, netlist, block.standby_deck, standby_control)
    try:
        timing = read_wrdata(folder / "crosscheck_timing.txt", TIMING_COLUMNS)
        standby = read_wrdata(folder / "crosscheck_standby.txt", STANDBY_COLUMNS)
        windows = read_windows(folder / "standby_windows.txt")
        deck = estimate.read_deck(block.timing_deck, {"vdd": vdd}, [block.netlist])
        start, stop, cycles = estimate.energy_window(deck, vdd)
        leakage = {name: mean_drawn_current(standby, *span) for name, span in windows.items()}
    except (MeasureError, estimate.EstimateError) as error:
        raise CrosscheckError(str(error)) from None
    mid, settled = captures(timing, vdd)
    return Figures(estimate.within(clock_to_b(timing, vdd), start, stop), estimate.within(mid, start, stop),
                   estimate.within(settled, start, stop),
                   energy_per_cycle(timing, start, stop, cycles), leakage)


# COMPARISON
def error_pct(estimate_value, simulated_value, what):
    """Absolute error of an estimate in percent of the simulated figure."""
    if not (math.isfinite(simulated_value) and simulated_value > 0):
        raise CrosscheckError(f"{what}: the simulated figure {simulated_value!r} is not a positive number")
    if not math.isfinite(estimate_value):
        raise CrosscheckError(f"{what}: the estimate {estimate_value!r} is not a number")
    return 100.0 * abs(estimate_value - simulated_value) / simulated_value


def worst(values, what):
    try:
        return estimate.worst(values, what)[1]
    except estimate.EstimateError as error:
        raise CrosscheckError(str(error)) from None


def paired(predicted, simulated_values, what):
    """The same events on both sides, or an error that names the difference."""
    left, right = set(np.round(list(predicted), 9)), set(np.round(list(simulated_values), 9))
    if left != right:
        only_ours = ", ".join(f"{when * 1e6:.3f}" for when in sorted(left - right)) or "none"
        only_theirs = ", ".join(f"{when * 1e6:.3f}" for when in sorted(right - left)) or "none"
        raise CrosscheckError(f"{what}: events only in the estimate at {only_ours} us, only in ngspice at "
                              f"{only_theirs} us")


def compare(predicted, simulated_figures):
    """Worst figures of each kind on both sides and their errors, and the kinds that cannot be compared.

    Each kind is compared on its own, so that an estimate that loses its timing still has its
    energy and leakage judged.
    """
    kinds = {
        "clock_to_b": (predicted.clock_to_b, simulated_figures.clock_to_b, 1e9, "ns", "clock-to-b edge"),
        "capture": (predicted.capture, simulated_figures.capture, 1e9, "ns", "capture"),
        "settled": (predicted.capture_settled, simulated_figures.capture_settled, 1e9, "ns", "settled capture"),
        "leakage": (predicted.leakage, simulated_figures.leakage, 1e9, "na", "held state"),
    }
    rows, errors, problems = {}, {}, []
    for name, (ours, theirs, scale, unit, what) in kinds.items():
        try:
            if name == "leakage":
                if set(ours) != set(theirs):
                    raise CrosscheckError("the held states of the estimate and of ngspice differ")
            else:
                paired(ours, theirs, what)
            row = (worst(ours, what) * scale, worst(theirs, what) * scale, unit)
            errors[name] = error_pct(*row[:2], name)
            rows[name] = row
        except CrosscheckError as error:
            problems.append(str(error))
    try:
        rows["energy"] = (predicted.energy_j * 1e15, simulated_figures.energy_j * 1e15, "fj")
        errors["energy"] = error_pct(*rows["energy"][:2], "energy")
    except CrosscheckError as error:
        rows.pop("energy", None)
        problems.append(str(error))
    figures = {}
    if "clock_to_b" in errors and "capture" in errors:
        figures["delay_error_pct"] = max(errors["clock_to_b"], errors["capture"])
    for name in ("settled", "energy", "leakage"):
        if name in errors:
            figures[f"{name}_error_pct"] = errors[name]
    return rows, figures, errors, problems


def report(rows, figures, errors, predicted, simulated_figures, paths):
    lines = [f"{name} = {value:.4g}" for name, value in figures.items()]
    for name, (value, reference, unit) in rows.items():
        lines.append(f"{name}_estimated_{unit} = {value:.5g}")
        lines.append(f"{name}_simulated_{unit} = {reference:.5g}")
        if f"{name}_error_pct" not in figures:
            lines.append(f"{name}_error_pct = {errors[name]:.4g}")
    for name in sorted(set(predicted.leakage) & set(simulated_figures.leakage)):
        lines.append(f"{name}_estimated_na = {predicted.leakage[name] * 1e9:.5g}")
        lines.append(f"{name}_simulated_na = {simulated_figures.leakage[name] * 1e9:.5g}")
    detail = ["event                    edge (us)  estimated (ns)  simulated (ns)"]
    for name, ours, theirs in (("clock to b", predicted.clock_to_b, simulated_figures.clock_to_b),
                               ("data to master", predicted.capture, simulated_figures.capture),
                               ("data to master settled", predicted.capture_settled,
                                simulated_figures.capture_settled)):
        for when in sorted(set(np.round(list(ours) + list(theirs), 9))):
            mine = next((value for edge, value in ours.items() if abs(edge - when) < 1e-9), None)
            other = next((value for edge, value in theirs.items() if abs(edge - when) < 1e-9), None)
            shown = [f"{value * 1e9:14.2f}" if value is not None else f"{'none':>14}" for value in (mine, other)]
            detail.append(f"{name:<24} {when * 1e6:9.3f}  {shown[0]}  {shown[1]}")
    detail.append("")
    for name, when, stages in paths:
        detail.append(f"{name}, edge at {when * 1e6:.3f} us")
        for stage in stages:
            detail.append(f"  {stage.node:<18} {'rise' if stage.rising else 'fall'} {stage.delay_s * 1e9:8.2f} ns "
                          f"C {stage.cap_f * 1e15:6.1f} fF I {stage.current_a * 1e6:7.3f} uA {stage.flavour}")
    return lines, detail


SIGNOFF_VARIABLES = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_TEMP",
                     "SIGNOFF_VDD")


def signoff_folder(program):
    """The run folder of a command bench, or None, with the variables that signoff did not set named."""
    missing = [name for name in SIGNOFF_VARIABLES if not os.environ.get(name)]
    if missing:
        print(f"{program}: {', '.join(missing)} not set; signoff runs this command", file=sys.stderr)
        return None
    return Path(os.environ["SIGNOFF_DIR"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m safnir.crosscheck", description=__doc__)
    parser.add_argument("cell", choices=sorted(estimate.BLOCKS))
    parser.add_argument("--fits", default=str(estimate.FITS))
    parser.add_argument("--constants", default=str(estimate.CONSTANTS))
    args = parser.parse_args(argv)
    folder = signoff_folder("crosscheck")
    if folder is None:
        return 1
    try:
        corner = os.environ["SIGNOFF_PROCESS"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        simulated_figures = simulated(args.cell, folder, os.environ["SIGNOFF_HEADER"],
                                      os.environ["SIGNOFF_NETLIST"], vdd)
        wiring_f = estimate.wiring(os.environ["SIGNOFF_NETLIST"])
        result = estimate.estimate_block(args.cell, estimate.load_fits(args.fits),
                                         estimate.load_constants(args.constants), corner, temp_c, vdd, wiring_f)
        predicted = Figures(result.clock_to_output, result.capture, result.capture_settled, result.energy_j,
                            result.leakage)
    except (CrosscheckError, estimate.EstimateError, ValueError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1
    # A kind that cannot be compared prints no figure, so that signoff fails its row as unread.
    rows, figures, errors, problems = compare(predicted, simulated_figures)
    lines, detail = report(rows, figures, errors, predicted, simulated_figures, result.paths)
    (folder / "paths.txt").write_text("\n".join(problems + detail) + "\n")
    for problem in problems:
        print(f"crosscheck: {problem}", file=sys.stderr)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
