// Replica delay-line ring with its NAND enable and divide-by-8
module dly_ring_model (
  input  logic       ring_en,
  input  logic [5:0] ring_code,
  output logic       ring_clk
);
  timeunit 1ps;
  timeprecision 1fs;
  import khodie_model_pkg::*;

  real half_period_ps;

  initial ring_clk = 1'b0;

  // The divider holds its state while the ring is off.
  always begin
    if (ring_en !== 1'b1) begin
      @(ring_en);
    end else begin
      if ($isunknown(ring_code)) $fatal(1, "dly_ring_model: unknown ring_code with the ring on at %0t", $realtime);
      half_period_ps = 4.0 * ring_loop_ps(int'(ring_code));
      if (!(half_period_ps > 0.0)) $fatal(1, "dly_ring_model: ring period %g ps, load_params first", half_period_ps);
      #(half_period_ps);
      if (ring_en === 1'b1) ring_clk = ~ring_clk;
    end
  end
endmodule
