// Framing control after deskew and repair. Every lane carries FRAME_WORD and
// each lane slice steps its own bit slip until it finds the word in 8 words
// running. A marker word then goes out every 8 words, the lanes that see it
// early are delayed by up to two words to match the latest, and the common
// marker phase gives the word latency. The end word closes framing and the
// scramblers start with the word after it. The per-lane compares, slips and
// phases are in the slices (framing_lane); this block sequences them and
// reads back two flags a lane and the walk of marker phases.
module framing
  import khodie_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,
  input  logic         clear,
  input  logic         start,
  input  logic [16:0]  ready,
  input  logic [16:0]  end_seen,
  input  logic [3:0]   walk_head,
  output logic         tx_active,
  output word_source_t tx_word,
  output frame_step_t  step,
  output logic         lane_clear,
  output logic [2:0]   phase_count,
  output logic [2:0]   delay_base,
  output logic [3:0]   latency,
  output logic         done,
  output logic         failed
);

  typedef enum logic [3:0] {
    IDLE, SETTLE, SLIP, ALIGN, COMPUTE, DELAYS, CHECK, DECIDE, SEND_END, CHECK_END
  } frame_state_t;

  frame_state_t state;
  logic [3:0]   wait_count;
  logic         all_ready;

  assign all_ready = ready == '1;

  // every training clears the slips and word delays, a retrain included
  assign lane_clear = start || clear;

  // TX side
  assign tx_active = state != CHECK_END && !done && !failed;

  always_comb
    if (state == IDLE || state == SETTLE || state == SLIP || phase_count != 3'd7) tx_word = WORD_FRAME;
    else if (state == SEND_END) tx_word = WORD_END;
    else tx_word = WORD_MARK;

  // Two walks over the lanes, a lane a cycle from lane 0, take the lowest lane
  // in use as the reference and find the latest and earliest marker phases
  // relative to it, and whether all phases are equal. Offsets are signed, -4
  // to 3 words. Each walk ends one cycle after lane 16.
  logic [4:0]        walk_count;
  logic              walk_end;
  logic              walk_in_use;
  logic [2:0]        walk_phase;
  logic              reference_found;
  logic [2:0]        reference_phase;
  logic signed [3:0] walk_offset;
  logic signed [3:0] latest_offset;
  logic signed [3:0] earliest_offset;
  logic              phases_equal;
  logic              delays_fit;

  assign walk_in_use = walk_head[3];
  assign walk_phase = walk_head[2:0];
  assign walk_end = walk_count == 5'd17;
  assign walk_offset = 4'(signed'(3'(walk_phase - reference_phase)));

  // A lane's word delay is latest - offset, modulo 8 because it lies in 0 to
  // 7, so no lane needs more than two words when latest and earliest are at
  // most two apart.
  assign delays_fit = latest_offset - earliest_offset <= 4'sd2;
  assign delay_base = 3'(latest_offset) + reference_phase;

  always_comb
    if (state == SLIP) step = FRAME_SEARCH;
    else if (state == ALIGN || (state == CHECK && wait_count == 4'd3)) step = FRAME_MARK;
    else if (state == COMPUTE || state == DECIDE) step = FRAME_WALK;
    else if (state == DELAYS && delays_fit) step = FRAME_DELAY;
    else step = FRAME_HOLD;

  always_ff @(posedge clk) begin
    if (walk_end || !(state == COMPUTE || state == DECIDE)) walk_count <= '0;
    else walk_count <= walk_count + 5'd1;

    if (state == COMPUTE || state == DECIDE) begin
      if (walk_in_use && !reference_found) begin
        reference_found <= 1'b1;
        reference_phase <= walk_phase;
      end else if (walk_in_use) begin
        if (walk_offset > latest_offset) latest_offset <= walk_offset;
        if (walk_offset < earliest_offset) earliest_offset <= walk_offset;
        if (walk_offset != 4'sd0) phases_equal <= 1'b0;
      end
    end else if (state == ALIGN || state == CHECK) begin
      reference_found <= 1'b0;
      latest_offset <= '0;
      earliest_offset <= '0;
      phases_equal <= 1'b1;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      phase_count <= '0;
      wait_count <= '0;
      latency <= 4'd1;
      done <= 1'b0;
      failed <= 1'b0;
    end else begin
      phase_count <= phase_count + 3'd1;
      if (clear) begin
        state <= IDLE;
        done <= 1'b0;
        failed <= 1'b0;
      end else if (start) begin
        state <= SETTLE;
        wait_count <= '0;
        done <= 1'b0;
        failed <= 1'b0;
      end else begin
        case (state)
          SETTLE: begin
            wait_count <= wait_count + 4'd1;
            if (wait_count == 4'd7) state <= SLIP;
          end

          // every lane in use locked on the framing word
          SLIP:
            if (all_ready) state <= ALIGN;

          // marker phase of every lane
          ALIGN:
            if (all_ready) state <= COMPUTE;

          COMPUTE:
            if (walk_end) state <= DELAYS;

          // the lanes take their word delays in this cycle
          DELAYS:
            if (!delays_fit) begin
              state <= IDLE;
              failed <= 1'b1;
            end else begin
              state <= CHECK;
              wait_count <= '0;
            end

          // every lane must now see the marker in the same cycle
          CHECK: begin
            if (wait_count != 4'd3) wait_count <= wait_count + 4'd1;
            if (all_ready) state <= DECIDE;
          end

          DECIDE:
            if (walk_end) begin
              if (phases_equal) begin
                latency <= {reference_phase == 3'd0, reference_phase};
                state <= SEND_END;
              end else begin
                state <= IDLE;
                failed <= 1'b1;
              end
            end

          SEND_END:
            if (phase_count == 3'd7) begin
              state <= CHECK_END;
              wait_count <= '0;
            end

          CHECK_END: begin
            wait_count <= wait_count + 4'd1;
            if (wait_count == latency) begin
              state <= IDLE;
              if (end_seen == '1) done <= 1'b1;
              else failed <= 1'b1;
            end
          end

          default: ;
        endcase
      end
    end

endmodule
