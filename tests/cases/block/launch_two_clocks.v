module launch_two_clocks (clk_a, clk_b, q);
  input clk_a, clk_b;
  output q;
  wire n1, n1_b, q_b;

  kb_detff_1 u_first (.CLK(clk_a), .D(q_b), .Q(n1), .QB(n1_b));
  kb_detff_1 u_second (.CLK(clk_b), .D(n1), .Q(q), .QB(q_b));
endmodule
