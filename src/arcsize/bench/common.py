# ----------------------------------------------------------------------
# common.py  shared plumbing of the signoff command benches
# ----------------------------------------------------------------------

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

TEMPLATES = Path(__file__).resolve().parent / "templates"


class BenchError(Exception):
    pass


# ==== signoff environment ==============================================

def signoff_inputs():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    header, netlist, folder = (Path(os.environ[name]) for name in names)
    for path in (header, netlist):
        if not path.is_file():
            raise BenchError(f"{path}: file not found")
    return header, netlist, folder


def corner():
    return os.environ.get("SIGNOFF_CORNER", "")


def supply():
    text = os.environ.get("SIGNOFF_VDD", "")
    try:
        value = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    if not 0 < value < 5:
        raise BenchError(f"SIGNOFF_VDD out of range: {value}")
    return value


# ==== converter ========================================================

@dataclass(frozen=True)
class Converter:
    full_scale_v: float        # differential, peak to peak
    accuracy_pct: float        # settling accuracy, % of full scale

    @property
    def vref_v(self):
        return self.full_scale_v / 2

    @property
    def band_v(self):
        return self.accuracy_pct / 100 * self.full_scale_v


def converter(design, source="design.json"):
    """Full scale and accuracy of the converter from design.json's spec."""
    spec = design.get("spec") if isinstance(design, dict) else None
    if not isinstance(spec, dict):
        raise BenchError(f"{source}: no spec entry; size the converter again")
    values = {}
    for key, least, most in (("full_scale_vppd", 0.0, math.inf),
                             ("settling_accuracy_pct", 0.0, 100.0)):
        value = spec.get(key)
        if value is None:
            raise BenchError(f"{source}: spec.{key} missing")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{source}: spec.{key} is not a number: {value!r}")
        if not least < value < most:
            raise BenchError(f"{source}: spec.{key} = {value:g} lies outside {least:g} to {most:g}")
        values[key] = float(value)
    return Converter(values["full_scale_vppd"], values["settling_accuracy_pct"])


# ==== decks ============================================================

def render(template, **values):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template(template).render(**values)


def need(figures, names):
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"missing figures: {', '.join(missing)}")
    for name in names:
        if not math.isfinite(figures[name]):
            raise BenchError(f"figure {name} is not finite: {figures[name]}")


# ==== waveforms ========================================================

def read_table(path, columns, least_rows):
    """Rows of a wrdata file, time first; a short or garbled file fails."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: waveform not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path}: waveform not readable: {error}") from None
    if data.shape[1] != columns or data.shape[0] < least_rows:
        raise BenchError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns, "
                         f"expected at least {least_rows} of {columns}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: waveform holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise BenchError(f"{path}: time runs backwards")
    return data


# ==== output ===========================================================

def emit(figures, stream=sys.stdout):
    for name, value in figures.items():
        stream.write(f"{name} = {value:.6g}\n")
    stream.flush()


def main_wrapper(measure):
    from arcsize.netlist.render import RenderError
    from arcsize.sim.ngspice import SimulationError
    try:
        figures = measure()
    except (BenchError, RenderError, SimulationError) as error:
        sys.stderr.write(f"bench failed: {error}\n")
        return 1
    emit(figures)
    return 0


def design_path(argv=None):
    """design.json named by --design on the bench's command line."""
    parser = argparse.ArgumentParser(prog="arcsize bench")
    parser.add_argument("--design", required=True, help="design.json of the converter")
    return parser.parse_args(sys.argv[1:] if argv is None else argv).design


def corner_bench(run_bench, argv=None):
    """Exit status of a signoff command bench whose run_bench takes the
    header, netlist, folder, corner, supply and design.json."""
    try:
        design = design_path(argv)
    except SystemExit as exit:
        return exit.code or 2
    def measure():
        header, netlist, folder = signoff_inputs()
        return run_bench(header, netlist, folder, corner(), supply(), design)
    return main_wrapper(measure)
