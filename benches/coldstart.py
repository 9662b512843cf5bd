import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import cosim  # noqa: E402
from cosim_deck import LogicRun, schedule  # noqa: E402

CONTROL = 0
ENABLE = 0x01
TRACK_ENABLE = 0x08
UNTRIMMED = 0x20                # trim = 2'b10 in CONTROL[5:4]
WRITE_TIME = 0.1e-6
STOP = 12.5e-6                  # room to report a lock up to 12.4 us after the write
SEARCH, ACQUIRE = 3, 4


# MEASUREMENTS ON THE TRACE

def lock_time(trace, written):
    """Time from the write that takes CONTROL to the lock flag's first rise (s); raises without one."""
    after = np.flatnonzero(trace.lock & (trace.time > written))
    if after.size == 0:
        raise ValueError(f"no lock within {(trace.time[-1] - written) * 1e6:.1f} us of the enable write")
    first = after[0]
    if first > 0 and trace.lock[first - 1]:
        raise ValueError("lock was already high before the enable write")
    return float(trace.time[first] - written)


def search_end_code(trace):
    """Band code as the sequencer leaves SEARCH for ACQUIRE."""
    searching = trace.state == SEARCH
    leaving = np.flatnonzero(searching[:-1] & (trace.state[1:] == ACQUIRE))
    if leaving.size == 0:
        raise ValueError("the sequencer never went from SEARCH to ACQUIRE")
    return int(trace.band[leaving[0] + 1])


def code_at(trace, time):
    index = int(np.searchsorted(trace.time, time))
    if index >= trace.time.size:
        raise ValueError(f"no sample at {time * 1e6:.3f} us")
    return int(trace.band[index])


def save_trace(trace, path, written):
    np.savez_compressed(path, time=trace.time, band=trace.band, state=trace.state, vtune=trace.vtune, c1=trace.c1,
                        phase_error=trace.phase_error, lock=trace.lock, pe_flag=trace.pe_flag, written=written,
                        vdd=trace.vdd)


# RUN

def cold_start(bench, model):
    """Cold start from 0 V at the model's corner: CONTROL written with enable, track_enable and
    the untrimmed pump. Returns (figures, trace, time of the write)."""
    run = LogicRun(model=model, stop=STOP, writes=[(WRITE_TIME, CONTROL, ENABLE | TRACK_ENABLE | UNTRIMMED)])
    (write,) = schedule(run)
    trace = cosim.run_logic(bench, "start", run)
    written = write["taken"]
    lock_s = lock_time(trace, written)
    figures = {"lock_us": lock_s * 1e6, "search_end_code": search_end_code(trace),
               "lock_code": code_at(trace, written + lock_s),
               "lock_vtune_v": float(np.interp(written + lock_s, trace.time, trace.vtune))}
    return figures, trace, written
