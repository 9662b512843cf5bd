import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, help="run folder with offsets.csv and settling.json")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "lock_typical.png")
    parser.add_argument("--netlist", help="what was simulated, in place of the run's own words")
    parser.add_argument("--run-name", default="", help="the run that made the folder, for the title")
    arguments = parser.parse_args()

    try:
        data = np.loadtxt(arguments.run / "offsets.csv", delimiter=",", skiprows=1, ndmin=2)
        info = json.loads((arguments.run / "settling.json").read_text())
    except (OSError, ValueError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
    if arguments.netlist:
        info["netlist"] = arguments.netlist
    if data.shape[1] != 4 or data.shape[0] < 2:
        print(f"plot failed: {arguments.run / 'offsets.csv'} does not hold four columns of offsets", file=sys.stderr)
        sys.exit(1)

    time_us = (data[:, 0] - data[0, 0]) * 1e6
    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=110)
    axis.plot(time_us, data[:, 1] * 1e12, ".-", markersize=2, linewidth=0.8, label="settling run")
    axis.plot(time_us, data[:, 2] * 1e12, linewidth=0.8, label="behavioural model")
    axis.plot(time_us, data[:, 3] * 1e12, "--", linewidth=0.8, label="sampled model (loop.py)")
    axis.axhspan(-20, 20, color="0.9", zorder=0, label="within 20 ps")
    axis.axhline(0, color="0.5", linewidth=0.6)
    axis.set_xlabel("time from first ref edge (us)")
    axis.set_ylabel("fb minus ref edge (ps)")
    axis.set_title(f"Settling run (bench loop), {info['corner']} corner, {info['netlist']}\n"
                   f"({', '.join(info['transistor'])} on transistors;\n"
                   f"oscillator and dividers behavioural, fitted at the corner)"
                   + (f"\n{arguments.run_name}" if arguments.run_name else ""), fontsize=8)
    axis.text(0.98, 0.95, f"residual {info['residual_ps']:.1f} ps\nripple {info['ripple_ps']:.2f} ps\n"
              f"settled to 20 ps in {info['settle_ns']:.0f} ns\nagreement {info['agreement_behavioural_pct']:.1f}% "
              f"(behavioural), {info['agreement_sampled_pct']:.1f}% (sampled)",
              transform=axis.transAxes, ha="right", va="top", fontsize=8)
    axis.grid(True, linewidth=0.3)
    axis.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
