import numpy as np
import pytest

import fits
import loop
import model as model_bench
import vco

VDD = 1.2


def band(code, coefficients):
    return {"code": code, "poly": {"coefficients": coefficients, "centre": VDD / 2}}


# KVCO EXTREMES

def test_kvco_extremes_find_a_falling_and_a_rising_slope():
    # f = 6 GHz + 180 MHz/V x - 100 MHz/V^2 x^2 about vmid: Kvco falls from 220 at VL to 140 at VH
    falling = band(14, [0.0, -100e6, 180e6, 6e9])
    (v_low, k_low), (v_high, k_high) = model_bench.kvco_extremes(falling, VDD)
    assert (v_low, k_low) == pytest.approx((0.8, 140e6))
    assert (v_high, k_high) == pytest.approx((0.4, 220e6))
    rising = band(14, [0.0, 100e6, 180e6, 6e9])
    (v_low, k_low), (v_high, k_high) = model_bench.kvco_extremes(rising, VDD)
    assert (v_low, k_low) == pytest.approx((0.4, 140e6))
    assert (v_high, k_high) == pytest.approx((0.8, 220e6))


def test_kvco_extremes_find_a_peak_inside_the_window():
    # Kvco = 190 MHz/V - 1500 MHz/V^3 x^2 peaks at vmid
    peaked = band(9, [-500e6, 0.0, 190e6, 6e9])
    (v_low, k_low), (v_high, k_high) = model_bench.kvco_extremes(peaked, VDD)
    assert v_high == pytest.approx(0.6) and k_high == pytest.approx(190e6)
    assert k_low == pytest.approx(190e6 - 1500e6 * 0.04)


def test_kvco_extremes_refuse_a_curve_that_turns_over():
    with pytest.raises(ValueError, match="not positive"):
        model_bench.kvco_extremes(band(14, [0.0, -600e6, 180e6, 6e9]), VDD)
    with pytest.raises(ValueError):
        model_bench.kvco_extremes(band(14, [0.0, np.nan, 180e6, 6e9]), VDD)


# PUMP CURRENT AND OTHER FIGURES AT A TUNING VOLTAGE

PUMP_FIT = {
    "up_a": {"vl": 380e-6, "vmid": 370e-6, "vh": 350e-6},
    "dn_a": {"vl": 350e-6, "vmid": 368e-6, "vh": 380e-6},
    "switch_ohms": {"vl": 160.0, "vmid": 390.0, "vh": 200.0},
    "overlap_s": 0.47e-9,
    "sample_open_s": {0.4: 1.87e-9, 0.5: 2.27e-9, 0.6: 2.67e-9},
    "sample_width_s": {0.4: 0.6e-9, 0.5: 0.6e-9, 0.6: 0.6e-9},
}


def test_pump_current_is_the_mean_at_vtune():
    assert model_bench.pump_current(PUMP_FIT, VDD, 0.4) == pytest.approx(365e-6)
    assert model_bench.pump_current(PUMP_FIT, VDD, 0.7) == pytest.approx(0.5 * (360e-6 + 374e-6))


def test_at_vtune_interpolates_between_the_three_points():
    assert fits.at_vtune(PUMP_FIT["switch_ohms"], VDD, 0.5) == pytest.approx(275.0)
    assert fits.at_vtune(PUMP_FIT["switch_ohms"], VDD, 0.8) == pytest.approx(200.0)


def test_at_vtune_refuses_missing_or_bad_figures():
    with pytest.raises(KeyError):
        fits.at_vtune({"vl": 1.0, "vh": 2.0}, VDD, 0.6)
    with pytest.raises(ValueError):
        fits.at_vtune({"vl": 1.0, "vmid": -1.0, "vh": 2.0}, VDD, 0.6)
    with pytest.raises(ValueError):
        fits.at_vtune({"vl": 1.0, "vmid": np.nan, "vh": 2.0}, VDD, 0.6)


def test_behavioural_parameters_carry_the_fits():
    network = (6.8e3, 40e-12, 1.5e-12, 1e-9)
    parameters = fits.behavioural_parameters(PUMP_FIT, network, 0.58e-12, VDD, 0.8)
    assert parameters["cp"]["icp"] == pytest.approx(350e-6)
    # down stronger than up at VH, so the mismatch is positive
    assert parameters["cp"]["mismatch"] == pytest.approx(380 / 350 - 1)
    assert parameters["lpf"] == {"r_zero": 6.8e3, "c_integral": 40e-12, "c_pole": 1.5e-12}
    assert parameters["sh"]["delay"] == pytest.approx(0.27e-9)
    assert parameters["pfd"]["reset_delay"] == pytest.approx(0.47e-9 - fits.PFD_FLOP_DELAY)
    with pytest.raises(ValueError):
        fits.behavioural_parameters(dict(PUMP_FIT, overlap_s=50e-12), network, 0.58e-12, VDD, 0.8)


# LOOP CASES

def test_loop_cases_cover_every_band_extreme_and_duty():
    bands = [band(14, [0.0, -100e6, 180e6, 6e9]), band(15, [0.0, -100e6, 170e6, 5.97e9])]
    loads = {(code, label): 100e-15 for code in (14, 15) for label in ("kmin", "kmax")}
    cases = model_bench.loop_cases(bands, PUMP_FIT, (6.8e3, 40e-12, 1.5e-12, 0.0), 0.58e-12, loads, VDD)
    assert len(cases) == 2 * 2 * 3
    first = cases[0]
    assert (first["code"], first["extreme"], first["duty"]) == (14, "kmin", 0.4)
    assert first["parameters"].kvco == pytest.approx(140e6)
    assert first["parameters"].sample_delay == pytest.approx(1.87e-9 - 1.6e-9)
    assert isinstance(first["parameters"], loop.LoopParameters)
    assert vco.kvco(bands[1]["poly"]["coefficients"], VDD / 2, 0.4) == pytest.approx(210e6)
