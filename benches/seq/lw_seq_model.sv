`timescale 1ns / 1ps

// The model counts clocks since bias_ok was seen instead of walking a state
// machine, and the age of the fast window instead of the clocks left in it,
// so that a slip in the design's transitions or its window is not repeated
// here.
module lw_seq_model #(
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

  localparam int RELEASE_AT = N_RST + 1;
  localparam int READY_AT   = N_RST + 1 + N_SETTLE;

  logic on;
  logic bias_first, bias_seen;
  logic det_first, det_seen;
  int   bias_clocks;
  int   window_age;
  logic ready_flop;
  logic wake_flop;

  // The (N_RST + 1)th clock that sees the synchronised bias_ok opens the
  // reset, and READY follows N_SETTLE clocks later.
  int   bias_clocks_next;
  logic opening;
  logic listening_next;

  always_comb begin
    bias_clocks_next = bias_seen ? bias_clocks + 1 : 0;
    if (bias_clocks_next > READY_AT)
      bias_clocks_next = READY_AT;
    opening        = bias_seen && bias_clocks + 1 == RELEASE_AT;
    listening_next = bias_clocks_next >= READY_AT;
  end

  always @(posedge clk or negedge rst_n or negedge en) begin
    if (!rst_n || !en) begin
      on          <= 1'b0;
      bias_first  <= 1'b0;
      bias_seen   <= 1'b0;
      det_first   <= 1'b0;
      det_seen    <= 1'b0;
      bias_clocks <= 0;
      window_age  <= 0;
      ready_flop  <= 1'b0;
      wake_flop   <= 1'b0;
    end else begin
      on         <= 1'b1;
      bias_first <= bias_ok;
      bias_seen  <= bias_first;
      det_first  <= det;
      det_seen   <= det_first;

      bias_clocks <= bias_clocks_next;

      // clocks since the release or since the last clock that saw the
      // synchronised DET high with the reset open, up to N_FAST; while the
      // reset is closed FAST is high whatever the age
      if (bias_clocks_next < RELEASE_AT || opening || det_seen)
        window_age <= 0;
      else if (window_age < N_FAST)
        window_age <= window_age + 1;

      ready_flop <= listening_next;
      wake_flop  <= listening_next && det_first;
    end
  end

  logic closed;
  assign closed = bias_clocks < RELEASE_AT;

  assign bias_en = on && rst_n && en;
  assign amp_rst = !(!closed && rst_n && en);
  assign fast    = on && (closed || window_age < N_FAST) && rst_n && en;
  assign ready   = ready_flop && rst_n && en;
  assign wake    = wake_flop && rst_n && en;

endmodule
