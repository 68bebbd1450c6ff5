# ----------------------------------------------------------------------
# settling.py  slew and linear settling inside the amplify phase
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

COMPARATOR_S = 10e-9         # decision after phi1, before phi2
NONOVERLAP_S = 5e-9          # each of the two gaps
AIM          = 0.80          # settling aimed at this share of its budget


class SettlingError(Exception):
    pass


# ==== half period ======================================================

@dataclass(frozen=True)
class Allocation:
    half_period_s:  float
    comparator_s:   float
    nonoverlap_s:   float
    available_s:    float      # phi2 left for the residue
    budget_s:       float      # lesser of phi2 and the specified time
    aim_s:          float      # design target at ss_wcs


def allocation(half_period_s, settling_time_s, comparator_s=COMPARATOR_S,
               nonoverlap_s=NONOVERLAP_S, aim=AIM):
    available = half_period_s - comparator_s - 2 * nonoverlap_s
    if available <= 0:
        raise SettlingError(
            f"half period {half_period_s * 1e9:.4g} ns leaves no amplify time after the "
            f"comparator ({comparator_s * 1e9:.4g} ns) and two gaps ({nonoverlap_s * 1e9:.4g} ns)")
    budget = min(available, settling_time_s)
    return Allocation(half_period_s, comparator_s, nonoverlap_s, available, budget, aim * budget)


# ==== step response ====================================================

def slew_voltage(beta, gm_id):
    """Error a side below which the loop settles linearly, Vsr = 1/(beta gm/Id)."""
    if not (0 < beta <= 1 and gm_id > 0):
        raise SettlingError(f"need 0 < beta <= 1 and gm/Id > 0 (got {beta}, {gm_id})")
    return 1 / (beta * gm_id)


def linear_time(load_f, i_side_a, beta, gm_id, step_v, error_v):
    """Time of a purely linear first-order step, tau ln(step / error)."""
    check(load_f, i_side_a, step_v, error_v)
    tau = load_f / (beta * gm_id * i_side_a)
    return tau * math.log(step_v / error_v)


def settle_time(load_f, i_side_a, beta, gm_id, step_v, error_v):
    """Slewing then linear settling, (C/I)(V - Vsr + Vsr ln(Vsr / eps))."""
    check(load_f, i_side_a, step_v, error_v)
    vsr = slew_voltage(beta, gm_id)
    if step_v <= vsr:
        return linear_time(load_f, i_side_a, beta, gm_id, step_v, error_v)
    return load_f / i_side_a * step_factor(vsr, step_v, error_v)


def step_factor(vsr, step_v, error_v):
    if vsr <= error_v:
        raise SettlingError(f"slew voltage {vsr:.4g} V is inside the error band {error_v:.4g} V")
    return step_v - vsr + vsr * math.log(vsr / error_v)


def slew_rate(load_f, i_side_a):
    """Differential output slew rate, both sides moving at I_side / C, V/s."""
    check(load_f, i_side_a, 1.0, 0.5)
    return 2 * i_side_a / load_f


def closed_loop_bandwidth(load_f, i_side_a, beta, gm_id):
    """One-pole closed-loop bandwidth beta gm / (2 pi C), Hz."""
    check(load_f, i_side_a, 1.0, 0.5)
    return beta * gm_id * i_side_a / (2 * math.pi * load_f)


def side_current(load_f, time_s, beta, gm_id, step_v, error_v):
    """Current a side that settles the step in time_s, A."""
    if time_s <= 0:
        raise SettlingError(f"settling time must be positive, got {time_s}")
    # time falls as 1/I at a fixed gm/Id, so one reference point scales
    return settle_time(load_f, 1.0, beta, gm_id, step_v, error_v) / time_s


def check(load_f, i_side_a, step_v, error_v):
    if load_f <= 0 or i_side_a <= 0:
        raise SettlingError(f"load and current must be positive (got {load_f}, {i_side_a})")
    if not 0 < error_v < step_v:
        raise SettlingError(f"error band {error_v} V must be positive and below the step {step_v} V")
