from dataclasses import replace

import numpy as np
import pytest

import loop

TYPICAL = loop.LoopParameters(icp=300e-6, r1=6.8e3, c1=40e-12, c2=1.5e-12, c_hold=0.5e-12,
                              c_load=30e-15, r_switch=350.0, kvco=190e6, ratio=24, f_ref=250e6,
                              duty=0.5, sample_delay=0.05e-9, sample_width=0.6e-9)

# R1 and the hold node negligible, so the filter is one capacitor of 1 pF sampled at T/2
INTEGRATOR = loop.LoopParameters(icp=1e-3, r1=100.0, c1=0.8e-12, c2=0.2e-12, c_hold=1e-18,
                                 c_load=1e-18, r_switch=1e4, kvco=240e6, duty=0.5, sample_delay=0.0)


# HAND-WORKED CASES

def test_integrator_open_loop_matches_hand_result():
    # L = K ((T - ts) z + ts) / (z - 1)^2 with K T = 0.16 and ts = T/2, at z = j and z = exp(j 2 pi 10/250)
    gain = loop.open_loop(INTEGRATOR, [62.5e6, 10e6])
    assert gain[0] == pytest.approx(-0.04 + 0.04j, abs=1e-5)
    assert gain[1] == pytest.approx(-2.5064051 + 0.3166326j, rel=1e-5)


def test_integrator_margin_matches_hand_result():
    # |L| = 1 where cos x = 25 sin^2 x (x = w T / 2 = 0.1993274), and the phase of L is -180 deg - x
    assert loop.crossover(INTEGRATOR) == pytest.approx(15.861971e6, rel=1e-5)
    assert loop.phase_margin(INTEGRATOR) == pytest.approx(-11.42062, abs=1e-3)


def test_bandwidth_refuses_an_unstable_loop():
    assert np.max(np.abs(loop.closed_loop_poles(INTEGRATOR))) > 1
    with pytest.raises(ValueError, match="unstable"):
        loop.bandwidth(INTEGRATOR)


def test_continuous_margin_peaks_at_geometric_mean():
    # C1/C2 = 8 gives b = 9 and the largest margin atan((b - 1) / (2 sqrt b)) = 53.130 deg
    # at w = 1/sqrt(R1 C1 R1 Cs) = 3.75 Mrad/s, where |L| = 1 for Kvco = N w^2 (C1 + C2) / (Icp sqrt b)
    hand = loop.LoopParameters(icp=100e-6, r1=10e3, c1=80e-12, c2=10e-12, kvco=101.25e6)
    assert loop.crossover(hand, continuous=True) == pytest.approx(596831.0, rel=1e-6)
    assert loop.phase_margin(hand, continuous=True) == pytest.approx(53.1301, abs=1e-3)


# CONTINUOUS LIMIT

def test_sampled_loop_converges_to_continuous_as_reference_rises():
    base = replace(TYPICAL, c_hold=1e-15, c_load=1e-15, r_switch=10.0)
    wanted_bandwidth = loop.bandwidth(base, continuous=True)
    wanted_margin = loop.phase_margin(base, continuous=True)

    # N and Kvco fall together, so the output frequency and the continuous loop stay put
    bandwidth_errors, margin_errors = [], []
    for factor in (1, 4, 16, 64):
        fast = replace(base, f_ref=base.f_ref * factor, ratio=base.ratio / factor,
                       kvco=base.kvco / factor, sample_delay=base.sample_delay / factor,
                       sample_width=base.sample_width / factor)
        bandwidth_errors.append(abs(loop.bandwidth(fast) / wanted_bandwidth - 1))
        margin_errors.append(abs(loop.phase_margin(fast) - wanted_margin))

    assert np.all(np.diff(margin_errors) < 0)
    assert bandwidth_errors[-1] < 1e-3
    assert margin_errors[-1] < 0.1
    assert margin_errors[0] > 1.0


# TYPICAL LOOP

def test_typical_loop_figures():
    assert loop.bandwidth(TYPICAL) == pytest.approx(3.633e6, rel=0.03)
    assert loop.phase_margin(TYPICAL) == pytest.approx(61.8, abs=1.0)
    assert loop.crossover(TYPICAL) == pytest.approx(2.347e6, rel=0.03)
    assert loop.peaking_db(TYPICAL) == pytest.approx(1.63, abs=0.1)


def test_closed_loop_passes_low_frequencies():
    assert loop.closed_loop(TYPICAL, [1e3, 10e3]) == pytest.approx([1, 1], abs=1e-4)
    assert abs(loop.closed_loop(TYPICAL, 100e6)) < 0.1


def test_bandwidth_rises_with_kvco_and_icp():
    by_kvco = [loop.bandwidth(replace(TYPICAL, kvco=kvco)) for kvco in (132e6, 190e6, 229e6)]
    by_icp = [loop.bandwidth(replace(TYPICAL, icp=icp)) for icp in (240e-6, 300e-6, 330e-6)]
    assert np.all(np.diff(by_kvco) > 0)
    assert np.all(np.diff(by_icp) > 0)


def test_later_sample_costs_margin_through_hold_delay_and_kick_decay():
    # A later sample holds the old voltage longer and lets R1*C2 wash out more of the pump kick
    margins = [loop.phase_margin(replace(TYPICAL, duty=duty)) for duty in (0.4, 0.5, 0.6)]
    assert margins[0] > margins[1] + 0.5
    assert margins[1] > margins[2] + 0.5


def test_icp_off_by_two_moves_bandwidth_far():
    nominal = loop.bandwidth(TYPICAL)
    assert loop.bandwidth(replace(TYPICAL, icp=150e-6)) < 0.8 * nominal
    assert loop.bandwidth(replace(TYPICAL, icp=600e-6)) > 1.2 * nominal


# STEP RESPONSE

def test_step_response_decays_from_a_late_fb():
    errors = loop.step_response(TYPICAL, 100e-12, 400) * 1e12
    assert errors[0] == pytest.approx(100.0, abs=1e-9)
    assert np.all(np.diff(errors[:20]) < 0)
    assert np.flatnonzero(errors < 0)[0] == 29
    assert errors.min() == pytest.approx(-17.7, abs=1.0)
    assert np.max(np.abs(errors[-100:])) < 0.1

    mirrored = loop.step_response(TYPICAL, -100e-12, 50) * 1e12
    assert mirrored == pytest.approx(-errors[:50], abs=1e-9)


def test_first_cycle_matches_charge_on_the_filter():
    # hold node negligible, so it follows 'in' during the pulse and keeps its last value
    p = replace(TYPICAL, c_hold=1e-18, c_load=1e-18, r_switch=10.0)
    step = 100e-12
    charge = p.icp * step
    total = p.c1 + p.c2
    tau = p.r1 * p.c1 * p.c2 / total
    excess = charge * (1 / p.c2 - 1 / total)
    v_in = lambda t: charge / total + excess * np.exp(-t / tau)
    during = charge / total * p.sample_width + excess * tau * (
        np.exp(-p.sample_open / tau) - np.exp(-p.sample_close / tau))
    after = v_in(p.sample_close) * (p.period - p.sample_close)
    expected = step - p.timing_gain * (during + after)

    errors = loop.step_response(p, step, 2)
    assert errors[1] / expected == pytest.approx(1, abs=1e-6)
    assert (step - errors[1]) * 1e12 == pytest.approx(0.9625, rel=1e-3)

    # the hold capacitance shares the kick with C2, so the real hold node moves less
    shared = loop.step_response(TYPICAL, step, 2)
    assert (step - shared[1]) * 1e12 == pytest.approx(0.6666, rel=1e-3)


def test_loop_delay_shortens_the_first_cycle_integral():
    # as above, with the fb edge showing the oscillator's phase of 0.55 ns earlier
    delay = 0.55e-9
    p = replace(TYPICAL, c_hold=1e-18, c_load=1e-18, r_switch=10.0, loop_delay=delay)
    step = 100e-12
    charge = p.icp * step
    total = p.c1 + p.c2
    tau = p.r1 * p.c1 * p.c2 / total
    excess = charge * (1 / p.c2 - 1 / total)
    during = charge / total * p.sample_width + excess * tau * (
        np.exp(-p.sample_open / tau) - np.exp(-p.sample_close / tau))
    after = (charge / total + excess * np.exp(-p.sample_close / tau)) * (p.period - p.sample_close - delay)
    expected = step - p.timing_gain * (during + after)
    assert loop.step_response(p, step, 2)[1] / expected == pytest.approx(1, abs=1e-6)


def test_loop_delay_costs_margin():
    delayed = replace(TYPICAL, loop_delay=0.55e-9)
    assert loop.phase_margin(delayed) < loop.phase_margin(TYPICAL) - 0.3
    assert loop.peaking_db(delayed) > loop.peaking_db(TYPICAL)
    with pytest.raises(ValueError, match="sample opening"):
        replace(TYPICAL, loop_delay=2.0e-9)


def test_loop_delay_past_the_sample_close_keeps_the_dynamics_smooth():
    # the sample of 60% duty closes 0.55 ns before the edge, so a 0.6 ns delay wraps it round
    late = replace(TYPICAL, duty=0.6, sample_delay=0.25e-9)
    bandwidths = [loop.bandwidth(replace(late, loop_delay=delay)) for delay in (0.5e-9, 0.55e-9, 0.6e-9, 0.7e-9)]
    assert np.all(np.abs(np.diff(bandwidths)) < 0.01 * bandwidths[0])
    errors = loop.step_response(replace(late, loop_delay=0.7e-9), 100e-12, 400)
    assert np.max(np.abs(errors[-100:])) < 0.1e-12


# GARBLED INPUT

@pytest.mark.parametrize("change", [
    {"c1": -40e-12}, {"c2": float("nan")}, {"c_hold": 0.0}, {"c_load": float("inf")},
    {"icp": -300e-6}, {"kvco": "190e6"}, {"duty": 0.0}, {"duty": 1.0}, {"sample_delay": -1e-12},
    {"duty": 0.6, "sample_width": 1.6e-9}, {"loop_delay": -1e-12}, {"loop_delay": float("nan")},
    {"gate_share": -0.01}, {"gate_share": 1.0}, {"gate_share": float("nan")}, {"gate_tau": 0.0},
])
def test_garbled_parameters_fail(change):
    with pytest.raises(ValueError):
        replace(TYPICAL, **change)


def test_sample_must_close_before_the_next_edge():
    assert replace(TYPICAL, duty=0.6, sample_width=1.5e-9).sample_close < TYPICAL.period
    with pytest.raises(ValueError, match="next rising edge"):
        replace(TYPICAL, duty=0.6, sample_delay=0.5e-9, sample_width=1.2e-9)


def test_step_response_refuses_garbled_input():
    with pytest.raises(ValueError):
        loop.step_response(TYPICAL, float("nan"), 10)
    with pytest.raises(ValueError):
        loop.step_response(TYPICAL, 1e-12, 0)


# LOOP-GAIN FACTOR

@pytest.mark.parametrize("factor", [0.8, 2.0, 0.45])
def test_fit_recovers_a_known_loop_gain_factor(factor):
    trajectory = loop.scaled_step_response(TYPICAL, factor, 300e-12, 225, residual=9e-12)
    fitted, misfit = loop.fit_gain_factor(TYPICAL, trajectory, residual=9e-12)
    assert fitted == pytest.approx(factor, rel=0.01)
    assert misfit < 1e-3


def test_fit_factor_is_relative_to_the_model_icp():
    trajectory = loop.scaled_step_response(TYPICAL, 0.8, 300e-12, 225)
    fitted, _ = loop.fit_gain_factor(replace(TYPICAL, icp=2 * TYPICAL.icp), trajectory)
    assert fitted == pytest.approx(0.4, rel=0.01)


def test_fit_keeps_the_residual_apart_from_the_gain():
    # a loop that settles to -12 ps, read as if it settled to zero, fits a different factor
    trajectory = loop.scaled_step_response(TYPICAL, 0.8, -250e-12, 225, residual=-12e-12)
    assert loop.fit_gain_factor(TYPICAL, trajectory, residual=-12e-12)[0] == pytest.approx(0.8, rel=0.01)
    assert loop.fit_gain_factor(TYPICAL, trajectory, residual=0.0)[0] != pytest.approx(0.8, rel=0.01)


def test_fit_refuses_a_garbled_or_short_trajectory():
    trajectory = loop.scaled_step_response(TYPICAL, 0.8, 300e-12, 225)
    with pytest.raises(ValueError, match="at least"):
        loop.fit_gain_factor(TYPICAL, trajectory[:10])
    with pytest.raises(ValueError, match="not finite"):
        loop.fit_gain_factor(TYPICAL, np.where(np.arange(225) == 40, np.nan, trajectory))
    noise = np.random.default_rng(7).normal(0, 100e-12, 225)
    noise[0] = 300e-12
    with pytest.raises(ValueError):
        loop.fit_gain_factor(TYPICAL, noise)
    # fb drifting away from ref fits no positive gain
    with pytest.raises(ValueError):
        loop.fit_gain_factor(TYPICAL, 300e-12 * (1 + 0.01 * np.arange(225)))
    with pytest.raises(ValueError, match="no step"):
        loop.fit_gain_factor(TYPICAL, np.full(225, 5e-12), residual=5e-12)


# GATE BUSES' POLE-ZERO PAIR

def test_gate_pair_off_leaves_the_loop_as_it_was():
    frequencies = np.array([1e5, 4e6, 40e6])
    unpaired = loop.open_loop(TYPICAL, frequencies)
    paired = loop.open_loop(replace(TYPICAL, gate_share=0.0, gate_tau=3e-9), frequencies)
    assert np.allclose(paired, unpaired, rtol=1e-12)


@pytest.mark.parametrize("share", [0.05, 0.1])
def test_gate_pair_follows_its_transfer_in_the_sampled_loop(share):
    # well below the reference the sampled loop's ratio to the unpaired one is the pair itself
    paired = replace(TYPICAL, gate_share=share, gate_tau=10e-9)
    frequencies = np.array([1e5, 3e6, 10e6])
    ratio = loop.open_loop(paired, frequencies) / loop.open_loop(TYPICAL, frequencies)
    expected = loop.gate_pair(paired, 2j * np.pi * frequencies)
    assert np.allclose(ratio, expected, rtol=0.01)
    assert abs(ratio[0] - 1) < 1e-3
    assert abs(ratio[2]) < 1 - 0.2 * share


def test_gate_pair_lowers_the_gain_above_its_pole_by_its_share():
    paired = replace(TYPICAL, gate_share=0.2, gate_tau=50e-9)
    high = loop.continuous_open_loop(paired, [60e6]) / loop.continuous_open_loop(TYPICAL, [60e6])
    assert abs(high[0]) == pytest.approx(0.8, abs=0.01)
    assert loop.bandwidth(paired) < loop.bandwidth(replace(TYPICAL, gate_share=0.1, gate_tau=50e-9))
