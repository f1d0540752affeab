// Self-test of the lane models: link_model driven by PRBS7 sources, no logic
module model_unit_tb;
  timeunit 1ps;
  timeprecision 1fs;
  import khodie_model_pkg::*;

  logic         clk_ser = 1'b0;
  logic [135:0] tx_lane = '0;
  logic [2:0]   tx_zcode = 3'b000;
  logic [2:0]   tx_clk_zcode = 3'b111;
  logic [101:0] dly_code = '0;
  logic         ring_en = 1'b0;
  logic [5:0]   ring_code = 6'd0;
  logic [135:0] rx_lane;
  logic [16:0]  rx_lane_clk;
  logic         ring_clk;

  link_model dut (
    .clk_ser     (clk_ser),
    .tx_lane     (tx_lane),
    .tx_zcode    (tx_zcode),
    .tx_clk_zcode(tx_clk_zcode),
    .dly_code    (dly_code),
    .ring_en     (ring_en),
    .ring_code   (ring_code),
    .rx_lane     (rx_lane),
    .rx_lane_clk (rx_lane_clk),
    .ring_clk    (ring_clk)
  );

  always #250 clk_ser = ~clk_ser;

  // A run of ones ripples at every bit by the error in the victim pulse's
  // width. At tt the isolated bit's pulse taken as one UI wide gave 15 mV.
  localparam real RUN_RIPPLE_MV = 3.0;

  // sources: PRBS7 from a seed per lane, or a constant word
  logic [6:0] source_state [0:LANES-1];
  bit         source_constant [0:LANES-1];
  logic [7:0] source_word [0:LANES-1];

  function automatic logic [7:0] prbs7_byte(input int lane);
    logic [7:0] value;
    for (int bit_index = 0; bit_index < 8; bit_index++) begin
      value[bit_index] = source_state[lane][6] ^ source_state[lane][5];
      source_state[lane] = {source_state[lane][5:0], value[bit_index]};
    end
    return value;
  endfunction

  always @(posedge clk_ser)
    for (int lane = 0; lane < LANES; lane++)
      tx_lane[8*lane+:8] <= source_constant[lane] ? source_word[lane] : prbs7_byte(lane);

  // receivers: self-synchronising PRBS7 check, which also counts every bit
  // taken while its register holds all zeros
  int  errors [0:LANES-1];
  int  rises [0:LANES-1];
  int  ones [0:LANES-1];
  int  bits_seen [0:LANES-1];
  real first_rise_ps [0:LANES-1];
  real last_rise_ps [0:LANES-1];

  for (genvar p = 0; p < LANES; p++) begin : receiver
    logic [6:0] history = 7'h00;
    int received = 0;
    always @(posedge rx_lane_clk[p]) begin
      logic [7:0] word;
      word = rx_lane[8*p+:8];
      rises[p]++;
      if (first_rise_ps[p] < 0.0) first_rise_ps[p] = $realtime;
      last_rise_ps[p] = $realtime;
      ones[p] += $countones(word);
      bits_seen[p] += 8;
      for (int k = 0; k < 8; k++) begin
        if (received >= 7 && (word[k] != (history[6] ^ history[5]) || history == 7'h00)) errors[p]++;
        history = {history[5:0], word[k]};
        received++;
      end
    end
  end

  int ring_rises = 0;
  always @(posedge ring_clk) ring_rises++;

  int failures = 0;

  function automatic void check(input string name, input bit passed, input string detail);
    $display("check %s: %s  %s", name, passed ? "pass" : "FAIL", detail);
    if (!passed) failures++;
  endfunction

  function automatic bit near(input real value, input real expected, input real tolerance);
    return value >= expected - tolerance && value <= expected + tolerance;
  endfunction

  task automatic clear_counts();
    for (int lane = 0; lane < LANES; lane++) begin
      errors[lane] = 0;
      rises[lane] = 0;
      ones[lane] = 0;
      bits_seen[lane] = 0;
    end
  endtask

  task automatic run_cycles(input int cycles);
    repeat (cycles) @(posedge clk_ser);
  endtask

  // Variable bounds keep Verilator from unrolling these loops at every call.
  int code_count = CODES;
  int lane_count = LANES;

  function automatic int best_code(input int lane);
    int best;
    best = 0;
    for (int code = 1; code < code_count; code++)
      if (dut.centre_error_ui(lane, code) < dut.centre_error_ui(lane, best)) best = code;
    return best;
  endfunction

  task automatic set_code(input int lane, input int code);
    dly_code[6*lane+:6] = code[5:0];
  endtask

  task automatic centre_all();
    for (int lane = 0; lane < lane_count; lane++) set_code(lane, best_code(lane));
  endtask

  // drivers off, then on with the clock running, as at the operating point
  task automatic start_traffic(input int warm_cycles);
    run_cycles(16);
    tx_zcode = 3'b111;
    run_cycles(warm_cycles);
    clear_counts();
  endtask

  function automatic int total_errors(input int skip_a, input int skip_b);
    int sum;
    sum = 0;
    for (int lane = 0; lane < LANES; lane++)
      if (lane != skip_a && lane != skip_b) sum += errors[lane];
    return sum;
  endfunction

  function automatic real interpolate_file_curve(input real x);
    for (int i = 0; i < curve_points - 1; i++)
      if (x <= curve_in_mv[i + 1])
        return curve_out_mv[i] + (x - curve_in_mv[i]) / (curve_in_mv[i + 1] - curve_in_mv[i]) *
               (curve_out_mv[i + 1] - curve_out_mv[i]);
    return curve_out_mv[curve_points - 1];
  endfunction

  // Channel, amplifier, sampler and clock path against values from the file.
  task automatic test_blocks();
    real base [0:STEPS_PER_CYCLE-1];
    real worst;
    real target;
    real expected;
    real low;
    int crossing;
    int random_before;
    real even_ps;
    real odd_ps;
    real even_error;
    real odd_error;
    int even_worse;
    int odd_worse;
    string detail;

    // victim pulse, second cycle of its tail, half swing, and each aggressor
    for (int source = 0; source < 3; source++) begin
      dut.u_eye_channel.reset();
      dut.u_eye_channel.step(8'h00, source == 0, 8'h00, source == 1, 8'h00, source == 2);
      for (int i = 0; i < STEPS_PER_CYCLE; i++) base[i] = dut.u_eye_channel.pad_mv[i];
      dut.u_eye_channel.reset();
      dut.u_eye_channel.step(source == 0, source == 0, source == 1, source == 1, source == 2, source == 2);
      worst = 0.0;
      for (int i = 0; i < STEPS_PER_CYCLE; i++) begin
        expected = dut.u_eye_channel.pad_mv[i] - base[i] - pulse_mv[source][i];
        if (expected < 0.0) expected = -expected;
        if (expected > worst) worst = expected;
      end
      $sformat(detail, "source %0d isolated bit against its pulse, worst %g mV", source, worst);
      check("channel_pulse", worst < 1e-9, detail);
    end
    dut.u_eye_channel.reset();
    dut.u_eye_channel.step(8'h00, 1.0, 8'h00, 0.0, 8'h00, 0.0);
    dut.u_eye_channel.step(8'h00, 1.0, 8'h00, 0.0, 8'h00, 0.0);
    for (int i = 0; i < STEPS_PER_CYCLE; i++) base[i] = dut.u_eye_channel.pad_mv[i];
    dut.u_eye_channel.reset();
    dut.u_eye_channel.step(8'h80, 0.5, 8'h00, 0.0, 8'h00, 0.0);
    dut.u_eye_channel.step(8'h00, 1.0, 8'h00, 0.0, 8'h00, 0.0);
    worst = 0.0;
    for (int i = 0; i < 80; i++) begin
      // against two full-swing zero bytes, bit 7 at half swing adds 0.75 of
      // its pulse and each half-swing zero bit gives back 0.25 of its own
      expected = dut.u_eye_channel.pad_mv[i] - base[i];
      for (int bit_index = 0; bit_index < 8; bit_index++)
        if (i + STEPS_PER_CYCLE - STEPS_PER_UI * bit_index < PULSE_TAPS)
          expected -= (bit_index == 7 ? 0.75 : 0.25) * victim_unit_mv[i + STEPS_PER_CYCLE - STEPS_PER_UI * bit_index];
      // the new byte's first edge closes the one-bit run of bit 7
      expected += victim_early_mv[i];
      if (expected < 0.0) expected = -expected;
      if (expected > worst) worst = expected;
    end
    $sformat(detail, "tail of a half-swing byte one cycle later, worst %g mV", worst);
    check("channel_history", worst < 1e-9, detail);

    // An edge moved by the short-run shift adds the shift times the settled
    // step as area, early edges positive.
    expected = 0.0;
    for (int i = 0; i < PULSE_TAPS; i++) expected += victim_early_mv[i] * STEP_PS;
    target = -tx_short_run_shift_ps * victim_step_mv[PULSE_TAPS - 1];
    $sformat(detail, "moved edge area %g mV ps, shift times step %g mV ps", expected, target);
    check("channel_short_run_area", near(expected, target, 0.02 * (target < 0.0 ? -target : target) + 1e-6), detail);
    dut.u_eye_channel.reset();
    for (int cycle = 0; cycle < 3; cycle++) dut.u_eye_channel.step(8'hFF, 1.0, 8'h00, 0.0, 8'h00, 0.0);
    low = dut.u_eye_channel.pad_mv[0];
    worst = low;
    for (int i = 0; i < STEPS_PER_CYCLE; i++) begin
      if (dut.u_eye_channel.pad_mv[i] < low) low = dut.u_eye_channel.pad_mv[i];
      if (dut.u_eye_channel.pad_mv[i] > worst) worst = dut.u_eye_channel.pad_mv[i];
    end
    $sformat(detail, "run of ones at %g mV, ripple %g mV", low, worst - low);
    check("channel_run_flat", worst - low < RUN_RIPPLE_MV, detail);

    // amplifier: settled level on the file's curve both ways, pole and vref time constants
    for (int sign = -1; sign <= 1; sign += 2) begin
      dut.u_eye_amp.reset();
      for (int i = 0; i < 200; i++) dut.u_eye_amp.push(sign * 60.0);
      expected = interpolate_file_curve(sign * 60.0);
      $sformat(detail, "pad %0d mV gives %g mV, file curve %g mV", sign * 60, dut.u_eye_amp.output_state, expected);
      check("amp_curve", near(dut.u_eye_amp.output_state, expected, 1e-9) && (dut.u_eye_amp.output_state > 0) == (sign > 0),
            detail);
    end
    dut.u_eye_amp.reset();
    low = dut.u_eye_amp.output_state;
    target = low + (1.0 - $exp(-1.0)) * (interpolate_file_curve(60.0) - low);
    crossing = -1;
    for (int i = 0; i < 200; i++) begin
      dut.u_eye_amp.push(60.0);
      if (crossing < 0 && dut.u_eye_amp.output_state >= target) crossing = i + 1;
    end
    $sformat(detail, "63%% after %0d steps (%g ps), pole %g ps", crossing, crossing * STEP_PS, amp_pole_ps);
    check("amp_pole", near(crossing * STEP_PS, amp_pole_ps, STEP_PS), detail);
    dut.u_eye_amp.reset();
    low = dut.u_eye_amp.ref_state;
    target = low + (1.0 - $exp(-1.0)) * (interpolate_file_curve(60.0) - low);
    crossing = -1;
    for (int i = 0; i < 4 * $rtoi(vref_tau_ps / STEP_PS); i++) begin
      dut.u_eye_amp.push(60.0);
      if (crossing < 0 && dut.u_eye_amp.ref_state >= target) crossing = i + 1;
    end
    $sformat(detail, "63%% after %g ps, vref_tau %g ps", crossing * STEP_PS, vref_tau_ps);
    check("amp_vref", near(crossing * STEP_PS, vref_tau_ps + amp_pole_ps, 0.02 * vref_tau_ps), detail);

    // drawn offsets: their spread is the file's sigma, and lane 3 uses its draw
    worst = 0.0;
    for (int lane = 0; lane < lane_count; lane++)
      for (int side = 0; side < 2; side++) worst += normal_draw(1, lane, side) ** 2;
    worst = $sqrt(worst / (2 * LANES));
    $sformat(detail, "rms of the 34 unit draws %g", worst);
    check("sampler_offset_spread", worst > 0.64 && worst < 1.36, detail);
    $sformat(detail, "lane 3 even offset %g mV, draw times sigma %g mV", dut.data_lane[3].u_lane.u_even.offset_mv(),
             sampler_offset_sigma_mv * normal_draw(1, 3, 0));
    check("sampler_offset_wiring", near(dut.data_lane[3].u_lane.u_even.offset_mv(),
                                        sampler_offset_sigma_mv * normal_draw(1, 3, 0), 1e-9) &&
          dut.data_lane[3].u_lane.u_even.offset_mv() != dut.data_lane[3].u_lane.u_odd.offset_mv(), detail);

    // sampler decisions at a known offset, in a time step so the port settles
    dut.set_offset_mv(16, 20.0, -20.0);
    #1;
    check("sampler_offset_even", dut.data_lane[16].u_lane.u_even.decide(30.0, 25.0, 35.0) == 1'b1 &&
          dut.data_lane[16].u_lane.u_even.decide(10.0, 5.0, 15.0) == 1'b0, "decides against +20 mV");
    check("sampler_offset_odd", dut.data_lane[16].u_lane.u_odd.decide(-10.0, -15.0, -5.0) == 1'b1 &&
          dut.data_lane[16].u_lane.u_odd.decide(-30.0, -35.0, -25.0) == 1'b0, "decides against -20 mV");
    random_before = dut.data_lane[16].u_lane.u_even.random_decisions;
    for (int i = 0; i < 64; i++) void'(dut.data_lane[16].u_lane.u_even.decide(30.0, 10.0, 40.0));
    $sformat(detail, "%0d of 64 straddling decisions random",
             dut.data_lane[16].u_lane.u_even.random_decisions - random_before);
    check("sampler_aperture", dut.data_lane[16].u_lane.u_even.random_decisions - random_before == 64, detail);
    dut.set_stuck(16, 1);
    #1;
    check("sampler_stuck", dut.data_lane[16].u_lane.u_even.decide(-100.0, -110.0, -90.0) == 1'b1, "stuck at 1");
    dut.set_stuck(16, -1);

    // clock path: mean and spacing, then drift and delay scale
    dut.data_lane[0].u_lane.u_clock.edge_times(40, 1000.0, even_ps, odd_ps);
    $sformat(detail, "code 40 edges %g and %g ps", even_ps, odd_ps);
    check("clock_edges", near(even_ps, 1000.0 + t_clock_mean_ps[40] - 0.5 * t_clock_spacing_ps[40], 1e-9) &&
          near(odd_ps, 1000.0 + t_clock_mean_ps[40] + 0.5 * t_clock_spacing_ps[40], 1e-9), detail);
    dut.set_drift(1.1);
    dut.data_lane[0].u_lane.u_clock.edge_times(40, 0.0, even_ps, odd_ps);
    expected = t_data_ps + 1.1 * (t_clock_mean_ps[40] - t_data_ps);
    $sformat(detail, "mean %g ps, expected %g ps", 0.5 * (even_ps + odd_ps), expected);
    check("clock_drift", near(0.5 * (even_ps + odd_ps), expected, 1e-9), detail);
    dut.set_drift(1.0);
    dut.set_delay_scale(1.5);
    dut.data_lane[0].u_lane.u_clock.edge_times(40, 0.0, even_ps, odd_ps);
    expected = t_clock_mean_ps[0] + 1.5 * (t_clock_mean_ps[40] - t_clock_mean_ps[0]);
    $sformat(detail, "mean %g ps, expected %g ps", 0.5 * (even_ps + odd_ps), expected);
    check("clock_delay_scale", near(0.5 * (even_ps + odd_ps), expected, 1e-9), detail);
    dut.set_delay_scale(1.0);

    // centre error is the worse sampler's wrapped distance, whichever is worse
    even_worse = 0;
    odd_worse = 0;
    worst = 0.0;
    for (int code = 0; code < code_count; code++) begin
      even_error = wrap_ui_ps(t_clock_mean_ps[code] - 0.5 * t_clock_spacing_ps[code] - eye_centre_ps);
      odd_error = wrap_ui_ps(t_clock_mean_ps[code] + 0.5 * t_clock_spacing_ps[code] - eye_centre_ps);
      if (even_error < 0.0) even_error = -even_error;
      if (odd_error < 0.0) odd_error = -odd_error;
      if (even_error > odd_error) even_worse++;
      if (odd_error > even_error) odd_worse++;
      expected = (even_error > odd_error ? even_error : odd_error) / UI_PS - dut.centre_error_ui(3, code);
      if (expected < 0.0) expected = -expected;
      if (expected > worst) worst = expected;
    end
    $sformat(detail, "off by at most %g UI; even worse at %0d codes, odd at %0d", worst, even_worse, odd_worse);
    check("centre_worse_sampler", worst < 1e-12 && even_worse > 0 && odd_worse > 0, detail);

    // centre error is periodic in one UI of skew and moves by the skew
    dut.set_skew_ps(3, 0.0);
    expected = dut.centre_error_ui(3, 20);
    dut.set_skew_ps(3, UI_PS);
    check("centre_skew_period", near(dut.centre_error_ui(3, 20), expected, 1e-9), "one UI of skew changes nothing");
    dut.set_skew_ps(3, 0.0);
  endtask

  // Codes swept on two skewed lanes: the codes that pass must be the ones
  // centre_error_ui calls central, and its best code must sit in the middle.
  task automatic test_sweep();
    int sweep_lane [0:1];
    real sweep_skew [0:1];
    int sweep_errors [0:1][0:CODES-1];
    real half_eye_ui;
    real inner_ui;
    real outer_ui;
    real error_ui;
    int best;
    int first;
    int last;
    int wrong;
    string detail;
    sweep_lane[0] = 2;
    sweep_lane[1] = 9;
    sweep_skew[0] = 15.0;
    sweep_skew[1] = -20.0;
    for (int side = 0; side < 2; side++) dut.set_skew_ps(sweep_lane[side], sweep_skew[side]);
    centre_all();
    start_traffic(64);
    for (int code = 0; code < CODES; code++) begin
      for (int side = 0; side < 2; side++) set_code(sweep_lane[side], code);
      run_cycles(24);
      clear_counts();
      run_cycles(40);
      for (int side = 0; side < 2; side++) sweep_errors[side][code] = errors[sweep_lane[side]];
    end
    half_eye_ui = 0.5 * eye_width_ps / UI_PS;
    inner_ui = half_eye_ui - (0.5 * aperture_ps + 2.0) / UI_PS;
    outer_ui = half_eye_ui + 2.0 / UI_PS;
    for (int side = 0; side < 2; side++) begin
      wrong = 0;
      for (int code = 0; code < CODES; code++) begin
        error_ui = dut.centre_error_ui(sweep_lane[side], code);
        if ((error_ui < inner_ui && sweep_errors[side][code] != 0) || (error_ui > outer_ui && sweep_errors[side][code] == 0))
          wrong++;
      end
      $sformat(detail, "lane %0d skew %g ps: %0d codes disagree with centre_error_ui", sweep_lane[side],
               sweep_skew[side], wrong);
      check("sweep_window", wrong == 0, detail);

      best = best_code(sweep_lane[side]);
      first = best;
      last = best;
      while (first > 0 && sweep_errors[side][first - 1] == 0) first--;
      while (last < CODES - 1 && sweep_errors[side][last + 1] == 0) last++;
      $sformat(detail, "lane %0d best code %0d, passing codes %0d to %0d", sweep_lane[side], best, first, last);
      check("sweep_centre", sweep_errors[side][best] == 0 && (first == 0 || last == CODES - 1 ||
            near(best, 0.5 * (first + last), 1.5)), detail);
    end
    $display("sweep_passing_codes_lane2 = %0d", last - first + 1);
  endtask

  // With a rectangular pulse, a linear amplifier, a negligible pole and a
  // still vref every crossing has the same phase, so the eye is one UI wide
  // and its centre lies half a UI after t_data_ps.
  task automatic test_ideal();
    real peak;
    real expected;
    real error;
    int first_tap;
    string detail;
    peak = 0.0;
    for (int tap = 0; tap < PULSE_TAPS; tap++)
      if (pulse_mv[0][tap] > peak) peak = pulse_mv[0][tap];
    first_tap = 0;
    while (pulse_mv[0][first_tap] < 0.5 * peak) first_tap++;
    expected = t_data_ps + 0.5 * UI_PS;
    expected = expected - $floor(expected / UI_PS) * UI_PS;
    error = wrap_ui_ps(eye_centre_ps - expected);
    $sformat(detail, "centre %g ps, expected %g ps", eye_centre_ps, expected);
    check("ideal_centre", near(error, 0.0, 0.05), detail);
    $sformat(detail, "width %g ps", eye_width_ps);
    check("ideal_width", near(eye_width_ps, UI_PS, 0.1), detail);
    expected = t_data_ps - (first_tap - 0.5) * STEP_PS;
    $sformat(detail, "amplifier delay %g ps, expected %g ps", amp_delay_ps, expected);
    check("ideal_delay", near(amp_delay_ps, expected, 0.05), detail);
  endtask

  task automatic test_nominal(input int word_cycles);
    int lanes_clean;
    int rise_low;
    int rise_high;
    string detail;
    centre_all();
    start_traffic(64);
    run_cycles(2 * word_cycles);
    lanes_clean = 0;
    rise_low = 1 << 30;
    rise_high = 0;
    for (int lane = 0; lane < LANES; lane++) begin
      if (errors[lane] == 0 && bits_seen[lane] > 0) lanes_clean++;
      if (rises[lane] < rise_low) rise_low = rises[lane];
      if (rises[lane] > rise_high) rise_high = rises[lane];
    end
    $sformat(detail, "%0d of %0d lanes error-free over %0d word cycles", lanes_clean, LANES, word_cycles);
    check("nominal_errors", lanes_clean == LANES, detail);
    $sformat(detail, "rck2 rises %0d to %0d over %0d clk_ser cycles", rise_low, rise_high, 2 * word_cycles);
    check("nominal_lane_clock", rise_low >= 2 * word_cycles - 1 && rise_high <= 2 * word_cycles + 1, detail);
    $sformat(detail, "lane 0 placed %0d words and dropped %0d", dut.data_lane[0].u_lane.words_out,
             dut.data_lane[0].u_lane.words_dropped);
    check("nominal_words", dut.data_lane[0].u_lane.words_dropped == 0 &&
          dut.data_lane[0].u_lane.words_out >= 2 * word_cycles, detail);
    $display("bits_checked = %0d", bits_seen[0]);
    $display("random_decisions_lane0 = %0d", dut.data_lane[0].u_lane.u_even.random_decisions +
             dut.data_lane[0].u_lane.u_odd.random_decisions);
  endtask

  // Timing changes in traffic: drift, delay scale and a second parameter
  // file whose launch comes 40 ps earlier, which pulls queued edges back.
  task automatic test_reload(input string second);
    int rises_before;
    string detail;
    centre_all();
    start_traffic(100);
    dut.set_drift(1.05);
    run_cycles(100);
    dut.set_delay_scale(1.1);
    run_cycles(100);
    dut.set_drift(1.0);
    dut.set_delay_scale(1.0);
    dut.load_params(second);
    run_cycles(100);
    clear_counts();
    run_cycles(400);
    $sformat(detail, "%0d errors, lane 0 %0d rises in 400 cycles after the changes", total_errors(-1, -1), rises[0]);
    check("reload_traffic", total_errors(-1, -1) == 0 && rises[0] >= 399 && rises[0] <= 401, detail);
  endtask

  task automatic test_stuck();
    string detail;
    dut.set_stuck(5, 1);
    dut.set_stuck(6, 0);
    centre_all();
    start_traffic(64);
    run_cycles(1000);
    $sformat(detail, "lane 5 %0d of %0d ones, lane 6 %0d ones", ones[5], bits_seen[5], ones[6]);
    check("stuck_levels", ones[5] == bits_seen[5] && bits_seen[5] > 0 && ones[6] == 0 && bits_seen[6] > 0, detail);
    $sformat(detail, "lane 6 stuck at 0 counted %0d errors", errors[6]);
    check("stuck_zero_caught", errors[6] > 0, detail);
    $sformat(detail, "%0d errors on the other lanes", total_errors(5, 6));
    check("stuck_others", total_errors(5, 6) == 0, detail);
  endtask

  task automatic test_dead(input bit by_zcode);
    logic [135:0] held;
    int rises_dead;
    string name;
    string detail;
    name = by_zcode ? "clock_off" : "clock_dead";
    centre_all();
    start_traffic(200);
    if (by_zcode) tx_clk_zcode = 3'b000;
    else dut.set_clock_dead(1'b1);
    run_cycles(8);
    held = rx_lane;
    clear_counts();
    run_cycles(400);
    rises_dead = 0;
    for (int lane = 0; lane < LANES; lane++) rises_dead += rises[lane];
    $sformat(detail, "%0d rck2 rises with the clock absent", rises_dead);
    check({name, "_no_clock"}, rises_dead == 0, detail);
    check({name, "_held"}, rx_lane === held, "rx_lane holds");
    if (by_zcode) tx_clk_zcode = 3'b111;
    else dut.set_clock_dead(1'b0);
    run_cycles(100);
    clear_counts();
    run_cycles(300);
    $sformat(detail, "%0d errors, lane 0 %0d rises after the clock returns", total_errors(-1, -1), rises[0]);
    check({name, "_resumes"}, total_errors(-1, -1) == 0 && rises[0] >= 299, detail);
  endtask

  // ring_clk rising edges over 1,024 word cycles against the loop period
  task automatic count_ring(input int code, input real loop_ps, input string name);
    real expected;
    string detail;
    ring_code = code[5:0];
    ring_en = 1'b1;
    #(20000);
    ring_rises = 0;
    #(1024000);
    expected = 1024000.0 / (8.0 * loop_ps);
    $sformat(detail, "code %0d: %0d rises, expected %g", code, ring_rises, expected);
    check(name, ring_rises >= $rtoi($floor(expected)) - 1 && ring_rises <= $rtoi($floor(expected)) + 1, detail);
    $display("ring_count_%s = %0d", name, ring_rises);
  endtask

  task automatic test_ring();
    count_ring(0, ring_period_ps[0], "ring_code0");
    count_ring(63, ring_period_ps[1], "ring_code63");
    count_ring(21, ring_period_ps[0] + (ring_period_ps[1] - ring_period_ps[0]) / 3.0, "ring_code21");
    dut.set_delay_scale(1.25);
    count_ring(63, ring_period_ps[0] + 1.25 * (ring_period_ps[1] - ring_period_ps[0]), "ring_scaled");
    dut.set_delay_scale(1.0);
    dut.set_drift(1.1);
    count_ring(0, 1.1 * ring_period_ps[0], "ring_drift");
    dut.set_drift(1.0);
    ring_en = 1'b0;
    #(10000);
    ring_rises = 0;
    #(100000);
    check("ring_off", ring_rises == 0, "no edges with ring_en low");
  endtask

  // rx_clkdiv phases and a late lane clock start
  task automatic test_phase();
    real candidate_ps;
    real worst;
    real difference;
    int code;
    string detail;
    for (int lane = 0; lane < LANES; lane++) dut.set_clkdiv_phase(lane, lane % 4);
    dut.set_lane_clock_start_ps(1000.0);
    centre_all();
    code = best_code(0);
    // first clock launch is cycle 0's, opened by the clk_ser edge at 250 ps
    candidate_ps = 250.0 + tx_launch_delay_ps() + clock_mean_ps(code) - 0.5 * clock_spacing_ps(code) + rck2_delay_ps
                   + lane_clock_insertion_ps;
    start_traffic(200);
    run_cycles(1000);
    worst = 0.0;
    for (int lane = 0; lane < LANES; lane++) begin
      difference = first_rise_ps[lane] - (candidate_ps + 1000.0 + 125.0 * (lane % 4));
      if (difference < 0.0) difference = -difference;
      if (difference > worst) worst = difference;
    end
    $sformat(detail, "first rck2 rises off by at most %g ps", worst);
    check("phase_first_rise", worst < 0.01, detail);
    $sformat(detail, "%0d errors with all four phases", total_errors(-1, -1));
    check("phase_errors", total_errors(-1, -1) == 0, detail);
  endtask

  task automatic test_offset();
    string detail;
    for (int lane = 0; lane < LANES; lane++) dut.set_offset_mv(lane, 30.0, -30.0);
    dut.set_offset_mv(4, 600.0, 600.0);
    dut.set_offset_mv(10, -600.0, -600.0);
    dut.set_aperture_ps(10.0);
    centre_all();
    start_traffic(64);
    run_cycles(1000);
    $sformat(detail, "%0d errors at +-30 mV and 10 ps", total_errors(4, 10));
    check("offset_30mv", total_errors(4, 10) == 0, detail);
    $sformat(detail, "lane 4 %0d ones, lane 10 %0d of %0d ones", ones[4], ones[10], bits_seen[10]);
    check("offset_sign", ones[4] == 0 && ones[10] == bits_seen[10] && bits_seen[10] > 0, detail);
  endtask

  // peak pad voltage of lane 8 over two PRBS7 periods at each driver code
  real pad_peak = 0.0;
  bit  watch_pad = 1'b0;
  always @(negedge clk_ser) begin
    #1;
    if (watch_pad)
      for (int i = 0; i < STEPS_PER_CYCLE; i++) begin
        if (dut.data_lane[8].u_lane.u_channel.pad_mv[i] > pad_peak) pad_peak = dut.data_lane[8].u_lane.u_channel.pad_mv[i];
        if (-dut.data_lane[8].u_lane.u_channel.pad_mv[i] > pad_peak) pad_peak = -dut.data_lane[8].u_lane.u_channel.pad_mv[i];
      end
  end

  task automatic peak_at(input logic [2:0] code, output real peak);
    tx_zcode = code;
    run_cycles(10);
    pad_peak = 0.0;
    run_cycles(254);
    peak = pad_peak;
  endtask

  task automatic test_zcode();
    real full;
    real two;
    real one;
    real off;
    string detail;
    watch_pad = 1'b1;
    run_cycles(16);
    peak_at(3'b111, full);
    peak_at(3'b011, two);
    peak_at(3'b100, one);
    peak_at(3'b000, off);
    $sformat(detail, "pad peaks %g, %g, %g, %g mV at codes 111, 011, 100, 000", full, two, one, off);
    check("zcode_swing", near(two / full, 0.8, 1e-6) && near(one / full, 0.5, 1e-6) && off == 0.0, detail);
  endtask

  initial begin
    string params;
    string second;
    string test;
    int word_cycles;
    for (int lane = 0; lane < LANES; lane++) begin
      source_state[lane] = 7'((lane * 13 + 5) % 127 + 1);
      source_constant[lane] = 1'b0;
      source_word[lane] = 8'h00;
      first_rise_ps[lane] = -1.0;
      last_rise_ps[lane] = -1.0;
    end
    clear_counts();
    if (!$value$plusargs("params=%s", params)) $fatal(1, "model_unit_tb: give +params=FILE");
    if (!$value$plusargs("case=%s", test)) $fatal(1, "model_unit_tb: give +case=NAME");
    if (!$value$plusargs("word_cycles=%d", word_cycles)) word_cycles = 7000;
    dut.load_params(params);
    $display("amp_delay_ps = %0.3f", amp_delay_ps);
    $display("eye_centre_ps = %0.3f", eye_centre_ps);
    $display("eye_width_ui = %0.4f", eye_width_ps / UI_PS);

    if (test == "load") begin
    end else if (test == "blocks") begin
      test_blocks();
    end else if (test == "reload") begin
      if (!$value$plusargs("params2=%s", second)) $fatal(1, "model_unit_tb: give +params2=FILE");
      test_reload(second);
    end else if (test == "ideal") begin
      test_ideal();
    end else if (test == "nominal") begin
      test_nominal(word_cycles);
    end else if (test == "sweep") begin
      test_sweep();
    end else if (test == "stuck") begin
      test_stuck();
    end else if (test == "dead") begin
      test_dead(1'b0);
      test_dead(1'b1);
    end else if (test == "ring") begin
      test_ring();
    end else if (test == "phase") begin
      test_phase();
    end else if (test == "offset") begin
      test_offset();
    end else if (test == "zcode") begin
      test_zcode();
    end else if (test == "unknown") begin
      // Icarus only: an x on tx_lane after the inputs were known must stop the run
      run_cycles(8);
      tx_zcode = 3'b111;
      run_cycles(8);
      force tx_lane[40] = 1'bx;
      run_cycles(8);
      $display("status = unknown input not caught");
      $finish;
    end else begin
      $fatal(1, "model_unit_tb: unknown case '%s'", test);
    end

    if (failures != 0) $fatal(1, "%0d checks failed", failures);
    $display("status = pass");
    $finish;
  end
endmodule
