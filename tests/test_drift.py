import subprocess
from pathlib import Path

import numpy as np
import pytest

import drift
import pump

VTUNES = [0.4, 0.6, 0.8]
CENTRE = {12: 6.076e9, 13: 6.043e9}
SWING = {12: np.array([-36.2e6, 0.0, 35.8e6]), 13: np.array([-35.8e6, 0.0, 35.6e6])}


def synthetic(tcf1, tcf2, tck1, tck2, temperatures=drift.FIT_TEMPS):
    runs = {}
    for celsius in temperatures:
        x = drift.temperature_volts(celsius)
        for code in CENTRE:
            runs[(celsius, code)] = list(CENTRE[code] * (1 + tcf1 * x + tcf2 * x * x)
                                         + SWING[code] * (1 + tck1 * x + tck2 * x * x))
    return runs


def test_temperature_volts_is_zero_at_27_and_one_per_100_degrees():
    assert drift.temperature_volts(27) == 0
    assert drift.temperature_volts(125) == pytest.approx(0.98)
    assert drift.temperature_volts(-40) == pytest.approx(-0.67)


@pytest.mark.parametrize("terms", [(-1.4e-3, -1.4e-3, -2.6e-2, -8.5e-3), (2.0e-3, 0.5e-3, 3.0e-2, -1.0e-2)])
def test_fit_recovers_the_terms_of_either_sign(terms):
    *found, worst = drift.fit_temperature(synthetic(*terms), VTUNES, 0.6)
    assert found == pytest.approx(terms, rel=1e-6, abs=1e-12)
    assert worst < 1.0


def test_fit_with_a_fourth_temperature_and_a_miss():
    runs = synthetic(-1.4e-3, -1.4e-3, -2.6e-2, -8.5e-3, temperatures=(-40.0, 0.0, 27.0, 125.0))
    runs[(125.0, 13)][0] += 2e6
    *found, worst = drift.fit_temperature(runs, VTUNES, 0.6)
    assert found[0] == pytest.approx(-1.4e-3, rel=1e-6)
    assert 0.5e6 < worst < 2e6


def test_centre_shift_does_not_leak_into_the_gain_terms():
    tcf1, tcf2, tck1, tck2, _ = drift.fit_temperature(synthetic(3e-3, 0.0, 0.0, 0.0), VTUNES, 0.6)
    assert tcf1 == pytest.approx(3e-3, rel=1e-6)
    assert abs(tcf2) < 1e-12 and abs(tck1) < 1e-9 and abs(tck2) < 1e-9


def test_fit_refuses_missing_or_garbled_runs():
    runs = synthetic(-1.4e-3, -1.4e-3, -2.6e-2, -8.5e-3)
    with pytest.raises(ValueError, match="vcenter"):
        drift.fit_temperature(runs, VTUNES, 0.5)
    without = {key: value for key, value in runs.items() if key != (27.0, 13)}
    with pytest.raises(ValueError, match="no run at 27 C"):
        drift.fit_temperature(without, VTUNES, 0.6)
    hot_only = {key: value for key, value in runs.items() if key[0] != -40.0}
    with pytest.raises(ValueError, match="needs two"):
        drift.fit_temperature(hot_only, VTUNES, 0.6)
    garbled = dict(runs)
    garbled[(125.0, 12)] = [6.0e9, float("nan"), 6.1e9]
    with pytest.raises(ValueError, match="garbled"):
        drift.fit_temperature(garbled, VTUNES, 0.6)
    short = dict(runs)
    short[(125.0, 12)] = [6.0e9, 6.1e9]
    with pytest.raises(ValueError, match="garbled"):
        drift.fit_temperature(short, VTUNES, 0.6)
    with pytest.raises(ValueError, match="no oscillator runs"):
        drift.fit_temperature({}, VTUNES, 0.6)


def test_deck_sets_the_temperature_after_the_header_and_its_own_data_file():
    deck = drift.temperature_deck(13, VTUNES, 1.2, -40.0, "drift_tank_c13_m40.txt")
    assert deck.startswith(".temp -40\n")
    assert "wrdata drift_tank_c13_m40.txt" in deck
    assert "vco_tank_c13.txt" not in deck


# PUMP TEMPERATURE TERMS

def pump_gains(tci1, tci2, temperatures=drift.FIT_TEMPS, up=372e-6, down=366e-6):
    scale = [1 + tci1 * drift.temperature_volts(c) + tci2 * drift.temperature_volts(c) ** 2 for c in temperatures]
    return list(temperatures), [up * s for s in scale], [down * s for s in scale]


@pytest.mark.parametrize("terms", [(0.21, -0.035), (-0.12, 0.06)])
def test_pump_fit_recovers_a_known_quadratic(terms):
    tci1, tci2, worst = drift.fit_pump_temperature(*pump_gains(*terms))
    assert (tci1, tci2) == pytest.approx(terms, rel=1e-9)
    assert worst < 1e-12


def test_pump_fit_reports_a_side_that_moves_alone():
    temperatures, up, down = pump_gains(0.21, -0.035)
    down[-1] *= 1.01
    tci1, _, worst = drift.fit_pump_temperature(temperatures, up, down)
    assert tci1 == pytest.approx(0.21, abs=0.01)
    assert 0.003 < worst < 0.01


def test_pump_fit_refuses_a_swapped_or_missing_temperature():
    temperatures, up, down = pump_gains(0.21, -0.035)
    with pytest.raises(ValueError, match="must rise"):
        drift.fit_pump_temperature(temperatures[::-1], up, down)
    with pytest.raises(ValueError, match="needs two"):
        drift.fit_pump_temperature(temperatures[1:], up[1:], down[1:])
    with pytest.raises(ValueError, match="at 27 C"):
        drift.fit_pump_temperature(*pump_gains(0.21, -0.035, temperatures=(-40.0, 0.0, 125.0)))
    with pytest.raises(ValueError, match="temperatures but"):
        drift.fit_pump_temperature(temperatures, up[:2], down)
    with pytest.raises(ValueError, match="garbled"):
        drift.fit_pump_temperature(temperatures, [up[0], float("nan"), up[2]], down)
    with pytest.raises(ValueError, match="garbled"):
        drift.fit_pump_temperature(temperatures, up, [down[0], down[1], 0.0])


def test_pump_runs_set_their_temperature_after_the_header(monkeypatch):
    decks = {}

    def record(bench, jobs):
        decks.update({name: body for name, body, _ in jobs})
        raise RuntimeError("recorded")

    monkeypatch.setattr(pump.simrun, "run_many", record)
    loads = {point: 100e-15 for point in pump.POINTS}
    with pytest.raises(RuntimeError, match="recorded"):
        pump.gain_runs(1.2, loads, pump.FIT_GAIN_OFFSETS, celsius=-40.0, name="drift_gain_m40")
    assert sorted(decks) == [f"drift_gain_m40_{point}" for point in ("vh", "vl", "vmid")]
    for name, body in decks.items():
        assert body.startswith(".temp -40\n")
        assert f"wrdata {name}.txt" in body
    decks.clear()
    with pytest.raises(RuntimeError, match="recorded"):
        pump.gain_runs(1.2, loads)
    assert all(name.startswith("gain_") and ".temp" not in body for name, body in decks.items())


def lean_pump_current(tmp_path, temp_v, **parameters):
    """Current (A) that cp_lean drives into out at 0.6 V with up held on, untrimmed, at temp_v."""
    card = " ".join(f"{key}={value:g}" for key, value in parameters.items())
    library = Path(__file__).resolve().parents[1] / "model" / "blocks_behav.spice"
    (tmp_path / "lean.sp").write_text(f"""lean pump check
.param vdd=1.2
.include "{library}"
Vdd vdd 0 1.2
Vup up 0 1.2
Vdn dn 0 0
Vtrim1 trim1 0 1.2
Ven en 0 1.2
Vtemp temp 0 {temp_v:g}
Vout out 0 0.6
Xcp vdd 0 up 0 dn 0 out ib 0 trim1 en temp cp_lean {card}
.tran 1p 100p
.control
set num_threads=1
run
meas tran current find i(Vout) at=80p
.endc
.end
""")
    log = subprocess.run(["ngspice", "-b", "lean.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    found = [line for line in log.splitlines() if line.startswith("current")]
    assert found, log[-2000:]
    return float(found[0].split("=")[1].split()[0])


def test_lean_pump_scales_with_the_temp_pin(tmp_path):
    # tanh(0.6 / compliance) leaves the current 12 ppm short of icp
    terms = {"icp": 300e-6, "tci1": 0.25, "tci2": 0.1}
    assert lean_pump_current(tmp_path, 0.0, **terms) == pytest.approx(300e-6, rel=1e-4)
    assert lean_pump_current(tmp_path, 0.98, **terms) == pytest.approx(300e-6 * (1 + 0.245 + 0.09604), rel=1e-4)
    assert lean_pump_current(tmp_path, -0.67, **terms) == pytest.approx(300e-6 * (1 - 0.1675 + 0.04489), rel=1e-4)
    assert lean_pump_current(tmp_path, 0.98, icp=300e-6) == pytest.approx(300e-6, rel=1e-4)


# START CODE

def linear_bank(code, vtune):
    """6.105 GHz at code 10 and 0.6 V, 31 MHz lower per code, 190 MHz/V."""
    return 6.105e9 - 31e6 * (code - 10) + 190e6 * (vtune - 0.6)


def test_start_code_has_the_lowest_lock_vtune_in_the_window():
    code, vtune = drift.start_code(linear_bank, 6.0e9, 0.4, 0.8)
    # code 13 needs 0.6 - 12 / 190 = 0.537 V, code 12 needs 0.6 - 43 / 190 = 0.374 V (outside)
    assert code == 13
    assert vtune == pytest.approx(0.6 - 12e6 / 190e6, abs=1e-6)
    # a window that starts lower lets code 12 in
    assert drift.start_code(linear_bank, 6.0e9, 0.37, 0.8) == (12, pytest.approx(0.6 - 43e6 / 190e6, abs=1e-6))


def test_start_code_refuses_a_target_no_code_reaches():
    with pytest.raises(ValueError, match="no code locks"):
        drift.start_code(linear_bank, 7.0e9, 0.4, 0.8)
    with pytest.raises(ValueError, match="does not rise"):
        drift.start_code(lambda code, vtune: 6e9 - 190e6 * vtune, 6.0e9, 0.4, 0.8)
