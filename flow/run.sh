#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
cores=${NUM_CORES:-2}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
  echo "FLOW_HOME does not hold OpenROAD-flow-scripts" >&2
  exit 1
fi

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# yosys-abc hangs under a long TMPDIR
export TMPDIR=/tmp

# the final report step rather than finish, whose GDS merge no figure reads
/usr/bin/time -f "%e %U %S" -o "$work/time.txt" \
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" "$work/logs/ihp-sg13g2/medra_logic/base/6_report.log" > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  exit 1
}
cat "$work/time.txt"
