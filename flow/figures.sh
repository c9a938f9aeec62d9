#!/usr/bin/env bash
# Prints the flow's figures from its final reports, or nothing and exit 1.
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
reports=$project/build/flow/reports/sky130hd/sar_controller/base
logs=$project/build/flow/logs/sky130hd/sar_controller/base
slack_report=$reports/6_corner_slack.rpt
drc_report=$reports/5_route_drc.rpt
route_log=$logs/5_2_route.log

fail() {
  echo "flow-figures: $*" >&2
  exit 1
}

# REPORTS PRESENT AND CURRENT
for report in "$slack_report" "$drc_report" "$route_log"; do
  [ -f "$report" ] || fail "missing $report"
  for input in rtl/sar_controller.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl; do
    [ "$report" -nt "$project/$input" ] || fail "$report is older than $input"
  done
done

# SLACK
# One line for each check and corner, and both corners must be there.
worst() {
  awk -v check="$1" '
    $1 == check && $2 ~ /^(slow|fast)$/ && $3 ~ /^-?[0-9]+(\.[0-9]+)?$/ {
      seen[$2] = 1
      if (!found || $3 + 0 < low + 0) low = $3
      found = 1
    }
    END {
      if (!seen["slow"] || !seen["fast"]) exit 1
      print low
    }' "$slack_report"
}
setup=$(worst setup) || fail "no setup slack for both corners in $slack_report"
hold=$(worst hold) || fail "no hold slack for both corners in $slack_report"

# ROUTE VIOLATIONS
# The last count in the log belongs to the final route, and the report that
# the same route wrote must agree with it.
violations=$(grep -o 'Number of violations = [0-9]*' "$route_log" | tail -n 1 | awk '{print $NF}')
[ -n "$violations" ] || fail "no violation count in $route_log"
listed=$(grep -c 'violation type' "$drc_report" || true)
[ "$listed" = "$violations" ] || fail "$drc_report lists $listed violations, the route log $violations"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
