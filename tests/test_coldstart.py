import numpy as np
import pytest

import coldstart
from cosim_deck import Trace


def trace_with(state, band, lock, sample=4e-9):
    count = len(state)
    zeros = np.zeros(count, dtype=bool)
    return Trace(time=np.arange(count) * sample, vtune=np.full(count, 0.6), c1=np.full(count, 0.6),
                 temperature=np.full(count, 27.0), phase_error=np.zeros(count), band=np.asarray(band),
                 state=np.asarray(state), rdata=np.zeros(count, dtype=int), trim=np.full(count, 2),
                 lock=np.asarray(lock, dtype=bool), cal_fail=zeros, bias_en=zeros, vco_en=zeros, div_en=zeros,
                 pfd_en=zeros, preset=zeros, pe_flag=zeros, win_hi=zeros, win_lo=zeros, vdd=1.2, ref_period=4e-9)


def test_lock_time_runs_from_the_write_to_the_first_lock_sample():
    lock = [0] * 10 + [1] * 5
    trace = trace_with([5] * 15, [14] * 15, lock)
    assert coldstart.lock_time(trace, 6e-9) == pytest.approx(34e-9)
    assert coldstart.lock_time(trace, 14e-9) == pytest.approx(26e-9)


def test_lock_time_refuses_no_lock_or_a_lock_before_the_write():
    with pytest.raises(ValueError, match="no lock"):
        coldstart.lock_time(trace_with([4] * 15, [14] * 15, [0] * 15), 6e-9)
    with pytest.raises(ValueError, match="before"):
        coldstart.lock_time(trace_with([5] * 15, [14] * 15, [1] * 15), 6e-9)
    # a lock that came and went before the write does not count
    with pytest.raises(ValueError, match="no lock"):
        coldstart.lock_time(trace_with([5] * 15, [14] * 15, [1] * 3 + [0] * 12), 20e-9)


def test_search_end_code_is_the_band_entering_acquire():
    state = [0, 1, 2, 3, 3, 3, 4, 4, 5, 5]
    band = [0, 16, 16, 24, 20, 21, 21, 22, 22, 22]
    trace = trace_with(state, band, [0] * 8 + [1] * 2)
    assert coldstart.search_end_code(trace) == 21
    assert coldstart.code_at(trace, 8 * 4e-9) == 22
    with pytest.raises(ValueError):
        coldstart.code_at(trace, 1e-6)


def test_search_end_code_refuses_a_run_without_the_step():
    with pytest.raises(ValueError, match="SEARCH"):
        coldstart.search_end_code(trace_with([0, 1, 2, 4, 4], [0, 16, 16, 16, 16], [0] * 5))
    with pytest.raises(ValueError, match="SEARCH"):
        coldstart.search_end_code(trace_with([3, 3, 3, 3, 3], [16] * 5, [0] * 5))
