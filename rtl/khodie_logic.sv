// PHY logic of one die: 17 lane slices (16 data lanes and the spare) and what
// they share, the reset, the registers, the training sequencer, the ring
// meter, the deskew's engine and framing's control. Each slice sends its TX
// word through the scrambler XOR straight into the serializer halves and
// takes its RX word from its FIFO through bit slip and descrambling. The RX
// side learns what each received word is (user data, loopback) from a copy of
// the TX word flags delayed by the word latency found in framing.
module khodie_logic
  import khodie_pkg::*;
(
  input  logic         clk_word,
  input  logic         clk_ser,
  input  logic         rst_n,
  input  logic [255:0] tx_data,
  output logic [255:0] rx_data,
  output logic         rx_valid,
  input  logic [7:0]   csr_addr,
  input  logic [15:0]  csr_wdata,
  input  logic         csr_we,
  output logic [15:0]  csr_rdata,
  output logic [135:0] tx_lane,
  output logic [2:0]   tx_zcode,
  output logic [2:0]   tx_clk_zcode,
  input  logic [135:0] rx_lane,
  input  logic [16:0]  rx_lane_clk,
  output logic [101:0] dly_code,
  output logic         ring_en,
  output logic [5:0]   ring_code,
  input  logic         ring_clk,
  output logic [15:0]  status
);

  // reset: asserted at once, released on clk_word
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // registers
  logic         train, loopback, scrambler_off, override, tracking;
  logic [2:0]   data_zcode, clock_zcode;
  logic [15:0]  excess_delay, timeout;
  logic         code_write;
  logic [4:0]   code_lane;
  logic [5:0]   code_value;

  // sequencer
  train_state_t state;
  tx_mode_t     seq_tx_mode;
  logic         restart, clock_on, data_on, shallow;
  logic         ring_start, sweep_start, place_start, framing_start;
  logic [16:0]  sweep_lanes;
  logic [4:0]   failed_lane;
  logic         spare_in_use;
  logic [16:0]  lane_failed;
  logic         dead_clock, ring_failed, framing_lost, lanes_lost, timed_out;

  // ring and deskew
  logic           ring_done, ring_fault, track_valid;
  logic [10:0]    count0, count63, track_count;
  logic [15:0]    codes_per_ui;
  logic           capture, sweep_done, place_done;
  logic [16:0]    no_passing_code, retrain_request;
  logic [4:0]     head_lane;
  logic [101:0]   head_codes;
  logic [67:0]    head_flags;
  logic [5:0]     head_code;
  logic [3:0]     head_flag;
  logic           place_write, slew_up, slew_down;
  logic [5:0]     placed_code;
  logic [5:0]     sweep_code;
  logic           sweeping, error_clear, error_window, result;
  logic [16:0]    lane_passed;
  deskew_record_t ring [18];
  deskew_record_t tail_record;

  // framing
  logic           framing_tx_active, framing_done, framing_failed;
  word_source_t   framing_word;
  frame_step_t    frame_step;
  logic           frame_clear;
  logic [2:0]     phase_count;
  logic [2:0]     delay_base;
  logic [16:0]    frame_ready;
  logic [16:0]    end_seen;
  logic [3:0]     walk [18];
  logic [3:0]     latency;

  // lanes
  logic [16:0]    alive;
  logic [16:0]    in_use;
  logic [16:0]    shifted;
  logic [271:0]   lane_value;
  logic [16:0]    read_lane, read_count;
  logic           clear_errors;
  logic           count_enable;

  // TX word source and the flags of the word being loaded
  tx_mode_t       tx_mode;
  word_source_t   tx_source;
  logic           next_traffic, next_loopback, next_scrambled;
  logic           tx_traffic, tx_loopback, tx_scrambled_word;

  always_comb
    if (seq_tx_mode == TX_FRAMING && !framing_tx_active) tx_mode = TX_TRAFFIC;
    else tx_mode = seq_tx_mode;

  assign next_traffic = tx_mode == TX_TRAFFIC;
  assign next_loopback = next_traffic && loopback;
  assign next_scrambled = next_traffic && !loopback && !scrambler_off;

  always_comb
    case (tx_mode)
      TX_PREAMBLE: tx_source = WORD_PREAMBLE;
      TX_PRBS: tx_source = WORD_PRBS;
      TX_FRAMING: tx_source = framing_word;
      TX_TRAFFIC:
        if (loopback) tx_source = WORD_PRBS;
        else tx_source = WORD_DATA;
      default: tx_source = WORD_ZERO;
    endcase

  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      tx_traffic <= 1'b0;
      tx_loopback <= 1'b0;
      tx_scrambled_word <= 1'b0;
    end else begin
      tx_traffic <= next_traffic;
      tx_loopback <= next_loopback;
      tx_scrambled_word <= next_scrambled;
    end

  // the flags follow the words to the RX word register, delayed by the latency
  logic [9:1] traffic_history, loopback_history, scrambled_history;
  logic [9:0] traffic_line, loopback_line, scrambled_line;
  logic       rx_capture_traffic, rx_capture_scrambled;
  logic       rx_word_traffic, rx_word_loopback, rx_previous_loopback;

  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      traffic_history <= '0;
      loopback_history <= '0;
      scrambled_history <= '0;
    end else begin
      traffic_history <= traffic_line[8:0];
      loopback_history <= loopback_line[8:0];
      scrambled_history <= scrambled_line[8:0];
    end

  assign traffic_line = {traffic_history, tx_traffic};
  assign loopback_line = {loopback_history, tx_loopback};
  assign scrambled_line = {scrambled_history, tx_scrambled_word};
  assign rx_capture_traffic = traffic_line[latency - 4'd1];
  assign rx_capture_scrambled = scrambled_line[latency - 4'd1];
  assign rx_word_traffic = traffic_line[latency];
  assign rx_word_loopback = loopback_line[latency];
  assign rx_previous_loopback = loopback_line[latency + 4'd1];

  // the error counts lag the RX word by three edges
  logic [1:0] count_ready;

  always_ff @(posedge clk_word or negedge reset_n)
    if (!reset_n) begin
      count_ready <= '0;
      count_enable <= 1'b0;
    end else begin
      count_ready <= {count_ready[0], rx_word_loopback && rx_previous_loopback};
      count_enable <= count_ready[1];
    end

  assign rx_valid = rx_word_traffic && !rx_word_loopback && framing_done
                 && (state == STATE_DONE || state == STATE_FRAMING);

  // Lane slices. The neighbours' words come padded with zeros at the ends.
  // Slice 0's RX word has no lane below it, and slice 16 has no logical lane.
  logic [287:0] tx_padded;
  logic [271:0] rx_upper;
  // verilator lint_off UNUSEDSIGNAL
  logic [271:0] rx_words;
  logic [271:0] rx_logical;
  // verilator lint_on UNUSEDSIGNAL

  assign tx_padded = {16'd0, tx_data, 16'd0};
  assign rx_upper = {16'd0, rx_words[271:16]};
  assign rx_data = rx_logical[255:0];
  assign ring[17] = tail_record;
  assign walk[17] = '0;

  for (genvar lane = 0; lane < 17; lane++) begin : g_slice
    lane_slice u_slice (
      .clk_word, .clk_ser, .rst_n(reset_n), .lane(5'(lane)),
      .tx_lane(tx_lane[8*lane +: 8]), .rx_lane(rx_lane[8*lane +: 8]), .rx_lane_clk(rx_lane_clk[lane]),
      .dly_code(dly_code[6*lane +: 6]),
      .tx_source, .tx_advance(next_traffic), .tx_scramble(next_scrambled),
      .tx_own(tx_padded[16*(lane + 1) +: 16]), .tx_lower(tx_padded[16*lane +: 16]),
      .in_use(in_use[lane]), .shifted(shifted[lane]),
      .rx_capture(capture || framing_start), .shallow, .rx_advance(rx_capture_traffic),
      .rx_descramble(rx_capture_scrambled), .rx_valid, .rx_upper(rx_upper[16*lane +: 16]),
      .rx_word(rx_words[16*lane +: 16]), .rx_data(rx_logical[16*lane +: 16]), .alive(alive[lane]),
      .count_enable, .count_clear(clear_errors), .read_lane(read_lane[lane]),
      .read_count(read_count[lane]), .read_value(lane_value[16*lane +: 16]),
      .head_lane, .code_write, .code_lane, .code_value, .place_write, .placed_code, .slew_up, .slew_down,
      .sweep_start, .sweep_lane(sweep_lanes[lane]), .sweeping, .error_clear, .error_window, .result,
      .sweep_code, .passed(lane_passed[lane]), .head_code(head_codes[6*lane +: 6]),
      .head_flags(head_flags[4*lane +: 4]),
      .record_in(ring[lane + 1]), .record(ring[lane]),
      .frame_step, .frame_clear, .phase_count, .delay_base, .walk_in(walk[lane + 1]),
      .walk_entry(walk[lane]), .frame_ready(frame_ready[lane]), .end_seen(end_seen[lane]));
  end

  lane_map u_lane_map (.failed_lane, .in_use, .shifted);

  // the slice whose lane is at the head of the deskew's ring shows its code and flags
  always_comb begin
    head_code = '0;
    head_flag = '0;
    for (int lane = 0; lane < 17; lane++) begin
      head_code |= head_codes[6*lane +: 6];
      head_flag |= head_flags[4*lane +: 4];
    end
  end

  assign tx_zcode = data_on ? data_zcode : 3'b000;
  assign tx_clk_zcode = clock_on ? clock_zcode : 3'b000;

  logic busy;
  logic ring_tracking;
  logic deskew_tracking;

  // Named nets, not port expressions: Icarus Verilog 13 never updates a port
  // connection that compares with an enum constant imported from a package.
  assign ring_tracking = tracking && !override && state == STATE_DONE;
  assign deskew_tracking = tracking && state == STATE_DONE;
  assign busy = state != STATE_IDLE && state != STATE_DONE && state != STATE_FAILED;
  assign status = {state, 3'b000, timed_out, |(retrain_request & in_use), lanes_lost, framing_lost,
                   ring_failed, dead_clock,
                   busy,
                   state == STATE_FAILED, state == STATE_DONE};

  regs u_regs (
    .clk(clk_word), .rst_n(reset_n), .csr_addr, .csr_wdata, .csr_we, .csr_rdata,
    .train, .loopback, .scrambler_off, .override, .tracking, .data_zcode, .clock_zcode,
    .excess_delay, .timeout, .code_write, .code_lane, .code_value,
    .status, .failed_lane, .spare_in_use, .codes_per_ui, .count0, .count63,
    .lane_failed, .retrain_request, .lane_value, .read_lane, .read_count, .clear_counts(restart),
    .clear_errors);

  train_seq u_train_seq (
    .clk(clk_word), .rst_n(reset_n), .train, .timeout, .alive, .ring_done, .ring_fault,
    .sweep_done, .place_done, .no_passing_code, .framing_done, .framing_failed, .state, .restart,
    .clock_on, .data_on, .tx_mode(seq_tx_mode), .shallow, .ring_start, .sweep_start,
    .sweep_lanes, .place_start, .framing_start, .failed_lane, .spare_in_use, .lane_failed, .dead_clock,
    .ring_failed, .framing_lost, .lanes_lost, .timed_out);

  ring_meter u_ring_meter (
    .clk(clk_word), .rst_n(reset_n), .ring_clk, .start(ring_start),
    .track_enable(ring_tracking), .ring_en, .ring_code,
    .done(ring_done), .fault(ring_fault), .count0, .count63, .codes_per_ui, .track_count,
    .track_valid);

  deskew u_deskew (
    .clk(clk_word), .rst_n(reset_n), .sweep_start, .codes_per_ui, .override,
    .lane_passed, .place_start, .capture, .sweep_done, .place_done, .failed(no_passing_code),
    .track_enable(deskew_tracking), .track_valid, .track_count,
    .train_count(count63), .excess_delay, .retrain_request, .code_write, .place_write, .placed_code,
    .slew_up, .slew_down, .sweep_code, .sweeping, .error_clear, .error_window, .result,
    .head(head_lane), .head_code, .head_flags(head_flag),
    .head_record(ring[0]), .tail_record);

  framing u_framing (
    .clk(clk_word), .rst_n(reset_n), .clear(restart), .start(framing_start), .ready(frame_ready), .end_seen,
    .walk_head(walk[0]), .tx_active(framing_tx_active), .tx_word(framing_word), .step(frame_step),
    .lane_clear(frame_clear), .phase_count, .delay_base, .latency, .done(framing_done),
    .failed(framing_failed));

endmodule
