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
    parser.add_argument("run", type=Path, help="run folder with start_trace.npz and start.json")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "start_typical.png")
    parser.add_argument("--run-name", default="", help="the run that made the folder, for the title")
    arguments = parser.parse_args()

    try:
        data = np.load(arguments.run / "start_trace.npz")
        info = json.loads((arguments.run / "start.json").read_text())
        time_us = (data["time"] - float(data["written"])) * 1e6
        band, vtune, error = data["band"], data["vtune"], data["phase_error"]
    except (OSError, ValueError, KeyError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
    if time_us.size < 2 or not (time_us.size == band.size == vtune.size == error.size):
        print(f"plot failed: {arguments.run / 'start_trace.npz'} holds no common time axis", file=sys.stderr)
        sys.exit(1)

    vdd = float(data["vdd"])
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 5.4), dpi=100, sharex=True)
    axes[0].step(time_us, band, where="post", linewidth=0.9)
    axes[0].set_ylabel("band code")
    axes[0].set_ylim(-1, 32)
    axes[0].set_yticks([0, 8, 16, 24, 31])
    axes[1].plot(time_us, vtune, linewidth=0.8)
    axes[1].axhspan(vdd / 3, 2 * vdd / 3, color="0.92", zorder=0, label="tuning window")
    axes[1].set_ylabel("vtune (V)")
    axes[1].legend(loc="lower right", fontsize=7)
    # break the line where the error wraps by a whole period
    wrapped = np.where(np.abs(np.diff(error, prepend=error[0])) > 1e-9, np.nan, error)
    axes[2].plot(time_us, wrapped * 1e9, linewidth=0.6)
    axes[2].axhspan(-0.6, 0.6, color="0.92", zorder=0, label="phase window")
    axes[2].set_ylabel("fb minus ref (ns)")
    axes[2].set_xlabel("time from the enable write (us)")
    axes[2].legend(loc="lower right", fontsize=7)
    lock = info["lock_us"]
    for axis in axes:
        axis.axvline(lock, color="0.4", linewidth=0.7, linestyle="--")
        axis.grid(True, linewidth=0.3)
    axes[0].set_title(f"Cold start (model bench), {info['corner']} corner, model with the logic\n"
                      f"search ends at code {info['search_end_code']}, lock at {lock:.2f} us on code "
                      f"{info['lock_code']}" + (f", {arguments.run_name}" if arguments.run_name else ""), fontsize=8)
    figure.tight_layout()
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)


if __name__ == "__main__":
    main()
