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
    """Capacitance that the core's varactors put on vtune, from an .ac run with the tail off."""
    bits = "\n".join(f"Vb{k} b{k} 0 {vdd if (code >> k) & 1 else 0}" for k in range(5))
    body = f"""
Vdd vdd 0 {vdd}
Vtune vtune 0 DC {vtune:.6f} AC 1
Ven en 0 0
Iib vdd ib 100u
Vg0 vg0 0 {14 * vdd / 24:.6f}
Vg1 vg1 0 {19 * vdd / 24:.6f}
Vg2 vg2 0 {vdd:.6f}
{bits}
Xcore vdd 0 tp tn vtune b0 b1 b2 b3 b4 ib vg0 vg1 vg2 en vco_core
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
