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
WARMUP_V = -1.0
LEVELS_V = (-0.9, 0.7, -0.3, 0.1, 0.5, -0.7, 0.3, -0.1)


def program(sizes, vdd):
    warm = stage.warmup(sizes, WARMUP_V, None)
    measured = [stage.Conversion(level, None) for level in LEVELS_V]
    return stage.Program(sizes["clock"], warm, measured, sizes["fc_ota"]["vcm_v"], vdd)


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
    digits = [wave.at("digit", plan.read_time(first + k)) > vdd / 2 for k in range(len(LEVELS_V))]
    expected = [level > 0 for level in LEVELS_V]
    if digits != expected:
        raise common.BenchError(f"comparator digits {digits} against {expected} for {LEVELS_V}")
    swing = stage.largest_swing(wave, plan)
    return {"idd_ma": current * 1e3, "swing_v": abs(swing.change_v), **start}


if __name__ == "__main__":
    sys.exit(common.corner_bench(run_bench))
