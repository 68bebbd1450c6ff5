# ----------------------------------------------------------------------
# second.py  hand figures against the fc_ota bench rows
# ----------------------------------------------------------------------

import math
from pathlib import Path
from typing import NamedTuple

from arcsize.bench.common import render
from arcsize.bench.ota import BETA_HZ, CMFB_GAIN, DIODE_GUESS_V, POINTS_PER_DECADE, STOP_HZ
from arcsize.layout.fc_ota import DEVICES
from arcsize.netlist.render import DEVICE_KINDS
from arcsize.sim import ngspice


# ==== bench conditions =================================================

# loop copies; the balance point takes the ota bench's settings
REPLICA_HOLD_PF   = 1e4         # replica OTA outputs, AC ground
# Keep 0.2 pF of next stage: with none, the wider fc_ota's 10 ps step
# stops ngspice on a time step too small at the fold node.
STRESS_LOAD_PF    = 0.2         # next stage cut to 0.2 pF

# closed-loop step
STEP_V            = 0.010       # differential, on the C2 bottom plates
STEP_AT_NS        = 1.0
STEP_EDGE_PS      = 10
STEP_PRINT_PS     = 5
STEP_STOP_NS      = 15.0
STEP_LATE_NS      = 12.0
SETTLE_FRACTION   = 0.01        # end against late sample, of the step

# ==== comparison limits ================================================

# a factor of 2 is 6 dB, -0.5 or +1 relative, 43 or 171 deg at the bench
# point and 34 or 134 deg at the stress point
GAIN_LIMIT_DB     = 1.0         # under the 2 dB of cascode body effect
UGF_LIMIT         = 0.10        # relative
PM_COPY_LIMIT_DEG = 1.0         # loop copy against the bench, same load
# second-order relation, which leaves out the C1 feedthrough zero and
# the further poles
PM_STEP_LIMIT_DEG = 8.0         # AC against overshoot, stressed loop

# ==== fc_ota half circuit ==============================================

OTA      = "fc_ota"
ARRAY    = "cap_array"
OUTPUT   = "OUTN"
KINDS    = {"sg13_hv_nmos": "nmos", "sg13_hv_pmos": "pmos"}

# signal-path roles of the OUTN half: instance, drain, source, kind,
# taken from the connectivity table that the layout generator keeps
HALF  = ("M1", "MP1", "MPC1", "MNC1", "MN1", "MN1C")
ROLES = {DEVICES[name][0]: (f"X{name}", DEVICES[name][1], DEVICES[name][3], DEVICE_KINDS[DEVICES[name][0]])
         for name in HALF}
HAND_NODES   = ("FOLDN", "SRCN", "OUTN")
CONDUCTANCES = ("gm", "gds", "gmb")
CAPACITANCES = ("cdd", "cgdol", "cjd")     # PSP drain self, overlap, junction
PARAMETERS   = CONDUCTANCES + CAPACITANCES


class SecondFigureError(Exception):
    pass


class Comparison(NamedTuple):
    name:       str
    bench:      float
    second:     float
    difference: float
    limit:      float
    unit:       str

    @property
    def met(self):
        return abs(self.difference) <= self.limit

    def __str__(self):
        verdict = "met" if self.met else "MISSED"
        return (f"{self.name}: bench {self.bench:.4g}, second {self.second:.4g}, "
                f"difference {self.difference:+.3g} {self.unit} against {self.limit:g} {self.unit}, {verdict}")


# ==== checks of input values ===========================================

def number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SecondFigureError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise SecondFigureError(f"{name} is not finite: {value}")
    return float(value)


def positive(name, value):
    value = number(name, value)
    if value <= 0:
        raise SecondFigureError(f"{name} must be positive, not {value}")
    return value


def check_devices(devices):
    if not isinstance(devices, dict):
        raise SecondFigureError("device values missing")
    for role in ROLES:
        device = devices.get(role)
        if not isinstance(device, dict):
            raise SecondFigureError(f"device {role} missing")
        for parameter in PARAMETERS:
            if parameter not in device:
                raise SecondFigureError(f"{role} {parameter} missing")
            number(f"{role} {parameter}", device[parameter])
        positive(f"{role} gm", device["gm"])
        positive(f"{role} gds", device["gds"])
        if device["gmb"] < 0:
            raise SecondFigureError(f"{role} gmb is negative: {device['gmb']}")


# ==== hand figures =====================================================

def cascode_resistance(cascode, below_siemens):
    below = 1 / below_siemens
    gain = 1 + (cascode["gm"] + cascode["gmb"]) * below
    return below + gain / cascode["gds"]


def output_resistance(devices):
    check_devices(devices)
    # input pair gmb left out: its source is the differential ground
    fold = devices["source"]["gds"] + devices["input"]["gds"]
    sink = devices["sink"]["gds"] + devices["sink_cmfb"]["gds"]
    up   = cascode_resistance(devices["pcascode"], fold)
    down = cascode_resistance(devices["ncascode"], sink)
    return up * down / (up + down)


def dc_gain_db(devices):
    resistance = output_resistance(devices)
    return 20 * math.log10(devices["input"]["gm"] * resistance)


def output_capacitance(devices):
    # every drain on the output node, as the topology check holds
    check_devices(devices)
    total = sum(devices[role][name]
                for role, (_, drain, _, _) in ROLES.items() if drain == OUTPUT
                for name in CAPACITANCES)
    return positive("output capacitance", total)


def unity_gain_hz(gm, capacitance):
    return positive("gm", gm) / (2 * math.pi * positive("capacitance", capacitance))


def overshoot(start, end, highest, lowest):
    start, end = number("step start", start), number("step end", end)
    highest, lowest = number("step highest", highest), number("step lowest", lowest)
    if lowest > highest:
        raise SecondFigureError(f"step lowest {lowest} above highest {highest}")
    size = end - start
    if size == 0:
        raise SecondFigureError("step has no size")
    # peak beyond the end in the step's direction; the C1 feedthrough
    # spike goes the other way
    peak = highest if size > 0 else lowest
    return (peak - end) / size


def settled(end, late, start):
    size = abs(number("step end", end) - number("step start", start))
    drift = abs(end - number("step late", late))
    if size == 0 or drift > SETTLE_FRACTION * size:
        raise SecondFigureError(
            f"step not settled: {drift:.3g} V drift against {size:.3g} V of step")


def phase_margin_from_overshoot(fraction):
    """Second-order phase margin, deg, of a step's overshoot fraction."""
    fraction = number("overshoot", fraction)
    if not 0 < fraction < 1:
        raise SecondFigureError(
            f"overshoot {fraction:.4g} outside 0 to 1: no second-order phase margin")
    damping = -math.log(fraction) / math.hypot(math.pi, math.log(fraction))
    crossing = math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)
    return math.degrees(math.atan2(2 * damping, crossing))


# ==== comparisons ======================================================

def compare_db(name, bench, second, limit):
    difference = number(f"{name} bench", bench) - number(f"{name} second", second)
    return Comparison(name, bench, second, difference, limit, "dB")


def compare_ratio(name, bench, second, limit):
    difference = positive(f"{name} bench", bench) / positive(f"{name} second", second) - 1
    return Comparison(name, bench, second, difference, limit, "relative")


def compare_deg(name, bench, second, limit):
    difference = number(f"{name} bench", bench) - number(f"{name} second", second)
    return Comparison(name, bench, second, difference, limit, "deg")


# ==== netlist ==========================================================

def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    cells, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) >= 2:
            current = {"ports": [word.upper() for word in words[2:] if "=" not in word],
                       "instances": {}}
            cells[words[1].lower()] = current
        elif head == ".ends":
            current = None
        elif current is not None and head.startswith("x"):
            terms = [word for word in words[1:] if "=" not in word]
            if len(terms) < 2:
                raise SecondFigureError(f"garbled instance line: {line.strip()}")
            current["instances"][words[0].upper()] = {
                "nodes": [node.upper() for node in terms[:-1]],
                "model": terms[-1].lower()}
    return cells


def cell(cells, name):
    if name not in cells:
        raise SecondFigureError(f"no .subckt {name} in the netlist")
    return cells[name]


def check_topology(ota):
    instances = ota["instances"]
    for role, (name, drain, source, kind) in ROLES.items():
        instance = instances.get(name)
        if instance is None:
            raise SecondFigureError(f"{OTA} has no {name} ({role})")
        nodes = instance["nodes"]
        if KINDS.get(instance["model"]) != kind or len(nodes) != 4:
            raise SecondFigureError(f"{name} ({role}) is not a four-terminal {kind}")
        if (nodes[0], nodes[2]) != (drain, source):
            raise SecondFigureError(
                f"{name} ({role}) runs {nodes[0]} to {nodes[2]}, not {drain} to {source}")
    # hand model holds every device on its nodes
    for node in HAND_NODES:
        touching = {name for name, instance in instances.items() if node in instance["nodes"]}
        expected = {name for name, drain, source, _ in ROLES.values() if node in (drain, source)}
        if touching != expected:
            extra = ", ".join(sorted(touching ^ expected))
            raise SecondFigureError(f"{node} devices differ from the hand model: {extra}")


def connect(ports, nodes):
    if set(ports) != set(nodes):
        raise SecondFigureError(f"ports {' '.join(ports)} do not match {' '.join(sorted(nodes))}")
    return " ".join(nodes[port] for port in ports)


def ota_nodes(prefix):
    names = ("VDD", "VSS", "IBIAS", "INP", "INN", "OUTP", "OUTN", "CMFB", "VBN")
    nodes = {name: f"{prefix}{name.lower()}" for name in names}
    nodes.update(VDD="vdd", VSS="0")
    return nodes


def array_nodes(sump, sumn, c1p, c2p, c1n, c2n):
    return {"SUMP": sump, "SUMN": sumn, "C1P": c1p, "C2P": c2p,
            "C1N": c1n, "C2N": c2n, "DUMMY": "0"}


def read_netlist(netlist):
    path = Path(netlist)
    if not path.is_file():
        raise SecondFigureError(f"netlist not found: {path}")
    cells = subcircuits(path.read_text())
    ota, array = cell(cells, OTA), cell(cells, ARRAY)
    check_topology(ota)
    return ota, array


# ==== decks ============================================================

def bench_values(header, netlist, vdd, sizes):
    return {
        "header":        Path(header).resolve(),
        "netlist":       Path(netlist).resolve(),
        "vdd":           vdd,
        "ibias_ua":      positive("ibias_ua", sizes.get("ibias_ua")),
        "vcm":           positive("vcm_v", sizes.get("vcm_v")),
        "cmfb_gain":     CMFB_GAIN,
        "diode_guess_v": DIODE_GUESS_V,
    }


def reading_names():
    return [f"{role}_{parameter}" for role in ROLES for parameter in PARAMETERS]


def read_devices(figures):
    devices = {}
    for role in ROLES:
        for parameter in PARAMETERS:
            name = f"{role}_{parameter}"
            if name not in figures:
                raise SecondFigureError(f"figure {name} missing")
            devices.setdefault(role, {})[parameter] = figures[name]
    check_devices(devices)
    return devices


def operating_point(header, netlist, folder, corner, vdd, sizes):
    """Device values of the OUTN half at the bench's balance point."""
    ota, _ = read_netlist(netlist)
    readings = []
    for role, (name, _, _, _) in ROLES.items():
        model = ota["instances"][name]["model"]
        # kit subcircuit holds one PSP instance named N plus the model
        path = f"@n.xdut.{name.lower()}.n{model}"
        readings += [(f"{role}_{parameter}", f"{path}[{parameter}]") for parameter in PARAMETERS]
    text = render(
        "ota_op.sp.j2",
        dut       = connect(ota["ports"], ota_nodes("")),
        load_pf   = positive("load_pf", sizes.get("load_pf")),
        readings  = readings,
        **bench_values(header, netlist, vdd, sizes),
    )
    figures = ngspice.run(text, folder, "ota_op", corner, expect=reading_names())
    return read_devices(figures)


def loop_figures(header, netlist, folder, corner, vdd, sizes):
    """Feedback factor and bench-method phase margins of two loop copies."""
    ota, array = read_netlist(netlist)
    text = render(
        "ota_loop.sp.j2",
        bench_dut         = connect(ota["ports"], ota_nodes("b")),
        stress_dut        = connect(ota["ports"], ota_nodes("s")),
        replica_dut       = connect(ota["ports"], ota_nodes("r")),
        # C1 from the opposite output, as in the amplify network
        replica_array     = connect(array["ports"], array_nodes(
                                "rinp", "rinn", "soutn", "rc2", "soutp", "rc2")),
        load_pf           = positive("load_pf", sizes.get("load_pf")),
        stress_load_pf    = STRESS_LOAD_PF,
        replica_hold_pf   = REPLICA_HOLD_PF,
        beta_hz           = f"{BETA_HZ:g}",
        points_per_decade = POINTS_PER_DECADE,
        stop_hz           = f"{STOP_HZ:g}",
        **bench_values(header, netlist, vdd, sizes),
    )
    names = ("beta", "bench_loop_hz", "bench_phase_deg", "stress_loop_hz", "stress_phase_deg")
    figures = ngspice.run(text, folder, "ota_loop", corner, expect=names)
    beta = positive("beta", figures["beta"])
    if beta >= 1:
        raise SecondFigureError(f"feedback factor {beta} not below 1")
    result = {"beta": beta}
    for copy in ("bench", "stress"):
        phase = number(f"{copy} phase", figures[f"{copy}_phase_deg"])
        if not -360 < phase <= 0:
            raise SecondFigureError(f"{copy} loop phase out of range: {phase} deg")
        result[f"{copy}_pm_deg"]  = 180 + phase
        result[f"{copy}_loop_hz"] = positive(f"{copy} loop", figures[f"{copy}_loop_hz"])
    return result


def step_figures(header, netlist, folder, corner, vdd, sizes):
    """Overshoot of a small step in the amplify network at the stress load."""
    ota, array = read_netlist(netlist)
    text = render(
        "ota_step.sp.j2",
        dut            = connect(ota["ports"], ota_nodes("")),
        # C1 from the opposite output, C2 from the step source
        network        = connect(array["ports"], array_nodes(
                             "inp", "inn", "outn", "stepp", "outp", "stepn")),
        stress_load_pf = STRESS_LOAD_PF,
        step_v         = STEP_V,
        step_at_ns     = STEP_AT_NS,
        step_edge_ps   = STEP_EDGE_PS,
        print_ps       = STEP_PRINT_PS,
        stop_ns        = STEP_STOP_NS,
        late_ns        = STEP_LATE_NS,
        **bench_values(header, netlist, vdd, sizes),
    )
    names = ("step_start", "step_end", "step_late", "step_highest", "step_lowest")
    figures = ngspice.run(text, folder, "ota_step", corner, expect=names)
    settled(figures["step_end"], figures["step_late"], figures["step_start"])
    figures["overshoot"] = overshoot(figures["step_start"], figures["step_end"],
                                     figures["step_highest"], figures["step_lowest"])
    return figures
