// Deserializer capture and serial reordering

module rx_gearbox (
  input  logic        wclk,
  input  logic [19:0] des,
  input  logic        rclk,
  input  logic        rclk_rst_n,
  output logic [39:0] serial
);

  // DES base bit of each stream in serial order within a shift stage: even B, odd B, even A, odd A
  localparam logic [19:0] STREAM_BASE = {5'd5, 5'd0, 5'd15, 5'd10};

  logic [19:0] newer, older;

  // Put one DES word in serial order, oldest bit first
  // Stage 4 of every shift register holds its stream's oldest bit.
  function automatic logic [19:0] serial_order(input logic [19:0] value);
    logic [19:0] bits;
    for (int k = 0; k < 20; k++) bits[k] = value[32'(STREAM_BASE[5*(k%4) +: 5]) + 4 - k/4];
    return bits;
  endfunction

  // Capture on the falling edge of wclk
  // DES changes just after wclk rises, so the falling edge samples it half a cycle from its
  // transitions and leaves the wclk to rclk transfer half a cycle.
  always_ff @(negedge wclk) begin
    newer <= des;
    older <= newer;
  end

  // Pair two words on rclk
  always_ff @(posedge rclk or negedge rclk_rst_n) begin
    if (!rclk_rst_n) serial <= '0;
    else serial <= {serial_order(newer), serial_order(older)};
  end

endmodule
