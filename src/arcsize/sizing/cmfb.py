# ----------------------------------------------------------------------
# cmfb.py  switched-capacitor CMFB and its tracking follower
# ----------------------------------------------------------------------

import math

from arcsize.sizing import noise, ota

# ==== capacitors =======================================================

# Size the refresh capacitors by matching, not by share. The charge a
# phi2 moves is zero only when the refresh-weighted mean of the outputs
# is at VCM, so a mismatch e between the two refresh capacitors leaves
# e Vd / 2 in the output common mode at a differential output Vd. At the
# 83 fF of a 0.05 Cs share that was 0.48 mV, one sigma, at a full-scale
# residue, and it set the two misses of the 40-sample run.
SENSE_SHARE     = 0.05         # sense capacitor an output, against Cs
REFRESH_SIGMA_V = 0.25e-3      # refresh share of the common-mode error, one sigma
END_ERROR_V     = 1e-4         # left after the warm-up, architecture section 4
WARMUP_LIMIT    = 64

# gates smaller than the stage's unit: their channel charge over the
# refresh capacitor sets the output common mode
SWITCH_NMOS_W = 0.5           # least gates, widened for the doublet
SWITCH_PMOS_W = 1.0
SETTLE_SHARE  = 0.50          # share of phi2 for the refresh charge to settle
DOUBLET_SHARE = 0.20          # R Cr against the closed-loop time constant


class CmfbError(Exception):
    pass


def warmup_cycles(sense_f, refresh_f, start_v=None, end_v=END_ERROR_V, delay=None):
    """Cycles for the stored error to fall from start_v to end_v.

    Each phi2 shares the sense capacitor's charge with the refreshed one,
    so the error falls by Cs / (Cr + Cs) a cycle, once the follower holds
    the control node. The follower's lag rings the loop, and the slower of
    that root and the sharing root counts.
    """
    start_v = START_BOUND_V if start_v is None else start_v
    delay = HOLD_DELAY if delay is None else delay
    if sense_f <= 0 or refresh_f <= 0:
        raise CmfbError(f"CMFB capacitors must be positive (got {sense_f}, {refresh_f})")
    if not 0 < end_v < start_v:
        raise CmfbError(f"end error {end_v} V must lie between 0 and the start {start_v} V")
    root = max(sense_f / (refresh_f + sense_f), FOLLOWER_ROOT)
    count = math.ceil(math.log(start_v / end_v) / -math.log(root) - 1e-9) + delay
    if count > WARMUP_LIMIT:
        raise CmfbError(f"CMFB root {root:.3f} a cycle needs {count} warm-up cycles, "
                        f"more than {WARMUP_LIMIT}")
    return count


def refresh_side(match, residue_v, sigma_v=REFRESH_SIGMA_V):
    """Square side of a refresh capacitor whose mismatch meets sigma_v.

    match is the kit's relative sigma of 1 um^2. For two capacitors of
    side a, e has a sigma of match / (sqrt(2) a), and e / 2 weighs the
    differential residue.
    """
    if not (match > 0 and residue_v > 0 and sigma_v > 0):
        raise CmfbError(f"refresh matching needs positive figures (got {match}, "
                        f"{residue_v} V, {sigma_v} V)")
    exact = match * residue_v / (2 * math.sqrt(2) * sigma_v)
    steps = math.ceil(exact / noise.UNIT_STEP - 1e-9)
    return max(noise.UNIT_LEAST, round(steps * noise.UNIT_STEP, 6))


def switches(unit, unit_worst_ohm, refresh_f, shortest_s, closed_loop_hz):
    """CMFB gates, widened until a refresh capacitor's R C is small.

    In phi2 each refresh capacitor hangs off its output through two gates,
    a doublet in the load whose slow part the 0.05 % settling sees.
    """
    if not (unit_worst_ohm > 0 and refresh_f > 0 and shortest_s > 0 and closed_loop_hz > 0):
        raise CmfbError(f"CMFB gates need positive figures (got {unit_worst_ohm} ohm, "
                        f"{refresh_f} F, {shortest_s} s, {closed_loop_hz} Hz)")
    least = max(unit["nmos_w"] / SWITCH_NMOS_W, unit["pmos_w"] / SWITCH_PMOS_W)
    limit = DOUBLET_SHARE / (2 * math.pi * closed_loop_hz)
    widen = max(1.0, unit_worst_ohm * least * refresh_f / limit)
    nmos_w = ota.snap(math.ceil(SWITCH_NMOS_W * widen / ota.GRID_UM - 1e-9) * ota.GRID_UM)
    pmos_w = ota.snap(math.ceil(SWITCH_PMOS_W * widen / ota.GRID_UM - 1e-9) * ota.GRID_UM)
    resistance = unit_worst_ohm * max(unit["nmos_w"] / nmos_w, unit["pmos_w"] / pmos_w)
    tau = resistance * refresh_f
    if tau > SETTLE_SHARE * shortest_s / math.log(1 / END_ERROR_V):
        raise CmfbError(f"CMFB gates of {resistance:.4g} ohm charge {refresh_f * 1e15:.4g} fF "
                        f"in {tau * 1e9:.4g} ns, too slow for a {shortest_s * 1e9:.4g} ns phase")
    return {"nmos_w": nmos_w, "nmos_l": unit["nmos_l"],
            "pmos_w": pmos_w, "pmos_l": unit["pmos_l"],
            "switch_worst_ohm": round(resistance, 1)}


def capacitors(cs_f, model, match, residue_v):
    """Sense and refresh capacitors of one output, drawn as one unit each."""
    sense_side = model.side_for(SENSE_SHARE * cs_f)
    refresh = max(refresh_side(match, residue_v), sense_side)
    sense_f, refresh_f = model.unit(sense_side), model.unit(refresh)
    return {
        "sense_w":    sense_side,
        "refresh_w":  refresh,
        "sense_ff":   round(sense_f * 1e15, 3),
        "refresh_ff": round(refresh_f * 1e15, 3),
        "warmup_cycles": warmup_cycles(sense_f, refresh_f),
    }


# ==== tracking follower ================================================

# The refresh capacitors store VCMFB - VCM, and VCMFB is the control node
# itself, copied by a follower. The output common mode therefore settles
# at VCM less the follower's offset, and no replica's error passes one to
# one (design review, finding U1). A replica of one half of fc_ota missed
# its balance by 2.3 to 3.9 mV against the extracted fc_ota and by 33 mV
# in one mismatch sample.
#
# Track the control node in phi2 and hold it in phi1, so the copy is the
# voltage the sinks need at the end of the amplify step. Copied in phi1
# it differed by 0.1 to 0.3 mV, and that stayed in the output common mode.
# The pair's gate on the control node in phi2 left the settling time as
# it was (57.85 ns against 58.06 ns, extracted stage at ss_hot_low).
AMP_TAIL_A      = 32e-6       # follower tail, a mirror of IBIAS
PAIR_W_UM       = 240.0       # input pair, large for offset
PAIR_L_UM       = 10.0
PAIR_FINGER_UM  = 20.0
LOAD_L_UM       = 20.0        # mirror load, long against its own mismatch
HOLD_DELAY      = 1           # warm-up cycles before the follower holds the control node

# The mirror's pole, at 40 um and 8 uA near one cycle, rang the CMFB loop
# once the refresh capacitors grew. At 20 um and four times the current
# the load keeps its area and so its mismatch, and the pole moves up four
# times. The envelope of the error then falls about 0.45 a cycle.
FOLLOWER_ROOT   = 0.5

# Start error bound: the transient starts the control node at the typical
# VBN, and at ff_hot_low the extracted fc_ota needs 82 mV less. The
# follower's gate shares charge with the control node at the first phi2,
# which multiplies that into an output common-mode error of 0.41 V.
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
