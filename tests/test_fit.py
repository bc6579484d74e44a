import math
from pathlib import Path

import numpy as np
import pytest

from safnir import fit, sweep

CASES = Path(__file__).resolve().parent / "cases"
FIXTURES = Path(__file__).resolve().parent / "fixtures"
VGS = sweep.vgs_points()
VT = fit.thermal_voltage(27)


def family(n, vth0=0.45, eta=0.03, ucox=300e-6, w_um=1.0, l_um=0.35):
    return {vds: fit.drain_current(n, vth0, eta, ucox, w_um, l_um, VGS, vds, VT) for vds in sweep.VDS_V}


def exponential(n):
    return 1e-15 * np.exp((VGS - VGS[0]) / (n * VT))


def kinked(steep_points):
    """ln I piecewise linear: a run of steep_points points at n = 1.4, half that slope on both sides."""
    steep = 1 / (1.4 * VT)
    slopes = np.full(len(VGS) - 1, steep / 2)
    slopes[100:100 + steep_points - 1] = steep
    return 1e-12 * np.exp(np.concatenate([[0.0], np.cumsum(slopes * np.diff(VGS))]))


def device(temp_c=27.0, w_um=0.42, l_um=0.35, corner="tt", n=1.35):
    return fit.DeviceFit("nfet_01v8", l_um, w_um, corner, temp_c, n, 0.45, 0.03, 0.0003,
                         1e-15, 0.008, 0.011, 1e-15)


def table(tmp_path, fits, name="fits.csv"):
    path = tmp_path / name
    path.write_text(fit.table_text(fits))
    return fit.FitTable.load(path)


# MODEL

def test_thermal_voltage():
    assert fit.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
    assert fit.thermal_voltage(-273.15) == 0


def test_drain_current_by_hand():
    vt = fit.thermal_voltage(27)
    vgs, vds = 0.3, 0.6
    vth = 0.45 - 0.03 * vds
    level = 300e-6 * (1.0 / 0.35) * (1.35 - 1) * vt ** 2
    expected = level * math.log(1 + math.exp((vgs - vth) / (2 * 1.35 * vt))) ** 2 * (1 - math.exp(-vds / vt))
    assert fit.drain_current(1.35, 0.45, 0.03, 300e-6, 1.0, 0.35, vgs, vds, vt) == pytest.approx(expected, rel=1e-12)


# HAND CHECK

@pytest.mark.parametrize("n", [1.35, 1.6])
def test_family_fitted_back(n):
    found, vth0, eta, ucox, _ = fit.fit_device(VGS, family(n), 1.0, 0.35, 27)
    assert found == pytest.approx(n, rel=0.01)
    assert vth0 == pytest.approx(0.45, rel=0.01)


def test_two_families_give_two_fits():
    low = fit.fit_device(VGS, family(1.35), 1.0, 0.35, 27)
    high = fit.fit_device(VGS, family(1.6), 1.0, 0.35, 27)
    assert low[0] == pytest.approx(1.35, rel=0.01) and high[0] == pytest.approx(1.6, rel=0.01)
    assert high[0] - low[0] > 0.2


def test_fit_without_curve_at_supply_refused():
    curves = family(1.35)
    del curves[0.6]
    with pytest.raises(fit.FitError, match="no curve at VDS = 0.6 V"):
        fit.fit_device(VGS, curves, 1.0, 0.35, 27)


# WINDOW

def test_window_of_19_points_refused():
    # The two end points of the steep run see half the flat slope, so the window is the run less two
    with pytest.raises(fit.WindowTooShort, match=r"window holds 19 points, fewer than 20"):
        fit.slope_factor(VGS, kinked(21), VT)


def test_window_of_20_points_taken():
    n, (first, last) = fit.slope_factor(VGS, kinked(22), VT)
    assert last - first + 1 == 20
    assert (first, last) == (101, 120)
    assert n == pytest.approx(1.4, rel=1e-6)


def test_steep_run_rises_by_a_decade():
    current = kinked(21)
    assert math.log10(current[120] / current[100]) > 1
    start, slope = fit.steepest_decade(VGS, current)
    assert 100 <= start <= 120
    assert 1 / (slope * VT) == pytest.approx(1.4, rel=1e-6)


def test_leakage_at_the_foot_does_not_hide_the_slope():
    leakage = 1e-11 * np.exp(-(VGS - VGS[0]) / 0.03)
    n, (first, last) = fit.slope_factor(VGS, exponential(1.4) + leakage, VT)
    assert n == pytest.approx(1.4, rel=0.01)
    assert last - first + 1 >= 100


# LOW-THRESHOLD PMOS AT FF
# The kit's own curve: from -0.4 V the window is long enough, from 0 V it is not.
def test_ff_lvt_pmos_fitted_from_the_negative_sweep():
    vgs, curves = fit.read_sweep(FIXTURES / "sweep_ff_27c_pfet_01v8_lvt.csv")
    n, (first, last) = fit.slope_factor(vgs, curves[(0.35, 0.42)][0.6], VT)
    assert 1.3 < n < 1.5
    assert last - first + 1 >= fit.WINDOW_POINTS_MIN
    assert vgs[last] < 0


def test_ff_lvt_pmos_swept_from_zero_refused():
    vgs, curves = fit.read_sweep(FIXTURES / "sweep_ff_27c_pfet_01v8_lvt.csv")
    kept = vgs >= -1e-9
    with pytest.raises(fit.WindowTooShort, match="fewer than 20"):
        fit.slope_factor(vgs[kept], curves[(0.35, 0.42)][0.6][kept], VT)


# SLOPE FACTOR BOUNDS

@pytest.mark.parametrize("n", [2.01, 0.99])
def test_n_past_bound_refused(n):
    with pytest.raises(fit.SlopeOutOfRange, match=rf"n = {n} lies outside 1 to 2"):
        fit.slope_factor(VGS, exponential(n), VT)


@pytest.mark.parametrize("n", [1.99, 1.01])
def test_n_under_bound_taken(n):
    found, (first, last) = fit.slope_factor(VGS, exponential(n), VT)
    assert found == pytest.approx(n, rel=0.005)
    assert (first, last) == (1, len(VGS) - 2)


# SWEEP FILES

def test_sweep_file_read():
    vgs, curves = fit.read_sweep(CASES / "fit_sweep_small.csv")
    assert vgs.tolist() == [-0.4, -0.395, -0.39]
    assert list(curves) == [(0.35, 0.42)]
    assert curves[(0.35, 0.42)][0.05].tolist() == [1.5e-13, 1.7e-13, 1.9e-13]
    assert curves[(0.35, 0.42)][0.3].tolist() == [1.8e-13, 2.0e-13, 2.3e-13]
    assert curves[(0.35, 0.42)][0.6].tolist() == [2.1e-13, 2.4e-13, 2.7e-13]


@pytest.mark.parametrize("case, message", [
    ("empty", "empty sweep file"),
    ("garbled", "line 3 is not 3 numbers"),
    ("short_row", "line 4 is not 3 numbers"),
    ("vgs_repeated", "VGS does not increase from row to row"),
    ("header", "header does not start with vgs_v"),
    ("zero_current", "a current is zero or negative"),
    ("missing_vds", "L = 0.35 um, W = 0.42 um has no curve at VDS = 0.3 V"),
])
def test_bad_sweep_file_refused(case, message):
    with pytest.raises(fit.SweepFileError, match=rf"fit_sweep_{case}\.csv: {message}"):
        fit.read_sweep(CASES / f"fit_sweep_{case}.csv")


def test_missing_sweep_file_refused(tmp_path):
    with pytest.raises(fit.SweepFileError, match="nfet_01v8.csv: sweep file not found"):
        fit.read_sweep(tmp_path / "nfet_01v8.csv")


# KIT

def test_unknown_kit_refused_before_writing(tmp_path, capsys):
    out = tmp_path / "fits.csv"
    assert fit.main(["--kit", "nokit", "--sweeps", str(tmp_path / "sweeps"), "--out", str(out)]) == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


# LOOKUP

def test_width_between_fitted_widths_refused(tmp_path):
    found = table(tmp_path, [device(w_um=0.42), device(w_um=0.5)])
    with pytest.raises(fit.FitLookupError, match=r"finger width 0.45 um.*fitted widths are 0.42, 0.5 um"):
        found.get("nfet_01v8", 0.35, 0.45, "tt", 27)
    assert found.get("nfet_01v8", 0.35, 0.5, "tt", 27).w_um == 0.5


@pytest.mark.parametrize("request_args, message", [
    (("nfet_01v8", 0.4, 0.42, "tt", 27), r"L = 0.4 um; fitted lengths are 0.35 um"),
    (("nfet_01v8", 0.35, 0.42, "ss", 27), r"no fit of nfet_01v8 at corner ss"),
    (("pfet_01v8", 0.35, 0.42, "tt", 27), r"no fit of pfet_01v8 at corner tt"),
])
def test_unknown_point_refused(tmp_path, request_args, message):
    found = table(tmp_path, [device(w_um=0.42), device(w_um=0.5)])
    with pytest.raises(fit.FitLookupError, match=message):
        found.get(*request_args)


@pytest.mark.parametrize("order", ["rising", "falling"])
@pytest.mark.parametrize("temp_c, taken", [(10, 0), (20, 27), (13.5, 0), (48.5, 27), (-20, 0), (100, 70)])
def test_nearest_temperature_the_colder_on_a_tie(tmp_path, order, temp_c, taken):
    fits = [device(temp_c=value, n=1.3 + value / 1000) for value in (0.0, 27.0, 70.0)]
    if order == "falling":
        fits.reverse()
    found = table(tmp_path, fits).get("nfet_01v8", 0.35, 0.42, "tt", temp_c)
    assert found.temp_c == taken
    assert found.n == pytest.approx(1.3 + taken / 1000)


@pytest.mark.parametrize("case, line", [("garbled", 4), ("short_row", 4)])
def test_garbled_table_refused(case, line):
    with pytest.raises(fit.FitError, match=rf"fit_table_{case}\.csv: line {line} is garbled"):
        fit.FitTable.load(CASES / f"fit_table_{case}.csv")


def test_table_without_header_refused(tmp_path):
    path = tmp_path / "fits.csv"
    path.write_text("\n".join(fit.table_text([device()]).splitlines()[1:]) + "\n")
    with pytest.raises(fit.FitError, match="not a fit table written by safnir.fit"):
        fit.FitTable.load(path)


def test_point_given_twice_refused(tmp_path):
    with pytest.raises(fit.FitError):
        table(tmp_path, [device(n=1.35), device(n=1.45)])


# TABLE ROUND TRIP

def test_table_round_trip(tmp_path):
    fits = [device(), device(w_um=1.26, n=1.412345, temp_c=70.0),
            fit.DeviceFit("pfet_01v8_lvt", 1.0, 7.0, "fs", 0.0, 1.56789, 0.398765, -0.0123, 4.56789e-05,
                          2.5e-13, 0.0091, 0.0123, 1.1e-15)]
    text = fit.table_text(fits)
    assert text.splitlines()[0] == fit.HEADER_LINE
    assert text.splitlines()[0].startswith("# generated by python3 -m safnir.fit")
    assert text.splitlines()[1] == ",".join(fit.COLUMNS)

    loaded = table(tmp_path, fits)
    assert list(loaded.fits.values()) == [fits[0], fit.rounded(fits[1]), fits[2]]
    assert loaded.get("nfet_01v8", 0.35, 1.26, "tt", 70).n == 1.41234
    assert loaded.get("pfet_01v8_lvt", 1.0, 7.0, "fs", 0) == fits[2]


def test_table_text_writes_only_what_load_reads(tmp_path):
    bare = fit.DeviceFit("nfet_01v8", 0.35, 1.0, "tt", 27.0, 1.35, 0.45, 0.03, 0.0003)
    try:
        text = fit.table_text([bare])
    except fit.FitError:
        return
    path = tmp_path / "fits.csv"
    path.write_text(text)
    assert fit.FitTable.load(path).get("nfet_01v8", 0.35, 1.0, "tt", 27).n == 1.35


# ERRORS

@pytest.mark.parametrize("values", [[1.2, 0.95], [0.95, 1.2]])
def test_relative_takes_the_worst(values):
    assert fit.relative(values, [1.0, 1.0]) == pytest.approx(0.2)


@pytest.mark.parametrize("ratios", [{0.05: 1.0, 0.3: 1.2, 0.6: 0.95}, {0.6: 1.2, 0.3: 0.95, 0.05: 1.0}])
def test_errors_take_the_worst_curve(ratios):
    # ratios hold the model over the measured current of each curve
    model = device(w_um=1.0)
    curves = {vds: model.current(VGS, vds) / ratio for vds, ratio in ratios.items()}
    found = fit.errors(model, VGS, curves, (10, 100))
    assert found["window"] == pytest.approx(0.2)
    assert found["on"] == pytest.approx(0.2)
    assert found["off"] == pytest.approx(abs(ratios[0.6] - 1))


@pytest.mark.parametrize("values, where", [((0.05, 0.2), "second"), ((0.2, 0.05), "first")])
def test_worst_kept_in_either_order(values, where):
    worst = fit.Worst()
    for value, name in zip(values, ("first", "second")):
        worst.take(value, name)
    assert (worst.value, worst.where) == (0.2, where)


@pytest.mark.parametrize("model", [[1.1, 0.7], [0.7, 1.1]])
def test_signed_error_keeps_the_larger_deviation_and_its_sense(model):
    assert fit.signed(model, [1.0, 1.0]) == pytest.approx(-0.3)


@pytest.mark.parametrize("values, where", [((0.3, -0.5), "second"), ((-0.5, 0.3), "first")])
def test_farthest_kept_in_either_order(values, where):
    farthest = fit.Farthest()
    for value, name in zip(values, ("first", "second")):
        farthest.take(value, name)
    assert (farthest.value, farthest.where) == (-0.5, where)


# TEMPERATURE
# When the threshold rises at cold, the 27 C fit moved to 0 C by VT alone predicts too much
# current, and the error reads positive.
def test_fit_moved_in_temperature_by_vt_alone():
    warm = device(w_um=1.0, temp_c=27.0)
    cold = fit.DeviceFit("nfet_01v8", 0.35, 1.0, "tt", 0.0, warm.n, warm.vth0 + 0.04, warm.eta, warm.ucox)
    curves = {vds: cold.current(VGS, vds) for vds in (0.05, 0.3, 0.6)}
    found = fit.moved_errors(warm, VGS, curves, 0.0)
    assert found["off"] > 1
    assert found["on"] > 0
    assert fit.moved_errors(cold, VGS, curves, 0.0) == {"off": pytest.approx(0, abs=1e-9), "on": pytest.approx(0, abs=1e-9)}
