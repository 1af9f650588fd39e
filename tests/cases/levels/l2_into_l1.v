// Divide-by-2 whose feedback passes an emitter follower, so D is driven at L2.
module l2_into_l1 (clk, clk_n, iref, q, q_n, VCC, VEE);
  (* cml_level = "L2" *) input clk, clk_n;
  (* cml_level = "ref" *) input iref;
  output q, q_n;
  inout VCC, VEE;
  wire vb, m, m_n, fb, fb_n;

  cml_bias XBIAS (.IREF(iref), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_ef_1 XEF (.A(q_n), .A_N(q), .Y(fb), .Y_N(fb_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XMASTER (.D(fb), .D_N(fb_n), .CLK(clk), .CLK_N(clk_n), .Q(m), .Q_N(m_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XSLAVE (.D(m), .D_N(m_n), .CLK(clk_n), .CLK_N(clk), .Q(q), .Q_N(q_n), .VB(vb), .VCC(VCC), .VEE(VEE));
endmodule
