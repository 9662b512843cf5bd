import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from loop_deck import BEHAVIOURAL_LIBRARY, BankOscillator, load_oscillator

ROOT = Path(__file__).resolve().parents[1]
COSIM_LIBRARY = ROOT / "build" / "cosim" / "ctrl_cosim.so"

# REFERENCE AND BUS
REF_EDGE = 10e-12               # short, so the bridge in refbuf sees the crossing within 5 ps
REF_SOURCE_OHMS = 50
REF_DELAY = 1e-12 + 30e-12 + 2.5e-12   # refbuf_lean: its bridge, its delay and half its edge
BUS_EDGE = 50e-12
POWER_ON_CYCLES = 4             # rst_n low from time zero, since Verilator starts every flop at 0
COSIM_DELAY = 10e-12
TEMPERATURE_SCALE = 100.0       # C per volt on the temp pin
TEMPERATURE_REFERENCE = 27.0
PHASE0 = 0.75                   # fb cycles at time zero, so fb starts low and rises soon after div_en

INPUTS = ["w7", "w6", "w5", "w4", "w3", "w2", "w1", "w0", "a3", "a2", "a1", "a0", "we",
          "win_lo", "win_hi", "pe_flag", "rst_n", "fb", "ref"]
OUTPUTS = ["s2", "s1", "s0", "r7", "r6", "r5", "r4", "r3", "r2", "r1", "r0", "cal_fail", "lock",
           "trim1", "trim0", "preset", "pfd_en", "div_en", "vco_en", "bias_en", "b4", "b3", "b2", "b1", "b0"]
BUSES = {"band": ["b0", "b1", "b2", "b3", "b4"], "state": ["s0", "s1", "s2"],
         "rdata": [f"r{k}" for k in range(8)], "trim": ["trim0", "trim1"]}
FLAGS = ["lock", "cal_fail", "bias_en", "vco_en", "div_en", "pfd_en", "preset"]
ANALOG = ["vtune", "c1", "temp_v", "phase", "pe_flag", "win_hi", "win_lo"]
COLUMNS = ANALOG + list(BUSES) + FLAGS + ["undefined"]


def digital(names):
    return " ".join(f"d_{name}" for name in names)


# FITTED MODEL OF ONE CORNER

@dataclass
class Model:
    oscillator: BankOscillator
    vdd: float
    block_parameters: dict      # {"cp": {...}, "lpf": ..., "sh": ..., "pfd": ..., "window": ..., "pwin": ...}
    vtune_load: float = 0.0     # F, varactor load that the behavioural core lacks
    vtune_load_basis: str = ""
    corner: str = "typical"
    figures: dict = field(default_factory=dict)


def nominal_model(vdd=1.2):
    """Figures of the typical fit, for tests and quick runs without the transistor fits."""
    oscillator = BankOscillator(p0=2.3641e-20, p1=2.8316e-22, p2=3.095e-25, vcenter=vdd / 2, q1=-1.5125e-21,
                                q2=1.221e-22, q3=-2.7287e-21, vlow=vdd / 3 - 0.05, vhigh=2 * vdd / 3 + 0.05,
                                slope_low=-1.1426e-21, slope_high=-5.845e-22, delay=0.55e-9)
    parameters = {
        "cp": {"icp": 372e-6, "mismatch": -0.0166},
        "lpf": {"r_zero": 7.48e3, "c_integral": 40.1e-12, "c_pole": 1.52e-12},
        "sh": {"width": 0.594e-9, "c_hold": 0.576e-12, "r_switch": 307.0, "delay": 0.272e-9},
        "pfd": {"reset_delay": 0.392e-9, "flop_delay": 80e-12},
        "window": {"hi_on": 0.8022 * vdd / 1.2, "hi_off": 0.7952 * vdd / 1.2,
                   "lo_on": 0.3938 * vdd / 1.2, "lo_off": 0.4048 * vdd / 1.2},
        "pwin": {"late": 0.627e-9, "early": 0.634e-9, "flop_delay": 0.353e-9},
    }
    return Model(oscillator=oscillator, vdd=vdd, block_parameters=parameters, vtune_load=130e-15,
                 vtune_load_basis="varactors at the typical lock point", corner="nominal")


# RUN

@dataclass
class LogicRun:
    model: Model
    stop: float
    ref_period: float = 4e-9
    writes: list = field(default_factory=list)        # [(time, addr, data)]
    reads: list = field(default_factory=list)         # [(time, addr)]
    rst_low: list = field(default_factory=list)       # [(t_from, t_to)]
    fb_stopped: list = field(default_factory=list)    # [(t_from, t_to)]
    temperature: list = field(default_factory=list)   # [(time, celsius)], 27 C when empty
    vstart: float = 0.0         # C1, filter and hold node at time zero
    sample: float = 4e-9        # output interval, a whole number of ref periods
    max_step: float = 0.5e-9
    minbreak: float = 6e-12     # closer breakpoints merge, 20 ps runs 20% faster with 6 ps of jitter

    def first_rise(self):
        """First rising ref crossing. Output samples at multiples of ref_period then fall a quarter
        period after each rising edge, clear of every change of the logic's outputs."""
        return 0.75 * self.ref_period

    def rising_edge(self, cycle):
        return self.first_rise() + cycle * self.ref_period

    def falling_edge(self, cycle):
        return self.rising_edge(cycle) + self.ref_period / 2

    def samples_per_output(self):
        ratio = self.sample / self.ref_period
        if ratio < 1 - 1e-9 or abs(ratio - round(ratio)) > 1e-6:
            raise ValueError(f"sample {self.sample:g} s is not a whole number of ref periods")
        return int(round(ratio))


def schedule(run):
    """Bus cycles of the writes and reads in time order: dicts of kind, cycle, addr, data, placed
    (the falling edge that drives the bus), taken (the rising edge that latches a write) and, for
    a read, sampled (the output sample that holds rdata)."""
    every = run.samples_per_output()
    events = [("write", float(time), int(addr), int(data)) for time, addr, data in run.writes]
    events += [("read", float(time), int(addr), None) for time, addr in run.reads]
    for kind, time, addr, data in events:
        if not 0 <= addr <= 15 or (data is not None and not 0 <= data <= 255):
            raise ValueError(f"{kind} at {time:g} s: address {addr} or data {data} out of range")
        if not 0 <= time < run.stop:
            raise ValueError(f"{kind} at {time:g} s lies outside the run")
    placed, busy = [], set()
    for kind, time, addr, data in sorted(events, key=lambda event: (event[1], event[0] == "read")):
        cycle = max(0, math.ceil((time - run.falling_edge(0)) / run.ref_period - 1e-9))
        # A write holds the bus for its cycle and the next, where we falls.
        while (cycle in busy or (kind == "write" and cycle + 1 in busy)
               or (kind == "read" and (cycle + 2) % every)):
            cycle += 1
        busy.update({cycle, cycle + 1} if kind == "write" else {cycle})
        event = {"kind": kind, "cycle": cycle, "addr": addr, "data": data, "placed": run.falling_edge(cycle),
                 "taken": run.rising_edge(cycle + 1)}
        if kind == "read":
            event["sampled"] = (cycle + 2) * run.ref_period
        if event["taken"] >= run.stop:
            raise ValueError(f"{kind} asked at {time:g} s cannot be placed before the run stops")
        placed.append(event)
    return sorted(placed, key=lambda event: event["cycle"])


def _pwl(changes, initial):
    """PWL text from (time, level) changes, each a BUS_EDGE ramp."""
    points = [(0.0, initial)]
    level = initial
    for time, value in sorted(changes):
        if value == level:
            continue
        if time < points[-1][0] + BUS_EDGE:
            raise ValueError(f"two level changes closer than {BUS_EDGE:g} s at {time:g} s")
        points += [(time, level), (time + BUS_EDGE, value)]
        level = value
    return "PWL(" + " ".join(f"{time:.6e} {value:.6g}" for time, value in points) + ")"


def _intervals(spans, name, stop):
    merged = []
    for start, end in sorted((float(a), float(b)) for a, b in spans):
        if not (0 <= start < end):
            raise ValueError(f"{name} interval {start:g} to {end:g} s is empty or negative")
        if merged and start <= merged[-1][1] + BUS_EDGE:
            merged[-1][1] = max(merged[-1][1], end)
        else:
            merged.append([start, end])
    return [(start, min(end, stop)) for start, end in merged if start < stop]


def bus_sources(run):
    """Sources of rst_n, we, addr and wdata, levels 0 or VDD."""
    vdd = run.model.vdd
    power_on = POWER_ON_CYCLES * run.ref_period
    low = _intervals([(0.0, power_on)] + list(run.rst_low), "rst_low", run.stop)
    reset = []
    for start, end in low:
        reset += [(start, 0.0), (end, vdd)]
    lines = [f"Vrst_n rst_n 0 {_pwl(reset[1:], 0.0)}"]

    addr = {bit: [] for bit in range(4)}
    wdata = {bit: [] for bit in range(8)}
    enable = []
    for event in schedule(run):
        for bit in range(4):
            addr[bit].append((event["placed"], vdd * (event["addr"] >> bit & 1)))
        if event["kind"] == "write":
            for bit in range(8):
                wdata[bit].append((event["placed"], vdd * (event["data"] >> bit & 1)))
            enable += [(event["placed"], vdd), (event["placed"] + run.ref_period, 0.0)]
    lines.append(f"Vwe we 0 {_pwl(enable, 0.0)}")
    lines += [f"Va{bit} a{bit} 0 {_pwl(addr[bit], 0.0)}" for bit in range(4)]
    lines += [f"Vw{bit} w{bit} 0 {_pwl(wdata[bit], 0.0)}" for bit in range(8)]
    return lines


def temperature_source(run):
    points = sorted((float(time), float(celsius)) for time, celsius in run.temperature)
    if not points:
        return "Vtemp temp 0 0"
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise ValueError("temperature times must rise")
    values = " ".join(f"{time:.6e} {(celsius - TEMPERATURE_REFERENCE) / TEMPERATURE_SCALE:.6g}"
                      for time, celsius in points)
    return f"Vtemp temp 0 PWL({values})"


def fb_stop(run):
    """fb from the oscillator, held low by the bench in the fb_stopped intervals."""
    vdd = run.model.vdd
    changes = []
    for start, end in _intervals(run.fb_stopped, "fb_stopped", run.stop):
        changes += [(start, 0.0), (end, vdd)]
    if not changes:
        return ["Vfb_through fb_divided fb 0"]
    return ["* fb held low by the bench", f"Vfb_gate fb_gate 0 {_pwl(changes, vdd)}",
            f"Bfb fb 0 V = V(fb_divided) * V(fb_gate) / {vdd}"]


SUBCIRCUITS = {"window": "window_fit", "bias": "bias_gated", "refbuf": "refbuf_lean", "cp": "cp_lean",
               "lpf": "lpf_lean", "sh": "sh_lean"}


def _block(name, ports, parameters):
    extra = " ".join(f"{key}={value:.6g}" for key, value in (parameters or {}).items())
    return f"X{name} {' '.join(ports)} {SUBCIRCUITS.get(name, name + '_behav')} {extra}".rstrip()



def _tran_times(run):
    """Step and stop of the .tran line. The stop is a whole number of the printed step, because
    a stop a rounding beyond the last step makes ngspice write one more sample a picosecond on."""
    step = float(f"{run.sample:.6e}")
    return f"{step:.6e} {round(run.stop / run.sample) * step:.12e}"

def deck(run, data_file="logic.dat"):
    """Deck body for simrun.run: the behavioural loop fitted at one corner around the logic."""
    model = run.model
    vdd = model.vdd
    p = model.block_parameters
    run.samples_per_output()
    if not run.stop > run.ref_period:
        raise ValueError(f"stop {run.stop:g} s is shorter than a ref period")
    high = run.ref_period / 2 - REF_EDGE

    lines = load_oscillator() + [
        f'.include "{BEHAVIOURAL_LIBRARY}"',
        "",
        "* SUPPLY AND TEMPERATURE",
        f"Vdd vdd 0 {vdd}",
        temperature_source(run),
        "",
        "* REFERENCE",
        f"Vref ref_source 0 PULSE(0 {vdd} {run.first_rise() - REF_EDGE / 2:.6e} {REF_EDGE:g} {REF_EDGE:g} "
        f"{high:.6e} {run.ref_period:.6e})",
        f"Rref_source ref_source ref_in {REF_SOURCE_OHMS}",
        "",
        "* BUS AND RESET",
        *bus_sources(run),
        "",
        "* LOGIC",
        f"Ato_logic [{' '.join(INPUTS)}] [{digital(INPUTS)}] to_logic",
        f"Actrl [{digital(INPUTS)}] [{digital(OUTPUTS)}] ctrl",
        f"Afrom_logic [{digital(OUTPUTS)}] [{' '.join(OUTPUTS)}] from_logic",
        f'.model ctrl d_cosim simulation="{COSIM_LIBRARY}" delay={COSIM_DELAY:g}',
        f".model to_logic adc_bridge(in_low={vdd / 2 - 1e-3:.6g} in_high={vdd / 2 + 1e-3:.6g} "
        "rise_delay=1p fall_delay=1p)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} input_load=1e-15 "
        "t_rise=20p t_fall=20p)",
        "",
        "* LOOP",
        _block("refbuf", ["vdd", "0", "ref_in", "ref"], None),
        _block("pfd", ["vdd", "0", "ref", "fb", "pfd_en", "up", "upb", "dn", "dnb"], p.get("pfd")),
        _block("cp", ["vdd", "0", "up", "upb", "dn", "dnb", "filter", "ib_cp", "trim0", "trim1",
                      "bias_en", "temp"], p.get("cp")),
        _block("lpf", ["vdd", "0", "filter", "c1", "preset"], p.get("lpf")),
        _block("sh", ["vdd", "0", "filter", "ref", "vtune", "preset"], p.get("sh")),
        _block("window", ["vdd", "0", "c1", "win_hi", "win_lo"], p.get("window")),
        _block("bias", ["vdd", "0", "bias_en", "vmid", "vl", "vh", "vg0", "vg1", "vg2", "ib_tail",
                        "ib_cp", "ib_div1", "ib_div2", "ib_obuf"], None),
        _block("pwin", ["vdd", "0", "ref", "fb", "pe_flag"], p.get("pwin")),
        "",
        "* OSCILLATOR AND DIVIDERS",
        "Nvco vtune temp b0 b1 b2 b3 b4 vdd 0 fb_divided phase freq div_en vco_bank",
        model.oscillator.model_card(PHASE0),
        *fb_stop(run),
        "",
        "* LOADS OF BLOCKS LEFT OUT",
        "Rtail_load ib_tail 0 6k",
        "Rdiv1_load ib_div1 0 6k",
        "Rdiv2_load ib_div2 0 6k",
        "Robuf_load ib_obuf 0 6k",
    ]
    if model.vtune_load > 0:
        lines.append(f"Cw_vtune_varactors vtune 0 {model.vtune_load:.4g}    $ {model.vtune_load_basis}")

    buses = [f"let {name} = (" + " + ".join(f"{2 ** k} * v({bit})" for k, bit in enumerate(bits))
             + f") / {vdd}" for name, bits in BUSES.items()]
    # each logic output near mid-supply, the bridge's undefined level, counts about one
    undefined = ("let undefined = " + " + ".join(
        f"exp(-((v({name}) - {vdd / 2}) / {0.05 * vdd:.4g}) ^ 2)" for name in OUTPUTS))
    lines += [
        "",
        "* START",
        f".ic v(filter)={run.vstart:.6f} v(c1)={run.vstart:.6f} v(vtune)={run.vstart:.6f}",
        "",
        "* A breakpoint restarts the step at a tenth of the gap to the next one, and every bridge",
        "* ramp sets two, so close breakpoints are merged.",
        f".options method=trap interp minbreak={run.minbreak:.4g}",
        f".tran {_tran_times(run)} 0 {run.max_step:.4e}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "let temp_v = v(temp)",
        *buses,
        undefined,
        f"wrdata {data_file} " + " ".join(name if name in BUSES or name in ("temp_v", "undefined") else f"v({name})"
                                          for name in COLUMNS),
        ".endc",
    ]
    return "\n".join(lines)


# TRACE

@dataclass
class Trace:
    time: np.ndarray
    vtune: np.ndarray
    c1: np.ndarray
    temperature: np.ndarray     # C
    phase_error: np.ndarray     # s, fb minus ref at the PFD, positive when fb lags
    band: np.ndarray
    state: np.ndarray
    rdata: np.ndarray
    trim: np.ndarray
    lock: np.ndarray
    cal_fail: np.ndarray
    bias_en: np.ndarray
    vco_en: np.ndarray
    div_en: np.ndarray
    pfd_en: np.ndarray
    preset: np.ndarray
    pe_flag: np.ndarray
    win_hi: np.ndarray
    win_lo: np.ndarray
    vdd: float
    ref_period: float
    reads: list = field(default_factory=list)   # [(time, addr, value)]


def phase_error(time, phase, first_rise, ref_period):
    """fb minus ref at the PFD (s) from the divided phase in fb cycles, wrapped to half a period.

    fb rises where the phase is a whole number, and ref at the PFD where (t - first_rise) / T is
    after the refbuf's delay.
    """
    reference = (np.asarray(time, dtype=float) - first_rise - REF_DELAY) / ref_period
    lag = reference - np.asarray(phase, dtype=float)
    return (np.mod(lag + 0.5, 1.0) - 0.5) * ref_period
