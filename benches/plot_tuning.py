import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def main():
    parser = argparse.ArgumentParser(description="Tuning curves from a vco bench run")
    parser.add_argument("data", type=Path, help="tuning.json written by benches/vco.py in its run folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/tuning_typical.png")
    parser.add_argument("--note", default="", help="a line added under the title, such as a netlist change")
    parser.add_argument("--netlist", default="extracted core", help="what was simulated, for the title")
    arguments = parser.parse_args()

    try:
        data = json.loads(arguments.data.read_text())
        corner = data["corner"]
        # probe runs first, so that a fitted run of the same code is drawn over it
        results = {int(code): result for code, result in {**data["others"], **data["results"]}.items()}
    except (OSError, ValueError, KeyError) as error:
        print(f"plot failed: {arguments.data}: {error}", file=sys.stderr)
        sys.exit(1)

    vdd = corner["vdd"]
    covering = set(data["covering"])
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.axhspan(5.85, 6.15, color="0.9", zorder=0)
    for level in (vdd / 3, 2 * vdd / 3):
        axes.axvline(level, color="0.6", linestyle="--", linewidth=0.8)

    for code in sorted(results):
        points = results[code]["points"]
        vtunes = [point["vtune"] for point in points]
        freqs = [point["f_hz"] / 1e9 for point in points]
        style = dict(color="C0", linewidth=1.0) if code in covering else dict(color="0.5", linewidth=0.7)
        axes.plot(vtunes, freqs, marker=".", markersize=3, **style)
        axes.annotate(str(code), (vtunes[-1], freqs[-1]), xytext=(3, 0), textcoords="offset points",
                      fontsize=6, va="center")

    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"vco bench, {corner['name']} corner ({corner['process']}, {vdd} V, {corner['temp']:g} C), "
                   f"{arguments.netlist}\nrun {data['run']}" + (f"\n{arguments.note}" if arguments.note else ""), fontsize=8)
    axes.text(0.01, 0.01, "band codes that cover 5.85 to 6.15 GHz in blue, window VL to VH dashed",
              transform=axes.transAxes, fontsize=6)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
