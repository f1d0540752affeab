// Replica ring meter. ring_clk (the ring divided by 8) is synchronised into
// clk_word and its rising edges are counted over 1,024 cycles. Training counts
// at codes 0 and 63 and derives the codes per UI,
// 62.5 ps / ((P63 - P0) / 126) with P = 128,000 ps / count, which is
// 63 * n0 * n63 / (4 * (n0 - n63)) in 8.8. In traffic it counts at code 63
// once every 4,096 cycles for the drift. From 0.70 V and 25 C to ff_cold the
// code-0 period falls by 7.3%, the code-63 period by 6.2% and the clock path's
// excess over the data path by 6.0%, so code 63 follows the clock path better.
module ring_meter (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        ring_clk,
  input  logic        start,
  input  logic        track_enable,
  output logic        ring_en,
  output logic [5:0]  ring_code,
  output logic        done,
  output logic        fault,
  output logic [10:0] count0,
  output logic [10:0] count63,
  output logic [15:0] codes_per_ui,
  output logic [10:0] track_count,
  output logic        track_valid
);

  localparam int SETTLE_CYCLES = 16;
  localparam logic [10:0] MIN_COUNT = 11'd16;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, CHECK, MULTIPLY, DIVIDE} meter_state_t;

  meter_state_t state;
  logic         tracking;
  logic [2:0]   ring_sync;
  logic         ring_rise;
  logic         count_end;
  logic         count_last;
  logic         interval_full;
  logic [5:0]   count0_top;
  logic [10:0]  cycle;
  logic [10:0]  edges;
  logic [11:0]  interval;

  // 63 * n0 * n63 is formed as (63 * n0) * n63 by shift and add, low bit of
  // the multiplier first. Each add and each trial subtraction of the division
  // takes two cycles, low half first, to keep the carry chains short. The
  // counts hold still from CHECK to the end of the division, so the
  // multiplicand and the divisor are read straight from the registers derived
  // from them, and n63 rides in the low end of the product as it shifts down.
  logic [16:0]  count0_by_63;
  logic [16:0]  addend;
  logic [6:0]   counts_low;
  logic [5:0]   counts_high;
  logic         counts_unordered;
  logic [27:0]  dividend;
  logic [12:0]  divisor;
  logic [12:0]  remainder;
  logic [13:0]  remainder_next;
  logic         high_half;
  logic [9:0]   sum_low;
  logic [8:0]   sum_high;
  logic [7:0]   difference_low;
  logic [7:0]   difference_high;
  logic         quotient_bit;

  assign ring_rise = ring_sync[1] & ~ring_sync[2];
  assign count_end = state == COUNT && count_last;
  assign addend = dividend[0] ? count0_by_63 : '0;
  assign divisor = {counts_high[4:0], counts_low[5:0], 2'b00};
  assign remainder_next = {remainder, dividend[27]};
  assign sum_high = 9'(dividend[27:20]) + 9'(addend[16:9]) + 9'(sum_low[9]);
  assign counts_unordered = counts_high[5] || {counts_high[4:0], counts_low[5:0]} == 11'd0;
  assign difference_high = {1'b0, remainder_next[13:7]} - {2'b0, divisor[12:7]} - 8'(difference_low[7]);
  assign quotient_bit = !difference_high[7];

  always_ff @(posedge clk) begin
    ring_sync <= {ring_sync[1:0], ring_clk};
    interval <= track_enable ? interval + 12'd1 : '0;
    interval_full <= track_enable && interval == 12'hFFE;
    count_last <= cycle == 11'd1023;

    // 64 n0 - n0 in two steps; count0 holds still for a whole count before use
    count0_top <= {1'b0, count0[10:6]} + 6'(count0[5:0] != 6'd0);
    count0_by_63 <= {count0 - 11'(count0_top), 6'(6'd0 - count0[5:0])};

    // n0 - n63 in two steps, for the fault check and the divisor
    counts_low <= {1'b0, count0[5:0]} - {1'b0, count63[5:0]};
    counts_high <= {1'b0, count0[10:6]} - {1'b0, count63[10:6]} - 6'(counts_low[6]);
  end

  // counting and arithmetic registers, loaded by the sequencer below
  always_ff @(posedge clk) begin
    cycle <= cycle + 11'd1;
    if (start || (state == IDLE && track_enable && interval_full)) cycle <= '0;

    case (state)
      SETTLE:
        if (cycle == 11'(SETTLE_CYCLES - 1)) begin
          cycle <= '0;
          edges <= '0;
        end

      COUNT: begin
        if (ring_rise && edges != '1) edges <= edges + 11'd1;
        if (count_end) cycle <= '0;
      end

      // the difference of the counts takes two cycles to settle
      CHECK:
        if (cycle == 11'd2) begin
          cycle <= '0;
          dividend <= 28'(count63);
          high_half <= 1'b0;
        end

      MULTIPLY: begin
        high_half <= !high_half;
        if (!high_half) begin
          cycle <= cycle;
          sum_low <= 10'(dividend[19:11]) + 10'(addend[8:0]);
        end else begin
          dividend <= {sum_high, sum_low[8:0], dividend[10:1]};
          if (cycle == 11'd10) begin
            cycle <= '0;
            remainder <= '0;
          end
        end
      end

      // restoring division; the quotient shifts in where the dividend shifts out
      DIVIDE: begin
        high_half <= !high_half;
        if (!high_half) begin
          cycle <= cycle;
          difference_low <= {1'b0, remainder_next[6:0]} - {1'b0, divisor[6:0]};
        end else begin
          remainder <= quotient_bit ? 13'({difference_high[6:0], difference_low[6:0]}) : 13'(remainder_next);
          dividend <= {dividend[26:0], quotient_bit};
        end
      end

      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      tracking <= 1'b0;
      ring_en <= 1'b0;
      ring_code <= '0;
      done <= 1'b0;
      fault <= 1'b0;
      count0 <= '0;
      count63 <= '0;
      codes_per_ui <= '0;
      track_count <= '0;
      track_valid <= 1'b0;
    end else begin
      done <= 1'b0;
      track_valid <= 1'b0;

      if (start) begin
        state <= SETTLE;
        tracking <= 1'b0;
        ring_en <= 1'b1;
        ring_code <= 6'd0;
        fault <= 1'b0;
      end else begin
        case (state)
          IDLE:
            if (track_enable && interval_full) begin
              state <= SETTLE;
              tracking <= 1'b1;
              ring_en <= 1'b1;
              ring_code <= 6'd63;
            end

          SETTLE:
            if (cycle == 11'(SETTLE_CYCLES - 1)) state <= COUNT;

          COUNT:
            if (count_end) begin
              if (tracking) begin
                state <= IDLE;
                ring_en <= 1'b0;
                track_count <= edges;
                track_valid <= 1'b1;
              end else if (ring_code == 6'd0) begin
                count0 <= edges;
                ring_code <= 6'd63;
                state <= SETTLE;
              end else begin
                count63 <= edges;
                ring_en <= 1'b0;
                ring_code <= 6'd0;
                state <= CHECK;
              end
            end

          CHECK:
            if (cycle == 11'd2) begin
              if (count0 < MIN_COUNT || count63 < MIN_COUNT || counts_unordered) begin
                fault <= 1'b1;
                done <= 1'b1;
                state <= IDLE;
              end else state <= MULTIPLY;
            end

          MULTIPLY:
            if (high_half && cycle == 11'd10) state <= DIVIDE;

          DIVIDE:
            if (high_half && cycle == 11'd27) begin
              state <= IDLE;
              done <= 1'b1;
              codes_per_ui <= dividend[26:15] != '0 ? 16'hFFFF : {dividend[14:0], quotient_bit};
            end

          default: ;
        endcase
      end
    end

endmodule
