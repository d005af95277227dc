module inst_case (a, b, c, clk, y, q, q_b);
  input a, b, c, clk;
  output y, q, q_b;
  wire n1, n2, n3, n4, a_b;

  sg13g2_inv_1 u_inv (.A(a), .Y(a_b));
  kb_c3_1 u_c3 (.A(a_b), .B(b), .C(c), .Y(n1));
  kb_cdly_1 u_delay1 (.A(n1), .X(n2));
  kb_cdly_2 u_delay2 (.A(n2), .X(n3));
  kb_cdly_1 \u_ring[0] (.A(n3), .X(n4));
  kb_detff_1 u_detff (.CLK(clk), .D(n4), .Q(q), .QB(q_b));
  assign y = n4;
endmodule
