import concurrent.futures
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simrun  # noqa: E402
from settling import distinct_times  # noqa: E402

BENCH = "timing"
DECK = Path(__file__).resolve().parent / "decks" / "timing.sp"
REF_PERIOD = 4e-9
DUTIES = (0.4, 0.5, 0.6)
CYCLES = 4
# fb leads ref by 10 ps at the sources, inside the static errors that the pump bench finds
# (about -29 to +31 ps at the PFD over the corners), where up and dn both pulse every cycle
OFFSET = -10e-12
COLUMNS = ("ref", "up", "dn", "sample")


def duty_label(duty):
    return f"d{round(duty * 100):d}"


# EDGES

def _signals(t, signals):
    """t and each signal as float arrays, refused unless finite, of one length and on increasing time."""
    time = np.asarray(t, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ValueError("time is not a one-dimensional run of two or more samples")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise ValueError("time is not finite and strictly increasing")
    arrays = []
    for name, values in signals.items():
        array = np.asarray(values, dtype=float)
        if array.shape != time.shape:
            raise ValueError(f"{name} has {array.size} samples, time has {time.size}")
        if not np.all(np.isfinite(array)):
            raise ValueError(f"{name} contains NaN or infinite values")
        arrays.append(array)
    return time, arrays


def _crossings(time, value, level, rising):
    """Interpolated crossing times of level in one direction; empty when there is none."""
    before, after = value[:-1], value[1:]
    if rising:
        found = np.flatnonzero((before < level) & (after >= level))
    else:
        found = np.flatnonzero((before > level) & (after <= level))
    fraction = (level - value[found]) / (value[found + 1] - value[found])
    return time[found] + fraction * (time[found + 1] - time[found])


def _high(time, value, when, level):
    return np.interp(when, time, value) > level


# SAMPLING MARGINS

def cycle_margins(t, ref, up, dn, sample, vdd):
    """(gap, end margin) in seconds for every whole cycle between rising ref edges.

    The gap runs from the later of up and dn turning off to the sampling pulse opening, and the
    end margin from the pulse closing to the next rising ref edge. A pulse already open at the
    cycle's ref edge opens at that edge, and one still open at the next edge closes where it
    falls after it, so both give negative figures. A cycle with no sampling pulse, or with one
    that never closes, reads minus one period.
    """
    time, (ref, up, dn, sample) = _signals(t, {"ref": ref, "up": up, "dn": dn, "sample": sample})
    level = float(vdd) / 2
    if not np.isfinite(level) or level <= 0:
        raise ValueError(f"supply {vdd!r} is not a positive number")
    ref_edges = _crossings(time, ref, level, rising=True)
    if ref_edges.size < 2:
        raise ValueError(f"{ref_edges.size} rising ref edges, need two for a whole cycle")
    falls = {"up": _crossings(time, up, level, rising=False), "dn": _crossings(time, dn, level, rising=False)}
    opens = _crossings(time, sample, level, rising=True)
    closes = _crossings(time, sample, level, rising=False)

    margins = []
    for cycle, (edge, following) in enumerate(zip(ref_edges[:-1], ref_edges[1:])):
        missing = -(following - edge)

        # pump off
        offs = []
        for name in ("up", "dn"):
            inside = falls[name][(falls[name] > edge) & (falls[name] <= following)]
            if inside.size == 0:
                raise ValueError(f"no {name} pulse in cycle {cycle}, so the loop is not locked")
            offs.append(inside[-1])
        pump_off = max(offs)

        # sampling pulse
        if _high(time, sample, edge, level):
            opened = edge
        else:
            inside = opens[(opens > edge) & (opens < following)]
            if inside.size == 0:
                margins.append((missing, missing))
                continue
            opened = inside[0]
        if _high(time, sample, following, level):
            late = closes[closes > following]
            margin = following - late[0] if late.size else missing
        else:
            closed = closes[(closes > opened) & (closes <= following)]
            margin = following - closed[-1]
        margins.append((opened - pump_off, margin))
    return margins


def least_margins(margins):
    """(least gap, least end margin) over the cycles, each taken on its own."""
    if len(margins) == 0:
        raise ValueError("no cycle to judge")
    values = np.asarray(margins, dtype=float)
    if values.ndim != 2 or values.shape[1] != 2 or not np.all(np.isfinite(values)):
        raise ValueError("margins are not finite (gap, end margin) pairs")
    return float(values[:, 0].min()), float(values[:, 1].min())


# RUNS

def read_run(path, vdd, cycles):
    t, values = simrun.read_wrdata(path, len(COLUMNS))
    # ngspice can repeat a printed time at a source's breakpoint; the first row of each is kept
    t, *values = distinct_times(t, *values)
    margins = cycle_margins(t, *values, vdd)
    if len(margins) != cycles:
        raise ValueError(f"{path.name}: {len(margins)} whole cycles, the deck ran {cycles}")
    return margins


def duty_run(bench, vdd, duty, cycles=CYCLES):
    name = f"timing_{duty_label(duty)}"
    parameters = {"vdd": vdd, "duty": duty, "offset": OFFSET, "level": vdd / 2, "cycles": cycles,
                  "period": REF_PERIOD}
    simrun.run_deck(bench, name, DECK, parameters)
    return read_run(simrun.workdir(bench) / name / "timing.txt", vdd, cycles)


def figures(bench, vdd, duties=DUTIES):
    workers = int(os.environ.get("SARFWD_JOBS", 1 if simrun.under_signoff() else 3))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {duty: pool.submit(duty_run, bench, vdd, duty) for duty in duties}
        runs = {duty: future.result() for duty, future in futures.items()}
    lines = {}
    for duty in duties:
        gap, margin = least_margins(runs[duty])
        lines[f"sample_gap_ns_{duty_label(duty)}"] = gap * 1e9
        lines[f"sample_end_margin_ns_{duty_label(duty)}"] = margin * 1e9
    gap, margin = least_margins([pair for duty in duties for pair in runs[duty]])
    lines["sample_gap_ns"] = gap * 1e9
    lines["sample_end_margin_ns"] = margin * 1e9
    return lines


def main():
    corner = simrun.corner()
    # hand runs keep one folder per corner, so that corners can run side by side
    bench = BENCH if simrun.under_signoff() else f"{BENCH}/{corner['name']}"
    try:
        lines = figures(bench, corner["vdd"])
    except (simrun.SimulationError, ValueError, OSError) as error:
        simrun.fail(" ".join(str(error).split()) or type(error).__name__)
    for name, value in lines.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_minutes = {simrun.cpu_minutes():.4g}")


if __name__ == "__main__":
    main()
