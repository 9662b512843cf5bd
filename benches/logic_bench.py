import concurrent.futures
import os
import sys
from dataclasses import dataclass, field, replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402
import simrun  # noqa: E402
import traces  # noqa: E402

BENCH = "logic"
TARGET_HZ = 6.0e9
REF_PERIOD = 4e-9

# REGISTERS
CONTROL, BAND_VALUE, STATUS, BAND, COUNT_LOW, COUNT_HIGH = range(6)
ENABLE, AUTO_RESTART, BAND_OVERRIDE, TRACK_ENABLE = 0x01, 0x02, 0x04, 0x08
UNTRIMMED = 0x20                # trim = 2'b10 in CONTROL[5:4]
RESET_VALUES = {CONTROL: 0x28, BAND_VALUE: 0x10, STATUS: 0x00, BAND: 0x00, COUNT_LOW: 0x00, COUNT_HIGH: 0x00}
LOCK_BIT = 0x08

# SEQUENCE TIMING
COUNT_CYCLES = 256
# Cycles from the time asked for the enable write to the first SEARCH cycle. The write is
# placed on the next falling edge and taken on the rising edge after it, BIAS follows one
# edge later, then come 64 cycles of BIAS and 16 of START.
SEARCH_DELAY_CYCLES = 82
# Spacing of the search decisions: 16 to settle, one to open the window, 256 counted and
# the count's way back through the synchroniser. Only the count reads are placed by it,
# and each read is checked against the decisions found in the trace.
TRIAL_CYCLES = 278
LOCK_DEADLINE = 8e-6            # s from the enable write to the end of a run with a search
COUNT_SLACK = 1.2               # counts between a trial's count and the model's
END_SETTLE_SAMPLES = 25         # samples averaged for the final vtune
BEYOND_MARGIN = 0.03            # a target 3% beyond the bank's reach at the rails
END_INSIDE_STEPS = 0.25         # a target this many steps inside an end code's reach, beyond its neighbour's
# Cycles after the search that a calibration beyond the bank is given to fail: 256 of
# tracking hold-off at the entry to ACQUIRE, 64 of win_hi or win_lo at an end code, and
# room for C1 to leave the window.
END_CYCLES = 480
STEP_OVERSHOOT = 0.03           # V below VL that the temperature ramp pushes the lock point


# PLANNING FROM THE MODEL

def whole_periods(time, period):
    """time rounded up to a whole number of reference periods, as the trace's sampling needs."""
    return float(np.ceil(time / period - 1e-6) * period)


def trial_count(oscillator, code, vtune, period, temp_v=0.0):
    """fb cycles in a 256-cycle window of a reference of this period."""
    return COUNT_CYCLES * float(oscillator.frequency(code, vtune, temp_v)) * period / oscillator.ratio


def period_for_count(oscillator, code, vtune, count):
    """Reference period at which the code's trial sees count fb cycles in its window."""
    frequency = float(oscillator.frequency(code, vtune))
    if not (count > 0 and frequency > 0):
        raise ValueError(f"count {count} or frequency {frequency:g} Hz is not positive")
    return count * oscillator.ratio / (COUNT_CYCLES * frequency)


def centre_code(oscillator, target_hz, vmid, low, high, temp_v=0.0):
    """(code, vtune) of the code that meets target_hz nearest vmid between low and high."""
    found = {}
    for code in range(32):
        try:
            found[code] = oscillator.vtune_for(code, target_hz, temp_v, low, high)
        except ValueError:
            continue
    if not found:
        raise ValueError(f"no code meets {target_hz / 1e9:.4f} GHz from {low:.3f} to {high:.3f} V")
    code = min(found, key=lambda c: abs(found[c] - vmid))
    return code, found[code]


def window_levels(model):
    """(VL, VH): C1 levels at which win_lo and win_hi assert."""
    window = model.block_parameters.get("window") or {}
    if "lo_on" not in window or "hi_on" not in window:
        raise ValueError("the model has no window thresholds")
    return float(window["lo_on"]), float(window["hi_on"])


def count_reads(enable, period):
    """COUNT_LOW and COUNT_HIGH reads halfway between the nominal decisions of a search."""
    reads = []
    for bit in range(5):
        time = enable + (SEARCH_DELAY_CYCLES + TRIAL_CYCLES * (bit + 1) + TRIAL_CYCLES // 2) * period
        reads += [(time, COUNT_LOW), (time + period, COUNT_HIGH)]
    return reads


# CHECKS

@dataclass
class Case:
    name: str
    notes: list = field(default_factory=list)
    figures: dict = field(default_factory=dict)

    def check(self, condition, note):
        if not condition:
            self.notes.append(note)
        return bool(condition)


def samples(trace, t_from, t_to):
    inside = (trace.time > t_from) & (trace.time <= t_to)
    if not np.any(inside):
        raise ValueError(f"no samples from {t_from * 1e6:.3f} to {t_to * 1e6:.3f} us")
    return inside


def trial_counts(trace, decisions, period):
    """Count of each trial, from the COUNT reads between its decision and the next one.

    The last trial's count stays in COUNT until the first window of ACQUIRE ends, 256 cycles on.
    """
    bounds = list(decisions) + [decisions[-1] + COUNT_CYCLES * period]
    counts = []
    for bit, (start, end) in enumerate(zip(bounds, bounds[1:])):
        # a read is driven on a falling edge and sampled on the second rising edge after it
        found = {addr: value for time, addr, value in trace.reads
                 if addr in (COUNT_LOW, COUNT_HIGH) and start < time and time + 2 * period < end}
        if COUNT_LOW not in found or COUNT_HIGH not in found:
            raise ValueError(f"no count read between decision {bit + 1} at {start * 1e6:.3f} us and the next")
        counts.append(found[COUNT_LOW] + 256 * found[COUNT_HIGH])
    return counts


def check_search(case, trace, enable, oscillator, period):
    """The keep-at-256-or-more rule at every trial, each count against the model, and the end code."""
    try:
        decisions = traces.search_decisions(trace, enable)
        end = traces.search_end_code(trace, enable)
        counts = trial_counts(trace, decisions, period)
    except ValueError as error:
        case.check(False, f"search not followed: {error}")
        return None
    for bit, ((trial, kept), count, decided) in enumerate(zip(traces.search_trials(end), counts, decisions)):
        held = traces.band_at(trace, decided - 4 * period)
        case.check(held == trial, f"bit {4 - bit}: band {held} before the decision, the search from end code "
                                  f"{end} tries {trial}")
        case.check(kept == (count >= COUNT_CYCLES),
                   f"bit {4 - bit}: trial code {trial} counted {count} and was {'kept' if kept else 'cleared'}")
        window = samples(trace, decided - (COUNT_CYCLES + 2) * period, decided - 2 * period)
        vtune = float(np.mean(trace.vtune[window]))
        temp_v = float(np.mean(trace.temperature[window]) - 27.0) / 100.0
        expected = trial_count(oscillator, trial, vtune, period, temp_v)
        case.check(abs(count - expected) <= COUNT_SLACK,
                   f"bit {4 - bit}: trial code {trial} counted {count}, the model gives {expected:.2f}")
    return end


def check_locked_at_end(case, trace, model, t_from):
    low, high = window_levels(model)
    case.check(bool(trace.lock[-1]), f"lock is low at the end of the run ({trace.time[-1] * 1e6:.2f} us)")
    vtune = float(np.mean(trace.vtune[-END_SETTLE_SAMPLES:]))
    case.check(low < vtune < high, f"vtune ends at {vtune:.3f} V, outside the window {low:.3f} to {high:.3f} V")
    after = trace.time > t_from
    case.check(not np.any(trace.cal_fail[after]), "cal_fail rose")


def check_reads(case, trace, expected, t_from, t_to):
    """Reads between t_from and t_to against [(addr, value)] in order."""
    picked = SimpleNamespace(reads=[read for read in trace.reads if t_from <= read[0] < t_to])
    try:
        mismatches = traces.read_mismatches(picked, expected)
    except ValueError as error:
        case.check(False, f"reads: {error}")
        return
    for time, addr, got, wanted in mismatches:
        case.check(False, f"address {addr} read 0x{got:02x} at {time * 1e6:.3f} us, expected 0x{wanted:02x}")


# RUNS
# Each plan returns a LogicRun and a function that judges its trace case by case.

def plan_reset_and_start(model):
    """Reset in the first trial's count with fb held low, then a clean start with a search."""
    period = REF_PERIOD
    first_enable = 8 * period
    fb_stop = first_enable + (SEARCH_DELAY_CYCLES + 150) * period
    reset = (fb_stop + 10 * period, fb_stop + 20 * period)
    fb_run = reset[1] + 60 * period
    enable = fb_run + 10 * period
    control = ENABLE | TRACK_ENABLE | UNTRIMMED
    idle_reads = [(reset[1] + (8 + k) * period, addr) for k, addr in enumerate(RESET_VALUES)]
    run = cosim.LogicRun(model=model, stop=whole_periods(enable + LOCK_DEADLINE, period), ref_period=period,
                         writes=[(first_enable, CONTROL, control), (enable, CONTROL, control)],
                         reads=idle_reads + count_reads(enable, period),
                         rst_low=[reset], fb_stopped=[(fb_stop, fb_run)])

    def judge(trace):
        reset_case = Case("reset_with_fb_stopped")
        running = traces.state_at(trace, fb_stop)
        reset_case.check(running == traces.SEARCH, f"state {running} when fb stopped, expected SEARCH")
        quiet = samples(trace, reset[0] + 2 * period, fb_run)
        reset_case.check(np.all(trace.state[quiet] == traces.IDLE), "state leaves IDLE after reset with fb stopped")
        reset_case.check(np.all(trace.band[quiet] == 0), "band is not 0 after reset")
        reset_case.check(np.all(trace.trim[quiet] == UNTRIMMED >> 4), "trim is not 2'b10 after reset")
        for flag in ("bias_en", "vco_en", "div_en", "pfd_en", "preset", "lock", "cal_fail"):
            reset_case.check(not np.any(getattr(trace, flag)[quiet]), f"{flag} is high after reset")
        check_reads(reset_case, trace, list(RESET_VALUES.items()), reset[1], fb_run)

        start = Case("normal_lock")
        try:
            start.figures["lock_us"] = round(traces.lock_time(trace, enable) * 1e6, 3)
        except ValueError as error:
            start.check(False, str(error))
        start.figures["end_code"] = check_search(start, trace, enable, model.oscillator, period)
        check_locked_at_end(start, trace, model, enable)
        start.check(not np.any(trace.state[trace.time > enable] == traces.FAIL), "the sequencer went to FAIL")
        return [reset_case, start]

    return "reset_start", run, judge, ["reset_with_fb_stopped", "normal_lock"]


def plan_override(model):
    """Register access, then band override at the code nearest vmid: a bank step in lock from a
    temperature ramp on the model, and loss of lock with auto_restart."""
    period = REF_PERIOD
    oscillator = model.oscillator
    low, high = window_levels(model)
    vmid = model.vdd / 2
    code, _ = centre_code(oscillator, TARGET_HZ, vmid, low, high)

    # The ramp moves only the centre frequency, from 27 C (0 V on the model's temp pin) to
    # 127 C (1 V). It raises the frequency by as much as takes a lock point at VH to
    # STEP_OVERSHOOT below VL, so vtune leaves the window at VL wherever acquisition left it,
    # and every bank step is up by one.
    centre = 1 / np.sqrt(float(oscillator.centre(code)))
    shift = (float(oscillator.frequency(code, high)) - float(oscillator.frequency(code, low - STEP_OVERSHOOT))) / centre
    stepped = replace(oscillator, tcf1=shift, tcf2=0.0, tck1=0.0, tck2=0.0)
    after, _ = centre_code(stepped, TARGET_HZ, vmid, low, high, temp_v=1.0)
    ramped = replace(model, oscillator=stepped)

    # register access before the enable
    writes, reads = [], []
    cycle = 10

    def access(addr, data=None):
        nonlocal cycle
        if data is not None:
            writes.append((cycle * period, addr, data))
            cycle += 2
        reads.append((cycle * period, addr))
        cycle += 1
        return reads[-1][0]

    for addr in (*RESET_VALUES, 6, 15):
        access(addr)
    trim_checks = [(access(CONTROL, 0x36), 3), (access(CONTROL, 0xC8), 0)]
    access(BAND_VALUE, 0x15)
    access(BAND_VALUE, 0xEA)
    for addr in (STATUS, BAND, COUNT_LOW, COUNT_HIGH, 6):
        access(addr, 0xFF)
    access(BAND_VALUE, code)
    expected = ([RESET_VALUES[a] for a in RESET_VALUES] + [0, 0]
                + [0x36, 0x08, 0x15, 0x0A, 0, 0, 0, 0, 0, code])
    enable = (cycle + 2) * period
    control = ENABLE | AUTO_RESTART | BAND_OVERRIDE | TRACK_ENABLE | UNTRIMMED
    writes.append((enable, CONTROL, control))
    reads.append((enable + 4 * period, CONTROL))
    expected.append(control)
    setup_end = enable + 8 * period

    locked_reads = 3.0e-6
    reads += [(locked_reads + k * period, addr) for k, addr in enumerate((STATUS, BAND, COUNT_LOW, COUNT_HIGH))]
    ramp = (3.2e-6, 5.7e-6)
    step_end = 6.6e-6
    writes.append((step_end, BAND_VALUE, after))
    fb_stop = (6.8e-6, 7.05e-6)
    stop = 9.0e-6
    run = cosim.LogicRun(model=ramped, stop=stop, ref_period=period, writes=writes, reads=reads,
                         fb_stopped=[fb_stop], temperature=[(0.0, 27.0), (ramp[0], 27.0), (ramp[1], 127.0)])

    def judge(trace):
        registers = Case("registers")
        check_reads(registers, trace, [(addr, value) for (_, addr), value in zip(reads, expected)], 0.0, setup_end)
        for instant, trim in trim_checks:
            # the sample after the read, before the next write is taken
            held = int(trace.trim[samples(trace, instant, instant + period)][0])
            registers.check(held == trim, f"trim is {held} after CONTROL was written, expected {trim}")
        in_lock = [read for read in trace.reads if locked_reads <= read[0] < ramp[0]]
        values = {addr: value for _, addr, value in in_lock}
        registers.check(values.get(STATUS) == LOCK_BIT | traces.LOCKED,
                        f"STATUS read {values.get(STATUS)} in lock, expected 0x0d")
        registers.check(values.get(BAND) == traces.band_at(trace, locked_reads),
                        f"BAND read {values.get(BAND)}, band is {traces.band_at(trace, locked_reads)}")
        count = values.get(COUNT_LOW, -999) + 256 * values.get(COUNT_HIGH, -999)
        registers.check(abs(count - COUNT_CYCLES) <= 1, f"COUNT read {count} in lock, expected 256")

        bank = Case("bank_step_in_lock")
        bank.check(bool(trace.lock[samples(trace, ramp[0] - period, ramp[0])][-1]), "not locked when the ramp starts")
        sizes = traces.band_step_sizes(trace, ramp[0], step_end)
        bank.figures["band_steps"] = len(sizes)
        bank.check(len(sizes) >= 1, "no bank step during the ramp")
        bank.check(all(size == 1 for size in sizes), f"bank steps {sizes}, expected steps of +1")
        bank.check(traces.lock_drops(trace, ramp[0], step_end) == 0, "lock fell during the bank step")
        bank.check(traces.cycle_slips(trace, ramp[0], step_end) == 0, "a cycle slipped during the bank step")
        bank.check(traces.searches_started(trace, ramp[0], step_end) == 0, "a search started during the bank step")

        restart = Case("lock_loss_restart")
        drops = traces.lock_drop_times(trace, fb_stop[0], stop)
        restart.check(len(drops) >= 1, "lock did not fall with fb stopped")
        if drops:
            restart.check(drops[0] < fb_stop[1], f"lock fell at {drops[0] * 1e6:.3f} us, after fb ran again")
            restart.check(len(traces.state_entries(trace, traces.BIAS, drops[0] - period, stop)) >= 1,
                          "the sequence did not go back through BIAS")
            try:
                traces.lock_time(trace, drops[0])
            except ValueError as error:
                restart.check(False, f"no lock after the restart: {error}")
        restart.check(not np.any(trace.cal_fail[trace.time > enable]), "cal_fail rose")
        return [registers, bank, restart]

    return "override", run, judge, ["registers", "bank_step_in_lock", "lock_loss_restart"]


def plan_boundary(model, offset):
    """Target half a count above (offset 0.5) or below (-0.5) 256 at the trial of code 16."""
    boundary = 16
    period = period_for_count(model.oscillator, boundary, model.vdd / 2, COUNT_CYCLES + offset)
    enable = 8 * period
    control = ENABLE | TRACK_ENABLE | UNTRIMMED
    run = cosim.LogicRun(model=model, stop=whole_periods(enable + LOCK_DEADLINE, period), ref_period=period,
                         sample=period,
                         writes=[(enable, CONTROL, control)], reads=count_reads(enable, period))
    name = "boundary_above" if offset > 0 else "boundary_below"

    def judge(trace):
        case = Case(name)
        case.figures["ref_period_ns"] = round(period * 1e9, 5)
        case.figures["end_code"] = check_search(case, trace, enable, model.oscillator, period)
        check_locked_at_end(case, trace, model, enable)
        return [case]

    return name, run, judge, [name]


def plan_end_inside(model, top):
    """A target a quarter step above code 0 at vmid (or below code 31), inside the end code's
    window: the search must end at that code and the loop lock there without cal_fail (R10)."""
    oscillator = model.oscillator
    middle = model.vdd / 2
    end_code, neighbour = (0, 1) if top else (31, 30)
    end_hz = float(oscillator.frequency(end_code, middle))
    step = abs(end_hz - float(oscillator.frequency(neighbour, middle)))
    target = end_hz + END_INSIDE_STEPS * step * (1 if top else -1)
    period = oscillator.ratio / target
    enable = 8 * period
    control = ENABLE | TRACK_ENABLE | UNTRIMMED
    run = cosim.LogicRun(model=model, stop=whole_periods(enable + LOCK_DEADLINE, period), ref_period=period,
                         sample=period, writes=[(enable, CONTROL, control)], reads=count_reads(enable, period))
    name = "end_top_inside" if top else "end_bottom_inside"

    def judge(trace):
        case = Case(name)
        end = check_search(case, trace, enable, oscillator, period)
        case.figures["end_code"] = end
        case.check(end == end_code, f"search ended at code {end}, expected {end_code}")
        check_locked_at_end(case, trace, model, enable)
        case.check(np.all(trace.band[trace.lock] == end_code), f"locked away from code {end_code}")
        return [case]

    return name, run, judge, [name]


def plan_beyond(model, top):
    """A target the bank cannot reach: above code 0 at VDD, or below code 31 at 0 V."""
    oscillator = model.oscillator
    if top:
        target = float(oscillator.frequency(0, model.vdd)) * (1 + BEYOND_MARGIN)
    else:
        target = float(oscillator.frequency(31, 0.0)) * (1 - BEYOND_MARGIN)
    end_code = 0 if top else 31
    period = oscillator.ratio / target
    enable = 8 * period
    control = ENABLE | TRACK_ENABLE | UNTRIMMED
    stop = whole_periods(enable + (SEARCH_DELAY_CYCLES + 5 * TRIAL_CYCLES + END_CYCLES) * period, period)
    run = cosim.LogicRun(model=model, stop=stop, ref_period=period, sample=period,
                         writes=[(enable, CONTROL, control)], reads=count_reads(enable, period))
    name = "beyond_top" if top else "beyond_bottom"

    def judge(trace):
        case = Case(name)
        end = check_search(case, trace, enable, oscillator, period)
        case.check(end == end_code, f"search ended at code {end}, expected {end_code}")
        case.check(bool(np.any(trace.cal_fail)), "cal_fail never rose")
        case.check(trace.state[-1] == traces.FAIL, f"state {trace.state[-1]} at the end, expected FAIL")
        if end is not None:
            last = traces.search_decisions(trace, enable)[-1]
            held = trace.band[trace.time >= last]
            case.check(np.all(held == end_code), f"band leaves {end_code} after the search, reaching {sorted(set(held))}")
        case.check(not np.any(trace.lock), "lock rose")
        return [case]

    return name, run, judge, [name]


# BENCH

def run_plans(plans):
    """{name: trace or the exception that stopped its run}, two runs at a time."""
    workers = int(os.environ.get("SARFWD_JOBS", 1 if simrun.under_signoff() else 2))
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(cosim.run_logic, BENCH, name, run) for name, run, _, _ in plans}
        results = {}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except (simrun.SimulationError, ValueError, OSError) as error:
                results[name] = error
    return results


def judge_all(plans, results):
    """Every case of every plan; a run that failed or could not be judged fails each of its cases."""
    cases = []
    for name, _, judge, names in plans:
        outcome = results[name]
        if isinstance(outcome, Exception):
            # The simulator's own words go to stderr, where no line of them can be read as a figure.
            print(f"{name}: {outcome}", file=sys.stderr)
            cases += [Case(case, [f"the {name} run failed ({type(outcome).__name__}, see stderr)"]) for case in names]
            continue
        try:
            judged = judge(outcome)
        except ValueError as error:
            judged = [Case(case, [f"the {name} run could not be judged: {error}"]) for case in names]
        if [case.name for case in judged] != names:
            raise RuntimeError(f"the {name} run judged {[case.name for case in judged]}, planned {names}")
        cases += judged
    return cases


def main():
    corner = simrun.corner()
    try:
        simrun.ensure_built()
        model = cosim.fit_model(BENCH, corner["vdd"])
        plans = [plan_reset_and_start(model), plan_override(model), plan_boundary(model, 0.5),
                 plan_boundary(model, -0.5), plan_end_inside(model, top=True), plan_end_inside(model, top=False),
                 plan_beyond(model, top=True), plan_beyond(model, top=False)]
    except (simrun.SimulationError, ValueError, OSError) as error:
        simrun.fail(str(error).splitlines()[0])
    cases = judge_all(plans, run_plans(plans))
    failures = sum(len(case.notes) for case in cases)
    for case in cases:
        for note in case.notes:
            print(f"check failed in {case.name}: {note}")
    for case in cases:
        print(f"failures_{case.name} = {len(case.notes)}")
        for name, value in case.figures.items():
            if value is not None:
                print(f"{case.name}_{name} = {value}")
    print(f"cases = {len(cases)}")
    print(f"failures = {failures}")
    print(f"cpu_minutes = {simrun.cpu_minutes():.2f}")


if __name__ == "__main__":
    main()
