// The module's 17 data lanes, the forwarded clock lane and the replica ring.
// Physically the clock lane sits beside lane 0 and lane 16 is at the far
// end, so each lane takes its two neighbours as aggressors. At load_params
// (and after a change of drift or delay scale) a spare channel and
// amplifier find the amplifier delay and the eye centre that
// centre_error_ui measures against.
module link_model (
  input  logic         clk_ser,
  input  logic [135:0] tx_lane,
  input  logic [2:0]   tx_zcode,
  input  logic [2:0]   tx_clk_zcode,
  input  logic [101:0] dly_code,
  input  logic         ring_en,
  input  logic [5:0]   ring_code,
  output logic [135:0] rx_lane,
  output logic [16:0]  rx_lane_clk,
  output logic         ring_clk
);
  timeunit 1ps;
  timeprecision 1fs;
  import khodie_model_pkg::*;

  localparam int EYE_WARM_CYCLES = 48;
  localparam int EYE_CYCLES = 127;
  localparam int EYE_BINS = 1024;
  localparam int ARM_LIMIT_CYCLES = 2000;

  // per-lane settings
  real skew_setting_ps [0:LANES-1];
  bit  offset_fixed [0:LANES-1];
  real offset_even_mv [0:LANES-1];
  real offset_odd_mv [0:LANES-1];
  int  stuck_setting [0:LANES-1];
  int  phase_setting [0:LANES-1];
  bit  clock_dead = 1'b0;
  real clock_start_ps = 0.0;
  int  seed_value = 1;
  bit  settings_ready = 1'b0;

  // Each task that changes a setting bumps this, and every lane copies its
  // own settings again. Icarus does not pass elements of real arrays
  // through ports, so the lanes get copies of their own.
  int settings_version = 0;

  // The harness may call a task at time 0 before this module's initial
  // block runs, so every task sets the defaults first.
  function automatic void default_settings();
    if (settings_ready) return;
    for (int lane = 0; lane < LANES; lane++) begin
      skew_setting_ps[lane] = 0.0;
      offset_even_mv[lane] = 0.0;
      offset_odd_mv[lane] = 0.0;
      offset_fixed[lane] = 1'b0;
      stuck_setting[lane] = -1;
      phase_setting[lane] = 0;
    end
    settings_ready = 1'b1;
    settings_version++;
  endfunction

  initial default_settings();

  // transmitters: 0 is the clock lane, q is data lane q - 1, and an idle
  // driver stands beyond lane 16, which has no neighbour on that side
  for (genvar q = 0; q <= LANES + 1; q++) begin : tx
    logic [7:0] word;
    real        swing;
    real        launch_ps;
    int         cycle;
    if (q == 0) begin : clock
      tx_model #(.CLOCK_LANE(1'b1)) u_tx (
        .clk_ser  (clk_ser),
        .bits     (8'h55),
        .zcode    (tx_clk_zcode),
        .word     (word),
        .swing    (swing),
        .launch_ps(launch_ps),
        .cycle    (cycle)
      );
    end else if (q <= LANES) begin : data
      tx_model u_tx (
        .clk_ser  (clk_ser),
        .bits     (tx_lane[8*(q-1)+:8]),
        .zcode    (tx_zcode),
        .word     (word),
        .swing    (swing),
        .launch_ps(launch_ps),
        .cycle    (cycle)
      );
    end else begin : idle
      tx_model u_tx (
        .clk_ser  (clk_ser),
        .bits     (8'h00),
        .zcode    (3'b000),
        .word     (word),
        .swing    (swing),
        .launch_ps(launch_ps),
        .cycle    (cycle)
      );
    end
  end

  for (genvar p = 0; p < LANES; p++) begin : data_lane
    localparam int INDEX = p;
    localparam int VICTIM = p + 1;
    localparam int LEFT = p;
    localparam int RIGHT = p + 2;
    real skew_ps;
    bit  offset_is_fixed;
    real offset_even;
    real offset_odd;
    int  stuck;
    int  phase;

    always begin
      skew_ps = skew_setting_ps[INDEX];
      offset_is_fixed = offset_fixed[INDEX];
      offset_even = offset_even_mv[INDEX];
      offset_odd = offset_odd_mv[INDEX];
      stuck = stuck_setting[INDEX];
      phase = phase_setting[INDEX];
      @(settings_version);
    end

    lane_model u_lane (
      .lane_index      (INDEX),
      .victim_word     (tx[VICTIM].word),
      .victim_swing    (tx[VICTIM].swing),
      .victim_launch_ps(tx[VICTIM].launch_ps),
      .victim_cycle    (tx[VICTIM].cycle),
      .aggressor1_word (tx[LEFT].word),
      .aggressor1_swing(tx[LEFT].swing),
      .aggressor2_word (tx[RIGHT].word),
      .aggressor2_swing(tx[RIGHT].swing),
      .clock_swing     (tx[0].swing),
      .clock_dead      (clock_dead),
      .code            (dly_code[6*p+:6]),
      .skew_ps         (skew_ps),
      .offset_fixed    (offset_is_fixed),
      .offset_even_mv  (offset_even),
      .offset_odd_mv   (offset_odd),
      .stuck           (stuck),
      .clkdiv_phase    (phase),
      .clock_start_ps  (clock_start_ps),
      .seed            (seed_value),
      .rx_word         (rx_lane[8*p+:8]),
      .rck2            (rx_lane_clk[p])
    );
  end

  dly_ring_model u_ring (
    .ring_en  (ring_en),
    .ring_code(ring_code),
    .ring_clk (ring_clk)
  );

  // Inputs are checked from the first cycle in which all of them are known,
  // which is when the logic is out of reset.
  bit armed = 1'b0;
  int unknown_cycles = 0;
  always @(negedge clk_ser) begin
    if (!armed) begin
      if (!$isunknown({tx_lane, tx_zcode, tx_clk_zcode, dly_code, ring_en, ring_code})) armed = 1'b1;
      else if (++unknown_cycles > ARM_LIMIT_CYCLES)
        $fatal(1, "link_model: inputs still unknown after %0d clk_ser cycles", ARM_LIMIT_CYCLES);
    end else begin
      if ($isunknown(tx_lane)) $fatal(1, "link_model: unknown tx_lane at %0t", $realtime);
      if ($isunknown({tx_zcode, tx_clk_zcode})) $fatal(1, "link_model: unknown zcode at %0t", $realtime);
      if ($isunknown(dly_code)) $fatal(1, "link_model: unknown dly_code at %0t", $realtime);
      if ($isunknown({ring_en, ring_code})) $fatal(1, "link_model: unknown ring enable or code at %0t", $realtime);
    end
  end

  // spare chain for the calibrations
  channel_model u_eye_channel ();
  rx_amp_model u_eye_amp ();

  logic [6:0] prbs_state [0:2];

  function automatic logic [7:0] prbs7_byte(input int source);
    logic [7:0] value;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      value[bit_index] = prbs_state[source][6] ^ prbs_state[source][5];
      prbs_state[source] = {prbs_state[source][5:0], value[bit_index]};
    end
    return value;
  endfunction

  // Amplifier delay: the model's own crossing of a rising edge after 64
  // zeros, against the middle of its settled levels, lands at t_data_ps.
  task automatic calibrate_amp_delay();
    real low_mv;
    real high_mv;
    real threshold_mv;
    real before_mv;
    real after_mv;
    real crossing_ps;
    bit found;
    u_eye_channel.reset();
    u_eye_amp.reset();
    for (int cycle = 0; cycle < 12; cycle++) begin
      u_eye_channel.step(cycle < 8 ? 8'h00 : 8'hFF, 1.0, 8'h00, 0.0, 8'h00, 0.0);
      for (int point = 0; point < STEPS_PER_CYCLE; point++) u_eye_amp.push(u_eye_channel.pad_mv[point]);
    end
    low_mv = u_eye_amp.out_at(8 * STEPS_PER_CYCLE - 1);
    high_mv = u_eye_amp.out_at(12 * STEPS_PER_CYCLE - 1);
    if (!(high_mv > low_mv + 1.0))
      $fatal(1, "link_model: the amplifier output does not rise on a data edge (%g to %g mV)", low_mv, high_mv);
    threshold_mv = 0.5 * (low_mv + high_mv);
    found = 1'b0;
    crossing_ps = 0.0;
    for (int point = 8 * STEPS_PER_CYCLE; point < 12 * STEPS_PER_CYCLE && !found; point++) begin
      before_mv = u_eye_amp.out_at(point - 1);
      after_mv = u_eye_amp.out_at(point);
      if (before_mv < threshold_mv && after_mv >= threshold_mv) begin
        crossing_ps = (point - 1 + (threshold_mv - before_mv) / (after_mv - before_mv)) * STEP_PS - 8 * CYCLE_PS;
        found = 1'b1;
      end
    end
    if (!found) $fatal(1, "link_model: no amplifier crossing after a rising edge");
    amp_delay_ps = t_data_ps - crossing_ps;
  endtask

  // Eye centre: the middle of the widest gap between the phases of the
  // output's crossings of vref, over PRBS7 on the victim and on both aggressors.
  task automatic find_eye_centre();
    bit  hit [0:EYE_BINS-1];
    real earliest_ps [0:EYE_BINS-1];
    real latest_ps [0:EYE_BINS-1];
    real before_mv;
    real after_mv;
    real phase_ps;
    real gap_ps;
    real widest_ps;
    real centre_ps;
    real previous_latest_ps;
    int first_bin;
    int last_bin;
    int bin;
    int crossings;
    logic [7:0] victim;
    logic [7:0] aggressor1;
    logic [7:0] aggressor2;

    for (int index = 0; index < EYE_BINS; index++) hit[index] = 1'b0;
    prbs_state[0] = 7'h01;
    prbs_state[1] = 7'h2A;
    prbs_state[2] = 7'h55;
    u_eye_channel.reset();
    u_eye_amp.reset();
    crossings = 0;
    for (int cycle = 0; cycle < EYE_WARM_CYCLES + EYE_CYCLES; cycle++) begin
      victim = prbs7_byte(0);
      aggressor1 = prbs7_byte(1);
      aggressor2 = prbs7_byte(2);
      u_eye_channel.step(victim, 1.0, aggressor1, 1.0, aggressor2, 1.0);
      for (int point = 0; point < STEPS_PER_CYCLE; point++) u_eye_amp.push(u_eye_channel.pad_mv[point]);
      if (cycle >= EYE_WARM_CYCLES)
        for (int point = cycle * STEPS_PER_CYCLE; point < (cycle + 1) * STEPS_PER_CYCLE; point++) begin
          before_mv = u_eye_amp.difference_at(point - 1);
          after_mv = u_eye_amp.difference_at(point);
          if ((before_mv < 0.0) != (after_mv < 0.0)) begin
            phase_ps = (point - 1 + before_mv / (before_mv - after_mv)) * STEP_PS;
            phase_ps = phase_ps - $floor(phase_ps / UI_PS) * UI_PS;
            bin = $rtoi(phase_ps / UI_PS * EYE_BINS);
            if (bin >= EYE_BINS) bin = EYE_BINS - 1;
            if (!hit[bin] || phase_ps < earliest_ps[bin]) earliest_ps[bin] = phase_ps;
            if (!hit[bin] || phase_ps > latest_ps[bin]) latest_ps[bin] = phase_ps;
            hit[bin] = 1'b1;
            crossings++;
          end
        end
    end
    if (crossings == 0) $fatal(1, "link_model: the amplifier output never crosses vref under PRBS7");

    first_bin = -1;
    last_bin = -1;
    widest_ps = -1.0;
    centre_ps = 0.0;
    previous_latest_ps = 0.0;
    for (int index = 0; index < EYE_BINS; index++)
      if (hit[index]) begin
        if (first_bin < 0) begin
          first_bin = index;
        end else begin
          gap_ps = earliest_ps[index] - previous_latest_ps;
          if (gap_ps > widest_ps) begin
            widest_ps = gap_ps;
            centre_ps = previous_latest_ps + 0.5 * gap_ps;
          end
        end
        last_bin = index;
        previous_latest_ps = latest_ps[index];
      end
    gap_ps = earliest_ps[first_bin] + UI_PS - latest_ps[last_bin];
    if (gap_ps > widest_ps) begin
      widest_ps = gap_ps;
      centre_ps = latest_ps[last_bin] + 0.5 * gap_ps;
    end
    centre_ps = centre_ps + amp_delay_ps;
    eye_centre_ps = centre_ps - $floor(centre_ps / UI_PS) * UI_PS;
    eye_width_ps = widest_ps;
  endtask

  // The calibrations run in one process, so that Verilator builds their code
  // once rather than at every call of a task that asks for them.
  int calibration_requests = 0;
  int calibrations_done = 0;

  always begin
    wait (calibrations_done != calibration_requests);
    calibrate_amp_delay();
    find_eye_centre();
    calibrations_done = calibration_requests;
  end

  task automatic calibrate();
    if (!loaded) return;
    calibration_requests++;
    wait (calibrations_done == calibration_requests);
  endtask

  function automatic void check_lane(input string what, input int lane);
    default_settings();
    if (lane < 0 || lane >= LANES) $fatal(1, "link_model %s: lane %0d out of range", what, lane);
  endfunction

  task load_params(input string path);
    default_settings();
    load_param_file(path);
    calibrate();
  endtask

  task set_skew_ps(input int lane, input real ps);
    check_lane("set_skew_ps", lane);
    skew_setting_ps[lane] = ps;
    settings_version++;
  endtask

  task set_stuck(input int lane, input int level);
    check_lane("set_stuck", lane);
    if (level < -1 || level > 1) $fatal(1, "link_model set_stuck: level %0d is not -1, 0 or 1", level);
    stuck_setting[lane] = level;
    settings_version++;
  endtask

  task set_clock_dead(input bit dead);
    clock_dead = dead;
  endtask

  task set_clkdiv_phase(input int lane, input int phase);
    check_lane("set_clkdiv_phase", lane);
    if (phase < 0 || phase > 3) $fatal(1, "link_model set_clkdiv_phase: phase %0d is not 0 to 3", phase);
    phase_setting[lane] = phase;
    settings_version++;
  endtask

  task set_lane_clock_start_ps(input real ps);
    if (ps < 0.0) $fatal(1, "link_model set_lane_clock_start_ps: %g ps is negative", ps);
    clock_start_ps = ps;
  endtask

  task set_offset_mv(input int lane, input real even_mv, input real odd_mv);
    check_lane("set_offset_mv", lane);
    offset_fixed[lane] = 1'b1;
    offset_even_mv[lane] = even_mv;
    offset_odd_mv[lane] = odd_mv;
    settings_version++;
  endtask

  task set_aperture_ps(input real ps);
    if (ps < 0.0) $fatal(1, "link_model set_aperture_ps: %g ps is negative", ps);
    aperture_ps = ps;
    aperture_set = 1'b1;
  endtask

  task set_drift(input real ratio);
    if (!(ratio > 0.0)) $fatal(1, "link_model set_drift: ratio %g is not positive", ratio);
    drift_ratio = ratio;
    timing_epoch++;
    calibrate();
  endtask

  task set_delay_scale(input real ratio);
    if (!(ratio > 0.0)) $fatal(1, "link_model set_delay_scale: ratio %g is not positive", ratio);
    delay_scale = ratio;
    timing_epoch++;
    calibrate();
  endtask

  // The trained set and the drifted set, held for set_blend; the trained set stays loaded.
  task load_drift_params(input string trained_path, input string drifted_path);
    default_settings();
    load_param_file(drifted_path);
    hold_params(1);
    load_param_file(trained_path);
    hold_params(0);
    calibrate();
  endtask

  task set_blend(input real fraction);
    blend_params(fraction);
    calibrate();
  endtask

  task set_seed(input int seed);
    default_settings();
    seed_value = seed;
  endtask

  // playback chain for the comparison with the transistor lane
  channel_model u_play_channel ();
  rx_amp_model u_play_amp ();

  // Plays one word a line from pattern_path (victim, aggressor 1 and
  // aggressor 2 bytes in hex, bit 0 first, then their three swings) through
  // the lane's channel and amplifier, and writes the output and vref to
  // dump_path as the lane's own dump does. Bit 0 of the first word leaves at
  // 0 ps, so the lane's clock launches fall at every even bit slot.
  // even_ps and odd_ps are the lane's sampling instants after a launch at
  // this code, from the same clock path as the lane's samplers.
  task play_patterns(input int lane, input int code, input string pattern_path, input string dump_path,
                     output real even_ps, output real odd_ps);
    int pattern_fd;
    int dump_fd;
    int words;
    int grid;
    int fields;
    string line;
    logic [7:0] victim;
    logic [7:0] aggressor1;
    logic [7:0] aggressor2;
    real victim_swing;
    real aggressor1_swing;
    real aggressor2_swing;

    check_lane("play_patterns", lane);
    if (code < 0 || code >= CODES) $fatal(1, "link_model play_patterns: code %0d out of range", code);
    if (!loaded) $fatal(1, "link_model play_patterns: no parameters loaded");
    pattern_fd = $fopen(pattern_path, "r");
    if (pattern_fd == 0) $fatal(1, "link_model play_patterns: cannot open %s", pattern_path);
    dump_fd = $fopen(dump_path, "w");
    if (dump_fd == 0) $fatal(1, "link_model play_patterns: cannot write %s", dump_path);
    $fdisplay(dump_fd, "# lane %0d amplifier output at code %0d: time_ps out_mv vref_mv", lane, code);

    u_play_channel.reset();
    u_play_amp.reset();
    words = 0;
    while ($fgets(line, pattern_fd)) begin
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      fields = $sscanf(line, "%h %h %h %f %f %f", victim, aggressor1, aggressor2, victim_swing, aggressor1_swing,
                       aggressor2_swing);
      if (fields != 6)
        $fatal(1, "link_model play_patterns: %s word %0d has %0d fields, not 6", pattern_path, words, fields);
      u_play_channel.step(victim, victim_swing, aggressor1, aggressor1_swing, aggressor2, aggressor2_swing);
      for (int point = 0; point < STEPS_PER_CYCLE; point++) begin
        u_play_amp.push(u_play_channel.pad_mv[point]);
        grid = words * STEPS_PER_CYCLE + point;
        $fdisplay(dump_fd, "%0.4f %0.4f %0.4f", grid * STEP_PS + amp_delay_ps + skew_setting_ps[lane],
                  u_play_amp.out_at(grid), u_play_amp.ref_at(grid));
      end
      words++;
    end
    $fclose(pattern_fd);
    $fclose(dump_fd);
    if (words == 0) $fatal(1, "link_model play_patterns: %s holds no word", pattern_path);

    even_ps = clock_mean_ps(code) - 0.5 * clock_spacing_ps(code);
    odd_ps = clock_mean_ps(code) + 0.5 * clock_spacing_ps(code);
  endtask

  function automatic real centre_error_ui(input int lane, input int code);
    real mean_ps;
    real spacing_ps;
    real even_error;
    real odd_error;
    check_lane("centre_error_ui", lane);
    if (code < 0 || code >= CODES) $fatal(1, "link_model centre_error_ui: code %0d out of range", code);
    if (!loaded) $fatal(1, "link_model centre_error_ui: no parameters loaded");
    mean_ps = clock_mean_ps(code);
    spacing_ps = clock_spacing_ps(code);
    even_error = wrap_ui_ps(mean_ps - 0.5 * spacing_ps - skew_setting_ps[lane] - eye_centre_ps);
    odd_error = wrap_ui_ps(mean_ps + 0.5 * spacing_ps - skew_setting_ps[lane] - eye_centre_ps);
    if (even_error < 0.0) even_error = -even_error;
    if (odd_error < 0.0) odd_error = -odd_error;
    return (even_error > odd_error ? even_error : odd_error) / UI_PS;
  endfunction
endmodule
