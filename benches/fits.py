import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import divchain  # noqa: E402
import simrun  # noqa: E402
import vco  # noqa: E402
from loop_deck import Oscillator  # noqa: E402

TARGET_HZ = 6.0e9
LOAD_FREQUENCY = 10e6

# The bias block with diode NMOS in place of the pump, divider and buffer mirrors it feeds
BIAS_WITH_LOADS = """Xbias vdd 0 bias_en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xcp_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=10u l=3u ng=5
Xdiv1_diode ib_div1 ib_div1 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xdiv2_diode ib_div2 ib_div2 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xobuf_diode ib_obuf ib_obuf 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
"""


# OSCILLATOR AND DIVIDER FIT

def oscillator_from_fit(poly, centre, vtunes, code):
    """Behavioural oscillator card from the vco bench's cubic (highest power first) about centre."""
    k3, k2, k1, f0 = (float(value) for value in poly)
    return Oscillator(f0=f0, vcenter=float(centre), k1=k1, k2=k2, k3=k3,
                      vlow=float(min(vtunes)), vhigh=float(max(vtunes)), code=int(code))


def band_oscillator(band, vdd):
    """Behavioural oscillator of one band of vco.band_fits."""
    return oscillator_from_fit(band["poly"]["coefficients"], band["poly"]["centre"], band["vtunes"], band["code"])


def fit_oscillator(bench, vdd):
    """Tuning curve at the lock code, step to the next code and the divider chain's delay.

    The chain is fitted at the least tank amplitude of the lock band, as the core drives it.
    """
    code, lock_vtune, lock_kvco, band = vco.lock_band(bench, TARGET_HZ)
    poly, centre = vco.fit(band, vdd)
    vtunes, _ = vco.curve(band)
    oscillator = oscillator_from_fit(poly, centre, vtunes, code)
    neighbour = code + 1 if code < 31 else code - 1
    neighbour_hz = vco.tuning_curve(bench, neighbour, [vdd / 2])[0]
    step = (neighbour_hz - oscillator.frequency(vdd / 2)) / (neighbour - code)
    if not step < 0:
        raise ValueError(f"code {neighbour} does not lie below code {code} in frequency")

    amplitude = min(point["tank_amplitude_v"] for point in band["points"])
    chain = divchain.chain_delay(bench, TARGET_HZ, amplitude=amplitude)
    if round(chain["ratio"]) != 24:
        raise ValueError(f"divider chain divides by {chain['ratio']}, not 24")
    oscillator = replace(oscillator, fstep=float(-step), delay=float(chain["delay_s"]),
                         ratio=int(round(chain["ratio"])))
    return oscillator, {"lock_code": code, "lock_vtune": lock_vtune, "lock_kvco": lock_kvco,
                        "tank_amplitude_v": amplitude}


# VARACTOR LOAD ON VTUNE

def vtune_loads(bench, vdd, pairs):
    """Capacitance that the core's varactors put on vtune for each (code, vtune), from .ac runs
    with the tail off, all in one deck.

    The gate biases come from the bias block itself, because the varactors' load depends
    on where the string's taps put the slices.
    """
    pairs = [(int(code), float(vtune)) for code, vtune in pairs]
    if not pairs:
        raise ValueError("no band code and tuning voltage to load")
    steps = []
    for index, (code, vtune) in enumerate(pairs):
        steps += [f"alter Vb{k} dc = {vdd if (code >> k) & 1 else 0}" for k in range(5)]
        steps += [f"alter Vtune dc = {vtune:.6f}", "ac lin 1 {0:g} {0:g}".format(LOAD_FREQUENCY),
                  f"let load{index} = -imag(i(Vtune)) / (2 * pi * {LOAD_FREQUENCY:g})", f"print load{index}"]
    bits = "\n".join(f"Vb{k} b{k} 0 0" for k in range(5))
    body = f"""
Vdd vdd 0 {vdd}
Vbias_en bias_en 0 {vdd}
Vtune vtune 0 DC {pairs[0][1]:.6f} AC 1
Ven en 0 0
{bits}
{BIAS_WITH_LOADS}Xcore vdd 0 tp tn vtune b0 b1 b2 b3 b4 ib_tail vg0 vg1 vg2 en vco_core
Xcoil tp tn vdd coil
.control
set num_threads=1
""" + "\n".join(steps) + """
.endc
"""
    log = simrun.run(bench, "vtune_load", body)
    loads = {}
    for index, pair in enumerate(pairs):
        capacitance = simrun.measured(log, f"load{index}")
        if not 1e-15 < capacitance < 2e-12:
            raise ValueError(f"varactor load on vtune reads {capacitance * 1e15:.1f} fF at code {pair[0]}, "
                             f"{pair[1]:.3f} V")
        loads[pair] = capacitance
    return loads


def vtune_load(bench, vdd, code, vtune):
    """Varactor load on vtune at one band code and tuning voltage."""
    return vtune_loads(bench, vdd, [(code, vtune)])[(int(code), float(vtune))]


# FILTER AND HOLD CAPACITANCES
# The kit's capacitors and resistors move with the corner, so the filter's R1, C1 and C2
# and the hold capacitance are read back from .ac runs of the blocks themselves.

FILTER_FREQUENCIES = np.logspace(3, 9, 25)
HOLD_FREQUENCY = 100e6


def filter_admittance(frequencies, r1, c1, c2, leak=0.0):
    """Admittance into the pump node of C2 in parallel with R1 in series with C1, and a leak."""
    omega = 2j * np.pi * np.asarray(frequencies, dtype=float)
    return leak + omega * c2 + omega * c1 / (1 + omega * r1 * c1)


def fit_filter(frequencies, admittance):
    """(R1, C1, C2, leak conductance) from the admittance into the pump node over frequency.

    The leak is the off preset switches' conductance, which reaches tens of nS at 125 C and
    would otherwise pull the fit at the lowest frequencies.
    """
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
    start = [*np.log([1 / (2 * np.pi * peak * (total - last)), total - last, last]), max(admittance[0].real, 0.0)]
    scale = np.abs(admittance)

    def residual(values):
        error = (filter_admittance(frequencies, *np.exp(values[:3]), values[3]) - admittance) / scale
        return np.concatenate([error.real, error.imag])

    bounds = ([-np.inf] * 3 + [0.0], [np.inf] * 4)
    solution = least_squares(residual, start, bounds=bounds, xtol=1e-12, ftol=1e-12)
    worst = np.max(np.abs(residual(solution.x)))
    if worst > 0.02:
        raise ValueError(f"R1-C1-C2 network misses the filter's admittance by {worst * 100:.1f}%")
    r1, c1, c2 = np.exp(solution.x[:3])
    return float(r1), float(c1), float(c2), float(solution.x[3])


def filter_network(bench, vdd):
    """R1, C1, C2 and the leak of the filter block at this corner, from an .ac run with preset off."""
    body = f"""
Vdd vdd 0 {vdd}
Vpreset preset 0 0
Vdrive drive 0 DC {vdd / 2} AC 1
Vsense drive filter 0
Xfilter vdd 0 filter c1 preset lpf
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
Vref ref 0 0
Vin in 0 {vdd / 2}
Vdrive out 0 DC {vdd / 2} AC 1
Xhold vdd 0 in ref out preset sh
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
{BIAS_WITH_LOADS}Xtail_diode ib_tail ib_tail 0 0 sg13_lv_nmos w=4u l=0.5u ng=2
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


# BEHAVIOURAL LOOP

PFD_FLOP_DELAY = 80e-12         # the behavioural PFD's flip-flop delay, as in blocks_behav.spice
NOMINAL_DUTY = 0.5
REF_PERIOD = 4e-9


def at_vtune(figures, vdd, vtune):
    """A figure given at VL, vmid and VH, interpolated at vtune."""
    points = [vdd / 3, vdd / 2, 2 * vdd / 3]
    values = [figures[name] for name in ("vl", "vmid", "vh")]
    if not all(np.isfinite(values)) or min(values) <= 0:
        raise ValueError(f"figures {values} at VL, vmid and VH are not positive")
    return float(np.interp(vtune, points, values))


def behavioural_parameters(pump_fit, network, c_hold, vdd, vtune):
    """Parameters of the behavioural pump, filter, hold and PFD from their fits, at vtune."""
    r1, c1, c2, _ = network
    up = at_vtune(pump_fit["up_a"], vdd, vtune)
    down = at_vtune(pump_fit["dn_a"], vdd, vtune)
    reset_delay = pump_fit["overlap_s"] - PFD_FLOP_DELAY
    if reset_delay <= 0:
        raise ValueError(f"PFD overlap {pump_fit['overlap_s'] * 1e12:.0f} ps is shorter than the flip-flop delay")
    return {
        "cp": {"icp": up, "mismatch": down / up - 1},
        "lpf": {"r_zero": r1, "c_integral": c1, "c_pole": c2},
        "sh": {"width": pump_fit["sample_width_s"][NOMINAL_DUTY], "c_hold": c_hold,
               "r_switch": at_vtune(pump_fit["switch_ohms"], vdd, vtune),
               "delay": pump_fit["sample_open_s"][NOMINAL_DUTY] - NOMINAL_DUTY * REF_PERIOD},
        "pfd": {"reset_delay": reset_delay, "flop_delay": PFD_FLOP_DELAY},
    }
