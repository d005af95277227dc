module launch_inverted (clk, q);
  input clk;
  output q;
  wire clk_b, n1, n1_b, q_b;

  sg13g2_inv_1 u_clk_inv (.A(clk), .Y(clk_b));
  kb_detff_1 u_first (.CLK(clk), .D(q_b), .Q(n1), .QB(n1_b));
  kb_detff_1 u_second (.CLK(clk_b), .D(n1), .Q(q), .QB(q_b));
endmodule
