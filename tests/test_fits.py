import numpy as np
import pytest

import fits


# FILTER NETWORK

def test_filter_fit_recovers_a_known_network():
    frequencies = np.logspace(3, 9, 25)
    admittance = fits.filter_admittance(frequencies, 6.8e3, 40e-12, 1.5e-12)
    r1, c1, c2, leak = fits.fit_filter(frequencies, admittance)
    assert r1 == pytest.approx(6.8e3, rel=1e-4)
    assert c1 == pytest.approx(40e-12, rel=1e-4)
    assert c2 == pytest.approx(1.5e-12, rel=1e-4)
    assert leak == pytest.approx(0, abs=1e-10)


def test_filter_fit_takes_a_leak_apart_from_the_network():
    frequencies = np.logspace(3, 9, 25)
    admittance = fits.filter_admittance(frequencies, 6.8e3, 40e-12, 1.5e-12, leak=20e-9)
    r1, c1, c2, leak = fits.fit_filter(frequencies, admittance)
    assert (r1, c1, c2) == pytest.approx((6.8e3, 40e-12, 1.5e-12), rel=1e-3)
    assert leak == pytest.approx(20e-9, rel=1e-2)


def test_filter_fit_tells_c1_from_c2():
    frequencies = np.logspace(3, 9, 25)
    r1, c1, c2, _ = fits.fit_filter(frequencies, fits.filter_admittance(frequencies, 3.4e3, 20e-12, 3e-12))
    assert (r1, c1, c2) == pytest.approx((3.4e3, 20e-12, 3e-12), rel=1e-4)


def test_filter_fit_refuses_garbled_input():
    frequencies = np.logspace(3, 9, 25)
    admittance = fits.filter_admittance(frequencies, 6.8e3, 40e-12, 1.5e-12)
    with pytest.raises(ValueError):
        fits.fit_filter(frequencies[:-1], admittance)
    broken = admittance.copy()
    broken[4] = np.nan
    with pytest.raises(ValueError):
        fits.fit_filter(frequencies, broken)
    with pytest.raises(ValueError):
        fits.fit_filter(frequencies, -admittance)
    # admittances against the wrong frequencies
    with pytest.raises(ValueError):
        fits.fit_filter(frequencies, admittance[::-1])
    # a second zero in the network is more than R1-C1-C2 can follow
    two_zeros = admittance + fits.filter_admittance(frequencies, 200e3, 40e-12, 0)
    with pytest.raises(ValueError):
        fits.fit_filter(frequencies, two_zeros)


# COMPARATOR SWITCHING POINTS

def test_switching_point_is_interpolated_in_both_directions():
    sweep = np.linspace(0.2, 1.0, 81)
    rising = np.where(sweep > 0.805, 1.2, 0.0)
    assert fits.single_switch(sweep, rising, 0.6, "hi") == pytest.approx(0.805, abs=0.006)
    falling_sweep = sweep[::-1]
    falling = np.where(falling_sweep > 0.795, 1.2, 0.0)
    assert fits.single_switch(falling_sweep, falling, 0.6, "hi") == pytest.approx(0.795, abs=0.006)


def test_switching_point_refuses_none_or_two():
    sweep = np.linspace(0.2, 1.0, 81)
    with pytest.raises(ValueError):
        fits.single_switch(sweep, np.zeros_like(sweep), 0.6, "hi")
    chatter = np.where((sweep > 0.5) & (sweep < 0.7), 1.2, 0.0)
    with pytest.raises(ValueError):
        fits.single_switch(sweep, chatter, 0.6, "hi")
    with pytest.raises(ValueError):
        fits.single_switch(sweep, np.full_like(sweep, np.nan), 0.6, "hi")


# OSCILLATOR OVER THE BANK

VDD = 1.2
SYNTHETIC_CODES = (0, 8, 16, 24, 31)


def synthetic_bank():
    """Bank with 1/f^2 of 6.5 GHz at code 0 and vmid, a curved tuning law and slopes of its own
    beyond the fit range."""
    from loop_deck import BankOscillator
    return BankOscillator(p0=6.5e9 ** -2, p1=2.9e-22, p2=3e-25, vcenter=0.6, q1=-1.6e-21, q2=1.5e-22,
                          q3=-1.5e-21, vlow=0.35, vhigh=0.85, slope_low=-1.1e-21, slope_high=-0.6e-21)


def synthetic_measurements(oscillator, lock_code=14):
    points = {code: np.array([0.4, 0.6, 0.8]) for code in SYNTHETIC_CODES}
    rising, falling = fits.outer_points(VDD)
    points[lock_code] = np.array(sorted(set(rising) | set(falling)))
    return {code: (v, oscillator.frequency(code, v)) for code, v in points.items()}


def test_bank_fit_recovers_a_known_bank():
    truth = synthetic_bank()
    oscillator, worst = fits.fit_bank(synthetic_measurements(truth), VDD)
    assert worst < 1e3
    for name in ("p0", "p1", "p2", "q1", "q2", "q3", "slope_low", "slope_high"):
        assert getattr(oscillator, name) == pytest.approx(getattr(truth, name), rel=1e-3, abs=1e-27), name
    assert (oscillator.vlow, oscillator.vhigh, oscillator.vcenter) == pytest.approx((0.35, 0.85, 0.6))
    assert oscillator.frequency(20, 0.5) == pytest.approx(truth.frequency(20, 0.5), abs=1e3)


def test_bank_fit_recovers_a_swing_that_changes_with_code():
    from dataclasses import replace
    truth = replace(synthetic_bank(), gain_code=0.004, code_ref=14.0)
    oscillator, worst = fits.fit_bank(synthetic_measurements(truth), VDD)
    assert worst < 1e3
    assert (oscillator.gain_code, oscillator.code_ref) == pytest.approx((0.004, 14.0), rel=1e-3)
    for code in (0, 9, 20, 31):
        for vtune in (0.4, 0.8):
            assert oscillator.kvco(code, vtune) == pytest.approx(truth.kvco(code, vtune), rel=2e-3)


def test_bank_fit_recovers_a_swing_that_bends_with_code():
    from dataclasses import replace
    truth = replace(synthetic_bank(), gain_code=0.004, gain_code2=-4e-4, code_ref=14.0)
    oscillator, worst = fits.fit_bank(synthetic_measurements(truth), VDD)
    assert worst < 1e3
    assert (oscillator.gain_code, oscillator.gain_code2) == pytest.approx((0.004, -4e-4), rel=1e-3)
    for code in (0, 5, 20, 31):
        assert oscillator.swing(code) == pytest.approx(truth.swing(code), rel=1e-4)
        for vtune in (0.4, 0.8):
            assert oscillator.kvco(code, vtune) == pytest.approx(truth.kvco(code, vtune), rel=2e-3)


def test_one_swing_term_misses_a_swing_that_bends():
    # codes on two offsets leave the second term out, and the straight swing then misses
    # code 31 by 3.8 MHz at VL
    from dataclasses import replace
    truth = replace(synthetic_bank(), gain_code=0.004, gain_code2=-4e-4, code_ref=14.0)
    measurements = synthetic_measurements(truth)
    with pytest.raises(fits.BankFitError, match="misses code") as stopped:
        fits.fit_bank({code: measurements[code] for code in (0, 14, 31)}, VDD)
    assert stopped.value.worst_hz == pytest.approx(3.82e6, abs=0.01e6)
    plain, _ = fits.fit_bank({code: measurements[code] for code in (0, 14, 31)}, VDD, limit=1e9)
    assert plain.gain_code2 == 0.0


def test_bank_fit_refuses_a_swing_that_turns_negative():
    from dataclasses import replace
    truth = replace(synthetic_bank(), gain_code=0.004, gain_code2=-4e-3, code_ref=14.0)
    with pytest.raises(fits.BankFitError, match="swing is not positive"):
        fits.fit_bank(synthetic_measurements(truth), VDD)


def test_bank_fit_recovers_the_weight_of_bit_3():
    # bit 3 heavier by 1.2e-23 s^2, about 1.4 MHz, beside the carry of bit 4
    from dataclasses import replace
    truth = replace(synthetic_bank(), p_msb=-2.5e-23, p_bit3=1.2e-23)
    measurements = synthetic_measurements(truth)
    oscillator, worst = fits.fit_bank(measurements, VDD)
    assert worst < 1e3
    assert (oscillator.p_msb, oscillator.p_bit3) == pytest.approx((-2.5e-23, 1.2e-23), rel=1e-3)
    step = truth.frequency(7, 0.6) - truth.frequency(8, 0.6)
    assert oscillator.frequency(7, 0.6) - oscillator.frequency(8, 0.6) == pytest.approx(step, abs=1e3)

    # five codes leave no check on five centre terms, so bit 3 keeps no weight of its own
    five, _ = fits.fit_bank({code: measurements[code] for code in (0, 8, 16, 31, 14)}, VDD, limit=1e9)
    assert five.p_bit3 == 0.0 and five.p_msb != 0.0


def test_bank_fit_recovers_the_carry_of_bit_4():
    # bit 4 short of 16 steps by 2.5e-23 s^2, about 2 MHz at code 16
    from dataclasses import replace
    truth = replace(synthetic_bank(), p_msb=-2.5e-23)
    oscillator, worst = fits.fit_bank(synthetic_measurements(truth), VDD)
    assert worst < 1e3
    assert oscillator.p_msb == pytest.approx(-2.5e-23, rel=1e-3)
    step = truth.frequency(15, 0.6) - truth.frequency(16, 0.6)
    assert oscillator.frequency(15, 0.6) - oscillator.frequency(16, 0.6) == pytest.approx(step, abs=1e3)

    # without codes on both sides of the carry the term is left out, and the quadratic misses
    plain, _ = fits.fit_bank({code: synthetic_measurements(truth)[code] for code in (0, 16, 31, 14)}, VDD,
                             limit=1e9)
    assert plain.p_msb == 0.0


def test_bank_fit_keeps_the_reference_curve_against_noisy_codes():
    # 1.5 MHz of alternating error on the codes run at VL, vmid and VH must not bend Q
    truth = synthetic_bank()
    measurements = synthetic_measurements(truth)
    for code in SYNTHETIC_CODES:
        v, f = measurements[code]
        measurements[code] = (v, f + np.array([1.5e6, -1.5e6, 1.5e6]) * (1 if code % 16 else -1))
    oscillator, _ = fits.fit_bank(measurements, VDD)
    assert oscillator.code_ref == 14
    for vtune in (0.4, 0.6, 0.8):
        assert oscillator.kvco(14, vtune) == pytest.approx(truth.kvco(14, vtune), rel=1e-3)


def test_bank_fit_from_the_survey_codes_alone():
    from dataclasses import replace
    truth = replace(synthetic_bank(), gain_code=0.004, code_ref=14.0)
    measurements = synthetic_measurements(truth)
    oscillator, worst = fits.fit_bank({code: measurements[code] for code in (*fits.SURVEY_CODES, 14)}, VDD)
    assert worst < 1e3
    for code in (5, 20, 26):
        assert oscillator.frequency(code, 0.4) == pytest.approx(truth.frequency(code, 0.4), abs=1e4)
        assert oscillator.kvco(code, 0.8) == pytest.approx(truth.kvco(code, 0.8), rel=2e-3)


def test_bank_fit_keeps_the_tangent_without_outer_points():
    truth = synthetic_bank()
    measurements = synthetic_measurements(truth)
    v = np.array(fits.vco.tuning_points(VDD))
    measurements[14] = (v, truth.frequency(14, v))
    oscillator, _ = fits.fit_bank(measurements, VDD)
    assert oscillator.slope_low == pytest.approx(oscillator.q1 + 2 * oscillator.q2 * -0.25
                                                 + 3 * oscillator.q3 * 0.0625, rel=1e-9)


def test_bank_fit_refuses_a_miss_above_3_mhz():
    truth = synthetic_bank()
    measurements = synthetic_measurements(truth)
    v, f = measurements[16]
    f = f.copy()
    f[1] += 8e6
    measurements[16] = (v, f)
    with pytest.raises(ValueError, match="misses code") as stopped:
        fits.fit_bank(measurements, VDD)
    assert stopped.value.worst_hz == pytest.approx(5.52e6, abs=0.01e6)
    # below the limit the worst miss is returned
    f[1] -= 6e6
    _, worst = fits.fit_bank(measurements, VDD)
    assert 0.5e6 < worst < 3e6


def test_bank_fit_holds_the_continuations_to_their_own_limit():
    truth = synthetic_bank()
    measurements = synthetic_measurements(truth)
    v, f = measurements[14]
    beyond = int(np.argmax(v))          # 1.05 V, past the fit range
    f = f.copy()
    f[beyond] -= 5e6
    measurements[14] = (v, f)
    _, worst = fits.fit_bank(measurements, VDD)
    assert worst < 1e3                  # the miss beyond the range leaves the cubic alone
    # 30 MHz off at 1.05 V leaves 12 MHz at 0.95 V on the best single slope
    f[beyond] -= 25e6
    with pytest.raises(ValueError, match="misses code 14 at 0.950 V"):
        fits.fit_bank(measurements, VDD)


def test_bank_fit_refuses_garbled_or_too_small_input():
    truth = synthetic_bank()
    measurements = synthetic_measurements(truth)
    with pytest.raises(ValueError):
        fits.fit_bank({}, VDD)
    with pytest.raises(ValueError, match="band codes"):
        fits.fit_bank({code: measurements[code] for code in (0, 14)}, VDD)
    with pytest.raises(ValueError, match="four tuning voltages"):
        fits.fit_bank({code: measurements[code] for code in (0, 8, 16, 24)}, VDD)
    broken = dict(measurements)
    broken[8] = (measurements[8][0], measurements[8][1][:-1])
    with pytest.raises(ValueError):
        fits.fit_bank(broken, VDD)
    broken[8] = (measurements[8][0], np.array([6.2e9, np.nan, 6.25e9]))
    with pytest.raises(ValueError):
        fits.fit_bank(broken, VDD)
    broken[8] = measurements[8]
    broken[40] = measurements[8]
    with pytest.raises(ValueError):
        fits.fit_bank(broken, VDD)


def test_bank_fit_refuses_a_bank_that_rises_with_code():
    truth = synthetic_bank()
    measurements = {code: (v, f) for code, (v, f) in synthetic_measurements(truth).items()}
    swapped = {31 - code: pair for code, pair in measurements.items()}
    with pytest.raises(ValueError):
        fits.fit_bank(swapped, VDD)


def test_outer_points_reach_the_compliance_in_small_steps():
    rising, falling = fits.outer_points(VDD)
    assert rising[:7] == pytest.approx(fits.vco.tuning_points(VDD))
    assert rising[-1] == pytest.approx(1.05) and falling[-1] == pytest.approx(0.15)
    assert falling[0] == pytest.approx(rising[0])
    for points in (rising, falling):
        assert np.max(np.abs(np.diff(points))) <= 0.1 + 1e-9


def test_lock_code_guess_picks_the_code_nearest_6_ghz():
    truth = synthetic_bank()
    survey = {code: {"code": code, "points": [{"vtune": v, "f_hz": float(truth.frequency(code, v))}
                                              for v in (0.4, 0.6, 0.8)]} for code in SYNTHETIC_CODES}
    nearest = min(range(32), key=lambda code: abs(truth.frequency(code, 0.6) - 6.0e9))
    assert fits.lock_code_guess(survey, VDD) == nearest
    with pytest.raises(ValueError):
        fits.lock_code_guess({16: survey[16]}, VDD)


# PHASE WINDOW

def test_pwin_row_skews_and_separates_the_two_sides():
    row = fits.pwin_row([0.5e-9, 0.3e-9], [0.4e-9], skew=30e-12)
    assert row[:fits.PWIN_LEAD_CYCLES] == [0.0] * fits.PWIN_LEAD_CYCLES
    assert row[fits.PWIN_LEAD_CYCLES:fits.PWIN_LEAD_CYCLES + 2] == pytest.approx([0.27e-9, 0.47e-9])
    assert row[fits.PWIN_LEAD_CYCLES + 2] is None
    assert row[-1] == pytest.approx(-0.43e-9)


def flag_run(offsets, threshold_late, threshold_early, delay=0.3e-9, vdd=1.2):
    """Waveforms of ref, fb and the flag for fb at the given offsets, one cycle each."""
    t = np.arange(0, 1e-9 + len(offsets) * 4e-9, 1e-12)
    ref = np.where(((t - 1e-9) % 4e-9 < 2e-9) & (t >= 1e-9), vdd, 0.0)
    fb = np.zeros_like(t)
    flag = np.zeros_like(t)
    for k, offset in enumerate(offsets):
        edge = 1e-9 + k * 4e-9
        start = edge + offset
        fb[(t >= start) & (t < start + 2e-9)] = vdd
        late = offset > threshold_late
        early = -offset > threshold_early
        if late or early:
            rise = edge + (threshold_late if late else offset + threshold_early) + delay
            flag[(t >= rise) & (t < edge + 4.1e-9)] = vdd
    return t, ref, fb, flag


def test_pwin_cycles_read_offset_flag_and_rise():
    offsets = [0.2e-9, 0.7e-9, -0.5e-9, -0.8e-9]
    t, ref, fb, flag = flag_run(offsets, 0.6e-9, 0.65e-9)
    rows = fits.pwin_cycles(t, ref, fb, flag, 1.2)
    assert [row[0] for row in rows] == pytest.approx(offsets, abs=2e-12)
    assert [row[1] for row in rows] == [False, True, False, True]
    assert rows[1][2] == pytest.approx(0.9e-9, abs=2e-12)
    assert rows[3][2] == pytest.approx(-0.8e-9 + 0.65e-9 + 0.3e-9, abs=2e-12)
    assert np.isnan(rows[0][2])
    flag[int(3.9e-9 / 1e-12) - 2:int(3.9e-9 / 1e-12) + 3] = 0.6
    with pytest.raises(ValueError, match="neither"):
        fits.pwin_cycles(t, ref, fb, flag, 1.2)


def test_flag_threshold_brackets_the_step_either_way_round():
    assert fits.flag_threshold([0.5e-9, 0.6e-9, 0.7e-9], [False, False, True], "late") == \
        pytest.approx((0.6e-9, 0.7e-9))
    assert fits.flag_threshold([-0.7e-9, -0.5e-9, -0.6e-9], [True, False, False], "early") == \
        pytest.approx((0.6e-9, 0.7e-9))


def test_flag_threshold_refuses_a_row_without_a_clean_step():
    with pytest.raises(ValueError, match="every offset"):
        fits.flag_threshold([0.5e-9, 0.6e-9], [True, True], "late")
    with pytest.raises(ValueError, match="every offset"):
        fits.flag_threshold([0.5e-9, 0.6e-9], [False, False], "late")
    with pytest.raises(ValueError, match="clear at"):
        fits.flag_threshold([0.5e-9, 0.6e-9, 0.7e-9], [False, True, False], "late")
    with pytest.raises(ValueError):
        fits.flag_threshold([0.5e-9, np.nan], [False, True], "late")
    with pytest.raises(ValueError):
        fits.flag_threshold([0.5e-9], [False, True], "late")
