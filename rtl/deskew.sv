// Per-lane deskew. A sweep sets all 64 codes in turn on the swept lanes; at
// each code it lets the bits in flight and seven more pass, counts PRBS7 errors
// over 256 bits and keeps a pass map. Placement, once the ring has given the
// codes per UI, scans the maps for the longest passing run taken circularly
// over one UI and puts each lane at its centre c or c plus or minus one UI of
// codes, whichever has the most headroom. In traffic each lane moves to
// (E + c) times the ring count ratio, minus E, and asks for a retrain when
// that leaves the range.
module deskew
  import khodie_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,

  // sweep
  input  logic         sweep_start,
  input  logic [16:0]  sweep_lanes,
  input  logic [15:0]  codes_per_ui,
  input  logic         override,
  input  logic [84:0]  errors,
  input  logic         place_start,
  output logic         capture,
  output logic         sweep_done,
  output logic         place_done,
  output logic [16:0]  failed,

  // tracking
  input  logic         track_enable,
  input  logic         track_valid,
  input  logic [10:0]  track_count,
  input  logic [10:0]  train_count,
  input  logic [15:0]  excess_delay,
  output logic [16:0]  retrain_request,

  // codes
  input  logic         code_write,
  input  logic [4:0]   code_lane,
  input  logic [5:0]   code_value,
  output logic [101:0] lane_code,
  output logic [101:0] dly_code
);

  localparam logic [15:0] TOP_CODE = 16'd16128;  // 63.0 in 8.8
  localparam int SETTLE_CYCLES = 8;
  localparam int COUNT_CYCLES = 16;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, RESULT, SCAN, PLACE} sweep_state_t;

  sweep_state_t state;
  logic [5:0]   sweep_code;
  logic [4:0]   cycle;
  logic [4:0]   place_lane;
  logic [16:0]  lane_error;
  logic [16:0]  swept;
  logic         sweeping;
  logic [63:0]  pass_map [17];  // shift registers, code 0 in bit 0 once full
  logic [16:0]  scan_pass;

  assign sweeping = state == SETTLE || state == COUNT || state == RESULT;


  // code at which a UI past code 63 folds back: 64 - round(codes per UI)
  logic [8:0] codes_rounded;
  logic [6:0] wrap_code;
  logic       wrap_valid;

  assign codes_rounded = 9'((codes_per_ui + 16'd128) >> 8);
  assign wrap_valid = codes_rounded != 9'd0 && codes_rounded <= 9'd64;
  assign wrap_code = wrap_valid ? 7'(9'd64 - codes_rounded) : 7'd64;

  // run trackers, one per lane
  logic        in_run       [17];
  logic [5:0]  run_start    [17];
  logic [5:0]  best_start   [17];
  logic [6:0]  best_length  [17];
  logic        wrap_open    [17];
  logic        wrap_pass    [17];
  logic [5:0]  wrap_end     [17];

  logic [6:0]  run_length   [17];
  logic [5:0]  train_code   [17];
  logic [5:0]  target_code  [17];
  logic [5:0]  code         [17];

  always_comb
    for (int lane = 0; lane < 17; lane++) begin
      run_length[lane] = 7'(sweep_code) - 7'(in_run[lane] ? run_start[lane] : sweep_code) + 7'd1;
      lane_code[6*lane +: 6] = code[lane];
      dly_code[6*lane +: 6] = (sweeping && swept[lane]) ? sweep_code : code[lane];
    end

  for (genvar lane = 0; lane < 17; lane++) begin : g_map
    assign scan_pass[lane] = pass_map[lane][0];
    assign failed[lane] = pass_map[lane] == '0;
  end

  // centre placement for place_lane
  logic [6:0]  tail_length;
  logic [7:0]  wrap_length;
  logic [5:0]  chosen_start;
  logic [7:0]  chosen_length;
  logic [7:0]  twice_centre;
  logic [16:0] centre, centre_minus, centre_plus;
  logic [16:0] candidate;
  logic [15:0] headroom_minus, headroom_plus;
  logic [5:0]  placed_code;

  function automatic logic [15:0] room(input logic [16:0] position);
    if (position > 17'(TOP_CODE)) room = '0;
    else if (position < 17'(TOP_CODE) - position) room = 16'(position);
    else room = 16'(17'(TOP_CODE) - position);
  endfunction

  always_comb begin
    tail_length = 7'd64 - 7'(run_start[place_lane]);
    wrap_length = 8'(tail_length) + 8'(wrap_end[place_lane]) + 8'd1 - 8'(wrap_code);
    if (wrap_length > 8'(codes_rounded)) wrap_length = 8'(codes_rounded);
    if (wrap_valid && in_run[place_lane] && wrap_pass[place_lane]
        && wrap_length > 8'(best_length[place_lane])) begin
      chosen_start = run_start[place_lane];
      chosen_length = wrap_length;
    end else begin
      chosen_start = best_start[place_lane];
      chosen_length = 8'(best_length[place_lane]);
    end
    twice_centre = 8'({chosen_start, 1'b0}) + chosen_length - 8'd1;
    centre = 17'(twice_centre) << 7;
    centre_minus = centre - 17'(codes_per_ui);
    centre_plus = centre + 17'(codes_per_ui);
    headroom_minus = centre < 17'(codes_per_ui) ? 16'd0 : room(centre_minus);
    headroom_plus = room(centre_plus);
    candidate = centre;
    if (headroom_minus > room(candidate)) candidate = centre_minus;
    if (headroom_plus > room(candidate)) candidate = centre_plus;
    if (candidate > 17'(TOP_CODE)) placed_code = 6'd63;
    else placed_code = 6'((candidate + 17'd128) >> 8);
  end

  // sweep sequencer and trackers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      sweep_code <= '0;
      cycle <= '0;
      place_lane <= '0;
      lane_error <= '0;
      swept <= '0;
      capture <= 1'b0;
      sweep_done <= 1'b0;
      place_done <= 1'b0;
      for (int lane = 0; lane < 17; lane++) begin
        pass_map[lane] <= '0;
        in_run[lane] <= 1'b0;
        run_start[lane] <= '0;
        best_start[lane] <= '0;
        best_length[lane] <= '0;
        wrap_open[lane] <= 1'b0;
        wrap_pass[lane] <= 1'b0;
        wrap_end[lane] <= '0;
      end
    end else begin
      capture <= 1'b0;
      sweep_done <= 1'b0;
      place_done <= 1'b0;
      if (sweep_start) begin
        state <= SETTLE;
        swept <= sweep_lanes;
        sweep_code <= '0;
        cycle <= '0;
      end else if (place_start) begin
        state <= SCAN;
        sweep_code <= '0;
        for (int lane = 0; lane < 17; lane++) begin
          in_run[lane] <= 1'b0;
          best_length[lane] <= '0;
          wrap_open[lane] <= 1'b0;
          wrap_pass[lane] <= 1'b0;
        end
      end else begin
        case (state)
          SETTLE: begin
            cycle <= cycle + 5'd1;
            capture <= cycle == 5'd2;
            if (cycle == 5'(SETTLE_CYCLES - 1)) begin
              state <= COUNT;
              cycle <= '0;
              lane_error <= '0;
            end
          end

          COUNT: begin
            cycle <= cycle + 5'd1;
            for (int lane = 0; lane < 17; lane++)
              if (errors[5*lane +: 5] != 5'd0) lane_error[lane] <= 1'b1;
            if (cycle == 5'(COUNT_CYCLES - 1)) state <= RESULT;
          end

          RESULT: begin
            for (int lane = 0; lane < 17; lane++)
              if (swept[lane]) pass_map[lane] <= {!lane_error[lane], pass_map[lane][63:1]};
            cycle <= '0;
            sweep_code <= sweep_code + 6'd1;
            if (sweep_code == 6'd63) begin
              state <= IDLE;
              sweep_done <= 1'b1;
            end else state <= SETTLE;
          end

          // run trackers over the pass maps, one code a cycle; the maps rotate back
          SCAN: begin
            for (int lane = 0; lane < 17; lane++) begin
                pass_map[lane] <= {pass_map[lane][0], pass_map[lane][63:1]};
                if (scan_pass[lane]) begin
                  in_run[lane] <= 1'b1;
                  if (!in_run[lane]) run_start[lane] <= sweep_code;
                  if (run_length[lane] > best_length[lane]) begin
                    best_length[lane] <= run_length[lane];
                    best_start[lane] <= in_run[lane] ? run_start[lane] : sweep_code;
                  end
                end else in_run[lane] <= 1'b0;
                if (7'(sweep_code) == wrap_code) begin
                  wrap_pass[lane] <= scan_pass[lane];
                  wrap_open[lane] <= scan_pass[lane];
                  wrap_end[lane] <= sweep_code;
                end else if (wrap_open[lane]) begin
                  if (scan_pass[lane]) wrap_end[lane] <= sweep_code;
                  else wrap_open[lane] <= 1'b0;
                end
            end
            sweep_code <= sweep_code + 6'd1;
            if (sweep_code == 6'd63) begin
              state <= PLACE;
              place_lane <= '0;
            end
          end

          PLACE: begin
            place_lane <= place_lane + 5'd1;
            if (place_lane == 5'd16) begin
              state <= IDLE;
              place_done <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end

  // drift: target = (E + c) * count now / count at training - E, one lane at a time
  typedef enum logic [1:0] {TRACK_IDLE, TRACK_MULTIPLY, TRACK_DIVIDE, TRACK_STORE} track_state_t;

  track_state_t track_state;
  logic [4:0]   track_lane;
  logic [4:0]   step;
  logic [27:0]  product;
  logic [27:0]  multiplicand;
  logic [10:0]  multiplier;
  logic [27:0]  dividend;
  logic [10:0]  remainder;
  logic [11:0]  remainder_next;
  logic [17:0]  moved;
  logic [17:0]  moved_rounded;
  logic [2:0]   slew_cycle;

  assign remainder_next = {remainder, dividend[27]};
  assign moved = 18'(dividend) - 18'(excess_delay) + 18'd128;
  assign moved_rounded = 18'(signed'(moved) >>> 8);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      track_state <= TRACK_IDLE;
      track_lane <= '0;
      step <= '0;
      product <= '0;
      multiplicand <= '0;
      multiplier <= '0;
      dividend <= '0;
      remainder <= '0;
      slew_cycle <= '0;
      retrain_request <= '0;
      for (int lane = 0; lane < 17; lane++) begin
        train_code[lane] <= RESET_CODE;
        target_code[lane] <= RESET_CODE;
        code[lane] <= RESET_CODE;
      end
    end else begin
      slew_cycle <= slew_cycle + 3'd1;

      // one code every 8 cycles toward the target, so the clock never jumps
      if (track_enable && !override && !sweeping && slew_cycle == 3'd0)
        for (int lane = 0; lane < 17; lane++)
          if (code[lane] < target_code[lane]) code[lane] <= code[lane] + 6'd1;
          else if (code[lane] > target_code[lane]) code[lane] <= code[lane] - 6'd1;

      if (sweep_start) retrain_request <= '0;

      if (state == PLACE && !failed[place_lane] && !override) begin
        code[place_lane] <= placed_code;
        train_code[place_lane] <= placed_code;
        target_code[place_lane] <= placed_code;
      end

      if (code_write && code_lane <= 5'd16) begin
        code[code_lane] <= code_value;
        train_code[code_lane] <= code_value;
        target_code[code_lane] <= code_value;
      end

      case (track_state)
        TRACK_IDLE:
          if (track_valid && track_enable && !override && !sweeping && train_count != '0) begin
            track_state <= TRACK_MULTIPLY;
            track_lane <= '0;
            step <= '0;
            product <= '0;
            multiplicand <= 28'(excess_delay) + 28'({train_code[0], 8'd0});
            multiplier <= track_count;
          end

        TRACK_MULTIPLY: begin
          if (multiplier[0]) product <= product + multiplicand;
          multiplicand <= multiplicand << 1;
          multiplier <= multiplier >> 1;
          step <= step + 5'd1;
          if (step == 5'd10) begin
            track_state <= TRACK_DIVIDE;
            step <= '0;
            remainder <= '0;
            dividend <= multiplier[0] ? product + multiplicand : product;
          end
        end

        // restoring division; the quotient shifts in where the dividend shifts out
        TRACK_DIVIDE: begin
          step <= step + 5'd1;
          if (remainder_next >= 12'(train_count)) begin
            remainder <= 11'(remainder_next - 12'(train_count));
            dividend <= {dividend[26:0], 1'b1};
          end else begin
            remainder <= 11'(remainder_next);
            dividend <= {dividend[26:0], 1'b0};
          end
          if (step == 5'd27) track_state <= TRACK_STORE;
        end

        TRACK_STORE: begin
          if (!code_write) begin
            if (moved_rounded[17]) begin
              target_code[track_lane] <= 6'd0;
              retrain_request[track_lane] <= 1'b1;
            end else if (moved_rounded > 18'd63) begin
              target_code[track_lane] <= 6'd63;
              retrain_request[track_lane] <= 1'b1;
            end else target_code[track_lane] <= 6'(moved_rounded);
          end
          if (track_lane == 5'd16) track_state <= TRACK_IDLE;
          else begin
            track_lane <= track_lane + 5'd1;
            track_state <= TRACK_MULTIPLY;
            step <= '0;
            product <= '0;
            multiplicand <= 28'(excess_delay) + 28'({train_code[track_lane + 5'd1], 8'd0});
            multiplier <= track_count;
          end
        end

        default: ;
      endcase
    end

endmodule
