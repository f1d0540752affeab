// Parameter blend of the model package: two files held, then mixed
module blend_tb;
  import khodie_model_pkg::*;

  string first_path;
  string second_path;
  real   fraction;

  initial begin
    if (!$value$plusargs("first=%s", first_path)) $fatal(1, "blend_tb: +first=FILE is required");
    if (!$value$plusargs("second=%s", second_path)) $fatal(1, "blend_tb: +second=FILE is required");
    if (!$value$plusargs("fraction=%f", fraction)) $fatal(1, "blend_tb: +fraction=VALUE is required");

    load_param_file(second_path);
    hold_params(1);
    load_param_file(first_path);
    hold_params(0);
    blend_params(fraction);

    $display("blend_fraction = %0.6f", blend_fraction);
    $display("tx_latency_ps = %0.6f", tx_latency_ps);
    $display("t_data_ps = %0.6f", t_data_ps);
    $display("ring_period_0_ps = %0.6f", ring_period_ps[0]);
    $display("ring_period_1_ps = %0.6f", ring_period_ps[1]);
    $display("t_clock_mean_63_ps = %0.6f", t_clock_mean_ps[63]);
    $display("t_clock_spacing_0_ps = %0.6f", t_clock_spacing_ps[0]);
    $display("pulse_victim_40_mv = %0.6f", pulse_mv[0][40]);
    $display("pulse_aggressor2_40_mv = %0.6f", pulse_mv[2][40]);
    $display("curve_in_0_mv = %0.6f", curve_in_mv[0]);
    $display("curve_out_last_mv = %0.6f", curve_out_mv[curve_points - 1]);
    $display("curve_points = %0d", curve_points);
    $display("amp_pole_ps = %0.6f", amp_pole_ps);
    $display("vref_tau_ps = %0.6f", vref_tau_ps);
    $display("deser_latency_ps = %0.6f", deser_latency_ps);
    $display("lane_clock_insertion_ps = %0.6f", lane_clock_insertion_ps);
    $display("ser_less_word_insertion_ps = %0.6f", ser_less_word_insertion_ps);
    $display("tx_launch_delay_ps = %0.6f", tx_launch_delay_ps());
    $display("capture_edges = %0d", capture_edges);
    $display("pole_alpha = %0.9f", pole_alpha);
    $display("timing_epoch = %0d", timing_epoch);
    $finish;
  end
endmodule
