"""Met2 tracks over the device rows, met3 straps across them and met4 lines along the cell."""

import bisect
from dataclasses import dataclass

from . import tech as t
from .primitives import LayoutError

UNROUTED = ("rail", "local", "tie")
ZONES = ("n", "p")
SPLIT_GAP = 9000            # columns of one net and zone farther apart than this are two pieces


@dataclass
class Column:
    """A contact or gate column; contact is the width of diffusion under a contact column."""

    x: int
    net: str
    row: str
    kind: str
    contact: int = 0


@dataclass
class Strap:
    net: str
    x: int
    pieces: tuple           # the pieces it joins, (net, zone, index)
    rail: bool = False      # it ends on the other row's supply rail
    line: bool = False      # it ends on the net's met4 line


@dataclass
class Routing:
    """Pieces with their tracks, straps and met4 lines.

    tracks: level of each piece in its zone, counted from the zone's outer edge towards the
    contact rows; levels past the zone's capacity lie between the contact rows. spans: x0, x1 of
    each piece's track. piece_of: the piece of each routed column by (net, row, x). lines: x0, x1
    of each net's met4 line, through lines whole. levels: tracks used in each zone. width: the
    cell's, grown where straps need more room.
    """

    tracks: dict
    spans: dict
    piece_of: dict
    straps: list
    lines: dict
    through: tuple
    levels: dict
    width: int


def parts_of(columns, ports, supplies):
    """Routed columns by part (net, row); a lone column of a net that is no port and has no other part is local."""
    parts = {}
    for column in columns:
        if column.kind not in UNROUTED:
            parts.setdefault((column.net, column.row), []).append(column.x)
    nets = {}
    for net, row in parts:
        nets.setdefault(net, []).append(row)
    for (net, row), xs in list(parts.items()):
        if len(xs) == 1 and len(nets[net]) == 1 and net not in ports and net not in supplies:
            del parts[(net, row)]
            for column in columns:
                if column.net == net and column.row == row and column.kind not in UNROUTED:
                    column.kind = "local"
    return parts


def pieces_of(parts, split_gap=SPLIT_GAP):
    """Pieces (net, zone, index) of each part, split at gaps wider than split_gap."""
    pieces = {}
    for (net, zone), xs in sorted(parts.items()):
        xs = sorted(set(xs))
        index = 0
        pieces[(net, zone, index)] = [xs[0]]
        for before, x in zip(xs, xs[1:]):
            if x - before > split_gap:
                index += 1
                pieces[(net, zone, index)] = []
            pieces[(net, zone, index)].append(x)
    return pieces


def plan_straps(pieces, supplies, through):
    """Straps wanted, as (net, joined pieces, low, high, rail, line), with the x range each should sit in."""
    wanted = []
    by_net = {}
    for key in pieces:
        by_net.setdefault(key[0], []).append(key)
    for net, keys in sorted(by_net.items()):
        if net in supplies:
            # Only gates on the other row's supply are routed: each piece goes to that rail
            for key in keys:
                wanted.append((net, (key,), min(pieces[key]), max(pieces[key]), True, False))
        elif len(keys) > 2 or net in through or (len(keys) == 2 and keys[0][1] == keys[1][1]):
            for key in keys:
                wanted.append((net, (key,), min(pieces[key]), max(pieces[key]), False, True))
        elif len(keys) == 2:
            (a, b) = keys
            low = max(min(pieces[a]), min(pieces[b]))
            high = min(max(pieces[a]), max(pieces[b]))
            wanted.append((net, (a, b), low, high, False, False))
    return wanted


def place_straps(wanted, width):
    """Strap x for each wanted strap: narrowest range first, each as near the middle of its
    range as the straps placed allow, and past the rows' width only where no room is left."""
    least, most = t.STRAP_EDGE, width - t.STRAP_EDGE
    taken = []
    straps = []
    for net, keys, low, high, rail, line in sorted(wanted, key=lambda item: (item[3] - item[2], item[1])):
        middle = t.snap_down((low + high) // 2)
        # The best place is the middle, an end of the range, or next to a strap near them
        candidates = {middle, low, high, least}
        for point in (middle, low, high):
            k = bisect.bisect_left(taken, point)
            for other in taken[max(0, k - 3):k + 3]:
                candidates.update((other - t.STRAP_PITCH, other + t.STRAP_PITCH))
        if taken:
            candidates.add(taken[-1] + t.STRAP_PITCH)
        fits = [x for x in candidates if x >= least and not near(taken, x, t.STRAP_PITCH)]
        x = min(fits, key=lambda x: (x > most, not low <= x <= high, abs(x - middle), x))
        bisect.insort(taken, x)
        straps.append(Strap(net, x, keys, rail, line))
    return sorted(straps, key=lambda strap: (strap.x, strap.net))


# ROUTING
# An NMOS column reaches only tracks at or below the NMOS poly contacts and a PMOS column only
# tracks at or above the PMOS ones, so the rows never meet in met1 and the tracks of a zone need
# no order among themselves.
def route(columns, ports, supplies, width, capacity, through=(), split_gap=SPLIT_GAP):
    """Tracks, straps and met4 lines for the routed columns.

    capacity: levels of each zone; through: nets whose met4 line runs the whole width, so that
    abutting cells join them.
    """
    parts = parts_of(columns, ports, supplies)
    for net in through:
        if not any(key[0] == net for key in parts):
            raise LayoutError(f"{net} runs through the cell but no device has it")
    pieces = pieces_of(parts, split_gap)
    piece_of = {(key[0], key[1], x): key for key, xs in pieces.items() for x in xs}
    straps = place_straps(plan_straps(pieces, supplies, through), width)
    width = max([width] + [strap.x + t.STRAP_EDGE for strap in straps])

    vias = {key: list(xs) for key, xs in pieces.items()}
    for strap in straps:
        for key in strap.pieces:
            vias[key].append(strap.x)
    spans = {}
    for key, xs in vias.items():
        xs.sort()
        spans[key] = (xs[0], xs[-1])
    lines = {}
    for strap in straps:
        if strap.line:
            x0, x1 = lines.get(strap.net, (strap.x, strap.x))
            lines[strap.net] = (min(x0, strap.x), max(x1, strap.x))
    for net in through:
        lines[net] = (0, width)

    # Pieces are packed from each zone's outer edge inward, so that levels next in the packing
    # lie next to each other
    tracks = {}
    levels = {}
    for zone in ZONES:
        keys = [key for key in spans if key[1] == zone]
        packed = pack(keys, spans, vias)
        levels[zone] = max(packed.values(), default=-1) + 1
        tracks.update(packed)
    return Routing(tracks, spans, piece_of, straps, lines, tuple(through), levels, width)


def pack_lines(lines, through):
    """Met4 levels: the through lines first, in order, then the others by left-edge packing."""
    levels = {net: k for k, net in enumerate(through)}
    others = [net for net in lines if net not in levels]
    packed = pack(others, {net: lines[net] for net in others}, {net: [] for net in others},
                  gap=t.MET4_SPACE, end=t.THROUGH // 2)
    for net, index in packed.items():
        levels[net] = len(through) + index
    return levels


def pack(keys, spans, vias, gap=t.TRACK_GAP, end=t.TRACK_END):
    """Left-edge packing: each level takes, from the left, every span that keeps clear of the last
    and whose vias keep VIA_STAGGER along x from those of the level before."""
    order = sorted(keys, key=lambda key: (spans[key], key))
    tracks = {}
    index = 0
    below = []
    while order:
        last = None
        placed = []
        for key in order:
            x0, x1 = spans[key]
            if last is not None and last + gap > x0 - end:
                continue
            if below and any(near(below, x, t.VIA_STAGGER) for x in vias[key]):
                continue
            tracks[key] = index
            placed.append(key)
            last = x1 + end
        if not placed:
            # Every waiting span clashes with the vias below; a level is left empty
            below = []
            index += 1
            continue
        below = sorted(x for key in placed for x in vias[key])
        order = [key for key in order if key not in tracks]
        index += 1
    return tracks


def near(sorted_xs, x, distance):
    """Whether some value of sorted_xs lies closer to x than distance."""
    k = bisect.bisect_left(sorted_xs, x)
    return (k < len(sorted_xs) and sorted_xs[k] - x < distance) or (k > 0 and x - sorted_xs[k - 1] < distance)
