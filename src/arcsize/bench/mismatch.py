# ----------------------------------------------------------------------
# mismatch.py  worst mismatch sample of a signoff sim bench
# ----------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from arcsize.bench import runs

# signoff names a sample's folder CORNER_sample_SEED
SAMPLE = r"(?P<corner>.+)_sample_(?P<seed>\d+)"


@dataclass
class Sample:
    number: int               # 1 for the lowest seed
    seed: int
    run: runs.Run


@dataclass
class Summary:
    figure: str
    samples: list
    worst: Sample = None

    @property
    def failed(self):
        return [sample for sample in self.samples if sample.run.fault]

    @property
    def unread(self):
        return [sample for sample in self.samples if sample.run.error]

    @property
    def ok(self):
        return not (self.failed or self.unread) and self.worst is not None


# ==== samples ==========================================================

def read_samples(folder, count):
    """The count sample runs in a bench folder, in seed order.

    A sample folder without its header, a seed that disagrees with the
    folder's name, or another count of samples fails.
    """
    found = runs.bench_runs(folder, SAMPLE)
    if len(found) != count:
        raise runs.RunError(f"{folder}: {len(found)} sample folders, expected {count}")
    seeded = []
    for run in found:
        named = int(re.fullmatch(SAMPLE, run.name)["seed"])
        seed = runs.seed_of(Path(folder) / run.name)
        if seed != named:
            raise runs.RunError(f"{run.name}: header seed {seed} against the folder's {named}")
        seeded.append((seed, run))
    corners = {re.fullmatch(SAMPLE, run.name)["corner"] for run in found}
    if len(corners) != 1:
        raise runs.RunError(f"{folder}: samples of more than one corner: {', '.join(sorted(corners))}")
    seeded.sort(key=lambda pair: pair[0])
    return [Sample(number, seed, run) for number, (seed, run) in enumerate(seeded, 1)]


def summarise(samples, figure):
    """Largest figure among the samples that ran; one that ran without
    the figure is unread."""
    for sample in samples:
        if sample.run.ran and figure not in sample.run.figures:
            sample.run.error = f"{figure} not printed"
    ran = [sample for sample in samples if sample.run.ran]
    worst = max(ran, key=lambda sample: sample.run.figures[figure]) if ran else None
    return Summary(figure, samples, worst)


def report(summary, unit="ns"):
    count = len(summary.samples)
    corner = re.fullmatch(SAMPLE, summary.samples[0].run.name)["corner"] if count else "no corner"
    lines = [f"{summary.figure} over {count} mismatch samples at {corner}"]
    if summary.worst:
        worst = summary.worst
        lines.append(f"worst   sample {worst.number} (seed {worst.seed}, {worst.run.name})  "
                     f"{summary.figure} = {worst.run.figures[summary.figure]:.5g} {unit}")
    else:
        lines.append("worst   none, no sample ran")
    lines.append(f"failed  {len(summary.failed)} of {count} samples")
    for sample in summary.failed:
        lines.append(f"  sample {sample.number} (seed {sample.seed}, {sample.run.name}): {sample.run.fault}")
    if summary.unread:
        lines.append(f"unread  {len(summary.unread)} of {count} samples")
        for sample in summary.unread:
            lines.append(f"  sample {sample.number} (seed {sample.seed}, {sample.run.name}): {sample.run.error}")
    return lines


# ==== command line =====================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arcsize.bench.mismatch")
    parser.add_argument("folder", help="a bench's folder under the spec folder of signoff sim")
    parser.add_argument("--samples", type=int, required=True, help="samples that must be there")
    parser.add_argument("--figure", default="settle_ns")
    parser.add_argument("--unit", default="ns")
    arguments = parser.parse_args(argv)
    try:
        summary = summarise(read_samples(arguments.folder, arguments.samples), arguments.figure)
    except runs.RunError as error:
        print(f"mismatch: {error}", file=sys.stderr)
        return 1
    print("\n".join(report(summary, arguments.unit)))
    return 0 if summary.ok else 1


if __name__ == "__main__":
    sys.exit(main())
