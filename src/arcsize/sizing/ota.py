# ----------------------------------------------------------------------
# ota.py  folded-cascode OTA sized from the lookup tables
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from arcsize.sizing import gmid
from arcsize.sizing.noise import BOLTZMANN, KELVIN

# ==== design rules =====================================================

IBIAS_A          = 10e-6     # reference current into IBIAS
SIDE_STEP_A      = 5e-6      # side current rounded up to half of IBIAS
REFERENCE_RATIO  = 3         # VBN diode current over IBIAS
NOISE_FACTOR     = 2.0       # white noise of pair, sources and sinks over the pair alone
SOURCE_MARGIN_V  = 0.13      # source and sink Vds above their Vdsat
CASCODE_VDSAT_V  = 0.20      # cascodes at the hot corners
CASCODE_MARGIN_V = 0.30      # cascode Vds above Vdsat at the swing end
TAIL_GM_ID       = 7.0       # 1/V, tail and its mirrors
ROUNDING_V       = 0.005     # headroom given up to width rounding
FINGER_MAX_UM    = 10.0
FINGER_STEP_UM   = 0.05
GRID_UM          = 0.005
LEAST_FINGER_UM  = 0.30

# Lengths: the signal path is short for speed and small Cin; the tail
# and sinks mirror IBIAS across drain voltages 0.5 V to 1.7 V apart, so
# they are long. Each role still has to reach its intrinsic gain. These
# lengths are the floor: a converter whose loop-gain need they miss gets
# longer gain-setting devices (lengthen below).
#   role: kind, length, least gm/gds
ROLES = {
    "input":    ("nmos", 0.60, 40),
    "tail":     ("nmos", 2.00, 40),
    "source":   ("pmos", 1.00, 30),
    "pcascode": ("pmos", 1.00, 100),
    "ncascode": ("nmos", 1.00, 60),
    "sink":     ("nmos", 3.00, 40),
}
# diode lengths of the cascode bias, long for narrow devices at IBIAS
VCP_DIODE_L = 2.00
VCN_DIODE_L = 3.00

BISECTION = 40               # width search steps
WIDTH_RANGE_UM = (0.5, 2000.0)   # widths the Vdsat search spans

# roles whose output resistance sets A0, the order in which a tie goes;
# each step of the length search takes one of them one table length
# longer. The tail's resistance is common mode and leaves A0 alone.
LENGTH_ROLES = ("ncascode", "sink", "source", "pcascode", "input")


class SizingError(Exception):
    pass


# ==== corners ==========================================================

@dataclass(frozen=True)
class Corner:
    name:     str            # signoff corner it stands for
    table:    str            # lookup-table corner
    supply_v: float
    cap:      str            # cornerCAP.lib section

    @property
    def temperature_c(self):
        return gmid.CORNERS[self.table][1]


def corners(spec):
    low, high = spec.supply_min_v, spec.supply_v
    return {
        "tt":         Corner("tt",         "tt",      high, "typ"),
        "ss_wcs":     Corner("ss_wcs",     "ss",      high, "wcs"),
        "ff_bcs":     Corner("ff_bcs",     "ff",      high, "bcs"),
        "ss_hot_low": Corner("ss_hot_low", "ss_hot",  low,  "wcs"),
        "ff_hot_low": Corner("ff_hot_low", "ff_hot",  low,  "bcs"),
        "ss_cold":    Corner("ss_cold",    "ss_cold", high, "wcs"),
    }


class Tables:
    """Device tables of the corners in use, loaded once."""

    def __init__(self, loader=None):
        self.loader = loader or gmid.load
        self.cache = {}

    def get(self, kind, corner):
        key = (kind, corner.table)
        if key not in self.cache:
            self.cache[key] = self.loader(kind, corner.table)
        return self.cache[key]


# ==== operating points =================================================

# where a current density falls on a table
WITHIN = "within"            # on the rising current, VGS solved
ABOVE  = "above"             # past the top of the VGS sweep: the device is too narrow
BELOW  = "below"             # under the leakage floor: the device is too wide
OFF    = "off"               # L, VDS or VSB off the table, or a curve that does not rise


def density_place(table, length, id_w, vds, vsb):
    """Where the density id_w falls on the table at a bias, and why, without raising.

    Returns (place, text, rising, start, target) with place one of WITHIN,
    ABOVE, BELOW and OFF.
    """
    axes = ((table.lengths, length, "L"), (table.vds, vds, "VDS"), (table.vsb, vsb, "VSB"))
    for axis, value, name in axes:
        if not (math.isfinite(value) and axis[0] - gmid.TOLERANCE <= value <= axis[-1] + gmid.TOLERANCE):
            return OFF, (f"{table.kind} {table.corner}: {name} {value:g} outside the table, "
                         f"{axis[0]:g} to {axis[-1]:g}"), None, 0, 0.0
    curve = table.curve("id_w", length, vds, vsb)            # log A/um along VGS
    # start above the leakage floor, where the current only rises
    start = int(np.argmin(curve))
    rising = curve[start:]
    target = math.log(id_w) if id_w > 0 else -math.inf
    where = f"{table.kind} {table.corner} L = {length} um: current density {id_w:.4g} A/um"
    if rising.size < 2 or np.any(np.diff(rising) <= 0):
        return OFF, f"{where} out of reach (the current does not rise along VGS)", rising, start, target
    if target >= rising[-1]:
        return ABOVE, f"{where} out of reach (top {math.exp(rising[-1]):.4g} A/um)", rising, start, target
    if target <= rising[0]:
        return BELOW, (f"{where} out of reach (floor {math.exp(rising[0]):.4g} A/um, "
                       f"top {math.exp(rising[-1]):.4g} A/um)"), rising, start, target
    return WITHIN, "", rising, start, target


def density_point(table, length, id_w, vds, vsb):
    """(place, reason, values): the device values only where the density is WITHIN."""
    place, text, rising, start, target = density_place(table, length, id_w, vds, vsb)
    if place != WITHIN:
        return place, text, None
    return place, text, solved_point(table, length, vds, vsb, rising, start, target)


def at_density(table, length, id_w, vds, vsb):
    """Device values where the current density is id_w, VGS solved on the table."""
    place, text, values = density_point(table, length, id_w, vds, vsb)
    if place != WITHIN:
        raise SizingError(text)
    return values


def solved_point(table, length, vds, vsb, rising, start, target):
    index = int(np.argmax(rising >= target))
    low, high = rising[index - 1], rising[index]
    vgs_axis = table.vgs[start:]
    vgs = float(vgs_axis[index - 1] + (target - low) / (high - low)
                * (vgs_axis[index] - vgs_axis[index - 1]))
    values = dict(table.point(length, vgs, vds, vsb))
    values["vgs"] = vgs
    return values


def at_gm_id(table, length, gm_id, vds, vsb):
    try:
        return dict(table.at_gm_id(length, gm_id, vds, vsb))
    except gmid.TableError as error:
        raise SizingError(f"{table.kind} L = {length} um, gm/Id {gm_id:.3g}: {error}") from None


# ==== widths ===========================================================

def snap(value, step=GRID_UM):
    return round(round(value / step) * step, 6)


def fingers(width, even):
    count = max(1, math.ceil(width / FINGER_MAX_UM - 1e-9))
    if even and count % 2:
        count += 1
    return count


def device(kind, width, length, even=True, count=None, exact=False):
    ng = count or fingers(width, even)
    if exact:
        return {"kind": kind, "w": width, "l": length, "ng": ng}
    finger = max(LEAST_FINGER_UM, snap(width / ng, FINGER_STEP_UM))
    return {"kind": kind, "w": snap(finger * ng), "l": length, "ng": ng}


def copy(kind, width, length, exact=False):
    """Bias copy of a main device, on the kit grid so its ratio holds."""
    ng = fingers(width, even=False)
    if exact:
        return {"kind": kind, "w": width, "l": length, "ng": ng}
    finger = snap(width / ng)
    if finger < LEAST_FINGER_UM:
        raise SizingError(f"bias device of {width:.4g} um is below the kit's finger width")
    return {"kind": kind, "w": snap(finger * ng), "l": length, "ng": ng}


# ==== sizing ===========================================================

@dataclass
class Ota:
    i_side_a:   float
    gm_id_in:   float
    vcm_v:      float
    devices:    dict
    voltages:   dict                     # design-corner node voltages
    checks:     dict = field(default_factory=dict)


def floor_lengths():
    """Length of each role in ROLES, um: the least the sizing draws."""
    return {role: length for role, (kind, length, least) in ROLES.items()}


def size(spec, tables, i_side_a, gm_id_in, exact=False, lengths=None):
    """Every device of fc_ota for a side current and an input gm/Id.

    exact keeps widths off the finger grid, so that a fixed-point
    iteration over them sees a smooth function. lengths gives a role's
    length in um where it differs from the floor of ROLES.
    """
    lengths = {**floor_lengths(), **(lengths or {})}
    all_corners = corners(spec)
    design = all_corners["tt"]
    hot = [all_corners["ss_hot_low"], all_corners["ff_hot_low"]]
    n, p = tables.get("nmos", design), tables.get("pmos", design)
    i_side = i_side_a
    i_tail, i_source = 2 * i_side, 2 * i_side
    vcm = spec.supply_min_v / 2
    swing = spec.full_scale_vppd / 4
    checks = {}

    # ---- sources and sinks: quiet, within the room the cascodes leave
    quiet = gm_id_in * (NOISE_FACTOR - 1) / 3
    room = min(c.supply_v for c in hot) - vcm - swing
    ceiling = room - SOURCE_MARGIN_V - CASCODE_VDSAT_V - CASCODE_MARGIN_V
    l_src, l_sink = lengths["source"], lengths["sink"]
    w_source = width_for_current(tables, "pmos", l_src, i_source, quiet, ceiling, design, hot)
    w_sink_half = width_for_current(tables, "nmos", l_sink, i_side / 2, quiet, ceiling, design, hot)
    vdsat_source = worst_vdsat(tables, "pmos", l_src, i_source / w_source, hot + [design])
    vdsat_sink = worst_vdsat(tables, "nmos", l_sink, i_side / 2 / w_sink_half, hot + [design])
    vsd_source = vdsat_source + SOURCE_MARGIN_V
    vds_sink = vdsat_sink + SOURCE_MARGIN_V

    # ---- cascodes: wide for CASCODE_VDSAT_V at the hot corners
    l_pcascode, l_ncascode = lengths["pcascode"], lengths["ncascode"]
    w_pcascode = width_for_vdsat(tables, "pmos", l_pcascode, i_side,
                                 vcm - 0.0, vsd_source, hot + [design])
    w_ncascode = width_for_vdsat(tables, "nmos", l_ncascode, i_side,
                                 vcm - vds_sink, vds_sink, hot + [design])

    # ---- input pair, its source node from its own VGS
    l_in = lengths["input"]
    v_tail = vcm - 0.8
    for _ in range(4):
        input_point = at_gm_id(n, l_in, gm_id_in, spec.supply_v - vsd_source - v_tail, v_tail)
        v_tail = vcm - input_point["vgs"]
    w_input = i_side / input_point["id_w"]

    # ---- tail
    l_tail = lengths["tail"]
    tail_point = at_gm_id(n, l_tail, TAIL_GM_ID, v_tail, 0.0)
    w_tail = i_tail / tail_point["id_w"]

    devices = {
        "input":     device("nmos", w_input, l_in, exact=exact),
        "tail":      device("nmos", w_tail, l_tail, exact=exact),
        "source":    device("pmos", w_source, l_src, exact=exact),
        "pcascode":  device("pmos", w_pcascode, l_pcascode, exact=exact),
        "ncascode":  device("nmos", w_ncascode, l_ncascode, exact=exact),
        "sink":      device("nmos", w_sink_half, l_sink, exact=exact),
    }
    devices["sink_cmfb"] = dict(devices["sink"])

    # ---- bias from IBIAS
    ratio_tail = i_tail / IBIAS_A
    ratio_source = i_source / IBIAS_A
    devices["bias_tail"]     = copy("nmos", devices["tail"]["w"] / ratio_tail, l_tail, exact=exact)
    devices["bias_pmirror"]  = dict(devices["bias_tail"])
    devices["bias_vcp_sink"] = dict(devices["bias_tail"])
    devices["bias_pdiode"]   = copy("pmos", devices["source"]["w"] / ratio_source, l_src, exact=exact)
    devices["bias_vcn_src"]  = dict(devices["bias_pdiode"])
    sink_ratio = i_side / (REFERENCE_RATIO * IBIAS_A)
    devices["bias_ndiode"]   = copy("nmos", 2 * devices["sink"]["w"] / sink_ratio, l_sink, exact=exact)

    voltages = {"vcm": vcm, "v_tail": v_tail, "vsd_source": vsd_source, "vds_sink": vds_sink,
                "vdsat_source": vdsat_source, "vdsat_sink": vdsat_sink}
    devices["bias_vcp"] = cascode_diode(tables, design, "pmos", devices["pcascode"], i_side,
                                        vcm, vsd_source, VCP_DIODE_L, spec.supply_v, exact)
    devices["bias_vcn"] = cascode_diode(tables, design, "nmos", devices["ncascode"], i_side,
                                        vcm, vds_sink, VCN_DIODE_L, spec.supply_v, exact)
    devices["bias_nmirror"] = balanced_nmirror(tables, design, devices, i_side, voltages, spec.supply_v, exact)

    # ---- headroom and intrinsic gain
    for corner in hot:
        checks.update(headroom(spec, tables, corner, devices, i_side, voltages, swing))
    points = operating_points(tables, design, devices, i_side, voltages, spec.supply_v)
    for role, (kind, floor, least) in ROLES.items():
        gain = points[role]["gm_id"] / points[role]["gds_id"]
        checks[f"intrinsic_{role}"] = gain
        if gain < least:
            raise SizingError(f"{role}: intrinsic gain {gain:.1f} below {least} at L = {lengths[role]} um")
    return Ota(i_side, gm_id_in, vcm, devices, voltages, checks)


# ==== lengths from the loop-gain need ==================================

def longer_length(tables, corner, role, length):
    """Next length of the role's kind on the table's L axis, None at its top."""
    axis = tables.get(ROLES[role][0], corner).lengths
    above = [float(value) for value in axis if value > length + gmid.TOLERANCE]
    return round(min(above), 6) if above else None


def describe_lengths(lengths):
    return ", ".join(f"{role} {lengths[role]:g}" for role in ROLES) + " um"


def lengthen(spec, tables, i_side_a, gm_id_in, lengths, judge, target_db, pm_least_deg,
             least_steps=1):
    """Gain-setting lengths whose worst loop gain meets target_db.

    From lengths, each step takes the role of LENGTH_ROLES whose next
    table length raises judge's worst-corner loop gain most, among the
    steps that pass the headroom and intrinsic-gain checks of size and
    keep the phase margin at pm_least_deg. judge(design) returns the
    worst loop gain in dB and the worst phase margin in degrees over the
    corners. At least least_steps steps are taken, since the caller's
    drawn design, on rounded widths and current, may fall short where
    this iterate does not. Returns the lengths and the steps taken; fails
    naming the best loop gain reached and its lengths when no step
    raises it.
    """
    design_corner = corners(spec)["tt"]
    lengths = {**floor_lengths(), **lengths}
    reached, _ = judge(size(spec, tables, i_side_a, gm_id_in, exact=True, lengths=lengths))
    steps = []
    while reached < target_db or len(steps) < least_steps:
        trials, refusals = [], []
        for order, role in enumerate(LENGTH_ROLES):
            longer = longer_length(tables, design_corner, role, lengths[role])
            if longer is None:
                refusals.append(f"{role} at the tables' longest L")
                continue
            trial = dict(lengths, **{role: longer})
            try:
                loop_db, pm_deg = judge(size(spec, tables, i_side_a, gm_id_in, exact=True, lengths=trial))
            except SizingError as error:
                refusals.append(f"{role} at {longer:g} um: {str(error).splitlines()[0]}")
                continue
            if pm_deg < pm_least_deg:
                refusals.append(f"{role} at {longer:g} um: phase margin {pm_deg:.1f} deg")
                continue
            # the greatest loop gain wins, a tie goes to the earlier role
            trials.append((loop_db, -order, role, trial))
        best = max(trials, default=None)
        if best is None or best[0] <= reached:
            raise SizingError(
                f"no longer gain-setting device raises the loop gain: best {reached:.2f} dB against "
                f"{target_db:.2f} dB at {describe_lengths(lengths)}"
                + ("; " + "; ".join(refusals) if refusals else ""))
        loop_db, _, role, trial = best
        steps.append({"role": role, "from_um": lengths[role], "to_um": trial[role],
                      "loop_gain_db": round(loop_db, 3)})
        lengths, reached = trial, loop_db
    return lengths, steps


def worst_vdsat(tables, kind, length, density, over, vds=0.45, vsb=0.0):
    return max(at_density(tables.get(kind, c), length, density, vds, vsb)["vdsat"] for c in over)


def vdsat_place(tables, kind, length, density, over, vds=0.45, vsb=0.0):
    """Worst Vdsat over the corners, or where the density leaves a table.

    Returns (place, value, text): place WITHIN with the worst Vdsat, or
    the first of OFF, ABOVE and BELOW that a corner gives, with its reason.
    """
    places, worst = {}, -math.inf
    for corner in over:
        place, text, values = density_point(tables.get(kind, corner), length, density, vds, vsb)
        places.setdefault(place, text)
        if place == WITHIN:
            worst = max(worst, values["vdsat"])
    for place in (OFF, ABOVE, BELOW):
        if place in places:
            return place, None, places[place]
    return WITHIN, worst, ""


def width_for_current(tables, kind, length, current, gm_id, ceiling, design, hot):
    """Width at gm_id, widened until the hot Vdsat is under the ceiling."""
    width = current / at_gm_id(tables.get(kind, design), length, gm_id, 0.45, 0.0)["id_w"]
    place, worst, _ = vdsat_place(tables, kind, length, current / width, hot + [design])
    if place == WITHIN and worst <= ceiling:
        return width
    return width_for_vdsat(tables, kind, length, current, 0.45, 0.0, hot + [design], ceiling)


def width_for_vdsat(tables, kind, length, current, vds, vsb, over, target=CASCODE_VDSAT_V):
    """Least width whose worst Vdsat over the corners is at most the target.

    The search bisects on feasibility. A width whose density lies past the
    top of a table is too narrow, like one whose Vdsat exceeds the target;
    one under a table's leakage floor is wider than needed. Neither raises:
    the search fails only when no width in WIDTH_RANGE_UM is feasible.
    """
    def wide_enough(width):
        place, worst, _ = vdsat_place(tables, kind, length, current / width, over, vds, vsb)
        return place == BELOW or (place == WITHIN and worst <= target)

    low, high = WIDTH_RANGE_UM
    span = (f"{kind} L = {length} um cannot reach Vdsat {target:.3f} V at {current * 1e6:.4g} uA "
            f"at any width from {low:g} to {high:g} um")
    if not wide_enough(high):
        place, worst, text = vdsat_place(tables, kind, length, current / high, over, vds, vsb)
        reason = f"Vdsat {worst:.3f} V at {high:g} um" if place == WITHIN else text
        raise SizingError(f"{span} ({reason})")
    for _ in range(BISECTION // 2):
        middle = math.sqrt(low * high)
        if wide_enough(middle):
            high = middle
        else:
            low = middle
    place, worst, text = vdsat_place(tables, kind, length, current / high, over, vds, vsb)
    if place != WITHIN:
        # the widths past a table's top meet those under a leakage floor
        raise SizingError(f"{span} on every table: {high:.4g} um is already under a leakage "
                          f"floor ({text})")
    return high


def cascode_diode(tables, corner, kind, cascode, current, vcm, margin_v, length, supply_v, exact=False):
    """Diode at IBIAS whose VGS is the cascode's VGS plus the Vds it leaves below."""
    table = tables.get(kind, corner)
    point = at_density(table, cascode["l"], current / cascode["w"], vcm - margin_v
                       if kind == "nmos" else supply_v - margin_v - vcm, margin_v)
    target = point["vgs"] + margin_v
    diode = table.point(length, target, target, 0.0)
    return copy(kind, IBIAS_A / diode["id_w"], length, exact)


def balanced_nmirror(tables, corner, devices, i_side, voltages, supply_v, exact=False):
    """VBN mirror ratioed so that both sink halves carry the branch at CMFB = VBN."""
    n, p = tables.get("nmos", corner), tables.get("pmos", corner)
    d = devices
    # IBIAS diode and its copies
    b0 = at_density(n, d["bias_tail"]["l"], IBIAS_A / d["bias_tail"]["w"], 0.9, 0.0)
    for _ in range(3):
        b0 = at_density(n, d["bias_tail"]["l"], IBIAS_A / d["bias_tail"]["w"], b0["vgs"], 0.0)
    vgs0 = b0["vgs"]
    tail = n.point(d["tail"]["l"], vgs0, voltages["v_tail"], 0.0)["id_w"] * d["tail"]["w"]
    # MB1 into the VBP diode
    vsg2 = 1.0
    for _ in range(4):
        i_b1 = n.point(d["bias_pmirror"]["l"], vgs0, supply_v - vsg2, 0.0)["id_w"] * d["bias_pmirror"]["w"]
        vsg2 = diode_vgs(p, d["bias_pdiode"], i_b1)
    source = p.point(d["source"]["l"], vsg2, voltages["vsd_source"], 0.0)["id_w"] * d["source"]["w"]
    needed = source - tail / 2
    # VBN diode against the sinks of both halves
    sink_w = d["sink"]["w"] + d["sink_cmfb"]["w"]
    vgs4 = at_density(n, d["sink"]["l"], needed / sink_w, voltages["vds_sink"], 0.0)["vgs"]
    reference = n.point(d["bias_ndiode"]["l"], vgs4, vgs4, 0.0)["id_w"] * d["bias_ndiode"]["w"]
    per_um = p.point(d["bias_pdiode"]["l"], vsg2, supply_v - vgs4, 0.0)["id_w"]
    width = reference / per_um
    voltages.update({"vgs_reference": vgs0, "vsg_vbp": vsg2, "vgs_vbn": vgs4,
                     "i_tail": tail, "i_source": source, "i_reference_n": reference})
    return copy("pmos", width, d["bias_pdiode"]["l"], exact)


def diode_vgs(table, diode, current):
    point = at_density(table, diode["l"], current / diode["w"], 1.0, 0.0)
    for _ in range(3):
        point = at_density(table, diode["l"], current / diode["w"], point["vgs"], 0.0)
    return point["vgs"]


# ==== simulated trim ===================================================

TRIM_PASSES    = 3
TRIM_CMFB_GAIN = 100         # bench error amplifier, V/V
TRIM_TOLERANCE_V = 0.5e-3    # hot and cold offsets centred on VBN

# A reading is physical when both sink halves conduct, neither carries
# more than its branch, the side current, and the CMFB half's gate (VBN
# plus the offset) lies between the rails. The bench's error amplifier
# is ideal, so a balance it cannot reach leaves its gate far outside them.
TRIM_SINK_LEAST_A  = 0.0     # each half above this
TRIM_SINK_MOST     = 1.0     # each half at most this share of the side current
TRIM_RAIL_MARGIN_V = 0.0     # the CMFB gate at least this inside either rail
TRIM_FIGURES = ("sink_reference_a", "sink_control_a", "cmfb_offset_v", "vbn_v")


def trim_reading(figures, i_side_a, supply_v):
    """What makes a trim operating point non-physical, or None when it is physical."""
    reference, control = figures["sink_reference_a"], figures["sink_control_a"]
    gate = figures["vbn_v"] + figures["cmfb_offset_v"]
    most = TRIM_SINK_MOST * i_side_a
    faults = []
    for name, value in (("reference", reference), ("control", control)):
        if not math.isfinite(value) or value <= TRIM_SINK_LEAST_A:
            faults.append(f"{name} sink half carries {value * 1e6:.4g} uA, not above "
                          f"{TRIM_SINK_LEAST_A * 1e6:g} uA")
        elif value > most:
            faults.append(f"{name} sink half carries {value * 1e6:.4g} uA, above its branch of "
                          f"{most * 1e6:.4g} uA")
    low, high = TRIM_RAIL_MARGIN_V, supply_v - TRIM_RAIL_MARGIN_V
    if not (math.isfinite(gate) and low <= gate <= high):
        faults.append(f"CMFB half at {gate:.4g} V ({figures['cmfb_offset_v']:+.4g} V from VBN), "
                      f"outside {low:g} V to {high:g} V")
    return "; ".join(faults) or None


def trim_reference(spec, design, folder):
    """Re-ratio the VBN mirror on the schematic, so CMFB sits at VBN.

    The tables come from 10 um single-finger devices, so narrow bias
    devices and the sinks' drain voltage leave the table balance about
    2 % off. Each pass simulates the two ends of the operating range,
    hot at the lowest supply and cold at the nominal one, and centres the
    sink halves between them, since the balance drifts with temperature.
    """
    from arcsize.netlist import template
    from arcsize.sim import ngspice
    ends = {"hot": ("ff_hot", spec.supply_min_v), "cold": ("ss_cold", spec.supply_v)}
    mirror = design.devices["bias_nmirror"]
    history = []
    for index in range(TRIM_PASSES):
        sizes = {"fc_ota": {"devices": design.devices}}
        netlist = template.render("fc_ota", sizes, "trim").split("\n", 1)[1]
        shifts, offsets = [], {}
        for end, (table, supply_v) in ends.items():
            section, temperature_c = gmid.CORNERS[table]
            deck = gmid.render_template(
                "trim.sp.j2", section=section, temperature_c=temperature_c, netlist=netlist,
                supply_v=supply_v, ibias_ua=IBIAS_A * 1e6, vcm=design.vcm_v,
                cmfb_gain=TRIM_CMFB_GAIN)
            figures = ngspice.run(deck, Path(folder) / f"trim{index}_{end}", "trim", table,
                                  expect=TRIM_FIGURES)
            fault = trim_reading(figures, design.i_side_a, supply_v)
            if fault is not None:
                raise SizingError(
                    f"trim pass {index + 1}, {end} end ({table} at {supply_v:g} V), VBN mirror "
                    f"{mirror['w']:g} um: non-physical operating point, sink halves "
                    f"{figures['sink_reference_a'] * 1e6:.4g} uA and "
                    f"{figures['sink_control_a'] * 1e6:.4g} uA of a {design.i_side_a * 1e6:.4g} uA "
                    f"branch, CMFB half {figures['cmfb_offset_v']:+.4g} V from VBN at "
                    f"{figures['vbn_v']:.4g} V: {fault}")
            reference, control = figures["sink_reference_a"], figures["sink_control_a"]
            # width step that would null this end, and the offset it moves
            shifts.append((math.log((reference + control) / 2 / reference), figures["cmfb_offset_v"]))
            offsets[end] = figures["cmfb_offset_v"]
        history.append((mirror["w"], offsets))
        if abs(sum(offsets.values())) <= TRIM_TOLERANCE_V:
            break
        # offset is linear in log width at each end; centre the two
        slopes = [offset / step for step, offset in shifts if abs(step) > 1e-6]
        if len(slopes) != len(shifts):
            break
        ratio = math.exp(sum(offsets.values()) / sum(slopes))
        mirror = dict(mirror, w=snap(mirror["w"] * ratio))
        design.devices["bias_nmirror"] = mirror
    else:
        raise SizingError("trim of the VBN mirror did not settle in "
                          f"{TRIM_PASSES} passes: " + "; ".join(
                              f"{w:g} um gives " + ", ".join(f"{end} {value * 1e3:+.2f} mV"
                                                              for end, value in offsets.items())
                              for w, offsets in history))
    design.checks["trim_passes"] = len(history)
    for end, value in history[-1][1].items():
        design.checks[f"trim_offset_{end}_mv"] = value * 1e3
    return design


# ==== evaluation =======================================================

def operating_points(tables, corner, devices, i_side, voltages, supply_v):
    """Values of each signal device at a corner, currents as designed."""
    n, p = tables.get("nmos", corner), tables.get("pmos", corner)
    d, v = devices, voltages
    vcm = v["vcm"]
    points = {}
    points["input"] = at_density(n, d["input"]["l"], i_side / d["input"]["w"], 2.0, 0.6)
    v_tail = vcm - points["input"]["vgs"]
    v_fold = supply_v - v["vsd_source"]
    points["input"] = at_density(n, d["input"]["l"], i_side / d["input"]["w"], v_fold - v_tail, v_tail)
    points["tail"] = at_density(n, d["tail"]["l"], 2 * i_side / d["tail"]["w"], v_tail, 0.0)
    points["source"] = at_density(p, d["source"]["l"], 2 * i_side / d["source"]["w"], v["vsd_source"], 0.0)
    points["pcascode"] = at_density(p, d["pcascode"]["l"], i_side / d["pcascode"]["w"],
                                    v_fold - vcm, v["vsd_source"])
    points["ncascode"] = at_density(n, d["ncascode"]["l"], i_side / d["ncascode"]["w"],
                                    vcm - v["vds_sink"], v["vds_sink"])
    points["sink"] = at_density(n, d["sink"]["l"], i_side / 2 / d["sink"]["w"], v["vds_sink"], 0.0)
    points["v_tail"] = v_tail
    return points


def headroom(spec, tables, corner, devices, i_side, voltages, swing):
    points = operating_points(tables, corner, devices, i_side, voltages, corner.supply_v)
    top = corner.supply_v - (voltages["vcm"] + swing) - voltages["vsd_source"]
    bottom = voltages["vcm"] - swing - voltages["vds_sink"]
    tail_room = points["v_tail"] - points["tail"]["vdsat"]
    result = {
        f"top_margin_{corner.name}":    top - points["pcascode"]["vdsat"],
        f"bottom_margin_{corner.name}": bottom - points["ncascode"]["vdsat"],
        f"tail_margin_{corner.name}":   tail_room,
    }
    for name, value in result.items():
        least = SOURCE_MARGIN_V if name.startswith("tail") else CASCODE_MARGIN_V
        # widths rounded to the finger step move Vdsat by a few mV
        if value < least - ROUNDING_V:
            raise SizingError(f"{name}: {value:.3f} V above Vdsat, {least} V needed")
    return result


def predict(ota, tables, corner, load_f, beta):
    """A0, unity-gain frequency, phase margin, noise and current at a corner."""
    d, i_side = ota.devices, ota.i_side_a
    points = operating_points(tables, corner, d, i_side, ota.voltages, corner.supply_v)
    gm = {role: points[role]["gm_id"] * current for role, current in
          (("input", i_side), ("source", 2 * i_side), ("pcascode", i_side),
           ("ncascode", i_side), ("sink", i_side))}
    gds = {role: points[role]["gds_id"] * current for role, current in
           (("input", i_side), ("source", 2 * i_side), ("pcascode", i_side),
            ("ncascode", i_side), ("sink", i_side))}
    # cascodes gain by gm + gmb, their sources ride on the folding nodes
    boost = {role: points[role]["gm_id"] + points[role]["gmb_id"] for role in ("pcascode", "ncascode")}
    up = boost["pcascode"] / points["pcascode"]["gds_id"] / (gds["source"] + gds["input"])
    down = boost["ncascode"] / points["ncascode"]["gds_id"] / gds["sink"]
    rout = up * down / (up + down)
    a0 = gm["input"] * rout
    output_f = output_capacitance(points, d)
    ugf = gm["input"] / (2 * math.pi * (load_f + output_f))
    fold_f = (points["pcascode"]["cgg_w"] * d["pcascode"]["w"]
              + points["input"]["cdd_w"] * d["input"]["w"]
              + points["source"]["cdd_w"] * d["source"]["w"])
    fold_hz = boost["pcascode"] * i_side / (2 * math.pi * fold_f)
    loop_hz = beta * ugf
    pm = 90 - math.degrees(math.atan(loop_hz / fold_hz))
    # white and flicker drain noise of pair, sources and sinks, both halves
    white = 2 * sum(points[role]["sid_w"] * d[role]["w"] * count for role, count in
                    (("input", 1), ("source", 1), ("sink", 2))) / gm["input"] ** 2
    flicker = 2 * sum(points[role]["sfl_w"] * d[role]["w"] * count for role, count in
                      (("input", 1), ("source", 1), ("sink", 2))) / gm["input"] ** 2
    thermal = 4 * BOLTZMANN * (corner.temperature_c + KELVIN)
    excess = white * gm["input"] / (2 * thermal * points["input"]["gamma"])
    # both sources, IBIAS itself, the VBP, VCP and VCN branches and the VBN reference
    supply = 2 * 2 * i_side + (4 + REFERENCE_RATIO) * IBIAS_A
    return {
        "a0_db":            20 * math.log10(a0),
        "ugf_hz":           ugf,
        "gbw_hz":           gm["input"] / (2 * math.pi * load_f),
        "fold_pole_hz":     fold_hz,
        "pm_deg":           pm,
        "gm_in_s":          gm["input"],
        "gm_id_in":         points["input"]["gm_id"],
        "cin_f":            points["input"]["cgg_w"] * d["input"]["w"],
        "output_f":         output_f,
        "white_v2_hz":      white,
        "flicker_v2":       flicker,
        "noise_factor":     excess,
        "idd_a":            supply,
        "vdsat_input":      points["input"]["vdsat"],
        # output range with the output stacks saturated
        "swing_low_v":      ota.voltages["vds_sink"] + points["ncascode"]["vdsat"],
        "swing_high_v":     corner.supply_v - ota.voltages["vsd_source"] - points["pcascode"]["vdsat"],
    }


def output_capacitance(points, devices):
    # drain junctions and overlaps of the two cascodes, one-finger density
    return (points["pcascode"]["cdd_w"] * devices["pcascode"]["w"]
            + points["ncascode"]["cdd_w"] * devices["ncascode"]["w"])
