# ----------------------------------------------------------------------
# feedback.py  feedback factor, finite-gain residue and unit counts
# ----------------------------------------------------------------------

import math

COUNT_LIMIT     = 64         # C1 + C2 units a side, largest tried
SHORTFALL_SHARE = 0.125      # of the room below the target, for the counts
ITERATION_LIMIT = 30
ITERATION_TOLERANCE = 1e-4   # relative, every iterate


class FeedbackError(Exception):
    pass


class IterationError(FeedbackError):
    pass


# ==== feedback factor and gain =========================================

def beta(c1, c2, cin, cpar):
    """Feedback factor of the amplify phase, C1 / (C1 + C2 + Cin + Cpar)."""
    if c1 <= 0 or c2 < 0 or cin < 0 or cpar < 0:
        raise FeedbackError(f"capacitances must be positive (C1 {c1}, C2 {c2}, Cin {cin}, Cpar {cpar})")
    return c1 / (c1 + c2 + cin + cpar)


def residue(vin, vd, c1, c2, cin, cpar, a0):
    """Residue of the flip-around stage with the 1/A0 term restored (paper's eq. 1)."""
    if a0 <= 0:
        raise FeedbackError(f"open-loop gain must be positive, got {a0}")
    ideal = (1 + c2 / c1) * vin - (c2 / c1) * vd
    return ideal / (1 + 1 / (beta(c1, c2, cin, cpar) * a0))


def gain(c1, c2, cin, cpar, a0):
    """Closed-loop gain of the residue, V/V."""
    return residue(1.0, 0.0, c1, c2, cin, cpar, a0)


def db(value):
    return 20 * math.log10(value)


def from_db(value_db):
    return 10 ** (value_db / 20)


# ==== unit counts ======================================================

def counts(target, window, parasitic_ratio=0.0, a0=math.inf):
    """C1 and C2 units a side for the target gain.

    The counted gain (C1 + C2)/C1 never exceeds the target, which keeps the
    over-range margin that the target sets below 2. The smallest total whose
    shortfall from the target is within SHORTFALL_SHARE of the room to the
    lower window edge wins; at the given A0 and input plus wiring ratio
    (Cin + Cpar)/(C1 + C2) the gain must stay inside the window.
    """
    low, high = window
    if not low < target < high:
        raise FeedbackError(f"target gain {target} outside its window {low} to {high}")
    allowed = SHORTFALL_SHARE * (target - low)
    for total in range(2, COUNT_LIMIT + 1):
        c1 = math.ceil(total / target - 1e-12)
        c2 = total - c1
        if c2 < 1:
            continue
        shortfall = target - total / c1
        if shortfall > allowed:
            continue
        closed = gain(c1, c2, parasitic_ratio * total, 0.0, a0)
        if low <= closed <= high:
            return c1, c2
    raise FeedbackError(f"no C1, C2 up to {COUNT_LIMIT} units a side gives a gain within "
                        f"{allowed:.4g} under {target} and inside {low} to {high}")


def worst_gains(c1, c2, parasitic_ratio, a0_values):
    """Lowest and highest closed-loop gain over the given open-loop gains."""
    gains = [gain(c1, c2, parasitic_ratio * (c1 + c2), 0.0, a0) for a0 in a0_values]
    if not gains:
        raise FeedbackError("no open-loop gain given")
    return min(gains), max(gains)


# ==== fixed point ======================================================

def fixed_point(step, start, limit=ITERATION_LIMIT, tolerance=ITERATION_TOLERANCE):
    """Iterate step on a dict of positive values until each settles.

    Fails with the last two iterates when the count runs out.
    """
    current = dict(start)
    history = [current]
    for _ in range(limit):
        following = step(current)
        if set(following) != set(current):
            raise IterationError(f"step changed the iterated names: {sorted(current)} to {sorted(following)}")
        history.append(following)
        if all(close(following[name], current[name], tolerance) for name in current):
            return following, len(history) - 1
        current = following
    raise IterationError(
        f"no fixed point after {limit} iterations; last two iterates:\n"
        f"  {format_iterate(history[-2])}\n  {format_iterate(history[-1])}")


def close(new, old, tolerance):
    if not (math.isfinite(new) and math.isfinite(old)):
        return False
    scale = max(abs(new), abs(old))
    return scale == 0 or abs(new - old) <= tolerance * scale


def format_iterate(values):
    return ", ".join(f"{name} = {value:.6g}" for name, value in sorted(values.items()))
