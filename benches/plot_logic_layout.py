"""Draws doc/plots/logic_layout.png from the routed logic's GDS (python3 benches/plot_logic_layout.py RUN)."""
import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = Path("results") / "ihp-sg13g2" / "sarfwd_ctrl" / "base" / "6_final.gds"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path, nargs="?", default=ROOT / "build" / "flow",
                        help="the flow's work folder (flow/run.sh's argument, or the flow bench's run folder)")
    parser.add_argument("--output", type=Path, default=ROOT / "doc" / "plots" / "logic_layout.png")
    parser.add_argument("--size", type=int, default=700)
    arguments = parser.parse_args()

    gds = arguments.run / GDS
    if not gds.exists():
        print(f"plot failed: {gds} is missing, run flow/run.sh first", file=sys.stderr)
        sys.exit(1)
    if "FLOW_HOME" not in os.environ:
        print("plot failed: FLOW_HOME is not set", file=sys.stderr)
        sys.exit(1)

    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(arguments.output), arguments.size, arguments.size)


if __name__ == "__main__":
    main()
