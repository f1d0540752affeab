// Shared constants of the PHY logic
package khodie_pkg;

  localparam int SPARE_LANE = 16;

  // training patterns; the framing word's 16 rotations all differ, and the
  // marker and end words are neither rotations of it nor of each other
  localparam logic [15:0] PREAMBLE_WORD = 16'hCCCC;
  localparam logic [15:0] FRAME_WORD = 16'h5A9A;
  localparam logic [15:0] MARK_WORD = 16'h11DD;
  localparam logic [15:0] END_WORD = 16'h14EB;

  localparam logic [5:0] RESET_CODE = 6'd32;

  // Excess clock delay E at typical, unsigned 8.8 codes: 162.31 codes,
  // (t_clock_mean_ps[0] - t_data_ps) / ((ring_period_ps[1] - ring_period_ps[0]) / 126)
  // from tests/cases/params_tt.txt, that is (373.51 - 155.38) / 1.3439.
  localparam logic [15:0] EXCESS_DELAY_RESET = 16'd41552;

  localparam logic [15:0] TIMEOUT_RESET = 16'd64;

  // sequencer states, as read in STATUS[15:12]
  typedef enum logic [3:0] {
    STATE_IDLE     = 4'd0,
    STATE_CLOCK_ON = 4'd1,
    STATE_QUIET    = 4'd2,
    STATE_PREAMBLE = 4'd3,
    STATE_SWEEP    = 4'd4,
    STATE_REPAIR   = 4'd5,
    STATE_RETRAIN  = 4'd6,
    STATE_CENTRE   = 4'd7,
    STATE_FRAMING  = 4'd8,
    STATE_DONE     = 4'd9,
    STATE_FAILED   = 4'd10
  } train_state_t;

  // what the TX word register carries
  typedef enum logic [2:0] {
    TX_IDLE     = 3'd0,
    TX_PREAMBLE = 3'd1,
    TX_PRBS     = 3'd2,
    TX_FRAMING  = 3'd3,
    TX_TRAFFIC  = 3'd4
  } tx_mode_t;

  // what a lane slice loads into its TX word register
  typedef enum logic [2:0] {
    WORD_ZERO     = 3'd0,
    WORD_PREAMBLE = 3'd1,
    WORD_PRBS     = 3'd2,
    WORD_FRAME    = 3'd3,
    WORD_MARK     = 3'd4,
    WORD_END      = 3'd5,
    WORD_DATA     = 3'd6
  } word_source_t;

  // framing's step, as each lane slice acts on it
  typedef enum logic [2:0] {
    FRAME_HOLD   = 3'd0,
    FRAME_SEARCH = 3'd1,
    FRAME_MARK   = 3'd2,
    FRAME_WALK   = 3'd3,
    FRAME_DELAY  = 3'd4
  } frame_step_t;

  // One entry of the deskew's ring, a lane's record. The run open at code 63
  // starts at 63 - run_minus; train_code and target_code are the code at
  // training and the tracked target.
  typedef struct packed {
    logic       in_run;
    logic [5:0] run_minus;
    logic [5:0] best_start;
    logic [6:0] best_length;
    logic [5:0] head_length;
    logic [5:0] train_code;
    logic [5:0] target_code;
  } deskew_record_t;

  function automatic logic [6:0] prbs_seed(input int lane);
    prbs_seed = 7'((lane * 37) % 127 + 1);
  endfunction

  function automatic logic [22:0] scrambler_seed(input int lane);
    scrambler_seed = 23'h7FFFFF ^ 23'(lane * 23'h01A2B3);
  endfunction

endpackage
