`timescale 1ns / 1ps

// ngspice's d_cosim sees one input vector and one output vector, because
// vlnggen reorders separate ports. d_cosim gives the first node of a vector
// to its top bit, so the deck lists [clk rst_n en det bias_ok] and
// [bias_en amp_rst fast ready wake] in this order.
module lw_seq_cosim (
  input  wire [4:0] inputs,
  output wire [4:0] outputs
);

  lw_seq sequencer (
    .clk     (inputs[4]),
    .rst_n   (inputs[3]),
    .en      (inputs[2]),
    .det     (inputs[1]),
    .bias_ok (inputs[0]),
    .bias_en (outputs[4]),
    .amp_rst (outputs[3]),
    .fast    (outputs[2]),
    .ready   (outputs[1]),
    .wake    (outputs[0])
  );

endmodule
