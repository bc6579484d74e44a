"""The estimator against ngspice on the generality set, at the process point that signoff gives."""

import argparse
import json
import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import estimate
from .crosscheck import CrosscheckError, run_deck, signoff_folder
from .crosscheck import error_pct as crosscheck_error_pct
from .measure import MeasureError, crossings, read_wrdata
from .netlist import logical_lines
from .standby import mean_drawn_current

ROOT = Path(__file__).resolve().parents[1]
FOLDER = ROOT / "benches" / "generality"
CELLS = FOLDER / "cells.spice"
CIRCUITS = ("nand2_standard", "nand2_low_threshold", "nor2_standard", "nor2_low_threshold", "tgate_chain",
            "bitline8", "write_8t", "nor_keeper", "stack2_standard", "stack3_standard", "stack4_standard",
            "stack2_low_threshold", "stack3_low_threshold", "stack4_low_threshold")
KINDS = ("delay", "energy", "leakage")
WINDOW = re.compile(r"(?m)^\s*echo\s+(held|energy|edge)\s+(.*?)\s*>>?\s*\S+\s*$")


class GeneralityError(RuntimeError):
    """A deck, a simulation or a reading that the comparison cannot use."""


@dataclass
class Plan:
    edges: list = field(default_factory=list)  # (input, output)
    held: dict = field(default_factory=dict)  # name: (start, stop); a window of zero length reads time 0
    energy: tuple = None  # start, stop, cycles


@dataclass
class Figures:
    delays: dict = field(default_factory=dict)  # (input, output, input edge): seconds
    energy_j: float = None  # per cycle
    leakage: dict = field(default_factory=dict)  # held state: amperes


# PLANS
def read_plan(path, cells=CELLS):
    """What a deck measures, from its echo lines."""
    path = Path(path)
    if not path.is_file():
        raise GeneralityError(f"{path}: no deck")
    plan = Plan()
    for kind, rest in WINDOW.findall(path.read_text()):
        words = rest.split()
        try:
            if kind == "edge" and len(words) == 2:
                plan.edges.append((words[0].lower(), words[1].lower()))
            elif kind == "held" and len(words) == 3:
                plan.held[words[0]] = (float(words[1]), float(words[2]))
            elif kind == "energy" and len(words) == 3 and plan.energy is None:
                plan.energy = (float(words[0]), float(words[1]), int(words[2]))
            else:
                raise ValueError
        except ValueError:
            raise GeneralityError(f"{path}: cannot read the window 'echo {kind} {rest}'") from None
    if not plan.edges and not plan.held and plan.energy is None:
        if not dc_only(path, cells):
            raise GeneralityError(f"{path}: the deck names no edge, held state or energy window")
        plan.held["operating_point"] = (0.0, 0.0)
    return plan


# THE DECK OF ONE POINT
def renamed(name, tag):
    return name if name in estimate.GROUND else f"{tag}_{name}"


def tagged(path, tag):
    """A deck's sources, loads, instances and subcircuits with every net, element and subcircuit
    name carrying the circuit's tag, so that every deck of the set can share one run."""
    text = Path(path).read_text()
    local = set(re.findall(r"(?im)^\s*\.subckt\s+(\S+)", text))
    local = {name.lower() for name in local}
    lines, inside = [], False
    for number, line in logical_lines(text):
        words = line.split()
        if number == 1 or not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".control":
            break
        if keyword == ".subckt":
            inside = True
            lines.append(" ".join([".subckt", f"{tag}_{words[1].lower()}"] + words[2:]))
        elif keyword == ".ends":
            inside = False
            lines.append(".ends")
        elif inside:
            words[-1] = f"{tag}_{words[-1].lower()}" if words[-1].lower() in local else words[-1]
            lines.append(" ".join(words))
        elif keyword.startswith("."):
            continue
        elif keyword[0] in "vc":
            lines.append(" ".join([f"{keyword[0]}{tag}_{keyword[1:]}", renamed(words[1].lower(), tag),
                                   renamed(words[2].lower(), tag)] + words[3:]))
        elif keyword[0] == "x":
            nets = [renamed(word.lower(), tag) for word in words[1:-1]]
            cell = words[-1].lower()
            lines.append(" ".join([f"x{tag}_{keyword[1:]}"] + nets + [f"{tag}_{cell}" if cell in local else cell]))
        else:
            raise GeneralityError(f"{path} line {number}: cannot carry {line.strip()!r} into the shared run")
    return lines


def dc_only(path, cells=CELLS):
    """True for a deck whose every source is constant: its held state is read at time 0."""
    try:
        deck = estimate.read_deck(path, {"vdd": 1.0}, [cells])
    except estimate.EstimateError as error:
        raise GeneralityError(str(error)) from None
    return all(len(source.points) == 1 for source in deck.sources.values())


def columns(circuit, plan):
    nets = ["vdd"] + sorted({net for edge in plan.edges for net in edge})
    return ([(f"{circuit}:{net}", f"v({renamed(net, circuit)})") for net in nets]
            + [(f"{circuit}:vdd_current", f"i(v{circuit}_dd)")])


def run_text(decks, plans, cells=CELLS):
    """Every deck of the set as one transient: the finest step limit and the longest stop of the
    decks that switch, and a wrdata of each circuit's supply and timed nets."""
    body, vectors, steps, stops, options = [], [], [], [], []
    for circuit, path in decks.items():
        text = Path(path).read_text()
        for line in re.findall(r"(?im)^\s*\.option.*$", text):
            if line.strip().lower() not in options:
                options.append(line.strip().lower())
        body += [f"* {circuit.upper().replace('_', ' ')}"] + tagged(path, circuit)
        vectors += columns(circuit, plans[circuit])
        if not dc_only(path, cells):
            words = estimate.tran_line(text, path).split()
            if len(words) < 5:
                raise GeneralityError(f"{path}: the tran line gives no step limit")
            steps.append(estimate.spice_value(words[4], {}, f"{path} tran line"))
            stops.append(estimate.stop_time(text, path))
    if not steps:
        raise GeneralityError("no deck of the set switches")
    body = options + body
    control = ["set num_threads=1", f"tran {min(steps):g} {max(stops):g} 0 {min(steps):g}",
               "wrdata generality.txt " + " ".join(vector for _, vector in vectors)]
    return body, control, [name for name, _ in vectors]


def simulate(folder, header, cells, decks, plans):
    """Waves of every circuit from one ngspice run, by circuit."""
    body, control, names = run_text(decks, plans, cells)
    deck = folder / "generality_body.sp"
    deck.write_text("* generality set, every circuit\n" + "\n".join(body) + "\n")
    try:
        run_deck(folder, "generality", header, str(cells), deck, control)
        waves = read_wrdata(folder / "generality.txt", names)
    except (CrosscheckError, MeasureError) as error:
        raise GeneralityError(str(error)) from None
    found = {}
    for circuit in decks:
        found[circuit] = {"time": waves["time"]}
        for name in names:
            owner, net = name.split(":", 1)
            if owner == circuit:
                found[circuit][net] = waves[name]
    return found


# FIGURES
def input_changes(path, vdd, cells=CELLS):
    """Mid-supply crossings of every input of a deck, in time order."""
    deck = estimate.read_deck(path, {"vdd": vdd}, [cells])
    return sorted(change[0] for net, source in deck.sources.items() if net != deck.supply
                  for change in estimate.crossings_of(source, vdd / 2))


def simulated_figures(circuit, plan, waves, vdd, changes=()):
    """Delay of every input edge to its output, energy per cycle and held-state currents, from ngspice.
    An edge is timed to the output's first crossing before the next change of any input."""
    needed = ["time", "vdd", "vdd_current"] + sorted({net for edge in plan.edges for net in edge})
    for name in needed:
        if name not in waves or len(waves[name]) < 2 or not np.all(np.isfinite(waves[name])):
            raise GeneralityError(f"{circuit}: ngspice gave no usable {name}")
    figures = Figures()
    time = waves["time"]
    for source, output in plan.edges:
        edges = sorted(np.concatenate([crossings(time, waves[source], vdd / 2, rising) for rising in (True, False)]))
        for change in edges:
            later = [when for when in changes if when > change + 1e-12]
            following = min([float(time[-1])] + later)
            moved = np.concatenate([crossings(time, waves[output], vdd / 2, rising) for rising in (True, False)])
            moved = np.sort(moved[(moved > change) & (moved < following)])
            if moved.size:
                figures.delays[(source, output, round(float(change), 9))] = float(moved[0] - change)
    for name, (start, stop) in plan.held.items():
        if stop > start:
            figures.leakage[name] = mean_drawn_current(waves, start, stop)
        else:
            figures.leakage[name] = -float(waves["vdd_current"][0])
    if plan.energy is not None:
        start, stop, cycles = plan.energy
        figures.energy_j = mean_drawn_current(waves, start, stop) * float(np.median(waves["vdd"])) * (
            stop - start) / cycles
    return figures


def estimated_figures(path, plan, fits, constants, corner, temp_c, vdd, cells=CELLS):
    """The same figures from the estimator, with the deck's stimulus grouped at every input change."""
    deck = estimate.read_deck(path, {"vdd": vdd}, [cells])
    circuit = estimate.Circuit(deck, fits, corner, temp_c)
    estimator = estimate.Estimator(circuit, constants, clock=None)
    history = estimator.replay(estimate.stop_time(Path(path).read_text(), path))
    figures = Figures()
    for source, output in plan.edges:
        for group in history:
            if source in group.inputs and output in group.stages:
                when = group.inputs[source][0]
                figures.delays[(source, output, round(when, 9))] = group.stages[output].arrival_s - when
    for name, (start, stop) in plan.held.items():
        inside = [group for group in history if group.start_s <= start and group.stop_s >= stop]
        if not inside:
            raise GeneralityError(f"{path}: held state {name} lies within no steady state of the estimate")
        figures.leakage[name] = inside[0].leakage_a
    if plan.energy is not None:
        start, stop, cycles = plan.energy
        switching, leaking = estimator.energy(history, start, stop)
        figures.energy_j = (switching + leaking) / cycles
    return figures, estimator, history


# COMPARISON
def error_pct(estimated, simulated, what):
    """The cross-check's error, with an estimate that is not finite named as a lost write."""
    if not math.isfinite(estimated) and math.isfinite(simulated) and simulated > 0:
        raise GeneralityError(f"{what}: the estimate is not finite, a lost write")
    try:
        return crosscheck_error_pct(estimated, simulated, what)
    except CrosscheckError as error:
        raise GeneralityError(str(error)) from None


def compare(circuit, estimated, simulated):
    """Worst error of each kind, with its event, and the kinds that cannot be compared."""
    found, problems = {}, []
    if estimated.delays or simulated.delays:
        ours, theirs = set(estimated.delays), set(simulated.delays)
        if ours != theirs:
            problems.append(f"{circuit} delay: edges only in the estimate {sorted(ours - theirs)}, only in "
                            f"ngspice {sorted(theirs - ours)}")
        else:
            try:
                errors = {key: error_pct(estimated.delays[key], simulated.delays[key], f"{circuit} delay {key}")
                          for key in theirs}
                worst = max(errors, key=errors.get)
                found["delay"] = (errors[worst], worst, estimated.delays[worst], simulated.delays[worst])
            except GeneralityError as error:
                problems.append(str(error))
    if simulated.energy_j is not None:
        try:
            found["energy"] = (error_pct(estimated.energy_j, simulated.energy_j, f"{circuit} energy"), "cycle",
                               estimated.energy_j, simulated.energy_j)
        except GeneralityError as error:
            problems.append(str(error))
    if simulated.leakage:
        if set(estimated.leakage) != set(simulated.leakage):
            problems.append(f"{circuit} leakage: the held states of the estimate and of ngspice differ")
        else:
            try:
                errors = {name: error_pct(estimated.leakage[name], simulated.leakage[name],
                                          f"{circuit} leakage {name}") for name in simulated.leakage}
                worst = max(errors, key=errors.get)
                found["leakage"] = (errors[worst], worst, estimated.leakage[worst], simulated.leakage[worst])
            except GeneralityError as error:
                problems.append(str(error))
    return found, problems


def leaking(estimator, history, held):
    """The device that carries most of the estimated supply current in a held state."""
    start, stop = held
    inside = [group for group in history if group.start_s <= start and group.stop_s >= stop]
    if not inside:
        return ""
    circuit = estimator.circuit
    supply = circuit.index[circuit.deck.supply]
    current = np.abs(circuit.currents(inside[0].after, derivatives=False))
    touching = (circuit.drain == supply) | (circuit.source == supply)
    if not touching.any() or not inside[0].leakage_a:
        return ""
    k = int(np.argmax(np.where(touching, current, -1.0)))
    return (f", most through {circuit.devices[k].name} ({circuit.devices[k].model}, "
            f"{current[k] / abs(inside[0].leakage_a):.0%})")


def detail(circuit, estimated, simulated, estimator, history, found, plan):
    lines = [circuit]
    for key in sorted(set(estimated.delays) | set(simulated.delays), key=lambda item: item[2]):
        ours, theirs = estimated.delays.get(key), simulated.delays.get(key)
        shown = [f"{value * 1e9:11.3f}" if value is not None else f"{'none':>11}" for value in (ours, theirs)]
        lines.append(f"  delay {key[0]} to {key[1]} at {key[2] * 1e6:9.4f} us: estimated {shown[0]} ns, "
                     f"ngspice {shown[1]} ns")
    for name in sorted(set(estimated.leakage) | set(simulated.leakage)):
        ours, theirs = estimated.leakage.get(name), simulated.leakage.get(name)
        shown = [f"{value * 1e12:11.4g}" if value is not None else f"{'none':>11}" for value in (ours, theirs)]
        lines.append(f"  held {name}: estimated {shown[0]} pA, ngspice {shown[1]} pA{leaking(estimator, history, plan.held[name]) if name in plan.held else ''}")
    if simulated.energy_j is not None:
        lines.append(f"  energy per cycle: estimated {estimated.energy_j * 1e15:.4g} fJ, ngspice "
                     f"{simulated.energy_j * 1e15:.4g} fJ")
    if "delay" in found:
        source, output, when = found["delay"][1]
        for group in history:
            if source in group.inputs and abs(group.inputs[source][0] - when) < 1e-9:
                lines.append(f"  worst edge, {source} at {when * 1e6:.4f} us to {output}:")
                for stage in estimator.path(group, output):
                    lines.append(f"    {stage.node:<14} {'rise' if stage.rising else 'fall'} "
                                 f"{stage.delay_s * 1e9:10.3f} ns  C {stage.cap_f * 1e15:6.2f} fF  "
                                 f"I {stage.current_a * 1e9:9.3f} nA  {stage.flavour}  from {stage.cause}")
    return lines


# TABLE
POINTS = ("tt", "ss", "ff", "sf", "fs", "tt_27c_0v55", "ss_0c_0v6", "ff_70c_0v6")
UNITS = {"delay": ("ns", 1e9), "energy": ("fJ", 1e15), "leakage": ("pA", 1e12)}


def read_figures(folder):
    """Figures of every point from the generality_figures.json of each point's run folder."""
    found = {}
    for point in POINTS:
        path = Path(folder) / point / "generality_figures.json"
        if not path.is_file():
            raise GeneralityError(f"{path}: no figures of point {point}")
        try:
            rows = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise GeneralityError(f"{path}: {error}") from None
        for row in rows:
            key = (row["circuit"], row.get("kind"), point)
            found[key] = row
    return found


def table(before, after, title):
    """Markdown of both sets of figures, one table per kind, with counts within 10% and 25%."""
    lines = [f"# {title}", ""]
    for kind in KINDS:
        unit, scale = UNITS[kind]
        circuits = [circuit for circuit in CIRCUITS
                    if any((circuit, kind, point) in figures for figures in (before, after) for point in POINTS)]
        counts = []
        for figures in (before, after):
            errors = [figures[(circuit, kind, point)]["error_pct"] for circuit in circuits for point in POINTS
                      if (circuit, kind, point) in figures]
            total = len(circuits) * len(POINTS)
            counts.append(f"{sum(error <= 10 for error in errors)} and {sum(error <= 25 for error in errors)} of {total}")
        lines += [f"## {kind.capitalize()} ({unit})", "",
                  f"Within 10% and 25%: before {counts[0]}, after {counts[1]}.", "",
                  "| Circuit | Point | Before, estimate | Before, ngspice | Before, error (%) | After, estimate | "
                  "After, ngspice | After, error (%) |", "|---|---|---|---|---|---|---|---|"]
        for circuit in circuits:
            for point in POINTS:
                cells = []
                for figures in (before, after):
                    row = figures.get((circuit, kind, point))
                    if row is None:
                        cells += ["", "", "not compared"]
                    else:
                        cells += [f"{row['estimated'] * scale:.4g}", f"{row['simulated'] * scale:.4g}",
                                  f"{row['error_pct']:.1f}"]
                lines.append(f"| {circuit} | {point} | " + " | ".join(cells) + " |")
        lines.append("")
    problems = [(point, side, row["problem"]) for side, figures in (("before", before), ("after", after))
                for (circuit, kind, point), row in sorted(figures.items()) if "problem" in row]
    if problems:
        lines += ["## Not compared", ""] + [f"- {side}, {point}: {problem}" for point, side, problem in problems] + [""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m safnir.generality", description=__doc__)
    parser.add_argument("--fits", default=str(estimate.FITS))
    parser.add_argument("--constants", default=str(estimate.CONSTANTS))
    parser.add_argument("--only", nargs="*", help="circuits to run, while working")
    parser.add_argument("--table", nargs=2, metavar=("BEFORE", "AFTER"),
                        help="write a table of two runs' figures, each a folder of point folders, and stop")
    parser.add_argument("--title", default="The estimator on the generality set")
    parser.add_argument("--header", default="", help="lines put under the title of the table")
    args = parser.parse_args(argv)
    if args.table:
        try:
            text = table(read_figures(args.table[0]), read_figures(args.table[1]), args.title)
        except (GeneralityError, KeyError) as error:
            print(f"generality: {error}", file=sys.stderr)
            return 1
        head, _, rest = text.partition("\n\n")
        print(head + "\n\n" + (args.header + "\n\n" if args.header else "") + rest)
        return 0
    folder = signoff_folder("generality")
    if folder is None:
        return 1
    chosen = args.only or CIRCUITS
    try:
        unknown = sorted(set(chosen) - set(CIRCUITS))
        if unknown:
            raise GeneralityError(f"no circuit {', '.join(unknown)} in the set")
        corner = os.environ["SIGNOFF_PROCESS"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        # The set's cells come from the netlist that signoff gives, the schematic of generality_cells.
        cells = Path(os.environ["SIGNOFF_NETLIST"])
        decks = {circuit: FOLDER / f"{circuit}.sp" for circuit in chosen}
        plans = {circuit: read_plan(path, cells) for circuit, path in decks.items()}
        waves = simulate(folder, os.environ["SIGNOFF_HEADER"], cells, decks, plans)
        fits = estimate.load_fits(args.fits)
        constants = estimate.load_constants(args.constants)
    except (GeneralityError, estimate.EstimateError, ValueError) as error:
        print(f"generality: {error}", file=sys.stderr)
        return 1
    printed, report, failed, figures = [], [], False, []
    for circuit in chosen:
        try:
            simulated = simulated_figures(circuit, plans[circuit], waves[circuit], vdd,
                                          input_changes(decks[circuit], vdd, cells))
            estimated, estimator, history = estimated_figures(decks[circuit], plans[circuit], fits, constants,
                                                              corner, temp_c, vdd, cells)
        except (GeneralityError, estimate.EstimateError, MeasureError) as error:
            print(f"generality: {circuit}: {error}", file=sys.stderr)
            report.append(f"{circuit}: {error}")
            figures.append({"circuit": circuit, "problem": str(error)})
            failed = True
            continue
        # A kind that cannot be compared prints no figure, so that signoff fails its row as unread.
        found, problems = compare(circuit, estimated, simulated)
        for problem in problems:
            print(f"generality: {problem}", file=sys.stderr)
        report += problems + detail(circuit, estimated, simulated, estimator, history, found, plans[circuit])
        figures += [{"circuit": circuit, "problem": problem} for problem in problems]
        for kind in KINDS:
            if kind in found:
                error, worst, ours, theirs = found[kind]
                printed.append(f"{circuit}_{kind}_error_pct = {error:.4g}")
                figures.append({"circuit": circuit, "kind": kind, "error_pct": error, "estimated": ours,
                                "simulated": theirs, "worst": str(worst)})
    (folder / "generality_detail.txt").write_text("\n".join(report) + "\n")
    (folder / "generality_figures.json").write_text(json.dumps(figures, indent=1) + "\n")
    print("\n".join(printed))
    return 1 if failed and not printed else 0


if __name__ == "__main__":
    sys.exit(main())
