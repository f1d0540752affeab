// Parameters of the lane models, their reader and the tables derived from them
package khodie_model_pkg;
  timeunit 1ps;
  timeprecision 1fs;

  localparam int LANES = 17;
  localparam int CODES = 64;
  localparam int PULSE_TAPS = 192;
  localparam int STEPS_PER_UI = 16;
  localparam int STEPS_PER_CYCLE = 128;
  localparam int BYTE_SPAN = 304;  // 7 UI of bit starts plus the 12 UI pulse
  localparam int CURVE_MAX = 1024;
  localparam int NAMES = 22;
  localparam real UI_PS = 62.5;
  localparam real STEP_PS = 3.90625;
  localparam real CYCLE_PS = 500.0;
  localparam real SAMPLER_PERIOD_PS = 125.0;

  // rx_clkdiv actions at a clock edge
  localparam int DIVIDER_NONE = 0;
  localparam int DIVIDER_RISE = 1;
  localparam int DIVIDER_FALL = 2;

  // values from the file
  real tx_latency_ps;
  real tx_short_run_shift_ps;
  real pulse_mv [0:2][0:PULSE_TAPS-1];  // victim, aggressor 1, aggressor 2
  int  curve_points;
  real curve_in_mv [0:CURVE_MAX-1];
  real curve_out_mv [0:CURVE_MAX-1];
  real amp_pole_ps;
  real t_data_ps;
  real vref_tau_ps;
  real t_clock_mean_ps [0:CODES-1];
  real t_clock_spacing_ps [0:CODES-1];
  real rck2_delay_ps;
  real ring_period_ps [0:1];
  real sampler_offset_sigma_mv;
  real sampler_aperture_ps;
  real sampler_clk_to_q_ps;
  real deser_latency_ps;
  real lane_clock_insertion_ps;
  real ser_less_word_insertion_ps;

  // derived tables
  real byte_response [0:524287];  // flat by source, byte and point; a power of two needs no index check
  real victim_step_mv [0:PULSE_TAPS-1];
  real victim_unit_mv [0:PULSE_TAPS-1];
  real victim_early_mv [0:PULSE_TAPS-1];
  real curve_slope [0:CURVE_MAX-1];
  real pole_alpha;
  real vref_beta;

  // set by link_model from its calibration chain
  real amp_delay_ps = 0.0;
  real eye_centre_ps = 0.0;
  real eye_width_ps = 0.0;

  // sampler clock periods from a word's last even edge to the edge that raises its capturing rck2
  int  capture_edges = 0;

  // two parameter sets held for a blend, 0 the trained set and 1 the drifted set
  localparam int HELD_SCALARS = 14;
  real held_scalar [0:1][0:HELD_SCALARS-1];
  real held_pulse_mv [0:1][0:2][0:PULSE_TAPS-1];
  int  held_curve_points [0:1];
  real held_curve_in_mv [0:1][0:CURVE_MAX-1];
  real held_curve_out_mv [0:1][0:CURVE_MAX-1];
  real held_clock_mean_ps [0:1][0:CODES-1];
  real held_clock_spacing_ps [0:1][0:CODES-1];
  bit  held [0:1];
  real blend_fraction = 0.0;

  // run settings
  bit  loaded = 1'b0;
  real drift_ratio = 1.0;
  real delay_scale = 1.0;
  real aperture_ps = 0.0;
  bit  aperture_set = 1'b0;
  int  timing_epoch = 0;

  // Icarus reads "\r" in a string literal as a plain r, so the codes are numbers.
  function automatic bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic bit is_digit(input byte character);
    return character >= "0" && character <= "9";
  endfunction

  function automatic bit is_number(input string text);
    int position = 0;
    int digits = 0;
    int length = text.len();
    if (position < length && (text[position] == "+" || text[position] == "-")) position++;
    while (position < length && is_digit(text[position])) begin
      position++;
      digits++;
    end
    if (position < length && text[position] == ".") begin
      position++;
      while (position < length && is_digit(text[position])) begin
        position++;
        digits++;
      end
    end
    if (digits == 0) return 1'b0;
    if (position < length && (text[position] == "e" || text[position] == "E")) begin
      position++;
      digits = 0;
      if (position < length && (text[position] == "+" || text[position] == "-")) position++;
      while (position < length && is_digit(text[position])) begin
        position++;
        digits++;
      end
      if (digits == 0) return 1'b0;
    end
    return position == length;
  endfunction

  function automatic int name_index(input string name);
    if (name == "ui_ps") return 0;
    if (name == "step_ps") return 1;
    if (name == "tx_latency_ps") return 2;
    if (name == "pulse_victim_mv") return 3;
    if (name == "pulse_aggressor1_mv") return 4;
    if (name == "pulse_aggressor2_mv") return 5;
    if (name == "amp_curve_in_mv") return 6;
    if (name == "amp_curve_out_mv") return 7;
    if (name == "amp_pole_ps") return 8;
    if (name == "t_data_ps") return 9;
    if (name == "vref_tau_ps") return 10;
    if (name == "t_clock_mean_ps") return 11;
    if (name == "t_clock_spacing_ps") return 12;
    if (name == "rck2_delay_ps") return 13;
    if (name == "ring_period_ps") return 14;
    if (name == "sampler_offset_sigma_mv") return 15;
    if (name == "sampler_aperture_ps") return 16;
    if (name == "sampler_clk_to_q_ps") return 17;
    if (name == "deser_latency_ps") return 18;
    if (name == "tx_short_run_shift_ps") return 19;
    if (name == "lane_clock_insertion_ps") return 20;
    if (name == "ser_less_word_insertion_ps") return 21;
    return -1;
  endfunction

  function automatic string index_name(input int index);
    case (index)
      0: return "ui_ps";
      1: return "step_ps";
      2: return "tx_latency_ps";
      3: return "pulse_victim_mv";
      4: return "pulse_aggressor1_mv";
      5: return "pulse_aggressor2_mv";
      6: return "amp_curve_in_mv";
      7: return "amp_curve_out_mv";
      8: return "amp_pole_ps";
      9: return "t_data_ps";
      10: return "vref_tau_ps";
      11: return "t_clock_mean_ps";
      12: return "t_clock_spacing_ps";
      13: return "rck2_delay_ps";
      14: return "ring_period_ps";
      15: return "sampler_offset_sigma_mv";
      16: return "sampler_aperture_ps";
      17: return "sampler_clk_to_q_ps";
      18: return "deser_latency_ps";
      19: return "tx_short_run_shift_ps";
      20: return "lane_clock_insertion_ps";
      21: return "ser_less_word_insertion_ps";
      default: return "?";
    endcase
  endfunction

  // values a name takes; the amplifier curve takes any count of at least 2
  function automatic int expected_count(input int index);
    case (index)
      3, 4, 5: return PULSE_TAPS;
      6, 7: return -1;
      11, 12: return CODES;
      14: return 2;
      default: return 1;
    endcase
  endfunction

  function automatic void check_positive(input string path, input string name, input real value);
    if (!(value > 0.0)) $fatal(1, "model parameters %s: %s = %g must be positive", path, name, value);
  endfunction

  // One line a parameter, `name = v0 v1 ...`; a missing, repeated or unknown
  // name, a wrong count or a value that is not a number is fatal.
  task automatic load_param_file(input string path);
    int fd;
    int character;
    int line_number;
    int tokens;
    bit comment;
    bit line_end;
    bit file_end;
    string name;
    string token;
    int seen [0:NAMES-1];
    int curve_in_count;
    int curve_out_count;
    real values [0:CURVE_MAX-1];
    int count;
    int index;
    real ui_value;
    real step_value;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model parameters: cannot open '%s'", path);
    for (int i = 0; i < NAMES; i++) seen[i] = 0;
    curve_in_count = 0;
    curve_out_count = 0;
    ui_value = 0.0;
    step_value = 0.0;
    line_number = 1;
    tokens = 0;
    comment = 1'b0;
    count = 0;
    index = -1;
    token = "";
    file_end = 1'b0;

    while (!file_end) begin
      character = $fgetc(fd);
      file_end = character == -1;
      line_end = file_end || character == "\n";

      // a token ends at white space or the end of the line
      if ((line_end || is_space(character[7:0])) && token.len() > 0) begin
        if (tokens == 0 && token[0] == "#") begin
          comment = 1'b1;
        end else if (!comment) begin
          if (tokens == 0) begin
            name = token;
          end else if (tokens == 1) begin
            if (token != "=") $fatal(1, "model parameters %s line %0d: expected 'name = values'", path, line_number);
            index = name_index(name);
            if (index < 0) $fatal(1, "model parameters %s line %0d: unknown name '%s'", path, line_number, name);
            if (seen[index] != 0) $fatal(1, "model parameters %s line %0d: '%s' given twice", path, line_number, name);
            seen[index] = 1;
          end else begin
            if (!is_number(token))
              $fatal(1, "model parameters %s line %0d: '%s' value '%s' is not a number", path, line_number, name,
                     token);
            if (count >= CURVE_MAX)
              $fatal(1, "model parameters %s line %0d: '%s' has more than %0d values", path, line_number, name,
                     CURVE_MAX);
            values[count] = token.atoreal();
            count++;
          end
        end
        tokens++;
        token = "";
      end else if (!line_end && !is_space(character[7:0])) begin
        token = $sformatf("%s%c", token, character[7:0]);
      end

      if (line_end) begin
        if (!comment && tokens > 0) begin
          if (tokens < 2) $fatal(1, "model parameters %s line %0d: expected 'name = values'", path, line_number);
          if (count == 0) $fatal(1, "model parameters %s line %0d: '%s' has no value", path, line_number, name);
          if (expected_count(index) > 0 && count != expected_count(index))
            $fatal(1, "model parameters %s line %0d: '%s' has %0d values, expected %0d", path, line_number, name,
                   count, expected_count(index));
          case (index)
            0: ui_value = values[0];
            1: step_value = values[0];
            2: tx_latency_ps = values[0];
            3, 4, 5: for (int i = 0; i < PULSE_TAPS; i++) pulse_mv[index - 3][i] = values[i];
            6: begin
              curve_in_count = count;
              for (int i = 0; i < count; i++) curve_in_mv[i] = values[i];
            end
            7: begin
              curve_out_count = count;
              for (int i = 0; i < count; i++) curve_out_mv[i] = values[i];
            end
            8: amp_pole_ps = values[0];
            9: t_data_ps = values[0];
            10: vref_tau_ps = values[0];
            11: for (int i = 0; i < CODES; i++) t_clock_mean_ps[i] = values[i];
            12: for (int i = 0; i < CODES; i++) t_clock_spacing_ps[i] = values[i];
            13: rck2_delay_ps = values[0];
            14: for (int i = 0; i < 2; i++) ring_period_ps[i] = values[i];
            15: sampler_offset_sigma_mv = values[0];
            16: sampler_aperture_ps = values[0];
            17: sampler_clk_to_q_ps = values[0];
            18: deser_latency_ps = values[0];
            19: tx_short_run_shift_ps = values[0];
            20: lane_clock_insertion_ps = values[0];
            21: ser_less_word_insertion_ps = values[0];
            default: ;
          endcase
        end
        line_number++;
        tokens = 0;
        comment = 1'b0;
        count = 0;
        index = -1;
      end
    end
    $fclose(fd);

    for (int i = 0; i < NAMES; i++)
      if (seen[i] == 0) $fatal(1, "model parameters %s: '%s' is missing", path, index_name(i));

    // The models run on a fixed grid of 16 steps a UI.
    if (ui_value < UI_PS - 1e-6 || ui_value > UI_PS + 1e-6 || step_value < STEP_PS - 1e-9 ||
        step_value > STEP_PS + 1e-9)
      $fatal(1, "model parameters %s: ui_ps = %g and step_ps = %g, the models need 62.5 and 3.90625", path,
             ui_value, step_value);
    if (curve_in_count != curve_out_count || curve_in_count < 2)
      $fatal(1, "model parameters %s: amplifier curve has %0d inputs and %0d outputs, needs equal counts of 2 or more",
             path, curve_in_count, curve_out_count);
    curve_points = curve_in_count;
    for (int i = 1; i < curve_points; i++)
      if (!(curve_in_mv[i] > curve_in_mv[i - 1]))
        $fatal(1, "model parameters %s: amp_curve_in_mv is not rising at value %0d", path, i);
    check_positive(path, "tx_latency_ps", tx_latency_ps);
    check_positive(path, "amp_pole_ps", amp_pole_ps);
    check_positive(path, "t_data_ps", t_data_ps);
    check_positive(path, "vref_tau_ps", vref_tau_ps);
    check_positive(path, "ring_period_ps[0]", ring_period_ps[0]);
    check_positive(path, "ring_period_ps[1]", ring_period_ps[1]);
    check_positive(path, "deser_latency_ps", deser_latency_ps);
    if (!(tx_short_run_shift_ps > -UI_PS / 4.0 && tx_short_run_shift_ps < UI_PS / 4.0))
      $fatal(1, "model parameters %s: tx_short_run_shift_ps = %g is beyond a quarter UI", path, tx_short_run_shift_ps);
    for (int code = 0; code < CODES; code++) begin
      check_positive(path, "t_clock_mean_ps", t_clock_mean_ps[code]);
      check_positive(path, "t_clock_spacing_ps", t_clock_spacing_ps[code]);
    end
    if (rck2_delay_ps < 0.0 || sampler_offset_sigma_mv < 0.0 || sampler_aperture_ps < 0.0 ||
        sampler_clk_to_q_ps < 0.0)
      $fatal(1, "model parameters %s: a sampler or rck2 value is negative", path);
    if (lane_clock_insertion_ps < 0.0 || ser_less_word_insertion_ps < 0.0)
      $fatal(1, "model parameters %s: a clock-tree insertion is negative", path);

    find_capture_edges(path);
    build_tables();
    if (!aperture_set) aperture_ps = sampler_aperture_ps;
    loaded = 1'b1;
    timing_epoch++;
  endtask

  // The victim's rows are indexed by the byte and the two bits before it
  // (bit 8 the last, bit 9 the one before), the crosstalk rows by the byte.
  function automatic int byte_row(input int source, input logic [9:0] pattern);
    return source == 0 ? int'(pattern) * BYTE_SPAN : (1024 + (source - 1) * 256 + int'(pattern[7:0])) * BYTE_SPAN;
  endfunction

  // The victim pulse (0) or its step (1) at `at_ps` from the launch, linear
  // between grid points, with the pulse at 0 and the step settled past 12 UI
  function automatic real victim_at(input int which, input real at_ps);
    real position;
    int below;
    real low;
    real high;
    if (at_ps < 0.0) return 0.0;
    position = at_ps / STEP_PS;
    below = int'($floor(position));
    if (position > PULSE_TAPS - 1) return which == 0 ? 0.0 : victim_step_mv[PULSE_TAPS - 1];
    if (below == PULSE_TAPS - 1) return which == 0 ? pulse_mv[0][below] : victim_step_mv[below];
    low = which == 0 ? pulse_mv[0][below] : victim_step_mv[below];
    high = which == 0 ? pulse_mv[0][below + 1] : victim_step_mv[below + 1];
    return low + (position - below) * (high - low);
  endfunction

  // The victim pulse was measured on isolated bits, whose closing edge comes
  // after a one-bit run and so leaves tx_short_run_shift_ps off the grid. The
  // step response is that pulse repeated at the isolated bit's width, and a
  // bit is the step less itself one UI later. An edge after a one-bit run
  // adds what an isolated bit holds beyond a bit, one UI earlier, so that an
  // isolated bit gives back the measured pulse exactly. The last UI, which an
  // isolated bit never reaches, takes the moved step less the step instead.
  function automatic void build_victim_pulses();
    real isolated_ps = UI_PS + tx_short_run_shift_ps;
    real sum;
    for (int tap = 0; tap < PULSE_TAPS; tap++) begin
      sum = 0.0;
      for (int repeat_index = 0; repeat_index * isolated_ps <= tap * STEP_PS; repeat_index++)
        sum += victim_at(0, tap * STEP_PS - repeat_index * isolated_ps);
      victim_step_mv[tap] = sum;
    end
    for (int tap = 0; tap < PULSE_TAPS; tap++)
      victim_unit_mv[tap] = victim_step_mv[tap] - (tap >= STEPS_PER_UI ? victim_step_mv[tap - STEPS_PER_UI] : 0.0);
    for (int tap = 0; tap < PULSE_TAPS; tap++)
      victim_early_mv[tap] = tap + STEPS_PER_UI < PULSE_TAPS ?
                             victim_unit_mv[tap + STEPS_PER_UI] - pulse_mv[0][tap + STEPS_PER_UI] :
                             victim_at(1, tap * STEP_PS - tx_short_run_shift_ps) - victim_step_mv[tap];
  endfunction

  // Each byte's summed pulses, so that a lane adds three rows a source a cycle.
  // Victim rows add the moved edges that the two bits before the byte decide;
  // the crosstalk pulses come from the bench's own sources and stay as measured.
  function automatic void build_tables();
    real sum;
    bit bits [0:9];  // bits[k + 2] is bit k, so the two before the byte sit at 0 and 1
    build_victim_pulses();
    for (int pattern = 0; pattern < 1024; pattern++) begin
      for (int bit_index = 0; bit_index < 8; bit_index++) bits[bit_index + 2] = pattern[bit_index];
      bits[1] = pattern[8];
      bits[0] = pattern[9];
      for (int point = 0; point < BYTE_SPAN; point++) begin
        sum = 0.0;
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
          int tap = point - STEPS_PER_UI * bit_index;
          if (tap >= 0 && tap < PULSE_TAPS) begin
            sum += (bits[bit_index + 2] ? 0.5 : -0.5) * victim_unit_mv[tap];
            if (bits[bit_index + 2] != bits[bit_index + 1] && bits[bit_index + 1] != bits[bit_index])
              sum += (bits[bit_index + 2] ? 1.0 : -1.0) * victim_early_mv[tap];
          end
        end
        byte_response[byte_row(0, 10'(pattern)) + point] = sum;
      end
    end
    for (int source = 1; source < 3; source++)
      for (int pattern = 0; pattern < 256; pattern++)
        for (int point = 0; point < BYTE_SPAN; point++) begin
          sum = 0.0;
          for (int bit_index = 0; bit_index < 8; bit_index++) begin
            int tap = point - STEPS_PER_UI * bit_index;
            if (tap >= 0 && tap < PULSE_TAPS)
              sum += (pattern[bit_index] ? 0.5 : -0.5) * pulse_mv[source][tap];
          end
          byte_response[byte_row(source, 10'(pattern)) + point] = sum;
        end

    for (int i = 0; i < curve_points - 1; i++)
      curve_slope[i] = (curve_out_mv[i + 1] - curve_out_mv[i]) / (curve_in_mv[i + 1] - curve_in_mv[i]);
    pole_alpha = 1.0 - $exp(-STEP_PS / amp_pole_ps);
    vref_beta = 1.0 - $exp(-STEP_PS / vref_tau_ps);
  endfunction

  // rx_deser captures a word on the rck2 rise that comes deser_latency_ps
  // after its last odd decision and rck2_delay_ps after a clk rising edge. Both
  // figures come from one transient, so a residual past a quarter period means
  // they do not describe one edge.
  function automatic void find_capture_edges(input string source);
    real periods;
    int  whole;
    periods = (UI_PS + deser_latency_ps - rck2_delay_ps) / SAMPLER_PERIOD_PS;
    whole = int'(periods);
    if (whole < 1 || periods - whole > 0.25 || whole - periods > 0.25)
      $fatal(1, "model parameters %s: deser_latency_ps = %g and rck2_delay_ps = %g put the capture %0.3f %s", source,
             deser_latency_ps, rck2_delay_ps, periods, "sampler periods after the word, not near a clk edge");
    capture_edges = whole;
  endfunction

  function automatic real blend_value(input real first, input real second, input real fraction);
    return (1.0 - fraction) * first + fraction * second;
  endfunction

  // Copies the loaded parameters into held set 0 or 1.
  function automatic void hold_params(input int set);
    if (set < 0 || set > 1) $fatal(1, "model parameters: held set %0d is not 0 or 1", set);
    if (!loaded) $fatal(1, "model parameters: nothing loaded to hold");
    held_scalar[set][0] = tx_latency_ps;
    held_scalar[set][1] = tx_short_run_shift_ps;
    held_scalar[set][2] = amp_pole_ps;
    held_scalar[set][3] = t_data_ps;
    held_scalar[set][4] = vref_tau_ps;
    held_scalar[set][5] = rck2_delay_ps;
    held_scalar[set][6] = ring_period_ps[0];
    held_scalar[set][7] = ring_period_ps[1];
    held_scalar[set][8] = sampler_offset_sigma_mv;
    held_scalar[set][9] = sampler_aperture_ps;
    held_scalar[set][10] = sampler_clk_to_q_ps;
    held_scalar[set][11] = deser_latency_ps;
    held_scalar[set][12] = lane_clock_insertion_ps;
    held_scalar[set][13] = ser_less_word_insertion_ps;
    for (int source = 0; source < 3; source++)
      for (int tap = 0; tap < PULSE_TAPS; tap++) held_pulse_mv[set][source][tap] = pulse_mv[source][tap];
    held_curve_points[set] = curve_points;
    for (int i = 0; i < curve_points; i++) begin
      held_curve_in_mv[set][i] = curve_in_mv[i];
      held_curve_out_mv[set][i] = curve_out_mv[i];
    end
    for (int code = 0; code < CODES; code++) begin
      held_clock_mean_ps[set][code] = t_clock_mean_ps[code];
      held_clock_spacing_ps[set][code] = t_clock_spacing_ps[code];
    end
    held[set] = 1'b1;
  endfunction

  // Sets every parameter to the held sets mixed by fraction (0 gives set 0,
  // 1 gives set 1) and rebuilds the tables. The amplifier curves blend point
  // by point, so both sets need the same number of points.
  function automatic void blend_params(input real fraction);
    real scalar [0:HELD_SCALARS-1];
    if (!held[0] || !held[1]) $fatal(1, "model parameters: blend needs both held sets");
    if (!(fraction >= 0.0 && fraction <= 1.0)) $fatal(1, "model parameters: blend fraction %g is not 0 to 1", fraction);
    if (held_curve_points[0] != held_curve_points[1])
      $fatal(1, "model parameters: the held amplifier curves have %0d and %0d points", held_curve_points[0],
             held_curve_points[1]);
    for (int i = 0; i < HELD_SCALARS; i++) scalar[i] = blend_value(held_scalar[0][i], held_scalar[1][i], fraction);
    tx_latency_ps = scalar[0];
    tx_short_run_shift_ps = scalar[1];
    amp_pole_ps = scalar[2];
    t_data_ps = scalar[3];
    vref_tau_ps = scalar[4];
    rck2_delay_ps = scalar[5];
    ring_period_ps[0] = scalar[6];
    ring_period_ps[1] = scalar[7];
    sampler_offset_sigma_mv = scalar[8];
    sampler_aperture_ps = scalar[9];
    sampler_clk_to_q_ps = scalar[10];
    deser_latency_ps = scalar[11];
    lane_clock_insertion_ps = scalar[12];
    ser_less_word_insertion_ps = scalar[13];
    find_capture_edges("blend");
    for (int source = 0; source < 3; source++)
      for (int tap = 0; tap < PULSE_TAPS; tap++)
        pulse_mv[source][tap] = blend_value(held_pulse_mv[0][source][tap], held_pulse_mv[1][source][tap], fraction);
    curve_points = held_curve_points[0];
    for (int i = 0; i < curve_points; i++) begin
      curve_in_mv[i] = blend_value(held_curve_in_mv[0][i], held_curve_in_mv[1][i], fraction);
      curve_out_mv[i] = blend_value(held_curve_out_mv[0][i], held_curve_out_mv[1][i], fraction);
    end
    for (int code = 0; code < CODES; code++) begin
      t_clock_mean_ps[code] = blend_value(held_clock_mean_ps[0][code], held_clock_mean_ps[1][code], fraction);
      t_clock_spacing_ps[code] = blend_value(held_clock_spacing_ps[0][code], held_clock_spacing_ps[1][code],
                                             fraction);
    end
    build_tables();
    if (!aperture_set) aperture_ps = sampler_aperture_ps;
    blend_fraction = fraction;
    timing_epoch++;
  endfunction

  // The serializer runs on a leaf of the logic's clk_ser tree, which the
  // word clock's edge does not see.
  function automatic real tx_launch_delay_ps();
    return tx_latency_ps + ser_less_word_insertion_ps;
  endfunction

  // clock path with drift and delay scale applied
  function automatic real clock_mean_ps(input int code);
    return t_data_ps + drift_ratio * ((t_clock_mean_ps[0] - t_data_ps) +
                                      delay_scale * (t_clock_mean_ps[code] - t_clock_mean_ps[0]));
  endfunction

  function automatic real clock_spacing_ps(input int code);
    return t_clock_spacing_ps[code];
  endfunction

  function automatic real ring_loop_ps(input int code);
    return drift_ratio * (ring_period_ps[0] + delay_scale * (ring_period_ps[1] - ring_period_ps[0]) * code / 63.0);
  endfunction

  // phase difference wrapped into [-UI/2, UI/2)
  function automatic real wrap_ui_ps(input real difference);
    real turns;
    turns = $floor(difference / UI_PS + 0.5);
    return difference - turns * UI_PS;
  endfunction

  function automatic int unsigned xorshift(input int unsigned state);
    int unsigned next;
    next = state;
    next = next ^ (next << 13);
    next = next ^ (next >> 17);
    next = next ^ (next << 5);
    return next;
  endfunction

  function automatic int unsigned mix_seed(input int seed, input int lane, input int side);
    int unsigned state;
    state = (seed * 32'h9E3779B1) ^ (lane * 32'h85EBCA6B) ^ (side * 32'hC2B2AE35) ^ 32'h27D4EB2F;
    state = (state ^ (state >> 16)) * 32'h85EBCA6B;
    state = (state ^ (state >> 13)) * 32'hC2B2AE35;
    state = state ^ (state >> 16);
    return state == 0 ? 32'h1234567 : state;
  endfunction

  function automatic real uniform_open(input int unsigned state);
    return ((state >> 8) + 0.5) / 16777216.0;
  endfunction

  // standard normal draw for a sampler, from its own stream
  function automatic real normal_draw(input int seed, input int lane, input int side);
    int unsigned state;
    real radius;
    state = mix_seed(seed, lane, side + 2);
    radius = $sqrt(-2.0 * $ln(uniform_open(state)));
    state = xorshift(state);
    return radius * $cos(6.283185307179586 * uniform_open(state));
  endfunction
endpackage
