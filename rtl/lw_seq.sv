`timescale 1ns / 1ps

module lw_seq #(
  parameter int N_RST    = 10,
  parameter int N_SETTLE = 4,
  parameter int N_FAST   = 8192
) (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic det,
  input  logic bias_ok,
  output logic bias_en,
  output logic amp_rst,
  output logic fast,
  output logic ready,
  output logic wake
);

  // one count serves the reset and the settle, so it is sized for the longer
  localparam int COUNT_WIDTH = $clog2((N_RST > N_SETTLE ? N_RST : N_SETTLE) + 1);
  localparam int FAST_WIDTH  = $clog2(N_FAST + 1);

  typedef enum logic [1:0] {
    WAIT_BIAS,
    RESET,
    SETTLE,
    LISTEN
  } state_t;

  // every flop is cleared while the hub holds EN or RST_N low, so a stopped
  // clock cannot leave READY or an open reset behind in power-down
  logic clear_n;
  assign clear_n = rst_n & en;

  logic                   enabled;
  logic [1:0]             bias_sync;
  logic [1:0]             det_sync;
  state_t                 state;
  logic [COUNT_WIDTH-1:0] count;

  logic bias_good;
  logic det_high;
  assign bias_good = bias_sync[1];
  assign det_high  = det_sync[1];

  // enable and synchronisers
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      enabled   <= 1'b0;
      bias_sync <= 2'b00;
      det_sync  <= 2'b00;
    end else begin
      enabled   <= 1'b1;
      bias_sync <= {bias_sync[0], bias_ok};
      det_sync  <= {det_sync[0], det};
    end
  end

  // wake-up sequence
  state_t                 state_next;
  logic [COUNT_WIDTH-1:0] count_next;

  always_comb begin
    state_next = state;
    count_next = count;
    if (!enabled || !bias_good) begin
      state_next = WAIT_BIAS;
      count_next = '0;
    end else begin
      case (state)
        WAIT_BIAS: begin
          state_next = RESET;
          count_next = COUNT_WIDTH'(1);
        end

        RESET: begin
          if (count >= COUNT_WIDTH'(N_RST)) begin
            state_next = SETTLE;
            count_next = COUNT_WIDTH'(1);
          end else begin
            count_next = count + 1'b1;
          end
        end

        SETTLE: begin
          if (count >= COUNT_WIDTH'(N_SETTLE)) begin
            state_next = LISTEN;
            count_next = '0;
          end else begin
            count_next = count + 1'b1;
          end
        end

        // listening lasts until bias_ok, EN or RST_N drops it; DET acts on
        // the fast window alone, so a level that holds DET high bleeds at
        // the fast rate while the channel keeps listening
        LISTEN: begin
          state_next = LISTEN;
          count_next = '0;
        end

        default: begin
          state_next = WAIT_BIAS;
          count_next = '0;
        end
      endcase
    end
  end

  // fast window: full while the reset is closed, so FAST is high there, and
  // still full at the clock that opens it; reloaded on every clock that sees
  // the synchronised DET high while it is open, and counted down otherwise,
  // so FAST falls N_FAST clocks after the release or after the last of those
  // clocks, whichever is later
  logic                  reset_open;
  logic                  open_next;
  logic [FAST_WIDTH-1:0] fast_count;
  logic [FAST_WIDTH-1:0] fast_count_next;

  assign open_next = (state_next == SETTLE) || (state_next == LISTEN);

  always_comb begin
    if (!open_next || !reset_open || det_high) begin
      fast_count_next = FAST_WIDTH'(N_FAST);
    end else if (fast_count != '0) begin
      fast_count_next = fast_count - 1'b1;
    end else begin
      fast_count_next = '0;
    end
  end

  // ready, wake and fast come from flops, so a state change cannot glitch them
  logic fast_q;
  logic ready_q;
  logic wake_q;

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      state      <= WAIT_BIAS;
      count      <= '0;
      fast_count <= '0;
      reset_open <= 1'b0;
      fast_q     <= 1'b0;
      ready_q    <= 1'b0;
      wake_q     <= 1'b0;
    end else begin
      state      <= state_next;
      count      <= count_next;
      fast_count <= fast_count_next;
      reset_open <= open_next;
      fast_q     <= (fast_count_next != '0);
      ready_q    <= (state_next == LISTEN);
      wake_q     <= (state_next == LISTEN) && det_sync[0];
    end
  end

  // outputs, gated after the flops
  assign bias_en = enabled & clear_n;
  assign amp_rst = ~(reset_open & clear_n);
  assign fast    = fast_q & clear_n;
  assign ready   = ready_q & clear_n;
  assign wake    = wake_q & clear_n;

endmodule
