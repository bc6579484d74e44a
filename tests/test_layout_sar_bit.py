from pathlib import Path

import klayout.db as kdb
import pytest

from safnir import sizes
from safnir.layout import build_cell, rows, sar_bit, tech
from safnir.layout.__main__ import main

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "sar_register.toml"


@pytest.fixture(scope="module", params=sorted(sar_bit.TABLES))
def cell(request):
    # A short annealing run from one seed is enough for checks of what is drawn; the height is
    # left free, since the fixed one may need the full search
    patch = pytest.MonkeyPatch()
    patch.setattr(rows, "SEARCH_SEEDS", rows.SEARCH_SEEDS[:1])
    patch.setattr(rows, "SEARCH_STEPS_PER_DEVICE", 20)
    devices = sar_bit.devices(sizes.load(SIZES, sar_bit.CELL), sar_bit.TABLES[request.param])
    layout = build_cell(request.param, devices, sar_bit.PORTS, weights=sar_bit.WIRE_WEIGHTS, fold=sar_bit.FOLD,
                        through=sar_bit.THROUGH)
    patch.undo()
    return devices, layout


def region(layout, key):
    return kdb.Region(layout.cell.begin_shapes_rec(layout.canvas.layers[key])).merged()


# GATES
def test_every_device_drawn_at_its_size(cell):
    devices, layout = cell
    gates = region(layout, "diff") & region(layout, "poly")
    nwell, lvtn = region(layout, "nwell"), region(layout, "lvtn")
    fingers = {}
    for kind, row in layout.rows.items():
        for item in row:
            # An NMOS and a PMOS gate may share a left edge
            shape = next(s for s in gates.each_merged() if s.bbox().left == item.gate_left
                         and (kdb.Region(s) - nwell).is_empty() == (kind == "p"))
            assert shape.is_box()
            box = kdb.Region(shape)
            polarity = "p" if (box - nwell).is_empty() else "n"
            name = item.device.name.split(".")[0]
            fingers.setdefault(name, []).append((shape.bbox().height(), shape.bbox().width(),
                                                 polarity, (box - lvtn).is_empty()))
    drawn = {}
    for name, shapes in fingers.items():
        assert len(set(shapes)) == 1, f"{name} has fingers of unequal size"
        w, l, polarity, lvt = shapes[0]
        drawn[name] = (w * len(shapes), l, polarity, lvt)
    wanted = {d.name: (tech.dbu(d.w), tech.dbu(d.l), tech.MODELS[d.model][0], tech.MODELS[d.model][1])
              for d in devices}
    assert drawn == wanted
    assert gates.count() == sum(len(shapes) for shapes in fingers.values())


def test_fingers_no_wider_than_the_fold(cell):
    _, layout = cell
    for kind, row in layout.rows.items():
        limit = sar_bit.FOLD.get(kind)
        if limit is not None:
            assert max(item.spec.w for item in row) <= tech.dbu(limit)


# PORTS
def test_every_port_labelled_on_metal(cell):
    _, layout = cell
    found = set()
    for metal in ("met1", "met2", "met4"):
        shapes = region(layout, metal)
        pins = region(layout, f"{metal}_pin")
        labels = layout.cell.shapes(layout.canvas.layers[f"{metal}_label"])
        for text in labels.each():
            point = text.text.trans.disp
            spot = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if not (spot & shapes).is_empty() and not (spot & pins).is_empty():
                found.add(text.text.string)
    assert set(sar_bit.PORTS) <= found


def test_rails_span_the_cell(cell):
    _, layout = cell
    met1 = region(layout, "met1")
    for y0 in (0, layout.height - tech.RAIL_HEIGHT):
        rail = kdb.Region(kdb.Box(0, y0, layout.width, y0 + tech.RAIL_HEIGHT))
        assert (rail - met1).is_empty()


def test_clock_and_preset_run_through(cell):
    _, layout = cell
    met4 = region(layout, "met4")
    for net in sar_bit.THROUGH:
        y = layout.levels["lines"][net]
        line = kdb.Region(kdb.Box(0, y - tech.LINE // 2, layout.width, y + tech.LINE // 2))
        assert (line - met4).is_empty()


def test_nothing_drawn_outside_the_cell(cell):
    _, layout = cell
    assert layout.cell.bbox() == kdb.Box(0, 0, layout.width, layout.height)


def test_preset_pull_on_its_rail(cell):
    devices, layout = cell
    wanted = "mf" if layout.name == sar_bit.CELL_SET else "mt"
    assert next(d.d for d in devices if d.name == "xpd1") == wanted


# COMMAND LINE
def test_unknown_kit_writes_nothing(tmp_path):
    target = tmp_path / "sar_bit.gds"
    assert main([sar_bit.CELL, "--sizes", str(SIZES), "--out", str(target), "--kit", "nokit"]) == 2
    assert not target.exists()
