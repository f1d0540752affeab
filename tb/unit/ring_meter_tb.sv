// Unit bench: ring meter counts, its count window, codes per UI, faults and
// the tracking count
`timescale 1ps / 1fs
module ring_meter_tb;
  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        ring_clk = 1'b0;
  logic        start = 1'b0;
  logic        track_enable = 1'b0;
  logic        ring_en;
  logic [5:0]  ring_code;
  logic        done, fault;
  logic [10:0] count0, count63, track_count;
  logic [15:0] codes_per_ui;
  logic        track_valid;
  int          checks = 0;
  int          failures = 0;

  ring_meter u_meter (.clk, .rst_n, .ring_clk, .start, .track_enable, .ring_en, .ring_code, .done,
                      .fault, .count0, .count63, .codes_per_ui, .track_count, .track_valid);

  always #500 clk = ~clk;

  // ring loop periods at codes 0 and 63; ring_clk is the loop divided by 8
  real period0_ps = 278.3;
  real period63_ps = 457.1;
  bit  ring_alive = 1'b1;
  bit  ring_locked = 1'b0;

  always begin
    if (ring_en === 1'b1 && ring_alive && !ring_locked)
      #(4.0 * (ring_code == 6'd63 ? period63_ps : period0_ps)) ring_clk = ~ring_clk;
    else #100;
  end

  // while locked, for the window check, ring_clk runs at 8 clk cycles a
  // period in step with clk
  logic [2:0] ring_phase = '0;

  always @(negedge clk) begin
    ring_phase <= ring_phase + 3'd1;
    if (ring_locked) ring_clk <= ring_phase[2];
  end

  task automatic check(input string name, input bit pass);
    checks++;
    if (!pass) failures++;
    $display("check_%s = %s", name, pass ? "pass" : "fail");
  endtask

  task automatic measure();
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    @(posedge done);
    @(negedge clk);
  endtask

  // counts over 1,024 ns of a clock 8 times the loop period
  function automatic int expected_count(input real period_ps);
    return $rtoi(1024000.0 / (8.0 * period_ps));
  endfunction

  longint numerator;
  real    truth;
  real    measured;
  bit     tracked = 1'b0;
  int     formula_wrong = 0;
  int     window_wrong = 0;
  int     quotient;

  // loop periods for the formula over a span of counts: the delay line's
  // range, a small spread that saturates the result, and the fewest counts
  // that are not a fault
  real    spans [6][2] = '{'{278.3, 457.1}, '{250.0, 420.0}, '{310.0, 520.0}, '{300.0, 301.5},
                           '{300.0, 330.0}, '{3900.0, 7000.0}};

  initial begin
    #2500 rst_n = 1'b1;

    // typical ring: counts within one edge, the ratio exactly as the formula
    measure();
    $display("count0 = %0d", count0);
    $display("count63 = %0d", count63);
    check("count0", !fault && count0 >= expected_count(period0_ps) - 1 && count0 <= expected_count(period0_ps) + 1);
    check("count63", count63 >= expected_count(period63_ps) - 1 && count63 <= expected_count(period63_ps) + 1);
    numerator = 63 * longint'(count0) * longint'(count63);
    check("codes_per_ui_formula", codes_per_ui == 16'(numerator / (4 * (count0 - count63))));
    truth = 62.5 * 126.0 / (period63_ps - period0_ps);
    measured = codes_per_ui / 256.0;
    $display("codes_per_ui = %0.3f", measured);
    $display("codes_per_ui_true = %0.3f", truth);
    check("codes_per_ui_within_1_percent", measured > 0.99 * truth && measured < 1.01 * truth);
    check("ring_off_after", ring_en === 1'b0);

    // A window of exactly 1,024 cycles holds 128 periods of an 8-cycle
    // ring_clk whatever its phase, where 1,023 or 1,025 cycles give 127 or
    // 129 at some phase. Equal counts are a ring fault, which ends the
    // measurement as early as a good one.
    ring_locked = 1'b1;
    for (int phase = 0; phase < 8; phase++) begin
      while (ring_phase != 3'(phase)) @(negedge clk);
      measure();
      if (count0 != 11'd128 || count63 != 11'd128) begin
        window_wrong++;
        $display("window_phase_%0d_counts = %0d %0d", phase, count0, count63);
      end
    end
    ring_locked = 1'b0;
    check("count_window_1024_cycles", window_wrong == 0);

    // a ring that speeds up with the code is a fault, so is one that stops
    period0_ps = 457.1;
    period63_ps = 278.3;
    measure();
    check("swapped_ring_fault", fault);
    period0_ps = 278.3;
    period63_ps = 457.1;
    ring_alive = 1'b0;
    measure();
    check("dead_ring_fault", fault);
    ring_alive = 1'b1;
    measure();
    check("fault_clears", !fault);

    // the arithmetic against the formula at other counts
    foreach (spans[index]) begin
      period0_ps = spans[index][0];
      period63_ps = spans[index][1];
      measure();
      quotient = int'(63 * longint'(count0) * longint'(count63) / (4 * (count0 - count63)));
      if (fault || codes_per_ui != (quotient > 65535 ? 16'hFFFF : 16'(quotient))) begin
        formula_wrong++;
        $display("codes_per_ui_at_%0d_%0d = %0d against %0d", count0, count63, codes_per_ui, quotient);
      end
    end
    check("codes_per_ui_formula_span", formula_wrong == 0);
    period0_ps = 278.3;
    period63_ps = 457.1;

    // tracking: code 63 once every 4,096 cycles, here with the loop 8% slower
    period63_ps = 1.08 * 457.1;
    track_enable = 1'b1;
    fork
      begin
        @(posedge track_valid);
        tracked = 1'b1;
      end
      #6000000;
    join_any
    disable fork;
    @(negedge clk);
    $display("track_count = %0d", track_count);
    check("track_count", tracked && track_count >= expected_count(period63_ps) - 1
                         && track_count <= expected_count(period63_ps) + 1);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end = ring_meter");
    $finish;
  end
endmodule
