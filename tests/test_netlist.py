import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from safnir import netlist
from safnir.kit import kit
from safnir.netlist import NetlistError
from safnir.layout import rows as layout_rows, sar_bit as layout_sar_bit
from safnir.sizes import Size, SizesError, fingers, load, load_many, um_text

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LEAD_SIZES = ROOT / "sizes" / "sar_register.toml"
STUDY_SIZES = ROOT / "sizes" / "studies" / "sar_bit_static.toml"
PORTS = "clk preset_n nz cmp b_up b_up_n b b_n vdd vss".split()
MODELS = {
    "n": "sky130_fd_pr__nfet_01v8",
    "nlvt": "sky130_fd_pr__nfet_01v8_lvt",
    "p": "sky130_fd_pr__pfet_01v8",
    "plvt": "sky130_fd_pr__pfet_01v8_lvt",
}


# The flat device table of sar_bit, written out apart from the schematics; inner names of the
# hierarchy are given without their instance path.
# name: drain gate source, flavour, size group
CELL = """
xc1n ckn clk vss nlvt clock_n
xc1p ckn clk vdd plvt clock_p
xc2n ck ckn vss nlvt clock_n
xc2p ck ckn vdd plvt clock_p
xgn1 mgb ckn g1 nlvt gate_n
xgn2 g1 preset_n vss nlvt gate_n
xgp1 mgb ckn vdd plvt gate_p
xgp2 mgb preset_n vdd plvt gate_p
xgn3 mg mgb vss nlvt gate_drive_n
xgp3 mg mgb vdd plvt gate_drive_p
xhn1 hg ck h1 nlvt gate_n
xhn2 h1 preset_n vss nlvt gate_n
xhp1 hg ck vdd plvt gate_p
xhp2 hg preset_n vdd plvt gate_p
xpd1 mt hg p1 n preset_pull
xpd2 p1 mgb p2 n preset_pull
xpd3 p2 ckn vss n preset_pull
xsct xt b cmp n select_n
xscpt xt b_n cmp p select_p
xsst xt b_n b_up n select_n
xsspt xt b b_up p select_p
xcmp xf cmp cx n cmp_pull
xscf cx b vss n select_n
xssf xf b_n b_up_n n select_n
xsspf xf b b_up_n p select_p
xmgt yt mg xt n master_gate_n
xmgpt yt ck xt p master_gate_p
xmgf yf mg xf n master_gate_n
xmgpf yf ck xf p master_gate_p
xht mt nz yt n hold
xhf mf nz yf n hold
xmln1 mf mt vss nlvt master_latch_n
xmlp1 mf mt mvf plvt master_latch_p
xmln2 mt mf vss nlvt master_latch_n
xmlp2 mt mf mvt plvt master_latch_p
xmht mvt ckn vdd plvt master_header
xmhf mvf ckn vdd plvt master_header
xmct mvt mtd vdd plvt master_restore
xmcf mvf mfd vdd plvt master_restore
xmwt1 mvt vss wt1 plvt master_weak
xmwt2 wt1 vss wt2 plvt master_weak
xmwt3 wt2 vss wt3 plvt master_weak
xmwt4 wt3 vss wt4 plvt master_weak
xmkt wt4 mgb vdd plvt master_cut
xmwf1 mvf vss wf1 plvt master_weak
xmwf2 wf1 vss wf2 plvt master_weak
xmwf3 wf2 vss wf3 plvt master_weak
xmwf4 wf3 vss vdd plvt master_weak
xdtn mtd mfb te n restore_trigger
xdte te preset_n vss n restore_enable
xdtp mtd mfb vdd plvt master_delay_p
xdfn mfd mtb vss n restore_trigger
xdfp mfd mtb vdd plvt master_delay_p
xbtn mtb mf vss nlvt master_buffer_n
xbtp mtb mf vdd plvt master_buffer_p
xbfn mfb mt vss nlvt master_buffer_n
xbfp mfb mt vdd plvt master_buffer_p
xsgnt st ck mtb nlvt slave_gate_n
xsgpt st ckn mtb plvt slave_gate_p
xsgnf sf ck mfb nlvt slave_gate_n
xsgpf sf ckn mfb plvt slave_gate_p
xsln1 sf st sv nlvt slave_latch_n
xslp1 sf st vdd plvt slave_latch_p
xsln2 st sf sv nlvt slave_latch_n
xslp2 st sf vdd plvt slave_latch_p
xsft sv ckn vss nlvt slave_footer
xdbn b sf vss nlvt driver_n
xdbp b sf vdd plvt driver_p
xdnn b_n st vss nlvt driver_n
xdnp b_n st vdd plvt driver_p
"""
EXPECTED = [line.split() for line in CELL.strip().splitlines()]


def write(tmp_path, sizes, capsys):
    out = tmp_path / "sar_bit.spice"
    code = netlist.main(["sar_bit", "--sizes", str(sizes), "--out", str(out)])
    return code, out, capsys.readouterr().err


def leaf(name):
    return name.rsplit(".", 1)[-1]


def flat_rows(devices):
    return [[leaf(device.name), leaf(device.drain), leaf(device.gate), leaf(device.source), device.body,
             device.model, device.w_nm, device.l_nm] for device in devices]


# The set variant is the same flip-flop with its rails crossed, so its inner true and false names trade places.
SWAP_DEVICES = dict(pair for a, b in [
    ("xmgt", "xmgf"), ("xmgpt", "xmgpf"), ("xht", "xhf"), ("xmln1", "xmln2"), ("xmlp1", "xmlp2"),
    ("xmht", "xmhf"), ("xmct", "xmcf"), ("xmwt1", "xmwf1"), ("xmwt2", "xmwf2"), ("xmwt3", "xmwf3"),
    ("xmwt4", "xmwf4"), ("xdtn", "xdfn"), ("xdtp", "xdfp"), ("xbtn", "xbfn"), ("xbtp", "xbfp"),
    ("xsgnt", "xsgnf"), ("xsgpt", "xsgpf"), ("xsln1", "xsln2"), ("xslp1", "xslp2"), ("xdbn", "xdnn"),
    ("xdbp", "xdnp"), ("xmkt", "xmkf"), ("xdte", "xdfe")] for pair in ((a, b), (b, a)))
SWAP_NETS = dict(pair for a, b in [
    ("mt", "mf"), ("yt", "yf"), ("mvt", "mvf"), ("mtd", "mfd"), ("mtb", "mfb"), ("st", "sf"),
    ("wt1", "wf1"), ("wt2", "wf2"), ("wt3", "wf3"), ("wt4", "wf4"), ("te", "fe")] for pair in ((a, b), (b, a)))


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    out, devices = netlist.build("sar_bit", out=tmp_path_factory.mktemp("netlist") / "sar_bit.spice")
    return out.read_text(), devices


@pytest.fixture(scope="module")
def generated_set(tmp_path_factory):
    out, devices = netlist.build("sar_bit_set", out=tmp_path_factory.mktemp("netlist") / "sar_bit_set.spice")
    return out.read_text(), devices


# SIZES FILE REFUSALS
def test_missing_sizes_file_refused(tmp_path, capsys):
    code, out, err = write(tmp_path, tmp_path / "absent.toml", capsys)
    assert code == 2 and not out.exists()
    assert "absent.toml" in err and "not found" in err


def test_garbled_sizes_file_refused(tmp_path, capsys):
    code, out, err = write(tmp_path, CASES / "sizes_garbled.toml", capsys)
    assert code == 2 and not out.exists()
    assert "sizes_garbled.toml" in err and "TOML" in err


def test_length_0345_refused(tmp_path, capsys):
    code, out, err = write(tmp_path, CASES / "sizes_l_0345.toml", capsys)
    assert code == 2 and not out.exists()
    assert "sar_bit.cmp_pull" in err and "0.345" in err


def test_length_035_taken(tmp_path, capsys):
    code, out, err = write(tmp_path, CASES / "sizes_l_035.toml", capsys)
    assert code == 0, err
    lines = out.read_text().splitlines()
    assert "xcmp_1 d_n cmp cx vss sky130_fd_pr__nfet_01v8 w=3 l=0.35" in lines
    assert "xcmp_2 d_n cmp cx vss sky130_fd_pr__nfet_01v8 w=3 l=0.35" in lines


def test_width_0415_refused(tmp_path, capsys):
    code, out, err = write(tmp_path, CASES / "sizes_w_0415.toml", capsys)
    assert code == 2 and not out.exists()
    assert "sar_bit.select_p" in err and "0.415" in err


def test_lvt_pmos_length_refused_by_writer(tmp_path, capsys):
    code, out, err = write(tmp_path, CASES / "sizes_lvt_pmos_l_035.toml", capsys)
    assert code == 2 and not out.exists()
    assert "xdbp" in err and "xdnp" in err


def test_refusal_keeps_previous_netlist(tmp_path, capsys):
    out = tmp_path / "sar_bit.spice"
    out.write_text("previous\n")
    code = netlist.main(["sar_bit", "--sizes", str(CASES / "sizes_l_0345.toml"), "--out", str(out)])
    assert code == 2
    assert out.read_text() == "previous\n"
    assert [path.name for path in tmp_path.iterdir()] == ["sar_bit.spice"]


# SIZES LOADER
def test_sizes_on_grid_and_at_minimum(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[sar_bit.a]\nw = 0.42\nl = 0.35\n[sar_bit.b]\nw = 12.345\nl = 1\n")
    sizes = load(path, "sar_bit")
    assert (sizes["a"].w_nm, sizes["a"].l_nm) == (420, 350)
    assert (um_text(sizes["b"].w_nm), um_text(sizes["b"].l_nm)) == ("12.345", "1")


@pytest.mark.parametrize("entry, words", [
    ("w = 0.4201\nl = 0.35", "off the 5 nm grid"),
    ("w = 0.42\nl = 0.352", "off the 5 nm grid"),
    ("w = '1.0'\nl = 0.35", "not a number"),
    ("w = true\nl = 0.35", "not a number"),
    ("w = 1.0", "lacks l"),
    ("w = 0.42\nl = 0.3449999", "off the 5 nm grid"),
])
def test_sizes_refused(tmp_path, entry, words):
    path = tmp_path / "sizes.toml"
    path.write_text(f"[sar_bit.select_n]\n{entry}\n")
    with pytest.raises(SizesError, match=words) as caught:
        load(path, "sar_bit")
    assert str(path) in str(caught.value) and "sar_bit.select_n" in str(caught.value)


def test_sizes_within_tolerance_taken(tmp_path):
    path = tmp_path / "sizes.toml"
    path.write_text("[sar_bit.select_n]\nw = 0.42\nl = 0.3500000000001\n")
    assert load(path, "sar_bit")["select_n"].l_nm == 350


def test_missing_group_refused():
    sizes = load(LEAD_SIZES, "sar_bit")
    with pytest.raises(SizesError, match=r"\[sar_bit.no_such_group\] is missing"):
        sizes["no_such_group"]


def test_sizes_error_is_value_error():
    assert issubclass(SizesError, ValueError)


# XSCHEM NETLIST PARSING
GOOD = """** sch_path: /somewhere/sar_bit.sch
.subckt sar_bit a vdd vss
*.PININFO a:I vdd:B vss:B
xn1 y a vss vss sky130_fd_pr__nfet_01v8 L=l_hold
+ W=w_hold nf=1 m=1
.ends
"""


def test_parse_joins_continuation_lines():
    circuit = netlist.parse(GOOD, "sar_bit")["sar_bit"]
    assert circuit.ports == ["a", "vdd", "vss"]
    assert [(device.name, device.group) for device in circuit.devices] == [("xn1", "hold")]


@pytest.mark.parametrize("old, new, words", [
    ("xn1 y a vss vss", "R1 y a 1k\nxn1 y a vss vss", "cannot parse"),
    ("nf=1", "nf=2", "single devices"),
    ("m=1", "m=1 ad=0.1", "does not take"),
    ("L=l_hold", "L=l_select_n", "one size group"),
    ("W=w_hold", "W=4", "one size group"),
    ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_g5v0d10v5", "none of"),
    (".ends\n", "", "no complete"),
    (".subckt sar_bit", ".subckt other", "no complete .subckt sar_bit"),
    ("xn1 y a vss vss", "c1 y vss 2p\nxn1 y a vss vss", "not a wiring capacitance"),
    ("xn1 y a vss vss", "c1 y vss 10x\nxn1 y a vss vss", "cannot read the value"),
    ("xn1 y a vss vss", "c1 y vss 10f m=2\nxn1 y a vss vss", "at most m=1"),
])
def test_parse_refuses(old, new, words):
    with pytest.raises(NetlistError, match=words):
        netlist.parse(GOOD.replace(old, new), "sar_bit")


def test_xschem_failure_refused(tmp_path):
    folder = tmp_path / "xschem"
    shutil.copytree(ROOT / "xschem", folder)
    assert netlist.parse(netlist.run_xschem(folder / "sar_bit.sch", kit("sky130")), "sar_bit")

    drawn = (folder / "sar_bit.sch").read_text().splitlines()
    gate_label = next(line for line in drawn if "lab_pin" in line and "lab=nz}" in line)
    (folder / "sar_bit.sch").write_text("\n".join(line for line in drawn if line != gate_label) + "\n")
    with pytest.raises(NetlistError, match="xschem exited"):
        netlist.run_xschem(folder / "sar_bit.sch", kit("sky130"))


# FINGERS
FOLDING = """.subckt sar_bit a y vdd vss
xwide y a vss vss sky130_fd_pr__nfet_01v8 W=w_wide L=l_wide
xup y a vdd vdd sky130_fd_pr__pfet_01v8 W=w_up L=l_up
xnarrow y a vss vss sky130_fd_pr__nfet_01v8 W=w_narrow L=l_narrow
.ends
"""


def rendered(wide=6000, up=4000, narrow=2000, text=FOLDING):
    circuits = netlist.parse(text, "sar_bit")
    sizes = {"wide": Size(wide, 350), "up": Size(up, 350), "narrow": Size(narrow, 350)}
    written = netlist.render("sar_bit", circuits, ["sar_bit"], sizes, ROOT / "xschem" / "sar_bit.sch", [LEAD_SIZES])
    return [line for line in written.splitlines() if line.startswith("x")]


def test_wide_devices_written_as_fingers():
    assert rendered() == [
        "xwide_1 y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.35",
        "xwide_2 y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.35",
        "xup_1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35",
        "xup_2 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35",
        "xnarrow y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35",
    ]


def test_devices_at_the_fold_left_whole():
    assert rendered(wide=3000, up=2000) == [
        "xwide y a vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.35",
        "xup y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.35",
        "xnarrow y a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.35",
    ]


@pytest.mark.parametrize("w_nm, polarity, split", [
    (6000, "n", (2, 3000)), (4000, "p", (2, 2000)), (2000, "n", (1, 2000)), (3000, "n", (1, 3000)),
    (9000, "n", (3, 3000)), (4500, "n", (2, 2250)), (2010, "p", (2, 1005)), (6000, "x", (1, 6000)),
])
def test_finger_count_and_width(w_nm, polarity, split):
    assert fingers(w_nm, polarity) == split


@pytest.mark.parametrize("wide, up, words", [
    (3005, 4000, r"xwide \(group wide\): W = 3.005 um does not split into 2 equal fingers on the 5 nm grid"),
    (6000, 4010, r"xup \(group up\): W = 4.01 um does not split into 3 equal fingers on the 5 nm grid"),
])
def test_finger_off_the_grid_refused(wide, up, words):
    with pytest.raises(NetlistError, match=words):
        rendered(wide=wide, up=up)


def test_finger_name_taken_refused():
    text = FOLDING.replace("xnarrow", "xwide_2")
    with pytest.raises(NetlistError, match="fingers take names already used: xwide_2"):
        rendered(text=text)


def test_fingers_are_those_of_the_layout(generated):
    _, devices = generated
    written = sorted((leaf(name), w_nm) for device in devices
                     for name, w_nm in netlist.finger_widths(device, device.w_nm))
    drawn = layout_rows.folded(layout_sar_bit.devices(load(LEAD_SIZES, "sar_bit")), layout_sar_bit.FOLD)
    assert written == sorted((device.name.replace(".", "_"), round(device.w * 1000)) for device in drawn)
    assert len(written) == 85


def test_no_multiplier_or_finger_parameter_written(generated):
    text, _ = generated
    words = [word for line in text.splitlines() if line.startswith("x") for word in line.split()]
    assert not [word for word in words if word.lower().startswith(("m=", "nf="))]


# HIERARCHY
CHILD = """.subckt inner a y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 W=w_hold L=l_hold
.ends
"""
TOP = """.subckt outer a y vdd vss
x1 a mid vdd vss inner
x2 mid y vdd vss inner
.ends
"""


def symbols(tmp_path, **pins):
    for cell, names in pins.items():
        lines = [f"B 5 0 0 1 1 {{name={name} dir=inout}}" for name in names.split()]
        (tmp_path / f"{cell}.sym").write_text("\n".join(lines) + "\n")
    return tmp_path


def test_flatten_names_inner_nets_by_instance():
    circuits = netlist.parse(TOP + CHILD, "outer")
    flat = netlist.flatten(circuits, "outer")
    assert [(device.name, device.drain, device.gate, device.source) for device in flat] == [
        ("x1.xn1", "mid", "a", "vss"), ("x2.xn1", "y", "mid", "vss")]


def test_hierarchy_checked(tmp_path):
    circuits = netlist.parse(TOP + CHILD, "outer")
    netlist.check_cell(circuits, "outer", symbols(tmp_path, outer="a y vdd vss", inner="a y vdd vss"))
    assert netlist.used(circuits, "outer") == ["inner", "outer"]


@pytest.mark.parametrize("text, pins, words", [
    (TOP.replace("x2 mid y", "x2 mid"), "a y vdd vss", "gives 3 nets"),
    (TOP.replace("vss inner\n.ends", "vss other\n.ends"), "a y vdd vss", "does not define"),
    (TOP, "a vdd vss y", "differ from the pins"),
    (TOP + CHILD.replace("xn1 y a vss vss", "xn1 y a vss vdd"), "a y vdd vss", "bodies"),
    (TOP.replace("x2 mid", "x1 mid"), "a y vdd vss", "used twice"),
    (TOP.replace("x2 mid y vdd vss inner", "x2 mid y vdd vss outer"), "a y vdd vss", "instantiates itself"),
    (TOP.replace(".ends", "cw mid vss 10f\n.ends"), "a y vdd vss", "ideal capacitors"),
])
def test_hierarchy_refused(tmp_path, text, pins, words):
    full = text if "subckt inner" in text else text + CHILD
    circuits = netlist.parse(full, "outer")
    with pytest.raises(NetlistError, match=words):
        netlist.check_cell(circuits, "outer", symbols(tmp_path, outer="a y vdd vss", inner=pins))


def test_subcircuit_defined_twice_refused():
    with pytest.raises(NetlistError, match="defined twice"):
        netlist.parse(TOP + CHILD + CHILD, "outer")


@pytest.mark.parametrize("value, taken", [("999f", True), ("1p", False), ("0f", False), ("0.5f", True)])
def test_capacitor_value_bounds(value, taken):
    line = f"cw mid vss {value} m=1"
    if taken:
        assert netlist.parse_capacitor(line.split(), "case").farads > 0
    else:
        with pytest.raises(NetlistError, match="not a wiring capacitance"):
            netlist.parse_capacitor(line.split(), "case")


def test_sizes_from_two_files_merged(tmp_path):
    first, second = tmp_path / "a.toml", tmp_path / "b.toml"
    first.write_text("[sar_bit.hold]\nw = 1\nl = 0.35\n")
    second.write_text("[sar_bit.static_pull_up]\nw = 2\nl = 0.5\n")
    sizes = load_many([first, second], "sar_bit")
    assert (sizes["hold"].w_nm, sizes["static_pull_up"].l_nm) == (1000, 500)
    with pytest.raises(SizesError, match=r"a\.toml and .*b\.toml: group \[sar_bit.no_such_group\] is missing"):
        sizes["no_such_group"]


def test_capacitor_taken_in_study(tmp_path):
    circuits = netlist.parse(TOP.replace(".ends", "cw mid vss 16f m=1\n.ends") + CHILD, "outer")
    netlist.check_cell(circuits, "outer", symbols(tmp_path, outer="a y vdd vss", inner="a y vdd vss"), study=True)
    assert circuits["outer"].capacitors[0].farads == pytest.approx(16e-15)


# STUDY CELLS
def test_study_cell_needs_study_flag(tmp_path, capsys):
    out = tmp_path / "sar_bit_static.spice"
    assert netlist.main(["sar_bit_static", "--out", str(out)]) == 2
    assert "study cell" in capsys.readouterr().err and not out.exists()


def test_study_flag_refused_for_signed_off_cell(tmp_path, capsys):
    out = tmp_path / "sar_bit.spice"
    assert netlist.main(["sar_bit", "--study", "--out", str(out)]) == 2
    assert "signed off" in capsys.readouterr().err and not out.exists()


def test_study_cell_never_written_into_cells(capsys):
    code = netlist.main(["sar_bit_static", "--study", "--sizes", str(LEAD_SIZES), "--sizes", str(STUDY_SIZES),
                         "--out", str(ROOT / "cells" / "sar_bit_static.spice")])
    assert code == 2 and "never written into cells" in capsys.readouterr().err
    assert not (ROOT / "cells" / "sar_bit_static.spice").exists()


def test_sizes_group_given_twice_refused(tmp_path):
    first, second = tmp_path / "a.toml", tmp_path / "b.toml"
    first.write_text("[sar_bit.hold]\nw = 1\nl = 0.35\n")
    second.write_text("[sar_bit.hold]\nw = 2\nl = 0.35\n")
    with pytest.raises(SizesError, match="given in .*a.toml already"):
        load_many([first, second], "sar_bit")


# GENERATED NETLIST
def test_header_and_ports(generated):
    text, _ = generated
    lines = text.splitlines()
    assert lines[0] == ("* generated by python3 -m safnir.netlist from xschem/sar_bit.sch "
                        "and sizes/sar_register.toml, NMOS wider than 3 um and PMOS wider than 2 um "
                        "written as equal fingers")
    tops = [line.split() for line in lines if line.startswith(".subckt")]
    assert [words[1] for words in tops] == ["sar_select", "sar_slave", "sar_dff", "sar_bit"]
    assert tops[-1][2:] == PORTS
    assert lines[-1] == ".ends"


def test_devices_match_table_and_sizes(generated):
    with LEAD_SIZES.open("rb") as handle:
        groups = tomllib.load(handle)["sar_bit"]
    _, devices = generated
    rows = {row[0]: row for row in flat_rows(devices)}

    assert len(devices) == len(rows) == len(EXPECTED) == 70
    for name, drain, gate, source, kind, group in EXPECTED:
        body = "vss" if kind.startswith("n") else "vdd"
        assert rows[name][1:6] == [drain, gate, source, body, MODELS[kind]], name
        assert rows[name][6] == round(groups[group]["w"] * 1000)
        assert rows[name][7] == round(groups[group]["l"] * 1000)


def test_set_variant_is_the_flip_flop_with_crossed_rails(generated_set):
    _, devices = generated_set
    expected = {row[0]: row[1:4] for row in EXPECTED}

    # the keeper cut and the restore enable stay with the preset rail, the slice's false rail here
    expected["xpd1"] = ["mf", "hg", "p1"]
    del expected["xmkt"], expected["xdte"]
    expected.update(xmwt4=["wt3", "vss", "vdd"], xmwf4=["wf3", "vss", "wf4"], xmkf=["wf4", "mgb", "vdd"],
                    xdtn=["mtd", "mfb", "vss"], xdfn=["mfd", "mtb", "fe"], xdfe=["fe", "preset_n", "vss"])
    for device in devices:
        inner = device.name.startswith("xff.")
        name = SWAP_DEVICES.get(leaf(device.name), leaf(device.name)) if inner else leaf(device.name)
        nets = [leaf(net) for net in (device.drain, device.gate, device.source)]
        if inner:
            nets = [SWAP_NETS.get(net, net) if net not in PORTS else net for net in nets]
        assert nets == expected.pop(name), device.name
    assert expected == {}


def test_committed_netlists_are_current(generated, generated_set):
    assert (ROOT / "cells" / "sar_bit.spice").read_text() == generated[0]
    assert (ROOT / "cells" / "sar_bit_set.spice").read_text() == generated_set[0]


# SCHEMATIC LAYOUT SCRIPT
def test_laid_out_schematics_are_current(tmp_path):
    subprocess.run([sys.executable, str(ROOT / "xschem" / "compose.py"), str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    assert len(written) == 16
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "xschem" / name).read_text(), name
