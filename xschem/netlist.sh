#!/usr/bin/env bash
# Writes build/netlist/CELL.spice, a `.subckt CELL PORTS`, for each xschem leaf of Susmon, and
# fails unless every netlist is whole (xschem/check_netlist.py reads each one; xschem's exit code
# alone is trusted neither way: it was seen to exit 0 with open pins and 10 with a missing symbol).
#
#   xschem/netlist.sh                 the seven leaves, ports as in Susmon architecture, sections 2
#                                     and 11
#   xschem/netlist.sh CELL...         some of them
#   xschem/netlist.sh NAME:P1,P2,...  any schematic in SCH_DIR, with the ports it must have
#   xschem/netlist.sh CELL... DIR/    an argument with a slash in it is the netlists' folder
#
# SCH_DIR (default xschem/) and NETLIST_DIR (default build/netlist/) may be set. xschem runs with a
# HOME of its own under build/ (an empty HOME, or none, leaves some runs without a netlist), with
# the kit's xschemrc from $PDK_ROOT.
set -uo pipefail

ROOT="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
SCH_DIR="${SCH_DIR:-$ROOT/xschem}"
NETLIST_DIR="${NETLIST_DIR:-$ROOT/build/netlist}"
PYTHON="${PYTHON:-python3}"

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
  HOME="$ROOT/build/xschem_home" xschem -n -s -q -x --rcfile "$RCFILE" \
    --tcl 'set top_is_subckt 1; set undo_type memory' -o "$NETLIST_DIR" "$sch" >"$log" 2>&1
  rc=$?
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
