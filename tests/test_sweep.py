from pathlib import Path

import numpy as np
import pytest

from safnir import fit, sweep

ROOT = Path(__file__).resolve().parents[1]
MODELS = "/pdk/sky130A/libs.tech/combined/sky130.lib.spice"


# SWEEP POINTS

def test_curves_in_deck_order():
    curves = sweep.curves()
    assert len(curves) == 720
    assert [curve.index for curve in curves] == list(range(1, 721))
    assert len({(curve.device, curve.l_um, curve.w_um, curve.vds_v) for curve in curves}) == 720


def test_vgs_points_hold_the_off_and_on_points():
    vgs = sweep.vgs_points()
    assert len(vgs) == 241
    assert (vgs[0], vgs[-1]) == (-0.4, 0.8)
    assert 0.0 in vgs.tolist() and 0.6 in vgs.tolist()
    assert np.all(np.diff(vgs) > 0)


# DECKS

@pytest.mark.parametrize("corner", sweep.CORNERS)
@pytest.mark.parametrize("temp_c", sweep.TEMPERATURES_C)
def test_deck_of_each_corner(corner, temp_c):
    lines = sweep.deck(corner, temp_c, MODELS).splitlines()
    assert lines[0].startswith("* ")
    assert f".lib {MODELS} {corner}" in lines
    assert [line for line in lines if line.startswith(".lib")] == [f".lib {MODELS} {corner}"]
    assert ".option gmin=1e-15" in lines
    assert f".temp {temp_c}" in lines
    assert "set num_threads=1" in lines[lines.index(".control"):]
    assert lines[-1] == ".end"

    instances = [line.split()[0] for line in lines if line.startswith("x")]
    assert instances == [f"x{curve.index}" for curve in sweep.curves()]


def test_deck_biases():
    lines = sweep.deck("tt", 27, MODELS).splitlines()
    sources = {line.split()[0]: line.split() for line in lines if line.startswith("vd")}
    instances = {line.split()[0]: line.split() for line in lines if line.startswith("x")}
    for curve in sweep.curves():
        drain = float(sources[f"vd{curve.index}"][3])
        words = instances[f"x{curve.index}"]
        assert words[5] == f"sky130_fd_pr__{curve.device}"
        assert f"w={curve.w_um:g}" in words and f"l={curve.l_um:g}" in words
        if sweep.is_pmos(curve.device):
            assert drain == pytest.approx(sweep.SUPPLY_V - curve.vds_v)
            assert words[2:5] == ["gp", "sup", "sup"]
        else:
            assert drain == pytest.approx(curve.vds_v)
            assert words[2:5] == ["g", "0", "0"]


def test_spiceinit():
    lines = sweep.SPICEINIT.splitlines()
    assert "set num_threads=1" in lines
    assert "set ngbehavior=hsa" in lines


# KIT

def test_unknown_kit_refused_before_writing(tmp_path, capsys):
    assert sweep.main(["--kit", "nokit", "--out", str(tmp_path / "sweeps")]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# NGSPICE OUTPUT

def wrdata(path, rows=None):
    vgs = sweep.vgs_points()[:rows]
    curves = sweep.curves()
    data = np.column_stack([vgs] + [np.full(len(vgs), -1e-9 * curve.index) for curve in curves])
    header = " ".join(["v-sweep"] + [f"i(vd{curve.index})" for curve in curves])
    np.savetxt(path, data, header=header, comments="", fmt="%.10e")
    return path


def test_currents_read_with_drain_sign(tmp_path):
    vgs, currents = sweep.read_currents(wrdata(tmp_path / "currents.txt"))
    assert len(vgs) == 241
    for curve in sweep.curves():
        expected = 1e-9 * curve.index * (-1 if sweep.is_pmos(curve.device) else 1)
        assert currents[curve][0] == pytest.approx(expected)


def test_short_ngspice_output_refused(tmp_path):
    with pytest.raises(sweep.SweepError, match="100 rows where 241 VGS points were swept"):
        sweep.read_currents(wrdata(tmp_path / "currents.txt", rows=100))


def test_missing_operating_point_refused():
    with pytest.raises(sweep.SweepError, match="ngspice printed no"):
        sweep.read_capacitances("capacitances vgs0\ncapacitances vgs1\n")


# FILES FOR THE FIT

def test_written_corner_read_by_fit(tmp_path):
    vgs = sweep.vgs_points()
    currents = {curve: 1e-12 * curve.index * np.exp(vgs / 0.04) for curve in sweep.curves()}
    capacitances = {(curve.device, curve.l_um, curve.w_um): (0.008, 0.011, 1e-15 * curve.w_um)
                    for curve in sweep.curves() if curve.vds_v == sweep.CAP_VDS_V}
    sweep.write_corner(tmp_path, vgs, currents, capacitances)

    for device in sweep.DEVICES:
        read_vgs, curves = fit.read_sweep(tmp_path / f"{device}.csv")
        caps = fit.read_capacitances(tmp_path / f"{device}_caps.csv")
        assert read_vgs.tolist() == vgs.tolist()
        assert len(curves) == len(sweep.LENGTHS_UM) * len(sweep.WIDTHS_UM)
        assert set(caps) == set(curves)
        for curve in sweep.curves():
            if curve.device == device:
                assert curves[(curve.l_um, curve.w_um)][curve.vds_v] == pytest.approx(currents[curve], rel=1e-8)


# COVERAGE
# Every finger of the signed-off slices lies on the swept widths, and its length is swept or
# is a stack of 1 um devices.
@pytest.mark.parametrize("cell", ["sar_bit", "sar_bit_set"])
def test_slice_fingers_are_swept(cell):
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    sizes = {tuple(float(word.split("=")[1]) for word in line.split() if word.startswith(("w=", "l=")))
             for line in text.splitlines() if "sky130_fd_pr__" in line}
    assert sizes
    for w_um, l_um in sizes:
        assert w_um in sweep.WIDTHS_UM
        assert l_um in sweep.LENGTHS_UM or (l_um > max(sweep.LENGTHS_UM) and float(l_um).is_integer())


# RUN FOLDER
class Finished:
    def __init__(self, stdout):
        self.returncode, self.stdout, self.stderr = 0, stdout, ""


def test_run_without_hsa_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep.subprocess, "run", lambda *args, **kwargs: Finished("sweep done\n"))
    with pytest.raises(sweep.SweepError, match="did not take ngbehavior=hsa"):
        sweep.run_corner("tt", 27, "/pdk/models.spice", tmp_path)
    assert [path.name for path in tmp_path.iterdir()] == ["tt_27c.failed"]


def test_run_without_its_end_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(sweep.subprocess, "run", lambda *args, **kwargs: Finished(sweep.HSA_NOTE + "\n"))
    with pytest.raises(sweep.SweepError, match="ngspice failed"):
        sweep.run_corner("tt", 27, "/pdk/models.spice", tmp_path)
    assert not (tmp_path / "tt_27c").exists()
