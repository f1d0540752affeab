// Training sequencer. After reset, or when CTRL[0] is written, it turns the
// clock lane on and waits for the lane clocks, holds the data drivers off and
// sends the preamble. The ring measurement and the sweep of every lane then run
// together; a lane with no passing code is repaired onto the spare, which is
// swept again, and the centres are placed once the ring has given the codes per
// UI. Framing ends training. Each step runs under the TIMEOUT register; a dead
// forwarded clock, a ring that does not count, two failed lanes or framing not
// found end in FAILED with a flag.
module train_seq
  import khodie_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,
  input  logic         train,
  input  logic [15:0]  timeout,
  input  logic [16:0]  alive,
  input  logic         ring_done,
  input  logic         ring_fault,
  input  logic         sweep_done,
  input  logic         place_done,
  input  logic [16:0]  no_passing_code,
  input  logic         framing_done,
  input  logic         framing_failed,
  output train_state_t state,
  output logic         restart,
  output logic         clock_on,
  output logic         data_on,
  output tx_mode_t     tx_mode,
  output logic         shallow,
  output logic         ring_start,
  output logic         sweep_start,
  output logic [16:0]  sweep_lanes,
  output logic         place_start,
  output logic         framing_start,
  output logic [4:0]   failed_lane,
  output logic         spare_in_use,
  output logic [16:0]  lane_failed,
  output logic         dead_clock,
  output logic         ring_failed,
  output logic         framing_lost,
  output logic         lanes_lost,
  output logic         timed_out
);

  localparam logic [21:0] DEAD_CYCLES = 22'd16;
  localparam logic [21:0] CLOCK_WAIT_CYCLES = 22'd48;
  localparam logic [21:0] QUIET_CYCLES = 22'd16;
  localparam logic [21:0] PREAMBLE_CYCLES = 22'd16;

  logic        start_pending;
  logic        ring_measured;
  logic        placing;
  logic [21:0] step_cycles;
  logic [16:0] clockless;
  logic [16:0] failed_now;
  logic [4:0]  failed_count;
  logic [4:0]  first_failed;
  logic        step_expired;

  always_comb begin
    failed_now = no_passing_code | clockless;
    failed_count = '0;
    first_failed = 5'd16;
    for (int lane = 16; lane >= 0; lane--)
      if (failed_now[lane]) begin
        failed_count = failed_count + 5'd1;
        first_failed = 5'(lane);
      end
  end

  assign step_expired = timeout != '0 && step_cycles[21:6] >= timeout;

  always_comb begin
    clock_on = state != STATE_IDLE && state != STATE_FAILED;
    data_on = clock_on && state != STATE_CLOCK_ON && state != STATE_QUIET;
    shallow = state == STATE_FRAMING || state == STATE_DONE;
    case (state)
      STATE_PREAMBLE: tx_mode = TX_PREAMBLE;
      STATE_SWEEP, STATE_REPAIR, STATE_RETRAIN, STATE_CENTRE: tx_mode = TX_PRBS;
      STATE_FRAMING: tx_mode = TX_FRAMING;
      STATE_DONE: tx_mode = TX_TRAFFIC;
      default: tx_mode = TX_IDLE;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= STATE_IDLE;
      start_pending <= 1'b1;
      ring_measured <= 1'b0;
      placing <= 1'b0;
      place_start <= 1'b0;
      restart <= 1'b0;
      step_cycles <= '0;
      clockless <= '0;
      ring_start <= 1'b0;
      sweep_start <= 1'b0;
      sweep_lanes <= '0;
      framing_start <= 1'b0;
      failed_lane <= 5'd16;
      spare_in_use <= 1'b0;
      lane_failed <= '0;
      dead_clock <= 1'b0;
      ring_failed <= 1'b0;
      framing_lost <= 1'b0;
      lanes_lost <= 1'b0;
      timed_out <= 1'b0;
    end else begin
      restart <= 1'b0;
      ring_start <= 1'b0;
      sweep_start <= 1'b0;
      place_start <= 1'b0;
      framing_start <= 1'b0;
      step_cycles <= step_cycles + 22'd1;
      if (ring_done) ring_measured <= 1'b1;

      if (train || start_pending) begin
        start_pending <= 1'b0;
        restart <= 1'b1;
        state <= STATE_CLOCK_ON;
        step_cycles <= '0;
        ring_measured <= 1'b0;
        placing <= 1'b0;
        clockless <= '0;
        failed_lane <= 5'd16;
        spare_in_use <= 1'b0;
        lane_failed <= '0;
        dead_clock <= 1'b0;
        ring_failed <= 1'b0;
        framing_lost <= 1'b0;
        lanes_lost <= 1'b0;
        timed_out <= 1'b0;
      end else if (step_expired && state != STATE_IDLE && state != STATE_DONE && state != STATE_FAILED) begin
        state <= STATE_FAILED;
        timed_out <= 1'b1;
        if (state == STATE_FRAMING) framing_lost <= 1'b1;
      end else if (ring_done && ring_fault && state != STATE_FAILED) begin
        ring_failed <= 1'b1;
        state <= STATE_FAILED;
      end else begin
        case (state)
          // clock lane alone; lanes whose clock never starts count as failed
          STATE_CLOCK_ON:
            if (alive == '1 || (alive != '0 && step_cycles >= CLOCK_WAIT_CYCLES)) begin
              clockless <= ~alive;
              state <= STATE_QUIET;
              step_cycles <= '0;
            end else if (alive == '0 && step_cycles >= DEAD_CYCLES) begin
              dead_clock <= 1'b1;
              state <= STATE_FAILED;
            end

          STATE_QUIET:
            if (step_cycles == QUIET_CYCLES - 22'd1) begin
              state <= STATE_PREAMBLE;
              step_cycles <= '0;
            end

          // the ring measurement runs beside the sweep of every lane
          STATE_PREAMBLE:
            if (step_cycles == PREAMBLE_CYCLES - 22'd1) begin
              state <= STATE_SWEEP;
              step_cycles <= '0;
              ring_start <= 1'b1;
              sweep_start <= 1'b1;
              sweep_lanes <= '1;
            end

          STATE_SWEEP:
            if (sweep_done) begin
              state <= STATE_REPAIR;
              step_cycles <= '0;
            end

          STATE_REPAIR: begin
            step_cycles <= '0;
            lane_failed <= failed_now;
            if (failed_count > 5'd1) begin
              lanes_lost <= 1'b1;
              state <= STATE_FAILED;
            end else if (failed_count == 5'd1 && first_failed != 5'd16) begin
              failed_lane <= first_failed;
              spare_in_use <= 1'b1;
              state <= STATE_RETRAIN;
              sweep_start <= 1'b1;
              sweep_lanes <= 17'h10000;
            end else state <= STATE_CENTRE;
          end

          STATE_RETRAIN:
            if (sweep_done) begin
              step_cycles <= '0;
              if (no_passing_code[SPARE_LANE]) begin
                lane_failed[SPARE_LANE] <= 1'b1;
                lanes_lost <= 1'b1;
                state <= STATE_FAILED;
              end else state <= STATE_CENTRE;
            end

          // centres need the codes per UI from the ring
          STATE_CENTRE:
            if (place_done) begin
              state <= STATE_FRAMING;
              step_cycles <= '0;
              framing_start <= 1'b1;
            end else if (ring_measured && !place_start && !placing) begin
              place_start <= 1'b1;
              placing <= 1'b1;
            end

          STATE_FRAMING:
            if (framing_done) state <= STATE_DONE;
            else if (framing_failed) begin
              framing_lost <= 1'b1;
              state <= STATE_FAILED;
            end

          // the forwarded clock can still die in traffic
          STATE_DONE:
            if (alive == '0) begin
              dead_clock <= 1'b1;
              state <= STATE_FAILED;
            end

          default: ;
        endcase
      end
    end

endmodule
