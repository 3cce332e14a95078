# Times in ps and loads in fF, as in the kit's Liberty
current_design control_logic

# CLOCKS
set period 4000                                     ;# 250 MHz reference

create_clock -name ref_clk -period $period [get_ports ref_clk]

# fb is the divided ring, at the reference's rate once locked and asynchronous to it
create_clock -name fb -period $period [get_ports fb]

set_clock_uncertainty -setup 50 [all_clocks]
set_clock_uncertainty -hold 20 [all_clocks]

# DERATES
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# PORT GROUPS
set flags [get_ports {near_high near_low}]
set bus_in [get_ports {bus_write bus_addr[*] bus_wdata[*]}]
set bus_out [get_ports {bus_rdata[*]}]
set controls [get_ports {en osc_en osc_start preset presetb cp_en track_en div_sel[*] band[*]}]
set ends [get_ports {track_high track_low}]

# DRIVERS AND LOADS
set_driving_cell -lib_cell BUFx4_ASAP7_75t_R -pin Y [get_ports {ref_clk fb}]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [get_ports rst_n]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $flags
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $bus_in
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $ends

# Gates load about 0.125 fF a fin (kit INVx1, six fins, 0.75 fF at tt) and each wire 1 fF. A control
# drives up to 13 fins, and the bus a longer wire to its host. Each band bit drives the NMOS switches
# of its weight in all eight bank nodes (8 x 11 x 2^k fins) and the ring's own inverter.
set_load 4 $bus_out
set_load 3 [get_ports {en osc_en osc_start preset presetb cp_en track_en div_sel[*]}]
set_load 13 [get_ports {band[0]}]
set_load 24 [get_ports {band[1]}]
set_load 46 [get_ports {band[2]}]
set_load 90 [get_ports {band[3]}]
set_load 178 [get_ports {band[4]}]

# INPUT AND OUTPUT BUDGETS
# The edge comparators latch on the reference, and their flags arrive within a quarter period.
set_input_delay -clock ref_clk -max 1000 $flags
set_input_delay -clock ref_clk -min 0 $flags

set_input_delay -clock ref_clk -max 1500 $bus_in
set_input_delay -clock ref_clk -min 0 $bus_in
set_output_delay -clock ref_clk -max 1500 $bus_out
set_output_delay -clock ref_clk -min 0 $bus_out

# Nothing clocks the analog controls at their far end. They must settle a quarter period after the edge.
set_output_delay -clock ref_clk -max 1000 $controls
set_output_delay -clock ref_clk -min 0 $controls

# ASYNCHRONOUS PATHS
# Exception: rst_n is asynchronous and reaches only the clear pins of the two reset synchronisers,
# whose release is resynchronised. Its removal check is dropped and its recovery path keeps a bound,
# which replaces the timing against ref_clk that the input delay alone would give.
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_max_delay 1000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Exception: the Gray count into its first sampling flop is the only path from fb to ref_clk. Its bits
# must land well inside one feedback period (1.8 ns at the fastest band of the search) so that a sample
# reads one count or the next, so the data path is bounded instead of timed between the clocks.
set_max_delay 1000 -ignore_clock_latency -from [get_clocks fb] -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks fb] -to [get_clocks ref_clk]

# Exception: the slow path's end flags come from free-running comparators and reach only the first flops
# of their two-flop synchronisers, so they are bounded like rst_n instead of timed against ref_clk.
set_input_delay -clock ref_clk 0 $ends
set_max_delay 1000 -ignore_clock_latency -from $ends
set_false_path -hold -from $ends
