// Reset test of rx_logic

`timescale 1ps / 1ps

module logic_reset;

  localparam int OUTPUTS = 85;
  localparam int REFCLK_CYCLES = 3000;

  logic        refclk = 0, rst_n = 1, divclk = 0, wclk = 0, rclk = 0;
  logic [19:0] des = '0;
  logic [3:0]  reg_addr = '0;
  logic [31:0] reg_wdata = '0;
  logic        reg_we = 0;
  logic [1:0]  rate;
  logic [2:0]  band, icp;
  logic        pfd_en, pd_en, filter_rst, lock, fail;
  logic [39:0] word;
  logic [31:0] reg_rdata;

  logic [OUTPUTS-1:0] outputs, unknown;
  int checks = 0;
  bit looking = 0;
  int seed = 7;

  rx_logic dut (.*);

  assign outputs = {rate, band, icp, pfd_en, pd_en, filter_rst, word, lock, fail, reg_rdata};

  // Clocks of unrelated periods, wclk at 270 MHz and rclk from it
  always #3704 refclk = ~refclk;
  always #3650 divclk = ~divclk;
  always #1852 wclk = ~wclk;
  always @(posedge wclk) begin
    rclk <= ~rclk;
    des  <= $random(seed);
  end

  // Look at every output bit on every clock edge
  task automatic look;
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown[i] = 1'b1;
    checks++;
  endtask

  always @(refclk or divclk or wclk or rclk) if (looking) #100 look();

  initial begin
    unknown = '0;

    // Assert reset, then look from the next edge on
    #1000 rst_n = 0;
    looking = 1;
    $display("logic_reset: reset held for 100 ns with every clock running");
    #100000 rst_n = 1;

    // Read every register while the sequence runs
    $display("logic_reset: released, running %0d reference cycles", REFCLK_CYCLES);
    repeat (REFCLK_CYCLES / 2) @(posedge refclk);
    for (int address = 0; address < 16; address++) begin
      @(posedge refclk) reg_addr <= address[3:0];
    end
    repeat (REFCLK_CYCLES / 2) @(posedge refclk);

    $display("logic_reset: %0d looks at the outputs", checks);
    for (int i = 0; i < OUTPUTS; i++) if (unknown[i]) $display("logic_reset: output bit %0d unknown", i);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("outputs_checked = %0d", $bits(outputs));
    $finish;
  end

endmodule
