# Timing constraints of khodie_logic on the ASAP7 cells, in ps and fF.
# Once the clock trees are built (::clock_tree_built set to 1 by the flow's
# post-tree step and by the routed-design timing), clocks are propagated and
# the budgets of the ports that face the word clocks count from the mean clock
# arrival at the registers.

current_design khodie_logic
source /opt/signoff/sdc.tcl

set word_period 1000.0
set ser_period  500.0
set lane_period 500.0
set ring_period 500.0

# clocks
# clk_word and clk_ser come from one source with rising edges together; the
# flow balances their trees (flow/post_cts.tcl)
create_clock -name clk_word -period $word_period [get_ports clk_word]
create_clock -name clk_ser  -period $ser_period  [get_ports clk_ser]
for {set lane 0} {$lane < 17} {incr lane} {
  create_clock -name rx_lane_clk_$lane -period $lane_period [get_ports "rx_lane_clk\[$lane\]"]
}
create_clock -name ring_clk -period $ring_period [get_ports ring_clk]

set tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]
if {$tree_built} {
  set_propagated_clock [all_clocks]
}

# on-chip variation on cells and nets, carried into every stage's SDC
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Fails at once when a register named below is missing, because an exception
# whose pins match nothing is dropped with only a warning.
proc khodie_registers {pattern} {
  set found [get_cells $pattern]
  if {[llength $found] == 0} {
    error "constraint.sdc: no register matches $pattern"
  }
  return $found
}

# lane clock crossings
# When the FIFO captures its pointer, every byte that a word register reads
# is at least half a word old. The capture is taken once, at framing, and the
# bytes then come later as the clock lane drifts and as the lane clock's tree
# grows, which -ignore_clock_latency hides. The drift budget is a byte's write
# time at a fixed code (TX latency, clock path to the even sampler clock, rck2
# delay) in the model's parameter sets at wire 1. Against tt it is up to
# 116.5 ps later at ss_hot and 71.2 ps earlier at ff_cold, taken up to 120 ps
# (benches/fifo_bound.py). The tree spread is the stated insertion's, 40 ps at
# WC less 25 ps at BC. Reads get 500 - 120 - 15 = 365 ps from the lane clock's
# register to the word register.
# The Gray write pointer's first synchroniser stage (sample_mid) keeps a
# quarter word, which holds its bits within one lane clock period of each
# other.
set word_clocks [get_clocks {clk_word clk_ser}]
set lane_clocks [get_clocks rx_lane_clk_*]
set read_bound [expr {0.5 * $word_period - 120.0 - 15.0}]
set pointer_bound [expr {0.25 * $word_period}]
set_max_delay -ignore_clock_latency $read_bound -from $lane_clocks -to $word_clocks
set_max_delay -ignore_clock_latency $pointer_bound -from $lane_clocks \
  -to [khodie_registers {*u_fifo.sample_mid*}]
set_false_path -hold -from $lane_clocks -to $word_clocks

# The lane reset synchroniser's first stage (lane_reset) takes rst_n's word
# clock release asynchronously.
set_max_delay -ignore_clock_latency $lane_period -from $word_clocks \
  -to [khodie_registers {*u_fifo.lane_reset[0]*}]
set_max_delay -ignore_clock_latency $lane_period -from $word_clocks -to $lane_clocks
set_false_path -hold -from $word_clocks -to $lane_clocks

# ring_clk is data to the ring meter's first synchroniser stage (ring_sync)
set_max_delay -ignore_clock_latency $ring_period -from [get_clocks ring_clk] \
  -to [khodie_registers {*u_ring_meter.ring_sync[0]*}]
set_max_delay -ignore_clock_latency $ring_period -from [get_clocks ring_clk] -to $word_clocks
set_false_path -hold -from [get_clocks ring_clk] -to $word_clocks

# loads
# tx_lane drives one tx_mux2 input pair of the serializer (four or five fins
# of gate) and its route; the other outputs go to registers of the die.
set_load 2.0 [get_ports tx_lane*]
set_load 1.0 [get_ports {rx_data* rx_valid csr_rdata* status* tx_zcode* tx_clk_zcode* dly_code* ring_en ring_code*}]

# serializer word inputs
# The serializer's 2 GHz muxes pass d0 from the clk_ser falling edge, where
# the model takes each word, and close their d1 latches on the rising edge
# that launches the next word. A word must therefore reach the ports by the
# falling edge half a period after its launch, and hold for 20 ps past the
# rising edge. The clk_ser tree's insertion delay moves the serializer's
# edges with it, so it belongs in tx_latency_ps.
set load_edge [expr {0.5 * $ser_period}]
set latch_hold 20.0
set serializer_edge [at_mean_arrival clk_ser]
set_output_delay {*}$serializer_edge -max [expr {$ser_period - $load_edge}] [get_ports tx_lane*]
set_output_delay {*}$serializer_edge -min [expr {-$latch_hold}] [get_ports tx_lane*]

# deserialiser words
# Every q of rx_deser comes from a latch that opens on the rck2 rising edge,
# so a byte changes no earlier than that edge, and the lane decks read each
# byte 250 ps after it. rck2 and the bytes reach the ports side by side, so
# the budget counts from the lane clock's own port.
set byte_stable 250.0
for {set lane 0} {$lane < 17} {incr lane} {
  set bits {}
  for {set bit 0} {$bit < 8} {incr bit} { lappend bits "rx_lane\[[expr {8 * $lane + $bit}]\]" }
  set_input_delay -clock rx_lane_clk_$lane -max $byte_stable [get_ports $bits]
  set_input_delay -clock rx_lane_clk_$lane -min 0.0 [get_ports $bits]
}

# register-side ports
# A fifth of the word period on each side, from the word clock's mean arrival.
set word_edge [at_mean_arrival clk_word]
set io_budget [expr {0.2 * $word_period}]
set_input_delay {*}$word_edge $io_budget [get_ports {rst_n tx_data* csr_addr* csr_wdata* csr_we}]
set_output_delay {*}$word_edge $io_budget \
  [get_ports {rx_data* rx_valid csr_rdata* status* tx_zcode* tx_clk_zcode* dly_code* ring_en ring_code*}]
