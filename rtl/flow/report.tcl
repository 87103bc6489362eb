# ==============================================================================
# report.tcl    slack and power-down power of the routed logic
# ==============================================================================

set results $::env(FLOW_RESULTS)

read_liberty $::env(FLOW_LIB)
read_db      $results/6_final.odb
read_sdc     $results/6_final.sdc
read_spef    $results/6_final.spef

# timing, one corner a run
if { $::env(FLOW_MODE) == "timing" } {
    report_checks -path_delay min_max -fields {slew cap fanout} -digits 3
    puts "setup_slack_ns = [format %.3f [sta::worst_slack -max]]"
    puts "hold_slack_ns = [format %.3f [sta::worst_slack -min]]"
    exit
}

# power-down power at 50 MHz
# The activities come from the routed netlist simulated with PD high.  STA
# alone would carry the clock's activity through the gate, whose latch holds
# it off.  STA leaves out the clock net's own charge, because the host's
# driver supplies it, and it is added here to stay on the safe side.
read_vcd -scope pd_power_tb/dut $::env(FLOW_VCD)
report_power -digits 6

set volts     1.8
set frequency 50e6
set cells_w   [lindex [sta::design_power [sta::cmd_scene]] 3]
set clock_f   [[get_nets clk] capacitance [sta::cmd_scene] max]
set clock_w   [expr {$clock_f * $volts * $volts * $frequency}]
set total_uw  [expr {($cells_w + $clock_w) * 1e6}]

puts [format "# cells %.3f uW, clock net %.1f fF and %.3f uW" \
          [expr {$cells_w * 1e6}] [expr {$clock_f * 1e15}] [expr {$clock_w * 1e6}]]
puts [format "pd_power_uw = %.3f" $total_uw]
puts [format "pd_current_ua = %.3f" [expr {$total_uw / $volts}]]
