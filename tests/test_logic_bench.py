from types import SimpleNamespace

import numpy as np
import pytest

import logic_bench
import traces

PERIOD = 4e-9


class LinearBank:
    """6.0 GHz at code 17.3 and 0.6 V, 0.51% lower per code, 190 MHz/V, 0.1% per volt of temp."""
    ratio = 24

    def frequency(self, code, vtune, temp_v=0.0):
        return 6.0e9 * (1 - 0.0051 * (code - 17.3)) * (1 + 1e-3 * temp_v) + 190e6 * (vtune - 0.6)

    def vtune_for(self, code, target_hz, temp_v=0.0, low=0.45, high=0.75):
        vtune = 0.6 + (target_hz - self.frequency(code, 0.6, temp_v)) / 190e6
        if not low <= vtune <= high:
            raise ValueError("outside")
        return vtune


# PLANNING

def test_trial_count_and_period_are_inverse():
    bank = LinearBank()
    # code 17.3 sits at 6.0 GHz, so 4 ns gives exactly 256 fb cycles
    assert logic_bench.trial_count(bank, 17.3, 0.6, 4e-9) == pytest.approx(256.0)
    assert logic_bench.trial_count(bank, 17.3, 0.6, 8e-9) == pytest.approx(512.0)
    period = logic_bench.period_for_count(bank, 16, 0.6, 256.5)
    assert logic_bench.trial_count(bank, 16, 0.6, period) == pytest.approx(256.5)
    # half a count more needs a longer period
    assert logic_bench.period_for_count(bank, 16, 0.6, 256.5) > logic_bench.period_for_count(bank, 16, 0.6, 255.5)
    with pytest.raises(ValueError):
        logic_bench.period_for_count(bank, 16, 0.6, -1)


def test_centre_code_takes_vtune_nearest_vmid():
    bank = LinearBank()
    code, vtune = logic_bench.centre_code(bank, 6.0e9, 0.6, 0.45, 0.75)
    # code 17 needs 0.6 - 9.2 MHz / 190 MHz/V, code 18 needs 0.6 + 21.4 / 190
    assert code == 17
    assert vtune == pytest.approx(0.6 - 6.0e9 * 0.0051 * 0.3 / 190e6)
    with pytest.raises(ValueError, match="no code"):
        logic_bench.centre_code(bank, 9e9, 0.6, 0.45, 0.75)


def test_window_levels_refuse_a_model_without_thresholds():
    model = SimpleNamespace(block_parameters={"window": {"lo_on": 0.396, "lo_off": 0.404, "hi_on": 0.803}})
    assert logic_bench.window_levels(model) == (0.396, 0.803)
    with pytest.raises(ValueError, match="window"):
        logic_bench.window_levels(SimpleNamespace(block_parameters={}))


def test_count_reads_fall_halfway_between_nominal_decisions():
    reads = logic_bench.count_reads(32e-9, PERIOD)
    assert len(reads) == 10
    assert [addr for _, addr in reads] == [logic_bench.COUNT_LOW, logic_bench.COUNT_HIGH] * 5
    first = 32e-9 + (82 + 278 + 139) * PERIOD
    assert reads[0][0] == pytest.approx(first)
    assert reads[2][0] - reads[0][0] == pytest.approx(278 * PERIOD)


# SEARCH CHECK ON A SYNTHETIC RUN

ENABLE = 8 * PERIOD
SEARCH_START = 90
DECISIONS = [SEARCH_START + 278 * (bit + 1) for bit in range(5)]


def search_trace(end_code, counts, samples=2000):
    """A search that ends at end_code, with count reads that return counts, one per trial."""
    time = np.arange(samples) * PERIOD
    state = np.zeros(samples, dtype=int)
    state[9:], state[73:], state[SEARCH_START:], state[DECISIONS[-1]:] = (traces.BIAS, traces.START,
                                                                         traces.SEARCH, traces.ACQUIRE)
    band = np.zeros(samples, dtype=int)
    trials = [trial for trial, _ in traces.search_trials(end_code)]
    band[9:] = trials[0]
    for bit in range(4):
        band[DECISIONS[bit]:] = trials[bit + 1]
    band[DECISIONS[-1]:] = end_code
    bounds = [d * PERIOD for d in DECISIONS] + [np.inf]
    reads = []
    for when, addr in logic_bench.count_reads(ENABLE, PERIOD):
        bit = max(k for k in range(5) if bounds[k] < when)
        value = counts[bit] & 0xFF if addr == logic_bench.COUNT_LOW else counts[bit] >> 8
        reads.append((when, addr, value))
    return SimpleNamespace(time=time, state=state, band=band, vtune=np.full(samples, 0.6),
                           temperature=np.full(samples, 27.0), reads=reads)


# L = 257.7, 247.3, 252.5, 255.1 and 256.4 at codes 16, 24, 20, 18 and 17
COUNTS = [258, 247, 252, 255, 256]


def judged(end_code, counts):
    case = logic_bench.Case("search")
    end = logic_bench.check_search(case, search_trace(end_code, counts), ENABLE, LinearBank(), PERIOD)
    return end, case.notes


def test_a_search_that_keeps_the_rule_passes():
    assert judged(17, COUNTS) == (17, [])


def test_a_count_of_256_cleared_is_caught():
    end, notes = judged(16, COUNTS)
    assert end == 16
    assert notes == ["bit 0: trial code 17 counted 256 and was cleared"]


def test_a_count_of_255_kept_is_caught():
    # the trials of end code 17 with bit 1 kept instead: 16, 24, 20, 18 kept, then 19 kept
    end, notes = judged(19, [258, 247, 252, 255, 254])
    assert "bit 1: trial code 18 counted 255 and was kept" in notes


def test_a_count_twice_the_model_is_caught():
    _, notes = judged(17, [516, 247, 252, 255, 256])
    assert notes == ["bit 4: trial code 16 counted 516, the model gives 257.70"]


def test_a_search_without_count_reads_fails():
    run = search_trace(17, COUNTS)
    run.reads = run.reads[:6]
    case = logic_bench.Case("search")
    assert logic_bench.check_search(case, run, ENABLE, LinearBank(), PERIOD) is None
    assert len(case.notes) == 1 and "no count read" in case.notes[0]


def test_reads_checked_against_expected_values():
    run = SimpleNamespace(reads=[(1e-7, 0, 0x28), (2e-7, 1, 0x11), (5e-7, 2, 0x0D)])
    case = logic_bench.Case("registers")
    logic_bench.check_reads(case, run, [(0, 0x28), (1, 0x10)], 0.0, 3e-7)
    assert case.notes == ["address 1 read 0x11 at 0.200 us, expected 0x10"]
    logic_bench.check_reads(case, run, [(0, 0x28)], 0.0, 3e-7)
    assert "2 reads, 1 expected" in case.notes[-1]
