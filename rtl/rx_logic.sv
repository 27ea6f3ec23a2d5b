// Receiver lane logic

module rx_logic #(
  parameter logic [2:0] ICP_BAND2 = 3'd1,
  parameter logic [2:0] ICP_BAND1 = 3'd3,
  parameter logic [2:0] ICP_BAND0 = 3'd1
) (
  input  logic        refclk,
  input  logic        rst_n,
  input  logic        divclk,
  input  logic        wclk,
  input  logic [19:0] des,
  input  logic        rclk,
  output logic [1:0]  rate,
  output logic [2:0]  band,
  output logic [2:0]  icp,
  output logic        pfd_en,
  output logic        pd_en,
  output logic        filter_rst,
  output logic [39:0] word,
  output logic        lock,
  output logic        fail,
  input  logic [3:0]  reg_addr,
  input  logic [31:0] reg_wdata,
  input  logic        reg_we,
  output logic [31:0] reg_rdata
);

  localparam int WIDTH = 14;

  logic             refclk_rst_n, divclk_rst_n, rclk_rst_n;
  logic             restart, window_restart, window_end;
  logic [WIDTH-1:0] count;
  logic [1:0]       state;
  logic             retried;
  logic [2:0]       prbs_mode, rclk_mode;
  logic             errors_clear, rclk_clear;
  logic [31:0]      errors, rclk_errors;
  logic [39:0]      serial, generated;
  logic             synced, synced_ref;

  // Reset each clock domain
  rx_reset_sync refclk_reset (.clk(refclk), .rst_n(rst_n), .clk_rst_n(refclk_rst_n));
  rx_reset_sync divclk_reset (.clk(divclk), .rst_n(rst_n), .clk_rst_n(divclk_rst_n));
  rx_reset_sync rclk_reset   (.clk(rclk),   .rst_n(rst_n), .clk_rst_n(rclk_rst_n));

  // Frequency windows
  rx_freq_count #(.WIDTH(WIDTH)) counter (
    .divclk      (divclk),
    .divclk_rst_n(divclk_rst_n),
    .refclk      (refclk),
    .refclk_rst_n(refclk_rst_n),
    .restart     (window_restart),
    .window_end  (window_end),
    .count       (count)
  );

  // Sequence
  rx_control #(.WIDTH(WIDTH)) control (
    .refclk        (refclk),
    .refclk_rst_n  (refclk_rst_n),
    .restart       (restart),
    .window_end    (window_end),
    .count         (count),
    .window_restart(window_restart),
    .state         (state),
    .retried       (retried),
    .pfd_en        (pfd_en),
    .pd_en         (pd_en),
    .filter_rst    (filter_rst),
    .lock          (lock),
    .fail          (fail)
  );

  // Registers
  rx_regs #(
    .WIDTH    (WIDTH),
    .ICP_BAND2(ICP_BAND2),
    .ICP_BAND1(ICP_BAND1),
    .ICP_BAND0(ICP_BAND0)
  ) registers (
    .refclk      (refclk),
    .refclk_rst_n(refclk_rst_n),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_we      (reg_we),
    .reg_rdata   (reg_rdata),
    .lock        (lock),
    .fail        (fail),
    .prbs_synced (synced_ref),
    .state       (state),
    .retried     (retried),
    .count       (count),
    .errors      (errors),
    .rate        (rate),
    .band        (band),
    .icp         (icp),
    .prbs_mode   (prbs_mode),
    .restart     (restart),
    .errors_clear(errors_clear)
  );

  // Gearbox
  rx_gearbox gearbox (
    .wclk      (wclk),
    .des       (des),
    .rclk      (rclk),
    .rclk_rst_n(rclk_rst_n),
    .serial    (serial)
  );

  // Word out, received or generated
  always_ff @(posedge rclk or negedge rclk_rst_n) begin
    if (!rclk_rst_n) word <= '0;
    else word <= rclk_mode[2] ? generated : serial;
  end

  // Pattern generator and checker
  rx_prbs prbs (
    .rclk      (rclk),
    .rclk_rst_n(rclk_rst_n),
    .pattern   (rclk_mode[1:0]),
    .clear     (rclk_clear),
    .received  (word),
    .generated (generated),
    .synced    (synced),
    .errors    (rclk_errors)
  );

  // Error count and settings across the clock domains
  rx_error_sync error_sync (
    .refclk      (refclk),
    .refclk_rst_n(refclk_rst_n),
    .mode        (prbs_mode),
    .clear       (errors_clear),
    .errors      (errors),
    .rclk        (rclk),
    .rclk_rst_n  (rclk_rst_n),
    .rclk_errors (rclk_errors),
    .rclk_mode   (rclk_mode),
    .rclk_clear  (rclk_clear)
  );

  rx_sync synced_sampler (.clk(refclk), .clk_rst_n(refclk_rst_n), .in(synced), .out(synced_ref));

endmodule
