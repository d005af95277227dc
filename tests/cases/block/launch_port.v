module launch_port (clk, d, q);
  input clk, d;
  output q;
  wire q_b;

  kb_detff_1 u_detff (.CLK(clk), .D(d), .Q(q), .QB(q_b));
endmodule
