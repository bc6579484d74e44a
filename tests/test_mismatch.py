import tomllib
from pathlib import Path

import pytest

from safnir import mismatch

CASES = Path(__file__).resolve().parent / "cases"
DECK = "* run at tt, 0.55 V, 27 C\n.option seed={seed} gmin=1e-15\n.temp 27\n"


# SIM FOLDER FROM A CASE

def sim_folder(tmp_path, case):
    """Lay out a case as signoff sim leaves its --out folder, with the printed lines in sim.log."""
    data = tomllib.loads((CASES / f"mismatch_{case}.toml").read_text())
    bench = data.get("bench", "slice_late")
    out = tmp_path / "sim"
    for sample in data["sample"]:
        folder = out / "spec" / bench / f"tt_27c_0v55_vdd_0.55_sample_{sample['seed']}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(sample.get("deck", DECK.format(seed=sample["seed"])))
        if "post" in sample:
            (folder / "post.log").write_text(sample["post"])
    log = tmp_path / "sim.log"
    log.write_text(data["log"] + "\n")
    return out, log, len(data["sample"]), bench


def summary_of(tmp_path, case, cases=()):
    out, log, count, bench = sim_folder(tmp_path, case)
    samples = mismatch.read_samples(out, bench, count, log)
    return mismatch.summarize(samples, mismatch.bench_bounds(bench), mismatch.select_cases(samples, cases))


def run(tmp_path, case, *options):
    out, log, count, bench = sim_folder(tmp_path, case)
    return mismatch.main([str(out), "--samples", str(count), "--log", str(log), "--bench", bench, *options])


# STATISTICS

def test_hand_worked_figures(tmp_path):
    summary = summary_of(tmp_path, "hand")
    capture, preset = summary.figures["capture_ns"], summary.figures["preset_ns"]
    assert len(summary.samples) == 3
    assert (capture.mean_ns, capture.sigma_ns, capture.tail_ns) == pytest.approx((210.0, 10.0, 255.0))
    assert (preset.mean_ns, preset.sigma_ns, preset.tail_ns) == pytest.approx((300.0, 7.0, 331.5))
    assert (capture.bound_ns, preset.bound_ns) == (420.0, 480.0)
    assert (capture.worst.seed, preset.worst.seed) == (3, 1)
    assert capture.within and preset.within and summary.met
    assert not summary.failing

    text = mismatch.report(summary, "slice_late")
    assert "| Mean plus 4.5 sigma | 255.0 ns | 331.5 ns |" in text
    assert "| Bound | 420 ns | 480 ns |" in text
    assert "| Within bound | yes | yes |" in text
    assert "| Worst measured sample | seed 3, 220.0 ns | seed 1, 308.0 ns |" in text


@pytest.mark.parametrize("case, figure, tail, met", [
    ("past_bound", "capture_ns", 420.5, False),
    ("under_bound", "capture_ns", 419.5, True),
    ("preset_past_bound", "preset_ns", 480.5, False),
    ("preset_under_bound", "preset_ns", 479.5, True),
    ("set_past_bound", "capture_ns", 480.5, False),
    ("set_under_bound", "capture_ns", 479.5, True),
])
def test_each_bound_from_either_side(tmp_path, case, figure, tail, met):
    summary = summary_of(tmp_path, case)
    assert summary.figures[figure].tail_ns == pytest.approx(tail)
    assert summary.figures[figure].within == met
    assert summary.met == met
    assert run(tmp_path / "main", case) == (0 if met else 1)


@pytest.mark.parametrize("case, capture_seed, preset_seed", [("worst_first", 1, 2), ("worst_last", 2, 1)])
def test_worst_sample_in_either_order(tmp_path, case, capture_seed, preset_seed):
    summary = summary_of(tmp_path, case)
    capture, preset = summary.figures["capture_ns"], summary.figures["preset_ns"]
    assert (capture.worst.seed, capture.worst.value("capture_ns")) == (capture_seed, pytest.approx(230.5))
    assert (preset.worst.seed, preset.worst.value("preset_ns")) == (preset_seed, pytest.approx(310.5))


# FAILING SAMPLES

def test_failing_samples_are_listed_with_their_seeds(tmp_path):
    summary = summary_of(tmp_path, "failing")
    assert [sample.seed for sample in summary.failing] == [3, 4]
    assert summary.failing[0].failure() == "capture_ok = 0"
    assert summary.failing[1].failure() == "no figures"
    assert len(summary.samples) == 4
    assert len(summary.figures["capture_ns"].measured) == 3
    assert not summary.met

    text = mismatch.report(summary, "slice_late")
    assert "| Failing samples | 2, seeds 3, 4 |" in text
    assert "| 3 | 0 | 500.0 ns | 310.0 ns | capture_ok = 0 |" in text
    assert "| 4 | none | none | none | no figures | no post.log" in text
    assert "Result: not met" in text


def test_a_sample_without_a_finite_preset_fails(tmp_path):
    summary = summary_of(tmp_path, "no_preset")
    assert [sample.failure() for sample in summary.failing] == ["no preset_ns figure", "preset_ns = inf"]
    assert [sample.seed for sample in summary.figures["preset_ns"].measured] == [1]
    assert summary.figures["capture_ns"].within
    assert not summary.met

    text = mismatch.report(summary, "slice_late")
    assert "| Failing samples | 2, seeds 2, 3 |" in text
    assert "| 2 | 1 | 230.5 ns | none | no preset_ns figure |" in text
    assert "| 3 | 1 | 222.0 ns | inf | preset_ns = inf |" in text
    assert "| Samples measured | 3 of 3 | 1 of 3 |" in text


def test_a_sample_without_preset_counts_as_unfinished(tmp_path):
    out, log, count, bench = sim_folder(tmp_path, "no_preset")
    log.write_text("slice_late tt_27c_0v55 vdd=0.55 mismatch: 1 of 3 runs failed: the post of bench slice_late"
                   " exited with 1; see sim/spec/slice_late/tt_27c_0v55_vdd_0.55_sample_2/post.log\n")
    assert [sample.seed for sample in mismatch.read_samples(out, bench, count, log)] == [1, 2, 3]


def test_a_post_that_printed_no_figure_fails_the_sample(tmp_path):
    summary = summary_of(tmp_path, "measure_error")
    assert [sample.seed for sample in summary.failing] == [2]
    assert summary.failing[0].notes == ["measure: ./slice.txt: no waveform file"]
    assert summary.figures["capture_ns"].sigma_ns is None
    assert not summary.met


def test_two_samples_without_sigma_are_not_met(tmp_path):
    summary = summary_of(tmp_path, "measure_error")
    assert summary.figures["preset_ns"].tail_ns is None
    assert not summary.figures["preset_ns"].within
    assert "| Within bound | not computed | not computed |" in mismatch.report(summary, "slice_late")


# CASE SEEDS

def test_a_passing_case_is_listed_and_met(tmp_path):
    report = tmp_path / "report.md"
    assert run(tmp_path, "hand", "--case", "2", "--report", str(report)) == 0
    text = report.read_text()
    assert "| 2 | 1 | 210.0 ns | 297.0 ns | pass |" in text
    assert "Result: met" in text


def test_a_missing_case_seed_fails(tmp_path, capsys):
    assert run(tmp_path, "hand", "--case", "2", "--case", "9") == 2
    assert "case seeds not among the samples read: 9" in capsys.readouterr().err


def test_a_failing_case_is_listed_and_not_met(tmp_path):
    summary = summary_of(tmp_path, "preset_lost", cases=[26120090])
    assert [case.seed for case in summary.cases] == [26120090]
    assert summary.cases[0].failure() == "capture_ok = 0"
    assert summary.figures["capture_ns"].within and not summary.figures["preset_ns"].within
    assert not summary.met

    report = tmp_path / "report.md"
    assert run(tmp_path / "main", "preset_lost", "--case", "26120090", "--report", str(report)) == 1
    text = report.read_text()
    assert "| Failing samples | 1, seed 26120090 |" in text
    assert text.count("| 26120090 | 0 | 214.5 ns | 500.0 ns | capture_ok = 0 |") == 2


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("case", ["garbled", "preset_garbled", "underscore", "no_seed", "hidden_failure"])
def test_unreadable_case_fails(tmp_path, case):
    out, log, count, bench = sim_folder(tmp_path, case)
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_samples(out, bench, count, log)
    assert run(tmp_path / "main", case) == 2


def test_a_bench_without_bounds_is_refused(tmp_path, capsys):
    with pytest.raises(mismatch.MismatchError, match="slice_vlate"):
        mismatch.bench_bounds("slice_vlate")

    out, log, count, _ = sim_folder(tmp_path, "hand")
    (out / "spec" / "slice_late").rename(out / "spec" / "slice_vlate")
    log.write_text(log.read_text().replace("slice_late", "slice_vlate"))
    assert mismatch.main([str(out), "--samples", str(count), "--log", str(log), "--bench", "slice_vlate"]) == 2
    assert "bench slice_vlate has no bounds" in capsys.readouterr().err


def test_fewer_samples_than_asked_fail(tmp_path):
    out, log, count, bench = sim_folder(tmp_path, "hand")
    with pytest.raises(mismatch.MismatchError, match="3 sample runs, 4 were asked for"):
        mismatch.read_samples(out, bench, count + 1, log)


def test_missing_sim_output_fails(tmp_path):
    out, log, count, bench = sim_folder(tmp_path, "hand")
    log.unlink()
    with pytest.raises(mismatch.MismatchError, match="no output of signoff sim"):
        mismatch.read_samples(out, bench, count, log)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_samples(tmp_path / "sim", "slice_late", 4, tmp_path / "sim.log")


def test_sim_that_stopped_without_a_mismatch_line_fails(tmp_path):
    out, log, count, bench = sim_folder(tmp_path, "hand")
    log.write_text("SIGNOFF ERROR: the configuration can't be read\n")
    with pytest.raises(mismatch.MismatchError, match="expected one mismatch line"):
        mismatch.read_samples(out, bench, count, log)


# COMMAND LINE

def test_command_line_writes_the_report_and_exits_by_the_result(tmp_path):
    out, log, count, _ = sim_folder(tmp_path / "met", "hand")
    report = tmp_path / "report.md"
    arguments = [str(out), "--samples", str(count), "--log", str(log), "--report", str(report)]
    assert mismatch.main(arguments) == 0
    assert "| Worst measured sample | seed 3, 220.0 ns | seed 1, 308.0 ns |" in report.read_text()

    out, log, count, _ = sim_folder(tmp_path / "past", "past_bound")
    assert mismatch.main([str(out), "--samples", str(count), "--log", str(log)]) == 1
    assert mismatch.main([str(out), "--samples", str(count + 1), "--log", str(log)]) == 2
    assert mismatch.main([str(out), "--samples", "1", "--log", str(log)]) == 2
