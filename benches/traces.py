import numpy as np

from measure import finite_number

# SEQUENCER STATES
IDLE, BIAS, START, SEARCH, ACQUIRE, LOCKED, FAIL = range(7)
SEARCH_STATES = (BIAS, START, SEARCH)

SLIP_ARRIVAL = 0.75             # share of a period that counts as reaching the next whole period
SLIP_REFERENCE_TIME = 100e-9    # s before t_from whose median error is the locked level

FLAGS = ("lock", "cal_fail", "bias_en", "vco_en", "div_en", "pfd_en", "preset", "pe_flag", "win_hi", "win_lo")
CODES = ("band", "state", "rdata", "trim")


# INPUT CHECKS

def _time(trace):
    try:
        time = np.asarray(trace.time, dtype=float)
    except AttributeError:
        raise ValueError("trace has no time axis") from None
    except (TypeError, ValueError) as error:
        raise ValueError(f"trace time is not numeric: {error}") from None
    if time.ndim != 1 or time.size < 2:
        raise ValueError(f"trace time has shape {time.shape}, needs two or more samples")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ValueError("trace time is not finite and strictly increasing")
    return time


def _signal(trace, name, kind=float):
    time = _time(trace)
    try:
        raw = getattr(trace, name)
    except AttributeError:
        raise ValueError(f"trace has no {name}") from None
    try:
        values = np.asarray(raw, dtype=float)
    except (TypeError, ValueError) as error:
        raise ValueError(f"trace {name} is not numeric: {error}") from None
    if values.shape != time.shape:
        raise ValueError(f"trace {name} has shape {values.shape}, time has {time.shape}")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"trace {name} is not finite")
    if kind is bool:
        if not np.all((values == 0) | (values == 1)):
            raise ValueError(f"trace {name} holds values other than 0 and 1")
        return time, values.astype(bool)
    if kind is int:
        if not np.all(values == np.round(values)):
            raise ValueError(f"trace {name} holds values that are not whole numbers")
        return time, values.astype(int)
    return time, values


def _span(time, t_from, t_to):
    """Mask of samples with t_from < time <= t_to, raised on an empty or outside window."""
    t_from = finite_number(t_from, "t_from")
    t_to = time[-1] if t_to is None else finite_number(t_to, "t_to")
    if t_to <= t_from:
        raise ValueError(f"empty window {t_from:g} to {t_to:g} s")
    if t_from < time[0] or t_to > time[-1] + 1e-15:
        raise ValueError(f"window {t_from:g} to {t_to:g} s lies outside the trace ({time[0]:g} to {time[-1]:g} s)")
    return (time > t_from) & (time <= t_to)


def _changes(values):
    """Indices i where values[i] differs from values[i - 1]."""
    return np.flatnonzero(values[1:] != values[:-1]) + 1


# LOCK

def lock_time(trace, event):
    """Time from event to the first rise of lock after it; raised when lock is already high or never rises."""
    time, lock = _signal(trace, "lock", bool)
    event = finite_number(event, "event")
    if not time[0] <= event < time[-1]:
        raise ValueError(f"event at {event:g} s lies outside the trace")
    at_event = int(np.searchsorted(time, event, side="right")) - 1
    if lock[at_event]:
        raise ValueError(f"lock is already high at {event:g} s")
    rises = [i for i in _changes(lock) if lock[i] and time[i] > event]
    if not rises:
        raise ValueError(f"lock never rises after {event:g} s")
    return float(time[rises[0]] - event)


def lock_drop_times(trace, t_from, t_to=None):
    """Times at which lock fell inside the window."""
    time, lock = _signal(trace, "lock", bool)
    inside = _span(time, t_from, t_to)
    return [float(time[i]) for i in _changes(lock) if not lock[i] and inside[i]]


def lock_drops(trace, t_from, t_to=None):
    return len(lock_drop_times(trace, t_from, t_to))


# BAND

def band_changes(trace, t_from, t_to=None):
    """(time, old code, new code) of every change of band inside the window."""
    time, band = _signal(trace, "band", int)
    if np.any((band < 0) | (band > 31)):
        raise ValueError("trace band leaves 0 to 31")
    inside = _span(time, t_from, t_to)
    return [(float(time[i]), int(band[i - 1]), int(band[i])) for i in _changes(band) if inside[i]]


def band_steps(trace, t_from, t_to=None):
    return len(band_changes(trace, t_from, t_to))


def band_step_sizes(trace, t_from, t_to=None):
    """New code less old code of each change; positive adds capacitance and lowers the frequency."""
    return [new - old for _, old, new in band_changes(trace, t_from, t_to)]


def band_at(trace, instant):
    """Band code at the last sample at or before instant."""
    time, band = _signal(trace, "band", int)
    instant = finite_number(instant, "instant")
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"{instant:g} s lies outside the trace")
    return int(band[int(np.searchsorted(time, instant, side="right")) - 1])


# SEQUENCE

def _state(trace):
    time, state = _signal(trace, "state", int)
    if np.any((state < IDLE) | (state > FAIL)):
        raise ValueError("trace state holds a code outside 0 to 6")
    return time, state


def state_at(trace, instant):
    """Sequencer state at the last sample at or before instant."""
    time, state = _state(trace)
    instant = finite_number(instant, "instant")
    if not time[0] <= instant <= time[-1]:
        raise ValueError(f"{instant:g} s lies outside the trace")
    return int(state[int(np.searchsorted(time, instant, side="right")) - 1])


def state_entries(trace, state_code, t_from, t_to=None):
    """Times at which the sequencer entered state_code inside the window."""
    time, state = _state(trace)
    inside = _span(time, t_from, t_to)
    return [float(time[i]) for i in _changes(state) if state[i] == state_code and inside[i]]


def search_start_times(trace, t_from, t_to=None):
    """Times at which a search or restart began: BIAS or SEARCH entered from a state outside
    BIAS, START and SEARCH. One sequence through BIAS, START and SEARCH is one search."""
    time, state = _state(trace)
    inside = _span(time, t_from, t_to)
    return [float(time[i]) for i in _changes(state)
            if inside[i] and state[i] in (BIAS, SEARCH) and state[i - 1] not in SEARCH_STATES]


def searches_started(trace, t_from, t_to=None):
    return len(search_start_times(trace, t_from, t_to))


def search_end_code(trace, t_from):
    """Band code on the first exit from SEARCH after t_from."""
    time, state = _state(trace)
    _, band = _signal(trace, "band", int)
    inside = _span(time, t_from, None)
    exits = [i for i in _changes(state) if inside[i] and state[i - 1] == SEARCH]
    if not exits:
        raise ValueError(f"no search ends after {t_from:g} s")
    return int(band[exits[0]])


def search_decisions(trace, t_from):
    """Times of the five trial decisions of the first search after t_from, bit 4 first.

    Each decision but the last changes the band inside SEARCH, because it sets the next trial
    bit, and the last one leaves SEARCH.
    """
    time, state = _state(trace)
    _, band = _signal(trace, "band", int)
    inside = _span(time, t_from, None)
    entries = [i for i in _changes(state) if inside[i] and state[i] == SEARCH]
    if not entries:
        raise ValueError(f"no search starts after {t_from:g} s")
    start = entries[0]
    leaving = [i for i in _changes(state) if i > start and state[i - 1] == SEARCH]
    if not leaving:
        raise ValueError(f"the search from {time[start]:g} s never ends")
    end = leaving[0]
    steps = [i for i in _changes(band) if start < i < end]
    if len(steps) != 4:
        raise ValueError(f"the search from {time[start]:g} s changes band {len(steps)} times, a binary "
                         f"search of five bits changes it four times")
    return [float(time[i]) for i in steps + [end]]


def search_trials(end_code):
    """(trial code, kept) of each bit from 4 down to 0 of a binary search that ended at end_code."""
    end_code = int(end_code)
    if not 0 <= end_code <= 31:
        raise ValueError(f"end code {end_code} outside 0 to 31")
    return [((end_code >> (bit + 1) << (bit + 1)) | (1 << bit), bool(end_code >> bit & 1)) for bit in range(4, -1, -1)]


# CYCLE SLIPS
# The error is unwrapped by the reference period first, because a phase error measured
# edge to edge jumps from +T/2 to -T/2 where the continuous error passes T/2. This needs
# the error to move by less than half a period between samples, as it does in lock. The
# locked level is the median error over the 100 ns before the window. A slip is counted
# when the error arrives within a quarter period of the next whole period away from the
# level it last held. The level then moves by one period, so a transient that swings past
# half a period and returns counts nothing, and a slip and its return count two.

def slip_times(trace, t_from, t_to=None):
    """(time, direction) of each slip inside the window; +1 when fb fell a period further behind."""
    time, error = _signal(trace, "phase_error")
    period = finite_number(getattr(trace, "ref_period", None), "ref_period")
    if not period > 0:
        raise ValueError(f"reference period {period:g} s is not positive")
    inside = _span(time, t_from, t_to)
    if t_from - SLIP_REFERENCE_TIME < time[0]:
        raise ValueError(f"no locked error in the {SLIP_REFERENCE_TIME * 1e9:.0f} ns before {t_from:g} s")
    before = (time > t_from - SLIP_REFERENCE_TIME) & (time <= t_from)
    first = int(np.flatnonzero(before)[0])
    unwrapped = np.unwrap(error[first:], period=period)
    base = float(np.median(unwrapped[:int(np.count_nonzero(before))]))
    level = 0
    found = []
    for t, value, counted in zip(time[first:], unwrapped, inside[first:]):
        offset = (value - base) / period - level
        while abs(offset) >= SLIP_ARRIVAL:
            direction = 1 if offset > 0 else -1
            level += direction
            offset -= direction
            if counted:
                found.append((float(t), direction))
    return found


def cycle_slips(trace, t_from, t_to=None):
    return len(slip_times(trace, t_from, t_to))


# REGISTERS

def read_mismatches(trace, expected):
    """Reads that differ from expected, as (time, addr, got, wanted) with the mask applied.

    expected holds one (addr, value) or (addr, value, mask) per read, in the order of trace.reads.
    """
    reads = list(getattr(trace, "reads", None) or [])
    expected = list(expected)
    if not expected:
        raise ValueError("no expected register values given")
    if len(reads) != len(expected):
        raise ValueError(f"trace holds {len(reads)} reads, {len(expected)} expected")
    mismatches = []
    for read, wanted in zip(reads, expected):
        if len(read) != 3:
            raise ValueError(f"read {read!r} is not (time, addr, value)")
        when, addr, value = read
        want_addr, want_value, mask = (*wanted, 0xFF) if len(wanted) == 2 else wanted
        for name, number in (("addr", addr), ("value", value), ("expected addr", want_addr),
                             ("expected value", want_value), ("mask", mask)):
            if not isinstance(number, (int, np.integer)) or not 0 <= number <= 0xFF:
                raise ValueError(f"read at {when!r}: {name} {number!r} is not a byte")
        if addr != want_addr:
            raise ValueError(f"read at {when:g} s is of address {addr}, expected address {want_addr}")
        if (value ^ want_value) & mask:
            mismatches.append((float(when), int(addr), int(value) & mask, int(want_value) & mask))
    return mismatches
