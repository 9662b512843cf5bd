import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import fits
import loop
import pump
import simrun

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "decks" / "hold_share.sp"
HOLD = loop.LoopParameters(r1=8.86e3, c1=44e-12, c2=1.7e-12, c_hold=0.67e-12, c_load=120e-15,
                           r_switch=1622.0, sample_width=0.75e-9)

LOG = """Doing analysis at TEMP = -40.000000 and TNOM = 27.000000
opened              =  3.488997e-09
closed              =  4.049008e-09
before              =  1.000001e-02
left                =  1.600000e-03
hold_share = 0.84
step_mv = 10.00001
sample_open_ns = 0.380959
sample_width_ns = 0.560011
sample_end_margin_ns = 1.05554
switch_off_ns = 0.102787
"""


# SHARE OF ONE PULSE

def test_share_of_two_capacitors_is_the_rc_closed_form():
    # with R1 open the filter node is C2 alone, in series with the hold node through the switch
    isolated = replace(HOLD, r1=1e15)
    series = HOLD.c2 * HOLD.c_node / (HOLD.c2 + HOLD.c_node)
    expected = 1 - np.exp(-HOLD.sample_width / (HOLD.r_switch * series))
    assert loop.hold_share(isolated) == pytest.approx(expected, rel=1e-6)
    # R1 draws the filter node back towards C1 through the pulse, which costs under 1%
    assert expected - 0.01 < loop.hold_share(HOLD) < expected


@pytest.mark.parametrize("ohms", [150.0, 440.0, 1622.0, 5100.0])
def test_share_from_known_ohms_gives_the_ohms_back(ohms):
    share = loop.hold_share(replace(HOLD, r_switch=ohms))
    assert loop.switch_for_share(HOLD, share) == pytest.approx(ohms, rel=0.01)


def test_ohms_follow_a_factor_of_two():
    share = loop.hold_share(HOLD)
    halved = loop.hold_share(replace(HOLD, r_switch=HOLD.r_switch / 2))
    assert share == pytest.approx(0.572, abs=0.005)
    assert halved == pytest.approx(0.815, abs=0.005)
    assert loop.switch_for_share(HOLD, halved) / loop.switch_for_share(HOLD, share) == pytest.approx(0.5, rel=0.01)
    # a pulse twice as long needs twice the ohms for the same share
    longer = replace(HOLD, sample_width=2 * HOLD.sample_width)
    assert loop.switch_for_share(longer, share) == pytest.approx(2 * HOLD.r_switch, rel=0.03)


def test_share_past_the_ceiling_is_taken_at_it():
    assert loop.switch_for_share(HOLD, 1.02) == pytest.approx(loop.switch_for_share(HOLD, loop.SHARE_CEILING))
    assert loop.hold_share(loop.with_hold_share(HOLD, 0.6)) == pytest.approx(0.6, abs=1e-6)


@pytest.mark.parametrize("share", [0.0, -0.1, 1.5, np.nan, np.inf, None, "0.8x"])
def test_garbled_share_raises(share):
    with pytest.raises(ValueError):
        loop.switch_for_share(HOLD, share)


def test_share_beyond_the_ohms_range_raises():
    with pytest.raises(ValueError):
        loop.switch_for_share(HOLD, 1e-9)


# FIT AT THE CASE'S VTUNE

def test_hold_ohms_take_the_share_at_vtune_in_the_nominal_pulse():
    pump_fit = {"hold_share": {"vl": 0.99, "vl_vmid": 0.95, "vmid": 0.8, "vmid_vh": 0.9, "vh": 0.98},
                "sample_open_s": {0.4: 1.9e-9, 0.5: 2.3e-9, 0.6: 2.7e-9},
                "sample_width_s": {0.4: 0.74e-9, 0.5: 0.75e-9, 0.6: 0.76e-9}}
    case = replace(HOLD, duty=0.6, sample_delay=0.3e-9, sample_width=0.76e-9)
    ohms = fits.hold_switch_ohms(pump_fit, case, 1.2, 0.65)
    assert loop.hold_share(replace(HOLD, r_switch=ohms)) == pytest.approx(0.85, abs=1e-6)
    with pytest.raises(KeyError):
        fits.hold_switch_ohms({key: value for key, value in pump_fit.items() if key != "hold_share"}, case, 1.2, 0.65)


# DECK AND ITS OUTPUT

def test_read_share_parses_the_deck_output():
    figures = pump.read_share(LOG)
    assert figures["hold_share"] == pytest.approx(0.84)
    assert figures["sample_width_ns"] == pytest.approx(0.560011)
    assert figures["sample_end_margin_ns"] == pytest.approx(1.05554)
    assert set(figures) == set(pump.SHARE_FIGURES)


def test_read_share_refuses_a_missing_or_garbled_log():
    with pytest.raises(simrun.SimulationError):
        pump.read_share(LOG.replace("hold_share = 0.84\n", ""))
    with pytest.raises(simrun.SimulationError):
        pump.read_share("")
    with pytest.raises(ValueError, match="step"):
        pump.read_share(LOG.replace("step_mv = 10.00001", "step_mv = 5"))
    with pytest.raises(ValueError):
        pump.read_share(LOG.replace("hold_share = 0.84", "hold_share = 1.3"))
    with pytest.raises(ValueError):
        pump.read_share(LOG.replace("hold_share = 0.84", "hold_share = -0.2"))
    with pytest.raises(ValueError):
        pump.read_share(LOG.replace("sample_width_ns = 0.560011", "sample_width_ns = 0"))


def test_deck_has_its_title_its_hand_run_line_and_every_parameter_the_bench_sets(monkeypatch):
    lines = DECK.read_text().splitlines()
    assert lines[0].startswith("* ") and "Run by hand" in lines[1]
    defaults = set()
    for line in lines:
        if line.startswith(".param"):
            defaults.update(re.findall(r"(\w+)=", line))
    given = {}

    def run_deck(bench, name, deck, parameters):
        given.update(parameters)
        return LOG

    monkeypatch.setattr(pump.simrun, "run_deck", run_deck)
    pump.hold_shares(1.2, {name: 120e-15 for name in fits.HOLD_LEVELS})
    assert set(given) <= defaults
    assert {"level", "step", "duty", "c_varactor"} <= set(given)


def test_hold_shares_needs_a_load_at_every_level():
    with pytest.raises(ValueError, match="vmid_vh"):
        pump.hold_shares(1.2, {name: 120e-15 for name in fits.HOLD_LEVELS if name != "vmid_vh"})
