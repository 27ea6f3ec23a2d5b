// DIVCLK counter and reference windows

module rx_freq_count #(
  parameter int WIDTH = 14,
  parameter int WINDOW_BITS = 10
) (
  input  logic             divclk,
  input  logic             divclk_rst_n,
  input  logic             refclk,
  input  logic             refclk_rst_n,
  input  logic             restart,
  output logic             window_end,
  output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] binary;
  logic [WIDTH-1:0] gray;
  logic [WIDTH-1:0] gray_sync;
  logic [WIDTH-1:0] sample;
  logic [WIDTH-1:0] start;
  logic [WINDOW_BITS-1:0] timer;

  function automatic logic [WIDTH-1:0] gray_to_binary(input logic [WIDTH-1:0] code);
    logic [WIDTH-1:0] value;
    value[WIDTH-1] = code[WIDTH-1];
    for (int i = WIDTH - 2; i >= 0; i--) value[i] = value[i+1] ^ code[i];
    return value;
  endfunction

  // Count DIVCLK in Gray code
  // The Gray value is a flop of its own, so exactly one bit moves on each DIVCLK edge and a
  // sample taken by refclk is either the old or the new count.
  always_ff @(posedge divclk or negedge divclk_rst_n) begin
    if (!divclk_rst_n) begin
      binary <= '0;
      gray   <= '0;
    end else begin
      binary <= binary + 1'b1;
      gray   <= (binary + 1'b1) ^ ((binary + 1'b1) >> 1);
    end
  end

  // Sample into refclk
  rx_sync #(.WIDTH(WIDTH)) gray_sampler (
    .clk      (refclk),
    .clk_rst_n(refclk_rst_n),
    .in       (gray),
    .out      (gray_sync)
  );

  // Close a window every 2^WINDOW_BITS reference cycles
  always_ff @(posedge refclk or negedge refclk_rst_n) begin
    if (!refclk_rst_n) begin
      sample     <= '0;
      start      <= '0;
      timer      <= '0;
      count      <= '0;
      window_end <= 1'b0;
    end else begin
      sample     <= gray_to_binary(gray_sync);
      window_end <= 1'b0;
      if (restart) begin
        timer <= '0;
        start <= sample;
      end else begin
        timer <= timer + 1'b1;
        if (&timer) begin
          count      <= sample - start;
          start      <= sample;
          window_end <= 1'b1;
        end
      end
    end
  end

endmodule
