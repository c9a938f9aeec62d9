#!/usr/bin/env bash
# Prints the flow's figures from its final reports, or nothing and exit 1.
set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
reports=$project/build/flow/reports/sky130hd/sar_controller/base
logs=$project/build/flow/logs/sky130hd/sar_controller/base
slack_report=$reports/6_corner_slack.rpt
drc_report=$reports/5_route_drc.rpt
typical_report=$reports/6_typical.rpt
route_log=$logs/5_2_route.log

fail() {
  echo "flow-figures: $*" >&2
  exit 1
}

# REPORTS PRESENT AND CURRENT
delay_reports=$(for liberty in tt_025C_1v80 ss_n40C_1v60 ff_100C_1v95; do echo "$reports/6_output_delay_$liberty.rpt"; done)
for report in "$slack_report" "$drc_report" "$route_log" "$typical_report" $delay_reports; do
  [ -f "$report" ] || fail "missing $report"
  for input in rtl/sar_controller.sv flow/config.mk flow/constraint.sdc flow/post_cts.tcl flow/typical.tcl \
      flow/output_delay.tcl; do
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

# TYPICAL CORNER
# Each value must appear exactly once, at the tt Liberty and the constraint's clock.
typical() {
  awk -v key="$1" '
    $1 == key && NF == 2 { count++; value = $2 }
    END {
      if (count != 1) exit 1
      print value
    }' "$typical_report"
}
liberty=$(typical liberty) || fail "no Liberty named in $typical_report"
[ "$liberty" = sky130_fd_sc_hd__tt_025C_1v80.lib ] || fail "$typical_report is at $liberty, not tt 25 C 1.80 V"
constraint=$(awk '$1 == "create_clock" { for (i = 2; i < NF; i++) if ($i == "-period") print $(i + 1) }' \
  "$project/flow/constraint.sdc")
period=$(typical clock_period_ns) || fail "no clock period in $typical_report"
awk -v a="$period" -v b="$constraint" 'BEGIN { exit !(b != "" && a == b + 0) }' \
  || fail "$typical_report is at a clock period of $period ns, the constraints at ${constraint:-none}"
number='^[0-9]+(\.[0-9]+)?$'
area=$(typical cell_area_um2) && [[ $area =~ $number ]] || fail "no cell area in $typical_report"
power=$(typical total_power_mw) && [[ $power =~ $number ]] || fail "no total power in $typical_report"

# CONTROLLER DELAYS
# The converter bench must apply delays no shorter than the routed ones.
delays=$(cd "$project" && python3 -m newsar.delays check) || fail "the routed delays could not be compared with the table"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
echo "controller_area_um2 = $area"
echo "controller_power_mw = $power"
echo "$delays"
