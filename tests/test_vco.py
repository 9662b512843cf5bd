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


def band(code, middle_hz, slopes=(KVCO,) * 5, swing=0.4, stress=1.3, vdd=VDD):
    """One band's result at the tuning points, with the given slope in each segment."""
    vtunes = vco.tuning_points(vdd)
    freqs = np.concatenate(([0.0], np.cumsum(np.multiply(slopes, np.diff(vtunes)))))
    freqs += middle_hz - np.interp(vco.window(vdd)[1], vtunes, freqs)
    points = [{"vtune": v, "f_hz": float(f), "tank_amplitude_v": 0.8, "swing_v": swing}
              for v, f in zip(vtunes, freqs)]
    return {"code": code, "points": points, "core_power_w": 2.4e-3, "stress_v": stress,
            "pair_gm_s": 12e-3, "tank_rp_ohm": 400.0, "loop_gain": 4.8}


def linear(code, middle_hz, slope_hz_per_v, vtunes=None):
    vtunes = vco.tuning_points(VDD) if vtunes is None else vtunes
    points = [{"vtune": v, "f_hz": middle_hz + slope_hz_per_v * (v - 0.6)} for v in vtunes]
    return {"code": code, "points": points}


def bank(middles):
    """Bands 60 MHz wide, one per code from 14 on."""
    return {14 + k: band(14 + k, middle) for k, middle in enumerate(middles)}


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


def test_tuning_points_pair_up_at_the_ends_and_around_vmid():
    assert vco.tuning_points(1.2) == pytest.approx([0.4, 0.45, 0.575, 0.625, 0.75, 0.8], abs=1e-12)
    assert vco.tuning_points(1.14) == pytest.approx([0.38, 0.43, 0.545, 0.595, 0.71, 0.76], abs=1e-12)


# CURVE, ENDS AND SLOPES

def test_curve_returns_vtune_and_frequency_in_order():
    vtunes, freqs = vco.curve(linear(16, 6.0 * GHZ, 200 * MHZ))
    assert vtunes == pytest.approx([0.4, 0.45, 0.575, 0.625, 0.75, 0.8])
    assert freqs[0] == pytest.approx(5.96 * GHZ, rel=1e-12)
    assert freqs[-1] == pytest.approx(6.04 * GHZ, rel=1e-12)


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
    bent = {"code": 16, "points": [{"vtune": v, "f_hz": f} for v, f in zip(vco.tuning_points(VDD), freqs)]}
    assert vco.ends(bent, VDD) == pytest.approx((5.95e9, 5.99e9, 6.05e9), rel=1e-12)


def test_ends_refuse_a_window_beyond_the_measured_points():
    measured_at_low_supply = linear(16, 6.0 * GHZ, 200 * MHZ, vco.tuning_points(1.14))
    with pytest.raises(ValueError):
        vco.ends(measured_at_low_supply, 1.26)


def test_local_slopes_of_a_straight_band():
    slopes = vco.local_slopes(linear(16, 6.0 * GHZ, 200 * MHZ))
    assert slopes == pytest.approx(np.full(5, 200 * MHZ), rel=1e-9)


def test_local_slopes_keep_each_segment_in_place():
    slopes = (240 * MHZ, 114 * MHZ, 150 * MHZ, 180 * MHZ, 60 * MHZ)
    assert vco.local_slopes(band(16, 6.0 * GHZ, slopes)) == pytest.approx(slopes, rel=1e-9)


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

    results = {code: result(code) for code in vco.COARSE_CODES}
    assert vco.predict_codes(results, VDD) == set(range(9, 25))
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


def test_lock_point_kvco_is_the_slope_of_the_segment_it_sits_in():
    slopes = (100 * MHZ, 150 * MHZ, 200 * MHZ, 250 * MHZ, 300 * MHZ)
    result = band(16, 6.0 * GHZ, slopes)
    assert vco.lock_point({16: result}, VDD, 6.0 * GHZ) == pytest.approx((16, 0.6, 200 * MHZ))
    below = 6.0 * GHZ - 200 * MHZ * 0.025 - 150 * MHZ * 0.075
    assert vco.lock_point({16: result}, VDD, below) == pytest.approx((16, 0.5, 150 * MHZ))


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

def transient_file(path, slots, step=2 * PS, current=-2e-3, startup_current=-5e-3):
    """wrdata of the tank, buffer output and core current; slots are
    (frequency, tank amplitude, tank offset, output amplitude, output offset) for each point."""
    windows = vco.schedule(len(slots))
    t = np.arange(0.0, windows[-1][2] + 20 * vco.TIME_STEP, step)
    index = np.searchsorted([start for start, _, _ in windows], t, side="right") - 1
    f, tank_amplitude, tank_offset, output_amplitude, output_offset = np.array(slots, dtype=float)[index].T
    phase = 2 * np.pi * np.cumsum(f) * step
    tank = tank_amplitude * np.sin(phase) + tank_offset
    output = output_amplitude * np.sin(phase + 0.7) + output_offset
    supply = np.where(t < windows[0][1] - 100 * PS, startup_current, current)
    columns = [VDD + tank / 2, VDD - tank / 2, 0.9 + output / 2, 0.9 - output / 2, supply]
    np.savetxt(path, np.column_stack([x for column in columns for x in (t, column)]), fmt="%.9e")
    return path


SLOTS = [(5.9 * GHZ, 0.8, 0.0, 0.4, 0.05), (6.1 * GHZ, 0.6, -0.03, 0.3, -0.02)]


def test_transient_measures_each_window_on_its_own(tmp_path):
    path = transient_file(tmp_path / "tank.txt", SLOTS)
    points, power = vco.measure_transient(path, [0.4, 0.8], VDD)
    assert [p["vtune"] for p in points] == [0.4, 0.8]
    assert [p["f_hz"] for p in points] == pytest.approx([5.9 * GHZ, 6.1 * GHZ], rel=1e-5)
    assert [p["tank_amplitude_v"] for p in points] == pytest.approx([0.8, 0.57], rel=2e-3)
    assert [p["swing_v"] for p in points] == pytest.approx([0.35, 0.28], rel=2e-3)
    assert power == pytest.approx(2.4e-3, rel=1e-6)


def test_transient_takes_the_smaller_side_of_an_offset_tank(tmp_path):
    swapped = [(6.1 * GHZ, 0.6, 0.03, 0.3, 0.02), (5.9 * GHZ, 0.8, 0.0, 0.4, -0.05)]
    points, _ = vco.measure_transient(transient_file(tmp_path / "tank.txt", swapped), [0.4, 0.8], VDD)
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
    if garbled == "nan_output":
        data[4500, 5] = np.nan
    elif garbled == "nan_tank":
        data[8500, 1] = np.nan
    elif garbled == "truncated":
        data = data[:7000]
    elif garbled == "truncated_in_window":
        data = data[:9000]
    else:
        vtunes = []
    np.savetxt(path, data)
    with pytest.raises(ValueError):
        vco.measure_transient(path, vtunes, VDD)


def test_transient_refuses_a_missing_or_short_file(tmp_path):
    with pytest.raises(OSError):
        vco.measure_transient(tmp_path / "absent.txt", [0.4, 0.8], VDD)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.loadtxt(transient_file(tmp_path / "tank.txt", SLOTS))[:, :8])
    with pytest.raises(simrun.SimulationError):
        vco.measure_transient(short, [0.4, 0.8], VDD)


# REPORT

def test_report_prints_the_bank_figures():
    results = bank([6.06 * GHZ, 6.03 * GHZ, 6.0 * GHZ, 5.97 * GHZ, 5.94 * GHZ])
    printed = figures(vco.report(results, sorted(results), VDD))
    assert printed["f_low_ghz"] == "5.9100"
    assert printed["f_high_ghz"] == "6.0900"
    assert printed["overlap_pct"] == "100.0"
    assert printed["step_mhz"] == "30.0"
    assert printed["lock_code"] == "16"
    assert printed["lock_vtune"] == "0.6000"
    assert printed["kvco_mhz_per_v_c15_vmid"] == "150.0"


@pytest.mark.parametrize("third_band_hz, swings", [(5.96 * GHZ, (0.30, 0.35)), (5.98 * GHZ, (0.35, 0.30))])
def test_report_picks_the_least_overlap_and_swing(third_band_hz, swings):
    middles = [6.03 * GHZ, 6.0 * GHZ, third_band_hz, 5.94 * GHZ]
    results = bank(middles)
    results[15] = band(15, middles[1], swing=swings[0])
    results[16] = band(16, middles[2], swing=swings[1])
    printed = figures(vco.report(results, sorted(results), VDD))
    assert printed["overlap_pct"] == "50.0"
    assert printed["swing_mv"] == "300.0"


@pytest.mark.parametrize("stresses", [(1.45, 1.32), (1.32, 1.45)])
def test_report_picks_the_largest_stress(stresses):
    results = bank([6.03 * GHZ, 6.0 * GHZ, 5.97 * GHZ])
    results[14]["stress_v"], results[16]["stress_v"] = stresses
    assert figures(vco.report(results, sorted(results), VDD))["stress_v"] == "1.450"


STEEP_FIRST = (240 * MHZ, 114 * MHZ, KVCO, KVCO, KVCO)
SHALLOW_FIRST = (60 * MHZ, 186 * MHZ, KVCO, KVCO, KVCO)


# Both shapes keep the ends and vmid of a straight 150 MHz/V band
@pytest.mark.parametrize("shapes", [(STEEP_FIRST, SHALLOW_FIRST), (SHALLOW_FIRST, STEEP_FIRST)])
def test_report_picks_the_kvco_extremes(shapes):
    results = bank([6.03 * GHZ, 6.0 * GHZ, 5.97 * GHZ])
    results[14] = band(14, 6.03 * GHZ, shapes[0])
    results[16] = band(16, 5.97 * GHZ, shapes[1])
    printed = figures(vco.report(results, sorted(results), VDD))
    assert printed["kvco_min_mhz_per_v"] == "60.0"
    assert printed["kvco_max_mhz_per_v"] == "240.0"
    assert printed["overlap_pct"] == "100.0"


def test_report_leaves_bands_outside_the_range_out_of_kvco_and_swing():
    results = bank([6.03 * GHZ, 6.0 * GHZ, 5.97 * GHZ])
    results[13] = band(13, 6.4 * GHZ, slopes=(400 * MHZ,) * 5, swing=0.1)
    printed = figures(vco.report(results, [14, 15, 16], VDD))
    assert printed["kvco_max_mhz_per_v"] == "150.0"
    assert printed["swing_mv"] == "400.0"


@pytest.mark.parametrize("code", [14, 16])
def test_report_refuses_a_garbled_figure_in_first_or_last_band(code):
    results = bank([6.03 * GHZ, 6.0 * GHZ, 5.97 * GHZ])
    results[code]["points"][2]["swing_v"] = np.nan
    with pytest.raises(ValueError):
        vco.report(results, sorted(results), VDD)
    results = bank([6.03 * GHZ, 6.0 * GHZ, 5.97 * GHZ])
    results[code]["stress_v"] = np.nan
    with pytest.raises(ValueError):
        vco.report(results, sorted(results), VDD)


def test_report_fails_without_a_covering_band():
    results = bank([6.4 * GHZ, 6.37 * GHZ])
    with pytest.raises(ValueError, match="no band"):
        vco.report(results, [], VDD)
