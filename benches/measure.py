import math

import numpy as np


# INPUT CHECKS

def _vector(values, name, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise ValueError(f"{name} has {array.size} values, needs at least {minimum}")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} contains NaN or infinite values")
    return array


def _increasing(array, name):
    if np.any(np.diff(array) <= 0):
        raise ValueError(f"{name} is not strictly increasing")
    return array


def _waveform(t, v, minimum=2):
    time = _increasing(_vector(t, "time", minimum), "time")
    value = _vector(v, "signal", minimum)
    if time.size != value.size:
        raise ValueError(f"time has {time.size} samples but signal has {value.size}")
    return time, value


def edges(values, name):
    """Edge times as a float array; refused unless finite, one-dimensional, not empty and strictly increasing."""
    return _increasing(_vector(values, name), name)


def finite_number(value, name):
    """value as a float; refused unless it is a finite number."""
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _window(time, t_from, t_to):
    t_from = finite_number(t_from, "t_from")
    t_to = finite_number(t_to, "t_to")
    if t_to <= t_from:
        raise ValueError(f"empty window {t_from:g} to {t_to:g} s")
    if t_from < time[0] or t_to > time[-1]:
        raise ValueError(f"window {t_from:g} to {t_to:g} s lies outside the data "
                         f"({time[0]:g} to {time[-1]:g} s)")
    return t_from, t_to


# EDGES AND FREQUENCY

def crossings(t, v, level, rising=True):
    """Times where v crosses level in one direction, interpolated linearly between samples."""
    time, value = _waveform(t, v)
    level = finite_number(level, "level")
    before, after = value[:-1], value[1:]
    if rising:
        found = np.flatnonzero((before < level) & (after >= level))
    else:
        found = np.flatnonzero((before > level) & (after <= level))
    if found.size == 0:
        direction = "rising" if rising else "falling"
        raise ValueError(f"no {direction} crossing of {level:g}")
    fraction = (level - value[found]) / (value[found + 1] - value[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def frequency(t, v, level, t_from=None):
    """Mean frequency over the whole cycles between rising crossings at or after t_from."""
    rises = crossings(t, v, level, rising=True)
    if t_from is not None:
        rises = rises[rises >= finite_number(t_from, "t_from")]
    if rises.size < 2:
        raise ValueError(f"{rises.size} rising crossings after t_from, need two for a whole cycle")
    return (rises.size - 1) / (rises[-1] - rises[0])


# PHASE ERROR

def edge_pairs(ref_edges, fb_edges):
    """(ref times, fb minus ref) for each ref edge paired with its nearest fb edge.

    A fb edge serves one ref edge only, the nearer one, so a ref edge beyond the end of
    the fb data or beside a missing fb edge is left out rather than paired twice.
    """
    ref = edges(ref_edges, "ref edges")
    fb = edges(fb_edges, "fb edges")
    right = np.clip(np.searchsorted(fb, ref), 0, fb.size - 1)
    left = np.clip(right - 1, 0, fb.size - 1)
    nearest = np.where(np.abs(fb[left] - ref) <= np.abs(fb[right] - ref), left, right)
    offsets = fb[nearest] - ref

    keep = np.ones(ref.size, dtype=bool)
    for j in np.unique(nearest):
        claims = np.flatnonzero(nearest == j)
        if claims.size > 1:
            keep[claims] = False
            keep[claims[np.argmin(np.abs(offsets[claims]))]] = True
    return ref[keep], offsets[keep]


def edge_offsets(ref_edges, fb_edges):
    """fb minus ref for each ref edge and its nearest fb edge (positive when fb lags)."""
    return edge_pairs(ref_edges, fb_edges)[1]


def settled_window(offsets, count=20):
    """(residual, ripple) of the last count offsets: largest magnitude and peak-to-peak."""
    values = _vector(offsets, "offsets")
    if int(count) != count or count < 1:
        raise ValueError(f"count must be a positive whole number, got {count!r}")
    if values.size < count:
        raise ValueError(f"{values.size} offsets, need the last {count}")
    last = values[-int(count):]
    return float(np.max(np.abs(last))), float(np.ptp(last))


# CYCLE COUNTS

def cycle_counts(osc_edges, fb_edges):
    """Oscillator rising edges in each fb period [fb_k, fb_k+1) that the oscillator data covers."""
    osc = edges(osc_edges, "oscillator edges")
    fb = edges(fb_edges, "fb edges")
    if fb.size < 2:
        raise ValueError("one fb edge gives no whole fb period")
    starts, ends = fb[:-1], fb[1:]
    covered = (starts >= osc[0]) & (ends <= osc[-1])
    if not np.any(covered):
        raise ValueError("no fb period lies within the oscillator edges")
    counts = np.searchsorted(osc, ends[covered], side="left") - np.searchsorted(osc, starts[covered], side="left")
    return counts.astype(int)


def count_error(counts, ratio=24):
    """Largest |count - ratio| over the fb periods."""
    values = _vector(counts, "counts")
    return int(np.max(np.abs(values - ratio)))


# POWER AND TONES

def average_power(t, current, vdd, t_from, t_to):
    """Mean power delivered by a supply of voltage vdd (scalar or waveform) over [t_from, t_to].

    current is the current the supply delivers, so an ngspice source's branch current
    goes in negated. A negative mean means the sign is wrong and is refused.
    """
    time, delivered = _waveform(t, current)
    if np.ndim(vdd) == 0:
        power = finite_number(vdd, "vdd") * delivered
    else:
        power = delivered * _waveform(time, vdd)[1]
    t_from, t_to = _window(time, t_from, t_to)

    inside = (time > t_from) & (time < t_to)
    grid = np.concatenate(([t_from], time[inside], [t_to]))
    samples = np.interp(grid, time, power)
    mean = float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(grid)) / (t_to - t_from))
    if mean < 0:
        raise ValueError(f"supply absorbs {-mean:g} W on average; pass the current it delivers")
    return mean


def tone_amplitude(t, v, freq, t_from, periods):
    """Amplitude of the component at freq over a whole number of periods from t_from."""
    time, value = _waveform(t, v)
    freq = finite_number(freq, "freq")
    if freq <= 0:
        raise ValueError(f"freq must be positive, got {freq:g}")
    if int(periods) != periods or periods < 1:
        raise ValueError(f"periods must be a positive whole number, got {periods!r}")
    periods = int(periods)
    t_from, t_to = _window(time, t_from, t_from + periods / freq)

    present = int(np.count_nonzero((time >= t_from) & (time <= t_to)))
    points = max(64 * periods, 2 * present)
    grid = t_from + np.arange(points) * (t_to - t_from) / points
    samples = np.interp(grid, time, value)
    return float(2.0 * np.abs(np.sum(samples * np.exp(-2j * np.pi * freq * grid))) / points)


def spur_dbc(amplitude_v, kvco_hz_per_v, fref_hz):
    """Sideband level from a control tone of amplitude_v, 20 log10(Kvco A / (2 fref))."""
    amplitude = finite_number(amplitude_v, "amplitude_v")
    kvco = finite_number(kvco_hz_per_v, "kvco_hz_per_v")
    fref = finite_number(fref_hz, "fref_hz")
    if amplitude <= 0 or kvco <= 0 or fref <= 0:
        raise ValueError("amplitude, Kvco and fref must be positive")
    return 20.0 * math.log10(kvco * amplitude / (2.0 * fref))


# ZEROS AND WORST CASES

def zero_crossing(x, y):
    """x where y changes sign, interpolated between the two neighbouring samples."""
    position, value = _waveform(x, y)
    exact = np.flatnonzero(value == 0)
    changes = np.flatnonzero(value[:-1] * value[1:] < 0)
    if exact.size + changes.size == 0:
        raise ValueError(f"y keeps one sign from {value[0]:g} to {value[-1]:g}, no zero")
    if exact.size + changes.size > 1:
        raise ValueError("y crosses zero more than once, the zero is ambiguous")
    if exact.size:
        return float(position[exact[0]])
    i = changes[0]
    return float(position[i] - value[i] * (position[i + 1] - position[i]) / (value[i + 1] - value[i]))


def worst(values, key=abs):
    """The value with the largest key; the first of equal keys."""
    items = list(values)
    if not items:
        raise ValueError("no values to pick the worst from")
    scores = [finite_number(key(item), "key of a value") for item in items]
    return items[int(np.argmax(scores))]
