"""Device list of the sar_bit layout, kept apart from the schematic so that LVS compares two descriptions."""

from ..sizes import FOLD_UM
from .rows import Device

CELL = "sar_bit"
PORTS = ("clk", "preset_n", "nz", "cmp", "b_up", "b_up_n", "b", "b_n", "vdd", "vss")
MODELS = {"n": "nfet_01v8", "nlvt": "nfet_01v8_lvt", "p": "pfet_01v8", "plvt": "pfet_01v8_lvt"}

# name, drain, gate, source, model, size group
TABLE = (
    # CLOCK BUFFERS
    ("xc1n", "ckn", "clk", "vss", "nlvt", "clock_n"),
    ("xc1p", "ckn", "clk", "vdd", "plvt", "clock_p"),
    ("xc2n", "ck", "ckn", "vss", "nlvt", "clock_n"),
    ("xc2p", "ck", "ckn", "vdd", "plvt", "clock_p"),

    # MASTER GATE ENABLE
    ("xgn1", "mgb", "ckn", "g1", "nlvt", "gate_n"),
    ("xgn2", "g1", "preset_n", "vss", "nlvt", "gate_n"),
    ("xgp1", "mgb", "ckn", "vdd", "plvt", "gate_p"),
    ("xgp2", "mgb", "preset_n", "vdd", "plvt", "gate_p"),
    ("xgn3", "mg", "mgb", "vss", "nlvt", "gate_drive_n"),
    ("xgp3", "mg", "mgb", "vdd", "plvt", "gate_drive_p"),

    # HEADER GATE
    ("xhn1", "hg", "ck", "h1", "nlvt", "gate_n"),
    ("xhn2", "h1", "preset_n", "vss", "nlvt", "gate_n"),
    ("xhp1", "hg", "ck", "vdd", "plvt", "gate_p"),
    ("xhp2", "hg", "preset_n", "vdd", "plvt", "gate_p"),

    # PRESET
    ("xpd1", "mt", "hg", "p1", "n", "preset_pull"),
    ("xpd2", "p1", "mgb", "p2", "n", "preset_pull"),
    ("xpd3", "p2", "ckn", "vss", "n", "preset_pull"),

    # INPUT SELECT
    ("xsct", "xt", "b", "cmp", "n", "select_n"),
    ("xscpt", "xt", "b_n", "cmp", "p", "select_p"),
    ("xsst", "xt", "b_n", "b_up", "n", "select_n"),
    ("xsspt", "xt", "b", "b_up", "p", "select_p"),
    ("xcmp", "xf", "cmp", "cx", "n", "cmp_pull"),
    ("xscf", "cx", "b", "vss", "n", "select_n"),
    ("xssf", "xf", "b_n", "b_up_n", "n", "select_n"),
    ("xsspf", "xf", "b", "b_up_n", "p", "select_p"),

    # MASTER GATE AND HOLD
    ("xmgt", "yt", "mg", "xt", "n", "master_gate_n"),
    ("xmgpt", "yt", "ck", "xt", "p", "master_gate_p"),
    ("xmgf", "yf", "mg", "xf", "n", "master_gate_n"),
    ("xmgpf", "yf", "ck", "xf", "p", "master_gate_p"),
    ("xht", "mt", "nz", "yt", "n", "hold"),
    ("xhf", "mf", "nz", "yf", "n", "hold"),

    # MASTER LATCH
    ("xmln1", "mf", "mt", "vss", "nlvt", "master_latch_n"),
    ("xmlp1", "mf", "mt", "mvf", "plvt", "master_latch_p"),
    ("xmln2", "mt", "mf", "vss", "nlvt", "master_latch_n"),
    ("xmlp2", "mt", "mf", "mvt", "plvt", "master_latch_p"),
    ("xmht", "mvt", "ckn", "vdd", "plvt", "master_header"),
    ("xmhf", "mvf", "ckn", "vdd", "plvt", "master_header"),
    ("xmct", "mvt", "mtd", "vdd", "plvt", "master_restore"),
    ("xmcf", "mvf", "mfd", "vdd", "plvt", "master_restore"),
    ("xmwt1", "mvt", "vss", "wt1", "plvt", "master_weak"),
    ("xmwt2", "wt1", "vss", "wt2", "plvt", "master_weak"),
    ("xmwt3", "wt2", "vss", "wt3", "plvt", "master_weak"),
    ("xmwt4", "wt3", "vss", "wt4", "plvt", "master_weak"),
    ("xmkt", "wt4", "mgb", "vdd", "plvt", "master_cut"),
    ("xmwf1", "mvf", "vss", "wf1", "plvt", "master_weak"),
    ("xmwf2", "wf1", "vss", "wf2", "plvt", "master_weak"),
    ("xmwf3", "wf2", "vss", "wf3", "plvt", "master_weak"),
    ("xmwf4", "wf3", "vss", "vdd", "plvt", "master_weak"),

    # RESTORE DELAY
    ("xdtn", "mtd", "mfb", "te", "n", "restore_trigger"),
    ("xdte", "te", "preset_n", "vss", "n", "restore_enable"),
    ("xdtp", "mtd", "mfb", "vdd", "plvt", "master_delay_p"),
    ("xdfn", "mfd", "mtb", "vss", "n", "restore_trigger"),
    ("xdfp", "mfd", "mtb", "vdd", "plvt", "master_delay_p"),

    # MASTER BUFFERS
    ("xbtn", "mtb", "mf", "vss", "nlvt", "master_buffer_n"),
    ("xbtp", "mtb", "mf", "vdd", "plvt", "master_buffer_p"),
    ("xbfn", "mfb", "mt", "vss", "nlvt", "master_buffer_n"),
    ("xbfp", "mfb", "mt", "vdd", "plvt", "master_buffer_p"),

    # SLAVE GATE AND LATCH
    ("xsgnt", "st", "ck", "mtb", "nlvt", "slave_gate_n"),
    ("xsgpt", "st", "ckn", "mtb", "plvt", "slave_gate_p"),
    ("xsgnf", "sf", "ck", "mfb", "nlvt", "slave_gate_n"),
    ("xsgpf", "sf", "ckn", "mfb", "plvt", "slave_gate_p"),
    ("xsln1", "sf", "st", "sv", "nlvt", "slave_latch_n"),
    ("xslp1", "sf", "st", "vdd", "plvt", "slave_latch_p"),
    ("xsln2", "st", "sf", "sv", "nlvt", "slave_latch_n"),
    ("xslp2", "st", "sf", "vdd", "plvt", "slave_latch_p"),
    ("xsft", "sv", "ckn", "vss", "nlvt", "slave_footer"),

    # OUTPUT DRIVERS
    ("xdbn", "b", "sf", "vss", "nlvt", "driver_n"),
    ("xdbp", "b", "sf", "vdd", "plvt", "driver_p"),
    ("xdnn", "b_n", "st", "vss", "nlvt", "driver_n"),
    ("xdnp", "b_n", "st", "vdd", "plvt", "driver_p"),
)


# The bit 9 variant presets the false master rail instead of the true one, so the keeper cut
# and the restore enable move to the false rail with it.
def _set_variant(table):
    moved = {
        "xpd1": ("xpd1", "mf", "hg", "p1", "n", "preset_pull"),
        "xmwt4": ("xmwt4", "wt3", "vss", "vdd", "plvt", "master_weak"),
        "xmkt": ("xmkf", "wf4", "mgb", "vdd", "plvt", "master_cut"),
        "xmwf4": ("xmwf4", "wf3", "vss", "wf4", "plvt", "master_weak"),
        "xdtn": ("xdtn", "mtd", "mfb", "vss", "n", "restore_trigger"),
        "xdte": ("xdfe", "fe", "preset_n", "vss", "n", "restore_enable"),
        "xdfn": ("xdfn", "mfd", "mtb", "fe", "n", "restore_trigger"),
    }
    return tuple(moved.get(row[0], row) for row in table)


TABLE_SET = _set_variant(TABLE)
CELL_SET = "sar_bit_set"
TABLES = {CELL: TABLE, CELL_SET: TABLE_SET}

# Placement weights
# In um2 of search cost per um of wire. The latch, clock and output nets set
# the clock-to-q delay; every other net has the generator's default.
CRITICAL_NETS = ("mt", "mf", "mtb", "mfb", "st", "sf", "ck", "ckn", "mg", "mgb", "b", "b_n", "mvt", "mvf", "xt", "xf", "yt", "yf")
WIRE_WEIGHTS = {net: 1.0 for net in CRITICAL_NETS}

# Fingers
# The reference netlist writes the same fingers, so both take the rule from sizes.
FOLD = FOLD_UM

# Tiling
# Clock and preset run through every slice of the register on met4, and both variants have
# no track level between the contact rows, so they share one height and abut in the row.
THROUGH = ("clk", "preset_n")
BETWEEN = 0


def devices(sizes, table=TABLE):
    """Devices of the cell with W and L from `sizes`, a mapping of group to an object with w_nm and l_nm."""
    placed = []
    for name, drain, gate, source, kind, group in table:
        size = sizes[group]
        body = "vss" if kind.startswith("n") else "vdd"
        placed.append(Device(name, MODELS[kind], drain, gate, source, body, size.w_nm / 1000, size.l_nm / 1000))
    return placed
