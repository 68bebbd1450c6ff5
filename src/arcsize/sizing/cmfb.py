# ----------------------------------------------------------------------
# cmfb.py  switched-capacitor CMFB and its tracking follower
# ----------------------------------------------------------------------

import math

from arcsize.sizing import ota

# ==== capacitors =======================================================

SHARE         = 0.10          # sense plus refresh capacitance an output, against Cs
REFRESH_SPLIT = 0.50          # refresh capacitor of that total
END_ERROR_V   = 1e-4          # left after the warm-up, architecture section 4
WARMUP_LIMIT  = 64

# gates several times smaller than the stage's unit: their channel charge
# sets the output common mode, and 83 fF needs no low resistance
SWITCH_NMOS_W = 0.5
SWITCH_PMOS_W = 1.0
SETTLE_SHARE  = 0.50          # share of phi2 for the refresh charge to settle


class CmfbError(Exception):
    pass


def warmup_cycles(sense_f, refresh_f, start_v=None, end_v=END_ERROR_V, delay=None):
    """Cycles for the stored error to fall from start_v to end_v.

    Each phi2 shares the sense capacitor's charge with the refreshed one,
    so the error falls by Cs / (Cc + Cs) a cycle, once the follower holds
    the control node.
    """
    start_v = START_BOUND_V if start_v is None else start_v
    delay = HOLD_DELAY if delay is None else delay
    if sense_f <= 0 or refresh_f <= 0:
        raise CmfbError(f"CMFB capacitors must be positive (got {sense_f}, {refresh_f})")
    if not 0 < end_v < start_v:
        raise CmfbError(f"end error {end_v} V must lie between 0 and the start {start_v} V")
    ratio = refresh_f / (refresh_f + sense_f)
    count = math.ceil(math.log(start_v / end_v) / -math.log(1 - ratio) - 1e-9) + delay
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


# ==== tracking follower ================================================

# The refresh capacitors store VCMFB - VCM, and VCMFB is the control node
# itself, copied by a follower while phi1 connects it. The output common
# mode therefore settles at VCM less the follower's offset, and no
# replica's error passes one to one (design review, finding U1). A replica
# of one half of fc_ota missed its balance by 2.3 to 3.9 mV against the
# extracted fc_ota and by 33 mV in one mismatch sample.
#
# The follower samples in phi1, not phi2: its input pair holds several pF
# of gate, which on the control node in phi2 would slow the common-mode
# loop of the amplify step. The control voltage differs between the two
# phases by 0.1 to 0.3 mV, and that difference stays in the output common
# mode.
AMP_TAIL_A      = 8e-6        # follower tail, a mirror of IBIAS
PAIR_W_UM       = 240.0       # input pair, large for offset
PAIR_L_UM       = 10.0
PAIR_FINGER_UM  = 20.0
LOAD_L_UM       = 40.0        # mirror load, long against its own mismatch
HOLD_DELAY      = 1           # warm-up cycles before the follower holds the control node

# Start error bound: the transient starts the control node at the typical
# VBN, and at ff_hot_low the extracted fc_ota needs 82 mV less. The
# follower's gate on the control node in phi1 multiplies that into an
# output common-mode error of 0.41 V at the first phi2.
START_BOUND_V   = 0.5


def amplifier(devices, ibias_a, i_side_a):
    """Follower devices: tail from the VBP copy, load at the sinks' density."""
    missing = [name for name in COPIES + ("bias_tail", "sink_cmfb") if name not in devices]
    if missing:
        raise CmfbError(f"fc_ota devices missing for the CMFB follower: {', '.join(missing)}")
    if not (ibias_a > 0 and i_side_a > 0):
        raise CmfbError(f"IBIAS {ibias_a} A and side current {i_side_a} A must be positive")
    pdiode, pmirror = devices["bias_pdiode"], devices["bias_pmirror"]
    tail_ref = devices["bias_tail"]
    # bias copy current, then the tail at the diode's density
    copy_a = ibias_a * (pmirror["w"] / pmirror["l"]) / (tail_ref["w"] / tail_ref["l"])
    tail_w = pdiode["w"] * AMP_TAIL_A / copy_a
    # each sink half carries half the side current
    sink = devices["sink_cmfb"]
    ratio = (AMP_TAIL_A / 2) / (i_side_a / 2)
    load_w = sink["w"] / sink["l"] * ratio * LOAD_L_UM
    return {
        "amp_tail": {"kind": "pmos", "w": ota.snap(tail_w), "l": pdiode["l"], "ng": 1},
        "amp_pair": {"kind": "pmos", "w": PAIR_W_UM, "l": PAIR_L_UM,
                     "ng": round(PAIR_W_UM / PAIR_FINGER_UM)},
        "amp_load": {"kind": "nmos", "w": ota.snap(load_w), "l": LOAD_L_UM, "ng": 1},
    }


# ==== bias copy ========================================================

# The bias cell copies the fc_ota mirror that makes VBP, for the follower
# tail.
COPIES  = ("bias_pmirror", "bias_pdiode")


def bias(devices):
    missing = [name for name in COPIES if name not in devices]
    if missing:
        raise CmfbError(f"fc_ota devices missing for the bias copy: {', '.join(missing)}")
    return {name: dict(devices[name]) for name in COPIES}
