# worst slack and power at each corner, and the constraints as timed
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
    puts $report "corner $corner"
    puts $report "worst slack max [format %.4f [worst_slack -max -corner $corner]]"
    puts $report "worst slack min [format %.4f [worst_slack -min -corner $corner]]"
    puts $report "total power [format %.6e [lindex [sta::design_power [sta::find_scene $corner]] 3]]"
}
close $report

write_sdc $::env(REPORTS_DIR)/6_final_constraints.sdc
