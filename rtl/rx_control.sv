// Acquisition and lock sequence

module rx_control #(
  parameter int WIDTH = 14,
  parameter int RESET_CYCLES = 256,
  parameter int SETTLE_CYCLES = 512
) (
  input  logic             refclk,
  input  logic             refclk_rst_n,
  input  logic             restart,
  input  logic             window_end,
  input  logic [WIDTH-1:0] count,
  output logic             window_restart,
  output logic [1:0]       state,
  output logic             retried,
  output logic             pfd_en,
  output logic             pd_en,
  output logic             filter_rst,
  output logic             lock,
  output logic             fail
);

  localparam logic [1:0] RESET = 2'd0, ACQUIRE = 2'd1, TRACK = 2'd2, FAIL = 2'd3;

  // Counts of a 1024-cycle window at 1000 ppm and 2000 ppm
  localparam logic [WIDTH-1:0] ACQUIRE_LOW = 1023, ACQUIRE_HIGH = 1025;
  localparam logic [WIDTH-1:0] TRACK_LOW = 1022, TRACK_HIGH = 1026;
  localparam logic [2:0] HANDOVER_WINDOWS = 3'd4;
  localparam logic [3:0] TIMEOUT_WINDOWS = 4'd12;
  localparam logic [9:0] RESET_LAST = 10'(RESET_CYCLES - 1);
  localparam logic [9:0] SETTLE_LAST = 10'(SETTLE_CYCLES - 1);

  logic [1:0] state_next;
  logic [9:0] timer, timer_next;
  logic [3:0] windows, windows_next;
  logic [2:0] good, good_next;
  logic       retried_next, lock_next, fail_next;
  logic       in_acquire, in_track;

  assign in_acquire = count >= ACQUIRE_LOW && count <= ACQUIRE_HIGH;
  assign in_track   = count >= TRACK_LOW && count <= TRACK_HIGH;

  // Next state
  always_comb begin
    state_next     = state;
    timer_next     = timer;
    windows_next   = windows;
    good_next      = good;
    retried_next   = retried;
    lock_next      = lock;
    fail_next      = fail;
    window_restart = 1'b0;

    if (restart) begin
      state_next   = RESET;
      timer_next   = '0;
      retried_next = 1'b0;
      lock_next    = 1'b0;
      fail_next    = 1'b0;
    end else begin
      case (state)
        RESET: begin
          timer_next = timer + 1'b1;
          if (timer == RESET_LAST) begin
            state_next     = ACQUIRE;
            windows_next   = '0;
            good_next      = '0;
            window_restart = 1'b1;
          end
        end

        ACQUIRE: if (window_end) begin
          good_next    = in_acquire ? good + 1'b1 : '0;
          windows_next = windows + 1'b1;
          if (good_next == HANDOVER_WINDOWS) begin
            state_next = TRACK;
            timer_next = '0;
          end else if (windows_next == TIMEOUT_WINDOWS) begin
            // Retry once from a filter reset, then give up
            timer_next = '0;
            if (retried) begin
              state_next = FAIL;
              fail_next  = 1'b1;
            end else begin
              state_next   = RESET;
              retried_next = 1'b1;
            end
          end
        end

        TRACK: begin
          if (timer != SETTLE_LAST) timer_next = timer + 1'b1;
          else lock_next = 1'b1;
          if (window_end && !in_track) begin
            state_next   = ACQUIRE;
            windows_next = '0;
            good_next    = '0;
            retried_next = 1'b0;
            lock_next    = 1'b0;
          end
        end

        default: ;
      endcase
    end
  end

  // Registers and lane controls
  always_ff @(posedge refclk or negedge refclk_rst_n) begin
    if (!refclk_rst_n) begin
      state      <= RESET;
      timer      <= '0;
      windows    <= '0;
      good       <= '0;
      retried    <= 1'b0;
      lock       <= 1'b0;
      fail       <= 1'b0;
      pfd_en     <= 1'b0;
      pd_en      <= 1'b0;
      filter_rst <= 1'b1;
    end else begin
      state      <= state_next;
      timer      <= timer_next;
      windows    <= windows_next;
      good       <= good_next;
      retried    <= retried_next;
      lock       <= lock_next;
      fail       <= fail_next;
      pfd_en     <= state_next == ACQUIRE;
      pd_en      <= state_next == TRACK;
      filter_rst <= state_next == RESET || state_next == FAIL;
    end
  end

endmodule
