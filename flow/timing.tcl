# One corner of the routed block in OpenSTA: every endpoint each way, then power with the data at rest

set ::clock_tree_built 1
read_liberty $::env(HULDO_LIB)
read_verilog $::env(HULDO_NETLIST)
link_design huldo_cal
read_spef $::env(HULDO_SPEF)
read_sdc $::env(HULDO_SDC)
set_propagated_clock [all_clocks]

proc section {title} {
  set report [open $::env(HULDO_REPORT) a]
  puts $report "== $title"
  close $report
}

close [open $::env(HULDO_REPORT) w]
section "library [file tail $::env(HULDO_LIB)]"

# anything printed here leaves the slack incomplete
section checks
check_setup -verbose >> $::env(HULDO_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(HULDO_REPORT)

foreach {check delay} {setup max hold min} {
  section $check
  report_checks -path_delay $delay -format end -digits 4 -group_path_count 1000 -endpoint_path_count 1 >> $::env(HULDO_REPORT)
  report_worst_slack -$delay -digits 4 >> $::env(HULDO_REPORT)
}

# After READY only the clock moves: cmp_en stays low, so the comparator is never strobed.
set_power_activity -input -activity 0
section "power, clock [expr {1000.0 / [get_property [get_clocks clk] period]}] MHz, data inputs at rest"
report_power -digits 6 >> $::env(HULDO_REPORT)
