import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

SIGMAS = 4.5
FIGURES = ("capture_ns", "preset_ns")

# BOUNDS PER BENCH
# slice_late times its comparator captures from the comparator change 70 ns after the falling
# edge, which leaves 420 ns before the rising edge.
BOUNDS_NS = {
    "slice": {"capture_ns": 480.0, "preset_ns": 480.0},
    "slice_set": {"capture_ns": 480.0, "preset_ns": 480.0},
    "slice_late": {"capture_ns": 420.0, "preset_ns": 480.0},
}

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|inf|nan)")
SEED_LINE = re.compile(r"^\.options?\b.*?\bseed\s*=\s*(\S+)", re.IGNORECASE)
FAILED_RUNS = re.compile(r"\bmismatch: (\d+) of (\d+) runs failed")


class MismatchError(ValueError):
    pass


def bench_bounds(bench):
    if bench not in BOUNDS_NS:
        raise MismatchError(f"bench {bench} has no bounds, known benches are {', '.join(sorted(BOUNDS_NS))}")
    return BOUNDS_NS[bench]


@dataclass
class Sample:
    seed: int
    figures: dict
    notes: list = field(default_factory=list)

    def value(self, name):
        value = self.figures.get(name)
        return value if value is not None and math.isfinite(value) else None

    def failure(self):
        if not self.figures:
            return "no figures"
        problems = []
        if "capture_ok" not in self.figures:
            problems.append("no capture_ok figure")
        elif self.figures["capture_ok"] != 1:
            problems.append(f"capture_ok = {self.figures['capture_ok']:g}")
        for name in FIGURES:
            if name not in self.figures:
                problems.append(f"no {name} figure")
            elif self.value(name) is None:
                problems.append(f"{name} = {self.figures[name]:g}")
        return ", ".join(problems) or None


@dataclass
class Figure:
    name: str
    bound_ns: float
    measured: list
    mean_ns: float | None
    sigma_ns: float | None
    tail_ns: float | None     # mean plus SIGMAS sigma
    worst: Sample | None

    @property
    def within(self):
        return self.tail_ns is not None and self.tail_ns <= self.bound_ns


@dataclass
class Summary:
    samples: list
    failing: list
    figures: dict
    cases: list

    @property
    def met(self):
        # a sample without a finite figure, a case among them, is already failing
        return not self.failing and all(figure.within for figure in self.figures.values())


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

        # float() would also take forms that no post prints, such as 3_01
        if not NUMBER.fullmatch(text):
            raise MismatchError(f"{path}: cannot read '{line.strip()}'")
        value = float(text)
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
    unfinished = sum(1 for sample in found if any(name not in sample.figures for name in ("capture_ok",) + FIGURES))
    if failed > unfinished:
        raise MismatchError(f"{log}: signoff counts {failed} failed runs, but only {unfinished} samples lack figures")
    return sorted(found, key=lambda sample: sample.seed)


# STATISTICS

def select_cases(samples, seeds):
    by_seed = {sample.seed: sample for sample in samples}
    missing = [str(seed) for seed in seeds if seed not in by_seed]
    if missing:
        raise MismatchError("case seeds not among the samples read: " + ", ".join(missing))
    return [by_seed[seed] for seed in dict.fromkeys(seeds)]


def summarize_figure(samples, name, bound_ns):
    measured = [sample for sample in samples if sample.value(name) is not None]
    values = [sample.value(name) for sample in measured]

    mean = sigma = tail = worst = None
    if len(values) >= 2:
        mean = statistics.fmean(values)
        sigma = statistics.stdev(values)
        tail = mean + SIGMAS * sigma
    if measured:
        worst = max(measured, key=lambda sample: sample.value(name))
    return Figure(name, bound_ns, measured, mean, sigma, tail, worst)


def summarize(samples, bounds, cases=()):
    failing = [sample for sample in samples if sample.failure()]
    figures = {name: summarize_figure(samples, name, bounds[name]) for name in FIGURES}
    return Summary(samples, failing, figures, list(cases))


# REPORT

def _ns(value):
    if value is None:
        return "none"
    return f"{value:.1f} ns" if math.isfinite(value) else f"{value:g}"


def _count(value):
    return "none" if value is None else f"{value:g}"


def _seeds(samples):
    if not samples:
        return "none"
    label = "seed" if len(samples) == 1 else "seeds"
    return f"{len(samples)}, {label} " + ", ".join(str(sample.seed) for sample in samples)


def _within(figure):
    if figure.tail_ns is None:
        return "not computed"
    return "yes" if figure.within else "no"


def _worst(figure):
    if figure.worst is None:
        return "none measured"
    return f"seed {figure.worst.seed}, {_ns(figure.worst.value(figure.name))}"


def _row(label, cells):
    return f"| {label} | " + " | ".join(cells) + " |"


def _values(sample):
    return [_count(sample.figures.get("capture_ok"))] + [_ns(sample.figures.get(name)) for name in FIGURES]


def report(summary, bench):
    samples = summary.samples
    seeds = [sample.seed for sample in samples]
    figures = list(summary.figures.values())
    lines = [
        f"# Slice mismatch, {bench}",
        "",
        "| Item | Value |",
        "|---|---|",
        f"| Samples | {len(samples)}, seeds {min(seeds)} to {max(seeds)} |",
        f"| Failing samples | {_seeds(summary.failing)} |",
        "",
        _row("Figure", [figure.name for figure in figures]),
        "|---" * (len(figures) + 1) + "|",
        _row("Mean", [_ns(figure.mean_ns) for figure in figures]),
        _row("Standard deviation (n-1)", [_ns(figure.sigma_ns) for figure in figures]),
        _row(f"Mean plus {SIGMAS:g} sigma", [_ns(figure.tail_ns) for figure in figures]),
        _row("Bound", [f"{figure.bound_ns:g} ns" for figure in figures]),
        _row("Within bound", [_within(figure) for figure in figures]),
        _row("Worst measured sample", [_worst(figure) for figure in figures]),
        _row("Samples measured", [f"{len(figure.measured)} of {len(samples)}" for figure in figures]),
    ]

    if summary.cases:
        lines += ["", "| Case seed | capture_ok | " + " | ".join(FIGURES) + " | Result |",
                  "|---" * (len(FIGURES) + 3) + "|"]
        for sample in summary.cases:
            lines.append(_row(str(sample.seed), _values(sample) + [sample.failure() or "pass"]))

    if summary.failing:
        lines += ["", "| Seed | capture_ok | " + " | ".join(FIGURES) + " | Failure | Notes |",
                  "|---" * (len(FIGURES) + 4) + "|"]
        for sample in summary.failing:
            lines.append(_row(str(sample.seed), _values(sample) + [sample.failure(), "; ".join(sample.notes)]))

    lines += ["", f"Result: {'met' if summary.met else 'not met'}", ""]
    return "\n".join(lines)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m safnir.mismatch")
    parser.add_argument("out", type=Path, help="the --out folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--log", type=Path, required=True, help="what signoff sim printed")
    parser.add_argument("--bench", default="slice_late")
    parser.add_argument("--case", type=int, action="append", default=[], metavar="SEED",
                        help="a seed that must be among the samples and pass, listed on its own")
    parser.add_argument("--report", type=Path)
    arguments = parser.parse_args(argv)

    try:
        if arguments.samples < 2:
            raise MismatchError("at least two samples are needed for a standard deviation")
        bounds = bench_bounds(arguments.bench)
        samples = read_samples(arguments.out, arguments.bench, arguments.samples, arguments.log)
        summary = summarize(samples, bounds, select_cases(samples, arguments.case))
    except MismatchError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 2

    text = report(summary, arguments.bench)
    if arguments.report:
        arguments.report.parent.mkdir(parents=True, exist_ok=True)
        arguments.report.write_text(text)
    print(text, end="")
    return 0 if summary.met else 1


if __name__ == "__main__":
    sys.exit(main())
