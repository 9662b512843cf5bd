import subprocess

import numpy as np
import pytest

import cycles
import measure
import simrun

PS = 1e-12
NS = 1e-9
F_TANK = 6.0e9
PERIOD = 4 * NS
VDD = 1.2


def tank(phase_delay=20 * PS, swing=0.3):
    t = np.arange(0.0, 2 * NS, 1 * PS)
    side = swing * np.sin(2 * np.pi * F_TANK * (t - phase_delay))
    return t, {"tp": VDD + side, "tn": VDD - side}


def run_axis():
    """Time axis of a ten-cycle run and its eleven ref edges, 5 ns after the start."""
    t = np.linspace(0.0, 50 * NS, 5001)
    return t, 5 * NS + np.arange(11) * PERIOD


def c1_run(t, move):
    """C1 that charges up to 0.6 V before the first ref edge, moves by move over the run, then jumps."""
    return np.interp(t, [0.0, 5 * NS, 45 * NS, 50 * NS], [0.5, 0.6, 0.6 + move, 0.7])


# TANK EDGES

def test_tank_edges_are_rising_crossings_of_tp_less_tn():
    t, wave = tank()
    edges = cycles.tank_edges(t, wave)
    assert edges[:2] == pytest.approx([20 * PS, 20 * PS + 1 / F_TANK], abs=0.05 * PS)
    swapped = {"tp": wave["tn"], "tn": wave["tp"]}
    assert cycles.tank_edges(t, swapped)[0] == pytest.approx(20 * PS + 0.5 / F_TANK, abs=0.05 * PS)


def test_tank_edges_refuse_a_dead_or_garbled_tank():
    t, wave = tank(swing=0.0)
    with pytest.raises(ValueError, match="no rising"):
        cycles.tank_edges(t, wave)
    t, wave = tank()
    wave["tp"][100] = np.nan
    with pytest.raises(ValueError):
        cycles.tank_edges(t, wave)


# COUNT ERROR

def count_run():
    tank_edges = np.arange(-2, 24 * 10 + 30) / F_TANK + 10 * PS
    ref_times = np.arange(11) * PERIOD
    offsets = np.full(11, 50 * PS)
    return tank_edges, ref_times, offsets


def test_fb_period_counts_follow_the_fb_edges_not_the_ref_edges():
    tank_edges, ref_times, offsets = count_run()
    assert list(cycles.fb_period_counts(tank_edges, ref_times, offsets)) == [24] * 10
    offsets[5] += 1 / F_TANK
    assert list(cycles.fb_period_counts(tank_edges, ref_times, offsets)) == [24] * 4 + [25, 23] + [24] * 4
    offsets[5] -= 2 / F_TANK
    assert list(cycles.fb_period_counts(tank_edges, ref_times, offsets)) == [24] * 4 + [23, 25] + [24] * 4


def test_fb_period_counts_refuse_missing_periods_or_offsets():
    tank_edges, ref_times, offsets = count_run()
    with pytest.raises(ValueError, match="expected 10"):
        cycles.fb_period_counts(tank_edges, ref_times[:10], offsets[:10])
    with pytest.raises(ValueError):
        cycles.fb_period_counts(tank_edges, ref_times, offsets[:10])


# CORRECTION OF C1

@pytest.mark.parametrize("start, move", [(50 * PS, 20e-3), (-50 * PS, -20e-3)])
def test_c1_correction_is_positive_when_c1_moves_against_the_start(start, move):
    t, ref_times = run_axis()
    c1_start, correction = cycles.c1_correction(t, c1_run(t, move), ref_times, start)
    assert c1_start == pytest.approx(0.6)
    assert correction == pytest.approx(20e-3)
    assert cycles.c1_correction(t, c1_run(t, -move), ref_times, start)[1] == pytest.approx(-20e-3)


def test_c1_correction_refuses_missing_or_garbled_input():
    t, ref_times = run_axis()
    c1 = c1_run(t, 20e-3)
    with pytest.raises(ValueError, match="no direction"):
        cycles.c1_correction(t, c1, ref_times, 0.0)
    with pytest.raises(ValueError, match="one ref edge"):
        cycles.c1_correction(t, c1, ref_times[:1], 50 * PS)
    with pytest.raises(ValueError, match="outside"):
        cycles.c1_correction(t, c1, ref_times + 10 * NS, 50 * PS)
    c1[2000] = np.nan
    with pytest.raises(ValueError, match="finite"):
        cycles.c1_correction(t, c1, ref_times, 50 * PS)


# SUPPLY POWER

def test_supply_power_over_the_ref_edges_from_the_source_current():
    t, ref_times = run_axis()
    supply = np.where((t >= ref_times[0]) & (t <= ref_times[-1]), -10e-3, -50e-3)
    assert cycles.supply_power(t, supply, VDD, ref_times) == pytest.approx(12e-3, rel=1e-3)
    with pytest.raises(ValueError, match="absorbs"):
        cycles.supply_power(t, -supply, VDD, ref_times)


def test_supply_power_refuses_missing_edges_or_current():
    t, ref_times = run_axis()
    with pytest.raises(ValueError):
        cycles.supply_power(t, np.full(t.size, -10e-3), VDD, [])
    with pytest.raises(ValueError):
        cycles.supply_power(t, np.full(t.size - 1, -10e-3), VDD, ref_times)


# OPEN-LOOP FREQUENCY

def test_open_loop_frequency_stops_at_the_pfd_release():
    time = np.linspace(0, 20e-9, 200001)
    # 6.0 GHz until 15 ns, then 6.3 GHz
    phase = np.where(time < 15e-9, 6.0e9 * time, 6.0e9 * 15e-9 + 6.3e9 * (time - 15e-9))
    wave = {"tp": 0.5 * np.sin(2 * np.pi * phase), "tn": -0.5 * np.sin(2 * np.pi * phase)}
    assert cycles.open_loop_frequency(time, wave, 15e-9) == pytest.approx(6.0e9, rel=1e-5)
    assert cycles.open_loop_frequency(time, wave, 20e-9) > 6.05e9
    with pytest.raises(ValueError):
        cycles.open_loop_frequency(time, wave, 8.1e-9)


# BUFFER DELAY

def test_buffer_delay_from_the_middle_of_the_source_edge():
    t = np.arange(0.0, 1 * NS, 0.5 * PS)
    ref_buf = np.where(t > 0.1 * NS + 25 * PS + 80 * PS, VDD, 0.0)
    assert cycles.buffer_delay(t, ref_buf, VDD, 0.1 * NS) == pytest.approx(80 * PS, abs=0.5 * PS)
    # the later of two rises is taken when the first comes before the source edge
    early = np.where((t > 0.05 * NS) & (t < 0.08 * NS), VDD, ref_buf)
    assert cycles.buffer_delay(t, early, VDD, 0.1 * NS) == pytest.approx(80 * PS, abs=0.5 * PS)


def test_buffer_delay_refuses_a_buffer_that_never_rises():
    t = np.arange(0.0, 1 * NS, 0.5 * PS)
    with pytest.raises(ValueError):
        cycles.buffer_delay(t, np.zeros(t.size), VDD, 0.1 * NS)
    with pytest.raises(ValueError, match="does not rise after"):
        cycles.buffer_delay(t, np.where(t > 0.05 * NS, VDD, 0.0), VDD, 0.1 * NS)


# FB EDGE PREDICTION

def open_loop(f_tank=6.001e9, fb_start=6.3 * NS, stop=12 * NS, step=1 * PS):
    """Tank at f_tank and an fb square wave of RATIO tank periods, rising at fb_start."""
    t = np.arange(0.0, stop, step)
    side = 0.3 * np.sin(2 * np.pi * f_tank * t)
    fb_period = cycles.RATIO / f_tank
    fb = np.where(((t - fb_start) % fb_period) < fb_period / 2, VDD, 0.0)
    return t, {"tp": VDD + side, "tn": VDD - side, "fb": fb}


def test_predicted_target_is_one_fb_period_after_the_first_fb_edge_past_8_ns():
    f_tank = 6.001e9
    fb_period = cycles.RATIO / f_tank
    t, wave = open_loop(f_tank)
    first, period, target = cycles.predicted_target(t, wave, VDD)
    # fb rises at 6.3 ns and 6.3 ns plus one fb period, which is the first past 8 ns
    assert first == pytest.approx(6.3 * NS + fb_period, abs=1 * PS)
    assert period == pytest.approx(1 / f_tank, rel=1e-6)
    assert target == pytest.approx(first + fb_period, abs=0.05 * PS)
    # a tank at half the frequency doubles the prediction's reach
    slow_t, slow_wave = open_loop(f_tank / 2, stop=20 * NS)
    slow_first, _, slow_target = cycles.predicted_target(slow_t, slow_wave, VDD)
    assert slow_target - slow_first == pytest.approx(2 * fb_period, abs=0.1 * PS)


def test_predicted_target_refuses_a_missing_fb_edge_or_too_little_tank():
    t, wave = open_loop()
    wave["fb"] = np.where(t < 7 * NS, wave["fb"], 0.0)
    with pytest.raises(ValueError, match="no fb edge"):
        cycles.predicted_target(t, wave, VDD)
    t, wave = open_loop()
    wave["tp"] = np.where(t < 6 * NS, wave["tp"], VDD)
    wave["tn"] = np.where(t < 6 * NS, wave["tn"], VDD - 0.01)
    with pytest.raises(ValueError, match="tank edges"):
        cycles.predicted_target(t, wave, VDD)


def test_placement_puts_the_reference_50_ps_ahead_after_the_buffer():
    ref_delay, pfd_on, stop = cycles.placement(13 * NS, 80 * PS)
    assert ref_delay + cycles.EDGE / 2 + 80 * PS == pytest.approx(13 * NS - 50 * PS)
    assert pfd_on == pytest.approx(11 * NS)
    assert stop == pytest.approx(13 * NS + 10 * PERIOD + PERIOD / 4)


# AGREEMENT WITH THE CONTROL BLOCK

def test_printed_values_are_read_from_the_log_and_a_missing_one_is_left_out():
    log = "fb_first            =  8.819119e-09\nfb_target = 1.281810200000e-08\nf_probe = 6.0014e+09 Hz\n"
    values = cycles.printed(log)
    assert values == {"fb_first": pytest.approx(8.819119e-9), "fb_target": pytest.approx(1.2818102e-8),
                      "f_probe": pytest.approx(6.0014e9)}


def test_check_agreement_refuses_a_value_off_in_either_direction_or_missing():
    own = {"fb_target": 12.8 * NS, "f_probe": 6.0014e9}
    cycles.check_agreement({"fb_target": 12.8 * NS + 0.01 * PS, "f_probe": 6.0014e9 - 1e3}, own)
    for shift in (1 * PS, -1 * PS):
        with pytest.raises(ValueError, match="fb_target"):
            cycles.check_agreement({"fb_target": 12.8 * NS + shift, "f_probe": 6.0014e9}, own)
    for shift in (1e5, -1e5):
        with pytest.raises(ValueError, match="f_probe"):
            cycles.check_agreement({"fb_target": 12.8 * NS, "f_probe": 6.0014e9 + shift}, own)
    with pytest.raises(ValueError, match="printed no f_probe"):
        cycles.check_agreement({"fb_target": 12.8 * NS}, own)


# PLACED RUN
# The deck's control block runs on ideal sources in place of the top level: a tank of two
# sines, fb as a square wave of RATIO tank periods, and ref_buf as ref behind a line of
# FAKE_DELAY.

FAKE_DELAY = 79 * PS


def fake_top(vdd, f_tank, fb_start, fb_level=None):
    fb_period = cycles.RATIO / f_tank
    fb = (f"PULSE(0 {vdd} {fb_start:.6e} {cycles.EDGE} {cycles.EDGE} {fb_period / 2 - cycles.EDGE:.6e} {fb_period:.6e})"
          if fb_level is None else f"{fb_level}")

    def top(vdd_, code, vtune, reference, enable):
        return [
            f"Vsupply vdd 0 {vdd}",
            "Rload vdd 0 100",
            ".subckt fake ref",
            f"Vtp tp 0 SIN({vdd} 0.3 {f_tank} 0 0 0)",
            f"Vtn tn 0 SIN({vdd} 0.3 {f_tank} 0 0 180)",
            f"Tline ref 0 late 0 Z0=50 TD={FAKE_DELAY}",
            "Rend late 0 50",
            "Ebuf ref_buf 0 late 0 2",
            ".ends",
            "Xtop ref fake",
            f"Vfb fb 0 {fb}",
            "Vc1 c1 0 0.55",
            "Vvtune vtune 0 0.55",
            f"Vpfd_en pfd_en_source 0 {enable}",
            "Rpfd_en pfd_en_source pfd_en 50",
            "Rpfd_en_load pfd_en 0 1meg",
            f"Vref ref_source 0 {reference}",
            "Rref ref_source ref 50",
        ]
    return top


def bare_run(folder):
    def run(bench, name, body, extra_includes=()):
        deck = folder / f"{name}.sp"
        deck.write_text(f"* {bench} {name}\n" + body + "\n.end\n")
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
        (folder / f"{name}.log").write_text(done.stdout)
        found = simrun.ERROR_LINE.search(done.stdout + done.stderr)
        if found or done.returncode != 0:
            raise simrun.SimulationError(f"{name}: {found.group(0) if found else done.returncode}")
        return done.stdout
    return run


@pytest.fixture
def fake(tmp_path, monkeypatch):
    monkeypatch.setattr(simrun, "workdir", lambda bench: tmp_path)
    monkeypatch.setattr(simrun, "run", bare_run(tmp_path))

    def placed(f_tank=6.0012e9, fb_start=6.3 * NS, fb_level=None):
        monkeypatch.setattr(cycles, "circuit", fake_top(VDD, f_tank, fb_start, fb_level))
        return cycles.probe_and_cycles("cycles", VDD, 13, 0.55, FAKE_DELAY, [])
    return placed


# fb rising at 6.3 ns is low at 8 ns, rising at 7.6 ns is high there
@pytest.mark.parametrize("fb_start", [6.3 * NS, 7.6 * NS])
def test_placed_run_starts_50_ps_ahead_of_the_predicted_fb_edge(fake, fb_start):
    f_tank = 6.0012e9
    fb_period = cycles.RATIO / f_tank
    probe, (probe_time, _), run = fake(f_tank, fb_start)
    first = fb_start + cycles.EDGE / 2 + fb_period * np.ceil((cycles.PROBE_FROM - fb_start) / fb_period)
    assert probe["fb_first"] == pytest.approx(first, abs=0.05 * PS)
    assert probe["fb_target"] == pytest.approx(first + fb_period, abs=0.05 * PS)
    assert probe["f_probe"] == pytest.approx(f_tank, rel=1e-6)
    assert probe_time[-1] == pytest.approx(probe["pfd_on"] - cycles.DECIDE_LEAD, abs=5 * PS)

    time, wave = run
    assert time[-1] >= probe["run_end"]
    ref_buf = measure.crossings(time, wave["ref_buf"], VDD / 2)
    assert ref_buf.size == cycles.CYCLES + 1
    assert probe["fb_target"] - ref_buf[0] == pytest.approx(cycles.START_ERROR, abs=0.1 * PS)
    assert np.diff(ref_buf) == pytest.approx(np.full(cycles.CYCLES, PERIOD), abs=0.01 * PS)
    # the placed edges are breakpoints, so their corners are time points (to the printed digits)
    for corner in (probe["ref_delay"], probe["ref_delay"] + cycles.EDGE, probe["pfd_on"], probe["pfd_on"] + cycles.EDGE):
        assert np.min(np.abs(time - corner)) < 0.01 * PS


@pytest.mark.parametrize("f_tank", [6.0025e9, 5.9975e9])
def test_placed_run_ends_after_the_probe_when_the_tank_is_off_target(fake, tmp_path, f_tank):
    probe, (probe_time, _), run = fake(f_tank)
    assert run is None
    assert not (tmp_path / "cycles.data").exists()
    assert probe["f_probe"] == pytest.approx(f_tank, rel=1e-6)
    assert probe_time[-1] < probe["pfd_on"]


@pytest.mark.parametrize("fb_level", [0, VDD])
def test_placed_run_fails_without_an_fb_edge(fake, fb_level):
    with pytest.raises(ValueError, match="no fb edge"):
        fake(fb_level=fb_level)


def test_placed_run_fails_when_the_control_block_judges_the_frequency_otherwise(fake, monkeypatch):
    placed_run = cycles.placed_run

    def lenient(*args):
        tolerance = f"{cycles.FREQUENCY_TOLERANCE:.4e}"
        return [line.replace(tolerance, "1.0000e+09") for line in placed_run(*args)]
    monkeypatch.setattr(cycles, "placed_run", lenient)
    with pytest.raises(ValueError, match="disagree on the open-loop frequency"):
        fake(6.0025e9)
