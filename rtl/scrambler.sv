// Additive scrambler x^23 + x^21 + x^16 + x^8 + x^5 + x^2 + 1, 16 bits a cycle
module scrambler (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic        advance,
  input  logic [22:0] seed,
  output logic [15:0] mask
);

  // state[j] is bit n - 23 + j; s[n] = s[n-2] ^ s[n-5] ^ s[n-8] ^ s[n-16] ^ s[n-21] ^ s[n-23]
  logic [22:0] state;

  // Each mask bit is a fixed XOR of state bits. The rows are worked out at
  // elaboration, so that synthesis builds a balanced tree for every bit
  // rather than the 16-deep chain of the bit-by-bit recurrence.
  function automatic logic [16*23-1:0] mask_rows();
    logic [39*23-1:0] stream;
    stream = '0;
    for (int j = 0; j < 23; j++) stream[23*j +: 23] = 23'd1 << j;
    for (int i = 0; i < 16; i++)
      stream[23*(23 + i) +: 23] = stream[23*(21 + i) +: 23] ^ stream[23*(18 + i) +: 23]
                                ^ stream[23*(15 + i) +: 23] ^ stream[23*(7 + i) +: 23]
                                ^ stream[23*(2 + i) +: 23] ^ stream[23*i +: 23];
    return stream[39*23-1 : 23*23];
  endfunction

  localparam logic [16*23-1:0] ROWS = mask_rows();

  always_comb
    for (int i = 0; i < 16; i++) mask[i] = ^(state & ROWS[23*i +: 23]);

  always_ff @(posedge clk)
    if (!rst_n || load) state <= seed;
    else if (advance) state <= {mask, state[22:16]};

endmodule
