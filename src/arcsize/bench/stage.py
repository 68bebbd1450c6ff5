# ----------------------------------------------------------------------
# stage.py  clocked conversions of residue_stage, settled start
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from arcsize.bench import common
from arcsize.netlist import render
from arcsize.sim import ngspice

# ==== bench settings ===================================================

INPUT_LEAD_NS    = 2.5        # input and digit change ahead of phi1
READ_LEAD_NS     = 0.5        # residue read this far ahead of phi2 falling
PRINT_NS         = 0.1
MAX_STEP_NS      = 0.5        # settling accuracy, architecture section 9
COMMON_LIMIT_V   = 1e-3       # output common mode against VCM, settled start
REPEAT_SHARE     = 0.2        # two warm-up residues, of the band
HOLD_OPEN_OHM    = 1e18       # chokes in series, transient
HOLD_CLOSED_OHM  = 1e-3       # chokes in series, held point
WAVE             = "stage_wave.txt"
COLUMNS          = ("output", "common", "supply", "summing", "digit", "cmfb", "reference")
LEAST_POINTS     = 100


# ==== conversion program ===============================================

@dataclass(frozen=True)
class Conversion:
    vin: float                 # differential input, V
    digit: int = None          # forced digit, None for the comparator's
    hold_ns: float = 0.0       # phi2 held this much longer


@dataclass
class Program:
    clock: dict                # design.json clock, ns
    warmup: list               # conversions before the settled-start check
    measured: list
    vcm: float
    vdd: float
    converter: common.Converter
    starts: list = field(default_factory=list)

    def __post_init__(self):
        if len(self.warmup) < 2:
            raise common.BenchError("the settled start needs at least two warm-up conversions")
        if not self.measured:
            raise common.BenchError("no measured conversion")
        # the input moves after phi2 of the conversion before has fallen
        room = self.clock["period_ns"] - self.clock["phi2_fall_ns"]
        if room < INPUT_LEAD_NS + self.clock["edge_ns"]:
            raise common.BenchError(f"clock leaves {room:g} ns from phi2 falling to the period's "
                                    f"end, less than the input's lead of {INPUT_LEAD_NS:g} ns "
                                    f"and an edge")
        for item in self.warmup + self.measured:
            if not -self.vref <= item.vin <= self.vref:
                raise common.BenchError(f"input {item.vin:+.4f} V outside full scale")
            if item.digit not in (None, 0, 1):
                raise common.BenchError(f"digit must be 0, 1 or None, not {item.digit!r}")
            if item.hold_ns < 0:
                raise common.BenchError(f"hold of {item.hold_ns} ns is negative")
        time = 0.0
        self.starts = []
        for item in self.conversions:
            self.starts.append(time)
            time += self.clock["period_ns"] + item.hold_ns
        self.stop_ns = time

    @property
    def vref(self):
        return self.converter.vref_v

    @property
    def conversions(self):
        return self.warmup + self.measured

    @property
    def forced(self):
        return any(item.digit is not None for item in self.conversions)

    # ---- times of one conversion
    def phi2_rise(self, index):
        return self.starts[index] + self.clock["phi2_rise_ns"]

    def phi2_edge(self, index):
        return self.phi2_rise(index) + self.clock["edge_ns"] / 2

    def phi2_fall(self, index):
        return self.starts[index] + self.clock["phi2_fall_ns"] + self.conversions[index].hold_ns

    def read_time(self, index):
        return self.phi2_fall(index) - READ_LEAD_NS

    # ---- waveforms
    def phases(self):
        windows = {"phi1": [], "phi1e": [], "phi2": []}
        for index, start in enumerate(self.starts):
            windows["phi1"].append((start, start + self.clock["phi1_fall_ns"]))
            windows["phi1e"].append((start, start + self.clock["phi1e_fall_ns"]))
            windows["phi2"].append((self.phi2_rise(index), self.phi2_fall(index)))
        result = {}
        for name, spans in windows.items():
            result[name] = pulses(spans, self.clock["edge_ns"], self.vdd)
            result[name + "b"] = [(time, self.vdd - value) for time, value in result[name]]
        return result

    def inputs(self):
        p, n, digits = [], [], []
        for index, item in enumerate(self.conversions):
            change = max(self.starts[index] - INPUT_LEAD_NS, 0.0)
            digit = self.vdd if item.digit == 1 else 0.0
            for wave, value in ((p, self.vcm + item.vin / 2), (n, self.vcm - item.vin / 2),
                                (digits, digit)):
                if wave:
                    wave.append((change, wave[-1][1]))
                    wave.append((change + self.clock["edge_ns"], value))
                else:
                    wave.append((0.0, value))
        return {"p": monotonic(p), "n": monotonic(n)}, monotonic(digits)


def pulses(spans, edge, high):
    """PWL points of a phase high over each (rise, fall) span."""
    points = []
    for rise, fall in spans:
        if rise <= 0:
            points.append((0.0, high))
        else:
            points += [(rise, 0.0), (rise + edge, high)]
        points += [(fall, high), (fall + edge, 0.0)]
    if points[0][0] > 0:
        points.insert(0, (0.0, 0.0))
    return monotonic(points)


def monotonic(points):
    """Drop repeated times; a PWL source refuses time running backwards."""
    result = []
    for time, value in points:
        if result and time <= result[-1][0]:
            if time < result[-1][0] - 1e-9:
                raise common.BenchError(f"waveform time runs backwards at {time} ns")
            result[-1] = (time, value)
            continue
        result.append((time, value))
    return result


# ==== deck =============================================================

def static_phases(program):
    """DC values of the sources: phi2 on, digit of the last conversion."""
    high = program.vdd
    digit = program.measured[-1].digit
    return {"phi1": 0.0, "phi1b": high, "phi1e": 0.0, "phi1eb": high, "phi2": high,
            "phi2b": 0.0, "dforce": high if digit == 1 else 0.0}


def deck(header, netlist, program, sizes, title, options="", loop=None):
    inputs, digits = program.inputs()
    loop = loop or {}
    return common.render(
        "stage_tran.sp.j2",
        title       = title,
        header      = Path(header).resolve(),
        netlist     = Path(netlist).resolve(),
        vdd         = program.vdd,
        ibias_ua    = sizes["fc_ota"]["ibias_ua"],
        vcm         = program.vcm,
        vrefp       = program.vcm + program.vref / 2,
        vrefn       = program.vcm - program.vref / 2,
        force       = program.vdd if program.forced else 0.0,
        inputs      = inputs,
        digits      = digits,
        phases      = program.phases(),
        load_ff     = sizes["residue_stage"]["next_load_ff"],
        cmfb_start  = sizes["operating_point"]["vgs_vbn"],
        options     = options,
        static      = static_phases(program),
        loop        = bool(loop),
        hold_at_ns  = loop.get("hold_at_ns", 0),
        saturated   = loop.get("saturated", ()),
        nodesets    = loop.get("nodesets", ()),
        hold_open   = f"{HOLD_OPEN_OHM:g}",
        hold_closed = f"{HOLD_CLOSED_OHM:g}",
        ac_hz       = loop.get("ac_hz", 0),
        print_ns    = PRINT_NS,
        stop_ns     = program.stop_ns,
        max_step_ns = MAX_STEP_NS,
        wave        = WAVE,
    )


# ==== waveform =========================================================

def read_wave(path, stop_ns):
    """Times in ns and the named columns; a short or coarse file fails."""
    data = common.read_table(path, 1 + len(COLUMNS), LEAST_POINTS)
    times = data[:, 0] * 1e9
    if np.diff(times).max() > MAX_STEP_NS * 1.001:
        raise common.BenchError(f"{path}: time step of {np.diff(times).max():.4g} ns "
                                f"exceeds {MAX_STEP_NS} ns")
    if times[-1] < stop_ns * (1 - 1e-6):
        raise common.BenchError(f"{path}: waveform ends at {times[-1]:.4g} ns, not {stop_ns:.4g} ns")
    return Wave(times, {name: data[:, index + 1] for index, name in enumerate(COLUMNS)})


@dataclass
class Wave:
    times: np.ndarray
    columns: dict

    def at(self, name, time):
        if not self.times[0] <= time <= self.times[-1]:
            raise common.BenchError(f"{time:.4g} ns lies outside the waveform")
        return float(np.interp(time, self.times, self.columns[name]))

    def window(self, name, start, stop):
        inside = (self.times >= start) & (self.times <= stop)
        return self.times[inside], self.columns[name][inside]


def residues(wave, program):
    return [wave.at("output", program.read_time(index)) for index in range(len(program.conversions))]


# ==== amplify swing ====================================================

@dataclass(frozen=True)
class Swing:
    index: int                 # conversion of the program
    edge_v: float              # output at the phi2 edge
    final_v: float             # residue at the end of phi2

    @property
    def change_v(self):
        return self.final_v - self.edge_v


def largest_swing(wave, program):
    """Largest change of the output from the phi2 edge to the residue.

    The first conversion starts from the .ic, not from a residue, and is
    left out.
    """
    swings = [Swing(index, wave.at("output", program.phi2_edge(index)),
                    wave.at("output", program.read_time(index)))
              for index in range(1, len(program.conversions))]
    for swing in swings:
        if not math.isfinite(swing.change_v):
            raise common.BenchError(f"conversion {swing.index}: output is not finite")
    return max(swings, key=lambda swing: abs(swing.change_v))


# ==== settled start ====================================================

def settled_start(common_v, vcm, last_two, converter, common_limit=COMMON_LIMIT_V,
                  repeat_share=REPEAT_SHARE):
    """Fail unless the warm-up left the stage settled (review finding R4).

    The two warm-up residues agree within a share of the accuracy band.
    """
    offset = common_v - vcm
    if not math.isfinite(offset) or abs(offset) > common_limit:
        raise common.BenchError(f"settled start: output common mode {offset * 1e3:+.4f} mV from "
                                f"VCM, more than {common_limit * 1e3:g} mV")
    if len(last_two) != 2:
        raise common.BenchError("settled start needs the last two warm-up residues")
    change = abs(last_two[1] - last_two[0]) / converter.full_scale_v * 100
    repeat_limit_pct = repeat_share * converter.accuracy_pct
    if not math.isfinite(change) or change > repeat_limit_pct:
        raise common.BenchError(f"settled start: warm-up residues differ by {change:.4g} % FS, "
                                f"more than {repeat_limit_pct:g} % FS")
    return {"start_common_mv": offset * 1e3, "start_repeat_pct": change}


def check_start(wave, program):
    last = len(program.warmup) - 1
    values = residues(wave, program)
    common_v = wave.at("common", program.read_time(last))
    return settled_start(common_v, program.vcm, values[last - 1:last + 1], program.converter)


# ==== run ==============================================================

def warmup(sizes, vin, digit):
    count = sizes["sc_cmfb"]["warmup_cycles"]
    return [Conversion(vin, digit) for _ in range(count)]


def design_program(sizes, warm, measured, vdd):
    """Program at the clock, common mode and full scale of design.json."""
    return Program(sizes["clock"], warm, measured, sizes["fc_ota"]["vcm_v"], vdd,
                   common.converter(sizes))


def run(header, netlist, folder, program, name, corner, sizes, options="", loop=None, expect=()):
    """Waveform, settled-start figures and the deck's own figures."""
    text = deck(header, netlist, program, sizes, name, options, loop)
    wave_path = Path(folder) / WAVE
    wave_path.unlink(missing_ok=True)
    raw = ngspice.run(text, folder, name, corner, expect=("points", *expect))
    wave = read_wave(wave_path, program.stop_ns)
    if len(wave.times) != round(raw["points"]):
        raise common.BenchError(f"{wave_path}: {len(wave.times)} rows against "
                                f"{raw['points']:g} points simulated")
    start = check_start(wave, program)
    return wave, start, raw
