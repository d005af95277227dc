module inst_case (a,
    b,
    c,
    clk,
    y,
    q,
    q_b);
 input a;
 input b;
 input c;
 input clk;
 output y;
 output q;
 output q_b;

 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire a_b;
 wire n1;
 wire n2;
 wire n3;
 wire n4;
 wire \clknet_0_clk ;

 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_1 ();
 kb_detff_1 u_detff (.CLK(\clknet_0_clk ),
    .D(n4),
    .Q(q),
    .QB(q_b));
 sg13g2_buf_1 input1 (.A(a),
    .X(net1));
 sg13g2_buf_1 input2 (.A(b),
    .X(net2));
 sg13g2_buf_1 input3 (.A(c),
    .X(net3));
 sg13g2_buf_16 clkbuf_0_clk (.A(clk),
    .X(\clknet_0_clk ));
 sg13g2_inv_2 u_inv (.A(net1),
    .Y(a_b));
 kb_c3_1 u_c3 (.A(a_b),
    .B(net2),
    .C(net3),
    .Y(n1));
 kb_cdly_1 u_delay1 (.A(n1),
    .X(n2));
 kb_cdly_2 u_delay2 (.A(n2),
    .X(n3));
 kb_cdly_1 \u_ring[0]  (.A(n3),
    .X(n4));
 sg13g2_buf_1 output4 (.A(n4),
    .X(y));
 nokit_tap_1 TAP_1_0 ();
endmodule
