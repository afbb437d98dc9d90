`timescale 1ns / 1ps

// The model counts clocks since bias_ok was seen instead of walking a state
// machine, so that a slip in the design's transitions is not repeated here.
module lw_seq_model #(
  parameter int N_RST    = 8,
  parameter int N_SETTLE = 6,
  parameter int N_HOLD   = 16384,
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

  localparam int RELEASE_AT = N_RST + 1;
  localparam int READY_AT   = N_RST + 1 + N_SETTLE;

  logic on;
  logic bias_first, bias_seen;
  logic det_first, det_seen;
  int   bias_clocks;
  int   det_clocks;
  int   fast_left;
  logic ready_flop;
  logic wake_flop;

  // The (N_RST + 1)th clock that sees the synchronised bias_ok opens the
  // reset, and READY follows N_SETTLE clocks later.
  int   bias_clocks_next;
  logic opening;
  logic listening_next;
  logic hold_done;

  always_comb begin
    bias_clocks_next = bias_seen ? bias_clocks + 1 : 0;
    if (bias_clocks_next > READY_AT)
      bias_clocks_next = READY_AT;
    opening        = bias_seen && bias_clocks + 1 == RELEASE_AT;
    listening_next = bias_clocks_next >= READY_AT;
    hold_done      = ready_flop && bias_seen && det_seen && det_clocks + 1 >= N_HOLD;
  end

  always @(posedge clk or negedge rst_n or negedge en) begin
    if (!rst_n || !en) begin
      on          <= 1'b0;
      bias_first  <= 1'b0;
      bias_seen   <= 1'b0;
      det_first   <= 1'b0;
      det_seen    <= 1'b0;
      bias_clocks <= 0;
      det_clocks  <= 0;
      fast_left   <= 0;
      ready_flop  <= 1'b0;
      wake_flop   <= 1'b0;
    end else begin
      on         <= 1'b1;
      bias_first <= bias_ok;
      bias_seen  <= bias_first;
      det_first  <= det;
      det_seen   <= det_first;

      bias_clocks <= bias_clocks_next;

      // clocks of synchronised DET while listening; a hold restarts the count
      if (!ready_flop || !bias_seen || !det_seen || hold_done)
        det_clocks <= 0;
      else
        det_clocks <= det_clocks + 1;

      if (bias_clocks_next < RELEASE_AT)
        fast_left <= 0;
      else if (opening || hold_done)
        fast_left <= N_FAST;
      else if (fast_left > 0)
        fast_left <= fast_left - 1;

      ready_flop <= listening_next;
      wake_flop  <= listening_next && det_first;
    end
  end

  assign bias_en = on && rst_n && en;
  assign amp_rst = !(bias_clocks >= RELEASE_AT && rst_n && en);
  assign fast    = fast_left > 0 && rst_n && en;
  assign ready   = ready_flop && rst_n && en;
  assign wake    = wake_flop && rst_n && en;

endmodule
