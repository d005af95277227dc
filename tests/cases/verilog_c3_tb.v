`timescale 1ns/1ps
module verilog_c3_tb;
  reg a, b, c;
  wire y, x;

  kb_c3 element (y, a, b, c);
  kb_mix gate (x, a, b);

  // each step waits longer than the greatest specify delay
  task step(input [2:0] levels);
    begin
      {a, b, c} = levels;
      #2 $display("%b%b%b c3 %b xor %b", a, b, c, y, x);
    end
  endtask

  initial begin
    step(3'b100);
    step(3'b110);
    step(3'b111);
    step(3'b011);
    step(3'b001);
    step(3'b101);
    step(3'b000);
    step(3'b010);
    step(3'b011);
    step(3'b111);
    step(3'b110);
    step(3'b000);
  end
endmodule
