// A lane's share of framing. The lane compares its RX word with the word that
// framing's step expects, searches its own bit slip, notes the marker phase
// and takes its word delay. Its ready flag tells framing that the slip search
// or the marker step is done on this lane, and end_seen that the RX word is
// the end word; a lane not in use always shows both. The marker phases reach
// framing one lane a cycle through a chain of walk entries, lane 0 first.
module framing_lane
  import khodie_pkg::*;
(
  input  logic        clk,
  input  frame_step_t step,
  input  logic        clear,
  input  logic        in_use,
  input  logic [2:0]  phase_count,
  input  logic [2:0]  delay_base,
  input  logic [15:0] rx_word,
  input  logic [3:0]  walk_in,
  output logic [3:0]  walk_entry,
  output logic [3:0]  slip,
  output logic [1:0]  word_delay,
  output logic        ready,
  output logic        end_seen
);

  logic        used;
  logic        locked;
  logic [3:0]  search_count;
  logic        noted;
  logic [2:0]  marker_phase;
  logic [15:0] expected_word;
  logic        is_expected;

  assign expected_word = step == FRAME_SEARCH ? FRAME_WORD : MARK_WORD;
  assign is_expected = rx_word == expected_word;

  // ready comes from registers alone; end_seen has its own compare, so the
  // step does not reach it
  assign ready = !used || (step == FRAME_SEARCH ? locked : noted);
  assign end_seen = !used || rx_word == END_WORD;

  // walk entry: {in use, marker phase}, loaded while framing does not walk
  always_ff @(posedge clk) begin
    used <= in_use;
    walk_entry <= step == FRAME_WALK ? walk_in : {used, marker_phase};
    if (step == FRAME_MARK && is_expected) marker_phase <= phase_count;
  end

  // Slip search: after each step the lane skips one word, because the new
  // slip reaches the RX word a cycle late, and then needs the framing word in
  // 8 words running. A miss steps the slip at once.
  // The slips and word delays take no reset; the slice clears them from reset
  // to its first edge, and every training clears them, a retrain included.
  always_ff @(posedge clk)
    if (clear) begin
      slip <= '0;
      word_delay <= '0;
      locked <= 1'b0;
      search_count <= '0;
      noted <= 1'b0;
    end else
      case (step)
        FRAME_SEARCH:
          if (used && !locked) begin
            if (search_count == 4'd0) search_count <= 4'd1;
            else if (!is_expected) begin
              slip <= slip + 4'd1;
              search_count <= 4'd0;
            end else if (search_count == 4'd8) locked <= 1'b1;
            else search_count <= search_count + 4'd1;
          end

        FRAME_MARK: if (is_expected) noted <= 1'b1;

        FRAME_WALK: noted <= 1'b0;

        // the latest lane gets 0; framing checks that no lane needs more than 2
        FRAME_DELAY: word_delay <= used ? 2'(delay_base - marker_phase) : 2'd0;

        default: ;
      endcase

endmodule
