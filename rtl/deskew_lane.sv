// A lane's share of the deskew: its delay code, the code it drives during a
// sweep, its error flags at the code being swept, and one entry of the ring
// of lane records, which takes the entry of the slice above it every cycle
module deskew_lane
  import khodie_pkg::*;
(
  input  logic           clk,
  input  logic           rst_n,
  input  logic           code_load,
  input  logic [5:0]     load_value,
  input  logic           sweep_start,
  input  logic           sweep_lane,
  input  logic           sweeping,
  input  logic           error_clear,
  input  logic           error_window,
  input  logic           result,
  input  logic           error_seen,
  input  logic [5:0]     sweep_code,
  input  deskew_record_t record_in,
  output deskew_record_t record,
  output logic [5:0]     code,
  output logic [5:0]     dly_code,
  output logic           swept,
  output logic           code_passed,
  output logic           passed
);

  // the ring takes no reset; the deskew marks every lane written from reset
  always_ff @(posedge clk) record <= record_in;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) code <= RESET_CODE;
    else if (code_load) code <= load_value;

  assign dly_code = sweeping && swept ? sweep_code : code;

  // Sweep flags: errors seen at the code being counted, whether that code
  // passed, kept for the run update, and whether any code has passed.
  logic lane_error;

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

endmodule
