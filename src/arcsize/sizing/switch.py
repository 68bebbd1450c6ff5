# ----------------------------------------------------------------------
# switch.py  transmission-gate switches of the stage
# ----------------------------------------------------------------------

import math
from pathlib import Path

from arcsize.sizing import gmid, ota

# ==== unit gate ========================================================

NMOS_W_UM = 2.0
NMOS_L_UM = 0.45              # hv least length
PMOS_W_UM = 5.0
PMOS_L_UM = 0.40              # hv least length
COX_F_UM2 = 4.65e-15          # hv gate oxide of 7.43 nm, toxo of the kit model

# ==== signal range and targets =========================================

RANGE_MARGIN_V = 0.05         # beyond each side's swing
STEP_V       = 0.05
PROBE_V      = 0.01
PROBE_HZ     = 1e6            # terminal capacitance, far below the channel's RC corner
LOOP_SHARE   = 0.05           # switch pole against the closed-loop time constant
MEMORY_SHARE = 0.10           # of the sampling-memory row, the settling accuracy
INJECTION_SHARE = 0.10        # of the gain-window room, as if all signal-dependent
UNITS_LIMIT  = 64


class SwitchError(Exception):
    pass


# ==== node range =======================================================

def node_range(spec):
    """Lowest and highest node voltage of the switches, V.

    Each side swings a quarter of the differential full scale about the
    common mode, half the lowest supply as the OTA holds it; the range
    widens to whole sweep steps.
    """
    common = spec.supply_min_v / 2
    half = spec.full_scale_vppd / 4 + RANGE_MARGIN_V
    steps = math.ceil(2 * half / STEP_V - 1e-9)
    low = round(common - half, 6)
    high = round(low + steps * STEP_V, 6)
    if not 0 < low < high < spec.supply_min_v:
        raise SwitchError(f"switch node range {low:.4g} V to {high:.4g} V leaves the "
                          f"0 V to {spec.supply_min_v:.4g} V supply")
    return low, high


# ==== simulation =======================================================

def deck(corner, low_v, high_v):
    section, temperature_c = gmid.CORNERS[corner.table]
    return gmid.render_template(
        "switch.sp.j2", section=section, temperature_c=temperature_c,
        supply_v=corner.supply_v, low_v=low_v, high_v=high_v, step_v=STEP_V, probe_v=PROBE_V,
        nmos_w=NMOS_W_UM, nmos_l=NMOS_L_UM, pmos_w=PMOS_W_UM, pmos_l=PMOS_L_UM)


def unit_resistance(spec, folder, workers=2):
    """Worst on-resistance of the unit gate over the node range, each corner."""
    from arcsize.sim import batch
    low, high = node_range(spec)
    expected = round((high - low) / STEP_V) + 1
    jobs = [batch.Job("switch", deck(corner, low, high), name,
                      expect=("points", "worst_ohm", "best_ohm"))
            for name, corner in ota.corners(spec).items()]
    results = batch.check(batch.run_jobs(jobs, root=Path(folder) / "switch", workers=workers))
    result = {}
    for item in results:
        name, figures = item.corner, item.figures
        if round(figures["points"]) != expected:
            raise SwitchError(f"switch sweep at {name}: {figures['points']:g} points, "
                              f"expected {expected}")
        if not 0 < figures["best_ohm"] <= figures["worst_ohm"]:
            raise SwitchError(f"switch sweep at {name}: resistance {figures['best_ohm']:.4g} "
                              f"to {figures['worst_ohm']:.4g} ohm")
        result[name] = figures["worst_ohm"]
    return result


def capacitance_deck(corner, node_v):
    section, temperature_c = gmid.CORNERS[corner.table]
    return gmid.render_template(
        "switch_cap.sp.j2", section=section, temperature_c=temperature_c,
        supply_v=corner.supply_v, node_v=node_v, frequency_hz=PROBE_HZ,
        nmos_w=NMOS_W_UM, nmos_l=NMOS_L_UM, pmos_w=PMOS_W_UM, pmos_l=PMOS_L_UM)


def unit_capacitance(spec, node_v, folder, workers=2):
    """Capacitance at one terminal of the unit gate, closed and open, each corner, F."""
    from arcsize.sim import batch
    jobs = [batch.Job("switch_cap", capacitance_deck(corner, node_v), name,
                      expect=("closed_f", "open_f"))
            for name, corner in ota.corners(spec).items()]
    results = batch.check(batch.run_jobs(jobs, root=Path(folder) / "switch_cap", workers=workers))
    closed, opened = {}, {}
    for item in results:
        name, figures = item.corner, item.figures
        # a closed gate holds its channel as well as both junctions
        if not 0 < figures["open_f"] < figures["closed_f"] < 1e-12:
            raise SwitchError(f"switch capacitance at {name}: {figures['closed_f']:.4g} F closed, "
                              f"{figures['open_f']:.4g} F open")
        closed[name], opened[name] = figures["closed_f"], figures["open_f"]
    return {"closed_f": closed, "open_f": opened}


# ==== targets ==========================================================

def targets(spec, clock, c1_f, c2_f, closed_loop_hz):
    """Largest on-resistance of each switch role."""
    if min(c1_f, c2_f, closed_loop_hz) <= 0:
        raise SwitchError("capacitances and bandwidth must be positive")
    tau_loop = 1 / (2 * math.pi * closed_loop_hz)
    # tracking ends when phi1e opens; the previous sample must fade
    error = MEMORY_SHARE * spec.settling_accuracy_pct / 100
    tau_track = clock.phi1e_fall_s / math.log(1 / error)
    cs = c1_f + c2_f
    return {
        "feedback":  LOOP_SHARE * tau_loop / c1_f,
        "reference": LOOP_SHARE * tau_loop / c2_f,
        # half the tracking constant each for the input and summing switches
        "sample":    tau_track / 2 / max(c1_f, c2_f),
        "summing":   tau_track / 2 / cs,
    }


def units(worst_ohm, target_ohm):
    count = max(1, math.ceil(worst_ohm / target_ohm - 1e-9))
    if count > UNITS_LIMIT:
        raise SwitchError(f"switch needs {count} units for {target_ohm:.4g} ohm, "
                          f"more than {UNITS_LIMIT}")
    return count


def injection(count, supply_v, vcm_v, vth_n=0.75, vth_p=0.75):
    """Channel charge left on the summing node when phi1e opens, C.

    Half of each channel goes to either side; the NMOS and PMOS charges
    are of opposite sign, so the sum is the net of the two.
    """
    nmos = NMOS_W_UM * NMOS_L_UM * COX_F_UM2 * max(supply_v - vcm_v - vth_n, 0.0)
    pmos = PMOS_W_UM * PMOS_L_UM * COX_F_UM2 * max(vcm_v - vth_p, 0.0)
    return count * abs(nmos - pmos) / 2


def injection_check(spec, count, cs_f, cp_f, gain, vcm_v):
    """Summing-switch charge as a gain error, against the window room."""
    charge = injection(count, spec.supply_max_v, vcm_v)
    error = charge / (cs_f + cp_f) / spec.vref_v
    room = min(gain - spec.gain_min, spec.gain_max - gain) / gain
    if error > INJECTION_SHARE * room:
        raise SwitchError(f"summing switch of {count} units leaves {error * 100:.4f} % of Vref, "
                          f"more than {INJECTION_SHARE:.0%} of the gain-window room "
                          f"{room * 100:.3f} %")
    return {"injection_fc": charge * 1e15, "injection_pct": error * 100,
            "window_room_pct": room * 100}


def size(spec, clock, c1_f, c2_f, cs_f, cp_f, closed_loop_hz, gain, vcm_v, worst):
    """Unit counts of each role from the unit gate's worst resistance at each corner."""
    unit_worst = max(worst.values())
    limits = targets(spec, clock, c1_f, c2_f, closed_loop_hz)
    counts = {role: units(unit_worst, limit) for role, limit in limits.items()}
    checks = injection_check(spec, counts["summing"], cs_f, cp_f, gain, vcm_v)
    low, high = node_range(spec)
    return {
        "nmos_w": NMOS_W_UM, "nmos_l": NMOS_L_UM, "pmos_w": PMOS_W_UM, "pmos_l": PMOS_L_UM,
        "units": counts,
        "node_range_v": [low, high],
        "memory_row_pct": spec.settling_accuracy_pct,
        "unit_worst_ohm": {name: round(value, 3) for name, value in worst.items()},
        "target_ohm": {role: round(value, 3) for role, value in limits.items()},
        **checks,
    }
