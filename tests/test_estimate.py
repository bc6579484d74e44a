import copy
import math
import re
from pathlib import Path

import numpy as np
import pytest

from safnir import estimate, fit

CASES = Path(__file__).resolve().parent / "cases"
CELLS = Path(__file__).resolve().parents[1] / "cells" / "sar_bit.spice"
FITS = estimate.load_fits()
VDD = 0.6
CONSTANTS = {"standard": 0.4, "low_threshold": 0.7}  # unequal, so that a swapped flavour shows
SUPPLY = "vdd vdd 0 {vdd}"
INVERTER = """.subckt inverter a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5
xn y a vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35
.ends
"""
LOADED = "x1 clk out vdd 0 inverter\nc1 out 0 20f"


def write_deck(tmp_path, sources, cell=INVERTER, top=LOADED, stop="100u"):
    path = tmp_path / "deck.sp"
    path.write_text(f"* test deck\n{sources}\n{cell}{top}\n.control\ntran 1n {stop}\n.endc\n.end\n")
    return path


def circuit_of(path, wiring_f=None, cells=()):
    return estimate.Circuit(estimate.read_deck(path, {"vdd": VDD}, cells), FITS, "tt", 27, wiring_f)


def inverter(tmp_path, clock, stop="100u"):
    return circuit_of(write_deck(tmp_path, f"{SUPPLY}\nvclk clk 0 {clock}", stop=stop))


def bit(wiring_f=None):
    return circuit_of(CASES / "estimate_bit.sp", wiring_f, [CELLS])


def initial(circuit):
    voltages = np.full(len(circuit.names), VDD / 2)
    for net, source in circuit.deck.sources.items():
        voltages[circuit.index[net]] = estimate.level_of(source, 0.0)
    voltages[circuit.index["0"]] = 0.0
    return voltages


def scattered(circuit, seed=7):
    voltages = initial(circuit)
    voltages[circuit.free] = np.random.default_rng(seed).uniform(0.0, VDD, len(circuit.free))
    return voltages


def pulsed(tmp_path):
    circuit = inverter(tmp_path, "PULSE(0 {vdd} 1u 1n 1n 4u 10u)")
    # Leave the 20 fF load alone on the output, because gate and junction charge would move the hand figure
    circuit.cap = circuit.wire_f
    estimator = estimate.Estimator(circuit, CONSTANTS)
    return circuit, estimator, estimator.replay(100e-6)


# ENERGY

def test_ten_rising_edges_into_20_ff_are_72_fj(tmp_path):
    circuit, estimator, history = pulsed(tmp_path)
    out = circuit.index["out"]
    assert sum(group.after[out] - group.before[out] > VDD / 2 for group in history) == 10
    switching, leakage = estimator.energy(history, 0.0, 100e-6)
    assert switching * 1e15 == pytest.approx(72, rel=0.02)

    # The clock is high for 4.001 us of each period, from one mid-supply crossing to the next
    high = next(group.leakage_a for group in history if group.after[circuit.index["clk"]] > VDD / 2)
    low = history[0].leakage_a
    expected = VDD * (high * 40.01e-6 + low * (100e-6 - 40.01e-6))
    assert leakage / expected == pytest.approx(1, rel=0.01)


def test_falling_output_draws_no_switching_energy(tmp_path):
    circuit, estimator, history = pulsed(tmp_path)
    out = circuit.index["out"]
    inside = [group for group in history if 0.5e-6 <= group.start_s < 2e-6]
    assert [group.before[out] - group.after[out] > VDD / 2 for group in inside] == [True]
    switching, leakage = estimator.energy(history, 0.5e-6, 2e-6)
    assert switching * 1e15 == pytest.approx(0, abs=0.01)

    # The window cuts the first two steady states, which meet at the clock edge at 1.0005 us
    low, high = history[0].leakage_a, inside[0].leakage_a
    assert leakage / (VDD * (low * 0.5005e-6 + high * 0.9995e-6)) == pytest.approx(1, rel=1e-6)


# DELAY

@pytest.mark.parametrize("start, rising, model, w_um, l_um", [
    (1e-6, False, "nfet_01v8_lvt", 1.0, 0.35),
    (5e-6, True, "pfet_01v8_lvt", 1.5, 0.5),
])
def test_stage_delay_by_hand(tmp_path, start, rising, model, w_um, l_um):
    circuit = inverter(tmp_path, "PWL(0 0 1u 0 1.000001u {vdd} 5u {vdd} 5.000001u 0)", stop="10u")
    history = estimate.Estimator(circuit, CONSTANTS).replay(10e-6)
    stage = next(group for group in history if abs(group.start_s - start) < 1e-9).stages["out"]

    # The output moves half the supply, and the driving device's VDS falls from VDD to VDD / 2.
    found = FITS.get(model, l_um, w_um, "tt", 27)
    vds = np.linspace(VDD / 2, VDD, 2001)
    current = fit.drain_current(found.n, found.vth0, found.eta, found.ucox, w_um, l_um, VDD, vds,
                                fit.thermal_voltage(27))
    swing = np.sum(np.diff(vds) * 0.5 * (1 / current[1:] + 1 / current[:-1]))
    cap = circuit.cap[circuit.index["out"]]
    assert bool(stage.rising) is rising
    assert stage.flavour == "low_threshold"
    assert stage.delay_s * 1e9 == pytest.approx(CONSTANTS["low_threshold"] * cap * swing * 1e9, rel=0.05)


# INTEGRAL OVER THE SWING

# Each current has a closed-form charging time from 0 to 0.3 V into 1 fF (time = C * integral).
VX, I0, NVT = 0.4, 1e-7, 0.035


@pytest.mark.parametrize("current, expected", [
    (lambda level: I0, 0.3 / I0),
    (lambda level: I0 * (1 - level / VX), VX / I0 * np.log(VX / (VX - 0.3))),
    (lambda level: I0 * np.exp(-level / NVT), NVT / I0 * (np.exp(0.3 / NVT) - 1)),
])
def test_swing_integral_by_hand(current, expected):
    assert estimate.swing_integral(current, 0.0, 0.3) == pytest.approx(expected, rel=0.01)


def test_swing_integral_falling_sense():
    assert estimate.swing_integral(lambda level: I0 * level / 0.6, 0.6, 0.3) == pytest.approx(
        0.6 / I0 * np.log(2), rel=0.01)


@pytest.mark.parametrize("current", [
    lambda level: I0 * (1 - level / 0.2),
    lambda level: I0 * (0.25 - level),
    lambda level: 0.0 * level,
])
def test_swing_integral_current_at_or_below_zero_is_lost(current):
    with pytest.raises(estimate.LostWrite):
        estimate.swing_integral(current, 0.0, 0.3)


def test_swing_integral_that_never_settles_refused():
    with pytest.raises(estimate.EstimateError, match="does not settle"):
        estimate.swing_integral(lambda level: I0 * (1 + np.sin(level * 1e4) ** 2 * 50), 0.0, 0.3)



# A node that follows the timed node one for one adds its charge, here half the node's own. One that
# lags behind adds nothing, because the node's own charge still moves at the same current.
@pytest.mark.parametrize("ratio, expected", [(1.5, 1.5 * 0.3 / I0), (0.5, 0.3 / I0)])
def test_swing_integral_with_a_node_that_follows(ratio, expected):
    found = estimate.swing_integral(lambda level: I0, 0.0, 0.3, charge_at=lambda level: ratio * level)
    assert found == pytest.approx(expected, rel=1e-6)



# A narrow NMOS writes against a wide low-threshold PMOS that is always on. At the rail the PMOS has
# no drain voltage and the NMOS wins, but a few thermal voltages lower the PMOS carries more.
FIGHT = """.subckt fight a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
xp y vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35
.ends
"""


def test_write_that_stalls_is_a_failed_stage(tmp_path):
    circuit = circuit_of(write_deck(tmp_path, f"{SUPPLY}\nvclk clk 0 {{vdd}}", FIGHT, "x1 clk out vdd 0 fight", "1u"))
    estimator = estimate.Estimator(circuit, CONSTANTS)
    voltages = initial(circuit)
    node = circuit.index["out"]
    voltages[node] = VDD
    estimator.final, estimator.ramps = voltages.copy(), {}
    assert circuit.drive(voltages, node, VDD)[0] < 0
    stage = estimator.candidate(node, voltages, False, 0.0, circuit.index["clk"])
    assert stage.arrival_s == math.inf and stage.settled_s == math.inf
    assert VDD / 2 < stage.stalled_v < VDD


# INNER CHARGE

STACK = """.subckt stack a b y vdd vss
xtop y a m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35
xbottom m b vss vss sky130_fd_pr__nfet_01v8 w=WIDTH l=0.35
.ends
"""


def inner_of_stack(tmp_path, width, effective):
    """Inner charge of the stack's middle node when b rises under y held at the supply, with the
    middle node still at the supply."""
    path = write_deck(tmp_path, f"{SUPPLY}\nva a 0 {{vdd}}\nvb b 0 {{vdd}}", STACK.replace("WIDTH", str(width)),
                      "x1 a b out vdd 0 stack\nc1 out 0 20f", "1u")
    circuit = circuit_of(path)
    voltages = initial(circuit)
    node, middle = circuit.index["out"], circuit.index["x1_m"]
    voltages[node] = voltages[middle] = VDD
    _, state = circuit.drive(voltages, node, VDD)
    found = circuit.inner_charge(voltages, state, node, -1.0, effective)
    bottom = [k for k, device in enumerate(circuit.devices) if device.name == "x1_xbottom"][0]
    emptied = abs(circuit.currents(voltages, derivatives=False)[bottom])
    return found, circuit.cap[middle] * (VDD - state[middle]), emptied


def test_inner_charge_counted_whole_when_the_stage_current_is_the_larger(tmp_path):
    found, whole, emptied = inner_of_stack(tmp_path, 0.42, 1.0)
    assert whole > 0 and emptied < 1.0
    assert found == pytest.approx(whole, rel=1e-9)


def test_inner_charge_shared_when_its_own_device_empties_it_faster(tmp_path):
    found, whole, emptied = inner_of_stack(tmp_path, 4, 1e-8)
    assert emptied > 1e-8
    assert found == pytest.approx(whole * 1e-8 / emptied, rel=1e-9)


# LEAKAGE

def off_devices(tmp_path, devices):
    cell = ".subckt off vdd vss\n" + "".join(
        f"x{k} {drain} vss {source} vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.35\n"
        for k, (drain, source) in enumerate(devices)) + ".ends\n"
    return circuit_of(write_deck(tmp_path, SUPPLY, cell, "x1 vdd 0 off", "1u"))


def test_two_off_devices_in_series_leak_less_than_one(tmp_path):
    stack = off_devices(tmp_path, [("vdd", "mid"), ("mid", "vss")])
    state = stack.settle(initial(stack))
    stack_a = stack.supply_current(state)
    # Every node of a lone device is held, so its initial voltages are its steady state
    single = off_devices(tmp_path, [("vdd", "vss")])
    single_a = single.supply_current(initial(single))
    assert single_a > 0
    assert single_a / 10 < stack_a < single_a

    # Both devices of a steady stack carry the same current
    assert abs(stack.residual(state, jacobian=False)[stack.index["x1_mid"]]) < 0.01 * stack_a


def test_settle_without_free_node_keeps_the_voltages(tmp_path):
    single = off_devices(tmp_path, [("vdd", "vss")])
    voltages = initial(single)
    assert np.array_equal(single.settle(voltages), voltages)


# DECK ERRORS

@pytest.mark.parametrize("sources, message", [
    ("vclk clk 0 0", "no constant supply source on net vdd"),
    (f"{SUPPLY}\nvclk clk 0 PWL(0 0 1u)", "source on clk: PWL needs time and value pairs"),
    (f"{SUPPLY}\nvclk clk 0 PWL(0 0 2u 0 1u {{vdd}})", "source on clk: PWL times go backwards"),
    (f"{SUPPLY}\nvclk clk 0 PULSE(0 {{vdd}} 1u 1n 1n 4u)", "source on clk: PULSE needs seven values"),
    (f"{SUPPLY}\nvclk clk vdd 0", "line 3: source vclk is not referred to ground"),
    (f"{SUPPLY}\nvclk clk 0 zero", "line 3: cannot read the value 'zero'"),
], ids=["no_supply", "pwl_odd", "pwl_backwards", "pulse_short", "not_to_ground", "unreadable"])
def test_bad_source_refused(tmp_path, sources, message):
    with pytest.raises(estimate.EstimateError, match=re.escape(message)):
        estimate.read_deck(write_deck(tmp_path, sources), {"vdd": VDD})


@pytest.mark.parametrize("old, new, message", [
    ("w=1 l=0.35", "w=1 l=0.35 nf=2", "xn has parameters other than w and l, or nf or m above 1"),
    ("w=1 l=0.35", "w=1 l=0.35 m=2", "xn has parameters other than w and l, or nf or m above 1"),
    ("nfet_01v8_lvt", "nfet_03v3_nvt", "xn is not 'name d g s b model w= l=' with a model of the flavour rule"),
    ("w=1 l=0.35", "w=wide l=0.35", "line 6: cannot read the value 'wide'"),
], ids=["fingers", "multiplier", "model", "unreadable"])
def test_bad_device_refused(tmp_path, old, new, message):
    path = write_deck(tmp_path, f"{SUPPLY}\nvclk clk 0 0", INVERTER.replace(old, new))
    with pytest.raises(estimate.EstimateError, match=re.escape(message)):
        estimate.read_deck(path, {"vdd": VDD})


@pytest.mark.parametrize("new, message", [
    ("w=0.43 l=0.35", r"x1_xn: .*no fit of nfet_01v8_lvt at finger width 0\.43 um"),
    ("w=1 l=2.5", r"x1_xn: L = 2\.5 um is not a whole number of 1 um devices"),
], ids=["width", "length"])
def test_device_without_fit_refused(tmp_path, new, message):
    path = write_deck(tmp_path, f"{SUPPLY}\nvclk clk 0 0", INVERTER.replace("w=1 l=0.35", new))
    with pytest.raises(estimate.EstimateError, match=message):
        circuit_of(path)


@pytest.mark.parametrize("name", ["fit_table_garbled.csv", "fit_table_short_row.csv", "no_fits.csv"])
def test_bad_fit_table_refused(name):
    with pytest.raises(estimate.EstimateError, match=name):
        estimate.load_fits(CASES / name)


def test_deck_without_windows_refused():
    with pytest.raises(estimate.EstimateError, match="estimate_bit.sp: the deck echoes no held-state window"):
        estimate.read_windows(CASES / "estimate_bit.sp")


def test_missing_window_deck_refused(tmp_path):
    with pytest.raises(estimate.EstimateError, match="standby.sp"):
        estimate.read_windows(tmp_path / "standby.sp")


# CONSTANTS

def test_constants_read():
    found = estimate.load_constants(CASES / "estimate_constants_hand.toml")
    assert found == {"standard": 0.45, "low_threshold": 0.65}


def test_missing_constants_refused(tmp_path):
    with pytest.raises(estimate.EstimateError, match="constants.toml: no delay constants"):
        estimate.load_constants(tmp_path / "constants.toml")


@pytest.mark.parametrize("case, message", [
    ("garbled", r"Expected '=' after a key .*\(at line 2"),
    ("no_low_threshold", "flavour low_threshold"),
    ("past_bound", "no constant between 0 and 10 for flavour standard"),
    ("zero", "no constant between 0 and 10 for flavour low_threshold"),
    ("flat", "flavour standard"),
])
def test_bad_constants_refused(case, message):
    with pytest.raises(estimate.EstimateError, match=rf"estimate_constants_{case}\.toml: {message}"):
        estimate.load_constants(CASES / f"estimate_constants_{case}.toml")


# WIRING

def test_wiring_sums_pieces_and_counts_coupling_on_both_nets():
    found = estimate.wiring(CASES / "estimate_wiring.spice")
    assert found["xff_mt"] * 1e15 == pytest.approx(3.5)
    assert found["xff_mf"] * 1e15 == pytest.approx(0.5)
    assert "xff_mt__1" not in found
    circuit = bit(found)
    assert circuit.wire_f[circuit.index["xff_mt"]] * 1e15 == pytest.approx(3.5)
    assert circuit.wire_f[circuit.index["b"]] * 1e15 == pytest.approx(24)


def test_wiring_without_capacitors_refused():
    with pytest.raises(estimate.EstimateError, match="estimate_wiring_empty.spice: no capacitors"):
        estimate.wiring(CASES / "estimate_wiring_empty.spice")


# STRUCTURE

def test_long_device_stacked_short_device_kept():
    model = "sky130_fd_pr__pfet_01v8_lvt"
    short = estimate.Device("xb", "sky130_fd_pr__nfet_01v8", "d", "g", "s", "vss", 0.42, 0.5)
    found = estimate.stacked([estimate.Device("xa", model, "d", "g", "s", "vdd", 0.42, 4.0), short])
    assert len(found) == 5 and found[4] == short
    assert [(device.drain, device.source) for device in found[:4]] == [
        ("d", "xa#1"), ("xa#1", "xa#2"), ("xa#2", "xa#3"), ("xa#3", "s")]
    assert {(device.model, device.gate, device.body, device.w_um, device.l_um) for device in found[:4]} == {
        (model, "g", "vdd", 0.42, 1.0)}


def test_inner_nets_named_as_the_extraction_names_them():
    circuit = bit()
    assert {"xff_mt", "xff_xslave_sf"} <= set(circuit.names)
    assert not any(name.startswith("xdut") for name in circuit.names)
    devices = {device.name: device for device in circuit.devices}
    gate = devices["xff_xslave_xsgnf"]
    assert (gate.drain, gate.gate, gate.source) == ("xff_xslave_sf", "xff_ck", "xff_mfb")
    assert devices["xff_xslave_xdbp"].drain == "b"

    subcircuits, _ = estimate.read_subcircuits(CELLS.read_text(), str(CELLS))
    ports = ["clk", "preset_n", "nz", "cmp", "b_up", "b_up_n", "b", "b_n", "vdd", "0"]
    flat = estimate.flatten(subcircuits, "sar_bit", ports, "x2_")
    nets = {net for device in flat for net in (device.drain, device.gate, device.source)}
    assert {"x2_xff_mt", "x2_xff_xslave_sf", "b", "0"} <= nets


def test_ground_inside_subcircuit_stays_ground(tmp_path):
    cell = INVERTER.replace("y a vss vss", "y a 0 0")
    circuit = circuit_of(write_deck(tmp_path, f"{SUPPLY}\nvclk clk 0 0", cell))
    assert "x1_0" not in circuit.names
    assert circuit.source[[device.name for device in circuit.devices].index("x1_xn")] == circuit.index["0"]


# WORST AND WINDOW

@pytest.mark.parametrize("values, where", [((1e-9, 2e-9), "second"), ((2e-9, 1e-9), "first")])
def test_worst_takes_the_larger(values, where):
    assert estimate.worst(dict(zip(("first", "second"), values)), "clock to output") == (where, 2e-9)


def test_worst_of_nothing_refused():
    with pytest.raises(estimate.EstimateError, match="no clock to output"):
        estimate.worst({}, "clock to output")


def timing_deck(release_s, assert_s):
    clock = estimate.points("pulse", [0, VDD, 1e-6, 1e-9, 1e-9, 0.5e-6, 1e-6], "clk", 4.5e-6)
    preset = [(0.0, 0.0), (release_s - 0.5e-9, 0.0), (release_s + 0.5e-9, VDD), (assert_s - 0.5e-9, VDD),
              (assert_s + 0.5e-9, 0.0)]
    sources = {"clk": estimate.Source("clk", clock), "preset_n": estimate.Source("preset_n", preset)}
    return estimate.Deck({}, [], sources, {}, "vdd", VDD)


# Rising clock edges cross mid-supply at 1.0005, 2.0005, 3.0005 and 4.0005 us
@pytest.mark.parametrize("release_s, assert_s, window", [
    (2.0005e-6 - 1e-12, 4.5e-6, (2.0005, 4.0005, 2)),
    (2.0005e-6 + 1e-12, 4.5e-6, (3.0005, 4.0005, 1)),
    (1.5e-6, 4.0005e-6 + 1e-12, (2.0005, 4.0005, 2)),
    (1.5e-6, 4.0005e-6 - 1e-12, (2.0005, 3.0005, 1)),
])
def test_energy_window_bounds(release_s, assert_s, window):
    start, stop, cycles = estimate.energy_window(timing_deck(release_s, assert_s), VDD)
    assert (start * 1e6, stop * 1e6) == pytest.approx(window[:2], abs=1e-9)
    assert cycles == window[2]


# DRIVE FOLLOWING THE CAUSE

# The cause ramps from 0 to 1 V over 1 ns, centred on its crossing. Without a ramp or a shape the
# delay is the charge time. A flat drive delivers t by t, and a drive rising with the cause delivers
# t^2 / 2, which is 0.18 at 0.6 ns and 0.5 at the ramp's end. A cause that stops at 0.5 V leaves the
# drive at half its current. Delays are from the cause's crossing.
@pytest.mark.parametrize("ramp_ns, top, shape, charge_ns, delay_ns", [
    (0.0, 1.0, np.ones(11), 3.0, 3.0),
    (1.0, 1.0, None, 3.0, 3.0),
    (1.0, 1.0, np.ones(11), 0.3, -0.2),
    (1.0, 1.0, np.ones(11), 2.0, 1.5),
    (1.0, 1.0, np.linspace(0.0, 1.0, 11), 0.18, 0.1),
    (1.0, 1.0, np.linspace(0.0, 1.0, 11), 2.0, 2.0),
    (1.0, 0.5, np.linspace(0.0, 1.0, 11), 1.0, 2.0),
])
def test_after_cause_by_hand(ramp_ns, top, shape, charge_ns, delay_ns):
    times = np.array([-0.5, 0.5]) * ramp_ns * 1e-9
    found = estimate.after_cause(charge_ns * 1e-9, times, np.array([0.0, top]), np.linspace(0.0, 1.0, 11), shape)
    assert found * 1e9 == pytest.approx(delay_ns, abs=1e-3)


def test_after_cause_with_a_drive_that_stays_off():
    times = np.array([-0.5e-9, 0.5e-9])
    assert estimate.after_cause(1e-9, times, np.array([0.0, 1.0]), np.linspace(0.0, 1.0, 11), np.zeros(11)) == math.inf


# DEVICE MODEL

@pytest.mark.parametrize("gate, centre, name", [(VDD, 0.0, "x1_xn"), (0.0, VDD, "x1_xp")])
def test_current_continuous_through_zero_drain_voltage(tmp_path, gate, centre, name):
    circuit = inverter(tmp_path, "0")
    device = [item.name for item in circuit.devices].index(name)
    voltages = initial(circuit)
    voltages[circuit.index["clk"]] = gate
    currents = []
    for level in np.linspace(centre - 0.02, centre + 0.02, 401):
        voltages[circuit.index["out"]] = level
        currents.append(circuit.currents(voltages, derivatives=False)[device])
    steps = np.diff(currents)

    # Steps 199 and 200 meet at zero drain voltage
    assert np.all(steps > 0)
    assert abs(currents[200]) < 1e-9 * np.max(np.abs(currents))
    assert steps[199] / steps[198] == pytest.approx(1, rel=0.01)
    assert steps[200] / steps[201] == pytest.approx(1, rel=0.01)


def test_current_antisymmetric_in_drain_and_source():
    circuit = bit()
    swapped = copy.copy(circuit)
    swapped.drain, swapped.source = circuit.source, circuit.drain
    voltages = scattered(circuit)
    current, _, by_drain, by_source = circuit.currents(voltages)
    found, _, swapped_by_drain, swapped_by_source = swapped.currents(voltages)
    assert np.count_nonzero(current > 0) and np.count_nonzero(current < 0)
    np.testing.assert_allclose(found, -current, rtol=1e-9)
    np.testing.assert_allclose(swapped_by_drain, -by_source, rtol=1e-9)
    np.testing.assert_allclose(swapped_by_source, -by_drain, rtol=1e-9)


def test_jacobian_matches_finite_differences():
    circuit = bit()
    voltages = scattered(circuit)
    _, matrix = circuit.residual(voltages)
    step = 1e-6
    differences = np.zeros((len(circuit.free), len(circuit.free)))
    for column, node in enumerate(circuit.free):
        up, down = voltages.copy(), voltages.copy()
        up[node] += step
        down[node] -= step
        change = circuit.residual(up, jacobian=False) - circuit.residual(down, jacobian=False)
        differences[:, column] = change[circuit.free] / (2 * step)
    analytic = matrix[np.ix_(circuit.free, circuit.free)]
    assert np.max(np.abs(analytic - differences)) < 1e-6 * np.max(np.abs(analytic))
