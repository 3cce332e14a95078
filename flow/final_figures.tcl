# Worst slack at each corner and the antenna check of the final layout, with its parasitics read
set path $::env(REPORTS_DIR)/mustel_figures.rpt
set out [open $path w]

puts $out "time_unit [sta::unit_scale time]"
foreach corner $::env(CORNERS) {
    puts $out "setup $corner [sta::worst_slack -max -corner $corner]"
    puts $out "hold $corner [sta::worst_slack -min -corner $corner]"
}
puts $out "antenna_nets [check_antennas]"
puts $out "end"
close $out
