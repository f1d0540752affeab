// Unit bench: PRBS7 generator and self-synchronising checker against a bit-serial x^7 + x^6 + 1
module prbs_check_tb;
  localparam logic [6:0] SEED = 7'h5A;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] word = '0;
  logic [15:0] generated;
  logic [4:0]  errors;
  int          checks = 0;
  int          failures = 0;

  prbs_gen u_gen (.clk, .load(!rst_n), .enable(1'b1), .seed(SEED), .word(generated));
  prbs_check u_check (.clk, .word, .errors);

  always #500 clk = ~clk;

  task automatic check(input string name, input bit pass);
    checks++;
    if (!pass) failures++;
    $display("check_%s = %s", name, pass ? "pass" : "fail");
  endtask

  // serial reference: s[n] = s[n-6] ^ s[n-7]
  logic [6:0] serial;

  function automatic logic next_bit();
    logic value;
    value = serial[5] ^ serial[6];
    serial = {serial[5:0], value};
    return value;
  endfunction

  function automatic logic [15:0] serial_word();
    logic [15:0] value;
    for (int i = 0; i < 16; i++) value[i] = next_bit();
    return value;
  endfunction

  // The checker gives a word's count three rising edges after the word is
  // driven, so each word carries the number of the total it counts towards
  // (0 for none), and the checks are made once the last count is in.
  localparam int CLEAN = 1, SINGLE = 2, ZEROS = 3, ONES = 4, RECOVERY = 5;

  int window = 0;
  int word_window [2] = '{0, 0};
  int totals [6] = '{0, 0, 0, 0, 0, 0};

  always @(posedge clk) begin
    #1;
    if (word_window[1] != 0) totals[word_window[1]] += errors;
    word_window[1] = word_window[0];
    word_window[0] = window;
  end

  task automatic send(input logic [15:0] value, input int total_index);
    @(negedge clk);
    word = value;
    window = total_index;
  endtask

  int mismatches;

  initial begin
    #1200 rst_n = 1'b1;
    #100;

    // generator: its first 32 words continue the seed as the serial register does
    // the generator keeps the oldest bit in state[0], the serial register the newest
    for (int j = 0; j < 7; j++) serial[j] = SEED[6 - j];
    mismatches = 0;
    for (int index = 0; index < 32; index++) begin
      if (generated !== serial_word()) mismatches++;
      @(negedge clk);
    end
    check("generator_matches_serial", mismatches == 0);

    // clean PRBS7 from an arbitrary phase: errors only while the history fills
    serial = 7'h13;
    send(serial_word(), 0);
    for (int index = 0; index < 64; index++) send(serial_word(), CLEAN);

    // one flipped bit breaks three checks: its own and the two that look back at it
    send(serial_word() ^ 16'h0100, SINGLE);
    send(serial_word(), SINGLE);
    send(serial_word(), SINGLE);

    // all zeros: every bit counts, because the history holds only zeros
    send(16'h0000, 0);
    for (int index = 0; index < 8; index++) send(16'h0000, ZEROS);

    // all ones: every bit breaks the polynomial
    send(16'hFFFF, 0);
    for (int index = 0; index < 8; index++) send(16'hFFFF, ONES);

    // back to PRBS7: clean again after the history refills
    send(serial_word(), 0);
    send(serial_word(), 0);
    for (int index = 0; index < 16; index++) send(serial_word(), RECOVERY);
    send(serial_word(), 0);
    repeat (4) @(posedge clk);
    #2;

    check("clean_prbs_no_errors", totals[CLEAN] == 0);
    check("single_error_counts_three", totals[SINGLE] == 3);
    check("all_zeros_count_every_bit", totals[ZEROS] == 8 * 16);
    check("all_ones_count_every_bit", totals[ONES] == 8 * 16);
    check("recovers_after_fault", totals[RECOVERY] == 0);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end = prbs_check");
    $finish;
  end
endmodule
