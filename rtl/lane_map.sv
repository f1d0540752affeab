// Shift repair selects: logical lane i is on physical lane i below the failed
// lane f and on i + 1 from f up; f = 16 leaves the spare unused. Each lane
// slice makes its own 2:1 selects from in_use and shifted (lane_shift).
module lane_map (
  input  logic [4:0]  failed_lane,
  output logic [16:0] in_use,
  output logic [16:0] shifted
);

  always_comb
    for (int lane = 0; lane < 17; lane++) begin
      shifted[lane] = lane > int'(failed_lane);
      in_use[lane] = (lane < 16 && lane < int'(failed_lane)) || lane > int'(failed_lane);
    end

endmodule
