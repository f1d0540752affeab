// Unit bench: shift repair for every failed lane and for none, through the
// shared selects and the 17 slices' own muxes wired as the top wires them
module lane_map_tb;
  logic [4:0]   failed_lane;
  logic [255:0] tx_logical;
  logic [271:0] tx_physical;
  logic [271:0] rx_physical;
  logic [271:0] rx_logical;
  logic [16:0]  in_use;
  logic [16:0]  shifted;
  logic [287:0] tx_padded;
  logic [271:0] rx_upper;
  int           checks = 0;
  int           failures = 0;

  lane_map u_map (.failed_lane, .in_use, .shifted);

  assign tx_padded = {16'd0, tx_logical, 16'd0};
  assign rx_upper = {16'd0, rx_physical[271:16]};

  for (genvar lane = 0; lane < 17; lane++) begin : g_shift
    lane_shift u_shift (
      .in_use(in_use[lane]), .shifted(shifted[lane]), .tx_own(tx_padded[16*(lane + 1) +: 16]),
      .tx_lower(tx_padded[16*lane +: 16]), .tx_mapped(tx_physical[16*lane +: 16]),
      .rx_own(rx_physical[16*lane +: 16]), .rx_upper(rx_upper[16*lane +: 16]),
      .rx_logical(rx_logical[16*lane +: 16]));
  end

  task automatic check(input string name, input bit pass);
    checks++;
    if (!pass) failures++;
    $display("check_%s = %s", name, pass ? "pass" : "fail");
  endtask

  int tx_wrong;
  int rx_wrong;
  int use_wrong;
  int expected;

  initial begin
    // every lane carries its own number, so a wrong route shows
    for (int lane = 0; lane < 16; lane++) tx_logical[16*lane +: 16] = 16'hA000 + 16'(lane);
    for (int lane = 0; lane < 17; lane++) rx_physical[16*lane +: 16] = 16'h5000 + 16'(lane);
    for (int failed = 0; failed <= 16; failed++) begin
      failed_lane = 5'(failed);
      #1;
      tx_wrong = 0;
      rx_wrong = 0;
      use_wrong = 0;
      for (int lane = 0; lane < 17; lane++) begin
        if (lane == failed) begin
          if (tx_physical[16*lane +: 16] !== 16'h0000) tx_wrong++;
          if (in_use[lane] !== 1'b0) use_wrong++;
        end else begin
          expected = lane < failed ? lane : lane - 1;
          if (tx_physical[16*lane +: 16] !== 16'hA000 + 16'(expected)) tx_wrong++;
          if (in_use[lane] !== 1'b1) use_wrong++;
        end
      end
      for (int lane = 0; lane < 16; lane++) begin
        expected = lane < failed ? lane : lane + 1;
        if (rx_logical[16*lane +: 16] !== 16'h5000 + 16'(expected)) rx_wrong++;
      end
      check($sformatf("failed_%0d_tx", failed), tx_wrong == 0);
      check($sformatf("failed_%0d_rx", failed), rx_wrong == 0);
      check($sformatf("failed_%0d_in_use", failed), use_wrong == 0);
    end
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end = lane_map");
    $finish;
  end
endmodule
