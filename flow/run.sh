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
