import numpy as np
import pytest

import cycles

PS = 1e-12
NS = 1e-9
F_TANK = 6.0e9
PERIOD = 4 * NS
VDD = 1.2


def tank(phase_delay=20 * PS, swing=0.3):
    t = np.arange(0.0, 2 * NS, 1 * PS)
    side = swing * np.sin(2 * np.pi * F_TANK * (t - phase_delay))
    return t, {"tp": VDD + side, "tn": VDD - side}


def run_axis():
    """Time axis of a ten-cycle run and its eleven ref edges, 5 ns after the start."""
    t = np.linspace(0.0, 50 * NS, 5001)
    return t, 5 * NS + np.arange(11) * PERIOD


def c1_run(t, move):
    """C1 that charges up to 0.6 V before the first ref edge, moves by move over the run, then jumps."""
    return np.interp(t, [0.0, 5 * NS, 45 * NS, 50 * NS], [0.5, 0.6, 0.6 + move, 0.7])


# TANK EDGES

def test_tank_edges_are_rising_crossings_of_tp_less_tn():
    t, wave = tank()
    edges = cycles.tank_edges(t, wave)
    assert edges[:2] == pytest.approx([20 * PS, 20 * PS + 1 / F_TANK], abs=0.05 * PS)
    swapped = {"tp": wave["tn"], "tn": wave["tp"]}
    assert cycles.tank_edges(t, swapped)[0] == pytest.approx(20 * PS + 0.5 / F_TANK, abs=0.05 * PS)


def test_tank_edges_refuse_a_dead_or_garbled_tank():
    t, wave = tank(swing=0.0)
    with pytest.raises(ValueError, match="no rising"):
        cycles.tank_edges(t, wave)
    t, wave = tank()
    wave["tp"][100] = np.nan
    with pytest.raises(ValueError):
        cycles.tank_edges(t, wave)


# COUNT ERROR

def count_run():
    tank_edges = np.arange(-2, 24 * 10 + 30) / F_TANK + 10 * PS
    ref_times = np.arange(11) * PERIOD
    offsets = np.full(11, 50 * PS)
    return tank_edges, ref_times, offsets


def test_fb_period_counts_follow_the_fb_edges_not_the_ref_edges():
    tank_edges, ref_times, offsets = count_run()
    assert list(cycles.fb_period_counts(tank_edges, ref_times, offsets)) == [24] * 10
    offsets[5] += 1 / F_TANK
    assert list(cycles.fb_period_counts(tank_edges, ref_times, offsets)) == [24] * 4 + [25, 23] + [24] * 4
    offsets[5] -= 2 / F_TANK
    assert list(cycles.fb_period_counts(tank_edges, ref_times, offsets)) == [24] * 4 + [23, 25] + [24] * 4


def test_fb_period_counts_refuse_missing_periods_or_offsets():
    tank_edges, ref_times, offsets = count_run()
    with pytest.raises(ValueError, match="expected 10"):
        cycles.fb_period_counts(tank_edges, ref_times[:10], offsets[:10])
    with pytest.raises(ValueError):
        cycles.fb_period_counts(tank_edges, ref_times, offsets[:10])


# CORRECTION OF C1

@pytest.mark.parametrize("start, move", [(50 * PS, 20e-3), (-50 * PS, -20e-3)])
def test_c1_correction_is_positive_when_c1_moves_against_the_start(start, move):
    t, ref_times = run_axis()
    c1_start, correction = cycles.c1_correction(t, c1_run(t, move), ref_times, start)
    assert c1_start == pytest.approx(0.6)
    assert correction == pytest.approx(20e-3)
    assert cycles.c1_correction(t, c1_run(t, -move), ref_times, start)[1] == pytest.approx(-20e-3)


def test_c1_correction_refuses_missing_or_garbled_input():
    t, ref_times = run_axis()
    c1 = c1_run(t, 20e-3)
    with pytest.raises(ValueError, match="no direction"):
        cycles.c1_correction(t, c1, ref_times, 0.0)
    with pytest.raises(ValueError, match="one ref edge"):
        cycles.c1_correction(t, c1, ref_times[:1], 50 * PS)
    with pytest.raises(ValueError, match="outside"):
        cycles.c1_correction(t, c1, ref_times + 10 * NS, 50 * PS)
    c1[2000] = np.nan
    with pytest.raises(ValueError, match="finite"):
        cycles.c1_correction(t, c1, ref_times, 50 * PS)


# SUPPLY POWER

def test_supply_power_over_the_ref_edges_from_the_source_current():
    t, ref_times = run_axis()
    supply = np.where((t >= ref_times[0]) & (t <= ref_times[-1]), -10e-3, -50e-3)
    assert cycles.supply_power(t, supply, VDD, ref_times) == pytest.approx(12e-3, rel=1e-3)
    with pytest.raises(ValueError, match="absorbs"):
        cycles.supply_power(t, -supply, VDD, ref_times)


def test_supply_power_refuses_missing_edges_or_current():
    t, ref_times = run_axis()
    with pytest.raises(ValueError):
        cycles.supply_power(t, np.full(t.size, -10e-3), VDD, [])
    with pytest.raises(ValueError):
        cycles.supply_power(t, np.full(t.size - 1, -10e-3), VDD, ref_times)


# ONE PROBE

def test_retimed_edges_scale_the_time_after_the_release():
    # 8 ns after the release at 6.004 GHz is 8.005333 ns at 6.000 GHz
    edges = cycles.retimed_edges([13e-9, 17e-9], 6.004e9, 6.0e9)
    assert edges == pytest.approx([5e-9 + 8e-9 * 6.004 / 6.0, 5e-9 + 12e-9 * 6.004 / 6.0], rel=1e-12)
    # a slower probe moves the edges earlier, and twice the frequency halves the time after the release
    assert cycles.retimed_edges([13e-9], 5.996e9, 6.0e9)[0] < 13e-9
    assert cycles.retimed_edges([13e-9], 6e9, 12e9)[0] == pytest.approx(9e-9)


def test_retimed_edges_refuse_garbled_input():
    with pytest.raises(ValueError):
        cycles.retimed_edges([], 6e9, 6e9)
    with pytest.raises(ValueError):
        cycles.retimed_edges([4e-9, 13e-9], 6e9, 6e9)
    with pytest.raises(ValueError):
        cycles.retimed_edges([13e-9], 0.0, 6e9)
    with pytest.raises(ValueError):
        cycles.retimed_edges([13e-9], 6e9, np.nan)


def test_open_loop_frequency_stops_at_the_pfd_release():
    time = np.linspace(0, 20e-9, 200001)
    # 6.0 GHz until 15 ns, then 6.3 GHz
    phase = np.where(time < 15e-9, 6.0e9 * time, 6.0e9 * 15e-9 + 6.3e9 * (time - 15e-9))
    wave = {"tp": 0.5 * np.sin(2 * np.pi * phase), "tn": -0.5 * np.sin(2 * np.pi * phase)}
    assert cycles.open_loop_frequency(time, wave, 15e-9) == pytest.approx(6.0e9, rel=1e-5)
    assert cycles.open_loop_frequency(time, wave, 20e-9) > 6.05e9
    with pytest.raises(ValueError):
        cycles.open_loop_frequency(time, wave, 8.1e-9)
