# ----------------------------------------------------------------------
# comparator.py  latch_comparator sized for offset and edge rate
# ----------------------------------------------------------------------

import math
from pathlib import Path

from arcsize.sizing import ota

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
DESIGN_ROW_MV   = 16.0       # design_comparator_offset, for the report only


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


# ==== sizing ===========================================================

def size(spec, tables=None, switch_gate_um=None):
    """Device sizes of latch_comparator and the targets they were sized to.

    switch_gate_um is the widest gate on one select line; the stage
    passes its reference switches', SWITCH_GATE_UM stands in alone.
    """
    tables = tables or ota.Tables()
    corners = ota.corners(spec)
    typical, slow = corners["tt"], corners["ss_hot_low"]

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
        },
    }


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
