// Mesochronous FIFO of one RX lane, eight bytes (four words) deep. The lane
// clock writes one byte an edge. A Gray copy of the write pointer is sampled on
// the clk_ser rising edge half a word before each clk_word edge, so a capture
// knows which bytes are at least 500 ps old at every later read, and the read
// pointer then steps two bytes a cycle. The same samples tell whether the lane
// clock runs.
module lane_fifo (
  input  logic        lane_clk,
  input  logic [7:0]  lane_byte,
  input  logic        clk_word,
  input  logic        clk_ser,
  input  logic        rst_n,
  input  logic        capture,
  input  logic [2:0]  depth,
  output logic [15:0] word,
  output logic        alive
);

  // lane clock reset: asserted with rst_n, released on the lane clock
  logic [1:0] lane_reset;
  logic       lane_rst_n;

  always_ff @(posedge lane_clk or negedge rst_n)
    if (!rst_n) lane_reset <= '0;
    else lane_reset <= {lane_reset[0], 1'b1};

  assign lane_rst_n = lane_reset[1];

  // write side; write_select is the write pointer in one-hot form
  logic [7:0] memory [8];
  logic [2:0] write_pointer;
  logic [2:0] write_gray;
  logic [7:0] write_select;

  always_ff @(posedge lane_clk or negedge lane_rst_n)
    if (!lane_rst_n) begin
      write_pointer <= '0;
      write_gray <= '0;
      write_select <= 8'd1;
    end else begin
      write_pointer <= write_pointer + 3'd1;
      write_gray <= (write_pointer + 3'd1) ^ ((write_pointer + 3'd1) >> 1);
      write_select <= {write_select[6:0], write_select[7]};
    end

  // The bytes take no reset and stay unknown until the lane clock writes
  // them. Training waits for the lane clock, and rx_data is gated by rx_valid.
  always_ff @(posedge lane_clk)
    for (int i = 0; i < 8; i++)
      if (write_select[i]) memory[i] <= lane_byte;

  // Pointer samples: the clk_ser rising edge between two clk_word edges, then
  // two clk_word stages. The sample taken on the edge shared with clk_word is
  // replaced before any clk_word stage reads it. Half a word of age at the
  // read leaves the lane clock crossings room for the clock lane's drift after
  // the capture.
  logic [2:0] sample_mid;
  logic [2:0] sample_first;
  logic [2:0] sample_second;
  logic [2:0] sample_last;
  logic [2:0] sample_binary;

  always_ff @(posedge clk_ser or negedge rst_n)
    if (!rst_n) sample_mid <= '0;
    else sample_mid <= write_gray;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      sample_first <= '0;
      sample_second <= '0;
      sample_last <= '0;
    end else begin
      sample_first <= sample_mid;
      sample_second <= sample_first;
      sample_last <= sample_second;
    end

  assign sample_binary = {sample_second[2],
                          sample_second[2] ^ sample_second[1],
                          sample_second[2] ^ sample_second[1] ^ sample_second[0]};

  // read side: newest is the latest byte written 500 ps before the coming edge.
  // sample_second holds the write count of two and a half cycles before this
  // edge, and the writer adds five bytes by this edge and one more by 500 ps
  // before the next.
  logic [2:0] newest;
  logic [2:0] next_newest;
  logic [7:0] read_select;
  logic [7:0] low_select;

  assign next_newest = capture ? sample_binary + 3'd5 : newest + 3'd2;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) newest <= '0;
    else newest <= next_newest;

  // The read index newest - depth is registered in one-hot form, so the lane
  // clock crossing is an AND-OR of the bytes. A change of depth reaches the
  // read one cycle late, which the framing steps leave room for.
  always_ff @(posedge clk_word)
    read_select <= 8'd1 << (next_newest - depth);

  assign low_select = {read_select[0], read_select[7:1]};

  always_comb begin
    word = '0;
    for (int i = 0; i < 8; i++)
      word = word | {{8{read_select[i]}} & memory[i], {8{low_select[i]}} & memory[i]};
  end

  // lane clock monitor: no pointer change for 16 word cycles means no clock
  logic [4:0] quiet_cycles;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) quiet_cycles <= 5'd16;
    else if (sample_second != sample_last) quiet_cycles <= '0;
    else if (quiet_cycles != 5'd16) quiet_cycles <= quiet_cycles + 5'd1;

  assign alive = quiet_cycles != 5'd16;

endmodule
