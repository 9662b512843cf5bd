#!/usr/bin/env bash
# The flow's own `make lvs` fails as installed, so the run stops at the final GDS and has no LVS.
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$project/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# The make targets do not follow config.mk or the SDC, so every run starts empty
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results "$work"/sta.rpt

# FLOW
make -C "$FLOW_HOME" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" \
  WORK_HOME="$work" NUM_CORES=2 finish > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log" >&2; exit 1; }

# EACH CORNER ALONE
results=$work/results/ihp-sg13g2/sarfwd_ctrl/base
for corner in slow fast; do
  CORNER=$corner RESULTS=$results SDC="$project/flow/sarfwd_ctrl.sdc" \
    openroad -no_init -no_splash -threads 2 -exit "$project/flow/sta.tcl" \
    >> "$work/sta.rpt" 2> "$work/sta_$corner.err" \
    || { tail -n 30 "$work/sta_$corner.err" >&2; exit 1; }
done
