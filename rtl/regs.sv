// Register block on clk_word. csr_rdata is registered, so a read returns the
// register at csr_addr one clk_word edge after the address is set. The lane
// registers and error counts are in the lane slices: the slice picked by
// read_lane or read_count gives its value, and every other slice gives zero.
module regs
  import khodie_pkg::*;
(
  input  logic         clk,
  input  logic         rst_n,
  input  logic [7:0]   csr_addr,
  input  logic [15:0]  csr_wdata,
  input  logic         csr_we,
  output logic [15:0]  csr_rdata,

  output logic         train,
  output logic         loopback,
  output logic         scrambler_off,
  output logic         override,
  output logic         tracking,
  output logic [2:0]   data_zcode,
  output logic [2:0]   clock_zcode,
  output logic [15:0]  excess_delay,
  output logic [15:0]  timeout,
  output logic         code_write,
  output logic [4:0]   code_lane,
  output logic [5:0]   code_value,

  input  logic [15:0]  status,
  input  logic [4:0]   failed_lane,
  input  logic         spare_in_use,
  input  logic [15:0]  codes_per_ui,
  input  logic [10:0]  count0,
  input  logic [10:0]  count63,
  input  logic [16:0]  lane_failed,
  input  logic [16:0]  retrain_request,
  input  logic [271:0] lane_value,
  output logic [16:0]  read_lane,
  output logic [16:0]  read_count,
  input  logic         clear_counts,
  output logic         clear_errors
);

  localparam logic [7:0] CTRL = 8'h00;
  localparam logic [7:0] STATUS = 8'h01;
  localparam logic [7:0] REPAIR = 8'h02;
  localparam logic [7:0] ZCODE = 8'h03;
  localparam logic [7:0] CODES_PER_UI = 8'h04;
  localparam logic [7:0] EXCESS_DELAY = 8'h05;
  localparam logic [7:0] RING_COUNT0 = 8'h06;
  localparam logic [7:0] RING_COUNT63 = 8'h07;
  localparam logic [7:0] TIMEOUT = 8'h08;
  localparam logic [7:0] LANE_CODE = 8'h10;
  localparam logic [7:0] LANE_ERRORS = 8'h30;

  logic        clear;
  logic [4:0]  lane_index;
  logic [15:0] read_value;

  // LANE_CODE and LANE_ERRORS are 0x20 apart, so one offset serves both
  assign lane_index = 5'(csr_addr - LANE_CODE);
  assign code_write = csr_we && csr_addr >= LANE_CODE && csr_addr <= LANE_CODE + 8'd16;
  assign code_lane = lane_index;
  assign code_value = csr_wdata[5:0];

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      train <= 1'b0;
      clear <= 1'b1;
      loopback <= 1'b0;
      scrambler_off <= 1'b0;
      override <= 1'b0;
      tracking <= 1'b1;
      data_zcode <= 3'b111;
      clock_zcode <= 3'b111;
      excess_delay <= EXCESS_DELAY_RESET;
      timeout <= TIMEOUT_RESET;
    end else begin
      train <= 1'b0;
      clear <= 1'b0;
      if (csr_we)
        case (csr_addr)
          CTRL: begin
            train <= csr_wdata[0];
            loopback <= csr_wdata[1];
            scrambler_off <= csr_wdata[2];
            override <= csr_wdata[3];
            tracking <= csr_wdata[4];
            clear <= csr_wdata[5];
          end
          ZCODE: begin
            data_zcode <= csr_wdata[2:0];
            clock_zcode <= csr_wdata[6:4];
          end
          EXCESS_DELAY: excess_delay <= csr_wdata;
          TIMEOUT: timeout <= csr_wdata;
          default: ;
        endcase
    end

  // The slices' loopback error counts take no reset. Instead clear comes out
  // of reset set, so they are zero from the first edge on.
  assign clear_errors = clear || clear_counts;

  // Reads. The lane is picked one-hot, which maps to far fewer cells than an
  // indexed part-select, and the slices gate their own values with it.
  logic [16:0] lane_select;
  logic [15:0] lane_read;
  logic [1:0]  flags_read;
  logic        lane_range;
  logic        count_range;

  assign lane_range = csr_addr >= LANE_CODE && csr_addr <= LANE_CODE + 8'd16;
  assign count_range = csr_addr >= LANE_ERRORS && csr_addr <= LANE_ERRORS + 8'd16;

  always_comb begin
    lane_read = '0;
    flags_read = '0;
    for (int lane = 0; lane < 17; lane++) begin
      lane_select[lane] = lane_index == 5'(lane);
      lane_read |= lane_value[16*lane +: 16];
      flags_read |= {2{lane_select[lane]}} & {retrain_request[lane], lane_failed[lane]};
    end
  end

  assign read_lane = {17{lane_range}} & lane_select;
  assign read_count = {17{count_range}} & lane_select;

  always_comb begin
    read_value = '0;
    if (lane_range) read_value = {2'b00, flags_read, lane_read[11:0]};
    else if (count_range) read_value = lane_read;
    else
      case (csr_addr)
        CTRL: read_value = {10'd0, 1'b0, tracking, override, scrambler_off, loopback, 1'b0};
        STATUS: read_value = status;
        REPAIR: read_value = {10'd0, spare_in_use, failed_lane};
        ZCODE: read_value = {9'd0, clock_zcode, 1'b0, data_zcode};
        CODES_PER_UI: read_value = codes_per_ui;
        EXCESS_DELAY: read_value = excess_delay;
        RING_COUNT0: read_value = {5'd0, count0};
        RING_COUNT63: read_value = {5'd0, count63};
        TIMEOUT: read_value = timeout;
        default: ;
      endcase
  end

  // read data register, no reset: it is loaded on every edge, the reset
  // synchroniser's two included
  always_ff @(posedge clk) csr_rdata <= read_value;

endmodule
