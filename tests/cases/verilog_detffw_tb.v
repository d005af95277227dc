`timescale 1ns/1ps
module verilog_detffw_tb;
  reg clk, d;
  wire q, qb, w;

  kb_detffw flop (q, qb, w, clk, d);

  // one clock pulse with D at its rising and at its falling edge, then W
  // in the low phase and just after the next rising edge; each wait is
  // longer than the greatest specify delay
  task cycle(input rising, input falling);
    begin
      d = rising;
      #2 clk = 1;
      #2 d = falling;
      #2 clk = 0;
      #2 $write("%b%b %b %b %b", rising, falling, q, qb, w);
      clk = 1;
      #2 $display(" %b", w);
      clk = 0;
      #2;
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
  end
endmodule
