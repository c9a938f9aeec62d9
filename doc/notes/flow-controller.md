# Controller implementation flow

The controller (rtl/sar_controller.sv, top sar_controller) is taken to a routed layout by the stock OpenROAD-flow-scripts flow for sky130hd, with the gcd design as the pattern. flow/run.sh runs the installed flow from build/flow with flow/config.mk as the design config, so every result, report and log stays under build/flow and nothing of the installed flow is copied. Yosys reads the SystemVerilog with its built-in slang frontend and synthesises with `-noabc`.

`make flow` runs the whole flow and `make -s flow-figures` prints its figures. A stamp (build/flow/flow.done) starts a fresh run from an empty folder whenever the RTL or any file under flow/ changes, because the stock flow follows neither its config nor its hooks.

## Timing setup

The flow times the slow and fast Liberty corners of sky130_fd_sc_hd in one session (CORNERS = slow fast).

| Corner | Liberty |
|---|---|
| slow | ss_100C_1v60 |
| fast | ff_n40C_1v95 |

Derates of 5 % (0.95 early, 1.05 late) apply to cells and nets. The port budgets count from the mean clock arrival at the registers (at_mean_arrival of the sign-off SDC helpers), so they are only right once the clock tree exists. Timing repair during clock tree synthesis is therefore skipped, and the post-CTS hook (flow/post_cts.tcl) sets the tree as built, reads the SDC again, repairs setup and hold (margins 0.05 ns and 0.1 ns) and legalises. The SDC path is passed as CONTROLLER_SDC because the flow unsets SDC_FILE by then.

| Constraint | Value | Reason |
|---|---|---|
| clk | 9.615 ns | inverted converter clock at 104 MHz |
| comp input delay | 5.5 ns max, 0 ns min | the latch resolves in the half period before the capturing edge, and returns to reset right after it |
| output delay | 1.0 ns max, 0 ns min | kit buffers and bridges behind every output |
| output load | 5 fF | |
| input driver | sky130_fd_sc_hd__buf_2 | |
| rst_n | 5 ns max delay, no hold check | asynchronous, into the two-flop synchroniser only |

## Typical corner

The stock final report gives power only at the slow and fast corners. After a whole run, flow/run.sh therefore reads the routed design (6_final.odb, 6_final.sdc and 6_final.spef) again in OpenROAD with the tt Liberty (tt_025C_1v80, 25 C and 1.80 V), and flow/typical.tcl writes 6_typical.rpt.

- The cell area is summed over every instance of the final database except the fill cells, as report_design_area counts it, so the tap cells are included.
- The power is the total from OpenSTA at the 9.615 ns clock of the constraints, with the extracted parasitics.
- No simulation vectors are applied. comp is given 0.5 transitions a cycle (one random decision a cycle) and rst_n is held high, and OpenSTA propagates these and the clock through the netlist.

The vectorless estimate is rough for this design. It gives the step counter and the phase register no activity, and the sum registers close to one transition a cycle. The figure should be read as an estimate at the stated activity and not as a measured conversion pattern.

## Figures

A hook after the final report (flow/corner_slack.tcl) writes the worst setup and hold slack of each corner, with the extracted parasitics, to 6_corner_slack.rpt. flow/figures.sh takes the worse corner of each and the violation count of the last detailed-route iteration, which must agree with the route's DRC report. The setup figure includes the recovery checks of the reset tree. It then takes the area and the power from 6_typical.rpt, which must name the tt Liberty and the clock period of the constraints. A missing or stale report, a missing corner or an unparsed line makes it print nothing and exit with an error.

The figures below are from `make flow` with NUM_CORES = 3 and `make -s flow-figures` on 2026-12-24.

| Figure | Value |
|---|---|
| setup_slack_ns | 0.5254 (slow corner) |
| hold_slack_ns | 0.1757 (fast corner) |
| route_violations | 0 |
| controller_area_um2 | 30717.0 |
| controller_power_mw | 6.66 (3.91 internal, 2.75 switching) |
| cells | 3198, plus 873 tap cells |
| core area | 67515 um2, set for 40 % utilisation and 45 % used after repair |

The whole run took about 6 minutes on this machine, most of it in detailed routing, and the typical corner step about 2 seconds. NUM_CORES defaults to nproc.
