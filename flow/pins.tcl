# ANALOG SIDE
set analog {fb near_high near_low track_high track_low en osc_en osc_start preset presetb cp_en track_en}
foreach i {0 1 2 3 4} { lappend analog "band\[$i\]" }
foreach i {0 1} { lappend analog "div_sel\[$i\]" }
set_io_pin_constraint -region right:* -pin_names $analog

# REGISTER BUS
set bus {bus_write}
foreach i {0 1 2} { lappend bus "bus_addr\[$i\]" }
foreach i {0 1 2 3 4 5 6 7} { lappend bus "bus_wdata\[$i\]" "bus_rdata\[$i\]" }
set_io_pin_constraint -region left:* -pin_names $bus

# REFERENCE AND RESET
set_io_pin_constraint -region bottom:* -pin_names {ref_clk rst_n}
