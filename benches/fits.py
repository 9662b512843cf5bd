import concurrent.futures
import os
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import divchain  # noqa: E402
import simrun  # noqa: E402
import vco  # noqa: E402
from loop_deck import fit_tuning_curve  # noqa: E402

TARGET_HZ = 6.0e9
FIT_MARGIN = 0.05               # V beyond VL and VH, so the fit covers overshoot of vtune
LOAD_FREQUENCY = 10e6


# OSCILLATOR AND DIVIDER FIT

def fit_points(vdd):
    low, middle, high = vdd / 3, vdd / 2, 2 * vdd / 3
    return [low - FIT_MARGIN, low, (low + middle) / 2, middle, (middle + high) / 2, high, high + FIT_MARGIN]


def fit_oscillator(bench, vdd):
    """Tuning curve at the lock code, step to the next code and the divider chain's delay."""
    code, lock_vtune, lock_kvco = vco.find_lock(bench, TARGET_HZ)
    points = fit_points(vdd)
    neighbour = code + 1 if code < 31 else code - 1
    workers = min(2, int(os.environ.get("SARFWD_JOBS", "2")))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        curve_job = pool.submit(vco.tuning_curve, bench, code, points)
        neighbour_job = pool.submit(vco.tuning_curve, bench, neighbour, [vdd / 2])
        curve, neighbour_curve = curve_job.result(), neighbour_job.result()

    oscillator = fit_tuning_curve(points, curve, code, vcenter=vdd / 2)
    residual = np.max(np.abs(oscillator.frequency(points) - np.asarray(curve)))
    if residual > 5e6:
        raise ValueError(f"cubic misses the tuning curve by {residual / 1e6:.1f} MHz")
    step = (neighbour_curve[0] - oscillator.frequency(vdd / 2)) / (neighbour - code)
    if not step < 0:
        raise ValueError(f"code {neighbour} does not lie below code {code} in frequency")

    chain = divchain.chain_delay(bench, TARGET_HZ)
    if round(chain["ratio"]) != 24:
        raise ValueError(f"divider chain divides by {chain['ratio']}, not 24")
    oscillator = replace(oscillator, fstep=float(-step), delay=float(chain["delay_s"]),
                         ratio=int(round(chain["ratio"])))
    return oscillator, {"lock_code": code, "lock_vtune": lock_vtune, "lock_kvco": lock_kvco}


# VARACTOR LOAD ON VTUNE

def vtune_load(bench, vdd, code, vtune):
    """Capacitance that the core's varactors put on vtune, from an .ac run with the tail off.

    The gate biases come from the bias block itself, because the varactors' load depends
    on where the string's taps put the slices.
    """
    bits = "\n".join(f"Vb{k} b{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(5))
    body = f"""
Vdd vdd 0 {vdd}
Vbias_en bias_en 0 {vdd}
Vtune vtune 0 DC {vtune:.6f} AC 1
Ven en 0 0
{bits}
Xbias vdd 0 bias_en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xcp_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=10u l=3u ng=5
Xdiv1_diode ib_div1 ib_div1 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xdiv2_diode ib_div2 ib_div2 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xobuf_diode ib_obuf ib_obuf 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xcore vdd 0 tp tn vtune b0 b1 b2 b3 b4 ib_tail vg0 vg1 vg2 en vco_core
Xcoil tp tn vdd coil
.ac lin 1 {LOAD_FREQUENCY:g} {LOAD_FREQUENCY:g}
.control
set num_threads=1
run
let load = -imag(i(Vtune)) / (2 * pi * {LOAD_FREQUENCY:g})
print load
.endc
"""
    log = simrun.run(bench, "vtune_load", body)
    capacitance = simrun.measured(log, "load")
    if not 1e-15 < capacitance < 2e-12:
        raise ValueError(f"varactor load on vtune reads {capacitance * 1e15:.1f} fF")
    return capacitance


# FILTER AND HOLD CAPACITANCES
# The kit's capacitors and resistors move with the corner, so the filter's R1, C1 and C2
# and the hold capacitance are read back from .ac runs of the blocks themselves.

FILTER_FREQUENCIES = np.logspace(3, 9, 25)
HOLD_FREQUENCY = 100e6


def filter_admittance(frequencies, r1, c1, c2):
    """Admittance into the pump node of C2 in parallel with R1 in series with C1."""
    omega = 2j * np.pi * np.asarray(frequencies, dtype=float)
    return omega * c2 + omega * c1 / (1 + omega * r1 * c1)


def fit_filter(frequencies, admittance):
    """(R1, C1, C2) from the admittance into the pump node over frequency."""
    from scipy.optimize import least_squares

    frequencies = np.asarray(frequencies, dtype=float)
    admittance = np.asarray(admittance, dtype=complex)
    if frequencies.shape != admittance.shape or frequencies.size < 5:
        raise ValueError(f"{frequencies.size} frequencies against {admittance.size} admittances, need 5 or more")
    if not (np.all(np.isfinite(frequencies)) and np.all(np.isfinite(admittance))):
        raise ValueError("filter admittance is not finite")
    omega = 2 * np.pi * frequencies
    total = admittance[0].imag / omega[0]
    last = admittance[-1].imag / omega[-1]
    if not (total > last > 0):
        raise ValueError(f"filter capacitance reads {total:g} F at {frequencies[0]:g} Hz and {last:g} F "
                         f"at {frequencies[-1]:g} Hz, not a falling positive capacitance")
    # The real part peaks near 1 / (2 pi R1 C1), which gives the start for R1
    peak = frequencies[np.argmax(admittance.real)]
    start = np.log([1 / (2 * np.pi * peak * (total - last)), total - last, last])
    scale = np.abs(admittance)

    def residual(logs):
        error = (filter_admittance(frequencies, *np.exp(logs)) - admittance) / scale
        return np.concatenate([error.real, error.imag])

    solution = least_squares(residual, start, xtol=1e-12, ftol=1e-12)
    r1, c1, c2 = np.exp(solution.x)
    worst = np.max(np.abs(residual(solution.x)))
    if worst > 0.02:
        raise ValueError(f"R1-C1-C2 network misses the filter's admittance by {worst * 100:.1f}%")
    return float(r1), float(c1), float(c2)


def filter_network(bench, vdd):
    """R1, C1 and C2 of the filter block at this corner, from an .ac run with preset off."""
    body = f"""
Vdd vdd 0 {vdd}
Vpreset preset 0 0
Vmid vmid 0 {vdd / 2}
Vdrive drive 0 DC {vdd / 2} AC 1
Vsense drive filter 0
Xfilter vdd 0 filter c1 vmid preset lpf
.ac dec 4 1k 1g
.control
set num_threads=1
run
wrdata filter_admittance.txt i(Vsense)
.endc
"""
    simrun.run(bench, "filter_ac", body)
    data = np.loadtxt(simrun.workdir(bench) / "filter_admittance.txt", ndmin=2)
    if data.shape[1] != 3:
        raise ValueError(f"filter admittance file has {data.shape[1]} columns, expected 3")
    return fit_filter(data[:, 0], data[:, 1] + 1j * data[:, 2])


def hold_capacitance(bench, vdd):
    """Capacitance of the hold node with the sampling switch open (reference low)."""
    body = f"""
Vdd vdd 0 {vdd}
Vpreset preset 0 0
Vmid vmid 0 {vdd / 2}
Vref ref 0 0
Vin in 0 {vdd / 2}
Vdrive out 0 DC {vdd / 2} AC 1
Xhold vdd 0 in ref out vmid preset sh
.ac lin 1 {HOLD_FREQUENCY:g} {HOLD_FREQUENCY:g}
.control
set num_threads=1
run
let hold = -imag(i(Vdrive)) / (2 * pi * {HOLD_FREQUENCY:g})
print hold
.endc
"""
    capacitance = simrun.measured(simrun.run(bench, "hold_ac", body), "hold")
    if not 0.1e-12 < capacitance < 5e-12:
        raise ValueError(f"hold capacitance reads {capacitance * 1e15:.1f} fF")
    return capacitance


# TUNING WINDOW

def switching_points(sweep, output, level):
    """Sense voltages where the output crosses level, in sweep order."""
    sweep = np.asarray(sweep, dtype=float)
    output = np.asarray(output, dtype=float)
    if sweep.shape != output.shape or sweep.size < 2 or not np.all(np.isfinite(output)):
        raise ValueError("comparator sweep is empty, unequal or not finite")
    above = output > level
    changes = np.flatnonzero(above[1:] != above[:-1])
    points = []
    for k in changes:
        fraction = (level - output[k]) / (output[k + 1] - output[k])
        points.append(float(sweep[k] + fraction * (sweep[k + 1] - sweep[k])))
    return points


def single_switch(sweep, output, level, name):
    points = switching_points(sweep, output, level)
    if len(points) != 1:
        raise ValueError(f"{name} switches {len(points)} times in one sweep, expected once")
    return points[0]


def window_thresholds(bench, vdd):
    """Sense voltages at which win_hi and win_lo switch, rising and falling, with vl and vh."""
    sweeps = {"up": (0.2 * vdd, 0.8 * vdd), "down": (0.8 * vdd, 0.2 * vdd)}
    jobs = []
    for name, (start, stop) in sweeps.items():
        step = 0.5e-3 if stop > start else -0.5e-3
        jobs.append((f"window_{name}", f"""
Vdd vdd 0 {vdd}
Vbias_en bias_en 0 {vdd}
Vsense sense 0 {start}
Xbias vdd 0 bias_en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xtail_diode ib_tail ib_tail 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
Xcp_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=10u l=3u ng=5
Xdiv1_diode ib_div1 ib_div1 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xdiv2_diode ib_div2 ib_div2 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xobuf_diode ib_obuf ib_obuf 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xwindow vdd 0 sense vl vh hi lo window
.control
set num_threads=1
dc Vsense {start} {stop} {step}
wrdata window_{name}.txt v(hi) v(lo) v(vl) v(vh)
.endc
""", ()))
    simrun.run_many(bench, jobs)
    result = {}
    for name in sweeps:
        sweep, (hi, lo, vl, vh) = simrun.read_wrdata(simrun.workdir(bench) / f"window_{name}.txt", 4)
        result[f"hi_{name}"] = single_switch(sweep, hi, vdd / 2, f"win_hi sweeping {name}")
        result[f"lo_{name}"] = single_switch(sweep, lo, vdd / 2, f"win_lo sweeping {name}")
        result["vl"], result["vh"] = float(np.mean(vl)), float(np.mean(vh))
    return result
