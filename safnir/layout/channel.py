"""Met2 tracks in the channel between the NMOS and the PMOS row."""

from dataclasses import dataclass

from . import tech as t
from .primitives import LayoutError

UNROUTED = ("rail", "local")


@dataclass
class Column:
    x: int
    net: str
    row: str
    kind: str


@dataclass
class Channel:
    """Tracks by key (net, part); part is "" for a whole net, "n" or "p" for the halves of a split one."""

    tracks: dict
    spans: dict
    joins: dict
    straight: set
    split: set

    @property
    def count(self):
        return max(self.tracks.values(), default=-1) + 1

    def key(self, column):
        return (column.net, column.row if column.net in self.split else "")


def route(columns, grid):
    """Tracks for the routed columns; grid lists the x where a join column may go."""
    at = {}
    places = {}
    count = {}
    for column in columns:
        if column.kind in UNROUTED:
            continue
        at.setdefault(column.x, {})[column.row] = column
        places.setdefault((column.net, column.row), []).append(column.x)
        count[column.net] = count.get(column.net, 0) + 1
    ends = {part: (min(xs), max(xs)) for part, xs in places.items()}
    pairs = []
    facing = set()
    for pair in at.values():
        if len(pair) == 2:
            lower, upper = pair["n"].net, pair["p"].net
            if lower == upper:
                facing.add(lower)
            else:
                pairs.append((lower, upper))

    # Straight nets
    # A net whose only columns face each other at one x needs no track.
    straight = {net for net in facing if count[net] == 2}

    # Vertical order
    # Where an NMOS column of one net faces a PMOS column of another, the NMOS
    # net's track lies lower; a cycle is broken by splitting one of its nets.
    split = set()
    while True:
        above = vertical_order(pairs, split)
        cycle = find_cycle(above)
        if not cycle:
            break
        split.add(min(net for net, _ in cycle))

    # Join columns
    joins = {}
    lone = sorted(split - facing)
    free = [x for x in grid if x not in at] if lone else []
    for net in lone:
        lower, upper = ends[(net, "n")], ends[(net, "p")]
        middle = (min(lower[0], upper[0]) + max(lower[1], upper[1])) // 2
        if free:
            x = min(free, key=lambda x: (abs(x - middle), x))
            free.remove(x)
        else:
            x = max([*at, *joins.values()]) + t.COLUMN_PITCH
        joins[net] = x
        for part in ((net, "n"), (net, "p")):
            x0, x1 = ends[part]
            ends[part] = (min(x0, x), max(x1, x))

    spans = {}
    for (net, row), (x0, x1) in ends.items():
        if net in straight:
            continue
        key = (net, row if net in split else "")
        low, high = spans.get(key, (x0, x1))
        spans[key] = (min(low, x0), max(high, x1))
    return Channel(left_edge(spans, above), spans, joins, straight, split)


def vertical_order(pairs, split):
    above = {}
    for lower, upper in pairs:
        key_low = (lower, "n" if lower in split else "")
        key_up = (upper, "p" if upper in split else "")
        above.setdefault(key_low, set()).add(key_up)
    return above


def find_cycle(above):
    """One cycle of the graph as a list of its keys, or None."""
    state = {}
    for start in sorted(above):
        if start in state:
            continue
        path = [start]
        branches = [iter(sorted(above.get(start, ())))]
        state[start] = "open"
        while branches:
            step = next(branches[-1], None)
            if step is None:
                state[path.pop()] = "done"
                branches.pop()
            elif state.get(step) == "open":
                return path[path.index(step):]
            elif step not in state:
                state[step] = "open"
                path.append(step)
                branches.append(iter(sorted(above.get(step, ()))))
    return None


def left_edge(spans, above):
    """Left-edge packing from the lowest track up, a key only once every key below it has a track."""
    waiting = {key: 0 for key in spans}
    for highs in above.values():
        for high in highs:
            waiting[high] += 1
    order = sorted(spans, key=lambda key: (spans[key], key))
    reach = t.VIA_PAD_END
    tracks = {}
    index = 0
    while order:
        end = None
        placed = []
        for key in order:
            x0, x1 = spans[key]
            if waiting[key] or (end is not None and end + t.TRACK_GAP > x0 - reach):
                continue
            tracks[key] = index
            placed.append(key)
            end = x1 + reach
        if not placed:
            raise LayoutError("channel tracks cannot be ordered")
        for key in placed:
            for high in above.get(key, ()):
                waiting[high] -= 1
        order = [key for key in order if key not in tracks]
        index += 1
    return tracks
