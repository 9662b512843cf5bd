import os
import re
from pathlib import Path

import numpy as np

import divchain
import measure
import simrun
import vco

BENCH = "cycles"
TOP = simrun.ROOT / "spice" / "sarfwd.spice"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
TOP_KIT_CELLS = ["sg13g2_inv_2"]

TARGET_HZ = 6.0e9
RATIO = 24
REF_PERIOD = 4e-9
CYCLES = 10
START_ERROR = 50e-12
EDGE = 50e-12
SOURCE_OHMS = 50

DIV_RELEASE = 5e-9  # the dividers count once the tank has built up its swing
FIRST_FB = 12e-9  # earliest fb edge that the first reference edge is placed against
PROBE_FROM = FIRST_FB - REF_PERIOD  # open-loop tank frequency and the first fb edge are read from here
PERIOD_SPAN = 20  # tank periods that predict the fb edge one fb period ahead
FREQUENCY_TOLERANCE = 2e6  # 1.3 ps of drift per reference cycle
STEP_MAX = 3.3e-12  # 50 steps per oscillator cycle
KICK = 0.01

# The placed run stops shortly before the PFD starts to judge the open-loop frequency
DECIDE_LEAD = 0.1e-9
GUARD_POINTS = 3000  # 10 ns at the step limit, and above 4 ns even at half of it
RUN_LIMIT = FIRST_FB + (CYCLES + 2) * REF_PERIOD  # beyond the latest end of the ten cycles

# Parked sources step through zero-height corners 1 ns apart. A source only schedules its
# next breakpoint at its own last one, so after an alter the placed edges are met exactly
# once the next parked corner has passed, well before the PFD starts.
PARK_STEP = 1e-9

# The buffer's delay comes from a short run of its own, because a reference edge in the
# placed run would make the sample-and-hold take a sample before the ten cycles.
DELAY_EDGE = 0.1e-9
DELAY_STOP = 0.4e-9

COLUMNS = ["v(xtop.tp)", "v(xtop.tn)", "v(fb)", "v(xtop.ref_buf)", "v(c1)", "v(vtune)", "i(vsupply)"]
NAMES = ["tp", "tn", "fb", "ref_buf", "c1", "vtune", "supply"]
PLACEMENT = ["fb_first", "tank_period", "fb_target", "ref_delay", "pfd_on", "decide_at", "run_end", "f_probe"]


# NETLIST

def kit_cells_missing(netlist):
    """Kit cells of the top level that the leaf netlist does not define, copied from the kit."""
    text = Path(netlist).read_text(errors="replace")
    for included in re.findall(r'(?im)^\s*\.include\s+"?([^"\s]+)', text):
        path = Path(included)
        if path.is_file():
            text += path.read_text(errors="replace")
    missing = [cell for cell in TOP_KIT_CELLS if not re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", text)]
    if not missing:
        return []
    kit = KIT_CELLS.read_text()
    cells = []
    for cell in missing:
        found = re.search(rf"(?ims)^\.subckt\s+{cell}\s.*?^\.ends[^\n]*\n", kit)
        if not found:
            raise simrun.SimulationError(f"kit cell {cell} not found in {KIT_CELLS}")
        cells.append(found.group(0))
    path = simrun.workdir(BENCH) / "top_kit_cells.spice"
    path.write_text("".join(cells))
    return [path]


def pwl(vdd, changes):
    """PWL text of a logic input that starts at its first level and moves with 50 ps edges."""
    level = changes[0][1]
    points = [(0.0, level)]
    for time, new in changes[1:]:
        points += [(time, level), (time + EDGE, new)]
        level = new
    return "PWL(" + " ".join(f"{t:.4e} {v * vdd:g}" for t, v in points) + ")"


def reference_pulse(vdd, delay):
    return f"PULSE(0 {vdd} {delay:.6e} {EDGE} {EDGE} {REF_PERIOD / 2 - EDGE:.4e} {REF_PERIOD:.4e})"


def parked():
    """Zero-height pulse whose corners fall every PARK_STEP from PROBE_FROM on."""
    return f"PULSE(0 0 {PROBE_FROM:.4e} {PARK_STEP:.4e} {PARK_STEP:.4e} {PARK_STEP:.4e} {3 * PARK_STEP:.4e})"


def circuit(vdd, code, vtune, reference, enable=None):
    bits = " ".join(f"b{k}" for k in range(5))
    lines = [
        "* SUPPLY",
        f"Vsupply vdd 0 {vdd}",
        "",
        "* TOP",
        f"Xtop vdd 0 ref bias_en vco_en div_en pfd_en preset trim0 trim1 {bits} clk_p clk_n fb pe_flag win_hi win_lo vtune c1 sarfwd",
        "",
        "* LOADS",
        "Cload_p clk_p 0 100f",
        "Cload_n clk_n 0 100f",
        "Cfb_logic fb 0 3f",  # one flip-flop clock input of the logic
        "Cpe_flag_logic pe_flag 0 3f",
        "Cwin_hi_logic win_hi 0 3f",
        "Cwin_lo_logic win_lo 0 3f",
        "",
        "* CONTROLS",
    ]
    # The sources keep one order in every deck, because the order of the matrix can decide
    # whether the operating point converges by gmin stepping.
    controls = {
        "bias_en": pwl(vdd, [(0, 1)]),
        "vco_en": pwl(vdd, [(0, 1)]),
        "div_en": pwl(vdd, [(0, 0), (DIV_RELEASE, 1)]),
        "pfd_en": enable or pwl(vdd, [(0, 0)]),
        "preset": pwl(vdd, [(0, 0)]),
        "trim0": pwl(vdd, [(0, 0)]),
        "trim1": pwl(vdd, [(0, 1)]),
    }
    controls.update({f"b{k}": pwl(vdd, [(0, (code >> k) & 1)]) for k in range(5)})
    for name, value in controls.items():
        lines.append(f"V{name} {name}_source 0 {value}")
        lines.append(f"R{name} {name}_source {name} {SOURCE_OHMS}")
    lines += [
        "",
        "* REFERENCE",
        f"Vref ref_source 0 {reference}",
        f"Rref ref_source ref {SOURCE_OHMS}",
        "",
        "* START IN LOCK",
        "* Filter, hold node and tank are held here for the operating point only. The 20 mV across",
        "* the coil sets about 3 mA in each half, which starts the tank near 0.3 V of swing, and the",
        "* divider outputs are given a side so the CML latches do not sit balanced.",
        f".ic v(c1)={vtune:.5f} v(xtop.pump_out)={vtune:.5f} v(vtune)={vtune:.5f}",
        f".ic v(xtop.tp)={vdd + KICK:.4f} v(xtop.tn)={vdd - KICK:.4f}",
        f".ic v(xtop.half_p)={vdd:.3f} v(xtop.half_n)={vdd - 0.3:.3f}",
        f".ic v(xtop.quarter_p)={vdd:.3f} v(xtop.quarter_n)={vdd - 0.3:.3f}",
        "",
    ]
    return lines


def plain_run(stop, data):
    return [
        "* RUN",
        ".options method=trap",
        f".tran 1p {stop:.4e} 0 {STEP_MAX:.3e}",
        ".control",
        simrun.save_line(*COLUMNS),
        "run",
        f"wrdata {data} " + " ".join(COLUMNS),
        ".endc",
    ]


def placed_run(vdd, buffer_delay, probe_data, cycles_data):
    """One transient for the probe and the ten cycles. It stops at the first fb edge after
    PROBE_FROM, places the reference and pfd_en against the fb edge one fb period later,
    stops again just before the PFD starts to judge the open-loop frequency, and runs the
    ten cycles only when that lies within the tolerance.

    ngspice reports the first pause with the operating point's last gmin-stepping message
    (Too many iterations without convergence), which it had kept. The run is not affected.
    """
    half = vdd / 2
    tank = "v(xtop.tp)=v(xtop.tn)"
    columns = " ".join(COLUMNS)
    return [
        "* RUN",
        ".options method=trap",
        f".tran 1p {RUN_LIMIT:.4e} 0 {STEP_MAX:.3e}",
        ".control",
        "set numdgt=12",
        simrun.save_line(*COLUMNS),
        "",
        "* FIRST FB EDGE",
        "* The search gives up after a count of time points, because a stop at a set time would",
        "* leave a breakpoint there, which can fall inside the ten cycles.",
        f"stop when time > {PROBE_FROM:.4e}",
        "run",
        "delete all",
        f"let guard = length(time) + {GUARD_POINTS}",
        "let last = length(time) - 1",
        f"if fb[last] > {half:g}",
        f"  stop when v(fb) < {half:g}",
        "  stop after $&guard",
        "  resume",
        "  delete all",
        "end",
        "let last = length(time) - 1",
        f"if fb[last] < {half:g}",
        f"  stop when v(fb) > {half:g}",
        "  stop after $&guard",
        "  resume",
        "  delete all",
        "end",
        "if length(time) >= guard",
        f"  echo cycles: no fb edge in {GUARD_POINTS} time points after {PROBE_FROM * 1e9:g} ns",
        "else",
        "",
        "  * PLACEMENT",
        f"  meas tran fb_first when v(fb)={half:g} rise=1 from={PROBE_FROM:.4e}",
        f"  let period_from = fb_first - {REF_PERIOD:.4e}",
        f"  meas tran tank_start when {tank} rise=1 from=$&period_from",
        f"  meas tran tank_end when {tank} rise={PERIOD_SPAN + 1} from=$&period_from",
        f"  let tank_period = (tank_end - tank_start) / {PERIOD_SPAN}",
        f"  let fb_target = fb_first + {RATIO} * tank_period",
        f"  let ref_delay = fb_target - {START_ERROR + buffer_delay + EDGE / 2:.6e}",
        f"  let pfd_on = fb_target - {REF_PERIOD / 2:.4e}",
        f"  let decide_at = pfd_on - {DECIDE_LEAD:.4e}",
        f"  let run_end = fb_target + {CYCLES * REF_PERIOD + REF_PERIOD / 4:.4e}",
        "  print fb_first tank_period fb_target ref_delay pfd_on decide_at run_end",
        f"  alter @vref[pulse] = [ 0 {vdd} $&ref_delay {EDGE} {EDGE} {REF_PERIOD / 2 - EDGE:.4e} {REF_PERIOD:.4e} ]",
        f"  alter @vpfd_en[pulse] = [ 0 {vdd} $&pfd_on {EDGE} {EDGE} {RUN_LIMIT:.4e} {2 * RUN_LIMIT:.4e} ]",
        "  stop when time > $&decide_at",
        "  resume",
        "  delete all",
        f"  wrdata {probe_data} {columns}",
        "",
        "  * OPEN-LOOP FREQUENCY",
        f"  meas tran probe_first when {tank} rise=1 from={PROBE_FROM:.4e}",
        f"  meas tran probe_last when {tank} rise=last from={PROBE_FROM:.4e}",
        "  let probe_cycles = floor((probe_last - probe_first) / tank_period + 0.5)",
        "  let f_probe = probe_cycles / (probe_last - probe_first)",
        "  print f_probe",
        f"  if abs(f_probe - {TARGET_HZ:.6e}) > {FREQUENCY_TOLERANCE:.4e}",
        "    echo cycles: open-loop frequency off target so the run ends before the PFD starts",
        "  else",
        "    stop when time > $&run_end",
        "    resume",
        f"    wrdata {cycles_data} {columns}",
        "  end",
        "end",
        ".endc",
    ]


def read_data(path):
    if not path.exists():
        raise simrun.SimulationError(f"{path.name}: no data written")
    time, columns = simrun.read_wrdata(path, len(COLUMNS))
    return time, dict(zip(NAMES, columns))


def fresh(folder, name):
    path = folder / name
    if path.exists():
        path.unlink()
    return path


def simulate(name, vdd, code, vtune, ref_delay, stop, includes):
    """A run with the PFD held off."""
    folder = simrun.workdir(BENCH)
    data = fresh(folder, f"{name}.data")
    body = circuit(vdd, code, vtune, reference_pulse(vdd, ref_delay))
    simrun.run(BENCH, name, "\n".join(body + plain_run(stop, data.name)), extra_includes=includes)
    return read_data(data)


# MEASUREMENTS

def tank_edges(time, wave):
    return measure.crossings(time, wave["tp"] - wave["tn"], 0.0)


def fb_period_counts(tank, ref_times, offsets, cycles=CYCLES):
    """Tank cycles in each fb period, taking as fb edges the ones paired with the ref edges."""
    paired_fb = np.asarray(ref_times, dtype=float) + np.asarray(offsets, dtype=float)
    counts = measure.cycle_counts(tank, paired_fb)
    if counts.size != cycles:
        raise ValueError(f"{counts.size} fb periods counted, expected {cycles}")
    return counts


def c1_correction(time, c1, ref_times, start_offset):
    """C1 at the first ref edge, and its move to the last one, positive when it cancels the starting offset.

    A lagging fb (positive offset) needs C1 to rise, because the tank then runs faster.
    """
    ref = measure.edges(ref_times, "ref times")
    time = measure.edges(time, "time")
    c1 = np.asarray(c1, dtype=float)
    start_offset = float(start_offset)
    if ref.size < 2:
        raise ValueError("one ref edge gives no move of C1")
    if c1.shape != time.shape or not np.all(np.isfinite(c1)):
        raise ValueError("c1 is not a finite waveform on the time axis")
    if ref[0] < time[0] or ref[-1] > time[-1]:
        raise ValueError("ref edges lie outside the c1 data")
    if start_offset == 0 or not np.isfinite(start_offset):
        raise ValueError(f"starting offset {start_offset:g} s gives no direction to correct")
    c1_start, c1_end = np.interp([ref[0], ref[-1]], time, c1)
    return c1_start, np.sign(start_offset) * (c1_end - c1_start)


def supply_power(time, supply_current, vdd, ref_times):
    """Mean supply power between the first and the last ref edge.

    ngspice gives the current into the source's positive node, so it goes in negated.
    """
    window = measure.edges(ref_times, "ref times")
    delivered = -np.asarray(supply_current, dtype=float)
    return measure.average_power(time, delivered, vdd, window[0], window[-1])


def open_loop_frequency(time, wave, t_to):
    """Tank frequency from PROBE_FROM to t_to, while the PFD is still held off."""
    inside = time <= t_to
    return measure.frequency(time[inside], (wave["tp"] - wave["tn"])[inside], 0.0, t_from=PROBE_FROM)


def buffer_delay(time, ref_buf, vdd, source_edge):
    """Delay from the middle of the source's rising edge at source_edge to ref_buf's first rise."""
    rises = measure.crossings(time, ref_buf, vdd / 2)
    middle = source_edge + EDGE / 2
    later = rises[rises > middle]
    if later.size == 0:
        raise ValueError(f"ref_buf does not rise after the reference edge at {source_edge * 1e9:g} ns")
    return later[0] - middle


def predicted_target(time, wave, vdd):
    """(first fb edge after PROBE_FROM, tank period, fb edge one fb period later).

    The period is the mean of PERIOD_SPAN tank periods from one reference period before that
    fb edge, which the divider turns into RATIO periods of fb.
    """
    fb_rises = measure.crossings(time, wave["fb"], vdd / 2)
    fb_rises = fb_rises[fb_rises >= PROBE_FROM]
    if fb_rises.size == 0:
        raise ValueError(f"no fb edge after {PROBE_FROM * 1e9:g} ns")
    fb_first = fb_rises[0]
    tank = tank_edges(time, wave)
    tank = tank[tank >= fb_first - REF_PERIOD]
    if tank.size < PERIOD_SPAN + 1:
        raise ValueError(f"{tank.size} tank edges before the fb edge at {fb_first * 1e9:.3f} ns, "
                         f"need {PERIOD_SPAN + 1}")
    period = (tank[PERIOD_SPAN] - tank[0]) / PERIOD_SPAN
    return fb_first, period, fb_first + RATIO * period


def placement(fb_target, refbuf_delay):
    """(reference delay, pfd_en edge, end of the ten cycles) against fb_target."""
    ref_delay = fb_target - START_ERROR - refbuf_delay - EDGE / 2
    pfd_on = fb_target - REF_PERIOD / 2
    stop = fb_target + CYCLES * REF_PERIOD + REF_PERIOD / 4
    return ref_delay, pfd_on, stop


# Differences allowed for the rounding of the printout and for ngspice's own interpolation
AGREEMENT = {"fb_first": 0.02e-12, "tank_period": 1e-16, "fb_target": 0.05e-12, "ref_delay": 0.05e-12,
             "pfd_on": 0.05e-12, "run_end": 0.05e-12, "f_probe": 20e3}


def check_agreement(control, own):
    """Raise unless each value that the deck's control block printed matches the bench's own."""
    for name, tolerance in AGREEMENT.items():
        if name not in own:
            continue
        if name not in control:
            raise ValueError(f"the control block printed no {name}")
        if not abs(control[name] - own[name]) <= tolerance:
            raise ValueError(f"{name}: control block {control[name]:.6e}, bench {own[name]:.6e}")


def printed(log, names=PLACEMENT):
    """{name: value} of the values the control block printed; a missing one is left out."""
    values = {}
    for name in names:
        try:
            values[name] = simrun.measured(log, name)
        except simrun.SimulationError:
            pass
    return values


# RUNS

def measure_buffer_delay(vdd, code, vtune, includes):
    time, wave = simulate("refbuf_delay", vdd, code, vtune, DELAY_EDGE, DELAY_STOP, includes)
    return buffer_delay(time, wave["ref_buf"], vdd, DELAY_EDGE)


def probe_and_cycles(name, vdd, code, vtune, refbuf_delay, includes):
    """The placed run. Returns (placement and probe figures, probe data, ten-cycle data or None)."""
    folder = simrun.workdir(BENCH)
    probe_data = fresh(folder, f"{name}_probe.data")
    cycles_data = fresh(folder, f"{name}.data")
    body = circuit(vdd, code, vtune, parked(), parked())
    control = placed_run(vdd, refbuf_delay, probe_data.name, cycles_data.name)
    log = simrun.run(BENCH, name, "\n".join(body + control), extra_includes=includes)
    if not probe_data.exists():
        found = re.search(r"(?m)^cycles: .*$", log)
        raise ValueError(found.group(0) if found else f"{name}: the control block stopped before the PFD")

    probe_time, probe_wave = read_data(probe_data)
    fb_first, period, target = predicted_target(probe_time, probe_wave, vdd)
    ref_delay, pfd_on, stop = placement(target, refbuf_delay)
    f_probe = measure.frequency(probe_time, probe_wave["tp"] - probe_wave["tn"], 0.0, t_from=PROBE_FROM)
    own = {"fb_first": fb_first, "tank_period": period, "fb_target": target, "ref_delay": ref_delay,
           "pfd_on": pfd_on, "run_end": stop, "f_probe": f_probe}
    check_agreement(printed(log), own)

    on_target = abs(f_probe - TARGET_HZ) <= FREQUENCY_TOLERANCE
    if on_target != cycles_data.exists():
        raise ValueError(f"{name}: the control block and the bench disagree on the open-loop frequency "
                         f"{f_probe / 1e9:.6f} GHz")
    cycles = read_data(cycles_data) if on_target else None
    if cycles is not None and cycles[0][-1] < stop:
        raise ValueError(f"{name}: the ten cycles end at {cycles[0][-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return own, (probe_time, probe_wave), cycles


def main():
    corner = simrun.corner()
    vdd = corner["vdd"]
    try:
        code, lock_vtune, kvco = vco.find_lock(BENCH, TARGET_HZ)
        _, netlist, _ = simrun.inputs(BENCH)
        includes = kit_cells_missing(netlist) + [TOP]
        refbuf_delay = measure_buffer_delay(vdd, code, lock_vtune, includes)

        # PROBE AND TEN CYCLES
        vtune = lock_vtune
        probe, _, cycles = probe_and_cycles("cycles", vdd, code, vtune, refbuf_delay, includes)
        first_probe_hz = probe["f_probe"]

        # FREQUENCY TRIM
        # The trim is linear in Kvco. The trimmed run starts again from time zero and places
        # the reference against its own fb edges.
        if cycles is None:
            vtune += (TARGET_HZ - first_probe_hz) / kvco
            probe, _, cycles = probe_and_cycles("trimmed", vdd, code, vtune, refbuf_delay, includes)
            if cycles is None:
                raise ValueError(f"the trimmed tank runs at {probe['f_probe'] / 1e9:.5f} GHz before the PFD starts")

        # TEN CYCLES
        time, wave = cycles
        f_tank = open_loop_frequency(time, wave, probe["pfd_on"])
        if abs(f_tank - TARGET_HZ) > FREQUENCY_TOLERANCE:
            raise ValueError(f"the tank runs at {f_tank / 1e9:.5f} GHz before the PFD starts")
        ref_edges = measure.crossings(time, wave["ref_buf"], vdd / 2)
        fb_edges = measure.crossings(time, wave["fb"], vdd / 2)
        ref_times, offsets = measure.edge_pairs(ref_edges, fb_edges)
        if ref_times.size < CYCLES + 1 or ref_times[0] != ref_edges[0]:
            raise ValueError(f"only {ref_times.size} reference edges paired with fb edges")
        ref_times, offsets = ref_times[:CYCLES + 1], offsets[:CYCLES + 1]
        if not 0.5 * START_ERROR < offsets[0] < 2 * START_ERROR:
            raise ValueError(f"starting phase error {offsets[0] * 1e12:.1f} ps, placed for {START_ERROR * 1e12:.0f} ps")

        counts = fb_period_counts(tank_edges(time, wave), ref_times, offsets)
        c1_start, correction = c1_correction(time, wave["c1"], ref_times, offsets[0])
        power = supply_power(time, wave["supply"], vdd, ref_times)

        # DIV6 FROM ITS ILLEGAL STATES
        recovery = divchain.illegal_start(BENCH)
    except (RuntimeError, ValueError, OSError) as error:
        simrun.fail(str(error))

    print(f"lock_code = {code}")
    print(f"lock_vtune = {lock_vtune:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.1f}")
    print(f"f_probe_ghz = {first_probe_hz / 1e9:.5f}")
    print(f"vtune_ic = {vtune:.4f}")
    print(f"f_start_ghz = {f_tank / 1e9:.5f}")
    print(f"count_error = {measure.count_error(counts, RATIO)}")
    print(f"count_min = {int(counts.min())}")
    print(f"count_max = {int(counts.max())}")
    print(f"phase_error_start_ps = {offsets[0] * 1e12:.1f}")
    print(f"phase_error_final_ps = {offsets[-1] * 1e12:.1f}")
    print(f"c1_start_v = {c1_start:.5f}")
    print(f"correction_mv = {correction * 1e3:.3f}")
    print(f"power_mw = {power * 1e3:.3f}")
    for state, clocks in recovery.items():
        print(f"div6_recovery_clocks_from_{state} = {clocks}")
    print(f"div6_recovery_clocks = {max(recovery.values())}")
    print(f"cpu_minutes = {simrun.cpu_minutes():.3f}")


if __name__ == "__main__":
    main()
