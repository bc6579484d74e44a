"""Figures of the register benches, read from the waveforms that the decks write."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

SLICE_COLUMNS = ("vdd", "clk", "preset_n", "nz", "cmp", "b_up", "b", "b_n", "mt", "mf")
SLICE_KINDS = ("cmp0", "cmp1", "shift0", "shift1", "hold0", "hold1")

SAMPLE_BEFORE_EDGE = 1e-9     # inputs are read this long before a rising edge
READ_AFTER_EDGE = 100e-9      # the result is read this long after a rising edge
SETTLE_BAND = 0.1             # master rails settled within this fraction of vdd


class MeasureError(ValueError):
    pass


@dataclass
class Capture:
    edge: float
    kind: str
    expected: int
    got: int                  # -1 where the master had not settled or b_n equals b
    capture_s: float | None
    clock_to_q_s: float | None
    slack_s: float | None
    preset_s: float | None = None


# WAVEFORM FILES

def read_wrdata(path, names):
    """Read an ngspice wrdata file whose vectors are `names`, in that order."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no waveform file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable waveform file ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns of data, found shape {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")

    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    waves = {"time": time}
    for index, name in enumerate(names):
        waves[name] = data[:, 2 * index + 1]
    return waves


# EDGES AND LEVELS

def crossings(time, wave, level, rising):
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def level_at(waves, name, when):
    return float(np.interp(when, waves["time"], waves[name]))


def logic_at(waves, name, when, vdd):
    return int(level_at(waves, name, when) > vdd / 2)


def settle_time(waves, names_and_targets, start, stop, vdd):
    """First time from which every wave stays inside its band around its target until `stop`.

    The entry into the band is interpolated between time points, so that the figure does not
    move with the simulator's step.
    """
    time = waves["time"]
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    settled = start
    for name, target in names_and_targets:
        excess = np.abs(np.interp(points, time, waves[name]) - target) - SETTLE_BAND * vdd
        outside = np.nonzero(excess > 0)[0]
        if not outside.size:
            continue
        last = outside[-1]
        if last + 1 >= points.size:
            return math.inf
        share = excess[last] / (excess[last] - excess[last + 1])
        settled = max(settled, float(points[last] + share * (points[last + 1] - points[last])))
    return settled


# SLICE BENCH

def next_bit(bit, nz, cmp, b_up):
    if not nz:
        return bit
    return cmp if bit else b_up


def slice_captures(waves, preset_value=0):
    vdd = float(np.median(waves["vdd"]))
    if vdd <= 0:
        raise MeasureError("supply column is not positive")
    half = vdd / 2
    time = waves["time"]
    rises = crossings(time, waves["clk"], half, True)
    falls = crossings(time, waves["clk"], half, False)
    stop = time[-1]

    # the expected bit follows the model from the first counted preset, never the cell itself
    model = None
    captures = []
    for index, edge in enumerate(rises):
        if edge + READ_AFTER_EDGE > stop:
            break
        before = edge - SAMPLE_BEFORE_EDGE
        after = edge + READ_AFTER_EDGE
        bit = logic_at(waves, "b", before, vdd)
        got = logic_at(waves, "b", after, vdd)

        # preset edges count only where the preset is released, or at the last edge
        if not logic_at(waves, "preset_n", edge, vdd):
            following = rises[index + 1] if index + 1 < len(rises) else None
            if following is not None and following + READ_AFTER_EDGE <= stop and not logic_at(waves, "preset_n", following, vdd):
                continue
            expected = model = preset_value
            kind = "preset"
            capture = slack = None
            preset, settled = _preset_time(waves, rises, falls, edge, preset_value, vdd)
            if not settled:
                got = -1
        elif model is None:
            continue
        else:
            nz = logic_at(waves, "nz", before, vdd)
            cmp = logic_at(waves, "cmp", before, vdd)
            b_up = logic_at(waves, "b_up", before, vdd)
            expected = next_bit(model, nz, cmp, b_up)
            kind = ("hold" if not nz else "cmp" if model else "shift") + str(expected)
            model = expected
            start = _capture_start(waves, falls, edge, kind, vdd)
            capture, settled = _capture_time(waves, start, edge, expected, vdd)
            slack = _slack(waves, start, edge, expected, vdd)
            if not settled:
                got = -1

        if logic_at(waves, "b_n", after, vdd) == got:
            got = -1

        clock_to_q = None
        if got != bit and got >= 0 and kind != "preset":
            later = crossings(time, waves["b"], half, bool(got))
            later = later[later > edge]
            clock_to_q = float(later[0] - edge) if later.size else math.inf
        captures.append(Capture(edge, kind, expected, got, capture, clock_to_q, slack,
                                preset if kind == "preset" else None))
    return captures


def _capture_start(waves, falls, edge, kind, vdd):
    """The later of the master opening and the selected data changing."""
    opened = falls[falls < edge]
    if not opened.size:
        raise MeasureError(f"no falling clock edge before {edge * 1e6:.3f} us")
    start = float(opened[-1])

    source = {"cmp": "cmp", "shift": "b_up", "hold": "nz"}[kind[:-1]]
    time = waves["time"]
    changes = np.concatenate([crossings(time, waves[source], vdd / 2, True),
                              crossings(time, waves[source], vdd / 2, False)])
    changes = changes[(changes > start) & (changes < edge)]
    if changes.size:
        start = float(changes.max())
    return start


def _preset_time(waves, rises, falls, edge, preset_value, vdd):
    """Time from the start of the first low clock phase under this preset to the master settled on it.

    The preset must hold from within that phase to its rising edge. A preset that is undone, or
    that only completes in a later phase, is held to the whole phase and counts as lost.
    """
    time = waves["time"]
    asserted = crossings(time, waves["preset_n"], vdd / 2, False)
    asserted = asserted[asserted < edge]
    began = float(asserted[-1]) if asserted.size else float(time[0])

    closing = rises[rises > began]
    if not closing.size:
        raise MeasureError(f"no rising clock edge after the preset at {began * 1e6:.3f} us")
    stop = float(closing[0])
    opened = falls[falls < stop]
    low_from = float(opened[-1]) if opened.size else float(time[0])
    start = max(began, low_from)
    if not np.any((time > start) & (time < stop)):
        raise MeasureError(f"no waveform samples in the preset phase at {start * 1e6:.3f} us")

    settled = settle_time(waves, _master_targets(preset_value, vdd), start, stop, vdd)
    return min(settled, stop) - start, settled <= stop


def _master_targets(expected, vdd):
    return [("mt", vdd * expected), ("mf", vdd * (1 - expected))]


def _capture_time(waves, start, edge, expected, vdd):
    # a master that has not settled by the edge is held to the whole window
    settled = settle_time(waves, _master_targets(expected, vdd), start, edge, vdd)
    return min(settled, edge) - start, settled <= edge


def _slack(waves, start, edge, expected, vdd):
    """Capturing edge less the time the master settles on the expected bit, at least -READ_AFTER_EDGE."""
    read = edge + READ_AFTER_EDGE

    # An empty window would read as settled at its start, so a gap in the samples fails.
    time = waves["time"]
    if not np.any((time >= start) & (time <= edge)) or not np.any((time > edge) & (time <= read)):
        raise MeasureError(f"no waveform samples around the capture at {edge * 1e6:.3f} us")

    # The master must stay settled until the read time, so a write that is lost, or one that the
    # edge undoes, counts as not settled and gets the read time as its slack.
    settled = settle_time(waves, _master_targets(expected, vdd), start, read, vdd)
    return edge - min(settled, read)


def slice_figures(captures):
    kinds = {capture.kind for capture in captures}
    missing = [kind for kind in SLICE_KINDS + ("preset",) if kind not in kinds]
    if missing:
        raise MeasureError("the bench holds no capture of kind " + ", ".join(missing))

    # a cell that never switches has no clock-to-q figure, and signoff fails the missing row
    correct = all(capture.got == capture.expected for capture in captures)
    capture_times = [capture.capture_s for capture in captures if capture.capture_s is not None]
    delays = [capture.clock_to_q_s for capture in captures if capture.clock_to_q_s is not None]
    slacks = [capture.slack_s for capture in captures if capture.slack_s is not None]
    presets = [capture.preset_s for capture in captures if capture.preset_s is not None]
    figures = {"capture_ok": int(correct), "capture_ns": max(capture_times) * 1e9}
    if delays:
        figures["clock_to_q_ns"] = max(delays) * 1e9
    figures["slack_ns"] = min(slacks) * 1e9
    figures["preset_ns"] = max(presets) * 1e9
    return figures


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m safnir.measure")
    parser.add_argument("bench", choices=["slice"])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--preset-value", type=int, choices=(0, 1), default=0)
    parser.add_argument("--verbose", action="store_true")
    arguments = parser.parse_args(argv)

    try:
        waves = read_wrdata(os.path.join(arguments.dir, "slice.txt"), SLICE_COLUMNS)
        captures = slice_captures(waves, arguments.preset_value)
        figures = slice_figures(captures)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    if arguments.verbose:
        for capture in captures:
            print(f"* {capture.edge * 1e6:8.3f} us {capture.kind:7s} expected {capture.expected} got {capture.got}"
                  f" capture {_ns(capture.capture_s)} clock-to-q {_ns(capture.clock_to_q_s)}"
                  f" slack {_ns(capture.slack_s)} preset {_ns(capture.preset_s)}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def _ns(seconds):
    return "-" if seconds is None else f"{seconds * 1e9:.1f} ns"


if __name__ == "__main__":
    sys.exit(main())
