from pathlib import Path

import numpy as np
import pytest

import noise

CASES = Path(__file__).resolve().parent / "cases"
ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = 6e9


# KICK RESPONSE

def kicked_tank(centres, steps, start_phase=0.3, stop=None, resolution=0.5e-12):
    """Time and tp - tn of a tank whose phase jumps by steps (rad) at centres."""
    stop = stop or centres[-1] + 1.2e-9
    t = np.arange(0.0, stop, resolution)
    phase = 2 * np.pi * FREQUENCY * t + start_phase
    for centre, step in zip(centres, steps):
        phase = phase + step * (t >= centre)
    return t, 0.6 * np.sin(phase)


def test_kick_shifts_and_phases_are_recovered():
    spacing, centres, _ = noise.kick_schedule(1 / FREQUENCY, kicks=8, start=1.5e-9)
    steps = np.array([0.01, -0.02, 0.005, 0.0, 0.015, -0.01, 0.02, -0.005])
    t, difference = kicked_tank(centres, steps)
    charge = 4e-15
    phases, shifts, period = noise.kick_sensitivities(t, difference, centres, charge)
    assert period == pytest.approx(1 / FREQUENCY, rel=1e-6)
    # a phase jump that advances the waveform is a positive shift
    assert shifts * charge == pytest.approx(steps, abs=2e-5)
    before = 2 * np.pi * FREQUENCY * centres + 0.3 + np.concatenate([[0.0], np.cumsum(steps)[:-1]])
    assert np.cos(phases - before) == pytest.approx(1.0, abs=1e-6)


def test_kicks_walk_round_the_cycle():
    spacing, centres, stop = noise.kick_schedule(1 / FREQUENCY)
    assert spacing == pytest.approx((6 + 1 / 24) / FREQUENCY)
    walk = np.mod(centres * FREQUENCY, 1.0)
    assert np.sort(np.diff(np.sort(walk))) == pytest.approx(np.full(23, 1 / 24), abs=1e-9)
    assert stop > centres[-1]
    with pytest.raises(ValueError):
        noise.kick_schedule(0.0)


def test_kick_without_crossings_after_it_fails():
    spacing, centres, _ = noise.kick_schedule(1 / FREQUENCY, kicks=3, start=1.5e-9)
    t, difference = kicked_tank(centres, [0.01, 0.01, 0.01], stop=centres[-1] + 0.5e-9)
    with pytest.raises(ValueError):
        noise.kick_sensitivities(t, difference, centres, 4e-15)
    with pytest.raises(ValueError):
        noise.kick_sensitivities(t, difference, centres, 0.0)


def test_steady_cycle_and_figures():
    t = np.arange(0.0, 3e-9, 0.5e-12)
    wave = 0.3 * np.sin(2 * np.pi * FREQUENCY * t)
    current = np.full(t.shape, -1.5e-3)
    phases, tank_p, tank_n = noise.steady_cycle(t, 1.2 + wave, 1.2 - wave, 2.5e-9, points=8)
    assert phases == pytest.approx(2 * np.pi * np.arange(8) / 8)
    assert tank_p - tank_n == pytest.approx(0.6 * np.sin(phases), abs=2e-4)
    frequency, amplitude, power = noise.steady_figures(t, 1.2 + wave, 1.2 - wave, current, 1.2, 2.5e-9)
    assert frequency == pytest.approx(FREQUENCY, rel=1e-5)
    assert amplitude == pytest.approx(0.6, rel=1e-4)
    assert power == pytest.approx(1.8e-3)


# GROUPS

def test_core_devices_are_grouped_by_wiring():
    groups = noise.core_groups(CASES / "vco_core_groups.spice")
    assert groups == {"x0": "pair", "x1": "pair", "x2": "tail", "x3": "tail", "x4": "varactor", "x5": "varactor",
                      "x6": "varactor", "x7": "bank", "x8": "tank", "x9": "other"}
    group_of = noise.oscillator_group(groups)
    assert group_of("xcore.x0") == "pair"
    assert group_of("xcoil") == "tank"
    assert group_of("xbias.xtail_set_diode") == "tail"
    assert group_of("xdivider.xclock_master_track") == "loads"
    assert group_of("xcore") == "other"
    with pytest.raises(ValueError):
        group_of("xcore.x99")


def test_core_without_a_tail_fails():
    with pytest.raises(ValueError):
        noise.core_groups(CASES / "vco_core_split_pair.spice")


def test_coil_inductance(tmp_path):
    assert noise.coil_inductance(ROOT / "spice" / "coil.spice") == pytest.approx(1.8e-9)
    empty = tmp_path / "coil.spice"
    empty.write_text(".subckt coil tp tn vdd\nR1 tp tn 1k\n.ends coil\n")
    with pytest.raises(ValueError):
        noise.coil_inductance(empty)


# EDGES

def test_edge_slope_in_both_directions():
    t = np.arange(0.0, 8e-9, 1e-12)
    # 1 ns ramps of 1.2 V up, then down, once every 4 ns
    position = np.mod(t, 4e-9)
    wave = np.clip(1.2 * position / 1e-9, 0, 1.2) - np.clip(1.2 * (position - 2e-9) / 0.5e-9, 0, 1.2)
    assert noise.edge_slope(t, wave, 0.6, True, 1e-10) == pytest.approx(1.2e9, rel=1e-3)
    assert noise.edge_slope(t, wave, 0.6, False, 1e-10) == pytest.approx(2.4e9, rel=1e-3)
    with pytest.raises(ValueError):
        noise.edge_slope(t, wave, 0.6, True, 7.9e-9)


def test_divider_levels():
    t = np.arange(0.0, 6e-9, 1e-12)
    wave = 0.2 * np.sin(2 * np.pi * 3e9 * t)
    signals = {"half_p": 0.85 + wave, "half_n": 0.85 - wave, "quarter_p": 0.9 + wave / 2, "quarter_n": 0.9 - wave / 2}
    signals["half"] = signals["half_p"] - signals["half_n"]
    signals["quarter"] = signals["quarter_p"] - signals["quarter_n"]
    levels = noise.divider_levels(t, signals, 1.2, after=1e-9)
    assert levels["half"] == pytest.approx((0.85, 0.4), rel=1e-4)
    assert levels["quarter"] == pytest.approx((0.9, 0.2), rel=1e-4)
    signals["quarter"] = np.zeros_like(t) - 0.1
    with pytest.raises(ValueError):
        noise.divider_levels(t, signals, 1.2, after=1e-9)
