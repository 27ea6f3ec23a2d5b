// PRBS7 and PRBS31 generator and checker

module rx_prbs (
  input  logic        rclk,
  input  logic        rclk_rst_n,
  input  logic [1:0]  pattern,
  input  logic        clear,
  input  logic [39:0] received,
  output logic [39:0] generated,
  output logic        synced,
  output logic [31:0] errors
);

  localparam logic [1:0] OFF = 2'd0, PRBS7 = 2'd1, PRBS31 = 2'd2;
  localparam logic [2:0] SYNC_WORDS = 3'd4;
  localparam logic [2:0] BAD_WORDS = 3'd4;
  localparam logic [5:0] BAD_BITS = 6'd8;

  logic [30:0] generator_state;
  logic [30:0] reference;
  logic [39:0] previous;
  logic [2:0]  agreed;
  logic [2:0]  bad;
  logic [70:0] from_generator, from_previous, from_reference;
  logic [39:0] difference;
  logic [30:0] received_state;
  logic [5:0]  wrong;
  logic [1:0]  pattern_checked;
  logic        long, seeded;

  // Next 40 bits of x^7 + x^6 + 1 or x^31 + x^28 + 1, oldest first, with the state after them
  // Bit 0 of the state is the newest bit.
  function automatic logic [70:0] advance(input logic [30:0] state, input logic long_sequence);
    logic [30:0] history;
    logic [39:0] bits;
    history = state;
    for (int k = 0; k < 40; k++) begin
      bits[k] = long_sequence ? history[27] ^ history[30] : history[5] ^ history[6];
      history = {history[29:0], bits[k]};
    end
    return {history, bits};
  endfunction

  // State that a word leaves behind
  function automatic logic [30:0] last_bits(input logic [39:0] value);
    logic [30:0] history;
    for (int i = 0; i < 31; i++) history[i] = value[39-i];
    return history;
  endfunction

  function automatic logic [5:0] ones(input logic [39:0] bits);
    logic [5:0] total;
    total = '0;
    for (int k = 0; k < 40; k++) total = total + {5'd0, bits[k]};
    return total;
  endfunction

  assign long = pattern == PRBS31;
  assign from_generator = advance(generator_state, long);
  assign from_previous  = advance(last_bits(previous), long);
  assign from_reference = advance(reference, long);
  assign received_state = last_bits(received);
  assign seeded = long ? |received_state : |received_state[6:0];

  // Generate
  always_ff @(posedge rclk or negedge rclk_rst_n) begin
    if (!rclk_rst_n) begin
      generator_state <= '1;
      generated       <= '0;
    end else if (pattern == OFF) begin
      generator_state <= '1;
      generated       <= '0;
    end else begin
      generator_state <= from_generator[70:40];
      generated       <= from_generator[39:0];
    end
  end

  // Check against the word predicted by the reference
  assign difference = received ^ from_reference[39:0];
  assign wrong = ones(difference);

  // Seed from the received bits, then run free so that one wrong bit counts once
  always_ff @(posedge rclk or negedge rclk_rst_n) begin
    if (!rclk_rst_n) begin
      previous  <= '0;
      reference <= '0;
      pattern_checked <= OFF;
      agreed   <= '0;
      bad       <= '0;
      synced    <= 1'b0;
      errors    <= '0;
    end else begin
      previous <= received;
      pattern_checked <= pattern;
      if (pattern == OFF || pattern != pattern_checked) begin
        agreed <= '0;
        bad     <= '0;
        synced  <= 1'b0;
      end else if (!synced) begin
        if (received == from_previous[39:0] && seeded) agreed <= agreed + 1'b1;
        else agreed <= '0;
        if (agreed == SYNC_WORDS - 3'd1 && received == from_previous[39:0] && seeded) begin
          synced    <= 1'b1;
          bad       <= '0;
          reference <= received_state;
        end
      end else begin
        reference <= from_reference[70:40];
        if (wrong >= BAD_BITS) bad <= bad + 1'b1;
        else bad <= '0;
        if (bad == BAD_WORDS - 3'd1 && wrong >= BAD_BITS) begin
          synced  <= 1'b0;
          agreed <= '0;
        end
      end

      // Count wrong bits, saturating
      if (clear) errors <= '0;
      else if (synced && pattern != OFF) begin
        if ({1'b0, errors} + {27'd0, wrong} > 33'hFFFF_FFFF) errors <= '1;
        else errors <= errors + {26'd0, wrong};
      end
    end
  end

endmodule
