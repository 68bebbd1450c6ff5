# ----------------------------------------------------------------------
# settling.py  slew and linear settling inside the amplify phase
# ----------------------------------------------------------------------

import math
from dataclasses import dataclass

import numpy as np

AIM          = 0.80          # settling aimed at this share of its budget
TRACE_POINTS = 2001          # time points of a computed waveform
SEARCH_LIMIT = 60            # steps of the current search
SEARCH_TOLERANCE = 1e-6      # settling time against its target, relative


class SettlingError(Exception):
    pass


# ==== half period ======================================================

@dataclass(frozen=True)
class Allocation:
    half_period_s:  float
    comparator_s:   float      # decision after phi1, before the first gap
    gap_s:          float      # each of the two non-overlap gaps
    available_s:    float      # phi2 left for the residue
    budget_s:       float      # the specified settling time
    aim_s:          float      # design target at the slow corners


def allocation(half_period_s, settling_time_s, comparator_s, gap_s, aim=AIM):
    """phi2 from the half period, and the settling budget it must hold whole."""
    for name, value in (("half period", half_period_s), ("settling time", settling_time_s),
                        ("comparator share", comparator_s), ("gap", gap_s)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not (
                math.isfinite(value) and value > 0):
            raise SettlingError(f"{name} {value!r} is not a positive time")
    available = half_period_s - comparator_s - 2 * gap_s
    # a phi2 equal to the time fits, within rounding
    if available < settling_time_s * (1 - 1e-9):
        raise SettlingError(
            f"phi2 of {available * 1e9:.6g} ns (half period {half_period_s * 1e9:.6g} ns less the "
            f"comparator's {comparator_s * 1e9:.6g} ns and two {gap_s * 1e9:.6g} ns gaps) is "
            f"shorter than the specified settling time of {settling_time_s * 1e9:.6g} ns")
    return Allocation(half_period_s, comparator_s, gap_s, available, settling_time_s,
                      aim * settling_time_s)


# ==== one-pole step of the whole swing =================================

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


def check(load_f, i_side_a, step_v, error_v):
    if load_f <= 0 or i_side_a <= 0:
        raise SettlingError(f"load and current must be positive (got {load_f}, {i_side_a})")
    if not 0 < error_v < step_v:
        raise SettlingError(f"error band {error_v} V must be positive and below the step {step_v} V")


# ==== amplify network ==================================================

# No switch resets the outputs. At the phi2 edge the output stands where
# the open-loop drift of phi1 left it, and closing the feedback switch
# shares C1, whose bottom plate holds the sampled input, with the output
# node at once. The OTA then slews and settles linearly in the closed
# loop that the switches' resistance and the folding pole shape.

@dataclass(frozen=True)
class Amplifier:
    """OTA figures of the step, one side."""
    i_side_a:  float           # slew current
    gm_s:      float           # input device at balance
    fold_hz:   float           # folding-node pole

    def __post_init__(self):
        positive(self, ("i_side_a", "gm_s", "fold_hz"))


@dataclass(frozen=True)
class Network:
    """One side of the stage around the OTA, F and Ohm."""
    c1_f:          float       # feedback capacitor
    c2_f:          float       # reference capacitor
    summing_f:     float       # summing node besides C1 and C2
    plate1_f:      float       # C1 bottom plate besides C1
    plate2_f:      float       # C2 bottom plate besides C2
    output_f:      float       # output node in phi2 besides the C1 branch
    open_f:        float       # output node with the feedback switch open
    feedback_ohm:  float
    reference_ohm: float
    sample_ohm:    float
    summing_ohm:   float

    def __post_init__(self):
        positive(self, ("c1_f", "c2_f", "summing_f", "output_f", "open_f", "feedback_ohm",
                        "reference_ohm", "sample_ohm", "summing_ohm"))
        positive(self, ("plate1_f", "plate2_f"), zero=True)

    @property
    def beta(self):
        return self.c1_f / (self.c1_f + self.c2_f + self.summing_f)

    @property
    def series_f(self):
        """C1 in series with C2 and the summing node."""
        return self.c1_f * (1 - self.beta)

    @property
    def effective_f(self):
        """Load of the OTA once C1 is shared, switches closed."""
        return self.output_f + self.plate1_f + self.series_f


@dataclass(frozen=True)
class Step:
    """Differential voltages of one amplify step."""
    edge_v:  float             # output at the phi2 edge
    input_v: float             # sampled input, held on C1's bottom plate
    final_v: float             # residue the output settles to

    def __post_init__(self):
        for name in ("edge_v", "input_v", "final_v"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SettlingError(f"Step.{name} must be a finite voltage, got {value!r}")


@dataclass(frozen=True)
class StepTime:
    shared_v: float            # differential error once C1 is shared
    slew_s:   float
    linear_s: float

    @property
    def total_s(self):
        return self.slew_s + self.linear_s


def positive(item, names, zero=False):
    for name in names:
        value = getattr(item, name)
        if (isinstance(value, bool) or not isinstance(value, (int, float))
                or not math.isfinite(value) or value < 0 or (value == 0 and not zero)):
            least = "zero or more" if zero else "positive"
            raise SettlingError(f"{type(item).__name__}.{name} must be {least}, got {value!r}")


# ==== phi2 step ========================================================

def shared_error(network, step):
    """Differential error left once the feedback switch has shared C1.

    Charge is conserved on the summing node and on the output joined to
    C1's plate, so the output node's own capacitance carries the edge
    voltage and C1 with its plate the sampled input into the sharing.
    """
    n = network
    return ((n.output_f * (step.final_v - step.edge_v)
             + (n.c1_f + n.plate1_f) * (step.final_v - step.input_v)) / n.effective_f)


def step_time(network, amplifier, step, error_v):
    """Slewing from the shared error at I_side / C_eff, then the closed loop."""
    if isinstance(error_v, bool) or not isinstance(error_v, (int, float)) or not error_v > 0:
        raise SettlingError(f"error band must be a positive voltage, got {error_v!r}")
    shared = shared_error(network, step)
    error, band = abs(shared) / 2, error_v / 2              # a side
    vsr = amplifier.i_side_a / (network.beta * amplifier.gm_s)
    if vsr <= band:
        raise SettlingError(f"slew voltage {vsr:.4g} V is inside the error band {band:.4g} V")
    if error > vsr:
        slew = network.effective_f * (error - vsr) / amplifier.i_side_a
        start, current = vsr, amplifier.i_side_a
    else:
        # no slewing: the OTA current starts from rest behind its input
        slew, start, current = 0.0, error, 0.0
    return StepTime(shared, slew, loop_settling(network, amplifier, start, current, band))


def loop_matrix(network, amplifier):
    """State matrix of phi2: output, C1 plate, C2 plate and OTA current.

    The summing node holds its charge, so it follows the two plates as
    a capacitive divider and leaves the state.
    """
    n = network
    total = n.c1_f + n.c2_f + n.summing_f
    coupling = np.array([0.0, n.c1_f, n.c2_f])
    capacitance = (np.diag([n.output_f, n.plate1_f + n.c1_f, n.plate2_f + n.c2_f])
                   - np.outer(coupling, coupling) / total)
    feedback, reference = 1 / n.feedback_ohm, 1 / n.reference_ohm
    conductance = np.array([
        [feedback,  -feedback, 0.0],
        [-feedback, feedback,  0.0],
        [0.0,       0.0,       reference]])
    inverse = np.linalg.inv(capacitance)
    rate = 2 * math.pi * amplifier.fold_hz
    matrix = np.zeros((4, 4))
    matrix[:3, :3] = -inverse @ conductance
    # OTA current drawn from the output, behind gm times the summing node
    matrix[:3, 3] = -inverse[:, 0]
    matrix[3, :3] = rate * amplifier.gm_s * coupling / total
    matrix[3, 3] = -rate
    return matrix


def loop_settling(network, amplifier, error_v, current_a, band_v):
    """Time until the output error a side stays inside band_v.

    The loop starts where slewing leaves it: output and C1 plate error_v
    from their final value, the C2 plate at its reference and the OTA
    drawing current_a.
    """
    matrix = loop_matrix(network, amplifier)
    state = np.array([error_v, error_v, 0.0, current_a], dtype=complex)
    values, vectors = np.linalg.eig(matrix)
    if not np.all(values.real < 0):
        raise SettlingError("the closed loop of phi2 is not stable")
    amplitudes = vectors[0] * np.linalg.solve(vectors, state)
    return last_exit(values, amplitudes, band_v)


def modes(times, values, amplitudes):
    """Sum of the modes at each time; elementwise, as BLAS threads cost more than they give here."""
    return np.real((np.exp(np.outer(times, values)) * amplitudes).sum(axis=1))


def last_exit(values, amplitudes, band):
    """Last time a sum of decaying modes lies outside +/-band, s."""
    slowest = float(np.min(-values.real))
    # past this time every mode together stays below band / e
    end = (math.log(max(float(np.sum(np.abs(amplitudes))) / band, 1.0)) + 1) / slowest
    times = np.linspace(0.0, end, TRACE_POINTS)
    trace = modes(times, values, amplitudes)
    outside = np.nonzero(np.abs(trace) > band)[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    high, low = abs(trace[last]), abs(trace[last + 1])
    return float(times[last] + (high - band) / (high - low) * (times[1] - times[0]))


# ==== open-loop drift of phi1 ==========================================

@dataclass(frozen=True)
class Swing:
    """Output range of one side in which the OTA drives its full current, V."""
    low_v:    float            # N cascode and sink just saturated
    high_v:   float            # P source and cascode just saturated
    common_v: float            # output common mode the CMFB holds
    supply_v: float

    def __post_init__(self):
        positive(self, ("low_v", "high_v", "common_v", "supply_v"))
        if not self.low_v < self.common_v < self.high_v < self.supply_v:
            raise SettlingError(f"swing {self.low_v:.4g} V to {self.high_v:.4g} V must hold the "
                                f"common mode {self.common_v:.4g} V inside the supply "
                                f"{self.supply_v:.4g} V")

    @property
    def rail_v(self):
        """Differential output with one side at its rail."""
        return 2 * min(self.common_v, self.supply_v - self.common_v)

    def share(self, output_v):
        """Share of the full current the two sides drive at a differential output.

        Past the saturated range an output stack works as a resistor, so
        its current falls in proportion to its voltage; the CMFB keeps the
        sides symmetric about the common mode.
        """
        half = abs(output_v) / 2
        low = (self.common_v - half) / self.low_v
        high = (self.supply_v - self.common_v - half) / (self.supply_v - self.high_v)
        low = 1.0 if low > 1.0 else (low if low > 0.0 else 0.0)
        high = 1.0 if high > 1.0 else (high if high > 0.0 else 0.0)
        return (low + high) / 2


def edge_voltage(network, amplifier, swing, previous_v, plate1_step_v, plate2_step_v, time_s):
    """Differential output at the phi2 edge after phi1 has sampled the next input.

    The bottom plates step from what they held to the new input through
    the sample switches, and the summing node returns to VCM through its
    switch. The open-loop OTA draws gm times that pulse, at most I_side,
    from its output node, less as its outputs pass their saturated swing.
    The switches' channel charge at the phi2 fall and the phi1 fall is
    left out.
    """
    n = network
    for name, value in (("previous_v", previous_v), ("plate1_step_v", plate1_step_v),
                        ("plate2_step_v", plate2_step_v), ("time_s", time_s)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SettlingError(f"{name} must be a finite number, got {value!r}")
    if time_s <= 0:
        raise SettlingError(f"sampling time must be positive, got {time_s}")
    capacitance = np.array([
        [n.plate1_f + n.c1_f, 0.0,                 -n.c1_f],
        [0.0,                 n.plate2_f + n.c2_f, -n.c2_f],
        [-n.c1_f,             -n.c2_f,             n.c1_f + n.c2_f + n.summing_f]])
    conductance = np.diag([1 / n.sample_ohm, 1 / n.sample_ohm, 1 / n.summing_ohm])
    values, vectors = np.linalg.eig(-np.linalg.solve(capacitance, conductance))
    # from the final state: plates at the new input, summing node at VCM
    state = -np.array([plate1_step_v, plate2_step_v, 0.0]) / 2
    amplitudes = vectors[2] * np.linalg.solve(vectors, state)
    # dense where the plates charge, coarse in the pulse's tail
    times = time_s * np.linspace(0.0, 1.0, TRACE_POINTS) ** 2
    node = modes(times, values, amplitudes)
    # differential rate at full current; the summing node drives the inverting input
    rates = -2 * np.clip(amplifier.gm_s * node, -amplifier.i_side_a, amplifier.i_side_a) / n.open_f
    output, rail = float(previous_v), swing.rail_v
    share = swing.share
    for now, later, step in zip(rates[:-1].tolist(), rates[1:].tolist(), np.diff(times).tolist()):
        first = now * share(output)
        output += (first + later * share(output + first * step)) * step / 2
        # a coarse step must not carry the output past a rail
        output = max(-rail, min(rail, output))
    return output


# ==== current for the step =============================================

def least_current(settle, time_s, guess_a):
    """Side current at which settle(current) equals time_s.

    settle falls as the current rises. Regula falsi on 1/I, along which
    the slew part of the time is a straight line.
    """
    if not (time_s > 0 and guess_a > 0):
        raise SettlingError(f"need a positive time and current guess (got {time_s}, {guess_a})")

    def excess(current):
        return settle(current) - time_s

    slow, fast = guess_a, guess_a
    slow_excess = fast_excess = excess(guess_a)
    for _ in range(SEARCH_LIMIT):
        if slow_excess > 0 >= fast_excess:
            break
        if fast_excess > 0:
            slow, slow_excess = fast, fast_excess
            fast *= 2
            fast_excess = excess(fast)
        else:
            fast, fast_excess = slow, slow_excess
            slow /= 2
            slow_excess = excess(slow)
    else:
        raise SettlingError(f"no side current from {slow:.4g} A to {fast:.4g} A settles the "
                            f"step in {time_s * 1e9:.4g} ns")
    # Illinois steps between the inverse currents
    low, high = 1 / fast, 1 / slow
    low_excess, high_excess, side = fast_excess, slow_excess, 0
    for _ in range(SEARCH_LIMIT):
        middle = low - low_excess * (high - low) / (high_excess - low_excess)
        middle_excess = excess(1 / middle)
        if abs(middle_excess) <= SEARCH_TOLERANCE * time_s:
            return 1 / middle
        if middle_excess > 0:
            high, high_excess = middle, middle_excess
            if side == 1:
                low_excess /= 2
            side = 1
        else:
            low, low_excess = middle, middle_excess
            if side == -1:
                high_excess /= 2
            side = -1
    raise SettlingError(f"current search did not settle within {SEARCH_LIMIT} steps "
                        f"between {1 / high:.6g} A and {1 / low:.6g} A")
