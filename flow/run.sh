#!/usr/bin/env bash
# robgear_logic from rtl/ to a routed GDS with the stock ORFS flow, in build/flow/
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
for tool in yosys openroad make; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on PATH" >&2; exit 1; }
done

# Every run starts empty, so no stage of an older run is reused.
rm -rf "$work"
mkdir -p "$work"

# ORFS's own output goes to a log, because the bench reads figures from stdout.
# TMPDIR is short, because yosys-abc hangs on a long one.
export TMPDIR=/tmp
log=$work/flow.log
TIMEFORMAT="%0R s wall, %0U s user and %0S s system CPU"
status=0
{ time make -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-2}" finish >"$log" 2>&1; } 2>"$work/time.txt" || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 40 "$log" >&2
  echo "flow: ORFS stopped with exit $status; see $log" >&2
  exit 1
fi
echo "flow: routed robgear_logic in $work, $(cat "$work/time.txt")"
