import subprocess
from pathlib import Path

import numpy as np
import pytest

from loop_deck import Oscillator, Settling, deck, fit_tuning_curve
from settling import (agreement, charge_gain, distinct_times, drift, loop_charges, overshoot, phase_errors,
                      settling_time)


# TUNING CURVE

def test_fit_recovers_known_cubic():
    v = np.linspace(0.35, 0.85, 7)
    f = 6.0e9 + 190e6 * (v - 0.6) - 80e6 * (v - 0.6) ** 2 + 40e6 * (v - 0.6) ** 3
    osc = fit_tuning_curve(v, f, code=16, vcenter=0.6)
    assert osc.f0 == pytest.approx(6.0e9, abs=1)
    assert osc.k1 == pytest.approx(190e6, rel=1e-6)
    assert osc.k2 == pytest.approx(-80e6, rel=1e-6)
    assert osc.kvco(0.7) == pytest.approx(190e6 - 160e6 * 0.1 + 120e6 * 0.01, rel=1e-6)


def test_vtune_for_finds_the_right_side():
    osc = Oscillator(f0=6.0e9, vcenter=0.6, k1=200e6, vlow=0.4, vhigh=0.8)
    assert osc.vtune_for(6.02e9) == pytest.approx(0.7, abs=1e-6)
    assert osc.vtune_for(5.98e9) == pytest.approx(0.5, abs=1e-6)


def test_vtune_for_refuses_a_target_out_of_reach():
    osc = Oscillator(f0=6.0e9, vcenter=0.6, k1=200e6, vlow=0.4, vhigh=0.8)
    with pytest.raises(ValueError):
        osc.vtune_for(6.2e9)


def test_fit_refuses_garbled_input():
    with pytest.raises(ValueError):
        fit_tuning_curve([0.4, 0.6], [6e9], code=16)
    with pytest.raises(ValueError):
        fit_tuning_curve([0.4, 0.6, 0.8], [6e9, np.nan, 6.1e9], code=16)


# EDGE OFFSETS AND SETTLING

def clock(t, period, delay, vdd=1.2, edge=20e-12):
    phase = ((t - delay) % period) / period
    return vdd * np.clip((phase * period) / edge, 0, 1) * (phase < 0.5)


def test_late_fb_gives_positive_offset():
    t = np.arange(0, 40e-9, 1e-12)
    edges, offsets = phase_errors(t, clock(t, 4e-9, 1e-9), clock(t, 4e-9, 1e-9 + 37e-12), 1.2)
    assert np.allclose(offsets, 37e-12, atol=0.5e-12)
    edges, offsets = phase_errors(t, clock(t, 4e-9, 1e-9 + 37e-12), clock(t, 4e-9, 1e-9), 1.2)
    assert np.allclose(offsets, -37e-12, atol=0.5e-12)


def test_phase_errors_refuse_a_missing_or_garbled_clock():
    t = np.arange(0, 40e-9, 1e-12)
    ref = clock(t, 4e-9, 1e-9)
    with pytest.raises(ValueError, match="no rising"):
        phase_errors(t, ref, np.zeros_like(t), 1.2)
    ref[500] = np.nan
    with pytest.raises(ValueError):
        phase_errors(t, ref, clock(t, 4e-9, 1e-9), 1.2)


def test_settling_time_counts_the_last_excursion():
    times = np.arange(8) * 4e-9
    offsets = np.array([300, 120, 30, -25, 10, 5, 2, 1]) * 1e-12
    assert settling_time(times, offsets) == pytest.approx(16e-9)
    assert settling_time(times, np.full(8, 1e-12)) == 0.0


def test_settling_time_counts_a_large_late_excursion():
    times = np.arange(6) * 4e-9
    assert settling_time(times, np.array([30, 5, -300, 2, 1, 0]) * 1e-12) == pytest.approx(12e-9)


def test_settling_time_refuses_an_unsettled_end_or_unequal_lists():
    with pytest.raises(ValueError):
        settling_time(np.arange(3) * 4e-9, np.array([300, 50, 25]) * 1e-12)
    with pytest.raises(ValueError):
        settling_time(np.arange(4) * 4e-9, np.array([300, 5, 1]) * 1e-12)


def test_overshoot_in_both_directions():
    assert overshoot(np.array([300, 100, -60, -20, 0]) * 1e-12) == pytest.approx(0.2)
    assert overshoot(np.array([-300, -100, 45, 20, 0]) * 1e-12) == pytest.approx(0.15)
    assert overshoot(np.array([300, 100, -20, -60, 0]) * 1e-12) == pytest.approx(0.2)
    assert overshoot(np.array([300, 100, 10, 1]) * 1e-12) == 0.0
    with pytest.raises(ValueError):
        overshoot(np.array([0, 100, -60]) * 1e-12)
    with pytest.raises(ValueError):
        overshoot(np.array([300e-12]))


def test_drift_tells_a_ramp_from_a_flat_tail():
    assert drift(np.full(20, 5e-12)) == pytest.approx(0, abs=1e-18)
    assert drift(np.arange(20) * 1e-12) == pytest.approx(19e-12)
    assert drift(-np.arange(20) * 1e-12) == pytest.approx(-19e-12)
    with pytest.raises(ValueError):
        drift(np.zeros(5))


@pytest.mark.parametrize("measure_offsets", [
    lambda offsets: settling_time(np.arange(offsets.size) * 4e-9, offsets),
    overshoot,
    drift,
], ids=["settling_time", "overshoot", "drift"])
def test_offsets_with_a_nan_are_refused(measure_offsets):
    offsets = np.concatenate([[300e-12], np.full(19, 1e-12)])
    offsets[-1] = np.nan
    with pytest.raises(ValueError):
        measure_offsets(offsets)


# DECK

def test_first_fb_edge_lands_at_the_requested_error():
    osc = Oscillator(f0=6.0e9, vcenter=0.6, k1=190e6, delay=0.4e-9)
    run = Settling(oscillator=osc, vstart=0.6, start_error=300e-12, stop=1e-6)
    fdiv = 6.0e9 / 24
    theta = run.phase0() + fdiv * (run.first_ref_crossing() + 300e-12) - osc.delay * fdiv
    assert theta == pytest.approx(round(theta), abs=1e-9)


def test_deck_refuses_an_unknown_block():
    osc = Oscillator(f0=6.0e9, vcenter=0.6, k1=190e6)
    with pytest.raises(ValueError):
        deck(Settling(oscillator=osc, vstart=0.6, start_error=0, stop=1e-6, transistor=("vco_core",)))


# VERILOG-A OSCILLATOR

def test_oscillator_model_divides_the_fitted_frequency(tmp_path):
    subprocess.run(["openvaf", str(Path(__file__).resolve().parents[1] / "model" / "vco.va"), "-o", str(tmp_path / "vco.osdi")], check=True,
                   capture_output=True)
    osc = Oscillator(f0=6.0e9, vcenter=0.6, k1=190e6, k2=-50e6, code=16, fstep=31e6, delay=1e-9)
    # code 17 at 0.7 V: 6.0 GHz + 19 MHz - 0.5 MHz - 31 MHz
    expected = (6.0e9 + 19e6 - 0.5e6 - 31e6) / 24
    (tmp_path / "check.sp").write_text(f"""vco check
.control
pre_osdi {tmp_path / 'vco.osdi'}
.endc
Vdd vdd 0 1.2
Vtune vtune 0 0.7
Vtemp temp 0 0
Vb0 b0 0 1.2
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 1.2
Nvco vtune temp b0 b1 b2 b3 b4 vdd 0 fb phase freq vco_fit
{osc.model_card(0.25)}
.tran 5p 100n 0 20p
.control
set num_threads=1
run
meas tran first when v(fb)=0.6 rise=2
meas tran last when v(fb)=0.6 rise=22
print 20 / (last - first)
.endc
.end
""")
    log = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    found = [line for line in log.splitlines() if line.startswith("20 / (last - first)")]
    assert found, log[-2000:]
    assert float(found[0].split("=")[1]) == pytest.approx(expected, rel=2e-5)


def test_repeated_print_times_are_dropped():
    time, wave = distinct_times([0.0, 1e-12, 1e-12, 2e-12], [0.0, 0.1, 0.2, 0.3])
    assert list(time) == [0.0, 1e-12, 2e-12]
    assert list(wave) == [0.0, 0.1, 0.3]
    with pytest.raises(ValueError):
        distinct_times([0.0, 2e-12, 1e-12], [0.0, 0.1, 0.2])


# AGREEMENT OF TWO SETTLING RUNS

def test_agreement_is_the_largest_gap_over_the_step():
    measured = np.array([300, 150, 60, 10, 0]) * 1e-12
    model = np.array([300, 120, 70, 10, 2]) * 1e-12
    assert agreement(measured, model) == pytest.approx(0.1)
    assert agreement(model, measured) == pytest.approx(0.1)
    assert agreement(-measured, -model) == pytest.approx(0.1)


def test_agreement_compares_the_common_cycles_only():
    measured = np.array([200, 100, 50]) * 1e-12
    model = np.array([200, 80, 50, 40, 30]) * 1e-12
    assert agreement(measured, model) == pytest.approx(0.1)


def test_agreement_refuses_garbled_runs():
    with pytest.raises(ValueError):
        agreement(np.array([300e-12]), np.array([300e-12, 1e-12]))
    with pytest.raises(ValueError):
        agreement(np.array([0.0, 1e-12]), np.array([0.0, 1e-12]))
    with pytest.raises(ValueError):
        agreement(np.array([300e-12, np.nan]), np.array([300e-12, 1e-12]))


# PUMP CHARGE IN THE LOOP

def charge_run(up, down, zero, offsets, capacitances=(40e-12, 1.5e-12, 0.6e-12)):
    """Waves whose C1, C2 and hold charges before each 4 ns ref edge step by the pump's charge."""
    edges = 4e-9 * np.arange(1, offsets.size + 1)
    delivered = np.where(offsets > 0, up, down) * offsets + zero
    totals = np.concatenate([[0.0], np.cumsum(delivered[:-1])])
    time = np.arange(0, edges[-1] + 4e-9, 50e-12)
    steps = np.interp(time, edges - 100e-12, totals)
    share = np.array([0.7, 0.2, 0.1])
    waves = {name: 0.6 + part * steps / capacitance
             for name, part, capacitance in zip(("c1", "filter", "vtune"), share, capacitances)}
    return time, waves, edges


OFFSETS = 1e-12 * np.array([300, 220, 150, 90, 40, 5, -20, -35, -30, -18, -6, 3, 8, 7, 4, 1, 0.5])


def test_charge_gain_tells_the_two_sides_apart():
    for up, down in ((330e-6, 290e-6), (290e-6, 330e-6)):
        time, waves, edges = charge_run(up, down, -4e-15, OFFSETS)
        charges = loop_charges(time, waves, edges, (40e-12, 1.5e-12, 0.6e-12))
        gain_up, gain_down, zero = charge_gain(OFFSETS, charges)
        assert gain_up == pytest.approx(up, rel=1e-6)
        assert gain_down == pytest.approx(down, rel=1e-6)
        assert zero == pytest.approx(-4e-15, rel=1e-6)


def test_charge_gain_scales_with_the_capacitances_it_is_given():
    time, waves, edges = charge_run(330e-6, 330e-6, 0.0, OFFSETS)
    charges = loop_charges(time, waves, edges, (80e-12, 3e-12, 1.2e-12))
    assert charge_gain(OFFSETS, charges)[0] == pytest.approx(660e-6, rel=1e-6)


def test_loop_charges_refuse_garbled_input():
    time, waves, edges = charge_run(330e-6, 330e-6, 0.0, OFFSETS)
    with pytest.raises(ValueError):
        loop_charges(time, waves, edges, (40e-12, 0.0, 0.6e-12))
    with pytest.raises(ValueError):
        loop_charges(time, waves, edges[::-1], (40e-12, 1.5e-12, 0.6e-12))
    with pytest.raises(ValueError, match="outside"):
        loop_charges(time, waves, edges + 1e-6, (40e-12, 1.5e-12, 0.6e-12))
    with pytest.raises(KeyError):
        loop_charges(time, {"c1": waves["c1"]}, edges, (40e-12, 1.5e-12, 0.6e-12))
    charges = loop_charges(time, waves, edges, (40e-12, 1.5e-12, 0.6e-12))
    with pytest.raises(ValueError, match="early"):
        charge_gain(np.abs(OFFSETS), charges)
    with pytest.raises(ValueError):
        charge_gain(OFFSETS[:-1], charges)
    with pytest.raises(ValueError):
        charge_gain(np.where(OFFSETS == OFFSETS[3], np.nan, OFFSETS), charges)


# BEHAVIOURAL PUMP

def pump_charge(tmp_path, subcircuit, width, side, **parameters):
    """Charge (C) into out from one pulse of up (side "up") or dn of width, with the other
    side on for the first 0.35 ns."""
    card = " ".join(f"{key}={value:g}" for key, value in parameters.items())
    temperature = " temp" if subcircuit == "cp_lean" else ""
    long_pulse, short_pulse = f"PULSE(0 1.2 1n 10p 10p {width:g} 10n)", "PULSE(0 1.2 1n 10p 10p 0.35n 10n)"
    up, down = (long_pulse, short_pulse) if side == "up" else (short_pulse, long_pulse)
    library = Path(__file__).resolve().parents[1] / "model" / "blocks_behav.spice"
    (tmp_path / "pump.sp").write_text(f"""pump check
.param vdd=1.2
.include "{library}"
Vdd vdd 0 1.2
Vup up 0 {up}
Vdn dn 0 {down}
Vtrim1 trim1 0 1.2
Ven en 0 1.2
Vout out 0 0.6
Vtemp temp 0 0
Ibias vdd ib 25u
Xcp vdd 0 up 0 dn 0 out ib 0 trim1 en{temperature} {subcircuit} {card}
.tran 1p 4n 0 5p
.control
set num_threads=1
run
let delivered = i(Vout)
meas tran charge integ delivered from=0 to=4n
.endc
.end
""")
    log = subprocess.run(["ngspice", "-b", "pump.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    found = [line for line in log.splitlines() if line.startswith("charge")]
    assert found, log[-2000:]
    return float(found[0].split("=")[1].split()[0])


@pytest.mark.parametrize("subcircuit", ["cp_behav", "cp_lean"])
def test_behavioural_pump_gain_changes_beyond_the_knee(tmp_path, subcircuit):
    fitted = {"icp": 350e-6, "mismatch": 0.1, "overlap": -0.05, "knee": 0.55e-9, "late_up": -0.2, "late_dn": -0.3}
    # both sides on for 0.35 ns
    overlap = 0.35e-9 * 350e-6 * (1 - 1.1 - 0.05)
    short_up = pump_charge(tmp_path, subcircuit, 0.5e-9, "up", **fitted)
    assert short_up == pytest.approx(overlap + 0.15e-9 * 350e-6, abs=1.5e-15)
    long_up = pump_charge(tmp_path, subcircuit, 1.35e-9, "up", **fitted)
    assert long_up == pytest.approx(overlap + 350e-6 * (0.2e-9 + 0.8 * 0.8e-9), abs=1.5e-15)
    long_down = pump_charge(tmp_path, subcircuit, 1.35e-9, "dn", **fitted)
    assert long_down == pytest.approx(overlap - 385e-6 * (0.2e-9 + 0.7 * 0.8e-9), abs=1.5e-15)
