#!/usr/bin/env bash
# The controller's reset test: compiled by make, run by vvp, its figures printed only if it ran to its end.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
make --no-print-directory -s build/logic/susmon_ctrl_reset_tb.vvp
dir=${SIGNOFF_DIR:-build/logic/reset}
mkdir -p "$dir"
log=$dir/reset.log
if ! vvp -n build/logic/susmon_ctrl_reset_tb.vvp > "$log" 2>&1; then
  tail -20 "$log" >&2
  echo "reset: vvp failed" >&2
  exit 1
fi
if ! grep -qx "reset test complete" "$log"; then
  tail -20 "$log" >&2
  echo "reset: the test stopped before its end" >&2
  exit 1
fi
for name in unknown_outputs samples reset_state_errors reset_checks resets; do
  if ! grep -qE "^$name = [0-9]+$" "$log"; then
    echo "reset: no figure $name in $log" >&2
    exit 1
  fi
done
grep -E '^[a-z_]+ = [0-9]+$' "$log"
