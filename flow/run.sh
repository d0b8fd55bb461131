#!/usr/bin/env bash
# The logic pll_ctrl through the kit's stock OpenROAD flow (OpenROAD-flow-scripts in $FLOW_HOME,
# platform sky130hd), from synthesis to the routed, filled and reported design:
#   flow/run.sh [WORK]        WORK: the flow's work folder (default build/flow), emptied first
# Its settings are flow/config.mk, its constraints flow/constraint.sdc, its step after the clock
# tree flow/post_cts.tcl. The flow's results, reports and logs (the .odb, the GDS) stay under WORK.
# The flow's `make lvs` fails as installed and is not used. Exits non-zero when any step fails.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
case "$work" in /*) ;; *) work=$root/$work ;; esac
: "${FLOW_HOME:?FLOW_HOME is not set: the folder of the Makefile of the stock flow}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
[ -f "$FLOW_HOME/Makefile" ] || { echo "flow: no Makefile in FLOW_HOME=$FLOW_HOME"; exit 1; }
command -v openroad >/dev/null || { echo "flow: openroad is not on PATH"; exit 1; }
command -v yosys >/dev/null || { echo "flow: yosys is not on PATH"; exit 1; }
rm -rf "$work"
mkdir -p "$work"
# Yosys's abc hangs where TERM is unset and TMPDIR is long. Two threads: the flow shares the machine
# with the ngspice benches.
export TMPDIR=/tmp TERM=${TERM:-dumb}
export CORECLK_ROOT=$root
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  FLOW_HOME="$FLOW_HOME" NUM_CORES="${FLOW_CORES:-2}" finish > "$work/flow.log" 2>&1 \
  || { tail -40 "$work/flow.log"; echo "flow: the stock flow failed (log: $work/flow.log)"; exit 1; }
echo "flow: finished; reports under $work/reports, logs under $work/logs"
