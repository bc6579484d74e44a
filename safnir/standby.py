import argparse
import math
import os
import sys

import numpy as np

from safnir.measure import MeasureError, read_wrdata

STANDBY_COLUMNS = ("vdd", "vdd_current", "clk", "preset_n", "nz", "cmp", "b_up", "b", "b_n", "mt", "mf")
STANDBY_STATES = (
    "powerup_clock_low", "powerup_clock_high", "zero_clock_low", "zero_clock_high",
    "one_clock_low", "one_clock_high", "cmp_moved_clock_low", "preset_clock_high",
)
HELD_INPUTS = ("vdd", "clk", "preset_n", "nz", "cmp", "b_up")

WAVE_FILE = "slice_standby.txt"
WINDOW_FILE = "standby_windows.txt"

HELD_BEFORE_READ = 20e-6      # inputs stay still this long before a window opens
HELD_BAND = 0.05              # fraction of vdd that a held input may move


# READ WINDOWS

def read_windows(path):
    """Read the lines `state start stop` (seconds) that the deck writes."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no read-window file")
    windows = {}
    with open(path) as lines:
        for number, line in enumerate(lines, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise MeasureError(f"{path}:{number}: expected a state, a start and a stop, found {line.strip()!r}")
            name = fields[0]
            try:
                start, stop = float(fields[1]), float(fields[2])
            except ValueError:
                raise MeasureError(f"{path}:{number}: unreadable window {line.strip()!r}") from None
            if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
                raise MeasureError(f"{path}:{number}: window of {name} is not a finite interval")
            if name in windows:
                raise MeasureError(f"{path}:{number}: state {name} is read twice")
            windows[name] = (start, stop)
    return windows


# SUPPLY CURRENT

def mean_drawn_current(waves, start, stop):
    """Mean current drawn from vdd over [start, stop], positive into the cell."""
    time = waves["time"]
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"read window {start * 1e6:.3f} to {stop * 1e6:.3f} us lies outside the data "
                           f"({time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us)")

    # ngspice gives the source's branch current, which is negative while vdd delivers current
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    drawn = -np.interp(points, time, waves["vdd_current"])
    mean = float(np.sum(np.diff(points) * (drawn[1:] + drawn[:-1]) / 2) / (stop - start))
    if not math.isfinite(mean):
        raise MeasureError(f"non-finite supply current from {start * 1e6:.3f} us")
    return mean


def check_held(waves, name, start, stop):
    time = waves["time"]
    opened = start - HELD_BEFORE_READ
    if opened < time[0]:
        raise MeasureError(f"{name}: the data starts less than {HELD_BEFORE_READ * 1e6:g} us before the read window")
    supply = level(waves, "vdd", stop)
    if supply <= 0:
        raise MeasureError(f"{name}: vdd is not up in the read window")

    held = (time >= opened) & (time <= stop)
    for input_name in HELD_INPUTS:
        ends = np.interp([opened, stop], time, waves[input_name])
        values = np.concatenate((ends, waves[input_name][held]))
        if not values.max() - values.min() <= HELD_BAND * supply:
            raise MeasureError(f"{name}: {input_name} moves within {HELD_BEFORE_READ * 1e6:g} us before the read window")


def level(waves, name, when):
    return float(np.interp(when, waves["time"], waves[name]))


# STATES

def state_currents(waves, windows):
    missing = [name for name in STANDBY_STATES if name not in windows]
    if missing:
        raise MeasureError("the bench reads no state " + ", ".join(missing))

    currents = {}
    for name, (start, stop) in windows.items():
        check_held(waves, name, start, stop)
        current = mean_drawn_current(waves, start, stop)
        if current < 0:
            raise MeasureError(f"{name}: the cell returns {-current * 1e9:.4g} nA into vdd, which is a fault")
        currents[name] = current
    return currents


def worst_state(currents):
    name = max(currents, key=currents.get)
    return name, currents[name]


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m safnir.standby")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)

    try:
        waves = read_wrdata(os.path.join(arguments.dir, WAVE_FILE), STANDBY_COLUMNS)
        windows = read_windows(os.path.join(arguments.dir, WINDOW_FILE))
        currents = state_currents(waves, windows)
        _, current = worst_state(currents)
    except MeasureError as error:
        print(f"standby: {error}", file=sys.stderr)
        return 1

    print(f"current_na = {current * 1e9:.6g}")
    for name, value in currents.items():
        print(f"{name}_na = {value * 1e9:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
