// Control and status registers

module rx_regs #(
  parameter int WIDTH = 14,
  parameter logic [2:0] ICP_BAND2 = 3'd1,
  parameter logic [2:0] ICP_BAND1 = 3'd3,
  parameter logic [2:0] ICP_BAND0 = 3'd1
) (
  input  logic             refclk,
  input  logic             refclk_rst_n,
  input  logic [3:0]       reg_addr,
  input  logic [31:0]      reg_wdata,
  input  logic             reg_we,
  output logic [31:0]      reg_rdata,
  input  logic             lock,
  input  logic             fail,
  input  logic             prbs_synced,
  input  logic [1:0]       state,
  input  logic             retried,
  input  logic [WIDTH-1:0] count,
  input  logic [31:0]      errors,
  output logic [1:0]       rate,
  output logic [2:0]       band,
  output logic [2:0]       icp,
  output logic [2:0]       prbs_mode,
  output logic             restart,
  output logic             errors_clear
);

  localparam logic [3:0] RATE = 4'h0, BAND = 4'h1, PUMP = 4'h2, PRBS = 4'h3;
  localparam logic [3:0] ERRORS = 4'h4, STATUS = 4'h5, COUNT = 4'h6;

  logic [1:0] rate_value;
  logic [2:0] band_value, icp_value;
  logic       band_override, icp_override;
  logic [2:0] band_next;

  // Writes
  // A write to RATE or BAND restarts the sequence from the filter reset and keeps every register.
  always_ff @(posedge refclk or negedge refclk_rst_n) begin
    if (!refclk_rst_n) begin
      rate_value    <= 2'd2;
      band_value    <= '0;
      band_override <= 1'b0;
      icp_value     <= '0;
      icp_override  <= 1'b0;
      prbs_mode     <= '0;
      restart       <= 1'b0;
      errors_clear  <= 1'b0;
    end else begin
      restart      <= 1'b0;
      errors_clear <= 1'b0;
      if (reg_we) begin
        case (reg_addr)
          RATE: if (reg_wdata[1:0] != 2'd3) begin
            rate_value <= reg_wdata[1:0];
            restart    <= 1'b1;
          end
          BAND: begin
            band_value    <= reg_wdata[2:0];
            band_override <= reg_wdata[4];
            restart       <= 1'b1;
          end
          PUMP: begin
            icp_value    <= reg_wdata[2:0];
            icp_override <= reg_wdata[4];
          end
          PRBS:   prbs_mode <= {reg_wdata[4], reg_wdata[1:0] == 2'd3 ? 2'd0 : reg_wdata[1:0]};
          ERRORS: errors_clear <= 1'b1;
          default: ;
        endcase
      end
    end
  end

  // Band from the rate unless overridden, pump code from the band unless overridden
  always_comb begin
    case (rate_value)
      2'd0:    band_next = 3'b001;
      2'd1:    band_next = 3'b010;
      default: band_next = 3'b100;
    endcase
    if (band_override) band_next = band_value;
  end

  always_ff @(posedge refclk or negedge refclk_rst_n) begin
    if (!refclk_rst_n) begin
      rate <= 2'd2;
      band <= 3'b100;
      icp  <= ICP_BAND2;
    end else begin
      rate <= rate_value;
      band <= band_next;
      if (icp_override) icp <= icp_value;
      else if (band_next[2]) icp <= ICP_BAND2;
      else if (band_next[1]) icp <= ICP_BAND1;
      else icp <= ICP_BAND0;
    end
  end

  // Reads
  always_ff @(posedge refclk or negedge refclk_rst_n) begin
    if (!refclk_rst_n) begin
      reg_rdata <= '0;
    end else begin
      reg_rdata <= '0;
      case (reg_addr)
        RATE:   reg_rdata[1:0] <= rate_value;
        BAND:   reg_rdata[4:0] <= {band_override, 1'b0, band_value};
        PUMP:   reg_rdata[4:0] <= {icp_override, 1'b0, icp_value};
        PRBS:   reg_rdata[4:0] <= {prbs_mode[2], 2'b00, prbs_mode[1:0]};
        ERRORS: reg_rdata <= errors;
        STATUS: reg_rdata[6:0] <= {retried, state, 1'b0, prbs_synced, fail, lock};
        COUNT:  reg_rdata[WIDTH-1:0] <= count;
        default: ;
      endcase
    end
  end

endmodule
