# ----------------------------------------------------------------------
# cmfb.py  switched-capacitor CMFB and its replica reference
# ----------------------------------------------------------------------

import math

# ==== capacitors =======================================================

SHARE         = 0.10          # sense plus refresh capacitance an output, against Cs
REFRESH_SPLIT = 0.50          # refresh capacitor of that total
START_ERROR_V = 0.15          # common-mode error after the settled start, bound
END_ERROR_V   = 1e-4          # left after the warm-up, architecture section 4
WARMUP_LIMIT  = 64

# gates several times smaller than the stage's unit: their channel charge
# sets the output common mode, and 83 fF needs no low resistance
SWITCH_NMOS_W = 0.5
SWITCH_PMOS_W = 1.0
SETTLE_SHARE  = 0.50          # share of phi2 for the refresh charge to settle


class CmfbError(Exception):
    pass


def warmup_cycles(sense_f, refresh_f, start_v=START_ERROR_V, end_v=END_ERROR_V):
    """Cycles for the stored error to fall from start_v to end_v.

    Each phi2 shares the sense capacitor's charge with the refreshed one,
    so the error falls by Cc / (Cc + Cs) a cycle.
    """
    if sense_f <= 0 or refresh_f <= 0:
        raise CmfbError(f"CMFB capacitors must be positive (got {sense_f}, {refresh_f})")
    if not 0 < end_v < start_v:
        raise CmfbError(f"end error {end_v} V must lie between 0 and the start {start_v} V")
    ratio = refresh_f / (refresh_f + sense_f)
    count = math.ceil(math.log(start_v / end_v) / -math.log(1 - ratio) - 1e-9)
    if count > WARMUP_LIMIT:
        raise CmfbError(f"CMFB ratio {ratio:.3f} needs {count} warm-up cycles, "
                        f"more than {WARMUP_LIMIT}")
    return count


def switches(unit, unit_worst_ohm, refresh_f, shortest_s):
    """Small gates of the CMFB, scaled from the unit gate's resistance."""
    scale = max(unit["nmos_w"] / SWITCH_NMOS_W, unit["pmos_w"] / SWITCH_PMOS_W)
    resistance = unit_worst_ohm * scale
    tau = resistance * refresh_f
    if tau > SETTLE_SHARE * shortest_s / math.log(1 / END_ERROR_V):
        raise CmfbError(f"CMFB gates of {resistance:.4g} ohm charge {refresh_f * 1e15:.4g} fF "
                        f"in {tau * 1e9:.4g} ns, too slow for a {shortest_s * 1e9:.4g} ns phase")
    return {"nmos_w": SWITCH_NMOS_W, "nmos_l": unit["nmos_l"],
            "pmos_w": SWITCH_PMOS_W, "pmos_l": unit["pmos_l"],
            "switch_worst_ohm": round(resistance, 1)}


def capacitors(cs_f, model, share=SHARE, split=REFRESH_SPLIT):
    """Sense and refresh capacitors of one output, drawn as one unit each."""
    total = share * cs_f
    refresh_side = model.side_for(split * total)
    sense_side = model.side_for((1 - split) * total)
    sense_f, refresh_f = model.unit(sense_side), model.unit(refresh_side)
    return {
        "sense_w":    sense_side,
        "refresh_w":  refresh_side,
        "sense_ff":   round(sense_f * 1e15, 3),
        "refresh_ff": round(refresh_f * 1e15, 3),
        "warmup_cycles": warmup_cycles(sense_f, refresh_f),
    }


# ==== replica reference ================================================

# The CMFB control voltage that balances one output branch comes from a
# whole half of fc_ota: the tail's ten fingers leave no smaller ratio of
# whole fingers, and any other geometry misses the balance by more than
# the 1 mV the settled start allows.
REPLICA = ("input", "source", "pcascode", "ncascode", "sink", "sink_cmfb")
COPIES  = ("bias_pmirror", "bias_pdiode", "bias_vcp_sink", "bias_vcp",
           "bias_vcn_src", "bias_vcn")


def replica(devices):
    missing = [name for name in REPLICA + COPIES + ("tail",) if name not in devices]
    if missing:
        raise CmfbError(f"fc_ota devices missing for the replica: {', '.join(missing)}")
    tail = devices["tail"]
    if tail["ng"] % 2:
        raise CmfbError(f"tail has {tail['ng']} fingers; the replica needs half of them")
    chosen = {name: dict(devices[name]) for name in REPLICA + COPIES}
    chosen["tail_half"] = dict(tail, w=round(tail["w"] / 2, 6), ng=tail["ng"] // 2)
    return chosen
