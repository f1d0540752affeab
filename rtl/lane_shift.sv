// Shift repair of one physical lane. It sends its own logical lane, the one
// below it or nothing, and hands its logical lane's RX word from itself or
// from the physical lane above.
module lane_shift (
  input  logic        in_use,
  input  logic        shifted,
  input  logic [15:0] tx_own,
  input  logic [15:0] tx_lower,
  output logic [15:0] tx_mapped,
  input  logic [15:0] rx_own,
  input  logic [15:0] rx_upper,
  output logic [15:0] rx_logical
);

  // a lane in use and not shifted lies below the failed lane, so its logical
  // lane is its own on both sides
  assign tx_mapped = !in_use ? 16'd0 : shifted ? tx_lower : tx_own;
  assign rx_logical = in_use && !shifted ? rx_own : rx_upper;

endmodule
