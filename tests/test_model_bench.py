from dataclasses import replace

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

CHARGE_OFFSETS = (-1e-9, -200e-12, -100e-12, -50e-12, -25e-12, 25e-12, 50e-12, 100e-12, 200e-12, 1e-9)


def charge_gains(up, down, slope=0.0, acquisition=0.0):
    """{offset: gain}: up for late fb and down for early, falling by slope per 100 ps from
    62.5 ps, and by acquisition more at 1 ns."""
    gains = {}
    for offset in CHARGE_OFFSETS:
        base = up if offset > 0 else down
        size = min(abs(offset), 200e-12)
        gains[offset] = base * (1 - slope * (size - 62.5e-12) / 100e-12
                                - (acquisition if abs(offset) == 1e-9 else 0.0))
    return gains


PUMP_FIT = {
    "charge_gain_a": {"vl": charge_gains(340e-6, 310e-6), "vmid": charge_gains(330e-6, 330e-6, slope=0.02),
                      "vh": charge_gains(310e-6, 340e-6, acquisition=0.1)},
    "balance_offset_s": 0.0,
    "up_a": {"vl": 380e-6, "vmid": 370e-6, "vh": 350e-6},
    "dn_a": {"vl": 350e-6, "vmid": 368e-6, "vh": 380e-6},
    "hold_share": {"vl": 0.99, "vl_vmid": 0.95, "vmid": 0.84, "vmid_vh": 0.9, "vh": 0.98},
    "overlap_s": 0.47e-9,
    "sample_open_s": {0.4: 1.87e-9, 0.5: 2.27e-9, 0.6: 2.67e-9},
    "sample_width_s": {0.4: 0.6e-9, 0.5: 0.6e-9, 0.6: 0.6e-9},
}


def test_pump_current_is_the_mean_delivered_gain_at_vtune():
    assert model_bench.pump_current(PUMP_FIT, VDD, 0.4) == pytest.approx(325e-6)
    vmid = 330e-6 * (1 - 0.02 * 0.3125)
    assert model_bench.pump_current(PUMP_FIT, VDD, 0.7) == pytest.approx(0.5 * (vmid + 325e-6))
    assert model_bench.pump_current(PUMP_FIT, VDD, 0.8) == pytest.approx(325e-6)


def test_delivered_gain_takes_each_side_over_25_to_200_ps():
    assert fits.delivered_gain(PUMP_FIT, "up")["vl"] == pytest.approx(340e-6)
    assert fits.delivered_gain(PUMP_FIT, "dn")["vl"] == pytest.approx(310e-6)
    # the mean over 25, 50, 100 and 200 ps of a gain falling 2% per 100 ps from 62.5 ps
    expected = 330e-6 * (1 - 0.02 * np.mean([-0.375, -0.125, 0.375, 1.375]))
    assert fits.delivered_gain(PUMP_FIT, "up")["vmid"] == pytest.approx(expected)
    assert fits.delivered_gain(PUMP_FIT, "dn", (1e-9, 1e-9))["vh"] == pytest.approx(340e-6 * 0.9)


def test_delivered_gain_refuses_a_missing_side_or_a_bad_gain():
    late_only = {point: {offset: gain for offset, gain in gains.items() if offset > 0}
                 for point, gains in PUMP_FIT["charge_gain_a"].items()}
    with pytest.raises(ValueError, match="no dn offset"):
        fits.delivered_gain({"charge_gain_a": late_only}, "dn")
    bad = {point: dict(gains) for point, gains in PUMP_FIT["charge_gain_a"].items()}
    bad["vmid"][50e-12] = -1e-6
    with pytest.raises(ValueError):
        fits.delivered_gain({"charge_gain_a": bad}, "up")
    with pytest.raises(KeyError):
        fits.delivered_gain({"up_a": PUMP_FIT["up_a"]}, "up")
    with pytest.raises(ValueError):
        fits.delivered_gain(PUMP_FIT, "both")


def test_long_pulse_gain_keeps_the_charge_at_1_ns():
    # at VH the up side delivers 279 uA at 1 ns: 310 uA for 200 ps and 271.25 uA for the rest
    assert fits.long_pulse_gain(PUMP_FIT, "up")["vh"] == pytest.approx((279e-6 - 62e-6) / 0.8)
    assert fits.long_pulse_gain(PUMP_FIT, "dn")["vl"] == pytest.approx(310e-6)
    small, long = 310e-6, fits.long_pulse_gain(PUMP_FIT, "up")["vh"]
    assert fits.modelled_gain(small, long, 1e-9) == pytest.approx(279e-6)
    assert fits.modelled_gain(small, long, -50e-12) == pytest.approx(310e-6)
    starved = {"charge_gain_a": dict(PUMP_FIT["charge_gain_a"], vl=charge_gains(340e-6, 310e-6, acquisition=0.9))}
    with pytest.raises(ValueError, match="no charge beyond"):
        fits.long_pulse_gain(starved, "dn")


def test_gain_cover_reads_the_spread_the_model_leaves():
    # the knee takes the 1 ns droop, so what is left is vmid's slope at 50 ps
    assert fits.gain_cover(PUMP_FIT) == pytest.approx(1 - (1 - 0.02 * 0.3125) / (1 + 0.02 * 0.125), abs=1e-9)
    flat = {point: charge_gains(330e-6, 320e-6, acquisition=0.1) for point in ("vl", "vmid", "vh")}
    assert fits.gain_cover({"charge_gain_a": flat}) == pytest.approx(0.0, abs=1e-12)


def test_at_vtune_interpolates_between_the_three_points():
    ohms = {"vl": 160.0, "vmid": 390.0, "vh": 200.0}
    assert fits.at_vtune(ohms, VDD, 0.5) == pytest.approx(275.0)
    assert fits.at_vtune(ohms, VDD, 0.8) == pytest.approx(200.0)


def test_at_vtune_interpolates_between_the_five_hold_levels():
    # the levels lie at 0.4, 0.5, 0.6, 0.7 and 0.8 V
    assert fits.at_vtune(PUMP_FIT["hold_share"], VDD, 0.65) == pytest.approx(0.87)
    assert fits.at_vtune(PUMP_FIT["hold_share"], VDD, 0.45) == pytest.approx(0.97)
    assert fits.at_vtune(PUMP_FIT["hold_share"], VDD, 0.3) == pytest.approx(0.99)


def test_at_vtune_refuses_missing_or_bad_figures():
    with pytest.raises(ValueError, match="vmid"):
        fits.at_vtune({"vl": 1.0, "vh": 2.0}, VDD, 0.6)
    with pytest.raises(ValueError):
        fits.at_vtune({"vl": 1.0, "vmid": -1.0, "vh": 2.0}, VDD, 0.6)
    with pytest.raises(ValueError):
        fits.at_vtune({"vl": 1.0, "vmid": np.nan, "vh": 2.0}, VDD, 0.6)
    with pytest.raises(ValueError):
        fits.at_vtune({"vl": 1.0, "vmid": 1.0, "vh": 2.0, "middle": 1.5}, VDD, 0.6)
    with pytest.raises(ValueError, match="vmid_vh"):
        fits.at_vtune({name: 0.9 for name in ("vl", "vl_vmid", "vmid", "vh")}, VDD, 0.6)


def test_neighbours_are_the_two_levels_around_vtune_or_the_nearest_ends():
    levels = tuple(fits.HOLD_LEVELS)
    assert fits.neighbours(levels, VDD, 0.65) == ("vmid", "vmid_vh")
    assert fits.neighbours(levels, VDD, 0.6) == ("vl_vmid", "vmid")
    assert fits.neighbours(levels, VDD, 0.3) == ("vl", "vl_vmid")
    assert fits.neighbours(levels, VDD, 0.95) == ("vmid_vh", "vh")
    assert fits.neighbours(fits.WINDOW_POINTS, VDD, 0.45) == ("vl", "vmid")
    assert fits.neighbours(fits.WINDOW_POINTS, VDD, 0.7) == ("vmid", "vh")


@pytest.mark.parametrize("vtune", [0.3, 0.4, 0.45, 0.5, 0.6, 0.63, 0.7, 0.8, 0.9])
def test_figures_at_the_neighbours_alone_read_exactly_as_the_whole_set(vtune):
    shares = PUMP_FIT["hold_share"]
    pair = {name: shares[name] for name in fits.neighbours(tuple(fits.HOLD_LEVELS), VDD, vtune)}
    assert fits.at_vtune(pair, VDD, vtune) == fits.at_vtune(shares, VDD, vtune)
    gains = {"charge_gain_a": {point: PUMP_FIT["charge_gain_a"][point]
                               for point in fits.neighbours(fits.WINDOW_POINTS, VDD, vtune)}}
    for side in ("up", "dn"):
        assert (fits.at_vtune(fits.delivered_gain(gains, side), VDD, vtune)
                == fits.at_vtune(fits.delivered_gain(PUMP_FIT, side), VDD, vtune))
        assert (fits.at_vtune(fits.long_pulse_gain(gains, side), VDD, vtune)
                == fits.at_vtune(fits.long_pulse_gain(PUMP_FIT, side), VDD, vtune))


def test_figures_at_two_levels_away_from_vtune_are_refused():
    with pytest.raises(ValueError, match="vh"):
        fits.at_vtune({"vl": 1.0, "vmid": 2.0}, VDD, 0.7)
    with pytest.raises(ValueError, match="vl_vmid"):
        fits.at_vtune({"vmid": 0.84, "vmid_vh": 0.9}, VDD, 0.45)
    with pytest.raises(ValueError, match="gain runs"):
        fits.delivered_gain({"charge_gain_a": {"vmid": PUMP_FIT["charge_gain_a"]["vmid"]}}, "up")
    with pytest.raises(ValueError, match="gain runs"):
        fits.delivered_gain({"charge_gain_a": {"vmid": {}, "middle": {}}}, "up")


def test_behavioural_parameters_carry_the_fits():
    network = (6.8e3, 40e-12, 1.5e-12, 1e-9)
    parameters = fits.behavioural_parameters(PUMP_FIT, network, 0.58e-12, VDD, 0.8, 0.0, 100e-15)
    assert parameters["cp"]["icp"] == pytest.approx(310e-6)
    # down stronger than up at VH, so the mismatch is positive
    assert parameters["cp"]["mismatch"] == pytest.approx(340 / 310 - 1)
    assert parameters["cp"]["knee"] == pytest.approx(0.47e-9 + 200e-12)
    assert parameters["cp"]["late_up"] == pytest.approx((279 - 62) / 0.8 / 310 - 1)
    assert parameters["cp"]["late_dn"] == pytest.approx((306 - 68) / 0.8 / 340 - 1)
    assert parameters["lpf"] == {"r_zero": 6.8e3, "c_integral": 40e-12, "c_pole": 1.5e-12}
    assert parameters["sh"]["delay"] == pytest.approx(0.27e-9)
    # at VH the behavioural switch removes the measured 98% in the 0.6 ns pulse
    hold = loop.LoopParameters(r1=6.8e3, c1=40e-12, c2=1.5e-12, c_hold=0.58e-12, c_load=100e-15,
                               r_switch=parameters["sh"]["r_switch"], sample_width=0.6e-9)
    assert loop.hold_share(hold) == pytest.approx(0.98, abs=1e-6)
    assert parameters["pfd"]["reset_delay"] == pytest.approx(0.47e-9 - fits.PFD_FLOP_DELAY)
    with pytest.raises(ValueError):
        fits.behavioural_parameters(dict(PUMP_FIT, overlap_s=50e-12), network, 0.58e-12, VDD, 0.8, 0.0, 100e-15)


@pytest.mark.parametrize("balance", [-12e-12, 0.0, 20e-12])
def test_overlap_current_puts_the_zero_charge_at_the_balance_offset(balance):
    network = (6.8e3, 40e-12, 1.5e-12, 1e-9)
    cp = fits.behavioural_parameters(dict(PUMP_FIT, balance_offset_s=balance), network, 0.58e-12, VDD, 0.8, 0.0,
                                   100e-15)["cp"]
    up, down, overlap = cp["icp"], cp["icp"] * (1 + cp["mismatch"]), PUMP_FIT["overlap_s"]
    both = cp["overlap"] * up

    def net(offset):
        return up * (overlap + max(offset, 0)) - down * (overlap + max(-offset, 0)) + both * overlap

    assert net(balance) == pytest.approx(0.0, abs=1e-20)
    assert net(balance + 10e-12) > 0 > net(balance - 10e-12)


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
    assert first["parameters"].icp == pytest.approx(0.5 * (310e-6 + 340e-6))
    assert first["parameters"].sample_delay == pytest.approx(1.87e-9 - 1.6e-9)
    # every duty takes the ohms of the share measured in the 50% pulse at the case's vtune
    assert loop.hold_share(replace(first["parameters"], duty=0.5, sample_delay=0.27e-9)) == pytest.approx(0.98, abs=1e-6)
    assert len({case["parameters"].r_switch for case in cases[:3]}) == 1
    assert isinstance(first["parameters"], loop.LoopParameters)
    last = cases[-1]
    assert (last["code"], last["extreme"], last["duty"]) == (15, "kmax", 0.6)
    assert last["parameters"].kvco == pytest.approx(slope(oscillator, 15, 0.4), rel=1e-4)


def test_loop_cases_add_the_filter_node_load_and_the_divider_delay():
    oscillator = replace(bank(q2=3e-21), delay=0.55e-9)
    loads = {(14, label): 100e-15 for label in ("kmin", "kmax")}
    filter_loads = {"vl": 160e-15, "vmid": 170e-15, "vh": 190e-15}
    cases = model_bench.loop_cases(oscillator, [{"code": 14}], PUMP_FIT, (6.8e3, 40e-12, 1.5e-12, 0.0), 0.58e-12,
                                   loads, VDD, filter_loads)
    assert cases[0]["vtune"] == pytest.approx(0.8)
    assert cases[0]["parameters"].c2 == pytest.approx(1.69e-12)
    assert cases[-1]["parameters"].c2 == pytest.approx(1.66e-12)
    assert all(case["parameters"].loop_delay == pytest.approx(0.55e-9) for case in cases)
    network = (6.8e3, 40e-12, 1.5e-12, 1e-9)
    lpf = fits.behavioural_parameters(PUMP_FIT, network, 0.58e-12, VDD, 0.8, 170e-15, 100e-15)["lpf"]
    assert lpf["c_pole"] == pytest.approx(1.67e-12)


# A BANK FIT THAT STOPS

def test_a_stopped_bank_fit_prints_its_worst_miss(monkeypatch, capsys):
    def stopped(bench, vdd):
        raise fits.BankFitError("the separable bank misses code 0 at 0.760 V by 3.25 MHz", 3.25e6)

    monkeypatch.setattr(model_bench.simrun, "ensure_built", lambda: None)
    monkeypatch.setattr(model_bench.fits, "bank_oscillator", stopped)
    with pytest.raises(SystemExit) as exit_status:
        model_bench.main()
    assert exit_status.value.code == 1
    printed = capsys.readouterr()
    assert printed.out.splitlines() == ["fit_bank_residual_mhz = 3.25"]
    assert "misses code 0 at 0.760 V by 3.25 MHz" in printed.err


# AT-POINTS OF THE TEMPERATURE ENDS

LIMITS_TEXT = """
[[corner]]
name = "typical"
temp = 27
[[corner]]
name = "fast"
temp = -40
[[corner]]
name = "nokit_corner"
"""


def at_point_of(tmp_path, monkeypatch, name, temp):
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS_TEXT)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    return model_bench.at_point({"name": name, "temp": temp}, limits)


def test_a_corner_at_another_temperature_is_an_at_point(tmp_path, monkeypatch):
    assert at_point_of(tmp_path, monkeypatch, "typical", -40.0)
    assert at_point_of(tmp_path, monkeypatch, "typical", 125.0)
    assert at_point_of(tmp_path, monkeypatch, "fast", 125.0)


def test_a_corner_at_its_own_temperature_runs_the_cold_start(tmp_path, monkeypatch):
    assert not at_point_of(tmp_path, monkeypatch, "typical", 27.0)
    assert not at_point_of(tmp_path, monkeypatch, "fast", -40.0)


def test_a_hand_run_or_a_crossing_is_never_an_at_point(tmp_path, monkeypatch):
    assert not at_point_of(tmp_path, monkeypatch, "slow_cold", -40.0)
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert not model_bench.at_point({"name": "typical", "temp": -40.0}, tmp_path / "limits.toml")


def test_a_named_corner_without_a_temperature_fails(tmp_path, monkeypatch):
    with pytest.raises(ValueError, match="no temperature"):
        at_point_of(tmp_path, monkeypatch, "nokit_corner", 27.0)


def test_the_limits_name_the_three_corners_at_their_temperatures():
    import tomllib
    corners = {entry["name"]: entry["temp"] for entry in tomllib.loads(model_bench.LIMITS.read_text())["corner"]}
    assert corners == {"typical": 27, "slow": 125, "fast": -40}
