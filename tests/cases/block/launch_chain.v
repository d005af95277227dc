module launch_chain (clk, q);
  input clk;
  output q;
  wire n1, n1_b, n2, q_b;

  kb_detff_1 u_first (.CLK(clk), .D(q_b), .Q(n1), .QB(n1_b));
  kb_cdly_1 u_delay (.A(n1), .X(n2));
  kb_detff_1 u_second (.CLK(clk), .D(n2), .Q(q), .QB(q_b));
endmodule
