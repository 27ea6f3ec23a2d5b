// PRBS settings and error count across refclk and rclk

module rx_error_sync (
  input  logic        refclk,
  input  logic        refclk_rst_n,
  input  logic [2:0]  mode,
  input  logic        clear,
  output logic [31:0] errors,
  input  logic        rclk,
  input  logic        rclk_rst_n,
  input  logic [31:0] rclk_errors,
  output logic [2:0]  rclk_mode,
  output logic        rclk_clear
);

  logic        request, request_sync;
  logic        acknowledge, acknowledge_sync;
  logic        clear_pending;
  logic [2:0]  sent_mode;
  logic        sent_clear;
  logic [31:0] snapshot;

  // Request a snapshot whenever the last one has been taken
  // The mode and clear sent with a request stay still until it is acknowledged, so rclk can
  // take them as they are, and the snapshot stays still while refclk copies it.
  always_ff @(posedge refclk or negedge refclk_rst_n) begin
    if (!refclk_rst_n) begin
      request       <= 1'b0;
      clear_pending <= 1'b0;
      sent_mode     <= '0;
      sent_clear    <= 1'b0;
      errors        <= '0;
    end else begin
      if (!request && !acknowledge_sync) begin
        request       <= 1'b1;
        sent_mode     <= mode;
        sent_clear    <= clear_pending || clear;
        clear_pending <= 1'b0;
      end else begin
        if (clear) clear_pending <= 1'b1;
        if (request && acknowledge_sync) begin
          request <= 1'b0;
          errors  <= snapshot;
        end
      end
    end
  end

  rx_sync request_sampler (
    .clk      (rclk),
    .clk_rst_n(rclk_rst_n),
    .in       (request),
    .out      (request_sync)
  );

  // Take the snapshot and the settings on rclk
  always_ff @(posedge rclk or negedge rclk_rst_n) begin
    if (!rclk_rst_n) begin
      acknowledge <= 1'b0;
      snapshot    <= '0;
      rclk_mode   <= '0;
      rclk_clear  <= 1'b0;
    end else begin
      rclk_clear <= 1'b0;
      if (request_sync && !acknowledge) begin
        acknowledge <= 1'b1;
        rclk_mode   <= sent_mode;
        rclk_clear  <= sent_clear;
        snapshot    <= sent_clear ? '0 : rclk_errors;
      end else if (!request_sync && acknowledge) begin
        acknowledge <= 1'b0;
      end
    end
  end

  rx_sync acknowledge_sampler (
    .clk      (refclk),
    .clk_rst_n(refclk_rst_n),
    .in       (acknowledge),
    .out      (acknowledge_sync)
  );

endmodule
