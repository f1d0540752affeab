// Unit bench: the two tracking enables of khodie_logic, to the ring meter and
// to the deskew's engine, follow the control register's tracking and
// override bits and the sequencer's state. Run in Icarus Verilog, which the
// logic bench uses for its unit benches. The sequencer's state is forced,
// since a whole training is the harness's work, not this bench's.
`timescale 1ps / 1fs
module tracking_tb
  import khodie_pkg::*;
;
  localparam logic [7:0] CTRL = 8'h00;
  localparam int TRACKING_BIT = 4;
  localparam int OVERRIDE_BIT = 3;

  logic         clk_word = 1'b0;
  logic         clk_ser = 1'b0;
  logic         rst_n = 1'b0;
  logic [7:0]   csr_addr = CTRL;
  logic [15:0]  csr_wdata = '0;
  logic         csr_we = 1'b0;
  logic [255:0] rx_data;
  logic         rx_valid;
  logic [15:0]  csr_rdata;
  logic [135:0] tx_lane;
  logic [2:0]   tx_zcode, tx_clk_zcode;
  logic [101:0] dly_code;
  logic         ring_en;
  logic [5:0]   ring_code;
  logic [15:0]  status;
  int           checks = 0;
  int           failures = 0;

  khodie_logic u_logic (
    .clk_word, .clk_ser, .rst_n, .tx_data(256'd0), .rx_data, .rx_valid, .csr_addr, .csr_wdata, .csr_we,
    .csr_rdata, .tx_lane, .tx_zcode, .tx_clk_zcode, .rx_lane(136'd0), .rx_lane_clk(17'd0), .dly_code,
    .ring_en, .ring_code, .ring_clk(1'b0), .status);

  // clk_ser at four times clk_word, both rising together
  always #125 clk_ser = ~clk_ser;
  always #500 clk_word = ~clk_word;

  task automatic check(input string name, input bit pass);
    checks++;
    if (!pass) failures++;
    $display("check_%s = %s", name, pass ? "pass" : "fail");
  endtask

  task automatic write_ctrl(input bit tracking, input bit override);
    @(negedge clk_word);
    csr_wdata = '0;
    csr_wdata[TRACKING_BIT] = tracking;
    csr_wdata[OVERRIDE_BIT] = override;
    csr_we = 1'b1;
    @(negedge clk_word);
    csr_we = 1'b0;
  endtask

  // one setting of the two bits at one state; ring and deskew are the
  // expected enables
  train_state_t forced_state;

  task case_of(input string name, input bit tracking, input bit override, input train_state_t state,
               input bit ring, input bit deskew);
    write_ctrl(tracking, override);
    forced_state = state;
    force u_logic.u_train_seq.state = forced_state;
    @(negedge clk_word);
    check({name, "_ring"}, u_logic.u_ring_meter.track_enable === ring);
    check({name, "_deskew"}, u_logic.u_deskew.track_enable === deskew);
    release u_logic.u_train_seq.state;
  endtask

  initial begin
    repeat (4) @(negedge clk_word);
    rst_n = 1'b1;
    repeat (4) @(negedge clk_word);
    case_of("done", 1'b1, 1'b0, STATE_DONE, 1'b1, 1'b1);
    case_of("done_override", 1'b1, 1'b1, STATE_DONE, 1'b0, 1'b1);
    case_of("done_off", 1'b0, 1'b0, STATE_DONE, 1'b0, 1'b0);
    case_of("framing", 1'b1, 1'b0, STATE_FRAMING, 1'b0, 1'b0);
    case_of("sweep", 1'b1, 1'b0, STATE_SWEEP, 1'b0, 1'b0);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("end = tracking");
    $finish;
  end

endmodule
