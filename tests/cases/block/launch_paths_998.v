module launch_paths_998 (clk, q);
  input clk;
  output q;
  wire c0, c1, c2, c3, c4, c5, c6, c7, c8, high, low, d, q_b, c0_b;

  kb_detff_1 u_first (.CLK(clk), .D(q_b), .Q(c0), .QB(c0_b));
  sg13g2_and2_1 u_and1 (.A(c0), .B(c0), .X(c1));
  sg13g2_and2_1 u_and2 (.A(c1), .B(c1), .X(c2));
  sg13g2_and2_1 u_and3 (.A(c2), .B(c2), .X(c3));
  sg13g2_and2_1 u_and4 (.A(c3), .B(c3), .X(c4));
  sg13g2_and2_1 u_and5 (.A(c4), .B(c4), .X(c5));
  sg13g2_and2_1 u_and6 (.A(c5), .B(c5), .X(c6));
  sg13g2_and2_1 u_and7 (.A(c6), .B(c6), .X(c7));
  sg13g2_and2_1 u_and8 (.A(c7), .B(c7), .X(c8));
  sg13g2_or4_1 u_high (.A(c8), .B(c7), .C(c6), .D(c5), .X(high));
  sg13g2_or3_1 u_low (.A(c4), .B(c1), .C(c0), .X(low));
  sg13g2_or2_1 u_join (.A(high), .B(low), .X(d));
  kb_detff_1 u_second (.CLK(clk), .D(d), .Q(q), .QB(q_b));
endmodule
