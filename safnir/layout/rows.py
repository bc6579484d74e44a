"""One cell from a device list: NMOS row, routing channel, PMOS row."""

import math
import random
from dataclasses import dataclass, field, replace
from pathlib import Path

from . import primitives as p
from . import tech as t
from .channel import UNROUTED, Column, route
from .primitives import LayoutError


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
    device: Device
    spec: p.Mos
    flipped: bool = False
    shared_left: bool = False
    x_left: int = 0
    gate_left: int = 0
    gate_x: int = 0
    x_right: int = 0
    diff_left: int = 0
    diff_right: int = 0

    @property
    def left_net(self):
        return self.device.d if self.flipped else self.device.s

    @property
    def right_net(self):
        return self.device.s if self.flipped else self.device.d


@dataclass
class CellLayout:
    name: str
    canvas: p.Canvas
    width: int
    height: int
    rows: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)
    channel: object = None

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

    # Gate tie-offs
    # A gate on a supply is tied through a source on that supply in the row
    # whose rail it is; a row without one has no way to the rail.
    for supply, polarity, row in ((vss, "n", "NMOS"), (vdd, "p", "PMOS")):
        tied = [d.name for d in devices if d.g == supply]
        anchors = [d for d in devices if t.MODELS[d.model][0] == polarity and supply in (d.d, d.s)]
        if tied and not anchors:
            raise LayoutError(f"{', '.join(tied)}: gate on supply {supply} needs an {row} source or "
                              f"drain on {supply} to tie to, and there is none")


# FINGERS
def folded(devices, fold):
    """Devices with those wider than their row's limit split into equal parallel fingers."""
    result = []
    for device in devices:
        limit = fold.get(t.MODELS[device.model][0])
        if limit is None or device.w <= limit + 1e-9:
            result.append(device)
            continue
        count = math.ceil(device.w / limit - 1e-9)
        width = device.w / count
        try:
            t.dbu(width)
        except ValueError:
            raise LayoutError(f"{device.name}: W={device.w} um does not split into {count} fingers "
                              f"on the {t.GRID * t.DBU:g} um grid") from None
        result += [replace(device, name=f"{device.name}.{k}", w=width) for k in range(1, count + 1)]
    return result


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


def realise(groups, specs):
    """Placed devices of a row; a device turns to share diffusion with the one before when it can."""
    row = []
    for group in groups:
        for k, (device, flipped) in enumerate(group):
            item = Placed(device, specs[device.name], flipped)
            if k and row[-1].right_net in (device.s, device.d):
                item.flipped = device.s != row[-1].right_net
                item.shared_left = True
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
ALIGN_SHARE = 0.3           # of the moves, those that bring a device over one it shares a net with


def arrange(devices, ports, supplies, specs, weights=None):
    """Best device order over one annealing run from each seed, all starting from the greedy chains."""
    weights = weights or {}
    steps = SEARCH_STEPS_PER_DEVICE * len(devices)
    start = {
        "n": row_groups([d for d in devices if t.MODELS[d.model][0] == "n"]),
        "p": row_groups([d for d in devices if t.MODELS[d.model][0] == "p"]),
    }
    partners = net_partners(devices, supplies)
    memo = {}
    start_plan = plan(start, ports, supplies, specs, memo)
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
            trial_plan = plan(candidate, ports, supplies, specs, memo)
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


def place_row(row, x_start):
    """Contact and gate columns of a row on the column grid; returns the right end of its diffusion."""
    pitch = t.COLUMN_PITCH
    reaches = [[t.CONTACT_REACH, t.CONTACT_REACH] for _ in row]

    # Steps in width
    # Two gates across a step need STEP_GAP; the extra goes to the left device
    # when its span has room, else to the right one.
    for k in range(1, len(row)):
        left, right = row[k - 1], row[k]
        extra = t.STEP_GAP - reaches[k - 1][1] - reaches[k][0]
        if not right.shared_left or left.spec.w == right.spec.w or extra <= 0:
            continue
        room = span_steps(left.spec.l, reaches[k - 1]) * pitch - left.spec.l - sum(reaches[k - 1])
        if room >= extra:
            reaches[k - 1][1] += extra
        else:
            reaches[k][0] += extra

    x = x_start
    for k, item in enumerate(row):
        if k:
            x = row[k - 1].x_right if item.shared_left else row[k - 1].x_right + 2 * pitch
        reach_left, reach_right = reaches[k]
        steps = span_steps(item.spec.l, reaches[k])
        item.x_left = x
        item.x_right = x + steps * pitch
        room = steps * pitch - item.spec.l - reach_left - reach_right
        item.gate_left = x + reach_left + t.snap_down(room // 2)
        middle = item.gate_left + item.spec.l // 2
        item.gate_x = x + min(max(round((middle - x) / pitch), 1), steps - 1) * pitch
        item.diff_left = x - t.DIFF_BEYOND_COLUMN
        item.diff_right = item.x_right + t.DIFF_BEYOND_COLUMN

    # Stepped diffusion
    # Where widths differ at a shared column, pull the wider diffusion back from the
    # column so it keeps poly.4 from the narrow gate and poly.7 beyond its own gate.
    for left, right in zip(row, row[1:]):
        if not right.shared_left or left.spec.w == right.spec.w:
            continue
        column = right.x_left
        near_gate = left.gate_left + left.spec.l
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


def span_steps(length, reaches):
    """Column pitches from the left contact column to the right one, at least two for the gate's own."""
    return max(2, -(-(length + sum(reaches)) // t.COLUMN_PITCH))


def row_columns(row, kind, rail):
    """Contact columns of a row, one per shared diffusion, and gate columns."""
    columns = []
    for item in row:
        if not item.shared_left:
            columns.append(Column(item.x_left, item.left_net, kind, "sd"))
        columns.append(Column(item.gate_x, item.device.g, kind, "gate"))
        columns.append(Column(item.x_right, item.right_net, kind, "sd"))
    for column in columns:
        if column.net == rail and column.kind == "sd":
            column.kind = "rail"
    return columns


def tie_columns(columns, supplies):
    """Turn one rail column of each supply that a gate sits on into a routed column."""
    for supply in supplies:
        gates = [c.x for c in columns if c.kind == "gate" and c.net == supply]
        if not gates:
            continue
        rails = [c for c in columns if c.kind == "rail" and c.net == supply]
        target = sum(gates) // len(gates)
        min(rails, key=lambda c: (abs(c.x - target), c.x)).kind = "tie"


# PLAN
@dataclass
class Plan:
    nrow: list
    prow: list
    columns: list
    channel: object
    width: int
    height: int
    levels: dict
    wires: dict

    @property
    def area_um2(self):
        return self.width * self.height * t.DBU * t.DBU

    def cost(self, weights):
        """Area plus each net's wire in um times its weight, WIRE_WEIGHT where weights has none."""
        wire = sum(weights.get(net, WIRE_WEIGHT) * length for net, length in self.wires.items())
        return self.area_um2 + wire * t.DBU


def placed_row(groups, kind, rail, specs, memo):
    """A row placed once for each order and orientation, and its columns as (x, net, kind)."""
    key = (kind, tuple(tuple((device.name, flipped) for device, flipped in group) for group in groups))
    if key not in memo:
        if len(memo) > MEMO_SIZE:
            memo.clear()
        row = realise(groups, specs)
        right = place_row(row, FIRST_COLUMN)
        memo[key] = (row, right, [(c.x, c.net, c.kind) for c in row_columns(row, kind, rail)])
    return memo[key]


def plan(state, ports, supplies, specs, memo=None):
    """Rows, columns, tracks and the heights of every level for one device order."""
    vdd, vss = supplies
    memo = {} if memo is None else memo
    nrow, n_right, n_columns = placed_row(state["n"], "n", vss, specs, memo)
    prow, p_right, p_columns = placed_row(state["p"], "p", vdd, specs, memo)
    right = max(n_right, p_right)
    columns = [Column(x, net, "n", kind) for x, net, kind in n_columns]
    columns += [Column(x, net, "p", kind) for x, net, kind in p_columns]
    tie_columns(columns, supplies)

    # Local nets
    # A net with one contact column and no port, such as the node inside a
    # series pair that shares its diffusion, keeps its contacts and no track.
    count = {}
    for column in columns:
        if column.kind not in UNROUTED:
            count[column.net] = count.get(column.net, 0) + 1
    for column in columns:
        if count.get(column.net) == 1 and column.net not in ports:
            column.kind = "local"
    last = max((c.x for c in columns), default=FIRST_COLUMN)
    channel = route(columns, range(FIRST_COLUMN, last + 1, t.COLUMN_PITCH))
    width = max([right + t.CELL_SIDE] + [x + t.COLUMN_PITCH for x in channel.joins.values()])

    tap_low = t.TAP_INSET
    nmos_top = tap_low + t.TAP_HEIGHT + t.TAP_DIFF_GAP + max((i.spec.w for i in nrow), default=t.GATE_WIDTH_MIN)
    nmos_contact = p.poly_contact_y(0, nmos_top, 1)
    first_track = nmos_contact + t.CHANNEL_OFFSET
    last_track = first_track + (channel.count - 1) * t.TRACK_PITCH
    pmos_contact = max(last_track + t.CHANNEL_OFFSET, nmos_contact + 2 * t.TRACK_PITCH)
    pmos_bottom = pmos_contact + t.POLY_CONTACT_GAP + t.LICON // 2
    pmos_high = pmos_bottom + max((i.spec.w for i in prow), default=t.GATE_WIDTH_MIN)
    ntap_low = pmos_high + t.TAP_DIFF_GAP
    height = ntap_low + t.TAP_HEIGHT + t.TAP_INSET
    levels = {"tap_low": tap_low, "nmos_top": nmos_top, "nmos_contact": nmos_contact,
              "first_track": first_track, "pmos_contact": pmos_contact, "pmos_bottom": pmos_bottom,
              "ntap_low": ntap_low}
    return Plan(nrow, prow, columns, channel, width, height, levels, wires(columns, channel, levels))


def wires(columns, channel, levels):
    """Met2 track and channel met1 of each net, in nm; a column counts from its poly contact level."""
    low, high = levels["nmos_contact"], levels["pmos_contact"]
    track_y = {key: levels["first_track"] + index * t.TRACK_PITCH for key, index in channel.tracks.items()}
    length = {}
    for (net, _), (x0, x1) in channel.spans.items():
        length[net] = length.get(net, 0) + x1 - x0
    for column in columns:
        if column.kind in UNROUTED or (column.net in channel.straight and column.row == "p"):
            continue
        if column.net in channel.straight:
            run = high - low
        elif column.row == "n":
            run = track_y[channel.key(column)] - low
        else:
            run = high - track_y[channel.key(column)]
        length[column.net] = length.get(column.net, 0) + run
    for net in channel.joins:
        length[net] += abs(track_y[(net, "n")] - track_y[(net, "p")])
    return length


# CELL
def build_cell(cell_name, devices, ports, supplies=("vdd", "vss"), kit="sky130", layer_path=None,
               weights=None, fold=None):
    """Cell layout.

    weights gives um2 of search cost per um of wire for the nets that must stay short; fold gives,
    for "n" or "p", the widest finger in um, and wider devices of that polarity are drawn as fingers.
    """
    t.check_kit(kit)
    devices = [as_device(item) for item in devices]
    vdd, vss = supplies
    check_devices(devices, ports, supplies)
    devices = folded(devices, fold or {})
    canvas = p.new_canvas(cell_name, kit, layer_path)
    specs = {d.name: p.mos_spec(d.model, d.w, d.l) for d in devices}

    chosen = plan(arrange(devices, ports, supplies, specs, weights), ports, supplies, specs)
    nrow, prow, channel = chosen.nrow, chosen.prow, chosen.channel
    width, height, level = chosen.width, chosen.height, chosen.levels
    track_y = {key: level["first_track"] + index * t.TRACK_PITCH for key, index in channel.tracks.items()}

    # RAILS AND TAPS
    tap_low, ntap_low = level["tap_low"], level["ntap_low"]
    canvas.box("met1", 0, 0, width, t.RAIL_HEIGHT)
    canvas.box("met1", 0, height - t.RAIL_HEIGHT, width, height)
    p.tap_strip(canvas, "ptap", t.TAP_INSET, width - t.TAP_INSET, tap_low, implant=False, metal=False)
    p.tap_strip(canvas, "ntap", t.TAP_INSET, width - t.TAP_INSET, ntap_low, implant=False, metal=False)
    canvas.pin("met1", vss, 0, 0, width, t.RAIL_HEIGHT)
    canvas.pin("met1", vdd, 0, height - t.RAIL_HEIGHT, width, height)

    # Implants and well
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

    # COLUMNS
    # An NMOS and a PMOS column of one net at one x are drawn as one.
    at = {}
    for column in chosen.columns:
        if column.kind not in UNROUTED:
            at.setdefault(column.x, {})[column.row] = column
    for x, pair in sorted(at.items()):
        lower, upper = pair.get("n"), pair.get("p")
        bottom = top = None
        if lower is not None:
            bottom = level["nmos_contact"] if lower.kind == "gate" else nmos_top - max_w_at(nrow, x)
        if upper is not None:
            top = level["pmos_contact"] if upper.kind == "gate" else pmos_bottom + max_w_at(prow, x)
        vias = sorted({track_y[channel.key(c)] for c in pair.values() if c.net not in channel.straight})
        if lower is not None and upper is not None and lower.net == upper.net:
            p.met1_column(canvas, x, bottom, top)
        else:
            if lower is not None:
                p.met1_column(canvas, x, bottom, track_y[channel.key(lower)] + t.VIA_PAD_END)
            if upper is not None:
                p.met1_column(canvas, x, track_y[channel.key(upper)] - t.VIA_PAD_END, top)
        for y in vias:
            p.via1(canvas, x, y)
    for net, x in channel.joins.items():
        y0, y1 = sorted((track_y[(net, "n")], track_y[(net, "p")]))
        p.met1_column(canvas, x, y0 - t.VIA_PAD_END, y1 + t.VIA_PAD_END)
        p.via1(canvas, x, y0)
        p.via1(canvas, x, y1)

    # TRACKS AND LABELS
    half = t.MET_COLUMN // 2
    for key, y in sorted(track_y.items()):
        net, part = key
        x0, x1 = channel.spans[key]
        p.met2_track(canvas, x0, x1, y)
        if net in supplies or part == "p":
            continue
        if net in ports:
            canvas.pin("met2", net, x0 - t.VIA_PAD_END, y - half, x1 + t.VIA_PAD_END, y + half)
        else:
            canvas.text("met2_label", net, x0, y)
    for net in sorted(channel.straight - set(supplies)):
        x = next(x for x, pair in at.items() if "n" in pair and pair["n"].net == net)
        y0, y1 = level["nmos_contact"] + t.VIA_PAD_END, level["pmos_contact"] - t.VIA_PAD_END
        if net in ports:
            canvas.pin("met1", net, x - half, y0, x + half, y1)
        else:
            canvas.text("met1_label", net, x, (y0 + y1) // 2 // t.GRID * t.GRID)

    return CellLayout(cell_name, canvas, width, height, {"n": nrow, "p": prow}, track_y, channel)


def max_w_at(row, x):
    return max(i.spec.w for i in row if x in (i.x_left, i.x_right))


def draw_row(canvas, row, kind, edge, contact_y, width, height):
    """Diffusion, gates and contacts of one row; edge is the diffusion side facing the channel."""
    side = 1 if kind == "n" else -1
    rail_y = t.RAIL_HEIGHT // 2 if kind == "n" else height - t.RAIL_HEIGHT // 2
    for k, item in enumerate(row):
        w = item.spec.w
        y0, y1 = (edge - w, edge) if kind == "n" else (edge, edge + w)
        canvas.box("diff", item.diff_left, y0, item.diff_right, y1)
        p.gate(canvas, item.gate_left, item.spec.l, item.gate_x, y0, y1, side, npc=False)

        # Contacts
        # A shared column is contacted over the narrower diffusion only.
        after = row[k + 1] if k + 1 < len(row) and row[k + 1].shared_left else None
        sides = [(item.x_right, item.right_net, after)]
        if not item.shared_left:
            sides.insert(0, (item.x_left, item.left_net, None))
        for x, net, neighbour in sides:
            cw = min(w, neighbour.spec.w) if neighbour else w
            c0, c1 = (edge - cw, edge) if kind == "n" else (edge, edge + cw)
            m0, m1 = p.diff_contacts(canvas, x, c0, c1)
            if item.device.b == net:
                p.met1_column(canvas, x, rail_y, m1 if kind == "n" else m0)

    if not row:
        return

    # Npc strip
    grow = t.LICON // 2 + t.NPC_ENCLOSE_LICON
    canvas.box("npc", row[0].gate_x - grow, contact_y - grow, row[-1].gate_x + grow, contact_y + grow)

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


# OUTPUT
def write_gds(cell_name, devices, ports, path, supplies=("vdd", "vss"), kit="sky130", layer_path=None,
              weights=None, fold=None):
    layout = build_cell(cell_name, devices, ports, supplies, kit, layer_path, weights, fold)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.canvas.layout.write(str(path))
    return layout
