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

# REPORTS ON THE ROUTED DESIGN
# The stock final report covers only the slow and fast corners, so the routed
# design is read again with the tt Liberty for its area and power, and at the
# Liberty corner of each converter corner for the clock-to-output delays that
# the converter bench applies.
report() {
  local name=$1 script=$2
  shift 2
  if ! env "$@" RESULTS_DIR="$work/results/$base" \
      openroad -no_init -exit "$project/flow/$script" > "$work/logs/$base/$name.log" 2>&1; then
    tail -n 30 "$work/logs/$base/$name.log" >&2
    echo "flow: $name failed, see build/flow/logs/$base/$name.log" >&2
    exit 1
  fi
}

if [ $# -eq 0 ]; then
  base=sky130hd/sar_controller/base
  lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
  report 6_typical typical.tcl TYPICAL_LIB="$lib/sky130_fd_sc_hd__tt_025C_1v80.lib" \
    REPORTS_DIR="$work/reports/$base"
  for liberty in tt_025C_1v80 ss_n40C_1v60 ff_100C_1v95; do
    report "6_output_delay_$liberty" output_delay.tcl DELAY_LIB="$lib/sky130_fd_sc_hd__$liberty.lib" \
      DELAY_REPORT="$work/reports/$base/6_output_delay_$liberty.rpt"
  done
fi
