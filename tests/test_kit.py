import pytest

from safnir import netlist
from safnir.kit import KitError, kit


# KIT NAME
def test_unknown_kit_refused():
    with pytest.raises(KitError, match=r"kit 'nokit' is not supported; the known kit is sky130"):
        kit("nokit")


def test_unknown_kit_refused_before_writing(tmp_path, capsys):
    out = tmp_path / "sar_bit.spice"
    assert netlist.main(["sar_bit", "--kit", "nokit", "--out", str(out)]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# KIT FILES
def test_kit_paths():
    found = kit("sky130")
    assert found.process == "sky130A"
    assert found.xschemrc.is_file()
    assert (found.symbols / "pfet_01v8_lvt.sym").is_file()


def test_pdk_root_unset_refused(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        kit("sky130")


def test_missing_kit_files_refused(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="lacks .*xschemrc"):
        kit("sky130")


def test_missing_symbol_refused(monkeypatch, tmp_path):
    folder = tmp_path / "sky130A" / "libs.tech" / "xschem"
    (folder / "sky130_fd_pr").mkdir(parents=True)
    (folder / "xschemrc").write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="nfet_01v8.sym"):
        kit("sky130")
