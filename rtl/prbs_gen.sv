// PRBS7 (x^7 + x^6 + 1), 16 bits a cycle, bit 0 first on the wire
module prbs_gen #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  output logic [15:0] word
);

  // state[j] is bit n - 7 + j of the stream
  logic [6:0] state;

  function automatic logic [15:0] next_bits(input logic [6:0] last);
    logic [22:0] stream;
    stream = {16'd0, last};
    for (int i = 0; i < 16; i++) stream[7 + i] = stream[i + 1] ^ stream[i];
    next_bits = stream[22:7];
  endfunction

  assign word = next_bits(state);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) state <= SEED;
    else if (enable) state <= word[15:9];

endmodule
