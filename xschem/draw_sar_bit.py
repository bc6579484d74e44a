"""Write the schematics and symbols of sar_bit and sar_bit_set: python3 xschem/draw_sar_bit.py"""

from itertools import count
from pathlib import Path

HERE = Path(__file__).resolve().parent
SCRIPT = "xschem/draw_sar_bit.py"
VERSION = "v {xschem version=3.4.7 file_version=1.2}"

PORTS = (
    ("clk", "ipin"), ("preset_n", "ipin"), ("nz", "ipin"), ("cmp", "ipin"),
    ("b_up", "ipin"), ("b_up_n", "ipin"), ("b", "opin"), ("b_n", "opin"),
    ("vdd", "iopin"), ("vss", "iopin"),
)

KINDS = {
    "n": ("nfet_01v8", "vss"),
    "nlvt": ("nfet_01v8_lvt", "vss"),
    "p": ("pfet_01v8", "vdd"),
    "plvt": ("pfet_01v8_lvt", "vdd"),
}

# DEVICES
# Each row is (name, drain, gate, source, kind, size group); a block lists
# its devices row by row as they are drawn.
BLOCKS = (
    ("CLOCK BUFFERS", (
        (("xc1n", "ckn", "clk", "vss", "nlvt", "clock_n"), ("xc1p", "ckn", "clk", "vdd", "plvt", "clock_p")),
        (("xc2n", "ck", "ckn", "vss", "nlvt", "clock_n"), ("xc2p", "ck", "ckn", "vdd", "plvt", "clock_p")),
    )),
    ("MASTER GATE ENABLE", (
        (("xgn1", "mgb", "ckn", "g1", "nlvt", "gate_n"), ("xgn2", "g1", "preset_n", "vss", "nlvt", "gate_n")),
        (("xgp1", "mgb", "ckn", "vdd", "plvt", "gate_p"), ("xgp2", "mgb", "preset_n", "vdd", "plvt", "gate_p")),
        (("xgn3", "mg", "mgb", "vss", "nlvt", "gate_drive_n"), ("xgp3", "mg", "mgb", "vdd", "plvt", "gate_drive_p")),
    )),
    ("HEADER GATE", (
        (("xhn1", "hg", "ck", "h1", "nlvt", "gate_n"), ("xhn2", "h1", "preset_n", "vss", "nlvt", "gate_n")),
        (("xhp1", "hg", "ck", "vdd", "plvt", "gate_p"), ("xhp2", "hg", "preset_n", "vdd", "plvt", "gate_p")),
    )),
    ("PRESET", (
        (("xpd1", "mt", "hg", "p1", "n", "preset_pull"), ("xpd2", "p1", "mgb", "p2", "n", "preset_pull")),
        (("xpd3", "p2", "ckn", "vss", "n", "preset_pull"),),
    )),
    ("INPUT SELECT, TRUE RAIL", (
        (("xsct", "xt", "b", "cmp", "n", "select_n"), ("xscpt", "xt", "b_n", "cmp", "p", "select_p")),
        (("xsst", "xt", "b_n", "b_up", "n", "select_n"), ("xsspt", "xt", "b", "b_up", "p", "select_p")),
    )),
    ("INPUT SELECT, FALSE RAIL", (
        (("xcmp", "xf", "cmp", "cx", "n", "cmp_pull"), ("xscf", "cx", "b", "vss", "n", "select_n")),
        (("xssf", "xf", "b_n", "b_up_n", "n", "select_n"), ("xsspf", "xf", "b", "b_up_n", "p", "select_p")),
    )),
    ("MASTER GATE", (
        (("xmgt", "yt", "mg", "xt", "n", "master_gate_n"), ("xmgpt", "yt", "ck", "xt", "p", "master_gate_p")),
        (("xmgf", "yf", "mg", "xf", "n", "master_gate_n"), ("xmgpf", "yf", "ck", "xf", "p", "master_gate_p")),
    )),
    ("HOLD", (
        (("xht", "mt", "nz", "yt", "n", "hold"), ("xhf", "mf", "nz", "yf", "n", "hold")),
    )),
    ("MASTER LATCH", (
        (("xmln1", "mf", "mt", "vss", "nlvt", "master_latch_n"),
         ("xmlp1", "mf", "mt", "mvf", "plvt", "master_latch_p")),
        (("xmln2", "mt", "mf", "vss", "nlvt", "master_latch_n"),
         ("xmlp2", "mt", "mf", "mvt", "plvt", "master_latch_p")),
    )),
    ("MASTER SUPPLY", (
        (("xmht", "mvt", "ckn", "vdd", "plvt", "master_header"), ("xmhf", "mvf", "ckn", "vdd", "plvt", "master_header")),
        (("xmct", "mvt", "mtd", "vdd", "plvt", "master_restore"), ("xmcf", "mvf", "mfd", "vdd", "plvt", "master_restore")),
        (("xmwt1", "mvt", "vss", "wt1", "plvt", "master_weak"), ("xmwt2", "wt1", "vss", "wt2", "plvt", "master_weak")),
        (("xmwt3", "wt2", "vss", "wt3", "plvt", "master_weak"), ("xmwt4", "wt3", "vss", "vdd", "plvt", "master_weak")),
        (("xmwf1", "mvf", "vss", "wf1", "plvt", "master_weak"), ("xmwf2", "wf1", "vss", "wf2", "plvt", "master_weak")),
        (("xmwf3", "wf2", "vss", "wf3", "plvt", "master_weak"), ("xmwf4", "wf3", "vss", "vdd", "plvt", "master_weak")),
    )),
    ("RESTORE DELAY", (
        (("xdtn", "mtd", "mfb", "vss", "n", "restore_trigger"), ("xdtp", "mtd", "mfb", "vdd", "plvt", "master_delay_p")),
        (("xdfn", "mfd", "mtb", "vss", "n", "restore_trigger"), ("xdfp", "mfd", "mtb", "vdd", "plvt", "master_delay_p")),
    )),
    ("MASTER BUFFERS", (
        (("xbtn", "mtb", "mf", "vss", "nlvt", "master_buffer_n"), ("xbtp", "mtb", "mf", "vdd", "plvt", "master_buffer_p")),
        (("xbfn", "mfb", "mt", "vss", "nlvt", "master_buffer_n"), ("xbfp", "mfb", "mt", "vdd", "plvt", "master_buffer_p")),
    )),
    ("SLAVE GATE", (
        (("xsgnt", "st", "ck", "mtb", "nlvt", "slave_gate_n"), ("xsgpt", "st", "ckn", "mtb", "plvt", "slave_gate_p")),
        (("xsgnf", "sf", "ck", "mfb", "nlvt", "slave_gate_n"), ("xsgpf", "sf", "ckn", "mfb", "plvt", "slave_gate_p")),
    )),
    ("SLAVE LATCH", (
        (("xsln1", "sf", "st", "sv", "nlvt", "slave_latch_n"), ("xslp1", "sf", "st", "vdd", "plvt", "slave_latch_p")),
        (("xsln2", "st", "sf", "sv", "nlvt", "slave_latch_n"), ("xslp2", "st", "sf", "vdd", "plvt", "slave_latch_p")),
        (("xsft", "sv", "ckn", "vss", "nlvt", "slave_footer"),),
    )),
    ("OUTPUT DRIVERS", (
        (("xdbn", "b", "sf", "vss", "nlvt", "driver_n"), ("xdbp", "b", "sf", "vdd", "plvt", "driver_p")),
        (("xdnn", "b_n", "st", "vss", "nlvt", "driver_n"), ("xdnp", "b_n", "st", "vdd", "plvt", "driver_p")),
    )),
)

# PLACEMENT
# Blocks sit five to a band of six device rows; a device takes a cell of COLUMN by ROW units.
BLOCKS_PER_BAND = 5
COLUMN = 420
ROW = 240
BLOCK_WIDTH = 2 * COLUMN + 80
BAND_HEIGHT = 6 * ROW + 160
ORIGIN_X = 200
ORIGIN_Y = -1200
STUB = 40
LEG = 20
LABELS = count(1)


def device_lines(device, x, y):
    name, drain, gate, source, kind, group = device
    model, body = KINDS[kind]
    pmos = model.startswith("pfet")

    # The kit's PMOS symbols have the source on top and the drain below.
    top, bottom = (source, drain) if pmos else (drain, source)

    # Clear the kit's X prefix so that xschem writes each instance name as
    # drawn (xsct, not Xxsct); the kit models are subcircuits either way.
    return [
        f"C {{sky130_fd_pr/{model}.sym}} {x} {y} 0 0 {{name={name}\n"
        f"W=w_{group}\nL=l_{group}\nnf=1\nmult=1\nmodel={model}\nspiceprefix=\"\"\n}}",
        f"N {x - 20} {y} {x - 20 - STUB} {y} {{lab={gate}}}",
        f"N {x + 20} {y - 30} {x + 20} {y - 30 - LEG} {{lab={top}}}",
        f"N {x + 20} {y + 30} {x + 20} {y + 30 + LEG} {{lab={bottom}}}",
        f"N {x + 20} {y} {x + 20 + STUB} {y} {{lab={body}}}",
        label(x - 20 - STUB, y, gate, 0, 0),
        label(x + 20, y - 30 - LEG, top, 3, 1),
        label(x + 20, y + 30 + LEG, bottom, 3, 0),
        label(x + 20 + STUB, y, body, 0, 1),
    ]


def label(x, y, net, rotation, flip):
    return f"C {{devices/lab_pin.sym}} {x} {y} {rotation} {flip} {{name=l{next(LABELS)} lab={net}}}"


def schematic(blocks):
    lines = [VERSION, "G {}", "K {}", "V {}", "S {}", "E {}"]
    lines.append(f"T {{Generated by {SCRIPT}; change the script and run it again rather than editing this file.}} "
                 f"{ORIGIN_X} {ORIGIN_Y - 200} 0 0 0.5 0.5 {{}}")

    # PORTS
    lines.append(f"T {{PORTS}} {ORIGIN_X - 400} {ORIGIN_Y - 60} 0 0 0.6 0.6 {{}}")
    for index, (net, kind) in enumerate(PORTS):
        lines.append(f"C {{devices/{kind}.sym}} {ORIGIN_X - 300} {ORIGIN_Y + 40 * index} 0 0 "
                     f"{{name=p{index + 1} lab={net}}}")

    # BLOCKS
    for index, (title, rows) in enumerate(blocks):
        block_x = ORIGIN_X + (index % BLOCKS_PER_BAND) * BLOCK_WIDTH
        block_y = ORIGIN_Y + (index // BLOCKS_PER_BAND) * BAND_HEIGHT
        lines.append(f"T {{{title}}} {block_x} {block_y - 60} 0 0 0.6 0.6 {{}}")
        for row, devices in enumerate(rows):
            for column, device in enumerate(devices):
                x = block_x + 120 + column * COLUMN
                y = block_y + 130 + row * ROW
                lines.extend(device_lines(device, x, y))
    return "\n".join(lines) + "\n"


def symbol():
    inputs = [net for net, kind in PORTS if kind == "ipin"]
    outputs = [net for net, kind in PORTS if kind == "opin"]
    height = 20 * (len(inputs) + 1)
    lines = [VERSION, "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}',
             "V {}", "S {}", "E {}",
             f"L 4 -60 {-height} 60 {-height} {{}}", f"L 4 60 {-height} 60 {height} {{}}",
             f"L 4 60 {height} -60 {height} {{}}", f"L 4 -60 {height} -60 {-height} {{}}"]

    # PINS
    # Pins are written in port order; xschem takes the .subckt port order from here.
    for net, kind in PORTS:
        if kind == "ipin":
            y = -height + 20 + 40 * inputs.index(net)
            lines += [f"L 4 -80 {y} -60 {y} {{}}",
                      f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} {{name={net} dir=in}}",
                      f"T {{{net}}} -55 {y - 6} 0 0 0.2 0.2 {{}}"]
        elif kind == "opin":
            y = -20 + 40 * outputs.index(net)
            lines += [f"L 4 60 {y} 80 {y} {{}}",
                      f"B 5 77.5 {y - 2.5} 82.5 {y + 2.5} {{name={net} dir=out}}",
                      f"T {{{net}}} 55 {y - 6} 0 1 0.2 0.2 {{}}"]
        else:
            y = -height if net == "vdd" else height
            end = y - 20 if net == "vdd" else y + 20
            text_y = y + 4 if net == "vdd" else y - 16
            lines += [f"L 4 0 {y} 0 {end} {{}}",
                      f"B 5 -2.5 {end - 2.5} 2.5 {end + 2.5} {{name={net} dir=inout}}",
                      f"T {{{net}}} -8 {text_y} 0 0 0.2 0.2 {{}}"]

    lines += [f"T {{@symname}} -60 {height + 4} 0 0 0.25 0.25 {{}}",
              f"T {{@name}} 10 {-height - 24} 0 0 0.25 0.25 {{}}",
              f"T {{generated by {SCRIPT}}} -60 {height + 40} 0 0 0.15 0.15 {{hide=true}}"]
    return "\n".join(lines) + "\n"


def preset_to_one(blocks):
    """The variant for bit 9: the preset pulls the false master rail down instead of the true one."""
    swapped = []
    for title, rows in blocks:
        rows = tuple(tuple(("xpd1", "mf", *device[2:]) if device[0] == "xpd1" else device for device in row)
                     for row in rows)
        swapped.append((title, rows))
    return tuple(swapped)


if __name__ == "__main__":
    (HERE / "sar_bit.sch").write_text(schematic(BLOCKS))
    (HERE / "sar_bit.sym").write_text(symbol())
    (HERE / "sar_bit_set.sch").write_text(schematic(preset_to_one(BLOCKS)))
    (HERE / "sar_bit_set.sym").write_text(symbol())
