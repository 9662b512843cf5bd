import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import divchain  # noqa: E402
import measure  # noqa: E402
import simrun  # noqa: E402
import vco  # noqa: E402
import loop  # noqa: E402
from loop_deck import BankOscillator, Oscillator  # noqa: E402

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


def fit_oscillator(bench, vdd):
    """Tuning curve at the lock code, step to the next code and the divider chain's delay.

    The chain is fitted at the least tank amplitude of the lock band, as the core drives it.
    """
    code, lock_vtune, lock_kvco, band = vco.lock_band(bench, TARGET_HZ)
    poly, centre = vco.fit(band, vdd)
    vtunes, _ = vco.curve(band)
    oscillator = oscillator_from_fit(poly, centre, vtunes, code)
    # The settling run holds its band code, yet with the card's default step in place of this
    # one, and nothing else changed, its ripple at typical moved from 0.89 to 0.50 ps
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


# OSCILLATOR OVER THE BANK

# Codes 8 and 24 leave the fit a check on bit 4's own weight
SURVEY_CODES = (0, 8, 16, 24, 31)
COMPLIANCE_REACH = 0.15     # V from either rail, where the lock code's curve ends
OUTER_STEP = 0.1            # V, largest vtune step between points beyond the window
OUTER_LIMIT = 10e6          # Hz, largest miss of the continuations beyond the fit range


def outer_points(vdd):
    """Two runs of tuning points that extend the vco bench's own out to the pump's compliance.

    The first climbs from the bench's lowest point to VDD - 0.15 V and the second falls from the
    same point to 0.15 V, so both start from the operating point there and no step exceeds
    0.1 V. The varactor gates are AC-coupled, and a run started far from the window stays off
    by about 2 MHz for its whole length.
    """
    inner = vco.tuning_points(vdd)
    top = vdd - COMPLIANCE_REACH
    high = np.linspace(inner[-1], top, int(np.ceil((top - inner[-1]) / OUTER_STEP - 1e-9)) + 1)
    low = np.linspace(inner[0], COMPLIANCE_REACH, int(np.ceil((inner[0] - COMPLIANCE_REACH) / OUTER_STEP - 1e-9)) + 1)
    return list(inner) + [float(v) for v in high[1:]], [float(v) for v in low]


class BankFitError(ValueError):
    """A bank fit that stopped after its misses were known, with the worst inside the fit range."""

    def __init__(self, message, worst_hz):
        super().__init__(message)
        self.worst_hz = worst_hz


def _bank_measurements(measurements):
    codes, vtunes, freqs = [], [], []
    if not measurements:
        raise ValueError("no band codes to fit")
    for code, (v, f) in measurements.items():
        v = np.atleast_1d(np.asarray(v, dtype=float))
        f = np.atleast_1d(np.asarray(f, dtype=float))
        if int(code) != code or not 0 <= code <= 31:
            raise ValueError(f"band code {code} is not an integer from 0 to 31")
        if v.shape != f.shape or v.ndim != 1 or v.size == 0:
            raise ValueError(f"code {code}: {v.size} tuning voltages against {f.size} frequencies")
        if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f)) and np.all(f > 0)):
            raise ValueError(f"code {code}: a tuning voltage or frequency is not a finite positive number")
        codes += [float(code)] * v.size
        vtunes.append(v)
        freqs.append(f)
    return np.array(codes), np.concatenate(vtunes), np.concatenate(freqs)


def fit_bank(measurements, vdd, limit=vco.FIT_RESIDUAL_LIMIT):
    """BankOscillator through {code: (vtunes, frequencies)}, and its worst miss in Hz inside the
    fit range.

    Q comes from the code with the most tuning points inside the fit range (VL and VH widened by
    the vco bench's margin) alone, as a cubic there and linear continuations through its points
    beyond. P(code) and the swing's change with code then come from every code with Q held. A
    joint fit lets the codes measured at VL, vmid and VH bend the cubic, and it then misread
    Kvco at the window's edges by 16 to 19%. Rows of 1/f^2 are weighted by f^3/2, so both fits
    minimise Hz.
    """
    codes, vtunes, freqs = _bank_measurements(measurements)
    low, middle, high = vco.window(vdd)
    vlow, vhigh = low - vco.FIT_MARGIN, high + vco.FIT_MARGIN
    if np.unique(codes).size < 3:
        raise ValueError(f"{np.unique(codes).size} band codes, the bank's quadratic needs three")
    inside = (vtunes >= vlow - 1e-9) & (vtunes <= vhigh + 1e-9)
    counts = {code: np.unique(np.round(vtunes[inside & (codes == code)], 6)).size for code in np.unique(codes)}
    reference = max(counts, key=lambda code: (counts[code], -code))
    if counts[reference] < 4:
        raise ValueError(f"no code has four tuning voltages from {vlow:.3f} to {vhigh:.3f} V for the cubic")
    weight = freqs ** 3 / 2

    def solve(columns, target, rows):
        matrix = np.column_stack(columns)[rows] * weight[rows, None]
        scale = np.max(np.abs(matrix), axis=0)
        solution, *_ = np.linalg.lstsq(matrix / scale, target[rows] * weight[rows], rcond=None)
        return solution / scale

    # TUNING LAW FROM THE REFERENCE CODE
    # The cubic takes the points inside the fit range alone, and each continuation is then one
    # slope from the cubic's end through the points beyond. Fitted together, the knee where the
    # varactors flatten out beyond VH bent the cubic's ends.
    own = codes == reference
    below, above = vtunes < vlow - 1e-9, vtunes > vhigh + 1e-9
    x = vtunes - middle
    names = ["centre", "q1", "q2", "q3"]
    if (own & inside).sum() <= len(names):
        raise ValueError(f"code {reference:.0f}: {(own & inside).sum()} points cannot fix its cubic")
    law = dict(zip(names, solve([np.ones_like(codes), x, x ** 2, x ** 3], freqs ** -2.0, own & inside)))
    shape = BankOscillator(p0=1.0, p1=0.0, p2=0.0, vcenter=middle, q1=law["q1"], q2=law["q2"], q3=law["q3"],
                           vlow=vlow, vhigh=vhigh)
    slopes = {}
    for name, side, edge in (("slope_low", below, vlow), ("slope_high", above, vhigh)):
        rows = own & side
        if rows.any():
            end = law["centre"] + shape.tuning(edge)[0]
            slopes[name] = float(solve([vtunes - edge], freqs ** -2.0 - end, rows)[0])
    shape = replace(shape, **slopes)
    q, _ = shape.tuning(vtunes)

    # BANK WITH Q HELD
    # Bit 4 gets a weight of its own beyond the quadratic where codes on both sides of the carry
    # leave a check on it, because its step from 15 to 16 misses the smooth law by about 2 MHz.
    offset = codes - reference
    columns = [np.ones_like(codes), codes, codes ** 2]
    names = ["p0", "p1", "p2"]
    below_carry, above_carry = np.unique(codes[codes < 16]).size, np.unique(codes[codes >= 16]).size
    if min(below_carry, above_carry) >= 2 and below_carry + above_carry >= 5:
        columns.append((codes >= 16).astype(float))
        names.append("p_msb")
    # Bit 3 gets one as well where a sixth code leaves a check on the five terms. It came out
    # at 0.4e-23 to 1.7e-23 s^2 at every point run, and without it ss at -40 C missed code 24
    # by 3.01 MHz.
    bit3 = (np.round(codes).astype(int) & 8) > 0
    if ("p_msb" in names and min(np.unique(codes[bit3]).size, np.unique(codes[~bit3]).size) >= 2
            and np.unique(codes).size > len(names) + 1):
        columns.append(bit3.astype(float))
        names.append("p_bit3")
    # The swing's change with code needs Q away from zero on codes besides the reference. Its
    # curvature is added where three offsets or more leave one of them as a check.
    swung = np.unique(offset[(offset != 0) & (np.abs(q) > 0)]).size
    if swung >= 1:
        columns.append(offset * q)
        names.append("gain_code")
    if swung >= 3:
        columns.append(offset ** 2 * q)
        names.append("gain_code2")
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix / np.max(np.abs(matrix), axis=0)) < len(names):
        raise ValueError(f"{np.unique(codes).size} band codes cannot fix the bank's {len(names)} terms")
    bank = dict(zip(names, solve(columns, freqs ** -2.0 - q, inside)))
    oscillator = BankOscillator(p0=bank["p0"], p1=bank["p1"], p2=bank["p2"], vcenter=middle,
                                q1=law["q1"], q2=law["q2"], q3=law["q3"], vlow=vlow, vhigh=vhigh,
                                slope_low=shape.slope_low, slope_high=shape.slope_high,
                                gain_code=bank.get("gain_code", 0.0), gain_code2=bank.get("gain_code2", 0.0),
                                code_ref=float(reference), p_msb=bank.get("p_msb", 0.0),
                                p_bit3=bank.get("p_bit3", 0.0))

    # The limit holds inside the fit range. Each continuation beyond it is one straight line
    # through a knee, so it is held to a looser limit of its own.
    misses = np.abs(oscillator.frequency(codes, vtunes) - freqs)
    worst = float(misses[inside].max())
    for rows, bound in ((inside, limit), (~inside, OUTER_LIMIT)):
        if rows.any() and misses[rows].max() > bound:
            at = int(np.flatnonzero(rows)[np.argmax(misses[rows])])
            raise BankFitError(f"the separable bank misses code {codes[at]:.0f} at {vtunes[at]:.3f} V by "
                               f"{misses[at] / 1e6:.2f} MHz", worst)
    bank = np.arange(32)
    if not np.all(np.diff(oscillator.centre(bank)) > 0):
        raise BankFitError("the fitted bank does not fall in frequency with every code from 0 to 31", worst)
    if not np.all(oscillator.swing(bank) > 0):
        raise BankFitError("the fitted swing is not positive at every code from 0 to 31", worst)
    span = np.linspace(min(vtunes.min(), vlow), max(vtunes.max(), vhigh), 201)
    if not np.all(oscillator.tuning(span)[1] < 0):
        raise BankFitError("the fitted frequency does not rise with vtune over the measured span", worst)
    return oscillator, worst


def lock_code_guess(survey, vdd, target_hz=TARGET_HZ):
    """Band code whose frequency at vmid lies nearest target_hz, from 1/f^2 at vmid against code."""
    middle = vco.window(vdd)[1]
    codes = sorted(survey)
    if len(codes) < 2:
        raise ValueError("fewer than two surveyed codes to place the lock band")
    inverse = []
    for code in codes:
        vtunes, freqs = vco.curve(survey[code])
        inverse.append(float(np.interp(middle, vtunes, freqs)) ** -2)
    fit = np.polyfit(codes, inverse, min(2, len(codes) - 1))
    return int(min(vco.CODES, key=lambda code: abs(np.polyval(fit, code) - target_hz ** -2)))


def bank_oscillator(bench, vdd, codes=None):
    """(BankOscillator, info) at the bench's corner, with the divider chain's delay.

    info holds lock_code, residual_hz (the fit's worst miss), tank_amplitude_v (the lock
    code's least inside the fit range, at which the chain runs), measurements ({code:
    (vtunes, freqs)}) and chain (divchain.chain_delay's result).

    codes (SURVEY_CODES by default) run at VL, vmid and VH. The code nearest 6.0 GHz at vmid
    then runs from 0.15 V to VDD - 0.15 V, so that the model holds beyond the window.
    """
    codes = list(SURVEY_CODES if codes is None else codes)
    survey = vco.run_codes(bench, codes, vco.probe_points(vdd), vdd=vdd)
    lock_code = lock_code_guess(survey, vdd)
    rising, falling = outer_points(vdd)
    runs = [vco.run_codes(bench, [lock_code], points, vdd=vdd)[lock_code] for points in (rising, falling)]

    measurements = {code: vco.curve(result) for code, result in survey.items()}
    lock_points = {}
    for run in runs:
        for point in run["points"]:
            lock_points.setdefault(round(point["vtune"], 6), point)
    ordered = [lock_points[v] for v in sorted(lock_points)]
    lock_curve = vco.curve({"code": lock_code, "points": ordered})
    if lock_code in measurements:
        measurements[lock_code] = tuple(np.concatenate(pair) for pair in zip(measurements[lock_code], lock_curve))
    else:
        measurements[lock_code] = lock_curve
    # the points go to the run folder before the fit, so that a fit that stops can be refitted
    (simrun.workdir(bench) / "bank_points.json").write_text(json.dumps(
        {str(code): {"vtune": [float(x) for x in v], "f_hz": [float(x) for x in f]}
         for code, (v, f) in sorted(measurements.items())}, indent=1))
    oscillator, worst = fit_bank(measurements, vdd)

    amplitude = min(point["tank_amplitude_v"] for point in ordered
                    if oscillator.vlow - 1e-9 <= point["vtune"] <= oscillator.vhigh + 1e-9)
    chain = divchain.chain_delay(bench, TARGET_HZ, amplitude=amplitude)
    if round(chain["ratio"]) != 24:
        raise ValueError(f"divider chain divides by {chain['ratio']}, not 24")
    oscillator = replace(oscillator, delay=float(chain["delay_s"]), ratio=int(round(chain["ratio"])))
    return oscillator, {"lock_code": lock_code, "residual_hz": worst, "tank_amplitude_v": amplitude,
                        "measurements": measurements, "chain": chain}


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
Xroute tp tn 0 tank_route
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


def filter_node_loads(bench, vdd):
    """filter_node_load at VL, vmid and VH, for at_vtune."""
    return {point: filter_node_load(bench, vdd, v) for point, v in zip(POINTS, (vdd / 3, vdd / 2, 2 * vdd / 3))}


def filter_node_load(bench, vdd, vtune):
    """Capacitance that the pump's output and the hold's input add to the filter node at vtune,
    with the pump idle and the sampling switch open (reference low)."""
    body = f"""
Vdd vdd 0 {vdd}
Vpreset preset 0 0
Vref ref 0 0
Vhold out 0 {vtune}
Vlow low 0 0
Vhigh high 0 {vdd}
Ibias vdd ib 25u
Vdrive in 0 DC {vtune} AC 1
Xcp vdd 0 low high low high in ib low high high cp
Xhold vdd 0 in ref out preset sh
.ac lin 1 {HOLD_FREQUENCY:g} {HOLD_FREQUENCY:g}
.control
set num_threads=1
run
let load = -imag(i(Vdrive)) / (2 * pi * {HOLD_FREQUENCY:g})
print load
.endc
"""
    capacitance = simrun.measured(simrun.run(bench, f"filter_node_ac_{vtune * 1e3:.0f}mv", body), "load")
    if not 1e-15 < capacitance < 2e-12:
        raise ValueError(f"pump and hold load on the filter node reads {capacitance * 1e15:.1f} fF")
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
save v(hi) v(lo) v(vl) v(vh)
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



# PHASE WINDOW
# One transient holds fb at a different offset in each reference cycle. The flag in a cycle
# depends on that cycle's edges alone, because each flop samples once a cycle, so a run reads
# a whole row of offsets. A coarse row finds the step where the flag sets on either side and
# a fine row inside that step gives the threshold.

PWIN_COARSE_NS = np.linspace(0.3, 1.05, 8)
PWIN_FINE_COUNT = 5
PWIN_LEAD_CYCLES = 2            # cycles at zero offset before the row
PWIN_READ_AFTER = 2.9e-9        # flag read this long after each ref edge at the pins
PWIN_FIRST_EDGE = 1e-9
PWIN_EDGE = 50e-12
PWIN_MAX_STEP = 20e-12


def pwin_row(late, early, skew=0.0):
    """Source offsets of one row (None for a cycle without an fb pulse): lead cycles at zero,
    the late side rising, a cycle without fb, then the early side from small to large.

    The step from the last late to the first early offset would leave fb low for well under a
    nanosecond, which the block's RC delay stages do not pass cleanly, hence the empty cycle.
    skew is the pin offset at zero source offset, taken off every offset.
    """
    return ([0.0] * PWIN_LEAD_CYCLES + [value - skew for value in sorted(late)] + [None]
            + [-value - skew for value in sorted(early)])


def pwin_deck(vdd, offsets, data):
    """refbuf and the phase window, with fb from a kit inverter pair at the given offsets."""
    corners = ["0 0"]
    for k, offset in enumerate(offsets):
        if offset is None:
            continue
        rise = PWIN_FIRST_EDGE + k * REF_PERIOD + offset
        fall = rise + REF_PERIOD / 2
        corners.append(f"{rise:.5e} 0 {rise + PWIN_EDGE:.5e} {vdd} {fall:.5e} {vdd} {fall + PWIN_EDGE:.5e} 0")
    stop = PWIN_FIRST_EDGE + len(offsets) * REF_PERIOD
    delay, high = PWIN_FIRST_EDGE - PWIN_EDGE / 2, REF_PERIOD / 2 - PWIN_EDGE
    return f"""
Vdd vdd 0 {vdd}
Vref ref_source 0 PULSE(0 {vdd} {delay:.4e} {PWIN_EDGE} {PWIN_EDGE} {high:.4e} {REF_PERIOD:g})
Rref_source ref_source ref_in 50
Xrefbuf vdd 0 ref_in ref refbuf
Cw_ref_wire ref 0 30f ; 200 um of Metal2 to the PFD, the phase window and the sampling pulse
Cpfd_ref ref 0 3f ; the PFD's input, which this bench leaves out
Vfb fb_source 0 PWL({' '.join(corners)})
Rfb_source fb_source fb_in 50
Xfb_first fb_mid fb_in vdd 0 sg13g2_inv_1
Xfb_second fb fb_mid vdd 0 sg13g2_inv_2
Cw_fb_wire fb 0 15f ; 100 um to the PFD and the phase window
Cpfd_fb fb 0 3f
Xpwin vdd 0 ref fb pe_flag pwin
Cw_flag_wire pe_flag 0 20f ; to the logic's input
.options method=trap
.control
set num_threads=1
save v(ref) v(fb) v(pe_flag)
tran 0.5p {stop:.5e} 0 {PWIN_MAX_STEP:g}
wrdata {data} v(ref) v(fb) v(pe_flag)
.endc
"""


def pwin_cycles(t, ref, fb, flag, vdd):
    """(pin offset, flag level, flag rise time) of each ref cycle of a pwin run.

    The flag is read PWIN_READ_AFTER after the cycle's ref edge and must sit near a rail. The
    rise is the flag's first rising crossing in the cycle, from the ref edge, NaN without one.
    """
    ref_edges = measure.crossings(t, ref, vdd / 2)
    fb_edges = measure.crossings(t, fb, vdd / 2)
    flag_rises = measure.crossings(t, flag, vdd / 2)
    if ref_edges.size < 2 or fb_edges.size < 2:
        raise ValueError(f"pwin run has {ref_edges.size} ref and {fb_edges.size} fb edges")
    rows = []
    for edge in ref_edges:
        read = edge + PWIN_READ_AFTER
        if read > t[-1]:
            break
        nearest = fb_edges[np.argmin(np.abs(fb_edges - edge))]
        level = float(np.interp(read, t, flag))
        if 0.1 * vdd < level < 0.9 * vdd:
            raise ValueError(f"pe_flag at {level:.3f} V {read * 1e9:.2f} ns in, neither high nor low")
        inside = flag_rises[(flag_rises > min(edge, nearest)) & (flag_rises <= read)]
        rows.append((float(nearest - edge), level > vdd / 2, float(inside[0] - edge) if inside.size else np.nan))
    return rows


def flag_threshold(offsets, flagged, side):
    """Midpoint between the largest unflagged and the smallest flagged offset magnitude.

    The flag must be clear below the step and set above it, with a point on each side.
    """
    magnitude = np.abs(np.asarray(offsets, dtype=float))
    flagged = np.asarray(flagged, dtype=bool)
    if magnitude.size != flagged.size or magnitude.size < 2 or not np.all(np.isfinite(magnitude)):
        raise ValueError(f"{side} side: offsets and flags are empty, unequal or not finite")
    if flagged.all() or not flagged.any():
        raise ValueError(f"{side} side: the flag is {'set' if flagged.all() else 'clear'} at every offset")
    clear, set_ = magnitude[~flagged].max(), magnitude[flagged].min()
    if clear >= set_:
        raise ValueError(f"{side} side: flag clear at {clear * 1e12:.0f} ps but set at {set_ * 1e12:.0f} ps")
    return float(clear), float(set_)


def pwin_run(bench, vdd, name, late, early, skew=0.0):
    """(lead, late, early) rows of (pin offset, flagged, flag rise from the ref edge)."""
    data = f"{name}.txt"
    simrun.run(bench, name, pwin_deck(vdd, pwin_row(late, early, skew), data))
    t, (ref, fb, flag) = simrun.read_wrdata(simrun.workdir(bench) / data, 3)
    rows = pwin_cycles(t, ref, fb, flag, vdd)
    if len(rows) != PWIN_LEAD_CYCLES + len(late) + 1 + len(early):
        raise ValueError(f"{name}: {len(rows)} cycles read, {PWIN_LEAD_CYCLES + len(late) + 1 + len(early)} placed")
    first = PWIN_LEAD_CYCLES + len(late)
    return rows[:PWIN_LEAD_CYCLES], rows[PWIN_LEAD_CYCLES:first], rows[first + 1:]


def pwin_fit(bench, vdd):
    """Phase window thresholds with fb early and late at the pins (s), and the flag's delay
    from the sampling edge to the flag's rise at VDD/2."""
    coarse = PWIN_COARSE_NS * 1e-9
    lead, *rows = pwin_run(bench, vdd, "pwin_coarse", coarse, coarse)
    if any(flagged for _, flagged, _ in lead):
        raise ValueError("pe_flag is set with fb on time")
    skew = float(np.mean([offset for offset, _, _ in lead]))
    sides = dict(zip(("late", "early"), rows))
    brackets = {side: flag_threshold([row[0] for row in rows], [row[1] for row in rows], side)
                for side, rows in sides.items()}
    fine = {side: np.linspace(low, high, PWIN_FINE_COUNT + 2)[1:-1] for side, (low, high) in brackets.items()}
    _, *rows = pwin_run(bench, vdd, "pwin_fine", fine["late"], fine["early"], skew)
    result = {}
    delays = []
    for side, fine_rows in zip(("late", "early"), rows):
        clear, set_ = flag_threshold([row[0] for row in sides[side] + fine_rows],
                                     [row[1] for row in sides[side] + fine_rows], side)
        threshold = 0.5 * (clear + set_)
        result[f"{side}_s"] = threshold
        # The delay comes from the coarse row's first flagged cycle, which follows a clear one
        # and lies clear of the flop's slow resolution right at the threshold. The behavioural
        # flop samples at ref + late or at fb + early.
        offset, _, rise = next(row for row in sides[side] if row[1])
        if not np.isfinite(rise):
            raise ValueError(f"{side} side: the flag did not rise in the first flagged cycle")
        delays.append(rise - (threshold if side == "late" else threshold - abs(offset)))
    result["flag_delay_s"] = float(np.mean(delays))
    if not 0 < result["flag_delay_s"] < 1e-9:
        raise ValueError(f"pe_flag rises {result['flag_delay_s'] * 1e12:.0f} ps after its sampling edge")
    return result


def pwin_threshold(bench, vdd):
    """(early_s, late_s): fb offsets at the pins beyond which pe_flag sets, at this corner."""
    fit = pwin_fit(bench, vdd)
    return fit["early_s"], fit["late_s"]

# BEHAVIOURAL LOOP

PFD_FLOP_DELAY = 80e-12         # the behavioural PFD's flip-flop delay, as in blocks_behav.spice
NOMINAL_DUTY = 0.5
REF_PERIOD = 4e-9


# Points of the window as shares of VDD. The pump's figures come at VL, vmid and VH, the hold's
# share at the two midpoints too, because the switch is weakest between vmid and VH.
HOLD_LEVELS = {"vl": 1 / 3, "vl_vmid": 5 / 12, "vmid": 1 / 2, "vmid_vh": 7 / 12, "vh": 2 / 3}
WINDOW_POINTS = ("vl", "vmid", "vh")


def hold_levels(vdd):
    return {name: share * vdd for name, share in HOLD_LEVELS.items()}


def neighbours(names, vdd, vtune):
    """The two adjacent levels of names (WINDOW_POINTS or HOLD_LEVELS, rising) that at_vtune
    interpolates between at vtune, the two nearest ends when vtune lies beyond them."""
    levels = [HOLD_LEVELS[name] * vdd for name in names]
    upper = min(max(int(np.searchsorted(levels, vtune)), 1), len(names) - 1)
    return names[upper - 1], names[upper]


def at_vtune(figures, vdd, vtune):
    """A figure given at VL, vmid and VH, or at the five levels of HOLD_LEVELS, interpolated at vtune.

    A figure given only at the two levels of either set that neighbour vtune reads exactly as
    the whole set would.
    """
    unknown = set(figures) - set(HOLD_LEVELS)
    if unknown:
        raise ValueError(f"figures at {', '.join(map(str, unknown))}, which is no level of the window")
    names = tuple(HOLD_LEVELS) if set(figures) - set(WINDOW_POINTS) else WINDOW_POINTS
    missing = [name for name in names if name not in figures]
    if missing and set(figures) != set(neighbours(names, vdd, vtune)):
        raise ValueError(f"figures miss {', '.join(missing)} of the window's levels")
    names = [name for name in names if name in figures]
    values = [figures[name] for name in names]
    points = [HOLD_LEVELS[name] * vdd for name in names]
    if not all(np.isfinite(values)) or min(values) <= 0:
        raise ValueError(f"figures {values} at {', '.join(names)} are not positive")
    return float(np.interp(vtune, points, values))


# VARACTOR GATE BUSES
# A vtune step moves the gate buses by this share of itself, and they return to their bias over
# GATE_TAU: at most 0.7% and 8 to 12 ns in the lock code's sweeps at typical and at ff, 1.14 V,
# 125 C (doc/notes/vco-gate-bias-settling.md). The larger figures serve every corner, because
# the pair moves the phase margin by less than a tenth of a degree.
GATE_SHARE = 0.007
GATE_TAU = 12e-9


def with_gate_pair(parameters):
    return replace(parameters, gate_share=GATE_SHARE, gate_tau=GATE_TAU)


def hold_switch_ohms(pump_fit, parameters, vdd, vtune):
    """Switch resistance with which the model's own network (parameters, a loop.LoopParameters)
    removes the hold's measured share at vtune in the nominal duty's pulse, where the share
    was measured. The same ohms then serve every duty's pulse."""
    share = at_vtune(pump_fit["hold_share"], vdd, vtune)
    nominal = replace(parameters, duty=NOMINAL_DUTY,
                      sample_delay=pump_fit["sample_open_s"][NOMINAL_DUTY] - NOMINAL_DUTY * REF_PERIOD,
                      sample_width=pump_fit["sample_width_s"][NOMINAL_DUTY])
    return loop.switch_for_share(nominal, share)


# PUMP GAIN FROM THE DELIVERED CHARGE

SMALL_OFFSETS = (25e-12, 200e-12)   # s, the span of the small-signal gain
ACQUISITION_OFFSET = 1e-9
POINTS = ("vl", "vmid", "vh")


def side_offsets(gains, side, span):
    """Offsets of one side ("up" late fb, positive; "dn" early fb, negative) whose size lies in span."""
    if side not in ("up", "dn"):
        raise ValueError(f"side {side!r} is neither up nor dn")
    sign = 1 if side == "up" else -1
    chosen = [offset for offset in gains if sign * offset > 0 and span[0] - 1e-15 <= abs(offset) <= span[1] + 1e-15]
    if not chosen:
        raise ValueError(f"no {side} offset between {span[0] * 1e12:.0f} and {span[1] * 1e12:.0f} ps")
    return chosen


def gain_points(pump_fit):
    """The points of POINTS at which pump_fit has gain runs, all three or the two around one vtune."""
    points = [point for point in POINTS if point in pump_fit["charge_gain_a"]]
    unknown = set(pump_fit["charge_gain_a"]) - set(POINTS)
    if unknown or len(points) < 2:
        raise ValueError(f"gain runs at {', '.join(map(str, pump_fit['charge_gain_a']))}, "
                         "not two or three of VL, vmid and VH")
    return points


def delivered_gain(pump_fit, side, span=SMALL_OFFSETS):
    """{point: mean delivered charge per second of phase error over the offsets of side in span}."""
    result = {}
    for point in gain_points(pump_fit):
        gains = pump_fit["charge_gain_a"][point]
        values = [gains[offset] for offset in side_offsets(gains, side, span)]
        if not all(np.isfinite(values)) or min(values) <= 0:
            raise ValueError(f"delivered gains {values} at {point} are not positive")
        result[point] = float(np.mean(values))
    return result


def loop_gain_current(pump_fit, vdd, vtune):
    """Mean of the up and down delivered gains at the fit's offsets from 25 to 200 ps (50 and
    200 ps from loop_fits) at vtune, the sampled model's icp."""
    up = at_vtune(delivered_gain(pump_fit, "up"), vdd, vtune)
    down = at_vtune(delivered_gain(pump_fit, "dn"), vdd, vtune)
    return 0.5 * (up + down)


def long_pulse_gain(pump_fit, side):
    """{point: delivered gain beyond 200 ps of phase error} that makes the charge at 1 ns that
    of the pump, with the 25 to 200 ps gain up to 200 ps."""
    small = delivered_gain(pump_fit, side)
    wide = delivered_gain(pump_fit, side, (ACQUISITION_OFFSET, ACQUISITION_OFFSET))
    knee = SMALL_OFFSETS[1]
    result = {}
    for point in small:
        gain = (wide[point] * ACQUISITION_OFFSET - small[point] * knee) / (ACQUISITION_OFFSET - knee)
        if gain <= 0:
            raise ValueError(f"{side} side at {point} delivers no charge beyond {knee * 1e12:.0f} ps")
        result[point] = gain
    return result


def modelled_gain(small, long, offset):
    """Delivered charge per second of phase error of the behavioural pump at offset."""
    knee = SMALL_OFFSETS[1]
    size = abs(offset)
    return (small * min(size, knee) + long * max(size - knee, 0.0)) / size


def gain_cover(pump_fit):
    """Largest share by which the behavioural pump's gain misses the pump's at +-50 ps and
    +-1 ns, over the three points."""
    worst = 0.0
    for side in ("up", "dn"):
        small, long = delivered_gain(pump_fit, side), long_pulse_gain(pump_fit, side)
        for size in (50e-12, ACQUISITION_OFFSET):
            measured = delivered_gain(pump_fit, side, (size, size))
            worst = max(worst, *(abs(modelled_gain(small[point], long[point], size) / measured[point] - 1)
                                 for point in measured))
    return worst


def behavioural_parameters(pump_fit, network, c_hold, vdd, vtune, filter_load, vtune_load):
    """Parameters of the behavioural pump, filter, hold and PFD from their fits, at vtune, with
    filter_load (the pump's output and the hold's input) added to C2 and vtune_load (the
    varactors) on the hold node, which set the hold switch's ohms from its measured share."""
    r1, c1, c2, _ = network
    hold = loop.LoopParameters(r1=r1, c1=c1, c2=c2 + filter_load, c_hold=c_hold, c_load=vtune_load)
    up = at_vtune(delivered_gain(pump_fit, "up"), vdd, vtune)
    down = at_vtune(delivered_gain(pump_fit, "dn"), vdd, vtune)
    overlap = pump_fit["overlap_s"]
    reset_delay = overlap - PFD_FLOP_DELAY
    if reset_delay <= 0:
        raise ValueError(f"PFD overlap {overlap * 1e12:.0f} ps is shorter than the flip-flop delay")

    # The delivered gains set the slopes either side of zero, but their difference would also
    # set the charge of the overlap. A current while both switches are on puts the zero of the
    # net charge back at the pump's own balance offset.
    balance = pump_fit["balance_offset_s"]
    if balance >= 0:
        net = up * (overlap + balance) - down * overlap
    else:
        net = up * overlap - down * (overlap - balance)
    late_up = at_vtune(long_pulse_gain(pump_fit, "up"), vdd, vtune) / up - 1
    late_down = at_vtune(long_pulse_gain(pump_fit, "dn"), vdd, vtune) / down - 1
    return {
        "cp": {"icp": up, "mismatch": down / up - 1, "overlap": -net / (overlap * up),
               "knee": overlap + SMALL_OFFSETS[1], "late_up": late_up, "late_dn": late_down},
        "lpf": {"r_zero": r1, "c_integral": c1, "c_pole": c2 + filter_load},
        "sh": {"width": pump_fit["sample_width_s"][NOMINAL_DUTY], "c_hold": c_hold,
               "r_switch": hold_switch_ohms(pump_fit, hold, vdd, vtune),
               "delay": pump_fit["sample_open_s"][NOMINAL_DUTY] - NOMINAL_DUTY * REF_PERIOD},
        "pfd": {"reset_delay": reset_delay, "flop_delay": PFD_FLOP_DELAY},
    }
