import json
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402
import divchain  # noqa: E402
import fits  # noqa: E402
import loop  # noqa: E402
import measure  # noqa: E402
import pump  # noqa: E402
import simrun  # noqa: E402
import vco  # noqa: E402
from settling import distinct_times  # noqa: E402

BENCH = "noise"
DECKS = ROOT / "benches" / "decks"
TARGET_HZ = 6.0e9
F_REF = 250e6

# IMPULSE SENSITIVITY RUN
KICKS = 24
KICK_CYCLES = 6             # whole cycles between kicks, each kick a 24th of a cycle later
KICK_CURRENT = 1e-3
KICK_EDGE = 2e-12
KICK_TOP = 2e-12            # 4 fC a kick, about 2% of the tank's charge swing
KICK_START = 3e-9
KICK_SETTLE = 0.4e-9        # crossings this soon after a kick still carry its amplitude transient
STEPS_PER_CYCLE = 200
WINDOW_CROSSINGS = 3        # least rising and falling crossings on either side of a kick

# BIAS POINTS
BIAS_POINTS = 24
LOW_START = 1e5
LOW_STOP = 1e8

# PUMP
PUMP_START = 1e4
PUMP_STOP = 2e10            # the overlap's window folds noise from up to 80 harmonics of the reference
PUMP_POINTS = 10

# EDGES OF THE REFERENCE AND FEEDBACK PATHS
EDGE_STEPS_PER_CYCLE = 50
EDGES_STOP = 13e-9
EDGES_SETTLED = 3e-9        # div6 counts from its reset at 1 ns
EDGE_COLUMNS = ["tank", "half_p", "half_n", "quarter_p", "quarter_n", "first_n", "second_n", "div_clock",
                "feedback", "count3", "out_b", "fb", "ref_mid", "ref_buf", "r_clkneg", "r_clkpos", "r_net5",
                "up_qn", "up_pass", "up", "f_clkneg", "f_clkpos", "f_net5", "dn_qn", "dn_pass", "dn"]
LOGIC_WHITE = 1e9           # Hz, where the held nodes' noise is read as white

# Each stage of noise_logic.sp: its share of the budget, its signal in the edges transient, the
# direction of the edge that leads to the PFD's rising output, and whether it is differential
LOGIC_EDGES = {
    "ref_mid": ("refbuf", "ref_mid", False, False),
    "ref_buf": ("refbuf", "ref_buf", True, False),
    "r_clkneg": ("pfd", "r_clkneg", False, False),
    "r_clkpos": ("pfd", "r_clkpos", True, False),
    "r_net5": ("pfd", "r_net5", True, False),
    "up_qn": ("pfd", "up_qn", False, False),
    "up_pass": ("pfd", "up_pass", False, False),
    "up": ("pfd", "up", True, False),
    "f_clkneg": ("pfd", "f_clkneg", False, False),
    "f_clkpos": ("pfd", "f_clkpos", True, False),
    "f_net5": ("pfd", "f_net5", True, False),
    "dn_qn": ("pfd", "dn_qn", False, False),
    "dn_pass": ("pfd", "dn_pass", False, False),
    "dn": ("pfd", "dn", True, False),
    "half": ("divider", "half", False, True),
    "quarter": ("divider", "quarter", True, True),
    "first_n": ("divider", "first_n", True, False),
    "second_n": ("divider", "second_n", False, False),
    "div_clock": ("divider", "div_clock", True, False),
    "feedback": ("divider", "feedback", False, False),
    "count3": ("divider", "count3", True, False),
    "out_b": ("divider", "out_b", False, False),
    "fb": ("divider", "fb", True, False),
}
BIASED_STAGES = ("half", "quarter", "first_n")
# Instances of noise_logic.sp and the stage whose held node their noise reaches
LOGIC_INSTANCES = {
    "xrefbuf_mid": "ref_mid", "xrefbuf_out": "ref_buf",
    **{f"xpfd_r_{stage}": edge for stage, edge in (("clkneg", "r_clkneg"), ("clkpos", "r_clkpos"), ("net5", "r_net5"),
                                                  ("up_qn", "up_qn"), ("up_pass", "up_pass"), ("up", "up"))},
    **{f"xpfd_f_{stage}": edge for stage, edge in (("clkneg", "f_clkneg"), ("clkpos", "f_clkpos"), ("net5", "f_net5"),
                                                  ("dn_qn", "dn_qn"), ("dn_pass", "dn_pass"), ("dn", "dn"))},
    "xbias_half": "half", "xdiv_half": "half", "xdiv_half_load": "half",
    "xbias_quarter": "quarter", "xdiv_quarter": "quarter", "xquarter_load": "quarter",
    "xcml_first_n": "first_n", "xcml_second_n": "second_n",
    "xcml_div_clock": "div_clock", "xcml_div_clock_load": "div_clock",
    "xdiv6_feedback": "feedback", "xdiv6_count3": "count3", "xdiv6_out_b": "out_b", "xdiv6_fb": "fb",
}

# The core's nets, as drawn and as extracted, that place a device in a group
TANK_NODES = ("tp", "tn")
TAIL_NETS = {"tail", "tail_gate", "ib"}


# KICK RESPONSE

def kick_schedule(period, kicks=KICKS, start=KICK_START):
    """(kick period, kick centres, stop time) for kicks that step one kicks-th of a cycle each."""
    if not period > 0:
        raise ValueError(f"period {period!r} must be positive")
    spacing = (KICK_CYCLES + 1 / kicks) * period
    centres = start + np.arange(kicks) * spacing + KICK_EDGE + KICK_TOP / 2
    return spacing, centres, start + kicks * spacing + KICK_SETTLE


def step_at(rising, falling, before, after):
    """(phase of the instant in radians from a rising crossing, period, step in seconds) from
    the crossings of one window before and one after an instant.

    The crossings lie on one line of slope period with the falling ones at an offset of their
    own, and those after the instant are moved by the step, which is positive when they come
    late. before and after are (from, to) time windows.
    """
    rising = measure.edges(rising, "rising crossings")
    falling = measure.edges(falling, "falling crossings")
    rows = []
    for side, (start, stop) in enumerate((before, after)):
        for kind, crossings in enumerate((rising, falling)):
            inside = crossings[(crossings >= start) & (crossings < stop)]
            if inside.size < WINDOW_CROSSINGS:
                raise ValueError(f"{inside.size} {'falling' if kind else 'rising'} crossings from "
                                 f"{start * 1e9:.3f} to {stop * 1e9:.3f} ns, need {WINDOW_CROSSINGS}")
            rows += [(time, kind, side) for time in inside]
    times = np.array([row[0] for row in rows])
    kinds = np.array([row[1] for row in rows], dtype=float)
    sides = np.array([row[2] for row in rows], dtype=float)

    anchor = rising[(rising >= before[0]) & (rising < before[1])]
    guess = float(np.median(np.diff(anchor)))
    counts = np.round((times - anchor[0] - kinds * guess / 2) / guess)
    matrix = np.column_stack([np.ones_like(times), counts, kinds, sides])
    solution, _, rank, _ = np.linalg.lstsq(matrix, times, rcond=None)
    origin, period, _, step = solution
    if rank < 4 or not period > 0:
        raise ValueError("the crossings do not fix a period and a step")
    misfit = np.max(np.abs(matrix @ solution - times))
    if misfit > 0.05 * period:
        raise ValueError(f"a crossing misses the fitted line by {misfit * 1e12:.1f} ps")
    instant = before[1]
    phase = 2 * np.pi * np.mod((instant - origin) / period, 1.0)
    return float(phase), float(period), float(step)


def kick_sensitivities(t, difference, centres, charge, settle=KICK_SETTLE):
    """(phases, phase shift per unit charge in rad/C, period) of kicks at centres into tp.

    A kick that makes the crossings of tp - tn come early advances the phase, so the shift
    is -2 pi step / period. Each kick is judged against the crossings from settle after the
    kick before it (or a kick spacing before the first) up to the kick, and those from settle
    after it up to the next.
    """
    centres = measure.edges(centres, "kick times")
    if not charge > 0:
        raise ValueError(f"kick charge {charge!r} must be positive")
    time, value = distinct_times(t, difference)
    rising = measure.crossings(time, value, 0.0)
    falling = measure.crossings(time, value, 0.0, rising=False)
    spacing = np.diff(centres).min() if centres.size > 1 else 1e-9
    bounds = np.concatenate([[centres[0] - spacing], centres, [time[-1]]])
    phases, shifts, periods = [], [], []
    for k, centre in enumerate(centres):
        before = (bounds[k] + (settle if k else 0.0), centre)
        after = (centre + settle, bounds[k + 2])
        phase, period, step = step_at(rising, falling, before, after)
        phases.append(phase)
        shifts.append(-2 * np.pi * step / period / charge)
        periods.append(period)
    return np.array(phases), np.array(shifts), float(np.mean(periods))


def steady_cycle(t, tank_p, tank_n, stop, points=BIAS_POINTS):
    """(phases, tp, tn) at points instants evenly over the last whole cycle before stop, phase
    zero at the rising zero crossing of tp - tn."""
    time, p, n = distinct_times(t, tank_p, tank_n)
    rising = measure.crossings(time, p - n, 0.0)
    rising = rising[rising < stop]
    if rising.size < 2:
        raise ValueError("no whole cycle before the first kick")
    start, end = rising[-2], rising[-1]
    phases = 2 * np.pi * np.arange(points) / points
    instants = start + (end - start) * phases / (2 * np.pi)
    return phases, np.interp(instants, time, p), np.interp(instants, time, n)


def steady_figures(t, tank_p, tank_n, core_current, vdd, stop, cycles=4):
    """(frequency, differential peak amplitude, core power) over whole cycles before stop."""
    time, p, n, current = distinct_times(t, tank_p, tank_n, core_current)
    difference = p - n
    rising = measure.crossings(time, difference, 0.0)
    rising = rising[rising < stop]
    if rising.size < cycles + 1:
        raise ValueError(f"{rising.size} rising crossings before {stop * 1e9:.2f} ns, need {cycles + 1}")
    start, end = rising[-cycles - 1], rising[-1]
    inside = (time >= start) & (time <= end)
    amplitude = 0.5 * (difference[inside].max() - difference[inside].min())
    power = measure.average_power(time, -current, vdd, start, end)
    return cycles / (end - start), float(amplitude), power


# DEVICE GROUPS

def core_groups(netlist):
    """{instance: group} of the core's devices, by their wiring, so that drawn and extracted
    cores group alike: pair, varactor, tail, bank, tank or other."""
    subcircuits = vco.read_subcircuits(netlist)
    if "vco_core" not in subcircuits:
        raise ValueError("subcircuit vco_core not found in the netlist")
    groups = {}
    for name, nets, model in subcircuits["vco_core"][1]:
        if model == "sg13_lv_nmos" and len(nets) == 4:
            drain, gate, source, _ = nets
            if gate in TANK_NODES and ({drain, source} & set(TANK_NODES)) - {gate}:
                groups[name] = "pair"
                continue
            if drain == source:
                groups[name] = "varactor"
                continue
        if any(net.startswith("gate") for net in nets):
            groups[name] = "varactor"
        elif set(nets) & TAIL_NETS:
            groups[name] = "tail"
        elif any(net.startswith("bit") or net == "bank_park" for net in nets):
            groups[name] = "bank"
        elif model == "cap_cmim" and set(nets) == set(TANK_NODES):
            groups[name] = "tank"
        else:
            groups[name] = "other"
    missing = {"pair", "varactor", "tail"} - set(groups.values())
    if missing:
        raise ValueError(f"no {', '.join(sorted(missing))} devices found in vco_core")
    return groups


def oscillator_group(groups):
    """Group of a device path of the oscillator decks: the core's by wiring, the coil as tank,
    the bias block as tail, because its reference sets the tail current, the buffer and the
    dividers as loads, and the rest other."""
    def group_of(device):
        parts = device.split(".")
        if parts[0] == "xcore":
            # elements placed in the core itself, such as the shunts on floating bodies, are other
            if len(parts) < 2:
                return "other"
            if parts[1] not in groups:
                raise ValueError(f"noise source {device} is no device of vco_core")
            return groups[parts[1]]
        if parts[0] == "xcoil":
            return "tank"
        if parts[0] == "xbias":
            return "tail"
        if parts[0] in ("xbuffer", "xdivider", "xdivider_next"):
            return "loads"
        return "other"
    return group_of


# OSCILLATOR RUNS

def band_parameters(code, vdd, vtune):
    if code not in vco.CODES:
        raise ValueError(f"band code {code} outside 0 to 31")
    return {"vdd": vdd, "vtune": vtune, **{f"b{k}": (code >> k) & 1 for k in range(5)}}


def isf_run(code, vdd, vtune, period):
    """Sensitivity, kick phases and shifts, and the steady cycle's figures and bias points."""
    spacing, centres, stop = kick_schedule(period)
    parameters = band_parameters(code, vdd, vtune)
    parameters.update(kick_current=KICK_CURRENT, kick_edge=KICK_EDGE, kick_top=KICK_TOP, kick_start=KICK_START,
                      kick_period=spacing, time_step=period / STEPS_PER_CYCLE, stop_time=stop)
    simrun.run_deck(BENCH, "noise_isf", DECKS / "noise_isf.sp", parameters)
    t, (tank_p, tank_n, core_current) = simrun.read_wrdata(simrun.workdir(BENCH) / "noise_isf" / "noise_isf.txt", 3)
    charge = KICK_CURRENT * (KICK_EDGE + KICK_TOP)
    phases, shifts, _ = kick_sensitivities(t, tank_p - tank_n, centres, charge)
    frequency, amplitude, power = steady_figures(t, tank_p, tank_n, core_current, vdd, centres[0])
    bias_phases, bias_p, bias_n = steady_cycle(t, tank_p, tank_n, centres[0])
    return {"sensitivity": budget.fit_sensitivity(phases, shifts), "kick_phases": phases, "kick_shifts": shifts,
            "frequency": frequency, "amplitude": amplitude, "power": power, "charge": charge,
            "bias": list(zip(bias_phases, bias_p, bias_n))}


def bias_point(code, vdd, vtune, index, phase, tank_p, tank_n, carrier):
    name = f"noise_osc_{index:02d}"
    parameters = band_parameters(code, vdd, vtune)
    parameters.update(tp=tank_p, tn=tank_n, carrier=carrier, low_start=LOW_START, low_stop=LOW_STOP)
    simrun.run_deck(BENCH, name, DECKS / "noise_osc.sp", parameters)
    folder = simrun.workdir(BENCH) / name
    point = budget.BiasPoint(phase=phase)
    for output, key in (("out_p", "p"), ("out_n", "n"), ("out_sum", "sum")):
        _, spectra = budget.read_noise(folder / f"noise_osc_{output}_carrier.raw")
        point.carrier[key] = budget.contributions(spectra)
        frequency, spectra = budget.read_noise(folder / f"noise_osc_{output}_low.raw")
        if point.low_frequency is not None and not np.array_equal(frequency, point.low_frequency):
            raise ValueError(f"{name}: the low-frequency grids of its outputs differ")
        point.low_frequency = frequency
        point.low[key] = budget.contributions(spectra)
    return point


def oscillator_noise(code, vdd, vtune, isf, netlist):
    """({group: A of S_phi = A / f^2}, {group: flicker S_phi on the low frequencies}, the low
    frequencies) of the free-running oscillator, from one .noise deck a bias point."""
    points = [bias_point(code, vdd, vtune, index, phase, tank_p, tank_n, isf["frequency"])
              for index, (phase, tank_p, tank_n) in enumerate(isf["bias"])]
    group_of = oscillator_group(core_groups(netlist))
    white = budget.oscillator_white(isf["sensitivity"], points, group_of)
    flicker = budget.oscillator_flicker(isf["sensitivity"], points, group_of)
    return white, flicker, points[0].low_frequency


def tank_figures(code, vdd, vtune):
    """(resonance in Hz, differential parallel resistance in Ohm) of the loaded tank, tail off."""
    simrun.run_deck(BENCH, "noise_tank", DECKS / "noise_tank.sp", band_parameters(code, vdd, vtune))
    data = np.loadtxt(simrun.workdir(BENCH) / "noise_tank" / "noise_tank.txt", ndmin=2)
    if data.shape[1] != 4 or not np.all(np.isfinite(data)):
        raise ValueError("the tank impedance file is garbled")
    frequency, impedance = data[:, 0], data[:, 1] + 1j * data[:, 3]
    resonance = measure.zero_crossing(frequency, impedance.imag)
    resistance = float(np.interp(resonance, frequency, impedance.real))
    if not resistance > 0:
        raise ValueError(f"the tank reads {resistance:.1f} Ohm at resonance")
    return resonance, resistance


def coil_inductance(path=ROOT / "spice" / "coil.spice"):
    """Differential inductance (H) of the coil model: its inductors in series from tp to tn."""
    total = 0.0
    for line in Path(path).read_text().splitlines():
        words = line.split(";")[0].split()
        if words and words[0][0].lower() == "l" and len(words) >= 4:
            total += float(words[3].lower().replace("n", "e-9").replace("p", "e-12"))
    if not total > 0:
        raise ValueError(f"no inductor found in {path}")
    return total


# LOOP FITS

def edge_signals(vdd, amplitude):
    """{signal: waveform} and time of the edges transient of the reference and feedback paths."""
    parameters = {"vdd": vdd, "carrier": TARGET_HZ, "amplitude": amplitude,
                  "time_step": 1 / (EDGE_STEPS_PER_CYCLE * TARGET_HZ), "stop_time": EDGES_STOP}
    simrun.run_deck(BENCH, "noise_edges", DECKS / "noise_edges.sp", parameters)
    path = simrun.workdir(BENCH) / "noise_edges" / "noise_edges.txt"
    t, columns = simrun.read_wrdata(path, len(EDGE_COLUMNS))
    t, *columns = distinct_times(t, *columns)
    signals = dict(zip(EDGE_COLUMNS, columns))
    signals["half"] = signals["half_p"] - signals["half_n"]
    signals["quarter"] = signals["quarter_p"] - signals["quarter_n"]
    return t, signals


def edge_slope(t, wave, level, rising, after):
    """Mean slope (V/s, positive) of wave at its crossings of level in one direction after a time."""
    crossings = measure.crossings(t, wave, level, rising=rising)
    crossings = crossings[crossings > after]
    if crossings.size == 0:
        raise ValueError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after * 1e9:.1f} ns")
    slope = np.interp(crossings, t, np.gradient(wave, t))
    if np.any(slope * (1 if rising else -1) <= 0):
        raise ValueError("an edge's slope has the wrong sign at its crossing")
    return float(np.mean(np.abs(slope)))


def divider_levels(t, signals, vdd, after=EDGES_SETTLED):
    """{"half": (common mode at the crossings, differential peak), "quarter": ...}."""
    levels = {}
    for name in ("half", "quarter"):
        difference = signals[name]
        crossings = measure.crossings(t, difference, 0.0)
        crossings = crossings[crossings > after]
        if crossings.size == 0:
            raise ValueError(f"the {name}-rate divider output does not toggle")
        common = 0.5 * (signals[f"{name}_p"] + signals[f"{name}_n"])
        peak = float(np.max(np.abs(difference[t > after])))
        levels[name] = (float(np.mean(np.interp(crossings, t, common))), peak)
        if not 0 < peak < vdd:
            raise ValueError(f"the {name}-rate divider swings {peak:.3f} V")
    return levels


def loop_parameters(vdd, code, vtune, kvco, delay):
    """(loop.LoopParameters at the lock point, figures) from the model's own pump fit at the
    nominal duty (pump.loop_fits: delivered charge gain, PFD overlap and sampling pulse at the
    balance offset), the filter, the hold and the varactor load at this corner."""
    pump_fit = pump.loop_fits(vdd, duties=(pump.NOMINAL_DUTY,), vtune=vtune)
    r1, c1, c2, _ = fits.filter_network(BENCH, vdd)
    c_hold = fits.hold_capacitance(BENCH, vdd)
    filter_load = fits.filter_node_load(BENCH, vdd, vtune)
    c_load = fits.vtune_load(BENCH, vdd, code, vtune)
    parameters = loop.LoopParameters(
        icp=fits.loop_gain_current(pump_fit, vdd, vtune), r1=r1, c1=c1, c2=c2 + filter_load, c_hold=c_hold,
        c_load=c_load, kvco=kvco,
        duty=pump.NOMINAL_DUTY, sample_delay=pump_fit["sample_open_s"][pump.NOMINAL_DUTY] - pump.NOMINAL_DUTY / F_REF,
        sample_width=pump_fit["sample_width_s"][pump.NOMINAL_DUTY], loop_delay=delay)
    parameters = fits.with_gate_pair(parameters)
    parameters = replace(parameters, r_switch=fits.hold_switch_ohms(pump_fit, parameters, vdd, vtune))
    return parameters, {"overlap": pump_fit["overlap_s"], "r1": r1, "c1": c1, "c2": c2}


# IN-BAND SOURCES

def pump_noise(vdd, vtune, parameters, overlap, frequency):
    """{source: input-referred timing density, s^2/Hz} of the pump (pulsed by the PFD's overlap)
    and of the filter (R1 and the rest of lpf, always present)."""
    simrun.run_deck(BENCH, "noise_pump", DECKS / "noise_pump.sp",
                    {"vdd": vdd, "vout": vtune, "start": PUMP_START, "stop": PUMP_STOP, "points": PUMP_POINTS})
    sweep, spectra = budget.read_noise(simrun.workdir(BENCH) / "noise_pump" / "noise_pump.raw")
    parts = {}
    for device, kind, density in budget.contributions(spectra).values():
        source = "filter" if device.startswith("xfilter") else f"pump_{kind}"
        parts[source] = parts.get(source, 0.0) + density
    if "filter" not in parts or "pump_thermal" not in parts:
        raise ValueError("the pump's noise holds no pump or filter source")
    duty = overlap * F_REF
    scale = (1 / (F_REF * parameters.icp)) ** 2
    timing = {}
    for source, density in parts.items():
        if source == "filter":
            timing[source] = scale * budget.on_grid(sweep, density, frequency)
        else:
            timing[source] = scale * budget.pulsed_density(frequency, sweep, density, duty, F_REF)
    return timing


def logic_noise(vdd, t, signals, frequency):
    """({path: input-referred timing density}, {edge: rms jitter}) of the stages that time the
    reference and feedback edges."""
    levels = divider_levels(t, signals, vdd)
    parameters = {"vdd": vdd, "cm_half": levels["half"][0], "low_half": vdd - levels["half"][1],
                  "cm_quarter": levels["quarter"][0], "low_quarter": vdd - levels["quarter"][1]}
    log = simrun.run_deck(BENCH, "noise_logic", DECKS / "noise_logic.sp", parameters)
    sweep, spectra = budget.read_noise(simrun.workdir(BENCH) / "noise_logic" / "noise_logic.raw")
    white_index = int(np.argmin(np.abs(sweep - LOGIC_WHITE)))
    currents = {}
    for device, kind, density in budget.contributions(spectra).values():
        instance = device.split(".")[0]
        edge = LOGIC_INSTANCES.get(instance)
        if edge is None:
            continue
        currents.setdefault((edge, kind), 0.0)
        currents[(edge, kind)] = currents[(edge, kind)] + density

    timing, jitter = {}, {}
    for edge, (path, signal, rising, differential) in LOGIC_EDGES.items():
        if (edge, "thermal") not in currents:
            raise ValueError(f"no noise reaches the held node of {edge}")
        if differential:
            level, swing = 0.0, 2 * levels[signal][1]
        else:
            level, swing = vdd / 2, vdd
        slope = edge_slope(t, signals[signal], level, rising, EDGES_SETTLED)
        ramp = budget.edge_ramp(slope, swing)
        # A stage whose input is forced to its rail is charged by the held current. The latches'
        # clocks rest and the converter's first inverter sits at its trip point, so there the
        # drive is the capacitance times the slope of the transient.
        if edge in BIASED_STAGES:
            drive = abs(simrun.measured(log, f"capacitance_{edge}")) * slope
        else:
            drive = abs(simrun.measured(log, f"current_{edge}"))
        white = float(currents[(edge, "thermal")][white_index])
        jitter[edge] = budget.edge_jitter(white, drive, ramp)
        slow = budget.on_grid(sweep, currents.get((edge, "flicker"), np.zeros_like(sweep)), frequency)
        density = budget.sampled_timing(jitter[edge], F_REF) + budget.edge_delay_density(slow, drive, ramp)
        timing[path] = timing.get(path, 0.0) + density
    return timing, jitter


# BUDGET

def commit():
    """Short hash of the checked-out commit, with a mark when the tree differs from it."""
    import subprocess

    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                                 capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("+changes" if changed else "")


def main():
    corner = simrun.corner()
    vdd = corner["vdd"]
    temperature = budget.kelvin(corner["temp"])
    figures = {}
    try:
        netlist = simrun.inputs(BENCH)[1]
        frequency = budget.grid()

        # OSCILLATOR
        code, vtune, kvco, _ = vco.lock_band(BENCH, TARGET_HZ)
        isf = isf_run(code, vdd, vtune, 1 / TARGET_HZ)
        white, flicker, low_frequency = oscillator_noise(code, vdd, vtune, isf, netlist)
        free = {f"vco_{group}_thermal": value / frequency ** 2 for group, value in white.items()}
        for group, spectrum in flicker.items():
            # groups without a flicker source, such as the coil, are left out
            if np.any(spectrum > 0):
                free[f"vco_{group}_flicker"] = budget.on_grid(low_frequency, spectrum, frequency)
        resonance, resistance = tank_figures(code, vdd, vtune)
        inductance = coil_inductance()

        # LOOP
        t, signals = edge_signals(vdd, isf["amplitude"])
        delay, _ = divchain.traced_delay(t, signals["tank"], signals["half"], signals["quarter"],
                                         signals["div_clock"], signals["fb"], vdd)
        parameters, fit = loop_parameters(vdd, code, vtune, kvco, delay)
        high_pass, low_pass = budget.loop_transfers(parameters, frequency)

        # IN-BAND SOURCES
        timing = pump_noise(vdd, vtune, parameters, fit["overlap"], frequency)
        logic, jitter = logic_noise(vdd, t, signals, frequency)
        timing.update(logic)
        hold_capacitance = parameters.c_hold + parameters.c_load
        tuning = {"hold_ktc": budget.held_voltage(hold_capacitance, temperature, F_REF, frequency)}

        result = budget.combine(frequency, TARGET_HZ, high_pass, low_pass, oscillator=free, timing=timing,
                                tuning=tuning, kvco=kvco)
        shares = result.shares()
    except (simrun.SimulationError, ValueError, KeyError, OSError) as error:
        simrun.fail(" ".join(str(error).split()) or type(error).__name__)

    # FIGURES
    figures["jitter_ps"] = result.jitter() * 1e12
    for name, share in sorted(shares.items(), key=lambda item: -item[1]):
        if share > 0:
            figures[f"jitter_share_pct_{name}"] = share
    oscillator_names = [name for name in result.sources if name.startswith("vco_")]
    figures["jitter_ps_oscillator"] = result.jitter(oscillator_names) * 1e12
    figures["jitter_ps_in_band"] = result.jitter([name for name in result.sources if name not in oscillator_names]) * 1e12

    at_1mhz = {name: float(np.interp(np.log(1e6), np.log(frequency), value)) for name, value in free.items()}
    passive = [f"vco_{group}_thermal" for group in ("tank", "varactor", "bank", "loads") if f"vco_{group}_thermal" in free]
    quality = resistance / (2 * np.pi * resonance * inductance)
    signal_power = isf["amplitude"] ** 2 / (2 * resistance)
    charge_swing = budget.tank_charge(isf["frequency"], inductance, isf["amplitude"])
    figures.update({
        "lock_code": code, "lock_vtune_v": vtune, "kvco_mhz_per_v": kvco / 1e6,
        "isf_run_frequency_ghz": isf["frequency"] / 1e9, "tank_amplitude_v": isf["amplitude"],
        "core_power_mw": isf["power"] * 1e3, "kicks": len(isf["kick_phases"]), "kick_charge_fc": isf["charge"] * 1e15,
        "tank_charge_pc": charge_swing * 1e12, "isf_rms": isf["sensitivity"].rms() * charge_swing,
        "isf_dc": isf["sensitivity"].mean * charge_swing,
        "vco_free_dbc_1mhz": 10 * np.log10(sum(at_1mhz.values()) / 2),
        "vco_free_thermal_dbc_1mhz": 10 * np.log10(sum(v for k, v in at_1mhz.items() if k.endswith("thermal")) / 2),
        "vco_free_passive_dbc_1mhz": 10 * np.log10(sum(at_1mhz[name] for name in passive) / 2),
        "tank_rp_ohm": resistance, "tank_q": quality, "tank_signal_power_uw": signal_power * 1e6,
        "leeson_dbc_1mhz": 10 * np.log10(budget.leeson(1e6, isf["frequency"], quality, signal_power, temperature)),
        "icp_ua": parameters.icp * 1e6, "pfd_overlap_ns": fit["overlap"] * 1e9, "fit_r1_kohm": fit["r1"] / 1e3,
        "fit_c1_pf": fit["c1"] * 1e12, "fit_c2_pf": fit["c2"] * 1e12, "fit_c_hold_pf": parameters.c_hold * 1e12,
        "fit_c_load_ff": parameters.c_load * 1e15, "loop_delay_ps": delay * 1e12,
        "bw_mhz": loop.bandwidth(parameters) / 1e6, "pm_deg": loop.phase_margin(parameters),
        "hold_ktc_uv": np.sqrt(budget.BOLTZMANN * temperature / hold_capacitance) * 1e6,
    })
    for edge, value in jitter.items():
        figures[f"edge_jitter_fs_{edge}"] = value * 1e15

    folder = simrun.workdir(BENCH)
    (folder / "budget.json").write_text(json.dumps({
        "corner": corner["name"], "commit": commit(), "run": str(folder), "core": simrun.core_netlist(),
        "frequency": frequency.tolist(), "carrier": TARGET_HZ,
        "output": {name: value.tolist() for name, value in result.sources.items()},
        "free_running": {name: value.tolist() for name, value in free.items()},
        "high_pass": np.abs(high_pass).tolist(), "low_pass": np.abs(low_pass).tolist(),
        "figures": figures}, indent=1))
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"note: random jitter estimated from simulated impulse sensitivities and .noise at bias points, with the "
          f"oscillator core's {simrun.core_netlist()} netlist; ngspice has no periodic noise analysis")
    print(f"cpu_minutes = {simrun.cpu_minutes():.4g}")


if __name__ == "__main__":
    main()
