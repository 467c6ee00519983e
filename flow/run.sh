#!/usr/bin/env bash
# Lane logic through the stock OpenROAD flow, then its figures: flow/run.sh [FOLDER]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-${SIGNOFF_DIR:-$root/build/flow}}")
mkdir -p "$work"

export GUSTREL_ROOT=$root
export WORK_HOME=$work
# Two threads by default, since sign-off runs the flow beside the transistor benches
export NUM_CORES=${FLOW_CORES:-2}
export TMPDIR=/tmp

# Flow
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow/run.sh: the stock flow failed, see $work/flow.log" >&2
  exit 1
fi

# The flow's own CPU: every child that this shell has waited for so far
times >"$work/flow-times"
flow_cpu=$(tail -n 1 "$work/flow-times" | awk '{ total = 0; for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] } printf "%.1f", total / 60 }')

# Activity from the logic bench's training on the routed netlist, then the figures
python3 "$root/flow/activity.py" "$work"
python3 "$root/flow/figures.py" "$work"
echo "flow_cpu_min = $flow_cpu"
