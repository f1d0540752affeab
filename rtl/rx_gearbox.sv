// RX gearbox 8:16 with bit slip 0..15 and the descrambler XOR ahead of the RX
// word register. Slip s takes the newest 16 - s bits of the FIFO word and the
// last s bits of the word before it.
module rx_gearbox (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic [3:0]  slip,
  input  logic [15:0] mask,
  output logic [15:0] rx_word
);

  logic [15:0] previous;
  logic [31:0] window;
  logic [15:0] slipped;

  assign window = {word, previous};
  assign slipped = window[5'd16 - 5'(slip) +: 16];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      previous <= '0;
      rx_word <= '0;
    end else begin
      previous <= word;
      rx_word <= slipped ^ mask;
    end

endmodule
