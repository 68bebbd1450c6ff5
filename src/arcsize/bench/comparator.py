# ----------------------------------------------------------------------
# comparator.py  latch_comparator threshold and decision-time bench
# ----------------------------------------------------------------------

import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from arcsize.bench import common, ota
from arcsize.netlist import render
from arcsize.sim import ngspice

# ==== bench settings ===================================================

# trial edge, PHI1B rising at the end of phi1; the rest from the clock
EDGE_NS        = 100.0
PRESET_RISE_NS = 5.0                 # PHI1B high for the preset decision
RESET_NS       = 60.0                # PHI1B low before the edge, at most
WINDOW_NS      = 5.0                 # input leaves the preset level after it
RISE_NS        = 0.1                 # clock and input edges
READ_LEAD_NS   = 1.0                 # digit read before phi2
READ_TAIL_NS   = 0.5                 # run past the read; a measure at the stop time can miss
SELECT_LEAD_NS = 3.0                 # select levels idle before phi2
WAVE_TAIL_NS   = 5.0                 # wave written past phi2
PRINT_NS       = 0.01
MAX_STEP_NS    = 2.0

BRACKET        = 0.05                # of Vref, either side of 0 V
STEPS          = 10                  # bisection steps, 98 uV resolution at stage1
PRESET         = 0.1                 # of Vref, previous decision opposite to the trial
OVERDRIVE_V    = 1e-3                # decision time beyond the threshold
DECIDED        = 0.1                 # rail fraction a level must reach
PRINTED        = 1e-5                # ngspice echoes six digits
AGREE_V        = 1e-9                # far below the last bisection step

SIGNS  = {"rise": 1, "fall": -1}
FORCED = tuple((digit, way) for digit in (0, 1) for way in ("up", "down"))
SELECTS = ("select1", "select1b", "select0", "select0b")
COLUMNS = ("time", "phi1b", "phi2", "d") + SELECTS
LEAST_POINTS = 200


# ==== converter ========================================================

@dataclass(frozen=True)
class Setting:
    vref_v: float              # differential
    plate_pf: float            # C2 of one side
    phi1_ns: float             # length of phi1
    gap_ns: float              # phi1 falling to phi2 rising
    phi2_length_ns: float

    # rounded so that the deck prints the level as set
    @property
    def bracket_v(self):
        return round(BRACKET * self.vref_v, 12)

    @property
    def preset_v(self):
        return round(PRESET * self.vref_v, 12)

    @property
    def preset_ns(self):
        return PRESET_RISE_NS, EDGE_NS - min(RESET_NS, self.phi1_ns)

    @property
    def window_ns(self):
        return self.preset_ns[1] + WINDOW_NS

    @property
    def phi2_ns(self):
        start = EDGE_NS + self.gap_ns
        return start, start + self.phi2_length_ns

    @property
    def read_ns(self):
        return self.phi2_ns[0] - READ_LEAD_NS

    @property
    def select_at_ns(self):
        """Before phi2 and in the middle of it."""
        start, stop = self.phi2_ns
        return start - SELECT_LEAD_NS, (start + stop) / 2

    @property
    def wave_stop_ns(self):
        return self.phi2_ns[1] + WAVE_TAIL_NS


def setting(sizes):
    """Bench setting of the converter of design.json."""
    clock = sizes.get("clock")
    if not isinstance(clock, dict):
        raise common.BenchError("design.json: no clock entry")
    times = {}
    for key in ("phi1_fall_ns", "phi2_rise_ns", "phi2_fall_ns"):
        value = clock.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise common.BenchError(f"design.json: clock.{key} is not a number: {value!r}")
        times[key] = float(value)
    phi1, gap = times["phi1_fall_ns"], times["phi2_rise_ns"] - times["phi1_fall_ns"]
    length = times["phi2_fall_ns"] - times["phi2_rise_ns"]
    if phi1 <= WINDOW_NS or gap <= SELECT_LEAD_NS or length <= 0:
        raise common.BenchError(f"design.json: clock of phi1 {phi1:g} ns, gap {gap:g} ns and "
                                f"phi2 {length:g} ns leaves no room for the bench")
    converter = common.converter(sizes)
    return Setting(converter.vref_v, ota.amplify_network(sizes["cap_array"])[1] / 1000,
                   phi1, gap, length)


# ==== deck =============================================================

def edge(at_ns):
    return (round(at_ns - RISE_NS / 2, 6), round(at_ns + RISE_NS / 2, 6))


def wave_name(name):
    return f"comparator_{name}.txt"


def switch_load(sizes):
    """Unit gate and count of one reference switch of the stage."""
    unit = sizes["tg_switch"]
    return {"nmos_w": unit["nmos_w"], "nmos_l": unit["nmos_l"], "pmos_w": unit["pmos_w"],
            "pmos_l": unit["pmos_l"], "units": sizes["residue_stage"]["units"]["reference"]}


def deck(header, netlist, vdd, vcm, switch, setting, steps=STEPS):
    return common.render(
        "comparator.sp.j2",
        header        = Path(header).resolve(),
        netlist       = Path(netlist).resolve(),
        vdd           = vdd,
        vcm           = vcm,
        vref          = setting.vref_v,
        preset_rise   = edge(setting.preset_ns[0]),
        preset_fall   = edge(setting.preset_ns[1]),
        edge          = edge(EDGE_NS),
        phi2_rise     = edge(setting.phi2_ns[0]),
        phi2_fall     = edge(setting.phi2_ns[1]),
        window_ns     = setting.window_ns,
        window_end_ns = setting.window_ns + RISE_NS,
        read_ns       = setting.read_ns,
        read_stop_ns  = setting.read_ns + READ_TAIL_NS,
        wave_stop_ns  = setting.wave_stop_ns,
        print_ns      = PRINT_NS,
        max_step_ns   = MAX_STEP_NS,
        bracket_v     = setting.bracket_v,
        preset_v      = setting.preset_v,
        overdrive_v   = OVERDRIVE_V,
        steps         = steps,
        switch        = switch,
        plate_pf      = f"{setting.plate_pf:.6g}",
        waves         = {name: wave_name(name) for name in SIGNS},
    )


def expected(steps=STEPS):
    names = ["low_input_v", "low_level_v", "high_input_v", "high_level_v"]
    for step in range(steps):
        names += [f"step{step}_input_v", f"step{step}_level_v"]
    for name in SIGNS:
        names += [f"{name}_input_v", f"{name}_points"]
    for digit, way in FORCED:
        names += [f"forced{digit}_{way}_level_v"]
    return names


# ==== decisions ========================================================

def decision(level, vdd):
    """Digit of a read level; a level between the rails fails."""
    if not math.isfinite(level):
        raise common.BenchError(f"digit level {level} is not a number")
    if level <= DECIDED * vdd:
        return 0
    if level >= (1 - DECIDED) * vdd:
        return 1
    raise common.BenchError(f"digit at {level:.3f} V is undecided at the read before phi2")


def bisect(raw, vdd, bracket, steps=STEPS):
    """Threshold from the trials the deck ran, replayed and checked."""
    common.need(raw, expected_names_of_search(steps))
    low, high = raw["low_input_v"], raw["high_input_v"]
    if abs(low + bracket) > 1e-9 or abs(high - bracket) > 1e-9:
        raise common.BenchError(f"bracket trials at {low:+.4g} V and {high:+.4g} V, "
                                f"not at -+{bracket:g} V")
    at_low, at_high = decision(raw["low_level_v"], vdd), decision(raw["high_level_v"], vdd)
    if (at_low, at_high) != (0, 1):
        raise common.BenchError(f"bracket does not hold: digit {at_low} at {low * 1e3:+.1f} mV "
                                f"and {at_high} at {high * 1e3:+.1f} mV")
    for step in range(steps):
        middle = (low + high) / 2
        tried = raw[f"step{step}_input_v"]
        if abs(tried - middle) > PRINTED * abs(middle) + AGREE_V:
            raise common.BenchError(f"step {step} tried {tried:+.6g} V, the bracket's middle is "
                                    f"{middle:+.6g} V")
        if decision(raw[f"step{step}_level_v"], vdd):
            high = middle
        else:
            low = middle
    return (low + high) / 2, high - low


def expected_names_of_search(steps):
    return [name for name in expected(steps)
            if name.startswith(("low_", "high_", "step"))]


def check_forced(raw, vdd):
    """With FORCE high the digit is DFORCE, whatever the input."""
    for digit, way in FORCED:
        name = f"forced{digit}_{way}_level_v"
        common.need(raw, [name])
        got = decision(raw[name], vdd)
        if got != digit:
            raise common.BenchError(f"FORCE high, DFORCE {digit}, input {way}: digit {got}")


# ==== waveforms ========================================================

def read_wave(path, points=None):
    """Columns of COLUMNS, time in ns; a short or garbled file fails."""
    data = common.read_table(path, len(COLUMNS), LEAST_POINTS)
    if points is not None and data.shape[0] != points:
        raise common.BenchError(f"{path}: {data.shape[0]} rows against {points:g} points simulated")
    wave = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    wave["time"] = wave["time"] * 1e9
    return wave


def crossing(times, values, level, start, direction=0):
    """First time after start that values cross level, interpolated.

    direction 1 takes a rising crossing only, -1 a falling one, 0 either.
    """
    after = np.flatnonzero(times >= start)
    if after.size < 2:
        raise common.BenchError(f"no waveform after {start:g} ns")
    t, v = times[after], values[after]
    above = v >= level
    changes = np.flatnonzero(above[1:] != above[:-1])
    if direction:
        changes = changes[above[changes + 1] == (direction > 0)]
    if changes.size == 0:
        raise common.BenchError(f"no crossing of {level:.4g} V after {start:g} ns")
    index = changes[0]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return float(t[index] + fraction * (t[index + 1] - t[index]))


def decision_time(wave, vdd, digit):
    """PHI1B rising through VDD/2 to D crossing VDD/2 towards digit."""
    half = vdd / 2
    clock = crossing(wave["time"], wave["phi1b"], half, EDGE_NS - 5 * RISE_NS, 1)
    target = crossing(wave["time"], wave["d"], half, clock, 1 if digit else -1)
    return target - clock


def edge_time(times, values, vdd, start, direction):
    """10 % to 90 % time of the first edge after start."""
    low, high = 0.1 * vdd, 0.9 * vdd
    first = crossing(times, values, low if direction > 0 else high, start, direction)
    last = crossing(times, values, high if direction > 0 else low, first, direction)
    return last - first


def select_figures(wave, vdd, digit, setting):
    """Select levels before and in phi2, and their slowest edge."""
    times = wave["time"]
    before, during = setting.select_at_ns
    wanted = {"select1": digit, "select1b": 1 - digit, "select0": 1 - digit, "select0b": digit}
    slowest = 0.0
    for name in SELECTS:
        idle = 1 if name.endswith("b") else 0
        for at, want in ((before, idle), (during, wanted[name])):
            level = float(np.interp(at, times, wave[name]))
            got = decision_level(level, vdd, name, at)
            if got != want:
                raise common.BenchError(f"{name} is {got} at {at:g} ns with digit {digit}, "
                                        f"expected {want}")
        if wanted[name] != idle:
            direction = 1 if wanted[name] else -1
            for start, way in ((setting.phi2_ns[0] - 1, direction),
                               (setting.phi2_ns[1] - 1, -direction)):
                slowest = max(slowest, edge_time(times, wave[name], vdd, start, way))
    return slowest


def decision_level(level, vdd, name, at):
    if level <= DECIDED * vdd:
        return 0
    if level >= (1 - DECIDED) * vdd:
        return 1
    raise common.BenchError(f"{name} at {level:.3f} V at {at:g} ns is between the rails")


def worst(values):
    """Largest of named values, with its name; an empty set fails."""
    if not values:
        raise common.BenchError("no value to pick the worst of")
    name = max(values, key=lambda key: values[key])
    return name, values[name]


# ==== figures ==========================================================

def figures(raw, waves, vdd, setting, steps=STEPS):
    """Offset, decision time and select edge from the deck's output."""
    threshold, width = bisect(raw, vdd, setting.bracket_v, steps)
    check_forced(raw, vdd)
    times, edges = {}, {}
    for name, sign in SIGNS.items():
        tried = raw[f"{name}_input_v"]
        aim = threshold + sign * OVERDRIVE_V
        if abs(tried - aim) > PRINTED * abs(aim) + AGREE_V:
            raise common.BenchError(f"{name} trial at {tried:+.6g} V, not the threshold "
                                    f"{sign * OVERDRIVE_V * 1e3:+g} mV")
        digit = 1 if sign > 0 else 0
        wave = waves[name]
        final = decision(float(np.interp(setting.read_ns, wave["time"], wave["d"])), vdd)
        if final != digit:
            raise common.BenchError(f"{OVERDRIVE_V * 1e3:g} mV {'above' if sign > 0 else 'below'} "
                                    f"the threshold gave digit {final}")
        times[name] = decision_time(wave, vdd, digit)
        edges[name] = select_figures(wave, vdd, digit, setting)
    _, slowest = worst(times)
    _, edge = worst(edges)
    return {
        "offset_mv":        threshold * 1e3,
        "offset_abs_mv":    abs(threshold) * 1e3,
        "resolution_uv":    width * 1e6,
        "decision_ns":      slowest,
        "decision_rise_ns": times["rise"],
        "decision_fall_ns": times["fall"],
        "select_edge_ns":   edge,
    }


# ==== signoff entry ====================================================

def run_bench(header, netlist, folder, corner, vdd, sizes_path, vcm=None):
    """Figures of one corner or sample; netlist holds latch_comparator."""
    sizes = render.load_sizes(sizes_path)
    if vcm is None:
        vcm = sizes["fc_ota"]["vcm_v"]
    bench = setting(sizes)
    folder = Path(folder)
    for name in SIGNS:
        (folder / wave_name(name)).unlink(missing_ok=True)
    raw = ngspice.run(deck(header, netlist, vdd, vcm, switch_load(sizes), bench), folder,
                      "comparator", corner, expect=expected())
    waves = {name: read_wave(folder / wave_name(name), raw[f"{name}_points"]) for name in SIGNS}
    return figures(raw, waves, vdd, bench)


if __name__ == "__main__":
    sys.exit(common.corner_bench(run_bench))
