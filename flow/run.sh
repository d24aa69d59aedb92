#!/usr/bin/env bash
# flow/run.sh OUT: dryad_ctrl from RTL to a routed layout in OUT (emptied first)
#   1. scripts/synth_ctrl.tcl, the synthesis that the analog benches simulate, into OUT/logic
#   2. ORFS's stock flow on that netlist (flow/config.mk) to 6_final.odb, .spef and .gds
# Needs FLOW_HOME (ORFS's flow folder) and PDK_ROOT. The flow's `make lvs` is left out: it
# fails as installed.
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh OUT" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
rm -rf "$out/logic" "$out/logs" "$out/objects" "$out/reports" "$out/results"

cd "$root"
LOGIC_OUT="$out/logic" yosys -q -l "$out/logic.log" -c scripts/synth_ctrl.tcl

cd "$out"
make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
  DRYAD_NETLIST="$out/logic/dryad_ctrl.v" finish
