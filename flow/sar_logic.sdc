# ==============================================================================
# sar_logic.sdc    Conversion clock, derates and port delays
# ==============================================================================
current_design sar_logic

set period 416.667

# ------------------------------------------------------------------------------
# Clock and derates
# ------------------------------------------------------------------------------
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The latch is strobed on the falling edge and holds dec until its next strobe,
# so dec is timed from the falling edge with the specification's 100 ns limit
# on the decision.
set_input_delay -clock clk -clock_fall -max 100.0 [get_ports dec]
set_input_delay -clock clk -clock_fall -min 0.0   [get_ports dec]

set static_inputs [get_ports {rst_n trim_msb[*] trim_msb1[*]}]
set_input_delay  -clock clk -max [expr {0.2 * $period}] $static_inputs
set_input_delay  -clock clk -min 0.0                    $static_inputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                    [all_outputs]
