import tomllib
from pathlib import Path

import pytest

from safnir import mismatch

CASES = Path(__file__).resolve().parent / "cases"
BENCH = "slice_late"
DECK = "* run at tt, 0.55 V, 27 C\n.option seed={seed} gmin=1e-15\n.temp 27\n"


# SIM FOLDER FROM A CASE

def sim_folder(tmp_path, case):
    """Lay out a case as signoff sim leaves its --out folder, with the printed lines in sim.log."""
    data = tomllib.loads((CASES / f"mismatch_{case}.toml").read_text())
    out = tmp_path / "sim"
    for sample in data["sample"]:
        folder = out / "spec" / BENCH / f"tt_27c_0v55_vdd_0.55_sample_{sample['seed']}"
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(sample.get("deck", DECK.format(seed=sample["seed"])))
        if "post" in sample:
            (folder / "post.log").write_text(sample["post"])
    log = tmp_path / "sim.log"
    log.write_text(data["log"] + "\n")
    return out, log, len(data["sample"])


def summary_of(tmp_path, case):
    out, log, count = sim_folder(tmp_path, case)
    return mismatch.summarize(mismatch.read_samples(out, BENCH, count, log))


# STATISTICS

def test_hand_worked_mean_and_sigma(tmp_path):
    summary = summary_of(tmp_path, "hand")
    assert len(summary.samples) == 3
    assert summary.mean_ns == pytest.approx(210.0)
    assert summary.sigma_ns == pytest.approx(10.0)
    assert summary.bound_ns == pytest.approx(255.0)
    assert summary.within and summary.met
    assert not summary.failing


def test_just_past_the_bound_is_not_met(tmp_path):
    summary = summary_of(tmp_path, "past_bound")
    assert summary.bound_ns == pytest.approx(480.5)
    assert not summary.within
    assert not summary.met


def test_just_under_the_bound_is_met(tmp_path):
    summary = summary_of(tmp_path, "under_bound")
    assert summary.bound_ns == pytest.approx(479.5)
    assert summary.within and summary.met


@pytest.mark.parametrize("case", ["worst_first", "worst_last"])
def test_worst_sample_in_either_order(tmp_path, case):
    summary = summary_of(tmp_path, case)
    assert summary.worst.capture_ns == pytest.approx(230.5)
    assert summary.worst.seed == (1 if case == "worst_first" else 2)


# FAILING SAMPLES

def test_failing_samples_are_listed_with_their_seeds(tmp_path):
    summary = summary_of(tmp_path, "failing")
    assert [sample.seed for sample in summary.failing] == [3, 4]
    assert summary.failing[0].failure() == "capture_ok = 0"
    assert summary.failing[1].failure() == "no capture_ok figure"
    assert len(summary.samples) == 4
    assert len(summary.measured) == 3
    assert not summary.met

    text = mismatch.report(summary, BENCH)
    assert "| Failing samples | 2, seeds 3, 4 |" in text
    assert "| 3 | 0 | 500.0 ns | capture_ok = 0 |" in text
    assert "| 4 | none | none | no capture_ok figure |" in text
    assert "Result: not met" in text


def test_a_post_that_printed_no_figure_fails_the_sample(tmp_path):
    summary = summary_of(tmp_path, "measure_error")
    assert [sample.seed for sample in summary.failing] == [2]
    assert summary.failing[0].notes == ["measure: ./slice.txt: no waveform file"]
    assert summary.sigma_ns is None
    assert not summary.met


def test_two_samples_without_sigma_are_not_met(tmp_path):
    summary = summary_of(tmp_path, "measure_error")
    assert summary.bound_ns is None
    assert not summary.within
    assert "| Within 480 ns | not computed |" in mismatch.report(summary, BENCH)


# INPUTS THAT MUST FAIL

@pytest.mark.parametrize("case", ["garbled", "no_seed", "hidden_failure"])
def test_unreadable_case_fails(tmp_path, case):
    out, log, count = sim_folder(tmp_path, case)
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_samples(out, BENCH, count, log)


def test_fewer_samples_than_asked_fail(tmp_path):
    out, log, count = sim_folder(tmp_path, "hand")
    with pytest.raises(mismatch.MismatchError, match="3 sample runs, 4 were asked for"):
        mismatch.read_samples(out, BENCH, count + 1, log)


def test_missing_sim_output_fails(tmp_path):
    out, log, count = sim_folder(tmp_path, "hand")
    log.unlink()
    with pytest.raises(mismatch.MismatchError, match="no output of signoff sim"):
        mismatch.read_samples(out, BENCH, count, log)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(mismatch.MismatchError):
        mismatch.read_samples(tmp_path / "sim", BENCH, 4, tmp_path / "sim.log")


def test_sim_that_stopped_without_a_mismatch_line_fails(tmp_path):
    out, log, count = sim_folder(tmp_path, "hand")
    log.write_text("SIGNOFF ERROR: the configuration can't be read\n")
    with pytest.raises(mismatch.MismatchError, match="expected one mismatch line"):
        mismatch.read_samples(out, BENCH, count, log)


# COMMAND LINE

def test_command_line_writes_the_report_and_exits_by_the_result(tmp_path):
    out, log, count = sim_folder(tmp_path / "met", "hand")
    report = tmp_path / "report.md"
    arguments = [str(out), "--samples", str(count), "--log", str(log), "--report", str(report)]
    assert mismatch.main(arguments) == 0
    assert "| Worst sample | seed 3, 220.0 ns |" in report.read_text()

    out, log, count = sim_folder(tmp_path / "past", "past_bound")
    assert mismatch.main([str(out), "--samples", str(count), "--log", str(log)]) == 1
    assert mismatch.main([str(out), "--samples", str(count + 1), "--log", str(log)]) == 2
    assert mismatch.main([str(out), "--samples", "1", "--log", str(log)]) == 2
