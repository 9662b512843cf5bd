import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import simrun
import vco

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
MHZ = 1e6
GHZ = 1e9
VDD = 1.2
KVCO = 150 * MHZ


def band(code, middle_hz, slopes=(KVCO,) * 6, swing=0.4, stress=1.3, vdd=VDD, vtunes=None):
    """One band's result at the tuning points, with the given slope in each segment."""
    vtunes = vco.tuning_points(vdd) if vtunes is None else vtunes
    freqs = np.concatenate(([0.0], np.cumsum(np.multiply(slopes, np.diff(vtunes)))))
    freqs += middle_hz - np.interp(vco.window(vdd)[1], vtunes, freqs)
    points = [{"vtune": v, "f_hz": float(f), "tank_amplitude_v": 0.8, "swing_v": swing, "stress_v": stress}
              for v, f in zip(vtunes, freqs)]
    return {"code": code, "points": points, "core_power_w": 2.4e-3, "buffer_power_w": 5e-3, "stress_v": stress}


def cubic_band(code, coefficients, vdd=VDD):
    """A band whose frequency is a cubic in vtune - vmid, highest power first."""
    vtunes = vco.tuning_points(vdd)
    middle = vco.window(vdd)[1]
    points = [{"vtune": v, "f_hz": float(np.polyval(coefficients, v - middle)), "tank_amplitude_v": 0.8,
               "swing_v": 0.4, "stress_v": 1.2} for v in vtunes]
    return {"code": code, "points": points, "core_power_w": 2.4e-3, "buffer_power_w": 5e-3, "stress_v": 1.2}


def rails(code=31, stress=1.25, middle_hz=5.4 * GHZ):
    """A guide run with points at the pump's compliance limits."""
    return band(code, middle_hz, slopes=(KVCO,) * 4, stress=stress, vtunes=vco.guide_points(VDD))


GAINS = {0: (12e-3, 450.0, 5.4), 31: (12e-3, 300.0, 3.6)}


def linear(code, middle_hz, slope_hz_per_v, vtunes=None):
    vtunes = vco.tuning_points(VDD) if vtunes is None else vtunes
    points = [{"vtune": v, "f_hz": middle_hz + slope_hz_per_v * (v - 0.6)} for v in vtunes]
    return {"code": code, "points": points}


def short(code, middle_hz, slopes=(KVCO, KVCO), **options):
    """A short run at VL, vmid and VH."""
    return band(code, middle_hz, slopes=slopes, vtunes=vco.probe_points(options.get("vdd", VDD)), **options)


def bank(middles):
    """Short runs of bands 60 MHz wide, one per code from 14 on."""
    return {14 + k: short(14 + k, middle) for k, middle in enumerate(middles)}


def figures(lines):
    return {name: value for name, value in (line.split(" = ") for line in lines)}


# TUNING POINTS

def test_window_is_a_third_half_and_two_thirds_of_the_supply():
    assert vco.window(1.2) == pytest.approx((0.4, 0.6, 0.8), abs=1e-12)
    assert vco.window(1.26) == pytest.approx((0.42, 0.63, 0.84), abs=1e-12)


@pytest.mark.parametrize("vdd", [np.nan, 0.0, -1.2])
def test_window_refuses_a_garbled_supply(vdd):
    with pytest.raises(ValueError):
        vco.window(vdd)


def test_tuning_points_span_the_window_and_a_margin_beyond_it():
    assert vco.tuning_points(1.2) == pytest.approx([0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85], abs=1e-12)
    assert vco.tuning_points(1.14) == pytest.approx([0.33, 0.38, 0.475, 0.57, 0.665, 0.76, 0.81], abs=1e-12)


def test_guide_points_reach_the_pump_compliance_limits():
    assert vco.guide_points(1.2) == pytest.approx([0.05, 0.4, 0.6, 0.8, 1.15], abs=1e-12)
    assert vco.guide_points(1.26) == pytest.approx([0.05, 0.42, 0.63, 0.84, 1.21], abs=1e-12)


def test_guide_points_start_at_the_pump_floor():
    assert vco.guide_points(1.26, 0.16) == pytest.approx([0.16, 0.42, 0.63, 0.84, 1.21], abs=1e-12)
    for floor in (0.0, -0.1, 0.38, float("nan")):
        with pytest.raises(ValueError):
            vco.guide_points(1.2, floor)


def floor_log(vtune, output):
    return (f"vtune_floor_v       =  {vtune:e} at=  1.5e-08\noutput_floor_v      =  {output:e} at=  6.0e-09\n"
            f"vtune_floor_v = {vtune:g}\noutput_floor_v = {output:g}\n")


def test_read_floor_takes_the_hold_floor():
    assert vco.read_floor(floor_log(0.1494, 0.1632)) == pytest.approx(0.1494)
    assert vco.read_floor(floor_log(0.2023, 0.2152)) == pytest.approx(0.2023)


def test_read_floor_refuses_a_missing_garbled_or_swapped_floor():
    with pytest.raises(simrun.SimulationError):
        vco.read_floor("output_floor_v = 0.16\n")
    with pytest.raises(simrun.SimulationError):
        vco.read_floor("vtune_floor_v = 0.1x5\noutput_floor_v = 0.16\n")
    with pytest.raises(ValueError):
        vco.read_floor(floor_log(-0.02, 0.16))
    # the hold cannot sit far above the output it samples
    with pytest.raises(ValueError):
        vco.read_floor(floor_log(0.30, 0.16))
    with pytest.raises(simrun.SimulationError):
        vco.read_floor("vtune_floor_v = nan\noutput_floor_v = 0.16\n")


def test_report_prints_the_pump_floor():
    results = bank([6.16 * GHZ, 6.13 * GHZ, 6.10 * GHZ, 6.07 * GHZ, 6.04 * GHZ, 6.01 * GHZ, 5.98 * GHZ,
                    5.95 * GHZ, 5.92 * GHZ, 5.89 * GHZ, 5.86 * GHZ])
    assert report(results)["vtune_floor_v"] == "0.1700"


# CURVE, ENDS AND SLOPES

def test_curve_returns_vtune_and_frequency_in_order():
    vtunes, freqs = vco.curve(linear(16, 6.0 * GHZ, 200 * MHZ))
    assert vtunes == pytest.approx([0.35, 0.4, 0.5, 0.6, 0.7, 0.8, 0.85])
    assert freqs[0] == pytest.approx(5.95 * GHZ, rel=1e-12)
    assert freqs[-1] == pytest.approx(6.05 * GHZ, rel=1e-12)


def test_frequency_falling_with_vtune_fails():
    with pytest.raises(ValueError, match="rise"):
        vco.curve(linear(16, 6.0 * GHZ, -200 * MHZ))
    falling = linear(16, 6.0 * GHZ, -200 * MHZ)
    falling["points"].reverse()
    with pytest.raises(ValueError):
        vco.curve(falling)


@pytest.mark.parametrize("garbled", ["nan_frequency", "nan_vtune", "empty", "one_point"])
def test_curve_refuses_garbled_points(garbled):
    result = linear(16, 6.0 * GHZ, 200 * MHZ)
    if garbled == "nan_frequency":
        result["points"][3]["f_hz"] = np.nan
    elif garbled == "nan_vtune":
        result["points"][3]["vtune"] = np.nan
    elif garbled == "empty":
        result["points"] = []
    else:
        result["points"] = result["points"][:1]
    with pytest.raises(ValueError):
        vco.curve(result)


def test_ends_give_vl_vmid_and_vh():
    assert vco.ends(linear(16, 6.0 * GHZ, 200 * MHZ), VDD) == pytest.approx((5.96e9, 6.0e9, 6.04e9), rel=1e-12)
    freqs = [5.95e9, 5.96e9, 5.98e9, 6.00e9, 6.02e9, 6.05e9]
    vtunes = [0.4, 0.45, 0.575, 0.625, 0.75, 0.8]
    bent = {"code": 16, "points": [{"vtune": v, "f_hz": f} for v, f in zip(vtunes, freqs)]}
    assert vco.ends(bent, VDD) == pytest.approx((5.95e9, 5.99e9, 6.05e9), rel=1e-12)


def test_ends_refuse_a_window_beyond_the_measured_points():
    measured_at_low_supply = linear(16, 6.0 * GHZ, 200 * MHZ, vco.tuning_points(1.14))
    with pytest.raises(ValueError):
        vco.ends(measured_at_low_supply, 1.26)


def test_local_slopes_of_a_straight_band():
    slopes = vco.local_slopes(linear(16, 6.0 * GHZ, 200 * MHZ))
    assert slopes == pytest.approx(np.full(6, 200 * MHZ), rel=1e-9)


def test_local_slopes_keep_each_segment_in_place():
    slopes = (240 * MHZ, 114 * MHZ, 150 * MHZ, 180 * MHZ, 60 * MHZ, 90 * MHZ)
    assert vco.local_slopes(band(16, 6.0 * GHZ, slopes)) == pytest.approx(slopes, rel=1e-9)


# CHORD

def test_chord_runs_from_vl_to_vh():
    # 120 MHz/V up to vmid and 200 above it, so 160 MHz/V from VL to VH
    assert vco.chord(short(16, 6.0 * GHZ, (120 * MHZ, 200 * MHZ)), VDD) == pytest.approx(160 * MHZ, rel=1e-9)
    assert vco.chord(short(16, 6.0 * GHZ, (200 * MHZ, 120 * MHZ)), VDD) == pytest.approx(160 * MHZ, rel=1e-9)
    # the points beyond the window leave the chord alone
    steep_rails = band(16, 6.0 * GHZ, (600 * MHZ, 120 * MHZ, 200 * MHZ, 600 * MHZ), vtunes=vco.guide_points(VDD))
    assert vco.chord(steep_rails, VDD) == pytest.approx(160 * MHZ, rel=1e-9)


def test_chord_takes_the_window_of_the_supply():
    result = linear(16, 6.0 * GHZ, 150 * MHZ, vco.guide_points(1.26))
    result["points"][1]["f_hz"] -= 2.1 * MHZ          # VL at 1.26 V
    assert vco.chord(result, 1.26) == pytest.approx(155 * MHZ, rel=1e-9)


def test_chord_refuses_a_run_short_of_the_window():
    with pytest.raises(ValueError):
        vco.chord(linear(16, 6.0 * GHZ, 150 * MHZ, [0.4, 0.6, 0.7]), VDD)


def test_within_window_drops_the_points_at_the_rails_only():
    guide = rails(code=16, middle_hz=6.0 * GHZ)
    inner = vco.within_window(guide, VDD)
    assert [p["vtune"] for p in inner["points"]] == pytest.approx([0.4, 0.6, 0.8])
    assert len(guide["points"]) == 5
    assert inner["code"] == 16 and inner["stress_v"] == guide["stress_v"]


# CUBIC FIT

# f = 6 GHz + 190 MHz/V x + 50 MHz/V^2 x^2 - 250 MHz/V^3 x^3 with x = vtune - 0.6,
# so Kvco = 190 + 100 x - 750 x^2: 140 MHz/V at VL, 190 at vmid, 180 at VH, peak at x = 1/15
KNOWN_CUBIC = (-250 * MHZ, 50 * MHZ, 190 * MHZ, 6.0 * GHZ)


def test_kvco_is_the_derivative_of_a_known_cubic():
    figures = vco.kvco_figures(cubic_band(16, KNOWN_CUBIC), VDD)
    assert figures["vl"] == pytest.approx(140 * MHZ, rel=1e-6)
    assert figures["vmid"] == pytest.approx(190 * MHZ, rel=1e-6)
    assert figures["vh"] == pytest.approx(180 * MHZ, rel=1e-6)
    assert figures["max"] == pytest.approx(190 * MHZ + 10 * MHZ / 3, rel=1e-4)
    assert figures["min"] == pytest.approx(140 * MHZ, rel=1e-6)


def test_kvco_of_a_mirrored_cubic_swaps_the_window_edges():
    mirrored = (-250 * MHZ, -50 * MHZ, 190 * MHZ, 6.0 * GHZ)
    figures = vco.kvco_figures(cubic_band(16, mirrored), VDD)
    assert (figures["vl"], figures["vh"]) == pytest.approx((180 * MHZ, 140 * MHZ), rel=1e-6)
    assert figures["min"] == pytest.approx(140 * MHZ, rel=1e-6)


def test_fit_returns_the_cubic_about_vmid():
    poly, centre = vco.fit(cubic_band(16, KNOWN_CUBIC), VDD)
    assert centre == pytest.approx(0.6)
    assert poly == pytest.approx(KNOWN_CUBIC, rel=1e-6)
    assert vco.kvco(poly, centre, [0.4, 0.8]) == pytest.approx([140 * MHZ, 180 * MHZ], rel=1e-6)


def test_fit_refuses_too_few_points_a_short_span_or_a_bad_fit():
    with pytest.raises(ValueError, match="five"):
        vco.fit(linear(16, 6.0 * GHZ, 200 * MHZ, [0.35, 0.6, 0.85]), VDD)
    with pytest.raises(ValueError, match="span"):
        vco.fit(linear(16, 6.0 * GHZ, 200 * MHZ, [0.45, 0.5, 0.6, 0.7, 0.8, 0.85]), VDD)
    kinked = cubic_band(16, KNOWN_CUBIC)
    kinked["points"][3]["f_hz"] += 10 * MHZ
    with pytest.raises(ValueError, match="misses"):
        vco.fit(kinked, VDD)


# RANGE

@pytest.mark.parametrize("middle_hz, expected", [
    (5.80 * GHZ, False), (5.83 * GHZ, True), (6.17 * GHZ, True), (6.20 * GHZ, False)])
def test_covers_needs_the_window_to_reach_the_range(middle_hz, expected):
    assert vco.covers(band(16, middle_hz), VDD) is expected


def test_predict_codes_interpolates_one_over_f_squared():
    # 1/f^2 falls linearly with code and vtune here, so the interpolation is exact
    def result(code):
        vtunes = vco.tuning_points(VDD)
        inverse = [(1 + 0.01 * (code - 16) - 0.05 * (v - 0.6)) / (6.0 * GHZ) ** 2 for v in vtunes]
        return {"code": code, "points": [{"vtune": v, "f_hz": x ** -0.5} for v, x in zip(vtunes, inverse)]}

    results = {code: result(code) for code in (0, 8, 16, 24, 31)}
    # VL of code c is 6 GHz at (1 + 0.01 (c - 16) + 0.01)^-0.5 and VH at (... - 0.01)^-0.5
    low = {c: 6.0 * GHZ * (1 + 0.01 * (c - 16) + 0.01) ** -0.5 for c in range(32)}
    high = {c: 6.0 * GHZ * (1 + 0.01 * (c - 16) - 0.01) ** -0.5 for c in range(32)}
    expected = {c for c in range(32) if low[c] <= vco.RANGE_HIGH_HZ and high[c] >= vco.RANGE_LOW_HZ}
    assert vco.predict_codes(results, VDD) == expected
    assert min(expected) > 0 and max(expected) < 31
    guide = {code: result(code) for code in vco.GUIDE_CODES}
    assert vco.predict_codes(guide, VDD) == expected
    with pytest.raises(ValueError):
        vco.predict_codes({}, VDD)


# LOCK POINT

def test_lock_point_takes_the_band_nearest_vmid_in_either_order():
    near = band(16, 6.01 * GHZ)
    far = band(17, 5.985 * GHZ)
    for results in ({16: near, 17: far}, {17: far, 16: near}):
        code, vtune, kvco = vco.lock_point(results, VDD, 6.0 * GHZ)
        assert code == 16
        assert vtune == pytest.approx(0.6 - 10 * MHZ / KVCO, abs=1e-9)
        assert kvco == pytest.approx(KVCO, rel=1e-9)


def test_lock_point_kvco_is_the_fitted_slope_where_it_sits():
    result = cubic_band(16, KNOWN_CUBIC)
    assert vco.lock_point({16: result}, VDD, 6.0 * GHZ) == pytest.approx((16, 0.6, 190 * MHZ))
    below = float(np.polyval(KNOWN_CUBIC, -0.1))
    code, vtune, kvco = vco.lock_point({16: result}, VDD, below)
    assert vtune == pytest.approx(0.5, abs=2e-3)
    assert kvco == pytest.approx(172.5 * MHZ, rel=0.01)


def test_lock_point_of_a_short_run_takes_the_segment_slope():
    vtunes = [0.4, 0.6, 0.8]
    result = {"code": 16, "points": [{"vtune": v, "f_hz": f} for v, f in zip(vtunes, (5.96e9, 6.0e9, 6.06e9))]}
    assert vco.lock_point({16: result}, VDD, 6.03e9) == pytest.approx((16, 0.7, 300 * MHZ))


def test_lock_point_fails_when_no_band_reaches_the_target():
    with pytest.raises(ValueError, match="no band"):
        vco.lock_point({16: band(16, 6.1 * GHZ)}, VDD, 6.0 * GHZ)


# OVERLAP

def test_bands_thirty_megahertz_apart_overlap_their_whole_step():
    results = bank([6.0 * GHZ, 5.97 * GHZ])
    assert vco.overlap(results, [14, 15], VDD) == pytest.approx(100.0, abs=1e-6)


def test_overlap_takes_the_least_in_either_order():
    wide_then_narrow = bank([6.0 * GHZ, 5.96 * GHZ, 5.94 * GHZ])
    narrow_then_wide = bank([6.0 * GHZ, 5.98 * GHZ, 5.94 * GHZ])
    assert vco.overlap(wide_then_narrow, [14, 15, 16], VDD) == pytest.approx(50.0, abs=1e-6)
    assert vco.overlap(narrow_then_wide, [14, 15, 16], VDD) == pytest.approx(50.0, abs=1e-6)
    assert vco.overlap(narrow_then_wide, [16, 15, 14], VDD) == pytest.approx(50.0, abs=1e-6)


def test_overlap_refuses_bands_that_step_up_or_stand_alone():
    swapped = bank([5.97 * GHZ, 6.0 * GHZ])
    with pytest.raises(ValueError, match="step down"):
        vco.overlap(swapped, [14, 15], VDD)
    apart = bank([6.0 * GHZ, 5.97 * GHZ, 5.94 * GHZ])
    with pytest.raises(ValueError, match="fewer than two"):
        vco.overlap(apart, [14, 16], VDD)


def middles(top_hz, count):
    return [top_hz - k * 30 * MHZ for k in range(count)]


def test_coverage_passes_a_clean_set():
    # windows 60 MHz wide, 30 MHz apart, from 6.11 to 6.17 GHz down to 5.84 to 5.90 GHz
    results = bank(middles(6.14 * GHZ, 10))
    vco.check_coverage(results, sorted(results), VDD)


def test_coverage_fails_on_a_gap_at_the_bottom_of_the_range():
    # the lowest band's window starts at 5.87 GHz and the next one down ends at 5.84 GHz
    results = bank(middles(6.14 * GHZ, 9))
    assert min(ends_of(r)[0] for r in results.values()) == pytest.approx(5.87 * GHZ)
    with pytest.raises(ValueError, match="5.85"):
        vco.check_coverage(results, sorted(results), VDD)


def test_coverage_fails_on_a_gap_at_the_top_of_the_range():
    results = bank(middles(6.11 * GHZ, 9))
    assert max(ends_of(r)[2] for r in results.values()) == pytest.approx(6.14 * GHZ)
    with pytest.raises(ValueError, match="6.15"):
        vco.check_coverage(results, sorted(results), VDD)
    # the same set passes once a band reaches past 6.15 GHz
    results[13] = band(13, 6.13 * GHZ)
    vco.check_coverage(results, sorted(results), VDD)


def ends_of(result):
    return vco.ends(result, VDD)


# SMALL SIGNAL

def test_small_signal_removes_the_pair_from_the_tank_loss():
    log = (CASES / "vco_ac.log").read_text()
    gm, rp, gain = vco.measure_small_signal(log, CASES / "vco_tank_ac.txt")
    assert gm == pytest.approx(12e-3, rel=1e-9)
    assert rp == pytest.approx(400.0, rel=1e-3)
    assert gain == pytest.approx(4.8, rel=1e-3)


def test_small_signal_refuses_a_missing_measure_or_file(tmp_path):
    log = (CASES / "vco_ac.log").read_text()
    with pytest.raises(simrun.SimulationError):
        vco.measure_small_signal(log.replace("pair_gm_n", "pair_gm"), CASES / "vco_tank_ac.txt")
    with pytest.raises(OSError):
        vco.measure_small_signal(log, tmp_path / "absent.txt")


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("garbled", ["three_columns", "nan_real", "empty", "no_resonance"])
def test_small_signal_refuses_garbled_data(tmp_path, garbled):
    data = np.loadtxt(CASES / "vco_tank_ac.txt")
    if garbled == "three_columns":
        data = data[:, :3]
    elif garbled == "nan_real":
        data[24, 1] = np.nan
    elif garbled == "empty":
        data = data[:0]
    else:
        data = data[:20]
    path = tmp_path / "tank.txt"
    np.savetxt(path, data)
    with pytest.raises(ValueError):
        vco.measure_small_signal((CASES / "vco_ac.log").read_text(), path)


# STRESS PAIRS

def test_read_subcircuits_follows_includes_continuations_and_comments():
    found = vco.read_subcircuits(CASES / "vco_stress.spice")
    assert sorted(found) == ["obuf", "varactor", "vco_core"]
    ports, members = found["vco_core"]
    assert len(ports) == 15 and ports[2:4] == ["tp", "tn"]
    assert [name for name, _, _ in members] == ["xpair_p", "xpair_n", "xdiode", "xtail", "xclamp",
                                                "xvaractor_p", "xvaractor_n"]
    assert members[1] == ("xpair_n", ["tn", "tp", "tail", "vss"], "sg13_lv_nmos")
    assert members[3] == ("xtail", ["tail", "ib", "vss", "vss"], "sg13_lv_nmos")
    assert found["varactor"][0] == ["tank", "vtune", "vg"]


def test_thin_oxide_pairs_name_inner_nodes_by_instance():
    found = vco.read_subcircuits(CASES / "vco_stress.spice")
    pairs = vco.thin_oxide_pairs(found, "xcore.xv", "varactor", ["tp", "vtune", "vg0"])
    assert pairs == {("vtune", "xcore.xv.gate")}
    with pytest.raises(simrun.SimulationError, match="ports"):
        vco.thin_oxide_pairs(found, "xcore.xv", "varactor", ["tp", "vtune"])
    with pytest.raises(simrun.SimulationError, match="not found"):
        vco.thin_oxide_pairs(found, "xcore", "vco", ["tp"])


def test_stress_pairs_cover_thin_oxide_in_the_core_and_buffer():
    assert vco.stress_pairs(CASES / "vco_stress.spice") == [
        ("0", "ib_obuf"), ("0", "ib_tail"), ("0", "xbuffer.common"), ("0", "xcore.tail"),
        ("ib_obuf", "xbuffer.common"), ("ib_tail", "xcore.tail"),
        ("outn", "tp"), ("outn", "xbuffer.common"), ("outp", "tn"), ("outp", "xbuffer.common"),
        ("tn", "tp"), ("tn", "xbuffer.common"), ("tn", "xcore.tail"),
        ("tp", "xbuffer.common"), ("tp", "xcore.tail"),
        ("vtune", "xcore.xvaractor_n.gate"), ("vtune", "xcore.xvaractor_p.gate")]


def test_stress_pairs_fail_on_a_missing_block_or_file(tmp_path):
    core_only = tmp_path / "core.spice"
    core_only.write_text((CASES / "vco_stress.spice").read_text().replace(".include vco_stress_buffer.spice", ""))
    with pytest.raises(simrun.SimulationError, match="obuf"):
        vco.stress_pairs(core_only)
    netlist = tmp_path / "top.spice"
    netlist.write_text(".include absent.spice\n")
    with pytest.raises(OSError):
        vco.stress_pairs(netlist)


# TRANSIENT

def transient_file(path, slots, step=2 * PS, current=-2e-3, startup_current=-5e-3, buffer_current=-4e-3,
                   start_time=None, measure_time=None):
    """wrdata of the tank, buffer output and core current; slots are
    (frequency, tank amplitude, tank offset, output amplitude, output offset) for each point."""
    windows = vco.schedule(len(slots), start_time, measure_time)
    t = np.arange(0.0, windows[-1][2] + 20 * vco.TIME_STEP, step)
    index = np.searchsorted([start for start, _, _ in windows], t, side="right") - 1
    f, tank_amplitude, tank_offset, output_amplitude, output_offset = np.array(slots, dtype=float)[index].T
    phase = 2 * np.pi * np.cumsum(f) * step
    tank = tank_amplitude * np.sin(phase) + tank_offset
    output = output_amplitude * np.sin(phase + 0.7) + output_offset
    supply = np.where(t < windows[0][1] - 100 * PS, startup_current, current)
    buffer = np.where(t < windows[0][1] - 100 * PS, 2 * buffer_current, buffer_current)
    columns = [VDD + tank / 2, VDD - tank / 2, 0.9 + output / 2, 0.9 - output / 2, supply, buffer]
    np.savetxt(path, np.column_stack([x for column in columns for x in (t, column)]), fmt="%.9e")
    return path


SLOTS = [(5.9 * GHZ, 0.8, 0.0, 0.4, 0.05), (6.1 * GHZ, 0.6, -0.03, 0.3, -0.02)]


def test_transient_measures_each_window_on_its_own(tmp_path):
    path = transient_file(tmp_path / "tank.txt", SLOTS)
    points, power, buffer_power = vco.measure_transient(path, [0.4, 0.8], VDD)
    assert [p["vtune"] for p in points] == [0.4, 0.8]
    assert [p["f_hz"] for p in points] == pytest.approx([5.9 * GHZ, 6.1 * GHZ], rel=1e-5)
    assert [p["tank_amplitude_v"] for p in points] == pytest.approx([0.8, 0.57], rel=2e-3)
    assert [p["swing_v"] for p in points] == pytest.approx([0.35, 0.28], rel=2e-3)
    assert power == pytest.approx(2.4e-3, rel=1e-6)
    assert buffer_power == pytest.approx(4.8e-3, rel=1e-6)


def test_transient_measures_the_windows_of_a_short_run(tmp_path):
    timing = (vco.LOCK_GUIDE_START_TIME, vco.LOCK_GUIDE_MEASURE_TIME)
    path = transient_file(tmp_path / "tank.txt", SLOTS, start_time=timing[0], measure_time=timing[1])
    points, _, _ = vco.measure_transient(path, [0.4, 0.8], VDD, *timing)
    assert [p["f_hz"] for p in points] == pytest.approx([5.9 * GHZ, 6.1 * GHZ], rel=1e-5)
    assert [p["tank_amplitude_v"] for p in points] == pytest.approx([0.8, 0.57], rel=2e-3)
    # the bench's own windows, or the two times swapped, run past the end of the short run
    with pytest.raises(ValueError):
        vco.measure_transient(path, [0.4, 0.8], VDD)
    with pytest.raises(ValueError):
        vco.measure_transient(path, [0.4, 0.8], VDD, timing[1], timing[0])


def test_transient_takes_the_smaller_side_of_an_offset_tank(tmp_path):
    swapped = [(6.1 * GHZ, 0.6, 0.03, 0.3, 0.02), (5.9 * GHZ, 0.8, 0.0, 0.4, -0.05)]
    points, _, _ = vco.measure_transient(transient_file(tmp_path / "tank.txt", swapped), [0.4, 0.8], VDD)
    assert [p["f_hz"] for p in points] == pytest.approx([6.1 * GHZ, 5.9 * GHZ], rel=1e-5)
    assert [p["tank_amplitude_v"] for p in points] == pytest.approx([0.57, 0.8], rel=2e-3)
    assert [p["swing_v"] for p in points] == pytest.approx([0.28, 0.35], rel=2e-3)


def test_transient_fails_when_the_tank_does_not_oscillate(tmp_path):
    quiet = [SLOTS[0], (6.1 * GHZ, 0.05, 0.0, 0.3, 0.0)]
    with pytest.raises(ValueError, match="not oscillating"):
        vco.measure_transient(transient_file(tmp_path / "tank.txt", quiet), [0.4, 0.8], VDD)


def test_transient_refuses_a_current_of_the_wrong_sign(tmp_path):
    path = transient_file(tmp_path / "tank.txt", SLOTS, current=2e-3, startup_current=5e-3)
    with pytest.raises(ValueError):
        vco.measure_transient(path, [0.4, 0.8], VDD)


@pytest.mark.parametrize("garbled", ["nan_output", "nan_tank", "truncated", "truncated_in_window", "no_points"])
def test_transient_refuses_garbled_data(tmp_path, garbled):
    path = transient_file(tmp_path / "tank.txt", SLOTS)
    vtunes = [0.4, 0.8]
    data = np.loadtxt(path)
    windows = vco.schedule(2)

    def index(time):
        return int(np.searchsorted(data[:, 0], time))

    if garbled == "nan_output":
        data[index(windows[0][1] + 0.5e-9), 5] = np.nan
    elif garbled == "nan_tank":
        data[index(windows[1][1] + 0.5e-9), 1] = np.nan
    elif garbled == "truncated":
        data = data[:index(windows[1][1] - 0.5e-9)]
    elif garbled == "truncated_in_window":
        data = data[:index(windows[1][1] + 0.5e-9)]
    else:
        vtunes = []
    np.savetxt(path, data)
    with pytest.raises(ValueError):
        vco.measure_transient(path, vtunes, VDD)


def test_transient_refuses_a_missing_or_short_file(tmp_path):
    with pytest.raises(OSError):
        vco.measure_transient(tmp_path / "absent.txt", [0.4, 0.8], VDD)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.loadtxt(transient_file(tmp_path / "tank.txt", SLOTS))[:, :10])
    with pytest.raises(simrun.SimulationError):
        vco.measure_transient(short, [0.4, 0.8], VDD)


# REPORT

def report(results, covering=None, others=None, gains=GAINS):
    runs = {**({31: rails()} if others is None else others), **results}
    return figures(vco.report(runs, sorted(results) if covering is None else covering, gains, VDD, 0.17))


def test_report_prints_the_bank_figures():
    results = bank([6.16 * GHZ, 6.13 * GHZ, 6.10 * GHZ, 6.07 * GHZ, 6.04 * GHZ, 6.01 * GHZ, 5.98 * GHZ,
                    5.95 * GHZ, 5.92 * GHZ, 5.89 * GHZ, 5.86 * GHZ])
    printed = report(results)
    assert printed["f_low_ghz"] == "5.3700"
    assert printed["f_high_ghz"] == "6.1900"
    assert printed["overlap_pct"] == "100.0"
    assert printed["step_mhz"] == "30.0"
    assert printed["lock_code"] == "19"
    assert printed["lock_vtune"] == "0.5333"
    assert printed["lock_kvco_chord_mhz_per_v"] == "150.0"
    assert printed["kvco_chord_mhz_per_v_c15"] == "150.0"
    assert printed["kvco_chord_min_mhz_per_v"] == "150.0"
    assert printed["f_ghz_c15_v0p40"] == "6.1000"
    # no cubic from short runs
    assert not [name for name in printed if name.startswith(("kvco_mhz", "kvco_min", "kvco_max", "kvco_spread"))]
    assert printed["loop_gain_min"] == "3.60"
    assert printed["obuf_power_mw"] == "5.000"


@pytest.mark.parametrize("third_band_hz, swings", [(6.08 * GHZ, (0.30, 0.35)), (6.10 * GHZ, (0.35, 0.30))])
def test_report_picks_the_least_overlap_and_swing(third_band_hz, swings):
    middles = [6.15 * GHZ, 6.12 * GHZ, third_band_hz, 6.06 * GHZ, 6.03 * GHZ, 6.0 * GHZ, 5.97 * GHZ, 5.94 * GHZ,
               5.91 * GHZ, 5.88 * GHZ]
    results = bank(middles)
    results[15] = short(15, middles[1], swing=swings[0])
    results[16] = short(16, middles[2], swing=swings[1])
    printed = report(results)
    assert printed["overlap_pct"] == "50.0"
    assert printed["swing_mv"] == "300.0"


@pytest.mark.parametrize("stresses", [(1.45, 1.32), (1.32, 1.45)])
def test_report_picks_the_largest_stress_in_the_window(stresses):
    results = bank(middles(6.14 * GHZ, 10))
    results[14]["points"][1]["stress_v"], results[16]["points"][2]["stress_v"] = stresses
    printed = report(results)
    assert printed["stress_v_window"] == "1.450"
    assert printed["stress_v_rails"] == "1.250"
    assert printed["stress_v"] == "1.450"


@pytest.mark.parametrize("rail", [0, -1])
def test_report_takes_stress_at_either_rail(rail):
    others = {31: rails(stress=1.2)}
    others[31]["points"][rail]["stress_v"] = 1.47
    printed = report(bank(middles(6.14 * GHZ, 10)), others=others)
    assert printed["stress_v_window"] == "1.300"
    assert printed["stress_v_rails"] == "1.470"
    assert printed["stress_v"] == "1.470"


def test_report_fails_without_a_run_at_the_rails():
    with pytest.raises(ValueError, match="compliance"):
        report(bank(middles(6.14 * GHZ, 10)), others={})


def test_report_fails_on_a_gap_at_either_end_of_the_range():
    with pytest.raises(ValueError, match="5.85"):
        report(bank(middles(6.14 * GHZ, 9)))
    with pytest.raises(ValueError, match="6.15"):
        report(bank(middles(6.11 * GHZ, 9)))


@pytest.mark.parametrize("order", [(16, 20), (20, 16)])
def test_report_picks_the_chord_extremes_in_either_order(order):
    results = bank(middles(6.14 * GHZ, 10))
    flat, steep = order
    results[flat] = short(flat, results[flat]["points"][1]["f_hz"], (120 * MHZ, 120 * MHZ))
    results[steep] = short(steep, results[steep]["points"][1]["f_hz"], (150 * MHZ, 210 * MHZ))
    printed = report(results)
    assert printed["kvco_chord_min_mhz_per_v"] == "120.0"
    assert printed["kvco_chord_max_mhz_per_v"] == "180.0"
    assert printed[f"kvco_chord_mhz_per_v_c{flat}"] == "120.0"
    assert printed[f"kvco_chord_mhz_per_v_c{steep}"] == "180.0"


@pytest.mark.parametrize("slopes, expected", [((100 * MHZ, 200 * MHZ), "100.0"), ((200 * MHZ, 100 * MHZ), "200.0")])
def test_report_takes_the_lock_chord_from_the_half_window_that_holds_it(slopes, expected):
    # 6.0 GHz sits at 0.5333 V on code 19, in the lower half of its window
    results = bank(middles(6.14 * GHZ, 10))
    lower_half = slopes[0] * 0.2 / 3
    results[19] = short(19, 6.0 * GHZ + lower_half, slopes)
    printed = report(results)
    assert printed["lock_code"] == "19"
    assert printed["lock_vtune"] == "0.5333"
    assert printed["lock_kvco_chord_mhz_per_v"] == expected


def test_report_locks_inside_the_window_of_a_guide_run():
    # Code 19 is a guide run with a steep segment below VL, which no cubic through all five points
    # follows; the lock point is read between VL, vmid and VH alone
    results = bank(middles(6.14 * GHZ, 10))
    results[19] = band(19, 5.99 * GHZ, (600 * MHZ, KVCO, KVCO, KVCO), vtunes=vco.guide_points(VDD))
    with pytest.raises(ValueError, match="misses"):
        vco.lock_point({19: results[19]}, VDD, 6.0 * GHZ)
    printed = report(results)
    assert printed["lock_code"] == "19"
    assert printed["lock_vtune"] == "0.6667"
    assert printed["lock_kvco_chord_mhz_per_v"] == "150.0"


def test_report_leaves_bands_outside_the_range_out_of_kvco_and_swing():
    results = bank(middles(6.14 * GHZ, 10))
    results[13] = short(13, 6.4 * GHZ, slopes=(400 * MHZ,) * 2, swing=0.1)
    printed = report(results, covering=list(range(14, 24)))
    assert printed["kvco_chord_max_mhz_per_v"] == "150.0"
    assert printed["swing_mv"] == "400.0"
    assert "kvco_chord_mhz_per_v_c13" not in printed
    assert printed["f_ghz_c13_v0p60"] == "6.4000"


@pytest.mark.parametrize("code", [14, 23])
def test_report_refuses_a_garbled_figure_in_first_or_last_band(code):
    for key in ("swing_v", "stress_v", "f_hz"):
        results = bank(middles(6.14 * GHZ, 10))
        results[code]["points"][2][key] = np.nan
        with pytest.raises(ValueError):
            report(results)
    results = bank(middles(6.14 * GHZ, 10))
    results[code]["buffer_power_w"] = np.nan
    with pytest.raises(ValueError):
        report(results)


def test_report_refuses_a_garbled_or_missing_gain():
    with pytest.raises(ValueError):
        report(bank(middles(6.14 * GHZ, 10)), gains={31: (12e-3, np.nan, 3.6)})
    with pytest.raises(ValueError):
        report(bank(middles(6.14 * GHZ, 10)), gains={})


def test_report_fails_without_a_covering_band():
    results = bank([6.4 * GHZ, 6.37 * GHZ])
    with pytest.raises(ValueError, match="no band"):
        report(results, covering=[])


# SWEEP

def fake_bank(vdd=VDD, top_code=8):
    """run_codes stand-in: bands 30 MHz apart, 60 MHz over the window, code top_code at 6.2 GHz."""
    calls = []

    def run_codes(bench, codes, vtunes, with_small_signal=False, with_stress=False, vdd=None, **timing):
        calls.append((tuple(codes), len(vtunes)))
        results = {}
        for code in codes:
            middle = 6.2 * GHZ - 30 * MHZ * (code - top_code)
            points = [{"vtune": v, "f_hz": middle + KVCO * (v - 0.6), "tank_amplitude_v": 0.6,
                       "swing_v": 0.4, "stress_v": 1.2} for v in vtunes]
            results[code] = {"code": code, "points": points, "core_power_w": 2e-3, "buffer_power_w": 5e-3,
                             "stress_v": 1.2}
        return results

    return run_codes, calls


def test_find_covering_runs_the_guide_the_predicted_codes_and_probes_the_neighbours(monkeypatch):
    run_codes, calls = fake_bank()
    monkeypatch.setattr(vco, "run_codes", run_codes)
    runs, covering = vco.find_covering("test", VDD, with_stress=False)
    # code c spans 6.2 GHz - 30 MHz (c - 8) +- 30 MHz, so codes 9 to 20 reach 5.85 to 6.15 GHz
    assert covering == list(range(9, 21))
    # without the stress figure the guide stays inside the window
    assert calls[0] == (vco.GUIDE_CODES, 3)
    assert {8, 21} <= set(runs)
    # short runs only, and each code once
    assert all(count == 3 for _, count in calls)
    assert sum(len(codes) for codes, _ in calls) == len(runs)
    assert all(len(runs[c]["points"]) == 3 for c in range(8, 22))


def test_find_covering_takes_the_guide_to_the_rails_for_stress(monkeypatch):
    run_codes, calls = fake_bank()
    monkeypatch.setattr(vco, "run_codes", run_codes)
    vco.find_covering("test", VDD, with_stress=True)
    assert calls[0] == (vco.GUIDE_CODES, 5)


@pytest.mark.parametrize("guide_offset, expected_step", [(45 * MHZ, -1), (-45 * MHZ, 1)])
def test_lock_band_runs_only_the_neighbour_on_the_target_side(monkeypatch, guide_offset, expected_step):
    monkeypatch.setattr(vco.simrun, "corner", lambda: {"vdd": VDD})
    bank, _ = fake_bank()
    calls = []

    def run_codes(bench, codes, vtunes, **options):
        calls.append((tuple(codes), len(vtunes), options.get("start_time"), options.get("measure_time")))
        results = bank(bench, codes, vtunes, **options)
        if len(vtunes) == 1:
            for result in results.values():
                for point in result["points"]:
                    point["f_hz"] += guide_offset
        return results

    monkeypatch.setattr(vco, "run_codes", run_codes)
    code, vtune, _, band = vco.lock_band("test", 6.0 * GHZ)
    # the guide alone runs short, and every figure comes from seven-point runs
    assert calls[0] == (vco.LOCK_GUIDE_CODES, 1, vco.LOCK_GUIDE_START_TIME, vco.LOCK_GUIDE_MEASURE_TIME)
    guess = calls[1][0][0]
    assert calls[1] == ((guess,), 7, None, None)
    assert calls[2:] == [((guess + expected_step,), 7, None, None)]
    assert code == guess + expected_step
    assert len(band["points"]) == 7
    assert VDD / 3 <= vtune <= 2 * VDD / 3


def test_lock_guide_is_shorter_than_a_point_of_the_bench():
    guide = vco.schedule(1, vco.LOCK_GUIDE_START_TIME, vco.LOCK_GUIDE_MEASURE_TIME)
    assert guide[0] == pytest.approx((0.0, 0.75e-9, 1.25e-9))
    assert vco.schedule(1)[0] == pytest.approx((0.0, 2.5e-9, 3.5e-9))
    deck = vco.transient_deck(16, [0.6], VDD, start_time=vco.LOCK_GUIDE_START_TIME,
                              measure_time=vco.LOCK_GUIDE_MEASURE_TIME)
    assert f"tran {vco.FIRST_STEP} {1.25e-9 + 20 * vco.TIME_STEP:.4e} 0 {vco.TIME_STEP}" in deck


def test_transient_deck_saves_the_written_columns_and_every_stressed_node():
    deck = vco.transient_deck(16, [0.4, 0.6], VDD, stress_pairs=[("0", "xcore.gate"), ("tp", "xbuffer.tail")])
    save = next(line for line in deck.splitlines() if line.startswith("save "))
    assert save.split()[1:] == ["v(tp)", "v(tn)", "v(outp)", "v(outn)", "i(Vdd_core)", "i(Vdd_buffer)",
                                "v(xcore.gate)", "v(xbuffer.tail)"]
    assert deck.index(save) < deck.index("tran ")


# TUNING PLOT

def tuning_file(path, runs, covering):
    corner = {"name": "typical", "process": "tt", "vdd": VDD, "temp": 27.0}
    data = {"corner": corner, "covering": covering, "run": "build/test", "gains": {},
            "results": {str(code): run for code, run in runs.items()}}
    path.write_text(json.dumps(data))
    return path


def plot(data, out, *more):
    return subprocess.run([sys.executable, str(simrun.ROOT / "benches" / "plot_tuning.py"), str(data), *map(str, more),
                           "--out", str(out), "--run", "test run"], capture_output=True, text=True)


def test_plot_draws_short_and_guide_runs(tmp_path):
    runs = {**bank(middles(6.14 * GHZ, 10)), 31: rails()}
    done = plot(tuning_file(tmp_path / "tuning.json", runs, list(range(14, 24))), tmp_path / "tuning.png")
    assert done.returncode == 0, done.stderr
    assert (tmp_path / "tuning.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_plot_reads_a_file_of_the_seven_point_sweep(tmp_path):
    shorts = bank(middles(6.14 * GHZ, 10))
    data = tuning_file(tmp_path / "tuning.json", {14: band(14, 6.14 * GHZ)}, list(range(14, 24)))
    content = json.loads(data.read_text())
    content["others"] = {str(code): run for code, run in shorts.items()}
    data.write_text(json.dumps(content))
    done = plot(data, tmp_path / "tuning.png")
    assert done.returncode == 0, done.stderr


def test_plot_draws_one_panel_a_corner(tmp_path):
    runs = bank(middles(6.14 * GHZ, 10))
    first = tuning_file(tmp_path / "typical.json", runs, list(range(14, 24)))
    second = tuning_file(tmp_path / "slow.json", runs, list(range(12, 22)))
    done = plot(first, tmp_path / "tuning.png", second)
    assert done.returncode == 0, done.stderr


def test_plot_fails_when_one_of_several_files_is_missing(tmp_path):
    first = tuning_file(tmp_path / "typical.json", bank(middles(6.14 * GHZ, 10)), list(range(14, 24)))
    done = plot(first, tmp_path / "tuning.png", tmp_path / "slow.json")
    assert done.returncode == 1
    assert "plot failed" in done.stderr
    assert not (tmp_path / "tuning.png").exists()


@pytest.mark.parametrize("garbled", ["no_results", "no_frequency", "no_points", "absent"])
def test_plot_fails_on_a_garbled_or_missing_file(tmp_path, garbled):
    runs = bank(middles(6.14 * GHZ, 10))
    data = tuning_file(tmp_path / "tuning.json", runs, list(range(14, 24)))
    content = json.loads(data.read_text())
    if garbled == "no_results":
        del content["results"]
    elif garbled == "no_frequency":
        del content["results"]["15"]["points"][1]["f_hz"]
    elif garbled == "no_points":
        content["results"]["15"]["points"] = []
    data.write_text(json.dumps(content))
    if garbled == "absent":
        data.unlink()
    done = plot(data, tmp_path / "tuning.png")
    assert done.returncode == 1
    assert "plot failed" in done.stderr
    assert not (tmp_path / "tuning.png").exists()


# PAIR DEVICES

def test_pair_devices_of_the_schematic():
    assert vco.pair_devices(simrun.ROOT / "spice" / "vco_core.spice") == (["xpair_p"], ["xpair_n"])


def test_pair_devices_of_a_split_pair_with_swapped_ends():
    # X1 has drain and source swapped but still switches tp from tn's gate
    tp_side, tn_side = vco.pair_devices(CASES / "vco_core_split_pair.spice")
    assert tp_side == ["x0", "x3"]
    assert tn_side == ["x1", "x2"]


def test_pair_devices_fails_without_the_core(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt obuf vdd vss inp inn outp outn ib\n.ends obuf\n")
    with pytest.raises(simrun.SimulationError):
        vco.pair_devices(netlist)


def test_pair_devices_fails_on_a_one_sided_pair(tmp_path):
    netlist = tmp_path / "core.spice"
    netlist.write_text(".subckt vco_core vdd vss tp tn\nX0 tp tn tail vss sg13_lv_nmos w=60u l=0.13u ng=24\n.ends\n")
    with pytest.raises(simrun.SimulationError):
        vco.pair_devices(netlist)


def test_small_signal_deck_sums_the_units():
    deck = vco.small_signal_deck(16, VDD, (["x0", "x3"], ["x1", "x2"]))
    assert "let gm_p = @n.xcore.x0.nsg13_lv_nmos[gm] + @n.xcore.x3.nsg13_lv_nmos[gm]" in deck
    assert "let gm_n = @n.xcore.x1.nsg13_lv_nmos[gm] + @n.xcore.x2.nsg13_lv_nmos[gm]" in deck
