import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import measure  # noqa: E402

BAND = 20e-12
WINDOW = 20


def distinct_times(time, *waves):
    """Drop samples whose printed time repeats the one before; wrdata rounds to ten digits."""
    time = np.asarray(time, dtype=float)
    if np.any(np.diff(time) < 0):
        raise ValueError("time runs backwards in the simulation data")
    keep = np.concatenate([[True], np.diff(time) > 0])
    return (time[keep],) + tuple(np.asarray(wave)[keep] for wave in waves)


def phase_errors(time, ref, fb, vdd):
    """(ref edge times, fb minus ref) from rising crossings at VDD/2; positive when fb lags."""
    ref_edges = measure.crossings(time, ref, vdd / 2, rising=True)
    fb_edges = measure.crossings(time, fb, vdd / 2, rising=True)
    return measure.edge_pairs(ref_edges, fb_edges)


def finite_offsets(offsets):
    offsets = np.asarray(offsets, dtype=float)
    if not np.all(np.isfinite(offsets)):
        raise ValueError("offsets contain NaN or infinite values")
    return offsets


def settling_time(times, offsets, band=BAND):
    """Time from the first ref edge to the first edge after which every |offset| stays within band."""
    times = np.asarray(times, dtype=float)
    offsets = finite_offsets(offsets)
    if times.size != offsets.size or times.size < 2:
        raise ValueError("settling time needs matching edge times and offsets, two or more")
    outside = np.flatnonzero(np.abs(offsets) > band)
    if outside.size and outside[-1] == offsets.size - 1:
        raise ValueError(f"last offset {offsets[-1] * 1e12:.1f} ps is outside +-{band * 1e12:.0f} ps")
    first_inside = 0 if outside.size == 0 else outside[-1] + 1
    return float(times[first_inside] - times[0])


def overshoot(offsets):
    """Largest excursion past zero after the start, as a share of the starting offset."""
    offsets = finite_offsets(offsets)
    if offsets.size < 2 or offsets[0] == 0:
        raise ValueError("overshoot needs a nonzero starting offset and later offsets")
    beyond = -np.sign(offsets[0]) * offsets[1:]
    return float(max(beyond.max(), 0.0) / abs(offsets[0]))


def drift(offsets, count=WINDOW):
    """Change of a straight-line fit across the last count offsets; small when they are flat."""
    offsets = finite_offsets(offsets)
    if offsets.size < count:
        raise ValueError(f"{offsets.size} offsets, need the last {count}")
    last = offsets[-count:]
    slope = np.polyfit(np.arange(count), last, 1)[0]
    return float(slope * (count - 1))


def agreement(measured, model):
    """Largest difference of two phase-error trajectories, cycle by cycle, as a share of the first's start."""
    measured = finite_offsets(measured)
    model = finite_offsets(model)
    count = min(measured.size, model.size)
    if count < 2:
        raise ValueError(f"trajectories of {measured.size} and {model.size} cycles, need two or more each")
    if measured[0] == 0:
        raise ValueError("the measured trajectory starts at zero, so it has no step to compare against")
    return float(np.max(np.abs(measured[:count] - model[:count])) / abs(measured[0]))


# PUMP CHARGE IN THE LOOP

def loop_charges(time, waves, edges, capacitances, lead=100e-12):
    """Charge held on C1, C2 and the hold node lead before each ref edge, in coulombs.

    capacitances is (C1, C2, hold node); the sum moves only with the pump's charge, since
    the filter resistor and the sampling switch move charge between the three.
    """
    time = np.asarray(time, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 3 or np.any(np.diff(edges) <= 0):
        raise ValueError("loop charges need three or more rising ref edges in order")
    at = edges - lead
    if at[0] < time[0] or at[-1] > time[-1]:
        raise ValueError("a ref edge lies outside the simulated time")
    total = np.zeros(edges.size)
    for name, capacitance in zip(("c1", "filter", "vtune"), capacitances):
        if not capacitance > 0:
            raise ValueError(f"capacitance on {name} is {capacitance!r}, not positive")
        total += capacitance * np.interp(at, time, np.asarray(waves[name], dtype=float))
    return total


def charge_gain(offsets, charges, limit=300e-12):
    """(up gain, down gain, charge at zero offset) of the pump from the charge each cycle
    delivers against that cycle's phase error, with one slope on each side of zero.

    Cycles beyond +-limit are left out. Gains in A (C per second of phase error), charge in C.
    """
    offsets = finite_offsets(offsets)
    charges = finite_offsets(charges)
    if charges.size != offsets.size:
        raise ValueError(f"{offsets.size} offsets but {charges.size} charges")
    error, delivered = offsets[:-1], np.diff(charges)
    used = np.abs(error) <= limit
    late, early = used & (error > 0), used & (error < 0)
    if np.count_nonzero(late) < 3 or np.count_nonzero(early) < 3:
        raise ValueError(f"{np.count_nonzero(late)} late and {np.count_nonzero(early)} early cycles, "
                         "need three of each")
    columns = np.column_stack([np.where(late, error, 0), np.where(early, error, 0), np.ones(error.size)])[used]
    (up, down, zero), *_ = np.linalg.lstsq(columns, delivered[used], rcond=None)
    return float(up), float(down), float(zero)
