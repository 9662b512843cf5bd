from pathlib import Path

import numpy as np
import pytest

import measure
import simrun

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12


def clock(delay=0.0, period=4e-9, edge=50e-12, cycles=10, step=5e-12, vdd=1.2):
    """Trapezoidal clock, 50% duty, rising edges centred at delay + edge/2 + k period."""
    t = np.arange(0.0, cycles * period, step)
    phase = np.mod(t - delay, period)
    high = period / 2
    v = np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)
    return t, vdd * v


# EDGES AND FREQUENCY

def test_crossings_find_both_edges_at_mid_swing():
    t, v = clock(delay=37 * PS)
    rising = measure.crossings(t, v, 0.6)
    falling = measure.crossings(t, v, 0.6, rising=False)
    assert rising[:3] == pytest.approx([62 * PS, 4062 * PS, 8062 * PS], abs=0.01 * PS)
    assert falling[0] == pytest.approx(2062 * PS, abs=0.01 * PS)


def test_frequency_of_a_six_gigahertz_sine_on_uneven_steps():
    rng = np.random.default_rng(7)
    t = np.cumsum(rng.uniform(1.0, 5.0, 20000)) * PS
    v = 0.3 * np.sin(2 * np.pi * 6.0e9 * t)
    assert measure.frequency(t, v, 0.0, t_from=5e-9) == pytest.approx(6.0e9, rel=1e-5)


# PHASE ERROR

def test_edge_offsets_sign_follows_the_lagging_clock():
    t, ref = clock()
    fb_t, fb = clock(delay=37 * PS)
    ref_edges = measure.crossings(t, ref, 0.6)
    fb_edges = measure.crossings(fb_t, fb, 0.6)
    assert measure.edge_offsets(ref_edges, fb_edges) == pytest.approx(np.full(10, 37 * PS), abs=0.01 * PS)
    assert measure.edge_offsets(fb_edges, ref_edges) == pytest.approx(np.full(10, -37 * PS), abs=0.01 * PS)


def test_edge_offsets_pair_each_fb_edge_once():
    ref = np.arange(6) * 4e-9
    fb = np.delete(ref + 40 * PS, 2)
    times, offsets = measure.edge_pairs(ref, fb)
    assert times == pytest.approx(np.delete(ref, 2))
    assert offsets == pytest.approx(np.full(5, 40 * PS))


def test_settled_window_takes_the_last_values():
    tail = np.array([3.0, -12.0, 5.0])
    early = np.array([300.0, -200.0])
    assert measure.settled_window(np.concatenate((early, tail)), count=3) == (12.0, 17.0)
    assert measure.settled_window(np.concatenate((early, -tail[::-1])), count=3) == (12.0, 17.0)
    with pytest.raises(ValueError):
        measure.settled_window(tail, count=20)


# CYCLE COUNTS

def test_cycle_counts_find_a_missing_oscillator_edge():
    osc = np.arange(-2, 24 * 5 + 2) / 6.0e9 + 10 * PS
    fb = np.arange(6) * 4e-9
    assert list(measure.cycle_counts(osc, fb)) == [24] * 5
    assert list(measure.cycle_counts(np.delete(osc, 30), fb)) == [24, 23, 24, 24, 24]


def test_count_error_picks_the_largest_difference_in_either_order():
    assert measure.count_error([24, 26, 23]) == 2
    assert measure.count_error([23, 26, 24][::-1]) == 2
    assert measure.count_error([22, 25]) == 2
    assert measure.count_error([25, 22]) == 2
    assert measure.count_error([12, 12], ratio=12) == 0


# POWER AND TONES

def test_average_power_over_a_window_inside_the_data():
    t = np.linspace(0.0, 10e-9, 1001)
    current = np.where(t < 5e-9, 0.0, 20e-3)
    assert measure.average_power(t, current, 1.2, 2.5e-9, 7.5e-9) == pytest.approx(12e-3, rel=5e-3)
    assert measure.average_power(t, current, np.full(t.size, 1.2), 5e-9, 10e-9) == pytest.approx(24e-3)
    with pytest.raises(ValueError, match="absorbs"):
        measure.average_power(t, -current, 1.2, 0.0, 10e-9)
    with pytest.raises(ValueError, match="outside"):
        measure.average_power(t, current, 1.2, 5e-9, 11e-9)


def test_tone_amplitude_separates_the_reference_tone_from_its_harmonic():
    rng = np.random.default_rng(3)
    t = np.cumsum(rng.uniform(2.0, 20.0, 6000)) * PS
    v = 0.6 + 3e-3 * np.sin(2 * np.pi * 250e6 * t + 0.4) + 10e-3 * np.cos(2 * np.pi * 500e6 * t)
    assert measure.tone_amplitude(t, v, 250e6, 10e-9, 10) == pytest.approx(3e-3, rel=0.01)
    assert measure.tone_amplitude(t, v, 500e6, 10e-9, 10) == pytest.approx(10e-3, rel=0.01)
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, 250e6, 10e-9, 2.5)


def test_spur_dbc_from_a_millivolt_tone():
    assert measure.spur_dbc(1e-3, 190e6, 250e6) == pytest.approx(-68.40, abs=0.01)
    with pytest.raises(ValueError):
        measure.spur_dbc(0.0, 190e6, 250e6)


# ZEROS AND WORST CASES

def test_zero_crossing_for_either_slope():
    offsets = np.array([-60.0, -30.0, 0.0, 30.0, 60.0])
    assert measure.zero_crossing(offsets, 2.0 * (offsets - 17.0)) == pytest.approx(17.0)
    assert measure.zero_crossing(offsets, -(offsets + 41.0)) == pytest.approx(-41.0)
    with pytest.raises(ValueError, match="one sign"):
        measure.zero_crossing(offsets, offsets + 100.0)
    with pytest.raises(ValueError, match="more than once"):
        measure.zero_crossing(offsets, np.array([1.0, -1.0, 1.0, 2.0, 3.0]))


def test_worst_in_both_orders():
    assert measure.worst([3.0, -7.0, 5.0]) == -7.0
    assert measure.worst([5.0, -7.0, 3.0][::-1]) == -7.0
    assert measure.worst([-50.0, -42.0], key=lambda value: value) == -42.0
    assert measure.worst([-42.0, -50.0], key=lambda value: value) == -42.0


# GARBLED INPUT

@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
    ([[0.0, 1.0]], [[0.0, 1.0]]),
    (["a", "b"], [0.0, 1.0]),
])
def test_garbled_waveforms_are_refused(t, v):
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.5)
    with pytest.raises(ValueError):
        measure.average_power(t, v, 1.2, 0.0, 1.0)


def test_edges_pass_increasing_times_and_refuse_the_rest():
    assert measure.edges([1e-9, 5e-9, 9e-9], "ref edges") == pytest.approx([1e-9, 5e-9, 9e-9])
    for garbled in ([], [1e-9, np.nan], [5e-9, 1e-9], [1e-9, 1e-9], [[1e-9, 5e-9]], ["x"]):
        with pytest.raises(ValueError):
            measure.edges(garbled, "ref edges")


def test_unmeasurable_inputs_are_refused():
    with pytest.raises(ValueError, match="no rising"):
        measure.crossings([0.0, 1.0, 2.0], [0.0, 0.1, 0.2], 0.6)
    with pytest.raises(ValueError, match="need two"):
        measure.frequency([0.0, 1.0, 2.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        measure.edge_offsets([], [1.0])
    with pytest.raises(ValueError):
        measure.cycle_counts([0.0, 1.0], [5.0, 9.0])
    with pytest.raises(ValueError):
        measure.count_error([])
    with pytest.raises(ValueError):
        measure.worst([])


def test_a_garbled_data_file_fails_to_load():
    with pytest.raises(ValueError):
        simrun.read_wrdata(CASES / "garbled.wrdata", 1)


# SAVED VECTORS

def test_save_line_names_each_vector_of_the_expressions_once():
    line = simrun.save_line("v(tp)-v(tn)", "v(TP)", "i(Vdd_core)", "@n.xpump.xpupout.nsg13_lv_pmos[ids]",
                            "abs(v(xcore.gate) - v(tn))")
    assert line == "save v(tp) v(tn) i(Vdd_core) @n.xpump.xpupout.nsg13_lv_pmos[ids] v(xcore.gate)"


def test_save_line_refuses_an_expression_without_a_vector():
    with pytest.raises(simrun.SimulationError):
        simrun.save_line("v(tp)", "abs(0 - 1)")
    with pytest.raises(simrun.SimulationError):
        simrun.save_line("")
