// A lane's share of the deskew: its delay code and the code it drives during
// a sweep, its error flags at the code being swept, and one entry of the ring
// of lane records, which takes the entry of the slice above it every cycle.
// While its lane is at the head of the ring, the lane shows the engine its
// code and flags and takes a placed code; a cycle later it takes a slew step.
module deskew_lane
  import khodie_pkg::*;
(
  input  logic           clk,
  input  logic           rst_n,
  input  logic [4:0]     lane,
  input  logic [4:0]     head_lane,

  // code writes, in order: the register port, a placed code, a slew step
  input  logic           code_write,
  input  logic [4:0]     code_lane,
  input  logic [5:0]     code_value,
  input  logic           place_write,
  input  logic [5:0]     placed_code,
  input  logic           slew_up,
  input  logic           slew_down,

  // sweep
  input  logic           sweep_start,
  input  logic           sweep_lane,
  input  logic           sweeping,
  input  logic           error_clear,
  input  logic           error_window,
  input  logic           result,
  input  logic           error_seen,
  input  logic [5:0]     sweep_code,

  // ring
  input  deskew_record_t record_in,
  output deskew_record_t record,

  output logic [5:0]     code,
  output logic [5:0]     dly_code,
  output logic           passed,
  output logic [5:0]     head_code,
  output logic [3:0]     head_flags
);

  logic at_head;
  logic left_head;
  logic written;
  logic swept;
  logic lane_error;
  logic code_passed;

  assign at_head = head_lane == lane;

  // the ring takes no reset; written is set from reset instead
  always_ff @(posedge clk) begin
    record <= record_in;
    left_head <= at_head;
  end

  // A written lane has its new code only here until it next comes round, so
  // the engine reads this code in place of the ring's training and target
  // codes meanwhile. A slew step is dropped when the write port is taken.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= RESET_CODE;
      written <= 1'b1;
    end else begin
      if (code_write) begin
        if (code_lane == lane) code <= code_value;
      end else if (place_write) begin
        if (at_head) code <= placed_code;
      end else if (left_head && slew_up) code <= code + 6'd1;
      else if (left_head && slew_down) code <= code - 6'd1;

      written <= (written && !at_head) || (code_write && code_lane == lane);
    end

  assign dly_code = sweeping && swept ? sweep_code : code;

  // Sweep flags: errors seen at the code being counted, whether that code
  // passed, kept for the run update, and whether any code has passed.
  always_ff @(posedge clk) begin
    if (sweep_start) swept <= sweep_lane;

    if (error_clear) lane_error <= 1'b0;
    else if (error_window && error_seen) lane_error <= 1'b1;

    if (result) code_passed <= swept && !lane_error;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) passed <= 1'b0;
    else if (sweep_start && sweep_lane) passed <= 1'b0;
    else if (result && swept && !lane_error) passed <= 1'b1;

  // zero unless at the head, so the engine ORs the slices' values
  assign head_code = {6{at_head}} & code;
  assign head_flags = {4{at_head}} & {written, swept, code_passed, passed};

endmodule
