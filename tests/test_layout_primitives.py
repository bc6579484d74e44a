import json
from pathlib import Path

import klayout.db as kdb
import pytest

from safnir.layout import Device, KitError, LayoutError, build_cell, write_gds
from safnir.layout import primitives, tech

CASES = Path(__file__).parent / "cases"


def gates(canvas):
    cell, layers = canvas.cell, canvas.layers
    diff = kdb.Region(cell.begin_shapes_rec(layers["diff"])).merged()
    poly = kdb.Region(cell.begin_shapes_rec(layers["poly"])).merged()
    shapes = list((diff & poly).each_merged())
    assert all(shape.is_box() for shape in shapes)
    return sorted((shape.bbox().height(), shape.bbox().width()) for shape in shapes)


def connectivity(layout):
    """Nets of the metal stack down to poly and source/drain diffusion, for probing."""
    canvas = layout.canvas
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(canvas.layout, canvas.cell, []))
    regions = {key: l2n.make_layer(canvas.layers[key], key)
               for key in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3",
                           "via3", "met4")}
    regions["sd"] = regions.pop("diff") - regions["poly"]
    l2n.register(regions["sd"], "sd")
    for region in regions.values():
        l2n.connect(region)
    stack = ("licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4")
    for lower in ("sd", "tap", "poly"):
        l2n.connect(regions[lower], regions["licon"])
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()
    return l2n, regions


def gate_net(layout, l2n, regions, name):
    item = next(i for row in layout.rows.values() for i in row if i.device.name == name)
    cell, layers = layout.cell, layout.canvas.layers
    channel = kdb.Region(cell.begin_shapes_rec(layers["diff"])) & kdb.Region(cell.begin_shapes_rec(layers["poly"]))
    centre = next(s.bbox().center() for s in channel.each_merged() if s.bbox().left == item.gate_left)
    return l2n.probe_net(regions["poly"], kdb.Point(centre.x, centre.y)).cluster_id


def rail_net(layout, l2n, regions, rail):
    y = tech.RAIL_HEIGHT // 2 if rail == "vss" else layout.height - tech.RAIL_HEIGHT // 2
    return l2n.probe_net(regions["met1"], kdb.Point(layout.width // 2, y)).cluster_id


def inverter(bulk="vss"):
    return [
        Device("MN", "nfet_01v8", "y", "a", "vss", bulk, 0.42, 0.15),
        Device("MP", "pfet_01v8", "y", "a", "vdd", "vdd", 0.84, 0.15),
    ]


# GATE SIZES
@pytest.mark.parametrize("model", sorted(tech.MODELS))
@pytest.mark.parametrize("w, l", [(0.42, 0.35), (0.84, 0.5), (1.5, 1.0), (3.0, 0.35), (0.655, 0.455)])
def test_mos_gate_matches_request(model, w, l):
    canvas = primitives.new_canvas("one")
    primitives.mos(canvas, model, w, l)
    assert gates(canvas) == [(tech.dbu(w), tech.dbu(l))]


@pytest.mark.parametrize("model", ["nfet_01v8", "pfet_01v8", "nfet_01v8_lvt"])
def test_mos_short_gate(model):
    canvas = primitives.new_canvas("one")
    primitives.mos(canvas, model, 0.42, 0.15, side=-1)
    assert gates(canvas) == [(420, 150)]


def test_cell_gates_match_case():
    case = json.loads((CASES / "layout_mix.json").read_text())
    layout = build_cell(case["cell"], case["devices"], case["ports"])
    wanted = sorted((tech.dbu(d["w"]), tech.dbu(d["l"])) for d in case["devices"])
    assert gates(layout.canvas) == wanted
    assert layout.area_um2 > 0


def test_case_matches_spice():
    case = json.loads((CASES / "layout_mix.json").read_text())
    lines = [line.split() for line in (CASES / "layout_mix.spice").read_text().splitlines()]
    header = next(line for line in lines if line and line[0].lower() == ".subckt")
    assert header[1] == case["cell"]
    assert sorted(header[2:]) == sorted(case["ports"])
    spice = {}
    for line in lines:
        if line and line[0].upper().startswith("X"):
            values = dict(item.split("=") for item in line[6:])
            spice[line[0][1:]] = (line[1:5], line[5], float(values["W"]), float(values["L"]))
    listed = {d["name"]: ([d["d"], d["g"], d["s"], d["b"]], tech.MODEL_PREFIX + d["model"], d["w"], d["l"])
              for d in case["devices"]}
    assert spice == listed


# REFUSALS
def test_unknown_kit_writes_nothing(tmp_path):
    target = tmp_path / "cell.gds"
    with pytest.raises(KitError, match="nokit"):
        write_gds("cell", inverter(), ["a", "y"], target, kit="nokit")
    assert not target.exists()


def test_missing_pdk_file(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="sky130A.lyp"):
        write_gds("cell", inverter(), ["a", "y"], tmp_path / "cell.gds")
    assert not (tmp_path / "cell.gds").exists()


def test_unset_pdk_root(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        build_cell("cell", inverter(), ["a", "y"])


def test_bulk_off_rail_refused(tmp_path):
    with pytest.raises(LayoutError, match="bulk"):
        write_gds("cell", inverter(bulk="y"), ["a", "y"], tmp_path / "cell.gds")
    assert not (tmp_path / "cell.gds").exists()


# One grid step below each minimum is refused with the rule's value; at the minimum the
# drawn gate is the request.
LEAST_L = {"nfet_01v8": 0.15, "nfet_01v8_lvt": 0.15, "pfet_01v8": 0.15, "pfet_01v8_lvt": 0.35}


@pytest.mark.parametrize("model", sorted(tech.MODELS))
def test_mos_at_its_minimum(model):
    canvas = primitives.new_canvas("one")
    primitives.mos(canvas, model, 0.42, LEAST_L[model])
    assert gates(canvas) == [(420, tech.dbu(LEAST_L[model]))]


@pytest.mark.parametrize("model", sorted(tech.MODELS))
def test_mos_a_step_below_its_minimum(model):
    canvas = primitives.new_canvas("one")
    with pytest.raises(LayoutError, match=r"W=0\.415 um is below 0\.42 um"):
        primitives.mos(canvas, model, 0.415, LEAST_L[model])
    short = round(LEAST_L[model] - 0.005, 3)
    with pytest.raises(LayoutError, match=f"L={short} um is below {LEAST_L[model]:g} um"):
        primitives.mos(canvas, model, 0.42, short)


def test_tap_strip_at_and_below_one_contact():
    least = tech.LICON + 2 * tech.TAP_ENCLOSE_LICON
    canvas = primitives.new_canvas("one")
    primitives.tap_strip(canvas, "ptap", 0, least, 0)
    licon = kdb.Region(canvas.cell.begin_shapes_rec(canvas.layers["licon"]))
    assert licon.count() == 1
    with pytest.raises(LayoutError, match="too short for a contact"):
        primitives.tap_strip(canvas, "ptap", 0, least - tech.GRID, 2000)


@pytest.mark.parametrize("w, l", [(0.4, 0.35), (0.42, 0.1), (0.4201, 0.35)])
def test_bad_sizes_refused(w, l):
    devices = [Device("MN", "nfet_01v8", "y", "a", "vss", "vss", w, l)]
    with pytest.raises(LayoutError):
        build_cell("cell", devices, ["a", "y"])


# TIE-OFFS
@pytest.mark.parametrize("model, supply", [("pfet_01v8", "vss"), ("nfet_01v8", "vdd"), ("nfet_01v8", "vss")])
def test_gate_tied_to_rail(model, supply):
    body = "vss" if model.startswith("n") else "vdd"
    other = "vdd" if supply == "vss" else "vss"
    keeper = Device("MK", model, "y", supply, body, body, 0.42, 0.5)
    layout = build_cell("cell", inverter() + [keeper], ["a", "y"])
    l2n, regions = connectivity(layout)
    tied = gate_net(layout, l2n, regions, "MK")
    assert tied == rail_net(layout, l2n, regions, supply)
    assert tied != rail_net(layout, l2n, regions, other)
    assert gate_net(layout, l2n, regions, "MN") not in (rail_net(layout, l2n, regions, "vss"),
                                                        rail_net(layout, l2n, regions, "vdd"))


def test_gate_on_far_supply_strapped_to_its_rail():
    # No PMOS has a source on vdd, so the NMOS gate reaches the vdd rail by a met3 strap
    devices = [
        Device("MN", "nfet_01v8", "y", "vdd", "vss", "vss", 0.42, 0.15),
        Device("MP", "pfet_01v8", "y", "a", "z", "vdd", 0.42, 0.15),
    ]
    layout = build_cell("cell", devices, ["a", "y", "z"])
    l2n, regions = connectivity(layout)
    assert gate_net(layout, l2n, regions, "MN") == rail_net(layout, l2n, regions, "vdd")
    assert [strap.net for strap in layout.routing.straps if strap.rail] == ["vdd"]


# LAYERS
def test_layers_read_from_kit():
    layers = tech.read_layers()
    assert set(layers) == set(tech.LAYER_NAMES)
    assert layers["met1_pin"][0] == layers["met1"][0] != layers["met2"][0]
    assert len(set(layers.values())) == len(layers)


def test_drawn_sizes_keep_rules():
    short = {rule: margin for rule, margin in tech.rule_margins().items() if margin < 0}
    assert not short


# BARE NODES AND SEARCH
def licons_between(layout, x0, x1):
    licon = kdb.Region(layout.cell.begin_shapes_rec(layout.canvas.layers["licon"]))
    return [box for box in (shape.bbox() for shape in licon.each()) if x0 < box.center().x < x1]


def test_bare_node_has_no_contact():
    devices = [
        Device("MA", "nfet_01v8", "y", "a", "m", "vss", 0.42, 0.35),
        Device("MB", "nfet_01v8", "m", "b", "vss", "vss", 0.42, 0.35),
        Device("MP", "pfet_01v8", "y", "a", "vdd", "vdd", 0.42, 0.35),
        Device("MQ", "pfet_01v8", "y", "b", "vdd", "vdd", 0.42, 0.35),
    ]
    layout = build_cell("nand", devices, ["a", "b", "y"])
    first, second = sorted(layout.rows["n"], key=lambda item: item.gate_left)
    assert second.bare_left and not second.bridged
    assert second.gate_left - first.gate_right == tech.POLY_SPACE
    assert not licons_between(layout, first.gate_right, second.gate_left)


def test_bridged_gates_share_one_contact():
    devices = [
        Device("MA", "pfet_01v8", "y", "vss", "m", "vdd", 0.42, 1.0),
        Device("MB", "pfet_01v8", "m", "vss", "vdd", "vdd", 0.42, 1.0),
        Device("MN", "nfet_01v8", "y", "a", "vss", "vss", 0.42, 0.35),
    ]
    layout = build_cell("keeper", devices, ["a", "y"])
    row = sorted(layout.rows["p"], key=lambda item: item.gate_left)
    assert row[1].bridged
    gate_columns = [column for column in layout.routing.piece_of if column[0] == "vss" and column[1] == "p"]
    assert len(gate_columns) == 1
    l2n, regions = connectivity(layout)
    assert gate_net(layout, l2n, regions, "MA") == gate_net(layout, l2n, regions, "MB") \
        == rail_net(layout, l2n, regions, "vss")


def test_same_layout_on_every_run(tmp_path):
    case = json.loads((CASES / "layout_mix.json").read_text())
    shapes = []
    for run in range(2):
        layout = build_cell(case["cell"], case["devices"], case["ports"])
        shapes.append(sorted(str(shape) for layer in layout.canvas.layout.layer_indexes()
                             for shape in layout.cell.shapes(layer).each()))
    assert shapes[0] == shapes[1]


def test_levels_between_the_rows_past_those_allowed_refused(monkeypatch):
    # A track floor this high leaves one level in each zone, fewer than the case needs
    case = json.loads((CASES / "layout_mix.json").read_text())
    layout = build_cell(case["cell"], case["devices"], case["ports"], between=None)
    monkeypatch.setattr(tech, "TRACK_LOW", layout.levels["nmos_contact"])
    with pytest.raises(LayoutError, match="levels between the contact rows"):
        build_cell(case["cell"], case["devices"], case["ports"], between=0)
    fitted = build_cell(case["cell"], case["devices"], case["ports"], between=None)
    assert sum(fitted.levels["extra"].values()) > 0
