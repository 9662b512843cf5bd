import math

import pytest

import core
import vco

GHZ = 1e9
VDD = 1.2


def results(f_top_low, f_bottom_high, top=core.TOP_CODE, bottom=core.BOTTOM_CODE, vdd=VDD):
    low, _, high = vco.window(vdd)

    def band(code, f_low, f_high):
        points = [{"vtune": low, "f_hz": f_low, "tank_amplitude_v": 0.8, "swing_v": 0.4},
                  {"vtune": high, "f_hz": f_high, "tank_amplitude_v": 0.8, "swing_v": 0.4}]
        return {"code": code, "points": points, "core_power_w": 2e-3, "buffer_power_w": 5e-3}

    return {top: band(top, f_top_low, f_top_low + 0.2 * GHZ),
            bottom: band(bottom, f_bottom_high - 0.2 * GHZ, f_bottom_high)}


def test_margin_takes_the_lower_end_when_it_is_tighter():
    margin, f_low, f_high = core.range_margin(results(5.7 * GHZ, 6.5 * GHZ), VDD)
    assert margin == pytest.approx(100 * (1 - 5.7 / 5.85), abs=1e-9)
    assert (f_low, f_high) == (5.7 * GHZ, 6.5 * GHZ)


def test_margin_takes_the_upper_end_when_it_is_tighter():
    margin, _, _ = core.range_margin(results(5.5 * GHZ, 6.3 * GHZ), VDD)
    assert margin == pytest.approx(100 * (6.3 / 6.15 - 1), abs=1e-9)


def test_margin_is_negative_when_the_range_is_missed():
    margin, _, _ = core.range_margin(results(5.9 * GHZ, 6.5 * GHZ), VDD)
    assert margin == pytest.approx(100 * (1 - 5.9 / 5.85), abs=1e-9)
    assert margin < 0


def test_codes_are_not_swapped():
    # the bottom code's VL point and the top code's VH point never enter the figure
    margin, f_low, f_high = core.range_margin(results(5.6 * GHZ, 6.4 * GHZ), VDD)
    assert f_low == 5.6 * GHZ and f_high == 6.4 * GHZ
    assert margin == pytest.approx(100 * min(1 - 5.6 / 5.85, 6.4 / 6.15 - 1))


def test_window_follows_the_supply():
    data = results(5.6 * GHZ, 6.4 * GHZ, vdd=1.14)
    assert core.range_margin(data, 1.14)[0] > 0
    with pytest.raises(ValueError):
        core.range_margin(data, 1.2)


def test_missing_code_fails():
    data = results(5.6 * GHZ, 6.4 * GHZ)
    del data[core.TOP_CODE]
    with pytest.raises(ValueError):
        core.range_margin(data, VDD)


def test_non_finite_frequency_fails():
    with pytest.raises(ValueError):
        core.range_margin(results(math.nan, 6.4 * GHZ), VDD)


# WIRING CAPACITANCE

CASES = core.simrun.ROOT / "tests" / "cases"


def test_wiring_sums_each_node_and_pair():
    totals, pairs = core.wiring(CASES / "vco_core_wiring.spice")
    assert totals["tp"] == pytest.approx(20e-15 + 4.5e-15 + 0.9e-15)
    assert totals["tn"] == pytest.approx(21e-15 + 4.5e-15 + 1e-15)
    assert pairs[("tn", "tp")] == pytest.approx(4.5e-15)
    # the buffer's capacitor lies outside the core
    assert "inp" not in totals


def test_wiring_follows_includes(tmp_path):
    top = tmp_path / "cells.spice"
    top.write_text(f".include {CASES / 'vco_core_wiring.spice'}\n")
    assert core.wiring(top)[0]["vtune"] == pytest.approx(15e-15)


def test_wiring_of_the_schematic_is_empty():
    totals, pairs = core.wiring(core.simrun.ROOT / "spice" / "vco_core.spice")
    assert totals == {} and pairs == {}


@pytest.mark.parametrize("value", ["12x", "abc", "1.2meg", ""])
def test_wiring_fails_on_a_garbled_value(tmp_path, value):
    netlist = tmp_path / "core.spice"
    netlist.write_text(f".subckt vco_core tp tn\nC0 tp tn {value}\n.ends\n")
    with pytest.raises(ValueError):
        core.wiring(netlist)


def test_wiring_fails_without_the_core(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt obuf a b\nC0 a b 1f\n.ends\n")
    with pytest.raises(ValueError):
        core.wiring(netlist)


# NETLIST KIND

def test_core_netlist_under_signoff(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench loop\n* vco_core, extracted by the project\n.subckt vco_core tp tn\n.ends\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert core.simrun.core_netlist() == "extracted"
    netlist.write_text("* The cells of bench loop\n* vco_core\n.subckt vco_core tp tn\n.ends\n")
    assert core.simrun.core_netlist() == "schematic"


def test_core_netlist_of_a_hand_run(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SARFWD_EXTRACTED", "1")
    assert core.simrun.core_netlist() == "extracted"
    monkeypatch.delenv("SARFWD_EXTRACTED")
    assert core.simrun.core_netlist() == "schematic"


def test_core_netlist_fails_without_the_netlist(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(OSError):
        core.simrun.core_netlist()
