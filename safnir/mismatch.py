import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

BOUND_NS = 480.0
SIGMAS = 4.5

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
SEED_LINE = re.compile(r"^\.options?\b.*?\bseed\s*=\s*(\S+)", re.IGNORECASE)
FAILED_RUNS = re.compile(r"\bmismatch: (\d+) of (\d+) runs failed")


class MismatchError(ValueError):
    pass


@dataclass
class Sample:
    seed: int
    figures: dict
    notes: list = field(default_factory=list)

    @property
    def capture_ns(self):
        value = self.figures.get("capture_ns")
        return value if value is not None and math.isfinite(value) else None

    def failure(self):
        if "capture_ok" not in self.figures:
            return "no capture_ok figure"
        if self.figures["capture_ok"] != 1:
            return f"capture_ok = {self.figures['capture_ok']:g}"
        if self.capture_ns is None:
            return "no finite capture_ns figure"
        return None


@dataclass
class Summary:
    samples: list
    failing: list
    measured: list
    mean_ns: float | None
    sigma_ns: float | None
    bound_ns: float | None
    worst: Sample | None

    @property
    def within(self):
        return self.bound_ns is not None and self.bound_ns <= BOUND_NS

    @property
    def met(self):
        return self.within and not self.failing and len(self.measured) == len(self.samples)


# FILES THAT SIGNOFF WROTE

def read_figures(path):
    """Figures printed as 'name = number'; any other line is kept as a note."""
    figures, notes = {}, []
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            if line.strip():
                notes.append(line.strip())
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MismatchError(f"{path}: cannot read '{line.strip()}'") from None
        if name in figures:
            raise MismatchError(f"{path}: {name} is printed twice")
        figures[name] = value
    return figures, notes


def read_seed(deck):
    if not deck.is_file():
        raise MismatchError(f"{deck}: no deck, so the sample's seed is unknown")
    seeds = set()
    for line in deck.read_text(errors="replace").splitlines():
        match = SEED_LINE.match(line.strip())
        if match:
            seeds.add(match.group(1))
    if len(seeds) != 1:
        raise MismatchError(f"{deck}: expected one seed option, found {len(seeds)}")
    text = seeds.pop()
    if not text.isdigit():
        raise MismatchError(f"{deck}: seed '{text}' is not a whole number")
    return int(text)


def read_sample(folder):
    seed = read_seed(folder / "run.sp")
    post = folder / "post.log"

    # a run that ngspice voided leaves no post.log, so the sample fails and stays listed
    if not post.is_file():
        return Sample(seed, {}, ["no post.log, the run did not finish (see run.log)"])
    figures, notes = read_figures(post)
    return Sample(seed, figures, notes)


def failed_runs(log, bench, samples):
    """Runs that signoff counts as failed, from its mismatch line."""
    if not log.is_file():
        raise MismatchError(f"{log}: no output of signoff sim")
    lines = [line for line in log.read_text(errors="replace").splitlines()
             if line.startswith(bench + " ") and " mismatch: " in line]
    if len(lines) != 1:
        raise MismatchError(f"{log}: expected one mismatch line for {bench}, found {len(lines)}")
    match = FAILED_RUNS.search(lines[0])
    if not match:
        return 0
    failed, runs = int(match.group(1)), int(match.group(2))
    if runs != samples:
        raise MismatchError(f"{log}: signoff ran {runs} samples, {samples} were asked for")
    return failed


def read_samples(out, bench, samples, log):
    folders = sorted(path for path in (out / "spec" / bench).glob("*_sample_*")
                     if path.is_dir() and path.name.rsplit("_", 1)[1].isdigit())
    if len(folders) != samples:
        raise MismatchError(f"{out / 'spec' / bench}: {len(folders)} sample runs, {samples} were asked for")
    found = [read_sample(folder) for folder in folders]

    seeds = [sample.seed for sample in found]
    if len(set(seeds)) != len(seeds):
        raise MismatchError(f"{out / 'spec' / bench}: two samples share a seed")

    # a post that failed after printing its figures is seen only in signoff's own line
    failed = failed_runs(log, bench, samples)
    unfinished = sum(1 for sample in found if "capture_ok" not in sample.figures or "capture_ns" not in sample.figures)
    if failed > unfinished:
        raise MismatchError(f"{log}: signoff counts {failed} failed runs, but only {unfinished} samples lack figures")
    return sorted(found, key=lambda sample: sample.seed)


# STATISTICS

def summarize(samples):
    failing = [sample for sample in samples if sample.failure()]
    measured = [sample for sample in samples if sample.capture_ns is not None]
    values = [sample.capture_ns for sample in measured]

    mean = sigma = bound = worst = None
    if len(values) >= 2:
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        bound = mean + SIGMAS * sigma
    if measured:
        worst = max(measured, key=lambda sample: sample.capture_ns)
    return Summary(samples, failing, measured, mean, sigma, bound, worst)


# REPORT

def _ns(value):
    return "none" if value is None else f"{value:.1f} ns"


def _seeds(samples):
    if not samples:
        return "none"
    return f"{len(samples)}, seeds " + ", ".join(str(sample.seed) for sample in samples)


def _within(summary):
    if summary.bound_ns is None:
        return "not computed"
    return "yes" if summary.within else "no"


def report(summary, bench):
    samples = summary.samples
    seeds = [sample.seed for sample in samples]
    lines = [
        f"# Slice mismatch, {bench}",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Samples | {len(samples)}, seeds {min(seeds)} to {max(seeds)} |",
        f"| Failing samples | {_seeds(summary.failing)} |",
        f"| capture_ns mean | {_ns(summary.mean_ns)} |",
        f"| capture_ns standard deviation (n-1) | {_ns(summary.sigma_ns)} |",
        f"| Mean plus {SIGMAS:g} sigma | {_ns(summary.bound_ns)} |",
        f"| Within {BOUND_NS:g} ns | {_within(summary)} |",
    ]
    if summary.worst is not None:
        lines.append(f"| Worst sample | seed {summary.worst.seed}, {_ns(summary.worst.capture_ns)} |")
    else:
        lines.append("| Worst sample | none measured |")
    if len(summary.measured) != len(samples):
        lines.append(f"| Samples with a capture time | {len(summary.measured)} of {len(samples)} |")

    if summary.failing:
        lines += ["", "| Seed | capture_ok | capture_ns | Failure | Notes |", "|---|---|---|---|---|"]
        for sample in summary.failing:
            capture_ok = sample.figures.get("capture_ok")
            lines.append(f"| {sample.seed} | {'none' if capture_ok is None else f'{capture_ok:g}'}"
                         f" | {_ns(sample.figures.get('capture_ns'))} | {sample.failure()}"
                         f" | {'; '.join(sample.notes)} |")

    lines += ["", f"Result: {'met' if summary.met else 'not met'}", ""]
    return "\n".join(lines)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m safnir.mismatch")
    parser.add_argument("out", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--log", type=Path, required=True, help="what signoff sim printed")
    parser.add_argument("--bench", default="slice_late")
    parser.add_argument("--report", type=Path)
    arguments = parser.parse_args(argv)

    try:
        if arguments.samples < 2:
            raise MismatchError("at least two samples are needed for a standard deviation")
        samples = read_samples(arguments.out, arguments.bench, arguments.samples, arguments.log)
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2

    summary = summarize(samples)
    text = report(summary, arguments.bench)
    if arguments.report:
        arguments.report.parent.mkdir(parents=True, exist_ok=True)
        arguments.report.write_text(text)
    print(text, end="")
    return 0 if summary.met else 1


if __name__ == "__main__":
    sys.exit(main())
