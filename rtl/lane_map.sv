// Shift repair: logical lane i is on physical lane i below the failed lane f
// and on i + 1 from f up; f = 16 leaves the spare unused
module lane_map (
  input  logic [4:0]   failed_lane,
  input  logic [255:0] tx_logical,
  output logic [271:0] tx_physical,
  input  logic [271:0] rx_physical,
  output logic [255:0] rx_logical,
  output logic [16:0]  in_use
);

  always_comb begin
    for (int lane = 0; lane < 17; lane++) begin
      if (lane < 16 && lane < int'(failed_lane)) begin
        tx_physical[16*lane +: 16] = tx_logical[16*lane +: 16];
        in_use[lane] = 1'b1;
      end else if (lane > int'(failed_lane)) begin
        tx_physical[16*lane +: 16] = tx_logical[16*(lane - 1) +: 16];
        in_use[lane] = 1'b1;
      end else begin
        tx_physical[16*lane +: 16] = '0;
        in_use[lane] = 1'b0;
      end
    end
    for (int lane = 0; lane < 16; lane++)
      rx_logical[16*lane +: 16] = lane < int'(failed_lane) ? rx_physical[16*lane +: 16]
                                                           : rx_physical[16*(lane + 1) +: 16];
  end

endmodule
