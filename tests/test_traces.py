from types import SimpleNamespace

import numpy as np
import pytest

import traces

SAMPLE = 4e-9
PERIOD = 4e-9


def trace(samples=200, **signals):
    """Synthetic trace on a 4 ns grid, every flag low and every code 0 unless given."""
    time = np.arange(samples) * SAMPLE
    fields = {name: np.zeros(samples, dtype=bool) for name in traces.FLAGS}
    fields.update({name: np.zeros(samples, dtype=int) for name in traces.CODES})
    fields.update(time=time, vtune=np.full(samples, 0.6), c1=np.full(samples, 0.6),
                  temperature=np.full(samples, 27.0), phase_error=np.zeros(samples),
                  vdd=1.2, ref_period=PERIOD, reads=[])
    for name, value in signals.items():
        fields[name] = value
    return SimpleNamespace(**fields)


def steps(samples, changes, start=0, dtype=int):
    """Piecewise constant signal: start, then each (sample index, value) from that index on."""
    values = np.full(samples, start, dtype=dtype)
    for index, value in changes:
        values[index:] = value
    return values


# LOCK

def test_lock_time_counts_from_the_event_to_the_rise():
    run = trace(lock=steps(200, [(150, True), (170, False), (180, True)], start=False, dtype=bool))
    assert traces.lock_time(run, 40 * SAMPLE) == pytest.approx(110 * SAMPLE)
    assert traces.lock_time(run, 175 * SAMPLE) == pytest.approx(5 * SAMPLE)


def test_lock_time_refuses_a_lock_already_high_or_never_rising():
    run = trace(lock=steps(200, [(150, True)], start=False, dtype=bool))
    with pytest.raises(ValueError, match="already high"):
        traces.lock_time(run, 160 * SAMPLE)
    with pytest.raises(ValueError, match="never rises"):
        traces.lock_time(trace(), 10 * SAMPLE)


def test_lock_drops_count_falls_after_the_time_only():
    lock = steps(200, [(20, True), (40, False), (60, True), (120, False), (130, True), (150, False)],
                 start=False, dtype=bool)
    run = trace(lock=lock)
    assert traces.lock_drops(run, 0.0) == 3
    assert traces.lock_drops(run, 100 * SAMPLE) == 2
    assert traces.lock_drops(run, 100 * SAMPLE, 140 * SAMPLE) == 1
    assert traces.lock_drop_times(run, 100 * SAMPLE) == pytest.approx([120 * SAMPLE, 150 * SAMPLE])
    # a rise is not a drop
    assert traces.lock_drops(run, 125 * SAMPLE, 140 * SAMPLE) == 0


# BAND

def test_band_steps_and_their_sizes_in_both_directions():
    band = steps(200, [(30, 16), (50, 17), (90, 15), (160, 16)])
    run = trace(band=band)
    assert traces.band_changes(run, 40 * SAMPLE) == [(50 * SAMPLE, 16, 17), (90 * SAMPLE, 17, 15),
                                                      (160 * SAMPLE, 15, 16)]
    assert traces.band_steps(run, 40 * SAMPLE) == 3
    assert traces.band_step_sizes(run, 40 * SAMPLE) == [1, -2, 1]
    assert traces.band_step_sizes(run, 0.0, 60 * SAMPLE) == [16, 1]
    assert traces.band_at(run, 89 * SAMPLE) == 17
    assert traces.band_at(run, 90 * SAMPLE) == 15


def test_band_refuses_codes_beyond_the_bank():
    with pytest.raises(ValueError, match="0 to 31"):
        traces.band_steps(trace(band=steps(200, [(10, 32)])), 0.0)
    with pytest.raises(ValueError, match="whole numbers"):
        traces.band_steps(trace(band=np.full(200, 16.5)), 0.0)


# SEQUENCE

def sequence():
    """IDLE, a search, LOCKED, a restart through BIAS with band override, LOCKED again."""
    return steps(200, [(10, traces.BIAS), (20, traces.START), (25, traces.SEARCH), (60, traces.ACQUIRE),
                       (80, traces.LOCKED), (120, traces.BIAS), (130, traces.START), (135, traces.ACQUIRE),
                       (150, traces.LOCKED)])


def test_searches_count_one_per_sequence_through_bias():
    run = trace(state=sequence())
    assert traces.searches_started(run, 0.0) == 2
    assert traces.search_start_times(run, 0.0) == pytest.approx([10 * SAMPLE, 120 * SAMPLE])
    assert traces.searches_started(run, 90 * SAMPLE) == 1
    assert traces.searches_started(run, 125 * SAMPLE) == 0


def test_a_search_entered_from_acquire_counts_too():
    state = steps(200, [(10, traces.ACQUIRE), (50, traces.SEARCH), (90, traces.ACQUIRE)])
    assert traces.searches_started(trace(state=state), 0.0) == 1


def test_state_entries_and_bad_state_codes():
    run = trace(state=sequence())
    assert traces.state_entries(run, traces.LOCKED, 0.0) == pytest.approx([80 * SAMPLE, 150 * SAMPLE])
    assert traces.state_at(run, 79 * SAMPLE) == traces.ACQUIRE
    assert traces.state_at(run, 80 * SAMPLE) == traces.LOCKED
    with pytest.raises(ValueError, match="outside 0 to 6"):
        traces.searches_started(trace(state=steps(200, [(5, 7)])), 0.0)


def test_search_end_code_is_the_band_on_leaving_search():
    band = steps(200, [(10, 16), (30, 24), (40, 20), (50, 18), (55, 17)])
    run = trace(state=sequence(), band=band)
    assert traces.search_end_code(run, 0.0) == 17
    with pytest.raises(ValueError, match="no search ends"):
        traces.search_end_code(run, 70 * SAMPLE)


def test_search_decisions_are_the_band_changes_and_the_exit():
    band = steps(200, [(10, 16), (30, 24), (40, 20), (50, 18), (55, 17)])
    run = trace(state=sequence(), band=band)
    assert traces.search_decisions(run, 0.0) == pytest.approx([30 * SAMPLE, 40 * SAMPLE, 50 * SAMPLE,
                                                               55 * SAMPLE, 60 * SAMPLE])
    # a search that changes band only three times is not a five-bit search
    short = steps(200, [(10, 16), (30, 24), (40, 20), (50, 18)])
    with pytest.raises(ValueError, match="three times|3 times"):
        traces.search_decisions(trace(state=sequence(), band=short), 0.0)
    with pytest.raises(ValueError, match="no search starts"):
        traces.search_decisions(run, 70 * SAMPLE)


def test_search_trials_follow_the_bits_of_the_end_code():
    assert traces.search_trials(17) == [(16, True), (24, False), (20, False), (18, False), (17, True)]
    assert traces.search_trials(0) == [(16, False), (8, False), (4, False), (2, False), (1, False)]
    assert traces.search_trials(31) == [(16, True), (24, True), (28, True), (30, True), (31, True)]
    with pytest.raises(ValueError):
        traces.search_trials(32)


# CYCLE SLIPS

def locked_error(samples=400, offset=150e-12):
    rng = np.random.default_rng(3)
    return offset + 20e-12 * rng.standard_normal(samples)


def test_no_slip_in_a_noisy_lock_or_a_large_transient():
    error = locked_error()
    # a swing to 0.7 of a period that comes back is not a slip
    error[200:220] += 0.7 * PERIOD * np.sin(np.linspace(0, np.pi, 20))
    assert traces.cycle_slips(trace(400, phase_error=error), 100 * SAMPLE) == 0


@pytest.mark.parametrize("direction", [1, -1])
def test_one_slip_each_way_continuous(direction):
    error = locked_error()
    error[200:] += direction * PERIOD * np.clip(np.arange(200) / 30, 0, 1)
    found = traces.slip_times(trace(400, phase_error=error), 100 * SAMPLE)
    assert [d for _, d in found] == [direction]
    assert 215 * SAMPLE <= found[0][0] <= 230 * SAMPLE


@pytest.mark.parametrize("direction", [1, -1])
def test_one_slip_each_way_wrapped(direction):
    # the same slip seen edge to edge, folded into one period around zero
    error = locked_error()
    error[200:] += direction * PERIOD * np.clip(np.arange(200) / 30, 0, 1)
    wrapped = (error + PERIOD / 2) % PERIOD - PERIOD / 2
    found = traces.slip_times(trace(400, phase_error=wrapped), 100 * SAMPLE)
    assert [d for _, d in found] == [direction]


def test_a_slip_and_its_return_count_two_and_only_inside_the_window():
    error = locked_error()
    error[150:] += PERIOD * np.clip(np.arange(250) / 20, 0, 1)
    error[300:] -= PERIOD * np.clip(np.arange(100) / 20, 0, 1)
    run = trace(400, phase_error=error)
    assert [d for _, d in traces.slip_times(run, 100 * SAMPLE)] == [1, -1]
    assert traces.cycle_slips(run, 100 * SAMPLE, 250 * SAMPLE) == 1
    assert traces.cycle_slips(run, 250 * SAMPLE) == 1


def test_two_periods_in_one_run_count_two():
    error = locked_error()
    error[200:] += 2 * PERIOD * np.clip(np.arange(200) / 60, 0, 1)
    assert traces.cycle_slips(trace(400, phase_error=error), 100 * SAMPLE) == 2


def test_slips_refuse_a_garbled_error():
    error = locked_error()
    error[250] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        traces.cycle_slips(trace(400, phase_error=error), 100 * SAMPLE)
    with pytest.raises(ValueError, match="shape"):
        traces.cycle_slips(trace(400, phase_error=locked_error(300)), 100 * SAMPLE)
    with pytest.raises(ValueError, match="reference period"):
        traces.cycle_slips(trace(400, phase_error=locked_error(), ref_period=-4e-9), 100 * SAMPLE)
    with pytest.raises(ValueError, match="no locked error"):
        traces.cycle_slips(trace(400, phase_error=locked_error()), 0.0)


# REGISTERS

def test_reads_against_expected_values_with_a_mask():
    run = trace(reads=[(1e-7, 0, 0x29), (2e-7, 2, 0x0D), (3e-7, 3, 17)])
    assert traces.read_mismatches(run, [(0, 0x29), (2, 0x0D, 0x1F), (3, 17)]) == []
    assert traces.read_mismatches(run, [(0, 0x28), (2, 0x05, 0x07), (3, 16)]) == [(1e-7, 0, 0x29, 0x28),
                                                                                  (3e-7, 3, 17, 16)]
    # bits outside the mask are free
    assert traces.read_mismatches(run, [(0, 0x29), (2, 0x05, 0x07), (3, 17)]) == []


def test_reads_refuse_missing_or_garbled_entries():
    run = trace(reads=[(1e-7, 0, 0x29)])
    with pytest.raises(ValueError, match="1 reads, 2 expected"):
        traces.read_mismatches(run, [(0, 0x29), (1, 0x10)])
    with pytest.raises(ValueError, match="address"):
        traces.read_mismatches(run, [(1, 0x29)])
    with pytest.raises(ValueError, match="not a byte"):
        traces.read_mismatches(trace(reads=[(1e-7, 0, 300)]), [(0, 0x29)])
    with pytest.raises(ValueError, match="not a byte"):
        traces.read_mismatches(trace(reads=[(1e-7, 0, None)]), [(0, 0x29)])
    with pytest.raises(ValueError, match="no expected"):
        traces.read_mismatches(run, [])


# GARBLED TRACES

def test_empty_or_unordered_traces_are_refused():
    with pytest.raises(ValueError, match="two or more"):
        traces.lock_drops(trace(0), 0.0)
    run = trace()
    run.time = run.time[::-1]
    with pytest.raises(ValueError, match="strictly increasing"):
        traces.band_steps(run, 0.0)
    with pytest.raises(ValueError, match="no lock"):
        traces.lock_drops(SimpleNamespace(time=np.arange(5.0)), 0.0)
    with pytest.raises(ValueError, match="other than 0 and 1"):
        traces.lock_drops(trace(lock=np.full(200, 2)), 0.0)
    with pytest.raises(ValueError, match="outside the trace"):
        traces.lock_drops(trace(), 0.0, 1.0)
    with pytest.raises(ValueError, match="empty window"):
        traces.lock_drops(trace(), 1.0)
