#!/bin/bash
# ctrl_core through the stock ORFS flow and its KLayout DRC: flow/run_orfs.sh [WORK_FOLDER]
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the ORFS flow folder}"

# a fresh run every time
rm -rf "$work"/{logs,objects,reports,results} "$work"/flow.log

orfs() {
  make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/orfs/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-3}" \
    "$@" >> "$work/flow.log" 2>&1 || {
      tail -n 30 "$work/flow.log" >&2
      echo "run_orfs: make $* failed, see $work/flow.log" >&2
      exit 1
    }
}

start=$(date +%s)
orfs finish
orfs drc
echo "run_orfs: flow and DRC took $(( $(date +%s) - start )) s in $work"
