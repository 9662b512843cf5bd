import os
import re
from pathlib import Path

import numpy as np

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
PROBE_STOP = 17.5e-9  # an fb edge past FIRST_FB, and 9.5 ns of tank for the frequency
PROBE_REF_DELAY = 10e-9
FREQUENCY_TOLERANCE = 2e6  # 1.3 ps of drift per reference cycle
STEP_MAX = 3.3e-12  # 50 steps per oscillator cycle
KICK = 0.01

COLUMNS = ["v(xtop.tp)", "v(xtop.tn)", "v(fb)", "v(xtop.ref_buf)", "v(c1)", "v(vtune)", "i(vsupply)"]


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


def deck(vdd, code, vtune, ref_delay, pfd_on, stop, data):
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
    controls = {
        "bias_en": [(0, 1)],
        "vco_en": [(0, 1)],
        "div_en": [(0, 0), (DIV_RELEASE, 1)],
        "pfd_en": [(0, 0)] + ([(pfd_on, 1)] if pfd_on is not None else []),
        "preset": [(0, 0)],
        "trim0": [(0, 0)],
        "trim1": [(0, 1)],
    }
    controls.update({f"b{k}": [(0, (code >> k) & 1)] for k in range(5)})
    for name, changes in controls.items():
        lines.append(f"V{name} {name}_source 0 {pwl(vdd, changes)}")
        lines.append(f"R{name} {name}_source {name} {SOURCE_OHMS}")
    lines += [
        "",
        "* REFERENCE",
        f"Vref ref_source 0 PULSE(0 {vdd} {ref_delay:.6e} {EDGE} {EDGE} {REF_PERIOD / 2 - EDGE:.4e} {REF_PERIOD:.4e})",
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
        "* RUN",
        ".options method=trap",
        f".tran 1p {stop:.4e} 0 {STEP_MAX:.3e}",
        ".control",
        "run",
        f"wrdata {data} " + " ".join(COLUMNS),
        ".endc",
    ]
    return "\n".join(lines)


def simulate(name, vdd, code, vtune, ref_delay, pfd_on, stop, includes):
    folder = simrun.workdir(BENCH)
    data = folder / f"{name}.data"
    if data.exists():
        data.unlink()
    simrun.run(BENCH, name, deck(vdd, code, vtune, ref_delay, pfd_on, stop, data.name), extra_includes=includes)
    if not data.exists():
        raise simrun.SimulationError(f"{name}: no data written")
    time, columns = simrun.read_wrdata(data, len(COLUMNS))
    return time, dict(zip(["tp", "tn", "fb", "ref_buf", "c1", "vtune", "supply"], columns))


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


def retimed_edges(fb_edges, f_probe, f_new, release=DIV_RELEASE):
    """fb edges of a run whose tank runs at f_new, from a probe at f_probe. The dividers count
    tank cycles from their release, so each edge's time after it scales with the period."""
    edges = measure.edges(fb_edges, "fb edges")
    if not (np.isfinite(f_probe) and np.isfinite(f_new) and f_probe > 0 and f_new > 0):
        raise ValueError(f"tank frequencies {f_probe:g} and {f_new:g} Hz are not positive")
    if edges.size == 0 or edges[0] <= release:
        raise ValueError(f"fb edges do not all come after the divider release at {release * 1e9:g} ns")
    return release + (edges - release) * f_probe / f_new


def open_loop_frequency(time, wave, t_to):
    """Tank frequency from FIRST_FB less a period to t_to, while the PFD is still held off."""
    inside = time <= t_to
    return measure.frequency(time[inside], (wave["tp"] - wave["tn"])[inside], 0.0, t_from=FIRST_FB - REF_PERIOD)


def probe(vdd, code, vtune, includes, name):
    """Pump held off: tank frequency, fb edges and the reference buffer's delay."""
    time, wave = simulate(name, vdd, code, vtune, PROBE_REF_DELAY, None, PROBE_STOP, includes)
    f_tank = measure.frequency(time, wave["tp"] - wave["tn"], 0.0, t_from=FIRST_FB - REF_PERIOD)
    fb_edges = measure.crossings(time, wave["fb"], vdd / 2)
    ref_buf_edge = measure.crossings(time, wave["ref_buf"], vdd / 2)[0]
    source_edge = PROBE_REF_DELAY + EDGE / 2
    return f_tank, fb_edges, ref_buf_edge - source_edge


def main():
    corner = simrun.corner()
    vdd = corner["vdd"]
    try:
        code, lock_vtune, kvco = vco.find_lock(BENCH, TARGET_HZ)
        _, netlist, _ = simrun.inputs(BENCH)
        includes = kit_cells_missing(netlist) + [TOP]

        # FREQUENCY TRIM
        # One probe serves: the trim is linear in Kvco, and fb's edges move with the tank's
        # period. The ten-cycle run checks the trimmed frequency before the PFD starts.
        vtune = lock_vtune
        f_tank, fb_edges, refbuf_delay = probe(vdd, code, vtune, includes, "probe")
        first_probe_hz = f_tank
        if abs(f_tank - TARGET_HZ) > FREQUENCY_TOLERANCE:
            vtune += (TARGET_HZ - f_tank) / kvco
            fb_edges = retimed_edges(fb_edges, f_tank, TARGET_HZ)

        # REFERENCE PLACEMENT
        later = fb_edges[fb_edges >= FIRST_FB]
        if later.size == 0:
            raise ValueError(f"no fb edge after {FIRST_FB * 1e9:g} ns in the probe run")
        fb_target = later[0]
        ref_delay = fb_target - START_ERROR - refbuf_delay - EDGE / 2
        pfd_on = fb_target - REF_PERIOD / 2
        stop = fb_target + CYCLES * REF_PERIOD + REF_PERIOD / 4

        # TEN CYCLES
        time, wave = simulate("cycles", vdd, code, vtune, ref_delay, pfd_on, stop, includes)
        f_tank = open_loop_frequency(time, wave, pfd_on)
        if abs(f_tank - TARGET_HZ) > FREQUENCY_TOLERANCE:
            raise ValueError(f"the trimmed tank runs at {f_tank / 1e9:.5f} GHz before the PFD starts")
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
    print(f"cpu_minutes = {simrun.cpu_minutes():.3f}")


if __name__ == "__main__":
    main()
