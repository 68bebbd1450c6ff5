# ----------------------------------------------------------------------
# supply.py  mean supply current of residue_stage at its clock
# ----------------------------------------------------------------------

import sys

import numpy as np

from arcsize.bench import common, stage
from arcsize.netlist import render

# ==== bench settings ===================================================

# Comparator decides every level; the warm-up at the low end lies far
# from its threshold, so the two warm-up residues repeat.
WARMUP = -1.0                 # of Vref
LEVELS = (-0.9, 0.7, -0.3, 0.1, 0.5, -0.7, 0.3, -0.1)   # of Vref


def levels(converter):
    """Inputs of the measured conversions, V."""
    return tuple(share * converter.vref_v for share in LEVELS)


def program(sizes, vdd):
    converter = common.converter(sizes)
    warm = stage.warmup(sizes, WARMUP * converter.vref_v, None)
    measured = [stage.Conversion(level, None) for level in levels(converter)]
    return stage.design_program(sizes, warm, measured, vdd)


def mean_current(times_ns, current, start_ns, stop_ns):
    """Average over whole periods, trapezoidal; A."""
    if not stop_ns > start_ns:
        raise common.BenchError(f"empty window {start_ns} to {stop_ns} ns")
    inside = (times_ns >= start_ns) & (times_ns <= stop_ns)
    if inside.sum() < 2:
        raise common.BenchError(f"fewer than two points from {start_ns} to {stop_ns} ns")
    # ends interpolated so the window is exact
    t = np.concatenate(([start_ns], times_ns[inside], [stop_ns]))
    i = np.concatenate(([np.interp(start_ns, times_ns, current)], current[inside],
                        [np.interp(stop_ns, times_ns, current)]))
    return float(np.trapezoid(i, t) / (stop_ns - start_ns))


def run_bench(header, netlist, folder, corner, vdd, sizes_path):
    sizes = render.load_sizes(sizes_path)
    plan = program(sizes, vdd)
    wave, start, _ = stage.run(header, netlist, folder, plan, "supply", corner, sizes)
    first = len(plan.warmup)
    begin, end = plan.starts[first], plan.stop_ns
    current = mean_current(wave.times, wave.columns["supply"], begin, end)
    if current <= 0:
        raise common.BenchError(f"mean supply current {current:.4g} A is not drawn from VDD")
    inputs = levels(plan.converter)
    digits = [wave.at("digit", plan.read_time(first + k)) > vdd / 2 for k in range(len(inputs))]
    expected = [level > 0 for level in inputs]
    if digits != expected:
        raise common.BenchError(f"comparator digits {digits} against {expected} for "
                                + ", ".join(f"{level:+.4g}" for level in inputs) + " V")
    swing = stage.largest_swing(wave, plan)
    return {"idd_ma": current * 1e3, "swing_v": abs(swing.change_v), **start}


if __name__ == "__main__":
    sys.exit(common.corner_bench(run_bench))
