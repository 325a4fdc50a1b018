#!/usr/bin/env bash
# Runs susmon_ctrl through the stock OpenROAD flow in build/flow and prints its figures as name = number.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
work=$root/build/flow
cores=${NUM_CORES:-2}

# Every run starts from nothing, so that no stale report is read.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/logic/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" finish > flow.log 2>&1; then
  tail -40 flow.log >&2
  echo "flow: the stock flow failed (build/flow/flow.log)" >&2
  exit 1
fi
"$root/.venv/bin/python" "$root/logic/flow_figures.py" "$work"
