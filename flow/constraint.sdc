source /opt/signoff/sdc.tcl

set clk_period 8.0

# CLOCKS
create_clock -name clk -period $clk_period [get_ports clk]

# Each lane's word clock comes from its own deserialiser at the word rate and has no phase
# relation to clk.
set word_clocks {}
foreach port [get_ports rx_word_clock*] {
  set lane 0
  regexp {\[([0-9]+)\]$} [get_full_name $port] -> lane
  create_clock -name rx_word_clock_$lane -period $clk_period $port
  lappend word_clocks rx_word_clock_$lane
}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# CROSSINGS
# Words cross into clk through each lane's FIFO behind a Gray pointer with a two-stage
# synchroniser. The groups cut every path between the clocks, and OpenSTA drops a max delay on
# the pointer under them, so the pointer's skew is not bounded here.
set groups [list -group clk]
foreach clock $word_clocks { lappend groups -group $clock }
set_clock_groups -asynchronous {*}$groups

# PORTS
set outside [at_mean_arrival clk]
set register_inputs [get_ports {reg_address[*] reg_write reg_write_data[*]}]
set_input_delay {*}$outside -max 2.0 $register_inputs
set_input_delay {*}$outside -min 0.0 $register_inputs
set_output_delay {*}$outside -max 2.0 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The deserialiser changes its word on the rising edge of the word clock, and the FIFO takes
# the word on the falling edge.
for {set lane 0} {$lane < [llength $word_clocks]} {incr lane} {
  set word {}
  for {set bit 0} {$bit < 16} {incr bit} {
    lappend word [get_ports "rx_word\[[expr {16 * $lane + $bit}]\]"]
  }
  set_input_delay -clock rx_word_clock_$lane -max 1.0 $word
  set_input_delay -clock rx_word_clock_$lane -min 0.1 $word
}

# role is a strap that holds one value while the logic runs.
set_false_path -from [get_ports role]

# rst_n and cal_compare are asynchronous, and each enters through a two-stage synchroniser.
set asynchronous_inputs [get_ports {rst_n cal_compare*}]
set_max_delay $clk_period -from $asynchronous_inputs
set_false_path -hold -from $asynchronous_inputs
