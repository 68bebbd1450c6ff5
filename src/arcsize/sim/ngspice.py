# ----------------------------------------------------------------------
# ngspice.py  one batch ngspice run in its own folder
# ----------------------------------------------------------------------

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

TIMEOUT_S = 1800          # hung-process guard only, never a pass criterion
LOG_TAIL  = 15

# a name and one token: a figure line, failed when the token is no number
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S*)\s*$")
NUMBER = re.compile(r"^([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?|[-+]?inf|nan)$")
FAILURE = re.compile(
    r"(^error|\berror:|could not find|no such|singular matrix|timestep too small"
    r"|failed|aborted|not found|unknown subckt|simulation interrupted)",
    re.IGNORECASE,
)


class SimulationError(Exception):
    pass


# ==== environment ======================================================

def kit_folder():
    """ngspice folder of ihp-sg13g2 under PDK_ROOT."""
    root = os.environ.get("PDK_ROOT", "")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not root or not folder.is_dir():
        raise SimulationError(f"ihp-sg13g2 ngspice folder not found under PDK_ROOT={root!r}")
    return folder


def kit_spiceinit():
    path = kit_folder() / ".spiceinit"
    if not path.is_file():
        raise SimulationError(f"kit .spiceinit not found: {path}")
    return path


def environment():
    env = dict(os.environ)
    env["PDK"]             = "ihp-sg13g2"
    env["OMP_NUM_THREADS"] = "1"
    return env


# ==== run ==============================================================

def run(deck, folder, name, corner="", expect=()):
    """Run deck text in folder; return the figures it printed."""
    if shutil.which("ngspice") is None:
        raise SimulationError("ngspice not found on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_spiceinit(), folder / ".spiceinit")
    deck_path = folder / f"{name}.sp"
    log_path  = folder / f"{name}.log"
    deck_path.write_text(deck)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck_path.name],
            cwd=folder, env=environment(), capture_output=True, text=True,
            timeout=TIMEOUT_S,
        )
    except subprocess.TimeoutExpired:
        raise SimulationError(failure_text(deck_path, corner, "timed out", "")) from None
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0:
        raise SimulationError(failure_text(deck_path, corner, f"exit {result.returncode}", log))
    bad = [line for line in log.splitlines() if FAILURE.search(line) and not benign(line)]
    if bad:
        raise SimulationError(failure_text(deck_path, corner, bad[0].strip(), log))
    try:
        figures = parse(log)
    except SimulationError as error:
        raise SimulationError(failure_text(deck_path, corner, str(error), log)) from None
    missing = [key for key in expect if key not in figures]
    if missing:
        raise SimulationError(failure_text(deck_path, corner, f"missing {', '.join(missing)}", log))
    return figures


def benign(line):
    # ngspice prints these on every clean run
    text = line.lower()
    return ("warning" in text and "error" not in text) or "no error" in text


def parse(log):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            if not NUMBER.match(match.group(2)):
                raise SimulationError(f"garbled figure line {line.strip()!r}")
            value = float(match.group(2))
            if math.isnan(value):
                raise SimulationError(f"figure {match.group(1)} is nan")
            figures[match.group(1)] = value
    return figures


def failure_text(deck_path, corner, reason, log):
    tail = "\n".join(log.splitlines()[-LOG_TAIL:])
    where = f" at corner {corner}" if corner else ""
    return f"{deck_path}{where}: {reason}\n{tail}"
