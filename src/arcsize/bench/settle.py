# ----------------------------------------------------------------------
# settle.py  full-scale output step of residue_stage
# ----------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

from arcsize.bench import common, stage, step
from arcsize.netlist import render

# ==== bench settings ===================================================

HOLD_NS    = 1000             # phi2 held for the final value
FINAL_NS   = 10               # end of the hold averaged
STEP_ERROR = 0.01             # reached step against the full scale, relative
SETTLED_NS = 200              # band held at least this long before the end


def steps(converter):
    """Name, input and digit of both full-scale steps, at +-Vref."""
    return (("rise", converter.vref_v, 1), ("fall", -converter.vref_v, 0))


def program(sizes, vdd):
    """Warm-up at the low end, then both full-scale steps with long holds."""
    converter = common.converter(sizes)
    warm = stage.warmup(sizes, -converter.vref_v, 0)
    measured = [stage.Conversion(vin, digit, HOLD_NS) for _, vin, digit in steps(converter)]
    return stage.design_program(sizes, warm, measured, vdd)


# ==== one step =========================================================

def settle_figures(times, values, edge, end, previous, converter):
    """Settling time of one step from edge to the end of its hold.

    The step is the change from the previous conversion's residue: in
    phi1 and the gap the open-loop OTA follows the summing-node kicks, so
    the output at the edge is not the previous residue.
    """
    tail = (times >= end - FINAL_NS) & (times <= end)
    if not np.any(tail):
        raise common.BenchError(f"no point in the last {FINAL_NS} ns of the hold")
    final = float(values[tail].mean())
    size = final - previous
    full_scale, band = converter.full_scale_v, converter.band_v
    if abs(abs(size) - full_scale) > STEP_ERROR * full_scale:
        raise common.BenchError(f"step of {size:+.4f} V is not full scale ({full_scale:g} V)")
    settled = step.last_outside(times, values, final, band, edge)
    if settled is None:
        raise common.BenchError("output never leaves the band after the edge")
    if settled > end - SETTLED_NS:
        raise common.BenchError(f"output leaves the band at {settled - edge:.4g} ns, within "
                                f"{SETTLED_NS} ns of the end of the hold: not settled")
    return {"settle_ns": settled - edge, "step_v": size, "final_v": final}


def worst(figures):
    """Larger settling time of the named steps."""
    if not figures:
        raise common.BenchError("no step measured")
    name = max(figures, key=lambda key: figures[key]["settle_ns"])
    return name, figures[name]["settle_ns"]


def edge_outputs(folder, sizes, vdd):
    """Differential output at the middle of each step's phi2 rising edge."""
    plan = program(sizes, vdd)
    wave = stage.read_wave(Path(folder) / stage.WAVE, plan.stop_ns)
    first = len(plan.warmup)
    return {name: wave.at("output", plan.phi2_edge(first + offset))
            for offset, (name, _, _) in enumerate(steps(plan.converter))}


# ==== signoff entry ====================================================

def run_bench(header, netlist, folder, corner, vdd, sizes_path):
    sizes = render.load_sizes(sizes_path)
    plan = program(sizes, vdd)
    wave, start, _ = stage.run(header, netlist, folder, plan, "settle", corner, sizes)
    first = len(plan.warmup)
    measured = {}
    for offset, (name, _, _) in enumerate(steps(plan.converter)):
        index = first + offset
        edge = plan.phi2_edge(index)
        end = plan.read_time(index)
        times, values = wave.window("output", edge - 5, end)
        previous = wave.at("output", plan.read_time(index - 1))
        measured[name] = settle_figures(times, values, edge, end, previous, plan.converter)
    name, settle = worst(measured)
    swing = stage.largest_swing(wave, plan)
    result = {"settle_ns": settle, "swing_v": abs(swing.change_v)}
    for key, figures in measured.items():
        result[f"settle_{key}_ns"] = figures["settle_ns"]
        result[f"step_{key}_v"] = figures["step_v"]
    return {**result, **start}


if __name__ == "__main__":
    sys.exit(common.corner_bench(run_bench))
