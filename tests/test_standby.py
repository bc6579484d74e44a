from pathlib import Path

import numpy as np
import pytest

from safnir import measure, standby

CASES = Path(__file__).resolve().parent / "cases"
VDD = 0.6
STEP = 0.1e-6
HOLD = 25e-6


# SYNTHETIC BENCH

def synthetic(currents_na):
    """Waves of one held state per HOLD, in the order given, each drawing its own constant current."""
    names = list(currents_na)
    time = np.arange(0, len(names) * HOLD + STEP / 2, STEP)
    index = np.minimum((time / HOLD).astype(int), len(names) - 1)
    drawn = np.array([currents_na[name] for name in names])[index] * 1e-9
    clock = VDD * (index % 2)
    zeros = np.zeros_like(time)
    waves = {"time": time, "vdd": np.full_like(time, VDD), "vdd_current": -drawn, "clk": clock,
             "preset_n": np.full_like(time, VDD), "nz": np.full_like(time, VDD), "cmp": zeros,
             "b_up": zeros, "b": zeros, "b_n": np.full_like(time, VDD), "mt": zeros, "mf": np.full_like(time, VDD)}
    windows = {name: (k * HOLD + 22e-6, k * HOLD + 24e-6) for k, name in enumerate(names)}
    return waves, windows


def currents(**changes):
    values = {name: 1.0 for name in standby.STANDBY_STATES}
    values.update(changes)
    return values


def figures(values):
    waves, windows = synthetic(values)
    return {name: current * 1e9 for name, current in standby.state_currents(waves, windows).items()}


# HAND-WORKED FIGURES

def test_constant_current_comes_out_exactly():
    waves, windows = synthetic(currents())
    waves["vdd_current"] = np.full_like(waves["time"], -1.5e-9)
    result = standby.state_currents(waves, windows)
    for current in result.values():
        assert current == pytest.approx(1.5e-9, rel=1e-12)
    assert standby.worst_state(result)[1] == pytest.approx(1.5e-9, rel=1e-12)


def test_each_state_reads_its_own_current():
    values = {name: 1.0 + k for k, name in enumerate(standby.STANDBY_STATES)}
    assert figures(values) == pytest.approx(values, rel=1e-12)


# WORST STATE, BOTH ORDERS

@pytest.mark.parametrize("first, second", [(3.0, 400.0), (400.0, 3.0)])
def test_worst_state_is_taken_in_either_order(first, second):
    result = figures(currents(powerup_clock_low=first, preset_clock_high=second))
    name, value = standby.worst_state(result)
    assert value == pytest.approx(400.0, rel=1e-12)
    assert name == ("powerup_clock_low" if first > second else "preset_clock_high")


def test_worst_state_does_not_depend_on_the_order_of_the_bench():
    values = currents(one_clock_high=7.0, cmp_moved_clock_low=5.0)
    reordered = dict(reversed(list(values.items())))
    for order in (values, reordered):
        name, value = standby.worst_state(figures(order))
        assert name == "one_clock_high"
        assert value == pytest.approx(7.0, rel=1e-12)


# JUST AROUND THE ROW

def test_just_above_two_nanoamps_is_reported_above():
    value = standby.worst_state(figures(currents(zero_clock_high=2.01)))[1]
    assert value == pytest.approx(2.01, rel=1e-12)
    assert value > 2


def test_just_below_two_nanoamps_is_reported_below():
    value = standby.worst_state(figures(currents(zero_clock_high=1.99)))[1]
    assert value == pytest.approx(1.99, rel=1e-12)
    assert value < 2


# FAULTS

def test_current_returned_into_vdd_fails():
    with pytest.raises(measure.MeasureError, match="returns"):
        figures(currents(one_clock_low=-0.5))


def test_clock_running_in_a_held_state_fails():
    waves, windows = synthetic(currents())
    start, stop = windows["zero_clock_high"]
    running = (waves["time"] > start - 10e-6) & (waves["time"] < start - 9e-6)
    waves["clk"] = np.where(running, 0.0, waves["clk"])
    with pytest.raises(measure.MeasureError, match="clk moves"):
        standby.state_currents(waves, windows)


def test_window_past_the_data_fails():
    waves, windows = synthetic(currents())
    end = waves["time"][-1]
    windows["preset_clock_high"] = (end - 1e-6, end + 1e-6)
    with pytest.raises(measure.MeasureError, match="outside the data"):
        standby.state_currents(waves, windows)


def test_window_too_close_to_the_start_fails():
    waves, windows = synthetic(currents())
    windows["powerup_clock_low"] = (5e-6, 7e-6)
    with pytest.raises(measure.MeasureError, match="data starts"):
        standby.state_currents(waves, windows)


def test_missing_state_fails():
    waves, windows = synthetic(currents())
    del windows["cmp_moved_clock_low"]
    with pytest.raises(measure.MeasureError, match="cmp_moved_clock_low"):
        standby.state_currents(waves, windows)


def test_non_finite_current_fails():
    waves, windows = synthetic(currents())
    waves["vdd_current"][int(73e-6 / STEP)] = np.nan
    with pytest.raises(measure.MeasureError, match="non-finite"):
        standby.state_currents(waves, windows)


# FILES

def test_bench_files_give_the_figures(capsys):
    assert standby.main(["--dir", str(CASES / "standby_run")]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(lines["current_na"]) == 475
    assert float(lines["cmp_moved_clock_low_na"]) == 350
    assert float(lines["zero_clock_low_na"]) == 1.5
    assert len(lines) == 1 + len(standby.STANDBY_STATES)


@pytest.mark.parametrize("name, message", [
    ("standby_absent.txt", "no waveform file"),
    ("standby_garbled.txt", "unreadable"),
    ("standby_nan.txt", "non-finite"),
])
def test_bad_waveform_file_fails(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_wrdata(CASES / name, standby.STANDBY_COLUMNS)


@pytest.mark.parametrize("name, message", [
    ("standby_windows_absent.txt", "no read-window file"),
    ("standby_windows_garbled.txt", ":4:"),
])
def test_bad_window_file_fails(name, message):
    with pytest.raises(measure.MeasureError, match=message):
        standby.read_windows(CASES / name)


def test_window_file_without_a_state_fails():
    windows = standby.read_windows(CASES / "standby_windows_missing_state.txt")
    waves, _ = synthetic(currents())
    with pytest.raises(measure.MeasureError, match="preset_clock_high"):
        standby.state_currents(waves, windows)


def test_command_line_fails_without_waveforms(capsys):
    assert standby.main(["--dir", str(CASES)]) == 1
    assert "no waveform file" in capsys.readouterr().err
