// One lane of the PHY logic, hardened once and placed 17 times in a row. It
// holds what the lane owns: the TX word register and both scramblers, the PRBS
// generator and checker, its serializer load, the FIFO and RX gearbox, the
// error count, its framing record, its delay code and sweep flags, and one
// entry of the deskew's ring, which passes to the slice below every cycle. No
// slice differs from another: the lane port, which the top ties, picks the
// seeds and tells the slice when its lane is at the ring's head.
module lane_slice
  import khodie_pkg::*;
(
  input  logic           clk_word,
  input  logic           clk_ser,
  input  logic           rst_n,
  input  logic [4:0]     lane,

  // lane side
  output logic [7:0]     tx_lane,
  input  logic [7:0]     rx_lane,
  input  logic           rx_lane_clk,
  output logic [5:0]     dly_code,

  // TX word
  input  word_source_t   tx_source,
  input  logic           tx_advance,
  input  logic           tx_scramble,
  input  logic [15:0]    tx_own,
  input  logic [15:0]    tx_lower,
  input  logic           in_use,
  input  logic           shifted,

  // RX word
  input  logic           rx_capture,
  input  logic           shallow,
  input  logic           rx_advance,
  input  logic           rx_descramble,
  input  logic           rx_valid,
  input  logic [15:0]    rx_upper,
  output logic [15:0]    rx_word,
  output logic [15:0]    rx_data,
  output logic           alive,

  // error count and register read
  input  logic           count_enable,
  input  logic           count_clear,
  input  logic           read_lane,
  input  logic           read_count,
  output logic [15:0]    read_value,

  // delay code and sweep
  input  logic [4:0]     head_lane,
  input  logic           code_write,
  input  logic [4:0]     code_lane,
  input  logic [5:0]     code_value,
  input  logic           place_write,
  input  logic [5:0]     placed_code,
  input  logic           slew_up,
  input  logic           slew_down,
  input  logic           sweep_start,
  input  logic           sweep_lane,
  input  logic           sweeping,
  input  logic           error_clear,
  input  logic           error_window,
  input  logic           result,
  input  logic [5:0]     sweep_code,
  output logic           passed,
  output logic [5:0]     head_code,
  output logic [3:0]     head_flags,

  // deskew ring
  input  deskew_record_t record_in,
  output deskew_record_t record,

  // framing
  input  frame_step_t    frame_step,
  input  logic           frame_clear,
  input  logic [2:0]     phase_count,
  input  logic [2:0]     delay_base,
  input  logic [3:0]     walk_in,
  output logic [3:0]     walk_entry,
  output logic           frame_ready,
  output logic           end_seen
);

  // fresh: set by reset, clear from the first edge after it
  logic fresh;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) fresh <= 1'b1;
    else fresh <= 1'b0;

  // Seeds of this lane. Lane 16 is the only one with bit 4 set, so the table
  // takes the low four bits and bit 4 picks lane 16's seeds; a table over all
  // 32 values cost about a hundred cells more.
  logic [6:0]  prbs_seed_value;
  logic [22:0] scrambler_seed_value;

  always_comb begin
    prbs_seed_value = prbs_seed(16);
    scrambler_seed_value = scrambler_seed(16);
    if (!lane[4])
      for (int index = 0; index < 16; index++)
        if (lane[3:0] == 4'(index)) begin
          prbs_seed_value = prbs_seed(index);
          scrambler_seed_value = scrambler_seed(index);
        end
  end

  // shift repair
  logic [15:0] tx_mapped;
  logic [15:0] rx_logical;

  lane_shift u_shift (
    .in_use, .shifted, .tx_own, .tx_lower, .tx_mapped, .rx_own(rx_word), .rx_upper, .rx_logical);

  // rx_data reads zero unless valid
  assign rx_data = rx_valid ? rx_logical : 16'd0;

  // TX word register and its scrambler mask
  logic [15:0] prbs_word;
  logic [15:0] tx_word;
  logic [15:0] tx_next_mask;
  logic [15:0] tx_mask;

  prbs_gen u_prbs_gen (
    .clk(clk_word), .load(fresh), .enable(1'b1), .seed(prbs_seed_value), .word(prbs_word));

  // the word register takes no reset: the idle source loads zeros, and the
  // sequencer is idle from reset
  always_ff @(posedge clk_word)
    case (tx_source)
      WORD_PREAMBLE: tx_word <= PREAMBLE_WORD;
      WORD_PRBS: tx_word <= prbs_word;
      WORD_FRAME: tx_word <= FRAME_WORD;
      WORD_MARK: tx_word <= MARK_WORD;
      WORD_END: tx_word <= END_WORD;
      WORD_DATA: tx_word <= tx_mapped;
      default: tx_word <= '0;
    endcase

  // The scramblers take no reset, because load holds them at the seed from
  // the first edge of reset on. The TX one runs on the flags of the word
  // being loaded, so its mask is registered together with that word.
  scrambler u_tx_scrambler (
    .clk(clk_word), .rst_n(1'b1), .load(!tx_advance), .advance(tx_advance),
    .seed(scrambler_seed_value), .mask(tx_next_mask));

  always_ff @(posedge clk_word) tx_mask <= tx_scramble ? tx_next_mask : 16'd0;

  tx_gearbox u_tx_gearbox (
    .clk_word, .clk_ser, .rst_n, .word(tx_word), .mask(tx_mask), .half(tx_lane));

  // RX word
  logic [3:0]  slip;
  logic [1:0]  word_delay;
  logic [2:0]  depth;
  logic [15:0] fifo_word;
  logic [15:0] rx_next_mask;
  logic [15:0] rx_mask;
  logic [4:0]  errors;

  assign depth = shallow ? {word_delay, 1'b0} : 3'd2;

  lane_fifo u_fifo (
    .lane_clk(rx_lane_clk), .lane_byte(rx_lane), .clk_word, .clk_ser, .rst_n,
    .capture(rx_capture), .depth, .word(fifo_word), .alive);

  scrambler u_rx_scrambler (
    .clk(clk_word), .rst_n(1'b1), .load(!rx_advance), .advance(rx_advance),
    .seed(scrambler_seed_value), .mask(rx_next_mask));

  always_ff @(posedge clk_word) rx_mask <= rx_descramble ? rx_next_mask : 16'd0;

  rx_gearbox u_rx_gearbox (
    .clk(clk_word), .word(fifo_word), .slip, .mask(rx_mask), .rx_word);

  prbs_check u_prbs_check (.clk(clk_word), .word(rx_word), .errors);

  // Loopback error count, saturating. It takes no reset: count_clear is set
  // while reset is held, so the count is zero from the first edge on.
  logic [15:0] error_count;
  logic [16:0] error_sum;

  assign error_sum = 17'(error_count) + 17'(errors);

  always_ff @(posedge clk_word)
    if (count_clear) error_count <= '0;
    else if (count_enable) error_count <= error_sum[16] ? '1 : error_sum[15:0];

  // delay code, sweep flags and deskew ring entry
  logic [5:0] code;

  deskew_lane u_deskew_lane (
    .clk(clk_word), .rst_n, .lane, .head_lane, .code_write, .code_lane, .code_value, .place_write,
    .placed_code, .slew_up, .slew_down, .sweep_start, .sweep_lane, .sweeping, .error_clear, .error_window,
    .result, .error_seen(errors != 5'd0), .sweep_code, .record_in, .record, .code, .dly_code, .passed,
    .head_code, .head_flags);

  // framing
  framing_lane u_framing_lane (
    .clk(clk_word), .step(frame_step), .clear(frame_clear || fresh), .in_use, .phase_count,
    .delay_base, .rx_word, .walk_in, .walk_entry, .slip, .word_delay, .ready(frame_ready), .end_seen);

  // register read, zero unless this lane is picked
  assign read_value = {16{read_count}} & error_count | {16{read_lane}} & {4'd0, word_delay, slip, code};

endmodule
