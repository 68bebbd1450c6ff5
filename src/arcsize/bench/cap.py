# ----------------------------------------------------------------------
# cap.py  couplings, ratio and parasitics of cap_array
# ----------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import jinja2

from arcsize.bench.common import BenchError
from arcsize.netlist import render
from arcsize.sim import ngspice

CELL         = "cap_array"
FREQUENCY_HZ = 1e6
TEMPLATES    = Path(__file__).resolve().parent / "templates"

PORTS  = ("SUMP", "SUMN", "C1P", "C2P", "C1N", "C2N", "DUMMY")
DRIVEN = ("SUMP", "SUMN", "C1P", "C2P", "C1N", "C2N")

# summing node, C1 plate, C2 plate of each side
SIDES = {"P": ("SUMP", "C1P", "C2P"), "N": ("SUMN", "C1N", "C2N")}
OTHER = {"P": "N", "N": "P"}

RECIPROCITY_REL = 0.01       # C(a, b) against C(b, a)
RECIPROCITY_FF  = 0.01


def coupling(driven, port):
    return f"c_{driven}_{port}".lower()


RAW = tuple(coupling(driven, port) for driven in DRIVEN for port in PORTS)

# C1 and C2 of each side, seen from the bottom plate
CAPACITORS = (
    ("C1P", "SUMP", "c1p_ff"),
    ("C2P", "SUMP", "c2p_ff"),
    ("C1N", "SUMN", "c1n_ff"),
    ("C2N", "SUMN", "c2n_ff"),
)
FIGURES = tuple(figure for _, _, figure in CAPACITORS)


# ==== inputs ===========================================================

def subckt_ports(text, cell=CELL):
    """Port names of cell's .subckt line, continuation lines joined."""
    lines, joined = text.splitlines(), []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            ports = [word.upper() for word in words[2:] if "=" not in word]
            missing = [port for port in PORTS if port not in ports]
            if missing:
                raise BenchError(f"{cell} lacks the ports {' '.join(missing)}")
            return ports
    raise BenchError(f"no .subckt {cell} in the netlist")


def unit_counts(sizes_path):
    try:
        sizes = render.load_sizes(sizes_path)[CELL]
    except render.RenderError as error:
        raise BenchError(str(error)) from None
    counts = []
    for key in ("c1_units", "c2_units"):
        value = sizes.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise BenchError(f"{CELL}.{key} must be a whole number of at least 1, got {value!r}")
        counts.append(value)
    return tuple(counts)


# ==== deck =============================================================

def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
        trim_blocks=True,
    )


def deck(header, netlist, ports):
    return environment().get_template("cap.sp.j2").render(
        header=Path(header).resolve(), netlist=Path(netlist).resolve(), ports=ports,
        driven=DRIVEN, cell=CELL, frequency=f"{FREQUENCY_HZ:g}")


# ==== figures ==========================================================

def read_couplings(figures):
    """Every coupling in fF; a missing, garbled or negative one fails."""
    values = {}
    for name in RAW:
        if name not in figures:
            raise BenchError(f"figure {name} missing")
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"figure {name} is not a number: {value!r}")
        if value < 0:
            raise BenchError(f"figure {name} = {value} is not a capacitance")
        values[name] = float(value)
    for port in DRIVEN:
        if values[coupling(port, port)] <= 0:
            raise BenchError(f"port {port} has no capacitance at all")
    # a linear passive array couples alike in both directions
    for first in DRIVEN:
        for second in DRIVEN:
            forward, backward = values[coupling(first, second)], values[coupling(second, first)]
            if first < second and abs(forward - backward) > RECIPROCITY_FF + RECIPROCITY_REL * max(forward, backward):
                raise BenchError(f"couplings {first}-{second} disagree: {forward:.4g} fF driven from "
                                 f"{first}, {backward:.4g} fF from {second}")
    return values


def summarise(figures, c1_units, c2_units):
    """Capacitors, ratio, Cs a side and the parasitics of both sides, in fF and pF."""
    values = read_couplings(figures)

    def between(driven, port):
        return values[coupling(driven, port)]

    result = {figure: between(plate, summing) for plate, summing, figure in CAPACITORS}
    for figure in FIGURES:
        if result[figure] <= 0:
            raise BenchError(f"figure {figure} = {result[figure]} is not a capacitance")
    ideal = c2_units / c1_units
    errors = [abs((result[c2] / result[c1]) / ideal - 1) * 100
              for c1, c2 in (("c1p_ff", "c2p_ff"), ("c1n_ff", "c2n_ff"))]
    sides = [result["c1p_ff"] + result["c2p_ff"], result["c1n_ff"] + result["c2n_ff"]]
    result["ratio_error_pct"] = max(errors)
    result["cs_side_pf"]      = min(sides) / 1000

    for side, (summing, first, second) in SIDES.items():
        other = SIDES[OTHER[side]]
        # SUMP-SUMN counts twice in the differential half-circuit
        parasitic = (between(summing, summing) - between(summing, first) - between(summing, second)
                     + between(summing, other[0]))
        result[f"sum_parasitic_{side.lower()}_ff"] = parasitic
        for plate in (first, second):
            own = between(plate, plate) - between(plate, summing)
            result[f"plate_{plate.lower()}_ff"] = own + sum(between(plate, net) for net in other)
    result["sum_parasitic_ff"] = max(result["sum_parasitic_p_ff"], result["sum_parasitic_n_ff"])
    result["plate_parasitic_ff"] = max(result[f"plate_{plate.lower()}_ff"]
                                       for plate in ("C1P", "C2P", "C1N", "C2N"))
    return result


def read_log(text, c1_units, c2_units):
    """Figures from an ngspice log; a missing or garbled figure fails."""
    try:
        figures = ngspice.parse(text)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    return summarise(figures, c1_units, c2_units)


def measure(header, netlist, folder, corner, sizes_path):
    c1_units, c2_units = unit_counts(sizes_path)
    for path, what in ((header, "header"), (netlist, "netlist")):
        if not Path(path).is_file():
            raise BenchError(f"{what} file not found: {path}")
    ports = subckt_ports(Path(netlist).read_text())
    text = deck(header, netlist, ports)
    try:
        figures = ngspice.run(text, folder, "cap", corner=corner, expect=RAW)
    except ngspice.SimulationError as error:
        raise BenchError(str(error)) from None
    return summarise(figures, c1_units, c2_units)


# ==== command ==========================================================

def main(argv=None):
    parser = argparse.ArgumentParser(prog="arcsize.bench.cap")
    parser.add_argument("--header",  default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--dir",     default=os.environ.get("SIGNOFF_DIR", "build/bench/cap"))
    parser.add_argument("--design",  required=True, help="design.json of the converter")
    arguments = parser.parse_args(argv)
    if not arguments.header or not arguments.netlist:
        print("cap bench: no header or netlist (SIGNOFF_HEADER, SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "")
    try:
        values = measure(arguments.header, arguments.netlist, arguments.dir, corner, arguments.design)
    except BenchError as error:
        print(f"cap bench: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
