// Unit bench: deskew centring on synthetic eyes against a reference, drift
// tracking, then placement on random and edge-case maps against a model of
// the earlier placement, which scanned a stored 64-code pass map. The engine
// runs with the 17 lanes' shares of the deskew chained as in the top.
`timescale 1ps / 1fs
module deskew_tb;
  import khodie_pkg::*;

  localparam int UI_CODES = 44;                   // codes per UI given to the deskew
  localparam logic [15:0] EXCESS = 16'd10240;     // 40.0 codes

  logic         clk = 1'b0;
  logic         rst_n = 1'b0;
  logic         sweep_start = 1'b0;
  logic         place_start = 1'b0;
  logic [16:0]  error_seen;
  logic         capture, sweep_done, place_done;
  logic [16:0]  failed;
  logic [16:0]  sweep_lanes = 17'h1FFFF;
  logic [15:0]  codes_per_ui = 16'(UI_CODES * 256);
  logic         track_enable = 1'b1;
  logic         track_valid = 1'b0;
  logic [10:0]  track_count = 11'd460;
  logic [16:0]  retrain_request;
  logic         code_write = 1'b0;
  logic [4:0]   code_lane = '0;
  logic [5:0]   code_value = '0;
  logic [101:0] lane_code, dly_code;
  logic [5:0]   sweep_code;
  logic         sweeping, error_clear, error_window, result;
  logic [16:0]  lane_passed;
  logic         place_write, slew_up, slew_down;
  logic [5:0]   placed_code;
  logic [4:0]   head_lane;
  logic [101:0] head_codes;
  logic [67:0]  head_flags;
  logic [5:0]   head_code;
  logic [3:0]   head_flag;
  deskew_record_t ring [18];
  int           checks = 0;
  int           failures = 0;

  deskew u_deskew (
    .clk, .rst_n, .sweep_start, .codes_per_ui,
    .override(1'b0), .lane_passed, .place_start, .capture, .sweep_done, .place_done, .failed,
    .track_enable, .track_valid, .track_count, .train_count(11'd460), .excess_delay(EXCESS),
    .retrain_request, .code_write, .place_write, .placed_code, .slew_up, .slew_down, .sweep_code,
    .sweeping, .error_clear, .error_window, .result, .head(head_lane), .head_code, .head_flags(head_flag),
    .head_record(ring[0]), .tail_record(ring[17]));

  for (genvar lane = 0; lane < 17; lane++) begin : g_lane
    deskew_lane u_lane (
      .clk, .rst_n, .lane(5'(lane)), .head_lane, .code_write, .code_lane, .code_value, .place_write,
      .placed_code, .slew_up, .slew_down, .sweep_start, .sweep_lane(sweep_lanes[lane]), .sweeping,
      .error_clear, .error_window, .result, .error_seen(error_seen[lane]), .sweep_code,
      .record_in(ring[lane + 1]), .record(ring[lane]), .code(lane_code[6*lane +: 6]),
      .dly_code(dly_code[6*lane +: 6]), .passed(lane_passed[lane]), .head_code(head_codes[6*lane +: 6]),
      .head_flags(head_flags[4*lane +: 4]));
  end

  always_comb begin
    head_code = '0;
    head_flag = '0;
    for (int lane = 0; lane < 17; lane++) begin
      head_code |= head_codes[6*lane +: 6];
      head_flag |= head_flags[4*lane +: 4];
    end
  end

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

  // pass maps of the random part, code 0 in bit 0
  logic [63:0] map [17];
  bit          use_maps = 1'b0;

  always_comb
    for (int lane = 0; lane < 17; lane++)
      if (use_maps) error_seen[lane] = !map[lane][dly_code[6*lane +: 6]];
      else error_seen[lane] = !passes(lane, int'(dly_code[6*lane +: 6]));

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


  // Earlier placement, step by step: runs scanned over the whole map from code
  // 0, and a run open at code 63 joined with the run from code 64 - U, where U
  // is the codes per UI rounded. -1 for a map with no passing code.
  function automatic int room_of(input longint position);
    if (position > 16128) return 0;
    if (position < 16128 - position) return int'(position);
    return int'(16128 - position);
  endfunction

  function automatic int earlier_code(input logic [63:0] pass_map, input int ui);
    int  rounded, wrap_code, run_start, best_start, best_length, wrap_end, length;
    int  chosen_start, chosen_length, twice_centre, headroom_minus, headroom_plus;
    bit  wrap_valid, in_run, wrap_open, wrap_pass;
    longint centre, minus, plus, candidate;
    rounded = ((ui + 128) % 65536) / 256;
    wrap_valid = rounded != 0 && rounded <= 64;
    wrap_code = wrap_valid ? 64 - rounded : 64;
    in_run = 0;
    run_start = 0;
    best_start = 0;
    best_length = 0;
    wrap_open = 0;
    wrap_pass = 0;
    wrap_end = 0;
    for (int code = 0; code < 64; code++) begin
      if (pass_map[code]) begin
        length = in_run ? code - run_start + 1 : 1;
        if (length > best_length) begin
          best_length = length;
          best_start = in_run ? run_start : code;
        end
        if (!in_run) run_start = code;
        in_run = 1;
      end else in_run = 0;
      if (code == wrap_code) begin
        wrap_pass = pass_map[code];
        wrap_open = pass_map[code];
        wrap_end = code;
      end else if (wrap_open) begin
        if (pass_map[code]) wrap_end = code;
        else wrap_open = 0;
      end
    end
    if (best_length == 0) return -1;
    length = (64 - run_start + wrap_end + 1 - wrap_code) % 256;
    if (length > rounded) length = rounded;
    if (wrap_valid && in_run && wrap_pass && length > best_length) begin
      chosen_start = run_start;
      chosen_length = length;
    end else begin
      chosen_start = best_start;
      chosen_length = best_length;
    end
    twice_centre = (2 * chosen_start + chosen_length - 1) % 256;
    centre = longint'(twice_centre) * 128;
    minus = (centre - ui + 131072) % 131072;
    plus = (centre + ui) % 131072;
    headroom_minus = centre < ui ? 0 : room_of(minus);
    headroom_plus = room_of(plus);
    candidate = centre;
    if (headroom_minus > room_of(candidate)) candidate = minus;
    if (headroom_plus > room_of(candidate)) candidate = plus;
    if (candidate > 16128) return 63;
    return int'((candidate + 128) / 256) % 64;
  endfunction

  // fixed-seed xorshift, so every simulator draws the same maps
  int unsigned seed = 32'h2545F491;

  function automatic int unsigned draw(input int unsigned span);
    seed ^= seed << 13;
    seed ^= seed >> 17;
    seed ^= seed << 5;
    return seed % span;
  endfunction

  // a map that repeats every ui codes: one or two passing windows over the UI,
  // or random phases
  function automatic logic [63:0] repeating_map(input int ui);
    logic [63:0] result;
    bit   phase [64];
    int   kind, start, length;
    for (int p = 0; p < 64; p++) phase[p] = 0;
    kind = int'(draw(4));
    if (kind == 3)
      for (int p = 0; p < ui; p++) phase[p] = draw(3) != 0;
    else
      for (int window = 0; window < (kind == 2 ? 2 : 1); window++) begin
        start = int'(draw(ui));
        length = int'(draw(ui + 1));
        for (int p = 0; p < length; p++) phase[(start + p) % ui] = 1;
      end
    for (int code = 0; code < 64; code++) result[code] = phase[code % ui];
    return result;
  endfunction

  // the edges: none, all, one code at either end or at the UI boundary, runs
  // touching code 0 or code 63 or both, a run one code short of the UI
  function automatic logic [63:0] edge_map(input int index, input int ui);
    logic [63:0] result;
    int phase_low, phase_high;
    result = '0;
    phase_low = index % 3;
    phase_high = ui - 1 - (index / 3) % 3;
    case (index % 8)
      0: result = '0;
      1: result = '1;
      2: for (int code = 0; code < 64; code++) result[code] = code % ui == 0;
      3: for (int code = 0; code < 64; code++) result[code] = code % ui == ui - 1;
      4: for (int code = 0; code < 64; code++) result[code] = code % ui <= phase_low || code % ui >= phase_high;
      5: for (int code = 0; code < 64; code++) result[code] = code % ui != phase_low;
      6: for (int code = 0; code < 64; code++) result[code] = code % ui >= phase_low && code % ui <= phase_high;
      default: for (int code = 0; code < 64; code++) result[code] = code % ui >= ui / 2;
    endcase
    return result;
  endfunction

  logic [63:0] swept_map [17];
  int          code_before [17];
  int          placed;
  int          mismatches;
  int          compared;
  int          other_ui;
  int          ui;
  int          train [17];
  int          counts [6] = '{300, 390, 446, 460, 471, 540};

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

    // placement on maps that repeat with the rounded codes per UI, as a
    // sampled eye does, on edge cases, and on unrelated random maps where no
    // UI joins code 63 to any other code (U = 64 or U out of range). A new
    // codes per UI comes with a sweep of every lane; the partial sweeps that
    // follow it leave the other lanes' runs from the earlier sweep.
    use_maps = 1'b1;
    mismatches = 0;
    compared = 0;
    for (int round = 0; round < 72; round++) begin
      case (round % 6)
        0: ui = 38 + int'(draw(13));
        3: ui = 20 + int'(draw(45));
        4: ui = 64;
        5: ui = 65 + int'(draw(40));
        default: ;
      endcase
      if (round % 6 == 5 && round % 12 == 5) codes_per_ui = 16'(draw(128));
      else if (round % 6 != 1 && round % 6 != 2) codes_per_ui = 16'(ui * 256 - 128 + int'(draw(256)));
      sweep_lanes = round % 6 == 1 || round % 6 == 2 ? 17'(draw(32'h20000)) : 17'h1FFFF;
      for (int lane = 0; lane < 17; lane++) begin
        if (round % 6 == 2 || (round % 6 == 4 && lane < 8)) map[lane] = edge_map(round + lane, ui);
        else if (round % 6 >= 4) map[lane] = {draw(32'hFFFFFFFF), draw(32'hFFFFFFFF)} & {draw(32'hFFFFFFFF), draw(32'hFFFFFFFF)} | {64{lane[0]}} & {draw(32'hFFFFFFFF), draw(32'hFFFFFFFF)};
        else map[lane] = repeating_map(ui);
        if (sweep_lanes[lane]) swept_map[lane] = map[lane];
        code_before[lane] = int'(lane_code[6*lane +: 6]);
      end
      @(negedge clk);
      sweep_start = 1'b1;
      @(negedge clk);
      sweep_start = 1'b0;
      @(posedge sweep_done);
      @(negedge clk);
      for (int lane = 0; lane < 17; lane++)
        if (failed[lane] != (swept_map[lane] == '0)) begin
          mismatches++;
          $display("round_%0d_lane_%0d_failed = %b against map %h", round, lane, failed[lane], swept_map[lane]);
        end
      place_start = 1'b1;
      @(negedge clk);
      place_start = 1'b0;
      @(posedge place_done);
      @(negedge clk);
      for (int lane = 0; lane < 17; lane++) begin
        expected[lane] = earlier_code(swept_map[lane], int'(codes_per_ui));
        if (expected[lane] < 0) expected[lane] = code_before[lane];
        placed = int'(lane_code[6*lane +: 6]);
        compared++;
        if (placed != expected[lane]) begin
          mismatches++;
          $display("round_%0d_lane_%0d_code = %0d against %0d, map %h, codes per UI %0d", round, lane, placed,
                   expected[lane], swept_map[lane], codes_per_ui);
        end
      end
    end
    $display("maps_compared = %0d", compared);
    check("maps_match_earlier_placement", mismatches == 0 && compared == 72 * 17);

    // unrelated random maps with U inside the range: placement joins the run
    // at code 63 with the run from code 0 one UI on, where the earlier one
    // read the run from code 64 - U, so the two can differ; counted only
    other_ui = 0;
    for (int round = 0; round < 4; round++) begin
      ui = 40 + int'(draw(10));
      codes_per_ui = 16'(ui * 256);
      sweep_lanes = 17'h1FFFF;
      for (int lane = 0; lane < 17; lane++) begin
        map[lane] = {draw(32'hFFFFFFFF), draw(32'hFFFFFFFF)} | {draw(32'hFFFFFFFF), draw(32'hFFFFFFFF)};
        map[lane][0] = 1'b1;
        map[lane][63] = 1'b1;
      end
      @(negedge clk);
      sweep_start = 1'b1;
      @(negedge clk);
      sweep_start = 1'b0;
      @(posedge sweep_done);
      @(negedge clk);
      place_start = 1'b1;
      @(negedge clk);
      place_start = 1'b0;
      @(posedge place_done);
      @(negedge clk);
      for (int lane = 0; lane < 17; lane++)
        if (int'(lane_code[6*lane +: 6]) != earlier_code(map[lane], int'(codes_per_ui))) other_ui++;
    end
    $display("unrelated_maps_placed_apart = %0d of %0d", other_ui, 4 * 17);

    // drift targets over a span of ring counts, from the codes just placed
    for (int lane = 0; lane < 17; lane++) train[lane] = int'(lane_code[6*lane +: 6]);
    wrong = 0;
    foreach (counts[index]) begin
      pulse_track(counts[index]);
      repeat (2000) @(negedge clk);
      for (int lane = 0; lane < 17; lane++) begin
        target = reference_target(train[lane], counts[index], 460);
        if (target < 0) target = 0;
        if (target > 63) target = 63;
        if (int'(lane_code[6*lane +: 6]) != target) begin
          wrong++;
          $display("count_%0d_lane_%0d_drift_code = %0d against %0d", counts[index], lane, lane_code[6*lane +: 6], target);
        end
      end
    end
    check("drift_span_matches_reference", wrong == 0);

    // a sweep, or tracking turned off, drops a tracking pass in progress:
    // no request is raised and no target moves afterwards
    pulse_track(300);
    repeat (2000) @(negedge clk);
    @(negedge clk);
    track_count = 11'd2047;
    track_valid = 1'b1;
    @(negedge clk);
    track_valid = 1'b0;
    repeat (300) @(negedge clk);
    sweep_start = 1'b1;
    @(negedge clk);
    sweep_start = 1'b0;
    @(posedge sweep_done);
    repeat (3000) @(negedge clk);
    check("sweep_stops_tracking", retrain_request == '0 && int'(lane_code[101:96]) != 63);

    track_count = 11'd2047;
    track_valid = 1'b1;
    @(negedge clk);
    track_valid = 1'b0;
    repeat (300) @(negedge clk);
    track_enable = 1'b0;
    @(negedge clk);
    track_enable = 1'b1;
    repeat (3000) @(negedge clk);
    check("tracking_off_stops_tracking", int'(lane_code[101:96]) != 63 && !retrain_request[16]);

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end = deskew");
    $finish;
  end
endmodule
