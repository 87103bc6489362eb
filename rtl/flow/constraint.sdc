# ==============================================================================
# constraint.sdc    50 MHz timing of raimatch_cal
# ==============================================================================

current_design raimatch_cal

set period 20.0

create_clock -name clk -period $period [get_ports clk]

# host and comparator ports
set_input_delay  [expr {0.2 * $period}] -clock clk [get_ports {pd speed cmp}]
set_output_delay [expr {0.2 * $period}] -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late  1.05
