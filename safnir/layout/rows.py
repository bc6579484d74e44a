"""One cell from a device list: an NMOS row and a PMOS row, with met2 tracks over both."""

import math
import random
from dataclasses import dataclass, field, replace
from pathlib import Path

from ..sizes import SizesError, fingers
from . import primitives as p
from . import tech as t
from .primitives import LayoutError
from .tracks import UNROUTED, Column, pack_lines, route


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float


def as_device(item):
    if isinstance(item, Device):
        return item
    return Device(**{key: item[key] for key in ("name", "model", "d", "g", "s", "b", "w", "l")})


@dataclass
class Placed:
    """A device in its row.

    shared_left: its left diffusion is the previous device's right one. bare_left: that shared
    diffusion has no contact. bridged: its gate joins the previous one's in poly, with no contact
    of its own. x_left and x_right are its contact columns, None where the side is bare.
    """

    device: Device
    spec: p.Mos
    flipped: bool = False
    shared_left: bool = False
    bare_left: bool = False
    bridged: bool = False
    x_left: int = None
    gate_left: int = 0
    gate_x: int = 0
    x_right: int = None
    diff_left: int = 0
    diff_right: int = 0

    @property
    def left_net(self):
        return self.device.d if self.flipped else self.device.s

    @property
    def right_net(self):
        return self.device.s if self.flipped else self.device.d

    @property
    def gate_right(self):
        return self.gate_left + self.spec.l


@dataclass
class CellLayout:
    name: str
    canvas: p.Canvas
    width: int
    height: int
    rows: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    routing: object = None
    levels: dict = field(default_factory=dict)

    @property
    def cell(self):
        return self.canvas.cell

    @property
    def area_um2(self):
        return self.width * self.height * t.DBU * t.DBU


# CHECKS
def check_devices(devices, ports, supplies):
    vdd, vss = supplies
    names = set()
    nets = set()
    for device in devices:
        if device.name in names:
            raise LayoutError(f"device name {device.name} appears twice")
        names.add(device.name)
        spec = p.mos_spec(device.model, device.w, device.l)
        rail, other = (vss, vdd) if spec.polarity == "n" else (vdd, vss)
        if device.b != rail:
            raise LayoutError(f"{device.name}: bulk {device.b} is not its rail {rail}; "
                              f"{'NMOS' if spec.polarity == 'n' else 'PMOS'} bodies are tied to {rail}")
        if other in (device.d, device.s):
            raise LayoutError(f"{device.name}: drain or source on {other}, the other row's rail, "
                              "is not supported")
        nets.update((device.d, device.g, device.s))
    missing = [port for port in ports if port not in nets and port not in supplies]
    if missing:
        raise LayoutError(f"ports without a device terminal: {', '.join(missing)}")


# FINGERS
def folded(devices, fold):
    """Devices with those wider than their row's limit split into equal parallel fingers."""
    result = []
    for device in devices:
        try:
            count, width = fingers(t.dbu(device.w), t.MODELS[device.model][0], fold)
        except (ValueError, SizesError) as error:
            raise LayoutError(f"{device.name}: {error}") from None
        if count == 1:
            result.append(device)
            continue
        result += [replace(device, name=f"{device.name}.{k}", w=width / 1000) for k in range(1, count + 1)]
    return result


def bare_nets(devices, ports, supplies):
    """Nets on exactly two sources or drains and no gate, which need no contact where they are shared."""
    terminals = {}
    gates = set()
    for device in devices:
        for net in (device.d, device.s):
            terminals[net] = terminals.get(net, 0) + 1
        gates.add(device.g)
    return frozenset(net for net, count in terminals.items()
                     if count == 2 and net not in gates and net not in ports and net not in supplies)


# ROW ORDER
def chain(devices):
    """Greedy order that puts a device whose source or drain matches the last right net next."""
    remaining = list(devices)
    order = []
    right = None
    while remaining:
        pick = next((d for d in remaining if right is not None and right in (d.s, d.d)), None)
        if pick is not None:
            remaining.remove(pick)
            flipped = pick.s != right
        else:
            pick = remaining.pop(0)
            later = {net for other in remaining for net in (other.s, other.d)}
            flipped = pick.d not in later and pick.s in later
        order.append([pick, flipped])
        right = pick.s if flipped else pick.d
    return order


def row_groups(devices):
    """Standard and lvt devices in separate groups so that lvtn is one rectangle per row."""
    groups = {}
    for device in devices:
        groups.setdefault(t.MODELS[device.model][1], []).append(device)
    return [chain(members) for members in groups.values()]


def realise(groups, specs, bare=frozenset()):
    """Placed devices of a row; a device turns to share diffusion with the one before when it can."""
    row = []
    for group in groups:
        for k, (device, flipped) in enumerate(group):
            item = Placed(device, specs[device.name], flipped)
            if k and row[-1].right_net in (device.s, device.d):
                item.flipped = device.s != row[-1].right_net
                item.shared_left = True
                before = row[-1]
                item.bare_left = before.right_net in bare and before.spec.w == item.spec.w
                item.bridged = item.bare_left and before.device.g == device.g
            row.append(item)
    return row


# ORDER SEARCH
# Annealing over the order and orientation of the devices within each group,
# and over the order of the groups, judged by the area of the routed cell
# plus the weighted wire of every net.
SEARCH_STEPS_PER_DEVICE = 80
SEARCH_SEEDS = (1, 2, 3)
MEMO_SIZE = 2000
SEARCH_HEAT = (2.0, 0.02)   # um2 at the first and the last step
WIRE_WEIGHT = 0.2           # um2 of cost for each um of a net's track and columns
LINE_PENALTY = 50.0         # um2 of cost for each met4 line outside the cell or level past those allowed
ALIGN_SHARE = 0.3           # of the moves, those that bring a device over one it shares a net with


def arrange(devices, ports, supplies, specs, weights=None, through=(), bare=frozenset(), between=None):
    """Best device order over one annealing run from each seed, all starting from the greedy chains."""
    weights = weights or {}
    steps = SEARCH_STEPS_PER_DEVICE * len(devices)
    start = {
        "n": row_groups([d for d in devices if t.MODELS[d.model][0] == "n"]),
        "p": row_groups([d for d in devices if t.MODELS[d.model][0] == "p"]),
    }
    partners = net_partners(devices, supplies)
    memo = {}
    start_plan = plan(start, ports, supplies, specs, memo, through, bare, between)
    best, best_cost = start, start_plan.cost(weights)
    hot, cold = SEARCH_HEAT
    for seed in SEARCH_SEEDS:
        rng = random.Random(seed)
        state, current = start, start_plan
        cost = current.cost(weights)
        for step in range(steps):
            heat = hot * (cold / hot) ** (step / steps)
            candidate = mutate(state, rng, current, partners)
            if candidate is None:
                continue
            trial_plan = plan(candidate, ports, supplies, specs, memo, through, bare, between)
            trial = trial_plan.cost(weights)
            if trial <= cost or rng.random() < math.exp((cost - trial) / heat):
                state, current, cost = candidate, trial_plan, trial
                if cost < best_cost:
                    best, best_cost = state, cost
    return best


def net_partners(devices, supplies):
    """Names of the devices that share a signal net with each device, once for each shared net."""
    on_net = {}
    for device in devices:
        for net in dict.fromkeys((device.d, device.g, device.s)):
            if net not in supplies:
                on_net.setdefault(net, []).append(device.name)
    partners = {device.name: [] for device in devices}
    for names in on_net.values():
        for name in names:
            partners[name] += [other for other in names if other != name]
    return partners


def mutate(state, rng, current, partners):
    """A copy of the state with one row changed, or None where the move does not apply."""
    kind = rng.choice("np")
    groups = [list(map(list, group)) for group in state[kind]]
    if not groups:
        return None
    group = rng.choice(groups)
    move = rng.random()
    if move < ALIGN_SHARE:
        if not align(group, rng, current, partners):
            return None
    elif move < ALIGN_SHARE + 0.05:
        if len(groups) < 2:
            return None
        groups.reverse()
    else:
        if len(group) < 2:
            return None
        i, j = sorted(rng.sample(range(len(group)), 2))
        if move < 0.45:
            group[i:j + 1] = turned(group[i:j + 1])
        else:
            # Chain moves
            # Half of these take whole runs of shared diffusion, so that a run
            # keeps its sharing while it travels.
            if move < 0.75:
                i, j = widen_to_runs(group, i, j)
            piece = take(group, i, j, rng)
            k = rng.randrange(len(group) + 1)
            group[k:k] = piece
    result = dict(state)
    result[kind] = groups
    return result


def align(group, rng, current, partners):
    """Move one device, or its run of shared diffusion, over a device it shares a net with."""
    k = rng.randrange(len(group))
    others = partners[group[k][0].name]
    if len(group) < 2 or not others:
        return False
    at = {item.device.name: item.gate_x for item in current.nrow + current.prow}
    target = at[rng.choice(others)]
    i = j = k
    if rng.random() < 0.5:
        i, j = widen_to_runs(group, k, k)
    piece = take(group, i, j, rng)
    place = sum(1 for device, _ in group if at[device.name] < target)
    group[place:place] = piece
    return True


def widen_to_runs(group, i, j):
    """Stretch the slice i..j to whole runs of shared diffusion."""
    starts = run_starts(group)
    first = max(s for s in starts if s <= i)
    last = min([s for s in starts if s > j] + [len(group)]) - 1
    return first, last


def take(group, i, j, rng):
    """Cut the slice i..j out of the group, turned over half of the time."""
    piece = group[i:j + 1]
    del group[i:j + 1]
    return turned(piece) if rng.random() < 0.5 else piece


def turned(piece):
    return [[device, not flipped] for device, flipped in reversed(piece)]


def run_starts(group):
    """Indices where a run of shared diffusion starts, as realise would share."""
    starts = []
    right = None
    for k, (device, flipped) in enumerate(group):
        if right in (device.s, device.d):
            flipped = device.s != right
        else:
            starts.append(k)
        right = device.s if flipped else device.d
    return starts


# ROW PLACEMENT
FIRST_COLUMN = t.CELL_SIDE + t.DIFF_BEYOND_COLUMN


def half_length(spec):
    return t.snap_up(spec.l // 2)


def place_row(row, x_start):
    """Contact and gate columns of a row, each at least the met1 pitch from the next; returns its right end."""
    for k, item in enumerate(row):
        before = row[k - 1] if k else None
        half = half_length(item.spec)
        if item.bare_left:
            # Bare node: the gates keep poly spacing, and their contacts the pad pitch unless bridged
            pad_before = max(before.gate_right, before.gate_x + t.LICON // 2 + t.POLY_PAD_ENCLOSURE)
            least = [before.gate_right + t.POLY_SPACE]
            if not item.bridged:
                least += [pad_before + t.POLY_SPACE, before.gate_x + t.BARE_GATE_PITCH - half]
            item.gate_left = t.snap_up(max(least))
        else:
            if before is None:
                x = x_start
            elif item.shared_left:
                x = before.x_right
            else:
                x = before.x_right + t.BREAK
            item.x_left = x
            reach = t.CONTACT_REACH
            if item.shared_left and before.spec.w != item.spec.w:
                # Two gates across a step in width need STEP_GAP
                reach = max(reach, t.STEP_GAP - (x - before.gate_right))
            item.gate_left = t.snap_up(max(x + reach, x + t.GATE_COLUMN_GAP - half))
        item.gate_x = item.gate_left + half
        after = row[k + 1] if k + 1 < len(row) else None
        if after is not None and after.bare_left:
            item.x_right = None
        else:
            item.x_right = max(item.gate_right + t.CONTACT_REACH, item.gate_x + t.GATE_COLUMN_GAP)

    # Diffusion ends
    for k, item in enumerate(row):
        if item.x_left is not None:
            item.diff_left = item.x_left - t.DIFF_BEYOND_COLUMN
        else:
            item.diff_left = t.snap_down((row[k - 1].gate_right + item.gate_left) // 2)
            row[k - 1].diff_right = item.diff_left
        if item.x_right is not None:
            item.diff_right = item.x_right + t.DIFF_BEYOND_COLUMN

    # Stepped diffusion
    # Where widths differ at a shared column, pull the wider diffusion back from the
    # column so it keeps poly.4 from the narrow gate and poly.7 beyond its own gate.
    for left, right in zip(row, row[1:]):
        if not right.shared_left or right.bare_left or left.spec.w == right.spec.w:
            continue
        column = right.x_left
        near_gate = left.gate_right
        far_gate = right.gate_left
        if right.spec.w > left.spec.w:
            low = near_gate + t.POLY_DIFF_SPACE
            high = min(far_gate - t.DIFF_EXTENSION, column + t.DIFF_BEYOND_COLUMN)
        else:
            low = max(near_gate + t.DIFF_EXTENSION, column - t.DIFF_BEYOND_COLUMN)
            high = far_gate - t.POLY_DIFF_SPACE
        edge = t.snap_down((low + high) // 2)
        if not low <= edge <= high:
            raise LayoutError(f"stepped diffusion between {left.device.name} and "
                              f"{right.device.name} does not fit")
        if right.spec.w > left.spec.w:
            right.diff_left = edge
        else:
            left.diff_right = edge
    return row[-1].diff_right if row else x_start


def row_columns(row, kind, supplies):
    """Contact columns of a row, one per shared contact, and gate columns as (x, net, kind, contacted diffusion width)."""
    vdd, vss = supplies
    rail = vss if kind == "n" else vdd
    columns = []
    for k, item in enumerate(row):
        after = row[k + 1] if k + 1 < len(row) and row[k + 1].shared_left else None
        if item.x_left is not None and not item.shared_left:
            columns.append([item.x_left, item.left_net, "sd", item.spec.w])
        if not item.bridged:
            columns.append([item.gate_x, item.device.g, "gate", 0])
        if item.x_right is not None:
            width = min(item.spec.w, after.spec.w) if after else item.spec.w
            columns.append([item.x_right, item.right_net, "sd", width])
    for column in columns:
        if column[1] == rail:
            # A contact on the rail is wired to it over the row, and so is a gate on it
            column[2] = "rail" if column[2] == "sd" else "tie"
    return [tuple(column) for column in columns]


# PLAN
@dataclass
class Plan:
    nrow: list
    prow: list
    columns: list
    routing: object
    width: int
    height: int
    levels: dict
    wires: dict

    @property
    def area_um2(self):
        return self.width * self.height * t.DBU * t.DBU

    def cost(self, weights):
        """Area plus each net's wire in um times its weight, WIRE_WEIGHT where weights has none,
        plus LINE_PENALTY for each met4 line that finds no room inside the cell and for each
        track level between the contact rows past those allowed."""
        wire = sum(weights.get(net, WIRE_WEIGHT) * length for net, length in self.wires.items())
        over = sum(self.levels["extra"].values()) - self.levels["allowed"]
        return (self.area_um2 + wire * t.DBU + LINE_PENALTY * self.levels["lines_outside"]
                + LINE_PENALTY * max(0, over))


def placed_row(groups, kind, supplies, specs, bare, memo):
    """A row placed once for each order and orientation, and its columns as (x, net, kind)."""
    key = (kind, tuple(tuple((device.name, flipped) for device, flipped in group) for group in groups))
    if key not in memo:
        if len(memo) > MEMO_SIZE:
            memo.clear()
        row = realise(groups, specs, bare)
        right = place_row(row, FIRST_COLUMN)
        memo[key] = (row, right, row_columns(row, kind, supplies))
    return memo[key]


def row_levels(nrow, prow):
    """Heights of the rows, the contact rows and the number of track levels of each zone."""
    n_high = max((i.spec.w for i in nrow), default=t.GATE_WIDTH_MIN)
    p_high = max((i.spec.w for i in prow), default=t.GATE_WIDTH_MIN)
    nmos_top = t.TAP_INSET + t.TAP_HEIGHT + t.TAP_DIFF_GAP + n_high
    nmos_contact = p.poly_contact_y(0, nmos_top, 1)
    above_contact = t.POLY_CONTACT_GAP + t.LICON // 2 + p_high + t.TAP_DIFF_GAP + t.TAP_HEIGHT + t.TAP_INSET
    capacity = {
        "n": max(0, (nmos_contact - t.TRACK_LOW) // t.TRACK_PITCH + 1),
        "p": max(0, (above_contact - t.TRACK_LOW) // t.TRACK_PITCH + 1),
    }
    return {"n_high": n_high, "p_high": p_high, "nmos_top": nmos_top, "nmos_contact": nmos_contact,
            "above_contact": above_contact, "capacity": capacity}


def track_y(levels, key, index):
    """Centre of a piece's track from its zone and level, counted from the zone's outer edge;
    levels past the zone's capacity lie between the contact rows."""
    inward = index - levels["capacity"][key[1]] + 1
    if key[1] == "n":
        return levels["nmos_contact"] + inward * t.TRACK_PITCH
    return levels["pmos_contact"] - inward * t.TRACK_PITCH


def plan(state, ports, supplies, specs, memo=None, through=(), bare=frozenset(), between=None):
    """Rows, columns, tracks and the heights of every level for one device order.

    between: the number of track levels between the contact rows, which fixes the cell's height
    for a family of cells that abut; None lets the tracks take as many as they need.
    """
    vdd, vss = supplies
    memo = {} if memo is None else memo
    nrow, n_right, n_columns = placed_row(state["n"], "n", supplies, specs, bare, memo)
    prow, p_right, p_columns = placed_row(state["p"], "p", supplies, specs, bare, memo)
    width = max(n_right, p_right) + t.CELL_SIDE
    columns = [Column(x, net, "n", kind, contact) for x, net, kind, contact in n_columns]
    columns += [Column(x, net, "p", kind, contact) for x, net, kind, contact in p_columns]
    levels = row_levels(nrow, prow)
    capacity = levels["capacity"]
    routing = route(columns, ports, supplies, width, capacity, through)
    width = routing.width

    # Extra levels between the contact rows, where a zone has more tracks than room
    extra = {zone: max(0, routing.levels[zone] - capacity[zone]) for zone in ("n", "p")}
    used = extra["n"] + extra["p"]
    levels["allowed"] = used if between is None else between
    levels["pmos_contact"] = (levels["nmos_contact"] + t.CONTACT_ROWS_GAP
                              + t.TRACK_PITCH * max(used, levels["allowed"]))
    levels["pmos_bottom"] = levels["pmos_contact"] + t.POLY_CONTACT_GAP + t.LICON // 2
    levels["ntap_low"] = levels["pmos_bottom"] + levels["p_high"] + t.TAP_DIFF_GAP
    levels["tap_low"] = t.TAP_INSET
    levels["extra"] = extra
    height = levels["ntap_low"] + t.TAP_HEIGHT + t.TAP_INSET

    # Met4 lines
    # Levels on a grid from LINE_EDGE inside the cell, so that a copy mirrored about a tap
    # strip keeps its own apart. The through lines take the two levels nearest the middle of
    # the contact rows, and the others the next nearest.
    middle = (levels["nmos_contact"] + levels["pmos_contact"]) // 2
    count = (height - 2 * t.LINE_EDGE) // t.LINE_PITCH + 1
    grid = sorted((t.LINE_EDGE + k * t.LINE_PITCH for k in range(count)),
                  key=lambda y: (abs(y - middle), y))
    line_y = {}
    order = pack_lines(routing.lines, through)
    outside = 0
    for net, k in order.items():
        # A line past the grid is placed above the cell, for the cost alone
        line_y[net] = grid[k] if k < len(grid) else height + (k - len(grid) + 1) * t.LINE_PITCH
        outside += k >= len(grid)
    levels["lines"] = line_y
    levels["lines_outside"] = outside
    return Plan(nrow, prow, columns, routing, width, height, levels, wires(columns, routing, levels, height, vss))


def strap_ends(strap, levels, track_at, height, vss):
    """Centres of what a strap joins: tracks, a rail's via stack or a met4 line."""
    ends = [track_at[key] for key in strap.pieces]
    if strap.rail:
        ends.append(t.TAP_CENTRE if strap.net == vss else height - t.TAP_CENTRE)
    if strap.line:
        ends.append(levels["lines"][strap.net])
    return ends


def column_ends(column, levels):
    """Met1 of a column before it reaches its track: its contacts' or its poly contact's centre."""
    if column.contact == 0:
        # A gate, routed or tied to its rail
        y = levels["nmos_contact"] if column.row == "n" else levels["pmos_contact"]
        return y, y
    if column.row == "n":
        return p.contact_met1(levels["nmos_top"] - column.contact, levels["nmos_top"])
    return p.contact_met1(levels["pmos_bottom"], levels["pmos_bottom"] + column.contact)


def wires(columns, routing, levels, height, vss):
    """Met2 track, met1 column, met3 strap and met4 line of each net, in nm."""
    length = {}
    track_at = {key: track_y(levels, key, index) for key, index in routing.tracks.items()}
    for key, (x0, x1) in routing.spans.items():
        length[key[0]] = length.get(key[0], 0) + x1 - x0
    for column in columns:
        if column.kind in UNROUTED:
            continue
        low, high = column_ends(column, levels)
        at = track_at[routing.piece_of[(column.net, column.row, column.x)]]
        length[column.net] = length.get(column.net, 0) + max(0, low - at, at - high)
    for strap in routing.straps:
        ends = strap_ends(strap, levels, track_at, height, vss)
        length[strap.net] = length.get(strap.net, 0) + max(ends) - min(ends)
    for net, (x0, x1) in routing.lines.items():
        if net not in routing.through:
            length[net] = length.get(net, 0) + x1 - x0
    return length


# CELL
def build_cell(cell_name, devices, ports, supplies=("vdd", "vss"), kit="sky130", layer_path=None,
               weights=None, fold=None, through=(), between=None):
    """Cell layout.

    weights gives um2 of search cost per um of wire for the nets that must stay short; fold gives,
    for "n" or "p", the widest finger in um, and wider devices of that polarity are drawn as fingers;
    through names nets whose met4 line runs the whole width, so that abutting cells join them;
    between fixes the number of track levels between the contact rows, and so the height.
    """
    t.check_kit(kit)
    devices = [as_device(item) for item in devices]
    vdd, vss = supplies
    check_devices(devices, ports, supplies)
    devices = folded(devices, fold or {})
    canvas = p.new_canvas(cell_name, kit, layer_path)
    specs = {d.name: p.mos_spec(d.model, d.w, d.l) for d in devices}
    bare = bare_nets(devices, ports, supplies)

    state = arrange(devices, ports, supplies, specs, weights, through, bare, between)
    chosen = plan(state, ports, supplies, specs, through=through, bare=bare, between=between)
    if chosen.levels["lines_outside"]:
        raise LayoutError(f"{chosen.levels['lines_outside']} met4 lines find no room inside the cell")
    used = sum(chosen.levels["extra"].values())
    if between is not None and used > between:
        raise LayoutError(f"the tracks need {used} levels between the contact rows, and the cell allows {between}")
    nrow, prow, routing = chosen.nrow, chosen.prow, chosen.routing
    width, height, level = chosen.width, chosen.height, chosen.levels
    track_at = {key: track_y(level, key, index) for key, index in routing.tracks.items()}

    # RAILS AND TAPS
    tap_low, ntap_low = level["tap_low"], level["ntap_low"]
    canvas.box("met1", 0, 0, width, t.RAIL_HEIGHT)
    canvas.box("met1", 0, height - t.RAIL_HEIGHT, width, height)
    p.tap_strip(canvas, "ptap", t.TAP_INSET, width - t.TAP_INSET, tap_low, implant=False, metal=False)
    p.tap_strip(canvas, "ntap", t.TAP_INSET, width - t.TAP_INSET, ntap_low, implant=False, metal=False)
    canvas.pin("met1", vss, 0, 0, width, t.RAIL_HEIGHT)
    canvas.pin("met1", vdd, 0, height - t.RAIL_HEIGHT, width, height)

    # Implants and well
    # Each tap strip lies in a band symmetric about its centre line, so a copy of the
    # cell mirrored about that line shares the strip.
    nmos_top, pmos_bottom = level["nmos_top"], level["pmos_bottom"]
    ptap_edge = tap_low + t.TAP_HEIGHT + t.TAP_DIFF_GAP // 2
    ntap_edge = ntap_low - t.TAP_DIFF_GAP // 2
    canvas.box("psdm", 0, 0, width, ptap_edge)
    canvas.box("nsdm", 0, ptap_edge, width, nmos_top + t.IMPLANT_MARGIN)
    canvas.box("psdm", 0, pmos_bottom - t.IMPLANT_MARGIN, width, ntap_edge)
    canvas.box("nsdm", 0, ntap_edge, width, height)
    canvas.box("nwell", 0, pmos_bottom - t.NWELL_BELOW_PDIFF, width, height)

    # DEVICES
    draw_row(canvas, nrow, "n", nmos_top, level["nmos_contact"], width, height)
    draw_row(canvas, prow, "p", pmos_bottom, level["pmos_contact"], width, height)
    draw_npc(canvas, nrow, prow, level)

    # COLUMNS
    for column in chosen.columns:
        low, high = column_ends(column, level)
        if column.kind == "tie":
            rail_y = t.RAIL_HEIGHT // 2 if column.row == "n" else height - t.RAIL_HEIGHT // 2
            p.met1_column(canvas, column.x, rail_y, low)
            continue
        if column.kind in UNROUTED:
            continue
        y = track_at[routing.piece_of[(column.net, column.row, column.x)]]
        if y < low:
            p.met1_column(canvas, column.x, y - t.VIA_PAD_END, low)
        elif y > high:
            p.met1_column(canvas, column.x, high, y + t.VIA_PAD_END)
        p.via1(canvas, column.x, y)

    # TRACKS, STRAPS AND LINES
    half = t.TRACK_WIDTH // 2
    vias = {}
    for column in chosen.columns:
        if column.kind not in UNROUTED:
            vias.setdefault(routing.piece_of[(column.net, column.row, column.x)], []).append(
                (column.x, t.VIA_PAD_END))
    for strap in routing.straps:
        for key in strap.pieces:
            vias.setdefault(key, []).append((strap.x, t.VIA2_PAD_LONG // 2))
    for key, y in sorted(track_at.items()):
        x0, x1 = routing.spans[key]
        p.met2_track(canvas, x0, x1, y, t.TRACK_END)
        # Pads of two vias closer than the met2 space are joined
        found = sorted(vias.get(key, []))
        for (xa, ea), (xb, eb) in zip(found, found[1:]):
            if xa + ea < xb - eb < xa + ea + t.MET2_SPACE:
                canvas.box("met2", xa + ea - t.GRID, y - t.MET_COLUMN // 2, xb - eb + t.GRID, y + t.MET_COLUMN // 2)
    for strap in routing.straps:
        ends = strap_ends(strap, level, track_at, height, vss)
        for key in strap.pieces:
            p.via2(canvas, strap.x, track_at[key])
        if strap.rail:
            p.via1(canvas, strap.x, ends[-1])
            p.via2(canvas, strap.x, ends[-1])
        if strap.line:
            y = ends[-1]
            ends += [y - t.STRAP_BEYOND_VIA3 + t.STRAP // 2, y + t.STRAP_BEYOND_VIA3 - t.STRAP // 2]
            p.via3(canvas, strap.x, y)
        p.strap(canvas, strap.x, min(ends), max(ends), height // 2)
    for net, (x0, x1) in sorted(routing.lines.items()):
        y = level["lines"][net]
        if net in routing.through:
            box = (0, y - t.LINE // 2, width, y + t.LINE // 2)
        else:
            box = (x0, y - t.LINE // 2, x1, y + t.LINE // 2)
        if box[2] > box[0]:
            canvas.box("met4", *box)
        if net in routing.through and net in ports:
            canvas.pin("met4", net, *box)

    # LABELS
    # A net is named on its first NMOS piece, or on its first PMOS piece where it has none.
    named = set(routing.through)
    for key in sorted(track_at, key=lambda key: (key[1] != "n", key)):
        net = key[0]
        if net in supplies or net in named:
            continue
        named.add(net)
        x0, x1 = routing.spans[key]
        y = track_at[key]
        if net in ports:
            canvas.pin("met2", net, x0 - t.TRACK_END, y - half, x1 + t.TRACK_END, y + half)
        else:
            canvas.text("met2_label", net, x0, y)

    return CellLayout(cell_name, canvas, width, height, {"n": nrow, "p": prow}, track_at, routing, level)


def draw_row(canvas, row, kind, edge, contact_y, width, height):
    """Diffusion, gates and contacts of one row; edge is the diffusion side facing the other row."""
    side = 1 if kind == "n" else -1
    rail_y = t.RAIL_HEIGHT // 2 if kind == "n" else height - t.RAIL_HEIGHT // 2
    for k, item in enumerate(row):
        w = item.spec.w
        y0, y1 = (edge - w, edge) if kind == "n" else (edge, edge + w)
        canvas.box("diff", item.diff_left, y0, item.diff_right, y1)
        if item.bridged:
            # Poly from the gate to the previous gate's contact, along the contact row
            p.gate_poly(canvas, item.gate_left, item.spec.l, y0, y1, side)
            reach = t.LICON // 2 + t.POLY_PAD_ENCLOSURE
            canvas.box("poly", row[k - 1].gate_left, contact_y - reach, item.gate_right, contact_y + reach)
        else:
            p.gate(canvas, item.gate_left, item.spec.l, item.gate_x, y0, y1, side, npc=False)

        # Contacts
        # A shared column is contacted over the narrower diffusion only.
        after = row[k + 1] if k + 1 < len(row) and row[k + 1].shared_left else None
        sides = []
        if item.x_left is not None and not item.shared_left:
            sides.append((item.x_left, item.left_net, None))
        if item.x_right is not None:
            sides.append((item.x_right, item.right_net, after))
        for x, net, neighbour in sides:
            cw = min(w, neighbour.spec.w) if neighbour else w
            c0, c1 = (edge - cw, edge) if kind == "n" else (edge, edge + cw)
            m0, m1 = p.diff_contacts(canvas, x, c0, c1)
            if item.device.b == net:
                p.met1_column(canvas, x, rail_y, m1 if kind == "n" else m0)

    if not row:
        return

    # Lvtn region
    lvt = [item for item in row if item.spec.lvt]
    if lvt:
        x0 = lvt[0].diff_left - t.LVTN_MARGIN
        x1 = lvt[-1].diff_right + t.LVTN_MARGIN
        if x0 < t.LVTN_SPACE + t.GRID:
            x0 = 0
        if width - x1 < t.LVTN_SPACE + t.GRID:
            x1 = width
        tallest = max(item.spec.w for item in lvt)
        y0, y1 = (edge - tallest, edge) if kind == "n" else (edge, edge + tallest)
        canvas.box("lvtn", x0, y0 - t.LVTN_OVER, x1, y1 + t.LVTN_OVER)


def draw_npc(canvas, nrow, prow, level):
    """Npc over the poly contacts of both rows; the rows' strips merge where they would lie too close."""
    grow = t.LICON // 2 + t.NPC_ENCLOSE_LICON
    strips = []
    for row, y in ((nrow, level["nmos_contact"]), (prow, level["pmos_contact"])):
        xs = [item.gate_x for item in row if not item.bridged]
        if xs:
            strips.append([min(xs) - grow, y - grow, max(xs) + grow, y + grow])
    if len(strips) == 2 and strips[1][1] - strips[0][3] < t.NPC_SPACE:
        low, high = strips
        strips = [[min(low[0], high[0]), low[1], max(low[2], high[2]), high[3]]]
    for box in strips:
        canvas.box("npc", *box)


# OUTPUT
def write_gds(cell_name, devices, ports, path, supplies=("vdd", "vss"), kit="sky130", layer_path=None,
              weights=None, fold=None, through=(), between=None):
    layout = build_cell(cell_name, devices, ports, supplies, kit, layer_path, weights, fold, through, between)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.canvas.layout.write(str(path))
    return layout
