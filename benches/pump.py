import concurrent.futures
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop  # noqa: E402
import measure  # noqa: E402
import simrun  # noqa: E402
from settling import distinct_times  # noqa: E402

BENCH = "pump"
FREF = 250e6
REF_PERIOD = 1 / FREF
EDGE = 50e-12
SOURCE_OHMS = 50
TIME_STEP = 20e-12

RELEASE = 0.5e-9  # the PFD enable lets go half a period before the first edge
FIRST_EDGE = 1e-9
SPUR_CYCLES = 9
SPUR_PERIODS = 4  # whole periods at the end of the spur run
SAMPLE_BEFORE_EDGE = 0.3e-9  # filter read after the hold pulse and before the next pump pulse
STOP_AFTER_EDGE = 0.3e-9  # the last ref edge reaches the PFD inside the run

OFFSETS = (-50e-12, 50e-12)  # fb minus ref at the sources
# Cycles at each offset of a balance run, after the start cycle. One cycle moves the zero by 0.07
# to 0.67 ps against two (doc/notes/pump-balance-cycles.md), inside the charge read's own change
# of up to 0.5 fC from cycle to cycle, and the worst of VL, vmid and VH by at most 0.16 ps.
SEGMENT_CYCLES = 1
EXTRA_OFFSET_STEP = 100e-12
EXTRA_OFFSET_LIMIT = 300e-12

# The PFD acts on rising edges only, so the static error is judged at 50% duty and the
# other duties move only the sampling pulse.
DUTIES = (0.4, 0.5, 0.6)
NOMINAL_DUTY = 0.5

FIT_CYCLES = 4  # cycles of each duty run in loop_fits, enough for three timed cycles

# Hold switch in its own pulse. A 10 mV step keeps both switch devices at the point's bias,
# and the deck's steady copy takes out the pedestal.
DECKS = Path(__file__).resolve().parent / "decks"
HOLD_STEP = 10e-3
SHARE_FIGURES = ("hold_share", "step_mv", "sample_open_ns", "sample_width_ns", "sample_end_margin_ns", "switch_off_ns")

# Bias step of the control sequence, and the preset run that sizes it. The bias block's own
# start-up at the slow corner sets it (tail at 95% about 205 ns after the enable), not the preset.
BIAS_STEP_CYCLES = 64
BIAS_START = 0.1e-9
PRESET_TOLERANCE = 10e-3
TAIL_SHARE = 0.95
PRESET_MAX_STEP = 0.5e-9

C1 = 40e-12
C2 = 1.1e-12
C_HOLD = 0.5e-12
UNTRIMMED = (1, 0)  # trim1, trim0
POINTS = ("vl", "vmid", "vh")
SPUR_PLAN = {0.4: ("vmid",), 0.5: POINTS, 0.6: ("vmid",)}  # the spur hardly moves with duty
COLUMNS = ["v(ref_buf)", "v(fb)", "v(up)", "v(dn)", "v(c1)", "v(pump_out)", "v(vtune)", "v(xhold.sample)"]

# Delivered charge gain. Each offset cycle follows a zero-offset cycle, its reference, and the
# charge is the channel current of the two output switches, so no probe enters the pump.
GAIN_OFFSETS = (-25e-12, 25e-12, -50e-12, 50e-12, -100e-12, 100e-12, -200e-12, 200e-12, -1e-9, 1e-9)
# The model's fit takes +-50 and +-200 ps for the small-signal gain and +-1 ns for acquisition,
# which keeps its gain runs at 14 cycles instead of 22. At a 20 ps step these points lay within
# 0.53% of the 10 ps run (slow, vmid) at less than half its CPU time.
FIT_GAIN_OFFSETS = (-50e-12, 50e-12, -200e-12, 200e-12, -1e-9, 1e-9)
FIT_GAIN_TIME_STEP = 20e-12
GAIN_WINDOW_LEAD = 1.5e-9  # a cycle's charge is counted from this long before its ref edge
# At the 20 ps step the 25 ps points move by up to 4% from edge timing and charge error,
# at 10 ps they lie within 0.6% of a 5 ps run.
GAIN_TIME_STEP = 10e-12
SWITCH_CURRENTS = ["@n.xpump.xpupout.nsg13_lv_pmos[ids]", "@n.xpump.xndnout.nsg13_lv_nmos[ids]"]
PRESET_COLUMNS = ["v(c1)", "v(vmid)", "i(vtail_probe)", "v(vtune)"]


def lock_voltages(vdd):
    return {"vl": vdd / 3, "vmid": vdd / 2, "vh": 2 * vdd / 3}


# DECKS

def fixture(vdd, bias_enable=None, varactor_load=None):
    """Supplies, bias and its loads, the blocks under test and the varactor load on vtune.

    bias_enable is the source text of the enable (default on from the start). With
    varactor_load (F) a capacitor and a diode stand in for the core.
    """
    trim1, trim0 = UNTRIMMED
    enable = bias_enable or f"{vdd}"
    if varactor_load is None:
        load = """* VARACTOR LOAD
* The core itself, with its tail off and the band code at zero, loads vtune with its
* varactors at their bias. Its tail diode takes ib_tail.
Vtail_probe ib_tail tail_in 0
Xcore vdd 0 tank_p tank_n vtune 0 0 0 0 0 tail_in vg0 vg1 vg2 0 vco_core
Xcoil tank_p tank_n vdd coil
"""
    else:
        load = """* VARACTOR LOAD
* The core's varactor capacitance at this point, measured by varactor_load(), and a diode for its tail.
Vtail_probe ib_tail tail_in 0
Xtail_diode tail_in tail_in 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
"""
        if varactor_load > 0:
            load += f"Cvaractors vtune 0 {varactor_load:.4e}\n"
    return f"""
.options method=trap

* SUPPLIES
Vsupply vdd 0 {vdd}
Vpump_supply vdd_pump 0 {vdd}
Vbias_enable bias_en 0 {enable}
Vtrim1 trim1 0 {vdd * trim1}
Vtrim0 trim0 0 {vdd * trim0}

* BIAS
Xbias vdd 0 bias_en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xdiv1_diode ib_div1 ib_div1 0 0 sg13_lv_nmos w=10u l=0.3u ng=4 ; the dividers' and buffer's diodes
Xdiv2_diode ib_div2 ib_div2 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xobuf_diode ib_obuf ib_obuf 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Cw_ib_cp_wire ib_cp 0 30f ; 200 um of Metal2 at 0.15 fF/um to the pump
Cw_vl_wire vl 0 15f
Cw_vh_wire vh 0 15f

* PUMP, FILTER AND HOLD
Cw_up_wire up 0 4f ; 25 um from the PFD to the pump switches
Cw_upb_wire upb 0 4f
Cw_dn_wire dn 0 4f
Cw_dnb_wire dnb 0 4f
Xpump vdd_pump 0 up upb dn dnb pump_out ib_cp trim0 trim1 bias_en cp
Cw_pump_out_wire pump_out 0 5f ; 30 um branch to the hold switch
Xfilter vdd 0 pump_out c1 preset lpf
Cw_c1_wire c1 0 15f ; 100 um to the window comparators
Xhold vdd 0 pump_out ref_buf vtune preset sh

{load}"""


def clock_source(name, node, vdd, first_edge, duty=NOMINAL_DUTY):
    high = duty * REF_PERIOD - EDGE
    return f"V{name} {node} 0 PULSE(0 {vdd} {first_edge:.4e} {EDGE:.1e} {EDGE:.1e} {high:.4e} {REF_PERIOD:.4e})"


def feedback_source(vdd, cycle_offsets):
    """fb at 50% duty with its own offset from ref in each cycle, then held low."""
    points = [(0.0, 0.0)]
    for cycle, offset in enumerate(cycle_offsets):
        rise = FIRST_EDGE + cycle * REF_PERIOD + offset
        fall = rise + REF_PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return "Vfb fb_source 0 PWL(" + " ".join(f"{t:.5e} {v:g}" for t, v in points) + ")"


def segment_offsets(offsets):
    """Offset of each cycle of a balance run: the first offset for the start cycle, then each for its segment."""
    return [offsets[0]] + [offset for offset in offsets for _ in range(SEGMENT_CYCLES)]


def transient_deck(vdd, point, cycle_offsets, data, duty=NOMINAL_DUTY, varactor_load=None, currents=(),
                   step=TIME_STEP):
    """Filter and hold started at the point, then ref and fb with the given offset in each cycle.

    currents are device vectors written after COLUMNS.
    """
    level = lock_voltages(vdd)[point]
    columns = COLUMNS + list(currents)
    cycles = len(cycle_offsets)
    stop = FIRST_EDGE + cycles * REF_PERIOD + STOP_AFTER_EDGE
    enable = f"{RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {vdd}"
    return fixture(vdd, varactor_load=varactor_load) + f"""
* CONTROLS
Vpreset preset 0 0
Vpfd_enable pfd_en 0 PWL(0 0 {enable})

* PFD
Xpfd vdd 0 ref_buf fb pfd_en up upb dn dnb pfd

* REFERENCE
{clock_source("ref", "ref_source", vdd, FIRST_EDGE, duty)}
Rref_source ref_source ref {SOURCE_OHMS}
Xrefbuf vdd 0 ref ref_buf refbuf
Cw_ref_buf_wire ref_buf 0 30f ; 200 um to the PFD, the phase window and the sampling pulse
Cpwin_ref ref_buf 0 4f ; the phase window's delay gate and flip-flop inputs

* FEEDBACK
{feedback_source(vdd, cycle_offsets)}
Rfb_source fb_source fb_in {SOURCE_OHMS}
Xfb_first fb_mid fb_in vdd 0 sg13g2_inv_2
Xfb_second fb fb_mid vdd 0 sg13g2_inv_2
Cw_fb_wire fb 0 15f ; 100 um to the PFD and the phase window
Cpwin_fb fb 0 4f

* START AT THE POINT
.ic v(c1)={level:.5f} v(pump_out)={level:.5f} v(vtune)={level:.5f}

.control
{simrun.save_line(*columns)}
tran {step:.1e} {stop:.4e} 0 {step:.1e}
wrdata {data} {" ".join(columns)}
.endc
"""


def preset_deck(vdd, start, stop, data, preset=True):
    """Bias enabled from off with preset asserted, C1, C2 and the hold node started at start."""
    enable = f"PWL(0 0 {BIAS_START:.4e} 0 {BIAS_START + EDGE:.4e} {vdd})"
    return fixture(vdd, bias_enable=enable) + f"""
* CONTROLS
* The PFD is held in reset through Bias, so its outputs are static and the reference,
* whose sampling pulses only touch nodes the dividers already hold, is left low.
Vpreset preset 0 {vdd if preset else 0}
Vref_low ref_buf 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}

* START
.ic v(c1)={start:.5f} v(pump_out)={start:.5f} v(vtune)={start:.5f}

.control
{simrun.save_line(*PRESET_COLUMNS)}
tran {TIME_STEP:.1e} {stop:.4e} 0 {PRESET_MAX_STEP:.1e}
wrdata {data} {" ".join(PRESET_COLUMNS)}
.endc
"""


def current_deck(vdd):
    """Pump alone with static controls: up and dn currents at VL and VH, idle supply power at vmid."""
    window = lock_voltages(vdd)
    lines = []
    for point in ("vl", "vmid", "vh"):
        for name, up, dn in (("up", 1, 0), ("dn", 0, 1), ("idle", 0, 0)):
            lines += [
                f"alter Vout dc = {window[point]:.5f}",
                f"alter Vup dc = {vdd * up}", f"alter Vupb dc = {vdd * (1 - up)}",
                f"alter Vdn dc = {vdd * dn}", f"alter Vdnb dc = {vdd * (1 - dn)}",
                "op",
                f"let {name}_{point} = {'-' if name == 'dn' else ''}i(Vout)",
                f"let supply_{name}_{point} = -i(Vpump_supply)",
                f"print {name}_{point} supply_{name}_{point}",
            ]
    body = "\n".join(lines)
    return fixture(vdd, varactor_load=0.0) + f"""
* CONTROLS
{static_controls(vdd)}Vout pump_out 0 {window["vmid"]}

.control
{body}
.endc
"""


# ANALYSIS

def filter_charge(c1, pump_out, vtune):
    """Charge on C1, C2 and C_hold referred to ground."""
    return C1 * np.asarray(c1) + C2 * np.asarray(pump_out) + C_HOLD * np.asarray(vtune)


def net_charge_per_cycle(t, charge, ref_edges, skip=1, readings=3):
    """Slope of the filter charge per reference period, read once a cycle before each ref edge.

    The first skip cycles carry the PFD's start and are left out; at least readings remain
    (two for one cycle of a balance segment).
    """
    time = np.asarray(t, dtype=float)
    values = np.asarray(charge, dtype=float)
    if time.shape != values.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("filter charge is not a waveform on increasing time")
    if not np.all(np.isfinite(values)):
        raise ValueError("filter charge has NaN or infinite values")
    reads = measure.edges(ref_edges, "ref edges")[skip:] - SAMPLE_BEFORE_EDGE
    reads = reads[(reads > time[0]) & (reads <= time[-1])]
    if readings < 2:
        raise ValueError(f"a slope needs two readings, not {readings}")
    if reads.size < readings:
        raise ValueError(f"{reads.size} filter readings after the first cycle, need {readings}")
    samples = np.interp(reads, time, values)
    slope = np.polyfit(reads, samples, 1)[0]
    return float(slope * REF_PERIOD)


def mean_offset(ref_edges, fb_edges, skip=1):
    """Mean fb minus ref over the cycles after the first (positive when fb lags)."""
    offsets = measure.edge_offsets(ref_edges, fb_edges)
    if offsets.size <= skip:
        raise ValueError(f"{offsets.size} edge pairs, need more than {skip}")
    return float(np.mean(offsets[skip:]))


def balance_point(offsets, charges):
    """Offset of zero net charge, interpolated between the measured offsets."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.shape != charges.shape:
        raise ValueError(f"{offsets.size} offsets but {charges.size} charges")
    order = np.argsort(offsets)
    return measure.zero_crossing(offsets[order], charges[order])


def gain_sequence(offsets=GAIN_OFFSETS):
    """Source offset of each cycle of a gain run: the start cycle, then a zero-offset cycle before
    each offset. A cycle of 1 ns or more leaves dummy off out at the next edge, so one more
    zero-offset cycle follows it before the next reference cycle."""
    sequence = [0.0]
    for offset in offsets:
        if abs(sequence[-1]) >= 1e-9:
            sequence.append(0.0)
        sequence += [0.0, offset]
    return sequence


def cycle_charges(t, current, ref_edges, lead=GAIN_WINDOW_LEAD):
    """Charge of current in one reference period from lead before each ref edge."""
    time = np.asarray(t, dtype=float)
    value = np.asarray(current, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("current is not a waveform on increasing time")
    if not np.all(np.isfinite(value)):
        raise ValueError("current has NaN or infinite values")
    starts = measure.edges(ref_edges, "ref edges") - lead
    ends = starts + REF_PERIOD
    if starts[0] < time[0] or ends[-1] > time[-1]:
        raise ValueError(f"cycle windows run from {starts[0] * 1e9:.4g} to {ends[-1] * 1e9:.4g} ns, "
                         f"outside the data ({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    return np.interp(ends, time, integral) - np.interp(starts, time, integral)


def charge_gains(sequence, measured_offsets, charges):
    """Delivered charge per second of phase error (A, positive) at each nominal offset of sequence.

    sequence holds the source offset of each cycle, measured_offsets its fb minus ref and charges
    its net charge into out. Each offset cycle is taken against the zero-offset cycle before it.
    """
    nominal = np.asarray(sequence, dtype=float)
    measured = np.asarray(measured_offsets, dtype=float)
    delivered = np.asarray(charges, dtype=float)
    if measured.shape != nominal.shape or delivered.shape != nominal.shape:
        raise ValueError(f"{nominal.size} cycles but {measured.size} offsets and {delivered.size} charges")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(delivered))):
        raise ValueError("offsets or charges have NaN or infinite values")
    gains = {}
    for cycle in np.flatnonzero(nominal):
        offset = float(nominal[cycle])
        if cycle == 0 or nominal[cycle - 1] != 0:
            raise ValueError(f"the {offset * 1e12:.0f} ps cycle has no zero-offset cycle before it")
        error = measured[cycle] - measured[cycle - 1]
        if error * offset <= 0:
            raise ValueError(f"at {offset * 1e12:.0f} ps the measured phase error is {error * 1e12:.4g} ps")
        gain = (delivered[cycle] - delivered[cycle - 1]) / error
        if gain <= 0:
            raise ValueError(f"at {offset * 1e12:.0f} ps the pump delivers charge against the phase error")
        gains[offset] = float(gain)
    return gains


def charge_ratios(gains, up, dn):
    """Each delivered gain over the DC current of its side: up when fb lags (positive offset), else dn."""
    ratios = {}
    for offset, gain in gains.items():
        current = float(up if offset > 0 else dn)
        if not (np.isfinite(current) and current > 0):
            raise ValueError(f"pump current must be positive and finite, got {current}")
        ratios[offset] = gain / current
    return ratios


def gain_label(offset):
    side = "up" if offset > 0 else "dn"
    size = abs(offset)
    return f"{side}_{size * 1e9:.0f}ns" if size >= 1e-9 else f"{side}_{size * 1e12:.0f}ps"


def detrended(t, v, ref_edges):
    """v less the straight line through its values one read time before each ref edge."""
    reads = measure.edges(ref_edges, "ref edges")[1:] - SAMPLE_BEFORE_EDGE
    if reads.size < 2:
        raise ValueError(f"{reads.size} read times after the first cycle, need two for a line")
    samples = np.interp(reads, t, v)
    slope, intercept = np.polyfit(reads, samples, 1)
    return np.asarray(v) - (slope * np.asarray(t) + intercept)


def pump_timing(t, ref, up, dn, sample, vdd):
    """Means over the run of the sampling pulse's timing, in seconds, as a dict:

    gap (pump off to sample opening), width, opening (from the rising ref edge) and
    end_margin (sample closing to the next rising ref edge).
    """
    level = vdd / 2
    ref_edges = measure.crossings(t, ref, level)
    up_off = measure.crossings(t, up, level, rising=False)
    dn_off = measure.crossings(t, dn, level, rising=False)
    opens = measure.crossings(t, sample, level)
    closes = measure.crossings(t, sample, level, rising=False)
    gaps, widths, openings, margins = [], [], [], []
    for edge, following in zip(ref_edges[1:-1], ref_edges[2:]):
        off = [x[(x > edge) & (x < following)] for x in (up_off, dn_off)]
        opened = opens[(opens > edge) & (opens < following)]
        if any(x.size == 0 for x in off) or opened.size != 1:
            continue
        closed = closes[closes > opened[0]]
        if closed.size == 0 or closed[0] > following:
            continue
        gaps.append(opened[0] - max(off[0][0], off[1][0]))
        widths.append(closed[0] - opened[0])
        openings.append(opened[0] - edge)
        margins.append(following - closed[0])
    if not gaps:
        raise ValueError("no cycle with both pump pulses and one sampling pulse")
    return {"gap": float(np.mean(gaps)), "width": float(np.mean(widths)),
            "opening": float(np.mean(openings)), "end_margin": float(np.mean(margins))}


def overlap(t, ref, up, dn, vdd):
    """Mean width of the shorter of the up and dn pulses in each whole cycle after the first."""
    level = vdd / 2
    ref_edges = measure.crossings(t, ref, level)
    pulses = []
    for signal in (up, dn):
        rises = measure.crossings(t, signal, level)
        falls = measure.crossings(t, signal, level, rising=False)
        pulses.append((rises, falls))
    widths = []
    for edge, following in zip(ref_edges[1:-1], ref_edges[2:]):
        shortest = None
        for rises, falls in pulses:
            rise = rises[(rises > edge - REF_PERIOD / 4) & (rises < following - REF_PERIOD / 4)]
            if rise.size != 1:
                break
            fall = falls[falls > rise[0]]
            if fall.size == 0:
                break
            width = fall[0] - rise[0]
            shortest = width if shortest is None else min(shortest, width)
        else:
            widths.append(shortest)
    if not widths:
        raise ValueError("no cycle with one up and one dn pulse")
    return float(np.mean(widths))


def settle_time(t, error, tolerance, t_from=0.0):
    """Time after t_from from which |error| stays within tolerance to the end of the data."""
    time, value = np.asarray(t, dtype=float), np.asarray(error, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("error is not a waveform on increasing time")
    if not np.all(np.isfinite(value)):
        raise ValueError("error has NaN or infinite values")
    if not tolerance > 0:
        raise ValueError(f"tolerance must be positive, got {tolerance!r}")
    outside = np.flatnonzero(np.abs(value) > tolerance)
    if outside.size and outside[-1] == value.size - 1:
        raise ValueError(f"still {abs(value[-1]) * 1e3:.3g} mV out at the end of the run")
    if outside.size == 0:
        return max(time[0] - t_from, 0.0)
    i = outside[-1]
    target = np.sign(value[i]) * tolerance
    crossing = time[i] + (target - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])
    return max(float(crossing) - t_from, 0.0)


def largest_dip(t, v, t_reference, v_reference):
    """Largest departure of v from the reference waveform, on the times of v (both directions)."""
    time, value = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    reference_time, reference = np.asarray(t_reference, dtype=float), np.asarray(v_reference, dtype=float)
    for x, y, name in ((time, value, "v"), (reference_time, reference, "reference")):
        if x.ndim != 1 or x.shape != y.shape or x.size < 2 or np.any(np.diff(x) <= 0):
            raise ValueError(f"{name} is not a waveform on increasing time")
        if not np.all(np.isfinite(y)):
            raise ValueError(f"{name} has NaN or infinite values")
    if time[0] < reference_time[0] or time[-1] > reference_time[-1]:
        raise ValueError("the reference waveform does not cover the run")
    return float(np.max(np.abs(value - np.interp(time, reference_time, reference))))


def value_at(t, v, when):
    """v at time when, interpolated; when must lie inside the data."""
    time, value = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if time.shape != value.shape or time.size < 2 or not np.all(np.isfinite(value)):
        raise ValueError("waveform is garbled")
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"{when * 1e9:.4g} ns lies outside the run ({time[0] * 1e9:.4g} to {time[-1] * 1e9:.4g} ns)")
    return float(np.interp(when, time, value))


def read_run(path, vdd, currents=()):
    t, values = simrun.read_wrdata(path, len(COLUMNS) + len(currents))
    # At a source's breakpoint ngspice can take steps below the printed resolution of the time,
    # which leaves rows with one time; the first of each is kept.
    t, *values = distinct_times(t, *values)
    names = ("ref", "fb", "up", "dn", "c1", "pump_out", "vtune", "sample") + tuple(currents)
    signals = dict(zip(names, values))
    signals["t"] = t
    signals["ref_edges"] = measure.crossings(t, signals["ref"], vdd / 2)
    signals["fb_edges"] = measure.crossings(t, signals["fb"], vdd / 2)
    return signals


# OSCILLATOR GAIN

def netlist_has(cell):
    """True when the bench's netlist, or a file it includes, defines the subcircuit."""
    netlist = Path(simrun.inputs(BENCH)[1])
    text = netlist.read_text(errors="replace")
    for included in re.findall(r'(?im)^\s*\.include\s+"?([^"\s]+)', text):
        path = Path(included)
        if path.is_file():
            text += path.read_text(errors="replace")
    return re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", text) is not None


def oscillator_gain(vdd):
    """Kvco (Hz/V) at VL, vmid and VH on the band that locks 6.0 GHz, at the bench's corner."""
    missing = [cell for cell in ("bias", "vco_core", "obuf", "div2") if not netlist_has(cell)]
    if missing:
        raise ValueError(f"the netlist lacks {', '.join(missing)}, so Kvco cannot be fitted")
    import vco
    code, _, _, band = vco.lock_band(BENCH)
    slopes = vco.kvco_figures(band, vdd)
    if min(slopes.values()) <= 0:
        raise ValueError(f"band {code}: frequency does not rise with vtune")
    return {point: slopes[point] for point in POINTS}


# RUNS

def varactor_load(vdd, levels=None):
    """The core's capacitance on vtune at each point ({name: V}, default VL, vmid and VH), band
    code zero as in the fixture."""
    import fits
    levels = levels or lock_voltages(vdd)
    loads = fits.vtune_loads(BENCH, vdd, [(0, level) for level in levels.values()])
    return {point: loads[(0, float(level))] for point, level in levels.items()}


def segment_results(run, count):
    """(mean offset, net charge per cycle) of each offset segment of a balance run."""
    charge = filter_charge(run["c1"], run["pump_out"], run["vtune"])
    ref_edges = measure.edges(run["ref_edges"], "ref edges")

    # A lost or doubled ref edge would shift every later segment onto the wrong cycles
    if np.any(np.abs(np.diff(ref_edges) - REF_PERIOD) > 0.1 * REF_PERIOD):
        raise ValueError("ref edges are not one reference period apart")

    results = []
    for segment in range(count):
        first = 1 + segment * SEGMENT_CYCLES
        edges = ref_edges[first:first + SEGMENT_CYCLES + 1]
        if edges.size != SEGMENT_CYCLES + 1:
            raise ValueError(f"segment {segment}: {edges.size} ref edges, need {SEGMENT_CYCLES + 1}")
        results.append((mean_offset(edges[:-1], run["fb_edges"], skip=0),
                        net_charge_per_cycle(run["t"], charge, edges, skip=0, readings=SEGMENT_CYCLES + 1)))
    return results


def balance_runs(vdd, jobs_offsets, loads):
    """Run one charge-balance deck for each (point, offsets) and return {(point, offset): (offset, charge)}.

    Each run holds fb at each offset in turn, SEGMENT_CYCLES cycles at a time, after one start cycle.
    """
    folder = simrun.workdir(BENCH)
    jobs, names = [], {}
    for point, offsets in jobs_offsets:
        label = "_".join(f"{offset * 1e12:+.0f}ps" for offset in offsets).replace("+", "p").replace("-", "m")
        name = f"balance_{point}_{label}"
        data = folder / f"{name}.txt"
        deck = transient_deck(vdd, point, segment_offsets(offsets), data.name, varactor_load=loads[point])
        jobs.append((name, deck, ()))
        names[(point, tuple(offsets))] = data
    simrun.run_many(BENCH, jobs)
    results = {}
    for (point, offsets), data in names.items():
        measured = segment_results(read_run(data, vdd), len(offsets))
        for offset, result in zip(offsets, measured):
            results[(point, offset)] = result
    return results


def static_errors(vdd, loads, points=POINTS):
    """Locked offset at each point, and the source offset that gives it."""
    results = balance_runs(vdd, [(p, OFFSETS) for p in points], loads)

    # Widen the sweep on the side the zero lies, one step a round, where it was not bracketed
    reach = max(OFFSETS)
    while True:
        missing = []
        for point in points:
            charges = [results[(point, o)][1] for o in sorted(o for p, o in results if p == point)]
            if min(charges) > 0 or max(charges) < 0:
                missing.append((point, 1 if max(charges) < 0 else -1))
        if not missing:
            break
        reach += EXTRA_OFFSET_STEP
        if reach > EXTRA_OFFSET_LIMIT:
            raise ValueError(f"no zero of net charge within {EXTRA_OFFSET_LIMIT * 1e12:.0f} ps at "
                             + ", ".join(point for point, _ in missing))
        results.update(balance_runs(vdd, [(point, (side * reach,)) for point, side in missing], loads))

    errors, settings = {}, {}
    for point in points:
        keys = sorted(o for p, o in results if p == point)
        measured = [results[(point, o)][0] for o in keys]
        charges = [results[(point, o)][1] for o in keys]
        errors[point] = balance_point(measured, charges)
        settings[point] = float(np.interp(errors[point], measured, keys))
    return errors, settings


def gain_runs(vdd, loads, offsets=GAIN_OFFSETS, step=GAIN_TIME_STEP, celsius=None, name="gain", points=POINTS):
    """{point: {offset: delivered charge per second of phase error (A)}} from one gain run at
    each of points, at the corner's temperature or at celsius. The runs are named name_point."""
    folder = simrun.workdir(BENCH)
    sequence = gain_sequence(offsets)
    # a .temp after the corner header replaces its temperature
    temperature = "" if celsius is None else f".temp {celsius:g}\n"
    jobs = []
    for point in points:
        deck = transient_deck(vdd, point, sequence, f"{name}_{point}.txt", varactor_load=loads[point],
                              currents=SWITCH_CURRENTS, step=step)
        jobs.append((f"{name}_{point}", temperature + deck, ()))
    simrun.run_many(BENCH, jobs)
    gains = {}
    for point in points:
        run = read_run(folder / f"{name}_{point}.txt", vdd, SWITCH_CURRENTS)
        # the run ends just after one more ref edge, which starts no counted cycle
        ref_edges = measure.edges(run["ref_edges"], "ref edges")
        if ref_edges.size != len(sequence) + 1 or np.any(np.abs(np.diff(ref_edges) - REF_PERIOD) > 0.1 * REF_PERIOD):
            raise ValueError(f"gain run at {point}: {ref_edges.size} ref edges, need {len(sequence) + 1} a period apart")
        ref_edges = ref_edges[:-1]
        paired, offsets = measure.edge_pairs(ref_edges, run["fb_edges"])
        if paired.size != ref_edges.size:
            raise ValueError(f"gain run at {point}: a ref edge has no fb edge")

        # the up switch carries psrc to out and the dn switch out to nsrc
        delivered = run[SWITCH_CURRENTS[0]] - run[SWITCH_CURRENTS[1]]
        charges = cycle_charges(run["t"], delivered, ref_edges[1:])
        gains[point] = charge_gains(sequence[1:], offsets[1:], charges)
    return gains


def duty_label(duty):
    return f"d{round(duty * 100):d}"


def duty_runs(vdd, settings, loads, kvco=None, plan=None, cycles=SPUR_CYCLES):
    """Runs at the balance setting for each duty and its points ({duty: points}, default SPUR_PLAN):
    the spur (dBc) for each (duty, point) when kvco is given, and the sampling timing and PFD
    overlap at vmid for each duty."""
    plan = plan or SPUR_PLAN
    folder = simrun.workdir(BENCH)
    jobs = []
    for duty, points in plan.items():
        for point in points:
            name = f"duty_{point}_{duty_label(duty)}"
            deck = transient_deck(vdd, point, [settings[point]] * cycles, f"{name}.txt", duty, loads[point])
            jobs.append((name, deck, ()))
    simrun.run_many(BENCH, jobs)
    spurs, timing = {}, {}
    for duty, points in plan.items():
        for point in points:
            run = read_run(folder / f"duty_{point}_{duty_label(duty)}.txt", vdd)
            if kvco is not None:
                t_from = run["ref_edges"][-1] - SPUR_PERIODS * REF_PERIOD
                held = detrended(run["t"], run["vtune"], run["ref_edges"])
                amplitude = measure.tone_amplitude(run["t"], held, FREF, t_from, SPUR_PERIODS)
                spurs[(duty, point)] = measure.spur_dbc(amplitude, kvco[point], FREF)
            if point == "vmid":
                timing[duty] = pump_timing(run["t"], run["ref"], run["up"], run["dn"], run["sample"], vdd)
                timing[duty]["overlap"] = overlap(run["t"], run["ref"], run["up"], run["dn"], vdd)
    if set(timing) != set(plan):
        raise ValueError("every duty needs a run at vmid for its timing")
    return spurs, timing


def bias_step():
    return BIAS_STEP_CYCLES * REF_PERIOD


def preset_runs(vdd):
    """Preset figures from two runs, C1, C2 and the hold node started at 0 V and at VDD.

    A third run with preset low gives vmid as the bias brings it up unloaded, and the dip is
    the largest departure of vmid from it.
    """
    folder = simrun.workdir(BENCH)
    end = BIAS_START + bias_step()
    stop = BIAS_START + 2 * bias_step()
    starts = {"from0": 0.0, "fromvdd": vdd}
    jobs = [(f"preset_{label}", preset_deck(vdd, level, stop, f"preset_{label}.txt"), ()) for label, level in starts.items()]
    jobs.append(("preset_off", preset_deck(vdd, vdd / 2, stop, "preset_off.txt", preset=False), ()))
    simrun.run_many(BENCH, jobs)
    t_off, (_, vmid_off, _, _) = simrun.read_wrdata(folder / "preset_off.txt", len(PRESET_COLUMNS))
    found = {}
    for label in starts:
        t, (c1, vmid, tail, vtune) = simrun.read_wrdata(folder / f"preset_{label}.txt", len(PRESET_COLUMNS))
        found[label] = {
            "settle": settle_time(t, c1 - vmid, PRESET_TOLERANCE, BIAS_START),
            "c1_error": value_at(t, c1 - vmid, end),
            "hold_error": value_at(t, vtune - vmid, end),
            "tail": value_at(t, tail, end),
            "tail_settled": value_at(t, tail, t[-1]),
            "dip": largest_dip(t, vmid, t_off, vmid_off),
        }
    tails = [run["tail"] for run in found.values()]
    return {
        "settle": highest(run["settle"] for run in found.values()),
        "c1_error_from0": found["from0"]["c1_error"],
        "c1_error_fromvdd": found["fromvdd"]["c1_error"],
        "hold_error": largest_magnitude(run["hold_error"] for run in found.values()),
        "tail": min(tails),
        "tail_share": min(run["tail"] / run["tail_settled"] for run in found.values()),
        "dip": highest(run["dip"] for run in found.values()),
    }


def preset_failures(preset):
    """Reasons the preset misses the Bias step, empty when it meets it."""
    reasons = []
    for label in ("from0", "fromvdd"):
        error = preset[f"c1_error_{label}"]
        if abs(error) > PRESET_TOLERANCE:
            reasons.append(f"c1 is {error * 1e3:.1f} mV from vmid at the end of Bias ({label})")
    if preset["tail_share"] < TAIL_SHARE:
        reasons.append(f"tail current at {preset['tail_share'] * 100:.1f}% of settled at the end of Bias")
    return reasons


def pump_currents(vdd):
    log = simrun.run(BENCH, "currents", current_deck(vdd))
    figures = {}
    for point in ("vl", "vmid", "vh"):
        for name in ("up", "dn", "idle"):
            figures[f"{name}_{point}"] = simrun.measured(log, f"{name}_{point}")
        figures[f"power_{point}"] = vdd * simrun.measured(log, f"supply_idle_{point}")
    return figures


def mismatch_pct(up, dn):
    """Up less dn over their mean, in percent; both currents are magnitudes and must be positive."""
    up, dn = float(up), float(dn)
    if not (np.isfinite(up) and np.isfinite(dn)):
        raise ValueError(f"pump currents must be finite, got up {up} and dn {dn}")
    if up <= 0 or dn <= 0:
        raise ValueError(f"pump currents must be positive, got up {up * 1e6:.4g} uA and dn {dn * 1e6:.4g} uA")
    return 100 * (up - dn) / (0.5 * (up + dn))


def largest_magnitude(values):
    return abs(measure.worst(values))


def highest(values):
    return measure.worst(values, key=lambda value: value)


def static_controls(vdd):
    """Preset off, reference low and the pump's switches off, for the .op decks."""
    return f"""Vpreset preset 0 0
Vref_low ref_buf 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
"""


def read_share(log, step=HOLD_STEP):
    """Figures of one hold_share run from its log. The share must lie between 0 and loop.SHARE_LIMIT
    and the step read before the pulse must be the one the deck was given."""
    figures = {name: simrun.measured(log, name) for name in SHARE_FIGURES}
    if not all(np.isfinite(value) for value in figures.values()):
        raise ValueError("hold_share run printed a figure that is not finite")
    if abs(figures["step_mv"] * 1e-3 - step) > 0.02 * abs(step):
        raise ValueError(f"hold_share run read a step of {figures['step_mv']:.4g} mV, "
                         f"not the {step * 1e3:.4g} mV it was given")
    # The pedestal moves a little with the level, so a switch that is fully on can read just over 1
    if not 0 < figures["hold_share"] < loop.SHARE_LIMIT:
        raise ValueError(f"one pulse removes {figures['hold_share']:.4g} of the step")
    if not figures["sample_width_ns"] > 0:
        raise ValueError(f"sampling pulse of {figures['sample_width_ns']:.4g} ns")
    return figures


def hold_shares(vdd, loads, duty=NOMINAL_DUTY, step=HOLD_STEP, levels=None):
    """{level name: read_share's figures} of the hold_share deck at each level ({name: V}, default
    fits.HOLD_LEVELS), with the varactor load of that level (loads, F)."""
    import fits
    levels = levels or fits.hold_levels(vdd)
    missing = [name for name in levels if name not in loads]
    if missing:
        raise ValueError(f"no varactor load at {', '.join(missing)}")

    def one(name):
        parameters = {"vdd": vdd, "level": levels[name], "step": step, "duty": duty, "c_varactor": loads[name],
                      "period": REF_PERIOD, "edge": EDGE, "first_edge": FIRST_EDGE}
        return read_share(simrun.run_deck(BENCH, f"hold_share_{name}", DECKS / "hold_share.sp", parameters), step)

    workers = int(os.environ.get("SARFWD_JOBS", 1 if simrun.under_signoff() else 4))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(one, name) for name in levels}
        return {name: future.result() for name, future in futures.items()}


def loop_fits(vdd, duties=DUTIES, vtune=None):
    """Pump, PFD and sampling figures for the loop model, in SI units, with the sampling pulse
    at each of duties (which must hold the nominal duty). A bench that reads the fit at one
    tuning voltage alone passes it as vtune.

    up_a, dn_a: pump currents at VL, vmid and VH. overlap_s: the shorter of the up and dn
    pulses at the balance offset at vmid (50% duty). balance_offset_s: that offset, fb minus ref
    at the PFD inputs. sample_open_s, sample_width_s: the sampling
    pulse from the rising ref edge at the PFD input, by duty. hold_share: the share of a step
    between the filter and the hold node that one sampling pulse removes, at the five levels of
    fits.HOLD_LEVELS (50% duty). charge_gain_a: the delivered charge per second of phase error
    at VL, vmid and VH, by signed offset of FIT_GAIN_OFFSETS (positive when fb lags), every
    value positive. With vtune, hold_share and charge_gain_a hold only the two levels of their
    set around it (fits.neighbours), which fits.at_vtune reads exactly as the whole set.
    """
    if NOMINAL_DUTY not in duties:
        raise ValueError(f"duties {duties} leave out the nominal {NOMINAL_DUTY}")
    import fits
    currents = pump_currents(vdd)
    levels = fits.hold_levels(vdd)
    varactors = varactor_load(vdd, levels)
    loads = {point: varactors[point] for point in POINTS}
    points = POINTS
    if vtune is not None:
        levels = {name: levels[name] for name in fits.neighbours(tuple(fits.HOLD_LEVELS), vdd, vtune)}
        points = fits.neighbours(fits.WINDOW_POINTS, vdd, vtune)
    shares = hold_shares(vdd, varactors, levels=levels)
    errors, settings = static_errors(vdd, loads, points=("vmid",))
    _, timing = duty_runs(vdd, settings, loads, plan={duty: ("vmid",) for duty in duties}, cycles=FIT_CYCLES)
    return {
        "up_a": {point: currents[f"up_{point}"] for point in POINTS},
        "dn_a": {point: currents[f"dn_{point}"] for point in POINTS},
        "overlap_s": timing[NOMINAL_DUTY]["overlap"],
        "balance_offset_s": errors["vmid"],
        "sample_open_s": {duty: timing[duty]["opening"] for duty in duties},
        "sample_width_s": {duty: timing[duty]["width"] for duty in duties},
        "hold_share": {name: figures["hold_share"] for name, figures in shares.items()},
        "charge_gain_a": gain_runs(vdd, loads, FIT_GAIN_OFFSETS, FIT_GAIN_TIME_STEP, points=points),
    }


# REPORT

def figures(vdd):
    """(figures to print, reasons the bench fails)."""
    if not netlist_has("bias"):
        raise ValueError("the netlist has no bias block")
    loads = varactor_load(vdd)
    errors, settings = static_errors(vdd, loads)

    lines, failures = {}, []
    for point in POINTS:
        lines[f"phase_error_ps_{point}"] = errors[point] * 1e12
    lines["phase_error_ps"] = largest_magnitude(errors.values()) * 1e12

    # A mismatch sample is judged on its static error alone, so the oscillator
    # fit, the spur runs, the preset runs and the pump currents are left to the corners.
    if not simrun.corner()["seed"]:
        kvco = oscillator_gain(vdd)
        spurs, timing = duty_runs(vdd, settings, loads, kvco)
        for point in POINTS:
            lines[f"kvco_mhz_per_v_{point}"] = kvco[point] / 1e6
        for point in POINTS:
            lines[f"spur_dbc_{point}"] = highest(value for (_, at), value in spurs.items() if at == point)
        for duty in DUTIES:
            lines[f"spur_dbc_{duty_label(duty)}"] = highest(value for (at, _), value in spurs.items() if at == duty)
        lines["spur_dbc"] = highest(spurs.values())
        # Means over the cycles, as the loop model takes them; the rows on the sampling instant
        # read the timing bench's least values
        nominal = timing[NOMINAL_DUTY]
        lines["sample_gap_ns"] = nominal["gap"] * 1e9
        lines["sample_width_ns"] = nominal["width"] * 1e9
        lines["pfd_overlap_ns"] = nominal["overlap"] * 1e9
        for duty in DUTIES:
            label = duty_label(duty)
            lines[f"sample_gap_ns_{label}"] = timing[duty]["gap"] * 1e9
            lines[f"sample_end_margin_ns_{label}"] = timing[duty]["end_margin"] * 1e9

        preset = preset_runs(vdd)
        lines["bias_step_ns"] = bias_step() * 1e9
        lines["preset_settle_ns"] = preset["settle"] * 1e9
        lines["preset_c1_error_mv_from0"] = preset["c1_error_from0"] * 1e3
        lines["preset_c1_error_mv_fromvdd"] = preset["c1_error_fromvdd"] * 1e3
        lines["preset_hold_error_mv"] = preset["hold_error"] * 1e3
        lines["preset_tail_ua"] = preset["tail"] * 1e6
        lines["preset_tail_pct"] = preset["tail_share"] * 100
        lines["preset_vmid_dip_mv"] = preset["dip"] * 1e3
        failures += preset_failures(preset)

        currents = pump_currents(vdd)
        mismatch = {}
        for point in ("vl", "vh"):
            up, dn = currents[f"up_{point}"], currents[f"dn_{point}"]
            lines[f"up_ua_{point}"] = up * 1e6
            lines[f"dn_ua_{point}"] = dn * 1e6
            mismatch[point] = mismatch_pct(up, dn)
            lines[f"mismatch_pct_{point}"] = mismatch[point]
        lines["mismatch_pct"] = largest_magnitude(mismatch.values())
        lines["pump_power_mw"] = currents["power_vmid"] * 1e3

        small, large = [], []
        for point, gains in gain_runs(vdd, loads).items():
            ratios = charge_ratios(gains, currents[f"up_{point}"], currents[f"dn_{point}"])
            for offset, ratio in ratios.items():
                lines[f"charge_gain_{point}_{gain_label(offset)}"] = ratio
                (large if abs(offset) >= 1e-9 else small).append(ratio)
        lines["charge_gain_min"] = min(small)
        lines["charge_gain_max"] = max(small)
        lines["charge_gain_1ns_min"] = min(large)
        lines["charge_gain_1ns_max"] = max(large)
    return lines, failures


def main():
    try:
        lines, failures = figures(simrun.corner()["vdd"])
    except (simrun.SimulationError, ValueError, OSError) as error:
        simrun.fail(" ".join(str(error).split()) or type(error).__name__)
    for name, value in lines.items():
        print(f"{name} = {value:.4g}")
    print(f"cpu_minutes = {simrun.cpu_minutes():.4g}")
    if failures:
        simrun.fail("; ".join(failures))


if __name__ == "__main__":
    main()
