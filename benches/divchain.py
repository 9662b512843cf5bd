import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import simrun  # noqa: E402

BENCH = "divchain"
RATIO = 24
HAND_FREQUENCIES = (5.5e9, 6.0e9, 6.5e9, 6.8e9)

AMPLITUDE = 0.6            # V, differential peak of the tank stand-in's sources
SOURCE_RESISTANCE = 100.0  # Ohm per side
TANK_LOAD = 40e-15         # F per side, output buffer input (18 fF) and 150 um of tank route (22 fF)
FB_LOAD = 15e-15           # F, two flip-flop clock pins and 100 um to the PFD and phase window
RESET_RELEASE = 1e-9
RESET_EDGE = 100e-12
RESET_RESISTANCE = 1e3
FB_PERIODS = 2
STEPS_PER_CYCLE = 50
BLOCKS = ("div2_first", "div2_second", "cml2cmos", "div6")

DIV6_CLOCK = 1.5e9
DIV6_RATIO = 6
QUARTER_SIDE_AMPLITUDE = 0.25  # V on each converter input, below the 0.29 V the second div2 gives at typical
CONVERTER_OFFSET = 0.05        # V on each converter gate at the start, enough to hold the clock low
SETTLE_LIMIT = 12              # clocks
SETTLED_PERIODS = 3
DIV6_CLOCKS = SETTLE_LIMIT + SETTLED_PERIODS * DIV6_RATIO + 1  # the last output edge comes within a clock
DIV6_STEPS_PER_CYCLE = 100
ILLEGAL_STATES = ((0, 1, 0), (1, 0, 1))  # count1 count2 count3
CHAIN_COLUMNS = ["v(tp)-v(tn)", "v(half_p)-v(half_n)", "v(quarter_p)-v(quarter_n)", "v(div_clock)", "v(fb)",
                 "i(Vdd_first)", "i(Vdd_second)", "i(Vdd_cml2cmos)", "i(Vdd_div6)", "i(Vmeter_first)", "i(Vmeter_second)"]
DIV6_COLUMNS = ["v(div_clock)", "v(fb)", "v(xdiv6.count1)", "v(xdiv6.count2)", "v(xdiv6.count3)"]


# DECK

def deck(f_in_hz, vdd, name, amplitude=AMPLITUDE):
    step = 1.0 / (STEPS_PER_CYCLE * f_in_hz)
    stop = RESET_RELEASE + (FB_PERIODS + 1.5) * RATIO / f_in_hz
    return f"""
.options method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_first vdd_first 0 {vdd}
Vdd_second vdd_second 0 {vdd}
Vdd_cml2cmos vdd_cml2cmos 0 {vdd}
Vdd_div6 vdd_div6 0 {vdd}
Venable en 0 {vdd}

* BIAS
Xbias vdd 0 en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xtail_diode ib_tail ib_tail 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xpump_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Xbuffer_diode ib_obuf ib_obuf 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Vmeter_first ib_div1 ib_first 0
Vmeter_second ib_div2 ib_second 0

* TANK STAND-IN
Vtank_p source_p 0 sin({vdd} {amplitude / 2:.4f} {f_in_hz} 0 0 0)
Vtank_n source_n 0 sin({vdd} {amplitude / 2:.4f} {f_in_hz} 0 0 180)
Rtank_p source_p tp {SOURCE_RESISTANCE}
Rtank_n source_n tn {SOURCE_RESISTANCE}
Ctank_p tp 0 {TANK_LOAD}
Ctank_n tn 0 {TANK_LOAD}

* RESET
Vreset reset_source 0 PWL(0 {vdd} {RESET_RELEASE} {vdd} {RESET_RELEASE + RESET_EDGE} 0)
Rreset reset_source div_reset {RESET_RESISTANCE}

* DIVIDER CHAIN
Xdiv_first vdd_first 0 tp tn half_p half_n ib_first div2
Cw_half_p_wire half_p 0 3f
Cw_half_n_wire half_n 0 3f
Xdiv_second vdd_second 0 half_p half_n quarter_p quarter_n ib_second div2
Cw_quarter_p_wire quarter_p 0 3f
Cw_quarter_n_wire quarter_n 0 3f
Xcml2cmos vdd_cml2cmos 0 quarter_p quarter_n div_clock cml2cmos
Cw_div_clock_wire div_clock 0 3f
Xdiv6 vdd_div6 0 div_clock div_reset fb div6
Cfb_load fb 0 {FB_LOAD}

* The latches would sit balanced in a noiseless run, so each divider output is given a side.
.ic v(half_p)={vdd:.3f} v(half_n)={vdd - 0.3:.3f} v(quarter_p)={vdd:.3f} v(quarter_n)={vdd - 0.3:.3f}

.control
{simrun.save_line(*CHAIN_COLUMNS)}
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {name}.txt {" ".join(CHAIN_COLUMNS)}
.endc
"""


def div6_deck(state, vdd, name):
    """div6 alone behind cml2cmos, rst low throughout, the ring's counts forced to state at the start."""
    period = 1.0 / DIV6_CLOCK
    levels = {}
    for stage, bit in enumerate(state, start=1):
        inverse = "feedback" if stage == 3 else f"inverse{stage}"
        levels[f"count{stage}"] = vdd * bit
        levels[inverse] = vdd * (1 - bit)
    levels["out_b"] = vdd * (1 - state[2])
    forced = " ".join(f"v(xdiv6.{node})={value:.3f}" for node, value in levels.items())
    converter = {"gate_p": vdd / 2 - CONVERTER_OFFSET, "gate_n": vdd / 2 + CONVERTER_OFFSET,
                 "first_p": vdd, "first_n": 0.0, "second_p": 0.0, "second_n": vdd}
    forced += " " + " ".join(f"v(xcml2cmos.{node})={value:.3f}" for node, value in converter.items())
    return f"""
.options method=trap

* SUPPLIES
Vdd vdd 0 {vdd}

* QUARTER-RATE STAND-IN
* The converter would start balanced, and a clock at mid-rail upsets the ring's dynamic nodes
* before the first edge. Its nodes are therefore started with the clock low, and the positive
* input starts downwards, so the first rising clock edge comes half a period in.
Vquarter_p source_p 0 sin({vdd - 0.3:.3f} {QUARTER_SIDE_AMPLITUDE} {DIV6_CLOCK} 0 0 180)
Vquarter_n source_n 0 sin({vdd - 0.3:.3f} {QUARTER_SIDE_AMPLITUDE} {DIV6_CLOCK} 0 0 0)
Rquarter_p source_p quarter_p {SOURCE_RESISTANCE}
Rquarter_n source_n quarter_n {SOURCE_RESISTANCE}
Cw_quarter_p_wire quarter_p 0 3f
Cw_quarter_n_wire quarter_n 0 3f

* CONVERTER AND RING
Xcml2cmos vdd 0 quarter_p quarter_n div_clock cml2cmos
Cw_div_clock_wire div_clock 0 3f
Xdiv6 vdd 0 div_clock 0 fb div6
Cfb_load fb 0 {FB_LOAD}

.ic v(div_clock)=0 {forced}

.control
{simrun.save_line(*DIV6_COLUMNS)}
tran {period / DIV6_STEPS_PER_CYCLE:.4e} {DIV6_CLOCKS * period:.4e} 0 {period / DIV6_STEPS_PER_CYCLE:.4e}
wrdata {name}.txt {" ".join(DIV6_COLUMNS)}
.endc
"""


# MEASUREMENTS

def latest_before(edges, time, name):
    earlier = edges[edges < time]
    if earlier.size == 0:
        raise ValueError(f"no {name} crossing before {time:g} s")
    return float(earlier[-1])


def traced_delay(t, tank, half, quarter, clock, fb, vdd, fb_edge=-1):
    """Delay from the rising tank crossing that starts fb's period to fb's rising edge.

    Each CML divider changes its output after a falling crossing of its clock, because
    the slave latch tracks while the negative clock phase is high. The trace therefore
    walks back from the chosen fb edge through the converter's rising edge, the rising
    quarter crossing, the falling half crossing and the falling tank crossing, and then
    takes the rising tank crossing half a cycle before it. Returns (delay, start).
    """
    vdd = float(vdd)
    fb_rise = measure.crossings(t, fb, vdd / 2)[fb_edge]
    clock_rise = latest_before(measure.crossings(t, clock, vdd / 2), fb_rise, "divider clock")
    quarter_rise = latest_before(measure.crossings(t, quarter, 0.0), clock_rise, "quarter rate")
    half_fall = latest_before(measure.crossings(t, half, 0.0, rising=False), quarter_rise, "half rate")
    tank_fall = latest_before(measure.crossings(t, tank, 0.0, rising=False), half_fall, "falling tank")
    start = latest_before(measure.crossings(t, tank, 0.0), tank_fall, "rising tank")
    return float(fb_rise - start), start


def division_ratio(tank_edges, fb_edges):
    """Tank cycles in each fb period, from the period lengths; all periods must agree.

    Counting tank edges between fb edges would miscount by one when fb lands within a few
    picoseconds of a tank edge and its delay is still settling, so the periods are divided
    by the mean tank period instead.
    """
    tank = measure.edges(tank_edges, "tank edges")
    fb = measure.edges(fb_edges, "fb edges")
    if fb.size < 2:
        raise ValueError("one fb edge gives no whole fb period")
    if fb[0] < tank[0] or fb[-1] > tank[-1]:
        raise ValueError("fb edges reach beyond the tank edges")
    inside = tank[(tank >= fb[0]) & (tank <= fb[-1])]
    if inside.size < 2:
        raise ValueError("fewer than two tank edges within the fb periods")
    cycles = np.diff(fb) / np.mean(np.diff(inside))
    whole = np.rint(cycles)
    if np.any(np.abs(cycles - whole) > 0.25):
        raise ValueError(f"fb periods of {np.round(cycles, 2).tolist()} tank cycles are not whole")
    if np.any(whole != whole[0]):
        raise ValueError(f"fb periods hold unequal tank cycle counts {whole.astype(int).tolist()}")
    return int(whole[0])


def state_at(t, counts, time, vdd):
    """Bits of the ring's count nodes at time; refused where a node is not near a rail."""
    bits = []
    for stage, count in enumerate(counts, start=1):
        level = float(np.interp(time, t, count)) / vdd
        if 0.2 < level < 0.8:
            raise ValueError(f"count{stage} at {level * vdd:.2f} V is no logic level at {time:g} s")
        bits.append(int(level >= 0.5))
    return tuple(bits)


def full_swing_edges(t, clock, vdd):
    """Rising edges of clock at VDD/2; refused when a pulse misses 25% or 75% of VDD.

    A runt pulse can upset the TSPC ring's dynamic nodes without counting as a clock edge,
    so the edge counts at the three levels must agree.
    """
    vdd = float(vdd)
    edges = measure.crossings(t, clock, vdd / 2)
    counts = [measure.crossings(t, clock, level * vdd).size for level in (0.25, 0.75)]
    if counts != [edges.size, edges.size]:
        raise ValueError(f"clock has {counts[0]}, {edges.size} and {counts[1]} rising crossings "
                         f"of 25, 50 and 75% of VDD, so some pulses are runts")
    return edges


def clocks_per_period(clock_edges, out_edges):
    """(clock index of each output edge, clocks in each output period).

    An output edge belongs to the last clock edge at or before it, and clock edges count
    from 1, so an output edge launched by the first clock edge has index 1.
    """
    clock = measure.edges(clock_edges, "clock edges")
    out = measure.edges(out_edges, "output edges")
    index = np.searchsorted(clock, out, side="right")
    if index[0] < 1:
        raise ValueError(f"output edge at {out[0]:g} s comes before the first clock edge")
    if np.any(np.diff(index) == 0):
        raise ValueError("two output edges follow one clock edge")
    return index, np.diff(index)


def settling_clocks(clock_edges, out_edges, ratio=DIV6_RATIO, periods=SETTLED_PERIODS, limit=SETTLE_LIMIT):
    """Clock edges up to the output edge from which every period holds ratio clocks.

    At least periods whole periods of ratio clocks must follow, the output must not stop
    before the last clock edge, and the settling edge must come within limit clocks.
    """
    clock = measure.edges(clock_edges, "clock edges")
    index, lengths = clocks_per_period(clock, out_edges)
    if clock.size - index[-1] > ratio:
        raise ValueError(f"no output edge in the last {clock.size - index[-1]} clocks")
    regular = lengths == ratio
    if not regular[-1]:
        raise ValueError(f"output periods of {lengths.tolist()} clocks end off division by {ratio}")
    first = lengths.size
    while first > 0 and regular[first - 1]:
        first -= 1
    if lengths.size - first < periods:
        raise ValueError(f"output periods of {lengths.tolist()} clocks end with fewer than "
                         f"{periods} periods of {ratio}")
    settled = int(index[first])
    if settled > limit:
        raise ValueError(f"division by {ratio} starts at clock {settled}, beyond {limit}")
    return settled


# RUN

def chain_delay(bench, f_in_hz, amplitude=AMPLITUDE):
    """Delay, division ratio and supply power of div2, div2, cml2cmos and div6 at this corner.

    amplitude is the differential peak of the tank stand-in's sources (V); tank_amplitude_v
    is what reaches tp - tn through the sources' resistance. delay_s runs from the rising
    zero crossing of tp - tn that begins the tank cycle whose falling crossing clocks the
    edge leading to fb's last rising edge at VDD/2, unwrapped. block_power_w holds each
    block's own supply, with the 100 uA bias current each div2 draws, and power_w their sum.
    """
    vdd = simrun.corner()["vdd"]
    name = f"divchain_{f_in_hz / 1e9:.2f}ghz_{amplitude * 1e3:.0f}mv".replace(".", "p")
    simrun.run(bench, name, deck(f_in_hz, vdd, name, amplitude))
    path = simrun.workdir(bench) / f"{name}.txt"
    t, (tank, half, quarter, clock, fb, *supplies, first, second) = simrun.read_wrdata(path, 11)

    fb_edges = measure.crossings(t, fb, vdd / 2)
    fb_edges = fb_edges[fb_edges > RESET_RELEASE]
    if fb_edges.size < FB_PERIODS + 1:
        raise simrun.SimulationError(f"{name}: {fb_edges.size} fb edges after reset, need {FB_PERIODS + 1}")
    ratio = division_ratio(measure.crossings(t, tank, 0.0), fb_edges[-FB_PERIODS - 1:])
    delay, _ = traced_delay(t, tank, half, quarter, clock, fb, vdd)

    start, stop = fb_edges[-FB_PERIODS - 1], fb_edges[-1]
    inside = (t >= start) & (t <= stop)
    delivered = [-current for current in supplies]
    delivered[0] = delivered[0] + first
    delivered[1] = delivered[1] + second
    block_power = {block: measure.average_power(t, current, vdd, start, stop)
                   for block, current in zip(BLOCKS, delivered)}
    return {"delay_s": delay, "ratio": ratio, "power_w": sum(block_power.values()),
            "block_power_w": block_power, "tank_amplitude_v": float(np.max(np.abs(tank[inside])))}


def illegal_start(bench):
    """Clocks div6 takes to divide by 6 from each illegal state, {"010": n, "101": n}, at this corner.

    The ring starts with its count nodes forced to the state and rst low, behind cml2cmos
    at 1.5 GHz. A run raises when the state has not held to the first clock edge, or when
    division by 6 does not start within 12 clocks and hold for three periods.
    """
    vdd = simrun.corner()["vdd"]
    jobs, names = [], {}
    for state in ILLEGAL_STATES:
        label = "".join(str(bit) for bit in state)
        names[label] = f"div6_from_{label}"
        jobs.append((names[label], div6_deck(state, vdd, names[label]), ()))
    simrun.run_many(bench, jobs)

    clocks = {}
    for state, (label, name) in zip(ILLEGAL_STATES, names.items()):
        path = simrun.workdir(bench) / f"{name}.txt"
        t, (clock, out, *counts) = simrun.read_wrdata(path, 5)
        clock_edges = full_swing_edges(t, clock, vdd)
        held = state_at(t, counts, clock_edges[0], vdd)
        if held != state:
            raise ValueError(f"{name}: the ring holds {held} at the first clock edge, not {state}")
        try:
            clocks[label] = settling_clocks(clock_edges, measure.crossings(t, out, vdd / 2))
        except ValueError as error:
            raise ValueError(f"{name}: {error}") from None
    return clocks


def main():
    corner = simrun.corner()["name"]
    for f_in_hz in HAND_FREQUENCIES:
        label = f"{f_in_hz / 1e9:.1f}".replace(".", "p")
        try:
            result = chain_delay(BENCH, f_in_hz)
        except (simrun.SimulationError, ValueError) as error:
            simrun.fail(f"{corner} at {f_in_hz / 1e9:.2f} GHz: {error}")
        print(f"divchain.delay_ps_{label} = {result['delay_s'] * 1e12:.1f}")
        print(f"divchain.ratio_{label} = {result['ratio']}")
        print(f"divchain.power_mw_{label} = {result['power_w'] * 1e3:.3f}")
        for block, power in result["block_power_w"].items():
            print(f"divchain.power_mw_{block}_{label} = {power * 1e3:.3f}")

    try:
        recovery = illegal_start(BENCH)
    except (simrun.SimulationError, ValueError) as error:
        simrun.fail(f"{corner} from an illegal state: {error}")
    print(f"div6_recovery_clocks = {max(recovery.values())}")
    for label, clocks in recovery.items():
        print(f"div6_recovery_clocks_{label} = {clocks}")


if __name__ == "__main__":
    main()
