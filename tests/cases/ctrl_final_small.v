// ---------------------------------------------------------------------------
// ctrl_final_small.v   routed netlist in the flow's form, converter tests
// ---------------------------------------------------------------------------
module small (CLK,
    A,
    Q);
 input CLK;
 input A;
 output [1:0] Q;

 wire _0_;
 wire net1;
 wire clknet_0_CLK;

 sg13g2_inv_1 _1_ (.A(A),
    .Y(_0_));
 sg13g2_dfrbpq_1 \Q[0]$_DFF_PN0_  (.RESET_B(net1),
    .D(_0_),
    .CLK(clknet_0_CLK),
    .Q(Q[0]));
 sg13g2_dfrbpq_1 \Q[1]$_DFF_PN0_  (.RESET_B(net1),
    .D(Q[0]),
    .CLK(clknet_0_CLK),
    .Q(Q[1]));
 sg13g2_buf_4 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sg13g2_buf_4 clkload0 (.A(clknet_0_CLK));
 sg13g2_tiehi _2_ (.L_HI(net1));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_1 ();
endmodule
