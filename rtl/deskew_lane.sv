// A lane's share of the deskew: its delay code, the code it drives during a
// sweep, and one entry of the ring of lane records, which takes the entry of
// the slice above it every cycle
module deskew_lane
  import khodie_pkg::*;
(
  input  logic           clk,
  input  logic           rst_n,
  input  logic           code_load,
  input  logic [5:0]     load_value,
  input  logic           sweep_select,
  input  logic [5:0]     sweep_code,
  input  deskew_record_t record_in,
  output deskew_record_t record,
  output logic [5:0]     code,
  output logic [5:0]     dly_code
);

  // the ring takes no reset; the deskew marks every lane written from reset
  always_ff @(posedge clk) record <= record_in;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) code <= RESET_CODE;
    else if (code_load) code <= load_value;

  assign dly_code = sweep_select ? sweep_code : code;

endmodule
