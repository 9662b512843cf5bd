import json
import sys
import tomllib
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import coldstart  # noqa: E402
import cosim  # noqa: E402
import fits  # noqa: E402
import loop  # noqa: E402
import pump  # noqa: E402
import simrun  # noqa: E402

BENCH = "model"
TARGET_HZ = 6.0e9
RANGE_LOW_HZ = 5.85e9
RANGE_HIGH_HZ = 6.15e9
DUTIES = (0.4, 0.5, 0.6)
REF_PERIOD = 4e-9
KVCO_GRID = 81
ICP_SCALES = (0.8, 1.2)


# PUMP GAIN AT A TUNING VOLTAGE

def pump_current(pump_fit, vdd, vtune):
    """Mean of the up and down delivered charge gains over 25 to 200 ps at vtune."""
    return fits.loop_gain_current(pump_fit, vdd, vtune)


# BANDS FROM THE FITTED BANK

def kvco_extremes(oscillator, code, vdd):
    """((vtune, Kvco) at the lowest and at the highest Kvco between VL and VH) of one band code."""
    grid = np.linspace(vdd / 3, 2 * vdd / 3, KVCO_GRID)
    slopes = np.asarray(oscillator.kvco(code, grid), dtype=float)
    if not np.all(np.isfinite(slopes)) or slopes.min() <= 0:
        raise ValueError(f"code {code}: Kvco is not positive across the window")
    low, high = int(np.argmin(slopes)), int(np.argmax(slopes))
    return (float(grid[low]), float(slopes[low])), (float(grid[high]), float(slopes[high]))


def covering_bands(oscillator, vdd):
    """One dict per code whose window reaches 5.85 to 6.15 GHz: frequencies at VL, vmid and VH,
    Kvco at VL and VH and the step to the next code at vmid, all from the fitted bank."""
    low, middle, high = vdd / 3, vdd / 2, 2 * vdd / 3
    bands = []
    for code in range(32):
        f_vl, f_vmid, f_vh = (float(oscillator.frequency(code, v)) for v in (low, middle, high))
        if not (f_vh >= RANGE_LOW_HZ and f_vl <= RANGE_HIGH_HZ):
            continue
        # code 31 has no next code, so its step is that of the code above it
        neighbour = code + 1 if code < 31 else code - 1
        step = abs(f_vmid - float(oscillator.frequency(neighbour, middle)))
        bands.append({"code": code, "f_vl_hz": f_vl, "f_vmid_hz": f_vmid, "f_vh_hz": f_vh,
                      "kvco_vl": float(oscillator.kvco(code, low)), "kvco_vh": float(oscillator.kvco(code, high)),
                      "step_hz": step})
    if not bands:
        raise ValueError("no band of the fitted bank covers 5.85 to 6.15 GHz")
    return bands


# LOOP PER BAND, KVCO EXTREME AND DUTY

def loop_cases(oscillator, bands, pump_fit, network, c_hold, loads, vdd, filter_loads=None):
    """One loop.LoopParameters for every covering band, Kvco extreme and reference duty, with
    filter_loads ({point: F}, the pump's output and the hold's input) added to C2."""
    r1, c1, c2, _ = network
    cases = []
    for band in bands:
        for label, (vtune, kvco) in zip(("kmin", "kmax"), kvco_extremes(oscillator, band["code"], vdd)):
            for duty in DUTIES:
                extra = fits.at_vtune(filter_loads, vdd, vtune) if filter_loads else 0.0
                parameters = loop.LoopParameters(
                    icp=pump_current(pump_fit, vdd, vtune), r1=r1, c1=c1, c2=c2 + extra,
                    c_hold=c_hold, c_load=loads[(band["code"], label)], kvco=kvco, duty=duty,
                    sample_delay=pump_fit["sample_open_s"][duty] - duty * REF_PERIOD,
                    sample_width=pump_fit["sample_width_s"][duty], loop_delay=oscillator.delay)
                parameters = fits.with_gate_pair(parameters)
                parameters = replace(parameters, r_switch=fits.hold_switch_ohms(pump_fit, parameters, vdd, vtune))
                cases.append({"code": band["code"], "extreme": label, "vtune": vtune, "duty": duty,
                              "parameters": parameters})
    return cases


LIMITS = ROOT / "signoff" / "sarfwd.limits.toml"


def at_point(corner, limits=LIMITS):
    """True when signoff runs this corner at a temperature other than its own, for the rows with
    at = {temp = ...} (the loop's bandwidth and phase margin at the temperature ends).

    Those rows read only the loop cases, so the cold start is left to the corners themselves. A
    corner that the limits do not name (a hand run, a crossing) is never an at-point, and a named
    corner without a temperature fails.
    """
    if not simrun.under_signoff():
        return False
    corners = {entry["name"]: entry for entry in tomllib.loads(Path(limits).read_text())["corner"]}
    if corner["name"] not in corners:
        return False
    own = corners[corner["name"]].get("temp")
    if own is None:
        raise ValueError(f"corner {corner['name']} has no temperature in {limits}")
    return abs(float(own) - float(corner["temp"])) > 1e-6


def main():
    corner = simrun.corner()
    vdd = corner["vdd"]
    lines = []

    def say(name, value, digits=4):
        lines.append(f"{name} = {value:.{digits}g}" if isinstance(value, float) else f"{name} = {value}")

    try:
        simrun.ensure_built()
        oscillator, bank = fits.bank_oscillator(BENCH, vdd)
        bands = covering_bands(oscillator, vdd)
        pump_fit = pump.loop_fits(vdd)
        network = fits.filter_network(BENCH, vdd)
        c_hold = fits.hold_capacitance(BENCH, vdd)
        # the temperature ends' rows read the loop cases alone (the design review's K5)
        cold_start = not at_point(corner)
        if cold_start:
            thresholds = fits.window_thresholds(BENCH, vdd)
            phase_window = fits.pwin_fit(BENCH, vdd)
        chain = bank["chain"]

        # varactor loads of the loop cases and of the cold start's lock point, in one deck
        points = {(band["code"], label): vtune for band in bands
                  for label, (vtune, _) in zip(("kmin", "kmax"), kvco_extremes(oscillator, band["code"], vdd))}
        lock_code, lock_vtune = cosim.lock_point(oscillator, bank, vdd)
        pairs = [(code, vtune) for (code, _), vtune in points.items()] + [(lock_code, lock_vtune)]
        measured = fits.vtune_loads(BENCH, vdd, pairs)
        loads = {key: measured[(key[0], vtune)] for key, vtune in points.items()}
        filter_loads = fits.filter_node_loads(BENCH, vdd)
        cases = loop_cases(oscillator, bands, pump_fit, network, c_hold, loads, vdd, filter_loads)
        for case in cases:
            case["bw"] = loop.bandwidth(case["parameters"])
            case["pm"] = loop.phase_margin(case["parameters"])
            for scale in ICP_SCALES:
                case[f"bw_icp{scale * 100:.0f}"] = loop.bandwidth(
                    replace(case["parameters"], icp=scale * case["parameters"].icp))

        # COLD START
        # The logic runs the same fits, at the nominal duty, through d_cosim.
        if cold_start:
            model = cosim.assemble_model(oscillator, bank, pump_fit, network, c_hold, thresholds, phase_window,
                                         measured[(int(lock_code), float(lock_vtune))], vdd,
                                         fits.at_vtune(filter_loads, vdd, lock_vtune))
            fit_minutes = simrun.cpu_minutes()
            start, trace, written = coldstart.cold_start(BENCH, model)
            start_minutes = simrun.cpu_minutes() - fit_minutes
    except (simrun.SimulationError, ValueError, KeyError, OSError) as error:
        if isinstance(error, fits.BankFitError):
            print(f"fit_bank_residual_mhz = {error.worst_hz / 1e6:.4g}", flush=True)
        simrun.fail(" ".join(str(error).split()) or type(error).__name__)

    # FITS
    r1, c1, c2, leak = network
    say("fit_r1_kohm", r1 / 1e3)
    say("fit_filter_leak_ns", leak * 1e9)
    say("fit_c1_pf", c1 * 1e12)
    say("fit_c2_pf", c2 * 1e12)
    say("fit_c_hold_pf", c_hold * 1e12)
    for point in ("vl", "vmid", "vh"):
        say(f"fit_filter_load_ff_{point}", filter_loads[point] * 1e15)
    for point in ("vl", "vmid", "vh"):
        say(f"fit_up_ua_{point}", pump_fit["up_a"][point] * 1e6)
        say(f"fit_dn_ua_{point}", pump_fit["dn_a"][point] * 1e6)
    for side in ("up", "dn"):
        small, wide = fits.delivered_gain(pump_fit, side), fits.delivered_gain(pump_fit, side, (1e-9, 1e-9))
        long = fits.long_pulse_gain(pump_fit, side)
        for point in ("vl", "vmid", "vh"):
            say(f"fit_cp_gain_{side}_ua_{point}", small[point] * 1e6)
            say(f"fit_cp_gain_{side}_1ns_ua_{point}", wide[point] * 1e6)
            say(f"fit_cp_gain_{side}_beyond_knee_ua_{point}", long[point] * 1e6)
    say("fit_cp_gain_cover_pct", fits.gain_cover(pump_fit) * 100)
    for level, share in pump_fit["hold_share"].items():
        say(f"hold_share_{level}", share)
    say("fit_overlap_ns", pump_fit["overlap_s"] * 1e9)
    for duty in DUTIES:
        say(f"fit_sample_open_ns_d{duty * 100:.0f}", pump_fit["sample_open_s"][duty] * 1e9)
        say(f"fit_sample_width_ns_d{duty * 100:.0f}", pump_fit["sample_width_s"][duty] * 1e9)
    if cold_start:
        for key, value in thresholds.items():
            say(f"fit_window_{key}_v", value)
    say("fit_bank_residual_mhz", bank["residual_hz"] / 1e6)
    say("fit_bank_full_code", bank["lock_code"])
    say("fit_bank_gain_code", oscillator.gain_code)
    say("fit_bank_gain_code2", oscillator.gain_code2)
    say("fit_bank_p_bit3_per_ghz2", oscillator.p_bit3 * 1e18)
    say("fit_divider_delay_ps", chain["delay_s"] * 1e12)
    say("fit_divider_amplitude_v", bank["tank_amplitude_v"])
    for block, power in chain["block_power_w"].items():
        say(f"power_mw_{block}", power * 1e3)
    for band in bands:
        code = band["code"]
        say(f"fit_f_ghz_c{code}_vl", band["f_vl_hz"] / 1e9)
        say(f"fit_f_ghz_c{code}_vh", band["f_vh_hz"] / 1e9)
        say(f"fit_kvco_mhz_per_v_c{code}_vl", band["kvco_vl"] / 1e6)
        say(f"fit_kvco_mhz_per_v_c{code}_vh", band["kvco_vh"] / 1e6)
        say(f"fit_step_mhz_c{code}", band["step_hz"] / 1e6)

    # LOOP ROWS
    # Each case prints its own named figures and then the judged bw_mhz and pm_deg.
    for case in cases:
        label = f"c{case['code']}_{case['extreme']}_d{case['duty'] * 100:.0f}"
        say(f"kvco_mhz_per_v_{label}", case["parameters"].kvco / 1e6)
        say(f"icp_ua_{label}", case["parameters"].icp * 1e6)
        say(f"switch_ohm_{label}", case["parameters"].r_switch)
        say(f"bw_mhz_{label}", case["bw"] / 1e6)
        say(f"pm_deg_{label}", case["pm"])
        say("bw_mhz", case["bw"] / 1e6)
        say("pm_deg", case["pm"])
    say("bw_mhz_min", min(case["bw"] for case in cases) / 1e6)
    say("bw_mhz_max", max(case["bw"] for case in cases) / 1e6)
    say("pm_deg_min", min(case["pm"] for case in cases))
    # for re-centring Icp: the same cases with every pump gain scaled
    for scale in ICP_SCALES:
        label = f"icp{scale * 100:.0f}"
        say(f"bw_mhz_min_{label}", min(case[f"bw_{label}"] for case in cases) / 1e6)
        say(f"bw_mhz_max_{label}", max(case[f"bw_{label}"] for case in cases) / 1e6)

    # COLD START FITS AND FIGURES
    folder = simrun.workdir(BENCH)
    cases_json = [{**{key: case[key] for key in ("code", "extreme", "vtune", "duty", "bw", "pm", "bw_icp80", "bw_icp120")},
                   "parameters": asdict(case["parameters"])} for case in cases]
    (folder / "model.json").write_text(json.dumps({"corner": corner, "cases": cases_json}, indent=1))
    if cold_start:
        for name in ("fit_lock_vtune_v", "fit_kvco_lock_mhz_per_v", "fit_icp_ua", "fit_mismatch_pct",
                     "fit_overlap_current_pct", "fit_filter_load_ff", "fit_switch_ohm", "fit_sample_delay_ns", "fit_sample_width_ns", "fit_pfd_reset_delay_ns", "fit_pwin_late_ns",
                     "fit_pwin_early_ns", "fit_pwin_flag_delay_ns", "fit_vtune_load_ff"):
            say(name, model.figures[name], 5)
        for name, value in start.items():
            say(name, value)
        say("start_cpu_minutes", start_minutes, 3)
        coldstart.save_trace(trace, folder / "start_trace.npz", written)
        (folder / "start.json").write_text(json.dumps({"corner": corner["name"], **start, **model.figures}, indent=1))
        lines.append(f"note: cold start on {corner['name']} from 0 V, CONTROL written with enable, track_enable and "
                     f"the untrimmed pump; every block behavioural with this bench's fits, the logic through d_cosim")
    else:
        lines.append(f"note: {corner['name']} at {corner['temp']:g} C runs the loop cases alone; the cold start "
                     f"binds at the corners themselves")
    say("cpu_minutes", simrun.cpu_minutes(), 3)
    print("\n".join(lines))


if __name__ == "__main__":
    main()
