"""SKY130 layers from the kit and the design rules the generator keeps."""

import os
import re
from pathlib import Path

from ..kit import KitError

KITS = ("sky130",)
VARIANT = "sky130A"
DBU = 0.001
GRID = 5

MODELS = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}
MODEL_PREFIX = "sky130_fd_pr__"

# The kit's .map file covers li1 and the metals only, so the layer
# properties file is read; it names every layer "name.purpose - L/D".
LAYER_FILE = Path(VARIANT) / "libs.tech" / "klayout" / "tech" / f"{VARIANT}.lyp"

LAYER_NAMES = {
    "diff": "diff.drawing",
    "tap": "tap.drawing",
    "poly": "poly.drawing",
    "licon": "licon1.drawing",
    "npc": "npc.drawing",
    "li": "li1.drawing",
    "li_pin": "li1.pin",
    "li_label": "li1.label",
    "mcon": "mcon.drawing",
    "met1": "met1.drawing",
    "met1_pin": "met1.pin",
    "met1_label": "met1.label",
    "via": "via.drawing",
    "met2": "met2.drawing",
    "met2_pin": "met2.pin",
    "met2_label": "met2.label",
    "via2": "via2.drawing",
    "met3": "met3.drawing",
    "met3_pin": "met3.pin",
    "met3_label": "met3.label",
    "via3": "via3.drawing",
    "met4": "met4.drawing",
    "met4_pin": "met4.pin",
    "met4_label": "met4.label",
    "nwell": "nwell.drawing",
    "nsdm": "nsdm.drawing",
    "psdm": "psdm.drawing",
    "lvtn": "lvtn.drawing",
    "hvtp": "hvtp.drawing",
    "boundary": "prBoundary.boundary",
}


def check_kit(kit):
    if kit not in KITS:
        raise KitError(f"kit {kit!r} is not supported; layout knows only {', '.join(KITS)}")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set; it must point at the folder holding sky130A")
    return Path(root)


def layer_file():
    path = pdk_root() / LAYER_FILE
    if not path.is_file():
        raise KitError(f"kit layer file not found: {path}")
    return path


def read_layers(path=None):
    path = Path(path) if path else layer_file()
    if not path.is_file():
        raise KitError(f"kit layer file not found: {path}")
    found = {}
    for match in re.finditer(r"<name>\s*([\w.]+)\s*-\s*(\d+)/(\d+)\s*</name>", path.read_text()):
        found.setdefault(match.group(1), (int(match.group(2)), int(match.group(3))))
    missing = [kit_name for kit_name in LAYER_NAMES.values() if kit_name not in found]
    if missing:
        raise KitError(f"{path} lacks layers: {', '.join(missing)}")
    return {key: found[kit_name] for key, kit_name in LAYER_NAMES.items()}


def dbu(value_um):
    """Microns to database units, refusing values off the 5 nm grid."""
    units = round(value_um / DBU)
    if abs(units * DBU - value_um) > 1e-9 or units % GRID:
        raise ValueError(f"{value_um} um is off the {GRID * DBU:g} um grid")
    return units


def snap_down(units):
    return units // GRID * GRID


def snap_up(units):
    return -(-units // GRID) * GRID


# RULES
# Each value is in nm; the name after it is the rule in the kit's KLayout
# deck (sky130A_mr.drc) or, where the deck has no check, in Magic's tech file.
DIFF_WIDTH = 150            # difftap.1
GATE_WIDTH_MIN = 420        # diff/tap.2 (Magic)
GATE_LENGTH_MIN = 150       # poly.1a
PFET_LVT_LENGTH_MIN = 350   # poly.1b (Magic)
DIFF_SPACE = 270            # difftap.3
NWELL_ENCLOSE_PDIFF = 180   # diff/tap.8 (Magic)
NWELL_ENCLOSE_NTAP = 180    # diff/tap.10 (Magic)
NDIFF_NWELL_SPACE = 340     # diff/tap.9 (Magic)
NWELL_WIDTH = 840           # nwell.1
POLY_SPACE = 210            # poly.2
POLY_DIFF_SPACE = 75        # poly.4 (Magic)
POLY_TAP_SPACE = 55         # poly.5 (Magic)
DIFF_EXTENSION = 250        # poly.7 (Magic)
POLY_ENDCAP = 130           # poly.8 (Magic)
LICON = 170                 # licon.3
LICON_SPACE = 170           # licon.2
DIFF_ENCLOSE_LICON_END = 60  # licon.5c (Magic); licon.5a asks 40 on the other sides
TAP_ENCLOSE_LICON = 120     # licon.7 (Magic)
POLY_ENCLOSE_LICON_END = 80  # licon.8a (Magic); licon.8 asks 50 on the other sides
LICON_GATE_SPACE = 55       # licon.11 (Magic)
POLY_LICON_DIFF_SPACE = 190  # licon.14 (Magic)
POLY_LICON_PDIFF_SPACE = 235  # licon.9 + psdm.5a (Magic)
NPC_ENCLOSE_LICON = 100     # Magic grows NPC 0.1 um around poly contacts
NPC_WIDTH = 270             # npc.1
NPC_SPACE = 270             # npc.2
DIFF_LICON_NPC_SPACE = 90   # licon.4
LI_WIDTH = 170              # li.1
LI_SPACE = 170              # li.3
LI_ENCLOSE_LICON = 80       # li.5
LI_AREA = 56100             # li.6, in nm^2
MCON = 170                  # ct.1_a
MCON_SPACE = 190            # ct.2
MET1_ENCLOSE_MCON = 30      # m1.4
MET1_ENCLOSE_MCON_END = 60  # m1.5
MET1_SPACE = 140            # m1.2
MET1_AREA = 83000           # m1.6, in nm^2
VIA = 150                   # via.1a_a
VIA_SPACE = 170             # via.2
MET1_ENCLOSE_VIA = 55       # via.4a
MET1_ENCLOSE_VIA_END = 85   # via.5a
MET2_WIDTH = 140            # m2.1
MET2_ENCLOSE_VIA = 55       # m2.4
MET2_ENCLOSE_VIA_END = 85   # m2.5
MET2_SPACE = 140            # m2.2
MET2_AREA = 67600           # m2.6, in nm^2
VIA2 = 200                  # via2.1a_a
VIA2_SPACE = 200            # via2.2
MET2_ENCLOSE_VIA2 = 40      # via2.4
MET2_ENCLOSE_VIA2_END = 85  # via2.5, on two opposite sides
MET3_WIDTH = 300            # m3.1
MET3_SPACE = 300            # m3.2
MET3_ENCLOSE_VIA2 = 65      # m3.4
MET3_AREA = 240000          # m3.6, in nm^2
VIA3 = 200                  # via3.1_a
MET3_ENCLOSE_VIA3 = 60      # via3.4
MET3_ENCLOSE_VIA3_END = 90  # via3.5, on two opposite sides
MET4_WIDTH = 300            # m4.1
MET4_SPACE = 300            # m4.2
MET4_ENCLOSE_VIA3 = 65      # m4.3
IMPLANT_WIDTH = 380         # nsdm.2, psdm.2
IMPLANT_ENCLOSE_DIFF = 125  # nsd.5a, psd.5a (Magic butting junction)
LVTN_WIDTH = 380            # lvtn.1a
LVTN_SPACE = 380            # lvtn.2
LVTN_ENCLOSE_GATE = 180     # lvtn.4b; Magic lvtn.3a is 0.36 gate to gate
LVTN_GATE_SPACE_SD = 235    # Magic lvtn.3b is 0.415 gate to gate along S/D

# DRAWN SIZES
LICON_PITCH = LICON + MCON_SPACE + 10           # licon and mcon are stacked
CONTACT_GATE_GAP = LICON_GATE_SPACE + 10
CONTACT_DIFF_ENCLOSURE = DIFF_ENCLOSE_LICON_END + 5
CONTACT_REACH = LICON // 2 + CONTACT_GATE_GAP   # contact centre to gate edge
DIFF_BEYOND_COLUMN = LICON // 2 + CONTACT_DIFF_ENCLOSURE
POLY_CONTACT_GAP = POLY_LICON_PDIFF_SPACE + 45  # also keeps psdm 0.14 from the poly licon
POLY_END = POLY_ENDCAP + 20
POLY_PAD_ENCLOSURE = POLY_ENCLOSE_LICON_END
LI_SIDE = 30
MET_COLUMN = VIA + 2 * MET1_ENCLOSE_VIA         # 0.26 um, fits a via exactly
MET1_PAD_LENGTH = snap_up(-(-MET1_AREA // MET_COLUMN)) + 10
VIA_PAD_END = VIA // 2 + MET1_ENCLOSE_VIA_END
COLUMN_PITCH = MET_COLUMN + MET1_SPACE          # least distance of two columns of one row
TRACK_GAP = MET2_SPACE + 60                     # met2 end to end on one track
DIFF_GAP = DIFF_SPACE + 30                      # unshared diffusions in a row
STEP_GAP = POLY_DIFF_SPACE + DIFF_EXTENSION + 5  # gate to gate across a step in width
TAP_HEIGHT = LICON + 2 * TAP_ENCLOSE_LICON
TAP_WELL = snap_up(max(NWELL_ENCLOSE_NTAP + 20, (NWELL_WIDTH - TAP_HEIGHT) // 2 + GRID))
TAP_INSET = NWELL_ENCLOSE_NTAP + 20             # tap to cell edge, inside a full-width nwell
TAP_DIFF_GAP = 2 * (IMPLANT_ENCLOSE_DIFF + 75)
RAIL_HEIGHT = 700
IMPLANT_MARGIN = IMPLANT_ENCLOSE_DIFF + 15
LVTN_MARGIN = 100                               # beyond diffusion along a row
LVTN_OVER = LVTN_ENCLOSE_GATE + 20              # beyond diffusion across a row
NWELL_BELOW_PDIFF = NWELL_ENCLOSE_PDIFF + 120
CELL_SIDE = DIFF_GAP                            # cell edge to first diffusion

# Rows without a column grid
# Columns of one row keep the met1 pitch; a gate's poly contact sits over its middle.
GATE_COLUMN_GAP = COLUMN_PITCH                  # contact column to gate column
BREAK = 2 * DIFF_BEYOND_COLUMN + DIFF_GAP       # contact to contact across a diffusion break
BARE_GATE_PITCH = LICON + 2 * POLY_PAD_ENCLOSURE + POLY_SPACE  # gate contacts across a bare node

# Tracks and straps
# Met2 tracks run over both rows; an NMOS column reaches only tracks below the
# NMOS poly contacts and a PMOS column only tracks above the PMOS ones. Met3
# straps join the two halves of a net and bring gates on the far supply to its rail.
CONTACT_ROWS_GAP = LICON + 2 * POLY_PAD_ENCLOSURE + POLY_SPACE + 10   # NMOS to PMOS poly contacts
TRACK_END = VIA2 // 2 + MET2_ENCLOSE_VIA2_END   # track beyond its last via, for via1 and via2 pads
TRACK_LOW = RAIL_HEIGHT + MET1_SPACE + VIA_PAD_END  # lowest and highest track centre from the cell edge
VIA2_PAD_LONG = VIA2 + 2 * MET2_ENCLOSE_VIA2_END
VIA2_PAD_SHORT = VIA2 + 2 * MET2_ENCLOSE_VIA2
STRAP = VIA2 + 2 * MET3_ENCLOSE_VIA2
TRACK_WIDTH = MET2_WIDTH
TRACK_PITCH = (VIA2_PAD_SHORT + TRACK_WIDTH) // 2 + MET2_SPACE   # a via pad beside the next track
VIA_STAGGER = VIA2_PAD_LONG + MET2_SPACE        # least distance along x of vias on neighbouring tracks
STRAP_PITCH = STRAP + MET3_SPACE
STRAP_EDGE = STRAP // 2 + MET3_SPACE // 2 + GRID   # strap centre to cell edge, for an abutting neighbour
STRAP_LENGTH = snap_up(-(-MET3_AREA // STRAP))
THROUGH = VIA3 + 2 * MET4_ENCLOSE_VIA3          # met4 line of a net that runs through the cell
LINE = MET4_WIDTH                               # met4 line between its via3 pads
LINE_PITCH = (THROUGH + LINE) // 2 + MET4_SPACE
STRAP_BEYOND_VIA3 = VIA3 // 2 + MET3_ENCLOSE_VIA3_END
TAP_CENTRE = TAP_INSET + TAP_HEIGHT // 2        # a cell mirrored about this line shares the tap strip
LINE_EDGE = TAP_CENTRE + STRAP_BEYOND_VIA3 + MET3_SPACE // 2 + GRID   # met4 line centre to cell edge


def t_pad_half():
    """Half the met1 pad of a poly contact along the column."""
    return max(LICON // 2 + MET1_ENCLOSE_MCON_END, snap_up(MET1_PAD_LENGTH // 2))


def rule_margins():
    """Drawn value less the rule it serves, by rule name; none may be negative."""
    gate_pad = LICON + 2 * POLY_PAD_ENCLOSURE
    li_pad = (LICON + 2 * LI_SIDE, LICON + 2 * LI_ENCLOSE_LICON)
    contact_rows = 2 * (POLY_CONTACT_GAP + LICON // 2) + CONTACT_ROWS_GAP
    return {
        "difftap.1": min(GATE_WIDTH_MIN, 2 * DIFF_BEYOND_COLUMN) - DIFF_WIDTH,
        "difftap.3": min(DIFF_GAP, TAP_DIFF_GAP, 2 * CELL_SIDE) - DIFF_SPACE,
        "diff/tap.8": NWELL_BELOW_PDIFF - NWELL_ENCLOSE_PDIFF,
        "diff/tap.9": contact_rows - NWELL_BELOW_PDIFF - NDIFF_NWELL_SPACE,
        "diff/tap.10": min(TAP_INSET, TAP_WELL) - NWELL_ENCLOSE_NTAP,
        "nwell.1": TAP_HEIGHT + 2 * TAP_WELL - NWELL_WIDTH,
        "poly.2": 2 * COLUMN_PITCH - gate_pad - POLY_SPACE,
        "poly.5": TAP_DIFF_GAP - POLY_END - POLY_TAP_SPACE,
        "poly.7": CONTACT_REACH + DIFF_BEYOND_COLUMN - DIFF_EXTENSION,
        "poly.8": POLY_END - POLY_ENDCAP,
        "poly.4+poly.7": STEP_GAP - POLY_DIFF_SPACE - DIFF_EXTENSION,
        "licon.2": LICON_PITCH - LICON - LICON_SPACE,
        "licon.4": POLY_CONTACT_GAP - NPC_ENCLOSE_LICON + CONTACT_DIFF_ENCLOSURE - DIFF_LICON_NPC_SPACE,
        "licon.5c": CONTACT_DIFF_ENCLOSURE - DIFF_ENCLOSE_LICON_END,
        "licon.7": TAP_HEIGHT - LICON - 2 * TAP_ENCLOSE_LICON,
        "licon.8a": POLY_PAD_ENCLOSURE - POLY_ENCLOSE_LICON_END,
        "licon.9": POLY_CONTACT_GAP - POLY_LICON_PDIFF_SPACE,
        "licon.11": CONTACT_GATE_GAP - LICON_GATE_SPACE,
        "licon.14": POLY_CONTACT_GAP - POLY_LICON_DIFF_SPACE,
        "npc.1": LICON + 2 * NPC_ENCLOSE_LICON - NPC_WIDTH,
        "li.1": li_pad[0] - LI_WIDTH,
        "li.3": COLUMN_PITCH - li_pad[0] - LI_SPACE,
        "li.6": li_pad[0] * li_pad[1] - LI_AREA,
        "ct.1": LICON - MCON,
        "ct.2": LICON_PITCH - MCON - MCON_SPACE,
        "m1.4": (MET_COLUMN - MCON) // 2 - MET1_ENCLOSE_MCON,
        "m1.2": COLUMN_PITCH - MET_COLUMN - MET1_SPACE,
        "m1.6": MET_COLUMN * MET1_PAD_LENGTH - MET1_AREA,
        "via.2": COLUMN_PITCH - VIA - VIA_SPACE,
        "via.4a": (MET_COLUMN - VIA) // 2 - MET1_ENCLOSE_VIA,
        "via.5a": VIA_PAD_END - VIA // 2 - MET1_ENCLOSE_VIA_END,
        "m2.1": TRACK_WIDTH - MET2_WIDTH,
        "m2.2": min(TRACK_PITCH - (MET_COLUMN + TRACK_WIDTH) // 2, TRACK_GAP) - MET2_SPACE,
        "m2.2 between staggered vias": VIA_STAGGER - VIA2_PAD_LONG - MET2_SPACE,
        "m2.4": (MET_COLUMN - VIA) // 2 - MET2_ENCLOSE_VIA,
        "m2.5": VIA_PAD_END - VIA // 2 - MET2_ENCLOSE_VIA_END,
        "m2.6": MET_COLUMN * 2 * VIA_PAD_END - MET2_AREA,
        "m2.2 at via2": TRACK_PITCH - (VIA2_PAD_SHORT + TRACK_WIDTH) // 2 - MET2_SPACE,
        "via2.2": VIA_STAGGER - VIA2 - VIA2_SPACE,
        "via2.4": min(VIA2_PAD_SHORT - VIA2, VIA2_PAD_LONG - VIA2) // 2 - MET2_ENCLOSE_VIA2,
        "via2.5": (VIA2_PAD_LONG - VIA2) // 2 - MET2_ENCLOSE_VIA2_END,
        "m3.1": STRAP - MET3_WIDTH,
        "m3.2": STRAP_PITCH - STRAP - MET3_SPACE,
        "m3.2 at the cell edge": 2 * STRAP_EDGE - STRAP - MET3_SPACE,
        "m3.4": (STRAP - VIA2) // 2 - MET3_ENCLOSE_VIA2,
        "m3.6": STRAP * STRAP_LENGTH - MET3_AREA,
        "via3.4": (STRAP - VIA3) // 2 - MET3_ENCLOSE_VIA3,
        "via3.5": STRAP_BEYOND_VIA3 - VIA3 // 2 - MET3_ENCLOSE_VIA3_END,
        "m4.1": THROUGH - MET4_WIDTH,
        "m4.1 line": LINE - MET4_WIDTH,
        "m4.2": LINE_PITCH - (THROUGH + LINE) // 2 - MET4_SPACE,
        "m4.2 between pads": STRAP_PITCH - THROUGH - MET4_SPACE,
        "m4.3": (THROUGH - VIA3) // 2 - MET4_ENCLOSE_VIA3,
        "m4.2 across a shared tap": 2 * (LINE_EDGE - TAP_CENTRE) - THROUGH - MET4_SPACE,
        "m3.2 across a shared tap": 2 * (LINE_EDGE - STRAP_BEYOND_VIA3 - TAP_CENTRE) - MET3_SPACE,
        "m3.2 across a shared tap, track": 2 * (TRACK_LOW - STRAP // 2 - TAP_CENTRE) - MET3_SPACE,
        "m1.2 across the contact rows": CONTACT_ROWS_GAP - VIA_PAD_END - t_pad_half() - MET1_SPACE,
        "poly.2 across the contact rows": CONTACT_ROWS_GAP - gate_pad - POLY_SPACE,
        "poly.2 across a bare node": BARE_GATE_PITCH - gate_pad - POLY_SPACE,
        "m1.2 across a bare node": BARE_GATE_PITCH - MET_COLUMN - MET1_SPACE,
        "difftap.3 across a break": BREAK - 2 * DIFF_BEYOND_COLUMN - DIFF_SPACE,
        "nsdm.2": TAP_DIFF_GAP // 2 + GATE_WIDTH_MIN + IMPLANT_MARGIN - IMPLANT_WIDTH,
        "nsd.5a": min(IMPLANT_MARGIN, TAP_DIFF_GAP // 2) - IMPLANT_ENCLOSE_DIFF,
        "lvtn.1a": 2 * (DIFF_BEYOND_COLUMN + CONTACT_REACH) - LVTN_WIDTH,
        "lvtn.2": 2 * (CELL_SIDE - LVTN_MARGIN) - LVTN_SPACE,
        "lvtn.4b": min(LVTN_OVER, LVTN_MARGIN + DIFF_BEYOND_COLUMN + CONTACT_REACH) - LVTN_ENCLOSE_GATE,
        "lvtn.3b": DIFF_GAP - LVTN_MARGIN + DIFF_BEYOND_COLUMN + CONTACT_REACH - LVTN_GATE_SPACE_SD,
    }
