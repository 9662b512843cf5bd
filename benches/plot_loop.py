import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MARKERS = {"typical": "o", "slow": "s", "fast": "^"}
DUTY_COLOURS = {0.4: "tab:blue", 0.5: "tab:green", 0.6: "tab:red"}


def main():
    parser = argparse.ArgumentParser(description="Bandwidth and phase margin against Kvco from model bench runs")
    parser.add_argument("runs", type=Path, nargs="+", help="model.json files written by benches/model.py")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/loop_bandwidth.png")
    parser.add_argument("--note", default="", help="a line under the title naming the run")
    arguments = parser.parse_args()

    try:
        runs = [json.loads(path.read_text()) for path in arguments.runs]
        for run in runs:
            if not run["cases"]:
                raise ValueError(f"no cases in the run at {run['corner']['name']}")
    except (OSError, ValueError, KeyError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 6.4), sharex=True)
    for run in runs:
        name = run["corner"]["name"]
        for duty, colour in DUTY_COLOURS.items():
            cases = [case for case in run["cases"] if abs(case["duty"] - duty) < 1e-9]
            kvco = [case["parameters"]["kvco"] / 1e6 for case in cases]
            label = f"{name}, {duty * 100:.0f}% duty"
            top.scatter(kvco, [case["bw"] / 1e6 for case in cases], marker=MARKERS.get(name, "x"),
                        color=colour, s=18, label=label)
            bottom.scatter(kvco, [case["pm"] for case in cases], marker=MARKERS.get(name, "x"),
                           color=colour, s=18)
    for limit in (3.0, 5.5):
        top.axhline(limit, color="grey", linestyle="--", linewidth=1)
    bottom.axhline(50, color="grey", linestyle="--", linewidth=1)
    top.set_ylabel("closed-loop bandwidth (MHz)")
    bottom.set_ylabel("phase margin (deg)")
    bottom.set_xlabel("Kvco at the band's lowest and highest point in the window (MHz/V)")
    top.set_title("Sampled loop model per covering band" + (f"\n{arguments.note}" if arguments.note else ""),
                  fontsize=10)
    top.legend(fontsize=7, ncol=3, loc="upper left")
    top.grid(alpha=0.3)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out, dpi=90)


if __name__ == "__main__":
    main()
