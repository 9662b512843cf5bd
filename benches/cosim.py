import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import fits  # noqa: E402
import pump  # noqa: E402
import simrun  # noqa: E402
from cosim_deck import (BUSES, COLUMNS, COSIM_LIBRARY, FLAGS, TEMPERATURE_REFERENCE,  # noqa: E402,F401
                        TEMPERATURE_SCALE, LogicRun, Model, Trace, deck, nominal_model, phase_error, schedule)

TARGET_HZ = 6.0e9
LEVEL_TOLERANCE = 0.05          # of a bus's LSB, beyond which a sampled bus is not a whole number


# FITS AT THE CORNER

def fit_model(bench, vdd):
    """Every block of the closed loop fitted at the bench's corner.

    The oscillator covers the bank from the survey codes and the lock code, and the pump,
    filter, hold, PFD and varactor load are taken at the lock code's tuning voltage for 6.0 GHz.
    """
    oscillator, info = fits.bank_oscillator(bench, vdd)
    lock_code, lock_vtune = lock_point(oscillator, info, vdd)
    # the logic runs take the nominal duty alone
    pump_fit = pump.loop_fits(vdd, duties=(pump.NOMINAL_DUTY,), vtune=lock_vtune)
    network = fits.filter_network(bench, vdd)
    c_hold = fits.hold_capacitance(bench, vdd)
    window = fits.window_thresholds(bench, vdd)
    phase_window = fits.pwin_fit(bench, vdd)
    load = fits.vtune_load(bench, vdd, lock_code, lock_vtune)
    filter_load = fits.filter_node_load(bench, vdd, lock_vtune)
    return assemble_model(oscillator, info, pump_fit, network, c_hold, window, phase_window, load, vdd, filter_load)


def lock_point(oscillator, info, vdd):
    """(lock code, vtune for 6.0 GHz on it), vmid where the fitted code misses 6.0 GHz."""
    lock_code = info["lock_code"]
    try:
        lock_vtune = oscillator.vtune_for(lock_code, TARGET_HZ)
    except ValueError:
        lock_vtune = vdd / 2
    return lock_code, lock_vtune


def assemble_model(oscillator, info, pump_fit, network, c_hold, window, phase_window, load, vdd, filter_load=0.0):
    """Model of the closed loop from the block fits of one corner (fit_model's pieces)."""
    lock_code, lock_vtune = lock_point(oscillator, info, vdd)
    parameters = fits.behavioural_parameters(pump_fit, network, c_hold, vdd, lock_vtune, filter_load, load)
    parameters["window"] = {"hi_on": window["hi_up"], "hi_off": window["hi_down"],
                            "lo_on": window["lo_down"], "lo_off": window["lo_up"]}
    parameters["pwin"] = {"late": phase_window["late_s"], "early": phase_window["early_s"],
                          "flop_delay": phase_window["flag_delay_s"]}

    r1, c1, c2, leak = network
    figures = {
        "fit_lock_code": lock_code, "fit_lock_vtune_v": lock_vtune, "fit_bank_residual_mhz": info["residual_hz"] / 1e6,
        "fit_p0_per_ghz2": oscillator.p0 * 1e18, "fit_p1_per_ghz2": oscillator.p1 * 1e18,
        "fit_p2_per_ghz2": oscillator.p2 * 1e18, "fit_p_msb_per_ghz2": oscillator.p_msb * 1e18,
        "fit_p_bit3_per_ghz2": oscillator.p_bit3 * 1e18, "fit_gain_code": oscillator.gain_code,
        "fit_gain_code2": oscillator.gain_code2,
        "fit_q1_per_ghz2_v": oscillator.q1 * 1e18,
        "fit_q2_per_ghz2_v2": oscillator.q2 * 1e18, "fit_q3_per_ghz2_v3": oscillator.q3 * 1e18,
        "fit_slope_low_per_ghz2_v": oscillator.slope_low * 1e18,
        "fit_slope_high_per_ghz2_v": oscillator.slope_high * 1e18,
        "fit_f_code0_vmid_ghz": float(oscillator.frequency(0, vdd / 2)) / 1e9,
        "fit_f_code31_vmid_ghz": float(oscillator.frequency(31, vdd / 2)) / 1e9,
        "fit_kvco_lock_mhz_per_v": float(oscillator.kvco(lock_code, lock_vtune)) / 1e6,
        "fit_divider_delay_ps": oscillator.delay * 1e12, "fit_divider_amplitude_v": info["tank_amplitude_v"],
        "fit_icp_ua": parameters["cp"]["icp"] * 1e6, "fit_mismatch_pct": parameters["cp"]["mismatch"] * 100,
        "fit_overlap_current_pct": parameters["cp"]["overlap"] * 100,
        "fit_r1_kohm": r1 / 1e3, "fit_c1_pf": c1 * 1e12, "fit_c2_pf": c2 * 1e12, "fit_filter_leak_ns": leak * 1e9,
        "fit_c_hold_pf": c_hold * 1e12, "fit_filter_load_ff": filter_load * 1e15, "fit_switch_ohm": parameters["sh"]["r_switch"],
        "fit_sample_delay_ns": parameters["sh"]["delay"] * 1e9, "fit_sample_width_ns": parameters["sh"]["width"] * 1e9,
        "fit_pfd_reset_delay_ns": parameters["pfd"]["reset_delay"] * 1e9,
        "fit_window_hi_on_v": window["hi_up"], "fit_window_hi_off_v": window["hi_down"],
        "fit_window_lo_on_v": window["lo_down"], "fit_window_lo_off_v": window["lo_up"],
        "fit_pwin_late_ns": phase_window["late_s"] * 1e9, "fit_pwin_early_ns": phase_window["early_s"] * 1e9,
        "fit_pwin_flag_delay_ns": phase_window["flag_delay_s"] * 1e9,
        "fit_vtune_load_ff": load * 1e15,
    }
    return Model(oscillator=oscillator, vdd=vdd, block_parameters=parameters, vtune_load=load,
                 vtune_load_basis=f"varactors of vco_core, .ac at code {lock_code} and {lock_vtune:.3f} V, tail off",
                 corner=simrun.corner()["name"], figures=figures)


# TRACE FROM THE RUN'S DATA

def read_columns(path):
    """{name: column} from a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no data from the logic run")
    lines = path.read_text(errors="replace").splitlines()
    if len(lines) < 3:
        raise ValueError(f"{path}: {len(lines)} lines, no samples to read")
    names = [name[2:-1] if name.startswith("v(") and name.endswith(")") else name for name in lines[0].split()]
    try:
        data = np.array([[float(value) for value in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise ValueError(f"{path}: rows do not match the {len(names)} named columns")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a sample is not finite")
    return dict(zip(names, data.T))


def whole_bus(values, name):
    levels = np.round(values)
    if np.any(np.abs(values - levels) > LEVEL_TOLERANCE):
        at = int(np.argmax(np.abs(values - levels)))
        raise ValueError(f"{name} reads {values[at]:.3f} at sample {at}, not a whole number")
    return levels.astype(int)


def read_trace(path, run):
    """Trace of a logic run from its data file; raises on a missing column, a garbled value or
    a logic output at mid-supply, which is X from the logic."""
    columns = read_columns(path)
    missing = [name for name in ["time"] + COLUMNS if name not in columns]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    time = columns["time"]
    if time.size < 2 or np.any(np.diff(time) <= 0) or abs(time[0]) > 1e-15:
        raise ValueError(f"{path}: time does not start at zero and rise")
    if np.max(np.abs(np.diff(time) - run.sample)) > 1e-3 * run.sample:
        raise ValueError(f"{path}: samples are not {run.sample:g} s apart")
    undefined = columns["undefined"]
    if np.any(undefined > 0.5):
        at = int(np.argmax(undefined > 0.5))
        raise ValueError(f"a logic output sits at mid-supply (X) at {time[at] * 1e6:.3f} us")

    vdd = run.model.vdd
    buses = {name: whole_bus(columns[name], name) for name in BUSES}
    flags = {name: columns[name] > vdd / 2 for name in FLAGS + ["pe_flag", "win_hi", "win_lo"]}
    reads = []
    for event in schedule(run):
        if event["kind"] != "read":
            continue
        index = int(round(event["sampled"] / run.sample))
        if index >= time.size:
            raise ValueError(f"read of address {event['addr']} at {event['placed'] * 1e6:.3f} us has no sample")
        reads.append((event["placed"], event["addr"], int(buses["rdata"][index])))
    return Trace(time=time, vtune=columns["vtune"], c1=columns["c1"],
                 temperature=TEMPERATURE_REFERENCE + TEMPERATURE_SCALE * columns["temp_v"],
                 phase_error=phase_error(time, columns["phase"], run.first_rise(), run.ref_period),
                 band=buses["band"], state=buses["state"], rdata=buses["rdata"], trim=buses["trim"],
                 vdd=vdd, ref_period=run.ref_period, reads=reads, **flags)


# RUN

def run_logic(bench, name, run):
    """Run the model's loop with the logic at the bench's corner; returns its Trace."""
    if not COSIM_LIBRARY.is_file():
        raise FileNotFoundError(f"{COSIM_LIBRARY} is missing, build it with make cosim")
    corner_vdd = simrun.corner()["vdd"]
    if abs(run.model.vdd - corner_vdd) > 1e-9:
        raise ValueError(f"model fitted at {run.model.vdd} V, the run's corner is at {corner_vdd} V")
    data = f"{name}.dat"
    path = simrun.workdir(bench) / data
    path.unlink(missing_ok=True)
    simrun.run(bench, name, deck(run, data_file=data))
    return read_trace(path, run)
