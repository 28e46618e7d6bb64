source /opt/signoff/sdc.tcl

# The flow reads a copy of this file, so the budget is found from the original's folder.
set sdc_folder [file dirname [expr {[info exists ::env(MITE_SDC)] ? $::env(MITE_SDC) : [file normalize [info script]]}]]
source [file join $sdc_folder .. rtl serializer_budget.tcl]

# CLOCKS
set clk2g_period 500  ;# ps and fF, as in the kit's Liberty
create_clock -name clk2g -period $clk2g_period [get_ports clk2g]

# Created on the divider's own register, clk500 crashes the clock tree builder, so it starts
# at the clk500 port buffer behind the register.
create_generated_clock -name clk500 -source [get_ports clk2g] -divide_by 4 [get_pins u_serializer.u_clk500_port/Y]
set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

set_clock_uncertainty -setup 10 [all_clocks]
set_clock_uncertainty -hold 5 [all_clocks]

# DERATES
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# DRIVERS AND LOADS
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell BUFx2_ASAP7_75t_L -pin Y $inputs
set_driving_cell -lib_cell BUFx4f_ASAP7_75t_L -pin Y [get_ports clk2g]
set_load 4 [all_outputs]

# PORT BUDGETS
set slow [at_mean_arrival clk500]

# rst_n is asserted at any time and released through a two-flop synchroniser in each clock
# domain, which it clears. Its arrival at both flops of each synchroniser is bounded to one
# clk2g period, and it has no hold check, since its release is resynchronised.
set_input_delay 0 -clock clk2g [get_ports rst_n]
set_max_delay -ignore_clock_latency $clk2g_period -from [get_ports rst_n] -to [get_cells *reset_sync_q*]
set_false_path -hold -from [get_ports rst_n] -to [get_cells *reset_sync_q*]

set controls [get_ports {driver_enable deemph_code[*] term_code[*] cal_enable comp_swap}]
set_output_delay {*}$slow -max 800 $controls
set_output_delay {*}$slow -min 0 $controls

# The host and the comparator are clocked from the clk500 port, which runs ahead of the logic's
# registers by the root buffer and the tree, so their ports count from the clock at that port.
set port_clock $slow
if {$tree_built} { set port_clock [list -clock clk500 -reference_pin [get_ports clk500]] }
set port_inputs [get_ports {addr[*] wdata[*] we words_in[*] comp_out}]
set_input_delay {*}$port_clock -max 800 $port_inputs
set_input_delay {*}$port_clock -min 0 $port_inputs
set_output_delay {*}$port_clock -max 800 [get_ports {rdata[*]}]
set_output_delay {*}$port_clock -min 0 [get_ports {rdata[*]}]

# The d ports count from the clk2g pin, where the retimers' budget is set, not from a register
# behind the tree. The high nibble leaves on the falling edge and is held until the next one.
set pin [list -clock clk2g -reference_pin [get_ports clk2g]]
set d_rising [get_ports {d[0] d[1] d[2] d[3]}]
set d_falling [get_ports {d[4] d[5] d[6] d[7]}]
set_output_delay {*}$pin -max [expr {$clk2g_period - $d_change_latest_ps}] $d_rising
set_output_delay {*}$pin -min [expr {-$d_change_earliest_ps}] $d_rising
set_output_delay {*}$pin -clock_fall -max [expr {$clk2g_period - $d_change_latest_ps}] $d_falling
set_output_delay {*}$pin -clock_fall -min [expr {-$d_change_earliest_ps}] $d_falling
