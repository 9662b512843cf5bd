#!/usr/bin/env python3
import contextlib
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import simrun  # noqa: E402

BENCH = "blocks_check"
WORKERS = 2
PERIOD = 4e-9
SLOW = {"SIGNOFF_CORNER": "slow", "SIGNOFF_PROCESS": "ss", "SIGNOFF_VDD": "1.14",
        "SIGNOFF_TEMP": "125", "SIGNOFF_RES": "wcs", "SIGNOFF_CAP": "wcs"}
FAST = {"SIGNOFF_CORNER": "fast", "SIGNOFF_PROCESS": "ff", "SIGNOFF_VDD": "1.26",
        "SIGNOFF_TEMP": "-40", "SIGNOFF_RES": "bcs", "SIGNOFF_CAP": "bcs"}
PUMP_GATE_FF = (10, 10)
PUMP_AS_DRAWN_FF = (33, 13)  # gates of the pump's 24 um PMOS and 8 um NMOS switches
PWIN_OFFSETS_NS = [0.3, 0.5, 0.7, 1.0]
DEAD_ZONE_OFFSETS_PS = [1, 5, 20]


# PHASE DETECTOR BENCH
# The reference comes through refbuf and fb through a kit inverter pair, as from the divider.
# en is held low for the first cycle and a half to show that the PFD stays off, so the
# measurements use the fourth reference edge, the second one after release.

DETECTOR_MEASURES = """
.meas tran ref_in_high TRIG v(ref_in) VAL='vdd/2' RISE=3 TARG v(ref_in) VAL='vdd/2' FALL=3
.meas tran ref_high TRIG v(ref) VAL='vdd/2' RISE=3 TARG v(ref) VAL='vdd/2' FALL=3
.meas tran ref_rise TRIG v(ref) VAL='0.1*vdd' RISE=3 TARG v(ref) VAL='0.9*vdd' RISE=3
.meas tran ref_fall TRIG v(ref) VAL='0.9*vdd' FALL=3 TARG v(ref) VAL='0.1*vdd' FALL=3
.meas tran ref_delay TRIG v(ref_in) VAL='vdd/2' RISE=3 TARG v(ref) VAL='vdd/2' RISE=3
.meas tran up_disabled MAX v(up) FROM=0.5n TO=5.4n
.meas tran dn_disabled MAX v(dn) FROM=0.5n TO=5.4n
.meas tran up_rise WHEN v(up)='vdd/2' RISE=2
.meas tran up_fall WHEN v(up)='vdd/2' FALL=2
.meas tran upb_fall WHEN v(upb)='vdd/2' FALL=2
.meas tran upb_rise WHEN v(upb)='vdd/2' RISE=2
.meas tran dn_rise WHEN v(dn)='vdd/2' RISE=2
.meas tran dn_fall WHEN v(dn)='vdd/2' FALL=2
.meas tran dnb_fall WHEN v(dnb)='vdd/2' FALL=2
.meas tran dnb_rise WHEN v(dnb)='vdd/2' RISE=2
"""

FLAG_MEASURES = """
.meas tran flag_second FIND v(pe_flag) AT=8.9n
.meas tran flag_third FIND v(pe_flag) AT=12.9n
"""


def detector_deck(fb_delay, pump_gate_ff=PUMP_GATE_FF, measures=DETECTOR_MEASURES, max_step="2p"):
    return f"""
Vdd vdd 0 {{vdd}}
Ven en 0 PWL(0 0 5.5n 0 5.55n {{vdd}})
Vref ref_source 0 PULSE(0 {{vdd}} 1n 200p 200p 1.8n {PERIOD:g})
Rref_source ref_source ref_in 50
Xrefbuf vdd 0 ref_in ref refbuf
Cw_ref_wire ref 0 30f ; 200 um of Metal2 to the PFD, the phase window and the sampling pulse
Csample_ref_gate ref 0 3f ; the sampling pulse cells' inputs
Vfb fb_source 0 PULSE(0 {{vdd}} {1.1e-9 + fb_delay:.6g} 50p 50p 1.95n {PERIOD:g})
Rfb_source fb_source fb_in 50
Xfb_first fb_mid fb_in vdd 0 sg13g2_inv_1
Xfb_second fb fb_mid vdd 0 sg13g2_inv_2
Cw_fb_wire fb 0 15f ; 100 um to the PFD and the phase window
Xpfd vdd 0 ref fb en up upb dn dnb pfd
Cpump_up up 0 {pump_gate_ff[0] + 4}f ; pump switch gate and 25 um of wire
Cpump_upb upb 0 {pump_gate_ff[0] + 4}f
Cpump_dn dn 0 {pump_gate_ff[1] + 4}f
Cpump_dnb dnb 0 {pump_gate_ff[1] + 4}f
Xpwin vdd 0 ref fb pe_flag pwin
Cw_flag_wire pe_flag 0 20f ; to the logic's input
.options method=trap reltol=1e-4
.tran 0.5p 14.5n 0 {max_step}
.meas tran t_ref WHEN v(ref)='vdd/2' RISE=4
.meas tran t_fb WHEN v(fb)='vdd/2' RISE=4
{measures}"""


DETECTOR_KEYS = ("ref_in_high", "ref_high", "ref_rise", "ref_fall", "ref_delay", "t_ref", "t_fb",
                 "up_disabled", "dn_disabled", "up_rise", "up_fall", "upb_fall", "upb_rise",
                 "dn_rise", "dn_fall", "dnb_fall", "dnb_rise")
FLAG_KEYS = ("t_ref", "t_fb", "flag_second", "flag_third")


def detector_runs(jobs, keys=DETECTOR_KEYS, bench=BENCH):
    logs = simrun.run_many(bench, [(name, body, ()) for name, body in jobs], workers=WORKERS)
    return {name: {key: simrun.measured(log, key) for key in keys} for name, log in logs.items()}


def pin_offset(run):
    return run["t_fb"] - run["t_ref"]


def overlap(run):
    return min(run["up_fall"], run["dn_fall"]) - max(run["up_rise"], run["dn_rise"])


def net_width(run):
    return (run["up_fall"] - run["up_rise"]) - (run["dn_fall"] - run["dn_rise"])


def worst_skew(run):
    pairs = [("up_rise", "upb_fall"), ("up_fall", "upb_rise"), ("dn_rise", "dnb_fall"), ("dn_fall", "dnb_rise")]
    return max(abs(run[a] - run[b]) for a, b in pairs)


def flag_level(run, vdd):
    levels = []
    for key in ("flag_second", "flag_third"):
        if run[key] > 0.9 * vdd:
            levels.append(1)
        elif run[key] < 0.1 * vdd:
            levels.append(0)
        else:
            raise simrun.SimulationError(f"pe_flag at {run[key]:.3f} V is neither high nor low")
    if levels[0] != levels[1]:
        raise simrun.SimulationError("pe_flag changed between two cycles at a fixed offset")
    return levels[1]


def report(name, value, digits=1):
    print(f"{name} = {value:.{digits}f}")


# REFBUF AND PFD

def check_detector():
    # Calibrate the skew of the two input paths, then place fb at exact offsets at the pins.
    calibration = detector_runs([("calibration", detector_deck(0.0))])["calibration"]
    skew = pin_offset(calibration)
    jobs = [(f"offset_{ps}ps", detector_deck(ps * 1e-12 - skew)) for ps in [0] + DEAD_ZONE_OFFSETS_PS]
    jobs.append(("pump_as_drawn", detector_deck(-skew, pump_gate_ff=PUMP_AS_DRAWN_FF)))
    runs = detector_runs(jobs)
    locked = runs["offset_0ps"]

    report("refbuf_rise_ps", calibration["ref_rise"] * 1e12)
    report("refbuf_fall_ps", calibration["ref_fall"] * 1e12)
    report("refbuf_delay_ps", calibration["ref_delay"] * 1e12)
    report("refbuf_duty_in_pct", 100 * calibration["ref_in_high"] / PERIOD, 2)
    report("refbuf_duty_out_pct", 100 * calibration["ref_high"] / PERIOD, 2)

    report("pfd_disabled_max_mv", 1e3 * max(calibration["up_disabled"], calibration["dn_disabled"]))
    report("pfd_pin_offset_ps", pin_offset(locked) * 1e12, 2)
    report("pfd_overlap_ps", overlap(locked) * 1e12)
    report("pfd_up_width_ps", (locked["up_fall"] - locked["up_rise"]) * 1e12)
    report("pfd_dn_width_ps", (locked["dn_fall"] - locked["dn_rise"]) * 1e12)
    report("pfd_net_width_0ps", net_width(locked) * 1e12, 2)
    for ps in DEAD_ZONE_OFFSETS_PS:
        run = runs[f"offset_{ps}ps"]
        report(f"pfd_pin_offset_{ps}ps", pin_offset(run) * 1e12, 2)
        report(f"pfd_net_width_{ps}ps", net_width(run) * 1e12, 2)
        report(f"pfd_net_gain_{ps}ps", (net_width(run) - net_width(locked)) / pin_offset(run), 3)
    report("pfd_output_skew_ps", worst_skew(locked) * 1e12)
    report("pfd_output_skew_pump_ps", worst_skew(runs["pump_as_drawn"]) * 1e12)
    report("pfd_overlap_pump_ps", overlap(runs["pump_as_drawn"]) * 1e12)
    report("pfd_net_width_pump_ps", net_width(runs["pump_as_drawn"]) * 1e12, 2)
    return skew


@contextlib.contextmanager
def at_corner(settings):
    """Hand runs inside take the corner's header; simrun reads these variables."""
    saved = {key: os.environ.get(key) for key in settings}
    os.environ.update(settings)
    try:
        yield f"{BENCH}_{settings['SIGNOFF_CORNER']}"
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


def check_detector_slow():
    with at_corner(SLOW) as bench:
        calibration = detector_runs([("calibration", detector_deck(0.0))], bench=bench)["calibration"]
        locked = detector_runs([("offset_0ps", detector_deck(-pin_offset(calibration)))], bench=bench)["offset_0ps"]
    report("pfd_overlap_slow_ps", overlap(locked) * 1e12)
    report("pfd_output_skew_slow_ps", worst_skew(locked) * 1e12)


# PHASE WINDOW

def check_window_flags(vdd, skew):
    jobs = []
    for ns in PWIN_OFFSETS_NS:
        for sign, side in ((1, "late"), (-1, "early")):
            jobs.append((f"pwin_{side}_{ns:g}ns", flag_deck(sign * ns * 1e-9 - skew)))
    runs = detector_runs(jobs, FLAG_KEYS)
    for name, run in runs.items():
        print(f"{name}_flag = {flag_level(run, vdd)}")


def flag_deck(fb_delay):
    return detector_deck(fb_delay, measures=FLAG_MEASURES, max_step="5p")


def window_thresholds(vdd, skew, bench=BENCH, low=0.3e-9, high=1.05e-9, steps=6):
    """Offsets where pe_flag sets with fb late and with fb early, by bisection on fb's delay."""
    bounds = {"late": [low, high], "early": [low, high]}
    signs = {"late": 1, "early": -1}
    for _ in range(steps):
        jobs = [(f"threshold_{side}", flag_deck(signs[side] * 0.5 * sum(bounds[side]) - skew)) for side in bounds]
        runs = detector_runs(jobs, FLAG_KEYS, bench)
        for side, (lower, upper) in bounds.items():
            middle = 0.5 * (lower + upper)
            bounds[side] = [lower, middle] if flag_level(runs[f"threshold_{side}"], vdd) else [middle, upper]
    for side, (lower, upper) in bounds.items():
        if upper >= high or lower <= low:
            raise simrun.SimulationError(f"pe_flag threshold with fb {side} lies outside 0.3 to 1.05 ns")
    return {side: 0.5 * sum(pair) for side, pair in bounds.items()}


# TUNING WINDOW
# sense ramps at 6 mV/us, so the comparators' delay (under 0.1 us at 10 mV of overdrive) moves
# a threshold by under 1 mV. vl and vh come through the bias string's tap resistance.

WINDOW_DECK = """
Vdd vdd 0 {vdd}
Vvl vl_source 0 {vdd/3}
Rvl_tap vl_source vl 9k
Vvh vh_source 0 {2*vdd/3}
Rvh_tap vh_source vh 9k
Vsense sense 0 PWL(0 0.3 100u 0.9 200u 0.3)
Xwindow vdd 0 sense vl vh hi lo window
Cw_hi_wire hi 0 20f ; to the logic's input
Cw_lo_wire lo 0 20f
.options method=trap
.tran 20n 200u 0 50n
.meas tran hi_on FIND v(sense) WHEN v(hi)='vdd/2' RISE=1
.meas tran hi_off FIND v(sense) WHEN v(hi)='vdd/2' FALL=1
.meas tran lo_off FIND v(sense) WHEN v(lo)='vdd/2' FALL=1
.meas tran lo_on FIND v(sense) WHEN v(lo)='vdd/2' RISE=1
.meas tran supply_mid AVG i(Vdd) FROM=45u TO=55u
.meas tran supply_low AVG i(Vdd) FROM=2u TO=8u
.meas tran supply_high AVG i(Vdd) FROM=97u TO=103u
.meas tran hi_top MIN v(hi) FROM=97u TO=103u
.meas tran hi_bottom MAX v(hi) FROM=45u TO=55u
.meas tran lo_top MIN v(lo) FROM=2u TO=8u
.meas tran lo_bottom MAX v(lo) FROM=45u TO=55u
"""


def check_tuning_window(vdd):
    log = simrun.run(BENCH, "window_ramp", WINDOW_DECK)
    value = {key: simrun.measured(log, key) for key in (
        "hi_on", "hi_off", "lo_on", "lo_off", "supply_mid", "supply_low", "supply_high",
        "hi_top", "hi_bottom", "lo_top", "lo_bottom")}
    report("window_hi_on_v", value["hi_on"], 4)
    report("window_hi_off_v", value["hi_off"], 4)
    report("window_hi_hysteresis_mv", 1e3 * (value["hi_on"] - value["hi_off"]))
    report("window_lo_on_v", value["lo_on"], 4)
    report("window_lo_off_v", value["lo_off"], 4)
    report("window_lo_hysteresis_mv", 1e3 * (value["lo_off"] - value["lo_on"]))
    report("window_vh_error_mv", 1e3 * (0.5 * (value["hi_on"] + value["hi_off"]) - 2 * vdd / 3))
    report("window_vl_error_mv", 1e3 * (0.5 * (value["lo_on"] + value["lo_off"]) - vdd / 3))
    report("window_power_mid_uw", -1e6 * vdd * value["supply_mid"])
    report("window_power_max_uw", -1e6 * vdd * min(value["supply_mid"], value["supply_low"], value["supply_high"]))
    report("window_high_level_v", min(value["hi_top"], value["lo_top"]), 3)
    report("window_low_level_mv", 1e3 * max(value["hi_bottom"], value["lo_bottom"]))


def main():
    if simrun.under_signoff():
        simrun.fail("blocks_check is a hand run; it sets its own corners")
    vdd = simrun.corner()["vdd"]
    try:
        skew = check_detector()
        check_window_flags(vdd, skew)
        thresholds = window_thresholds(vdd, skew)
        report("pwin_threshold_late_ps", thresholds["late"] * 1e12, 0)
        report("pwin_threshold_early_ps", thresholds["early"] * 1e12, 0)
        check_tuning_window(vdd)
        check_detector_slow()
        for settings in (SLOW, FAST):
            with at_corner(settings) as bench:
                skew = pin_offset(detector_runs([("calibration", detector_deck(0.0))], bench=bench)["calibration"])
                thresholds = window_thresholds(float(settings["SIGNOFF_VDD"]), skew, bench)
            for side in ("late", "early"):
                report(f"pwin_threshold_{side}_{settings['SIGNOFF_CORNER']}_ps", thresholds[side] * 1e12, 0)
    except (simrun.SimulationError, ValueError, OSError) as error:
        simrun.fail(str(error))


if __name__ == "__main__":
    main()
