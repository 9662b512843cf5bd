from dataclasses import dataclass, fields, replace

import numpy as np
from scipy.linalg import expm
from scipy.optimize import bisect, minimize_scalar

V_C1, V_IN, V_HOLD, TIMING, V_GATE = range(5)
STATES = 5
GRID_START = 1e3                    # Hz
GRID_POINTS = 1500
FIT_FACTORS = (0.25, 4.0)          # range searched for the loop-gain factor
FIT_GRID = 61
FIT_MIN_CYCLES = 20
FIT_MISFIT_LIMIT = 0.05         # rms of the fit's miss, share of the step
# A switch that is fully on can read a share just over 1, because the pedestal moves a little
# with the level, so shares above the ceiling are taken at it. The ohms it gives leave the hold
# settled well inside the pulse.
SHARE_CEILING = 0.999
SHARE_LIMIT = 1.1
SWITCH_OHMS_RANGE = (1e-2, 1e8)


@dataclass(frozen=True)
class LoopParameters:
    icp: float = 300e-6             # A, mean of up and down
    r1: float = 6.8e3               # ohm
    c1: float = 40e-12              # F
    c2: float = 1.5e-12             # F, from in to ground
    c_hold: float = 0.5e-12         # F
    c_load: float = 30e-15          # F, varactors on the hold node
    r_switch: float = 350.0         # ohm, sampling switch on
    kvco: float = 190e6             # Hz/V
    ratio: float = 24.0
    f_ref: float = 250e6            # Hz
    duty: float = 0.5               # high share of the reference period
    sample_delay: float = 0.05e-9   # s, falling reference edge to sample opening
    sample_width: float = 0.6e-9    # s
    loop_delay: float = 0.0         # s, oscillator phase to the fb edge at the PFD (dividers)
    gate_share: float = 0.0         # share of a vtune step that the varactor gate buses take at first
    gate_tau: float = 10e-9         # s, the gate buses' return to their bias

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            try:
                valid = np.isfinite(value) and (value >= 0 if field.name in ("sample_delay", "loop_delay", "gate_share") else value > 0)
            except TypeError:
                valid = False
            if not valid:
                raise ValueError(f"{field.name} = {value!r} must be a finite positive number")
        if self.gate_share >= 1:
            raise ValueError(f"gate_share = {self.gate_share} must lie below 1")
        if not 0 < self.duty < 1:
            raise ValueError(f"duty = {self.duty} must lie between 0 and 1")
        if self.sample_close >= self.period:
            raise ValueError(f"sample closes at {self.sample_close * 1e9:.3f} ns, "
                             f"not before the next rising edge at {self.period * 1e9:.3f} ns")
        if self.loop_delay >= self.period - self.sample_open:
            raise ValueError(f"loop delay {self.loop_delay * 1e9:.3f} ns reaches back past the sample opening")

    @property
    def period(self):
        return 1.0 / self.f_ref

    @property
    def sample_open(self):
        return self.duty * self.period + self.sample_delay

    @property
    def sample_close(self):
        return self.sample_open + self.sample_width

    @property
    def c_node(self):
        return self.c_hold + self.c_load

    @property
    def timing_gain(self):
        """Drift of the fb edge, seconds per second per volt on the hold node."""
        return self.kvco / (self.ratio * self.f_ref)


# SAMPLED LOOP

def network_matrix(parameters, switch_closed):
    """d/dt of (v_c1, v_in, v_hold, fb timing, v_gate) between pump pulses, loop open.

    The fb timing is counted in reference periods. v_gate follows v_hold through the gate buses'
    time constant. The varactors couple gate_share of each step of v_hold onto their gate buses,
    which return to their bias over gate_tau, so the oscillator tunes by
    (1 - gate_share) v_hold + gate_share v_gate, a pole-zero pair that is flat at DC.
    """
    p = parameters
    rate = np.zeros((STATES, STATES))
    rate[V_C1, [V_C1, V_IN]] = np.array([-1, 1]) / (p.r1 * p.c1)
    rate[V_IN, [V_IN, V_C1]] = np.array([-1, 1]) / (p.r1 * p.c2)
    if switch_closed:
        rate[V_IN, [V_IN, V_HOLD]] += np.array([-1, 1]) / (p.r_switch * p.c2)
        rate[V_HOLD, [V_HOLD, V_IN]] = np.array([-1, 1]) / (p.r_switch * p.c_node)

    # a higher hold voltage raises the frequency, so the fb edge comes earlier
    rate[TIMING, V_HOLD] = -(1 - p.gate_share) * p.timing_gain / p.period
    rate[TIMING, V_GATE] = -p.gate_share * p.timing_gain / p.period
    rate[V_GATE, [V_GATE, V_HOLD]] = np.array([-1, 1]) / p.gate_tau
    return rate


def evolution(parameters, start, stop):
    """State map from start to stop, in seconds from a rising reference edge, loop open."""
    p = parameters
    held = network_matrix(p, switch_closed=False)
    sampling = network_matrix(p, switch_closed=True)
    windows = [(p.sample_open + shift, p.sample_close + shift) for shift in (-p.period, 0.0)]
    bounds = sorted({start, stop} | {time for window in windows for time in window if start < time < stop})
    result = np.eye(STATES)
    for begin, end in zip(bounds[:-1], bounds[1:]):
        middle = 0.5 * (begin + end)
        closed = any(low < middle < high for low, high in windows)
        result = expm((sampling if closed else held) * (end - begin)) @ result
    return result


def period_maps(parameters):
    """(state loop_delay before one rising edge to the edge, the edge to loop_delay before the next).

    The PFD sees at each rising edge the fb timing of loop_delay earlier, so the loop's period
    runs between those instants. With a long delay the sampling pulse reaches into the next one.
    """
    p = parameters
    return evolution(p, -p.loop_delay, 0.0), evolution(p, 0.0, p.period - p.loop_delay)


def period_map(parameters):
    """State loop_delay before one rising reference edge to the same instant before the next."""
    to_edge, from_edge = period_maps(parameters)
    return from_edge @ to_edge


def pump_kick(parameters):
    """State step per reference period of phase error at the rising edge."""
    # The pump pulse is short against the period, so its charge icp*e lands on C2 as an impulse.
    kick = np.zeros(STATES)
    kick[V_IN] = parameters.icp * parameters.period / parameters.c2
    return kick


def closed_loop_map(parameters):
    """Per-period map with the phase error fed back to the pump (reference held still)."""
    to_edge, from_edge = period_maps(parameters)
    return from_edge @ (to_edge + np.outer(pump_kick(parameters), np.eye(STATES)[TIMING]))


def closed_loop_poles(parameters):
    return np.linalg.eigvals(closed_loop_map(parameters))


def open_loop(parameters, frequencies):
    """L(z) at exp(j w T), broken at the pump input; the loop is 1 + L."""
    frequencies = np.asarray(frequencies, dtype=float)
    z = np.exp(2j * np.pi * frequencies.ravel() / parameters.f_ref)
    to_edge, from_edge = period_maps(parameters)
    phi = from_edge @ to_edge
    drive = from_edge @ pump_kick(parameters)
    resolvent = z[:, None, None] * np.eye(STATES) - phi
    state = np.linalg.solve(resolvent, np.broadcast_to(drive, (z.size, STATES))[..., None])
    return -state[:, TIMING, 0].reshape(frequencies.shape)


def closed_loop(parameters, frequencies):
    """Output phase over reference phase."""
    gain = open_loop(parameters, frequencies)
    return gain / (1 + gain)


def step_response(parameters, step_seconds, cycles):
    """Phase error (fb minus ref, positive when fb lags) at each rising reference edge.

    The fb edge starts step_seconds late with the filter and hold at rest, which is the
    same as the reference stepping early by step_seconds.
    """
    if not np.isfinite(step_seconds) or int(cycles) < 1:
        raise ValueError("step response needs a finite step and at least one cycle")
    state = np.zeros(STATES)
    state[TIMING] = step_seconds / parameters.period
    transition = closed_loop_map(parameters)
    errors = np.empty(int(cycles))
    for cycle in range(errors.size):
        errors[cycle] = state[TIMING] * parameters.period
        state = transition @ state
    return errors


# HOLD SWITCH FROM ITS MEASURED SHARE

def hold_share(parameters):
    """Share of a difference between the filter node and the hold node that one sampling
    pulse removes, with the filter's own R1 and C1 in the network."""
    start = np.zeros(STATES)
    start[V_HOLD] = 1.0
    state = expm(network_matrix(parameters, switch_closed=True) * parameters.sample_width) @ start
    return float(1.0 - (state[V_HOLD] - state[V_IN]))


def switch_for_share(parameters, share):
    """r_switch that makes hold_share of parameters equal share (a measured share, up to
    SHARE_LIMIT), in ohms."""
    try:
        share = float(share)
    except (TypeError, ValueError):
        raise ValueError(f"hold share {share!r} is not a number") from None
    if not np.isfinite(share) or not 0 < share < SHARE_LIMIT:
        raise ValueError(f"hold share {share!r} lies outside 0 to {SHARE_LIMIT}")
    share = min(share, SHARE_CEILING)
    low, high = np.log(SWITCH_OHMS_RANGE)
    miss = lambda log_ohms: hold_share(replace(parameters, r_switch=float(np.exp(log_ohms)))) - share
    if miss(high) > 0:
        raise ValueError(f"hold share {share:.4g} needs more than {SWITCH_OHMS_RANGE[1]:.0e} ohm")
    return float(np.exp(bisect(miss, low, high, xtol=1e-9)))


def with_hold_share(parameters, share):
    """parameters with r_switch set from the measured share of the hold."""
    return replace(parameters, r_switch=switch_for_share(parameters, share))


# CONTINUOUS LOOP

def filter_impedance(parameters, s):
    """R1 in series with C1, in parallel with C2."""
    p = parameters
    return 1 / (s * p.c2 + 1 / (p.r1 + 1 / (s * p.c1)))


def gate_pair(parameters, s):
    """The oscillator's tuning through the gate buses against its DC Kvco."""
    p = parameters
    return (1 + s * p.gate_tau * (1 - p.gate_share)) / (1 + s * p.gate_tau)


def continuous_open_loop(parameters, frequencies):
    """Icp Z(s) Kvco / (N s) with the gate buses' pair, charge sharing and the hold ignored."""
    p = parameters
    s = 2j * np.pi * np.asarray(frequencies, dtype=float)
    return p.icp * filter_impedance(p, s) * p.kvco * gate_pair(p, s) / (p.ratio * s)


# FIGURES OF MERIT

def frequency_grid(parameters):
    return np.geomspace(GRID_START, parameters.f_ref / 2, GRID_POINTS)


def loop_gain(parameters, continuous):
    if continuous:
        return lambda frequencies: continuous_open_loop(parameters, frequencies)
    return lambda frequencies: open_loop(parameters, frequencies)


def check_stable(parameters):
    # The continuous third-order loop is stable for any positive values, since R1*C1 > R1*C2*C1/(C1+C2).
    radius = np.max(np.abs(closed_loop_poles(parameters)))
    if radius >= 1:
        raise ValueError(f"closed loop is unstable, pole at radius {radius:.4f}")


def first_fall(function, grid, level, start=0):
    """Frequency, refined by bisection, where function first drops below level after grid[start]."""
    values = function(grid)
    below = np.flatnonzero(values[start:] < level)
    if below.size == 0:
        raise ValueError(f"no fall below {level:.4g} up to {grid[-1] / 1e6:.1f} MHz")
    index = start + below[0]
    if index == 0:
        raise ValueError(f"already below {level:.4g} at {grid[0]:.0f} Hz")
    return bisect(lambda f: function(f) - level, grid[index - 1], grid[index], xtol=1e-3)


def bandwidth(parameters, continuous=False):
    """Closed-loop -3 dB frequency above the peaking, Hz."""
    if not continuous:
        check_stable(parameters)
    gain = loop_gain(parameters, continuous)
    magnitude = lambda f: np.abs(gain(f) / (1 + gain(f)))
    grid = frequency_grid(parameters)
    peak = int(np.argmax(magnitude(grid)))
    return first_fall(magnitude, grid, 1 / np.sqrt(2), start=peak)


def crossover(parameters, continuous=False):
    """Unity-gain frequency of |L|, Hz."""
    gain = loop_gain(parameters, continuous)
    return first_fall(lambda f: np.abs(gain(f)), frequency_grid(parameters), 1.0)


def phase_margin(parameters, continuous=False):
    """Degrees at the crossover of |L|."""
    gain = loop_gain(parameters, continuous)
    return float(np.degrees(np.angle(-gain(crossover(parameters, continuous)))))


def peaking_db(parameters, continuous=False):
    """Largest closed-loop gain, dB."""
    gain = loop_gain(parameters, continuous)
    decibels = lambda f: 20 * np.log10(np.abs(gain(f) / (1 + gain(f))))
    grid = frequency_grid(parameters)
    peak = int(np.argmax(decibels(grid)))
    bounds = np.log(grid[max(peak - 1, 0)]), np.log(grid[min(peak + 1, grid.size - 1)])
    best = minimize_scalar(lambda x: -decibels(np.exp(x)), bounds=bounds, method="bounded",
                           options={"xatol": 1e-9})
    return float(max(-best.fun, decibels(grid[peak])))


# LOOP-GAIN FACTOR FROM A SETTLING TRAJECTORY

def scaled_step_response(parameters, factor, step_seconds, cycles, residual=0.0):
    """Step response with icp scaled by factor, settling to residual instead of zero."""
    scaled = replace(parameters, icp=factor * parameters.icp)
    return residual + step_response(scaled, step_seconds - residual, cycles)


def fit_gain_factor(parameters, offsets, residual=0.0):
    """(factor on icp, rms miss as a share of the step) that best matches offsets, the phase
    error at each rising reference edge after a step, with the loop settling to residual.

    The loop is taken as linear about its own static error, so the step it corrects is the
    first offset less the residual and the model's trajectory is shifted by the residual.
    """
    offsets = np.asarray(offsets, dtype=float)
    if offsets.ndim != 1 or offsets.size < FIT_MIN_CYCLES:
        raise ValueError(f"{offsets.size} offsets, the fit needs at least {FIT_MIN_CYCLES}")
    if not np.all(np.isfinite(offsets)) or not np.isfinite(residual):
        raise ValueError("offsets or residual are not finite")
    step = offsets[0] - residual
    if step == 0:
        raise ValueError("the trajectory starts at its residual, so it has no step to fit")

    def miss(log_factor):
        model = scaled_step_response(parameters, np.exp(log_factor), offsets[0], offsets.size, residual)
        return float(np.sqrt(np.mean((model - offsets) ** 2)) / abs(step))

    # coarse scan first, since a slow and a fast loop can both cross a ringing trajectory
    grid = np.linspace(*np.log(FIT_FACTORS), FIT_GRID)
    misses = [miss(value) for value in grid]
    best = int(np.argmin(misses))
    if best in (0, grid.size - 1):
        raise ValueError(f"best loop-gain factor lies at the end of {FIT_FACTORS[0]} to {FIT_FACTORS[1]}")
    refined = minimize_scalar(miss, bounds=(grid[best - 1], grid[best + 1]), method="bounded",
                              options={"xatol": 1e-5})
    factor, misfit = float(np.exp(refined.x)), float(refined.fun)
    if misfit > FIT_MISFIT_LIMIT:
        raise ValueError(f"best loop-gain factor {factor:.3f} still misses by {misfit * 100:.1f}% of the step")
    return factor, misfit
