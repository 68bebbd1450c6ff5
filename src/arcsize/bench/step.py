# ----------------------------------------------------------------------
# step.py  closed-loop step of the amplify network
# ----------------------------------------------------------------------

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from arcsize.bench import cap, common
from arcsize.bench.ota import CMFB_GAIN, DIODE_GUESS_V
from arcsize.netlist import render
from arcsize.sim import ngspice

# ==== bench settings ===================================================

ARRAYS         = ("netlist", "ideal")   # cap_array of the netlist, or ideal units
ARRAY_VARIABLE = "ARCSIZE_STEP_ARRAY"
IDEAL_CELL     = "step_ideal_array"
DRIVEN         = ("SUMP", "SUMN")       # array copies for the capacitances

EDGE_NS        = 50                     # release of the start to the step edge
HOLD_NS        = 1000
RISE_PS        = 10
PRINT_NS       = 0.1
MAX_STEP_NS    = 0.5

FINAL_NS       = 10                     # end of the hold averaged for the final value
SETTLED_NS     = 200                    # band held at least this long before the end
START_NS       = 20                     # window before the edge for the start drift
STEP_ERROR     = 0.01                   # reached step against the commanded, relative
SLEW_SPAN      = (0.3, 0.7)             # fractions of the step
TAU_LEVELS_V   = (20e-3, 2e-3)          # errors that bound the tail fit
LEAST_POINTS   = 1000
WAVE           = "step_wave.txt"

CAPACITORS = (("c1p_ff", "c_sump_c1p"), ("c2p_ff", "c_sump_c2p"),
              ("c1n_ff", "c_sumn_c1n"), ("c2n_ff", "c_sumn_c2n"))
RAW = ("beta_p", "beta_n", "plate_p_v", "plate_n_v", "load_p_f", "load_n_f", "points",
       *(coupling for _, coupling in CAPACITORS))


# ==== deck =============================================================

def array_nets(ports):
    """Bench nets of cap_array in the order of its .subckt line."""
    nets = {"SUMP": "sump", "SUMN": "sumn", "C1P": "outp", "C2P": "platep",
            "C1N": "outn", "C2N": "platen", "DUMMY": "0"}
    unknown = [port for port in ports if port not in nets]
    if unknown:
        raise common.BenchError(f"cap_array has ports the bench does not know: {' '.join(unknown)}")
    return " ".join(nets[port] for port in ports)


def deck(header, netlist, vdd, sizes, cap_sizes, converter, array="netlist", ports=cap.PORTS):
    """Deck of a full-scale step, -Vref to +Vref differential."""
    if array not in ARRAYS:
        raise common.BenchError(f"array must be one of {', '.join(ARRAYS)}, not {array!r}")
    cell = cap.CELL if array == "netlist" else IDEAL_CELL
    vcm = sizes["vcm_v"]
    step_v = converter.full_scale_v
    return common.render(
        "step.sp.j2",
        header        = Path(header).resolve(),
        netlist       = Path(netlist).resolve(),
        array         = array,
        cell          = cell,
        ports         = list(ports),
        driven        = DRIVEN,
        array_nets    = array_nets(ports),
        unit_w        = cap_sizes["unit_w"],
        unit_l        = cap_sizes["unit_l"],
        c1_units      = cap_sizes["c1_units"],
        c2_units      = cap_sizes["c2_units"],
        vdd           = vdd,
        ibias_ua      = sizes["ibias_ua"],
        vcm           = vcm,
        cmfb_gain     = CMFB_GAIN,
        load_pf       = sizes["load_pf"],
        step_v        = step_v,
        start_p       = f"{vcm - step_v / 4:.6g}",
        start_n       = f"{vcm + step_v / 4:.6g}",
        start_shift   = f"{step_v / 4:.6g}",
        edge_ns       = EDGE_NS,
        rise_ps       = RISE_PS,
        print_ns      = PRINT_NS,
        stop_ns       = EDGE_NS + HOLD_NS,
        max_step_ns   = MAX_STEP_NS,
        frequency     = f"{cap.FREQUENCY_HZ:g}",
        diode_guess_v = DIODE_GUESS_V,
        wave          = WAVE,
    )


# ==== waveform =========================================================

def read_wave(path):
    """Time in ns and differential output in V; a short or garbled file fails."""
    data = common.read_table(path, 2, LEAST_POINTS)
    return data[:, 0] * 1e9, data[:, 1]


def check_grid(times, edge=EDGE_NS, hold=HOLD_NS, largest=MAX_STEP_NS):
    steps = np.diff(times)
    if np.any(steps < 0):
        raise common.BenchError("waveform time runs backwards")
    # 0.1 % slack for the printed digits of the time points
    if steps.max() > largest * 1.001:
        raise common.BenchError(f"time step of {steps.max():.4g} ns exceeds {largest} ns")
    if times[0] > 0 or times[-1] < (edge + hold) * (1 - 1e-6):
        raise common.BenchError(f"waveform spans {times[0]:.4g} to {times[-1]:.4g} ns, "
                                f"not 0 to {edge + hold} ns")


def value_at(times, values, time):
    return float(np.interp(time, times, values))


def last_outside(times, values, final, band, start):
    """Last time after start that values leave final +- band, interpolated; None if never."""
    after = times >= start
    t, v = times[after], values[after]
    outside = np.flatnonzero(np.abs(v - final) > band)
    if outside.size == 0:
        return None
    index = outside[-1]
    if index == len(v) - 1:
        return float(t[index])
    edge = final + band * math.copysign(1.0, v[index] - final)
    fraction = (edge - v[index]) / (v[index + 1] - v[index])
    return float(t[index] + fraction * (t[index + 1] - t[index]))


def first_crossing(times, values, level, start):
    """First time after start that values cross level, interpolated."""
    after = np.flatnonzero(times >= start)
    t, v = times[after], values[after]
    above = v >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        raise common.BenchError(f"output never crosses {level:+.4f} V after {start:.4g} ns")
    index = changes[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return float(t[index] + fraction * (t[index + 1] - t[index]))


def step_figures(times, values, commanded, band, edge=EDGE_NS, hold=HOLD_NS):
    """Settling, size and slew of one step of either sign."""
    end = edge + hold
    tail = (times >= end - FINAL_NS) & (times <= end)
    if not np.any(tail):
        raise common.BenchError(f"no point in the last {FINAL_NS} ns of the hold")
    final = float(values[tail].mean())
    initial = value_at(times, values, edge)

    # fail a start still moving at the edge
    drift = abs(initial - value_at(times, values, edge - START_NS))
    if drift > band:
        raise common.BenchError(f"output moved {drift * 1e3:.3f} mV in the {START_NS} ns "
                                f"before the edge, more than the {band * 1e3:g} mV band")

    size = final - initial
    if abs(size - commanded) > STEP_ERROR * abs(commanded):
        raise common.BenchError(f"step of {size:+.4f} V against {commanded:+.4f} V commanded")

    settled = last_outside(times, values, final, band, edge)
    if settled is None:
        raise common.BenchError("output never leaves the band after the edge")
    if settled > end - SETTLED_NS:
        raise common.BenchError(f"output leaves the band at {settled - edge:.4g} ns, within "
                                f"{SETTLED_NS} ns of the end of the hold: not settled")

    low, high = (first_crossing(times, values, initial + fraction * size, edge)
                 for fraction in SLEW_SPAN)
    slew = (SLEW_SPAN[1] - SLEW_SPAN[0]) * abs(size) / (high - low) * 1e3

    wide, narrow = (last_outside(times, values, final, level, edge) for level in TAU_LEVELS_V)
    if wide is None or narrow is None or narrow <= wide:
        raise common.BenchError("tail too short for the time-constant fit")
    tau = (narrow - wide) / math.log(TAU_LEVELS_V[0] / TAU_LEVELS_V[1])

    return {
        "settle_ns":     settled - edge,
        "step_v":        size,
        "initial_v":     initial,
        "final_v":       final,
        "slew_v_per_us": slew,
        "tau_ns":        tau,
    }


# ==== network ==========================================================

def network_figures(raw):
    """Feedback factors and next-stage loads the deck set from the array."""
    common.need(raw, RAW)
    for side in ("p", "n"):
        beta = raw[f"beta_{side}"]
        if not 0 < beta < 1:
            raise common.BenchError(f"beta_{side} = {beta:.4g} is not a feedback factor")
        if raw[f"load_{side}_f"] <= 0:
            raise common.BenchError(f"next-stage load {side} = {raw[f'load_{side}_f']:.4g} F is not a load")
    result = {figure: raw[coupling] for figure, coupling in CAPACITORS}
    for figure, value in result.items():
        if value <= 0:
            raise common.BenchError(f"{figure} = {value:.4g} is not a capacitance")
    return {
        **result,
        "beta_p":      raw["beta_p"],
        "beta_n":      raw["beta_n"],
        "load_p_pf":   raw["load_p_f"] * 1e12,
        "load_n_pf":   raw["load_n_f"] * 1e12,
        "plate_p_v":   raw["plate_p_v"],
        "plate_n_v":   raw["plate_n_v"],
    }


# ==== signoff entry ====================================================

def array_choice(value=None):
    choice = value or os.environ.get(ARRAY_VARIABLE) or "netlist"
    if choice not in ARRAYS:
        raise common.BenchError(f"{ARRAY_VARIABLE} must be one of {', '.join(ARRAYS)}, not {choice!r}")
    return choice


def run_bench(header, netlist, folder, corner, vdd, sizes_path, array="netlist"):
    """Figures of one corner; netlist holds fc_ota and cap_array."""
    all_sizes = render.load_sizes(sizes_path)
    converter = common.converter(all_sizes)
    ports = cap.subckt_ports(Path(netlist).read_text()) if array == "netlist" else cap.PORTS
    text = deck(header, netlist, vdd, all_sizes["fc_ota"], all_sizes["cap_array"], converter,
                array, ports)
    wave = Path(folder) / WAVE
    wave.unlink(missing_ok=True)
    raw = ngspice.run(text, folder, f"step_{array}", corner, expect=RAW)
    figures = network_figures(raw)
    times, values = read_wave(wave)
    if len(times) != raw["points"]:
        raise common.BenchError(f"{wave}: {len(times)} rows against {raw['points']:g} points simulated")
    check_grid(times)
    return {**step_figures(times, values, converter.full_scale_v, converter.band_v), **figures}


def measure(design, array=None):
    header, netlist, folder = common.signoff_inputs()
    return run_bench(header, netlist, folder, common.corner(), common.supply(), design,
                     array=array_choice(array))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arcsize.bench.step")
    parser.add_argument("--array", choices=ARRAYS, default=None,
                        help=f"netlist (default) or ideal; also {ARRAY_VARIABLE}")
    parser.add_argument("--design", required=True, help="design.json of the converter")
    arguments = parser.parse_args(argv)
    return common.main_wrapper(lambda: measure(arguments.design, arguments.array))


if __name__ == "__main__":
    sys.exit(main())
