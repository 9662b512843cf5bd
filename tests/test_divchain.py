import numpy as np
import pytest

import divchain
import measure

PS = 1e-12
F_IN = 6.0e9
VDD = 1.2
STEP = 0.5 * PS


def toggle(t, events, low, high, edge=20 * PS):
    """Square wave that flips at each event time, starting low, with linear edges."""
    v = np.zeros_like(t)
    for k, when in enumerate(events):
        v += np.clip((t - when) / edge, 0, 1) * (1 if k % 2 == 0 else -1)
    return low + (high - low) * v


def chain(half_delay=50 * PS, quarter_delay=42 * PS, clock_delay=160 * PS, fb_delay=180 * PS,
          half_on_rising=False):
    """Synthetic chain: each divider flips after a tank or half-rate crossing plus its delay."""
    period = 1 / F_IN
    t = np.arange(0.0, 30e-9, STEP)
    tank = 0.6 * np.sin(2 * np.pi * F_IN * t)
    tank_edges = measure.crossings(t, tank, 0.0, rising=half_on_rising)
    half = toggle(t, tank_edges + half_delay, -0.5, 0.5)
    half_fall = measure.crossings(t, half, 0.0, rising=False)
    quarter = toggle(t, half_fall + quarter_delay, -0.5, 0.5)
    quarter_rise = measure.crossings(t, quarter, 0.0)
    clock = toggle(t, np.sort(np.concatenate([quarter_rise, measure.crossings(t, quarter, 0.0, rising=False)]))
                   + clock_delay, 0.0, VDD)
    clock_rise = measure.crossings(t, clock, VDD / 2)
    fb_events = []
    for k in range(0, clock_rise.size - 3, 6):
        fb_events += [clock_rise[k] + fb_delay, clock_rise[k + 3] + fb_delay]
    fb = toggle(t, np.array(fb_events), 0.0, VDD)
    return t, tank, half, quarter, clock, fb, period


def test_traced_delay_adds_half_a_cycle_and_each_stage():
    t, tank, half, quarter, clock, fb, period = chain()
    delay, start = divchain.traced_delay(t, tank, half, quarter, clock, fb, VDD)
    expected = period / 2 + (50 + 42 + 160 + 180) * PS + 4 * 10 * PS
    assert delay == pytest.approx(expected, abs=0.5 * PS)
    assert np.sin(2 * np.pi * F_IN * start) == pytest.approx(0.0, abs=1e-3)


def test_traced_delay_follows_a_longer_stage():
    t, tank, half, quarter, clock, fb, period = chain(clock_delay=400 * PS)
    delay, _ = divchain.traced_delay(t, tank, half, quarter, clock, fb, VDD)
    assert delay == pytest.approx(period / 2 + (50 + 42 + 400 + 180 + 40) * PS, abs=0.5 * PS)


def test_traced_delay_reads_a_divider_on_the_wrong_edge_as_later():
    t, tank, half, quarter, clock, fb, period = chain(half_on_rising=True)
    delay, _ = divchain.traced_delay(t, tank, half, quarter, clock, fb, VDD)
    assert delay == pytest.approx(period + (50 + 42 + 160 + 180 + 40) * PS, abs=0.5 * PS)


def test_traced_delay_refuses_a_chain_without_fb_edges():
    t, tank, half, quarter, clock, _, _ = chain()
    with pytest.raises(ValueError, match="no rising crossing"):
        divchain.traced_delay(t, tank, half, quarter, clock, np.zeros_like(t), VDD)


def test_traced_delay_refuses_garbled_input():
    t, tank, half, quarter, clock, fb, _ = chain()
    garbled = tank.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError):
        divchain.traced_delay(t, garbled, half, quarter, clock, fb, VDD)
    with pytest.raises(ValueError):
        divchain.traced_delay(t, tank, half, quarter, clock, fb, "1.2 V")


def test_division_ratio_counts_tank_cycles_per_fb_period():
    tank_edges = np.arange(200) / F_IN
    fb_edges = tank_edges[10:200:24] + 5 * PS
    assert divchain.division_ratio(tank_edges, fb_edges) == 24
    assert divchain.division_ratio(tank_edges, tank_edges[10:200:12] + 5 * PS) == 12


@pytest.mark.parametrize("periods", [(24, 23), (23, 24)])
def test_division_ratio_refuses_unequal_periods_in_either_order(periods):
    tank_edges = np.arange(200) / F_IN
    marks = np.cumsum((10,) + periods)
    with pytest.raises(ValueError, match="unequal"):
        divchain.division_ratio(tank_edges, tank_edges[marks] + 5 * PS)


def test_division_ratio_refuses_missing_edges():
    with pytest.raises(ValueError):
        divchain.division_ratio(np.arange(200) / F_IN, np.array([1e-9]))
    with pytest.raises(ValueError):
        divchain.division_ratio([], [1e-9, 5e-9])


def test_division_ratio_holds_when_fb_lands_on_a_tank_edge():
    tank_edges = np.arange(200) / F_IN
    fb_edges = tank_edges[10:200:24] + np.array([3, -2, 2, -3, 1, -1, 2, -2, 0])[:8] * PS
    assert divchain.division_ratio(tank_edges, fb_edges) == 24


def test_division_ratio_refuses_a_period_between_whole_counts():
    tank_edges = np.arange(200) / F_IN
    fb_edges = np.array([10, 34, 58.5]) / F_IN
    with pytest.raises(ValueError, match="not whole"):
        divchain.division_ratio(tank_edges, fb_edges)


# DIV6 FROM AN ILLEGAL STATE

CLOCK = 1 / 1.5e9


def ring_edges(out_clocks, clocks=31, delay=200 * PS):
    """Clock edges from half a period in, and output edges launched by the given clock numbers."""
    clock = (np.arange(clocks) + 0.5) * CLOCK
    return clock, clock[np.asarray(out_clocks) - 1] + delay


@pytest.mark.parametrize("out_clocks, settled", [
    ([1, 5, 11, 17, 23, 29], 5),   # 010 to 001, then the legal loop
    ([2, 6, 12, 18, 24, 30], 6),   # 101 to 010 to 001
    ([6, 12, 18, 24, 30], 6),      # legal start from reset
])
def test_settling_clocks_counts_to_the_first_regular_period(out_clocks, settled):
    clock, out = ring_edges(out_clocks)
    assert divchain.settling_clocks(clock, out) == settled


def test_clocks_per_period_gives_the_launching_clock_and_period():
    clock, out = ring_edges([1, 5, 11, 17])
    index, periods = divchain.clocks_per_period(clock, out)
    assert index.tolist() == [1, 5, 11, 17]
    assert periods.tolist() == [4, 6, 6]


def test_settling_clocks_waits_for_the_last_irregular_period():
    clock, out = ring_edges([1, 7, 14, 20, 26, 32, 38], clocks=40)
    assert divchain.settling_clocks(clock, out, limit=20) == 14
    with pytest.raises(ValueError, match="beyond 12"):
        divchain.settling_clocks(clock, out)


def test_settling_clocks_refuses_the_two_state_loop():
    clock, out = ring_edges(list(range(1, 31, 2)))
    with pytest.raises(ValueError, match="division by 6"):
        divchain.settling_clocks(clock, out)


def test_settling_clocks_refuses_division_by_twelve():
    clock, out = ring_edges([1, 13, 25, 37, 49], clocks=55)
    with pytest.raises(ValueError, match="division by 6"):
        divchain.settling_clocks(clock, out)
    assert divchain.settling_clocks(clock, out, ratio=12) == 1


def test_settling_clocks_needs_three_regular_periods():
    clock, out = ring_edges([3, 9, 15], clocks=20)
    with pytest.raises(ValueError, match="fewer than 3"):
        divchain.settling_clocks(clock, out)


def test_settling_clocks_refuses_a_late_start():
    clock, out = ring_edges([13, 19, 25, 31], clocks=33)
    with pytest.raises(ValueError, match="clock 13, beyond 12"):
        divchain.settling_clocks(clock, out)


def test_settling_clocks_refuses_an_output_that_stops():
    clock, out = ring_edges([1, 5, 11, 17, 23], clocks=40)
    with pytest.raises(ValueError, match="no output edge"):
        divchain.settling_clocks(clock, out)


@pytest.mark.parametrize("garble", ["early", "double", "nan", "unsorted", "empty"])
def test_settling_clocks_refuses_garbled_edges(garble):
    clock, out = ring_edges([1, 5, 11, 17, 23, 29])
    if garble == "early":
        out = np.concatenate(([0.1 * CLOCK], out))
    elif garble == "double":
        out = np.sort(np.concatenate((out, [out[2] + 50 * PS])))
    elif garble == "nan":
        out[3] = np.nan
    elif garble == "unsorted":
        out[[2, 3]] = out[[3, 2]]
    else:
        out = np.array([])
    with pytest.raises(ValueError):
        divchain.settling_clocks(clock, out)


def clock_wave(runt=None):
    """1.5 GHz square clock at 1.2 V from 0.5 period in, with an optional runt pulse of that height."""
    t = np.arange(0.0, 10 * CLOCK, STEP * 10)
    phase = (t / CLOCK) % 1.0
    wave = np.where((phase >= 0.5) & (phase < 1.0), VDD, 0.0)
    if runt is not None:
        wave[(t > 4.1 * CLOCK) & (t < 4.2 * CLOCK)] = runt
    return t, wave


def test_full_swing_edges_finds_each_rising_edge():
    t, wave = clock_wave()
    edges = divchain.full_swing_edges(t, wave, VDD)
    assert edges.size == 10
    assert edges[0] == pytest.approx(0.5 * CLOCK, abs=10 * STEP)


@pytest.mark.parametrize("runt", [0.4, 0.75])
def test_full_swing_edges_refuses_a_runt(runt):
    t, wave = clock_wave(runt)
    with pytest.raises(ValueError, match="runts"):
        divchain.full_swing_edges(t, wave, VDD)


def test_state_at_reads_each_count_node():
    t = np.linspace(0, 1e-9, 11)
    counts = [np.full_like(t, VDD), np.zeros_like(t), np.linspace(0, VDD, 11)]
    assert divchain.state_at(t, counts, 0.9e-9, VDD) == (1, 0, 1)
    assert divchain.state_at(t, counts[::-1], 0.1e-9, VDD) == (0, 0, 1)
    with pytest.raises(ValueError, match="count3"):
        divchain.state_at(t, counts, 0.5e-9, VDD)
