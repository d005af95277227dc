`timescale 1ns/1ps
module verilog_detff_tb;
  reg clk, d;
  wire q, qb;

  kb_detff flop (q, qb, clk, d);

  // one clock pulse with D at its rising and at its falling edge; each
  // wait is longer than the greatest specify delay
  task cycle(input rising, input falling);
    begin
      d = rising;
      #2 clk = 1;
      #2 d = falling;
      #2 clk = 0;
      #2 $display("%b%b %b %b", rising, falling, q, qb);
    end
  endtask

  initial begin
    clk = 0;
    d = 0;
    #2;
    cycle(1, 1);
    cycle(0, 1);
    cycle(0, 0);
    cycle(1, 0);
    cycle(1, 1);
    cycle(1, 0);
    cycle(0, 0);
    d = 1;
    #2 d = 0;
    #2 d = 1;
    #2 $display("low %b %b", q, qb);
    clk = 1;
    #2 d = 0;
    #2 d = 1;
    #2 $display("high %b %b", q, qb);
  end
endmodule
