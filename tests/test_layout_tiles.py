from pathlib import Path

import pytest

from safnir.layout import Device, LayoutError, sar_bit, tiles, write_gds

ROOT = Path(__file__).resolve().parents[1]


def inverter(name, path, p_width):
    devices = [
        Device("MN", "nfet_01v8", "y", "a", "vss", "vss", 0.42, 0.15),
        Device("MP", "pfet_01v8", "y", "a", "vdd", "vdd", p_width, 0.15),
        Device("MM", "nfet_01v8", "m", "y", "vss", "vss", 0.42, 0.15),
        Device("MQ", "nfet_01v8", "q", "m", "vss", "vss", 0.42, 0.15),
    ]
    write_gds(name, devices, ["a", "q"], path)
    return path


def test_netlist_names_each_slice_and_row():
    text = tiles.spice(sar_bit.PORTS)
    lines = text.splitlines()
    assert [line.split()[-1] for line in lines if line.startswith("x")] == ["sar_bit", "sar_bit_set"] * 2
    assert lines[1].split()[2:] == tiles.tile_ports(sar_bit.PORTS)
    assert lines[2].split() == ["x0", "clk_0", "preset_n_0", "nz_0", "cmp_0", "b_up_0", "b_up_n_0", "b_0", "b_n_0",
                                "vdd", "vss", "sar_bit"]
    assert lines[5].split()[1:3] == ["clk_1", "preset_n_1"] and lines[5].split()[-1] == "sar_bit_set"


def test_committed_netlist_is_current(tmp_path):
    assert tiles.main(["--spice", str(tmp_path / "tiles.spice")]) == 0
    assert (tmp_path / "tiles.spice").read_text() == (ROOT / "cells" / "sar_bit_tiles.spice").read_text()
    assert (ROOT / "cells" / "sar_bit_tiles.spice").read_text() == tiles.spice(sar_bit.PORTS)


def test_slices_of_unequal_height_refused(tmp_path):
    low = inverter("low", tmp_path / "low.gds", 0.84)
    high = inverter("high", tmp_path / "high.gds", 2.0)
    with pytest.raises(LayoutError, match="differ in height"):
        tiles.build(low, high, ["a", "q", "vdd", "vss"])


def test_only_ports_keep_their_names(tmp_path):
    left = inverter("one", tmp_path / "one.gds", 0.84)
    layout, top, names = tiles.build(left, left, ["a", "q", "vdd", "vss"])
    found = set()
    for layer in layout.layer_indexes():
        for shape in top.shapes(layer).each():
            if shape.is_text():
                found.add(shape.text_string)
    assert names == ["one"] * 4
    assert {"a_0", "a_3", "q_1", "vdd", "vss"} <= found
    assert not {"y", "m", "a", "q"} & found


def test_slices_of_other_names_refused(tmp_path):
    low = inverter("low", tmp_path / "low.gds", 0.84)
    assert tiles.main([str(low), str(low), "--out", str(tmp_path / "tiles.gds")]) == 2
    assert not (tmp_path / "tiles.gds").exists()
