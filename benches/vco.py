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
COARSE_CODES = (0, 8, 16, 24, 31)
CODES = range(32)

TIME_STEP = 3.3e-12        # 50 steps a cycle at 6 GHz
START_TIME = 8e-9
SETTLE_TIME = 5e-9         # five time constants of the varactor gate bias
MEASURE_TIME = 3e-9
VTUNE_EDGE = 100e-12
MINIMUM_AMPLITUDE = 0.1    # V differential; below this the tank is taken as not oscillating
LEVEL_CONVERTER_INPUT = 8e-15   # cml2cmos gates behind its coupling caps, and 20 um of wire

THIN_OXIDE = ("sg13_lv_nmos", "sg13_lv_pmos")
STRESSED_BLOCKS = ("xcore", "xbuffer")


# TUNING POINTS

def window(vdd):
    """(VL, vmid, VH) of the tuning window at this supply."""
    if not vdd > 0:
        raise ValueError(f"supply {vdd} V is not a positive number")
    return vdd / 3, vdd / 2, 2 * vdd / 3


def tuning_points(vdd):
    """Pairs of points at the window's ends and middle, so that each gives a local slope."""
    low, middle, high = window(vdd)
    return [low, low + 0.05, middle - 0.025, middle + 0.025, high - 0.05, high]


def point_label(vtune):
    return f"v{vtune:.2f}".replace(".", "p")


def schedule(count):
    """(step time, measure from, measure to) of each point in one transient."""
    slots = []
    start = 0.0
    for i in range(count):
        settle = START_TIME if i == 0 else SETTLE_TIME
        slots.append((start, start + settle, start + settle + MEASURE_TIME))
        start += settle + MEASURE_TIME
    return slots


# DECK

def blocks(code, vdd, tune_source):
    bits = "\n".join(f"Vband{k} b{k} 0 {vdd if code >> k & 1 else 0}" for k in range(5))
    return f"""
.options method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_core vdd_core 0 {vdd}
Venable en 0 {vdd}

* BIAS
Xbias vdd 0 en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xpump_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=10u l=3u ng=5 ; the pump's input diode

* TUNING AND BAND
{tune_source}
Rtune tune_source vtune 1k
{bits}

* OSCILLATOR
Xcore vdd_core 0 tp tn vtune b0 b1 b2 b3 b4 ib_tail vg0 vg1 vg2 en vco_core
Xcoil tp tn vdd_core coil

* LOADS
Xbuffer vdd 0 tp tn outp outn ib_obuf obuf
Cload_p outp 0 100f
Cload_n outn 0 100f
Xdivider vdd 0 tp tn half_p half_n ib_div1 div2
Xdivider_next vdd 0 half_p half_n quarter_p quarter_n ib_div2 div2
Cnext_p quarter_p 0 {LEVEL_CONVERTER_INPUT}
Cnext_n quarter_n 0 {LEVEL_CONVERTER_INPUT}
"""


def voltage(node):
    return "0" if node in ("0", "gnd") else f"v({node})"


def transient_deck(code, vtunes, vdd, stress_pairs=()):
    slots = schedule(len(vtunes))
    corners = [f"0 {vtunes[0]:.4f}"]
    for (start, _, _), previous, vtune in zip(slots[1:], vtunes, vtunes[1:]):
        corners.append(f"{start:.4e} {previous:.4f} {start + VTUNE_EDGE:.4e} {vtune:.4f}")
    source = f"Vtune_source tune_source 0 PWL({' '.join(corners)})"
    stop = slots[-1][2] + 20 * TIME_STEP

    # The stress figure covers every measured window, steps between points included
    stress = []
    for i, (high, low) in enumerate(stress_pairs):
        stress.append(f"let stress{i} = abs({voltage(high)} - {voltage(low)})")
        stress.append(f"meas tran stress{i}_max max stress{i} from={slots[0][1]:.4e} to={slots[-1][2]:.4e}")

    return blocks(code, vdd, source) + f"""
.ic v(tp)={vdd + 0.05} v(tn)={vdd - 0.05}

.control
tran {TIME_STEP} {stop:.4e} 0 {TIME_STEP}
wrdata vco_tank_c{code}.txt v(tp) v(tn) v(outp) v(outn) i(Vdd_core)
{chr(10).join(stress)}
.endc
"""


def small_signal_deck(code, vdd):
    """.op for the pair's gm and .ac for the loaded tank, at vmid and the balanced point."""
    middle = window(vdd)[1]
    return blocks(code, vdd, f"Vtune_source tune_source 0 {middle}") + f"""
Idrive tn tp dc 0 ac 1

.control
op
let gm_p = @n.xcore.xpair_p.nsg13_lv_nmos[gm]
let gm_n = @n.xcore.xpair_n.nsg13_lv_nmos[gm]
echo "pair_gm_p = $&gm_p"
echo "pair_gm_n = $&gm_n"
ac lin 1101 3.5e9 9e9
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


def stress_pairs(netlist):
    subcircuits = read_subcircuits(netlist)
    top = {
        "xcore": ("vco_core", "vdd_core 0 tp tn vtune b0 b1 b2 b3 b4 ib_tail vg0 vg1 vg2 en"),
        "xbuffer": ("obuf", "vdd 0 tp tn outp outn ib_obuf"),
    }
    pairs = set()
    for instance in STRESSED_BLOCKS:
        model, nets = top[instance]
        pairs |= thin_oxide_pairs(subcircuits, instance, model, nets.split())
    return sorted(pairs)


# MEASUREMENT

def measure_transient(path, vtunes, vdd):
    """Frequency, tank amplitude and buffer swing in each window, and the core's supply power."""
    if len(vtunes) == 0:
        raise ValueError("no tuning voltages given")
    t, (tank_p, tank_n, out_p, out_n, core_current) = simrun.read_wrdata(path, 5)
    if not np.all(np.isfinite([tank_p, tank_n, out_p, out_n])):
        raise ValueError(f"{path}: the tank or output waveform is not finite")
    tank = tank_p - tank_n
    output = out_p - out_n
    points = []
    for vtune, (_, t_from, t_to) in zip(vtunes, schedule(len(vtunes))):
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
    first, last = schedule(len(vtunes))[0][1], schedule(len(vtunes))[-1][2]
    power = measure.average_power(t, -core_current, vdd, first, last)
    return points, power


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

def run_codes(bench, codes, vtunes, with_small_signal=False, with_stress=False):
    vdd = simrun.corner()["vdd"]
    pairs = stress_pairs(simrun.inputs(bench)[1]) if with_stress else ()
    jobs = [(f"vco_tran_c{code}", transient_deck(code, vtunes, vdd, pairs), ()) for code in codes]
    if with_small_signal:
        jobs += [(f"vco_ac_c{code}", small_signal_deck(code, vdd), ()) for code in codes]
    workers = min(4, int(os.environ.get("SARFWD_JOBS", "4")))
    logs = simrun.run_many(bench, jobs, workers=workers)

    folder = simrun.workdir(bench)
    results = {}
    for code in codes:
        points, power = measure_transient(folder / f"vco_tank_c{code}.txt", vtunes, vdd)
        result = {"code": code, "points": points, "core_power_w": power}
        if with_stress:
            log = logs[f"vco_tran_c{code}"]
            result["stress_v"] = max(simrun.measured(log, f"stress{i}_max") for i in range(len(pairs)))
        if with_small_signal:
            gm, rp, gain = measure_small_signal(logs[f"vco_ac_c{code}"], folder / f"vco_tank_ac_c{code}.txt")
            result.update(pair_gm_s=gm, tank_rp_ohm=rp, loop_gain=gain)
        results[code] = result
    return results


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
    """Frequencies at VL, vmid and VH (vmid between the two middle points)."""
    vtunes, freqs = curve(result)
    low, middle, high = window(vdd)
    if low < vtunes[0] or high > vtunes[-1]:
        raise ValueError(f"code {result['code']}: window {low:.3f} to {high:.3f} V beyond the measured points")
    return tuple(float(np.interp(v, vtunes, freqs)) for v in (low, middle, high))


def local_slopes(result):
    """Slopes (Hz/V) between neighbouring points; the first, middle and last are the local ones."""
    vtunes, freqs = curve(result)
    return np.diff(freqs) / np.diff(vtunes)


def covers(result, vdd):
    low, _, high = ends(result, vdd)
    return high >= RANGE_LOW_HZ and low <= RANGE_HIGH_HZ


def predict_codes(results, vdd):
    """Codes whose window may reach the range, from 1/f^2 interpolated between measured codes."""
    measured = sorted(results)
    wanted = set()
    for column in (0, 2):
        inverse = [ends(results[c], vdd)[column] ** -2 for c in measured]
        for code in CODES:
            f_code = np.interp(code, measured, inverse) ** -0.5
            if RANGE_LOW_HZ * 0.99 <= f_code <= RANGE_HIGH_HZ * 1.01:
                wanted.add(code)
    return wanted


def lock_point(results, vdd, target_hz):
    """(code, vtune, Kvco) with the target inside the window and vtune nearest vmid."""
    middle = window(vdd)[1]
    best = None
    for code, result in results.items():
        vtunes, freqs = curve(result)
        if not freqs[0] <= target_hz <= freqs[-1]:
            continue
        vtune = float(np.interp(target_hz, freqs, vtunes))
        segment = min(int(np.searchsorted(vtunes, vtune)) - 1, len(vtunes) - 2)
        kvco = float(local_slopes(result)[max(segment, 0)])
        if best is None or abs(vtune - middle) < abs(best[1] - middle):
            best = (code, vtune, kvco)
    if best is None:
        raise ValueError(f"no band reaches {target_hz / 1e9:.3f} GHz inside the tuning window")
    return best


def lock_band(bench, target_hz=6.0e9):
    """(code, vtune, Kvco in Hz/V, that band's result) for the target at the bench's corner."""
    vdd = simrun.corner()["vdd"]
    middle = window(vdd)[1]
    guide = run_codes(bench, [8, 16, 24], [middle])
    inverse = [guide[c]["points"][0]["f_hz"] ** -2 for c in (8, 16, 24)]
    fit = np.polyfit([8, 16, 24], inverse, 2)
    guess = int(round(min(CODES, key=lambda c: abs(np.polyval(fit, c) - target_hz ** -2))))
    results = run_codes(bench, [guess], tuning_points(vdd))
    low, _, high = ends(results[guess], vdd)
    if not low <= target_hz <= high:
        # the guide missed by a band, so its neighbours decide
        neighbours = [c for c in (guess - 1, guess + 1) if c in CODES]
        results.update(run_codes(bench, neighbours, tuning_points(vdd)))
    code, vtune, kvco = lock_point(results, vdd, target_hz)
    return code, vtune, kvco, results[code]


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


# BENCH

def sweep(bench):
    vdd = simrun.corner()["vdd"]
    points = tuning_points(vdd)
    results = run_codes(bench, COARSE_CODES, points, with_small_signal=True, with_stress=True)
    while True:
        covering = {c for c, r in results.items() if covers(r, vdd)}
        wanted = predict_codes(results, vdd) | covering
        wanted |= {c + step for c in covering for step in (-1, 1) if c + step in CODES}
        missing = sorted(wanted - set(results))
        if not missing:
            return results, sorted(covering)
        results.update(run_codes(bench, missing, points, with_small_signal=True, with_stress=True))


def report(results, covering, vdd):
    lines = []

    def say(name, value, digits=4):
        lines.append(f"{name} = {value:.{digits}f}" if isinstance(value, float) else f"{name} = {value}")

    if not covering:
        raise ValueError("no band reaches 5.85 to 6.15 GHz inside the tuning window")
    # Python's min and max pass over a NaN unless it comes first, so refuse one here
    for c, result in results.items():
        figures = [result[key] for key in ("core_power_w", "stress_v", "pair_gm_s", "tank_rp_ohm", "loop_gain")]
        figures += [point[key] for point in result["points"] for key in ("tank_amplitude_v", "swing_v")]
        if not np.all(np.isfinite(figures)):
            raise ValueError(f"code {c}: a measured figure is not finite")
    lows = [ends(r, vdd)[0] for r in results.values()]
    highs = [ends(r, vdd)[2] for r in results.values()]
    f_low, f_high = min(lows), max(highs)
    least_overlap = overlap(results, covering, vdd)
    slopes = np.concatenate([local_slopes(results[c]) for c in covering])
    steps = [ends(results[c], vdd)[1] - ends(results[c + 1], vdd)[1] for c in covering if c + 1 in covering]
    code, vtune, kvco = lock_point({c: results[c] for c in covering}, vdd, 6.0e9)

    say("f_low_ghz", f_low / 1e9)
    say("f_high_ghz", f_high / 1e9)
    say("overlap_pct", least_overlap, 1)
    say("swing_mv", 1e3 * min(p["swing_v"] for c in covering for p in results[c]["points"]), 1)
    say("stress_v", max(r["stress_v"] for r in results.values()), 3)
    say("kvco_min_mhz_per_v", float(slopes.min()) / 1e6, 1)
    say("kvco_max_mhz_per_v", float(slopes.max()) / 1e6, 1)
    say("step_mhz", float(np.mean(steps)) / 1e6, 1)
    say("margin_low_pct", 100 * (RANGE_LOW_HZ - f_low) / RANGE_LOW_HZ, 2)
    say("margin_high_pct", 100 * (f_high - RANGE_HIGH_HZ) / RANGE_HIGH_HZ, 2)
    say("covering_code_first", covering[0])
    say("covering_code_last", covering[-1])
    say("lock_code", code)
    say("lock_vtune", vtune, 4)
    say("lock_kvco_mhz_per_v", kvco / 1e6, 1)
    say("loop_gain_min", min(r["loop_gain"] for r in results.values()), 2)
    say("tank_amplitude_min_v", min(p["tank_amplitude_v"] for c in covering for p in results[c]["points"]), 3)
    say("core_power_mw", 1e3 * max(results[c]["core_power_w"] for c in covering), 3)

    for c in sorted(results):
        result = results[c]
        for point in result["points"]:
            say(f"f_ghz_c{c}_{point_label(point['vtune'])}", point["f_hz"] / 1e9, 4)
        local = local_slopes(result)
        for place, slope in (("vl", local[0]), ("vmid", local[len(local) // 2]), ("vh", local[-1])):
            say(f"kvco_mhz_per_v_c{c}_{place}", float(slope) / 1e6, 1)
        say(f"tank_amplitude_v_c{c}", min(p["tank_amplitude_v"] for p in result["points"]), 3)
        say(f"swing_mv_c{c}", 1e3 * min(p["swing_v"] for p in result["points"]), 1)
        say(f"stress_v_c{c}", result["stress_v"], 3)
        say(f"pair_gm_ms_c{c}", 1e3 * result["pair_gm_s"], 2)
        say(f"tank_rp_ohm_c{c}", result["tank_rp_ohm"], 0)
        say(f"loop_gain_c{c}", result["loop_gain"], 2)
        say(f"core_power_mw_c{c}", 1e3 * result["core_power_w"], 3)
    return lines


def main():
    corner = simrun.corner()
    try:
        results, covering = sweep(BENCH)
        lines = report(results, covering, corner["vdd"])
    except (simrun.SimulationError, ValueError, OSError) as error:
        simrun.fail(str(error).splitlines()[0])
    data = {"corner": corner, "covering": covering,
            "run": os.path.relpath(simrun.workdir(BENCH), simrun.ROOT),
            "results": {str(c): r for c, r in results.items()}}
    (simrun.workdir(BENCH) / "tuning.json").write_text(json.dumps(data, indent=1))
    print("\n".join(lines))


if __name__ == "__main__":
    main()
