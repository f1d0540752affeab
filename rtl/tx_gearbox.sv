// TX gearbox: the serializer takes the low half of the TX word register in the
// first clk_ser cycle of a word and the high half in the second. The halves are
// picked by a mux, not a register, so the word leaves on the clk_word edge that
// loads it.
module tx_gearbox #(
  parameter int LANES = 17
) (
  input  logic                  clk_word,
  input  logic                  clk_ser,
  input  logic                  rst_n,
  input  logic [16*LANES-1:0]   word,
  output logic [8*LANES-1:0]    half
);

  // word_toggle flips on every clk_word edge and seen follows it one clk_ser
  // cycle later, so they differ exactly in the first half of each word
  logic word_toggle;
  logic seen;
  logic first_half;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) word_toggle <= 1'b0;
    else word_toggle <= ~word_toggle;

  always_ff @(posedge clk_ser or negedge rst_n)
    if (!rst_n) seen <= 1'b0;
    else seen <= word_toggle;

  assign first_half = word_toggle ^ seen;

  always_comb
    for (int lane = 0; lane < LANES; lane++)
      half[8*lane +: 8] = first_half ? word[16*lane +: 8] : word[16*lane + 8 +: 8];

endmodule
