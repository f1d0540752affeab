// Package channel at the victim's RX pad: its own pulse and two crosstalk pulses as FIR taps
module channel_model;
  timeunit 1ps;
  timeprecision 1fs;
  import khodie_model_pkg::*;
  /* verilator no_inline_module */

  localparam int ROWS = 9;
  localparam int TAIL_POINTS = BYTE_SPAN - 2 * STEPS_PER_CYCLE;

  // last four bytes of each source, newest first; the fourth only gives the
  // victim's third byte the two bits before it
  logic [7:0] history [0:2][0:3];
  real        history_swing [0:2][0:2];

  real pad_mv [0:STEPS_PER_CYCLE-1];

  function automatic void reset();
    for (int source = 0; source < 3; source++)
      for (int age = 0; age < 4; age++) begin
        history[source][age] = 8'h00;
        if (age < 3) history_swing[source][age] = 0.0;
      end
  endfunction

  initial reset();

  // Pad voltage less vmid on the cycle's 128 grid points, bit 0 of these
  // bytes launched at the first. Each source and byte age adds one row of
  // the byte table; bytes two cycles old reach only the first TAIL_POINTS.
  function automatic void step(input logic [7:0] victim, input real victim_swing, input logic [7:0] aggressor1,
                               input real aggressor1_swing, input logic [7:0] aggressor2,
                               input real aggressor2_swing);
    real weight [0:ROWS-1];
    int unsigned start [0:ROWS-1];
    real sum;
    for (int source = 0; source < 3; source++) begin
      history[source][3] = history[source][2];
      history[source][2] = history[source][1];
      history[source][1] = history[source][0];
      history_swing[source][2] = history_swing[source][1];
      history_swing[source][1] = history_swing[source][0];
    end
    history[0][0] = victim;
    history[1][0] = aggressor1;
    history[2][0] = aggressor2;
    history_swing[0][0] = victim_swing;
    history_swing[1][0] = aggressor1_swing;
    history_swing[2][0] = aggressor2_swing;

    for (int source = 0; source < 3; source++)
      for (int age = 0; age < 3; age++) begin
        weight[3 * age + source] = history_swing[source][age];
        start[3 * age + source] = byte_row(source, {history[source][age + 1][6], history[source][age + 1][7],
                                                    history[source][age]}) + age * STEPS_PER_CYCLE;
      end

    // Unsigned counters compile to plain compares in Verilator.
    for (int unsigned point = 0; point < STEPS_PER_CYCLE; point++) begin
      sum = 0.0;
      for (int row = 0; row < 6; row++) sum += weight[row] * byte_response[start[row] + point];
      if (point < TAIL_POINTS)
        for (int row = 6; row < ROWS; row++) sum += weight[row] * byte_response[start[row] + point];
      pad_mv[point] = sum;
    end
  endfunction
endmodule
