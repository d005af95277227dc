`timescale 1ns/1ps
module verilog_ddc_tb;
  reg clk, d;
  wire q, qb, qc, w;

  kb_ddc_1 flop (.Q(q), .QB(qb), .QC(qc), .W(w), .CLK(clk), .D(d));

  // one clock pulse with D at its rising and at its falling edge, then the
  // outputs in the low phase; each wait is longer than the greatest
  // specify delay
  task cycle(input rising, input falling);
    begin
      d = rising;
      #40 clk = 1;
      #40 d = falling;
      #40 clk = 0;
      #40 $display("%b%b %b %b %b %b", rising, falling, q, qb, qc, w);
    end
  endtask

  // two late transitions in a row in each direction, between samples that agree
  initial begin
    clk = 0;
    d = 0;
    #40;
    cycle(1, 1);
    cycle(1, 0);
    cycle(0, 1);
    cycle(1, 1);
    cycle(0, 0);
    cycle(0, 1);
    cycle(1, 0);
    cycle(0, 0);
  end
endmodule
