#!/usr/bin/env bash
# Writes build/netlist/CELL.spice, a `.subckt CELL PORTS`, for each xschem leaf of Susmon, checked whole.
set -uo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
# SCH_DIR (default xschem/) and NETLIST_DIR (default build/netlist/) may be set.
SCH_DIR="${SCH_DIR:-$ROOT/xschem}"
NETLIST_DIR="${NETLIST_DIR:-$ROOT/build/netlist}"
PYTHON="${PYTHON:-python3}"

# The seven leaves' ports (LEAVES below gives their order).
declare -A PORTS=(
  [susmon_bias]="AVDD AVSS IBIAS VBP VBN VBNC"
  [susmon_stage1]="AVDD AVSS INP INN VBP N1"
  [susmon_stage2]="AVDD AVSS N1 VBP N2"
  [susmon_stage3]="AVDD AVSS N2 VBN VBNC OUT"
  [susmon_feedback]="FB IN INA AVSS G1F G1S G2F G2S"
  [susmon_driver]="AVDD AVSS A Y"
  [susmon_ready]="AVDD AVSS VBP VBN RDY"
)
LEAVES=(susmon_bias susmon_stage1 susmon_stage2 susmon_stage3 susmon_feedback susmon_driver susmon_ready)

die() { echo "netlist.sh: $*" >&2; exit 1; }

[ -n "${PDK_ROOT:-}" ] || die "PDK_ROOT is not set"
RCFILE="$PDK_ROOT/sky130A/libs.tech/xschem/xschemrc"
[ -f "$RCFILE" ] || die "no xschemrc at $RCFILE"
command -v xschem >/dev/null 2>&1 || die "xschem is not installed"

mkdir -p "$ROOT/build/xschem_home/.xschem" || die "can't make $ROOT/build/xschem_home"
LOGDIR="$ROOT/build/netlist_logs"
mkdir -p "$LOGDIR"

# Arguments: none for the seven leaves; CELL... for some of them; NAME:P1,P2,... for any schematic in
# SCH_DIR with the ports it must have; an argument with a slash in it is the netlists' folder.
cells=()
for arg in "$@"; do
  if [[ "$arg" == */* && "$arg" != *:* ]]; then
    NETLIST_DIR="$arg"
  else
    cells+=("$arg")
  fi
done
[ "${#cells[@]}" -gt 0 ] || cells=("${LEAVES[@]}")
mkdir -p "$NETLIST_DIR" || die "can't make $NETLIST_DIR"
failed=()
for arg in "${cells[@]}"; do
  if [[ "$arg" == *:* ]]; then
    cell="${arg%%:*}"
    ports="${arg#*:}"
    ports="${ports//,/ }"
  else
    cell="$arg"
    ports="${PORTS[$cell]:-}"
    [ -n "$ports" ] || { echo "netlist.sh: $cell is not a Susmon leaf (give NAME:PORTS)" >&2
                         failed+=("$cell"); continue; }
  fi
  sch="$SCH_DIR/$cell.sch"
  out="$NETLIST_DIR/$cell.spice"
  log="$LOGDIR/$cell.log"
  rm -f "$out"
  if [ ! -f "$sch" ]; then
    echo "netlist.sh: $cell: no schematic at $sch" >&2
    failed+=("$cell")
    continue
  fi
  # xschem with a HOME of its own (an empty HOME, or none, left some runs without a netlist).
  HOME="$ROOT/build/xschem_home" xschem -n -s -q -x --rcfile "$RCFILE" \
    --tcl 'set top_is_subckt 1; set undo_type memory' -o "$NETLIST_DIR" "$sch" >"$log" 2>&1
  rc=$?
  # xschem's exit code is trusted neither way (seen: 0 with open pins, 10 with a missing symbol), so
  # check_netlist.py reads each netlist.
  # shellcheck disable=SC2086
  if ! "$PYTHON" "$ROOT/xschem/check_netlist.py" "$cell" "$out" "$sch" "$rc" $ports; then
    [ -s "$log" ] && { echo "--- xschem log of $cell:" >&2; cat "$log" >&2; }
    rm -f "$out"   # a netlist that failed its check is not left for a bench to pick up
    failed+=("$cell")
  fi
done

if [ "${#failed[@]}" -gt 0 ]; then
  echo "netlist.sh: FAILED: ${failed[*]}" >&2
  exit 1
fi
echo "netlist.sh: wrote ${#cells[@]} netlist(s) in $NETLIST_DIR"
