import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
# Output sources drawn on their own, the rest summed into one line
OWN_LINES = {
    "vco_tank_thermal": "oscillator: coil and tank loss",
    "vco_pair_thermal": "oscillator: pair",
    "vco_tail_thermal": "oscillator: tail and bias",
    "vco_tail_flicker": "oscillator: tail and bias flicker",
    "pump_thermal": "pump, during the overlap",
    "pump_flicker": "pump flicker, during the overlap",
    "pfd": "PFD",
    "divider": "divider chain",
    "filter": "filter (R1)",
    "hold_ktc": "hold kT/C",
}


def main():
    parser = argparse.ArgumentParser(description="Draws the output phase noise by source from a noise bench run "
                                                 "(budget.json) into doc/plots/phase_noise_slow.png")
    parser.add_argument("budget", type=Path, help="budget.json written by benches/noise.py")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "phase_noise_slow.png")
    parser.add_argument("--run", help="words naming the run, in place of the budget's commit and corner")
    arguments = parser.parse_args()

    try:
        data = json.loads(arguments.budget.read_text())
        frequency = np.array(data["frequency"], dtype=float)
        output = {name: np.array(values, dtype=float) for name, values in data["output"].items()}
        free = sum(np.array(values, dtype=float) for values in data["free_running"].values())
        figures = data["figures"]
        if any(value.shape != frequency.shape for value in output.values()) or np.shape(free) != frequency.shape:
            raise ValueError("a spectrum does not lie on the frequency grid")
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)

    def decibels(density):
        return 10 * np.log10(np.maximum(density / 2, 1e-300))

    figure, axis = plt.subplots(figsize=(9.0, 4.6), dpi=100)
    colours = iter(plt.get_cmap("tab10").colors)
    megahertz = frequency / 1e6
    total = sum(output.values())
    axis.semilogx(megahertz, decibels(total), color="black", linewidth=1.6,
                  label=f"output, {figures['jitter_ps']:.2f} ps rms from 0.1 to 100 MHz")
    axis.semilogx(megahertz, decibels(free), color="0.5", linestyle="--", linewidth=1.0,
                  label="oscillator free-running")
    rest = np.zeros_like(frequency)
    for name, values in output.items():
        if name in OWN_LINES:
            axis.semilogx(megahertz, decibels(values), linewidth=0.9, color=next(colours), label=OWN_LINES[name])
        else:
            rest = rest + values
    axis.semilogx(megahertz, decibels(rest), linewidth=0.9, color="0.7", label="other sources")
    axis.set_ylim(decibels(total).max() - 60, decibels(total).max() + 25)
    axis.set_xlabel("offset from 6.0 GHz (MHz)")
    axis.set_ylabel("single-sideband phase noise (dBc/Hz)")
    run = arguments.run or (f"Noise bench at the {data['corner']} corner, {data.get('core', 'unknown')} oscillator core, "
                            f"commit {data['commit']}.")
    axis.set_title("Estimate from simulated impulse sensitivities and .noise at bias points, not a periodic\n"
                   f"noise analysis (ngspice has none).\n{run}", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    main()
