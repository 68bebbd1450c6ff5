# ----------------------------------------------------------------------
# batch.py  pool of ngspice jobs, one folder each
# ----------------------------------------------------------------------

import concurrent.futures
import re
import sys
import time
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Optional

from arcsize.sim import ngspice

RUNS       = Path(__file__).resolve().parents[3] / "build" / "runs"
SEED_LEAST = 1                  # ngspice takes seeds above 0
SEED_MOST  = 2**31 - 1          # C int of the ngspice seed
PLAIN      = re.compile(r"^[A-Za-z0-9_][A-Za-z0-9_.-]*$")

CONTROL = re.compile(r"^\s*\.control\b", re.IGNORECASE)
ENDC    = re.compile(r"^\s*\.endc\b", re.IGNORECASE)
THREADS = re.compile(r"^\s*set\s+num_threads\s*=\s*(\S+)", re.IGNORECASE)
RNDSEED = re.compile(r"^\s*set\s+rndseed\s*=\s*(\S+)", re.IGNORECASE)
OPTION  = re.compile(r"^\s*\.options?\b.*?\bseed\s*=\s*(\S+)", re.IGNORECASE)


class BatchError(Exception):
    pass


# ==== jobs and results =================================================

@dataclass(frozen=True)
class Job:
    """One deck at one corner and sample, with every analysis of the corner in it."""
    name:   str                         # deck and log, name.sp and name.log
    deck:   str                         # deck text
    corner: str                         # also the folder name
    sample: int = 0                     # Monte Carlo sample, 0 nominal
    seed:   int = 1                     # ngspice seed, SEED_LEAST to SEED_MOST
    expect: tuple = ()                  # figure names the log must print
    post:   Optional[Callable] = None   # post(figures, folder) returns figures

    @property
    def label(self):
        return f"{self.corner} s{self.sample}" if self.sample else self.corner


@dataclass
class Result:
    """Outcome of one job; figures is None when error is set."""
    job:     Job
    folder:  Path
    figures: Optional[dict] = None
    error:   Optional[str] = None
    seconds: float = 0.0

    @property
    def ok(self):
        return self.error is None

    @property
    def deck(self):
        return self.folder / f"{self.job.name}.sp"

    @property
    def corner(self):
        return self.job.corner

    @property
    def sample(self):
        return self.job.sample


def job_folder(root, job):
    """root/<corner> for the nominal run, root/<corner>_s<sample> for a sample."""
    return Path(root) / (f"{job.corner}_s{job.sample}" if job.sample else job.corner)


# ==== deck settings ====================================================

def control_lines(lines):
    """Line numbers of the first .control, and of every line inside a control block."""
    first, inside, open_block = None, set(), False
    for index, line in enumerate(lines):
        if CONTROL.match(line):
            first = index if first is None else first
            open_block = True
        elif ENDC.match(line):
            open_block = False
        elif open_block:
            inside.add(index)
    return first, inside


def settled_deck(job):
    """Deck text with one thread and the job's seed, or the problems found."""
    lines = job.deck.splitlines()
    first, inside = control_lines(lines)
    if first is None:
        return None, ["no .control block"]
    control = [line for index, line in enumerate(lines) if index in inside]
    netlist = [line for index, line in enumerate(lines) if index not in inside]
    problems = []
    threads = [match.group(1) for match in map(THREADS.match, control) if match]
    if any(value != "1" for value in threads):
        problems.append(f"num_threads {', '.join(threads)}, expected 1")
    seeds = [match.group(1) for match in map(RNDSEED.match, control) if match]
    seeds += [match.group(1) for match in map(OPTION.match, netlist) if match]
    if any(value != str(job.seed) for value in seeds):
        problems.append(f"deck seed {', '.join(seeds)}, job seed {job.seed}")
    if problems:
        return None, problems
    # Insert both seeds: ngspice 45 draws agauss of the netlist while it
    # reads the deck, before .control runs, so `set rndseed` seeds only
    # sgauss, sunif and rnd of the script and netlist values change from
    # run to run. The manual (Statistical circuit analysis, Introduction)
    # names rndseed as the seed variable, 1 at start up, and .option seed
    # as the way to set it when the deck is read.
    head = []
    if not any(OPTION.match(line) for line in netlist):
        head.append(f".option seed={job.seed}")
    head.append(lines[first])
    if not threads:
        head.append("set num_threads=1")
    if not any(RNDSEED.match(line) for line in control):
        head.append(f"set rndseed={job.seed}")
    return "\n".join(lines[:first] + head + lines[first + 1:]) + "\n", []


def job_problems(job):
    problems = []
    for value, what in ((job.name, "name"), (job.corner, "corner")):
        if not isinstance(value, str) or not PLAIN.match(value):
            problems.append(f"{what} {value!r} is not a plain file name")
    if not isinstance(job.sample, int) or isinstance(job.sample, bool) or job.sample < 0:
        problems.append(f"sample {job.sample!r} is not a whole number 0 or above")
    if (not isinstance(job.seed, int) or isinstance(job.seed, bool)
            or not SEED_LEAST <= job.seed <= SEED_MOST):
        problems.append(f"seed {job.seed!r} is not a whole number {SEED_LEAST} to {SEED_MOST}")
    if isinstance(job.expect, str) or not all(isinstance(name, str) for name in job.expect):
        problems.append(f"expect {job.expect!r} is not a sequence of figure names")
    if job.post is not None and not callable(job.post):
        problems.append("post is not callable")
    if not isinstance(job.deck, str):
        problems.append("deck is not text")
    return problems


def prepare(jobs, root):
    """Folder and settled deck of every job; refuse the batch on any problem."""
    folders, decks, refused = {}, [], []
    for index, job in enumerate(jobs):
        if not isinstance(job, Job):
            raise BatchError(f"job {index} is a {type(job).__name__}, not a Job")
        problems = job_problems(job)
        deck = None
        if not problems:
            deck, problems = settled_deck(job)
        folder = job_folder(root, job).resolve()
        if folder in folders:
            problems.append(f"shares folder {folder} with job {folders[folder]}")
        else:
            folders[folder] = f"{job.name} {job.label}"
        refused.extend(f"job {job.name} {job.label}: {problem}" for problem in problems)
        decks.append((folder, deck))
    if refused:
        raise BatchError("batch refused, nothing run:\n" + "\n".join(refused))
    return decks


# ==== one job ==========================================================

def log_text(folder, job):
    path = folder / f"{job.name}.log"
    return path.read_text(errors="replace") if path.is_file() else ""


def run_one(job, folder, deck):
    start = time.monotonic()
    result = Result(job, folder)
    try:
        # clear old outputs, a post must never read a stale file
        folder.mkdir(parents=True, exist_ok=True)
        for old in folder.iterdir():
            if old.is_file() or old.is_symlink():
                old.unlink()
        figures = ngspice.run(deck, folder, job.name, job.corner, expect=tuple(job.expect))
    except ngspice.SimulationError as error:
        result.error = str(error)
    except Exception as error:
        reason = f"{type(error).__name__}: {error}"
        result.error = ngspice.failure_text(result.deck, job.corner, reason, log_text(folder, job))
    else:
        try:
            if job.post is not None:
                figures = job.post(dict(figures), folder)
                if not isinstance(figures, dict):
                    raise BatchError(f"post returned a {type(figures).__name__}, not figures")
            result.figures = figures
        except Exception as error:
            builtin = type(error).__module__ == "builtins"
            reason = f"post failed: {type(error).__name__}: {error}" if builtin else str(error)
            result.error = ngspice.failure_text(result.deck, job.corner, reason, log_text(folder, job))
    result.seconds = time.monotonic() - start
    return result


# ==== batch ============================================================

def run_jobs(jobs, batch=None, root=None, workers=1):
    """Run every job on a pool of workers; return one Result a job, in job order.

    Each job runs in root/<corner> or root/<corner>_s<sample>, root being
    build/runs/<batch> unless given, and the files already in that folder
    are removed before the run. workers is the number of ngspice
    processes at once, each with one thread. A failed job gives a Result
    with error set and no figures; call check() to raise on any failure.
    A batch of more than one job prints a line a finished job on stderr.
    """
    jobs = list(jobs)
    if not isinstance(workers, int) or isinstance(workers, bool) or workers < 1:
        raise BatchError(f"workers must be a whole number 1 or above, not {workers!r}")
    if root is None:
        if not isinstance(batch, str) or not PLAIN.match(batch):
            raise BatchError(f"batch {batch!r} is not a plain folder name, and no root is given")
        root = RUNS / batch
    decks = prepare(jobs, root)
    results = [None] * len(jobs)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        futures = {pool.submit(run_one, job, folder, deck): index
                   for index, (job, (folder, deck)) in enumerate(zip(jobs, decks))}
        for count, future in enumerate(concurrent.futures.as_completed(futures), start=1):
            result = future.result()
            results[futures[future]] = result
            if len(jobs) > 1:
                state = "done" if result.ok else "failed"
                print(f"[{count}/{len(jobs)}] {result.job.label} {state} {result.seconds:.1f} s",
                      file=sys.stderr, flush=True)
    return results


def check(results):
    """Return results when every job passed, else raise one BatchError naming each failed job."""
    failed = [result for result in results if not result.ok]
    if failed:
        text = "\n".join(f"job {result.job.name} {result.job.label} failed: {result.error}"
                         for result in failed)
        raise BatchError(f"{len(failed)} of {len(results)} jobs failed\n{text}")
    return results
