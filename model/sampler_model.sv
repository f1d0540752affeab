// StrongARM sampler: offset, aperture and clock to q
module sampler_model (
  input int  lane_index,
  input int  side,          // 0 even, 1 odd
  input bit  offset_fixed,  // offset set by hand rather than drawn
  input real fixed_mv,
  input int  stuck,         // -1 none, 0 or 1 the stuck level
  input int  seed
);
  timeunit 1ps;
  timeprecision 1fs;
  import khodie_model_pkg::*;
  /* verilator no_inline_module */

  int unsigned random_state = 0;
  int          seeded_with = 0;
  bit          seeded = 1'b0;
  real         offset_score = 0.0;
  int          decisions = 0;
  int          random_decisions = 0;

  // The seed gives each sampler a normal draw, scaled by the sigma of the
  // parameter file in use, and its own stream of random decisions.
  function automatic void follow_seed();
    if (seeded && seeded_with == seed) return;
    offset_score = normal_draw(seed, lane_index, side);
    random_state = mix_seed(seed, lane_index, side);
    seeded_with = seed;
    seeded = 1'b1;
  endfunction

  function automatic real offset_mv();
    follow_seed();
    return offset_fixed ? fixed_mv : sampler_offset_sigma_mv * offset_score;
  endfunction

  // Decide from the input less vref at the instant and its extremes over
  // the aperture; a sign change inside the aperture is decided at random.
  function automatic bit decide(input real centre_mv, input real low_mv, input real high_mv);
    real offset;
    offset = offset_mv();
    decisions++;
    if (stuck == 0) return 1'b0;
    if (stuck == 1) return 1'b1;
    if (low_mv < offset && high_mv > offset) begin
      random_decisions++;
      random_state = xorshift(random_state);
      return random_state[16];
    end
    return centre_mv > offset;
  endfunction

  function automatic real q_time_ps(input real clock_ps);
    return clock_ps + sampler_clk_to_q_ps;
  endfunction
endmodule
