import numpy as np
import pytest

from safnir import measure

VDD = 0.6
STEP = 0.5e-9
SCHEDULE = [  # nz, cmp, b_up for the periods after the preset, as in benches/slice.sp
    (1, 0, 1), (1, 1, 0), (1, 0, 0), (1, 0, 0), (1, 0, 1), (0, 0, 0),
    (1, 0, 0), (0, 0, 1), (1, 1, 0), (1, 1, 1), (1, 1, 0),
]


# SYNTHETIC BENCH

def pwl(time, points):
    times, values = zip(*points)
    return np.interp(time, times, values)


def steps(time, start, changes, edge=10e-9):
    """Logic wave that starts at `start` and takes each (time, level) of `changes` with a linear edge."""
    points = [(0.0, start * VDD)]
    level = start
    for when, value in changes:
        points += [(when, level * VDD), (when + edge, value * VDD)]
        level = value
    return pwl(time, points)


def synthetic(capture_delays=None, b_delays=None, final_levels=None, schedule=SCHEDULE, cell_bits=None,
              power_up_ramp=None):
    """Waves of a correct slice: master rails ramp linearly for `capture_delays[k]` after the data change.

    `cell_bits[k]` overrides the bit that the cell takes in period k, for a lost or wrong write.
    Period 11 is the second preset, from a stored one. With `power_up_ramp` the true rail starts
    high and the first preset ramps it to zero over that time from t = 0.
    """
    stop = 15.2e-6
    time = np.arange(0, stop + STEP / 2, STEP)
    capture_delays = capture_delays or {}
    b_delays = b_delays or {}
    final_levels = final_levels or {}
    cell_bits = cell_bits or {}

    clock_points = [(0.0, 0.0)]
    for k in range(15):
        rise = 0.5e-6 + k * 1e-6
        clock_points += [(rise, 0.0), (rise + 10e-9, VDD), (rise + 500e-9, VDD), (rise + 510e-9, 0.0)]
    clk = pwl(time, clock_points)

    preset_n = steps(time, 0, [(2.0e-6, 1), (13.0e-6, 0)])
    nz = steps(time, 1, [(2.01e-6 + k * 1e-6, s[0]) for k, s in enumerate(schedule)])
    cmp = steps(time, 0, [(2.01e-6 + k * 1e-6, s[1]) for k, s in enumerate(schedule)])
    b_up = steps(time, 0, [(2.01e-6 + k * 1e-6, s[2]) for k, s in enumerate(schedule)])

    bit = 0
    b_points = [(0.0, 0.0)]
    mt_points = [(0.0, 0.0)] if power_up_ramp is None else [(0.0, VDD), (power_up_ramp, 0.0)]
    for k in range(15):
        edge = 0.505e-6 + k * 1e-6
        period = k - 2
        if edge > 13.0e-6 or period < 0:
            new = 0
        else:
            nz_k, cmp_k, b_up_k = schedule[period]
            new = bit if not nz_k else (cmp_k if bit else b_up_k)
            new = cell_bits.get(period, new)
        if new != bit:
            start = edge - 490e-9
            delay = capture_delays.get(period, 100e-9)
            b_delay = b_delays.get(period, 30e-9)
            mt_points += [(start, bit * VDD), (start + delay, new * VDD)]
            b_points += [(edge + b_delay - 10e-9, bit * VDD), (edge + b_delay + 10e-9, new * VDD)]
        final = final_levels.get(period)
        if final is not None:
            mt_points += [(edge - 20e-9, final), (edge + 1e-9, final), (edge + 20e-9, new * VDD)]
        bit = new
    mt = pwl(time, mt_points)
    b = pwl(time, b_points)

    return {"time": time, "vdd": np.full_like(time, VDD), "clk": clk, "preset_n": preset_n,
            "nz": nz, "cmp": cmp, "b_up": b_up, "b": b, "b_n": VDD - b, "mt": mt, "mf": VDD - mt}


# HAND-WORKED FIGURES

def test_linear_ramps_give_the_hand_worked_figures():
    # The master rails ramp linearly over 200 ns from the data crossing, so they enter the 10 % band
    # after 180 ns. b crosses mid-supply 30 ns after the clock does.
    waves = synthetic(capture_delays={0: 200e-9})
    figures = measure.slice_figures(measure.slice_captures(waves))
    assert figures["capture_ok"] == 1
    assert figures["capture_ns"] == pytest.approx(180, abs=1.0)
    assert figures["clock_to_q_ns"] == pytest.approx(30, abs=0.6)


def test_every_capture_kind_is_found():
    kinds = [capture.kind for capture in measure.slice_captures(synthetic())]
    for kind in measure.SLICE_KINDS + ("preset",):
        assert kind in kinds


# WORST CAPTURE, BOTH ORDERS

@pytest.mark.parametrize("first, second", [(120e-9, 220e-9), (220e-9, 120e-9)])
def test_worst_capture_is_taken_in_either_order(first, second):
    waves = synthetic(capture_delays={0: first, 2: second})
    figures = measure.slice_figures(measure.slice_captures(waves))
    assert figures["capture_ns"] == pytest.approx(0.9 * 220, abs=1.0)


@pytest.mark.parametrize("first, second", [(20e-9, 40e-9), (40e-9, 20e-9)])
def test_worst_clock_to_q_is_taken_in_either_order(first, second):
    waves = synthetic(b_delays={0: first, 2: second})
    assert measure.slice_figures(measure.slice_captures(waves))["clock_to_q_ns"] == pytest.approx(40, abs=0.6)


# SETTLING BAND

def test_rail_just_outside_the_band_is_not_settled():
    waves = synthetic(final_levels={0: 0.9 * VDD - 0.003})
    assert measure.slice_figures(measure.slice_captures(waves))["capture_ok"] == 0


def test_rail_just_inside_the_band_is_settled():
    waves = synthetic(final_levels={0: 0.9 * VDD + 0.003})
    assert measure.slice_figures(measure.slice_captures(waves))["capture_ok"] == 1


def test_wrong_result_is_caught():
    # b misses the shift to one at 6.505 us and recovers before the next edge
    waves = synthetic()
    late = (waves["time"] > 6.5e-6) & (waves["time"] < 6.7e-6)
    waves["b"] = np.where(late, 0.0, waves["b"])
    waves["b_n"] = VDD - waves["b"]
    assert measure.slice_figures(measure.slice_captures(waves))["capture_ok"] == 0


# BAD INPUT

def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "slice.txt", measure.SLICE_COLUMNS)


def test_garbled_waveform_file_fails(tmp_path):
    path = tmp_path / "slice.txt"
    path.write_text("0 0.6 0 0.6\n1e-9 0.6 1e-9 nonsense\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, measure.SLICE_COLUMNS)


def test_short_waveform_file_fails(tmp_path):
    path = tmp_path / "slice.txt"
    path.write_text("0 0.6 0 0.6\n1e-9 0.6 1e-9 0.6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, measure.SLICE_COLUMNS)


def test_bench_without_a_hold_capture_fails():
    schedule = [(1, s[1], s[2]) for s in SCHEDULE]
    with pytest.raises(measure.MeasureError, match="hold"):
        measure.slice_figures(measure.slice_captures(synthetic(schedule=schedule)))


def test_command_line_fails_without_waveforms(tmp_path, capsys):
    assert measure.main(["slice", "--dir", str(tmp_path)]) == 1
    assert "no waveform file" in capsys.readouterr().err


def test_cell_that_never_switches_has_no_clock_to_q():
    waves = synthetic()
    waves["b"] = np.zeros_like(waves["b"])
    waves["b_n"] = VDD - waves["b"]
    figures = measure.slice_figures(measure.slice_captures(waves))
    assert figures["capture_ok"] == 0
    assert "clock_to_q_ns" not in figures


# CAPTURE SLACK

def slack_ns(waves):
    return measure.slice_figures(measure.slice_captures(waves))["slack_ns"]


def ramp_for_slack(slack):
    """Ramp time that brings the master into its 10 % band `slack` before the edge (ramp starts 490 ns before it)."""
    return (490e-9 - slack) / 0.9


def test_slack_on_linear_ramps_is_worked_by_hand():
    # The 300 ns ramp of the first capture starts 490 ns before its edge and enters the band
    # after 270 ns, so 220 ns before the edge. The 100 ns default ramps leave 400 ns, and the
    # captures that change nothing leave about 490 ns.
    waves = synthetic(capture_delays={0: 300e-9})
    assert slack_ns(waves) == pytest.approx(220, abs=1.0)


def test_slack_of_each_capture_is_worked_by_hand():
    captures = measure.slice_captures(synthetic(capture_delays={0: 300e-9}))
    slacks = {round(capture.edge * 1e9): capture.slack_s * 1e9 for capture in captures if capture.slack_s is not None}
    assert slacks[2505] == pytest.approx(220, abs=1.0)       # shift 1, 300 ns ramp
    assert slacks[3505] == pytest.approx(490, abs=1.0)       # cmp 1, master already at one
    assert slacks[4505] == pytest.approx(400, abs=1.0)       # cmp 0, 100 ns ramp
    assert all(capture.slack_s is None for capture in captures if capture.kind == "preset")


def test_master_settling_just_before_the_edge_has_positive_slack():
    waves = synthetic(capture_delays={4: ramp_for_slack(1.2e-9)})
    figures = measure.slice_figures(measure.slice_captures(waves))
    assert figures["slack_ns"] == pytest.approx(1, abs=0.5)
    assert figures["slack_ns"] > 0
    assert figures["capture_ok"] == 1


def test_master_settling_just_after_the_edge_has_negative_slack():
    waves = synthetic(capture_delays={4: ramp_for_slack(-0.8e-9)})
    figures = measure.slice_figures(measure.slice_captures(waves))
    assert figures["slack_ns"] == pytest.approx(-1, abs=0.5)
    assert figures["capture_ok"] == 0


# shift 1 at 2.505 us is lost (rails and b keep their old levels), and at cmp 1 at 3.505 us the
# master falls to zero and stays there
@pytest.mark.parametrize("cell_bits, index, edge", [({0: 0}, 1, 2.505e-6), ({1: 0}, 2, 3.505e-6)],
                         ids=["lost_write", "wrong_value"])
def test_failed_capture_gets_the_read_time_as_slack(cell_bits, index, edge):
    captures = measure.slice_captures(synthetic(cell_bits=cell_bits))
    assert captures[index].edge == pytest.approx(edge, abs=1e-9)
    assert captures[index].slack_s == pytest.approx(-100e-9, abs=1e-12)
    figures = measure.slice_figures(captures)
    assert figures["slack_ns"] == pytest.approx(-100, abs=1e-3)
    assert figures["capture_ok"] == 0


def test_master_undone_after_the_edge_has_negative_slack():
    # Rails inside the band at the edge that leave it again before the read time count as not settled.
    waves = synthetic()
    window = (waves["time"] > 2.52e-6) & (waves["time"] < 2.54e-6)
    waves["mt"] = np.where(window, 0.5 * VDD, waves["mt"])
    assert slack_ns(waves) == pytest.approx(-35, abs=0.6)


@pytest.mark.parametrize("first, second", [(300e-9, 400e-9), (400e-9, 300e-9)])
def test_least_slack_is_taken_in_either_order(first, second):
    waves = synthetic(capture_delays={0: first, 2: second})
    assert slack_ns(waves) == pytest.approx(490 - 0.9 * 400, abs=1.0)


def test_gap_in_the_samples_after_an_edge_fails():
    # no samples from 4.2 us to 4.6 us, so the edge at 4.505 us has none before its read time
    waves = synthetic()
    keep = (waves["time"] < 4.2e-6) | (waves["time"] > 4.6e-6)
    waves = {name: wave[keep] for name, wave in waves.items()}
    with pytest.raises(measure.MeasureError, match="no waveform samples"):
        measure.slice_captures(waves)


@pytest.mark.xfail(reason="a gap that hides both edges of a period drops that capture without an error", strict=True)
def test_gap_over_a_whole_period_fails():
    waves = synthetic()
    keep = (waves["time"] < 4.0e-6) | (waves["time"] > 4.7e-6)
    waves = {name: wave[keep] for name, wave in waves.items()}
    with pytest.raises(measure.MeasureError):
        measure.slice_captures(waves)


def test_command_line_prints_the_slack(tmp_path, capsys):
    waves = synthetic(capture_delays={0: 300e-9})
    columns = []
    for name in measure.SLICE_COLUMNS:
        columns += [waves["time"], waves[name]]
    np.savetxt(tmp_path / "slice.txt", np.column_stack(columns))
    assert measure.main(["slice", "--dir", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"capture_ok", "capture_ns", "clock_to_q_ns", "slack_ns", "preset_ns"}
    assert float(printed["slack_ns"]) == pytest.approx(220, abs=1.0)


# PRESET TIME

def preset_figures(waves):
    captures = measure.slice_captures(waves)
    return [capture.preset_s for capture in captures if capture.kind == "preset"], measure.slice_figures(captures)


def ramp_for_preset(preset):
    """Ramp time of the second preset for a preset time `preset` (the phase opens at 13.005 us, the ramp at 13.015 us)."""
    return (preset - 10e-9) / 0.9


def test_preset_time_is_worked_by_hand():
    # The clock and preset_n cross mid-supply together at 13.005 us. The true rail falls from
    # 13.015 us over 300 ns and enters its band 270 ns later, so the preset takes 280 ns.
    # The power-up preset starts settled and takes nothing.
    presets, figures = preset_figures(synthetic(capture_delays={11: 300e-9}))
    assert presets[0] == pytest.approx(0.0, abs=1e-12)
    assert presets[1] == pytest.approx(280e-9, abs=1e-9)
    assert figures["preset_ns"] == pytest.approx(280, abs=1.0)
    assert figures["capture_ok"] == 1


def test_preset_just_before_its_edge_holds():
    presets, figures = preset_figures(synthetic(capture_delays={11: ramp_for_preset(499e-9)}))
    assert figures["preset_ns"] == pytest.approx(499, abs=0.5)
    assert figures["capture_ok"] == 1


def test_preset_just_after_its_edge_is_lost():
    # The rail settles 1 ns after the first rising edge under preset, so the preset only completes
    # in its second low phase, and b is still read as zero.
    presets, figures = preset_figures(synthetic(capture_delays={11: ramp_for_preset(501e-9)}))
    assert figures["preset_ns"] == pytest.approx(500, abs=0.5)
    assert figures["capture_ok"] == 0


def test_preset_undone_before_its_edge_is_lost():
    # As in mismatch seed 26120090: the true rail falls into its band and then returns high while
    # the preset is still asserted.
    waves = synthetic(capture_delays={11: 200e-9})
    back = (waves["time"] > 13.30e-6) & (waves["time"] < 13.60e-6)
    waves["mt"] = np.where(back, VDD, waves["mt"])
    waves["mf"] = VDD - waves["mt"]
    presets, figures = preset_figures(waves)
    assert figures["preset_ns"] == pytest.approx(500, abs=0.5)
    assert figures["capture_ok"] == 0


@pytest.mark.parametrize("power_up, second", [(300e-9, 200e-9), (200e-9, 300e-9)])
def test_worst_preset_is_taken_in_either_order(power_up, second):
    presets, figures = preset_figures(synthetic(capture_delays={11: second}, power_up_ramp=power_up))
    assert presets[0] == pytest.approx(0.9 * power_up, abs=1e-9)
    assert presets[1] == pytest.approx(10e-9 + 0.9 * second, abs=1e-9)
    assert figures["preset_ns"] == pytest.approx(max(presets) * 1e9, abs=1e-6)
    assert figures["preset_ns"] == pytest.approx(270 if power_up > second else 280, abs=1.0)


@pytest.mark.xfail(reason="a run that ends before the last preset's counted edge drops that preset without an error", strict=True)
def test_run_that_ends_under_preset_fails():
    waves = synthetic()
    keep = waves["time"] < 13.3e-6
    waves = {name: wave[keep] for name, wave in waves.items()}
    with pytest.raises(measure.MeasureError):
        measure.slice_figures(measure.slice_captures(waves))


# STEP OF THE SIMULATOR

def test_settle_time_does_not_move_with_the_step():
    # The same ramp sampled every 0.5 ns and every 20 ns, with the band entry between time points.
    fine = synthetic(capture_delays={0: 200e-9})
    coarse_time = np.union1d(np.arange(0, fine["time"][-1], 20e-9), [fine["time"][-1]])
    coarse = {name: np.interp(coarse_time, fine["time"], wave) for name, wave in fine.items()}
    coarse["time"] = coarse_time
    start, stop = 2.015e-6, 2.505e-6
    targets = [("mt", VDD), ("mf", 0.0)]
    assert measure.settle_time(coarse, targets, start, stop, VDD) == pytest.approx(
        measure.settle_time(fine, targets, start, stop, VDD), abs=0.2e-9)
    assert measure.settle_time(fine, targets, start, stop, VDD) == pytest.approx(start + 180e-9, abs=0.2e-9)
