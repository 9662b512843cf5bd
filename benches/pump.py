import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import simrun  # noqa: E402

BENCH = "pump"
FREF = 250e6
REF_PERIOD = 1 / FREF
EDGE = 50e-12
SOURCE_OHMS = 50
TIME_STEP = 20e-12

RELEASE = 0.5e-9  # preset and PFD enable let go half a period before the first edge
FIRST_EDGE = 1e-9
BALANCE_CYCLES = 5
SPUR_CYCLES = 9
SPUR_PERIODS = 4  # whole periods at the end of the spur run
SAMPLE_BEFORE_EDGE = 0.3e-9  # filter read after the hold pulse and before the next pump pulse

OFFSETS = (-50e-12, 50e-12)  # fb minus ref at the sources
EXTRA_OFFSET_STEP = 100e-12
EXTRA_OFFSET_LIMIT = 300e-12

C1 = 40e-12
C2 = 1.5e-12
C_HOLD = 0.5e-12
UNTRIMMED = (1, 0)  # trim1, trim0
POINTS = ("vl", "vmid", "vh")
COLUMNS = ["v(ref_buf)", "v(fb)", "v(up)", "v(dn)", "v(c1)", "v(pump_out)", "v(vtune)", "v(xhold.sample)"]


def lock_voltages(vdd):
    return {"vl": vdd / 3, "vmid": vdd / 2, "vh": 2 * vdd / 3}


# DECKS

def fixture(vdd, lock_node):
    """Supplies, bias and its loads, the blocks under test and the varactor load on vtune."""
    trim1, trim0 = UNTRIMMED
    return f"""
.options method=trap

* SUPPLIES
Vsupply vdd 0 {vdd}
Vpump_supply vdd_pump 0 {vdd}
Vbias_enable bias_en 0 {vdd}
Vtrim1 trim1 0 {vdd * trim1}
Vtrim0 trim0 0 {vdd * trim0}

* BIAS
Xbias vdd 0 bias_en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xdiv1_diode ib_div1 ib_div1 0 0 sg13_lv_nmos w=10u l=0.3u ng=4 ; the dividers' and buffer's diodes
Xdiv2_diode ib_div2 ib_div2 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xobuf_diode ib_obuf ib_obuf 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Cw_ib_cp_wire ib_cp 0 30f ; 200 um of Metal2 at 0.15 fF/um to the pump
Cw_vmid_wire vmid 0 30f ; 200 um to the filter and the hold switch
Cw_vl_wire vl 0 15f
Cw_vh_wire vh 0 15f

* PUMP, FILTER AND HOLD
Cw_up_wire up 0 4f ; 25 um from the PFD to the pump switches
Cw_upb_wire upb 0 4f
Cw_dn_wire dn 0 4f
Cw_dnb_wire dnb 0 4f
Xpump vdd_pump 0 up upb dn dnb pump_out ib_cp trim0 trim1 bias_en cp
Cw_pump_out_wire pump_out 0 5f ; 30 um branch to the hold switch
Xfilter vdd 0 pump_out c1 {lock_node} preset lpf
Cw_c1_wire c1 0 15f ; 100 um to the window comparators
Xhold vdd 0 pump_out ref_buf vtune {lock_node} preset sh

* VARACTOR LOAD
* The core itself, with its tail off and the band code at zero, loads vtune with its
* varactors at their bias. Its tail diode takes ib_tail.
Xcore vdd 0 tank_p tank_n vtune 0 0 0 0 0 ib_tail vg0 vg1 vg2 0 vco_core
Xcoil tank_p tank_n vdd coil
"""


def clock_source(name, node, vdd, first_edge):
    high = REF_PERIOD / 2 - EDGE
    return f"V{name} {node} 0 PULSE(0 {vdd} {first_edge:.4e} {EDGE:.1e} {EDGE:.1e} {high:.4e} {REF_PERIOD:.4e})"


def transient_deck(vdd, point, offset, cycles, data):
    """Filter and hold preset to the point through their vmid pins, then ref and fb at a fixed offset."""
    stop = FIRST_EDGE + cycles * REF_PERIOD
    release = f"{RELEASE:.4e} {vdd} {RELEASE + EDGE:.4e} 0"
    enable = f"{RELEASE:.4e} 0 {RELEASE + EDGE:.4e} {vdd}"
    return fixture(vdd, point) + f"""
* CONTROLS
Vpreset preset 0 PWL(0 {vdd} {release})
Vpfd_enable pfd_en 0 PWL(0 0 {enable})

* PFD
Xpfd vdd 0 ref_buf fb pfd_en up upb dn dnb pfd

* REFERENCE
{clock_source("ref", "ref_source", vdd, FIRST_EDGE)}
Rref_source ref_source ref {SOURCE_OHMS}
Xrefbuf vdd 0 ref ref_buf refbuf
Cw_ref_buf_wire ref_buf 0 30f ; 200 um to the PFD, the phase window and the sampling pulse
Cpwin_ref ref_buf 0 4f ; the phase window's delay gate and flip-flop inputs

* FEEDBACK
{clock_source("fb", "fb_source", vdd, FIRST_EDGE + offset)}
Rfb_source fb_source fb_in {SOURCE_OHMS}
Xfb_first fb_mid fb_in vdd 0 sg13g2_inv_2
Xfb_second fb fb_mid vdd 0 sg13g2_inv_2
Cw_fb_wire fb 0 15f ; 100 um to the PFD and the phase window
Cpwin_fb fb 0 4f

.control
tran {TIME_STEP:.1e} {stop:.4e} 0 {TIME_STEP:.1e}
wrdata {data} {" ".join(COLUMNS)}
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
    return fixture(vdd, "vmid") + f"""
* CONTROLS
Vpreset preset 0 0
Vref_low ref_buf 0 0
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vout pump_out 0 {window["vmid"]}

.control
{body}
.endc
"""


# ANALYSIS

def filter_charge(c1, pump_out, vtune):
    """Charge on C1, C2 and C_hold referred to ground."""
    return C1 * np.asarray(c1) + C2 * np.asarray(pump_out) + C_HOLD * np.asarray(vtune)


def net_charge_per_cycle(t, charge, ref_edges, skip=1):
    """Slope of the filter charge per reference period, read once a cycle before each ref edge.

    The first skip cycles carry the PFD's start and are left out; at least three readings remain.
    """
    time = np.asarray(t, dtype=float)
    values = np.asarray(charge, dtype=float)
    if time.shape != values.shape or time.size < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("filter charge is not a waveform on increasing time")
    if not np.all(np.isfinite(values)):
        raise ValueError("filter charge has NaN or infinite values")
    reads = measure.edges(ref_edges, "ref edges")[skip:] - SAMPLE_BEFORE_EDGE
    reads = reads[(reads > time[0]) & (reads <= time[-1])]
    if reads.size < 3:
        raise ValueError(f"{reads.size} filter readings after the first cycle, need three")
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


def detrended(t, v, ref_edges):
    """v less the straight line through its values one read time before each ref edge."""
    reads = measure.edges(ref_edges, "ref edges")[1:] - SAMPLE_BEFORE_EDGE
    if reads.size < 2:
        raise ValueError(f"{reads.size} read times after the first cycle, need two for a line")
    samples = np.interp(reads, t, v)
    slope, intercept = np.polyfit(reads, samples, 1)
    return np.asarray(v) - (slope * np.asarray(t) + intercept)


def pump_timing(t, ref, up, dn, sample, vdd):
    """(gap from the pump turning off to the sample opening, sample width), means over the run."""
    level = vdd / 2
    ref_edges = measure.crossings(t, ref, level)
    up_off = measure.crossings(t, up, level, rising=False)
    dn_off = measure.crossings(t, dn, level, rising=False)
    opens = measure.crossings(t, sample, level)
    closes = measure.crossings(t, sample, level, rising=False)
    gaps, widths = [], []
    for edge, following in zip(ref_edges[1:-1], ref_edges[2:]):
        off = [x[(x > edge) & (x < following)] for x in (up_off, dn_off)]
        opened = opens[(opens > edge) & (opens < following)]
        if any(x.size == 0 for x in off) or opened.size != 1:
            continue
        closed = closes[closes > opened[0]]
        if closed.size == 0:
            continue
        gaps.append(opened[0] - max(off[0][0], off[1][0]))
        widths.append(closed[0] - opened[0])
    if not gaps:
        raise ValueError("no cycle with both pump pulses and one sampling pulse")
    return float(np.mean(gaps)), float(np.mean(widths))


def read_run(path, vdd):
    t, values = simrun.read_wrdata(path, len(COLUMNS))
    signals = dict(zip(("ref", "fb", "up", "dn", "c1", "pump_out", "vtune", "sample"), values))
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
    vtunes, freqs = vco.curve(band)
    slopes = np.diff(freqs) / np.diff(vtunes)
    if np.any(slopes <= 0):
        raise ValueError(f"band {code}: frequency does not rise with vtune")
    return {"vl": float(slopes[0]), "vmid": float(slopes[len(slopes) // 2]), "vh": float(slopes[-1])}


# RUNS

def balance_runs(vdd, jobs_offsets):
    """Run the charge-balance decks for {(point, offset)} and return {(point, offset): (offset, charge)}."""
    folder = simrun.workdir(BENCH)
    jobs = []
    names = {}
    for point, offset in jobs_offsets:
        name = f"balance_{point}_{offset * 1e12:+.0f}ps".replace("+", "p").replace("-", "m")
        data = folder / f"{name}.txt"
        jobs.append((name, transient_deck(vdd, point, offset, BALANCE_CYCLES, data.name), ()))
        names[(point, offset)] = data
    simrun.run_many(BENCH, jobs)
    results = {}
    for key, data in names.items():
        run = read_run(data, vdd)
        charge = filter_charge(run["c1"], run["pump_out"], run["vtune"])
        results[key] = (mean_offset(run["ref_edges"], run["fb_edges"]),
                        net_charge_per_cycle(run["t"], charge, run["ref_edges"]))
    return results


def static_errors(vdd):
    """Locked offset at each point, and the source offset that gives it."""
    results = balance_runs(vdd, [(p, o) for p in POINTS for o in OFFSETS])

    # Widen the sweep on the side the zero lies, one step a round, where it was not bracketed
    reach = max(OFFSETS)
    while True:
        missing = []
        for point in POINTS:
            charges = [results[(point, o)][1] for o in sorted(o for p, o in results if p == point)]
            if min(charges) > 0 or max(charges) < 0:
                missing.append((point, 1 if max(charges) < 0 else -1))
        if not missing:
            break
        reach += EXTRA_OFFSET_STEP
        if reach > EXTRA_OFFSET_LIMIT:
            raise ValueError(f"no zero of net charge within {EXTRA_OFFSET_LIMIT * 1e12:.0f} ps at "
                             + ", ".join(point for point, _ in missing))
        results.update(balance_runs(vdd, [(point, side * reach) for point, side in missing]))

    errors, settings = {}, {}
    for point in POINTS:
        keys = sorted(o for p, o in results if p == point)
        measured = [results[(point, o)][0] for o in keys]
        charges = [results[(point, o)][1] for o in keys]
        errors[point] = balance_point(measured, charges)
        settings[point] = float(np.interp(errors[point], measured, keys))
    return errors, settings


def spur_runs(vdd, settings, kvco):
    folder = simrun.workdir(BENCH)
    jobs = [(f"spur_{point}", transient_deck(vdd, point, settings[point], SPUR_CYCLES, f"spur_{point}.txt"), ())
            for point in POINTS]
    simrun.run_many(BENCH, jobs)
    spurs, timing = {}, None
    for point in POINTS:
        run = read_run(folder / f"spur_{point}.txt", vdd)
        t_from = run["ref_edges"][-1] - SPUR_PERIODS * REF_PERIOD
        held = detrended(run["t"], run["vtune"], run["ref_edges"])
        amplitude = measure.tone_amplitude(run["t"], held, FREF, t_from, SPUR_PERIODS)
        spurs[point] = measure.spur_dbc(amplitude, kvco[point], FREF)
        if point == "vmid":
            timing = pump_timing(run["t"], run["ref"], run["up"], run["dn"], run["sample"], vdd)
    return spurs, timing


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


# REPORT

def figures(vdd):
    if not netlist_has("bias"):
        raise ValueError("the netlist has no bias block")
    currents = pump_currents(vdd)
    errors, settings = static_errors(vdd)

    lines = {}
    for point in POINTS:
        lines[f"phase_error_ps_{point}"] = errors[point] * 1e12
    lines["phase_error_ps"] = largest_magnitude(errors.values()) * 1e12

    # A mismatch sample is judged on its static error alone, so the oscillator
    # fit and the spur runs are left to the corners.
    if not simrun.corner()["seed"]:
        kvco = oscillator_gain(vdd)
        spurs, (gap, width) = spur_runs(vdd, settings, kvco)
        for point in POINTS:
            lines[f"kvco_mhz_per_v_{point}"] = kvco[point] / 1e6
        for point in POINTS:
            lines[f"spur_dbc_{point}"] = spurs[point]
        lines["spur_dbc"] = highest(spurs.values())
        lines["sample_gap_ns"] = gap * 1e9
        lines["sample_width_ns"] = width * 1e9
    mismatch = {}
    for point in ("vl", "vh"):
        up, dn = currents[f"up_{point}"], currents[f"dn_{point}"]
        lines[f"up_ua_{point}"] = up * 1e6
        lines[f"dn_ua_{point}"] = dn * 1e6
        mismatch[point] = mismatch_pct(up, dn)
        lines[f"mismatch_pct_{point}"] = mismatch[point]
    lines["mismatch_pct"] = largest_magnitude(mismatch.values())
    lines["pump_power_mw"] = currents["power_vmid"] * 1e3
    return lines


def main():
    try:
        lines = figures(simrun.corner()["vdd"])
    except (simrun.SimulationError, ValueError, OSError) as error:
        simrun.fail(" ".join(str(error).split()) or type(error).__name__)
    for name, value in lines.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()
