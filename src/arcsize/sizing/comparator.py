# ----------------------------------------------------------------------
# comparator.py  latch_comparator sized for offset and edge rate
# ----------------------------------------------------------------------

import math
from pathlib import Path

from arcsize.sizing import gmid, ota

CELL = "latch_comparator"

# ==== kit mismatch =====================================================

# One-sigma mismatch of the hv devices, from the kit's ngspice mismatch
# library (sg13g2_moshv_mismatch.lib): sg13g2_hv_nmos_delvto_mm and
# sg13g2_hv_pmos_delvto_mm in V um, sg13g2_hv_nmos_factuo_mm and
# sg13g2_hv_pmos_factuo_mm in um, sg13g2_hv_nmos_dl_mm and
# sg13g2_hv_pmos_dl_mm in m. The model (sg13g2_moshv_mod_mismatch.lib)
# divides the first two by sqrt(m l w), l and w in um and w the total
# width; the length spread of 3 nm is not scaled with the area.
AVT_V_UM   = {"nmos": 0.007, "pmos": 0.0045}
ABETA_UM   = {"nmos": 0.005, "pmos": 0.004}
DL_UM      = {"nmos": 0.003, "pmos": 0.003}

# ==== design rules =====================================================

# Keep the pair and the latch long: 30 nm more on one input device moved
# the threshold by 15 mV at L = 1 um, and on one latch NMOS by 12 mV at
# 0.45 um, so the kit's 3 nm length spread outweighed Pelgrom's area term
# there. A 5 mV shift on the gate of one latch NMOS moved the threshold
# by 1.2 mV and on one latch PMOS by 0.34 mV, gains of 4.1 and 15;
# PREAMP_GAIN stays below both for the latch's own length spread.

SIGMAS          = 3          # offset aim holds at 3 sigma
ROW_SHARE       = 0.5        # offset row is half the over-range room
AIM_SHARE       = 0.5        # 3-sigma aim is half the offset row
PAIR_SHARE      = 0.6        # offset variance given to the input pair
PREAMP_GAIN     = 3.0        # pair gain ahead of regeneration, latch offset divisor
INPUT_L_UM      = 2.0        # input pair, long against the length spread
LATCH_L_UM      = 1.0        # cross-coupled pairs, the same reason
LEAST_L_UM      = {"nmos": 0.45, "pmos": 0.40}
UNIT_N_UM       = 1.0        # unit inverter NMOS
RESET_UM        = 1.0        # reset PMOS
SR_N_UM         = 2.0        # SR NAND, series NMOS
FANOUT          = 3          # taper of the drive chain
SWITCH_GATE_UM  = 40.0       # reference-switch gate on one select line
EDGE_AIM_S      = 0.5e-9     # half the 1 ns edge limit
EDGE_SWING      = 0.8        # 10 % to 90 %
EDGE_CURRENT    = 0.5        # mean over the edge, fraction of saturation current
SELF_LOAD       = 2          # passes of the driver self-load
SLOW_CORNER     = "ss_hot_low"   # drive chain and decision time

# ==== decision share ===================================================

# The bench decides 1 mV beyond the threshold. At ss_hot_low it measured
# 1.31 ns for a rising digit and 2.53 ns for a falling one, which waits
# for the losing latch side to recover (comparator datasheet, section 5);
# the prediction follows the rising path, the margin holds the other.

OVERDRIVE_V     = 1e-3       # the comparator bench's overdrive
DECISION_MARGIN = 2.0        # share over the predicted decision
SHARE_GRID_S    = 0.5e-9     # share rounded up to this


class SizingError(Exception):
    pass


# ==== offset ===========================================================

def over_range_v(gain, vref_v):
    """Room (2 - G)/G Vref a digit error can spend."""
    if not 1 < gain < 2:
        raise SizingError(f"gain {gain} leaves no over-range room")
    return (2 - gain) / gain * vref_v


def length_sigma_v(kind, length_um, id_gm_v):
    """Offset of the length spread through the current factor, both devices."""
    return math.sqrt(2) * id_gm_v * DL_UM[kind] / length_um


def pair_sigma_v(kind, width_um, length_um, id_gm_v):
    """One-sigma input offset of a differential pair, Pelgrom's rule and the length spread."""
    area = width_um * length_um
    if not area > 0:
        raise SizingError(f"pair area {area} um2 is not positive")
    vt = AVT_V_UM[kind]
    beta = ABETA_UM[kind] * id_gm_v
    return math.hypot(math.sqrt(2 / area) * math.hypot(vt, beta),
                      length_sigma_v(kind, length_um, id_gm_v))


def pair_area_um2(kind, sigma_v, id_gm_v, length_um):
    """Gate area of each pair device for sigma_v, the inverse of pair_sigma_v."""
    if not sigma_v > 0:
        raise SizingError(f"offset aim {sigma_v} V is not positive")
    left = sigma_v ** 2 - length_sigma_v(kind, length_um, id_gm_v) ** 2
    if not left > 0:
        raise SizingError(f"the length spread alone exceeds the offset aim of "
                          f"{sigma_v * 1e3:.3g} mV at L = {length_um} um")
    return 2 * (AVT_V_UM[kind] ** 2 + (ABETA_UM[kind] * id_gm_v) ** 2) / left


# ==== edge rate ========================================================

def driver_widths(tables, corner, supply_v, switch_gate_um=None):
    """Inverter NMOS and PMOS that switch the select load within the edge aim."""
    switch_gate_um = SWITCH_GATE_UM if switch_gate_um is None else switch_gate_um
    nmos, pmos = tables.get("nmos", corner), tables.get("pmos", corner)
    n_point = nmos.point(LEAST_L_UM["nmos"], supply_v, supply_v, 0.0)
    p_point = pmos.point(LEAST_L_UM["pmos"], supply_v, supply_v, 0.0)
    load_f = switch_gate_um * max(n_point["cgg_w"], p_point["cgg_w"])
    charge = EDGE_SWING * supply_v / (EDGE_CURRENT * EDGE_AIM_S)
    width_n = width_p = 0.0
    for _ in range(SELF_LOAD + 1):
        total = load_f + width_n * n_point["cdd_w"] + width_p * p_point["cdd_w"]
        width_n = total * charge / n_point["id_w"]
        width_p = total * charge / p_point["id_w"]
    return width_n, width_p, load_f, n_point["id_w"] / p_point["id_w"]


# ==== decision time ====================================================

def width(devices, group):
    device = devices.get(group)
    if not isinstance(device, dict):
        raise SizingError(f"{CELL}.devices.{group} missing")
    if device.get("kind") not in LEAST_L_UM:
        raise SizingError(f"{CELL}.devices.{group}: kind {device.get('kind')!r} is neither "
                          f"nmos nor pmos")
    value = device.get("w")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (
            math.isfinite(value) and value > 0):
        raise SizingError(f"{CELL}.devices.{group}: width {value!r} is not a positive number")
    return value


def length(devices, group):
    value = devices[group].get("l")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not (
            math.isfinite(value) and value > 0):
        raise SizingError(f"{CELL}.devices.{group}: length {value!r} is not a positive number")
    return value


def gate_delay(load_f, fall_a, rise_a, supply_v):
    """Slower of the two output edges to half the supply, at mean edge current."""
    for name, value in (("load", load_f), ("pull-down current", fall_a),
                        ("pull-up current", rise_a), ("supply", supply_v)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (
                math.isfinite(value) and value > 0):
            raise SizingError(f"gate delay: {name} {value!r} is not a positive number")
    return load_f * supply_v / 2 / (EDGE_CURRENT * min(fall_a, rise_a))


def decision(devices, select_load_f, tables, corner, vcm_v):
    """Predicted time from PHI1B to the select outputs, s, by part.

    The pair's current pulls the latch nodes down until both cross-coupled
    pairs conduct; the latch then regenerates from the pair's gain times
    the overdrive to the logic threshold with C / (gm_n + gm_p). Buffers,
    both SR gates, the mux and the drive chain follow at their own loads.
    """
    if isinstance(select_load_f, bool) or not isinstance(select_load_f, (int, float)) or not (
            math.isfinite(select_load_f) and select_load_f > 0):
        raise SizingError(f"select load {select_load_f!r} is not a positive capacitance")
    supply = corner.supply_v
    tables_of = {"nmos": tables.get("nmos", corner), "pmos": tables.get("pmos", corner)}
    sizes = {group: width(devices, group) for group in GROUPS}
    lengths = {group: length(devices, group) for group in GROUPS}

    def point(group, vgs, vds):
        try:
            return tables_of[devices[group]["kind"]].point(lengths[group], vgs, vds, 0.0)
        except gmid.TableError as error:
            raise SizingError(f"{CELL}.devices.{group}: {error}") from None

    def gate_f(*groups):
        return sum(sizes[g] * point(g, supply, supply)["cgg_w"] for g in groups)

    def drain_f(*groups):
        return sum(sizes[g] * point(g, supply, supply)["cdd_w"] for g in groups)

    def on_a(group, series=1):
        return sizes[group] / series * point(group, supply, supply)["id_w"]

    # pair at the common mode, tail node at ground, as the offset sizing takes it
    current = sizes["input"] * point("input", vcm_v, vcm_v)["id_w"]
    middle_n = point("latch_n", supply / 2, supply / 2)
    middle_p = point("latch_p", supply / 2, supply / 2)
    # X node: pair drain, latch NMOS source, reset drain
    node_x = drain_f("input", "latch_n", "reset")
    node_latch = (drain_f("latch_n", "latch_p", "reset")
                  + gate_f("latch_n", "latch_p", "buffer_n", "buffer_p"))

    # X falls by the NMOS threshold, then X and the latch node by the PMOS one
    integration = (node_x * middle_n["vth"] + (node_x + node_latch) * middle_p["vth"]) / current

    # regeneration at the trip point of the cross-coupled inverters
    gm = (sizes["latch_n"] * middle_n["gm_id"] * middle_n["id_w"]
          + sizes["latch_p"] * middle_p["gm_id"] * middle_p["id_w"])
    regeneration = node_latch / gm * math.log(supply / 2 / (PREAMP_GAIN * OVERDRIVE_V))

    # logic to D: two buffers, both SR NANDs, the mux's two NANDs
    def inverter(n, p, *loads):
        return gate_delay(drain_f(n, p) + gate_f(*loads), on_a(n), on_a(p), supply)

    def nand(n, p, *loads):
        # two series NMOS; one PMOS drain more on the output
        return gate_delay(drain_f(n, p, p) + gate_f(*loads), on_a(n, 2), on_a(p), supply)

    logic = (inverter("buffer_n", "buffer_p", "buffer_n", "buffer_p")
             + inverter("buffer_n", "buffer_p", "sr_n", "sr_p")
             + nand("sr_n", "sr_p", "sr_n", "sr_p")
             + nand("sr_n", "sr_p", "sr_n", "sr_p", "logic_n", "logic_p")
             + nand("logic_n", "logic_p", "mux_n", "mux_p")
             + nand("mux_n", "mux_p", "logic_n", "logic_p", "gate_n", "gate_p"))

    # drive chain: gate, pre-driver, driver into the select line
    chain = (nand("gate_n", "gate_p", "pre_n", "pre_p", "driver_n", "driver_p")
             + inverter("pre_n", "pre_p", "driver_n", "driver_p")
             + gate_delay(drain_f("driver_n", "driver_p") + select_load_f, on_a("driver_n"),
                          on_a("driver_p"), supply))
    parts = {"integration_s": integration, "regeneration_s": regeneration, "logic_s": logic,
             "chain_s": chain}
    for name, value in parts.items():
        if not (math.isfinite(value) and value > 0):
            raise SizingError(f"decision time: {name} is {value!r} at {corner.name}")
    return {**parts, "total_s": sum(parts.values())}


def share_s(decision_s, margin=DECISION_MARGIN, grid_s=SHARE_GRID_S):
    """Comparator's share of the half period, the margin on the decision, up to the grid."""
    if isinstance(decision_s, bool) or not isinstance(decision_s, (int, float)) or not (
            math.isfinite(decision_s) and decision_s > 0):
        raise SizingError(f"decision time {decision_s!r} is not a positive number")
    steps = math.ceil(margin * decision_s / grid_s - 1e-9)
    return steps * grid_s


# ==== sizing ===========================================================

def size(spec, tables=None, switch_gate_um=None):
    """Device sizes of latch_comparator and the targets they were sized to.

    switch_gate_um is the widest gate on one select line; the stage
    passes its reference switches', SWITCH_GATE_UM stands in alone.
    """
    tables = tables or ota.Tables()
    corners = ota.corners(spec)
    typical, slow = corners["tt"], corners[SLOW_CORNER]

    # offset aim from the over-range room
    room = over_range_v(spec.target_gain, spec.vref_v)
    row = ROW_SHARE * room
    sigma = AIM_SHARE * row / SIGMAS

    # pair gm/Id at the stage common mode, tail node at ground
    vcm = spec.supply_min_v / 2
    point = tables.get("nmos", typical).point(INPUT_L_UM, vcm, vcm, 0.0)
    id_gm = 1 / point["gm_id"]
    area = pair_area_um2("nmos", sigma * math.sqrt(PAIR_SHARE), id_gm, INPUT_L_UM)
    input_pair = ota.device("nmos", area / INPUT_L_UM, INPUT_L_UM, even=False)

    # latch pairs share the rest through the pair gain
    rest = sigma * math.sqrt((1 - PAIR_SHARE) / 2) * PREAMP_GAIN
    latch = {}
    for kind in ("nmos", "pmos"):
        width = pair_area_um2(kind, rest, 0.0, LATCH_L_UM) / LATCH_L_UM
        latch[kind] = ota.device(kind, width, LATCH_L_UM, even=False)

    # drive chain from the edge rate at the slow low corner
    driver_n, driver_p, load_f, ratio = driver_widths(tables, slow, slow.supply_v, switch_gate_um)
    pre_n = driver_n / FANOUT
    gate_n = (driver_n + pre_n) / FANOUT
    unit_p = UNIT_N_UM * ratio

    def pair(width_n, width_p):
        return (ota.device("nmos", max(width_n, UNIT_N_UM), LEAST_L_UM["nmos"], even=False),
                ota.device("pmos", max(width_p, unit_p), LEAST_L_UM["pmos"], even=False))

    devices = {}
    devices["tail"] = ota.device("nmos", input_pair["w"], LEAST_L_UM["nmos"], even=False)
    devices["input"] = input_pair
    devices["latch_n"] = latch["nmos"]
    devices["latch_p"] = latch["pmos"]
    devices["reset"] = ota.device("pmos", RESET_UM, LEAST_L_UM["pmos"], even=False)
    devices["buffer_n"], devices["buffer_p"] = pair(UNIT_N_UM, unit_p)
    devices["sr_n"], devices["sr_p"] = pair(SR_N_UM, unit_p)
    devices["logic_n"], devices["logic_p"] = pair(2 * UNIT_N_UM, unit_p)
    # series NMOS of a NAND twice the inverter width
    devices["mux_n"], devices["mux_p"] = pair(2 * (gate_n + UNIT_N_UM) / FANOUT,
                                              (gate_n + UNIT_N_UM) / FANOUT * ratio)
    devices["gate_n"], devices["gate_p"] = pair(2 * gate_n, gate_n * ratio)
    devices["pre_n"], devices["pre_p"] = pair(pre_n, pre_n * ratio)
    devices["driver_n"], devices["driver_p"] = pair(driver_n, driver_p)

    predicted = pair_sigma_v("nmos", input_pair["w"], input_pair["l"], id_gm)
    times = decision(devices, load_f, tables, slow, vcm)
    return {
        "devices": devices,
        "targets": {
            "over_range_mv":        round(room * 1e3, 4),
            "offset_row_mv":        round(row * 1e3, 4),
            "offset_aim_3sigma_mv": round(sigma * SIGMAS * 1e3, 4),
            "pair_id_gm_v":         round(id_gm, 5),
            "pair_area_um2":        round(area, 4),
            "pair_sigma_mv":        round(predicted * 1e3, 4),
            "select_load_ff":       round(load_f * 1e15, 3),
            "edge_aim_ns":          EDGE_AIM_S * 1e9,
            "edge_corner":          slow.name,
            "decision_ns":          round(times["total_s"] * 1e9, 4),
            "decision_parts_ns":    {name.replace("_s", "_ns"): round(value * 1e9, 4)
                                     for name, value in times.items() if name != "total_s"},
            "decision_margin":      DECISION_MARGIN,
        },
    }


def stage_share_s(spec, tables=None):
    """Comparator's share of the half period, sized at the stand-in select load.

    The drive chain is sized to the edge aim whatever the load, so the
    share does not wait for the OTA; the stage checks the drawn cell
    against it.
    """
    return share_s(size(spec, tables)["targets"]["decision_ns"] * 1e-9)


def check_share(sizes, share):
    """Drawn cell's decision, with its margin, inside the share."""
    need = DECISION_MARGIN * sizes["targets"]["decision_ns"] * 1e-9
    if need > share * (1 + 1e-9):
        raise SizingError(f"drawn comparator needs {need * 1e9:.4g} ns with its margin, more than "
                          f"the {share * 1e9:.4g} ns share of the half period")
    return need


# ==== schematic ========================================================

def check(devices):
    """Kinds, lengths and fingers the kit allows, for every template group."""
    for group in GROUPS:
        device = devices.get(group)
        if not isinstance(device, dict):
            raise SizingError(f"{CELL}.devices.{group} missing")
        kind = device.get("kind")
        if kind not in LEAST_L_UM:
            raise SizingError(f"{CELL}.devices.{group}: kind {kind!r} is neither nmos nor pmos")
        if device["l"] < LEAST_L_UM[kind] - 1e-9:
            raise SizingError(f"{CELL}.devices.{group}: l = {device['l']} um is below "
                              f"the hv minimum of {LEAST_L_UM[kind]} um")
        finger = device["w"] / device["ng"]
        if finger < ota.LEAST_FINGER_UM - 1e-9:
            raise SizingError(f"{CELL}.devices.{group}: finger {finger:.4f} um is below "
                              f"{ota.LEAST_FINGER_UM} um")
        for key in ("w", "l"):
            if abs(device[key] / ota.GRID_UM - round(device[key] / ota.GRID_UM)) > 1e-6:
                raise SizingError(f"{CELL}.devices.{group}: {key} = {device[key]} um is off the grid")


# device groups the template draws
GROUPS = ("tail", "input", "latch_n", "latch_p", "reset", "buffer_n", "buffer_p", "sr_n", "sr_p", "logic_n", "logic_p",
          "mux_n", "mux_p", "gate_n", "gate_p", "pre_n", "pre_p", "driver_n", "driver_p")


def schematic(sizes, source):
    """Rendered latch_comparator.spice of a size dict."""
    from arcsize.netlist import template
    check(sizes["devices"])
    return template.render(CELL, {CELL: sizes, "spec_file": Path(source).name}, source)
