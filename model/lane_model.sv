// One data lane from its pad to the deserialised word and rck2.
// Each clk_ser cycle the lane sums the channel pulses of the new bytes on the
// UI/16 grid, passes them through the amplifier, then decides every sampler
// clock edge whose aperture the computed output covers. rck2 edges and words
// go into time-ordered queues that two processes play out in simulation time.
module lane_model (
  input  int         lane_index,
  input  logic [7:0] victim_word,
  input  real        victim_swing,
  input  real        victim_launch_ps,
  input  int         victim_cycle,
  input  logic [7:0] aggressor1_word,
  input  real        aggressor1_swing,
  input  logic [7:0] aggressor2_word,
  input  real        aggressor2_swing,
  input  real        clock_swing,
  input  bit         clock_dead,
  input  logic [5:0] code,
  input  real        skew_ps,
  input  bit         offset_fixed,
  input  real        offset_even_mv,
  input  real        offset_odd_mv,
  input  int         stuck,
  input  int         clkdiv_phase,
  input  real        clock_start_ps,
  input  int         seed,
  output logic [7:0] rx_word,
  output logic       rck2
);
  timeunit 1ps;
  timeprecision 1fs;
  import khodie_model_pkg::*;
  /* verilator no_inline_module */

  localparam int EDGE_DEPTH = 32;
  localparam int WORD_DEPTH = 8;
  localparam int EVENT_DEPTH = 64;
  localparam real WATCHDOG_PS = 4000.0;

  channel_model u_channel ();
  rx_amp_model u_amp ();
  clk_path_model u_clock (
    .phase   (clkdiv_phase),
    .start_ps(clock_start_ps)
  );
  sampler_model u_even (
    .lane_index  (lane_index),
    .side        (0),
    .offset_fixed(offset_fixed),
    .fixed_mv    (offset_even_mv),
    .stuck       (stuck),
    .seed        (seed)
  );
  sampler_model u_odd (
    .lane_index  (lane_index),
    .side        (1),
    .offset_fixed(offset_fixed),
    .fixed_mv    (offset_odd_mv),
    .stuck       (stuck),
    .seed        (seed)
  );

  int  cycles = 0;
  int  unloaded_cycles = 0;
  real origin_ps = 0.0;  // simulation time of frame 0, the first cycle's launch
  real clock_on_since_ps = -1.0;
  int  epoch_seen = 0;
  int  grace_cycles = 0;
  int  capture_edges_used = 0;

  // forwarded clock launches waiting for the amplifier output
  real edge_launch_ps [0:EDGE_DEPTH-1];
  int  edge_head = 0;
  int  edge_tail = 0;

  // words decided and waiting for their rck2 edge
  logic [7:0] assembling = 8'h00;
  logic [7:0] ready_word [0:WORD_DEPTH-1];
  int         ready_capture_edge [0:WORD_DEPTH-1];
  int         ready_head = 0;
  int         ready_tail = 0;

  // output queues
  real        clock_event_ps [0:EVENT_DEPTH-1];
  logic       clock_event_level [0:EVENT_DEPTH-1];
  int         clock_head = 0;
  int         clock_tail = 0;
  real        word_event_ps [0:EVENT_DEPTH-1];
  logic [7:0] word_event_value [0:EVENT_DEPTH-1];
  int         word_head = 0;
  int         word_tail = 0;
  real        last_clock_event_ps = -1.0e30;
  real        last_word_event_ps = -1.0e30;
  real        last_rise_ps = -1.0e30;
  real        last_fall_ps = -1.0e30;
  bit         fall_since_rise = 1'b0;
  real        last_toggle_ps = -1.0e30;

  // figures for benches
  int  words_out = 0;
  int  words_dropped = 0;
  real last_q_ps = 0.0;

  int  dump_fd = 0;

  initial begin
    rx_word = 8'h00;
    rck2 = 1'b0;
  end

  // The lane named by +model_amp_dump_lane (0 by default) writes its
  // amplifier output to the file named by +model_amp_dump.
  function automatic void open_dump();
    string dump_path;
    int dump_lane;
    if ($value$plusargs("model_amp_dump=%s", dump_path)) begin
      if (!$value$plusargs("model_amp_dump_lane=%d", dump_lane)) dump_lane = 0;
      if (dump_lane == lane_index) begin
        dump_fd = $fopen(dump_path, "w");
        if (dump_fd == 0) $fatal(1, "lane_model: cannot write %s", dump_path);
        $fdisplay(dump_fd, "# lane %0d amplifier output: time_ps out_mv vref_mv", lane_index);
      end
    end
  endfunction

  // An event earlier than the last queued one is a model fault, except in
  // the cycles after a change of timing parameters, where it is held back.
  function automatic real causal(input real when_ps, input real last_ps, input string what);
    real earliest;
    earliest = last_ps > $realtime ? last_ps : $realtime;
    if (when_ps >= earliest) return when_ps;
    if (grace_cycles > 0) return earliest;
    $fatal(1, "lane_model %0d: %s at %0.3f ps is behind %0.3f ps", lane_index, what, when_ps, earliest);
    return earliest;
  endfunction

  function automatic void queue_clock(input real when_ps, input logic level);
    if (clock_tail - clock_head >= EVENT_DEPTH) $fatal(1, "lane_model %0d: rck2 queue full", lane_index);
    when_ps = causal(when_ps, last_clock_event_ps, "rck2 edge");
    clock_event_ps[clock_tail % EVENT_DEPTH] = when_ps;
    clock_event_level[clock_tail % EVENT_DEPTH] = level;
    clock_tail++;
    last_clock_event_ps = when_ps;
    if (level) last_rise_ps = when_ps;
    else last_fall_ps = when_ps;
  endfunction

  function automatic void queue_word(input real when_ps, input logic [7:0] value);
    if (word_tail - word_head >= EVENT_DEPTH) $fatal(1, "lane_model %0d: word queue full", lane_index);
    when_ps = causal(when_ps, last_word_event_ps, "word");
    word_event_ps[word_tail % EVENT_DEPTH] = when_ps;
    word_event_value[word_tail % EVENT_DEPTH] = value;
    word_tail++;
    last_word_event_ps = when_ps;
  endfunction

  // The rck2 rise of clock edge rise_edge takes the word whose capture edge
  // it is, and that word goes onto rx_lane at the falling edge before it.
  function automatic void rise(input int rise_edge, input real rise_ps, input bit enabled);
    logic [7:0] value;
    bit found;
    real place_ps;
    found = 1'b0;
    while (ready_head != ready_tail && ready_capture_edge[ready_head % WORD_DEPTH] <= rise_edge) begin
      if (ready_capture_edge[ready_head % WORD_DEPTH] == rise_edge) begin
        value = ready_word[ready_head % WORD_DEPTH];
        found = 1'b1;
      end else begin
        words_dropped++;
      end
      ready_head++;
    end
    if (!enabled) return;
    if (found) begin
      place_ps = fall_since_rise ? last_fall_ps : rise_ps - 0.5 * CYCLE_PS;
      if (place_ps <= last_rise_ps) place_ps = 0.5 * (last_rise_ps + rise_ps);
      if (place_ps < $realtime) place_ps = $realtime;
      if (place_ps <= last_rise_ps || place_ps >= rise_ps)
        $fatal(1, "lane_model %0d: no time to place a word before the rck2 edge at %0.3f ps", lane_index, rise_ps);
      queue_word(place_ps, value);
      words_out++;
    end
    queue_clock(rise_ps, 1'b1);
    fall_since_rise = 1'b0;
  endfunction

  function automatic void fall(input real fall_ps, input bit enabled);
    if (!enabled) return;
    queue_clock(fall_ps, 1'b0);
    fall_since_rise = 1'b1;
  endfunction

  // Decide every queued clock edge that the amplifier output now covers.
  task automatic decide_edges();
    real launch_ps;
    real even_ps;
    real odd_ps;
    real even_sample_ps;
    real odd_sample_ps;
    real half_window_ps;
    real centre_mv;
    real low_mv;
    real high_mv;
    bit even_bit;
    bit odd_bit;
    int position;
    int edge_index;
    int action;
    real action_ps;
    bit enabled;
    while (edge_head != edge_tail) begin
      launch_ps = edge_launch_ps[edge_head % EDGE_DEPTH];
      if ($isunknown(code)) $fatal(1, "lane_model %0d: unknown delay code at %0t", lane_index, $realtime);
      u_clock.edge_times(int'(code), launch_ps, even_ps, odd_ps);
      even_sample_ps = even_ps - skew_ps - amp_delay_ps;
      odd_sample_ps = odd_ps - skew_ps - amp_delay_ps;
      half_window_ps = 0.5 * aperture_ps;
      if (!u_amp.ready(even_sample_ps + half_window_ps) || !u_amp.ready(odd_sample_ps + half_window_ps)) break;
      edge_head++;

      u_amp.probe(even_sample_ps, half_window_ps, centre_mv, low_mv, high_mv);
      even_bit = u_even.decide(centre_mv, low_mv, high_mv);
      u_amp.probe(odd_sample_ps, half_window_ps, centre_mv, low_mv, high_mv);
      odd_bit = u_odd.decide(centre_mv, low_mv, high_mv);
      last_q_ps = u_odd.q_time_ps(origin_ps + odd_ps);

      if (capture_edges != capture_edges_used)
        $fatal(1, "lane_model %0d: the deserialiser's capture moved from %0d to %0d sampler periods in a run",
               lane_index, capture_edges_used, capture_edges);

      // bit 0 is the even decision of the word's first edge
      edge_index = u_clock.edges;
      position = u_clock.word_position(capture_edges);
      assembling[2 * position] = even_bit;
      assembling[2 * position + 1] = odd_bit;
      if (position == 3) begin
        if (ready_tail - ready_head >= WORD_DEPTH) $fatal(1, "lane_model %0d: word buffer full", lane_index);
        ready_word[ready_tail % WORD_DEPTH] = assembling;
        ready_capture_edge[ready_tail % WORD_DEPTH] = edge_index + capture_edges;
        ready_tail++;
      end

      u_clock.divide(origin_ps + even_ps, action, action_ps, enabled);
      if (action == DIVIDER_RISE) rise(edge_index, action_ps, enabled);
      else if (action == DIVIDER_FALL) fall(action_ps, enabled);
    end
  endtask

  task automatic step_cycle();
    real frame_ps;
    bit clock_on;
    if (!loaded) begin
      if (++unloaded_cycles > 64) $fatal(1, "lane_model %0d: clk_ser runs but no parameters are loaded", lane_index);
      return;
    end
    if (cycles == 0) begin
      open_dump();
      u_amp.reset();
      capture_edges_used = capture_edges;
      epoch_seen = timing_epoch;
    end
    if (timing_epoch != epoch_seen) begin
      epoch_seen = timing_epoch;
      grace_cycles = 4;
    end else if (grace_cycles > 0) begin
      grace_cycles--;
    end

    frame_ps = CYCLE_PS * cycles;
    origin_ps = victim_launch_ps - frame_ps;
    u_channel.step(victim_word, victim_swing, aggressor1_word, aggressor1_swing, aggressor2_word, aggressor2_swing);
    for (int unsigned point = 0; point < STEPS_PER_CYCLE; point++) u_amp.push(u_channel.pad_mv[point]);
    if (dump_fd != 0)
      for (int point = cycles * STEPS_PER_CYCLE; point < (cycles + 1) * STEPS_PER_CYCLE; point++)
        $fdisplay(dump_fd, "%0.4f %0.4f %0.4f", origin_ps + point * STEP_PS + amp_delay_ps + skew_ps, u_amp.out_at(point),
                  u_amp.ref_at(point));

    // The clock lane launches a rising edge at every even bit slot.
    clock_on = clock_swing > 0.0 && !clock_dead;
    if (clock_on) begin
      if (edge_tail - edge_head > EDGE_DEPTH - 4) $fatal(1, "lane_model %0d: clock edge buffer full", lane_index);
      for (int slot = 0; slot < 8; slot += 2) begin
        edge_launch_ps[edge_tail % EDGE_DEPTH] = frame_ps + slot * UI_PS;
        edge_tail++;
      end
    end

    // forwarded clock on, lane clock still
    if (!clock_on) clock_on_since_ps = -1.0;
    else if (clock_on_since_ps < 0.0) clock_on_since_ps = $realtime;
    else if ($realtime - clock_on_since_ps > WATCHDOG_PS + tx_launch_delay_ps() + lane_clock_insertion_ps
                                             + clock_start_ps && $realtime - last_toggle_ps > 3.0 * CYCLE_PS)
      $fatal(1, "lane_model %0d: forwarded clock on since %0.1f ps but rck2 idle since %0.1f ps", lane_index,
             clock_on_since_ps, last_toggle_ps);

    cycles++;
    decide_edges();
  endtask

  always @(victim_cycle) step_cycle();

  // The logic's lane clock tree puts its FIFO's write one insertion after
  // rck2. The word keeps its place, since it is stable from the fall before.
  real lane_clock_ps;

  always begin
    if (clock_head == clock_tail) begin
      @(clock_tail);
    end else begin
      lane_clock_ps = clock_event_ps[clock_head % EVENT_DEPTH] + lane_clock_insertion_ps;
      if (lane_clock_ps > $realtime) #(lane_clock_ps - $realtime);
      rck2 = clock_event_level[clock_head % EVENT_DEPTH];
      last_toggle_ps = $realtime;
      clock_head++;
    end
  end

  always begin
    if (word_head == word_tail) begin
      @(word_tail);
    end else begin
      if (word_event_ps[word_head % EVENT_DEPTH] > $realtime) #(word_event_ps[word_head % EVENT_DEPTH] - $realtime);
      rx_word = word_event_value[word_head % EVENT_DEPTH];
      word_head++;
    end
  end
endmodule
