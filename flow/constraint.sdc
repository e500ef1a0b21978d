# twice the fastest clock specified
create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set data_in [get_ports {we range[*] hyst[*]}]
# ready and cfg_error go to the register file, fast, dcm and hys to the macro's static pins
set data_out [get_ports {fast dcm hys[*] ready cfg_error}]

# a leaf of the converter's clock tree drives clk, register-file flip-flops the rest
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {rst_n we range[*] hyst[*]}]
set_load 0.01 $data_out

# once the tree is built, port delays count from the clock's arrival at the register that drives
# ready, which stands for every register of the block, as the register file's own tree would see it
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
  set reference [get_fanin -to [get_ports ready] -startpoints_only -flat]
  if {[llength $reference] != 1} { error "constraint.sdc: ready is driven by [llength $reference] start points, not one register" }
  set at [list -clock clk -reference_pin $reference]
} else {
  set at [list -clock clk]
}
# register-file flip-flops launch and capture: 0.1 ns at the earliest, 2 ns of the period each way at the latest
set_input_delay {*}$at -max 2.0 $data_in
set_input_delay {*}$at -min 0.1 $data_in
set_output_delay {*}$at -max 2.0 $data_out
set_output_delay {*}$at -min 0.0 $data_out

# rst_n is asynchronous and released through the two-flop synchroniser: its assertion keeps a bound, and no hold check
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
