"""Lay out the slave, flip-flop, slice and study schematics with their symbols: python3 xschem/compose.py [FOLDER]"""

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SCRIPT = "xschem/compose.py"
NOTE = f"Laid out by {SCRIPT}; change the script and run it again rather than editing this file."
MODELS = {"n": "nfet_01v8", "nlvt": "nfet_01v8_lvt", "p": "pfet_01v8", "plvt": "pfet_01v8_lvt"}



class Sheet:
    def __init__(self):
        self.lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
        self.labels = 0
        self.pins = 0

    def text(self, x, y, words, size=0.3):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def mos(self, name, kind, group, x, y, rot=0, flip=0):
        model = MODELS[kind]
        body = "vss" if kind.startswith("n") else "vdd"
        symbol = ("nfet3_" if kind.startswith("n") else "pfet3_") + model.split("_", 1)[1]
        self.lines.append(f"C {{sky130_fd_pr/{symbol}.sym}} {x} {y} {rot} {flip} {{name={name}\nW=w_{group}\nL=l_{group}\n"
                          f"body={body}\nnf=1\nmult=1\nmodel={model}\nspiceprefix=\"\"\n}}")

    def wire(self, *points):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.lines.append(f"N {x1} {y1} {x2} {y2} {{}}")

    def label(self, x, y, net, rot=0, flip=0):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_pin.sym}} {x} {y} {rot} {flip} {{name=l{self.labels} lab={net}}}")

    def wlabel(self, x, y, net, rot=0, flip=0):
        self.labels += 1
        self.lines.append(f"C {{devices/lab_wire.sym}} {x} {y} {rot} {flip} {{name=l{self.labels} lab={net}}}")

    def pin(self, kind, x, y, net, rot=0, flip=0):
        self.pins += 1
        self.lines.append(f"C {{devices/{kind}.sym}} {x} {y} {rot} {flip} {{name=p{self.pins} lab={net}}}")

    def inst(self, symbol, name, x, y, rot=0, flip=0):
        self.lines.append(f"C {{{symbol}}} {x} {y} {rot} {flip} {{name={name}}}")

    def gate(self, x, y, net):
        self.wire((x - 20, y), (x - 40, y))
        self.label(x - 40, y, net)

    def gate_right(self, x, y, net):
        self.wire((x + 20, y), (x + 40, y))
        self.label(x + 40, y, net, 0, 1)

    def tg(self, nname, nkind, ngroup, ngate, pname, pkind, pgroup, pgate, x, y, width=240):
        """NMOS at (x, y), PMOS turned 180 degrees to its right; returns (input, output) corners."""
        self.mos(nname, nkind, ngroup, x, y)
        self.mos(pname, pkind, pgroup, x + width + 20, y, 2, 0)
        left, right = x + 20, x + width
        self.wire((left, y + 30), (left, y + 50))
        self.wire((right, y + 30), (right, y + 50))
        self.wire((left, y + 50), (right, y + 50))
        self.wire((left, y - 30), (left, y - 50))
        self.wire((right, y - 30), (right, y - 50))
        self.wire((left, y - 50), (right, y - 50))
        self.gate(x, y, ngate)
        self.gate_right(x + width + 20, y, pgate)
        return (left, y + 50), (right, y - 50)

    def inverter(self, pname, pkind, pgroup, nname, nkind, ngroup, x, y, supply="vdd", ground="vss"):
        """PMOS at (x, y), NMOS at (x, y + 100); returns (input, output) points."""
        self.mos(pname, pkind, pgroup, x, y)
        self.mos(nname, nkind, ngroup, x, y + 100)
        self.wire((x + 20, y + 30), (x + 20, y + 50))
        self.wire((x + 20, y + 50), (x + 20, y + 70))
        self.wire((x - 20, y), (x - 40, y))
        self.wire((x - 40, y), (x - 40, y + 50))
        self.wire((x - 40, y + 50), (x - 40, y + 100))
        self.wire((x - 40, y + 100), (x - 20, y + 100))
        if supply is not None:
            self.wire((x + 20, y - 30), (x + 20, y - 50))
            self.label(x + 20, y - 50, supply, 3, 0)
        if ground is not None:
            self.wire((x + 20, y + 130), (x + 20, y + 150))
            self.label(x + 20, y + 150, ground, 1, 0)
        return (x - 40, y + 50), (x + 20, y + 50)

    def nand_preset(self, p1, p2, n1, n2, inner, gate_a, x):
        """NAND of gate_a and preset_n, PMOS in parallel above two series NMOS; the output is at (x + 220, 1060)."""
        self.mos(p1, "plvt", "gate_p", x, 1000); self.gate(x, 1000, gate_a)
        self.mos(p2, "plvt", "gate_p", x + 200, 1000); self.gate(x + 200, 1000, "preset_n")
        self.mos(n1, "nlvt", "gate_n", x, 1120); self.gate(x, 1120, gate_a)
        self.mos(n2, "nlvt", "gate_n", x, 1210); self.gate(x, 1210, "preset_n")
        self.wire((x + 20, 970), (x + 20, 950)); self.label(x + 20, 950, "vdd", 3, 0)
        self.wire((x + 220, 970), (x + 220, 950)); self.label(x + 220, 950, "vdd", 3, 0)
        self.wire((x + 20, 1030), (x + 20, 1060)); self.wire((x + 220, 1030), (x + 220, 1060))
        self.wire((x + 20, 1060), (x + 220, 1060)); self.wire((x + 20, 1060), (x + 20, 1090))
        self.wire((x + 20, 1150), (x + 20, 1180)); self.wlabel(x + 20, 1165, inner, 0, 1)
        self.wire((x + 20, 1240), (x + 20, 1260)); self.label(x + 20, 1260, "vss", 1, 0)

    def slave_and_clock(self):
        """The master buffers' buses into the slave, the outputs, and the two clock inverters."""
        self.wire((1160, -450), (1600, -450)); self.wire((1600, -450), (1600, -60)); self.wire((1600, -60), (1710, -60))
        self.wire((1160, 450), (1640, 450)); self.wire((1640, 450), (1640, 60)); self.wire((1640, 60), (1710, 60))
        self.inst("sar_slave.sym", "xslave", 1800, 0)
        self.wire((1710, -20), (1690, -20)); self.label(1690, -20, "ck")
        self.wire((1710, 20), (1690, 20)); self.label(1690, 20, "ckn")
        self.wire((1800, -130), (1800, -150)); self.label(1800, -150, "vdd", 3, 0)
        self.wire((1800, 130), (1800, 150)); self.label(1800, 150, "vss", 1, 0)
        self.wire((1890, -60), (2000, -60)); self.pin("opin", 2000, -60, "q")
        self.wire((1890, 60), (2000, 60)); self.pin("opin", 2000, 60, "q_n")
        self.pin("ipin", -900, 1050, "clk")
        inp, out = self.inverter("xc1p", "plvt", "clock_p", "xc1n", "nlvt", "clock_n", -700, 1000)
        self.wire((-900, 1050), inp)
        inp2, out2 = self.inverter("xc2p", "plvt", "clock_p", "xc2n", "nlvt", "clock_n", -460, 1000)
        self.wire(out, inp2); self.wlabel(-600, 1050, "ckn")
        self.wire(out2, (-380, 1050)); self.label(-380, 1050, "ck", 0, 1)

    def master_rail(self, latp, latn, rail, other, dy, preset_gate):
        """The latch inverter that drives a master rail, the rail out to its buffer, and on the true rail
        the preset stack with its middle device gated by preset_gate."""
        inp, out = self.inverter(latp, "plvt", "master_latch_p", latn, "nlvt", "master_latch_n", 200, -500 + dy, supply=None)
        self.wire(inp, (140, -450 + dy)); self.label(140, -450 + dy, other)
        self.wire(out, (400, -450 + dy))
        self.wlabel(300, -450 + dy, rail)
        if preset_gate is None:
            self.wire((400, -450 + dy), (960, -450 + dy))
            return
        self.wire((400, -450 + dy), (720, -450 + dy))
        self.wire((720, -450 + dy), (960, -450 + dy))
        self.mos("xpd1", "n", "preset_pull", 700, -380 + dy); self.gate(700, -380 + dy, "hg")
        self.mos("xpd2", "n", "preset_pull", 700, -290 + dy); self.gate(700, -290 + dy, preset_gate)
        self.mos("xpd3", "n", "preset_pull", 700, -200 + dy); self.gate(700, -200 + dy, "ckn")
        self.wire((720, -410 + dy), (720, -450 + dy))
        self.wire((720, -350 + dy), (720, -320 + dy)); self.wlabel(720, -335 + dy, "p1", 0, 1)
        self.wire((720, -260 + dy), (720, -230 + dy)); self.wlabel(720, -245 + dy, "p2", 0, 1)
        self.wire((720, -170 + dy), (720, -150 + dy)); self.label(720, -150 + dy, "vss", 1, 0)

    def write(self, name, note_at):
        self.text(*note_at, NOTE, 0.25)
        (folder / name).write_text("\n".join(self.lines) + "\n")


# SYMBOLS
# Pins are written in port order, which xschem takes for the .subckt line.
def symbol(name, left, right, order, half_width=70, top_y=-110, bottom_y=110):
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}",
             'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}', "V {}", "S {}", "E {}"]
    w = half_width
    lines += [f"L 4 {-w} {top_y} {w} {top_y} {{}}", f"L 4 {w} {top_y} {w} {bottom_y} {{}}",
              f"L 4 {w} {bottom_y} {-w} {bottom_y} {{}}", f"L 4 {-w} {bottom_y} {-w} {top_y} {{}}"]
    pins = {}
    for pin, y in left:
        pins[pin] = [f"L 4 {-w - 20} {y} {-w} {y} {{}}",
                    f"B 5 {-w - 22.5} {y - 2.5} {-w - 17.5} {y + 2.5} {{name={pin} dir=in}}",
                    f"T {{{pin}}} {-w + 5} {y - 6} 0 0 0.2 0.2 {{}}"]
    for pin, y in right:
        pins[pin] = [f"L 4 {w} {y} {w + 20} {y} {{}}",
                    f"B 5 {w + 17.5} {y - 2.5} {w + 22.5} {y + 2.5} {{name={pin} dir=out}}",
                    f"T {{{pin}}} {w - 5} {y - 6} 0 1 0.2 0.2 {{}}"]
    pins["vdd"] = [f"L 4 0 {top_y} 0 {top_y - 20} {{}}",
                   f"B 5 -2.5 {top_y - 22.5} 2.5 {top_y - 17.5} {{name=vdd dir=inout}}",
                   f"T {{vdd}} 4 {top_y + 4} 0 0 0.2 0.2 {{}}"]
    pins["vss"] = [f"L 4 0 {bottom_y} 0 {bottom_y + 20} {{}}",
                   f"B 5 -2.5 {bottom_y + 17.5} 2.5 {bottom_y + 22.5} {{name=vss dir=inout}}",
                   f"T {{vss}} 4 {bottom_y - 18} 0 0 0.2 0.2 {{}}"]
    for pin in order:
        lines += pins[pin]
    lines += [f"T {{@symname}} {-w} {bottom_y + 4} 0 0 0.25 0.25 {{}}", f"T {{@name}} {-w} {top_y - 24} 0 0 0.25 0.25 {{}}",
              f"T {{laid out by {SCRIPT}}} {-w} {bottom_y + 40} 0 0 0.15 0.15 {{hide=true}}"]
    (folder / name).write_text("\n".join(lines) + "\n")


def symbols():
    slice_pins = dict(left=[("clk", -100), ("preset_n", -60), ("nz", -20), ("cmp", 20), ("b_up", 60), ("b_up_n", 100)],
                      right=[("b", -20), ("b_n", 20)], top_y=-130, bottom_y=130,
                      order=["clk", "preset_n", "nz", "cmp", "b_up", "b_up_n", "b", "b_n", "vdd", "vss"])
    for name in ("sar_bit.sym", "sar_bit_set.sym", "sar_bit_static.sym", "sar_bit_static_set.sym"):
        symbol(name, **slice_pins)
    symbol("sar_slave.sym", [("d_n", -60), ("ck", -20), ("ckn", 20), ("d", 60)], [("q", -60), ("q_n", 60)],
           ["ck", "ckn", "d", "d_n", "q", "q_n", "vdd", "vss"])
    symbol("sar_dff.sym", [("en", -80), ("d", -40), ("d_n", 40), ("clk", 80), ("preset_n", 120)],
           [("q", -40), ("q_n", 40)], ["clk", "preset_n", "en", "d", "d_n", "q", "q_n", "vdd", "vss"], bottom_y=150)
    symbol("sar_select_static.sym",
           [("cmp", -100), ("b_up", -60), ("b_up_n", -20), ("b", 20), ("b_n", 60), ("we", 100), ("we_n", 140)],
           [("d", -40), ("d_n", 40)], ["cmp", "b_up", "b_up_n", "b", "b_n", "we", "we_n", "d", "d_n", "vdd", "vss"],
           top_y=-130, bottom_y=170)
    symbol("sar_dff_static.sym", [("en", -80), ("mt", -40), ("mf", 40), ("clk", 80), ("preset_n", 120)],
           [("q", -40), ("q_n", 40), ("we", 80), ("we_n", 120)],
           ["clk", "preset_n", "en", "mt", "mf", "q", "q_n", "we", "we_n", "vdd", "vss"], bottom_y=150)

# SLAVE
def slave():
    s = Sheet()
    s.text(-400, -440, "Slave latch: transparent while clk is high", 0.4)
    s.pin("ipin", -400, -250, "d_n")
    s.pin("ipin", -400, 500, "d")
    s.pin("ipin", -400, 620, "ck")
    s.pin("ipin", -400, 660, "ckn")
    s.pin("opin", 1000, -350, "q")
    s.pin("opin", 1000, 400, "q_n")
    s.pin("iopin", -400, 720, "vdd", 0, 1)
    s.pin("iopin", -400, 760, "vss", 0, 1)
    a, b = s.tg("xsgnf", "nlvt", "slave_gate_n", "ck", "xsgpf", "plvt", "slave_gate_p", "ckn", -200, -300, width=360)
    s.wire((-400, -250), a)
    s.wire(b, (520, -350))
    s.wlabel(300, -350, "sf")
    s.wire((520, -350), (760, -350))
    inp, out = s.inverter("xslp1", "plvt", "slave_latch_p", "xsln1", "nlvt", "slave_latch_n", 400, -200, ground=None)
    s.wire(inp, (340, -150)); s.label(340, -150, "st")
    s.wire(out, (520, -150)); s.wire((520, -150), (520, -350))
    s.wire((420, -70), (420, -40)); s.label(420, -40, "sv", 1, 0)
    a, b = s.tg("xsgnt", "nlvt", "slave_gate_n", "ck", "xsgpt", "plvt", "slave_gate_p", "ckn", -200, 450, width=360)
    s.wire((-400, 500), a)
    s.wire(b, (520, 400))
    s.wlabel(300, 400, "st")
    s.wire((520, 400), (760, 400))
    inp, out = s.inverter("xslp2", "plvt", "slave_latch_p", "xsln2", "nlvt", "slave_latch_n", 400, 150, ground=None)
    s.wire(inp, (340, 200)); s.label(340, 200, "sf")
    s.wire(out, (520, 200)); s.wire((520, 200), (520, 400))
    s.wire((420, 280), (420, 310)); s.label(420, 310, "sv", 1, 0)
    s.mos("xsft", "nlvt", "slave_footer", 600, 60)
    s.gate(600, 60, "ckn")
    s.wire((620, 30), (620, 10)); s.label(620, 10, "sv", 3, 0)
    s.wire((620, 90), (620, 110)); s.label(620, 110, "vss", 1, 0)
    inp, out = s.inverter("xdbp", "plvt", "driver_p", "xdbn", "nlvt", "driver_n", 800, -400)
    s.wire(out, (1000, -350))
    inp, out = s.inverter("xdnp", "plvt", "driver_p", "xdnn", "nlvt", "driver_n", 800, 350)
    s.wire(out, (1000, 400))
    s.write("sar_slave.sch", (-400, -400))


# FLIP-FLOP
def flip_flop():
    f = Sheet()
    f.text(-900, -1000, "D flip-flop: the master is transparent while clk is low and en and preset_n are high", 0.4)
    f.text(-900, -700, "Master, true rail (preset pulls it low; its keeper and restore are off during preset)", 0.3)
    f.text(-900, 200, "Master, false rail", 0.3)
    f.text(-900, 880, "Clock and master-gate control", 0.3)
    for row, (rail, other, pin, name_tg, name_pg, yname, hold, sup, header, restore, keep, wk, delay_p, delay_n, dnet, bufp, bufn, bnet, latp, latn) in enumerate((
            ("mt", "mf", "d", "xmgt", "xmgpt", "yt", "xht", "mvt", "xmht", "xmct", "xmwt", "wt", "xdtp", "xdtn", "mtd", "xbfp", "xbfn", "mfb", "xmlp2", "xmln2"),
            ("mf", "mt", "d_n", "xmgf", "xmgpf", "yf", "xhf", "mvf", "xmhf", "xmcf", "xmwf", "wf", "xdfp", "xdfn", "mfd", "xbtp", "xbtn", "mtb", "xmlp1", "xmln1"))):
        dy = 900 * row
        f.pin("ipin", -1000, -150 + dy, pin)
        a, b = f.tg(name_tg, "n", "master_gate_n", "mg", name_pg, "p", "master_gate_p", "ck", -800, -200 + dy, width=360)
        f.wire((-1000, -150 + dy), a)
        f.wire(b, (400, -250 + dy)); f.wlabel(-200, -250 + dy, yname)
        # hold
        f.mos(hold, "n", "hold", 380, -300 + dy)
        f.gate(380, -300 + dy, "en")
        f.wire((400, -250 + dy), (400, -270 + dy))
        f.wire((400, -330 + dy), (400, -450 + dy))
        f.master_rail(latp, latn, rail, other, dy, "mgb" if row == 0 else None)
        # supply of the latch PMOS: header, restore and keeper stack
        f.wire((220, -530 + dy), (220, -600 + dy))
        f.wire((-80, -600 + dy), (220, -600 + dy)); f.wire((220, -600 + dy), (520, -600 + dy))
        f.wlabel(420, -600 + dy, sup)
        f.mos(header, "plvt", "master_header", -100, -680 + dy); f.gate(-100, -680 + dy, "ckn")
        f.wire((-80, -650 + dy), (-80, -600 + dy)); f.wire((-80, -710 + dy), (-80, -730 + dy)); f.label(-80, -730 + dy, "vdd", 3, 0)
        f.mos(restore, "plvt", "master_restore", 200, -680 + dy); f.gate(200, -680 + dy, dnet)
        f.wire((220, -650 + dy), (220, -600 + dy)); f.wire((220, -710 + dy), (220, -730 + dy)); f.label(220, -730 + dy, "vdd", 3, 0)
        for k in range(4):
            y = -680 - 100 * k + dy
            f.mos(f"{keep}{k + 1}", "plvt", "master_weak", 500, y)
            f.wire((480, y), (460, y))
            if k:
                f.wire((460, y + 100), (460, y))
        f.wire((460, -680 + dy), (460, -660 + dy)); f.label(460, -660 + dy, "vss", 1, 0)
        f.wire((520, -650 + dy), (520, -600 + dy))
        for k in range(3):
            y = -680 - 100 * k + dy
            f.wire((520, y - 30), (520, y - 70))
            f.wlabel(520, y - 50, f"{wk}{k + 1}", 0, 1)
        if row == 0:
            # keeper cut on the preset rail
            f.mos("xmkt", "plvt", "master_cut", 500, -1080 + dy); f.gate(500, -1080 + dy, "mgb")
            f.wire((520, -1010 + dy), (520, -1050 + dy)); f.wlabel(520, -1030 + dy, "wt4", 0, 1)
            f.wire((520, -1110 + dy), (520, -1130 + dy)); f.label(520, -1130 + dy, "vdd", 3, 0)
        else:
            f.wire((520, -1010 + dy), (520, -1030 + dy)); f.label(520, -1030 + dy, "vdd", 3, 0)
        # master buffer and restore delay
        inp, out = f.inverter(bufp, "plvt", "master_buffer_p", bufn, "nlvt", "master_buffer_n", 1000, -500 + dy)
        f.wire(out, (1160, -450 + dy))
        inp, out = f.inverter(delay_p, "plvt", "master_delay_p", delay_n, "n", "restore_trigger", 1260, -800 + dy,
                              ground=None if row == 0 else "vss")
        if row == 0:
            # restore enable on the preset rail
            f.wire((1280, -670 + dy), (1280, -640 + dy)); f.wlabel(1280, -655 + dy, "te", 0, 1)
            f.mos("xdte", "n", "restore_enable", 1260, -610 + dy); f.gate(1260, -610 + dy, "preset_n")
            f.wire((1280, -580 + dy), (1280, -560 + dy)); f.label(1280, -560 + dy, "vss", 1, 0)
        f.wire((1160, -450 + dy), (1160, -750 + dy)); f.wire((1160, -750 + dy), inp)
        f.wire(out, (1320, -750 + dy)); f.label(1320, -750 + dy, dnet, 0, 1)
        f.wlabel(1400, -450 + dy, bnet)
    f.slave_and_clock()
    for (p1, p2, n1, n2, inner, out_net, gate_a, x) in (("xgp1", "xgp2", "xgn1", "xgn2", "g1", "mgb", "ckn", -100),
                                                        ("xhp1", "xhp2", "xhn1", "xhn2", "h1", "hg", "ck", 600)):
        f.nand_preset(p1, p2, n1, n2, inner, gate_a, x)
    f.wire((120, 1060), (300, 1060)); f.wlabel(200, 1060, "mgb")
    inp, out = f.inverter("xgp3", "plvt", "gate_drive_p", "xgn3", "nlvt", "gate_drive_n", 340, 1010)
    f.wire(out, (420, 1060)); f.label(420, 1060, "mg", 0, 1)
    f.wire((820, 1060), (900, 1060)); f.label(900, 1060, "hg", 0, 1)
    f.pin("ipin", -900, 1300, "preset_n")
    f.pin("ipin", -900, 1340, "en")
    f.pin("iopin", -900, 1400, "vdd", 0, 1)
    f.pin("iopin", -900, 1440, "vss", 0, 1)
    f.write("sar_dff.sch", (-900, -960))


# SLICES
def slice_cell(path, set_variant):
    s = Sheet()
    if set_variant:
        s.text(-300, -330, "Bit slice with preset to one: the flip-flop rails are crossed, so its preset sets b", 0.35)
    else:
        s.text(-300, -330, "Bit slice: input select and D flip-flop, preset to zero", 0.35)
    s.pin("ipin", -300, -80, "cmp"); s.wire((-300, -80), (-90, -80))
    s.pin("ipin", -300, -40, "b_up"); s.wire((-300, -40), (-90, -40))
    s.pin("ipin", -300, 0, "b_up_n"); s.wire((-300, 0), (-90, 0))
    s.pin("ipin", -300, -240, "clk"); s.pin("ipin", -300, -200, "preset_n"); s.pin("ipin", -300, -160, "nz")
    s.pin("iopin", -300, 360, "vdd", 0, 1); s.pin("iopin", -300, 400, "vss", 0, 1)
    s.inst("sar_select.sym", "xsel", 0, 0)
    s.inst("sar_dff.sym", "xff", 400, 0)
    if set_variant:
        s.wire((90, -40), (200, -40)); s.wire((200, -40), (200, 40)); s.wire((200, 40), (310, 40))
        s.wire((90, 40), (150, 40)); s.wire((150, 40), (150, -10)); s.wire((150, -10), (250, -10))
        s.wire((250, -10), (250, -40)); s.wire((250, -40), (310, -40))
        s.wlabel(120, -40, "xt"); s.wlabel(120, 40, "xf")
        # q is b_n here
        s.wire((490, 40), (560, 40)); s.wire((560, 40), (700, 40)); s.pin("opin", 700, 40, "b")
        s.wire((490, -40), (600, -40)); s.wire((600, -40), (700, -40)); s.pin("opin", 700, -40, "b_n")
        s.wire((560, 40), (560, 250)); s.wire((560, 250), (-150, 250)); s.wire((-150, 250), (-150, 40)); s.wire((-150, 40), (-90, 40))
        s.wire((600, -40), (600, 210)); s.wire((600, 210), (-120, 210)); s.wire((-120, 210), (-120, 80)); s.wire((-120, 80), (-90, 80))
    else:
        s.wire((90, -40), (310, -40)); s.wlabel(200, -40, "xt")
        s.wire((90, 40), (310, 40)); s.wlabel(200, 40, "xf")
        s.wire((490, -40), (600, -40)); s.wire((600, -40), (700, -40)); s.pin("opin", 700, -40, "b")
        s.wire((490, 40), (560, 40)); s.wire((560, 40), (700, 40)); s.pin("opin", 700, 40, "b_n")
        s.wire((600, -40), (600, 250)); s.wire((600, 250), (-150, 250)); s.wire((-150, 250), (-150, 40)); s.wire((-150, 40), (-90, 40))
        s.wire((560, 40), (560, 210)); s.wire((560, 210), (-120, 210)); s.wire((-120, 210), (-120, 80)); s.wire((-120, 80), (-90, 80))
    s.wire((310, -80), (290, -80)); s.label(290, -80, "nz")
    s.wire((310, 80), (290, 80)); s.label(290, 80, "clk")
    s.wire((310, 120), (290, 120)); s.label(290, 120, "preset_n")
    s.wire((0, -130), (0, -150)); s.label(0, -150, "vdd", 3, 0)
    s.wire((400, -130), (400, -150)); s.label(400, -150, "vdd", 3, 0)
    s.wire((0, 130), (0, 150)); s.label(0, 150, "vss", 1, 0)
    s.wire((400, 170), (400, 190)); s.label(400, 190, "vss", 1, 0)
    s.write(path, (-300, -370))



# STATIC-MASTER STUDY
def static_select():
    s = Sheet()
    s.text(-300, -330, "Static write: each master rail is a complementary gate, enabled by we", 0.35)
    s.text(-300, -290, "Study only: the pull-up network is low-threshold PMOS in the select", 0.3)
    s.pin("ipin", -300, -240, "cmp")
    s.pin("ipin", -300, 900, "b_up"); s.pin("ipin", -300, 940, "b_up_n")
    s.pin("ipin", -300, 980, "b"); s.pin("ipin", -300, 1020, "b_n")
    s.pin("ipin", -300, 1080, "we"); s.pin("ipin", -300, 1120, "we_n")
    s.pin("iopin", -300, 1180, "vdd", 0, 1); s.pin("iopin", -300, 1220, "vss", 0, 1)
    # true rail
    s.mos("xset", "plvt", "static_pull_up", 180, -60); s.gate(180, -60, "we_n")
    s.mos("xpct", "plvt", "static_pull_up", 80, -180); s.gate(80, -180, "b_n")
    s.mos("xpst", "plvt", "static_pull_up", 300, -180); s.gate(300, -180, "b")
    s.wire((100, -150), (100, -120)); s.wire((320, -150), (320, -120))
    s.wire((100, -120), (200, -120)); s.wire((200, -120), (320, -120)); s.wire((200, -90), (200, -120)); s.wlabel(260, -120, "ut")
    s.wire((320, -210), (320, -230)); s.label(320, -230, "b_up", 3, 0)
    s.mos("xwet", "n", "master_gate_n", 180, 60); s.gate(180, 60, "we")
    s.mos("xsct", "n", "select_n", 80, 180); s.gate(80, 180, "b")
    s.mos("xsst", "n", "select_n", 300, 180); s.gate(300, 180, "b_n")
    s.wire((100, 150), (100, 120)); s.wire((320, 150), (320, 120))
    s.wire((100, 120), (200, 120)); s.wire((200, 120), (320, 120)); s.wire((200, 90), (200, 120)); s.wlabel(260, 120, "xt")
    s.wire((320, 210), (320, 230)); s.label(320, 230, "b_up", 1, 0)
    s.wire((200, -30), (200, 0)); s.wire((200, 0), (200, 30)); s.wire((200, 0), (600, 0)); s.pin("opin", 600, 0, "d")
    s.wire((-300, -240), (-100, -240)); s.wire((-100, -240), (100, -240)); s.wire((100, -240), (100, -210))
    s.wire((-100, -240), (-100, 240)); s.wire((-100, 240), (100, 240)); s.wire((100, 240), (100, 210))
    # false rail
    dy = 600
    s.mos("xsef", "plvt", "static_pull_up", 180, -60 + dy); s.gate(180, -60 + dy, "we_n")
    s.mos("xpcf", "plvt", "static_pull_up", 80, -180 + dy); s.gate(80, -180 + dy, "cmp")
    s.mos("xpbf", "plvt", "static_pull_up", 80, -270 + dy); s.gate(80, -270 + dy, "b_n")
    s.mos("xpsf", "plvt", "static_pull_up", 300, -180 + dy); s.gate(300, -180 + dy, "b")
    s.wire((100, -150 + dy), (100, -120 + dy)); s.wire((320, -150 + dy), (320, -120 + dy))
    s.wire((100, -120 + dy), (200, -120 + dy)); s.wire((200, -120 + dy), (320, -120 + dy)); s.wire((200, -90 + dy), (200, -120 + dy)); s.wlabel(260, -120 + dy, "uf")
    s.wire((100, -210 + dy), (100, -240 + dy)); s.wlabel(100, -225 + dy, "cu", 0, 1)
    s.wire((100, -300 + dy), (100, -320 + dy)); s.label(100, -320 + dy, "vdd", 3, 0)
    s.wire((320, -210 + dy), (320, -230 + dy)); s.label(320, -230 + dy, "b_up_n", 3, 0)
    s.mos("xwef", "n", "master_gate_n", 180, 60 + dy); s.gate(180, 60 + dy, "we")
    s.mos("xcmp", "n", "cmp_pull", 80, 180 + dy); s.gate(80, 180 + dy, "cmp")
    s.mos("xscf", "n", "select_n", 80, 270 + dy); s.gate(80, 270 + dy, "b")
    s.mos("xssf", "n", "select_n", 300, 180 + dy); s.gate(300, 180 + dy, "b_n")
    s.wire((100, 150 + dy), (100, 120 + dy)); s.wire((320, 150 + dy), (320, 120 + dy))
    s.wire((100, 120 + dy), (200, 120 + dy)); s.wire((200, 120 + dy), (320, 120 + dy)); s.wire((200, 90 + dy), (200, 120 + dy)); s.wlabel(260, 120 + dy, "xf")
    s.wire((100, 210 + dy), (100, 240 + dy)); s.wlabel(100, 225 + dy, "cx", 0, 1)
    s.wire((100, 300 + dy), (100, 320 + dy)); s.label(100, 320 + dy, "vss", 1, 0)
    s.wire((320, 210 + dy), (320, 230 + dy)); s.label(320, 230 + dy, "b_up_n", 1, 0)
    s.wire((200, -30 + dy), (200, dy)); s.wire((200, dy), (200, 30 + dy)); s.wire((200, dy), (600, dy)); s.pin("opin", 600, dy, "d_n")
    s.write("sar_select_static.sch", (-300, -370))


def static_flip_flop():
    f = Sheet()
    f.text(-900, -800, "Study flip-flop: the master rails are written by the static select; the latch supply is off while we is high", 0.35)
    f.text(-900, -700, "Master, true rail (preset pulls it low; its supply is also off during preset)", 0.3)
    f.text(-900, 200, "Master, false rail", 0.3)
    f.text(-900, 880, "Clock, write enable, header and preset control", 0.3)
    for row, (rail, other, pin, sup, header, hgate, bufp, bufn, bnet, latp, latn) in enumerate((
            ("mt", "mf", "mt", "mvt", "xmht", "htb", "xbfp", "xbfn", "mfb", "xmlp2", "xmln2"),
            ("mf", "mt", "mf", "mvf", "xmhf", "we", "xbtp", "xbtn", "mtb", "xmlp1", "xmln1"))):
        dy = 900 * row
        f.pin("ipin", -100, -250 + dy, pin)
        f.wire((-100, -250 + dy), (400, -250 + dy)); f.wire((400, -250 + dy), (400, -450 + dy))
        f.master_rail(latp, latn, rail, other, dy, "pg" if row == 0 else None)
        f.wire((220, -530 + dy), (220, -600 + dy)); f.wlabel(220, -570 + dy, sup, 0, 1)
        f.wire((-80, -600 + dy), (220, -600 + dy))
        f.mos(header, "plvt", "master_header", -100, -680 + dy); f.gate(-100, -680 + dy, hgate)
        f.wire((-80, -650 + dy), (-80, -600 + dy)); f.wire((-80, -710 + dy), (-80, -730 + dy)); f.label(-80, -730 + dy, "vdd", 3, 0)
        inp, out = f.inverter(bufp, "plvt", "master_buffer_p", bufn, "nlvt", "master_buffer_n", 1000, -500 + dy)
        f.wire(out, (1160, -450 + dy))
        f.wlabel(1400, -450 + dy, bnet)
    f.slave_and_clock()
    # we_n = NAND3(ckn, preset_n, en)
    x = -100
    for k, (name, net) in enumerate((("xgp1", "ckn"), ("xgp2", "preset_n"), ("xgp4", "en"))):
        f.mos(name, "plvt", "gate_p", x + 200 * k, 1000); f.gate(x + 200 * k, 1000, net)
        f.wire((x + 20 + 200 * k, 970), (x + 20 + 200 * k, 950)); f.label(x + 20 + 200 * k, 950, "vdd", 3, 0)
        f.wire((x + 20 + 200 * k, 1030), (x + 20 + 200 * k, 1060))
    f.wire((x + 20, 1060), (x + 220, 1060)); f.wire((x + 220, 1060), (x + 420, 1060))
    for k, (name, net, drain, source) in enumerate((("xgn1", "ckn", "we_n", "g1"), ("xgn2", "preset_n", "g1", "g2"), ("xgn4", "en", "g2", "vss"))):
        y = 1120 + 90 * k
        f.mos(name, "nlvt", "gate_n", x, y); f.gate(x, y, net)
        if k:
            f.wire((x + 20, y - 60), (x + 20, y - 30)); f.wlabel(x + 20, y - 45, drain, 0, 1)
    f.wire((x + 20, 1060), (x + 20, 1090))
    f.wire((x + 20, 1330), (x + 20, 1350)); f.label(x + 20, 1350, "vss", 1, 0)
    f.wire((x + 420, 1060), (500, 1060)); f.wlabel(460, 1060, "we_n")
    inp, out = f.inverter("xgp3", "plvt", "gate_drive_p", "xgn3", "nlvt", "gate_drive_n", 540, 1010)
    f.wire(out, (620, 1060)); f.label(620, 1060, "we", 0, 1)
    for (p1, p2, n1, n2, inner, out_net, gate_a, x) in (("xhp1", "xhp2", "xhn1", "xhn2", "h1", "hg", "ck", 800),
                                                        ("xkp1", "xkp2", "xkn1", "xkn2", "k1", "htb", "we_n", 1300),
                                                        ("xqp1", "xqp2", "xqn1", "xqn2", "q1", "pg", "ckn", 1800)):
        f.nand_preset(p1, p2, n1, n2, inner, gate_a, x)
        f.wire((x + 220, 1060), (x + 300, 1060)); f.label(x + 300, 1060, out_net, 0, 1)
    f.pin("ipin", -900, 1300, "preset_n")
    f.pin("ipin", -900, 1340, "en")
    f.pin("opin", -800, 1400, "we")
    f.pin("opin", -800, 1440, "we_n")
    f.pin("iopin", -900, 1500, "vdd", 0, 1)
    f.pin("iopin", -900, 1540, "vss", 0, 1)
    f.write("sar_dff_static.sch", (-900, -760))


def static_slice(path, set_variant):
    s = Sheet()
    s.text(-300, -330, "Static-master study slice" + (", preset to one (flip-flop rails crossed)" if set_variant else ", preset to zero"), 0.35)
    s.text(-300, -290, "Breaks the flavour rule; not used by the register and never signed off", 0.3)
    for net, y in (("cmp", -100), ("b_up", -60), ("b_up_n", -20)):
        s.pin("ipin", -300, y, net); s.wire((-300, y), (-90, y))
    for net, y in (("b", 20), ("b_n", 60), ("we", 100), ("we_n", 140)):
        s.wire((-90, y), (-110, y)); s.label(-110, y, net)
    s.pin("ipin", -300, -240, "clk"); s.pin("ipin", -300, -200, "preset_n"); s.pin("ipin", -300, -160, "nz")
    s.pin("iopin", -300, 360, "vdd", 0, 1); s.pin("iopin", -300, 400, "vss", 0, 1)
    s.inst("sar_select_static.sym", "xsel", 0, 0)
    s.inst("sar_dff_static.sym", "xff", 500, 0)
    # wiring of the extracted slice's master rails
    s.lines.append("C {devices/capa.sym} 200 -100 0 0 {name=cwt\nm=1\nvalue=16f\nfootprint=1206\ndevice=\"ceramic capacitor\"}")
    s.lines.append("C {devices/capa.sym} 200 100 0 0 {name=cwf\nm=1\nvalue=16f\nfootprint=1206\ndevice=\"ceramic capacitor\"}")
    s.wire((200, -130), (200, -150)); s.label(200, -150, "vss", 3, 0)
    s.wire((200, 130), (200, 150)); s.label(200, 150, "vss", 1, 0)
    if set_variant:
        s.wire((90, -40), (200, -40)); s.wire((200, -40), (280, -40)); s.wire((280, -40), (280, 40)); s.wire((280, 40), (410, 40))
        s.wire((200, -70), (200, -40))
        s.wire((90, 40), (200, 40)); s.wire((200, 40), (240, 40)); s.wire((240, 40), (240, 0)); s.wire((240, 0), (330, 0))
        s.wire((330, 0), (330, -40)); s.wire((330, -40), (410, -40))
        s.wire((200, 70), (200, 40))
        s.wlabel(140, -40, "mt"); s.wlabel(140, 40, "mf")
        s.wire((590, 40), (700, 40)); s.pin("opin", 700, 40, "b")
        s.wire((590, -40), (700, -40)); s.pin("opin", 700, -40, "b_n")
    else:
        s.wire((90, -40), (200, -40)); s.wire((200, -40), (410, -40)); s.wire((200, -70), (200, -40)); s.wlabel(300, -40, "mt")
        s.wire((90, 40), (200, 40)); s.wire((200, 40), (410, 40)); s.wire((200, 70), (200, 40)); s.wlabel(300, 40, "mf")
        s.wire((590, -40), (700, -40)); s.pin("opin", 700, -40, "b")
        s.wire((590, 40), (700, 40)); s.pin("opin", 700, 40, "b_n")
    s.wire((590, 80), (610, 80)); s.label(610, 80, "we", 0, 1)
    s.wire((590, 120), (610, 120)); s.label(610, 120, "we_n", 0, 1)
    s.wire((410, -80), (390, -80)); s.label(390, -80, "nz")
    s.wire((410, 80), (390, 80)); s.label(390, 80, "clk")
    s.wire((410, 120), (390, 120)); s.label(390, 120, "preset_n")
    s.wire((0, -130), (0, -150)); s.label(0, -150, "vdd", 3, 0)
    s.wire((500, -110), (500, -130)); s.label(500, -130, "vdd", 3, 0)
    s.wire((0, 170), (0, 190)); s.label(0, 190, "vss", 1, 0)
    s.wire((500, 150), (500, 170)); s.label(500, 170, "vss", 1, 0)
    s.write(path, (-300, -370))


if __name__ == "__main__":
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    symbols()
    slave()
    flip_flop()
    slice_cell("sar_bit.sch", False)
    slice_cell("sar_bit_set.sch", True)
    static_select()
    static_flip_flop()
    static_slice("sar_bit_static.sch", False)
    static_slice("sar_bit_static_set.sch", True)
