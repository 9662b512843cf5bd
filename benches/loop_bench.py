import json
import os
import sys
import time
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fits  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import pump  # noqa: E402
import simrun  # noqa: E402
from fits import TARGET_HZ, fit_oscillator, vtune_load  # noqa: E402
from loop_deck import REF_EDGE, REF_PERIOD, REF_START, SAVED, SWAPPABLE, Settling, deck  # noqa: E402
from settling import (BAND, WINDOW, agreement, charge_gain, distinct_times, drift, loop_charges,  # noqa: E402
                      overshoot, phase_errors, settling_time)

BENCH = "loop"
START_ERROR = 300e-12           # fb late, so the pump starts with up pulses
# After the overshoot the transistor loop relaxes to its static error with about 245 ns at
# typical. Stopped 20 cycles after the offsets enter the 20 ps band (at 566 ns) the run reads
# a residual of 19.9 ps and a ripple of 4.6 ps against 8.9 and 0.9 ps at 0.9 us, far beyond the
# ripple, so the run keeps its length.
STOP = 0.9e-6
CALIBRATION_STOP = 6e-9
FLAT_LIMIT = 2e-12              # s of drift across the last 20 offsets
# A hand run can place the lock at a tuning voltage of its own with SARFWD_LOOP_VTUNE (V). The
# fitted band's curve is then moved in frequency so that it meets 6.0 GHz there, as a bank
# landing between two codes would. Adjacent codes lock about 0.25 V apart, so no code may
# lock near vmid, where the hold switch is weakest. Sign-off never reads it.
LOCK_VTUNE_VARIABLE = "SARFWD_LOOP_VTUNE"


def hand_lock_vtune(vdd):
    """The lock vtune of a hand run, or None; raises under signoff or on a value outside VL to VH."""
    text = os.environ.get(LOCK_VTUNE_VARIABLE, "")
    if not text:
        return None
    if simrun.under_signoff():
        raise simrun.SimulationError(f"{LOCK_VTUNE_VARIABLE} applies to hand runs only")
    try:
        vtune = float(text)
    except ValueError:
        raise simrun.SimulationError(f"{LOCK_VTUNE_VARIABLE}: {text!r} is no voltage") from None
    if not vdd / 3 <= vtune <= 2 * vdd / 3:
        raise simrun.SimulationError(f"{LOCK_VTUNE_VARIABLE}: {vtune:g} V lies outside VL to VH")
    return vtune


def moved_to_lock_at(oscillator, vtune):
    """oscillator with its curve moved in frequency so that it meets 6.0 GHz at vtune."""
    return replace(oscillator, f0=oscillator.f0 + TARGET_HZ - float(oscillator.frequency(vtune)))


# SETTLING RUN

def run_settling(settling, name):
    data = f"{name}.dat"
    simrun.run(BENCH, name, deck(settling, data_file=data))
    time_axis, values = simrun.read_wrdata(simrun.workdir(BENCH) / data, len(SAVED))
    time_axis, *values = distinct_times(time_axis, *values)
    return time_axis, dict(zip(SAVED, values))


def calibrate(settling, name="calibrate"):
    """Measure the refbuf delay with a short run, so the first fb edge lands where intended."""
    short = replace(settling, stop=CALIBRATION_STOP)
    time_axis, waves = run_settling(short, name)
    first_ref = measure.crossings(time_axis, waves["ref"], settling.vdd / 2)[0]
    return replace(settling, ref_delay=float(first_ref - REF_START - REF_EDGE / 2))


def analyse(time_axis, waves, vdd):
    edges, offsets = phase_errors(time_axis, waves["ref"], waves["fb"], vdd)
    if edges.size < 100:
        raise ValueError(f"only {edges.size} ref edges paired with fb edges")
    residual, ripple = measure.settled_window(offsets, WINDOW)
    change = drift(offsets, WINDOW)
    if abs(change) > FLAT_LIMIT:
        raise ValueError(f"last {WINDOW} offsets still drift by {change * 1e12:.2f} ps, run is too short")
    last = time_axis > time_axis[-1] - WINDOW * REF_PERIOD
    return edges, offsets, {
        "residual_ps": residual * 1e12,
        "ripple_ps": ripple * 1e12,
        "start_error_ps": offsets[0] * 1e12,
        # settling is counted towards the loop's own static error, which lock_corners judges
        "settle_ns": settling_time(edges, offsets - np.mean(offsets[-WINDOW:]), BAND) * 1e9,
        "overshoot_pct": overshoot(offsets) * 100,
        "drift_ps": change * 1e12,
        "final_vtune_v": float(np.mean(waves["vtune"][last])),
        "final_c1_v": float(np.mean(waves["c1"][last])),
    }


def model_runs(settling, vdd, offsets):
    """The model's own settling from the same step: the behavioural ngspice loop with the blocks
    fitted at this corner, and the sampled loop of loop.py. Returns their trajectories and fits."""
    pump_fit = pump.loop_fits(vdd, duties=(pump.NOMINAL_DUTY,), vtune=settling.vstart)
    network = fits.filter_network(BENCH, vdd)
    c_hold = fits.hold_capacitance(BENCH, vdd)
    vstart = settling.vstart
    filter_load = fits.filter_node_load(BENCH, vdd, vstart)
    behavioural = replace(settling, transistor=(), block_parameters=fits.behavioural_parameters(
        pump_fit, network, c_hold, vdd, vstart, filter_load, settling.vtune_load))
    behavioural = calibrate(behavioural, "calibrate_model")
    time_axis, waves = run_settling(behavioural, "model_settling")
    _, model_offsets = phase_errors(time_axis, waves["ref"], waves["fb"], vdd)

    r1, c1, c2, _ = network
    parameters = loop.LoopParameters(
        icp=fits.loop_gain_current(pump_fit, vdd, vstart),
        r1=r1, c1=c1, c2=c2 + filter_load, c_hold=c_hold, c_load=settling.vtune_load,
        kvco=float(settling.oscillator.kvco(vstart)), duty=0.5,
        sample_delay=pump_fit["sample_open_s"][0.5] - 0.5 * REF_PERIOD,
        sample_width=pump_fit["sample_width_s"][0.5], loop_delay=settling.oscillator.delay)
    parameters = replace(parameters, r_switch=fits.hold_switch_ohms(pump_fit, parameters, vdd, vstart))
    linear = loop.step_response(parameters, offsets[0], offsets.size)
    return model_offsets, linear, parameters, pump_fit


def main():
    corner = simrun.corner()
    vdd = corner["vdd"]
    started = time.time()
    try:
        simrun.ensure_built()
        chosen = hand_lock_vtune(vdd)
        oscillator, lock = fit_oscillator(BENCH, vdd)
        fitted_f0 = oscillator.f0
        if chosen is not None:
            oscillator = moved_to_lock_at(oscillator, chosen)
        vstart = oscillator.vtune_for(TARGET_HZ)
        load = vtune_load(BENCH, vdd, oscillator.code, vstart)
        settling = Settling(oscillator=oscillator, vstart=vstart, start_error=START_ERROR, stop=STOP,
                            vdd=vdd, transistor=SWAPPABLE, vtune_load=load,
                            vtune_load_basis="varactors of vco_core, .ac at the lock vtune with the tail off")
        settling = calibrate(settling)
        fitted = time.time()
        time_axis, waves = run_settling(settling, "settling")
        edges, offsets, figures = analyse(time_axis, waves, vdd)
        settled = time.time()
        model_offsets, linear, parameters, pump_fit = model_runs(settling, vdd, offsets)
        behavioural_agreement = 100 * agreement(offsets, model_offsets)
        sampled_agreement = 100 * agreement(offsets, linear)
        figures["agreement_behavioural_pct"] = behavioural_agreement
        figures["agreement_sampled_pct"] = sampled_agreement

        # The transistor loop settles to its own static error, about which it is taken as linear,
        # so the fit starts from the first offset and ends at the mean of the last offsets.
        static = float(np.mean(offsets[-WINDOW:]))
        factor, misfit = loop.fit_gain_factor(parameters, offsets, static)
        figures["fit_static_error_ps"] = static * 1e12
        figures["fit_loop_gain_factor"] = factor
        figures["fit_loop_gain_miss_pct"] = misfit * 100
        figures["model_bw_mhz"] = loop.bandwidth(parameters) / 1e6
        figures["bw_fit_mhz"] = loop.bandwidth(replace(parameters, icp=factor * parameters.icp)) / 1e6
        for scale in (0.8, 1.2):
            figures[f"bw_fit_mhz_icp{scale * 100:.0f}"] = loop.bandwidth(
                replace(parameters, icp=scale * factor * parameters.icp)) / 1e6
        figures["model_icp_ua"] = parameters.icp * 1e6
        figures["fit_icp_ua"] = factor * parameters.icp * 1e6

        # The pump's charge each cycle in the settling run, from the fitted capacitances. The two
        # sides are taken about the loop's static error, because a loop that settles at +48 ps
        # never sees an early cycle.
        charges = loop_charges(time_axis, waves, edges, (parameters.c1, parameters.c2, parameters.c_node))
        up, down, zero = charge_gain(offsets - static, charges)
        figures["settling_gain_up_ua"] = up * 1e6
        figures["settling_gain_dn_ua"] = down * 1e6
        figures["settling_zero_charge_fc"] = zero * 1e15
        figures["pump_gain_up_ua"] = fits.at_vtune(fits.delivered_gain(pump_fit, "up"), vdd, settling.vstart) * 1e6
        figures["pump_gain_dn_ua"] = fits.at_vtune(fits.delivered_gain(pump_fit, "dn"), vdd, settling.vstart) * 1e6
        figures["pump_dc_up_ua"] = fits.at_vtune(pump_fit["up_a"], vdd, settling.vstart) * 1e6
        figures["pump_dc_dn_ua"] = fits.at_vtune(pump_fit["dn_a"], vdd, settling.vstart) * 1e6
    except (simrun.SimulationError, ValueError, KeyError) as error:
        simrun.fail(str(error))
    finished = time.time()

    folder = simrun.workdir(BENCH)
    count = min(offsets.size, model_offsets.size)
    np.savetxt(folder / "offsets.csv",
               np.column_stack([edges[:count], offsets[:count], model_offsets[:count], linear[:count]]),
               delimiter=",", header="ref_edge_s,offset_s,model_offset_s,linear_offset_s", comments="")
    (folder / "settling.json").write_text(json.dumps({
        "corner": corner["name"], "netlist": f"schematic blocks, oscillator fitted to the {simrun.core_netlist()} core",
        "transistor": list(SWAPPABLE), "behavioural": ["oscillator", "dividers"],
        "start_error_s": START_ERROR, "stop_s": STOP, "lock_vtune_v": vstart, "model": asdict(parameters),
        **figures}, indent=1))

    for key, value in figures.items():
        print(f"{key} = {value:.4g}")
    # every model's agreement is judged under the one name
    print(f"agreement_pct = {behavioural_agreement:.4g}")
    print(f"agreement_pct = {sampled_agreement:.4g}")
    print(f"fit_code = {oscillator.code}")
    print(f"fit_f0_ghz = {oscillator.f0 / 1e9:.5f}")
    print(f"fit_vcenter_v = {oscillator.vcenter:.4f}")
    print(f"fit_k1_mhz_per_v = {oscillator.k1 / 1e6:.2f}")
    print(f"fit_k2_mhz_per_v2 = {oscillator.k2 / 1e6:.2f}")
    print(f"fit_k3_mhz_per_v3 = {oscillator.k3 / 1e6:.2f}")
    print(f"fit_kvco_lock_mhz_per_v = {float(oscillator.kvco(vstart)) / 1e6:.2f}")
    print(f"fit_fstep_mhz = {oscillator.fstep / 1e6:.2f}")
    print(f"fit_delay_ps = {oscillator.delay * 1e12:.1f}")
    print(f"fit_ratio = {oscillator.ratio}")
    print(f"fit_vtune_load_ff = {load * 1e15:.1f}")
    print(f"fit_divider_amplitude_v = {lock['tank_amplitude_v']:.3f}")
    print(f"lock_vtune_v = {vstart:.4f}")
    print(f"vco_lock_vtune_v = {lock['lock_vtune']:.4f}")
    print(f"vco_lock_kvco_mhz_per_v = {lock['lock_kvco'] / 1e6:.2f}")
    print(f"fit_minutes = {(fitted - started) / 60:.2f}")
    print(f"settling_minutes = {(settled - fitted) / 60:.2f}")
    print(f"model_minutes = {(finished - settled) / 60:.2f}")
    print(f"note: settling run on {corner['name']}, transistor {' '.join(SWAPPABLE)}, behavioural "
          f"oscillator and dividers, fb starts {START_ERROR * 1e12:.0f} ps late; the model's run has "
          f"every block behavioural with the fits of the same corner")
    if chosen is not None:
        print(f"note: hand run with the band's curve moved by {(oscillator.f0 - fitted_f0) / 1e6:.2f} MHz "
              f"to lock at {chosen:g} V ({LOCK_VTUNE_VARIABLE})")
    print(f"cpu_minutes = {simrun.cpu_minutes():.3f}")


if __name__ == "__main__":
    main()
