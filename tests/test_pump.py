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
    with pytest.raises(ValueError, match="need three"):
        pump.net_charge_per_cycle(t, charge, edges[:3])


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
    assert pump.pump_timing(*timing_run(), VDD) == pytest.approx((1.7 * NS, 0.6 * NS), abs=0.1 * PS)
    assert pump.pump_timing(*timing_run(up_off=0.7 * NS), VDD) == pytest.approx((1.6 * NS, 0.6 * NS), abs=0.1 * PS)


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

def stub_runs(monkeypatch, dn_vh=290e-6, spur_vh=-70.0):
    currents = {f"{name}_{point}": 300e-6 for name in ("up", "dn", "idle") for point in pump.POINTS}
    currents.update({f"power_{point}": 0.5e-3 for point in pump.POINTS}, dn_vh=dn_vh)
    errors = {point: 10 * PS for point in pump.POINTS}
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    monkeypatch.setattr(pump, "netlist_has", lambda cell: True)
    monkeypatch.setattr(pump, "pump_currents", lambda vdd: currents)
    monkeypatch.setattr(pump, "static_errors", lambda vdd: (errors, errors))
    monkeypatch.setattr(pump, "oscillator_gain", lambda vdd: {point: 190e6 for point in pump.POINTS})
    spurs = {"vl": -62.0, "vmid": -65.0, "vh": spur_vh}
    monkeypatch.setattr(pump, "spur_runs", lambda vdd, settings, kvco: (spurs, (1.7 * NS, 0.6 * NS)))


def test_main_prints_every_figure(monkeypatch, capsys):
    stub_runs(monkeypatch)
    pump.main()
    printed = capsys.readouterr().out
    assert "mismatch_pct = 3.39" in printed
    assert "spur_dbc = -62" in printed


@pytest.mark.parametrize("garbled", [{"dn_vh": -290e-6}, {"dn_vh": np.nan}, {"spur_vh": np.nan}])
def test_main_fails_with_one_line_on_a_garbled_measurement(monkeypatch, capsys, garbled):
    stub_runs(monkeypatch, **garbled)
    with pytest.raises(SystemExit) as exit_info:
        pump.main()
    assert exit_info.value.code == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert output.err.startswith("bench failed: ") and output.err.count("\n") == 1


def test_mismatch_sample_prints_the_static_error_without_the_spur(monkeypatch, capsys):
    stub_runs(monkeypatch)
    monkeypatch.setenv("SIGNOFF_SEED", "7")
    monkeypatch.setattr(pump, "oscillator_gain", lambda vdd: pytest.fail("no oscillator fit in a sample"))
    pump.main()
    printed = capsys.readouterr().out
    assert "phase_error_ps = 10" in printed
    assert "spur_dbc" not in printed
