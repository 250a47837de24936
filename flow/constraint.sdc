# kulamp_seq constraints

set period 62.5
set io_delay [expr {$period * 0.2}]

# Clock at 16 MHz
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drive and load the pins
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk en rst_n}]
set_load 0.02 [get_ports ready]

# Time ready at the controller
set_output_delay -max $io_delay -clock clk [get_ports ready]
set_output_delay -min 0 -clock clk [get_ports ready]

# Bound the spread of the clear and cut its hold check, because en and rst_n
# are asynchronous. The two-flop chain catches their release, and every later
# register keeps its cleared value until the chain has passed it on.
set_input_delay 0 -clock clk [get_ports {en rst_n}]
set_max_delay 5 -from [get_ports {en rst_n}] -ignore_clock_latency
set_false_path -hold -from [get_ports {en rst_n}]
