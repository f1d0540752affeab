// Unit bench: scrambler against a bit-serial x^23 + x^21 + x^16 + x^8 + x^5 + x^2 + 1
module scrambler_tb;
  localparam logic [22:0] SEED = 23'h5D31C7;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        load = 1'b1;
  logic        advance = 1'b0;
  logic [15:0] mask;
  int          checks = 0;
  int          failures = 0;

  scrambler u_scrambler (.clk, .rst_n, .load, .advance, .seed(SEED), .mask);

  always #500 clk = ~clk;

  task automatic check(input string name, input bit pass);
    checks++;
    if (!pass) failures++;
    $display("check_%s = %s", name, pass ? "pass" : "fail");
  endtask

  // serial reference: stream[n] = stream[n-2] ^ stream[n-5] ^ stream[n-8]
  // ^ stream[n-16] ^ stream[n-21] ^ stream[n-23], started from the seed bits
  bit stream [$];

  function automatic void reference_reset();
    stream = {};
    for (int j = 0; j < 23; j++) stream.push_back(SEED[j]);
  endfunction

  function automatic logic [15:0] reference_word();
    logic [15:0] value;
    int n;
    for (int i = 0; i < 16; i++) begin
      n = stream.size();
      stream.push_back(stream[n-2] ^ stream[n-5] ^ stream[n-8] ^ stream[n-16] ^ stream[n-21] ^ stream[n-23]);
      value[i] = stream[n];
    end
    return value;
  endfunction

  int mismatches;
  int ones;
  logic [15:0] first;
  logic [15:0] held;

  initial begin
    #1200 rst_n = 1'b1;
    reference_reset();

    // 256 words from the seed, one a cycle
    @(negedge clk);
    load = 1'b0;
    advance = 1'b1;
    mismatches = 0;
    ones = 0;
    for (int index = 0; index < 256; index++) begin
      if (index == 0) first = mask;
      if (mask !== reference_word()) mismatches++;
      ones += $countones(mask);
      @(negedge clk);
    end
    check("matches_serial_reference", mismatches == 0);
    check("balanced_output", ones > 256 * 8 * 9 / 10 && ones < 256 * 8 * 11 / 10);

    // without advance the mask holds
    advance = 1'b0;
    held = mask;
    repeat (3) @(negedge clk);
    check("holds_without_advance", mask === held);

    // load restarts the sequence at the seed
    load = 1'b1;
    @(negedge clk);
    load = 1'b0;
    check("load_restarts", mask === first);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end = scrambler");
    $finish;
  end
endmodule
