// Icarus reset test: khodie_logic around link_model, every output checked for x or z after reset
`timescale 1ps / 1fs
module reset_tb;
  localparam int RESET_CYCLES = 10;
  localparam int RUN_CYCLES = 40;

  logic         clk_word = 1'b0;
  logic         clk_ser = 1'b0;
  logic         rst_n = 1'b0;
  logic [255:0] tx_data = '0;
  logic [255:0] rx_data;
  logic         rx_valid;
  logic [7:0]   csr_addr = '0;
  logic [15:0]  csr_wdata = '0;
  logic         csr_we = 1'b0;
  logic [15:0]  csr_rdata;
  logic [135:0] tx_lane;
  logic [2:0]   tx_zcode, tx_clk_zcode;
  logic [135:0] rx_lane;
  logic [16:0]  rx_lane_clk;
  logic [101:0] dly_code;
  logic         ring_en;
  logic [5:0]   ring_code;
  logic         ring_clk;
  logic [15:0]  status;

  khodie_logic u_logic (
    .clk_word, .clk_ser, .rst_n, .tx_data, .rx_data, .rx_valid, .csr_addr, .csr_wdata,
    .csr_we, .csr_rdata, .tx_lane, .tx_zcode, .tx_clk_zcode, .rx_lane, .rx_lane_clk,
    .dly_code, .ring_en, .ring_code, .ring_clk, .status);

  link_model u_model (
    .clk_ser, .tx_lane, .tx_zcode, .tx_clk_zcode, .dly_code, .ring_en, .ring_code,
    .rx_lane, .rx_lane_clk, .ring_clk);

  // clocks start once the model has its parameters; clk_word and clk_ser rise together
  string params_path;
  bit    clocks_on = 1'b0;

  always begin
    wait (clocks_on);
    clk_word = 1'b1;
    clk_ser = 1'b1;
    #250 clk_ser = 1'b0;
    #250 clk_word = 1'b0;
    clk_ser = 1'b1;
    #250 clk_ser = 1'b0;
    #250;
  end

  int unknown = 0;

  task automatic judge(input string name, input logic [511:0] value, input int width);
    bit bad;
    bad = 1'b0;
    for (int index = 0; index < width; index++)
      if (value[index] === 1'bx || value[index] === 1'bz) bad = 1'b1;
    if (bad) begin
      unknown++;
      $display("unknown_output = %s", name);
    end
  endtask

  bit rdata_bad = 1'b0;

  initial begin
    if (!$value$plusargs("params=%s", params_path)) $fatal(1, "reset_tb: +params=FILE is required");
    u_model.load_params(params_path);
    clocks_on = 1'b1;
    repeat (RESET_CYCLES) @(posedge clk_word);
    rst_n = 1'b1;
    repeat (RUN_CYCLES) @(posedge clk_word);
    @(negedge clk_word);
    judge("rx_data", 512'(rx_data), 256);
    judge("rx_valid", 512'(rx_valid), 1);
    judge("tx_lane", 512'(tx_lane), 136);
    judge("tx_zcode", 512'(tx_zcode), 3);
    judge("tx_clk_zcode", 512'(tx_clk_zcode), 3);
    judge("dly_code", 512'(dly_code), 102);
    judge("ring_en", 512'(ring_en), 1);
    judge("ring_code", 512'(ring_code), 6);
    judge("status", 512'(status), 16);
    // csr_rdata at every address
    for (int address = 0; address < 256; address++) begin
      csr_addr = 8'(address);
      #1;
      if ($isunknown(csr_rdata)) rdata_bad = 1'b1;
    end
    if (rdata_bad) begin
      unknown++;
      $display("unknown_output = csr_rdata");
    end
    // the model's outputs, which the logic takes in
    if ($isunknown({rx_lane, rx_lane_clk, ring_clk})) $display("model_outputs_unknown = 1");
    $display("outputs_checked = 10");
    $display("reset_unknown_outputs = %0d", unknown);
    $display("end = reset");
    $finish;
  end
endmodule
