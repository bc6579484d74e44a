import numpy as np


def steps(time, start, changes, vdd=0.6, edge=10e-9):
    """Logic wave from level `start` that crosses mid-supply at each (time, level) of `changes`."""
    points = [(0.0, start * vdd)]
    level = start
    for when, value in changes:
        points += [(when - edge / 2, level * vdd), (when + edge / 2, value * vdd)]
        level = value
    times, values = zip(*points)
    return np.interp(time, times, values)
