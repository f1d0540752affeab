// Unit bench: deskew centring on synthetic eyes against a reference, then drift tracking
`timescale 1ps / 1fs
module deskew_tb;
  localparam int UI_CODES = 44;                   // codes per UI given to the deskew
  localparam logic [15:0] EXCESS = 16'd10240;     // 40.0 codes

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic         sweep_start = 1'b0;
  logic         place_start = 1'b0;
  logic [84:0]  errors;
  logic         capture, sweep_done, place_done;
  logic [16:0]  failed;
  logic         track_valid = 1'b0;
  logic [10:0]  track_count = 11'd460;
  logic [16:0]  retrain_request;
  logic         code_write = 1'b0;
  logic [4:0]   code_lane = '0;
  logic [5:0]   code_value = '0;
  logic [101:0] lane_code, dly_code;
  int           checks = 0;
  int           failures = 0;

  deskew u_deskew (
    .clk, .rst_n, .sweep_start, .sweep_lanes(17'h1FFFF), .codes_per_ui(16'(UI_CODES * 256)),
    .override(1'b0), .errors, .place_start, .capture, .sweep_done, .place_done, .failed,
    .track_enable(1'b1), .track_valid, .track_count, .train_count(11'd460), .excess_delay(EXCESS),
    .retrain_request, .code_write, .code_lane, .code_value, .lane_code, .dly_code);

  always #500 clk = ~clk;

  task automatic check(input string name, input bit pass);
    checks++;
    if (!pass) failures++;
    $display("check_%s = %s", name, pass ? "pass" : "fail");
  endtask

  // passing phases of each lane: up to two windows [low, high] on 0..43, wrapping when low > high
  int low_a [17];
  int high_a [17];
  int low_b [17];
  int high_b [17];

  function automatic bit in_window(input int phase, input int low, input int high);
    if (low < 0) return 1'b0;
    if (low <= high) return phase >= low && phase <= high;
    return phase >= low || phase <= high;
  endfunction

  function automatic bit passes(input int lane, input int code);
    return in_window(code % UI_CODES, low_a[lane], high_a[lane]) || in_window(code % UI_CODES, low_b[lane], high_b[lane]);
  endfunction

  always_comb
    for (int lane = 0; lane < 17; lane++)
      errors[5*lane +: 5] = passes(lane, int'(dly_code[6*lane +: 6])) ? 5'd0 : 5'd3;

  // reference: longest circular run of passing phases, its centre moved by whole UIs
  // to the code with the most headroom, rounded half up
  function automatic int reference_code(input int lane);
    int best_length;
    int best_start;
    int length;
    real centre;
    real best_code;
    real best_room;
    real candidate;
    real room;
    best_length = 0;
    best_start = 0;
    for (int start = 0; start < UI_CODES; start++) begin
      if (!passes(lane, start) || passes(lane, (start + UI_CODES - 1) % UI_CODES)) continue;
      length = 0;
      while (length < UI_CODES && passes(lane, (start + length) % UI_CODES)) length++;
      if (length > best_length) begin
        best_length = length;
        best_start = start;
      end
    end
    if (best_length == 0) return -1;
    centre = best_start + (best_length - 1) / 2.0;
    best_room = -1.0;
    best_code = 0.0;
    for (int shift = -2; shift <= 2; shift++) begin
      candidate = centre + shift * UI_CODES;
      if (candidate < 0.0 || candidate > 63.0) continue;
      room = candidate < 63.0 - candidate ? candidate : 63.0 - candidate;
      if (room > best_room) begin
        best_room = room;
        best_code = candidate;
      end
    end
    return $rtoi($floor(best_code + 0.5));
  endfunction

  // fixed-point drift target as the logic computes it
  function automatic int reference_target(input int code, input int count_now, input int count_then);
    longint quotient;
    longint moved;
    quotient = ((longint'(EXCESS) + code * 256) * count_now) / count_then;
    moved = quotient - EXCESS + 128;
    if (moved < 0) return -1;
    return int'(moved / 256);
  endfunction

  int expected [17];
  int code_now;
  int wrong;
  int target;

  task automatic pulse_track(input int count);
    @(negedge clk);
    track_count = 11'(count);
    track_valid = 1'b1;
    @(negedge clk);
    track_valid = 1'b0;
    repeat (2000) @(negedge clk);
  endtask

  initial begin
    // eyes: plain, wrapping, near the start, dead, two runs in both orders
    for (int lane = 0; lane < 17; lane++) begin
      low_a[lane] = 15;
      high_a[lane] = 40;
      low_b[lane] = -1;
      high_b[lane] = -1;
    end
    low_a[0] = 10; high_a[0] = 35;
    low_a[1] = 30; high_a[1] = 12;
    low_a[2] = 40; high_a[2] = 20;
    low_a[3] = -1;
    low_a[4] = 2;  high_a[4] = 28;
    low_a[5] = 5;  high_a[5] = 9;   low_b[5] = 20; high_b[5] = 38;
    low_a[6] = 5;  high_a[6] = 25;  low_b[6] = 30; high_b[6] = 35;
    low_a[7] = 43; high_a[7] = 3;

    #2500 rst_n = 1'b1;
    @(negedge clk);
    sweep_start = 1'b1;
    @(negedge clk);
    sweep_start = 1'b0;
    @(posedge sweep_done);
    @(negedge clk);
    check("dead_lane_failed", failed == 17'h00008);
    place_start = 1'b1;
    @(negedge clk);
    place_start = 1'b0;
    @(posedge place_done);
    @(negedge clk);

    wrong = 0;
    for (int lane = 0; lane < 17; lane++) begin
      if (lane == 3) continue;
      expected[lane] = reference_code(lane);
      code_now = int'(lane_code[6*lane +: 6]);
      $display("lane_%0d_code = %0d", lane, code_now);
      if (code_now != expected[lane]) begin
        wrong++;
        $display("lane_%0d_expected = %0d", lane, expected[lane]);
      end
    end
    check("centres_match_reference", wrong == 0);
    check("centre_plain", lane_code[5:0] == 6'd23);
    check("centre_wrapping", lane_code[11:6] == 6'd43);
    check("centre_moved_one_ui", lane_code[17:12] == 6'd52);

    // drift: ring 8% slower, so every code falls by (E + c) * 0.074
    code_lane = 5'd7;
    code_value = 6'd1;
    code_write = 1'b1;
    @(negedge clk);
    code_write = 1'b0;
    expected[7] = 1;
    pulse_track(426);
    wrong = 0;
    for (int lane = 0; lane < 17; lane++) begin
      if (lane == 3) continue;
      target = reference_target(expected[lane], 426, 460);
      if (target < 0) target = 0;
      if (int'(lane_code[6*lane +: 6]) != target) begin
        wrong++;
        $display("lane_%0d_drift_code = %0d against %0d", lane, lane_code[6*lane +: 6], target);
      end
    end
    check("drift_codes_match_reference", wrong == 0);
    check("drift_moves_down", lane_code[5:0] < 6'd23);
    check("drift_low_end_request", retrain_request[7] && lane_code[47:42] == 6'd0);
    check("drift_no_other_request", (retrain_request & ~17'h00088) == '0);

    // ring 8% faster than at training: a lane near the top asks too
    code_lane = 5'd8;
    code_value = 6'd62;
    code_write = 1'b1;
    @(negedge clk);
    code_write = 1'b0;
    pulse_track(497);
    check("drift_high_end_request", retrain_request[8] && lane_code[53:48] == 6'd63);
    check("drift_moves_up", lane_code[5:0] > 6'd23);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end = deskew");
    $finish;
  end
endmodule
