// Divide-by-2 of two latches, each clock shifted to L2 by its own emitter follower.
module div2 (clk, clk_n, iref, q, q_n, VCC, VEE);
  (* cml_level = "L1" *) input clk, clk_n;
  (* cml_level = "ref" *) input iref;
  output q, q_n;
  inout VCC, VEE;
  wire vb;
  wire ck_master, ck_master_n, ck_slave, ck_slave_n;
  wire m, m_n;

  cml_bias XBIAS (.IREF(iref), .VB(vb), .VCC(VCC), .VEE(VEE));

  /* the slave's shifter takes the clock pair crossed */
  cml_ef_1 XEF_MASTER (.A(clk), .A_N(clk_n), .Y(ck_master), .Y_N(ck_master_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_ef_1 XEF_SLAVE (.A(clk_n), .A_N(clk), .Y(ck_slave), .Y_N(ck_slave_n), .VB(vb), .VCC(VCC), .VEE(VEE));

  cml_latch_1 XMASTER (.D(q_n), .D_N(q), .CLK(ck_master), .CLK_N(ck_master_n),
                       .Q(m), .Q_N(m_n), .VB(vb), .VCC(VCC), .VEE(VEE));
  cml_latch_1 XSLAVE (.D(m), .D_N(m_n), .CLK(ck_slave), .CLK_N(ck_slave_n),
                      .Q(q), .Q_N(q_n), .VB(vb), .VCC(VCC), .VEE(VEE));
endmodule
