# Timing, placement and power of the routed logic at one corner
# (openroad -no_init -exit final.tcl, with FINAL_* in the environment)

set results $::env(FINAL_RESULTS)
set report [open $::env(FINAL_REPORT) w]

foreach lib $::env(FINAL_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(FINAL_SDC)

# The specification's 5 % derate is set here again, so a constraint file that lost
# it can't pass.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]

puts $report "corner: $::env(FINAL_CORNER)"
puts $report "time unit: [sta::unit_scale_abbrev_suffix time]"

# slack
puts $report [format "worst setup slack: %.3f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts $report [format "worst hold slack: %.3f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
puts $report "setup violating endpoints: [sta::endpoint_violation_count max]"
puts $report "hold violating endpoints: [sta::endpoint_violation_count min]"

# placement
# check_placement writes its markers only when it fails, and then stops with DPL-0033.
set markers [file rootname $::env(FINAL_REPORT)]_placement.json
file delete $markers
if {[catch {check_placement -verbose -report_file_name $markers} message]} {
  puts $report "placement check: failed, markers in [file tail $markers]"
} else {
  puts $report "placement check: clean"
}

close $report

# Power from the workload's activity, in the locked window and over the whole run. The
# simulation was zero-delay, so glitches are left out.
if {[info exists ::env(FINAL_WORKLOAD)]} {
  set report_file $::env(FINAL_REPORT)

  # report_power takes a clock pin's activity from its SDC clock and never from the VCD.
  # FB's clock is its 570 ps bound, far from the 2 ns it runs at in lock, so it is removed
  # and FB's tree takes the simulated activity. CKL's clock is the simulation's own (2 ns, 50 %).
  delete_clock [get_clocks fb]
  foreach {name vcd} [list locked locked.vcd "whole run" whole.vcd] {
    read_vcd -scope $::env(FINAL_VCD_SCOPE) $::env(FINAL_WORKLOAD)/$vcd
    set report [open $report_file a]
    puts $report "activity: $name"
    puts $report "source: $vcd, zero-delay simulation of the routed netlist, glitches left out"
    close $report
    report_activity_annotation -report_unannotated >> $report_file
    report_power >> $report_file
  }
}
