from pathlib import Path

import pytest

from safnir import netlist
from safnir.flavour import FlavourError, check, on_clock_to_q

ROOT = Path(__file__).resolve().parents[1]
LEAD_SIZES = ROOT / "sizes" / "sar_register.toml"
STUDY_SIZES = ROOT / "sizes" / "studies" / "sar_bit_static.toml"

N = "sky130_fd_pr__nfet_01v8"
NLVT = "sky130_fd_pr__nfet_01v8_lvt"
P = "sky130_fd_pr__pfet_01v8"
PLVT = "sky130_fd_pr__pfet_01v8_lvt"


# GROUPS
@pytest.mark.parametrize("group", [
    "clock_n", "clock_p", "gate_n", "gate_p", "master_latch_n", "master_latch_p", "master_header",
    "master_restore", "master_weak", "master_cut", "master_delay_p", "master_buffer_n", "master_buffer_p", "slave_gate_n", "slave_gate_p",
    "slave_latch_n", "slave_latch_p", "slave_footer", "driver_n", "driver_p",
])
def test_clock_to_q_groups(group):
    assert on_clock_to_q(group)


@pytest.mark.parametrize("group", [
    "select_n", "select_p", "cmp_pull", "master_gate_n", "master_gate_p", "hold",
    "preset_pull", "restore_trigger", "restore_enable",
])
def test_standard_groups(group):
    assert not on_clock_to_q(group)


# DEVICES
def test_rule_kept():
    check([
        ("xc1n", NLVT, "clock_n", 0.35),
        ("xc1p", PLVT, "clock_p", 0.5),
        ("xsct", N, "select_n", 0.35),
        ("xscpt", P, "select_p", 0.35),
        ("xmw1", PLVT, "master_weak", 0.75),
    ])


def test_low_threshold_in_standard_group_refused():
    with pytest.raises(FlavourError, match="xsct: .*low-threshold.*select_n"):
        check([("xsct", NLVT, "select_n", 0.35)])


def test_low_threshold_pmos_in_standard_group_refused():
    with pytest.raises(FlavourError, match="xmgpt: .*low-threshold.*master_gate_p"):
        check([("xmgpt", PLVT, "master_gate_p", 0.5)])


def test_standard_in_clock_to_q_group_refused():
    with pytest.raises(FlavourError, match="xc1n: .*standard.*clock_n"):
        check([("xc1n", N, "clock_n", 0.35)])


def test_standard_pmos_in_clock_to_q_group_refused():
    with pytest.raises(FlavourError, match="xdbp: .*standard.*driver_p"):
        check([("xdbp", P, "driver_p", 0.5)])


def test_low_threshold_pmos_length_035_refused():
    with pytest.raises(FlavourError, match="xc1p: .*l = 0.35 um"):
        check([("xc1p", PLVT, "clock_p", 0.35)])


def test_low_threshold_pmos_length_at_limit_taken():
    check([("xc1p", PLVT, "clock_p", 0.5 - 1e-12)])


def test_unknown_model_refused():
    with pytest.raises(FlavourError, match="xc1n: model sky130_fd_pr__nfet_03v3_nvt"):
        check([("xc1n", "sky130_fd_pr__nfet_03v3_nvt", "clock_n", 0.5)])


def test_every_fault_reported():
    with pytest.raises(FlavourError) as caught:
        check([("xsct", NLVT, "select_n", 0.35), ("xc1n", N, "clock_n", 0.35)])
    assert "xsct" in str(caught.value) and "xc1n" in str(caught.value)


# STATIC-MASTER STUDY
STATIC_PULL_UP = ["xsel.xpbf", "xsel.xpcf", "xsel.xpct", "xsel.xpsf", "xsel.xpst", "xsel.xsef", "xsel.xset"]


@pytest.mark.parametrize("cell", ["sar_bit_static", "sar_bit_static_set"])
def test_static_master_study_refused(tmp_path, cell):
    out, devices = netlist.build(cell, (LEAD_SIZES, STUDY_SIZES), out=tmp_path / f"{cell}.spice", study=True)
    with pytest.raises(FlavourError) as caught:
        check([(device.name, device.model, device.group, device.l_nm / 1000) for device in devices])

    faults = str(caught.value).removeprefix("flavour rule broken: ").split("; ")
    assert sorted(fault.split(":")[0] for fault in faults) == STATIC_PULL_UP
    assert all("low-threshold but group static_pull_up is off the clock-to-Q path" in fault for fault in faults)
    assert out.read_text().splitlines()[1].startswith("* study cell, never signed off: flavour rule broken")
