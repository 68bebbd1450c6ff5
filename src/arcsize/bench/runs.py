# ----------------------------------------------------------------------
# runs.py  bench figures of signoff sim run folders
# ----------------------------------------------------------------------

import argparse
import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from arcsize.sim import ngspice

# ==== run folder =======================================================

LOG       = "command.log"
HEADER    = "header.spice"
FAILED    = "bench failed: "
SEED      = re.compile(r"(?im)^\.option\s+seed=(\d+)\b")
SHOWN     = 100               # characters of an unread line in a message


class RunError(Exception):
    pass


@dataclass
class Run:
    name: str                 # folder name, the corner and any sample
    figures: dict = field(default_factory=dict)
    fault: str = ""           # the bench's own reason, its run failed
    error: str = ""           # output not readable, so nothing is known

    @property
    def ran(self):
        return not (self.fault or self.error)


def read_run(folder):
    """Figures of one run folder from the bench's log.

    The log holds the bench's stdout and stderr: figure lines, or one
    failure whose message may run on over the lines after it (ngspice's
    errors). Any other line (a traceback, a warning) leaves the run unread.
    """
    folder = Path(folder)
    run = Run(folder.name)
    log = folder / LOG
    if not log.is_file():
        run.error = f"no {LOG}: the bench did not run"
        return run
    lines = log.read_text(errors="replace").splitlines()
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line:
            continue
        if line.startswith(FAILED):
            more = sum(bool(rest.strip()) for rest in lines[number:])
            run.fault = line[len(FAILED):].strip() or "no reason given"
            run.fault += f" ({more} more lines in {LOG})" if more else ""
            return run
        # same form as the figure lines of ngspice decks
        match = ngspice.FIGURE.match(line)
        value = number_of(match[2]) if match else None
        if value is None:
            run.error = f"{LOG} line {number} not read: {line[:SHOWN]!r}"
            return run
        if match[1] in run.figures:
            run.error = f"{LOG} line {number}: {match[1]} printed twice"
            return run
        run.figures[match[1]] = value
    if not run.figures:
        run.error = f"{LOG} holds no figure and no failure"
    return run


def number_of(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def seed_of(folder):
    """Mismatch seed of a run, from the header that signoff wrote for it."""
    header = Path(folder) / HEADER
    if not header.is_file():
        raise RunError(f"{header}: not written")
    seeds = SEED.findall(header.read_text(errors="replace"))
    if len(seeds) != 1:
        raise RunError(f"{header}: {len(seeds)} .option seed lines, expected one")
    return int(seeds[0])


def bench_runs(folder, pattern=None):
    """Runs of one bench, by folder name; no folder or no run fails."""
    folder = Path(folder)
    if not folder.is_dir():
        raise RunError(f"{folder}: no runs of this bench")
    names = sorted(path.name for path in folder.iterdir()
                   if path.is_dir() and (pattern is None or re.fullmatch(pattern, path.name)))
    if not names:
        raise RunError(f"{folder}: no run folder")
    return [read_run(folder / name) for name in names]


# ==== table ============================================================

def table(bench, runs):
    """Lines of one bench's table, a run a row."""
    columns = list(dict.fromkeys(name for run in runs for name in run.figures))
    rows = [["corner", *columns, "outcome"]]
    for run in runs:
        cells = [f"{run.figures[name]:.5g}" if name in run.figures else "" for name in columns]
        outcome = "ran" if run.ran else f"failed: {run.fault}" if run.fault else f"unread: {run.error}"
        rows.append([run.name, *cells, outcome])
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]) - 1)]
    lines = [f"==== {bench} " + "=" * max(4, 66 - len(bench))]
    for row in rows:
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)) + "  " + row[-1])
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m arcsize.bench.runs")
    parser.add_argument("spec", help="spec folder of a signoff sim run")
    parser.add_argument("benches", nargs="+")
    arguments = parser.parse_args(argv)
    broken = 0
    for bench in arguments.benches:
        try:
            runs = bench_runs(Path(arguments.spec) / bench)
        except RunError as error:
            print(f"runs: {error}", file=sys.stderr)
            broken += 1
            continue
        print("\n".join(table(bench, runs)) + "\n")
        broken += sum(not run.ran for run in runs)
    if broken:
        print(f"runs: {broken} runs failed or unread", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
