// Per-lane deskew. A sweep sets all 64 codes in turn on the swept lanes; at
// each code it lets the bits in flight and seven more pass, counts PRBS7 errors
// over 256 bits and follows the passing runs. Placement, once the ring has
// given the codes per UI, takes the longest passing run circularly over one UI
// and puts each lane at its centre c or c plus or minus one UI of codes,
// whichever has the most headroom. In traffic each lane moves to
// (E + c) times the ring count ratio, minus E, and asks for a retrain when
// that leaves the range.
//
// Whatever is read one lane at a time (the runs, the codes at training and the
// target codes) sits in a 17-entry ring of lane records that turns every
// cycle. The ring runs through the lane slices, one entry a slice: each entry
// takes the one above it, the head comes out of slice 0, and this engine's new
// record goes into slice 16. The engine serves the lane at the head, so the
// run update, the placement, the code slew and the tracking store each wait
// for their lane to come round. The delay codes themselves are in the slices,
// which take a placed code or a slew step when their lane is at the head.
module deskew
  import khodie_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,

  // sweep
  input  logic         sweep_start,
  input  logic [15:0]  codes_per_ui,
  input  logic         override,
  input  logic [16:0]  lane_passed,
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
  output logic         place_write,
  output logic [5:0]   placed_code,
  output logic         slew_up,
  output logic         slew_down,
  output logic [5:0]   sweep_code,
  output logic         sweeping,
  output logic         error_clear,
  output logic         error_window,
  output logic         result,

  // ring; the slice whose lane is at the head shows its code and flags
  output logic [4:0]   head,
  input  logic [5:0]   head_code,
  input  logic [3:0]   head_flags,
  input  deskew_record_t head_record,
  output deskew_record_t tail_record
);

  localparam logic [16:0] TOP_CODE = 17'd16128;  // 63.0 in 8.8
  localparam logic [16:0] MID_CODE = 17'd8064;   // 31.5 in 8.8
  localparam int SETTLE_CYCLES = 9;
  localparam int COUNT_CYCLES = 16;

  // a lane read at the head is back at the head 17 cycles later, when its code is written
  localparam logic [4:0] PLACE_STEPS = 5'd17;

  typedef enum logic [1:0] {IDLE, SETTLE, COUNT, PLACE} sweep_state_t;

  sweep_state_t state;
  logic [4:0]   cycle;
  logic [4:0]   place_lane;
  logic [4:0]   place_step;
  logic         head_written;
  logic         head_swept;
  logic         head_code_passed;
  logic         head_passed;
  logic         place_passed;
  logic         place_go;
  logic         place_end;


  // run update after each code's result, one lane a cycle
  logic [4:0]   update_count;
  logic         updating;
  logic [5:0]   update_code;


  assign sweeping = state == SETTLE || state == COUNT;
  assign result = state == COUNT && cycle == 5'(COUNT_CYCLES);
  assign failed = ~lane_passed;
  assign error_clear = state == SETTLE && cycle == 5'(SETTLE_CYCLES - 1);
  assign error_window = state == COUNT && !result;
  assign updating = update_count != 5'd0;
  assign update_code = sweep_code - 6'd1;
  assign place_write = place_end && place_passed && !override && !code_write;


  // sweep sequencer
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      capture <= 1'b0;
      sweep_done <= 1'b0;
      place_done <= 1'b0;
    end else begin
      capture <= 1'b0;
      place_done <= 1'b0;

      // the sweep is done once the last code's runs are in
      sweep_done <= state == IDLE && update_count == 5'd1;

      if (sweep_start) state <= SETTLE;
      else if (place_start) state <= PLACE;
      else
        case (state)
          SETTLE: begin
            capture <= cycle == 5'd2;
            if (cycle == 5'(SETTLE_CYCLES - 1)) state <= COUNT;
          end

          // the last count cycle also takes the code's result
          COUNT:
            if (result) begin
              if (sweep_code == 6'd63) state <= IDLE;
              else state <= SETTLE;
            end

          PLACE:
            if (place_end && !code_write && place_lane == 5'd16) begin
              state <= IDLE;
              place_done <= 1'b1;
            end

          default: ;
        endcase
    end

  // The first lane waits for lane 0 at the head and for the last code's runs
  // to be in, and every later lane is at the head on time. A code write in
  // the cycle a lane's code is due takes the write port, so that lane is
  // placed again when it next comes round.
  assign place_go = state == PLACE && (place_step != 5'd0 || (head == place_lane && !updating));
  assign place_end = place_go && place_step == PLACE_STEPS;

  always_ff @(posedge clk)
    if (sweep_start) begin
      sweep_code <= '0;
      cycle <= '0;
    end else if (place_start) begin
      place_lane <= '0;
      place_step <= '0;
    end else begin
      if (sweeping) cycle <= (state == SETTLE && cycle == 5'(SETTLE_CYCLES - 1)) || result ? 5'd0 : cycle + 5'd1;
      if (result) sweep_code <= sweep_code + 6'd1;
      if (place_go) begin
        // the lane at the head in step 0 is back there in the step that writes its code
        if (place_step == 5'd0) place_passed <= head_passed;
        place_step <= place_step + 5'd1;
        if (place_end) begin
          place_step <= '0;
          if (!code_write) place_lane <= place_lane + 5'd1;
        end
      end
    end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      head <= '0;
      update_count <= '0;
    end else begin
      head <= head == 5'd16 ? 5'd0 : head + 5'd1;
      if (result) update_count <= 5'd17;
      else if (updating) update_count <= update_count - 5'd1;
    end

  // The slices keep their error flags and the result of each code for the
  // run update. The update of one code ends before the next code's result,
  // and sweep_done waits for the update of code 63, so the slices' swept
  // flags and the sweep code hold still for it.
  assign {head_written, head_swept, head_code_passed, head_passed} = head_flags;

  // Runs seen by the sweep, per lane. The run open at code 63 (in_run, and
  // run_minus, its length less one, so that it starts at 63 - run_minus) and
  // the run from code 0 (head_length codes) are kept apart because the codes
  // per UI that would join them arrive after the sweep.
  // Code 0 of a sweep starts the lane's record afresh, so a new sweep needs no
  // clear of the ring, and the run from code 0 is still open while its length
  // equals the code. A run from code 0 through code 63 leaves head_length at
  // 0, which is harmless because the longest run of 64 codes is then chosen
  // over any join.
  logic        next_in_run;
  logic [5:0]  next_run_minus;
  logic [5:0]  next_best_start;
  logic [6:0]  next_best_length;
  logic [5:0]  next_head_length;
  logic        fresh;
  logic        head_open;
  logic        was_in_run;
  logic [6:0]  grown_length;
  logic [6:0]  prior_best;
  logic        longer;

  always_comb begin
    fresh = sweep_code == 6'd1;
    head_open = fresh || head_record.head_length == update_code;
    was_in_run = !fresh && head_record.in_run;
    prior_best = fresh ? 7'd0 : head_record.best_length;
    grown_length = was_in_run ? 7'(head_record.run_minus) + 7'd2 : 7'd1;
    longer = was_in_run ? 7'(head_record.run_minus) + 7'd1 >= prior_best : prior_best == 7'd0;

    next_in_run = head_record.in_run;
    next_run_minus = head_record.run_minus;
    next_best_start = head_record.best_start;
    next_best_length = head_record.best_length;
    next_head_length = head_record.head_length;
    if (updating && head_swept) begin
      if (fresh) begin
        next_best_length = '0;
        next_head_length = '0;
      end
      if (head_code_passed) begin
        next_in_run = 1'b1;
        next_run_minus = was_in_run ? head_record.run_minus + 6'd1 : 6'd0;
        if (longer) begin
          next_best_length = grown_length;
          next_best_start = was_in_run ? update_code + ~head_record.run_minus : update_code;
        end
        if (head_open) next_head_length = grown_length[5:0];
      end else next_in_run = 1'b0;
    end
  end

  // Centre placement, one lane at a time in steps counted from the cycle its
  // record is at the head (step 0). The join is formed in step 0, the run
  // chosen in step 1 and its centre in step 2. The three candidates then pass
  // one after another through the same adder (steps 3 to 5), room logic (4 to
  // 6) and comparison (5 to 7).
  logic [8:0]  ui_rounded;
  logic [5:0]  lane_run_start;
  logic [5:0]  lane_best_start;
  logic [6:0]  lane_best_length;
  logic        join_usable;
  logic [8:0]  join_length;
  logic [6:0]  join_capped;
  logic [5:0]  chosen_start;
  logic [6:0]  chosen_length;
  logic [7:0]  twice_centre;
  logic [17:0] centre;
  logic [17:0] position;
  logic        beyond_top;
  logic [12:0] below_top;
  logic [12:0] room;
  logic [5:0]  room_code;
  logic [12:0] best_room;

  assign centre = {3'b000, twice_centre, 7'd0};
  assign beyond_top = position[16:0] > TOP_CODE;
  assign below_top = TOP_CODE[12:0] - position[12:0];
  assign join_capped = join_length > 9'(ui_rounded[6:0]) ? ui_rounded[6:0] : join_length[6:0];

  always_ff @(posedge clk) begin
    ui_rounded <= 9'(codes_per_ui[15:8]) + 9'(codes_per_ui[7]);

    // a UI past code 63 continues at code 0 plus one UI
    join_usable <= ui_rounded != 9'd0 && ui_rounded <= 9'd64 && head_record.in_run && head_record.head_length != 6'd0;
    join_length <= 9'(head_record.head_length) + 9'(ui_rounded[6:0]) - {3'b000, ~head_record.run_minus};
    lane_run_start <= ~head_record.run_minus;
    lane_best_start <= head_record.best_start;
    lane_best_length <= head_record.best_length;

    if (join_usable && !join_length[8] && join_capped > lane_best_length) begin
      chosen_start <= lane_run_start;
      chosen_length <= join_capped;
    end else begin
      chosen_start <= lane_best_start;
      chosen_length <= lane_best_length;
    end

    if (place_step == 5'd2) twice_centre <= 8'({chosen_start, 1'b0}) + 8'(chosen_length) - 8'd1;

    // centre, then one UI below (bit 17 set below zero), then one UI above
    case (place_step)
      5'd4: position <= centre - {2'b00, codes_per_ui};
      5'd5: position <= centre + {2'b00, codes_per_ui};
      default: position <= centre;
    endcase

    // headroom to 0.0 or 63.0 whichever is nearer, none below 0.0 or past 63.0
    if (position[17] || beyond_top) room <= '0;
    else if (position[16:0] < MID_CODE) room <= position[12:0];
    else room <= below_top;
    room_code <= beyond_top ? 6'd63 : position[13:8] + 6'(position[7]);

    // the candidate with the most room, centre first
    if (place_step == 5'd5 || ((place_step == 5'd6 || place_step == 5'd7) && room > best_room)) begin
      best_room <= room;
      placed_code <= room_code;
    end
  end

  // drift: target = (E + c) * count now / count at training - E, one lane at a time
  typedef enum logic [2:0] {
    TRACK_IDLE, TRACK_FETCH, TRACK_LOAD, TRACK_MULTIPLY, TRACK_DIVIDE, TRACK_STORE
  } track_state_t;

  track_state_t track_state;
  logic [4:0]   track_lane;
  logic [4:0]   step;
  logic [5:0]   track_code;
  logic [8:0]   multiplicand_high;
  logic [16:0]  multiplicand;
  logic [16:0]  addend;
  logic [9:0]   sum_low;
  logic [8:0]   sum_high;
  logic [27:0]  dividend;
  logic [10:0]  divisor;
  logic [10:0]  remainder;
  logic [11:0]  remainder_next;
  logic         high_half;
  logic [6:0]   difference_low;
  logic [5:0]   difference_high;
  logic         quotient_bit;
  logic [1:0]   moved_carry;
  logic [9:0]   moved;
  logic         moved_low;
  logic         moved_high;
  logic         track_stop;
  logic         track_write;
  logic [5:0]   tracked_code;

  // Codes at training and target codes. A lane set by code_write has its new
  // code only in its slice until it next comes round, and reads as written so
  // that the ring takes that code in the meantime. The slices mark every lane
  // written from reset, so the ring needs no reset of its own.
  logic [5:0]   head_train;
  logic [5:0]   head_target;
  logic         slew;

  assign head_train = head_written ? head_code : head_record.train_code;
  assign head_target = head_written ? head_code : head_record.target_code;

  // One code toward the target each time the lane comes round, so the clock
  // never jumps. The step is decided at the head and written a cycle later,
  // when the lane has just left it. It is dropped if its lane was written in
  // between or the write port is taken, and made up on the next round.
  assign slew = !track_stop && !override && !sweeping && !code_write && !place_write;

  always_ff @(posedge clk) begin
    slew_up <= slew && head_code < head_target;
    slew_down <= slew && head_code > head_target;
  end

  // (E + c) * count by shift and add, low multiplier bit first; the count
  // starts in the low bits of the dividend and shifts out as the product
  // shifts in. The quotient then shifts in where the product shifts out.
  // To keep the carry chains short, each add and each trial subtraction takes
  // two cycles, low half first. A lane's product and quotient are done within
  // five turns of the ring, as the store waits for its lane anyway.
  assign multiplicand = {multiplicand_high, excess_delay[7:0]};
  assign addend = dividend[0] ? multiplicand : 17'd0;
  assign sum_high = 9'(dividend[27:20]) + 9'(addend[16:9]) + 9'(sum_low[9]);

  assign remainder_next = {remainder, dividend[27]};
  assign difference_high = remainder_next[11:6] - {1'b0, divisor[10:6]} - 6'(difference_low[6]);
  assign quotient_bit = !difference_high[5];

  // quotient - E + 128 over 18 bits in 8.8, whole codes only, in two steps
  // while the store waits for its lane; below 0 or from 64 up is out of range
  assign moved_low = moved[9];
  assign moved_high = !moved[9] && moved[8:6] != 3'd0;
  assign tracked_code = moved_low ? 6'd0 : moved_high ? 6'd63 : moved[5:0];

  // the store drops out when a code write or a new sweep falls in its cycle
  assign track_stop = sweep_start || !track_enable;
  assign track_write = track_state == TRACK_STORE && head == track_lane && !code_write && !track_stop;

  // tracking datapath, loaded by its own sequencer
  always_ff @(posedge clk) begin
    multiplicand_high <= 9'(excess_delay[15:8]) + 9'(track_code);
    divisor <= train_count;
    moved_carry <= 2'(({2'b00, dividend[7:0]} + {2'b00, ~excess_delay[7:0]} + 10'd129) >> 8);
    moved <= 10'(dividend[17:8]) + {2'b11, ~excess_delay[15:8]} + 10'(moved_carry);

    case (track_state)
      TRACK_IDLE: track_lane <= '0;

      TRACK_FETCH: begin
        step <= '0;
        high_half <= 1'b0;
        track_code <= head_train;
        dividend <= {17'd0, track_count};
        remainder <= '0;
      end

      TRACK_MULTIPLY: begin
        high_half <= !high_half;
        if (!high_half) sum_low <= 10'(dividend[19:11]) + 10'(addend[8:0]);
        else begin
          step <= step == 5'd10 ? 5'd0 : step + 5'd1;
          dividend <= {sum_high, sum_low[8:0], dividend[10:1]};
        end
      end

      // restoring division; the remainder is below the count, so the
      // difference fits twelve bits with its sign
      TRACK_DIVIDE: begin
        high_half <= !high_half;
        if (!high_half) difference_low <= {1'b0, remainder_next[5:0]} - {1'b0, divisor[5:0]};
        else begin
          step <= step + 5'd1;
          if (quotient_bit) remainder <= {difference_high[4:0], difference_low[5:0]};
          else remainder <= remainder_next[10:0];
          dividend <= {dividend[26:0], quotient_bit};
        end
      end

      TRACK_STORE: if (head == track_lane) track_lane <= track_lane + 5'd1;

      default: ;
    endcase
  end

  // the head's record, updated, goes to the tail of the ring
  always_comb begin
    tail_record.in_run = next_in_run;
    tail_record.run_minus = next_run_minus;
    tail_record.best_start = next_best_start;
    tail_record.best_length = next_best_length;
    tail_record.head_length = next_head_length;
    tail_record.train_code = place_write ? placed_code : head_train;
    tail_record.target_code = track_write ? tracked_code : place_write ? placed_code : head_target;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      track_state <= TRACK_IDLE;
      retrain_request <= '0;
    end else begin
      if (sweep_start) retrain_request <= '0;
      if (track_write && (moved_low || moved_high)) retrain_request[track_lane] <= 1'b1;

      case (track_state)
        TRACK_IDLE:
          if (track_valid && track_enable && !override && !sweeping && train_count != '0)
            track_state <= TRACK_FETCH;

        TRACK_FETCH:
          if (head == track_lane) track_state <= TRACK_LOAD;

        TRACK_LOAD: track_state <= TRACK_MULTIPLY;

        TRACK_MULTIPLY:
          if (high_half && step == 5'd10) track_state <= TRACK_DIVIDE;

        TRACK_DIVIDE:
          if (high_half && step == 5'd27) track_state <= TRACK_STORE;

        TRACK_STORE:
          if (head == track_lane) begin
            if (track_lane == 5'd16) track_state <= TRACK_IDLE;
            else track_state <= TRACK_FETCH;
          end

        default: ;
      endcase

      // a new sweep or tracking turned off drops any computation in progress
      if (track_stop) track_state <= TRACK_IDLE;
    end

endmodule
