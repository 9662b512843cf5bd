import numpy as np
import pytest

import pump

PS = 1e-12
NS = 1e-9
FC = 1e-15
PERIOD = 4 * NS
VDD = 1.2


def ramp(t, start, width=20 * PS):
    return np.clip((t - start) / width, 0, 1)


def pulses(t, starts, width, edge=20 * PS):
    """Logic pulses of the given width from each start, with linear edges."""
    v = np.zeros_like(t)
    for start in starts:
        v += ramp(t, start, edge) - ramp(t, start + width, edge)
    return VDD * v


def staircase(cycles=7, per_cycle=1 * FC, start_step=20 * FC):
    """Filter charge that gains per_cycle in each pump pulse, with a large extra step in the first cycle."""
    t = np.arange(0.0, pump.FIRST_EDGE + cycles * PERIOD, 10 * PS)
    edges = pump.FIRST_EDGE + np.arange(cycles) * PERIOD
    charge = start_step * ramp(t, edges[0], 0.5 * NS)
    for edge in edges:
        charge += per_cycle * ramp(t, edge, 0.5 * NS)
    return t, charge, edges


# FILTER CHARGE

def test_filter_charge_weights_each_node_by_its_own_capacitor():
    charge = pump.filter_charge([0.5, 0.4], [0.7, 0.7], [0.6, 0.2])
    assert charge == pytest.approx([21.35e-12, 17.15e-12], rel=1e-9)


def test_filter_charge_refuses_nodes_of_unequal_length():
    with pytest.raises(ValueError):
        pump.filter_charge([0.5, 0.5, 0.5], [0.7, 0.7], [0.6, 0.6, 0.6])


# NET CHARGE PER CYCLE

def test_net_charge_per_cycle_leaves_out_the_first_cycle():
    t, charge, edges = staircase()
    assert pump.net_charge_per_cycle(t, charge, edges) == pytest.approx(1 * FC, rel=1e-6)
    assert pump.net_charge_per_cycle(t, -charge, edges) == pytest.approx(-1 * FC, rel=1e-6)
    assert pump.net_charge_per_cycle(t, charge, edges, skip=0) > 3 * FC


def test_net_charge_per_cycle_refuses_missing_or_garbled_data():
    t, charge, edges = staircase()
    garbled = charge.copy()
    garbled[300] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        pump.net_charge_per_cycle(t, garbled, edges)
    with pytest.raises(ValueError):
        pump.net_charge_per_cycle(t[::-1], charge, edges)
    with pytest.raises(ValueError, match="need 3"):
        pump.net_charge_per_cycle(t, charge, edges[:3])
    short = t < edges[3] - pump.SAMPLE_BEFORE_EDGE
    with pytest.raises(ValueError, match="need 3"):
        pump.net_charge_per_cycle(t[short], charge[short], edges)
    with pytest.raises(ValueError, match="need 2"):
        pump.net_charge_per_cycle(t, charge, edges[:2], readings=2)
    with pytest.raises(ValueError, match="two readings"):
        pump.net_charge_per_cycle(t, charge, edges, readings=1)


def test_net_charge_per_cycle_from_two_readings_is_one_cycle_of_charge():
    t, charge, edges = staircase()
    assert pump.net_charge_per_cycle(t, charge, edges[2:4], skip=0, readings=2) == pytest.approx(1 * FC, rel=1e-6)
    assert pump.net_charge_per_cycle(t, -charge, edges[2:4], skip=0, readings=2) == pytest.approx(-1 * FC, rel=1e-6)
    # the start cycle's step shows when it is not skipped
    assert pump.net_charge_per_cycle(t, charge, edges[:2], skip=0, readings=2) > 10 * FC


@pytest.mark.parametrize("change", ["nan", "swap", "empty"])
def test_net_charge_per_cycle_refuses_garbled_ref_edges(change):
    t, charge, edges = staircase()
    if change == "nan":
        edges[3] = np.nan
    elif change == "swap":
        edges[[2, 3]] = edges[[3, 2]]
    else:
        edges = edges[:0]
    with pytest.raises(ValueError):
        pump.net_charge_per_cycle(t, charge, edges)


def test_net_charge_per_cycle_is_not_biased_by_a_dropped_ref_edge():
    t, charge, edges = staircase()
    assert pump.net_charge_per_cycle(t, charge, np.delete(edges, 3)) == pytest.approx(1 * FC, rel=1e-6)


# MEAN OFFSET

def test_mean_offset_sign_follows_the_lagging_clock_after_the_first_cycle():
    ref = np.arange(6) * PERIOD
    fb = ref + np.array([120, 20, 20, 20, 20, 20]) * PS
    assert pump.mean_offset(ref, fb) == pytest.approx(20 * PS)
    assert pump.mean_offset(fb, ref) == pytest.approx(-20 * PS)


def test_mean_offset_refuses_too_few_or_garbled_edges():
    with pytest.raises(ValueError, match="need more than"):
        pump.mean_offset([0.0], [20 * PS])
    with pytest.raises(ValueError):
        pump.mean_offset([0.0, PERIOD, np.nan], [20 * PS, PERIOD + 20 * PS, 2 * PERIOD])


# BALANCE POINT

@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0], [1, 2, 0]])
def test_balance_point_in_any_order_of_offsets(order):
    offsets = np.array([-50, 50, 150]) * PS
    falling = -2e-6 * (offsets - 17 * PS)
    rising = 3e-6 * (offsets + 41 * PS)
    assert pump.balance_point(offsets[order], falling[order]) == pytest.approx(17 * PS)
    assert pump.balance_point(offsets[order], rising[order]) == pytest.approx(-41 * PS)


def test_balance_point_refuses_charges_of_one_sign():
    with pytest.raises(ValueError, match="one sign"):
        pump.balance_point([-50 * PS, 50 * PS], [1 * FC, 2 * FC])


@pytest.mark.parametrize("charges", [[1 * FC, -1 * FC], [1 * FC, 0.5 * FC, -1 * FC, 2 * FC]])
def test_balance_point_refuses_lists_of_unequal_length(charges):
    with pytest.raises(ValueError):
        pump.balance_point([-50 * PS, 20 * PS, 50 * PS], charges)


# DETRENDED CONTROL VOLTAGE

def test_detrended_removes_the_drift_and_keeps_the_ripple():
    t = np.arange(0.0, pump.FIRST_EDGE + 9 * PERIOD, 10 * PS)
    edges = pump.FIRST_EDGE + np.arange(9) * PERIOD
    ripple = 3e-3 * np.sin(2 * np.pi * (t - edges[0] + pump.SAMPLE_BEFORE_EDGE) / PERIOD)
    start = np.where(t < edges[1] - 0.5 * NS, 50e-3, 0.0)
    v = 0.6 + 2e6 * t + ripple + start
    held = pump.detrended(t, v, edges)
    later = t >= edges[1] - pump.SAMPLE_BEFORE_EDGE
    assert held[later] == pytest.approx(ripple[later], abs=1e-9)


def test_detrended_refuses_a_waveform_of_the_wrong_length():
    t = np.arange(0.0, 9 * PERIOD, 10 * PS)
    with pytest.raises(ValueError):
        pump.detrended(t, np.zeros(t.size - 1), pump.FIRST_EDGE + np.arange(8) * PERIOD)


def test_detrended_refuses_a_single_read():
    t = np.arange(0.0, 3 * PERIOD, 10 * PS)
    with pytest.raises(ValueError):
        pump.detrended(t, 0.6 + 2e6 * t, [pump.FIRST_EDGE, pump.FIRST_EDGE + PERIOD])


# PUMP TIMING

def timing_run(up_off=0.5 * NS, dn_off=0.6 * NS, opens=2.3 * NS, width=0.6 * NS, cycles=6):
    t = np.arange(0.0, pump.FIRST_EDGE + cycles * PERIOD, 10 * PS)
    edges = pump.FIRST_EDGE + np.arange(cycles) * PERIOD
    ref = pulses(t, edges, PERIOD / 2)
    up = pulses(t, edges, up_off)
    dn = pulses(t, edges + 50 * PS, dn_off - 50 * PS)
    sample = pulses(t, edges + opens, width)
    return t, ref, up, dn, sample


def test_pump_timing_from_the_later_pump_pulse_in_either_order():
    timing = pump.pump_timing(*timing_run(), VDD)
    assert timing["gap"] == pytest.approx(1.7 * NS, abs=0.1 * PS)
    assert timing["width"] == pytest.approx(0.6 * NS, abs=0.1 * PS)
    assert timing["opening"] == pytest.approx(2.3 * NS, abs=0.1 * PS)
    assert timing["end_margin"] == pytest.approx(1.1 * NS, abs=0.1 * PS)
    later_up = pump.pump_timing(*timing_run(up_off=0.7 * NS), VDD)
    assert later_up["gap"] == pytest.approx(1.6 * NS, abs=0.1 * PS)


def test_pump_timing_end_margin_follows_the_duty():
    early = pump.pump_timing(*timing_run(opens=1.6 * NS), VDD)
    late = pump.pump_timing(*timing_run(opens=2.4 * NS), VDD)
    assert early["end_margin"] == pytest.approx(1.8 * NS, abs=0.1 * PS)
    assert late["end_margin"] == pytest.approx(1.0 * NS, abs=0.1 * PS)
    assert early["gap"] == pytest.approx(1.0 * NS, abs=0.1 * PS)


def test_pump_timing_refuses_missing_or_garbled_pulses():
    t, ref, up, dn, sample = timing_run()
    with pytest.raises(ValueError, match="no rising"):
        pump.pump_timing(t, ref, up, dn, np.zeros_like(t), VDD)
    doubled = pulses(t, pump.FIRST_EDGE + np.arange(6) * PERIOD + 2.3 * NS, 0.2 * NS) \
        + pulses(t, pump.FIRST_EDGE + np.arange(6) * PERIOD + 3.0 * NS, 0.2 * NS)
    with pytest.raises(ValueError, match="one sampling pulse"):
        pump.pump_timing(t, ref, up, dn, doubled, VDD)
    up[50] = np.nan
    with pytest.raises(ValueError):
        pump.pump_timing(t, ref, up, dn, sample, VDD)


# PFD OVERLAP

def overlap_run(up_width, dn_width, cycles=6):
    t = np.arange(0.0, pump.FIRST_EDGE + cycles * PERIOD, 10 * PS)
    edges = pump.FIRST_EDGE + np.arange(cycles) * PERIOD
    ref = pulses(t, edges, PERIOD / 2)
    up = pulses(t, edges + 30 * PS, up_width)
    dn = pulses(t, edges + 30 * PS + up_width - dn_width, dn_width)
    return t, ref, up, dn


def test_overlap_is_the_shorter_pulse_in_either_order():
    assert pump.overlap(*overlap_run(0.55 * NS, 0.5 * NS), VDD) == pytest.approx(0.5 * NS, abs=0.1 * PS)
    assert pump.overlap(*overlap_run(0.5 * NS, 0.55 * NS), VDD) == pytest.approx(0.5 * NS, abs=0.1 * PS)


def test_overlap_refuses_missing_or_garbled_pulses():
    t, ref, up, dn = overlap_run(0.55 * NS, 0.5 * NS)
    with pytest.raises(ValueError):
        pump.overlap(t, ref, up, np.zeros_like(t), VDD)
    dn[40] = np.nan
    with pytest.raises(ValueError):
        pump.overlap(t, ref, up, dn, VDD)


# BALANCE SEGMENTS

def test_segment_offsets_hold_each_offset_after_a_start_cycle():
    assert pump.segment_offsets((-50 * PS, 50 * PS)) == [-50 * PS] + [-50 * PS] * pump.SEGMENT_CYCLES \
        + [50 * PS] * pump.SEGMENT_CYCLES


def balance_run():
    """A balance run's waveforms: -2 fC a cycle at -50 ps and 3 fC at +50 ps, after a 20 fC start."""
    cycles = 1 + 2 * pump.SEGMENT_CYCLES
    t = np.arange(0.0, pump.FIRST_EDGE + cycles * PERIOD + 0.2 * NS, 10 * PS)
    edges = pump.FIRST_EDGE + np.arange(cycles + 1) * PERIOD
    offsets = np.array(pump.segment_offsets((-50 * PS, 50 * PS)) + [0.0])
    per_cycle = np.where(offsets < 0, -2 * FC, 3 * FC)
    per_cycle[0] = 20 * FC
    charge = sum(q * ramp(t, edge, 0.5 * NS) for q, edge in zip(per_cycle, edges))
    return {"t": t, "c1": charge / pump.C1, "pump_out": np.zeros_like(t), "vtune": np.zeros_like(t),
            "ref_edges": edges, "fb_edges": edges + offsets}


def test_segment_results_give_each_segment_its_own_offset_and_charge():
    first, second = pump.segment_results(balance_run(), 2)
    assert first == pytest.approx((-50 * PS, -2 * FC), rel=1e-6)
    assert second == pytest.approx((50 * PS, 3 * FC), rel=1e-6)


def test_segment_results_refuse_missing_or_garbled_edges():
    run = balance_run()
    edges = run["ref_edges"]
    with pytest.raises(ValueError, match="ref edges"):
        pump.segment_results(dict(run, ref_edges=edges[:-2]), 2)
    with pytest.raises(ValueError, match="period apart"):
        pump.segment_results(dict(run, ref_edges=np.delete(edges, 1)), 2)
    with pytest.raises(ValueError, match="period apart"):
        pump.segment_results(dict(run, ref_edges=np.sort(np.append(edges, edges[1] + 0.2 * NS))), 2)
    short = run["t"] < edges[-1] - pump.SAMPLE_BEFORE_EDGE
    with pytest.raises(ValueError, match="need"):
        pump.segment_results({name: value[short] if name in ("t", "c1", "pump_out", "vtune") else value
                              for name, value in run.items()}, 2)
    with pytest.raises(ValueError):
        pump.segment_results(dict(run, ref_edges=np.where(edges == edges[2], np.nan, edges)), 2)


# DELIVERED CHARGE GAIN

UP_CURRENT = 400e-6
DN_CURRENT = 300e-6
ZERO_CHARGE = -2 * FC  # net charge of a zero-offset cycle


def test_gain_sequence_puts_a_zero_cycle_before_each_offset():
    sequence = pump.gain_sequence((-25 * PS, 25 * PS, -1 * NS, 1 * NS))
    assert sequence == [0.0, 0.0, -25 * PS, 0.0, 25 * PS, 0.0, -1 * NS, 0.0, 0.0, 1 * NS]


def test_cycle_charges_count_one_period_from_the_lead():
    t = np.arange(0.0, 20 * NS, 5 * PS)
    edges = np.array([2, 6, 10]) * NS
    current = np.zeros_like(t)
    current += UP_CURRENT * ((t >= 6 * NS) & (t < 6 * NS + 100 * PS))
    current -= DN_CURRENT * ((t >= 9.2 * NS) & (t < 9.2 * NS + 200 * PS))  # fb early, before the third edge
    charges = pump.cycle_charges(t, current, edges)
    assert charges == pytest.approx([0.0, 40 * FC, -60 * FC], abs=0.5 * FC)


def test_cycle_charges_refuse_missing_or_garbled_data():
    t = np.arange(0.0, 20 * NS, 5 * PS)
    current = np.zeros_like(t)
    with pytest.raises(ValueError, match="outside the data"):
        pump.cycle_charges(t, current, [1 * NS, 5 * NS])
    with pytest.raises(ValueError, match="outside the data"):
        pump.cycle_charges(t, current, [10 * NS, 14 * NS, 18 * NS])
    garbled = current.copy()
    garbled[100] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        pump.cycle_charges(t, garbled, [2 * NS])
    with pytest.raises(ValueError):
        pump.cycle_charges(t[:-1], current, [2 * NS])
    with pytest.raises(ValueError):
        pump.cycle_charges(t, current, [])


def known_cycles(offsets, lag=-9 * PS, up=UP_CURRENT, dn=DN_CURRENT):
    """(sequence, measured offsets, charges) of the cycles after the start cycle of an ideal pump."""
    sequence = pump.gain_sequence(offsets)[1:]
    measured = [lag + offset for offset in sequence]
    charges = [ZERO_CHARGE + (up if offset > 0 else dn) * offset for offset in sequence]
    return sequence, measured, charges


def test_charge_gains_give_each_side_its_own_current():
    offsets = (-25 * PS, 25 * PS, -200 * PS, 200 * PS, -1 * NS, 1 * NS)
    gains = pump.charge_gains(*known_cycles(offsets))
    assert list(gains) == list(offsets)
    for offset, gain in gains.items():
        assert gain == pytest.approx(UP_CURRENT if offset > 0 else DN_CURRENT, rel=1e-9)


def test_charge_gains_are_against_the_zero_cycle_before():
    sequence, measured, charges = known_cycles((-50 * PS, 50 * PS))
    charges[2] += 5 * FC  # the reference of the 50 ps cycle
    gains = pump.charge_gains(sequence, measured, charges)
    assert gains[-50 * PS] == pytest.approx(DN_CURRENT, rel=1e-9)
    assert gains[50 * PS] == pytest.approx(UP_CURRENT - 5 * FC / (50 * PS), rel=1e-9)


def test_charge_gains_refuse_a_swapped_side():
    sequence, measured, charges = known_cycles((-50 * PS, 50 * PS))
    swapped = [-charge for charge in charges]
    with pytest.raises(ValueError, match="against the phase error"):
        pump.charge_gains(sequence, measured, swapped)
    with pytest.raises(ValueError, match="measured phase error"):
        pump.charge_gains(sequence, [-value for value in measured], charges)


@pytest.mark.parametrize("change", ["short", "nan", "no zero"])
def test_charge_gains_refuse_missing_or_garbled_cycles(change):
    sequence, measured, charges = known_cycles((-50 * PS, 50 * PS))
    if change == "short":
        charges = charges[:-1]
    elif change == "nan":
        charges[1] = np.nan
    else:
        sequence[2] = 10 * PS
    with pytest.raises(ValueError):
        pump.charge_gains(sequence, measured, charges)


def test_charge_ratios_take_the_dc_current_of_each_side_in_either_order():
    gains = {-50 * PS: 270e-6, 50 * PS: 380e-6}
    ratios = pump.charge_ratios(gains, UP_CURRENT, DN_CURRENT)
    assert ratios[50 * PS] == pytest.approx(0.95)
    assert ratios[-50 * PS] == pytest.approx(0.9)
    swapped = pump.charge_ratios(gains, DN_CURRENT, UP_CURRENT)
    assert swapped[50 * PS] == pytest.approx(380 / 300)
    assert swapped[-50 * PS] == pytest.approx(270 / 400)
    with pytest.raises(ValueError):
        pump.charge_ratios(gains, UP_CURRENT, np.nan)
    with pytest.raises(ValueError):
        pump.charge_ratios(gains, -UP_CURRENT, DN_CURRENT)


def gain_files(monkeypatch, tmp_path, delivered=0.9):
    """Gain runs of a pump that delivers the given share of its current on each side."""
    monkeypatch.setattr(pump.simrun, "workdir", lambda bench: tmp_path)
    monkeypatch.setattr(pump.simrun, "run_many", lambda bench, jobs: {})
    sequence = pump.gain_sequence()
    stop = pump.FIRST_EDGE + len(sequence) * PERIOD + pump.STOP_AFTER_EDGE
    t = np.arange(0.0, stop, 5 * PS)
    refs = pump.FIRST_EDGE + 50 * PS + np.arange(len(sequence) + 1) * PERIOD
    ref = pulses(t, refs, PERIOD / 2)
    fb = pulses(t, refs[:-1] + np.array(sequence) - 9 * PS, PERIOD / 2)
    up = np.full_like(t, 1e-12)
    dn = np.full_like(t, 1e-12)
    for edge, offset in zip(refs, sequence):
        start = edge + min(offset, 0) - 9 * PS
        width = abs(offset)
        side, current = (up, UP_CURRENT) if offset > 0 else (dn, DN_CURRENT)
        side += delivered * current * ((t >= start) & (t < start + width))
    zeros = np.zeros_like(t)
    columns = [ref, fb, zeros, zeros, zeros, zeros, zeros, zeros, up, dn]
    for point in pump.POINTS:
        np.savetxt(tmp_path / f"gain_{point}.txt", np.column_stack([x for column in columns for x in (t, column)]))


def test_gain_runs_measure_a_known_delivered_charge(monkeypatch, tmp_path):
    gain_files(monkeypatch, tmp_path, delivered=0.9)
    gains = pump.gain_runs(VDD, {point: 0.1e-12 for point in pump.POINTS})
    assert set(gains) == set(pump.POINTS)
    for point in pump.POINTS:
        assert set(gains[point]) == set(pump.GAIN_OFFSETS)
        ratios = pump.charge_ratios(gains[point], UP_CURRENT, DN_CURRENT)
        assert list(ratios.values()) == pytest.approx([0.9] * len(pump.GAIN_OFFSETS), rel=0.02)


def test_gain_runs_refuse_a_missing_or_garbled_file(monkeypatch, tmp_path):
    gain_files(monkeypatch, tmp_path)
    (tmp_path / "gain_vh.txt").write_text("0 0.6 0 0.6\n")
    with pytest.raises((ValueError, pump.simrun.SimulationError)):
        pump.gain_runs(VDD, {point: 0.1e-12 for point in pump.POINTS})
    (tmp_path / "gain_vh.txt").unlink()
    with pytest.raises(OSError):
        pump.gain_runs(VDD, {point: 0.1e-12 for point in pump.POINTS})


def test_gain_runs_read_through_repeated_rows(monkeypatch, tmp_path):
    gain_files(monkeypatch, tmp_path, delivered=0.9)
    path = tmp_path / "gain_vmid.txt"
    rows = np.loadtxt(path)
    middle = rows.shape[0] // 2
    np.savetxt(path, np.insert(rows, middle, np.repeat(rows[middle:middle + 1], 5, axis=0), axis=0))
    gains = pump.gain_runs(VDD, {point: 0.1e-12 for point in pump.POINTS})
    ratios = pump.charge_ratios(gains["vmid"], UP_CURRENT, DN_CURRENT)
    assert list(ratios.values()) == pytest.approx([0.9] * len(pump.GAIN_OFFSETS), rel=0.02)


def test_gain_runs_refuse_a_time_that_falls(monkeypatch, tmp_path):
    gain_files(monkeypatch, tmp_path)
    path = tmp_path / "gain_vmid.txt"
    rows = np.loadtxt(path)
    rows[[100, 101]] = rows[[101, 100]]
    np.savetxt(path, rows)
    with pytest.raises(ValueError):
        pump.gain_runs(VDD, {point: 0.1e-12 for point in pump.POINTS})


# PRESET

def test_settle_time_is_the_last_exit_from_the_band():
    t = np.arange(0.0, 300 * NS, 0.1 * NS)
    error = -0.6 * np.exp(-t / (20 * NS))
    expected = 20 * NS * np.log(60)
    assert pump.settle_time(t, error, 10e-3) == pytest.approx(expected, rel=1e-3)
    assert pump.settle_time(t, -error, 10e-3) == pytest.approx(expected, rel=1e-3)
    assert pump.settle_time(t, error, 10e-3, t_from=10 * NS) == pytest.approx(expected - 10 * NS, rel=1e-3)
    ringing = error + np.where((t > 150 * NS) & (t < 160 * NS), 20e-3, 0.0)
    assert pump.settle_time(t, ringing, 10e-3) == pytest.approx(160 * NS, abs=0.2 * NS)


def test_settle_time_refuses_a_run_that_ends_outside_or_is_garbled():
    t = np.arange(0.0, 100 * NS, 0.1 * NS)
    error = -0.6 * np.exp(-t / (40 * NS))
    with pytest.raises(ValueError, match="at the end"):
        pump.settle_time(t, error, 10e-3)
    garbled = -0.6 * np.exp(-t / (10 * NS))
    garbled[5] = np.nan
    with pytest.raises(ValueError):
        pump.settle_time(t, garbled, 10e-3)
    with pytest.raises(ValueError):
        pump.settle_time(t[:-1], garbled, 10e-3)


def test_largest_dip_against_the_unloaded_rise_in_either_direction():
    t = np.arange(0.0, 200 * NS, 0.1 * NS)
    unloaded = 0.6 * (1 - np.exp(-t / (15 * NS)))
    dragged = unloaded - 0.03 * np.exp(-((t - 40 * NS) / (5 * NS)) ** 2)
    pushed = unloaded + 0.02 * np.exp(-((t - 40 * NS) / (5 * NS)) ** 2)
    coarse = np.append(t[:-1:7], t[-1])
    assert pump.largest_dip(t, dragged, coarse, np.interp(coarse, t, unloaded)) == pytest.approx(30e-3, rel=1e-2)
    assert pump.largest_dip(t, pushed, t, unloaded) == pytest.approx(20e-3, rel=1e-3)
    assert pump.largest_dip(t, unloaded, t, unloaded) == 0.0


def test_largest_dip_refuses_a_short_or_garbled_reference():
    t = np.arange(0.0, 200 * NS, 0.1 * NS)
    vmid = np.full_like(t, 0.6)
    with pytest.raises(ValueError, match="cover"):
        pump.largest_dip(t, vmid, t[:100], vmid[:100])
    garbled = vmid.copy()
    garbled[3] = np.nan
    with pytest.raises(ValueError, match="NaN"):
        pump.largest_dip(t, vmid, t, garbled)


def test_value_at_refuses_a_time_outside_the_run():
    t = np.arange(0.0, 10 * NS, 1 * NS)
    assert pump.value_at(t, 2 * t / NS, 2.5 * NS) == pytest.approx(5.0)
    with pytest.raises(ValueError, match="outside"):
        pump.value_at(t, t, 20 * NS)


def preset_files(monkeypatch, tmp_path, later_from, tail_from):
    """Preset runs written as ngspice would, C1 settling later from the start named later_from."""
    monkeypatch.setattr(pump.simrun, "workdir", lambda bench: tmp_path)
    monkeypatch.setattr(pump.simrun, "run_many", lambda bench, jobs: {})
    stop = pump.BIAS_START + 2 * pump.bias_step()
    t = np.linspace(0.0, stop, 4001)
    for label, level in (("from0", 0.0), ("fromvdd", VDD)):
        tau = 30 * NS if label == later_from else 20 * NS
        vmid = np.full_like(t, 0.6)
        c1 = 0.6 + (level - 0.6) * np.exp(-t / tau)
        tail = 100e-6 * (1 - np.exp(-t / (40 * NS if label == tail_from else 10 * NS)))
        columns = [c1, vmid, tail, c1]
        data = np.column_stack([x for column in columns for x in (t, column)])
        np.savetxt(tmp_path / f"preset_{label}.txt", data)
    unloaded = [np.full_like(t, 0.6)] * 4
    np.savetxt(tmp_path / "preset_off.txt", np.column_stack([x for column in unloaded for x in (t, column)]))
    return 30 * NS * np.log(60) - pump.BIAS_START


@pytest.mark.parametrize("later_from, tail_from", [("from0", "fromvdd"), ("fromvdd", "from0")])
def test_preset_runs_report_the_worse_start(monkeypatch, tmp_path, later_from, tail_from):
    settle = preset_files(monkeypatch, tmp_path, later_from, tail_from)
    preset = pump.preset_runs(VDD)
    assert preset["settle"] == pytest.approx(settle, rel=1e-3)
    end = pump.BIAS_START + pump.bias_step()
    assert preset["tail"] == pytest.approx(100e-6 * (1 - np.exp(-end / (40 * NS))), rel=1e-3)
    assert preset["c1_error_fromvdd"] > 0 > preset["c1_error_from0"]
    assert preset["dip"] == 0.0
    assert pump.preset_failures(preset) == []


def test_preset_runs_refuse_a_garbled_file(monkeypatch, tmp_path):
    preset_files(monkeypatch, tmp_path, "from0", "from0")
    (tmp_path / "preset_fromvdd.txt").write_text("0 0.6 0 0.6\n")
    with pytest.raises((ValueError, pump.simrun.SimulationError)):
        pump.preset_runs(VDD)


@pytest.mark.parametrize("changes, expected", [
    ({"c1_error_from0": -12e-3}, "from0"),
    ({"c1_error_fromvdd": 12e-3}, "fromvdd"),
    ({"tail_share": 0.94}, "tail current"),
])
def test_preset_failures_name_each_miss(changes, expected):
    preset = {"c1_error_from0": -2e-3, "c1_error_fromvdd": 2e-3, "tail_share": 0.99}
    assert pump.preset_failures(preset) == []
    reasons = pump.preset_failures(dict(preset, **changes))
    assert len(reasons) == 1 and expected in reasons[0]


# CURRENT MISMATCH AND WORST CASES

def test_mismatch_is_up_less_dn_over_their_mean():
    assert pump.mismatch_pct(310e-6, 290e-6) == pytest.approx(6.6667, abs=1e-4)
    assert pump.mismatch_pct(290e-6, 310e-6) == pytest.approx(-6.6667, abs=1e-4)


@pytest.mark.parametrize("up, dn", [(np.nan, 300e-6), (300e-6, -290e-6)])
def test_mismatch_refuses_garbled_currents(up, dn):
    with pytest.raises(ValueError):
        pump.mismatch_pct(up, dn)


def test_worst_cases_in_both_orders():
    errors = [12 * PS, -30 * PS, 25 * PS]
    assert pump.largest_magnitude(errors) == pytest.approx(30 * PS)
    assert pump.largest_magnitude(errors[::-1]) == pytest.approx(30 * PS)
    spurs = [-62.0, -55.0, -70.0]
    assert pump.highest(spurs) == -55.0
    assert pump.highest(spurs[::-1]) == -55.0
    with pytest.raises(ValueError):
        pump.largest_magnitude([])
    with pytest.raises(ValueError):
        pump.highest([-62.0, np.nan])


# REPORT

PRESET = {"settle": 80 * NS, "c1_error_from0": -1e-3, "c1_error_fromvdd": 1e-3, "hold_error": 0.5e-3,
          "tail": 99e-6, "tail_share": 0.99, "dip": 2e-3}


def stub_runs(monkeypatch, dn_vh=290e-6, spur_d60=-70.0, preset=None):
    currents = {f"{name}_{point}": 300e-6 for name in ("up", "dn", "idle") for point in pump.POINTS}
    currents.update({f"power_{point}": 0.5e-3 for point in pump.POINTS}, dn_vh=dn_vh)
    errors = {point: 10 * PS for point in pump.POINTS}
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(pump, "netlist_has", lambda cell: True)
    monkeypatch.setattr(pump, "pump_currents", lambda vdd: currents)
    monkeypatch.setattr(pump, "varactor_load", lambda vdd, levels=None: {point: 0.1e-12 for point in (levels or pump.POINTS)})
    monkeypatch.setattr(pump, "static_errors", lambda vdd, loads, points=pump.POINTS: (errors, errors))
    monkeypatch.setattr(pump, "oscillator_gain", lambda vdd: {point: 190e6 for point in pump.POINTS})
    spurs = {(duty, point): -65.0 for duty, points in pump.SPUR_PLAN.items() for point in points}
    spurs[(0.5, "vl")] = -62.0
    spurs[(0.6, "vmid")] = spur_d60
    timing = {duty: {"gap": (1.0 + duty) * NS, "width": 0.6 * NS, "opening": 4 * duty * NS + 0.3 * NS,
                     "end_margin": (3.4 - 4 * duty) * NS, "overlap": 0.5 * NS} for duty in pump.DUTIES}
    monkeypatch.setattr(pump, "duty_runs", lambda vdd, settings, loads, kvco=None, **options: (spurs, timing))
    monkeypatch.setattr(pump, "preset_runs", lambda vdd: dict(PRESET, **(preset or {})))
    gains = {offset: 0.9 * 300e-6 for offset in pump.GAIN_OFFSETS}
    gains[-1e-9] = 0.8 * 290e-6
    gains[1e-9] = 0.7 * 300e-6
    gains[-25e-12] = 0.96 * 290e-6
    monkeypatch.setattr(pump, "gain_runs", lambda vdd, loads, offsets=pump.GAIN_OFFSETS, step=None, points=pump.POINTS:
                        {point: {offset: gains[offset] for offset in offsets} for point in points})


def test_main_prints_every_figure(monkeypatch, capsys):
    stub_runs(monkeypatch)
    pump.main()
    printed = capsys.readouterr().out
    assert "mismatch_pct = 3.39" in printed
    assert "spur_dbc = -62" in printed
    assert "spur_dbc_d50 = -62" in printed
    assert "spur_dbc_d40 = -65" in printed
    assert "spur_dbc_d60 = -70" in printed
    assert "sample_gap_ns_d40 = 1.4" in printed
    assert "sample_end_margin_ns_d60 = 1" in printed
    assert f"bias_step_ns = {pump.BIAS_STEP_CYCLES * 4:g}" in printed
    assert "preset_tail_ua = 99" in printed
    assert "charge_gain_vmid_up_25ps = 0.9\n" in printed
    assert "charge_gain_vh_dn_1ns = 0.8\n" in printed
    assert "charge_gain_vl_up_1ns = 0.7\n" in printed
    assert "charge_gain_min = 0.9\n" in printed
    assert "charge_gain_max = 0.96\n" in printed
    assert "charge_gain_1ns_min = 0.7\n" in printed
    assert "charge_gain_1ns_max = 0.8\n" in printed
    assert printed.strip().splitlines()[-1].startswith("cpu_minutes = ")


def test_worst_spur_over_duties_in_both_orders(monkeypatch, capsys):
    stub_runs(monkeypatch, spur_d60=-55.0)
    pump.main()
    printed = capsys.readouterr().out
    assert "spur_dbc = -55" in printed
    assert "spur_dbc_d60 = -55" in printed
    assert "spur_dbc_vmid = -55" in printed
    assert "spur_dbc_vh = -65" in printed


@pytest.mark.parametrize("garbled", [{"dn_vh": -290e-6}, {"dn_vh": np.nan}, {"spur_d60": np.nan}])
def test_main_fails_with_one_line_on_a_garbled_measurement(monkeypatch, capsys, garbled):
    stub_runs(monkeypatch, **garbled)
    with pytest.raises(SystemExit) as exit_info:
        pump.main()
    assert exit_info.value.code == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("bench failed: ") and output.err.count("\n") == 1


@pytest.mark.parametrize("preset", [{"c1_error_fromvdd": 15e-3}, {"tail_share": 0.9}])
def test_main_prints_the_figures_then_fails_on_a_slow_preset(monkeypatch, capsys, preset):
    stub_runs(monkeypatch, preset=preset)
    with pytest.raises(SystemExit) as exit_info:
        pump.main()
    assert exit_info.value.code == 1
    output = capsys.readouterr()
    assert "preset_c1_error_mv_fromvdd" in output.out
    assert output.out.strip().splitlines()[-1].startswith("cpu_minutes = ")
    assert output.err.startswith("bench failed: ")


def test_mismatch_sample_prints_the_static_error_without_the_spur(monkeypatch, capsys):
    stub_runs(monkeypatch)
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    monkeypatch.setattr(pump, "oscillator_gain", lambda vdd: pytest.fail("no oscillator fit in a sample"))
    monkeypatch.setattr(pump, "preset_runs", lambda vdd: pytest.fail("no preset run in a sample"))
    monkeypatch.setattr(pump, "pump_currents", lambda vdd: pytest.fail("no pump currents in a sample"))
    monkeypatch.setattr(pump, "gain_runs", lambda vdd, loads, offsets=None, step=None: pytest.fail("no gain runs in a sample"))
    pump.main()
    printed = capsys.readouterr().out
    assert "phase_error_ps = 10" in printed
    assert "spur_dbc" not in printed
    assert "preset" not in printed
    assert "mismatch_pct" not in printed


# LOOP FITS

def test_loop_fits_returns_si_units_without_the_oscillator(monkeypatch):
    stub_runs(monkeypatch)
    monkeypatch.setattr(pump, "oscillator_gain", lambda vdd: pytest.fail("no oscillator fit in loop_fits"))
    loaded = {}

    def shares(vdd, loads, **options):
        loaded.update(loads)
        return {name: {"hold_share": 0.9} for name in loads}

    monkeypatch.setattr(pump, "hold_shares", shares)
    fits = pump.loop_fits(VDD)
    assert fits["up_a"]["vmid"] == pytest.approx(300e-6)
    assert fits["dn_a"]["vh"] == pytest.approx(290e-6)
    assert fits["overlap_s"] == pytest.approx(0.5e-9)
    assert fits["sample_open_s"][0.4] == pytest.approx(1.9e-9)
    assert fits["sample_open_s"][0.6] == pytest.approx(2.7e-9)
    assert fits["sample_width_s"][0.5] == pytest.approx(0.6e-9)
    assert set(loaded) == {"vl", "vl_vmid", "vmid", "vmid_vh", "vh"}
    assert fits["hold_share"]["vmid_vh"] == pytest.approx(0.9)
    assert fits["charge_gain_a"]["vh"][-1e-9] == pytest.approx(232e-6)
    assert set(fits["charge_gain_a"]["vl"]) == set(pump.FIT_GAIN_OFFSETS)


def test_loop_fits_at_one_vtune_run_the_share_and_gain_at_its_neighbours_alone(monkeypatch):
    stub_runs(monkeypatch)
    run = {}

    def shares(vdd, loads, levels=None, **options):
        run["levels"] = dict(levels)
        return {name: {"hold_share": 0.9} for name in levels}

    monkeypatch.setattr(pump, "hold_shares", shares)
    fits = pump.loop_fits(VDD, duties=(0.5,), vtune=0.65)
    assert run["levels"] == pytest.approx({"vmid": 0.6, "vmid_vh": 0.7})
    assert set(fits["hold_share"]) == {"vmid", "vmid_vh"}
    assert set(fits["charge_gain_a"]) == {"vmid", "vh"}
    assert set(fits["up_a"]) == set(pump.POINTS)


def test_transient_decks_save_only_the_columns_they_write():
    deck = pump.transient_deck(VDD, "vmid", [0.0, 50e-12], "run.txt", currents=pump.SWITCH_CURRENTS)
    save = next(line for line in deck.splitlines() if line.startswith("save "))
    assert save.split()[1:] == pump.COLUMNS + pump.SWITCH_CURRENTS
    assert "save all" not in deck
    preset = pump.preset_deck(VDD, 0.0, 1e-7, "preset.txt")
    assert f"save {' '.join(pump.PRESET_COLUMNS)}" in preset
