"""Devices, contacts, taps and rings drawn with klayout.db in nm."""

from dataclasses import dataclass

import klayout.db as kdb

from . import tech as t


class LayoutError(ValueError):
    """A device or cell that the generator cannot draw."""


# CANVAS
class Canvas:
    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.layers = layers

    def box(self, key, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise LayoutError(f"empty {key} box {(x0, y0, x1, y1)}")
        self.cell.shapes(self.layers[key]).insert(kdb.Box(x0, y0, x1, y1))

    def text(self, key, name, x, y):
        self.cell.shapes(self.layers[key]).insert(kdb.Text(name, kdb.Trans(x, y)))

    def pin(self, metal, name, x0, y0, x1, y1):
        self.box(f"{metal}_pin", x0, y0, x1, y1)
        self.text(f"{metal}_label", name, (x0 + x1) // 2 // t.GRID * t.GRID, (y0 + y1) // 2 // t.GRID * t.GRID)


def new_canvas(cell_name, kit="sky130", layer_path=None):
    t.check_kit(kit)
    numbers = t.read_layers(layer_path)
    layout = kdb.Layout()
    layout.dbu = t.DBU
    layers = {key: layout.layer(layer, datatype) for key, (layer, datatype) in numbers.items()}
    return Canvas(layout, layout.create_cell(cell_name), layers)


# DEVICE CHECKS
@dataclass(frozen=True)
class Mos:
    model: str
    w: int
    l: int

    @property
    def polarity(self):
        return t.MODELS[self.model][0]

    @property
    def lvt(self):
        return t.MODELS[self.model][1]


def mos_spec(model, w_um, l_um):
    if model not in t.MODELS:
        raise LayoutError(f"unknown model {model!r}; known: {', '.join(t.MODELS)}")
    try:
        w, l = t.dbu(w_um), t.dbu(l_um)
    except ValueError as error:
        raise LayoutError(f"{model} W={w_um} L={l_um}: {error}") from None
    if w < t.GATE_WIDTH_MIN:
        raise LayoutError(f"{model} W={w_um} um is below {t.GATE_WIDTH_MIN * t.DBU:g} um")
    least = t.PFET_LVT_LENGTH_MIN if model == "pfet_01v8_lvt" else t.GATE_LENGTH_MIN
    if l < least:
        raise LayoutError(f"{model} L={l_um} um is below {least * t.DBU:g} um")
    return Mos(model, w, l)


# CONTACTS
def contact_span(count):
    return (count - 1) * t.LICON_PITCH + t.LICON


def contact_met1(y0, y1):
    """Met1 extent of the contact column over diffusion y0..y1."""
    start, span = contact_place(y0, y1, t.CONTACT_DIFF_ENCLOSURE)
    m1_bottom = start - t.MET1_ENCLOSE_MCON_END
    m1_top = start + span + t.MET1_ENCLOSE_MCON_END
    short = t.MET1_PAD_LENGTH - (m1_top - m1_bottom)
    if short > 0:
        m1_bottom -= t.snap_up(short // 2)
        m1_top += t.snap_up(short // 2)
    return m1_bottom, m1_top


def diff_contacts(canvas, x, y0, y1):
    """Licon and mcon stacks in a column over diffusion y0..y1; returns the met1 extent."""
    start, span = contact_column(canvas, x, y0, y1, t.CONTACT_DIFF_ENCLOSURE)
    half = t.LICON // 2
    canvas.box("li", x - half - t.LI_SIDE, start - t.LI_ENCLOSE_LICON,
               x + half + t.LI_SIDE, start + span + t.LI_ENCLOSE_LICON)
    m1_bottom, m1_top = contact_met1(y0, y1)
    canvas.box("met1", x - t.MET_COLUMN // 2, m1_bottom, x + t.MET_COLUMN // 2, m1_top)
    return m1_bottom, m1_top


def poly_contact(canvas, x, y, npc=True):
    """Poly pad, licon, npc, li, mcon and met1 pad centred on x, y."""
    half = t.LICON // 2
    pad = half + t.POLY_PAD_ENCLOSURE
    canvas.box("poly", x - pad, y - pad, x + pad, y + pad)
    canvas.box("licon", x - half, y - half, x + half, y + half)
    canvas.box("mcon", x - half, y - half, x + half, y + half)
    canvas.box("li", x - half - t.LI_SIDE, y - half - t.LI_ENCLOSE_LICON,
               x + half + t.LI_SIDE, y + half + t.LI_ENCLOSE_LICON)
    reach = max(half + t.MET1_ENCLOSE_MCON_END, t.snap_up(t.MET1_PAD_LENGTH // 2))
    canvas.box("met1", x - t.MET_COLUMN // 2, y - reach, x + t.MET_COLUMN // 2, y + reach)
    if npc:
        grow = half + t.NPC_ENCLOSE_LICON
        canvas.box("npc", x - grow, y - grow, x + grow, y + grow)


def via1(canvas, x, y):
    """Via with a vertical met1 pad and a horizontal met2 pad."""
    half = t.VIA // 2
    canvas.box("via", x - half, y - half, x + half, y + half)
    canvas.box("met1", x - t.MET_COLUMN // 2, y - t.VIA_PAD_END, x + t.MET_COLUMN // 2, y + t.VIA_PAD_END)
    canvas.box("met2", x - t.VIA_PAD_END, y - t.MET_COLUMN // 2, x + t.VIA_PAD_END, y + t.MET_COLUMN // 2)


def met1_column(canvas, x, y0, y1):
    canvas.box("met1", x - t.MET_COLUMN // 2, min(y0, y1), x + t.MET_COLUMN // 2, max(y0, y1))


def met2_track(canvas, x0, x1, y, end=t.VIA_PAD_END):
    canvas.box("met2", x0 - end, y - t.TRACK_WIDTH // 2, x1 + end, y + t.TRACK_WIDTH // 2)


def via2(canvas, x, y):
    """Via2 with a met2 pad long along x and a met3 pad."""
    half = t.VIA2 // 2
    canvas.box("via2", x - half, y - half, x + half, y + half)
    canvas.box("met2", x - t.VIA2_PAD_LONG // 2, y - t.VIA2_PAD_SHORT // 2,
               x + t.VIA2_PAD_LONG // 2, y + t.VIA2_PAD_SHORT // 2)
    canvas.box("met3", x - t.STRAP // 2, y - t.STRAP // 2, x + t.STRAP // 2, y + t.STRAP // 2)


def via3(canvas, x, y):
    """Via3 from a strap to a met4 line, with its met4 pad; the strap must reach STRAP_BEYOND_VIA3 past it."""
    half = t.VIA3 // 2
    canvas.box("via3", x - half, y - half, x + half, y + half)
    canvas.box("met4", x - t.THROUGH // 2, y - t.THROUGH // 2, x + t.THROUGH // 2, y + t.THROUGH // 2)


def strap(canvas, x, y0, y1, toward):
    """Vertical met3 from y0 to y1 with the vias' pads at both ends; a strap shorter than the
    m3.6 area asks for grows at its end nearer toward, so that it keeps clear of the cell's edges."""
    low, high = min(y0, y1) - t.STRAP // 2, max(y0, y1) + t.STRAP // 2
    short = t.STRAP_LENGTH - (high - low)
    if short > 0:
        if toward >= (low + high) // 2:
            high += short
        else:
            low -= short
    canvas.box("met3", x - t.STRAP // 2, low, x + t.STRAP // 2, high)


# GATE
def gate_columns(x_left, length, reach_left=t.CONTACT_REACH, reach_right=t.CONTACT_REACH):
    """Gate left edge, gate contact column and right contact column for a left column."""
    gate_left = x_left + reach_left
    gate_column = t.snap_down((2 * gate_left + length) // 2)
    if gate_column - x_left < t.COLUMN_PITCH:
        shift = t.COLUMN_PITCH - (gate_column - x_left)
        gate_left += shift
        gate_column += shift
    x_right = max(gate_left + length + reach_right, gate_column + t.COLUMN_PITCH)
    return gate_left, gate_column, x_right


def poly_contact_y(y_bottom, y_top, side):
    reach = t.POLY_CONTACT_GAP + t.LICON // 2
    return y_top + reach if side > 0 else y_bottom - reach


def gate_poly(canvas, gate_left, length, y_bottom, y_top, side):
    """Vertical poly over y_bottom..y_top up to its contact row above (side 1) or below (side -1)."""
    contact_y = poly_contact_y(y_bottom, y_top, side)
    if side > 0:
        canvas.box("poly", gate_left, y_bottom - t.POLY_END, gate_left + length, contact_y)
    else:
        canvas.box("poly", gate_left, contact_y, gate_left + length, y_top + t.POLY_END)
    return contact_y


def gate(canvas, gate_left, length, gate_column, y_bottom, y_top, side, npc=True):
    """Gate poly with its contact."""
    contact_y = gate_poly(canvas, gate_left, length, y_bottom, y_top, side)
    poly_contact(canvas, gate_column, contact_y, npc)
    return contact_y


# DEVICE
@dataclass
class MosShapes:
    spec: Mos
    gate_box: tuple
    source_x: int
    gate_x: int
    drain_x: int
    gate_contact_y: int
    diff_box: tuple


def mos(canvas, model, w_um, l_um, x=0, y=0, side=1):
    """One finger with its own implant, well and threshold layers; x, y is the diffusion's lower left."""
    spec = mos_spec(model, w_um, l_um)
    x_source = x + t.DIFF_BEYOND_COLUMN
    gate_left, gate_x, x_drain = gate_columns(x_source, spec.l)
    x_end = x_drain + t.DIFF_BEYOND_COLUMN
    y_top = y + spec.w
    canvas.box("diff", x, y, x_end, y_top)
    contact_y = gate(canvas, gate_left, spec.l, gate_x, y, y_top, side)
    diff_contacts(canvas, x_source, y, y_top)
    diff_contacts(canvas, x_drain, y, y_top)

    margin = t.IMPLANT_MARGIN
    canvas.box("nsdm" if spec.polarity == "n" else "psdm", x - margin, y - margin, x_end + margin, y_top + margin)
    if spec.polarity == "p":
        well = t.NWELL_BELOW_PDIFF
        canvas.box("nwell", x - well, y - well, x_end + well, y_top + well)
    if spec.lvt:
        over = t.LVTN_OVER
        canvas.box("lvtn", x - t.LVTN_MARGIN, y - over, x_end + t.LVTN_MARGIN, y_top + over)
    return MosShapes(spec, (gate_left, y, gate_left + spec.l, y_top), x_source, gate_x, x_drain,
                     contact_y, (x, y, x_end, y_top))


# TAPS
def contact_count(length, end_enclosure):
    room = length - 2 * end_enclosure
    if room < t.LICON:
        raise LayoutError(f"{length} nm too short for a contact")
    return (room - t.LICON) // t.LICON_PITCH + 1


def contact_row(canvas, x0, x1, y, end_enclosure):
    """Licon and mcon stacks at LICON_PITCH along x0..x1 centred on y."""
    span = contact_span(contact_count(x1 - x0, end_enclosure))
    start = x0 + t.snap_down((x1 - x0 - span) // 2)
    half = t.LICON // 2
    for left in range(start, start + span, t.LICON_PITCH):
        canvas.box("licon", left, y - half, left + t.LICON, y + half)
        canvas.box("mcon", left, y - half, left + t.LICON, y + half)


def contact_place(y0, y1, end_enclosure):
    """Start and span of the contacts that fit in y0..y1, centred."""
    span = contact_span(contact_count(y1 - y0, end_enclosure))
    return y0 + t.snap_down((y1 - y0 - span) // 2), span


def contact_column(canvas, x, y0, y1, end_enclosure):
    """Licon and mcon stacks at LICON_PITCH along y0..y1 centred on x; returns start and span."""
    start, span = contact_place(y0, y1, end_enclosure)
    half = t.LICON // 2
    for bottom in range(start, start + span, t.LICON_PITCH):
        canvas.box("licon", x - half, bottom, x + half, bottom + t.LICON)
        canvas.box("mcon", x - half, bottom, x + half, bottom + t.LICON)
    return start, span


def tap_strip(canvas, kind, x0, x1, y0, implant=True, metal=True):
    """Horizontal ptap or ntap strip from y0 with licons, li and met1; returns its top."""
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"tap kind {kind!r}; use ptap or ntap")
    y1 = y0 + t.TAP_HEIGHT
    middle = (y0 + y1) // 2
    canvas.box("tap", x0, y0, x1, y1)
    contact_row(canvas, x0, x1, middle, t.TAP_ENCLOSE_LICON)
    reach = t.LICON // 2 + t.LI_ENCLOSE_LICON
    canvas.box("li", x0, middle - reach, x1, middle + reach)
    if metal:
        reach = t.LICON // 2 + t.MET1_ENCLOSE_MCON_END
        canvas.box("met1", x0, middle - reach, x1, middle + reach)
    if implant:
        margin = t.IMPLANT_MARGIN
        canvas.box("psdm" if kind == "ptap" else "nsdm", x0 - margin, y0 - margin, x1 + margin, y1 + margin)
        if kind == "ntap":
            canvas.box("nwell", x0 - t.TAP_WELL, y0 - t.TAP_WELL, x1 + t.TAP_WELL, y1 + t.TAP_WELL)
    return y1


def guard_ring(canvas, kind, x0, y0, x1, y1, metal=True, well="solid"):
    """Tap ring whose inner edge is the box x0, y0, x1, y1.

    kind is ptap, or ntap with an nwell that is solid (PMOS inside) or a ring (NMOS inside).
    """
    if kind not in ("ptap", "ntap"):
        raise LayoutError(f"ring kind {kind!r}; use ptap or ntap")
    if well not in ("solid", "ring"):
        raise LayoutError(f"ring well {well!r}; use solid or ring")
    width = t.TAP_HEIGHT
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    sides = [
        (outer[0], outer[1], outer[2], y0),
        (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1),
        (x1, y0, outer[2], y1),
    ]
    for side in sides:
        canvas.box("tap", *side)
    contact_row(canvas, outer[0], outer[2], y0 - width // 2, t.TAP_ENCLOSE_LICON)
    contact_row(canvas, outer[0], outer[2], y1 + width // 2, t.TAP_ENCLOSE_LICON)
    contact_column(canvas, x0 - width // 2, y0, y1, t.TAP_ENCLOSE_LICON)
    contact_column(canvas, x1 + width // 2, y0, y1, t.TAP_ENCLOSE_LICON)

    # Conductor rings
    inset = t.TAP_ENCLOSE_LICON - t.LI_ENCLOSE_LICON
    metals = ["li"] + (["met1"] if metal else [])
    for key in metals:
        for sx0, sy0, sx1, sy1 in ring_sides(outer, inset):
            canvas.box(key, sx0, sy0, sx1, sy1)

    margin = t.IMPLANT_MARGIN
    implant = "psdm" if kind == "ptap" else "nsdm"
    for side in ring_sides(outer, -margin):
        canvas.box(implant, *side)
    if kind == "ntap":
        grow = t.TAP_WELL
        if well == "solid":
            canvas.box("nwell", outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
        else:
            for side in ring_sides(outer, -grow):
                canvas.box("nwell", *side)
    return outer


def ring_sides(outer, inset):
    """Four sides of a ring TAP_HEIGHT wide, shrunk by inset on both edges (negative grows)."""
    x0, y0, x1, y1 = outer
    width = t.TAP_HEIGHT - 2 * inset
    a0, b0, a1, b1 = x0 + inset, y0 + inset, x1 - inset, y1 - inset
    return [
        (a0, b0, a1, b0 + width),
        (a0, b1 - width, a1, b1),
        (a0, b0 + width, a0 + width, b1 - width),
        (a1 - width, b0 + width, a1, b1 - width),
    ]
