# ----------------------------------------------------------------------
# conftest.py  shared fixtures of the arcsize tests
# ----------------------------------------------------------------------

import os
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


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


@pytest.fixture
def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice not on PATH: the simulation tests cannot run")
