// Two divide-by-2 stages, the second clocked straight from the first one's L1 outputs.
module l1_into_l2 (clk, clk_n, iref, q2, q2_n, VCC, VEE);
  (* cml_level = "L2" *) input clk, clk_n;
  (* cml_level = "ref" *) input iref;
  output q2, q2_n;
  inout VCC, VEE;
  wire vb, m1, m1_n, q1, q1_n, m2, m2_n;

  cml_bias XBIAS (.IREF(iref), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XM1 (.D(q1_n), .D_N(q1), .CLK(clk), .CLK_N(clk_n), .Q(m1), .Q_N(m1_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XS1 (.D(m1), .D_N(m1_n), .CLK(clk_n), .CLK_N(clk), .Q(q1), .Q_N(q1_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XM2 (.D(q2_n), .D_N(q2), .CLK(q1), .CLK_N(q1_n), .Q(m2), .Q_N(m2_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XS2 (.D(m2), .D_N(m2_n), .CLK(q1_n), .CLK_N(q1), .Q(q2), .Q_N(q2_n), .VB(vb), .VCC(VCC), .VEE(VEE));
endmodule
