`timescale 1ns / 1ps

// Every input starts unknown, as the flops do, so a flop that the reset does
// not reach shows as an unknown output once rst_n is released.
module tb_reset;

  localparam int PERIOD   = 1000;
  localparam int COUNT    = 8;
  localparam int CLOCKS   = 17000;
  localparam int NOTED    = 20;

  logic             clk;
  logic             rst_n;
  logic [COUNT-1:0] en;
  logic [COUNT-1:0] det;
  logic [COUNT-1:0] bias_ok;
  wire  [4:0]       outputs [COUNT];

  // one sequencer for each combination of en, det and bias_ok
  for (genvar c = 0; c < COUNT; c++) begin : combination
    lw_seq sequencer (
      .clk     (clk),
      .rst_n   (rst_n),
      .en      (en[c]),
      .det     (det[c]),
      .bias_ok (bias_ok[c]),
      .bias_en (outputs[c][4]),
      .amp_rst (outputs[c][3]),
      .fast    (outputs[c][2]),
      .ready   (outputs[c][1]),
      .wake    (outputs[c][0])
    );
  end

  int unknowns = 0;
  int looks    = 0;

  function automatic string output_name(int index);
    case (index)
      4:       return "bias_en";
      3:       return "amp_rst";
      2:       return "fast";
      1:       return "ready";
      default: return "wake";
    endcase
  endfunction

  task automatic look(string step);
    for (int c = 0; c < COUNT; c++)
      for (int b = 0; b < 5; b++)
        if (outputs[c][b] !== 1'b0 && outputs[c][b] !== 1'b1) begin
          unknowns++;
          if (unknowns <= NOTED)
            $display("UNKNOWN %0t ns, %s: en %b det %b bias_ok %b, %s is %b", $time, step,
                     en[c], det[c], bias_ok[c], output_name(b), outputs[c][b]);
        end
    looks++;
  endtask

  initial begin
    #(PERIOD / 4);
    clk   = 1'b0;
    rst_n = 1'b0;
    for (int c = 0; c < COUNT; c++) begin
      en[c]      = c[2];
      det[c]     = c[1];
      bias_ok[c] = c[0];
    end
    #1 look("in reset");

    repeat (3) begin
      #(PERIOD / 2) clk = 1'b1;
      #1 look("clocked in reset");
      #(PERIOD / 2 - 1) clk = 1'b0;
    end

    #(PERIOD / 4) rst_n = 1'b1;
    #1 look("at the release");

    repeat (CLOCKS) begin
      #(PERIOD / 4 - 1) clk = 1'b1;
      #1 look("after a rising edge");
      #(PERIOD / 2 - 1) clk = 1'b0;
      #1 look("after a falling edge");
      #(PERIOD / 4);
    end

    $display("looks %0d", looks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
