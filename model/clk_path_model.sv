// Forwarded clock path of one lane: sampler clock edges by code, and rck2 from rx_clkdiv
module clk_path_model (
  input int  phase,      // rx_clkdiv start phase, 0 to 3
  input real start_ps    // lane clock held off this long after the first edge
);
  timeunit 1ps;
  timeprecision 1fs;
  import khodie_model_pkg::*;
  /* verilator no_inline_module */

  int  edges = 0;  // forwarded clock edges received
  real enable_ps = 0.0;

  // Sampler clock edges for a clock launch at launch_ps: even on clk, odd on clkb.
  task automatic edge_times(input int code, input real launch_ps, output real even_ps, output real odd_ps);
    real mean;
    real spacing;
    if (code < 0 || code >= CODES) $fatal(1, "clk_path_model: code %0d out of range", code);
    mean = clock_mean_ps(code);
    spacing = clock_spacing_ps(code);
    even_ps = launch_ps + mean - 0.5 * spacing;
    odd_ps = launch_ps + mean + 0.5 * spacing;
  endtask

  // Position of this edge in its word, 0 to 3. The word's last edge comes
  // capture_edges before an edge that raises rck2, as in rx_deser.
  function automatic int word_position(input int capture_edges);
    return ((edges - phase + capture_edges + 3) % 4 + 4) % 4;
  endfunction

  // What the divider does at this edge; even_real_ps is its even edge in
  // simulation time. Every fourth edge from the start phase raises rck2
  // and the edge two later lowers it, rck2_delay_ps after the edge. Edges
  // before the lane clock's start are not enabled.
  task automatic divide(input real even_real_ps, output int action, output real action_ps, output bit enabled);
    int position;
    if (phase < 0 || phase > 3) $fatal(1, "clk_path_model: rx_clkdiv phase %0d out of range", phase);
    if (edges == 0) enable_ps = even_real_ps + rck2_delay_ps + start_ps;
    position = ((edges - phase) % 4 + 4) % 4;
    action_ps = even_real_ps + rck2_delay_ps;
    action = position == 0 ? DIVIDER_RISE : position == 2 ? DIVIDER_FALL : DIVIDER_NONE;
    enabled = action_ps >= enable_ps - 0.001;
    edges++;
  endtask
endmodule
