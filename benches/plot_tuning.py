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
        vdd = float(corner["vdd"])
        title = (f"vco bench, {corner['name']} corner ({corner['process']}, {vdd} V, {float(corner['temp']):g} C), "
                 f"{arguments.netlist}\nrun {data['run']}" + (f"\n{arguments.note}" if arguments.note else ""))
        covering = {int(code) for code in data["covering"]}
        # Older files keep the short runs under "others" and a seven-point run of the same code
        # under "results", so the seven-point run is taken where both exist
        runs = {**data.get("others", {}), **data["results"]}
        curves = {int(code): ([float(point["vtune"]) for point in run["points"]],
                              [float(point["f_hz"]) / 1e9 for point in run["points"]])
                  for code, run in runs.items()}
        if not curves or any(not vtunes for vtunes, _ in curves.values()):
            raise ValueError("a run without points")
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"plot failed: {arguments.data}: {error}", file=sys.stderr)
        sys.exit(1)

    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    axes.axhspan(5.85, 6.15, color="0.9", zorder=0)
    for level in (vdd / 3, 2 * vdd / 3):
        axes.axvline(level, color="0.6", linestyle="--", linewidth=0.8)

    # short runs have three points (five for the guide codes), joined by straight lines
    for code in sorted(curves):
        vtunes, freqs = curves[code]
        style = dict(color="C0", linewidth=1.0) if code in covering else dict(color="0.5", linewidth=0.7)
        axes.plot(vtunes, freqs, marker=".", markersize=3, **style)
        axes.annotate(str(code), (vtunes[-1], freqs[-1]), xytext=(3, 0), textcoords="offset points",
                      fontsize=6, va="center")

    axes.set_xlabel("vtune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(title, fontsize=8)
    axes.text(0.01, 0.01, "band codes that cover 5.85 to 6.15 GHz in blue, window VL to VH dashed, "
              "measured points joined by straight lines",
              transform=axes.transAxes, fontsize=6)
    figure.tight_layout()
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
