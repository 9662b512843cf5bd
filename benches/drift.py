import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import fits  # noqa: E402
import pump  # noqa: E402
import simrun  # noqa: E402
import traces  # noqa: E402
import vco  # noqa: E402

BENCH = "drift"
TARGET_HZ = 6.0e9
REF_PERIOD = 4e-9
NOMINAL_TEMP = 27.0
FIT_TEMPS = (-40.0, 27.0, 125.0)
FIT_RESIDUAL_LIMIT = 3e6        # Hz, as for the bank fit

# RAMP
HOT_TEMP = 125.0
COLD_TEMP = -40.0
RAMP_START = 4e-6               # lock at 125 C comes about 1 us after the enable
RAMP_TIME = 200e-6
HOLD_TIME = 4e-6                # a step asked for at the ramp's end is taken inside it
RAMP_MINBREAK = 20e-12

# REGISTERS
CONTROL, BAND_VALUE = 0, 1
ENABLE, BAND_OVERRIDE, TRACK_ENABLE = 0x01, 0x04, 0x08
UNTRIMMED = 0x20


# START CODE

def lock_vtune(frequency, code, target_hz, low, high):
    """Tuning voltage between low and high where frequency(code, vtune) meets target_hz, or None."""
    f_low, f_high = float(frequency(code, low)), float(frequency(code, high))
    if not (np.isfinite(f_low) and np.isfinite(f_high)) or f_high <= f_low:
        raise ValueError(f"code {code}: frequency does not rise with vtune from {low:.3f} to {high:.3f} V")
    if not f_low <= target_hz <= f_high:
        return None
    for _ in range(60):
        middle = 0.5 * (low + high)
        if float(frequency(code, middle)) < target_hz:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def start_code(frequency, target_hz, vl, vh, codes=range(32)):
    """(code, lock vtune) of the code that locks to target_hz with vtune nearest above VL.

    Cooling raises the tank frequency, so vtune falls from there and must leave the window
    at VL, where drift tracking has to step the bank.
    """
    found = {}
    for code in codes:
        vtune = lock_vtune(frequency, code, target_hz, vl, vh)
        if vtune is not None:
            found[code] = vtune
    if not found:
        raise ValueError(f"no code locks to {target_hz / 1e9:.4f} GHz from {vl:.3f} to {vh:.3f} V")
    code = min(found, key=found.get)
    return code, found[code]


# TEMPERATURE TERMS

def temperature_volts(celsius):
    """The model's temperature input, (T - 27 C) / 100 C in volts."""
    return (float(celsius) - NOMINAL_TEMP) / 100.0


def temperature_label(celsius):
    return f"m{-celsius:g}" if celsius < 0 else f"p{celsius:g}"


def temperature_deck(code, vtunes, vdd, celsius, data_file):
    """The vco bench's transient at another temperature. The .temp line comes after the
    corner header and so replaces its temperature."""
    body = vco.transient_deck(code, vtunes, vdd)
    written = f"vco_tank_c{code}.txt"
    if written not in body:
        raise ValueError(f"the vco transient deck no longer writes {written}")
    return f".temp {celsius:g}\n" + body.replace(written, data_file)


def oscillator_runs(bench, codes, vtunes, vdd, temperatures=FIT_TEMPS):
    """{(celsius, code): [Hz at each vtune]} from transistor transients of core, coil, buffer and divider."""
    jobs = []
    files = {}
    for celsius in temperatures:
        for code in codes:
            name = f"drift_tran_c{code}_{temperature_label(celsius)}"
            files[(celsius, code)] = f"{name}.txt"
            jobs.append((name, temperature_deck(code, vtunes, vdd, celsius, files[(celsius, code)]), ()))
    simrun.run_many(bench, jobs)
    folder = simrun.workdir(bench)
    runs = {}
    for key, name in files.items():
        points, _, _ = vco.measure_transient(folder / name, vtunes, vdd)
        runs[key] = [point["f_hz"] for point in points]
    return runs


def fit_temperature(runs, vtunes, vcenter):
    """(tcf1, tcf2, tck1, tck2, worst miss in Hz) of
    f(T) = fc (1 + tcf1 x + tcf2 x^2) + (f27 - fc) (1 + tck1 x + tck2 x^2), x = (T - 27 C) / 100 C,
    where fc is a code's frequency at vcenter and f27 its frequency at 27 C.

    runs maps (celsius, code) to frequencies at each of vtunes, one of which is vcenter.
    """
    vtunes = np.asarray(vtunes, dtype=float)
    if vtunes.ndim != 1 or vtunes.size < 2 or not np.all(np.isfinite(vtunes)):
        raise ValueError("the fit needs two or more finite tuning voltages")
    centre = np.flatnonzero(np.abs(vtunes - vcenter) < 1e-6)
    if centre.size != 1:
        raise ValueError(f"no tuning point at vcenter {vcenter:.4f} V")
    centre = int(centre[0])
    if not runs:
        raise ValueError("no oscillator runs to fit")
    table = {}
    for (celsius, code), freqs in runs.items():
        freqs = np.asarray(freqs, dtype=float)
        if freqs.shape != vtunes.shape or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
            raise ValueError(f"code {code} at {celsius:g} C: frequencies are missing, garbled or not positive")
        table[(float(celsius), int(code))] = freqs
    codes = sorted({code for _, code in table})
    others = sorted({celsius for celsius, _ in table} - {NOMINAL_TEMP})
    if len(others) < 2:
        raise ValueError(f"runs at {len(others)} temperatures besides 27 C, the quadratic needs two")
    for code in codes:
        for celsius in [NOMINAL_TEMP, *others]:
            if (celsius, code) not in table:
                raise ValueError(f"code {code} has no run at {celsius:g} C")

    # centre frequency
    rows, values = [], []
    for code in codes:
        centre_27 = table[(NOMINAL_TEMP, code)][centre]
        for celsius in others:
            x = temperature_volts(celsius)
            rows.append([x, x * x])
            values.append(table[(celsius, code)][centre] / centre_27 - 1)
    tcf1, tcf2 = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)[0]

    # tuning swing
    rows, values = [], []
    for code in codes:
        nominal = table[(NOMINAL_TEMP, code)]
        swing = nominal - nominal[centre]
        for celsius in others:
            x = temperature_volts(celsius)
            shifted = nominal[centre] * (1 + tcf1 * x + tcf2 * x * x)
            for k in range(vtunes.size):
                if k != centre:
                    rows.append([swing[k] * x, swing[k] * x * x])
                    values.append(table[(celsius, code)][k] - shifted - swing[k])
    if not np.any(np.abs(np.array(rows)) > 0):
        raise ValueError("the tuning points give no swing to fit the gain terms on")
    tck1, tck2 = np.linalg.lstsq(np.array(rows), np.array(values), rcond=None)[0]

    worst = 0.0
    for (celsius, code), freqs in table.items():
        x = temperature_volts(celsius)
        nominal = table[(NOMINAL_TEMP, code)]
        model = nominal[centre] * (1 + tcf1 * x + tcf2 * x * x) + (nominal - nominal[centre]) * (1 + tck1 * x + tck2 * x * x)
        worst = max(worst, float(np.max(np.abs(model - freqs))))
    return float(tcf1), float(tcf2), float(tck1), float(tck2), worst


def pump_runs(vdd, vtune, temperatures):
    """{celsius: (up, dn)} delivered charge gains (A) at vtune, from the gain runs and offsets that
    give the model's pump gain, run at each of temperatures."""
    loads = pump.varactor_load(vdd)
    gains = {}
    for celsius in temperatures:
        runs = pump.gain_runs(vdd, loads, pump.FIT_GAIN_OFFSETS, pump.FIT_GAIN_TIME_STEP, celsius=celsius,
                              name=f"drift_gain_{temperature_label(celsius)}",
                              points=fits.neighbours(fits.WINDOW_POINTS, vdd, vtune))
        fit = {"charge_gain_a": runs}
        gains[celsius] = tuple(fits.at_vtune(fits.delivered_gain(fit, side), vdd, vtune) for side in ("up", "dn"))
    return gains


def fit_pump_temperature(temperatures, up, down):
    """(tci1, tci2, worst relative miss) of g(T) = g27 (1 + tci1 x + tci2 x^2), x = (T - 27 C) / 100 C,
    fitted to the up and down delivered gains over their own values at 27 C.

    temperatures must rise and hold 27 C; up and down are the gains (A) at each.
    """
    celsius = np.asarray(temperatures, dtype=float)
    sides = [np.asarray(side, dtype=float) for side in (up, down)]
    if celsius.ndim != 1 or any(side.shape != celsius.shape for side in sides):
        raise ValueError(f"{celsius.size} temperatures but {sides[0].size} up and {sides[1].size} down gains")
    gains = np.array(sides)
    if not np.all(np.isfinite(celsius)) or np.any(np.diff(celsius) <= 0):
        raise ValueError(f"temperatures {list(celsius)} must rise")
    if not np.all(np.isfinite(gains)) or np.any(gains <= 0):
        raise ValueError("pump gains are missing, garbled or not positive")
    nominal = np.flatnonzero(np.abs(celsius - NOMINAL_TEMP) < 1e-9)
    if nominal.size != 1:
        raise ValueError("no pump run at 27 C")
    if celsius.size - 1 < 2:
        raise ValueError(f"pump runs at {celsius.size - 1} temperatures besides 27 C, the quadratic needs two")

    x = (celsius - NOMINAL_TEMP) / 100.0
    ratios = gains / gains[:, nominal]
    others = np.flatnonzero(np.arange(celsius.size) != nominal[0])
    rows = np.array([[x[k], x[k] ** 2] for _ in range(2) for k in others])
    values = np.concatenate([ratios[side, others] - 1 for side in range(2)])
    tci1, tci2 = np.linalg.lstsq(rows, values, rcond=None)[0]
    model = 1 + tci1 * x + tci2 * x * x
    if np.any(model <= 0):
        raise ValueError("the fitted pump gain is not positive at every run's temperature")
    worst = float(np.max(np.abs(ratios / model - 1)))
    return float(tci1), float(tci2), worst


# CLOSED LOOP OVER THE RAMP

def centre_code(oscillator, target_hz, vmid, low, high):
    """Code that meets target_hz at 27 C with vtune nearest vmid."""
    found = {}
    for code in range(32):
        vtune = lock_vtune(lambda c, v: oscillator.frequency(c, v), code, target_hz, low, high)
        if vtune is not None:
            found[code] = vtune
    if not found:
        raise ValueError(f"no code meets {target_hz / 1e9:.4f} GHz from {low:.3f} to {high:.3f} V")
    return min(found, key=lambda code: abs(found[code] - vmid))


def ramp_run(model, code):
    """Band override at code with tracking, locked at 125 C, then the ramp to -40 C and a hold."""
    period = REF_PERIOD
    control = ENABLE | BAND_OVERRIDE | TRACK_ENABLE | UNTRIMMED
    writes = [(8 * period, BAND_VALUE, code), (11 * period, CONTROL, control)]
    temperature = [(0.0, HOT_TEMP), (RAMP_START, HOT_TEMP), (RAMP_START + RAMP_TIME, COLD_TEMP)]
    # Breakpoints within 20 ps merge, which runs the 200 us about a fifth faster and spreads the
    # phase error by about 6 ps, small against the 0.6 ns window that the ramp is judged by.
    return cosim.LogicRun(model=model, stop=RAMP_START + RAMP_TIME + HOLD_TIME, ref_period=period,
                          writes=writes, temperature=temperature, minbreak=RAMP_MINBREAK), writes[-1][0]


def ramp_figures(trace, enable):
    """Lock time at 125 C and the counts over the ramp and the hold after it; raises when the
    loop is not locked as the ramp starts."""
    if not trace.lock[trace.time <= RAMP_START][-1]:
        raise ValueError(f"not locked at 125 C when the ramp starts at {RAMP_START * 1e6:.1f} us")
    return {
        "lock_us": traces.lock_time(trace, enable) * 1e6,
        "slips": traces.cycle_slips(trace, RAMP_START),
        "searches": traces.searches_started(trace, RAMP_START),
        "lock_drops": traces.lock_drops(trace, RAMP_START),
        "band_steps": traces.band_steps(trace, RAMP_START),
        "band_steps_before_ramp": traces.band_steps(trace, enable, RAMP_START),
        "band_step_sizes": traces.band_step_sizes(trace, RAMP_START),
        "end_code": traces.band_at(trace, trace.time[-1]),
        "vtune_end_v": float(np.mean(trace.vtune[-25:])),
    }


def main():
    corner = simrun.corner()
    vdd = corner["vdd"]
    try:
        simrun.ensure_built()
        model = cosim.fit_model(BENCH, vdd)
        oscillator = model.oscillator
        window = model.block_parameters["window"]
        low, high = float(window["lo_on"]), float(window["hi_on"])

        # temperature terms from the two codes below the 27 C lock code, where the start code lies
        nominal = centre_code(oscillator, TARGET_HZ, vdd / 2, low, high)
        codes = [code for code in (nominal - 2, nominal - 1) if 0 <= code <= 31]
        vtunes = vco.probe_points(vdd)
        runs = oscillator_runs(BENCH, codes, vtunes, vdd)
        tcf1, tcf2, tck1, tck2, worst = fit_temperature(runs, vtunes, oscillator.vcenter)
        if worst > FIT_RESIDUAL_LIMIT:
            raise ValueError(f"the temperature terms miss a transistor run by {worst / 1e6:.2f} MHz")
        oscillator = replace(oscillator, tcf1=tcf1, tcf2=tcf2, tck1=tck1, tck2=tck2)

        # pump terms against the model's own 27 C gain, the corner's fit
        if abs(corner["temp"] - NOMINAL_TEMP) > 1e-9:
            raise ValueError(f"the model's pump gain is fitted at {corner['temp']:g} C, the pump terms need 27 C")
        cp = model.block_parameters["cp"]
        others = [celsius for celsius in FIT_TEMPS if celsius != NOMINAL_TEMP]
        pump_gains = pump_runs(vdd, model.figures["fit_lock_vtune_v"], others)
        pump_gains[NOMINAL_TEMP] = (cp["icp"], cp["icp"] * (1 + cp["mismatch"]))
        temperatures = sorted(pump_gains)
        up, down = zip(*(pump_gains[celsius] for celsius in temperatures))
        tci1, tci2, pump_miss = fit_pump_temperature(temperatures, up, down)
        parameters = {**model.block_parameters, "cp": {**cp, "tci1": tci1, "tci2": tci2}}
        model = replace(model, oscillator=oscillator, block_parameters=parameters)

        hot = temperature_volts(HOT_TEMP)
        code, vtune = start_code(lambda c, v: oscillator.frequency(c, v, hot), TARGET_HZ, low, high)
        run, enable = ramp_run(model, code)
        trace = cosim.run_logic(BENCH, "ramp", run)
        figures = ramp_figures(trace, enable)
    except (simrun.SimulationError, ValueError, OSError) as error:
        simrun.fail(str(error).splitlines()[0])

    print(f"fit_tcf1 = {tcf1:.6g}")
    print(f"fit_tcf2 = {tcf2:.6g}")
    print(f"fit_tck1 = {tck1:.6g}")
    print(f"fit_tck2 = {tck2:.6g}")
    print(f"fit_temp_residual_mhz = {worst / 1e6:.3f}")
    print(f"fit_temp_code_first = {codes[0]}")
    print(f"fit_temp_code_last = {codes[-1]}")
    print(f"fit_tci1 = {tci1:.6g}")
    print(f"fit_tci2 = {tci2:.6g}")
    print(f"fit_pump_residual_pct = {pump_miss * 100:.3f}")
    for celsius in temperatures:
        print(f"fit_pump_gain_{temperature_label(celsius)}_ua = {np.mean(pump_gains[celsius]) * 1e6:.2f}")
    print(f"start_code = {code}")
    print(f"start_vtune_v = {vtune:.4f}")
    print(f"window_low_v = {low:.4f}")
    print(f"lock_us = {figures['lock_us']:.3f}")
    for name in ("slips", "searches", "lock_drops", "band_steps", "band_steps_before_ramp", "end_code"):
        print(f"{name} = {figures[name]}")
    print(f"vtune_end_v = {figures['vtune_end_v']:.4f}")
    print(f"cpu_minutes = {simrun.cpu_minutes():.2f}")
    if figures["band_steps"] == 0:
        simrun.fail(f"no bank step over the ramp, so drift tracking was not exercised (start code {code}, "
                    f"code {traces.band_at(trace, RAMP_START)} when the ramp starts)")


if __name__ == "__main__":
    main()
