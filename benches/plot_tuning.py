import argparse
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]


def read_run(path):
    """(corner, vdd, covering codes, {code: (vtunes, GHz)}, run) from a vco bench's tuning.json."""
    data = json.loads(path.read_text())
    corner = data["corner"]
    vdd = float(corner["vdd"])
    covering = {int(code) for code in data["covering"]}
    # Older files keep the short runs under "others" and a seven-point run of the same code
    # under "results", so the seven-point run is taken where both exist
    runs = {**data.get("others", {}), **data["results"]}
    curves = {int(code): ([float(point["vtune"]) for point in run["points"]],
                          [float(point["f_hz"]) / 1e9 for point in run["points"]])
              for code, run in runs.items()}
    if not curves or any(not vtunes for vtunes, _ in curves.values()):
        raise ValueError("a run without points")
    return corner, vdd, covering, curves, data["run"]


def draw(axes, corner, vdd, covering, curves):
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
    axes.set_title(f"{corner['name']} ({corner['process']}, {vdd} V, {float(corner['temp']):g} C)", fontsize=8)


def main():
    parser = argparse.ArgumentParser(description="Tuning curves from vco bench runs, one panel a corner")
    parser.add_argument("data", type=Path, nargs="+", help="tuning.json written by benches/vco.py in its run folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc/plots/tuning_corners.png")
    parser.add_argument("--note", default="", help="a line added under the title, such as a netlist change")
    parser.add_argument("--netlist", default="extracted core", help="what was simulated, for the title")
    parser.add_argument("--run", required=True, help="the run that made the files, for the title")
    arguments = parser.parse_args()

    try:
        runs = [read_run(path) for path in arguments.data]
    except (OSError, ValueError, KeyError, TypeError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)

    figure, panels = plt.subplots(1, len(runs), figsize=(3.4 * len(runs) + 0.6, 4.2), dpi=100,
                                  sharey=True, squeeze=False)
    for axes, (corner, vdd, covering, curves, _) in zip(panels[0], runs):
        draw(axes, corner, vdd, covering, curves)
    panels[0][0].set_ylabel("frequency (GHz)")
    figure.suptitle(f"vco bench, {arguments.netlist}, {arguments.run}"
                    + (f"\n{arguments.note}" if arguments.note else ""), fontsize=8)
    figure.text(0.01, 0.01, "band codes that cover 5.85 to 6.15 GHz in blue, window VL to VH dashed, "
                "measured points joined by straight lines", fontsize=6)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.out)


if __name__ == "__main__":
    main()
