// Receive amplifier: limiting curve, one pole, and vref as the running mean of its output
module rx_amp_model;
  timeunit 1ps;
  timeprecision 1fs;
  import khodie_model_pkg::*;
  /* verilator no_inline_module */

  localparam int DEPTH = 1024;
  localparam int MASK = DEPTH - 1;

  // Output and vref on the grid, before the delay that puts the crossing at
  // t_data_ps; grid point g is at g * STEP_PS in the lane's frame.
  real out_mv [0:DEPTH-1];
  real ref_mv [0:DEPTH-1];
  int  written;
  real output_state;
  real ref_state;
  real quiescent_mv;
  int unsigned segment = 0;

  // DC transfer, piecewise linear between the file's points and held at
  // its ends; the search starts from the last sample's segment.
  function automatic real curve(input real pad_mv);
    if (pad_mv <= curve_in_mv[0]) return curve_out_mv[0];
    if (pad_mv >= curve_in_mv[curve_points - 1]) return curve_out_mv[curve_points - 1];
    if (segment > curve_points - 2) segment = 0;
    while (pad_mv < curve_in_mv[segment]) segment--;
    while (pad_mv > curve_in_mv[segment + 1]) segment++;
    return curve_out_mv[segment] + (pad_mv - curve_in_mv[segment]) * curve_slope[segment];
  endfunction

  function automatic void reset();
    segment = 0;
    quiescent_mv = curve(0.0);
    output_state = quiescent_mv;
    ref_state = quiescent_mv;
    written = 0;
  endfunction

  function automatic void push(input real pad_mv);
    output_state += pole_alpha * (curve(pad_mv) - output_state);
    ref_state += vref_beta * (output_state - ref_state);
    out_mv[written & MASK] = output_state;
    ref_mv[written & MASK] = ref_state;
    written++;
  endfunction

  function automatic real out_at(input int point);
    return point < 0 ? quiescent_mv : out_mv[point & MASK];
  endfunction

  function automatic real ref_at(input int point);
    return point < 0 ? quiescent_mv : ref_mv[point & MASK];
  endfunction

  function automatic real difference_at(input int point);
    if (point >= written || point < written - DEPTH)
      $fatal(1, "rx_amp_model: grid point %0d outside the kept %0d to %0d", point, written - DEPTH, written - 1);
    return out_at(point) - ref_at(point);
  endfunction

  // the output is known up to frame_ps
  function automatic bit ready(input real frame_ps);
    return $floor(frame_ps / STEP_PS) + 1 < written;
  endfunction

  function automatic real difference_interpolated(input real frame_ps);
    real position;
    int point;
    position = frame_ps / STEP_PS;
    point = $rtoi($floor(position));
    return difference_at(point) + (position - point) * (difference_at(point + 1) - difference_at(point));
  endfunction

  // Output less vref at frame_ps and its extremes over frame_ps +- half_window_ps.
  task automatic probe(input real frame_ps, input real half_window_ps, output real centre_mv, output real low_mv,
                       output real high_mv);
    real value;
    int first;
    int last;
    centre_mv = difference_interpolated(frame_ps);
    low_mv = centre_mv;
    high_mv = centre_mv;
    if (half_window_ps > 0.0) begin
      value = difference_interpolated(frame_ps - half_window_ps);
      if (value < low_mv) low_mv = value;
      if (value > high_mv) high_mv = value;
      value = difference_interpolated(frame_ps + half_window_ps);
      if (value < low_mv) low_mv = value;
      if (value > high_mv) high_mv = value;
      first = $rtoi($floor((frame_ps - half_window_ps) / STEP_PS)) + 1;
      last = $rtoi($floor((frame_ps + half_window_ps) / STEP_PS));
      for (int point = first; point <= last; point++) begin
        value = difference_at(point);
        if (value < low_mv) low_mv = value;
        if (value > high_mv) high_mv = value;
      end
    end
  endtask
endmodule
