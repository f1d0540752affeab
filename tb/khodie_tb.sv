// Harness: khodie_logic closed around link_model, one case a run

// a physical lane's FIFO inside the logic
`define KHODIE_FIFO(lane) u_logic.g_slice[lane].u_slice.u_fifo

module khodie_tb;
  timeunit 1ps;
  timeprecision 1fs;

  localparam real UI_PS = 62.5;
  localparam int HISTORY = 64;
  localparam int MAX_LATENCY = 12;
  localparam int TRAIN_LIMIT_CYCLES = 40000;
  localparam int FAILURE_HOLD_CYCLES = 2000;
  localparam int LOOPBACK_CYCLES = 100;
  localparam int DRIFT_CYCLES = 10500;
  localparam real DRIFT_RATIO = 1.08;
  localparam int DRIFT_STEPS = 32;
  localparam int DRIFT_STEP_CYCLES = 256;
  localparam int TRACK_LIMIT_CYCLES = 8192;
  // A tracking pass places the 17 lanes one at a time in about 1,470 cycles
  // and then slews 17 cycles a code, so residuals are read 2,048 cycles after
  // the ring's update, still before the next count window opens.
  localparam int TRACK_SETTLE_CYCLES = 2048;
  localparam int BLEND_STEP_CYCLES = 512;
  localparam int BLEND_STEPS_PER_UPDATE = 4;
  localparam real CENTRE_LIMIT_UI = 0.1;
  localparam int LATENCY_LIMIT = 4;
  localparam real REQUEST_DRIFT_RATIO = 1.3;
  localparam int REQUEST_DRIFT_STEPS = 8;
  localparam int REQUEST_STEP_CYCLES = 128;
  localparam int REQUEST_LIMIT_CYCLES = 6000;
  localparam logic [15:0] FRAMING_TIMEOUT_UNITS = 16'd32;
  localparam int STALLED_LANE = 7;
  localparam int START_STEPS_CYCLES = 80;
  localparam int CLOCK_LOSS_LIMIT_CYCLES = 40;
  localparam int CLOCK_LOSS_HOLD_CYCLES = 256;

  // register map
  localparam logic [7:0] CTRL = 8'h00;
  localparam logic [7:0] REPAIR = 8'h02;
  localparam logic [7:0] CODES_PER_UI = 8'h04;
  localparam logic [7:0] EXCESS_DELAY = 8'h05;
  localparam logic [7:0] LANE_CODE = 8'h10;
  localparam logic [7:0] TIMEOUT = 8'h08;
  localparam logic [7:0] LANE_ERRORS = 8'h30;
  localparam logic [15:0] CTRL_TRAIN = 16'h0001;
  localparam logic [15:0] CTRL_LOOPBACK = 16'h0002;
  localparam logic [15:0] CTRL_TRACKING = 16'h0010;
  localparam logic [15:0] CTRL_CLEAR = 16'h0020;

  // STATUS bits
  localparam int DONE = 0;
  localparam int FAILED = 1;
  localparam int DEAD_CLOCK = 3;
  localparam int FRAMING_LOST = 5;
  localparam int MANY_FAILED = 6;
  localparam int RETRAIN = 7;
  localparam int TIMED_OUT = 8;

  // sequencer states in STATUS[15:12]
  localparam logic [3:0] STATE_SWEEP = 4'd4;
  localparam logic [3:0] STATE_CENTRE = 4'd7;
  localparam logic [3:0] STATE_FRAMING = 4'd8;
  localparam logic [3:0] STATE_DONE = 4'd9;
  localparam logic [3:0] STATE_FAILED = 4'd10;

  logic         clk_word = 1'b0;
  logic         clk_ser = 1'b0;
  logic         rst_n = 1'b0;
  logic [255:0] tx_data = '0;
  logic [255:0] rx_data;
  logic         rx_valid;
  logic [7:0]   csr_addr = '0;
  logic [15:0]  csr_wdata = '0;
  logic         csr_we = 1'b0;
  logic [15:0]  csr_rdata;
  logic [135:0] tx_lane;
  logic [2:0]   tx_zcode, tx_clk_zcode;
  logic [135:0] rx_lane;
  logic [16:0]  rx_lane_clk;
  logic [101:0] dly_code;
  logic         ring_en;
  logic [5:0]   ring_code;
  logic         ring_clk;
  logic [15:0]  status;

  khodie_logic u_logic (
    .clk_word, .clk_ser, .rst_n, .tx_data, .rx_data, .rx_valid, .csr_addr, .csr_wdata,
    .csr_we, .csr_rdata, .tx_lane, .tx_zcode, .tx_clk_zcode, .rx_lane, .rx_lane_clk,
    .dly_code, .ring_en, .ring_code, .ring_clk, .status);

  link_model u_model (
    .clk_ser, .tx_lane, .tx_zcode, .tx_clk_zcode, .dly_code, .ring_en, .ring_code,
    .rx_lane, .rx_lane_clk, .ring_clk);

  // clocks: clk_ser and clk_word rise together at every word edge
  bit clocks_on = 1'b0;

  initial begin
    wait (clocks_on);
    forever begin
      clk_word = 1'b1;
      clk_ser = 1'b1;
      #250;
      clk_ser = 1'b0;
      #250;
      clk_word = 1'b0;
      clk_ser = 1'b1;
      #250;
      clk_ser = 1'b0;
      #250;
    end
  end

  int cycle = 0;
  always @(posedge clk_word) cycle <= cycle + 1;

  // the state that ended in FAILED and how long it lasted
  logic [3:0] seen_state = '0;
  logic [3:0] state_before_failure = '0;
  int         state_entered = 0;
  int         state_before_failure_cycles = -1;

  always @(negedge clk_word)
    if (status[15:12] != seen_state) begin
      if (status[15:12] == STATE_FAILED) begin
        state_before_failure = seen_state;
        state_before_failure_cycles = cycle - state_entered;
      end
      seen_state = status[15:12];
      state_entered = cycle;
    end

  // settings from plusargs
  string params_path;
  string drift_params_path;
  string case_name;
  int    seed = 1;
  int    clkdiv_phase = 0;
  int    fifo_phase = 0;
  real   offset_mv = 0.0;
  real   aperture_ps = -1.0;
  real   excess_delay_codes = -1.0;

  // checks
  int checks = 0;
  int check_failures = 0;

  function automatic void check(input string name, input bit pass);
    checks++;
    if (!pass) check_failures++;
    $display("check_%s = %s", name, pass ? "pass" : "fail");
  endfunction

  // random figures are hashes of the seed, lane and use, so nothing keeps generator state
  function automatic logic [31:0] hash(input int first, input int second, input int third);
    logic [31:0] value;
    value = 32'(first) * 32'h9E3779B1 + 32'(second) * 32'd17 + 32'(third) * 32'h85EBCA77 + 32'h2545F491;
    value = (value ^ (value >> 16)) * 32'h7FEB352D;
    value = (value ^ (value >> 15)) * 32'h846CA68B;
    return value ^ (value >> 16);
  endfunction

  function automatic logic [15:0] data_word(input int at_cycle, input int lane);
    return 16'(hash(at_cycle, lane, 0));
  endfunction

  function automatic real uniform(input int lane, input int use_index, input real low, input real high);
    return low + (high - low) * real'(hash(seed, lane, use_index)) / 4294967296.0;
  endfunction

  function automatic real signed_offset(input int lane, input int side);
    return hash(seed, lane, 2 + side) % 2 == 1 ? offset_mv : -offset_mv;
  endfunction

  // register port; reads and writes take one clk_word edge
  task automatic csr_write(input logic [7:0] address, input logic [15:0] data);
    @(negedge clk_word);
    csr_addr = address;
    csr_wdata = data;
    csr_we = 1'b1;
    @(negedge clk_word);
    csr_we = 1'b0;
  endtask

  task automatic csr_read(input logic [7:0] address, output logic [15:0] data);
    // csr_rdata is registered: the data is there one clk_word edge after the address
    @(negedge clk_word);
    csr_addr = address;
    @(negedge clk_word);
    data = csr_rdata;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(posedge clk_word);
  endtask

  // parameter file values the checks need
  real t_clock_mean_ps [64];
  real ring_period_ps [2];

  task automatic read_params();
    int    file;
    string line;
    string name;
    int    position;
    real   values [$];
    bit    found_mean = 1'b0;
    bit    found_ring = 1'b0;
    file = $fopen(params_path, "r");
    if (file == 0) $fatal(1, "khodie_tb: cannot open %s", params_path);
    while ($fgets(line, file)) begin
      position = 0;
      while (position < line.len() && line[position] != " " && line[position] != "=") position++;
      name = line.substr(0, position - 1);
      if (name != "t_clock_mean_ps" && name != "ring_period_ps") continue;
      split_reals(line, values);
      if (name == "t_clock_mean_ps") begin
        if (values.size() != 64) $fatal(1, "khodie_tb: t_clock_mean_ps has %0d values", values.size());
        foreach (t_clock_mean_ps[index]) t_clock_mean_ps[index] = values[index];
        found_mean = 1'b1;
      end else begin
        if (values.size() != 2) $fatal(1, "khodie_tb: ring_period_ps has %0d values", values.size());
        foreach (ring_period_ps[index]) ring_period_ps[index] = values[index];
        found_ring = 1'b1;
      end
    end
    $fclose(file);
    if (!found_mean || !found_ring) $fatal(1, "khodie_tb: %s lacks t_clock_mean_ps or ring_period_ps", params_path);
    if (!(ring_period_ps[1] > ring_period_ps[0] && t_clock_mean_ps[63] > t_clock_mean_ps[0]))
      $fatal(1, "khodie_tb: %s lacks a rising ring period or clock delay", params_path);
  endtask

  function automatic void split_reals(input string line, output real values [$]);
    int    position;
    int    start;
    string token;
    values = {};
    position = 0;
    while (position < line.len() && line[position] != "=") position++;
    position++;
    while (position < line.len()) begin
      while (position < line.len() && (line[position] == " " || line[position] == "\t"
             || line[position] == "\n" || line[position] == "\r")) position++;
      if (position >= line.len()) break;
      start = position;
      while (position < line.len() && line[position] != " " && line[position] != "\t"
             && line[position] != "\n" && line[position] != "\r") position++;
      token = line.substr(start, position - 1);
      values.push_back(token.atoreal());
    end
  endfunction

  // user data: random words, then 20 ns of zeros and of ones, checked on the fly
  localparam int PATTERN_RANDOM = 0;
  localparam int PATTERN_ZEROS = 1;
  localparam int PATTERN_ONES = 2;

  logic [255:0] tx_history [HISTORY];
  logic [255:0] rx_history [HISTORY];
  int           pattern = PATTERN_RANDOM;
  bit           checking = 1'b0;
  int           valid_words = 0;
  int           latency_found [16];
  bit           latency_known = 1'b0;
  bit           latency_every_lane = 1'b0;
  int           latency_common = -1;
  longint       data_errors = 0;
  longint       lane_data_errors [16];
  longint       requested_data_errors = 0;
  int           words_compared = 0;

  always @(posedge clk_word) tx_history[cycle % HISTORY] <= tx_data;

  always @(negedge clk_word) begin
    for (int lane = 0; lane < 16; lane++)
      case (pattern)
        PATTERN_ZEROS: tx_data[16*lane +: 16] = 16'h0000;
        PATTERN_ONES: tx_data[16*lane +: 16] = 16'hFFFF;
        default: tx_data[16*lane +: 16] = data_word(cycle, lane);
      endcase
    if (checking) begin
      // cycle - 1 is the edge that loaded the RX word register
      rx_history[(cycle - 1) % HISTORY] = rx_data;
      if (rx_valid) begin
        valid_words++;
        if (!latency_known && valid_words == 8) find_latency(cycle - 1);
        else if (latency_known) compare_word(cycle - 1);
      end
    end
  end

  // per lane, the latency that matches the last 8 valid words
  function automatic void find_latency(input int last_edge);
    int mismatches;
    int best;
    latency_common = -1;
    for (int lane = 0; lane < 16; lane++) begin
      latency_found[lane] = -1;
      best = 8 * 16 + 1;
      for (int latency = 1; latency <= MAX_LATENCY; latency++) begin
        mismatches = 0;
        for (int edge_index = last_edge - 7; edge_index <= last_edge; edge_index++)
          mismatches += $countones(rx_history[edge_index % HISTORY][16*lane +: 16]
                                   ^ tx_history[(edge_index - latency) % HISTORY][16*lane +: 16]);
        if (mismatches < best) begin
          best = mismatches;
          latency_found[lane] = latency;
        end
      end
      if (best != 0) latency_found[lane] = -1;
      if (latency_found[lane] < 0) latency_common = MAX_LATENCY + 1;
      else if (latency_common < latency_found[lane] && latency_common <= MAX_LATENCY)
        latency_common = latency_found[lane];
    end
    latency_known = 1'b1;
    latency_every_lane = latency_common <= MAX_LATENCY;
    if (!latency_every_lane) latency_common = MAX_LATENCY;
    for (int edge_index = last_edge - 7; edge_index <= last_edge; edge_index++) compare_word(edge_index);
  endfunction

  // errors by logical lane, and those on lanes already asking for a retrain
  function automatic void compare_word(input int edge_index);
    longint errors;
    words_compared++;
    for (int lane = 0; lane < 16; lane++) begin
      errors = $countones(rx_history[edge_index % HISTORY][16*lane +: 16]
                          ^ tx_history[(edge_index - latency_common) % HISTORY][16*lane +: 16]);
      data_errors += errors;
      lane_data_errors[lane] += errors;
      if (u_logic.u_deskew.retrain_request[physical(lane)]) requested_data_errors += errors;
    end
  endfunction

  task automatic start_checking();
    valid_words = 0;
    latency_known = 1'b0;
    latency_every_lane = 1'b0;
    latency_common = -1;
    data_errors = 0;
    requested_data_errors = 0;
    words_compared = 0;
    for (int lane = 0; lane < 16; lane++) begin
      latency_found[lane] = -1;
      lane_data_errors[lane] = 0;
    end
    checking = 1'b1;
  endtask

  // words sent in the phase and not compared count as 16 errors on every lane
  task automatic stop_checking(input int words_sent);
    int tail_cycles;
    tail_cycles = latency_common > 0 ? latency_common : MAX_LATENCY;
    pattern = PATTERN_RANDOM;
    wait_cycles(tail_cycles + 1);
    checking = 1'b0;
    if (words_compared < words_sent) data_errors += longint'(words_sent - words_compared) * 256;
  endtask

  // 64 random words, 20 of zeros, 20 of ones and 64 random again
  task automatic user_data_phase();
    start_checking();
    @(negedge clk_word);
    pattern = PATTERN_RANDOM;
    wait_cycles(64);
    pattern = PATTERN_ZEROS;
    wait_cycles(20);
    pattern = PATTERN_ONES;
    wait_cycles(20);
    pattern = PATTERN_RANDOM;
    wait_cycles(64);
    stop_checking(168);
  endtask

  // Newest byte's age at the FIFO read
  //
  // For every physical lane and every clk_word edge after the FIFO's last
  // pointer capture: the edge that registers the FIFO word less the lane
  // clock edge that wrote its high byte, the slot read_select picks. The
  // settled figure restarts at each change of depth too, so it holds the word
  // delays that framing set.
  localparam real CAPTURE_AGE_PS = 500.0;
  localparam real SLIP_TAKES_BYTE_PS = 500.0;
  localparam real NO_AGE_PS = 1.0e9;

  real fifo_age_min_ps [17];
  real fifo_age_settled_ps [17];

  // Each block runs on the FIFO's own edges, where the FIFO's registers still
  // hold what they held before the edge.
  for (genvar lane = 0; lane < 17; lane++) begin : g_fifo_age
    real        written_ps [8];
    logic [2:0] depth_before = '0;
    int         read_slot;
    real        age_ps;

    initial begin
      fifo_age_min_ps[lane] = NO_AGE_PS;
      fifo_age_settled_ps[lane] = NO_AGE_PS;
      foreach (written_ps[slot]) written_ps[slot] = 0.0;
    end

    always @(posedge `KHODIE_FIFO(lane).lane_clk) written_ps[`KHODIE_FIFO(lane).write_pointer] = $realtime;

    always @(posedge clk_word) begin
      read_slot = -1;
      for (int slot = 0; slot < 8; slot++)
        if (`KHODIE_FIFO(lane).read_select == 8'(1 << slot)) read_slot = slot;
      if (read_slot >= 0 && !`KHODIE_FIFO(lane).capture) begin
        age_ps = $realtime - written_ps[read_slot];
        if (age_ps < fifo_age_min_ps[lane]) fifo_age_min_ps[lane] = age_ps;
        if (age_ps < fifo_age_settled_ps[lane]) fifo_age_settled_ps[lane] = age_ps;
      end

      // a capture or a new depth reaches the read from the next edge on
      if (`KHODIE_FIFO(lane).capture) fifo_age_min_ps[lane] = NO_AGE_PS;
      if (`KHODIE_FIFO(lane).capture || `KHODIE_FIFO(lane).depth != depth_before)
        fifo_age_settled_ps[lane] = NO_AGE_PS;
      depth_before = `KHODIE_FIFO(lane).depth;
    end
  end

  // A lane in use without a read since the capture leaves no figure.
  function automatic real worst_fifo_age_ps();
    real worst;
    worst = NO_AGE_PS;
    for (int logical = 0; logical < 16; logical++) begin
      if (fifo_age_min_ps[physical(logical)] >= NO_AGE_PS) return NO_AGE_PS;
      if (fifo_age_min_ps[physical(logical)] < worst) worst = fifo_age_min_ps[physical(logical)];
    end
    return worst;
  endfunction

  // How much later every byte could be written before the word latency
  // grows. A byte written later than the capture's sample is missed and the
  // lane's words come one byte later, which a slip of 8 or more takes back in
  // the same cycle. The word delays already sit in the settled age.
  function automatic real word_latency_margin_ps();
    real worst;
    real margin;
    worst = NO_AGE_PS;
    for (int logical = 0; logical < 16; logical++) begin
      if (fifo_age_settled_ps[physical(logical)] >= NO_AGE_PS) return NO_AGE_PS;
      margin = fifo_age_settled_ps[physical(logical)] - CAPTURE_AGE_PS
               + (lane_slip[physical(logical)] >= 8 ? SLIP_TAKES_BYTE_PS : 0.0);
      if (margin < worst) worst = margin;
    end
    return worst;
  endfunction

  function automatic void print_figure(input string name, input real value);
    if (value < NO_AGE_PS) $display("%s = %0.2f", name, value);
    else $display("%s = none", name);
  endfunction

  // training
  int train_start_cycle;
  int training_cycles;

  task automatic train_and_wait();
    train_start_cycle = cycle;
    while (!status[DONE] && !status[FAILED] && cycle - train_start_cycle < TRAIN_LIMIT_CYCLES)
      @(posedge clk_word);
    training_cycles = cycle - train_start_cycle;
  endtask

  // lane map as the logic programmed it
  logic [15:0] repair_value;
  int          failed_lane;
  int          lane_code [17];
  int          lane_slip [17];
  bit          lane_request [17];

  task automatic read_lanes();
    logic [15:0] value;
    csr_read(REPAIR, repair_value);
    failed_lane = int'(repair_value[4:0]);
    for (int lane = 0; lane < 17; lane++) begin
      csr_read(LANE_CODE + 8'(lane), value);
      lane_code[lane] = int'(value[5:0]);
      lane_slip[lane] = int'(value[9:6]);
      lane_request[lane] = value[13];
    end
  endtask

  function automatic int physical(input int logical);
    return logical < failed_lane ? logical : logical + 1;
  endfunction

  function automatic real worst_centre_error();
    real worst;
    real error;
    worst = 0.0;
    for (int logical = 0; logical < 16; logical++) begin
      error = centre_error_of(physical(logical));
      if (error > worst) worst = error;
    end
    return worst;
  endfunction

  // loopback errors of each logical lane
  longint loopback_errors [16];
  longint prbs_errors;

  task automatic loopback_phase(input int cycles);
    logic [15:0] value;
    csr_write(CTRL, CTRL_LOOPBACK | CTRL_TRACKING | CTRL_CLEAR);
    wait_cycles(cycles);
    prbs_errors = 0;
    for (int logical = 0; logical < 16; logical++) begin
      csr_read(LANE_ERRORS + 8'(physical(logical)), value);
      loopback_errors[logical] = value;
      prbs_errors += value;
    end
    csr_write(CTRL, CTRL_TRACKING);
    wait_cycles(16);
  endtask

  // codes per UI that the delay line itself has, over all 64 codes
  function automatic real line_codes_per_ui(input real scale);
    return UI_PS * 63.0 / ((t_clock_mean_ps[63] - t_clock_mean_ps[0]) * scale);
  endfunction

  real codes_per_ui_read;
  real excess_delay_read;

  task automatic read_ring();
    logic [15:0] value;
    csr_read(CODES_PER_UI, value);
    codes_per_ui_read = real'(value) / 256.0;
    csr_read(EXCESS_DELAY, value);
    excess_delay_read = real'(value) / 256.0;
  endtask

  function automatic string status_name();
    return status[DONE] ? "done" : "failed";
  endfunction

  // the STATUS flags of a failed training, joined by '+'
  function automatic string failure_reason();
    string reason;
    reason = "";
    if (status[DEAD_CLOCK]) reason = {reason, "+dead_forwarded_clock"};
    if (status[4]) reason = {reason, "+ring_fault"};
    if (status[5]) reason = {reason, "+framing_not_found"};
    if (status[MANY_FAILED]) reason = {reason, "+more_than_one_failed_lane"};
    if (status[8]) reason = {reason, "+time_out"};
    if (!status[FAILED]) reason = {reason, $sformatf("+not_done_in_%0d_cycles", TRAIN_LIMIT_CYCLES)};
    return reason.len() > 1 ? reason.substr(1, reason.len() - 1) : "unflagged";
  endfunction

  // one training with loopback and user data, printed as the model bench reads it
  real centre_error;
  int  dead_lane_repaired;

  task automatic train_report();
    train_and_wait();
    read_lanes();
    read_ring();
    centre_error = worst_centre_error();
    $display("status = %s", status_name());
    if (!status[DONE]) $display("failure = %s", failure_reason());
    $display("training_cycles = %0d", training_cycles);
    $display("codes_per_ui = %0.3f", codes_per_ui_read);
    $display("excess_delay_codes = %0.3f", excess_delay_read);
    for (int lane = 0; lane < 17; lane++) $display("lane_code_%0d = %0d", lane, lane_code[lane]);
    $display("centre_error_ui = %0.4f", centre_error);
    if (run_traffic) begin
      loopback_phase(LOOPBACK_CYCLES);
      user_data_phase();
    end
    dead_lane_repaired = run_traffic && failed_lane == dead_lane && repair_value[5] && prbs_errors == 0;
    $display("dead_lane_repaired = %0d", dead_lane_repaired);
    if (run_traffic) begin
      $display("prbs_errors = %0d", prbs_errors);
      if (latency_every_lane) $display("word_latency_cycles = %0d", latency_common);
      else $display("word_latency_cycles = none");
      $display("data_errors = %0d", data_errors);
      print_figure("fifo_age_min_ps", worst_fifo_age_ps());
      print_figure("word_latency_margin_ps", word_latency_margin_ps());
    end else begin
      $display("prbs_errors = none");
      $display("word_latency_cycles = none");
      $display("data_errors = none");
      $display("fifo_age_min_ps = none");
      $display("word_latency_margin_ps = none");
    end
  endtask

  // cases: what each sets up before reset, between trainings and after them
  int  dead_lane = 5;
  int  rounds = 1;
  bit  run_traffic = 1'b1;
  real scales [2];
  string round_tag = "";

  task automatic setup_case();
    real range_ps;
    case (case_name)
      "train": begin
        void'($value$plusargs("dead_lane=%d", dead_lane));
        model_stuck(dead_lane, 0);
      end
      "stuck_one": begin
        dead_lane = 9;
        model_stuck(dead_lane, 1);
      end
      "two_dead": begin
        model_stuck(5, 0);
        model_stuck(11, 0);
        run_traffic = 1'b0;
      end
      "dead_clock": begin
        dead_lane = -1;
        u_model.set_clock_dead(1'b1);
        run_traffic = 1'b0;
      end
      "crossing": begin
        model_stuck(dead_lane, 0);
        put_in_crossing(3);
        put_in_crossing(9);
      end
      // fast and slow ends of the line, 80 and 96 ps over the 63 codes
      "delay_scale": begin
        range_ps = t_clock_mean_ps[63] - t_clock_mean_ps[0];
        scales[0] = 80.0 / range_ps;
        scales[1] = 96.0 / range_ps;
        rounds = 2;
        model_stuck(dead_lane, 0);
      end
      "drift", "loopback", "clock_lost", "drift_retrain": model_stuck(dead_lane, 0);
      "retrain_stale": dead_lane = -1;
      "retrain_slip": dead_lane = -1;
      // a lane that stops once the sweep has passed leaves framing searching
      "timeout": begin
        dead_lane = -1;
        run_traffic = 1'b0;
        fork
          begin
            wait (status[15:12] == STATE_CENTRE);
            model_stuck(STALLED_LANE, 0);
          end
        join_none
      end
      "drift_corner": begin
        if (!$value$plusargs("drift_params=%s", drift_params_path))
          $fatal(1, "khodie_tb: case drift_corner needs +drift_params=FILE");
        void'($value$plusargs("drift_steps=%d", drift_steps));
        drift_updates = drift_steps;
        void'($value$plusargs("drift_updates=%d", drift_updates));
        if (drift_steps < 1 || drift_updates < 1 || drift_steps % drift_updates != 0
            || drift_steps / drift_updates > BLEND_STEPS_PER_UPDATE)
          $fatal(1, "khodie_tb: %0d drift steps over %0d tracking updates", drift_steps, drift_updates);
        u_model.load_drift_params(params_path, drift_params_path);
        model_stuck(dead_lane, 0);
      end
      default: $fatal(1, "khodie_tb: unknown case %s", case_name);
    endcase
  endtask

  // a lane at the data crossing at the reset code
  task automatic put_in_crossing(input int lane);
    real best_skew;
    real best_error;
    real error;
    real skew;
    best_error = -1.0;
    best_skew = 0.0;
    for (int step = 0; step <= 250; step++) begin
      skew = -0.5 * UI_PS + 0.25 * step;
      u_model.set_skew_ps(lane, skew);
      error = u_model.centre_error_ui(lane, 32);
      if (error > best_error) begin
        best_error = error;
        best_skew = skew;
      end
    end
    crossing_skew[lane] = best_skew;
    $display("crossing_lane_%0d_skew_ps = %0.2f", lane, best_skew);
    $display("crossing_lane_%0d_error_at_reset_ui = %0.3f", lane, best_error);
  endtask

  real crossing_skew [17];

  task automatic before_round(input int round);
    if (case_name == "delay_scale") begin
      u_model.set_delay_scale(scales[round]);
      round_tag = round == 0 ? "fast_" : "slow_";
      $display("delay_scale = %0.4f", scales[round]);
      $display("line_codes_per_ui = %0.3f", line_codes_per_ui(scales[round]));
    end
  endtask

  task automatic judge_round(input int round);
    real scale;
    logic [15:0] timeout_units;
    if (!run_traffic) begin
      if (case_name == "two_dead") begin
        // the failure must come before the sweep's own time-out would end training
        csr_read(TIMEOUT, timeout_units);
        check("flagged_failure", status[FAILED] && status[MANY_FAILED] && !status[DONE]);
        check("within_timeout", status[FAILED]
              && training_cycles <= START_STEPS_CYCLES + 64 * int'(timeout_units));
      end else if (case_name == "timeout") judge_timeout("framing", STATE_FRAMING, FRAMING_TIMEOUT_UNITS);
      else check("dead_clock_flagged", status[FAILED] && status[DEAD_CLOCK]);
      return;
    end
    check({round_tag, "status_done"}, status[DONE] && !status[FAILED]);
    check({round_tag, "centre_within_0p1_ui"}, status[DONE] && centre_error <= CENTRE_LIMIT_UI);
    if (dead_lane < 0) check({round_tag, "no_lane_repaired"}, failed_lane == 16 && !repair_value[5]);
    else check({round_tag, "dead_lane_on_spare"}, failed_lane == dead_lane && repair_value[5]);
    check({round_tag, "loopback_clean"}, status[DONE] && prbs_errors == 0);
    check({round_tag, "user_data_clean"}, status[DONE] && data_errors == 0 && words_compared >= 168);
    check({round_tag, "word_latency_at_most_4"}, latency_every_lane && latency_common <= LATENCY_LIMIT);
    scale = case_name == "delay_scale" ? scales[round] : 1.0;
    if (case_name == "train" || case_name == "delay_scale")
      check({round_tag, "codes_per_ui_within_1"}, status[DONE]
            && codes_per_ui_read > line_codes_per_ui(scale) - 1.0
            && codes_per_ui_read < line_codes_per_ui(scale) + 1.0);
  endtask

  // tracking updates of the ring meter, seen at the falling edge
  task automatic wait_track_update();
    int waited;
    waited = 0;
    do begin
      @(negedge clk_word);
      waited++;
      if (waited > TRACK_LIMIT_CYCLES) $fatal(1, "khodie_tb: no tracking update in %0d cycles", TRACK_LIMIT_CYCLES);
    end while (!u_logic.u_ring_meter.track_valid);
  endtask

  // every logical lane's error once tracking has acted on the last update
  int  drift_steps = 32;
  int  drift_updates = 32;
  real lane_residual [16];
  int  request_step [16];
  int  tracked_code [17];

  task automatic sample_residuals(input int step);
    real error;
    wait_track_update();
    wait_cycles(TRACK_SETTLE_CYCLES);
    read_lanes();
    for (int logical = 0; logical < 16; logical++) begin
      error = centre_error_of(physical(logical));
      if (lane_request[physical(logical)]) begin
        if (request_step[logical] < 0) request_step[logical] = step;
      end else if (error > lane_residual[logical]) lane_residual[logical] = error;
    end
    $display("drift_step_%0d_data_errors = %0d", step, data_errors);
  endtask

  // Trained on the first set, the model moves to the second in equal steps.
  // The steps between two tracking updates come 512 cycles apart and all
  // before the next count window opens, so every residual is taken after the
  // logic has measured the ring at the blend it samples. The ramp ends with a
  // scheduled full training whether or not a lane asks, so the retrained
  // figure exists at every corner.
  task automatic drift_corner_phase();
    int  requests;
    int  first_cycle;
    int  step;
    real residual;
    for (int logical = 0; logical < 16; logical++) begin
      lane_residual[logical] = 0.0;
      request_step[logical] = -1;
    end
    start_checking();
    first_cycle = cycle;
    sample_residuals(0);
    step = 0;
    for (int update = 1; update <= drift_updates; update++) begin
      for (int part = 0; part < drift_steps / drift_updates; part++) begin
        if (part > 0) wait_cycles(BLEND_STEP_CYCLES);
        step++;
        u_model.set_blend(real'(step) / real'(drift_steps));
      end
      sample_residuals(step);
    end
    stop_checking(cycle - first_cycle);
    foreach (tracked_code[lane]) tracked_code[lane] = lane_code[lane];

    requests = 0;
    residual = 0.0;
    for (int logical = 0; logical < 16; logical++) begin
      if (request_step[logical] >= 0) requests++;
      if (lane_residual[logical] > residual) residual = lane_residual[logical];
      $display("drift_lane_%0d_residual_ui = %0.4f", logical, lane_residual[logical]);
      $display("drift_lane_%0d_request_step = %0d", logical, request_step[logical]);
      $display("drift_lane_%0d_code = %0d", logical, lane_code[physical(logical)]);
      $display("drift_lane_%0d_final_error_ui = %0.4f", logical, centre_error_of(physical(logical)));
      $display("drift_lane_%0d_data_errors = %0d", logical, lane_data_errors[logical]);
    end
    $display("drift_steps = %0d", drift_steps);
    $display("drift_updates = %0d", drift_updates);
    $display("drift_cycles = %0d", cycle - first_cycle);
    $display("drift_codes_per_ui = %0.3f", codes_per_ui_read);
    $display("drift_requests = %0d", requests);
    $display("drift_residual_ui = %0.4f", residual);
    $display("drift_words_compared = %0d", words_compared);
    $display("drift_data_errors = %0d", data_errors);
    $display("drift_data_errors_after_request = %0d", requested_data_errors);
    print_figure("drift_fifo_age_min_ps", worst_fifo_age_ps());
    check("drift_residual_within_0p1_ui", residual <= CENTRE_LIMIT_UI);
    check("drift_tracked_traffic_clean", data_errors == requested_data_errors
                                         && words_compared >= drift_updates * 4096);
    check("drift_request_flag", (requests != 0) == status[RETRAIN]);

    csr_write(CTRL, CTRL_TRAIN | CTRL_TRACKING);
    wait_cycles(2);
    train_and_wait();
    read_lanes();
    centre_error = worst_centre_error();
    $display("drift_retrained_status = %s", status_name());
    $display("drift_retrained_centre_error_ui = %0.4f", centre_error);
    for (int logical = 0; logical < 16; logical++)
      $display("drift_retrained_lane_%0d_code = %0d", logical, lane_code[physical(logical)]);
    user_data_phase();
    $display("drift_retrained_data_errors = %0d", data_errors);
    check("drift_retrained", status[DONE] && centre_error <= CENTRE_LIMIT_UI);
    check("drift_retrained_traffic_clean", data_errors == 0 && words_compared >= 168);
  endtask

  // a step time-out: flagged, in the expected state, at the programmed time
  task automatic judge_timeout(input string step, input logic [3:0] step_state, input logic [15:0] units);
    int expected;
    expected = 64 * int'(units);
    $display("%s_timeout_state = %0d", step, state_before_failure);
    $display("%s_timeout_cycles = %0d", step, state_before_failure_cycles);
    check({step, "_timeout_flagged"}, status[FAILED] && status[TIMED_OUT] && !status[DONE]
          && status[FRAMING_LOST] == (step_state == STATE_FRAMING)
          && !status[DEAD_CLOCK] && !status[4] && !status[MANY_FAILED]);
    check({step, "_timeout_state"}, status[FAILED] && state_before_failure == step_state);
    check({step, "_timeout_at_limit"}, state_before_failure_cycles >= expected
          && state_before_failure_cycles <= expected + 4);
  endtask

  int last_update_cycle = -1;
  always @(posedge clk_word) if (u_logic.u_ring_meter.track_valid) last_update_cycle <= cycle;

  // Drift in tracked traffic until a lane asks, then the retrain a host
  // would write at once. With seed 1 the first request comes from a low lane,
  // so the retrain starts while tracking still works through that update.
  task automatic drift_retrain_phase();
    int  waited;
    int  requests;
    bit  flag_seen;
    for (int step = 1; step <= REQUEST_DRIFT_STEPS; step++) begin
      u_model.set_drift(1.0 + (REQUEST_DRIFT_RATIO - 1.0) * step / real'(REQUEST_DRIFT_STEPS));
      wait_cycles(REQUEST_STEP_CYCLES);
    end
    waited = 0;
    while (!status[RETRAIN] && waited < REQUEST_LIMIT_CYCLES) begin
      @(posedge clk_word);
      waited++;
    end
    flag_seen = status[RETRAIN];
    csr_write(CTRL, CTRL_TRAIN | CTRL_TRACKING);
    $display("request_wait_cycles = %0d", waited);
    $display("retrain_after_update_cycles = %0d", cycle - last_update_cycle);
    check("request_raised", flag_seen);

    wait_cycles(2);
    train_and_wait();
    read_lanes();
    centre_error = worst_centre_error();
    requests = 0;
    for (int lane = 0; lane < 17; lane++) begin
      if (lane_request[lane]) requests++;
      $display("retrained_lane_%0d_code = %0d", lane, lane_code[lane]);
      $display("retrained_lane_%0d_request = %0d", lane, lane_request[lane]);
    end
    $display("retrained_status = %s", status_name());
    $display("retrained_centre_error_ui = %0.4f", centre_error);
    $display("retrained_requests = %0d", requests);
    $display("retrained_request_flag = %0d", status[RETRAIN]);
    check("retrained", status[DONE] && !status[FAILED] && centre_error <= CENTRE_LIMIT_UI);
    check("no_request_after_retrain", status[DONE] && requests == 0);
    check("request_flag_clear_after_retrain", status[DONE] && !status[RETRAIN]);
    if (case_name == "drift_retrain") begin
      user_data_phase();
      $display("retrained_data_errors = %0d", data_errors);
      check("retrained_traffic_clean", status[DONE] && data_errors == 0 && words_compared >= 168);
    end
  endtask

  // A retrain after a training that framed some lane at a large slip (12 or
  // more unless +least_slip says otherwise). Every training clears the slips,
  // so the retrain's sweep reads the lanes as the first one did, picks the
  // same sampling phase within one code and fails no lane. Where a centre and
  // the centre one UI away have equal room, either may be placed, so a code
  // one UI of codes away is the same phase.
  task automatic retrain_slip_phase();
    logic [15:0] value;
    int          first_code [17];
    int          least_slip;
    int          largest_slip;
    int          moved;
    int          failed_lanes;
    int          step;
    int          ui_codes;
    largest_slip = 0;
    for (int lane = 0; lane < 17; lane++) begin
      csr_read(LANE_CODE + 8'(lane), value);
      first_code[lane] = int'(value[5:0]);
      $display("first_lane_%0d_slip = %0d", lane, value[9:6]);
      if (lane != failed_lane && int'(value[9:6]) > largest_slip) largest_slip = int'(value[9:6]);
    end
    least_slip = 12;
    void'($value$plusargs("least_slip=%d", least_slip));
    $display("largest_slip = %0d", largest_slip);
    check($sformatf("slip_of_%0d_or_more", least_slip), largest_slip >= least_slip);

    csr_write(CTRL, CTRL_TRAIN | CTRL_TRACKING);
    wait_cycles(2);
    train_and_wait();
    read_lanes();
    read_ring();
    moved = 0;
    failed_lanes = 0;
    ui_codes = int'($floor(codes_per_ui_read + 0.5));
    for (int lane = 0; lane < 17; lane++) begin
      csr_read(LANE_CODE + 8'(lane), value);
      if (value[12]) failed_lanes++;
      step = lane_code[lane] - first_code[lane];
      if (step < 0) step = -step;
      if (step > 1 && (step < ui_codes - 1 || step > ui_codes + 1)) moved++;
      $display("retrained_lane_%0d_code = %0d", lane, lane_code[lane]);
      $display("retrained_lane_%0d_slip = %0d", lane, value[9:6]);
    end
    $display("retrained_status = %s", status_name());
    if (!status[DONE]) $display("retrained_failure = %s", failure_reason());
    $display("retrained_training_cycles = %0d", training_cycles);
    $display("retrained_codes_moved = %0d", moved);
    $display("retrained_failed_lanes = %0d", failed_lanes);
    check("retrained", status[DONE] && !status[FAILED]);
    check("retrained_phase_within_1_code", status[DONE] && moved == 0);
    check("retrained_no_lane_failed", failed_lanes == 0 && failed_lane == 16 && !repair_value[5]);
  endtask

  // drift tracking, loopback fault counting, failures that must hold
  task automatic after_rounds();
    int          requests;
    int          lane;
    real         residual;
    real         error;
    longint      others;
    logic [15:0] value;
    case (case_name)
      "two_dead", "dead_clock": begin
        wait_cycles(FAILURE_HOLD_CYCLES);
        check("never_done", !status[DONE] && status[FAILED]);
      end

      // the ring period 8% longer after training, tracked in traffic
      "drift": begin
        model_drift(DRIFT_RATIO);
        start_checking();
        wait_cycles(DRIFT_CYCLES);
        stop_checking(DRIFT_CYCLES);
        read_lanes();
        requests = 0;
        residual = 0.0;
        for (int logical = 0; logical < 16; logical++) begin
          csr_read(LANE_CODE + 8'(physical(logical)), value);
          error = centre_error_of(physical(logical));
          if (value[13]) requests++;
          else if (error > residual) residual = error;
        end
        $display("drift_ratio = %0.3f", DRIFT_RATIO);
        for (int index = 0; index < 17; index++) $display("drift_lane_code_%0d = %0d", index, lane_code[index]);
        $display("drift_requests = %0d", requests);
        $display("drift_residual_ui = %0.4f", residual);
        $display("drift_data_errors = %0d", data_errors);
        check("drift_residual_within_0p1_ui", residual <= CENTRE_LIMIT_UI);
        check("drift_traffic_clean", data_errors == 0 && words_compared >= DRIFT_CYCLES);
        check("drift_request_flag", (requests != 0) == status[RETRAIN]);
        if (requests != 0) begin
          csr_write(CTRL, CTRL_TRAIN | CTRL_TRACKING);
          wait_cycles(2);
          train_and_wait();
          read_lanes();
          centre_error = worst_centre_error();
          $display("drift_retrained_centre_error_ui = %0.4f", centre_error);
          check("drift_retrained", status[DONE] && centre_error <= CENTRE_LIMIT_UI);
        end
      end

      "drift_corner": drift_corner_phase();

      "retrain_stale", "drift_retrain": drift_retrain_phase();

      "retrain_slip": retrain_slip_phase();

      // a sweep that overruns one unit, after the framing time-out
      "timeout": begin
        model_stuck(STALLED_LANE, -1);
        csr_write(TIMEOUT, 16'd1);
        csr_write(CTRL, CTRL_TRAIN | CTRL_TRACKING);
        wait_cycles(2);
        train_and_wait();
        judge_timeout("sweep", STATE_SWEEP, 16'd1);
      end

      // the forwarded clock stops in traffic
      "clock_lost": begin
        int lost_cycle;
        u_model.set_clock_dead(1'b1);
        lost_cycle = cycle;
        while (!status[FAILED] && cycle - lost_cycle < CLOCK_LOSS_HOLD_CYCLES) @(posedge clk_word);
        $display("clock_loss_flag_cycles = %0d", cycle - lost_cycle);
        check("clock_loss_flagged", status[FAILED] && status[DEAD_CLOCK] && !status[DONE]);
        check("clock_loss_flag_in_time", status[FAILED] && cycle - lost_cycle <= CLOCK_LOSS_LIMIT_CYCLES);
        check("clock_loss_left_traffic", status[FAILED] && state_before_failure == STATE_DONE);
        @(negedge clk_word);
        check("clock_loss_rx_valid_low", !rx_valid);
        wait_cycles(CLOCK_LOSS_HOLD_CYCLES);
        check("clock_loss_never_done", !status[DONE] && status[FAILED] && !rx_valid);
      end

      // loopback counts errors on the lane that breaks and on no other
      "loopback": begin
        lane = physical(3);
        for (int phase = 0; phase < 3; phase++) begin
          if (phase == 1) model_stuck(lane, 0);
          if (phase == 2) model_stuck(lane, -1);
          csr_write(CTRL, CTRL_LOOPBACK | CTRL_TRACKING);
          wait_cycles(16);
          loopback_phase(2 * LOOPBACK_CYCLES);
          others = prbs_errors - loopback_errors[3];
          $display("loopback_phase_%0d_lane_errors = %0d", phase, loopback_errors[3]);
          $display("loopback_phase_%0d_other_errors = %0d", phase, others);
          if (phase == 1) check("broken_lane_counted", loopback_errors[3] >= 16 * 64);
          else check($sformatf("phase_%0d_lane_clean", phase), loopback_errors[3] == 0);
          check($sformatf("phase_%0d_other_lanes_clean", phase), others == 0);
        end
      end

      default: ;
    endcase
  endtask

  // model calls with one call site each
  // The drift comes as a ramp of 32 steps over 8,192 cycles. Supply and
  // temperature never move every lane clock by 17 ps at once, and a single
  // step left about half the scrambled bits in error over the next 10,500 cycles.
  task automatic model_drift(input real ratio);
    for (int step = 1; step <= DRIFT_STEPS; step++) begin
      u_model.set_drift(1.0 + (ratio - 1.0) * step / real'(DRIFT_STEPS));
      wait_cycles(DRIFT_STEP_CYCLES);
    end
  endtask

  task automatic model_stuck(input int lane, input int level);
    u_model.set_stuck(lane, level);
  endtask

  function automatic real centre_error_of(input int lane);
    return u_model.centre_error_ui(lane, lane_code[lane]);
  endfunction

  // The lane bench's pattern through lane 0's model at the trained code, or
  // after drift_corner at the code tracking left before any retrain. The
  // sampling instants follow a clock launch at 0 ps, as the dump's time does.
  task automatic play_lane_patterns();
    string pattern_path;
    string dump_path;
    real   even_ps;
    real   odd_ps;
    int    code;
    if (!$value$plusargs("play_patterns=%s", pattern_path)) return;
    if (!$value$plusargs("play_dump=%s", dump_path)) $fatal(1, "khodie_tb: +play_patterns needs +play_dump=FILE");
    code = case_name == "drift_corner" ? tracked_code[0] : lane_code[0];
    u_model.play_patterns(0, code, pattern_path, dump_path, even_ps, odd_ps);
    $display("play_code = %0d", code);
    $display("play_even_ps = %0.4f", even_ps);
    $display("play_odd_ps = %0.4f", odd_ps);
    $display("play_amp_delay_ps = %0.4f", khodie_model_pkg::amp_delay_ps);
  endtask

  // skews from the seed, sampler offsets and aperture from plusargs, then reset
  task automatic start_link();
    for (int lane = 1; lane < 17; lane++)
      u_model.set_skew_ps(lane, case_name == "crossing" && (lane == 3 || lane == 9)
                                ? crossing_skew[lane] : uniform(lane, 1, -0.5 * UI_PS, 0.5 * UI_PS));
    for (int lane = 0; lane < 17; lane++) u_model.set_clkdiv_phase(lane, clkdiv_phase);
    u_model.set_lane_clock_start_ps(500.0 * fifo_phase);
    if (offset_mv != 0.0)
      for (int lane = 0; lane < 17; lane++)
        u_model.set_offset_mv(lane, signed_offset(lane, 0), signed_offset(lane, 1));
    if (aperture_ps >= 0.0) u_model.set_aperture_ps(aperture_ps);
    before_round(0);
    wait_cycles(20);
    rst_n = 1'b1;
    wait_cycles(4);
    // E other than the reset figure is written while the sequencer waits for the lane clocks
    if (excess_delay_codes >= 0.0) csr_write(EXCESS_DELAY, 16'($rtoi(excess_delay_codes * 256.0 + 0.5)));
    if (case_name == "timeout") csr_write(TIMEOUT, FRAMING_TIMEOUT_UNITS);
  endtask

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "khodie_tb: +params=FILE is required");
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "khodie_tb: +case=NAME is required");
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("clkdiv_phase=%d", clkdiv_phase));
    void'($value$plusargs("fifo_phase=%d", fifo_phase));
    void'($value$plusargs("offset_mv=%f", offset_mv));
    void'($value$plusargs("aperture_ps=%f", aperture_ps));
    void'($value$plusargs("excess_delay_codes=%f", excess_delay_codes));
    if (clkdiv_phase < 0 || clkdiv_phase > 3) $fatal(1, "khodie_tb: clkdiv_phase %0d", clkdiv_phase);
    if (fifo_phase < 0 || fifo_phase > 1) $fatal(1, "khodie_tb: fifo_phase %0d", fifo_phase);
    read_params();
    u_model.load_params(params_path);
    u_model.set_seed(seed);
    $display("case = %s", case_name);
    $display("seed = %0d", seed);
    $display("clkdiv_phase = %0d", clkdiv_phase);
    $display("fifo_phase = %0d", fifo_phase);
    $display("offset_mv = %0.1f", offset_mv);
    if (aperture_ps >= 0.0) $display("aperture_ps = %0.1f", aperture_ps);
    setup_case();
    clocks_on = 1'b1;
    start_link();
    for (int round = 0; round < rounds; round++) begin
      if (round > 0) begin
        before_round(round);
        csr_write(CTRL, CTRL_TRAIN | CTRL_TRACKING);
        wait_cycles(2);
      end
      train_report();
      judge_round(round);
    end
    after_rounds();
    play_lane_patterns();
    $display("checks = %0d", checks);
    $display("checks_failed = %0d", check_failures);
    $display("end = %s", case_name);
    $finish;
  end

endmodule
