import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from waves import steps

from safnir import crosscheck, standby
from safnir.measure import MeasureError, read_wrdata

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.6
STEP = 4e-9  # coarse against the 10 ns edges, so that crossings fall between samples
SIGNOFF = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_PROCESS", "SIGNOFF_TEMP", "SIGNOFF_VDD")


# SYNTHETIC WAVES

def clock_and_b():
    # rising edges at 1.005, 3.005 and 5.005 us; b rises 20 ns after the first and falls after
    # the falling edge that follows the second
    time = np.arange(0, 7e-6, STEP)
    clk = steps(time, 0, [(1.005e-6, 1), (2.005e-6, 0), (3.005e-6, 1), (4.005e-6, 0), (5.005e-6, 1), (6.005e-6, 0)])
    return {"time": time, "clk": clk, "b": steps(time, 0, [(1.025e-6, 1), (4.2e-6, 0)])}


def master_phases():
    # low phases from 1.005, 3.005 and 5.005 us; the master flips in the first (cmp changes at
    # 1.015 us, mt crosses at 1.070 us, mf at 1.122 us) and flips back in the third, under preset
    time = np.arange(0, 6.5e-6, STEP)
    clk = steps(time, 1, [(1.005e-6, 0), (2.005e-6, 1), (3.005e-6, 0), (4.005e-6, 1), (5.005e-6, 0), (6.005e-6, 1)])
    return {"time": time, "clk": clk, "preset_n": steps(time, 1, [(4.5e-6, 0)]),
            "nz": np.full_like(time, VDD), "b_up": np.zeros_like(time),
            "cmp": steps(time, 0, [(1.015e-6, 1), (3.3e-6, 0)]),
            "mt": steps(time, 1, [(1.070e-6, 0), (5.5e-6, 1)], edge=100e-9),
            "mf": steps(time, 0, [(1.122e-6, 1), (5.5e-6, 0)], edge=200e-9)}


EDGES = (2.505e-6, 3.505e-6)
STATES = ("one_clock_low", "zero_clock_high")


def figures(clock_to_b_ns=20.0, capture_ns=100.0, energy_fj=50.0, leakage_na=(1.0, 2.0), settled_ns=150.0):
    """Two events of each kind, the second the worst, and two held states."""
    return crosscheck.Figures({EDGES[0]: 5e-9, EDGES[1]: clock_to_b_ns * 1e-9},
                              {EDGES[0] - 0.5e-6: 10e-9, EDGES[1] - 0.5e-6: capture_ns * 1e-9},
                              {EDGES[0] - 0.5e-6: 20e-9, EDGES[1] - 0.5e-6: settled_ns * 1e-9},
                              energy_fj * 1e-15, {name: value * 1e-9 for name, value in zip(STATES, leakage_na)})


# ERROR AND WORST

def test_error_just_around_the_row_limit():
    assert crosscheck.error_pct(125.1, 100.0, "delay") == pytest.approx(25.1, rel=1e-12)
    assert crosscheck.error_pct(124.9, 100.0, "delay") == pytest.approx(24.9, rel=1e-12)


def test_error_is_taken_against_ngspice():
    assert crosscheck.error_pct(100.0, 125.1, "delay") == pytest.approx(100 * 25.1 / 125.1, rel=1e-12)


@pytest.mark.parametrize("estimate, simulated", [(1.0, 0.0), (1.0, -2.0), (1.0, math.nan), (1.0, math.inf),
                                                 (math.nan, 1.0)])
def test_error_of_an_unusable_figure_fails(estimate, simulated):
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.error_pct(estimate, simulated, "delay")


@pytest.mark.parametrize("values", [{1e-6: 3.0, 2e-6: 7.0}, {2e-6: 7.0, 1e-6: 3.0}])
def test_worst_is_taken_in_either_order(values):
    assert crosscheck.worst(values, "capture") == 7.0


def test_worst_of_nothing_fails():
    with pytest.raises(crosscheck.CrosscheckError):
        crosscheck.worst({}, "capture")


# COMPARISON

@pytest.mark.parametrize("clock_to_b_ns, capture_ns, expected", [(30.0, 110.0, 50.0), (22.0, 140.0, 40.0)],
                         ids=["clock_to_b_worse", "capture_worse"])
def test_delay_error_is_the_worse_of_both_kinds(clock_to_b_ns, capture_ns, expected):
    rows, result, errors, problems = crosscheck.compare(figures(clock_to_b_ns, capture_ns), figures())
    assert not problems
    assert result["delay_error_pct"] == pytest.approx(expected, rel=1e-12)
    assert errors["clock_to_b"] == pytest.approx(100 * (clock_to_b_ns - 20) / 20, rel=1e-12)
    assert errors["capture"] == pytest.approx(100 * (capture_ns - 100) / 100, rel=1e-12)
    assert result["energy_error_pct"] == 0
    assert result["leakage_error_pct"] == 0
    assert result["settled_error_pct"] == 0


@pytest.mark.parametrize("ours, theirs, expected", [(187.65, 150.0, 25.1), (150.0, 187.65, 100 * 37.65 / 187.65),
                                                     (112.65, 150.0, 24.9)])
def test_settled_error_of_the_worst_capture(ours, theirs, expected):
    rows, result, errors, problems = crosscheck.compare(figures(settled_ns=ours), figures(settled_ns=theirs))
    assert not problems
    assert result["settled_error_pct"] == pytest.approx(expected, rel=1e-9)
    assert "delay_error_pct" in result


def test_settled_capture_lost_in_the_estimate_prints_no_figure():
    predicted = figures()
    predicted.capture_settled[EDGES[1] - 0.5e-6] = math.inf
    rows, result, errors, problems = crosscheck.compare(predicted, figures())
    assert "settled_error_pct" not in result
    assert any("settled" in problem for problem in problems)
    assert "delay_error_pct" in result


def test_lost_timing_still_judges_energy_and_leakage():
    simulated = figures(energy_fj=40.0, leakage_na=(1.0, 2.5))
    simulated.clock_to_b = {EDGES[0]: 5e-9, 4.505e-6: 20e-9}
    rows, result, errors, problems = crosscheck.compare(figures(), simulated)
    assert "delay_error_pct" not in result
    assert len(problems) == 1
    assert "3.505" in problems[0] and "4.505" in problems[0]
    assert result["energy_error_pct"] == pytest.approx(25.0, rel=1e-12)
    assert result["leakage_error_pct"] == pytest.approx(20.0, rel=1e-12)


def test_different_held_states_leave_leakage_out():
    simulated = figures()
    simulated.leakage["preset_clock_high"] = 3e-9
    rows, result, errors, problems = crosscheck.compare(figures(), simulated)
    assert "leakage_error_pct" not in result
    assert any("held states" in problem for problem in problems)
    assert set(result) == {"delay_error_pct", "settled_error_pct", "energy_error_pct"}


def test_leakage_returned_into_vdd_is_reported_as_a_problem():
    simulated = figures(leakage_na=(-1.0, -2.0))
    rows, result, errors, problems = crosscheck.compare(figures(), simulated)
    assert "leakage_error_pct" not in result
    assert any("leakage" in problem for problem in problems)
    lines, detail = crosscheck.report(rows, result, errors, figures(), simulated, [])
    assert not any(line.startswith("leakage_error_pct") for line in lines)


# SIMULATED FIGURES

def test_clock_to_b_counts_only_a_change_before_the_falling_edge():
    found = crosscheck.clock_to_b(clock_and_b(), VDD)
    assert list(found) == [pytest.approx(1.005e-6, abs=1e-15)]
    assert list(found.values()) == [pytest.approx(20e-9, abs=1e-15)]


def test_capture_runs_from_the_data_change_to_the_later_rail():
    found, settled = crosscheck.captures(master_phases(), VDD)
    assert list(found) == [pytest.approx(1.005e-6, abs=1e-15)]
    assert list(found.values()) == [pytest.approx(1.122e-6 - 1.015e-6, abs=1e-15)]


def test_settled_capture_by_hand():
    # mt falls over 100 ns centred on 1.070 us and is within 60 mV of 0 at 1.110 us; mf rises
    # over 200 ns centred on 1.122 us and is within 60 mV of 0.6 V at 1.202 us
    found, settled = crosscheck.captures(master_phases(), VDD)
    assert list(settled) == [pytest.approx(1.005e-6, abs=1e-15)]
    assert list(settled.values()) == [pytest.approx(1.202e-6 - 1.015e-6, abs=1e-12)]


@pytest.mark.parametrize("rail", ["mf", "mt"])
def test_rail_that_never_crosses_fails(rail):
    waves = master_phases()
    waves[rail] = np.full_like(waves["time"], VDD if rail == "mt" else 0.0)
    with pytest.raises(crosscheck.CrosscheckError, match="never crosses"):
        crosscheck.captures(waves, VDD)


def test_energy_per_cycle_is_worked_by_hand():
    # 100 nA drawn at 0.6 V for 10 us is 600 fJ, over 10 cycles; ngspice gives the drawn current negative
    time = np.linspace(0, 10e-6, 101)
    waves = {"time": time, "vdd": np.full_like(time, VDD), "vdd_current": np.full_like(time, -100e-9)}
    assert crosscheck.energy_per_cycle(waves, 0.0, 10e-6, 10) == pytest.approx(60e-15, rel=1e-12)


# DECKS

def test_control_free_keeps_only_the_circuit():
    text = (CASES / "crosscheck_deck.sp").read_text()
    assert crosscheck.control_free(text).strip().splitlines() == [
        ".option gmin=1e-15", "vdd vdd 0 {vdd}", ".subckt inverter a y vdd vss",
        "xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35", ".ends"]


def test_tran_line_is_found_or_missed():
    path = CASES / "crosscheck_deck.sp"
    text = path.read_text()
    assert crosscheck.tran_line(text, path) == "tran 5n 15.2u 0 5n"
    with pytest.raises(crosscheck.CrosscheckError, match="no tran line"):
        crosscheck.tran_line(crosscheck.control_free(text), path)


# COMMAND LINE

def test_command_refuses_to_run_outside_signoff(monkeypatch, capsys):
    for name in SIGNOFF:
        monkeypatch.delenv(name, raising=False)
    assert crosscheck.main(["sar_bit"]) == 1
    message = capsys.readouterr().err
    for name in SIGNOFF:
        assert name in message


@pytest.mark.parametrize("case, message", [
    (None, "no waveform file"),
    pytest.param("crosscheck_timing_empty.txt", "expected 22 columns",
                 marks=pytest.mark.filterwarnings("ignore:loadtxt")),
    ("crosscheck_timing_garbled.txt", "unreadable"),
], ids=["missing", "empty", "garbled"])
def test_bad_timing_waves_stop_the_command(case, message, tmp_path, monkeypatch, capsys):
    # ngspice is not run, so the folder holds only the case's own waveform file
    monkeypatch.setattr(crosscheck, "run_deck", lambda *arguments: None)
    environment = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cell.spice",
                   "SIGNOFF_PROCESS": "tt", "SIGNOFF_TEMP": "27", "SIGNOFF_VDD": "0.6"}
    for name, value in environment.items():
        monkeypatch.setenv(name, value)
    if case:
        shutil.copy(CASES / case, tmp_path / "crosscheck_timing.txt")
    assert crosscheck.main(["sar_bit"]) == 1
    assert message in capsys.readouterr().err


@pytest.mark.parametrize("case", ["crosscheck_timing_absent.txt", "crosscheck_timing_garbled.txt"])
def test_bad_timing_file_fails_to_read(case):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / case, crosscheck.TIMING_COLUMNS)


def test_garbled_window_line_fails():
    with pytest.raises(MeasureError, match=":2:"):
        standby.read_windows(CASES / "crosscheck_windows_garbled.txt")
