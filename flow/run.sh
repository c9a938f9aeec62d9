#!/usr/bin/env bash
# Runs the stock ORFS flow on the controller, with every output under build/flow.
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
work=$project/build/flow
mkdir -p "$work"

# Yosys's abc writes its scratch files under TMPDIR.
export TMPDIR=/tmp
cores=${NUM_CORES:-$(nproc)}

# A whole run starts from nothing, because the stock flow does not follow
# its config or its hooks.
if [ $# -eq 0 ]; then
  rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
fi

cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES="$cores" "${@:-finish}" > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: failed, see build/flow/flow.log" >&2
  exit 1
fi

# TYPICAL CORNER
# The stock final report covers only the slow and fast corners, so the routed
# design is read again with the tt Liberty for its area and power.
if [ $# -eq 0 ]; then
  base=sky130hd/sar_controller/base
  if ! TYPICAL_LIB="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
      RESULTS_DIR="$work/results/$base" REPORTS_DIR="$work/reports/$base" \
      openroad -no_init -exit "$project/flow/typical.tcl" > "$work/logs/$base/6_typical.log" 2>&1; then
    tail -n 30 "$work/logs/$base/6_typical.log" >&2
    echo "flow: typical corner report failed, see build/flow/logs/$base/6_typical.log" >&2
    exit 1
  fi
fi
