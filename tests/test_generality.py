import json
import math

import numpy as np
import pytest

from waves import steps

from safnir import generality

VDD = 0.6
STEP = 4e-9


# SYNTHETIC WAVES

def inverter_waves():
    # in rises at 1 us and falls at 3 us; out falls 20 ns and rises 50 ns later; the supply
    # draws 2 pA while in is low and 3 pA while it is high
    time = np.arange(0, 5e-6, STEP)
    source = steps(time, 0, [(1e-6, 1), (3e-6, 0)])
    return {"time": time, "vdd": np.full_like(time, VDD), "in": source,
            "out": steps(time, 1, [(1.02e-6, 0), (3.05e-6, 1)]),
            "vdd_current": np.where(source > VDD / 2, -3e-12, -2e-12)}


PLAN = generality.Plan([("in", "out")], {"low": (0.5e-6, 0.9e-6), "high": (2.5e-6, 2.9e-6)}, (0.5e-6, 4.5e-6, 1))


def figures(first_ns=20.0, second_ns=50.0, low_pa=2.0, high_pa=3.0, energy_fj=10.0):
    return generality.Figures({("in", "out", 1e-6): first_ns * 1e-9, ("in", "out", 3e-6): second_ns * 1e-9},
                              energy_fj * 1e-15, {"low": low_pa * 1e-12, "high": high_pa * 1e-12})


# PLANS

def test_plan_read_from_echo_lines(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.control\ntran 1n 5u 0 1n\necho held low 0.5e-6 0.9e-6 > windows.txt\n"
                    "echo energy 0.5e-6 4.5e-6 1 >> windows.txt\necho edge IN out >> windows.txt\n.endc\n.end\n")
    plan = generality.read_plan(deck)
    assert plan.edges == [("in", "out")]
    assert plan.held == {"low": (0.5e-6, 0.9e-6)}
    assert plan.energy == (0.5e-6, 4.5e-6, 1)


@pytest.mark.parametrize("line", ["echo held low 0.5e-6 > windows.txt", "echo energy 0 1u 1 >> windows.txt",
                                  "echo edge in >> windows.txt", "echo held low x 1e-6 > windows.txt"])
def test_garbled_window_refused(tmp_path, line):
    deck = tmp_path / "deck.sp"
    deck.write_text(f"* deck\n.control\n{line}\n.endc\n.end\n")
    with pytest.raises(generality.GeneralityError, match="cannot read the window"):
        generality.read_plan(deck)


def test_switching_deck_without_windows_refused(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nvdd vdd 0 {vdd}\nvin in 0 PULSE(0 {vdd} 1u 10n 10n 1u 2u)\n"
                    "x1 in out vdd 0 inverter_standard\n.control\ntran 1n 4u\n.endc\n.end\n")
    with pytest.raises(generality.GeneralityError, match="names no edge"):
        generality.read_plan(deck)


def test_constant_deck_reads_its_operating_point(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\nvdd vdd 0 {vdd}\nx1 vdd 0 0 off_stack2_standard\n.control\ntran 1n 4u\n.endc\n.end\n")
    plan = generality.read_plan(deck)
    assert plan.held == {"operating_point": (0.0, 0.0)} and not plan.edges and plan.energy is None


def test_missing_deck_refused(tmp_path):
    with pytest.raises(generality.GeneralityError, match="no deck"):
        generality.read_plan(tmp_path / "none.sp")


# SIMULATED FIGURES

def test_simulated_figures_by_hand():
    found = generality.simulated_figures("inverter", PLAN, inverter_waves(), VDD)
    assert found.delays == pytest.approx({("in", "out", 1e-6): 20e-9, ("in", "out", 3e-6): 50e-9}, abs=1e-15)
    assert found.leakage == pytest.approx({"low": 2e-12, "high": 3e-12}, rel=1e-9)
    # 2 pA for 2.5 us and 3 pA for 1.5 us at 0.6 V, with the current stepping at the edges
    assert found.energy_j == pytest.approx(VDD * (2e-12 * 2.5e-6 + 3e-12 * 1.5e-6), rel=0.01)


def test_edge_ends_at_the_next_change_of_any_input():
    # another input changes 10 ns after the first edge, before out crosses at 20 ns
    found = generality.simulated_figures("inverter", PLAN, inverter_waves(), VDD, (1e-6, 1.01e-6, 3e-6))
    assert found.delays == pytest.approx({("in", "out", 3e-6): 50e-9}, abs=1e-15)


def test_held_state_at_time_zero_reads_the_operating_point():
    plan = generality.Plan([], {"dc": (0.0, 0.0)}, None)
    assert generality.simulated_figures("stack", plan, inverter_waves(), VDD).leakage == {"dc": 2e-12}


@pytest.mark.parametrize("column", ["out", "vdd_current", "time"])
def test_missing_column_fails_with_the_circuit_name(column):
    waves = inverter_waves()
    del waves[column]
    with pytest.raises(generality.GeneralityError, match="inverter: ngspice gave no usable"):
        generality.simulated_figures("inverter", PLAN, waves, VDD)


def test_garbled_column_fails_with_the_circuit_name():
    waves = inverter_waves()
    waves["out"][5] = math.nan
    with pytest.raises(generality.GeneralityError, match="inverter: ngspice gave no usable out"):
        generality.simulated_figures("inverter", PLAN, waves, VDD)


def test_empty_output_fails(tmp_path):
    (tmp_path / "generality.txt").write_text("")
    with pytest.raises(Exception, match="generality.txt"):
        generality.read_wrdata(tmp_path / "generality.txt", ["inverter:vdd"])


# COMPARISON

def test_error_just_around_the_row_limit():
    assert generality.error_pct(125.1, 100.0, "delay") == pytest.approx(25.1, rel=1e-12)
    assert generality.error_pct(124.9, 100.0, "delay") == pytest.approx(24.9, rel=1e-12)
    assert generality.error_pct(100.0, 125.1, "delay") == pytest.approx(100 * 25.1 / 125.1, rel=1e-12)


@pytest.mark.parametrize("estimated, simulated", [(1.0, 0.0), (1.0, -1.0), (1.0, math.nan), (math.inf, 1.0)])
def test_unusable_figure_fails(estimated, simulated):
    with pytest.raises(generality.GeneralityError):
        generality.error_pct(estimated, simulated, "delay")


@pytest.mark.parametrize("first_ns, second_ns, worst, error", [(30.0, 50.0, 1e-6, 50.0), (20.0, 70.0, 3e-6, 40.0)])
def test_worst_edge_in_both_orders(first_ns, second_ns, worst, error):
    found, problems = generality.compare("inverter", figures(first_ns, second_ns), figures())
    assert not problems
    assert found["delay"][0] == pytest.approx(error, rel=1e-12)
    assert found["delay"][1][2] == worst


@pytest.mark.parametrize("low_pa, high_pa, worst, error", [(2.6, 3.3, "low", 30.0), (2.2, 4.2, "high", 40.0)])
def test_worst_state_in_both_orders(low_pa, high_pa, worst, error):
    found, problems = generality.compare("inverter", figures(low_pa=low_pa, high_pa=high_pa), figures())
    assert not problems
    assert found["leakage"][0] == pytest.approx(error, rel=1e-9)
    assert found["leakage"][1] == worst


def test_edge_missing_on_one_side_prints_no_delay():
    simulated = figures()
    del simulated.delays[("in", "out", 3e-6)]
    found, problems = generality.compare("inverter", figures(), simulated)
    assert "delay" not in found and "energy" in found and "leakage" in found
    assert any("inverter delay" in problem for problem in problems)


def test_lost_write_prints_no_delay():
    found, problems = generality.compare("inverter", figures(second_ns=math.inf), figures())
    assert "delay" not in found
    assert any("lost write" in problem for problem in problems)


# SHARED RUN

def test_tagged_deck_keeps_ground_and_renames_the_rest(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.option gmin=1e-15\nvdd vdd 0 {vdd}\nvin in gnd PULSE(0 {vdd} 1u 10n 10n 1u 2u)\n"
                    ".subckt inverter a y vdd vss\nxn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35\n.ends\n"
                    "x1 in out vdd 0 inverter\nx2 out out2 vdd 0 shared\ncout out 0 5f\n.control\ntran 1n 4u\n.endc\n")
    lines = generality.tagged(deck, "inv")
    assert lines == ["vinv_dd inv_vdd 0 {vdd}", "vinv_in inv_in gnd PULSE(0 {vdd} 1u 10n 10n 1u 2u)",
                     ".subckt inv_inverter a y vdd vss", "xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35",
                     ".ends", "xinv_1 inv_in inv_out inv_vdd 0 inv_inverter", "xinv_2 inv_out inv_out2 inv_vdd 0 shared",
                     "cinv_out inv_out 0 5f"]


# TABLE

def write_figures(folder, error_pct, points=generality.POINTS):
    for point in points:
        (folder / point).mkdir(parents=True, exist_ok=True)
        (folder / point / "generality_figures.json").write_text(json.dumps([
            {"circuit": "nand2_standard", "kind": "delay", "error_pct": error_pct, "estimated": 1e-9,
             "simulated": 1e-9, "worst": "edge"}]))


@pytest.mark.parametrize("error_pct, within", [(10.0, "8 and 8 of 8"), (10.1, "0 and 8 of 8"), (25.1, "0 and 0 of 8")])
def test_table_counts_at_the_limits(tmp_path, error_pct, within):
    write_figures(tmp_path / "before", 1.0)
    write_figures(tmp_path / "after", error_pct)
    text = generality.table(generality.read_figures(tmp_path / "before"), generality.read_figures(tmp_path / "after"), "t")
    assert f"before 8 and 8 of 8, after {within}." in text


def test_table_point_missing_fails(tmp_path):
    write_figures(tmp_path, 1.0, generality.POINTS[:-1])
    with pytest.raises(generality.GeneralityError, match="no figures of point ff_70c_0v6"):
        generality.read_figures(tmp_path)


def test_table_garbled_figures_fail(tmp_path):
    write_figures(tmp_path, 1.0)
    (tmp_path / "tt" / "generality_figures.json").write_text("[{")
    with pytest.raises(generality.GeneralityError, match="tt"):
        generality.read_figures(tmp_path)


# COMMAND LINE

def test_command_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert generality.main([]) == 1
    message = capsys.readouterr().err
    assert "generality:" in message and "SIGNOFF_NETLIST" in message and "SIGNOFF_VDD" in message
