import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import fits  # noqa: E402
import pump  # noqa: E402
import simrun  # noqa: E402

# Hand run of the hold's step test at the five levels, at the corner given by SIGNOFF_PROCESS,
# _VDD, _TEMP, _RES and _CAP, with a fixed varactor load in place of the core's own.


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--load", type=float, default=120e-15, help="varactor load on the hold node (F)")
    parser.add_argument("--duty", type=float, default=pump.NOMINAL_DUTY)
    parser.add_argument("--level", type=float, action="append", default=[], help="a further level (V)")
    arguments = parser.parse_args()
    if simrun.under_signoff():
        simrun.fail("the step test is a hand run")
    corner = simrun.corner()
    vdd = corner["vdd"]
    levels = fits.hold_levels(vdd)
    levels.update({f"{level * 1e3:.0f}mv": level for level in arguments.level})
    try:
        results = pump.hold_shares(vdd, {name: arguments.load for name in levels}, duty=arguments.duty, levels=levels)
    except (simrun.SimulationError, ValueError, OSError) as error:
        simrun.fail(" ".join(str(error).split()))
    for name, figures in results.items():
        print(f"level_v_{name} = {levels[name]:.4g}")
        for key, value in figures.items():
            print(f"{key}_{name} = {value:.4g}")
    print(f"hold_share_min = {min(figures['hold_share'] for figures in results.values()):.4g}")
    print(f"note: {corner['process']}, {vdd:g} V, {corner['temp']:g} C, res {corner['res']}, "
          f"{arguments.load * 1e15:.0f} fF of varactor load, {arguments.duty * 100:.0f}% duty")
    print(f"cpu_minutes = {simrun.cpu_minutes():.3g}")


if __name__ == "__main__":
    main()
