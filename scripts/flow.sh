#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$root/build/flow
results=$work/results/sky130hd/denlog_seq/base
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# Options given to the project's own make must not reach the stock flow.
unset MAKEFLAGS MFLAGS MAKELEVEL

# A stale run would be resumed from its last step, so every run starts from an empty folder.
rm -rf "$work"
mkdir -p "$work"

# STOCK FLOW
make -C "$flow_home" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  FLOW_VARIANT=base \
  NUM_CORES=2 \
  finish >"$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the stock flow failed, see $work/flow.log" >&2
  exit 1
}

# ROUTED NETLIST
for file in 6_final.v 6_final.odb 6_final.gds 1_2_yosys.v; do
  test -s "$results/$file" || { echo "flow: $results/$file is missing" >&2; exit 1; }
done
cp "$results/6_final.v" "$work/denlog_seq.v"
