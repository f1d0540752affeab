# Timing constraints of one lane slice on the ASAP7 cells, in ps and fF. The
# clocks, derate and lane clock crossings follow flow/constraint.sdc; the
# word-side and chain ports carry budgets that leave the top its share.

current_design lane_slice
source /opt/signoff/sdc.tcl

set word_period 1000.0
set ser_period  500.0
set lane_period 500.0

# clocks
create_clock -name clk_word    -period $word_period [get_ports clk_word]
create_clock -name clk_ser     -period $ser_period  [get_ports clk_ser]
create_clock -name rx_lane_clk -period $lane_period [get_ports rx_lane_clk]

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
if {$tree_built} {
  set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

proc khodie_registers {pattern} {
  set found [get_cells $pattern]
  if {[llength $found] == 0} {
    error "lane_slice.sdc: no register matches $pattern"
  }
  return $found
}

# lane clock crossings, as in flow/constraint.sdc
set word_clocks [get_clocks {clk_word clk_ser}]
set lane_clocks [get_clocks rx_lane_clk]
set read_bound [expr {0.5 * $word_period - 120.0 - 15.0}]
set pointer_bound [expr {0.25 * $word_period}]
set_max_delay -ignore_clock_latency $read_bound -from $lane_clocks -to $word_clocks
set_max_delay -ignore_clock_latency $pointer_bound -from $lane_clocks \
  -to [khodie_registers {*u_fifo.sample_mid*}]
set_false_path -hold -from $lane_clocks -to $word_clocks

set_max_delay -ignore_clock_latency $lane_period -from $word_clocks \
  -to [khodie_registers {*u_fifo.lane_reset[0]*}]
set_max_delay -ignore_clock_latency $lane_period -from $word_clocks -to $lane_clocks
set_false_path -hold -from $word_clocks -to $lane_clocks

# loads: tx_lane as in flow/constraint.sdc, the rest a wire into the top
set_load 1.0 [all_outputs]
set_load 2.0 [get_ports tx_lane*]

# serializer word inputs, as in flow/constraint.sdc
set load_edge [expr {0.5 * $ser_period}]
set latch_hold 20.0
set serializer_edge [at_mean_arrival clk_ser]
set_output_delay {*}$serializer_edge -max [expr {$ser_period - $load_edge}] [get_ports tx_lane*]
set_output_delay {*}$serializer_edge -min [expr {-$latch_hold}] [get_ports tx_lane*]

# deserialiser bytes, as in flow/constraint.sdc
set byte_stable 250.0
set_input_delay -clock rx_lane_clk -max $byte_stable [get_ports {rx_lane[*]}]
set_input_delay -clock rx_lane_clk -min 0.0 [get_ports {rx_lane[*]}]

# the top ties the lane number to a constant
set_false_path -from [get_ports lane*]

# Word-side and chain ports. The split: the top takes 40% of the word period
# on its side of every port that meets its logic, so such inputs arrive at
# 400 ps and such outputs leave by 600 ps. Ports wired straight to the top's
# own ports (tx_own, tx_lower, rx_data, dly_code) leave the top its port
# budget of 200 ps and 100 ps of wire, and so do read_lane and read_count,
# decodes of csr_addr. head_lane comes straight from a register of the top's
# and arrives at 200 ps. The reset comes from the top's
# synchroniser through its tree in 100 ps. The RX word is the first half of a
# path that goes on through the neighbour's shift repair to rx_data, so it
# leaves by 500 ps, when the neighbour's rx_upper arrives.
set word_edge [at_mean_arrival clk_word]
set top_share [expr {0.4 * $word_period}]
set port_share [expr {0.3 * $word_period}]
set neighbour_share [expr {0.5 * $word_period}]
set reset_tree 100.0

# each port takes one delay only, since a delay against a reference pin
# cannot be replaced once the tree is built
proc logic_side {ports} {
  set found {}
  foreach port $ports {
    set name [get_full_name $port]
    if {![regexp {^(clk_word|clk_ser|rx_lane_clk|rst_n|lane|rx_lane|tx_lane|tx_own|tx_lower|read_lane|read_count|head_lane|rx_data|dly_code|rx_word|rx_upper)(\[|$)} $name]} {
      lappend found $port
    }
  }
  return $found
}
set_input_delay {*}$word_edge $top_share [logic_side [all_inputs]]
set_output_delay {*}$word_edge $top_share [logic_side [all_outputs]]
set_input_delay {*}$word_edge $port_share [get_ports {tx_own* tx_lower* read_lane read_count}]
set_output_delay {*}$word_edge $port_share [get_ports {rx_data* dly_code*}]
set_input_delay {*}$word_edge $reset_tree [get_ports rst_n]
set_input_delay {*}$word_edge [expr {0.2 * $word_period}] [get_ports head_lane*]
set_output_delay {*}$word_edge $neighbour_share [get_ports rx_word*]
set_input_delay {*}$word_edge $neighbour_share [get_ports rx_upper*]
