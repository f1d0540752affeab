// RX gearbox 8:16 with bit slip 0..15 and the descrambler XOR. Slip s takes
// the newest 16 - s bits of the FIFO word and the last s bits of the word
// before it. The FIFO word is registered as it arrives and the slip and the
// XOR follow that register, so the lane clock crossing ends at the FIFO's read
// mux. The RX word is then valid in the same cycle as from a register behind
// the slip, with no cycle added to the latency.
module rx_gearbox (
  input  logic        clk,
  input  logic [15:0] word,
  input  logic [3:0]  slip,
  input  logic [15:0] mask,
  output logic [15:0] rx_word
);

  logic [15:0] current;
  logic [15:0] previous;
  logic [3:0]  fine_select;
  logic [3:0]  coarse_select;
  logic [31:0] window;
  logic [27:0] fine;
  logic [15:0] slipped;

  // Data and one-hot copies of the slip's two halves, no reset: rx_data is
  // gated by rx_valid. A new slip applies one cycle after the framing step
  // sets it, and the slip search skips the word after each step.
  always_ff @(posedge clk) begin
    current <= word;
    previous <= current;
    fine_select <= 4'd1 << slip[1:0];
    coarse_select <= 4'd1 << slip[3:2];
  end

  assign window = {current, previous};

  // Slip s = 4a + b reads window bit 16 - s + i for bit i, in two AND-OR
  // steps of four: fine[m] is window bit m + 4 - b, and bit i is fine bit
  // i + 12 - 4a. One step of sixteen mapped to a third more cells.
  always_comb begin
    for (int index = 0; index < 28; index++) begin
      fine[index] = 1'b0;
      for (int step = 0; step < 4; step++)
        fine[index] = fine[index] | (fine_select[step] & window[index + 4 - step]);
    end
    slipped = '0;
    for (int step = 0; step < 4; step++)
      slipped = slipped | ({16{coarse_select[step]}} & fine[12 - 4*step +: 16]);
  end

  assign rx_word = slipped ^ mask;

endmodule
