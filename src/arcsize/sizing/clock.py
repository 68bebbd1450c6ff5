# ----------------------------------------------------------------------
# clock.py  two-phase clock of the stage
# ----------------------------------------------------------------------

from dataclasses import asdict, dataclass

from arcsize.sizing import settling

# clock-generator figures, the same for every converter
GAP_S   = 5e-9               # each non-overlap gap
EARLY_S = 2e-9               # phi1e opens ahead of phi1
EDGE_S  = 0.2e-9             # rise and fall of every phase, 10 % to 90 % at most


class ClockError(Exception):
    pass


# ==== phases ===========================================================

# Times are edge starts within one period, phi1 rising at zero. phi2
# rises after the comparator's share and the first gap, and falls one gap
# before the next phi1.

@dataclass(frozen=True)
class Clock:
    period_s:     float
    phi1_fall_s:  float
    phi1e_fall_s: float
    phi2_rise_s:  float
    phi2_fall_s:  float
    edge_s:       float
    gap_s:        float

    @property
    def amplify_s(self):
        return self.phi2_fall_s - self.phi2_rise_s

    @property
    def decision_s(self):
        """Time from phi1 falling to phi2 rising."""
        return self.phi2_rise_s - self.phi1_fall_s

    def as_ns(self):
        return {key.replace("_s", "_ns"): round(value * 1e9, 6) for key, value in asdict(self).items()}


def clock(spec, comparator_s, gap_s=GAP_S, early_s=EARLY_S, edge_s=EDGE_S):
    """Phases of one period; a phi2 shorter than the settling time fails."""
    half = spec.half_period_s
    share = settling.allocation(half, spec.settling_time_s, comparator_s, gap_s)
    phi2_rise = half + comparator_s + gap_s
    phi2_fall = phi2_rise + share.available_s
    if early_s <= edge_s or early_s >= half:
        raise ClockError(f"phi1e lead of {early_s * 1e9:.4g} ns must exceed the "
                         f"{edge_s * 1e9:.4g} ns edge and stay inside phi1")
    if gap_s <= edge_s:
        raise ClockError(f"gap of {gap_s * 1e9:.4g} ns must exceed the {edge_s * 1e9:.4g} ns edge")
    if phi2_fall + gap_s > 2 * half * (1 + 1e-9):
        raise ClockError("phi2 overlaps the next phi1")
    return Clock(2 * half, half, half - early_s, phi2_rise, phi2_fall, edge_s, gap_s)
