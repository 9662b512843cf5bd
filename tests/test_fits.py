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
