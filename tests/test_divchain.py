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
