// Serializer and SST driver of one lane as launch times and a swing
module tx_model #(
  parameter bit CLOCK_LANE = 1'b0
) (
  input  logic       clk_ser,
  input  logic [7:0] bits,
  input  logic [2:0] zcode,
  output logic [7:0] word,
  output real        swing,
  output real        launch_ps,
  output int         cycle
);
  timeunit 1ps;
  timeprecision 1fs;
  import khodie_model_pkg::*;
  /* verilator no_inline_module */

  // Three equal 150 ohm segments into 50 ohm: the swing against code 111 is
  // 2n / (n + 3) with n segments on, and a driver with none on leaves the pad at vmid.
  function automatic real code_swing(input logic [2:0] code);
    int segments;
    if ($isunknown(code)) return 0.0;
    segments = $countones(code);
    return 2.0 * segments / (segments + 3.0);
  endfunction

  real rise_ps = -1.0;

  initial begin
    word = 8'h00;
    swing = 0.0;
    launch_ps = 0.0;
    cycle = 0;
  end

  always @(posedge clk_ser) begin
    if (rise_ps >= 0.0 && ($realtime - rise_ps > CYCLE_PS + 0.01 || $realtime - rise_ps < CYCLE_PS - 0.01))
      $fatal(1, "tx_model: clk_ser period %g ps, the models need 500 ps", $realtime - rise_ps);
    rise_ps = $realtime;
  end

  // The serializer takes the half word in the middle of the cycle.
  always @(negedge clk_ser) begin
    if (rise_ps >= 0.0) begin
      if (!CLOCK_LANE && code_swing(zcode) > 0.0 && $isunknown(bits))
        $fatal(1, "tx_model: unknown tx_lane bits %b with the driver on at %0t", bits, $realtime);
      word <= CLOCK_LANE ? 8'h55 : bits;
      swing <= code_swing(zcode);
      launch_ps <= rise_ps + tx_launch_delay_ps();
      cycle <= cycle + 1;
    end
  end
endmodule
