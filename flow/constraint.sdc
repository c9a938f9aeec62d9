source /opt/signoff/sdc.tcl

current_design sar_controller

# CLOCK
# clk is the converter clock inverted at 104 MHz, every register on its rising edge
create_clock -name clk -period 9.615 [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT ELECTRICAL
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# PORT BUDGETS
set outside [at_mean_arrival clk]

# The latch resolves in the half period before the capturing edge, so comp is
# budgeted to arrive 5.5 ns after the preceding edge (4.1 ns before capture).
# It can return to the reset level right after the capturing edge.
set_input_delay {*}$outside -max 5.5 [get_ports comp]
set_input_delay {*}$outside -min 0.0 [get_ports comp]

# kit buffers and bridges behind every output
set_output_delay {*}$outside -max 1.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# DAC OUTPUTS
# The converter holds its preamp outputs equalised until a fixed delay after
# the edge (clock_gen's latch hold), so every DAC line must arrive well
# inside it. The bound counts from the clock port. The lines feed no
# register, so they carry no hold bound and get no hold buffers.
set_output_delay -clock clk -max [expr {9.615 - 2.8}] [get_ports {lower_p[*] lower_n[*]}]
set_false_path -hold -to [get_ports {lower_p[*] lower_n[*]}]

# ASYNCHRONOUS RESET
# rst_n reaches only the clear pins of the two-flop synchroniser, which takes
# care of its release. The bound keeps the wire from the pin short.
set_max_delay -ignore_clock_latency 5.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
