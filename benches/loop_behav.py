import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import measure  # noqa: E402
import simrun  # noqa: E402
from fits import vtune_load  # noqa: E402
from loop_deck import REF_PERIOD, SWAPPABLE, Oscillator, Settling, deck  # noqa: E402
from settling import distinct_times, drift, overshoot, phase_errors, settling_time  # noqa: E402

BENCH = "loop_behav"

# Typical targets: 6.0 GHz at vmid on code 16, 190 MHz/V, 31 MHz a code
PLAN_OSCILLATOR = Oscillator(f0=6.0e9, vcenter=0.6, k1=190e6, vlow=0.4, vhigh=0.8, code=16,
                             fstep=31e6, delay=0.4e-9)


def run(transistor=(), start_error=300e-12, stop=2.0e-6, oscillator=PLAN_OSCILLATOR):
    vdd = simrun.corner()["vdd"]
    vstart = oscillator.vtune_for(6.0e9)
    name = "behav" + "".join(f"_{block}" for block in transistor)
    bench = f"{BENCH}/{name}"
    load = vtune_load(bench, vdd, oscillator.code, vstart)
    settling = Settling(oscillator=oscillator, vstart=vstart, start_error=start_error, stop=stop,
                        vdd=vdd, transistor=tuple(transistor), vtune_load=load,
                        vtune_load_basis="varactors of vco_core, .ac with the tail off")
    simrun.run(bench, name, deck(settling, data_file="settling.dat"))
    time, (ref, fb, vtune, c1, filtered, phase, freq) = simrun.read_wrdata(
        simrun.workdir(bench) / "settling.dat", 7)
    time, ref, fb, vtune = distinct_times(time, ref, fb, vtune)
    edges, offsets = phase_errors(time, ref, fb, vdd)
    np.savetxt(simrun.workdir(bench) / "offsets.csv", np.column_stack([edges, offsets]),
               delimiter=",", header="ref_edge_s,offset_s", comments="")
    residual, ripple = measure.settled_window(offsets)
    return {
        "start_error_ps": offsets[0] * 1e12,
        "overshoot_pct": overshoot(offsets) * 100,
        "settle_ns": settling_time(edges, offsets) * 1e9,
        "residual_ps": residual * 1e12,
        "ripple_ps": ripple * 1e12,
        "drift_ps": drift(offsets) * 1e12,
        "final_vtune_v": float(np.mean(vtune[time > time[-1] - 20 * REF_PERIOD])),
        "vstart_v": vstart,
        "vtune_load_ff": load * 1e15,
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--transistor", nargs="*", default=[], choices=SWAPPABLE)
    parser.add_argument("--start-error-ps", type=float, default=300.0)
    parser.add_argument("--stop-us", type=float, default=2.0)
    arguments = parser.parse_args()
    try:
        figures = run(arguments.transistor, arguments.start_error_ps * 1e-12, arguments.stop_us * 1e-6)
    except (simrun.SimulationError, ValueError) as error:
        simrun.fail(str(error))
    for key, value in figures.items():
        print(f"{key} = {value:.4g}")


if __name__ == "__main__":
    main()
