import numpy as np
import pytest

import fits
import loop
import model as model_bench
from loop_deck import BankOscillator

VDD = 1.2


def bank(q2=0.0, p0=6.5e9 ** -2):
    """Bank of 31 MHz steps near 6 GHz and 190 MHz/V at vmid when q2 is zero."""
    return BankOscillator(p0=p0, p1=2.26e-22, p2=0.0, vcenter=VDD / 2, q1=-1.76e-21, q2=q2,
                          vlow=VDD / 3 - 0.05, vhigh=2 * VDD / 3 + 0.05)


def slope(oscillator, code, vtune, dv=1e-5):
    return (oscillator.frequency(code, vtune + dv) - oscillator.frequency(code, vtune - dv)) / (2 * dv)


# KVCO EXTREMES

def test_kvco_extremes_follow_the_slope_either_way():
    # With Q linear Kvco follows f cubed and rises with vtune; a large q2 makes it fall instead
    rising = bank()
    (v_low, k_low), (v_high, k_high) = model_bench.kvco_extremes(rising, 14, VDD)
    assert (v_low, v_high) == pytest.approx((0.4, 0.8))
    assert k_low == pytest.approx(slope(rising, 14, 0.4), rel=1e-4)
    assert k_high == pytest.approx(slope(rising, 14, 0.8), rel=1e-4)
    assert 150e6 < k_low < k_high < 250e6
    falling = bank(q2=3e-21)
    (v_low, k_low), (v_high, k_high) = model_bench.kvco_extremes(falling, 14, VDD)
    assert (v_low, v_high) == pytest.approx((0.8, 0.4))
    assert k_low == pytest.approx(slope(falling, 14, 0.8), rel=1e-4)
    assert k_high == pytest.approx(slope(falling, 14, 0.4), rel=1e-4)


def test_kvco_extremes_refuse_a_curve_that_turns_over():
    with pytest.raises(ValueError, match="not positive"):
        model_bench.kvco_extremes(bank(q2=1e-20), 14, VDD)


# COVERING BANDS

def test_covering_bands_reach_the_range_and_their_neighbours_do_not():
    oscillator = bank()
    bands = model_bench.covering_bands(oscillator, VDD)
    codes = [band["code"] for band in bands]
    assert codes == list(range(codes[0], codes[-1] + 1)) and len(codes) >= 5
    for band in bands:
        assert band["f_vh_hz"] >= 5.85e9 and band["f_vl_hz"] <= 6.15e9
        assert band["f_vl_hz"] < band["f_vmid_hz"] < band["f_vh_hz"]
        assert 20e6 < band["step_hz"] < 40e6
        assert band["kvco_vl"] == pytest.approx(slope(oscillator, band["code"], 0.4), rel=1e-4)
    assert oscillator.frequency(codes[0] - 1, 0.4) > 6.15e9
    assert oscillator.frequency(codes[-1] + 1, 0.8) < 5.85e9


def test_covering_bands_refuse_a_bank_beside_the_range():
    with pytest.raises(ValueError, match="no band"):
        model_bench.covering_bands(bank(p0=7.5e9 ** -2), VDD)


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
    oscillator = bank(q2=3e-21)
    bands = [{"code": 14}, {"code": 15}]
    loads = {(code, label): 100e-15 for code in (14, 15) for label in ("kmin", "kmax")}
    cases = model_bench.loop_cases(oscillator, bands, PUMP_FIT, (6.8e3, 40e-12, 1.5e-12, 0.0), 0.58e-12,
                                   loads, VDD)
    assert len(cases) == 2 * 2 * 3
    first = cases[0]
    assert (first["code"], first["extreme"], first["duty"]) == (14, "kmin", 0.4)
    assert first["vtune"] == pytest.approx(0.8)
    assert first["parameters"].kvco == pytest.approx(slope(oscillator, 14, 0.8), rel=1e-4)
    assert first["parameters"].icp == pytest.approx(0.5 * (350e-6 + 380e-6))
    assert first["parameters"].sample_delay == pytest.approx(1.87e-9 - 1.6e-9)
    assert isinstance(first["parameters"], loop.LoopParameters)
    last = cases[-1]
    assert (last["code"], last["extreme"], last["duty"]) == (15, "kmax", 0.6)
    assert last["parameters"].kvco == pytest.approx(slope(oscillator, 15, 0.4), rel=1e-4)
