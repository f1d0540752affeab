// PRBS7 (x^7 + x^6 + 1), 16 bits a cycle, bit 0 first on the wire
module prbs_gen (
  input  logic        clk,
  input  logic        load,
  input  logic        enable,
  input  logic [6:0]  seed,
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

  // The seed comes from a port, so it is loaded synchronously; an
  // asynchronous reset to a port value would not map onto a plain flop.
  always_ff @(posedge clk)
    if (load) state <= seed;
    else if (enable) state <= word[15:9];

endmodule
