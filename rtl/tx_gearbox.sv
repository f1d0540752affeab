// TX gearbox of one lane: the serializer takes the low half of the TX word
// register in the first clk_ser cycle of a word and the high half in the
// second. The word and its scrambler mask are both registers on clk_word and
// the half selects are registers on clk_ser, so each output is one XOR and one
// mux after flops and the word leaves on the clk_word edge that loads it.
module tx_gearbox (
  input  logic        clk_word,
  input  logic        clk_ser,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic [15:0] mask,
  output logic [7:0]  half
);

  // word_toggle flips on every clk_word edge and seen follows it one clk_ser
  // cycle later, so they are equal just before the first half of each word.
  // Every lane slice keeps its own chain, so no select flop drives the output
  // muxes of other lanes.
  logic word_toggle;
  logic seen;
  logic first_half;
  logic second_half;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) word_toggle <= 1'b0;
    else word_toggle <= ~word_toggle;

  always_ff @(posedge clk_ser or negedge rst_n)
    if (!rst_n) begin
      seen <= 1'b0;
      first_half <= 1'b0;
      second_half <= 1'b0;
    end else begin
      seen <= word_toggle;
      first_half <= ~(word_toggle ^ seen);
      second_half <= word_toggle ^ seen;
    end

  assign half = {8{first_half}} & (word[7:0] ^ mask[7:0])
              | {8{second_half}} & (word[15:8] ^ mask[15:8]);

endmodule
