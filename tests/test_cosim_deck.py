import re
import subprocess
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import cosim
from cosim_deck import (BEHAVIOURAL_LIBRARY, COLUMNS, REF_DELAY, LogicRun, deck, nominal_model, phase_error,
                        schedule)
from loop_deck import BankOscillator

ROOT = Path(__file__).resolve().parents[1]


# BANK OSCILLATOR

def simple_bank(**changes):
    """1/f^2 of 2.5e-20 s^2 at code 0 and 0.6 V, 1e-22 more per code, -1e-21 per volt."""
    values = dict(p0=2.5e-20, p1=1e-22, p2=0.0, vcenter=0.6, q1=-1e-21, vlow=0.4, vhigh=0.8)
    values.update(changes)
    return BankOscillator(**values)


def test_frequency_follows_the_hand_computed_bank():
    bank = simple_bank()
    assert bank.frequency(0, 0.6) == pytest.approx(6.3245553e9, rel=1e-7)     # 1/sqrt(2.5e-20)
    assert bank.frequency(10, 0.6) == pytest.approx(6.2017367e9, rel=1e-7)    # 1/sqrt(2.6e-20)
    assert bank.frequency(10, 0.7) == pytest.approx(6.2136977e9, rel=1e-7)    # 1/sqrt(2.59e-20)
    assert bank.frequency(11, 0.6) < bank.frequency(10, 0.6)
    # a factor of 2 in p1 takes code 10 to 1/sqrt(2.7e-20)
    assert simple_bank(p1=2e-22).frequency(10, 0.6) == pytest.approx(6.0858062e9, rel=1e-7)


def test_tuning_continues_along_its_own_slopes():
    bank = simple_bank(slope_low=-0.5e-21)
    # Q(0.4) = 2e-22, and 0.1 V lower at -0.5e-21 per volt adds 0.5e-22
    assert bank.frequency(10, 0.3) == pytest.approx(6.1721340e9, rel=1e-7)
    assert bank.kvco(10, 0.3) == pytest.approx(0.5 * 0.5e-21 * (2.6e-20 + 2.5e-22) ** -1.5, rel=1e-9)
    # without a slope of its own the cubic's end tangent carries on
    tangent = simple_bank(q2=1e-22)
    assert tangent.slope_high == pytest.approx(-1e-21 + 2 * 1e-22 * 0.2)
    assert tangent.tuning(0.9)[1] == pytest.approx(tangent.tuning(0.8)[1], rel=1e-12)


def test_kvco_is_the_slope_of_the_frequency():
    bank = simple_bank(q2=2e-22, q3=-1e-21)
    assert simple_bank().kvco(10, 0.7) == pytest.approx(1.1995555e8, rel=1e-6)   # 0.5 q1 (2.59e-20)^-1.5
    for code, vtune in ((0, 0.45), (16, 0.6), (31, 0.78)):
        slope = (bank.frequency(code, vtune + 1e-6) - bank.frequency(code, vtune - 1e-6)) / 2e-6
        assert bank.kvco(code, vtune) == pytest.approx(slope, rel=1e-5)
    assert np.all(bank.kvco(10, np.linspace(0.2, 1.0, 9)) > 0)


def test_swing_scales_q_with_the_code_away_from_the_reference():
    bank = simple_bank(gain_code=0.01, code_ref=10)
    # code 20: 1/f^2 = 2.5e-20 + 20e-22 + 1.1 * (-1e-22) at 0.7 V
    assert bank.frequency(20, 0.7) == pytest.approx((2.7e-20 - 1.1e-22) ** -0.5, rel=1e-9)
    assert bank.frequency(10, 0.7) == pytest.approx(simple_bank().frequency(10, 0.7), rel=1e-12)
    assert bank.frequency(0, 0.7) == pytest.approx((2.5e-20 - 0.9e-22) ** -0.5, rel=1e-9)
    for code in (0, 20, 31):
        slope = (bank.frequency(code, 0.7 + 1e-6) - bank.frequency(code, 0.7 - 1e-6)) / 2e-6
        assert bank.kvco(code, 0.7) == pytest.approx(slope, rel=1e-5)


def test_second_swing_term_bends_the_swing_with_the_code():
    bank = simple_bank(gain_code=0.01, gain_code2=-5e-4, code_ref=10)
    # code 20: swing 1 + 0.1 - 0.05 = 1.05, so 1/f^2 = 2.7e-20 - 1.05e-22 at 0.7 V
    assert bank.frequency(20, 0.7) == pytest.approx((2.7e-20 - 1.05e-22) ** -0.5, rel=1e-9)
    # code 0: swing 1 - 0.1 - 0.05 = 0.85
    assert bank.frequency(0, 0.7) == pytest.approx((2.5e-20 - 0.85e-22) ** -0.5, rel=1e-9)
    assert bank.frequency(10, 0.7) == pytest.approx(simple_bank().frequency(10, 0.7), rel=1e-12)
    for code in (0, 20, 31):
        slope = (bank.frequency(code, 0.7 + 1e-6) - bank.frequency(code, 0.7 - 1e-6)) / 2e-6
        assert bank.kvco(code, 0.7) == pytest.approx(slope, rel=1e-5)


def test_bit_3_weight_moves_the_codes_that_set_it():
    bank = simple_bank(p_bit3=1e-22, p_msb=-2e-22)
    assert bank.centre(7) == pytest.approx(2.5e-20 + 7e-22)
    assert bank.centre(8) == pytest.approx(2.5e-20 + 9e-22)
    assert bank.centre(16) == pytest.approx(2.5e-20 + 14e-22)
    assert bank.centre(27) == pytest.approx(2.5e-20 + 27e-22 - 1e-22)
    assert bank.frequency(8, 0.6) == pytest.approx(2.59e-20 ** -0.5, rel=1e-9)


def test_temperature_moves_the_centre_and_the_swing_apart():
    bank = simple_bank(tcf1=0.02, tck1=0.5)
    centre, swing = 6.2017367e9, 6.2136977e9 - 6.2017367e9
    assert bank.frequency(10, 0.6, temp_v=1.0) == pytest.approx(1.02 * centre, rel=1e-7)
    assert bank.frequency(10, 0.7, temp_v=1.0) == pytest.approx(1.02 * centre + 1.5 * swing, rel=1e-7)
    assert bank.frequency(10, 0.7, temp_v=-1.0) == pytest.approx(0.98 * centre + 0.5 * swing, rel=1e-7)
    assert bank.kvco(10, 0.7, temp_v=1.0) == pytest.approx(1.5 * bank.kvco(10, 0.7), rel=1e-9)


def test_vtune_for_inverts_the_frequency():
    assert simple_bank().vtune_for(10, 6.2136977e9) == pytest.approx(0.7, abs=1e-6)
    bank = simple_bank(q2=2e-22)
    target = float(bank.frequency(12, 0.55))
    assert bank.vtune_for(12, target) == pytest.approx(0.55, abs=1e-9)
    with pytest.raises(ValueError):
        bank.vtune_for(12, 6.4e9)
    with pytest.raises(ValueError):
        simple_bank(vlow=0.8, vhigh=0.4)


def test_model_card_names_the_bank_form():
    card = simple_bank(delay=0.5e-9).model_card(0.75)
    assert card.startswith(".model vco_bank vco bank=1 ")
    values = dict(re.findall(r"(\w+)=([-+.\deE]+)", card))
    assert float(values["p1"]) == pytest.approx(1e-22)
    assert float(values["slope_low"]) == pytest.approx(-1e-21)
    assert float(values["delay"]) == pytest.approx(0.5e-9)
    assert float(values["phase0"]) == pytest.approx(0.75)
    card = simple_bank(gain_code2=-5e-4, p_bit3=1e-23).model_card(0.75)
    values = dict(re.findall(r"(\w+)=([-+.\deE]+)", card))
    assert (float(values["gain_code2"]), float(values["p_bit3"])) == pytest.approx((-5e-4, 1e-23))


def test_verilog_a_bank_matches_the_python_bank(tmp_path):
    subprocess.run(["openvaf", str(ROOT / "model" / "vco.va"), "-o", str(tmp_path / "vco.osdi")], check=True,
                   capture_output=True)
    bank = simple_bank(q2=2e-22, q3=-1e-21, tcf1=0.02, tck1=0.3, delay=0.5e-9, gain_code=0.01, code_ref=20,
                       gain_code2=2e-3, p_bit3=5e-23, p_msb=-3e-23)
    # code 13 (b0, b2, b3) at 0.7 V and 77 C, fb released at 20 ns; the second swing term and bit 3's
    # weight move it by 1.3 and 5.9 MHz
    assert abs(bank.frequency(13, 0.7, 0.5) - replace(bank, gain_code2=0.0).frequency(13, 0.7, 0.5)) > 1e6
    assert abs(bank.frequency(13, 0.7, 0.5) - replace(bank, p_bit3=0.0).frequency(13, 0.7, 0.5)) > 1e6
    expected = float(bank.frequency(13, 0.7, temp_v=0.5)) / 24
    (tmp_path / "check.sp").write_text(f"""bank check
.control
pre_osdi {tmp_path / 'vco.osdi'}
.endc
Vdd vdd 0 1.2
Vtune vtune 0 0.7
Vtemp temp 0 0.5
Vb0 b0 0 1.2
Vb1 b1 0 0
Vb2 b2 0 1.2
Vb3 b3 0 1.2
Vb4 b4 0 0
Vdiv_en div_en 0 PWL(0 0 20n 0 20.05n 1.2)
Nvco vtune temp b0 b1 b2 b3 b4 vdd 0 fb phase freq div_en vco_bank
{bank.model_card(0.75)}
.tran 10p 120n 0 1n
.control
set num_threads=1
run
meas tran quiet max v(fb) from=0 to=19n
meas tran first when v(fb)=0.6 rise=2
meas tran last when v(fb)=0.6 rise=22
print 20 / (last - first)
.endc
.end
""")
    log = subprocess.run(["ngspice", "-b", "check.sp"], cwd=tmp_path, capture_output=True, text=True).stdout
    found = [line for line in log.splitlines() if line.startswith("20 / (last - first)")]
    assert found, log[-2000:]
    assert float(found[0].split("=")[1]) == pytest.approx(expected, rel=2e-5)
    quiet = [line for line in log.splitlines() if line.startswith("quiet")]
    assert quiet and float(quiet[0].split("=")[1].split()[0]) < 1e-3


# BUS SCHEDULE

def run_with(**changes):
    values = dict(model=nominal_model(), stop=4e-6)
    values.update(changes)
    return LogicRun(**values)


def test_writes_land_on_falling_edges_one_after_the_other():
    run = run_with(writes=[(1.0e-6, 0, 0x29), (1.0e-6, 1, 0x12)])
    first, second = schedule(run)
    assert first["placed"] >= 1.0e-6 and first["placed"] - 1.0e-6 < run.ref_period
    assert (first["placed"] - run.first_rise()) % run.ref_period == pytest.approx(run.ref_period / 2)
    assert first["taken"] == pytest.approx(first["placed"] + run.ref_period / 2)
    # the second write waits for the first one's we to fall
    assert second["cycle"] == first["cycle"] + 2
    assert (first["addr"], first["data"], second["addr"], second["data"]) == (0, 0x29, 1, 0x12)


def test_reads_wait_for_a_sample_inside_their_cycle():
    run = run_with(sample=12e-9, reads=[(1.0e-6, 3)])
    (read,) = schedule(run)
    assert read["placed"] < read["sampled"] < read["placed"] + run.ref_period
    assert read["sampled"] / run.sample == pytest.approx(round(read["sampled"] / run.sample))


def test_schedule_refuses_bad_bus_cycles():
    with pytest.raises(ValueError):
        schedule(run_with(writes=[(1e-6, 16, 0)]))
    with pytest.raises(ValueError):
        schedule(run_with(writes=[(1e-6, 0, 256)]))
    with pytest.raises(ValueError):
        schedule(run_with(reads=[(5e-6, 0)]))
    with pytest.raises(ValueError):
        run_with(sample=6e-9).samples_per_output()


# DECK

def test_deck_holds_the_logic_the_blocks_and_the_sources():
    run = run_with(writes=[(0.1e-6, 0, 0x29)], fb_stopped=[(1e-6, 2e-6)], temperature=[(0, 125), (4e-6, -40)])
    text = deck(run, "logic.dat")
    assert "d_cosim" in text and "ctrl_cosim.so" in text
    for block in ("refbuf_lean", "pfd_behav", "cp_lean", "lpf_lean", "sh_lean", "window_fit", "bias_gated",
                  "pwin_behav", "vco_bank"):
        assert re.search(rf"^X\w+ .* {block}\b|^\.model {block}\b", text, re.M), block
    assert "Vtemp temp 0 PWL(0.000000e+00 0.98 4.000000e-06 -0.67)" in text
    assert "Bfb fb 0" in text and "fb_gate" in text
    step, stop = re.search(r"^\.tran (\S+) (\S+) ", text, re.M).groups()
    assert (float(step), float(stop)) == (run.sample, run.stop)
    assert "interp" in text
    assert "wrdata logic.dat" in text


def test_pump_takes_the_temp_pin_and_its_terms_only_when_fitted():
    pump_line = re.compile(r"^Xcp .* bias_en temp cp_lean (.*)$", re.M)
    plain = pump_line.search(deck(run_with(), "logic.dat"))
    assert plain and "tci" not in plain.group(1)
    model = nominal_model()
    model.block_parameters["cp"].update(tci1=0.146, tci2=-0.0196)
    fitted = pump_line.search(deck(run_with(model=model), "logic.dat"))
    assert fitted and "tci1=0.146 tci2=-0.0196" in fitted.group(1)


def test_every_bridge_and_gate_sets_its_delays():
    text = BEHAVIOURAL_LIBRARY.read_text() + deck(run_with(), "logic.dat")
    models = re.findall(r"^\.model\s+\S+\s+(\w+)\s*\(?(.*(?:\n\+.*)*)", text, re.M)
    assert models
    for kind, body in models:
        if kind in ("adc_bridge", "d_and", "d_or", "d_nand", "d_inverter", "d_buffer", "d_dff"):
            assert "rise_delay=" in body and "fall_delay=" in body, kind
        if kind == "d_dff":
            assert all(f"{name}=" in body for name in ("clk_delay", "set_delay", "reset_delay")), body
        if kind == "dac_bridge":
            assert "t_rise=" in body and "t_fall=" in body, body
        if kind == "d_cosim":
            assert "delay=" in body, body


def test_phase_error_is_positive_when_fb_lags_and_wraps():
    run = run_with()
    time = np.arange(10) * run.ref_period
    reference = (time - run.first_rise() - REF_DELAY) / run.ref_period
    assert phase_error(time, reference - 0.1, run.first_rise(), run.ref_period) == pytest.approx(
        np.full(10, 0.4e-9))
    assert phase_error(time, reference + 0.1, run.first_rise(), run.ref_period) == pytest.approx(
        np.full(10, -0.4e-9))
    assert phase_error(time, reference - 0.6 + 3, run.first_rise(), run.ref_period) == pytest.approx(
        np.full(10, -1.6e-9))


# TRACE READER

def write_trace(path, run, rows=6, drop=None, rdata=None, undefined=0.0, band=14.0):
    time = np.arange(rows) * run.sample
    reference = (time - run.first_rise() - REF_DELAY) / run.ref_period
    values = {"time": time, "v(vtune)": np.full(rows, 0.55), "v(c1)": np.full(rows, 0.54),
              "temp_v": np.full(rows, 0.98), "v(phase)": reference - 0.05, "v(pe_flag)": np.zeros(rows),
              "v(win_hi)": np.zeros(rows), "v(win_lo)": np.full(rows, 1.2), "band": np.full(rows, band),
              "state": np.full(rows, 5.0), "rdata": np.full(rows, 0.0) if rdata is None else rdata,
              "trim": np.full(rows, 2.0), "undefined": np.full(rows, undefined)}
    for name in ("lock", "cal_fail", "bias_en", "vco_en", "div_en", "pfd_en", "preset"):
        values[f"v({name})"] = np.full(rows, 1.2 if name in ("lock", "bias_en", "vco_en", "div_en", "pfd_en") else 0)
    names = [name for name in values if name != drop]
    lines = [" ".join(names)] + [" ".join(f"{values[name][k]:.9e}" for name in names) for k in range(rows)]
    path.write_text("\n".join(lines) + "\n")


def test_trace_reads_a_known_file(tmp_path):
    run = run_with(stop=24e-9, reads=[(5e-9, 3)])
    (read,) = schedule(run)
    rdata = np.zeros(6)
    rdata[int(round(read["sampled"] / run.sample))] = 14
    write_trace(tmp_path / "logic.dat", run, rdata=rdata)
    trace = cosim.read_trace(tmp_path / "logic.dat", run)
    assert list(trace.band) == [14] * 6 and list(trace.state) == [5] * 6 and list(trace.trim) == [2] * 6
    assert trace.temperature == pytest.approx(np.full(6, 125.0))
    assert trace.phase_error == pytest.approx(np.full(6, 0.2e-9))
    assert trace.lock.all() and not trace.cal_fail.any() and trace.win_lo.all() and not trace.win_hi.any()
    assert trace.reads == [(read["placed"], 3, 14)]
    assert (trace.vdd, trace.ref_period) == (1.2, 4e-9)


def test_trace_refuses_a_missing_column_or_file(tmp_path):
    run = run_with(stop=24e-9)
    write_trace(tmp_path / "logic.dat", run, drop="band")
    with pytest.raises(ValueError, match="band"):
        cosim.read_trace(tmp_path / "logic.dat", run)
    with pytest.raises(FileNotFoundError):
        cosim.read_trace(tmp_path / "absent.dat", run)


def test_trace_refuses_garbled_data(tmp_path):
    run = run_with(stop=24e-9)
    path = tmp_path / "logic.dat"
    write_trace(path, run)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:3] + [lines[3].replace("e", "x", 1)] + lines[4:]) + "\n")
    with pytest.raises(ValueError):
        cosim.read_trace(path, run)
    write_trace(path, run, band=14.5)
    with pytest.raises(ValueError, match="band"):
        cosim.read_trace(path, run)
    write_trace(path, replace(run, sample=8e-9))
    with pytest.raises(ValueError, match="apart"):
        cosim.read_trace(path, run)
    path.write_text(lines[0] + "\n")
    with pytest.raises(ValueError):
        cosim.read_trace(path, run)


def test_trace_refuses_an_undefined_logic_output(tmp_path):
    run = run_with(stop=24e-9)
    write_trace(tmp_path / "logic.dat", run, undefined=1.0)
    with pytest.raises(ValueError, match="X"):
        cosim.read_trace(tmp_path / "logic.dat", run)


def test_columns_cover_the_trace():
    assert {"vtune", "c1", "temp_v", "phase", "band", "state", "rdata", "trim", "lock", "undefined"} <= set(COLUMNS)


def test_tran_stop_is_a_whole_number_of_printed_steps():
    # the period of the logic bench's target below code 31, whose stop printed at 7 digits
    # lay 1.04 ps beyond the last step
    period = 4.5518759876e-9
    run = run_with(ref_period=period, sample=period, stop=1960 * period)
    step, stop = re.search(r"^\.tran (\S+) (\S+) ", deck(run, "logic.dat"), re.M).groups()
    assert float(step) == pytest.approx(period, rel=1e-6)
    assert float(stop) / float(step) == pytest.approx(1960, abs=1e-9)
