import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import simrun  # noqa: E402

BENCH = "vco"
RANGE_LOW_HZ = 5.85e9
RANGE_HIGH_HZ = 6.15e9
GUIDE_CODES = (0, 16, 31)
SMALL_SIGNAL_CODES = (0, 8, 16, 24, 31)
CODES = range(32)

TIME_STEP = 3.3e-12        # 50 steps a cycle at 6 GHz
# tran's tstep also sets its first step. With tstep at the step limit, the extracted core at ff,
# 125 C and 1.14 V stopped on a time step too small at 4 fs with vtune at 0.05 V. The step limit stays.
FIRST_STEP = 1e-14
START_TIME = 2.5e-9
SETTLE_TIME = 1.5e-9
MEASURE_TIME = 1.0e-9       # six cycles; against 1.5 ns it moved Kvco by at most 2 MHz/V on codes 14 and 20
VTUNE_EDGE = 100e-12

# lock_band's guide only picks a band code, and the codes lie 26 to 34 MHz apart. The start-up
# kick has died out 0.75 ns after the start, and from there the guide's frequency stays within
# 2.5 MHz of the settled one (codes 8, 16 and 24 run for 6 ns at each corner), so its decks
# measure three cycles from 0.75 ns and stop. Its frequencies feed no figure.
LOCK_GUIDE_CODES = (8, 16, 24)
LOCK_GUIDE_START_TIME = 0.75e-9
LOCK_GUIDE_MEASURE_TIME = 0.5e-9

FIT_MARGIN = 0.05          # V beyond VL and VH, so that the cubic's slope at the window's edges is not an end effect
FIT_RESIDUAL_LIMIT = 3e6   # Hz; a cubic that misses a point by more reads Kvco wrongly
KVCO_GRID = 81
PREDICTION_MARGIN = -0.003
MINIMUM_AMPLITUDE = 0.1    # V differential; below this the tank is taken as not oscillating
LEVEL_CONVERTER_INPUT = 8e-15   # cml2cmos gates behind its coupling caps, and 20 um of wire

# The pump's output reaches within about 50 mV of the upper rail, so a failed calibration or a
# wrong band can leave vtune there. Its floor holds the lower end, and the pump_floor deck
# measures where at each corner.
RAIL_REACH = 0.05
DECKS = Path(__file__).resolve().parent / "decks"

# A 0.5 pF hold capacitor as in the sample-and-hold, fed through 200 Ohm (0.1 ns)
HOLD_CAPACITOR = "cap_cmim w=18.2u l=18.2u"
TUNE_RESISTANCE = 200

# The tank starts at about its steady amplitude. The coil's series resistance turns the
# initial offset of tp and tn into a coil current of kick / 3.4 Ohm, which rings up to about
# kick * 10 V single-ended.
TANK_KICK = 0.03

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
STRESSED_BLOCKS = ("xcore", "xbuffer")


# TUNING POINTS

def window(vdd):
    """(VL, vmid, VH) of the tuning window at this supply."""
    if not vdd > 0:
        raise ValueError(f"supply {vdd} V is not a positive number")
    return vdd / 3, vdd / 2, 2 * vdd / 3


def tuning_points(vdd):
    """Points for the cubic fit: the window's ends and middle, the quarter points and a margin beyond each end."""
    low, middle, high = window(vdd)
    return [low - FIT_MARGIN, low, (low + middle) / 2, middle, (middle + high) / 2, high, high + FIT_MARGIN]


def probe_points(vdd):
    return list(window(vdd))


def guide_points(vdd, floor=RAIL_REACH):
    """The window's ends and middle between the pump's floor and its upper compliance limit."""
    if not 0 < floor < window(vdd)[0] - FIT_MARGIN:
        raise ValueError(f"the pump's floor {floor:.4g} V does not lie between 0 V and the fit's lowest point")
    return [floor, *window(vdd), vdd - RAIL_REACH]


def point_label(vtune):
    return f"v{vtune:.2f}".replace(".", "p")


def schedule(count, start_time=None, measure_time=None):
    """(step time, measure from, measure to) of each point in one transient."""
    start_time = START_TIME if start_time is None else start_time
    measure_time = MEASURE_TIME if measure_time is None else measure_time
    slots = []
    start = 0.0
    for i in range(count):
        settle = start_time if i == 0 else SETTLE_TIME
        slots.append((start, start + settle, start + settle + measure_time))
        start += settle + measure_time
    return slots


# DECK

def blocks(code, vdd, tune_source):
    bits = "\n".join(f"Vband{k} b{k} 0 {vdd if code >> k & 1 else 0}" for k in range(5))
    return f"""
.options method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_core vdd_core 0 {vdd}
Vdd_buffer vdd_buffer 0 {vdd}
Venable en 0 {vdd}

* BIAS
Xbias vdd 0 en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xpump_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=10u l=3u ng=5 ; the pump's input diode

* TUNING AND BAND
{tune_source}
Rtune tune_source vtune {TUNE_RESISTANCE}
Xhold vtune 0 {HOLD_CAPACITOR}
{bits}

* OSCILLATOR
Xcore vdd_core 0 tp tn vtune b0 b1 b2 b3 b4 ib_tail vg0 vg1 vg2 en vco_core
Xcoil tp tn vdd_core coil
Xroute tp tn 0 tank_route

* LOADS
Xbuffer vdd_buffer 0 tp tn outp outn ib_obuf obuf
Cload_p outp 0 100f
Cload_n outn 0 100f
Xdivider vdd 0 tp tn half_p half_n ib_div1 div2
Xdivider_next vdd 0 half_p half_n quarter_p quarter_n ib_div2 div2
Cnext_p quarter_p 0 {LEVEL_CONVERTER_INPUT}
Cnext_n quarter_n 0 {LEVEL_CONVERTER_INPUT}
"""


def voltage(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def transient_deck(code, vtunes, vdd, stress_pairs=(), start_time=None, measure_time=None):
    slots = schedule(len(vtunes), start_time, measure_time)
    corners = [f"0 {vtunes[0]:.4f}"]
    for (start, _, _), previous, vtune in zip(slots[1:], vtunes, vtunes[1:]):
        corners.append(f"{start:.4e} {previous:.4f} {start + VTUNE_EDGE:.4e} {vtune:.4f}")
    source = f"Vtune_source tune_source 0 PWL({' '.join(corners)})"
    stop = slots[-1][2] + 20 * TIME_STEP

    # Stress per point once vtune has settled. The loop never steps vtune by a tenth of a volt
    # in 0.1 ns, so the bench's own steps are left out.
    stress, stressed = [], []
    for i, (high, low) in enumerate(stress_pairs):
        difference = f"abs({voltage(high)} - {voltage(low)})"
        stressed.append(difference)
        stress.append(f"let stress{i} = {difference}")
        for j, (_, t_from, t_to) in enumerate(slots):
            stress.append(f"meas tran stress{i}_p{j} max stress{i} from={t_from:.4e} to={t_to:.4e}")
    written = "v(tp) v(tn) v(outp) v(outn) i(Vdd_core) i(Vdd_buffer)"

    return blocks(code, vdd, source) + f"""
.ic v(tp)={vdd + TANK_KICK:.4f} v(tn)={vdd - TANK_KICK:.4f}

.control
{simrun.save_line(written, *stressed)}
tran {FIRST_STEP} {stop:.4e} 0 {TIME_STEP}
wrdata vco_tank_c{code}.txt {written}
{chr(10).join(stress)}
.endc
"""


def small_signal_deck(code, vdd, pair):
    """.op for the pair's gm and .ac for the loaded tank, at vmid and the balanced point."""
    middle = window(vdd)[1]
    gm_p, gm_n = (" + ".join(f"@n.xcore.{name}.nsg13_lv_nmos[gm]" for name in side) for side in pair)
    return blocks(code, vdd, f"Vtune_source tune_source 0 {middle}") + f"""
Idrive tn tp dc 0 ac 1

.control
op
let gm_p = {gm_p}
let gm_n = {gm_n}
echo "pair_gm_p = $&gm_p"
echo "pair_gm_n = $&gm_n"
ac lin 276 3.5e9 9e9
wrdata vco_tank_ac_c{code}.txt real(v(tp) - v(tn)) imag(v(tp) - v(tn))
.endc
"""


# NETLIST FOR THE STRESS FIGURE

def read_subcircuits(path, seen=None):
    """{name: (ports, [(instance, nets, model)])} from a netlist and the files it includes."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path in seen:
        return {}
    seen.add(path)
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    found = {}
    current = None
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".include":
            found.update(read_subcircuits(path.parent / words[1].strip("\"'"), seen))
        elif keyword == ".subckt":
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = (words[1].lower(), ports, [])
        elif keyword == ".ends" and current:
            found[current[0]] = (current[1], current[2])
            current = None
        elif current and keyword.startswith("x"):
            nodes = [w.lower() for w in words[1:] if "=" not in w]
            current[2].append((keyword, nodes[:-1], nodes[-1]))
    return found


def thin_oxide_pairs(subcircuits, instance, model, nets):
    """Node pairs (d, g, s combinations) of every thin-oxide device below one instance."""
    if model not in subcircuits:
        raise simrun.SimulationError(f"subcircuit {model} not found in the netlist")
    ports, members = subcircuits[model]
    if len(ports) != len(nets):
        raise simrun.SimulationError(f"{model} has {len(ports)} ports, instance {instance} gives {len(nets)}")
    names = dict(zip(ports, nets))

    def net(node):
        return names.get(node, f"{instance}.{node}")

    pairs = set()
    for name, nodes, child in members:
        mapped = [net(node) for node in nodes]
        if child in THIN_OXIDE:
            drain, gate, source = mapped[:3]
            for high, low in ((gate, source), (gate, drain), (drain, source)):
                if high != low:
                    pairs.add(tuple(sorted((high, low))))
        elif child in subcircuits:
            pairs |= thin_oxide_pairs(subcircuits, f"{instance}.{name}", child, mapped)
    return pairs


def pair_devices(netlist):
    """(tp-side, tn-side) instance names of the cross-coupled pair inside vco_core. An extracted
    core renumbers its devices, splits the pair into units and may swap drain and source, so
    the pair is found by its wiring: gate on one tank node, drain or source on the other."""
    subcircuits = read_subcircuits(netlist)
    if "vco_core" not in subcircuits:
        raise simrun.SimulationError("subcircuit vco_core not found in the netlist")
    sides = ([], [])
    for name, nodes, child in subcircuits["vco_core"][1]:
        if child != "sg13_lv_nmos" or len(nodes) != 4:
            continue
        drain, gate, source, _ = nodes
        for side, (own, other) in enumerate((("tp", "tn"), ("tn", "tp"))):
            if gate == other and own in (drain, source) and other not in (drain, source):
                sides[side].append(name)
    if not sides[0] or not sides[1] or len(sides[0]) != len(sides[1]):
        raise simrun.SimulationError(f"cross-coupled pair not found in vco_core: {sides[0]} and {sides[1]}")
    return sides


def stress_pairs(netlist):
    subcircuits = read_subcircuits(netlist)
    top = {
        "xcore": ("vco_core", "vdd_core 0 tp tn vtune b0 b1 b2 b3 b4 ib_tail vg0 vg1 vg2 en"),
        "xbuffer": ("obuf", "vdd_buffer 0 tp tn outp outn ib_obuf"),
    }
    pairs = set()
    for instance in STRESSED_BLOCKS:
        model, nets = top[instance]
        pairs |= thin_oxide_pairs(subcircuits, instance, model, nets.split())
    return sorted(pairs)


# MEASUREMENT

def measure_transient(path, vtunes, vdd, start_time=None, measure_time=None):
    """Frequency, tank amplitude and buffer swing in each window, and the core's and buffer's supply power."""
    if len(vtunes) == 0:
        raise ValueError("no tuning voltages given")
    t, (tank_p, tank_n, out_p, out_n, core_current, buffer_current) = simrun.read_wrdata(path, 6)
    if not np.all(np.isfinite([tank_p, tank_n, out_p, out_n])):
        raise ValueError(f"{path}: the tank or output waveform is not finite")
    tank = tank_p - tank_n
    output = out_p - out_n
    points = []
    slots = schedule(len(vtunes), start_time, measure_time)
    for vtune, (_, t_from, t_to) in zip(vtunes, slots):
        inside = (t >= t_from) & (t <= t_to)
        amplitude = min(tank[inside].max(), -tank[inside].min())
        if amplitude < MINIMUM_AMPLITUDE:
            raise ValueError(f"tank amplitude {amplitude * 1e3:.0f} mV at vtune {vtune:.3f} V, not oscillating")
        points.append({
            "vtune": vtune,
            "f_hz": measure.frequency(t[inside], tank[inside], 0.0),
            "tank_amplitude_v": float(amplitude),
            "swing_v": float(min(output[inside].max(), -output[inside].min())),
        })
    first, last = slots[0][1], slots[-1][2]
    core = measure.average_power(t, -core_current, vdd, first, last)
    buffer = measure.average_power(t, -buffer_current, vdd, first, last)
    return points, core, buffer


def measure_small_signal(log, path):
    """(gm of one pair device, differential parallel resistance Rp, gm Rp).

    The pair oscillates once gm Rp / 2 exceeds one, so gm Rp is twice the margin over the
    oscillation threshold.
    """
    gm = 0.5 * (simrun.measured(log, "pair_gm_p") + simrun.measured(log, "pair_gm_n"))
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 4:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected 4")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: the tank impedance is not finite")
    frequency, impedance = data[:, 0], data[:, 1] + 1j * data[:, 3]
    resonance = measure.zero_crossing(frequency, impedance.imag)
    admittance = 1.0 / np.interp(resonance, frequency, impedance.real)
    # The pair adds -gm/2 across the tank, so what is left once that is removed is the tank's loss
    loss = admittance + gm / 2
    if loss <= 0:
        raise ValueError(f"tank loss {loss:g} S is not positive at {resonance / 1e9:.2f} GHz")
    return gm, 1.0 / loss, gm / loss


# RUNS

def run_codes(bench, codes, vtunes, with_small_signal=False, with_stress=False, vdd=None,
              start_time=None, measure_time=None):
    vdd = simrun.corner()["vdd"] if vdd is None else vdd
    codes = list(codes)
    pairs = stress_pairs(simrun.inputs(bench)[1]) if with_stress else ()
    jobs = [(f"vco_tran_c{code}", transient_deck(code, vtunes, vdd, pairs, start_time, measure_time), ())
            for code in codes]
    if with_small_signal:
        pair = pair_devices(simrun.inputs(bench)[1])
        jobs += [(f"vco_ac_c{code}", small_signal_deck(code, vdd, pair), ()) for code in codes]
    workers = min(4, int(os.environ.get("SARFWD_JOBS", 1 if simrun.under_signoff() else 4)))
    logs = simrun.run_many(bench, jobs, workers=workers)

    folder = simrun.workdir(bench)
    results = {}
    for code in codes:
        points, core, buffer = measure_transient(folder / f"vco_tank_c{code}.txt", vtunes, vdd,
                                                 start_time, measure_time)
        result = {"code": code, "points": points, "core_power_w": core, "buffer_power_w": buffer}
        if with_stress:
            log = logs[f"vco_tran_c{code}"]
            for j, point in enumerate(points):
                point["stress_v"] = max(simrun.measured(log, f"stress{i}_p{j}") for i in range(len(pairs)))
            result["stress_v"] = max(point["stress_v"] for point in points)
        if with_small_signal:
            gm, rp, gain = measure_small_signal(logs[f"vco_ac_c{code}"], folder / f"vco_tank_ac_c{code}.txt")
            result.update(pair_gm_s=gm, tank_rp_ohm=rp, loop_gain=gain)
        results[code] = result
    return results


def small_signal(bench, codes, vdd=None):
    """{code: (gm, Rp, gm Rp)} from .op and .ac runs alone."""
    vdd = simrun.corner()["vdd"] if vdd is None else vdd
    pair = pair_devices(simrun.inputs(bench)[1])
    jobs = [(f"vco_ac_c{code}", small_signal_deck(code, vdd, pair), ()) for code in codes]
    workers = min(4, int(os.environ.get("SARFWD_JOBS", 1 if simrun.under_signoff() else 4)))
    logs = simrun.run_many(bench, jobs, workers=workers)
    folder = simrun.workdir(bench)
    return {code: measure_small_signal(logs[f"vco_ac_c{code}"], folder / f"vco_tank_ac_c{code}.txt") for code in codes}


def tuning_curve(bench, code, vtunes):
    """Frequencies (Hz) of one band code at each vtune, in one transient at the bench's corner."""
    vtunes = [float(v) for v in vtunes]
    if not vtunes:
        raise ValueError("no tuning voltages given")
    if code not in CODES:
        raise ValueError(f"band code {code} outside 0 to 31")
    result = run_codes(bench, [code], vtunes)[code]
    return [float(point["f_hz"]) for point in result["points"]]


# ANALYSIS

def curve(result):
    vtunes = np.array([p["vtune"] for p in result["points"]])
    freqs = np.array([p["f_hz"] for p in result["points"]])
    if vtunes.size < 2 or not np.all(np.isfinite(vtunes)) or not np.all(np.isfinite(freqs)):
        raise ValueError(f"code {result['code']}: fewer than two finite tuning points")
    if np.any(np.diff(vtunes) <= 0):
        raise ValueError(f"code {result['code']}: tuning points are not in rising order of vtune")
    if np.any(np.diff(freqs) <= 0):
        raise ValueError(f"code {result['code']}: frequency does not rise with vtune")
    return vtunes, freqs


def ends(result, vdd):
    """Frequencies at VL, vmid and VH, interpolated between measured points."""
    vtunes, freqs = curve(result)
    low, middle, high = window(vdd)
    if low < vtunes[0] - 1e-9 or high > vtunes[-1] + 1e-9:
        raise ValueError(f"code {result['code']}: window {low:.3f} to {high:.3f} V beyond the measured points")
    return tuple(float(np.interp(v, vtunes, freqs)) for v in (low, middle, high))


def within_window(result, vdd):
    """The run without its points outside VL to VH."""
    low, _, high = window(vdd)
    points = [p for p in result["points"] if low - 1e-9 <= p["vtune"] <= high + 1e-9]
    return {**result, "points": points}


def chord(result, vdd):
    """Slope (Hz/V) of the straight line from VL to VH."""
    low, _, high = window(vdd)
    f_low, _, f_high = ends(result, vdd)
    return (f_high - f_low) / (high - low)


def local_slopes(result):
    """Slopes (Hz/V) between neighbouring points."""
    vtunes, freqs = curve(result)
    return np.diff(freqs) / np.diff(vtunes)


def fit(result, vdd):
    """(cubic coefficients in vtune - vmid, highest power first, and vmid) through the measured points."""
    vtunes, freqs = curve(result)
    low, middle, high = window(vdd)
    if vtunes.size < 5:
        raise ValueError(f"code {result['code']}: {vtunes.size} points, a cubic fit needs five")
    if vtunes[0] > low + 1e-9 or vtunes[-1] < high - 1e-9:
        raise ValueError(f"code {result['code']}: the points do not span the window {low:.3f} to {high:.3f} V")
    poly = np.polyfit(vtunes - middle, freqs, 3)
    residual = np.max(np.abs(np.polyval(poly, vtunes - middle) - freqs))
    if residual > FIT_RESIDUAL_LIMIT:
        raise ValueError(f"code {result['code']}: the cubic misses a point by {residual / 1e6:.1f} MHz")
    return poly, middle


def kvco(poly, centre, vtune):
    """Derivative of the fitted cubic (Hz/V) at vtune."""
    return np.polyval(np.polyder(poly), np.asarray(vtune, dtype=float) - centre)


def kvco_figures(result, vdd):
    """Kvco (Hz/V) from the fit: at VL, vmid and VH, and the least and largest from VL to VH."""
    poly, centre = fit(result, vdd)
    low, middle, high = window(vdd)
    grid = kvco(poly, centre, np.linspace(low, high, KVCO_GRID))
    at = [float(kvco(poly, centre, v)) for v in (low, middle, high)]
    return {"vl": at[0], "vmid": at[1], "vh": at[2], "min": float(grid.min()), "max": float(grid.max())}


def covers(result, vdd):
    low, _, high = ends(result, vdd)
    return high >= RANGE_LOW_HZ and low <= RANGE_HIGH_HZ


def predict_codes(results, vdd, margin=0.0):
    """Codes whose window may reach the range, from 1/f^2 at VL and VH interpolated between measured codes."""
    measured = sorted(results)
    if len(measured) < 2:
        raise ValueError("fewer than two measured codes to interpolate between")
    edges = []
    for column in (0, 2):
        inverse = [ends(results[c], vdd)[column] ** -2 for c in measured]
        edges.append(np.interp(list(CODES), measured, inverse) ** -0.5)
    return {code for code, low, high in zip(CODES, *edges)
            if low <= RANGE_HIGH_HZ * (1 + margin) and high >= RANGE_LOW_HZ * (1 - margin)}


def lock_point(results, vdd, target_hz):
    """(code, vtune, Kvco) with the target inside the window and vtune nearest vmid."""
    middle = window(vdd)[1]
    best = None
    for code, result in results.items():
        vtunes, freqs = curve(result)
        if not freqs[0] <= target_hz <= freqs[-1]:
            continue
        vtune = float(np.interp(target_hz, freqs, vtunes))
        if vtunes.size >= 5:
            poly, centre = fit(result, vdd)
            slope = float(kvco(poly, centre, vtune))
        else:
            segment = min(int(np.searchsorted(vtunes, vtune)) - 1, len(vtunes) - 2)
            slope = float(local_slopes(result)[max(segment, 0)])
        if best is None or abs(vtune - middle) < abs(best[1] - middle):
            best = (code, vtune, slope)
    if best is None:
        raise ValueError(f"no band reaches {target_hz / 1e9:.3f} GHz inside the tuning window")
    return best


def lock_band(bench, target_hz=6.0e9):
    """(code, vtune, Kvco in Hz/V, that band's result) for the target at the bench's corner."""
    vdd = simrun.corner()["vdd"]
    middle = window(vdd)[1]
    guide = run_codes(bench, LOCK_GUIDE_CODES, [middle],
                      start_time=LOCK_GUIDE_START_TIME, measure_time=LOCK_GUIDE_MEASURE_TIME)
    inverse = [guide[c]["points"][0]["f_hz"] ** -2 for c in LOCK_GUIDE_CODES]
    fit_inverse = np.polyfit(LOCK_GUIDE_CODES, inverse, 2)
    guess = int(round(min(CODES, key=lambda c: abs(np.polyval(fit_inverse, c) - target_hz ** -2))))
    results = run_codes(bench, [guess], tuning_points(vdd))
    low, _, high = ends(results[guess], vdd)
    if not low <= target_hz <= high:
        # the guide missed by a band, and a set bit lowers the frequency, so the side is known
        neighbour = guess - 1 if target_hz > high else guess + 1
        if neighbour in CODES:
            results.update(run_codes(bench, [neighbour], tuning_points(vdd)))
    code, vtune, slope = lock_point(results, vdd, target_hz)
    return code, vtune, slope, results[code]


def find_lock(bench, target_hz=6.0e9):
    """(code, vtune, Kvco in Hz/V) for the target at the bench's corner."""
    return lock_band(bench, target_hz)[:3]


def overlap(results, covering, vdd):
    """Least overlap of adjacent covering bands as a share of their step, in percent."""
    shares = []
    for code in covering:
        if code + 1 not in covering:
            continue
        low_k, middle_k, _ = ends(results[code], vdd)
        _, middle_next, high_next = ends(results[code + 1], vdd)
        step = middle_k - middle_next
        if step <= 0:
            raise ValueError(f"codes {code} and {code + 1} do not step down in frequency")
        shares.append(100 * (high_next - low_k) / step)
    if not shares:
        raise ValueError("fewer than two adjacent bands cover the range")
    return min(shares)


def check_coverage(results, covering, vdd):
    """Raise unless 5.85 and 6.15 GHz each lie inside some covering band's window."""
    for target in (RANGE_LOW_HZ, RANGE_HIGH_HZ):
        if not any(ends(results[c], vdd)[0] <= target <= ends(results[c], vdd)[2] for c in covering):
            raise ValueError(f"no band holds {target / 1e9:.2f} GHz inside its tuning window")


# SWEEP

def read_floor(log):
    """The lowest hold voltage of a pump_floor run; it must lie between 0 V and the pump's output floor."""
    floor, output = simrun.measured(log, "vtune_floor_v"), simrun.measured(log, "output_floor_v")
    if not (np.isfinite(floor) and np.isfinite(output)):
        raise ValueError("pump_floor run printed a floor that is not finite")
    if not 0 < floor <= output + 0.05:
        raise ValueError(f"pump_floor run read the hold at {floor:.4g} V against the pump's {output:.4g} V")
    return floor


def pump_floor(bench, vdd):
    return read_floor(simrun.run_deck(bench, "pump_floor", DECKS / "pump_floor.sp", {"vdd": vdd}))


def find_covering(bench, vdd, with_stress, floor=RAIL_REACH):
    """(runs by code, covering codes). The guide runs three codes, and every code it predicts and
    each neighbour of a covering code gets a short run at VL, vmid and VH."""
    # The guide reaches the pump's limits only where the stress figure needs them
    guide = guide_points(vdd, floor) if with_stress else probe_points(vdd)
    runs = run_codes(bench, GUIDE_CODES, guide, with_stress=with_stress, vdd=vdd)
    wanted = predict_codes(runs, vdd, PREDICTION_MARGIN)
    while True:
        missing = sorted(wanted - set(runs))
        if missing:
            runs.update(run_codes(bench, missing, probe_points(vdd), with_stress=with_stress, vdd=vdd))
        covering = sorted(c for c, r in runs.items() if covers(r, vdd))
        if not covering:
            raise ValueError("no band reaches 5.85 to 6.15 GHz inside the tuning window")
        unknown = {c + s for c in covering for s in (-1, 1) if c + s in CODES} - set(runs)
        if not unknown:
            break
        wanted |= unknown
    return runs, covering


def steps(runs, covering, vdd):
    """{code: f(vmid) of the code less that of the next code} over the covering codes."""
    return {code: ends(runs[code], vdd)[1] - ends(runs[code + 1], vdd)[1]
            for code in covering if code + 1 in runs}


# BENCH

def sweep(bench, vdd=None):
    vdd = simrun.corner()["vdd"] if vdd is None else vdd
    floor = pump_floor(bench, vdd)
    runs, covering = find_covering(bench, vdd, with_stress=True, floor=floor)
    gains = small_signal(bench, SMALL_SIGNAL_CODES, vdd)
    return runs, covering, gains, floor


def report(runs, covering, gains, vdd, floor):
    lines = []

    def say(name, value, digits=4):
        lines.append(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}")

    if not covering:
        raise ValueError("no band reaches 5.85 to 6.15 GHz inside the tuning window")
    if not gains:
        raise ValueError("no start-up gain measured")
    # Python's min and max pass over a NaN unless it comes first, so refuse one here
    for c, result in runs.items():
        figures = [result[key] for key in ("core_power_w", "buffer_power_w", "stress_v")]
        figures += [point[key] for point in result["points"]
                    for key in ("f_hz", "tank_amplitude_v", "swing_v", "stress_v")]
        if not np.all(np.isfinite(figures)):
            raise ValueError(f"code {c}: a measured figure is not finite")
    if not np.all(np.isfinite([x for g in gains.values() for x in g])):
        raise ValueError("a start-up gain figure is not finite")
    check_coverage(runs, covering, vdd)

    low, _, high = window(vdd)
    in_window = [p for r in runs.values() for p in r["points"]
                 if low - FIT_MARGIN - 1e-9 <= p["vtune"] <= high + FIT_MARGIN + 1e-9]
    at_rails = [p for r in runs.values() for p in r["points"]
                if p["vtune"] < low - FIT_MARGIN - 1e-9 or p["vtune"] > high + FIT_MARGIN + 1e-9]
    if not at_rails:
        raise ValueError("no stress run at the pump's compliance limits")
    lows = [ends(r, vdd)[0] for r in runs.values() if len(r["points"]) >= 2]
    highs = [ends(r, vdd)[2] for r in runs.values() if len(r["points"]) >= 2]
    f_low, f_high = min(lows), max(highs)
    least_overlap = overlap(runs, covering, vdd)
    chords = {c: chord(runs[c], vdd) for c in covering}
    step_values = list(steps(runs, covering, vdd).values())
    # the guide's points at the pump's limits stay out of the lock point's interpolation
    code, vtune, lock_chord = lock_point({c: within_window(runs[c], vdd) for c in covering}, vdd, 6.0e9)
    amplitudes = [p["tank_amplitude_v"] for c in covering for p in runs[c]["points"]]

    say("f_low_ghz", f_low / 1e9)
    say("f_high_ghz", f_high / 1e9)
    say("overlap_pct", least_overlap, 1)
    say("swing_mv", 1e3 * min(p["swing_v"] for c in covering for p in runs[c]["points"]), 1)
    say("stress_v", max(p["stress_v"] for p in in_window + at_rails), 3)
    say("stress_v_window", max(p["stress_v"] for p in in_window), 3)
    say("stress_v_rails", max(p["stress_v"] for p in at_rails), 3)
    say("vtune_floor_v", floor, 4)
    say("kvco_chord_min_mhz_per_v", min(chords.values()) / 1e6, 1)
    say("kvco_chord_max_mhz_per_v", max(chords.values()) / 1e6, 1)
    if step_values:
        say("step_mhz", float(np.mean(step_values)) / 1e6, 1)
    say("margin_low_pct", 100 * (RANGE_LOW_HZ - f_low) / RANGE_LOW_HZ, 2)
    say("margin_high_pct", 100 * (f_high - RANGE_HIGH_HZ) / RANGE_HIGH_HZ, 2)
    say("covering_code_first", covering[0])
    say("covering_code_last", covering[-1])
    say("lock_code", code)
    say("lock_vtune", vtune, 4)
    say("lock_kvco_chord_mhz_per_v", lock_chord / 1e6, 1)
    say("loop_gain_min", min(g[2] for g in gains.values()), 2)
    say("tank_amplitude_min_v", min(amplitudes), 3)
    say("tank_amplitude_max_v", max(amplitudes), 3)
    say("core_power_mw", 1e3 * max(runs[c]["core_power_w"] for c in covering), 3)
    say("core_current_ma", 1e3 * max(runs[c]["core_power_w"] for c in covering) / vdd, 3)
    say("obuf_power_mw", 1e3 * max(runs[c]["buffer_power_w"] for c in covering), 3)

    for c in sorted(runs):
        result = runs[c]
        for point in result["points"]:
            say(f"f_ghz_c{c}_{point_label(point['vtune'])}", point["f_hz"] / 1e9, 4)
        if c in chords:
            say(f"kvco_chord_mhz_per_v_c{c}", chords[c] / 1e6, 1)
        say(f"tank_amplitude_v_c{c}", min(p["tank_amplitude_v"] for p in result["points"]), 3)
        say(f"swing_mv_c{c}", 1e3 * min(p["swing_v"] for p in result["points"]), 1)
        say(f"stress_v_c{c}", result["stress_v"], 3)
        say(f"core_power_mw_c{c}", 1e3 * result["core_power_w"], 3)
    for c in sorted(gains):
        gm, rp, gain = gains[c]
        say(f"pair_gm_ms_c{c}", 1e3 * gm, 2)
        say(f"tank_rp_ohm_c{c}", rp, 0)
        say(f"loop_gain_c{c}", gain, 2)
    return lines


def main():
    corner = simrun.corner()
    # hand runs keep one folder per corner, so that corners can run side by side
    bench = BENCH if simrun.under_signoff() else f"{BENCH}/{corner['name']}"
    try:
        runs, covering, gains, floor = sweep(bench, corner["vdd"])
        lines = report(runs, covering, gains, corner["vdd"], floor)
    except (simrun.SimulationError, ValueError, OSError) as error:
        simrun.fail(str(error).splitlines()[0])
    data = {"corner": corner, "covering": covering,
            "run": os.path.relpath(simrun.workdir(bench), simrun.ROOT),
            "results": {str(c): r for c, r in runs.items()},
            "gains": {str(c): list(g) for c, g in gains.items()}}
    (simrun.workdir(bench) / "tuning.json").write_text(json.dumps(data, indent=1))
    print("\n".join(lines))
    print(f"cpu_minutes = {simrun.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
