import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import simrun  # noqa: E402

BENCH = "divchain"
RATIO = 24
HAND_FREQUENCIES = (5.5e9, 6.0e9, 6.5e9, 6.8e9)

SIDE_AMPLITUDE = 0.3       # V on each tank node, 0.6 V differential
SOURCE_RESISTANCE = 100.0  # Ohm per side
TANK_LOAD = 40e-15         # F per side, output buffer input (18 fF) and 150 um of tank route (22 fF)
FB_LOAD = 15e-15           # F, two flip-flop clock pins and 100 um to the PFD and phase window
RESET_RELEASE = 2e-9
RESET_EDGE = 100e-12
RESET_RESISTANCE = 1e3
FB_PERIODS = 3
STEPS_PER_CYCLE = 50


# DECK

def deck(f_in_hz, vdd, name):
    step = 1.0 / (STEPS_PER_CYCLE * f_in_hz)
    stop = RESET_RELEASE + (FB_PERIODS + 1.5) * RATIO / f_in_hz
    return f"""
.options method=trap

* SUPPLIES
Vdd vdd 0 {vdd}
Vdd_chain vdd_chain 0 {vdd}
Venable en 0 {vdd}

* BIAS
Xbias vdd 0 en vmid vl vh vg0 vg1 vg2 ib_tail ib_cp ib_div1 ib_div2 ib_obuf bias
Xtail_diode ib_tail ib_tail 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Xpump_diode ib_cp ib_cp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1
Xbuffer_diode ib_obuf ib_obuf 0 0 sg13_lv_nmos w=10u l=0.3u ng=4
Vmeter_first ib_div1 ib_first 0
Vmeter_second ib_div2 ib_second 0

* TANK STAND-IN
Vtank_p source_p 0 sin({vdd} {SIDE_AMPLITUDE} {f_in_hz} 0 0 0)
Vtank_n source_n 0 sin({vdd} {SIDE_AMPLITUDE} {f_in_hz} 0 0 180)
Rtank_p source_p tp {SOURCE_RESISTANCE}
Rtank_n source_n tn {SOURCE_RESISTANCE}
Ctank_p tp 0 {TANK_LOAD}
Ctank_n tn 0 {TANK_LOAD}

* RESET
Vreset reset_source 0 PWL(0 {vdd} {RESET_RELEASE} {vdd} {RESET_RELEASE + RESET_EDGE} 0)
Rreset reset_source div_reset {RESET_RESISTANCE}

* DIVIDER CHAIN
Xdiv_first vdd_chain 0 tp tn half_p half_n ib_first div2
Cw_half_p_wire half_p 0 3f
Cw_half_n_wire half_n 0 3f
Xdiv_second vdd_chain 0 half_p half_n quarter_p quarter_n ib_second div2
Cw_quarter_p_wire quarter_p 0 3f
Cw_quarter_n_wire quarter_n 0 3f
Xcml2cmos vdd_chain 0 quarter_p quarter_n div_clock cml2cmos
Cw_div_clock_wire div_clock 0 3f
Xdiv6 vdd_chain 0 div_clock div_reset fb div6
Cfb_load fb 0 {FB_LOAD}

* The latches would sit balanced in a noiseless run, so each divider output is given a side.
.ic v(half_p)={vdd:.3f} v(half_n)={vdd - 0.3:.3f} v(quarter_p)={vdd:.3f} v(quarter_n)={vdd - 0.3:.3f}

.control
tran {step:.4e} {stop:.4e} 0 {step:.4e}
wrdata {name}.txt v(tp)-v(tn) v(half_p)-v(half_n) v(quarter_p)-v(quarter_n) v(div_clock) v(fb) i(Vdd_chain) i(Vmeter_first) i(Vmeter_second)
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


# RUN

def chain_delay(bench, f_in_hz):
    """Delay, division ratio and supply power of div2, div2, cml2cmos and div6 at this corner.

    delay_s runs from the rising zero crossing of tp - tn that begins the tank cycle whose
    falling crossing clocks the edge leading to fb's last rising edge at VDD/2, unwrapped.
    power_w holds the chain's own supply and the two 100 uA currents it draws from bias.
    """
    vdd = simrun.corner()["vdd"]
    name = f"divchain_{f_in_hz / 1e9:.2f}ghz".replace(".", "p")
    simrun.run(bench, name, deck(f_in_hz, vdd, name))
    path = simrun.workdir(bench) / f"{name}.txt"
    t, (tank, half, quarter, clock, fb, chain, first, second) = simrun.read_wrdata(path, 8)

    fb_edges = measure.crossings(t, fb, vdd / 2)
    fb_edges = fb_edges[fb_edges > RESET_RELEASE]
    if fb_edges.size < FB_PERIODS + 1:
        raise simrun.SimulationError(f"{name}: {fb_edges.size} fb edges after reset, need {FB_PERIODS + 1}")
    ratio = division_ratio(measure.crossings(t, tank, 0.0), fb_edges[-FB_PERIODS - 1:])
    delay, _ = traced_delay(t, tank, half, quarter, clock, fb, vdd)
    delivered = -chain + first + second
    power = measure.average_power(t, delivered, vdd, fb_edges[-FB_PERIODS - 1], fb_edges[-1])
    return {"delay_s": delay, "ratio": ratio, "power_w": power}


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


if __name__ == "__main__":
    main()
