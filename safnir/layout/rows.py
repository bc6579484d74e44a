"""One cell from a device list: NMOS row, routing channel, PMOS row."""

from dataclasses import dataclass, field
from pathlib import Path

from . import primitives as p
from . import tech as t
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
class Column:
    x: int
    net: str
    row: str
    kind: str


@dataclass
class CellLayout:
    name: str
    canvas: p.Canvas
    width: int
    height: int
    rows: dict = field(default_factory=dict)
    tracks: dict = field(default_factory=dict)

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


# ROW ORDER
def chain(devices):
    """Greedy order that puts a device whose source or drain matches the last right net next."""
    remaining = list(devices)
    placed = []
    while remaining:
        want = placed[-1].right_net if placed else None
        pick = next((d for d in remaining if want is not None and want in (d.s, d.d)), None)
        if pick is not None:
            remaining.remove(pick)
            item = Placed(pick, p.mos_spec(pick.model, pick.w, pick.l), flipped=pick.s != want,
                          shared_left=True)
        else:
            pick = remaining.pop(0)
            later = {net for other in remaining for net in (other.s, other.d)}
            flipped = pick.d not in later and pick.s in later
            item = Placed(pick, p.mos_spec(pick.model, pick.w, pick.l), flipped=flipped)
        placed.append(item)
    return placed


def order_row(devices):
    """Standard and lvt devices in separate groups so that lvtn is one rectangle per row."""
    groups = {}
    for device in devices:
        groups.setdefault(t.MODELS[device.model][1], []).append(device)
    row = []
    for members in groups.values():
        row.extend(chain(members))
    return row


# ROW PLACEMENT
def place_row(row, x_start):
    x = x_start
    for k, item in enumerate(row):
        after = row[k + 1] if k + 1 < len(row) else None
        stepped_left = item.shared_left and row[k - 1].spec.w != item.spec.w
        stepped_right = after is not None and after.shared_left and after.spec.w != item.spec.w
        if k and item.shared_left:
            x = row[k - 1].x_right
        elif k:
            x = row[k - 1].x_right + 2 * t.DIFF_BEYOND_COLUMN + t.DIFF_GAP
        reach_left = max(t.CONTACT_REACH, t.STEP_REACH) if stepped_left else t.CONTACT_REACH
        reach_right = max(t.CONTACT_REACH, t.STEP_REACH) if stepped_right else t.CONTACT_REACH
        item.x_left = x
        item.gate_left, item.gate_x, item.x_right = p.gate_columns(x, item.spec.l, reach_left, reach_right)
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
        min(rails, key=lambda c: abs(c.x - target)).kind = "tie"


# JOIN COLUMNS
def free_x(target, blocked, low, high):
    """Grid point nearest target in low..high keeping COLUMN_PITCH from every blocked x."""
    pitch = t.COLUMN_PITCH
    edges = sorted(blocked)
    gaps = []
    start = low
    for x in edges:
        if x - pitch >= start:
            gaps.append((start, x - pitch))
        start = max(start, x + pitch)
    if start <= high:
        gaps.append((start, high))
    best = None
    for a, b in gaps:
        a, b = t.snap_up(a), t.snap_down(b)
        if a > b:
            continue
        x = min(max(t.snap_down(target), a), b)
        if best is None or abs(x - target) < abs(best - target):
            best = x
    return best


# TRACKS
def left_edge(spans):
    """Left-edge packing: spans {net: (x0, x1)} to {net: track index}."""
    reach = t.VIA_PAD_END
    ends = []
    tracks = {}
    for net, (x0, x1) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if end + t.TRACK_GAP <= x0 - reach:
                ends[index] = x1 + reach
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(x1 + reach)
    return tracks, len(ends)


# CELL
def build_cell(cell_name, devices, ports, supplies=("vdd", "vss"), kit="sky130", layer_path=None):
    t.check_kit(kit)
    devices = [as_device(item) for item in devices]
    vdd, vss = supplies
    check_devices(devices, ports, supplies)
    canvas = p.new_canvas(cell_name, kit, layer_path)

    nrow = order_row([d for d in devices if t.MODELS[d.model][0] == "n"])
    prow = order_row([d for d in devices if t.MODELS[d.model][0] == "p"])
    x_start = t.CELL_SIDE + t.DIFF_BEYOND_COLUMN
    width = max(place_row(nrow, x_start), place_row(prow, x_start)) + t.CELL_SIDE

    columns = row_columns(nrow, "n", vss) + row_columns(prow, "p", vdd)
    tie_columns(columns, supplies)
    routed = [c for c in columns if c.kind != "rail"]
    lower = {c.net for c in routed if c.row == "n"}
    upper = {c.net for c in routed if c.row == "p"}

    # Join columns
    edge = t.CELL_SIDE + t.DIFF_BEYOND_COLUMN
    blocked = [c.x for c in routed]
    joins = {}
    for net in sorted(lower & upper):
        xs = [c.x for c in routed if c.net == net]
        target = sum(xs) // len(xs)
        x = free_x(target, blocked, edge, width - edge)
        if x is None:
            x = t.snap_up(max(blocked + [edge]) + t.COLUMN_PITCH)
            width = max(width, x + edge)
        joins[net] = x
        blocked.append(x)

    # Track packing
    def spans(nets, row):
        result = {}
        for net in nets:
            xs = [c.x for c in routed if c.net == net and c.row == row]
            if net in joins:
                xs.append(joins[net])
            result[net] = (min(xs), max(xs))
        return result

    lower_spans, upper_spans = spans(lower, "n"), spans(upper, "p")
    lower_tracks, lower_count = left_edge(lower_spans)
    upper_tracks, upper_count = left_edge(upper_spans)

    # VERTICAL PLAN
    tap_low = t.TAP_INSET
    nmos_top = tap_low + t.TAP_HEIGHT + t.TAP_DIFF_GAP + max((i.spec.w for i in nrow), default=t.GATE_WIDTH_MIN)
    nmos_contact = p.poly_contact_y(0, nmos_top, 1)
    first_track = nmos_contact + t.CHANNEL_OFFSET
    track_y = {}
    for net, index in lower_tracks.items():
        track_y[("n", net)] = first_track + index * t.TRACK_PITCH
    upper_base = first_track + lower_count * t.TRACK_PITCH
    for net, index in upper_tracks.items():
        track_y[("p", net)] = upper_base + index * t.TRACK_PITCH
    last_track = upper_base + (upper_count - 1) * t.TRACK_PITCH
    pmos_contact = max(last_track + t.CHANNEL_OFFSET, nmos_contact + 2 * t.TRACK_PITCH)
    pmos_bottom = pmos_contact + t.POLY_CONTACT_GAP + t.LICON // 2
    pmos_high = pmos_bottom + max((i.spec.w for i in prow), default=t.GATE_WIDTH_MIN)
    ntap_low = pmos_high + t.TAP_DIFF_GAP
    height = ntap_low + t.TAP_HEIGHT + t.TAP_INSET

    # RAILS AND TAPS
    canvas.box("met1", 0, 0, width, t.RAIL_HEIGHT)
    canvas.box("met1", 0, height - t.RAIL_HEIGHT, width, height)
    p.tap_strip(canvas, "ptap", t.TAP_INSET, width - t.TAP_INSET, tap_low, implant=False, metal=False)
    p.tap_strip(canvas, "ntap", t.TAP_INSET, width - t.TAP_INSET, ntap_low, implant=False, metal=False)
    canvas.pin("met1", vss, 0, 0, width, t.RAIL_HEIGHT)
    canvas.pin("met1", vdd, 0, height - t.RAIL_HEIGHT, width, height)

    # Implants and well
    ptap_edge = tap_low + t.TAP_HEIGHT + t.TAP_DIFF_GAP // 2
    ntap_edge = ntap_low - t.TAP_DIFF_GAP // 2
    canvas.box("psdm", 0, 0, width, ptap_edge)
    canvas.box("nsdm", 0, ptap_edge, width, nmos_top + t.IMPLANT_MARGIN)
    canvas.box("psdm", 0, pmos_bottom - t.IMPLANT_MARGIN, width, ntap_edge)
    canvas.box("nsdm", 0, ntap_edge, width, height)
    canvas.box("nwell", 0, pmos_bottom - t.NWELL_BELOW_PDIFF, width, height)

    # DEVICES
    draw_row(canvas, nrow, "n", nmos_top, nmos_contact, width, height)
    draw_row(canvas, prow, "p", pmos_bottom, pmos_contact, width, height)

    # COLUMNS
    for column in columns:
        if column.kind == "rail":
            continue
        y = track_y[(column.row, column.net)]
        if column.row == "n":
            start = nmos_contact if column.kind == "gate" else nmos_top - max_w_at(nrow, column.x)
            p.met1_column(canvas, column.x, start, y + t.VIA_PAD_END)
        else:
            end = pmos_contact if column.kind == "gate" else pmos_bottom + max_w_at(prow, column.x)
            p.met1_column(canvas, column.x, y - t.VIA_PAD_END, end)
        p.via1(canvas, column.x, y)
    for net, x in joins.items():
        y0, y1 = track_y[("n", net)], track_y[("p", net)]
        p.met1_column(canvas, x, y0 - t.VIA_PAD_END, y1 + t.VIA_PAD_END)
        p.via1(canvas, x, y0)
        p.via1(canvas, x, y1)

    # TRACKS AND LABELS
    for (row, net), y in sorted(track_y.items()):
        x0, x1 = (lower_spans if row == "n" else upper_spans)[net]
        p.met2_track(canvas, x0, x1, y)
        if row == "p" and net in lower:
            continue
        half = t.MET_COLUMN // 2
        if net in supplies:
            continue
        if net in ports:
            canvas.pin("met2", net, x0 - t.VIA_PAD_END, y - half, x1 + t.VIA_PAD_END, y + half)
        else:
            canvas.text("met2_label", net, x0, y)

    return CellLayout(cell_name, canvas, width, height, {"n": nrow, "p": prow}, track_y)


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
def write_gds(cell_name, devices, ports, path, supplies=("vdd", "vss"), kit="sky130", layer_path=None):
    layout = build_cell(cell_name, devices, ports, supplies, kit, layer_path)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.canvas.layout.write(str(path))
    return layout
