# ----------------------------------------------------------------------
# conftest.py  shared fixtures of the arcsize tests
# ----------------------------------------------------------------------

import os
import shutil
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parent.parent
STAGE1   = ROOT / "specs" / "stage1.yaml"
DESIGN   = ROOT / "build" / "stage1" / "design.json"
NETLISTS = ROOT / "netlists" / "stage1"
REMOVE = object()


def stage_spec_file(tmp_path, **changes):
    """Copy of specs/stage1.yaml with keys changed, or dropped by REMOVE."""
    import yaml
    data = yaml.safe_load(STAGE1.read_text())
    for key, value in changes.items():
        if value is REMOVE:
            del data[key]
        else:
            data[key] = value
    path = Path(tmp_path) / "stage.yaml"
    path.write_text(yaml.safe_dump(data))
    return path


def corner_header(folder, process="tt", cap="typ", temp=27):
    # corner header as signoff writes it, built from PDK_ROOT
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    path = Path(folder) / f"header_{process}.spice"
    path.write_text(
        f"* {process}\n"
        f".lib {models}/cornerMOShv.lib mos_{process}\n"
        f".lib {models}/cornerCAP.lib cap_{cap}\n"
        f".temp {temp}\n"
    )
    return path


def coupling_figures(pairs, ground=None):
    """Raw cap bench figures of a linear array from its couplings and ground parts, fF."""
    from arcsize.bench import cap
    matrix = {}
    for (first, second), value in pairs.items():
        matrix[(first, second)] = matrix[(second, first)] = value
    raw = {}
    for driven in cap.DRIVEN:
        total = (ground or {}).get(driven, 0.0)
        for port in cap.PORTS:
            if port != driven:
                value = matrix.get((driven, port), 0.0)
                raw[cap.coupling(driven, port)] = value
                total += value
        raw[cap.coupling(driven, driven)] = total
    return raw


@pytest.fixture
def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH: the simulation tests cannot run")


def slewed_step(previous, final, tau=5.0, slew=0.05, edge=100.0, end=1100.0, grid=0.1):
    """Slewed, then exponential step; times, values, slewing time and linear start, ns and V."""
    import math
    import numpy as np
    times = np.arange(0, end + grid / 2, grid)
    since = np.clip(times - edge, 0, None)
    size = final - previous
    linear = slew * tau
    slewing = (abs(size) - linear) / slew
    moved = np.where(since < slewing, slew * since, abs(size) - linear * np.exp(-(since - slewing) / tau))
    return times, previous + math.copysign(1, size) * moved, slewing, linear
