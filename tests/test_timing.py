import re
from pathlib import Path

import numpy as np
import pytest

import simrun
import timing

PS = 1e-12
NS = 1e-9
PERIOD = 4 * NS
VDD = 1.2
FIRST_EDGE = 1 * NS
CYCLES = 5


def ramp(t, start, width=20 * PS):
    return np.clip((t - start) / width, 0.0, 1.0)


def pulses(t, starts, widths):
    v = np.zeros_like(t)
    for start, width in zip(starts, np.broadcast_to(widths, len(starts))):
        v += ramp(t, start) - ramp(t, start + width)
    return VDD * v


def run(up_off=0.5 * NS, dn_off=0.6 * NS, opens=2.3 * NS, width=0.6 * NS, duty=0.5, cycles=CYCLES):
    """Synthetic locked run: cycles whole cycles and the next ref edge, 0.3 ns after it the end.
    opens and width may be one value or one a cycle."""
    t = np.arange(0.0, FIRST_EDGE + cycles * PERIOD + 0.3 * NS, 10 * PS)
    edges = FIRST_EDGE + np.arange(cycles + 1) * PERIOD
    ref = pulses(t, edges, duty * PERIOD)
    up = pulses(t, edges[:-1], up_off)
    dn = pulses(t, edges[:-1] + 50 * PS, dn_off - 50 * PS)
    sample = pulses(t, edges[:-1] + np.broadcast_to(opens, cycles), width)
    return t, ref, up, dn, sample


def least(*signals):
    return timing.least_margins(timing.cycle_margins(*signals, VDD))


# KNOWN ANSWERS

def test_every_cycle_reads_the_gap_from_the_later_pump_pulse_and_the_margin_to_the_next_edge():
    margins = timing.cycle_margins(*run(), VDD)
    assert len(margins) == CYCLES
    for gap, margin in margins:
        assert gap == pytest.approx(1.7 * NS, abs=1 * PS)
        assert margin == pytest.approx(1.1 * NS, abs=1 * PS)


def test_the_later_pump_pulse_sets_the_gap_in_either_order():
    assert least(*run(up_off=0.7 * NS))[0] == pytest.approx(1.6 * NS, abs=1 * PS)
    assert least(*run(up_off=0.4 * NS, dn_off=0.9 * NS))[0] == pytest.approx(1.4 * NS, abs=1 * PS)


def test_the_end_margin_follows_the_pulse_end_not_its_start():
    gap, margin = least(*run(opens=2.0 * NS, width=1.2 * NS))
    assert gap == pytest.approx(1.4 * NS, abs=1 * PS)
    assert margin == pytest.approx(0.8 * NS, abs=1 * PS)


def test_one_early_cycle_sets_the_least_not_the_mean():
    opens = np.full(CYCLES, 2.3 * NS)
    opens[2] = 1.0 * NS
    gap, margin = least(*run(opens=opens))
    assert gap == pytest.approx(0.4 * NS, abs=1 * PS)
    assert margin == pytest.approx(1.1 * NS, abs=1 * PS)


def test_one_late_cycle_sets_the_least_end_margin():
    opens = np.full(CYCLES, 2.3 * NS)
    opens[3] = 3.2 * NS
    gap, margin = least(*run(opens=opens))
    assert gap == pytest.approx(1.7 * NS, abs=1 * PS)
    assert margin == pytest.approx(0.2 * NS, abs=1 * PS)


@pytest.mark.parametrize("order", [1, -1])
def test_least_margins_pick_the_worst_of_unequal_cycles_in_either_order(order):
    margins = [(1.2 * NS, 0.3 * NS), (0.5 * NS, 0.9 * NS), (0.8 * NS, 0.6 * NS)][::order]
    assert timing.least_margins(margins) == (pytest.approx(0.5 * NS), pytest.approx(0.3 * NS))


# FAILURES COUNT AS NEGATIVE

def test_a_pulse_on_the_rising_edge_gives_a_negative_gap():
    gap, margin = least(*run(opens=0.1 * NS))
    assert gap == pytest.approx(-0.5 * NS, abs=1 * PS)
    assert margin == pytest.approx(3.3 * NS, abs=1 * PS)


def test_a_pulse_open_at_the_next_edge_gives_a_negative_margin_and_an_early_next_gap():
    opens = np.full(CYCLES, 2.3 * NS)
    opens[1] = 3.5 * NS
    margins = timing.cycle_margins(*run(opens=opens, width=0.8 * NS), VDD)
    assert margins[1][1] == pytest.approx(-0.3 * NS, abs=1 * PS)
    # the next cycle's pulse is already open at its edge, before the pump has run
    assert margins[2][0] == pytest.approx(-0.6 * NS, abs=1 * PS)
    assert timing.least_margins(margins) == (pytest.approx(-0.6 * NS, abs=1 * PS), pytest.approx(-0.3 * NS, abs=1 * PS))


def test_a_cycle_without_a_sampling_pulse_counts_as_minus_one_period():
    t, ref, up, dn, sample = run()
    missing = (t > FIRST_EDGE + 2 * PERIOD) & (t < FIRST_EDGE + 3 * PERIOD)
    sample[missing] = 0.0
    margins = timing.cycle_margins(t, ref, up, dn, sample, VDD)
    assert len(margins) == CYCLES
    assert margins[2] == (pytest.approx(-PERIOD, abs=1 * PS), pytest.approx(-PERIOD, abs=1 * PS))
    assert timing.least_margins(margins)[0] == pytest.approx(-PERIOD, abs=1 * PS)


def test_a_run_without_any_sampling_pulse_is_judged_not_refused():
    t, ref, up, dn, _ = run()
    margins = timing.cycle_margins(t, ref, up, dn, np.zeros_like(t), VDD)
    assert len(margins) == CYCLES
    assert timing.least_margins(margins) == (pytest.approx(-PERIOD, abs=1 * PS), pytest.approx(-PERIOD, abs=1 * PS))


def test_a_pulse_that_never_closes_counts_as_minus_one_period():
    t, ref, up, dn, sample = run()
    sample[t > FIRST_EDGE + (CYCLES - 1) * PERIOD + 2.3 * NS] = VDD
    margins = timing.cycle_margins(t, ref, up, dn, sample, VDD)
    assert margins[-1][1] == pytest.approx(-PERIOD, abs=1 * PS)


# MISSING OR GARBLED INPUT

def test_nan_in_any_signal_is_refused():
    for index in range(5):
        signals = list(run())
        signals[index] = signals[index].copy()
        signals[index][300] = np.nan
        with pytest.raises(ValueError, match="NaN|finite"):
            timing.cycle_margins(*signals, VDD)


def test_a_run_without_ref_edges_or_pump_pulses_is_refused():
    t, ref, up, dn, sample = run()
    with pytest.raises(ValueError, match="ref edges"):
        timing.cycle_margins(t, np.zeros_like(t), up, dn, sample, VDD)
    with pytest.raises(ValueError, match="no dn pulse"):
        timing.cycle_margins(t, ref, up, np.zeros_like(t), sample, VDD)
    with pytest.raises(ValueError, match="samples"):
        timing.cycle_margins(t, ref, up[:-1], dn, sample, VDD)


@pytest.mark.parametrize("margins", [[], [(1 * NS, float("nan"))], [(1 * NS,)]])
def test_least_margins_refuse_empty_or_garbled_cycles(margins):
    with pytest.raises(ValueError):
        timing.least_margins(margins)


def write_run(path, signals):
    t = signals[0]
    columns = []
    for signal in signals[1:]:
        columns += [t, signal]
    np.savetxt(path, np.column_stack(columns))


def test_read_run_refuses_a_missing_column_and_a_short_run(tmp_path):
    t, ref, up, dn, sample = run()
    good = tmp_path / "timing.txt"
    write_run(good, (t, ref, up, dn, sample))
    assert len(timing.read_run(good, VDD, CYCLES)) == CYCLES
    with pytest.raises(ValueError, match="whole cycles"):
        timing.read_run(good, VDD, CYCLES + 1)
    short = tmp_path / "short.txt"
    write_run(short, (t, ref, up, dn))
    with pytest.raises(simrun.SimulationError, match="columns"):
        timing.read_run(short, VDD, CYCLES)


# DECK AND REPORT

DECK = Path(timing.DECK)


def test_deck_has_its_title_its_hand_run_line_and_every_parameter_the_bench_sets(monkeypatch, tmp_path):
    lines = DECK.read_text().splitlines()
    assert lines[0].startswith("* ") and "Run by hand" in lines[1]
    defaults = set()
    for line in lines:
        if line.startswith(".param"):
            defaults.update(re.findall(r"(\w+)=", line))
    text = DECK.read_text()
    assert "set num_threads=1" in text
    saved = re.search(r"(?m)^save (.*)$", text).group(1).split()
    written = re.search(r"(?m)^wrdata timing.txt (.*)$", text).group(1).split()
    assert saved == written and len(written) == len(timing.COLUMNS)

    given = {}

    def run_deck(bench, name, deck, parameters):
        given.update(parameters)
        return ""

    monkeypatch.setattr(timing.simrun, "run_deck", run_deck)
    monkeypatch.setattr(timing.simrun, "workdir", lambda bench: tmp_path)
    monkeypatch.setattr(timing, "read_run", lambda path, vdd, cycles: [(1 * NS, 1 * NS)] * cycles)
    timing.duty_run("timing", VDD, 0.4)
    assert set(given) <= defaults
    assert {"vdd", "duty", "offset", "level", "cycles"} <= set(given)


@pytest.mark.parametrize("worst", timing.DUTIES)
def test_report_gives_each_duty_and_the_least_over_every_duty(monkeypatch, worst):
    def duty_run(bench, vdd, duty):
        if duty == worst:
            return [(1.0 * NS, 0.9 * NS), (0.3 * NS, 1.1 * NS)]
        return [(1.5 * NS, 0.6 * NS), (1.4 * NS, 0.7 * NS)]

    monkeypatch.setattr(timing, "duty_run", duty_run)
    lines = timing.figures("timing", VDD)
    assert lines["sample_gap_ns"] == pytest.approx(0.3)
    assert lines["sample_end_margin_ns"] == pytest.approx(0.6 if len(timing.DUTIES) > 1 else 0.9)
    assert lines[f"sample_gap_ns_{timing.duty_label(worst)}"] == pytest.approx(0.3)
    assert lines[f"sample_end_margin_ns_{timing.duty_label(worst)}"] == pytest.approx(0.9)
